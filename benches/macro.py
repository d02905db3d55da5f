"""Steer the four-channel macro on transistors and hold the model's array prediction to it.

signoff runs this as a command bench in $SIGNOFF_DIR, once for each corner. Every deck takes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so all see the same corner and the same drawn rload.
1. benches/states.sp on the lone channel, started as benches/warm.py starts it, gives the
   operating point of each sign and the channel's S21 at 60 GHz.
2. benches/macro.sp runs once for each steering angle with the channels at that angle's states,
   each channel started from its sign's operating point, and drives each port in turn.
3. The model is built from benches/model_bank.sp and benches/model_stages.sp alone, as the model
   bench builds it, and predicts the pointing error of the same states.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import warm  # noqa: E402
from gadwall import MeasurementError, macro, model, post  # noqa: E402
from gadwall.array import choose_states  # noqa: E402
from gadwall.codes import read_table  # noqa: E402
from gadwall.figures import gain_db  # noqa: E402
from gadwall.start import chosen, read_operating_point  # noqa: E402

BENCH = ROOT / "benches" / "macro.sp"
ANGLES_DEG = (-60.0, -30.0, 0.0, 30.0, 60.0)
BROADSIDE = ANGLES_DEG.index(0.0)
MODEL_BLOCKS = ("model_bank", "model_stages")
CODES_LINE = ".param ch0=0 ch1=0 ch2=0 ch3=0"
STEERING_LINE = "set steering = 0"
# the lone channel's pin nets in the fixture and their nets in the macro bench
PINS = {"rfin_p": "rfin{k}_p", "rfin_n": "rfin{k}_n", "rfout_p": "xmacro.out{k}_p",
        "rfout_n": "xmacro.out{k}_n", "iref": "iref{k}"}
SIGN_CODE = 32


def macro_nodesets(starts, codes):
    """.nodeset lines for every channel of the macro from the lone channel's operating point of
    its sign."""
    lines = []
    for k, code in enumerate(codes):
        point = starts[int(code >= SIGN_CODE)]
        for node in sorted(point):
            if node in PINS:
                net = PINS[node].format(k=k)
            elif chosen(node, warm.WITHIN, warm.LEAVE):
                net = f"xmacro.xchannel{k}." + node[len(warm.WITHIN):]
            else:
                continue
            lines.append(f".nodeset v({net})={point[node]:.9g}")
    if not lines:
        raise MeasurementError("no channel node in the lone channel's operating point")
    return lines


def steering_deck(title, includes, netlist, control, steering, codes):
    if netlist.count(CODES_LINE) != 1 or control.count(STEERING_LINE) != 1:
        raise MeasurementError(f"{BENCH.name}: expected one '{CODES_LINE}' and one '{STEERING_LINE}'")
    values = " ".join(f"ch{k}={code}" for k, code in enumerate(codes))
    return (f"{title} steering {steering}\n{includes}.include start_macro_{steering}.inc\n.options klu\n"
            + netlist.replace(CODES_LINE, f".param {values}")
            + control.replace(STEERING_LINE, f"set steering = {steering}"))


def run_macro(folder, includes, starts, table_codes, targets):
    title, netlist, control = warm.split_deck(BENCH)
    chosen_codes, logs = [], []
    for steering, angle in enumerate(ANGLES_DEG):
        codes = [int(table_codes[state]) for state in choose_states(targets, angle)]
        (folder / f"start_macro_{steering}.inc").write_text(
            "\n".join(macro_nodesets(starts, codes)) + "\n")
        text = warm.run(folder, f"macro_{steering}",
                        steering_deck(title, includes, netlist, control, steering, codes))
        chosen_codes.append(codes)
        logs.append(text)
    return chosen_codes, logs


def model_responses(folder, includes, table_codes):
    """The model's S21 of every table state from its own block runs, (state, point)."""
    logs = [warm.block_run(folder, name, includes) for name in MODEL_BLOCKS]
    channel, _ = model.channel_from_runs(folder, float(os.environ["SIGNOFF_TEMP"]))
    return channel.frequency, np.array([channel.s21(code) for code in table_codes]), logs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = warm.signoff_includes()
    try:
        table_codes, targets = read_table(ROOT / post.TABLE)
        logs = warm.sweep_both_signs("states", folder, includes)
        starts = [read_operating_point(folder / f"start_{code}.raw") for code in warm.START_CODES]
        channel_s21 = post.centre_responses(folder, table_codes)
        chosen_codes, macro_logs = run_macro(folder, includes, starts, table_codes, targets)
        model_frequency, predicted, model_logs = model_responses(folder, includes, table_codes)
        runs = [macro.read_runs(folder, steering) for steering in range(len(ANGLES_DEG))]
    except (MeasurementError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1

    frequency = runs[0][0]
    if len(model_frequency) != len(frequency) or np.max(np.abs(model_frequency - frequency)) > 1e6:
        print("macro: the model and the macro runs differ in frequency", file=sys.stderr)
        return 1
    centre = macro.centre_index(frequency)

    errors, losses, model_errors = [], [], []
    for steering, angle in enumerate(ANGLES_DEG):
        transfers = macro.path_transfers(runs[steering][1])
        error, loss = macro.beam(transfers, angle, frequency)
        states = choose_states(targets, angle)
        model_error, _ = macro.beam(predicted[states].T, angle, frequency)
        errors.append(error)
        losses.append(loss)
        model_errors.append(model_error)
        print(f"# steering {angle:+5.0f} deg, codes {' '.join(f'{c:2d}' for c in chosen_codes[steering])}: "
              f"pointing {error[centre]:+7.3f} deg (model {model_error[centre]:+7.3f}), "
              f"band {np.abs(error).max():6.3f} deg, gain loss {loss[centre]:6.3f} dB, "
              f"band {loss.max():6.3f} dB")
    errors, losses, model_errors = np.array(errors), np.array(losses), np.array(model_errors)

    broadside = macro.path_transfers(runs[BROADSIDE][1])[centre]
    coherent = macro.coherent_gain_db(broadside)
    state = choose_states(targets, 0.0)[0]
    single = float(gain_db(channel_s21[state]))
    gmin = warm.gmin_steps(logs[1:] + macro_logs)
    print(f"# {gmin} operating points by gmin stepping")
    figures = {
        "agreement_deg": float(np.max(np.abs(errors[:, centre] - model_errors[:, centre]))),
        "agreement_band_deg": float(np.max(np.abs(errors - model_errors))),
        "pointing_max_deg": float(np.max(np.abs(errors[:, centre]))),
        "pointing_band_max_deg": float(np.max(np.abs(errors))),
        "model_pointing_max_deg": float(np.max(np.abs(model_errors[:, centre]))),
        "gain_loss_max_db": float(np.max(losses[:, centre])),
        "gain_loss_band_max_db": float(np.max(losses)),
        "coherent_gain_db": coherent,
        "channel_s21_db": single,
        "combiner_loss_db": macro.combiner_loss_db(coherent, single),
        "isolation_min_db": min(macro.isolation_db(voltages) for _, voltages in runs),
        "output_rl_min_db": min(macro.return_loss_db(macro.output_reflection(voltages))
                                for _, voltages in runs),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
