"""One table state of the channel model at 60 GHz, built from the committed parameters of a
corner, and four such channels steered as an array.

Run as `python3 doc/model_example.py [CORNER [STATE [ANGLE_DEG]]]` from the project root
(tt, state 5 and 30 deg by default).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadwall import MeasurementError, array, model  # noqa: E402
from gadwall.codes import read_table, split  # noqa: E402
from gadwall.figures import gain_db, phase_deg  # noqa: E402


def main(corner="tt", state="5", angle="30"):
    state, angle = int(state), float(angle)
    channel = model.load_saved(ROOT / "models" / "params" / f"{corner}.json")
    codes, targets = read_table(ROOT / "tables" / "code_table.csv")
    centre = model.centre_index(channel.frequency)
    frequency = channel.frequency[centre]

    code = int(codes[state])
    sign, rtps = split(code)
    response = channel.s21(code)[centre]
    noise = 10 * np.log10(channel.noise_factor(code))
    print(f"{corner}, state {state} (target {targets[state]:.2f} deg) is code {code} "
          f"(sign {sign}, rtps code {rtps})")
    print(f"phase {phase_deg(response):.2f} deg, gain {gain_db(response):.2f} dB, "
          f"noise figure {noise:.2f} dB at {frequency / 1e9:g} GHz")

    # four alike elements, each on the state nearest its required phase
    states = array.choose_states(targets, angle)
    weights = np.array([channel.s21(int(codes[k]))[centre] for k in states])
    error = float(array.pointing_error(weights, angle, frequency))
    loss = float(array.gain_loss_db(weights, angle, frequency))
    print(f"steered to {angle:g} deg on states {' '.join(str(k) for k in states)}: "
          f"pointing error {error:+.2f} deg, gain loss {loss:.2f} dB")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (MeasurementError, ValueError, IndexError, TypeError) as error:
        print(f"model_example: {error}", file=sys.stderr)
        sys.exit(1)
