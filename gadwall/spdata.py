"""Four-port S-parameters written by ngspice's wrdata, as scikit-rf networks."""

import numpy as np
import skrf

from . import MeasurementError

PORTS = 4
Z0 = 50.0

# wrdata order of the vectors, which every bench must follow
VECTORS = [f"S_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]


def read_vectors(path, count):
    """Read a wrdata file of count complex vectors as (frequency, values[points, count]).

    Any short, non-numeric or inconsistent row raises.
    """
    columns = 3 * count
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != columns:
                    raise MeasurementError(
                        f"{path}:{number}: {len(fields)} columns, expected {columns}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError as error:
                    raise MeasurementError(f"{path}:{number}: {error}") from None
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    for index in range(count):
        if not np.array_equal(data[:, 3 * index], frequency):
            raise MeasurementError(f"{path}: the frequency columns disagree")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    return frequency, data[:, 1::3] + 1j * data[:, 2::3]


def read_wrdata(path):
    """Read a wrdata file of the 16 complex S vectors into a single-ended network.

    Ports are in_p, in_n, out_p, out_n.
    """
    frequency, values = read_vectors(path, PORTS * PORTS)
    s = values.reshape(len(frequency), PORTS, PORTS)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0,
                        name=str(path))


def mixed_mode(network):
    """Return the mixed-mode network: ports 0 and 1 differential (100 ohm), 2 and 3 common (25 ohm).

    Port 0 is the input pair and port 1 the output pair.
    """
    if network.nports != PORTS:
        raise MeasurementError(f"{network.name}: {network.nports} ports, expected {PORTS}")
    paired = network.copy()
    paired.se2gmm(p=2)
    return paired


def at_frequency(network, frequency, tolerance=1e6):
    """Index of the point at the given frequency, which must have been simulated."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > tolerance:
        raise MeasurementError(f"{network.name}: no point at {frequency / 1e9:g} GHz")
    return index


def in_band(network, low, high):
    """Mask of the points from low to high, which must hold at least both band edges."""
    mask = (network.f >= low - 1e6) & (network.f <= high + 1e6)
    if not mask.any() or network.f[mask][0] > low + 1e6 or network.f[mask][-1] < high - 1e6:
        raise MeasurementError(
            f"{network.name}: the data do not span {low / 1e9:g} to {high / 1e9:g} GHz")
    return mask
