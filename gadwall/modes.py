"""Differential and common-mode figures of a four-port block, ports in_p, in_n, out_p, out_n."""

import numpy as np
from skrf.network import connect

from . import MeasurementError
from .figures import gain_db
from .spdata import PORTS, at_frequency, mixed_mode

CENTRE = 60e9


def block_modes(network, frequency=CENTRE):
    """Sdd21, Scc21, Sdd11 and Scc11 in dB at one frequency, and the common-mode gain over the
    differential one."""
    mixed = mixed_mode(network)
    point = mixed.s[at_frequency(mixed, frequency)]
    figures = {
        "sdd21_db": float(gain_db(point[1, 0])),
        "scc21_db": float(gain_db(point[3, 2])),
        "sdd11_db": float(gain_db(point[0, 0])),
        "scc11_db": float(gain_db(point[2, 2])),
    }
    figures["cm_over_dm_db"] = figures["scc21_db"] - figures["sdd21_db"]
    return figures


def cascade_modes(networks):
    """The single-ended four-ports in order, each output pair into the next input pair."""
    if not networks:
        raise MeasurementError("no block to cascade")
    chain = networks[0]
    for network in networks[1:]:
        if network.nports != PORTS or not np.array_equal(network.f, chain.f):
            raise MeasurementError(f"{network.name}: not a four-port on the same frequencies")
        chain = connect(chain, 2, network, 0, num=2)
    return chain
