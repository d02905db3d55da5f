"""Writes the synthetic S-parameter cases of this folder (wrdata layout, ports in_p in_n out_p out_n).

Run from the project root: python3 tests/cases/make_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCIES = np.array([57e9, 60e9, 64e9])


def single_ended(sdd21, sdd11, sdd12):
    """Single-ended S of a purely differential two-port with the given mixed-mode terms."""
    s = np.zeros((len(FREQUENCIES), 4, 4), dtype=complex)
    for k in range(len(FREQUENCIES)):
        mixed = np.array([[sdd11[k], sdd12[k]], [sdd21[k], sdd11[k]]])
        # differential pair p = (1, -1)/sqrt(2) on each side, no common-mode response
        basis = np.zeros((4, 2))
        basis[0, 0], basis[1, 0] = 1 / np.sqrt(2), -1 / np.sqrt(2)
        basis[2, 1], basis[3, 1] = 1 / np.sqrt(2), -1 / np.sqrt(2)
        s[k] = basis @ mixed @ basis.T
    return s


def write(name, s):
    with open(HERE / name, "w") as handle:
        for k, frequency in enumerate(FREQUENCIES):
            fields = []
            for row in range(4):
                for column in range(4):
                    value = s[k, row, column]
                    fields += [f"{frequency:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
            handle.write(" ".join(fields) + "\n")


def main():
    gain_db = np.array([6.0, 5.0, 4.0])
    sdd21 = 10 ** (gain_db / 20) * np.exp(1j * np.radians(30.0))
    sdd11 = np.full(3, 0.1 + 0j)
    sdd12 = np.full(3, 0.01 + 0j)
    write("through_gain5_phase30.txt", single_ended(sdd21, sdd11, sdd12))
    write("through_sign_swapped.txt", single_ended(-sdd21, sdd11, sdd12))

    lines = (HERE / "through_gain5_phase30.txt").read_text().splitlines()
    (HERE / "truncated.txt").write_text("\n".join(lines[:2] + [lines[2][:200]]) + "\n")
    fields = lines[1].split()
    fields[7] = "4.2e-0x1"
    (HERE / "garbled.txt").write_text("\n".join([lines[0], " ".join(fields), lines[2]]) + "\n")


if __name__ == "__main__":
    main()
