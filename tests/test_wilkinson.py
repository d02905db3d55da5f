import numpy as np
import pytest

from gadwall.wilkinson import NEPER_DB, wilkinson

F0 = 60e9
Z0 = 50.0


def even_odd(frequency, impedance, length, att_db_mm, resistor):
    """The same Wilkinson by even and odd half circuits, as (s11, s21, s22, s23)."""
    gamma_length = att_db_mm * 1e3 / NEPER_DB * length + 1j * np.pi / 2 * frequency / F0
    tanh = np.tanh(gamma_length)

    def seen_through_line(load):
        return impedance * (load + impedance * tanh) / (impedance + load * tanh)

    def reflection(z):
        return (z - Z0) / (z + Z0)

    even = reflection(seen_through_line(2 * Z0))
    odd_line = impedance * tanh
    odd = reflection(odd_line * resistor / 2 / (odd_line + resistor / 2))

    sum_input = seen_through_line(Z0) / 2
    sum_voltage = sum_input / (Z0 + sum_input)
    branch_voltage = sum_voltage / (np.cosh(gamma_length) + impedance / Z0 * np.sinh(gamma_length))
    return reflection(sum_input), 2 * branch_voltage, (even + odd) / 2, (even - odd) / 2


def test_ideal_wilkinson_splits_3db_and_isolates_at_f0():
    s = wilkinson(F0, Z0 * np.sqrt(2), 620e-6, F0, 0.0, 100.0)[0]
    assert 20 * np.log10(abs(s[1, 0])) == pytest.approx(-3.0103, abs=1e-4)
    assert 20 * np.log10(abs(s[2, 0])) == pytest.approx(-3.0103, abs=1e-4)
    assert np.degrees(np.angle(s[1, 0])) == pytest.approx(-90.0, abs=1e-9)
    assert abs(s[1, 2]) < 1e-9
    assert abs(s[0, 0]) < 1e-9
    assert abs(s[1, 1]) < 1e-9
    assert np.allclose(s, s.T)


def test_lossy_wilkinson_matches_its_half_circuits():
    frequency = np.array([57e9, 60e9, 64e9])
    s = wilkinson(frequency, 70.7, 620e-6, F0, 1.1, 100.0)
    s11, s21, s22, s23 = even_odd(frequency, 70.7, 620e-6, 1.1, 100.0)
    assert np.allclose(s[:, 0, 0], s11, atol=1e-12)
    assert np.allclose(s[:, 1, 0], s21, atol=1e-12)
    assert np.allclose(s[:, 2, 0], s21, atol=1e-12)
    assert np.allclose(s[:, 0, 1], s21, atol=1e-12)
    assert np.allclose(s[:, 1, 1], s22, atol=1e-12)
    assert np.allclose(s[:, 2, 2], s22, atol=1e-12)
    assert np.allclose(s[:, 1, 2], s23, atol=1e-12)


def test_lossy_wilkinson_at_f0():
    # 0.682 dB of line loss on top of the 3.01 dB split
    s = wilkinson(F0, 70.7, 620e-6, F0, 1.1, 100.0)[0]
    assert 20 * np.log10(abs(s[1, 0])) == pytest.approx(-3.7305, abs=1e-3)
    assert np.degrees(np.angle(s[1, 0])) == pytest.approx(-90.0, abs=1e-6)
    assert -20 * np.log10(abs(s[1, 2])) == pytest.approx(31.63, abs=0.01)
    assert -20 * np.log10(abs(s[0, 0])) == pytest.approx(31.80, abs=0.01)


def test_isolation_follows_the_resistor():
    # at f0 the odd mode sees only half the resistor, so 200 ohm leaves s23 = -1/6
    s = wilkinson(F0, Z0 * np.sqrt(2), 620e-6, F0, 0.0, 200.0)[0]
    assert s[1, 2] == pytest.approx(-1 / 6, abs=1e-9)
    assert abs(s[1, 0]) == pytest.approx(1 / np.sqrt(2), abs=1e-9)
