"""mikshape error and noise model"""

import json
import math
from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23
UNITS = 7
STEP_WIDTHS = (4, 2, 1)
HISTORY = 3
CODE_MAX = 1023
STAGE2_GROUPS = (64, 32, 16, 8, 4, 2, 1, 1)
STAGE2_CODES = 256

# Spectra use a rectangular window on N = 4096 conversions, every tone on an odd
# bin (prime to N) at -1 dBFS. Bin 0 is excluded and only the signal bin counts as
# signal. The band is fs/3 +- fs/32, bins 1238 to 1493. The Nyquist tone sits on
# bin 1537 (3fs/8 is bin 1536). The in-band tone sits on bin 1365, the nearest to
# fs/3, because there the most harmonics of the stage-1 quantization error fold
# into the band and the worst in-band SFDR is lowest.
FFT_LENGTH = 4096
NYQUIST_BIN = 1537
INBAND_BIN = 1365
BAND_CENTRE = 1 / 3
BAND_HALF_WIDTH = 1 / 32
AMPLITUDE_DBFS = -1.0


class ModelError(Exception):
    pass


def ring_units(start, width):
    """Mask of units start, start + 1, ..., start + width - 1, modulo 7."""
    mask = 0
    for offset in range(width):
        mask |= 1 << ((start + offset) % UNITS)
    return mask


def mirror(mask):
    """Map negative-half unit k onto bit 6 - k."""
    return sum(1 << (UNITS - 1 - k) for k in range(UNITS) if mask >> k & 1)


@dataclass(frozen=True)
class Conversion:
    start: tuple
    end: tuple
    up: list
    dn: list
    d1: int
    direction: int


class PointerMemory:
    """Stage-1 DWA pointer pairs as the control logic keeps them."""

    def __init__(self, lag=3):
        if lag not in (1, 2, 3):
            raise ModelError(f"lag must be 1, 2 or 3, not {lag}")
        self.lag = lag
        self.reset()

    def reset(self):
        self.history = [(0, 0)] * HISTORY
        self.count = 0

    def conversion(self, decisions, dwa_en=True, even=False):
        decisions = [int(c) for c in decisions]
        if len(decisions) != len(STEP_WIDTHS) or any(c not in (0, 1) for c in decisions):
            raise ModelError(f"expected three decisions of 0 or 1, got {decisions}")

        # pick the start pair and direction
        direction = 1
        if not dwa_en:
            start = (0, 0)
        elif even:
            start = self.history[-2]
            direction = 1 if self.count % 4 in (0, 1) else -1
        else:
            start = self.history[-self.lag]

        # step the pointer that reacts to each decision
        pointer_p, pointer_n = start
        up, dn = [], []
        up_mask = dn_mask = 0
        d1 = 0
        for width, c in zip(STEP_WIDTHS, decisions):
            if c == 0:
                first = pointer_p if direction > 0 else (pointer_p - width) % UNITS
                up_mask |= ring_units(first, width)
                pointer_p = (pointer_p + direction * width) % UNITS
                d1 += width
            else:
                first = pointer_n if direction > 0 else (pointer_n - width) % UNITS
                dn_mask |= mirror(ring_units(first, width))
                pointer_n = (pointer_n + direction * width) % UNITS
            up.append(up_mask)
            dn.append(dn_mask)

        # store the end pair whatever the mode
        end = (pointer_p, pointer_n)
        self.history = self.history[1:] + [end]
        self.count += 1
        return Conversion(start=start, end=end, up=up, dn=dn, d1=d1, direction=direction)


def dout(d1, d2):
    """Output code clamp(128 D1 + D2 - 64, 0, 1023), scalar or array."""
    code = np.clip(128 * np.asarray(d1, dtype=np.int64) + np.asarray(d2, dtype=np.int64) - 64, 0, CODE_MAX)
    return int(code) if code.ndim == 0 else code


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units (F, V, K, s, Hz); sigmas are relative for capacitors."""

    unit: float
    unit_sigma: float
    cf: float
    parasitic: float
    unit2: float
    unit2_sigma: float
    parasitic2: float
    comparator_offset_sigma: float
    comparator_noise: float
    residue_gain_error: float
    amplifier_offset_sigma: float
    noise_rest: float
    temperature: float
    aperture: float
    residue_swing: float
    sample_rate: float
    vrefp: float
    vrefn: float
    vcm: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")
        for name in ("unit", "cf", "unit2", "temperature", "residue_swing", "sample_rate"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("parasitic", "parasitic2", "unit_sigma", "unit2_sigma", "comparator_offset_sigma",
                     "comparator_noise", "amplifier_offset_sigma", "noise_rest"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        # A slow amplifier may leave most of its residue unsettled, but never more than all of it
        if not -1 < self.residue_gain_error < 1:
            raise ModelError(f"residue_gain_error {self.residue_gain_error} is not a fraction between -1 and 1")
        if not self.vrefn < self.vcm < self.vrefp:
            raise ModelError("the references must satisfy VREFN < VCM < VREFP")

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ModelError(f"parameters missing {missing}, unknown {unknown}")
        return cls(**data)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read parameters from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path} does not hold one object of parameters")
        return cls.from_dict(data)

    def ideal(self):
        """The same array without error, offset or noise."""
        return replace(self, unit_sigma=0.0, cf=2 * self.unit, unit2_sigma=0.0, comparator_offset_sigma=0.0,
                       comparator_noise=0.0, residue_gain_error=0.0, amplifier_offset_sigma=0.0, noise_rest=0.0)


def sampling_noise(params):
    """Differential input-referred kT/C of the stage-1 top-plate switches."""
    node = 8 * params.unit + params.cf + params.parasitic
    return math.sqrt(2 * BOLTZMANN * params.temperature * node) / (8 * params.unit)


def input_noise(params):
    return math.hypot(sampling_noise(params), params.noise_rest)


@dataclass(frozen=True)
class Draw:
    """Drawn capacitors (F) and offsets (V); leading axes index the draws.

    Stage-1 units 0 to 6 are rotated in pointer order and unit 7 is the eighth.
    Stage-2 entries are the groups 64, 32, 16, 8, 4, 2, 1, 1.
    """

    unit_p: np.ndarray
    unit_n: np.ndarray
    cf_p: np.ndarray
    cf_n: np.ndarray
    unit2_p: np.ndarray
    unit2_n: np.ndarray
    comparator1_offset: np.ndarray
    comparator2_offset: np.ndarray
    amplifier_offset: np.ndarray

    @property
    def shape(self):
        return self.cf_p.shape


def nominal_draw(params, shape=()):
    groups = np.array(STAGE2_GROUPS, dtype=float) * params.unit2
    return Draw(unit_p=np.full(shape + (8,), params.unit), unit_n=np.full(shape + (8,), params.unit),
                cf_p=np.full(shape, params.cf), cf_n=np.full(shape, params.cf),
                unit2_p=np.broadcast_to(groups, shape + (8,)).copy(),
                unit2_n=np.broadcast_to(groups, shape + (8,)).copy(),
                comparator1_offset=np.zeros(shape), comparator2_offset=np.zeros(shape),
                amplifier_offset=np.zeros(shape))


def draw_mismatch(params, rng, first_stage_only=False, count=None):
    """One draw, or count of them along a leading axis.

    Every random number is drawn in the same order in both modes, so a first-stage-only
    draw holds exactly the stage-1 units and Cf of the full draw from the same seed.
    """
    shape = () if count is None else (int(count),)
    sigma = params.unit_sigma
    unit_p = params.unit * (1 + sigma * rng.standard_normal(shape + (8,)))
    unit_n = params.unit * (1 + sigma * rng.standard_normal(shape + (8,)))

    # draw each Cf unit on its own
    cf_p = (params.cf / 2 * (1 + sigma * rng.standard_normal(shape + (2,)))).sum(axis=-1)
    cf_n = (params.cf / 2 * (1 + sigma * rng.standard_normal(shape + (2,)))).sum(axis=-1)

    # sum independent units into each stage-2 group
    groups = np.array(STAGE2_GROUPS, dtype=float)
    spread = params.unit2_sigma * np.sqrt(groups)
    unit2_p = params.unit2 * (groups + spread * rng.standard_normal(shape + (8,)))
    unit2_n = params.unit2 * (groups + spread * rng.standard_normal(shape + (8,)))

    comparator1 = params.comparator_offset_sigma * rng.standard_normal(shape)
    comparator2 = params.comparator_offset_sigma * rng.standard_normal(shape)
    amplifier = params.amplifier_offset_sigma * rng.standard_normal(shape)

    if first_stage_only:
        nominal = nominal_draw(params, shape)
        return replace(nominal, unit_p=unit_p, unit_n=unit_n, cf_p=cf_p, cf_n=cf_n)
    return Draw(unit_p=unit_p, unit_n=unit_n, cf_p=cf_p, cf_n=cf_n, unit2_p=unit2_p, unit2_n=unit2_n,
                comparator1_offset=comparator1, comparator2_offset=comparator2, amplifier_offset=amplifier)


def _ring_tables():
    """Unit masks of every start and step width, as selected and as mirrored."""
    selected = np.zeros((UNITS, len(STEP_WIDTHS), UNITS))
    mirrored = np.zeros((UNITS, len(STEP_WIDTHS), UNITS))
    for start in range(UNITS):
        for step, width in enumerate(STEP_WIDTHS):
            for k in range(UNITS):
                selected[start, step, k] = ring_units(start, width) >> k & 1
                mirrored[start, step, k] = mirror(ring_units(start, width)) >> k & 1
    return selected, mirrored


RING_SELECTED, RING_MIRRORED = _ring_tables()


def _per_conversion(value, length, name):
    array = np.asarray(value, dtype=bool)
    if array.ndim == 0:
        return np.full(length, bool(array))
    if array.shape != (length,):
        raise ModelError(f"{name} needs one entry or one a conversion")
    return array


def convert(vin_diff, params, draw, dwa_en=True, even=False, lag=3, rng=None):
    """Convert differential input samples in order, one a conversion, starting from reset.

    draw=None is the nominal array without offsets; rng=None converts without noise.
    dwa_en and even take one value or one a conversion; even mode starts each
    conversion from the pair of conversion i - 2 whatever lag is.
    The result holds dout, d1, d2, fine (the code with an unquantized stage 2, unclamped),
    residue (V at the amplifier output), decisions (c1, c2, c3) and the start and end pairs.
    """
    vin = np.asarray(vin_diff, dtype=float)
    if vin.ndim != 1 or len(vin) == 0 or not np.all(np.isfinite(vin)):
        raise ModelError("vin_diff must be a non-empty list of finite voltages")
    if lag not in (1, 2, 3):
        raise ModelError(f"lag must be 1, 2 or 3, not {lag}")
    length = len(vin)
    dwa_en = _per_conversion(dwa_en, length, "dwa_en")
    even = _per_conversion(even, length, "even")
    if draw is None:
        draw = nominal_draw(params)
    shape = draw.shape
    batch = int(np.prod(shape))
    flat = {name: np.asarray(getattr(draw, name)).reshape((batch,) + np.shape(getattr(draw, name))[len(shape):])
            for name in Draw.__dataclass_fields__}
    rows = np.arange(batch)

    # add input-referred noise
    sample = np.broadcast_to(vin, (batch, length)).copy()
    decision_noise = np.zeros((batch, length, len(STEP_WIDTHS)))
    if rng is not None:
        sample += input_noise(params) * rng.standard_normal((batch, length))
        decision_noise = params.comparator_noise * rng.standard_normal((batch, length, len(STEP_WIDTHS)))

    # weigh stage-1 units at the comparator and at the amplifier output
    rise = params.vrefp - params.vcm
    fall = params.vrefn - params.vcm
    unit_p, unit_n = flat["unit_p"], flat["unit_n"]
    cf_p, cf_n = flat["cf_p"], flat["cf_n"]
    total_p = unit_p.sum(axis=1) + cf_p + params.parasitic
    total_n = unit_n.sum(axis=1) + cf_n + params.parasitic
    rotated_p = unit_p[:, :UNITS]
    mirrored_n = unit_n[:, UNITS - 1::-1]
    attenuation = (unit_p.sum(axis=1) / total_p + unit_n.sum(axis=1) / total_n) / 2
    up_compare = rotated_p * rise / total_p[:, None] - mirrored_n * fall / total_n[:, None]
    dn_compare = rotated_p * fall / total_p[:, None] - mirrored_n * rise / total_n[:, None]
    up_residue = rotated_p * rise / cf_p[:, None] - mirrored_n * fall / cf_n[:, None]
    dn_residue = rotated_p * fall / cf_p[:, None] - mirrored_n * rise / cf_n[:, None]

    # tabulate each step's sum over the units it selects
    up_compare_table = np.einsum("swk,bk->bsw", RING_SELECTED, up_compare)
    dn_compare_table = np.einsum("swk,bk->bsw", RING_MIRRORED, dn_compare)
    up_residue_table = np.einsum("swk,bk->bsw", RING_SELECTED, up_residue)
    dn_residue_table = np.einsum("swk,bk->bsw", RING_MIRRORED, dn_residue)

    # run stage 1 in order, since each start pair comes from an earlier conversion
    decisions = np.zeros((batch, length, len(STEP_WIDTHS)), dtype=np.int64)
    starts = np.zeros((batch, length, 2), dtype=np.int64)
    ends = np.zeros((batch, length, 2), dtype=np.int64)
    d1 = np.zeros((batch, length), dtype=np.int64)
    dac_residue = np.zeros((batch, length))
    zero = np.zeros(batch, dtype=np.int64)
    for i in range(length):
        direction = 1
        if not dwa_en[i]:
            pointer_p, pointer_n = zero, zero
        elif even[i]:
            back = i - 2
            direction = 1 if i % 4 in (0, 1) else -1
            pointer_p, pointer_n = (ends[:, back, 0], ends[:, back, 1]) if back >= 0 else (zero, zero)
        else:
            back = i - lag
            pointer_p, pointer_n = (ends[:, back, 0], ends[:, back, 1]) if back >= 0 else (zero, zero)
        starts[:, i, 0], starts[:, i, 1] = pointer_p, pointer_n

        level = -attenuation * sample[:, i] + flat["comparator1_offset"]
        residue_level = np.zeros(batch)
        for step, width in enumerate(STEP_WIDTHS):
            c = level + decision_noise[:, i, step] > 0
            first_p = pointer_p if direction > 0 else (pointer_p - width) % UNITS
            first_n = pointer_n if direction > 0 else (pointer_n - width) % UNITS
            level = level + np.where(c, dn_compare_table[rows, first_n, step], up_compare_table[rows, first_p, step])
            residue_level += np.where(c, dn_residue_table[rows, first_n, step], up_residue_table[rows, first_p, step])
            pointer_p = np.where(c, pointer_p, (pointer_p + direction * width) % UNITS)
            pointer_n = np.where(c, (pointer_n + direction * width) % UNITS, pointer_n)
            decisions[:, i, step] = c
        ends[:, i, 0], ends[:, i, 1] = pointer_p, pointer_n
        d1[:, i] = (np.array(STEP_WIDTHS) * (1 - decisions[:, i, :])).sum(axis=1)
        dac_residue[:, i] = residue_level

    # amplify the residue with its gain error and offset, within the output swing
    gain = (unit_p.sum(axis=1) / cf_p + unit_n.sum(axis=1) / cf_n) / 2
    noise_gain = (total_p / cf_p + total_n / cf_n) / 2
    residue = (1 - params.residue_gain_error) * (gain[:, None] * sample - dac_residue)
    residue += (flat["amplifier_offset"] * noise_gain)[:, None]
    residue = np.clip(residue, -params.residue_swing, params.residue_swing)

    # decide stage 2 on its bottom-plate sample of the residue
    groups_p, groups_n = flat["unit2_p"], flat["unit2_n"]
    total2_p = groups_p.sum(axis=1) + params.parasitic2
    total2_n = groups_n.sum(axis=1) + params.parasitic2
    attenuation2 = (groups_p.sum(axis=1) / total2_p + groups_n.sum(axis=1) / total2_n) / 2
    up2 = groups_p * rise / total2_p[:, None] - groups_n * fall / total2_n[:, None]
    dn2 = groups_p * fall / total2_p[:, None] - groups_n * rise / total2_n[:, None]
    level = -attenuation2[:, None] * residue + flat["comparator2_offset"][:, None]
    d2 = np.zeros((batch, length), dtype=np.int64)
    for step in range(len(STAGE2_GROUPS)):
        c = level > 0
        d2 += (1 << (len(STAGE2_GROUPS) - 1 - step)) * (~c)
        if step < len(STAGE2_GROUPS) - 1:
            level = level + np.where(c, dn2[:, step, None], up2[:, step, None])

    lsb2 = 2 * (params.vrefp - params.vrefn) / STAGE2_CODES
    fine = 128 * d1 + STAGE2_CODES // 2 + residue / lsb2 - 64
    result = {"dout": dout(d1, d2), "d1": d1, "d2": d2, "fine": fine, "residue": residue,
              "decisions": decisions, "start": starts, "end": ends}
    return {name: value.reshape(shape + value.shape[1:]) for name, value in result.items()}


def tone(params, signal_bin, length=FFT_LENGTH, amplitude_dbfs=AMPLITUDE_DBFS):
    """Coherent sine sampled at each effective sampling instant, aperture delay ahead of the switch edge."""
    if math.gcd(int(signal_bin), length) != 1:
        raise ModelError(f"bin {signal_bin} is not prime to {length}")
    amplitude = (params.vrefp - params.vrefn) * 10 ** (amplitude_dbfs / 20)
    instant = np.arange(length) / params.sample_rate - params.aperture
    return amplitude * np.sin(2 * np.pi * signal_bin / length * params.sample_rate * instant)


def band_bins(length=FFT_LENGTH):
    low = math.ceil(length * (BAND_CENTRE - BAND_HALF_WIDTH))
    high = math.floor(length * (BAND_CENTRE + BAND_HALF_WIDTH))
    return np.arange(low, high + 1)


def power_spectrum(codes):
    """One-sided power of each bin 0 to N/2, rectangular window, DC bin zeroed."""
    codes = np.asarray(codes, dtype=float)
    length = codes.shape[-1]
    if length < 8 or length % 2 or not np.all(np.isfinite(codes)):
        raise ModelError("a spectrum needs an even number of finite samples")
    power = np.abs(np.fft.rfft(codes, axis=-1)) ** 2
    power[..., 1:length // 2] *= 2
    power[..., 0] = 0
    return power


def _split(codes, signal_bin, band):
    power = power_spectrum(codes)
    bins = np.arange(1, power.shape[-1]) if band is None else np.asarray(band)
    if signal_bin not in bins:
        raise ModelError(f"signal bin {signal_bin} lies outside the band")
    others = bins[bins != signal_bin]
    return power[..., signal_bin], power[..., others]


def sndr_db(codes, signal_bin, band=None):
    """Signal bin against every other bin of the band (default: 1 to N/2)."""
    signal, others = _split(codes, signal_bin, band)
    return 10 * np.log10(signal / others.sum(axis=-1))


def sfdr_db(codes, signal_bin, band=None):
    """Signal bin against the largest other bin of the band (default: 1 to N/2)."""
    signal, others = _split(codes, signal_bin, band)
    return 10 * np.log10(signal / others.max(axis=-1))


def evaluate(params, draws=200, seed=1):
    """Worst and median figures over mismatch draws; see the comment above FFT_LENGTH for the spectra."""
    band = band_bins()
    nyquist_input = tone(params, NYQUIST_BIN)
    inband_input = tone(params, INBAND_BIN)

    # convert with every error present and DWA on
    full = draw_mismatch(params, np.random.default_rng(seed), count=draws)
    nyquist = convert(nyquist_input, params, full, rng=np.random.default_rng([seed, 1]))["dout"]
    inband = convert(inband_input, params, full, rng=np.random.default_rng([seed, 2]))["dout"]
    sndr = sndr_db(nyquist, NYQUIST_BIN)
    sfdr_inband = sfdr_db(inband, INBAND_BIN, band)
    sndr_inband = sndr_db(inband, INBAND_BIN, band)

    # convert the same stage-1 draws alone, without noise, DWA on and off
    first = draw_mismatch(params, np.random.default_rng(seed), first_stage_only=True, count=draws)
    quiet = replace(params, residue_gain_error=0.0)
    sfdr_on = sfdr_db(convert(inband_input, quiet, first, dwa_en=True)["dout"], INBAND_BIN, band)
    sfdr_off = sfdr_db(convert(inband_input, quiet, first, dwa_en=False)["dout"], INBAND_BIN, band)

    return {
        "sndr_db": float(sndr.min()), "sndr_median_db": float(np.median(sndr)),
        "sndr_worst_draw": int(sndr.argmin()),
        "sfdr_inband_db": float(sfdr_inband.min()), "sfdr_inband_median_db": float(np.median(sfdr_inband)),
        "sfdr_inband_worst_draw": int(sfdr_inband.argmin()),
        "sndr_inband_db": float(sndr_inband.min()), "sndr_inband_median_db": float(np.median(sndr_inband)),
        "sndr_inband_worst_draw": int(sndr_inband.argmin()),
        "dwa_gain_db": float(sfdr_on.min() - sfdr_off.min()),
        "dwa_on_sfdr_db": float(sfdr_on.min()), "dwa_on_worst_draw": int(sfdr_on.argmin()),
        "dwa_off_sfdr_db": float(sfdr_off.min()), "dwa_off_worst_draw": int(sfdr_off.argmin()),
        "dwa_on_sfdr_median_db": float(np.median(sfdr_on)), "dwa_off_sfdr_median_db": float(np.median(sfdr_off)),
        "input_noise": input_noise(params),
        "per_draw": {"sndr_db": sndr, "sfdr_inband_db": sfdr_inband, "sndr_inband_db": sndr_inband,
                     "dwa_on_sfdr_db": sfdr_on, "dwa_off_sfdr_db": sfdr_off},
    }
