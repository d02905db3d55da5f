"""Input 1 dB compression of the channel at 60 GHz, one short transient per tone level.

signoff runs this as a command bench: it writes a deck for each level into $SIGNOFF_DIR around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them as parallel ngspice processes of one thread
each, and prints p1db_in_dbm.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gadwall import MeasurementError  # noqa: E402
from gadwall.figures import compression_point, tone_power_dbm  # noqa: E402
from gadwall.logs import check_log  # noqa: E402

FREQUENCY = 60e9
LEVELS_DBM = np.arange(-34.0, -13.0, 3.0)
CODE = 0
WORKERS = 4
CYCLES = 20
SETTLED_CYCLES = 8
STEPS_PER_CYCLE = 80

DECK = """gadwall-phaser p1db at {level:.1f} dbm
.include {header}
.include {netlist}
.include benches/fixture.spice

* differential tone of {level:.1f} dbm available from 100 ohm
vtone tone 0 dc 0 sin(0 {amplitude:.6e} {frequency:.6e})
esource_p source_p 0 tone 0 0.5
esource_n source_n 0 tone 0 -0.5
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
rload_p rfout_p 0 50
rload_n rfout_n 0 50

.options method=gear
.control
optran 1 1 1 0 1u 0
alter vcode dc = {code}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
linearize v(rfout_p) v(rfout_n)
wrdata {name}.txt v(rfout_p) v(rfout_n)
.endc
.end
"""


def amplitude(level_dbm):
    """Peak differential source voltage for an available power into 100 ohm."""
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (level_dbm / 10))


def run(folder, level):
    name = f"level_{level:+.0f}".replace("+", "p").replace("-", "m")
    period = 1 / FREQUENCY
    deck = DECK.format(level=level, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], amplitude=amplitude(level),
                       frequency=FREQUENCY, code=CODE, step=period / STEPS_PER_CYCLE,
                       stop=CYCLES * period, name=name)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}")
    text = check_log(folder / f"{name}.log")
    if "Error" in text:
        raise MeasurementError(f"{name}: ngspice reported an error")
    return output_power_dbm(folder / f"{name}.txt")


def output_power_dbm(path):
    """Power of the tone in the 100 ohm differential load over the settled cycles."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4:
        raise MeasurementError(f"{path}: expected time and two voltages")
    time, output = data[:, 0], data[:, 1] - data[:, 3]
    keep = time >= time[-1] - SETTLED_CYCLES / FREQUENCY + 1e-16
    if keep.sum() < SETTLED_CYCLES * STEPS_PER_CYCLE:
        raise MeasurementError(f"{path}: the run ended early")
    return tone_power_dbm(time[keep][:-1], output[keep][:-1], FREQUENCY)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            outputs = list(pool.map(lambda level: run(folder, level), LEVELS_DBM))
        p1db, gain = compression_point(LEVELS_DBM, outputs)
    except MeasurementError as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    for level, output in zip(LEVELS_DBM, outputs):
        print(f"# {level:6.1f} dBm in, {output:6.2f} dBm out")
    print(f"p1db_in_dbm = {p1db:.3f}")
    print(f"p1db_small_gain_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
