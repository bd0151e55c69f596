"""Model of the converter's errors and noise."""

import argparse
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from kunpipe import correction, search

VREF = 0.8
LSB = 1.6 / 1024
CODES = 1024
SEGMENTS = 16

# Tap pairs (REFP, REFN) of the flash comparators Q1 to Q6, the RSD comparators and the gain input
FLASH_TAPS = [(3, 13), (5, 11), (7, 9), (9, 7), (11, 5), (13, 3)]
RSD_TAPS = [(10, 6), (6, 10)]
GAIN_TAPS = (14, 2)

# Flash pairs (high, low) that drive the front DAC units 1 to 3, as Q numbers
UNIT_FLASH_PAIRS = [(4, 3), (5, 2), (6, 1)]

# The offset DAC's nominal share at code 32 (half a step), which front_offset_mv already holds
OFFSET_CODE_MID = 32
OFFSET_STEP_V = 1e-3

# Trim bench inputs and search settings
GAIN_ENDS_V = 0.75
SEARCH_CODES = 2 ** search.BITS
LOOKAHEAD = 1

# Yield limits after trim
DNL_LIMIT = 0.8
INL_LIMIT = 1.5
GAIN_ERROR_LIMIT = 2.0

# Bisection of the transitions: 22 halvings of 2 V leave 0.48 uV, 0.0003 LSB
BRACKET_V = 1.0
BISECTIONS = 22
CHUNK = 100

# Sine of the SNDR figure
SAMPLES = 4096
SAMPLE_RATE = 100e3
SINE_HZ = 45e3
SINE_DBFS = -1.0

SIDES = ("p", "n")


def ratio_names():
    """Every ratio that the capacitor-ratio deck prints, in its own order."""
    names = []
    for unit in (1, 2, 3):
        names += [f"front_unit{unit}{side}_ratio_pct" for side in SIDES]
        names += [f"front_half{unit}{half}_ratio_pct" for half in ("pa", "pb", "na", "nb")]
    names += [f"front_offset{bit}{side}_ratio_pct" for bit in range(6) for side in SIDES]
    for bank in ("a", "b"):
        names += [f"rsd_{bank}_unit{side}_ratio_pct" for side in SIDES]
        names += [f"rsd_{bank}_half{half}_ratio_pct" for half in ("pa", "pb", "na", "nb")]
    return names


RATIO_NAMES = ratio_names()


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner. The defaults describe an ideal converter."""

    corner: str = "ideal"
    ratio_mean_pct: dict = dataclasses.field(default_factory=lambda: dict.fromkeys(RATIO_NAMES, 0.0))
    ratio_sigma_pct: dict = dataclasses.field(default_factory=lambda: dict.fromkeys(RATIO_NAMES, 0.0))
    front_gain_db: float = math.inf
    front_beta: float = 0.156
    rsd_gain_db: float = math.inf
    rsd_beta: float = 0.45
    vr2_residual_mv: float = 0.0
    vr2_error_pct_mean: float = 0.0
    vr2_error_pct_sigma: float = 0.0
    ref2_step_pct: float = 0.15
    front_offset_mv_mean: float = 0.0
    front_offset_mv_sigma: float = 0.0
    comparator_offset_mv_mean: float = 0.0
    comparator_offset_mv_sigma: float = 0.0
    ladder_segment_sigma_pct: float = 0.0
    kt_c_noise_v: float = 0.0
    kt_c_noise_source: str = "kT/C estimate"
    front_ota_noise_v: float = 0.0
    front_ota_noise_source: str = ".noise estimate"
    rsd_noise_v: float = 0.0
    rsd_noise_source: str = ".noise estimate"
    vr2_noise_v: float = 0.0
    vr2_noise_source: str = ".noise estimate"
    injected_offset_v: float = 0.020
    injected_ref_pct: float = 3.0

    def to_dict(self):
        return dataclasses.asdict(self)

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2, sort_keys=True) + "\n")

    @classmethod
    def from_dict(cls, data):
        """Parameters from a parsed file; every field must be present and well formed."""
        if not isinstance(data, dict):
            raise ParameterError("the parameter file does not hold an object")
        fields = {field.name: field for field in dataclasses.fields(cls)}
        missing = sorted(set(fields) - set(data))
        unknown = sorted(set(data) - set(fields))
        if missing:
            raise ParameterError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"unknown parameters: {', '.join(unknown)}")

        values = {}
        for name, field in fields.items():
            if field.type is str:
                if not isinstance(data[name], str) or not data[name].strip():
                    raise ParameterError(f"{name} is not a label: {data[name]!r}")
                values[name] = data[name]
            elif field.type is dict:
                values[name] = ratios(name, data[name])
            else:
                values[name] = number(name, data[name], infinite=name.endswith("_gain_db"))
        parameters = cls(**values)
        parameters.check()
        return parameters

    @classmethod
    def from_json(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ParameterError(f"cannot read {path}: {error.strerror}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(data)

    def check(self):
        spreads = [name for name in ("vr2_error_pct_sigma", "front_offset_mv_sigma", "comparator_offset_mv_sigma",
                                     "ladder_segment_sigma_pct", "kt_c_noise_v", "front_ota_noise_v", "rsd_noise_v",
                                     "vr2_noise_v") if getattr(self, name) < 0]
        spreads += [name for name, value in self.ratio_sigma_pct.items() if value < 0]
        if spreads:
            raise ParameterError(f"negative spreads: {', '.join(spreads)}")
        for name in ("front_beta", "rsd_beta"):
            if not 0 < getattr(self, name) <= 1:
                raise ParameterError(f"{name} {getattr(self, name)} is outside 0 to 1")
        for name in ("front_gain_db", "rsd_gain_db", "ref2_step_pct"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} {getattr(self, name)} is not positive")

    def noise_terms(self):
        """Each noise term at the input with its source."""
        return [("kT/C", self.kt_c_noise_v, self.kt_c_noise_source),
                ("front OTA", self.front_ota_noise_v, self.front_ota_noise_source),
                ("RSD stage", self.rsd_noise_v, self.rsd_noise_source),
                ("VR2", self.vr2_noise_v, self.vr2_noise_source)]


def number(name, value, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is not a number: {value!r}")
    if math.isnan(value) or (math.isinf(value) and not (infinite and value > 0)):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return float(value)


def ratios(name, table):
    if not isinstance(table, dict):
        raise ParameterError(f"{name} is not a table of ratios")
    missing = [ratio for ratio in RATIO_NAMES if ratio not in table]
    unknown = sorted(set(table) - set(RATIO_NAMES))
    if missing or unknown:
        raise ParameterError(f"{name}: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    return {ratio: number(f"{name}.{ratio}", table[ratio]) for ratio in RATIO_NAMES}


# Instances

@dataclasses.dataclass
class Instances:
    """Errors of n converters, each array with one row an instance."""

    parameters: Parameters
    ratio: dict
    front_offset_v: np.ndarray
    vr2_error: np.ndarray
    flash_offset_v: np.ndarray
    rsd_offset_v: np.ndarray
    final_offset_v: np.ndarray
    segments: np.ndarray
    injected: bool = True

    @property
    def count(self):
        return len(self.front_offset_v)

    def subset(self, rows):
        arrays = {name: getattr(self, name)[rows] for name in
                  ("front_offset_v", "vr2_error", "flash_offset_v", "rsd_offset_v", "final_offset_v", "segments")}
        return dataclasses.replace(self, ratio={name: error[rows] for name, error in self.ratio.items()}, **arrays)


def split_units():
    """(unit name, half a name, half b name) for every split unit of both arrays."""
    pairs = []
    for unit in (1, 2, 3):
        for side in SIDES:
            pairs.append((f"front_unit{unit}{side}_ratio_pct", f"front_half{unit}{side}a_ratio_pct",
                          f"front_half{unit}{side}b_ratio_pct"))
    for bank in ("a", "b"):
        for side in SIDES:
            pairs.append((f"rsd_{bank}_unit{side}_ratio_pct", f"rsd_{bank}_half{side}a_ratio_pct",
                          f"rsd_{bank}_half{side}b_ratio_pct"))
    return pairs


SPLIT_UNITS = split_units()
OFFSET_NAMES = [f"front_offset{bit}{side}_ratio_pct" for bit in range(6) for side in SIDES]
DRAWS = 2 * len(SPLIT_UNITS) + len(OFFSET_NAMES) + 2 + 6 + 2 + 1 + SEGMENTS


def instances(parameters, normals, injected=True):
    """Instances from standard normal draws, one row each (zeros give the nominal instance)."""
    normals = np.asarray(normals, dtype=float)
    count = len(normals)
    columns = iter(normals.T)

    def draw(mean, sigma):
        return (mean + sigma * next(columns))[:, None]

    # Split units: a unit's error moves both its halves, and the halves' own figures set the split.
    # The halves share the unit's feedback unit, so a half's spread is the unit's and the split's together.
    ratio = {}
    means, sigmas = parameters.ratio_mean_pct, parameters.ratio_sigma_pct
    for unit, half_a, half_b in SPLIT_UNITS:
        split_sigma = math.sqrt(max(0.0, (sigmas[half_a] ** 2 + sigmas[half_b] ** 2) / 2 - sigmas[unit] ** 2))
        ratio[unit] = draw(means[unit], sigmas[unit]) / 100
        split = draw((means[half_a] - means[half_b]) / 2, split_sigma) / 100
        ratio[half_a] = ratio[unit] + split
        ratio[half_b] = ratio[unit] - split
    for name in OFFSET_NAMES:
        ratio[name] = draw(means[name], sigmas[name]) / 100

    front_offset_v = draw(parameters.front_offset_mv_mean, parameters.front_offset_mv_sigma) / 1e3
    vr2_error = draw(parameters.vr2_error_pct_mean, parameters.vr2_error_pct_sigma) / 100
    comparators = [draw(parameters.comparator_offset_mv_mean, parameters.comparator_offset_mv_sigma) / 1e3
                   for _ in range(9)]
    segments = np.hstack([draw(1.0, parameters.ladder_segment_sigma_pct / 100) for _ in range(SEGMENTS)])
    return Instances(parameters, ratio, front_offset_v, vr2_error, np.hstack(comparators[:6]),
                     np.hstack(comparators[6:8]), comparators[8], segments, injected)


def draw_instances(parameters, count, seed, injected=True):
    """count instances, instance i drawn from its own generator seeded with (seed, i)."""
    normals = np.array([np.random.default_rng([seed, index]).standard_normal(DRAWS) for index in range(count)])
    return instances(parameters, normals, injected)


def nominal_instance(parameters, injected=True):
    return instances(parameters, np.zeros((1, DRAWS)), injected)


# Terms of a conversion

def ladder_taps(instance):
    """Tap voltages T0 to T16 above VREFN from the main string's segments."""
    cumulative = np.cumsum(instance.segments, axis=1)
    return VREF * np.hstack([np.zeros((instance.count, 1)), cumulative / cumulative[:, -1:]])


def tap_pair(instance, pair):
    taps = ladder_taps(instance)
    return taps[:, pair[0]:pair[0] + 1] - taps[:, pair[1]:pair[1] + 1]


def injected_offset_v(instance):
    return instance.parameters.injected_offset_v if instance.injected else 0.0


def flash_thresholds(instance):
    return np.hstack([tap_pair(instance, pair) for pair in FLASH_TAPS]) + instance.flash_offset_v


def rsd_thresholds(instance):
    return np.hstack([tap_pair(instance, pair) for pair in RSD_TAPS]) + instance.rsd_offset_v


def vr2(instance, ref_code):
    """Ref2's output at a trim code: its error at code 32, the trim steps and the injected share."""
    parameters = instance.parameters
    injected = parameters.injected_ref_pct / 100 if instance.injected else 0.0
    steps = (np.asarray(ref_code) - 32) * parameters.ref2_step_pct / 100
    return VREF * (1 + instance.vr2_error + steps + injected)


def vr2_residual(instance):
    """VR2 as the front DAC sees it less VR2 as the RSD stage sees it, both at the end of amplify.

    A common error of both is a gain error that the trim takes out, so the model puts the
    whole residual on the front, where it leaves 128 x residual / VR2 LSB at each front transition.
    """
    return instance.parameters.vr2_residual_mv / 1e3


def front_offset(instance):
    """Natural offset at the input, less the half step that code 32 adds to the bench's reading."""
    return instance.front_offset_v - OFFSET_STEP_V / 2


def closed_loop(gain_db, beta):
    """Residue scale of a stage from its OTA gain: 1 / (1 + 1 / (A beta))."""
    return 1 / (1 + 1 / (10 ** (gain_db / 20) * beta))


def front_gain(instance):
    return closed_loop(instance.parameters.front_gain_db, instance.parameters.front_beta)


def rsd_gain(instance):
    return closed_loop(instance.parameters.rsd_gain_db, instance.parameters.rsd_beta)


def offset_dac(instance, offset_code):
    """Front residue step of the offset DAC (4 mV a code nominal, 1 mV at the input).

    A set bit moves its positive sub-unit (Cf/20) from its tap, 2^(bit+1) x Vref/80 above VREFN,
    to VREFN, and its negative sub-unit the other way. A clear bit moves both the opposite way.
    """
    offset_code = np.asarray(offset_code)
    step = 0.0
    for bit in range(6):
        sign = 2 * ((offset_code >> bit) & 1) - 1
        swing = 2 ** (bit + 1) * VREF / 80 / 20
        sides = instance.ratio[f"front_offset{bit}p_ratio_pct"] + instance.ratio[f"front_offset{bit}n_ratio_pct"]
        step = step + sign * swing * (2 + sides)
    return step


def dac_side(instance, prefix, halves, reference):
    """One side's DAC charge over its feedback unit, each half at plus or minus reference/2."""
    total = 0.0
    for name, level in halves:
        total = total + (1 + instance.ratio[f"{prefix}{name}_ratio_pct"]) / 2 * (2 * level - 1) * reference / 2
    return total


def front_residue(instance, sampled, flash, reference):
    """r0 = 4 Vin - Df VR2, side by side, each side over its own feedback unit."""
    gain = {side: 1 + sum(1 + instance.ratio[f"front_unit{unit}{side}_ratio_pct"] for unit in (1, 2, 3))
            for side in SIDES}
    positive = gain["p"] * sampled / 2
    negative = -gain["n"] * sampled / 2
    for unit, (high, low) in enumerate(UNIT_FLASH_PAIRS, start=1):
        q_high, q_low = flash[high - 1], flash[low - 1]
        positive = positive - dac_side(instance, f"front_half{unit}", [("pa", q_low), ("pb", q_high)], reference)
        negative = negative - dac_side(instance, f"front_half{unit}", [("na", ~q_high), ("nb", ~q_low)], reference)
    return front_gain(instance) * (positive - negative)


def rsd_residue(instance, bank, residue, high, low, reference):
    """r(k+1) = 2 rk - Dk VR2 on set A or B."""
    positive = (2 + instance.ratio[f"rsd_{bank}_unitp_ratio_pct"]) * residue / 2
    negative = -(2 + instance.ratio[f"rsd_{bank}_unitn_ratio_pct"]) * residue / 2
    positive = positive - dac_side(instance, f"rsd_{bank}_half", [("pa", low), ("pb", high)], reference)
    negative = negative - dac_side(instance, f"rsd_{bank}_half", [("na", ~high), ("nb", ~low)], reference)
    return rsd_gain(instance) * (positive - negative)


def noise_v(parameters):
    """Total noise at the input, rms."""
    return math.sqrt(sum(volts ** 2 for _, volts, _ in parameters.noise_terms()))


# Conversion

@dataclasses.dataclass
class Conversion:
    code: np.ndarray
    x: np.ndarray
    flash_digit: np.ndarray


def corrected(flash_digit, digits, final_bit):
    """The digital correction of kunpipe.correction.code, on arrays: steps of 2^(7-n) LSB for n digits."""
    count = len(digits)
    scale = 2 ** (count - correction.NORMAL_DIGITS)
    fine = scale * (512 + 128 * flash_digit.astype(np.int64)) - 1 + final_bit
    for k, digit in enumerate(digits, start=1):
        fine = fine + digit * 2 ** (count - k)
    return np.clip(fine, 0, CODES * scale - 1)


def convert(instance, volts, offset_code=32, ref_code=32, test=False, noise=None):
    """Conversions of inputs (one row an instance), normal mode or test mode to 1/8 LSB.

    x is the centre of the code's bin, as CODE and FINE give it in test mode.
    """
    applied = np.asarray(volts, dtype=float) + injected_offset_v(instance)
    reference = vr2(instance, ref_code)

    # Flash on the input, front MDAC on the input with its own offset and the noise
    flash = [applied > threshold for threshold in flash_thresholds(instance).T[:, :, None]]
    flash_digit = sum(decision.astype(np.int64) for decision in flash) - 3
    sampled = applied + front_offset(instance) + (0.0 if noise is None else noise)
    residue = front_residue(instance, sampled, flash, reference + vr2_residual(instance))
    residue = residue + front_gain(instance) * offset_dac(instance, offset_code)

    # RSD cycles, sets A and B in turn
    high_threshold, low_threshold = rsd_thresholds(instance).T[:, :, None]
    digits = []
    for k in range(1, (correction.TEST_DIGITS if test else correction.NORMAL_DIGITS) + 1):
        high = residue > high_threshold
        low = residue > low_threshold
        digits.append(high.astype(np.int64) + low.astype(np.int64) - 1)
        residue = rsd_residue(instance, "a" if k % 2 else "b", residue, high, low, reference)
    final_bit = (residue > instance.final_offset_v).astype(np.int64)

    fine = corrected(flash_digit, digits, final_bit)
    scale = 2 ** (len(digits) - correction.NORMAL_DIGITS)
    return Conversion(fine // scale, (fine + 0.5) / scale, flash_digit)


def codes_at(parameters, inputs, offset_code, ref_code):
    """Normal-mode codes of the nominal instance with the injected errors and no noise."""
    instance = nominal_instance(parameters)
    return convert(instance, np.asarray(inputs, dtype=float)[None, :], offset_code, ref_code).code[0]


# Trim

def noise_streams(parameters, count, seed, stream, size):
    """Fresh noise for every reading, instance i from its own generator seeded with (seed, i, stream)."""
    sigma = noise_v(parameters)
    return np.array([sigma * np.random.default_rng([seed, index, stream]).standard_normal(size)
                     for index in range(count)]).reshape(count, size)


def trim(instances, seed, noisy=True):
    """Offset then gain search of every instance, as the transistor trim bench runs them.

    Every reading that a search may ask for is converted beforehand with its own noise, and the
    search takes those it asks for. Each reading is taken once and kept, so this is the same as
    converting on demand. Returns the offset and Ref2 codes, one row an instance.
    """
    count = instances.count
    codes = np.arange(SEARCH_CODES)[None, :]
    noise = {stream: noise_streams(instances.parameters, count, seed, stream, SEARCH_CODES) if noisy else None
             for stream in (1, 2)}

    # Offset search at T8/T8, Ref2 at code 32
    mid = convert(instances, np.zeros((count, SEARCH_CODES)), codes, 32, True, noise[1]).x
    offset_codes = np.zeros((count, 1), dtype=np.int64)
    x_mid = np.zeros(count)
    for index in range(count):
        code, readings = search.offset_search(lambda wanted: [mid[index, code] for code in wanted], LOOKAHEAD)
        offset_codes[index] = code
        x_mid[index] = readings[code]

    # Gain search at T14/T2 with the offset code found
    gain_input = np.repeat(tap_pair(instances, GAIN_TAPS), SEARCH_CODES, axis=1)
    spans = convert(instances, gain_input, offset_codes, codes, True, noise[2]).x
    ref_codes = np.zeros((count, 1), dtype=np.int64)
    for index in range(count):
        code, _ = search.gain_search(lambda wanted: [spans[index, code] for code in wanted], x_mid[index], LOOKAHEAD)
        ref_codes[index] = code
    return offset_codes, ref_codes


def gain_error_lsb(instances, offset_codes, ref_codes):
    """(x(+0.75) - x(-0.75)) / 960 - 1, times 1024, signed, from static test-mode conversions."""
    ends = convert(instances, np.array([[-GAIN_ENDS_V, GAIN_ENDS_V]]), offset_codes, ref_codes, True).x
    return ((ends[:, 1] - ends[:, 0]) / 960 - 1) * 1024


def offset_lsb(instances, offset_codes, ref_codes):
    return convert(instances, np.zeros((instances.count, 1)), offset_codes, ref_codes, True).x[:, 0] - 512


# Linearity

def transitions(instances, offset_codes, ref_codes):
    """Input of each transition from code k-1 to k, k = 1 to 1023, by bisection without noise.

    Where a front DAC step is larger than the RSD stage takes, x falls back by a fraction of an LSB
    at the flash threshold and a code comes back for that fraction. The bisection then finds one of
    its two transitions, so that code's DNL can be off by up to the fall-back.
    """
    offset_codes = np.broadcast_to(offset_codes, (instances.count, 1))
    ref_codes = np.broadcast_to(ref_codes, (instances.count, 1))
    targets = np.arange(1, CODES)[None, :]
    found = np.zeros((instances.count, CODES - 1))
    for start in range(0, instances.count, CHUNK):
        rows = slice(start, start + CHUNK)
        part = instances.subset(rows)
        low = np.full((part.count, CODES - 1), -BRACKET_V)
        high = np.full((part.count, CODES - 1), BRACKET_V)
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            reached = convert(part, middle, offset_codes[rows], ref_codes[rows]).code >= targets
            high = np.where(reached, middle, high)
            low = np.where(reached, low, middle)
        found[rows] = (low + high) / 2
    return found


def linearity(found):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB.

    INL is taken against the endpoint line through the first and last transitions, and the DNL's
    LSB is that line's step, so gain and offset drop out of both.
    """
    step = (found[:, -1:] - found[:, :1]) / (CODES - 2)
    dnl = np.diff(found, axis=1) / step - 1
    inl = (found - found[:, :1]) / step - np.arange(CODES - 1)[None, :]
    return dnl, inl


# Spectrum

def prime_near(target):
    candidates = [n for n in range(max(2, int(target) - 50), int(target) + 50)
                  if all(n % divisor for divisor in range(2, int(n ** 0.5) + 1))]
    return min(candidates, key=lambda n: abs(n - target))


def sine_cycles(samples=SAMPLES):
    """A prime number of cycles near 45 kHz, so that every sample falls on its own phase."""
    return prime_near(SINE_HZ / SAMPLE_RATE * samples)


def sine_codes(instance, offset_code, ref_code, seed, samples=SAMPLES, noisy=True):
    cycles = sine_cycles(samples)
    amplitude = VREF * 10 ** (SINE_DBFS / 20)
    volts = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)[None, :]
    noise = noise_streams(instance.parameters, 1, seed, 3, samples) if noisy else None
    return convert(instance, volts, offset_code, ref_code, False, noise).code[0], cycles


def spectrum(codes):
    """One-sided power of each bin in dB below a full-scale sine, and the bins' frequencies."""
    samples = len(codes)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2 / samples ** 2
    power[1:samples // 2] *= 2
    full_scale = (CODES / 2) ** 2 / 2
    return np.fft.rfftfreq(samples, 1 / SAMPLE_RATE), 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def sndr_db(codes, cycles):
    """Signal over everything else but DC, in dB, for a coherently sampled sine."""
    samples = len(codes)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power[1:samples // 2] *= 2
    signal = power[cycles]
    return 10 * math.log10(signal / (power[1:].sum() - signal))


def sine_spectrum(parameters, seed=1):
    """Spectrum of the nominal instance after its trim, for a plot: (frequencies, dB below full scale)."""
    instance = nominal_instance(parameters)
    offset_codes, ref_codes = trim(instance, seed)
    codes, _ = sine_codes(instance, offset_codes, ref_codes, seed)
    return spectrum(codes)


# Whole run

def histogram(values, edges):
    return np.histogram(values, bins=edges)[0]


DNL_EDGES = np.append(np.arange(0, 1.21, 0.1), np.inf)
INL_EDGES = np.append(np.arange(0, 2.01, 0.2), np.inf)


def run(parameters, count=1000, seed=1, report=print):
    """Every figure of the model bench; report gets progress lines."""
    figures = {}
    started = time.process_time()
    report(f"model at {parameters.corner}: {count} instances, seed {seed}")
    for name, volts, source in parameters.noise_terms():
        report(f"noise at the input, {name}: {volts * 1e6:.1f} uV rms ({source})")
    report(f"noise at the input, total: {noise_v(parameters) * 1e6:.1f} uV rms")

    population = draw_instances(parameters, count, seed)
    report(f"drew {count} instances ({time.process_time() - started:.1f} s)")

    # Before trim: both codes at 32 with the injected errors
    middle = np.full((count, 1), 32)
    dnl_before, inl_before = linearity(transitions(population, middle, middle))
    gain_before = gain_error_lsb(population, middle, middle)
    report(f"transitions before trim ({time.process_time() - started:.1f} s)")

    # Trim with noise on every reading, then the static figures
    offset_codes, ref_codes = trim(population, seed)
    report(f"trimmed ({time.process_time() - started:.1f} s)")
    dnl_after, inl_after = linearity(transitions(population, offset_codes, ref_codes))
    gain_after = gain_error_lsb(population, offset_codes, ref_codes)
    offset_after = offset_lsb(population, offset_codes, ref_codes)
    report(f"transitions after trim ({time.process_time() - started:.1f} s)")

    worst = {
        "dnl_before": np.abs(dnl_before).max(axis=1), "inl_before": np.abs(inl_before).max(axis=1),
        "dnl_after": np.abs(dnl_after).max(axis=1), "inl_after": np.abs(inl_after).max(axis=1),
    }
    figures["dnl_yield_pct"] = 100 * np.mean(worst["dnl_after"] <= DNL_LIMIT)
    figures["inl_yield_pct"] = 100 * np.mean(worst["inl_after"] <= INL_LIMIT)
    figures["gain_error_yield_pct"] = 100 * np.mean(np.abs(gain_after) <= GAIN_ERROR_LIMIT)
    for name, values in (("dnl", worst["dnl_after"]), ("inl", worst["inl_after"]),
                         ("gain_error", np.abs(gain_after)), ("offset", np.abs(offset_after))):
        figures[f"{name}_worst_lsb"] = float(values.max())
        figures[f"{name}_p99_lsb"] = float(np.percentile(values, 99))
    figures["dnl_worst_before_lsb"] = float(worst["dnl_before"].max())
    figures["inl_worst_before_lsb"] = float(worst["inl_before"].max())
    figures["gain_error_worst_before_lsb"] = float(np.abs(gain_before).max())
    figures["gain_error_sigma_lsb"] = float(np.std(gain_after))

    # Trim again without noise, so that the noise's share of the gain error shows
    quiet_offset, quiet_ref = trim(population, seed, noisy=False)
    gain_quiet = gain_error_lsb(population, quiet_offset, quiet_ref)
    figures["gain_error_worst_noiseless_lsb"] = float(np.abs(gain_quiet).max())
    figures["gain_error_sigma_noiseless_lsb"] = float(np.std(gain_quiet))
    figures["offset_code_least"] = int(offset_codes.min())
    figures["offset_code_greatest"] = int(offset_codes.max())
    figures["ref_code_least"] = int(ref_codes.min())
    figures["ref_code_greatest"] = int(ref_codes.max())

    # Sine through the nominal instance, trimmed with its own noise
    nominal = nominal_instance(parameters)
    nominal_offset, nominal_ref = trim(nominal, seed)
    codes, cycles = sine_codes(nominal, nominal_offset, nominal_ref, seed)
    figures["sndr_db"] = sndr_db(codes, cycles)
    report(f"sine of {cycles} cycles in {SAMPLES} samples at {SAMPLE_RATE / 1e3:g} kS/s "
           f"({cycles / SAMPLES * SAMPLE_RATE / 1e3:.3f} kHz), {SINE_DBFS:g} dBFS, nominal instance, "
           f"trim codes {int(nominal_offset[0, 0])} and {int(nominal_ref[0, 0])}")
    figures["cpu_s"] = time.process_time() - started

    histograms = {
        "dnl": (DNL_EDGES, histogram(worst["dnl_before"], DNL_EDGES), histogram(worst["dnl_after"], DNL_EDGES)),
        "inl": (INL_EDGES, histogram(worst["inl_before"], INL_EDGES), histogram(worst["inl_after"], INL_EDGES)),
    }
    return {"figures": figures, "histograms": histograms, "worst": worst, "gain_error_lsb": gain_after,
            "gain_error_before_lsb": gain_before, "offset_lsb": offset_after, "offset_codes": offset_codes[:, 0],
            "ref_codes": ref_codes[:, 0]}


def histogram_text(title, edges, before, after):
    lines = [f"{title:<28} {'before':>7} {'after':>7}"]
    for low, high, first, second in zip(edges[:-1], edges[1:], before, after):
        label = f"{low:.2f} to {high:.2f}" if math.isfinite(high) else f"{low:.2f} and above"
        lines.append(f"  {label:<26} {first:>7d} {second:>7d}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the converter's errors and noise")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--instances", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.instances < 1:
        print("error: at least one instance is needed", file=sys.stderr)
        return 2

    print(f"reading {arguments.parameters}", flush=True)
    try:
        parameters = Parameters.from_json(arguments.parameters)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    results = run(parameters, arguments.instances, arguments.seed, lambda line: print(line, flush=True))

    print(histogram_text("largest |DNL| (LSB), model", *results["histograms"]["dnl"]))
    print(histogram_text("largest |INL| (LSB), model", *results["histograms"]["inl"]))
    print("figures from the model, INL against the endpoint line, DNL and INL after trim unless named before;"
          " sndr_db on the nominal instance with the noise terms above")
    for name, value in results["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0 if all(math.isfinite(value) for value in results["figures"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
