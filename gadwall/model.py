"""Model of the channel's phase, gain and noise, built from its blocks' own runs at one corner.

Every port is differential, 100 ohm, and the rtps is worked per half against 50 ohm, which
gives the same S-parameters.
"""

import json
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skrf

from . import MeasurementError
from .codes import BITS, split
from .figures import BOLTZMANN, T0, gain_db, phase_deg, rms_gain_error, rms_phase_error
from .post import CENTRE, input_noise
from .spdata import mixed_mode, read_vectors, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
Z_HALF = 50.0
Z_DIFF = 100.0
NEPER_DB = 8.685889638

HYBRID = ROOT / "models" / "hybrid.spice"
INDUCTOR = ROOT / "models" / "inductor.spice"
RTPS = ROOT / "circuit" / "rtps.spice"
RLOAD = ROOT / "circuit" / "rload.spice"

# bank runs of benches/model_bank.sp: no bit, each bit alone, every bit
BANK_CODES = (0, 1, 2, 4, 8, 16, 31)
STAGES = ("lna", "sign0", "sign1", "buffer")
# noise runs: the lna driving the sign stage at each sign, and the buffer
NOISE_STAGES = ("lna_sign0", "lna_sign1", "buffer")


# netlist values

def _defaults(path, subckt):
    """Parameter defaults of one .subckt line, with continuation lines, as text."""
    text = path.read_text()
    found = re.search(rf"^\.subckt {subckt} [^\n]*(?:\n\+[^\n]*)*", text, re.M | re.I)
    if not found:
        raise MeasurementError(f"{path}: no subckt {subckt}")
    return dict(re.findall(r"(\w+)=(\S+)", found.group(0)))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise MeasurementError(f"not a number: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def hybrid_parameters(path=HYBRID):
    values = _defaults(path, "hybrid")
    try:
        return {"ze": spice_number(values["ze"]), "zo": spice_number(values["zo"]),
                "length": spice_number(values["len"]), "f0": spice_number(values["f0"]),
                "atte_db_mm": spice_number(values["atte"]), "atto_db_mm": spice_number(values["atto"])}
    except KeyError as error:
        raise MeasurementError(f"{path}: the hybrid has no default {error}") from None


def tank_inductor(rtps=RTPS, inductor=INDUCTOR):
    """(L, Q, f0) of each half of the tank inductor."""
    found = re.search(r"^xind\s.*\bind_ct\s+l=(\S+)", rtps.read_text(), re.M)
    if not found:
        raise MeasurementError(f"{rtps}: no ind_ct line in the tank")
    values = _defaults(inductor, "ind_ct")
    return spice_number(found.group(1)), spice_number(values["q"]), spice_number(values["f0"])


def drawn_units(path=RLOAD):
    """Units per bit of one arm, from the schematic's instance names xvp<bit>_<unit>."""
    names = re.findall(r"^xvp(\d)_\d+\s", path.read_text(), re.M)
    units = [names.count(str(bit)) for bit in range(BITS)]
    if min(units) == 0:
        raise MeasurementError(f"{path}: a bit has no varactor units")
    return np.array(units)


# hybrid

def line_two_port(impedance, gamma_length, z0):
    """Reflection and transmission of a matched-port line of the given impedance."""
    ratio = impedance / z0 + z0 / impedance
    difference = impedance / z0 - z0 / impedance
    denominator = 2 * np.cosh(gamma_length) + ratio * np.sinh(gamma_length)
    return difference * np.sinh(gamma_length) / denominator, 2 / denominator


def coupled_line_hybrid(frequency, ze, zo, length, f0, atte_db_mm, atto_db_mm, z0=Z_HALF):
    """S of the coupled-line hybrid, ports in, thru, cpl and iso, cpl at the end of in.

    Both modes are a quarter wave at f0, each with its own impedance and loss.
    """
    theta = np.pi / 2 * np.asarray(frequency) / f0
    reflection, transmission = {}, {}
    for mode, impedance, loss in (("even", ze, atte_db_mm), ("odd", zo, atto_db_mm)):
        alpha = loss * 1e3 / NEPER_DB
        reflection[mode], transmission[mode] = line_two_port(impedance, alpha * length + 1j * theta, z0)
    rs = (reflection["even"] + reflection["odd"]) / 2
    rd = (reflection["even"] - reflection["odd"]) / 2
    ts = (transmission["even"] + transmission["odd"]) / 2
    td = (transmission["even"] - transmission["odd"]) / 2
    rows = [[rs, ts, rd, td], [ts, rs, td, rd], [rd, td, rs, ts], [td, rd, ts, rs]]
    return np.moveaxis(np.array(rows), 2, 0)


def terminate(s, kept, loads):
    """Reduce S to the kept ports, the others ending in the given reflections (port: gamma)."""
    ended = list(loads)
    gamma = np.zeros((s.shape[0], len(ended), len(ended)), complex)
    for index, port in enumerate(ended):
        gamma[:, index, index] = loads[port]
    skk = s[:, kept][:, :, kept]
    ske = s[:, kept][:, :, ended]
    sek = s[:, ended][:, :, kept]
    see = s[:, ended][:, :, ended]
    inner = np.linalg.solve(np.eye(len(ended)) - see @ gamma, sek)
    return skk + ske @ gamma @ inner


# blocks

@dataclass
class Load:
    """One reflective load per half: rf shunt, series resistor, tank node and inductor.

    The tank node holds the drawn bank, its admittance with every bit off plus each set bit's
    step, both from the extracted bank's own runs.
    """
    frequency: np.ndarray
    empty: np.ndarray            # tank node with every bit off
    steps: np.ndarray            # (bits, points), step of each bit
    units: np.ndarray            # drawn units per bit
    series: np.ndarray           # equalizing resistor and its wiring
    rf_shunt: np.ndarray
    inductance: float
    q: float
    q_frequency: float

    def bank(self, code, spread_on=None, spread_off=None):
        """Tank node admittance of an rtps code.

        spread_on and spread_off give each bit's summed capacitance draw of its units, in F,
        on and off.
        """
        bits = np.array([(code >> bit) & 1 for bit in range(BITS)])
        admittance = self.empty + bits @ self.steps
        if spread_on is not None:
            drawn = bits * np.asarray(spread_on) + (1 - bits) * np.asarray(spread_off)
            admittance = admittance + 2j * np.pi * self.frequency * drawn.sum()
        return admittance

    def inductor(self):
        return 1 / (2j * np.pi * self.frequency * self.inductance
                    + 2 * np.pi * self.q_frequency * self.inductance / self.q)

    def impedance(self, code, **draw):
        tank = self.bank(code, **draw) + self.inductor()
        return 1 / (self.rf_shunt + 1 / (self.series + 1 / tank))

    def reflection(self, code, **draw):
        z = self.impedance(code, **draw)
        return (z - Z_HALF) / (z + Z_HALF)


@dataclass
class Stage:
    """Differential two-port of an active stage."""
    s: np.ndarray                # (points, 2, 2), 100 ohm


@dataclass
class Channel:
    frequency: np.ndarray
    hybrid: np.ndarray           # (points, 4, 4), 50 ohm per half
    dc_block: np.ndarray         # series impedance per half
    loads: tuple                 # thru and cpl loads
    stages: dict                 # lna, sign0, sign1, buffer
    noise_factors: dict          # at 60 GHz, of each of NOISE_STAGES
    unit: tuple                  # lone unit varactor admittance, c_max and c_min
    temperature: float           # kelvin
    draws: dict = field(default_factory=dict)

    def rtps(self, code):
        """S of the rtps at an rtps code, dc blocks at both ends."""
        thru, cpl = self.loads
        gammas = {1: thru.reflection(code, **self.draws.get("thru", {})),
                  2: cpl.reflection(code, **self.draws.get("cpl", {}))}
        core = terminate(self.hybrid, [0, 3], gammas)
        block = series_two_port(self.dc_block, Z_HALF)
        return cascade(block, core, block)

    def stage(self, name):
        """S of an active stage, its gain and phase moved by the stage's draw."""
        s = self.stages[name].s
        factor = self.draws.get("stages", {}).get(name)
        if factor is None:
            return s
        s = s.copy()
        s[:, 1, 0] *= factor
        return s

    def response(self, code):
        """Differential S of the whole channel at a channel code, (points, 2, 2)."""
        sign, rtps_code = split(code)
        return cascade(self.stage("lna"), self.stage(f"sign{sign}"), self.rtps(rtps_code),
                       self.stage("buffer"))

    def s21(self, code):
        return self.response(code)[:, 1, 0]

    def noise_factor(self, code):
        """Friis at 60 GHz over the lna and sign stage together, the rtps at its own temperature
        and the buffer.

        The lna output is matched to the sign input rather than to the reference impedance, so
        the two count as one stage with the gain of their cascade. The rtps and buffer are matched.
        """
        sign, rtps_code = split(code)
        index = centre_index(self.frequency)
        front_gain = abs(cascade(self.stage("lna"), self.stage(f"sign{sign}"))[index, 1, 0]) ** 2
        rtps_gain = abs(self.rtps(rtps_code)[index, 1, 0]) ** 2
        rtps_factor = 1 + (1 / rtps_gain - 1) * self.temperature / T0
        buffer_gain = abs(self.stage("buffer")[index, 1, 0]) ** 2
        factors = [self.noise_factors[f"lna_sign{sign}"], rtps_factor, self.noise_factors["buffer"]]
        return friis(factors, [front_gain, rtps_gain, buffer_gain])


def friis(factors, gains):
    """Noise factor of a cascade from each stage's noise factor and gain, first stage first."""
    total, gain = 0.0, 1.0
    for index, (factor, stage_gain) in enumerate(zip(factors, gains, strict=True)):
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


# mismatch terms: each stage's gain and phase, and the split of the sign stage, which moves
# sign 1 against sign 0 (the two signs share the transconductor and its bias)
SPREAD_TERMS = ("lna", "sign", "split", "buffer")
# order of the drawn vector: every term's gain in dB, then every term's phase in degrees
DRAWN = tuple((term, "gain") for term in SPREAD_TERMS) + tuple((term, "phase") for term in SPREAD_TERMS)


@dataclass
class Spread:
    """Mismatch of one channel, as standard deviations and the covariance of the stage terms.

    Without a covariance every stage term is drawn alone.
    """
    unit_on: float               # one unit's capacitance at c_max, F
    unit_off: float              # and at c_min
    gain_db: dict                # of each term of SPREAD_TERMS
    phase_deg: dict
    covariance: np.ndarray = None    # of the DRAWN vector, dB and deg

    def stage_covariance(self):
        if self.covariance is None:
            deviations = [self.gain_db[term] for term in SPREAD_TERMS] + \
                [self.phase_deg[term] for term in SPREAD_TERMS]
            return np.diag(np.square(deviations))
        return checked_covariance(self.covariance)


def checked_covariance(covariance):
    covariance = np.asarray(covariance, dtype=float)
    if covariance.shape != (len(DRAWN), len(DRAWN)) or not np.all(np.isfinite(covariance)):
        raise MeasurementError(f"the stage covariance must be {len(DRAWN)} by {len(DRAWN)} and finite")
    if not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0.0):
        raise MeasurementError("the stage covariance is not symmetric")
    if np.linalg.eigvalsh(covariance).min() < -1e-9 * max(np.abs(covariance).max(), 1e-300):
        raise MeasurementError("the stage covariance is not positive semi-definite")
    return covariance


def correlation(covariance):
    """Correlation coefficients of a covariance; every term must have a spread."""
    covariance = checked_covariance(covariance)
    deviation = np.sqrt(np.diag(covariance))
    if np.any(deviation <= 0):
        raise MeasurementError("a stage term has no spread, so it has no correlation")
    return covariance / np.outer(deviation, deviation)


def draw(channel, spread, generator):
    """A copy of the channel with one mismatch draw: every unit of each load, and the stage
    terms as one multivariate normal."""
    draws = {}
    for half in ("thru", "cpl"):
        units = channel.loads[0].units
        draws[half] = {
            "spread_on": [generator.normal(0, spread.unit_on, count).sum() for count in units],
            "spread_off": [generator.normal(0, spread.unit_off, count).sum() for count in units]}
    values = dict(zip(DRAWN, generator.multivariate_normal(
        np.zeros(len(DRAWN)), spread.stage_covariance(), method="eigh")))
    factor = {term: 10 ** (values[term, "gain"] / 20) * np.exp(1j * np.radians(values[term, "phase"]))
              for term in SPREAD_TERMS}
    draws["stages"] = {"lna": factor["lna"], "sign0": factor["sign"],
                       "sign1": factor["sign"] * factor["split"], "buffer": factor["buffer"]}
    return replace(channel, draws=draws)


def stage_terms(channels):
    """The DRAWN vector of every channel, (channels, terms), each phase about its term's mean."""
    index = centre_index(channels[0].frequency)
    gains = {name: np.array([channel.stages[name].s[index, 1, 0] for channel in channels])
             for name in STAGES}
    terms = {"lna": gains["lna"], "sign": gains["sign0"], "split": gains["sign1"] / gains["sign0"],
             "buffer": gains["buffer"]}
    if not all(np.all(np.isfinite(values)) and np.all(values != 0) for values in terms.values()):
        raise MeasurementError("a stage gain of a mismatch sample is zero or not finite")
    columns = [gain_db(terms[term]) for term in SPREAD_TERMS] + \
        [np.degrees(np.angle(terms[term] / terms[term].mean())) for term in SPREAD_TERMS]
    return np.array(columns).T


def spread_from_samples(channels):
    """Spread sized from the block runs of mismatch samples, one channel model each.

    The block runs hang every stage from one bias, so the covariance of the samples' stage
    terms carries what the bias moves in common.
    """
    if len(channels) < 3:
        raise MeasurementError("a spread needs three mismatch samples or more")
    index = centre_index(channels[0].frequency)
    omega = 2 * np.pi * channels[0].frequency[index]
    on = [channel.unit[0][index].imag / omega for channel in channels]
    off = [channel.unit[1][index].imag / omega for channel in channels]
    covariance = np.cov(stage_terms(channels), rowvar=False, ddof=1)
    deviation = np.sqrt(np.diag(covariance))
    count = len(SPREAD_TERMS)
    gain = {term: float(deviation[k]) for k, term in enumerate(SPREAD_TERMS)}
    phase = {term: float(deviation[count + k]) for k, term in enumerate(SPREAD_TERMS)}
    return Spread(float(np.std(on, ddof=1)), float(np.std(off, ddof=1)), gain, phase,
                  checked_covariance(covariance))


def series_two_port(impedance, z0):
    z = np.asarray(impedance) / z0
    s = np.empty((len(z), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (z + 2)
    return s


def cascade(*parts):
    """Cascade two-ports of one reference impedance."""
    total = parts[0]
    for part in parts[1:]:
        determinant = 1 - total[:, 1, 1] * part[:, 0, 0]
        joined = np.empty_like(total)
        joined[:, 0, 0] = total[:, 0, 0] + total[:, 0, 1] * part[:, 0, 0] * total[:, 1, 0] / determinant
        joined[:, 0, 1] = total[:, 0, 1] * part[:, 0, 1] / determinant
        joined[:, 1, 0] = total[:, 1, 0] * part[:, 1, 0] / determinant
        joined[:, 1, 1] = part[:, 1, 1] + part[:, 1, 0] * total[:, 1, 1] * part[:, 0, 1] / determinant
        total = joined
    return total


def centre_index(frequency):
    index = int(np.argmin(np.abs(np.asarray(frequency) - CENTRE)))
    if abs(frequency[index] - CENTRE) > 1e6:
        raise MeasurementError("the block runs have no 60 GHz point")
    return index


# block runs

def differential(path):
    """Differential two-port (100 ohm) of a four-port wrdata file: in_p, in_n, out_p, out_n."""
    network = mixed_mode(read_wrdata(path))
    return network.f, network.s[:, :2, :2]


def noise_factor(path, resistance=Z_DIFF):
    """Noise factor at 60 GHz from the input-referred noise that .noise wrote."""
    amplitude = input_noise(path)
    if not np.isfinite(amplitude) or amplitude < 0:
        raise MeasurementError(f"{path}: expected one point of frequency and input noise")
    return 1 + amplitude ** 2 / (4 * BOLTZMANN * T0 * resistance)


def stage_two_port(path):
    """Differential two-port (100 ohm) of a stage that a floating port pair measured, written
    as s_1_1, s_1_2, s_2_1 and s_2_2."""
    frequency, values = read_vectors(path, 4)
    return frequency, values.reshape(len(frequency), 2, 2)


def admittance(path):
    frequency, values = read_vectors(path, 1)
    return frequency, values[:, 0]


def pi_network(s, z0=Z_DIFF):
    """(rf shunt, series impedance, tank shunt) per half of a differential two-port."""
    y = skrf.network.s2y(s, z0)
    series = -1 / y[:, 0, 1]
    return 2 * (y[:, 0, 0] + y[:, 0, 1]), series / 2, 2 * (y[:, 1, 1] + y[:, 0, 1])


def load_from_runs(folder):
    """The load of one half from the extracted bank runs, no bit and each bit alone."""
    banks = {}
    for code in BANK_CODES:
        frequency, s = differential(folder / f"bank_{code}.txt")
        if banks and not np.array_equal(frequency, banks[0][0]):
            raise MeasurementError(f"{folder}: bank_{code}.txt differs in frequency from bank_0.txt")
        banks[code] = (frequency, *pi_network(s))
    frequency, rf_shunt, series, empty = banks[0]
    centre_index(frequency)
    steps = np.array([banks[1 << bit][3] - empty for bit in range(BITS)])
    inductance, q, q_frequency = tank_inductor()
    return Load(frequency, empty, steps, drawn_units(), series, rf_shunt, inductance, q, q_frequency), banks


def unit_from_runs(folder, frequency):
    """Admittance of the lone unit varactor at c_max and c_min."""
    points, on = admittance(folder / "unit_on.txt")
    other, off = admittance(folder / "unit_off.txt")
    if not (np.array_equal(points, frequency) and np.array_equal(other, frequency)):
        raise MeasurementError(f"{folder}: the unit runs differ in frequency from the bank")
    return on, off


def channel_from_runs(folder, temperature_c):
    folder = Path(folder)
    load, banks = load_from_runs(folder)
    stages = {}
    for name in STAGES:
        frequency, s = stage_two_port(folder / f"stage_{name}.txt")
        if not np.array_equal(frequency, load.frequency):
            raise MeasurementError(f"{folder}: stage_{name}.txt differs in frequency from the bank")
        stages[name] = Stage(s)
    noise_factors = {name: noise_factor(folder / f"noise_{name}.txt") for name in NOISE_STAGES}
    # a cap_cmim in series on each half, from the pair's s21
    frequency, block = differential(folder / "dc_block.txt")
    if not np.array_equal(frequency, load.frequency):
        raise MeasurementError(f"{folder}: dc_block.txt differs in frequency from the bank")
    dc_block = Z_DIFF * (1 / block[:, 1, 0] - 1)
    hybrid = coupled_line_hybrid(load.frequency, **hybrid_parameters())
    unit = unit_from_runs(folder, load.frequency)
    return Channel(load.frequency, hybrid, dc_block, (load, replace(load)), stages, noise_factors,
                   unit, temperature_c + 273.15), banks


# figures

def state_figures(channel, codes, targets):
    """RMS phase and gain error at 60 GHz over the table states, and the worst noise figure."""
    index = centre_index(channel.frequency)
    responses = np.array([channel.s21(code)[index] for code in codes])
    noise = [10 * np.log10(channel.noise_factor(code)) for code in codes]
    return {
        "rms_phase_deg": rms_phase_error(phase_deg(responses), targets),
        "rms_gain_db": rms_gain_error(gain_db(responses)),
        "s21_min_db": float(gain_db(responses).min()),
        "nf_max_db": float(max(noise)),
    }, responses


def capacitance_table(load):
    """Capacitance step of each bit at 60 GHz in fF, and its error against the lsb's binary
    multiple."""
    index = centre_index(load.frequency)
    steps = load.steps[:, index].imag / (2 * np.pi * load.frequency[index]) * 1e15
    if steps[0] <= 0:
        raise MeasurementError("the lsb adds no capacitance")
    return steps, steps / (steps[0] * 2.0 ** np.arange(BITS)) - 1


def _pack(values):
    values = np.asarray(values)
    return np.stack([values.real, values.imag], axis=-1).tolist()


def _unpack(values):
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != 2:
        raise ValueError("a complex value is not a pair")
    return values[..., 0] + 1j * values[..., 1]


def save(channel, path):
    """Parameters of the model as JSON, complex values as [real, imag] pairs."""
    load = channel.loads[0]
    data = {
        "frequency": channel.frequency.tolist(),
        "temperature": channel.temperature,
        "hybrid": _pack(channel.hybrid),
        "dc_block": _pack(channel.dc_block),
        "unit": [_pack(channel.unit[0]), _pack(channel.unit[1])],
        "load": {"empty": _pack(load.empty), "steps": _pack(load.steps), "units": load.units.tolist(),
                 "series": _pack(load.series), "rf_shunt": _pack(load.rf_shunt),
                 "inductance": load.inductance, "q": load.q, "q_frequency": load.q_frequency},
        "stages": {name: {"s": _pack(stage.s)} for name, stage in channel.stages.items()},
        "noise_factors": {name: float(channel.noise_factors[name]) for name in NOISE_STAGES},
    }
    Path(path).write_text(json.dumps(data))


def load_saved(path):
    try:
        data = json.loads(Path(path).read_text())
        parts = data["load"]
        frequency = np.asarray(data["frequency"], dtype=float)
        load = Load(frequency, _unpack(parts["empty"]), _unpack(parts["steps"]),
                    np.asarray(parts["units"]), _unpack(parts["series"]), _unpack(parts["rf_shunt"]),
                    float(parts["inductance"]), float(parts["q"]), float(parts["q_frequency"]))
        stages = {name: Stage(_unpack(data["stages"][name]["s"])) for name in STAGES}
        noise_factors = {name: float(data["noise_factors"][name]) for name in NOISE_STAGES}
        channel = Channel(frequency, _unpack(data["hybrid"]), _unpack(data["dc_block"]),
                          (load, replace(load)), stages, noise_factors,
                          (_unpack(data["unit"][0]), _unpack(data["unit"][1])),
                          float(data["temperature"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a saved model ({error})") from None
    points = len(frequency)
    shapes = [channel.hybrid.shape == (points, 4, 4), load.steps.shape == (BITS, points),
              all(stage.s.shape == (points, 2, 2) for stage in stages.values())]
    if not all(shapes):
        raise MeasurementError(f"{path}: the saved model's arrays do not match its frequencies")
    if not all(np.isfinite(factor) and factor >= 1 for factor in noise_factors.values()):
        raise MeasurementError(f"{path}: a saved noise factor is below 1 or not finite")
    return channel
