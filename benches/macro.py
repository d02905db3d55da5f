"""Steer the four-channel macro on transistors and hold the model's array prediction to it.

signoff runs this as a command bench in $SIGNOFF_DIR, once for each corner. Every deck takes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so all see the same corner and the same drawn rload.
1. benches/states.sp on the lone channel, started as benches/warm.py starts it, gives the
   operating point of each sign and the channel's S21 at 60 GHz.
2. benches/macro.sp runs once for each set of channel states that the steering angles choose,
   each channel started from its sign's operating point, and drives each port in turn.
3. The model is built from benches/model_bank.sp and benches/model_stages.sp alone, as the model
   bench builds it, and predicts the pointing error of the same states.
"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
# the rows' five angles, or every degree for make macro
ANGLES_DEG = {"rows": (-60.0, -30.0, 0.0, 30.0, 60.0), "sweep": tuple(np.arange(-60.0, 61.0, 1.0))}
MODEL_BLOCKS = ("model_bank", "model_stages")
CODES_LINE = ".param ch0=0 ch1=0 ch2=0 ch3=0"
STEERING_LINE = "set steering = 0"
# the lone channel's pin nets in the fixture and their nets in the macro bench
PINS = {"rfin_p": "rfin{k}_p", "rfin_n": "rfin{k}_n", "rfout_p": "xmacro.out{k}_p",
        "rfout_n": "xmacro.out{k}_n", "iref": "iref{k}"}
SIGN_CODE = 32
USAGE = "usage: python3 benches/macro.py {rows,sweep} JOBS"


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


def run_macro(folder, includes, starts, code_sets, jobs):
    """Run the deck once for each set of channel codes; returns the logs in the same order."""
    title, netlist, control = warm.split_deck(BENCH)

    def one(steering):
        codes = code_sets[steering]
        (folder / f"start_macro_{steering}.inc").write_text(
            "\n".join(macro_nodesets(starts, codes)) + "\n")
        return warm.run(folder, f"macro_{steering}",
                        steering_deck(title, includes, netlist, control, steering, codes))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(len(code_sets))))


def model_responses(folder, includes, table_codes):
    """The model's S21 of every table state from its own block runs, (state, point)."""
    for name in MODEL_BLOCKS:
        warm.block_run(folder, name, includes)
    channel, _ = model.channel_from_runs(folder, float(os.environ["SIGNOFF_TEMP"]))
    return channel.frequency, np.array([channel.s21(code) for code in table_codes])


def arguments(argv):
    if len(argv) != 2 or argv[0] not in ANGLES_DEG or not argv[1].isdigit() or int(argv[1]) < 1:
        raise MeasurementError(USAGE)
    return ANGLES_DEG[argv[0]], int(argv[1])


def main(argv):
    started = time.monotonic()
    name = os.environ.get("SIGNOFF_DIR", "")
    folder = Path(name)
    try:
        angles, jobs = arguments(argv)
        if not name or not folder.is_dir():
            raise MeasurementError("SIGNOFF_DIR is not a run folder")
        includes = warm.signoff_includes()
        table_codes, targets = read_table(ROOT / post.TABLE)
        states = [tuple(int(state) for state in choose_states(targets, angle)) for angle in angles]
        state_sets = sorted(set(states))
        code_sets = [[int(table_codes[state]) for state in chosen_states] for chosen_states in state_sets]

        logs = warm.sweep_both_signs("states", folder, includes)
        starts = [read_operating_point(folder / f"start_{code}.raw") for code in warm.START_CODES]
        channel_s21 = post.centre_responses(folder, table_codes)
        logs += run_macro(folder, includes, starts, code_sets, jobs)
        model_frequency, predicted = model_responses(folder, includes, table_codes)
        runs = [macro.read_runs(folder, steering) for steering in range(len(code_sets))]
        frequency = runs[0][0]
        if len(model_frequency) != len(frequency) or np.max(np.abs(model_frequency - frequency)) > 1e6:
            raise MeasurementError("the model and the macro runs differ in frequency")
        centre = macro.centre_index(frequency)

        transfers, errors, losses, model_errors = [], [], [], []
        for angle, chosen_states in zip(angles, states):
            steering = state_sets.index(chosen_states)
            paths = macro.path_transfers(runs[steering][1])
            error, loss = macro.beam(paths, angle, frequency)
            model_error, _ = macro.beam(predicted[list(chosen_states)].T, angle, frequency)
            transfers.append(paths)
            errors.append(error)
            losses.append(loss)
            model_errors.append(model_error)
            codes = " ".join(f"{code:2d}" for code in code_sets[steering])
            print(f"# steering {angle:+5.0f} deg, codes {codes}: "
                  f"pointing {error[centre]:+7.3f} deg (model {model_error[centre]:+7.3f}), "
                  f"band {np.abs(error).max():6.3f} deg, gain loss {loss[centre]:6.3f} dB, "
                  f"band {loss.max():6.3f} dB")
    except (MeasurementError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1 if str(error) != USAGE else 2
    errors, losses, model_errors = np.array(errors), np.array(losses), np.array(model_errors)

    broadside = angles.index(0.0)
    coherent = macro.coherent_gain_db(transfers[broadside][centre])
    single = float(gain_db(channel_s21[states[broadside][0]]))
    print(f"# {warm.gmin_steps(logs[1:])} operating points by gmin stepping, "
          f"{len(code_sets)} sets of channel codes")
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
    times = os.times()
    print(f"# macro bench took {(time.monotonic() - started) / 60:.1f} minutes, "
          f"{(times.children_user + times.children_system) / 60:.1f} minutes of ngspice, "
          f"at {os.environ.get('SIGNOFF_CORNER', 'no corner')}")
    np.savez(folder / "macro.npz", angles_deg=np.array(angles), frequency=frequency,
             transfers=np.array(transfers), model=np.array([predicted[list(s)].T for s in states]),
             codes=np.array([code_sets[state_sets.index(s)] for s in states]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
