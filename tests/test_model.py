import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gadwall import MeasurementError, model
from gadwall.figures import wrap

F0 = 60e9
FREQUENCY = np.array([57e9, 60e9, 64e9])
CENTRE = 1


def ideal_hybrid(frequency=FREQUENCY):
    """Lossless 3 dB coupled-line hybrid, matched to 50 ohm at f0."""
    coupling = 1 / np.sqrt(2)
    ratio = np.sqrt((1 + coupling) / (1 - coupling))
    return model.coupled_line_hybrid(frequency, ze=50 * ratio, zo=50 / ratio, length=620e-6, f0=F0,
                                     atte_db_mm=0.0, atto_db_mm=0.0)


def plain_load(tank, frequency=FREQUENCY, steps=None):
    """A load whose tank node (inductor included) has the given admittance with no bit set."""
    load = model.Load(frequency, np.zeros(len(frequency), complex),
                      np.zeros((5, len(frequency)), complex) if steps is None else steps,
                      np.array([2, 4, 8, 16, 32]), np.zeros(len(frequency), complex),
                      np.zeros(len(frequency), complex), 48e-12, 15.0, F0)
    return replace(load, empty=tank - load.inductor())


def through_stage(gain_db=0.0, phase_deg=0.0):
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 1, 0] = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    return model.Stage(s)


def plain_channel(tank, stages=None, noise_factors=None):
    load = plain_load(tank)
    stages = stages or {name: through_stage() for name in model.STAGES}
    noise_factors = noise_factors or {name: 1.0 for name in model.NOISE_STAGES}
    unit = (np.full(3, 1j), np.full(3, 0.5j))
    return model.Channel(FREQUENCY, ideal_hybrid(), np.zeros(3, complex), (load, replace(load)),
                         stages, noise_factors, unit, 300.0)


def test_ideal_loads_give_the_textbook_rtps_phase():
    # the textbook's -90 deg - 2 atan(X/50) takes the reflection as (Z0 - Z)/(Z0 + Z); the voltage
    # reflection (Z - Z0)/(Z + Z0) used here puts the same rtps half a turn away
    for reactance in (-80.0, -20.0, 0.0, 15.0, 50.0, 200.0):
        channel = plain_channel(np.full(3, 1 / (1j * reactance)) if reactance else np.full(3, 1e9 + 0j))
        phase = np.degrees(np.angle(channel.rtps(0)[CENTRE, 1, 0]))
        expected = 90.0 - 2 * np.degrees(np.arctan(reactance / 50.0))
        assert wrap(phase - expected) == pytest.approx(0.0, abs=1e-6)
        textbook = -90.0 - 2 * np.degrees(np.arctan(reactance / 50.0))
        assert wrap(phase - textbook - 180.0) == pytest.approx(0.0, abs=1e-6)
        assert abs(channel.rtps(0)[CENTRE, 1, 0]) == pytest.approx(1.0, abs=1e-9)


def test_rtps_steps_follow_the_reactance_both_ways():
    low = plain_channel(np.full(3, 1 / (1j * 20.0))).rtps(0)[CENTRE, 1, 0]
    high = plain_channel(np.full(3, 1 / (1j * 80.0))).rtps(0)[CENTRE, 1, 0]
    step = np.degrees(np.angle(high / low))
    assert step == pytest.approx(-2 * np.degrees(np.arctan(80 / 50) - np.arctan(20 / 50)), abs=1e-6)


def test_known_conductance_gives_its_loss():
    # 40 mS at resonance is 25 ohm against 50 ohm, a reflection of 1/3
    channel = plain_channel(np.full(3, 0.04 + 0j))
    assert abs(channel.loads[0].reflection(0)[CENTRE]) == pytest.approx(1 / 3, rel=1e-9)
    loss = -20 * np.log10(abs(channel.rtps(0)[CENTRE, 1, 0]))
    assert loss == pytest.approx(20 * np.log10(3), abs=1e-9)


def test_lossy_hybrid_loses_what_its_lines_lose():
    lossy = model.coupled_line_hybrid(np.array([F0]), 120.7, 20.7, 620e-6, F0, 0.4, 1.1)
    ideal = ideal_hybrid(np.array([F0]))
    thru, cpl = abs(lossy[0, 1, 0]), abs(lossy[0, 2, 0])
    assert 20 * np.log10(abs(ideal[0, 1, 0])) == pytest.approx(-3.0103, abs=1e-3)
    assert thru < abs(ideal[0, 1, 0]) and cpl < abs(ideal[0, 2, 0]) + 1e-3
    assert abs(lossy[0, 3, 0]) < 0.05


def test_bits_add_in_their_own_order():
    steps = np.zeros((5, 3), complex)
    steps[:, :] = (np.array([1, 2, 4, 8, 16]) * 1e-3j)[:, None]
    load = plain_load(np.zeros(3, complex), steps=steps)
    base = load.bank(0)
    assert load.bank(1) - base == pytest.approx(np.full(3, 1e-3j))
    assert load.bank(16) - base == pytest.approx(np.full(3, 16e-3j))
    assert load.bank(5) - base == pytest.approx(np.full(3, 5e-3j))
    assert load.bank(31) - base == pytest.approx(np.full(3, 31e-3j))


def test_capacitance_table_finds_a_swapped_weight_in_both_orders():
    omega = 2 * np.pi * FREQUENCY
    for weights, bad in (([1, 2, 4, 8, 16], None), ([1, 2, 4, 16, 8], (3, 1.0)), ([1, 2, 8, 4, 16], (2, 1.0))):
        steps = np.array(weights, dtype=float)[:, None] * 2e-15 * omega[None, :] * 1j
        load = plain_load(np.zeros(3, complex), steps=steps)
        capacitance, errors = model.capacitance_table(load)
        assert capacitance == pytest.approx(2.0 * np.array(weights))
        if bad is None:
            assert np.abs(errors).max() == pytest.approx(0.0, abs=1e-12)
        else:
            assert errors[bad[0]] == pytest.approx(bad[1])
            assert np.abs(errors).max() == pytest.approx(1.0)


def test_a_bit_that_adds_nothing_is_refused_as_lsb():
    load = plain_load(np.zeros(3, complex))
    with pytest.raises(MeasurementError):
        model.capacitance_table(load)


def test_series_impedances_cascade_into_their_sum():
    one = model.series_two_port(np.full(3, 10.0 + 5j), 50.0)
    two = model.series_two_port(np.full(3, 30.0 - 20j), 50.0)
    assert model.cascade(one, two) == pytest.approx(model.series_two_port(np.full(3, 40.0 - 15j), 50.0))


def test_channel_cascades_stage_gains_and_phases():
    stages = {"lna": through_stage(10, 30), "sign0": through_stage(6, -50), "sign1": through_stage(5, 130),
              "buffer": through_stage(3, 0)}
    channel = plain_channel(np.full(3, 1 / (1j * 50.0)), stages)
    rtps = channel.rtps(0)[CENTRE, 1, 0]
    zero, one = channel.s21(0)[CENTRE], channel.s21(32)[CENTRE]
    assert 20 * np.log10(abs(zero / rtps)) == pytest.approx(19.0, abs=1e-9)
    assert 20 * np.log10(abs(one / rtps)) == pytest.approx(18.0, abs=1e-9)
    assert abs(wrap(np.degrees(np.angle(one / zero)))) == pytest.approx(180.0, abs=1e-9)


def test_friis_weights_each_stage_by_the_gain_ahead_of_it():
    assert model.friis([2.0, 5.0], [10.0, 3.0]) == pytest.approx(2.4)
    assert model.friis([5.0, 2.0], [3.0, 10.0]) == pytest.approx(5.0 + 1.0 / 3)
    assert model.friis([2.0, 4.0, 11.0], [10.0, 5.0, 1.0]) == pytest.approx(2.0 + 3.0 / 10 + 10.0 / 50)
    assert model.friis([4.0, 2.0, 11.0], [5.0, 10.0, 1.0]) == pytest.approx(4.0 + 1.0 / 5 + 10.0 / 50)
    with pytest.raises(ValueError):
        model.friis([2.0, 3.0], [10.0])


def test_noise_of_a_lossy_rtps_counts_at_its_own_temperature():
    stages = {name: through_stage(10, 0) for name in model.STAGES}
    channel = plain_channel(np.full(3, 0.04 + 0j), stages, {name: 2.0 for name in model.NOISE_STAGES})
    rtps_gain = 1 / 9
    rtps_factor = 1 + (9 - 1) * 300.0 / 290.0
    expected = 2.0 + (rtps_factor - 1) / 100 + 1.0 / (100 * rtps_gain)
    assert channel.noise_factor(0) == pytest.approx(expected, rel=1e-9)


def mismatched_stages():
    """An lna with an output reflection of 0.5 into a sign stage with an input reflection of 0.5,
    so that the pair's gain is 4/3 of the product of their insertion gains."""
    stages = {"lna": through_stage(20), "sign0": through_stage(0), "sign1": through_stage(6, 180),
              "buffer": through_stage(10)}
    stages["lna"].s[:, 1, 1] = 0.5
    for name in ("sign0", "sign1"):
        stages[name].s[:, 0, 0] = 0.5
    return stages


def test_noise_takes_the_pair_at_its_own_sign_with_the_gain_of_its_cascade():
    # the rtps is lossless at a pure reactance, so it adds nothing and its gain is 1
    for first, second in ((2.0, 3.0), (3.0, 2.0)):
        factors = {"lna_sign0": first, "lna_sign1": second, "buffer": 5.0}
        channel = plain_channel(np.full(3, 1 / (1j * 40.0)), mismatched_stages(), factors)
        gain_zero = 100 * (4 / 3) ** 2
        gain_one = 100 * 10 ** 0.6 * (4 / 3) ** 2
        assert channel.noise_factor(0) == pytest.approx(first + 4.0 / gain_zero, rel=1e-9)
        assert channel.noise_factor(32) == pytest.approx(second + 4.0 / gain_one, rel=1e-9)


def test_draws_repeat_with_their_seed_and_vanish_with_no_spread():
    channel = plain_channel(np.full(3, 1 / (1j * 40.0)))
    spread = model.Spread(2e-17, 1e-17, {name: 0.2 for name in model.SPREAD_TERMS},
                          {name: 1.0 for name in model.SPREAD_TERMS})
    first = model.draw(channel, spread, np.random.default_rng(7)).s21(5)
    again = model.draw(channel, spread, np.random.default_rng(7)).s21(5)
    other = model.draw(channel, spread, np.random.default_rng(8)).s21(5)
    assert first == pytest.approx(again)
    assert not np.allclose(first, other)
    still = model.Spread(0.0, 0.0, {name: 0.0 for name in model.SPREAD_TERMS},
                         {name: 0.0 for name in model.SPREAD_TERMS})
    assert model.draw(channel, still, np.random.default_rng(7)).s21(5) == pytest.approx(channel.s21(5))


def test_spread_needs_three_samples():
    channel = plain_channel(np.full(3, 1 / (1j * 40.0)))
    with pytest.raises(MeasurementError):
        model.spread_from_samples([channel, channel])


def test_saved_model_reads_back(tmp_path):
    factors = {"lna_sign0": 1.8, "lna_sign1": 2.3, "buffer": 2.0}
    channel = plain_channel(np.full(3, 0.01 + 1 / (1j * 40.0)), mismatched_stages(), factors)
    model.save(channel, tmp_path / "model.json")
    again = model.load_saved(tmp_path / "model.json")
    assert again.noise_factors == pytest.approx(factors)
    for code in (0, 17, 45):
        assert again.s21(code) == pytest.approx(channel.s21(code))
        assert again.noise_factor(code) == pytest.approx(channel.noise_factor(code), rel=1e-12)
    assert again.noise_factor(45) > again.noise_factor(13)


@pytest.mark.parametrize("value", [None, 0.5, "nan", "high"])
def test_a_saved_model_with_a_bad_noise_factor_fails(tmp_path, value):
    model.save(plain_channel(np.full(3, 1 / (1j * 40.0))), tmp_path / "model.json")
    data = json.loads((tmp_path / "model.json").read_text())
    if value is None:
        del data["noise_factors"]["lna_sign1"]
    else:
        data["noise_factors"]["lna_sign1"] = value
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        model.load_saved(tmp_path / "model.json")


def test_garbled_or_missing_model_fails(tmp_path):
    (tmp_path / "model.json").write_text('{"frequency": [1, 2]')
    with pytest.raises(MeasurementError):
        model.load_saved(tmp_path / "model.json")
    with pytest.raises(MeasurementError):
        model.load_saved(tmp_path / "absent.json")


def wrdata_text(matrix):
    rows = [" ".join(f"{frequency:.6e} {value.real:.9e} {value.imag:.9e}" for value in matrix.flatten())
            for frequency in np.linspace(57e9, 64e9, 8)]
    return "\n".join(rows) + "\n"


def write_block_runs(folder):
    """Block run files as the model bench's decks write them: a through four-port for the bank
    and the dc block, and a through two-port between floating ports for each stage."""
    s = np.zeros((4, 4), complex)
    s[2, 0] = s[0, 2] = s[3, 1] = s[1, 3] = 0.5
    for name in [f"bank_{code}" for code in model.BANK_CODES] + ["dc_block"]:
        (folder / f"{name}.txt").write_text(wrdata_text(s))
    for name in model.STAGES:
        (folder / f"stage_{name}.txt").write_text(wrdata_text(np.array([[0, 1], [1, 0]], complex)))
    for name in model.NOISE_STAGES:
        (folder / f"noise_{name}.txt").write_text(" 6.000000e+10  1.000000e-09\n")
    unit = "\n".join(f"{frequency:.6e} 1e-4 1e-3" for frequency in np.linspace(57e9, 64e9, 8)) + "\n"
    (folder / "unit_on.txt").write_text(unit)
    (folder / "unit_off.txt").write_text(unit.replace("1e-3", "5e-4"))


def test_complete_block_runs_build_a_model(tmp_path):
    write_block_runs(tmp_path)
    channel, banks = model.channel_from_runs(tmp_path, 27.0)
    assert set(banks) == set(model.BANK_CODES)
    assert channel.temperature == pytest.approx(300.15)
    assert np.all(np.isfinite(channel.s21(0)))
    # 1 nV/sqrt(Hz) against the 1.28 nV/sqrt(Hz) of 100 ohm at 290 K
    assert channel.noise_factors["lna_sign1"] == pytest.approx(1 + 1e-18 / (4 * 1.380649e-23 * 290 * 100))


@pytest.mark.parametrize("name", ["stage_lna.txt", "bank_16.txt", "noise_lna_sign1.txt",
                                  "noise_buffer.txt", "unit_off.txt", "dc_block.txt"])
def test_a_missing_block_result_fails(tmp_path, name):
    write_block_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        model.channel_from_runs(tmp_path, 27.0)


def test_a_garbled_block_result_fails(tmp_path):
    write_block_runs(tmp_path)
    text = (tmp_path / "bank_4.txt").read_text().splitlines()
    (tmp_path / "bank_4.txt").write_text("\n".join(text[:3] + [text[3][:40]] + text[4:]) + "\n")
    with pytest.raises(MeasurementError):
        model.channel_from_runs(tmp_path, 27.0)


def test_noise_away_from_60_ghz_fails(tmp_path):
    write_block_runs(tmp_path)
    (tmp_path / "noise_lna_sign0.txt").write_text(" 5.900000e+10  1.000000e-09\n")
    with pytest.raises(MeasurementError):
        model.channel_from_runs(tmp_path, 27.0)


@pytest.mark.parametrize("text", ["", " 6.000000e+10\n", " 6.000000e+10  1.0e-09  2.0e-09\n",
                                  " 6.000000e+10  noise\n", " 6.000000e+10  -1.0e-09\n",
                                  " 6.000000e+10  1.0e-09\n 6.100000e+10  1.0e-09\n"])
def test_a_garbled_noise_result_fails(tmp_path, text):
    write_block_runs(tmp_path)
    (tmp_path / "noise_lna_sign1.txt").write_text(text)
    with pytest.raises(MeasurementError):
        model.channel_from_runs(tmp_path, 27.0)


def test_netlist_values_are_read():
    assert model.hybrid_parameters()["zo"] == pytest.approx(21.0)
    inductance, q, f0 = model.tank_inductor()
    assert (q, f0) == (15.0, 60e9) and 20e-12 < inductance < 100e-12
    assert model.drawn_units().tolist() == [2, 4, 8, 16, 32]
    assert Path(model.RLOAD).exists()


def test_stage_two_port_keeps_the_wrdata_order(tmp_path):
    (tmp_path / "stage.txt").write_text(wrdata_text(np.array([[0.1, 0.2], [0.3j, 0.4]])))
    frequency, s = model.stage_two_port(tmp_path / "stage.txt")
    assert len(frequency) == 8
    assert s[:, 0, 1] == pytest.approx(np.full(8, 0.2))
    assert s[:, 1, 0] == pytest.approx(np.full(8, 0.3j))


def test_a_four_port_stage_file_fails(tmp_path):
    write_block_runs(tmp_path)
    (tmp_path / "stage_buffer.txt").write_text(wrdata_text(np.eye(4, dtype=complex)))
    with pytest.raises(MeasurementError):
        model.channel_from_runs(tmp_path, 27.0)


def correlated_spread(gain_correlation, phase_correlation):
    """Spread whose lna and buffer gains (0.5 dB) and phases (2 deg) have the given correlation."""
    deviations = {"lna": (0.5, 2.0), "sign": (0.2, 1.0), "split": (0.1, 0.5), "buffer": (0.5, 2.0)}
    gain = {term: deviations[term][0] for term in model.SPREAD_TERMS}
    phase = {term: deviations[term][1] for term in model.SPREAD_TERMS}
    spread = model.Spread(0.0, 0.0, gain, phase)
    covariance = spread.stage_covariance()
    index = {term: number for number, term in enumerate(model.DRAWN)}
    for kind, value, scale in (("gain", gain_correlation, 0.25), ("phase", phase_correlation, 4.0)):
        first, second = index["lna", kind], index["buffer", kind]
        covariance[first, second] = covariance[second, first] = value * scale
    return replace(spread, covariance=covariance)


def drawn_terms(spread, count=4000):
    channel = plain_channel(np.full(3, 1 / (1j * 40.0)))
    generator = np.random.default_rng(11)
    stages = [model.draw(channel, spread, generator).draws["stages"] for _ in range(count)]
    factors = np.array([[stage["lna"], stage["buffer"]] for stage in stages])
    return 20 * np.log10(np.abs(factors)), np.degrees(np.angle(factors))


def test_draws_carry_a_common_term_and_independent_ones_do_not():
    gains, phases = drawn_terms(correlated_spread(0.8, -0.6))
    assert np.corrcoef(gains.T)[0, 1] == pytest.approx(0.8, abs=0.03)
    assert np.corrcoef(phases.T)[0, 1] == pytest.approx(-0.6, abs=0.03)
    assert np.std(gains, axis=0) == pytest.approx([0.5, 0.5], rel=0.05)
    assert np.std(phases, axis=0) == pytest.approx([2.0, 2.0], rel=0.05)

    gains, phases = drawn_terms(replace(correlated_spread(0.8, -0.6), covariance=None))
    assert abs(np.corrcoef(gains.T)[0, 1]) < 0.05
    assert abs(np.corrcoef(phases.T)[0, 1]) < 0.05


def sample_channels(count=40):
    """Channels whose lna and buffer share a common gain and phase term, the buffer's phase
    with the opposite sign, and the terms that built them. The sign stage varies alone."""
    generator = np.random.default_rng(5)
    common_gain, common_phase = generator.normal(0, 0.3, count), generator.normal(0, 2.0, count)
    terms = {"lna": (common_gain + generator.normal(0, 0.3, count),
                     common_phase + generator.normal(0, 1.0, count)),
             "buffer": (common_gain + generator.normal(0, 0.3, count),
                        -common_phase + generator.normal(0, 1.0, count))}
    terms["sign0"] = (generator.normal(0, 0.2, count), generator.normal(0, 1.0, count))
    terms["sign1"] = (terms["sign0"][0] + generator.normal(0, 0.1, count),
                      terms["sign0"][1] + 180.0 + generator.normal(0, 0.5, count))
    channels = []
    for sample in range(count):
        stages = {name: through_stage() for name in model.STAGES}
        for name, (gain, phase) in terms.items():
            stages[name] = through_stage(gain[sample], phase[sample])
        channels.append(plain_channel(np.full(3, 1 / (1j * 40.0)), stages))
    return channels, terms


def test_spread_from_samples_keeps_their_correlation():
    channels, terms = sample_channels()
    spread = model.spread_from_samples(channels)
    coefficients = model.correlation(spread.covariance)
    index = {term: number for number, term in enumerate(model.DRAWN)}
    gains = np.corrcoef(terms["lna"][0], terms["buffer"][0])[0, 1]
    phases = np.corrcoef(terms["lna"][1], terms["buffer"][1])[0, 1]
    assert coefficients[index["lna", "gain"], index["buffer", "gain"]] == pytest.approx(gains, abs=1e-6)
    assert coefficients[index["lna", "phase"], index["buffer", "phase"]] == pytest.approx(phases, abs=1e-6)
    assert gains > 0.3 and phases < -0.5
    assert spread.gain_db["lna"] == pytest.approx(np.std(terms["lna"][0], ddof=1), rel=1e-6)
    assert spread.phase_deg["buffer"] == pytest.approx(np.std(terms["buffer"][1], ddof=1), rel=1e-6)


def test_a_dead_stage_in_a_sample_fails():
    channels, _ = sample_channels(5)
    channels[2].stages["buffer"] = through_stage(-np.inf)
    with pytest.raises(MeasurementError):
        model.spread_from_samples(channels)


@pytest.mark.parametrize("change", ["shape", "nan", "asymmetric", "negative"])
def test_a_garbled_covariance_fails(change):
    spread = correlated_spread(0.5, 0.5)
    covariance = spread.covariance.copy()
    if change == "shape":
        covariance = covariance[:-1, :-1]
    elif change == "nan":
        covariance[0, 0] = np.nan
    elif change == "asymmetric":
        covariance[0, 1] += 0.1
    else:
        covariance[0, 0] = -0.1
    channel = plain_channel(np.full(3, 1 / (1j * 40.0)))
    with pytest.raises(MeasurementError):
        model.draw(channel, replace(spread, covariance=covariance), np.random.default_rng(1))


def test_correlation_of_a_term_without_spread_fails():
    spread = correlated_spread(0.5, 0.5)
    covariance = spread.covariance.copy()
    covariance[0, :] = covariance[:, 0] = 0.0
    with pytest.raises(MeasurementError):
        model.correlation(covariance)
