"""Tests of the error and noise model"""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model import mikshape_model as model

CASES = Path(__file__).parent / "cases"
LSB = 2 * (1.4 - 0.4) / 1024


def example():
    return model.Parameters.load(CASES / "model_tt_example.json")


def case(name):
    with open(CASES / name) as handle:
        return json.load(handle)


def ideal_codes(vin):
    return np.array([measure.ideal_code(v, 1.4, 0.4) for v in vin])


# Pointer rule

# Table 4.1 of Band Pass Noise-Shaping Dynamic Element Matching for VCM based SAR-Assisted Pipeline ADCs, section 4.1
def test_pointer_replays_table_4_1():
    print("replaying the three conversions of Table 4.1 with a pointer offset of 1")
    table = case("model_table_4_1.json")
    memory = model.PointerMemory(lag=1)
    start = (0, 0)
    for index, decisions in enumerate(table["decisions"]):
        conversion = memory.conversion(decisions)
        assert conversion.start == start
        assert conversion.end == tuple(table["ends"][index])
        assert conversion.d1 == table["d1"][index]
        assert conversion.up == table["up"][index]
        assert conversion.dn == table["dn"][index]
        assert conversion.direction == 1
        start = conversion.end


def test_pointer_step_three_takes_the_free_unit():
    print("checking the third step of the first conversion of Table 4.1")
    conversion = model.PointerMemory(lag=1).conversion((0, 1, 0))
    added = conversion.up[2] & ~conversion.up[1]
    assert added == 1 << 4
    # positive unit 4 pairs with negative unit 2, the only negative unit still on VCM
    negative_used = {6 - k for k in range(7) if conversion.up[1] >> k & 1}
    negative_used |= {6 - k for k in range(7) if conversion.dn[2] >> k & 1}
    assert set(range(7)) - negative_used == {6 - 4}


def test_pointer_first_pair_at_lag_three():
    print("checking that conversion i starts from the pair of conversion i - 3")
    memory = model.PointerMemory()
    ends = [memory.conversion(decisions).end for decisions in ((0, 1, 0), (0, 0, 0), (1, 1, 1))]
    assert ends[0] == (5, 2)
    for index in range(6):
        conversion = memory.conversion((index % 2, 1, 0))
        assert conversion.start == ends[-3]
        ends.append(conversion.end)


def test_pointer_even_mode_steps_back():
    print("checking the even mode: pair of conversion i - 2, direction + + - -")
    memory = model.PointerMemory()
    first = memory.conversion((0, 1, 0), even=True)
    second = memory.conversion((1, 1, 1), even=True)
    assert (first.start, first.end, first.direction) == ((0, 0), (5, 2), 1)
    assert (second.start, second.end, second.direction) == ((0, 0), (0, 0), 1)
    third = memory.conversion((0, 0, 1), even=True)
    assert third.start == (5, 2) and third.direction == -1
    assert third.up == [0b0011110, 0b1011111, 0b1011111]
    assert third.dn == [0, 0, 0b0100000]
    assert third.end == (6, 1)
    fourth = memory.conversion((1, 0, 0), even=True)
    assert fourth.start == (0, 0) and fourth.direction == -1
    fifth = memory.conversion((1, 0, 0), even=True)
    assert fifth.start == (6, 1) and fifth.direction == 1


def test_pointer_dwa_off_starts_from_reset_and_still_stores():
    print("checking DWA off: reset pair at every start, end pairs still stored")
    memory = model.PointerMemory()
    off = [memory.conversion((0, 1, 0), dwa_en=False) for _ in range(3)]
    assert all(conversion.start == (0, 0) and conversion.end == (5, 2) for conversion in off)
    assert memory.conversion((0, 0, 0)).start == (5, 2)
    memory.reset()
    assert memory.conversion((1, 1, 1)).start == (0, 0)
    assert memory.count == 1


def test_pointer_uses_every_unit_once():
    print("checking 20000 random conversions with mode, DWA_EN and resets changed at random")
    rng = np.random.default_rng(11)
    for lag in (1, 2, 3):
        memory = model.PointerMemory(lag=lag)
        for _ in range(20000 // 3):
            if rng.random() < 0.01:
                memory.reset()
            decisions = rng.integers(0, 2, 3)
            conversion = memory.conversion(decisions, dwa_en=rng.random() < 0.8, even=rng.random() < 0.5)
            assert conversion.up[2] & conversion.dn[2] == 0
            assert conversion.up[2] | conversion.dn[2] == 0x7F
            assert conversion.d1 == bin(conversion.up[2]).count("1")
            previous = 0
            for step, width in enumerate(model.STEP_WIDTHS):
                both = conversion.up[step] | conversion.dn[step]
                assert both & previous == previous and bin(both).count("1") == bin(previous).count("1") + width
                previous = both
            assert all((p + n) % 7 == 0 for p, n in memory.history)


def test_pointer_rejects_bad_input():
    print("checking that a bad lag or decision word raises")
    with pytest.raises(model.ModelError):
        model.PointerMemory(lag=4)
    memory = model.PointerMemory()
    for decisions in ((0, 1), (0, 1, 2), (0, 1, 0, 1)):
        with pytest.raises(model.ModelError):
            memory.conversion(decisions)


def test_dout_clamps():
    print("checking DOUT arithmetic and its clamps")
    assert model.dout(4, 64) == 512
    assert model.dout(0, 64) == 0
    assert model.dout(0, 63) == 0
    assert model.dout(0, 65) == 1
    assert model.dout(7, 190) == 1022
    assert model.dout(7, 191) == 1023
    assert model.dout(7, 255) == 1023
    assert list(model.dout([0, 3, 7], [0, 100, 255])) == [0, 420, 1023]


def test_convert_follows_the_pointer_rule():
    print("replaying the decisions of a mismatched, noisy conversion run through PointerMemory")
    params = example()
    rng = np.random.default_rng(3)
    vin = rng.uniform(-1.0, 1.0, 600)
    dwa_en = rng.random(600) < 0.8
    even = rng.random(600) < 0.5
    draw = model.draw_mismatch(params, rng)
    result = model.convert(vin, params, draw, dwa_en=dwa_en, even=even, rng=np.random.default_rng(4))
    memory = model.PointerMemory()
    for index in range(600):
        conversion = memory.conversion(result["decisions"][index], dwa_en=dwa_en[index], even=even[index])
        assert conversion.start == tuple(result["start"][index])
        assert conversion.end == tuple(result["end"][index])
        assert conversion.d1 == result["d1"][index]


# Converter

@pytest.mark.parametrize("mode", [dict(), dict(dwa_en=False), dict(lag=1), dict(even=True)])
def test_ideal_model_gives_ideal_code(mode):
    print(f"converting a ramp of LSB/8 steps on the ideal model, {mode or 'DWA on'}")
    vin = -1.03 + (np.arange(int(2.06 / LSB * 8)) + 0.5) * LSB / 8
    result = model.convert(vin, example().ideal(), None, **mode)
    assert np.array_equal(result["dout"], ideal_codes(vin))


def test_redundancy_absorbs_stage_one_offset():
    print("checking that 25 mV of stage-1 comparator offset leaves the codes ideal and 60 mV does not")
    params = example().ideal()
    # stay clear of code edges, where rounding alone decides a tie
    vin = (np.arange(-2000, 2000) + 0.37) * LSB / 4
    for offset, exact in ((0.025, True), (-0.025, True), (0.060, False), (-0.060, False)):
        draw = replace(model.nominal_draw(params), comparator1_offset=np.array(offset))
        result = model.convert(vin, params, draw)
        assert np.array_equal(result["dout"], ideal_codes(vin)) == exact
        assert (np.abs(result["residue"]) > 0.5).any()


def test_garbled_parameters_fail(tmp_path):
    print("checking that missing, unknown and garbled parameters raise")
    good = case("model_tt_example.json")
    model.Parameters.from_dict(good)
    bad_inputs = [
        {k: v for k, v in good.items() if k != "unit_sigma"},
        dict(good, extra=1.0),
        dict(good, unit_sigma=-0.001),
        dict(good, comparator_noise=-1e-4),
        dict(good, unit=0.0),
        dict(good, noise_rest="0.18e-3"),
        dict(good, temperature=float("nan")),
        dict(good, residue_gain_error=True),
        dict(good, vrefn=1.5),
    ]
    for data in bad_inputs:
        with pytest.raises(model.ModelError):
            model.Parameters.from_dict(data)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"unit": 19.85e-15, "unit_sigma": ')
    with pytest.raises(model.ModelError):
        model.Parameters.load(garbled)
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "absent.json")


def test_convert_rejects_bad_input():
    print("checking that a bad input or mode list raises")
    params = example()
    with pytest.raises(model.ModelError):
        model.convert([0.1, float("nan")], params, None)
    with pytest.raises(model.ModelError):
        model.convert([0.1, 0.2, 0.3], params, None, dwa_en=[True, False])
    with pytest.raises(model.ModelError):
        model.convert([0.1], params, None, lag=0)


# Shaping of a known unit error

def unit_error_spectra(**mode):
    """Error of a 1 % unit against an array of the mean unit, with an unquantized stage 2."""
    setup = case("model_shaping.json")
    params = example().ideal()
    rng = np.random.default_rng(setup["seed"])
    length = setup["length"]

    # keep the input clear of every stage-1 threshold so both arrays decide alike
    step = setup["stage1_step"]
    vin = step * rng.integers(-4, 4, length) + rng.uniform(setup["guard"], step - setup["guard"], length)

    nominal = model.nominal_draw(params)
    units = nominal.unit_p.copy()
    units[setup["unit"]] *= 1 + setup["unit_error"]
    # the mean of the seven rotated units is a gain error that DWA cannot shape, so it stays in both
    mean_units = units.copy()
    mean_units[:model.UNITS] = units[:model.UNITS].mean()
    error_run = model.convert(vin, params, replace(nominal, unit_p=units), **mode)
    mean_run = model.convert(vin, params, replace(nominal, unit_p=mean_units), **mode)
    assert np.array_equal(error_run["d1"], mean_run["d1"])
    return model.power_spectrum(error_run["fine"] - mean_run["fine"]), setup


def notch_depth(power, setup, centre):
    """Mean power within the window around centre (fraction of fs) against the mean of bins 1 to N/2, dB."""
    middle = int(round(centre * setup["length"]))
    window = np.arange(max(middle - setup["window_bins"], 1), min(middle + setup["window_bins"], len(power) - 1) + 1)
    return 10 * np.log10(power[window].mean() / power[1:].mean())


def test_unit_error_has_its_zero_at_a_third():
    power, setup = unit_error_spectra()
    depth = notch_depth(power, setup, 1 / 3)
    print(f"1 % unit error, lag 3: {depth:.1f} dB at fs/3")
    assert depth < setup["notch_bound_db"]

    power, setup = unit_error_spectra(lag=1)
    depth = notch_depth(power, setup, 1 / 3)
    print(f"1 % unit error, lag 1: {depth:.1f} dB at fs/3 (must miss the bound)")
    assert not depth < setup["notch_bound_db"]


def test_lag_one_moves_the_zero_to_dc():
    # 1 - z^-3 has a zero at DC as well, so moving the zero means deep at DC and open at fs/3
    for lag, moved in ((1, True), (3, False)):
        power, setup = unit_error_spectra(lag=lag)
        at_dc = notch_depth(power, setup, 0)
        at_third = notch_depth(power, setup, 1 / 3)
        print(f"1 % unit error, lag {lag}: {at_dc:.1f} dB at DC, {at_third:.1f} dB at fs/3")
        assert (at_dc < setup["notch_bound_db"] and at_third > setup["open_bound_db"]) == moved


def test_even_mode_has_its_zero_at_a_quarter():
    for even, deep in ((True, True), (False, False)):
        power, setup = unit_error_spectra(even=even)
        depth = notch_depth(power, setup, 1 / 4)
        print(f"1 % unit error, even mode {even}: {depth:.1f} dB at fs/4")
        assert (depth < setup["notch_bound_db"]) == deep


def test_ideal_array_has_no_shaped_spur():
    print("checking the ideal array with DWA on against the ideal codes and for spurs at s fs/21")
    params = example().ideal()
    vin = model.tone(params, model.INBAND_BIN)
    result = model.convert(vin, params, None)
    assert np.array_equal(result["dout"], ideal_codes(vin))

    # bins nearest the cycle frequencies of the 21 pointer states
    shaped = sorted({int(round(s * model.FFT_LENGTH / 21)) for s in range(1, 11)})
    signal = model.power_spectrum(vin / LSB)[model.INBAND_BIN]
    error = model.power_spectrum(result["fine"] - (512 + vin / LSB))
    assert 10 * np.log10(error[shaped].max() / signal) < -150

    units = params.unit * np.ones(8)
    units[2] *= 1.01
    mismatched = model.convert(vin, params, replace(model.nominal_draw(params), unit_p=units))
    error = model.power_spectrum(mismatched["fine"] - (512 + vin / LSB))
    assert 10 * np.log10(error[shaped].max() / signal) > -150


# Spectral figures

def test_sfdr_of_a_known_spur():
    length = model.FFT_LENGTH
    index = np.arange(length)
    band = model.band_bins()
    for level in (-70.0, -76.02):
        spur = 10 ** (level / 20)
        codes = np.sin(2 * np.pi * 1365 * index / length) + spur * np.sin(2 * np.pi * 1401 * index / length + 0.3)
        print(f"tone with a spur at {level} dBc: SFDR {model.sfdr_db(codes, 1365, band):.2f} dB")
        assert abs(model.sfdr_db(codes, 1365, band) + level) < 0.1
        assert abs(model.sfdr_db(codes, 1365) + level) < 0.1


def test_sfdr_keeps_to_the_band_and_picks_the_worst():
    print("checking that a larger spur out of band is ignored and the worst row is kept in both orders")
    length = model.FFT_LENGTH
    index = np.arange(length)
    band = model.band_bins()
    tone = np.sin(2 * np.pi * 1365 * index / length)
    inside = 10 ** (-80 / 20) * np.sin(2 * np.pi * 1301 * index / length)
    outside = 10 ** (-60 / 20) * np.sin(2 * np.pi * 301 * index / length)
    weak = tone + inside + outside
    strong = tone + 10 * inside
    assert abs(model.sfdr_db(weak, 1365, band) - 80) < 0.1
    assert abs(model.sfdr_db(weak, 1365) - 60) < 0.1
    for rows, worst in (([weak, strong], 1), ([strong, weak], 0)):
        figures = model.sfdr_db(np.array(rows), 1365, band)
        assert int(figures.argmin()) == worst and abs(figures.min() - 60) < 0.1


def test_sndr_of_known_white_noise():
    length = model.FFT_LENGTH
    index = np.arange(length)
    band = model.band_bins()

    # build noise of equal power in every bin but DC, the signal bin and N/2
    phases = np.random.default_rng(21).uniform(0, 2 * np.pi, length // 2 + 1)
    spectrum = np.exp(1j * phases)
    spectrum[[0, 1365, length // 2]] = 0
    noise = np.fft.irfft(spectrum, length)
    # each bin then holds a sine of amplitude 2/N, whose power is 2/N^2
    bin_power = 2 / length**2
    for sndr in (50.0, 56.0):
        scale = math.sqrt(0.5 / 10 ** (sndr / 10) / (length // 2 - 2) / bin_power)
        codes = np.sin(2 * np.pi * 1365 * index / length) + scale * noise
        inband = sndr - 10 * np.log10((len(band) - 1) / (length // 2 - 2))
        full_figure = model.sndr_db(codes, 1365)
        band_figure = model.sndr_db(codes, 1365, band)
        print(f"flat noise: SNDR {full_figure:.3f} dB against {sndr}, in band {band_figure:.3f} against {inband:.3f}")
        assert abs(full_figure - sndr) < 0.01
        assert abs(band_figure - inband) < 0.01


def test_spectrum_rejects_bad_input():
    print("checking that a bad record, bin or band raises")
    with pytest.raises(model.ModelError):
        model.power_spectrum([0.0, 1.0, float("nan"), 0.0, 1.0, 0.0, 1.0, 0.0])
    with pytest.raises(model.ModelError):
        model.power_spectrum(np.zeros(4095))
    with pytest.raises(model.ModelError):
        model.sfdr_db(np.zeros(4096), 100, model.band_bins())
    with pytest.raises(model.ModelError):
        model.tone(example(), 1366)


def test_ideal_quantizer_sndr():
    params = example().ideal()
    expected = 6.02 * 10 + 1.76 - 1
    codes = model.convert(model.tone(params, model.NYQUIST_BIN), params, None)["dout"]
    figure = model.sndr_db(codes, model.NYQUIST_BIN)
    print(f"ideal 10-bit quantizer at -1 dBFS: SNDR {figure:.2f} dB against {expected:.2f}")
    assert abs(figure - expected) < 0.5

    # evaluate adds kT/C even to the ideal array
    amplitude = 10 ** (model.AMPLITUDE_DBFS / 20)
    expected = 10 * np.log10(amplitude**2 / 2 / (LSB**2 / 12 + model.input_noise(params) ** 2))
    figures = model.evaluate(params, draws=4)
    print(f"ideal array with kT/C: SNDR {figures['sndr_db']:.2f} dB against {expected:.2f}")
    assert abs(figures["sndr_db"] - expected) < 0.5
    assert abs(figures["dwa_gain_db"]) < 1e-9


def test_evaluate_reports_the_worst_draw():
    print("evaluating the example on eight draws and checking each worst against its draws")
    figures = model.evaluate(example(), draws=8)
    for name, key in (("sndr_db", "sndr_worst_draw"), ("sfdr_inband_db", "sfdr_inband_worst_draw"),
                      ("sndr_inband_db", "sndr_inband_worst_draw")):
        per_draw = figures["per_draw"][name]
        assert figures[name] == per_draw.min() == per_draw[figures[key]]
        assert figures[name] <= figures[name.replace("_db", "_median_db")]
    gain = figures["per_draw"]["dwa_on_sfdr_db"].min() - figures["per_draw"]["dwa_off_sfdr_db"].min()
    assert math.isclose(figures["dwa_gain_db"], gain)
