"""One table state of the channel model at 60 GHz, built from the committed parameters of a
corner, and four such channels steered as an array.

Run as `.venv/bin/python doc/model_example.py [CORNER [STATE [ANGLE_DEG]]]` from the project
root after any make target has made the environment, or as `make example ARGS="CORNER STATE
ANGLE_DEG"`, which makes it first (tt, state 5 and 30 deg by default).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

USAGE = "usage: python3 doc/model_example.py [CORNER [STATE [ANGLE_DEG]]], STATE 0 to 31, ANGLE_DEG -60 to 60"
STATES = 32
STEERING_DEG = 60.0

try:
    from gadwall import MeasurementError, array, model  # noqa: E402
    from gadwall.codes import read_table, split  # noqa: E402
    from gadwall.figures import gain_db, phase_deg  # noqa: E402
except ImportError as error:
    sys.exit(f"model_example: {error}; run it with .venv/bin/python, or as make example")


def arguments(argv):
    """Corner, state and angle, or None where the arguments are not of the example's form."""
    if len(argv) > 3:
        return None
    corner, state, angle = [*argv, *("tt", "5", "30")[len(argv):]]
    try:
        state, angle = int(state), float(angle)
    except ValueError:
        return None
    if not 0 <= state < STATES or not abs(angle) <= STEERING_DEG:
        return None
    return corner, state, angle


def main(corner="tt", state=5, angle=30.0):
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
    given = arguments(sys.argv[1:])
    if given is None:
        print(USAGE, file=sys.stderr)
        sys.exit(2)
    try:
        main(*given)
    except (MeasurementError, ValueError, IndexError, TypeError) as error:
        print(f"model_example: {error}", file=sys.stderr)
        sys.exit(1)
