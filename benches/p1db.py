"""Input 1 dB compression of the channel at 60 GHz, at codes 0 and 31, from settled tone runs.

signoff runs this as a command bench: for each code it writes decks into $SIGNOFF_DIR around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, one tone level a deck, runs the levels of a code one after
another and the two codes side by side, each ngspice process on one thread, and prints
p1db_in_dbm, the lower of the two codes.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import warm  # noqa: E402
from gadwall import MeasurementError  # noqa: E402
from gadwall.figures import tone_power_dbm  # noqa: E402

FREQUENCY = 60e9
CODES = (0, 31)
STEPS_PER_CYCLE = 80

# the base feeds of the three stages recover from the tone's rectified base current with time
# constants of 0.8 to 1.5 ns, so every level is held for five of the longest after its ramp
FEED_TIME_CONSTANT_S = 1.5e-9
RAMP_S = 0.5e-9
STOP_S = RAMP_S + 5 * FEED_TIME_CONSTANT_S
WINDOW_S = 0.5e-9
SETTLED_DB = 0.1

# the levels of a code: a small-signal reference, a first probe, then probes aimed past the
# compression point from the last one until two probes at most 4 dB apart straddle 1 dB
REFERENCE_DBM = -40.0
FIRST_PROBE_DBM = -20.0
MOST_PROBES = 5
LARGEST_MOVE_DB = 6.0
OVERSHOOT_DB = 0.5
STRADDLE_DB = 4.0
DROP_DB = 1.0

# ngspice takes a transient's operating point from a source's dc value and only notes it, so the
# code goes into vcode's dc value and its pwl alike
STALE_START = "dc value used for op instead of transient time=0 value"

DECK = """gadwall-phaser p1db at code {code}, {level:.2f} dbm
{includes}.include benches/fixture.spice

* differential tone of {level:.2f} dbm available from 100 ohm, raised over {ramp_ps:.0f} ps
btone tone 0 v = {amplitude:.6e} * (time < {ramp:.4e} ? 0.5 * (1 - cos(pi * time / {ramp:.4e})) : 1) * sin(2 * pi * {frequency:.6e} * time)
esource_p source_p 0 tone 0 0.5
esource_n source_n 0 tone 0 -0.5
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
rload_p rfout_p 0 50
rload_n rfout_n 0 50

.options method=gear klu
.control
optran 1 1 1 0 1u 0
alter vcode dc = {code}
alter @vcode[pwl] = [ 0 {code} 1 {code} ]
save v(rfout_p) v(rfout_n)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
linearize v(rfout_p) v(rfout_n)
wrdata {name}.txt v(rfout_p) v(rfout_n)
rusage everything
.endc
.end
"""


def amplitude(level_dbm):
    """Peak differential source voltage for an available power into 100 ohm."""
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (level_dbm / 10))


def level_name(code, level):
    return f"code{code}_{level:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")


def window_powers_dbm(path):
    """Output power of the tone in the last two windows of a run, the later one last."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasurementError(f"{path}: expected time and two voltages")
    time, output = data[:, 0], data[:, 1] - data[:, 3]
    if time[-1] < STOP_S * (1 - 1e-6):
        raise MeasurementError(f"{path}: the run ended at {time[-1] * 1e9:.3f} ns")
    powers = []
    for end in (STOP_S - WINDOW_S, STOP_S):
        keep = (time >= end - WINDOW_S - 1e-16) & (time < end - 1e-16)
        if keep.sum() < WINDOW_S * FREQUENCY * STEPS_PER_CYCLE * 0.99:
            raise MeasurementError(f"{path}: too few samples in the window ending at {end * 1e9:.2f} ns")
        powers.append(tone_power_dbm(time[keep], output[keep], FREQUENCY))
    return powers


def settled_output_dbm(path, moves=None):
    """The last window's output power, refused unless the window before it agrees within 0.1 dB.

    moves, where given, takes the last window's change against the one before, by path.
    """
    earlier, last = window_powers_dbm(path)
    if abs(last - earlier) > SETTLED_DB:
        raise MeasurementError(f"{path}: not settled, the last two windows give {earlier:.3f} "
                               f"and {last:.3f} dBm")
    if moves is not None:
        moves[Path(path).stem] = last - earlier
    return last


def next_level(level, drop):
    """A probe aimed just past the compression point predicted from one probe's drop.

    Below about 1 dB the drop grows with the input power, so 10 log(1 / drop) is the distance
    to 1 dB. A drop too small to predict from moves the probe up by the largest move.
    """
    if drop <= DROP_DB * 10 ** (-LARGEST_MOVE_DB / 10):
        return level + LARGEST_MOVE_DB
    move = float(np.clip(10 * np.log10(DROP_DB / drop), -LARGEST_MOVE_DB, LARGEST_MOVE_DB))
    return level + move + (OVERSHOOT_DB if move >= 0 else -OVERSHOOT_DB)


def straddle(probes):
    """The 1 dB point between two neighbouring probes that straddle it, or None.

    probes maps level to gain drop against the reference.
    """
    levels = sorted(probes)
    for low, high in zip(levels, levels[1:]):
        if probes[low] < DROP_DB <= probes[high] and high - low <= STRADDLE_DB:
            return float(np.interp(DROP_DB, [probes[low], probes[high]], [low, high]))
    return None


def search(measure):
    """The input 1 dB point of one code and the small-signal gain, measure(level) giving the
    settled output power."""
    gain = measure(REFERENCE_DBM) - REFERENCE_DBM
    probes = {}
    level = FIRST_PROBE_DBM
    for _ in range(MOST_PROBES):
        if level in probes:
            break
        probes[level] = gain - (measure(level) - level)
        point = straddle(probes)
        if point is not None:
            return point, gain, probes
        level = round(next_level(level, probes[level]), 2)
    shown = ", ".join(f"{level:.2f} dBm {drop:.2f} dB" for level, drop in sorted(probes.items()))
    raise MeasurementError(f"no two probes straddle the 1 dB drop ({shown})")


def run_level(folder, includes, code, level, moves):
    name = level_name(code, level)
    period = 1 / FREQUENCY
    deck = DECK.format(code=code, level=level, includes=includes, amplitude=amplitude(level),
                       ramp=RAMP_S, ramp_ps=RAMP_S * 1e12, frequency=FREQUENCY,
                       step=period / STEPS_PER_CYCLE, stop=STOP_S, name=name)
    text = warm.run(folder, name, deck)
    if STALE_START in text:
        raise MeasurementError(f"{name}: the transient started from another code")
    return settled_output_dbm(folder / f"{name}.txt", moves)


def report(results, moves):
    """The bench's lines from each code's point, gain and probes, the lowest point last."""
    lines = []
    for code, (point, gain, probes) in results.items():
        lines.append(f"# code {code}: {REFERENCE_DBM:6.2f} dBm in, gain {gain:6.2f} dB, reference, "
                     f"last window moved {moves[level_name(code, REFERENCE_DBM)]:+.4f} dB")
        for level, drop in sorted(probes.items()):
            lines.append(f"# code {code}: {level:6.2f} dBm in, gain {gain - drop:6.2f} dB, drop {drop:5.2f} dB, "
                         f"last window moved {moves[level_name(code, level)]:+.4f} dB")
        lines.append(f"p1db_code{code}_dbm = {point:.3f}")
        lines.append(f"p1db_small_gain_code{code}_db = {gain:.3f}")
    lines.append(f"p1db_in_dbm = {min(point for point, _, _ in results.values()):.3f}")
    return lines


def main():
    try:
        folder = warm.run_folder()
        includes = warm.signoff_includes()
        moves = {}
        with ThreadPoolExecutor(len(CODES)) as pool:
            found = list(pool.map(
                lambda code: search(lambda level: run_level(folder, includes, code, level, moves)), CODES))
    except (MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(dict(zip(CODES, found)), moves)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
