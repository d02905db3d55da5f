"""The two-way Wilkinson in closed form: lossy quarter-wave branches and an ideal isolation resistor."""

import numpy as np

from .model import NEPER_DB


def wilkinson(frequency, impedance, length, f0, att_db_mm, resistor, z0=50.0):
    """S of the Wilkinson at each frequency, ports sum, a and b, as an array (points, 3, 3).

    Each branch is a TEM line of real impedance, a quarter wave at f0, with att_db_mm of loss.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    alpha = att_db_mm * 1e3 / NEPER_DB
    gamma_length = alpha * length + 1j * np.pi / 2 * frequency / f0

    # nodal admittances of the two lines and the resistor
    y_self = 1 / (impedance * np.tanh(gamma_length))
    y_mutual = -1 / (impedance * np.sinh(gamma_length))
    y = np.zeros((len(frequency), 3, 3), dtype=complex)
    y[:, 0, 0] = 2 * y_self
    y[:, 0, 1] = y[:, 1, 0] = y[:, 0, 2] = y[:, 2, 0] = y_mutual
    y[:, 1, 1] = y[:, 2, 2] = y_self + 1 / resistor
    y[:, 1, 2] = y[:, 2, 1] = -1 / resistor

    identity = np.eye(3)
    return np.linalg.solve(identity + z0 * y, identity - z0 * y)
