"""Build the channel model from its block runs and hold it against the channel on transistors.

signoff runs this as a command bench, once for each corner. The block runs
(benches/model_bank.sp and benches/model_stages.sp, whose stages hang from one bias) and the
channel's 32 table states (benches/states.sp and benches/noise.sp, started as benches/warm.py
starts them) all take $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so they see the same corner and the same drawn rload. The model's
parameters come from the block runs alone; the channel runs only give the figures it is held
against.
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
from gadwall import MeasurementError, model, post  # noqa: E402
from gadwall.codes import BITS, read_table  # noqa: E402
from gadwall.figures import common_phase_deg, gain_db, phase_deg, state_errors  # noqa: E402

BLOCKS = ("model_bank", "model_stages")


def main():
    try:
        folder = warm.run_folder()
        includes = warm.signoff_includes()
        logs = [warm.block_run(folder, name, includes) for name in BLOCKS]
        channel, banks = model.channel_from_runs(folder, float(os.environ["SIGNOFF_TEMP"]))
        model.save(channel, folder / "model.json")
        codes, targets = read_table(ROOT / post.TABLE)
        predicted, responses = model.state_figures(channel, codes, targets)

        logs += warm.sweep_both_signs("states", folder, includes)
        measured = post.states(folder)
        logs += warm.sweep_both_signs("noise", folder, includes)
        measured.update(post.noise(folder))
    except (MeasurementError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # state by state against the transistors, mean removed from each
    index = model.centre_index(channel.frequency)
    channel_responses = post.centre_responses(folder, codes)
    channel_phases = phase_deg(channel_responses)
    gap = state_errors(phase_deg(responses), targets) - state_errors(channel_phases, targets)
    for state, (code, difference) in enumerate(zip(codes, gap)):
        print(f"# state {state:2d} code {code:2d} model {phase_deg(responses[state]):+8.2f} deg, "
              f"model minus channel {difference:+6.2f} deg")

    steps, weight_errors = model.capacitance_table(channel.loads[0])
    load = channel.loads[0]
    omega = 2 * np.pi * channel.frequency[index]
    print(f"# {warm.gmin_steps(logs)} operating points by gmin stepping")
    figures = {
        "agreement_deg": abs(predicted["rms_phase_deg"] - measured["rms_phase_deg"]),
        "model_rms_phase_deg": predicted["rms_phase_deg"],
        "channel_rms_phase_deg": measured["rms_phase_deg"],
        "state_gap_max_deg": float(np.abs(gap).max()),
        "model_rms_gain_db": predicted["rms_gain_db"],
        "channel_rms_gain_db": measured["rms_gain_db"],
        "model_s21_min_db": predicted["s21_min_db"],
        "channel_s21_min_db": measured["s21_min_db"],
        "model_offset_deg": common_phase_deg(phase_deg(responses), targets),
        "channel_offset_deg": common_phase_deg(channel_phases, targets),
        "model_mean_gain_db": float(gain_db(responses).mean()),
        "channel_mean_gain_db": float(gain_db(channel_responses).mean()),
        "model_nf_max_db": predicted["nf_max_db"],
        "channel_nf_max_db": measured["nf_max_db"],
        "unit_cmax_ff": 1e15 * channel.unit[0][index].imag / omega,
        "unit_cmin_ff": 1e15 * channel.unit[1][index].imag / omega,
        "drawn_unit_step_ff": float(steps.sum() / load.units.sum()),
        "series_ohm": float(load.series[index].real),
        "bank_weight_error": float(np.abs(weight_errors).max()),
    }
    figures.update({f"bank_c_bit{bit}_ff": float(steps[bit]) for bit in range(BITS)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
