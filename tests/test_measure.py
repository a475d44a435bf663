"""Tests of the waveform measurements"""

from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 10e-9


def code_waveforms(codes, start=100e-9, spacing=200e-9, width=PERIOD):
    """Output bits and DVALID for a list of codes, each valid for one clock period."""
    time = np.arange(0, start + spacing * len(codes) + 50e-9, 0.1e-9)
    bits = [np.zeros_like(time) for _ in range(10)]
    dvalid = np.zeros_like(time)
    for index, code in enumerate(codes):
        begin = start + index * spacing
        window = (time >= begin) & (time < begin + spacing)
        for weight in range(10):
            bits[weight][window] = VDD * ((code >> weight) & 1)
        dvalid[(time >= begin + 0.5e-9) & (time < begin + width)] = VDD
    return time, bits, dvalid


def test_read_wrdata_columns():
    print("reading a good wrdata file")
    data = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(3.0)
    assert data["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_rejects_bad_input(name):
    print(f"reading {name}, which must fail")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_crossings_direction_and_time():
    print("finding crossings of a 1 MHz sine")
    time = np.linspace(0, 2e-6, 20001)
    value = np.sin(2 * np.pi * 1e6 * time)
    rising = measure.crossings(time, value, 0.5, 1)
    falling = measure.crossings(time, value, 0.5, -1)
    assert rising == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-10)
    assert falling == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-10)


def test_crossings_reject_bad_direction():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, 0)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, 1)


def test_ideal_code_known_points():
    print("checking ideal codes at DC inputs")
    assert measure.ideal_code(0.6, 1.4, 0.4) == 819
    assert measure.ideal_code(-0.3, 1.4, 0.4) == 358
    assert measure.ideal_code(0.5, 1.4, 0.4) == 768
    assert measure.ideal_code(0.0, 1.4, 0.4) == 512
    assert measure.ideal_code(-1e-4, 1.4, 0.4) == 511
    assert measure.ideal_code(1.2, 1.4, 0.4) == 1023
    assert measure.ideal_code(-1.2, 1.4, 0.4) == 0


def test_ideal_code_rejects_swapped_references():
    with pytest.raises(measure.MeasureError):
        measure.ideal_code(0.1, 0.4, 1.4)


def test_output_codes_decode_lsb_first():
    print("decoding two codes from their bits")
    time, bits, dvalid = code_waveforms([819, 358])
    codes = measure.output_codes(time, bits, dvalid, VDD)
    assert [code for _, code in codes] == [819, 358]
    assert codes[0][0] == pytest.approx(100.5e-9, abs=0.2e-9)


def test_output_codes_reject_undecided_bit():
    time, bits, dvalid = code_waveforms([819])
    bits[3][:] = 0.9
    with pytest.raises(measure.MeasureError):
        measure.output_codes(time, bits, dvalid, VDD)


def test_output_codes_reject_missing_bit():
    time, bits, dvalid = code_waveforms([819])
    with pytest.raises(measure.MeasureError):
        measure.output_codes(time, bits[:9], dvalid, VDD)


def test_pair_samples_uses_latency():
    print("pairing codes with the sampling edge 23 cycles earlier")
    edges = [50e-9, 250e-9, 450e-9]
    codes = [(50e-9 + 230e-9 + 1e-9, 7), (250e-9 + 230e-9 + 1e-9, 9)]
    pairs = measure.pair_samples(codes, edges, PERIOD)
    assert pairs == [(50e-9, 7), (250e-9, 9)]


def test_pair_samples_rejects_missing_edge():
    with pytest.raises(measure.MeasureError):
        measure.pair_samples([(500e-9, 3)], [50e-9], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.pair_samples([(500e-9, 3)], [], PERIOD)


def test_code_errors_sign():
    pairs = [(1.0, 820), (2.0, 356)]
    inputs = {1.0: 0.6, 2.0: -0.3}
    errors = measure.code_errors(pairs, inputs.get, 1.4, 0.4)
    assert errors == [1, -2]


@pytest.mark.parametrize("errors", [[1, -4, 2], [2, -4, 1], [-4, 2, 1]])
def test_worst_error_any_order(errors):
    assert measure.worst_error(errors) == 4


def test_worst_error_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.worst_error([])


def test_average_power_known_answer():
    print("averaging the power of two sources")
    time = np.linspace(0, 1e-6, 101)
    vdd = np.full_like(time, 1.8)
    idd = np.full_like(time, -1e-3)
    vref = np.full_like(time, 1.4)
    iref = np.where(time < 0.5e-6, -2e-4, 0.0)
    power = measure.average_power(time, [(vdd, idd), (vref, iref)], 0, 1e-6)
    assert power == pytest.approx(1.8e-3 + 1.4e-4, rel=1e-3)
    late = measure.average_power(time, [(vdd, idd), (vref, iref)], 0.6e-6, 1e-6)
    assert late == pytest.approx(1.8e-3, rel=1e-3)


def test_average_power_rejects_window_outside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(time, time)], 0.5e-6, 2e-6)


def sampled_tone(aperture, gain=0.72, offset=1e-3, count=13):
    time = np.linspace(0, 3e-6, 300001)
    vdiff = 0.89 * np.sin(2 * np.pi * 1.875e6 * time + 0.3)
    edges = 100e-9 + 200e-9 * np.arange(count)
    held = -gain * np.interp(edges - aperture, time, vdiff) + offset
    return time, vdiff, edges, held


@pytest.mark.parametrize("aperture", [0.165e-9, 0.59e-9, -0.1e-9])
def test_sampling_instant_known_answer(aperture):
    time, vdiff, edges, held = sampled_tone(aperture)
    found, gain, offset, residual = measure.sampling_instant(time, vdiff, edges, held)
    assert found == pytest.approx(aperture, abs=2e-12)
    assert gain == pytest.approx(0.72, rel=1e-3)
    assert offset == pytest.approx(1e-3, abs=1e-5)
    assert residual < 1e-5


def test_sampling_instant_sign_of_delay():
    # A sample taken after the edge must read negative, never as the same delay
    time, vdiff, edges, held = sampled_tone(-0.3e-9)
    assert measure.sampling_instant(time, vdiff, edges, held)[0] < -0.29e-9


def test_sampling_instant_rejects_inverted_gain():
    time, vdiff, edges, held = sampled_tone(0.2e-9, gain=-0.72)
    with pytest.raises(measure.MeasureError):
        measure.sampling_instant(time, vdiff, edges, held)


@pytest.mark.parametrize("cut", ["few", "nan", "length"])
def test_sampling_instant_rejects_bad_input(cut):
    time, vdiff, edges, held = sampled_tone(0.2e-9)
    if cut == "few":
        edges, held = edges[:3], held[:3]
    elif cut == "nan":
        held[4] = np.nan
    else:
        held = held[:-1]
    with pytest.raises(measure.MeasureError):
        measure.sampling_instant(time, vdiff, edges, held)


def test_log_errors_finds_error_lines():
    print("reading error lines out of a simulator log")
    text = "Note: nothing\nError: time reversal (1e-9->0.9e-9) in Icarus Shim VPI!\n  error on line 3\nNo errors here\n"
    assert measure.log_errors(text) == ["Error: time reversal (1e-9->0.9e-9) in Icarus Shim VPI!", "error on line 3"]
    assert measure.log_errors("Reference value : 1e-9\n") == []


def test_span_deviation_takes_the_largest_of_either_sign():
    print("reading a reference span against its settled value")
    time = np.linspace(0, 10e-9, 1001)
    span = np.full_like(time, 1.0)
    span[(time > 2e-9) & (time < 3e-9)] = 1.002
    span[(time > 6e-9) & (time < 7e-9)] = 0.997
    assert measure.span_deviation(time, span, [2.5e-9, 6.5e-9], 1.0) == pytest.approx(0.003)
    assert measure.span_deviation(time, span, [6.5e-9, 2.5e-9], 1.0) == pytest.approx(0.003)
    assert measure.span_deviation(time, span, [2.5e-9], 1.0) == pytest.approx(0.002)
    with pytest.raises(measure.MeasureError):
        measure.span_deviation(time, span, [], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.span_deviation(time, span, [20e-9], 1.0)


def test_edge_delays_follow_the_direction():
    print("timing a buffer that rises 0.2 ns and falls 0.3 ns after its input")
    time = np.linspace(0, 20e-9, 20001)
    before = np.where((time > 2e-9) & (time < 12e-9), VDD, 0.0)
    after = np.where((time > 2.2e-9) & (time < 12.3e-9), VDD, 0.0)
    assert measure.edge_delays(time, before, after, VDD / 2, 1) == pytest.approx([0.2e-9], abs=2e-12)
    assert measure.edge_delays(time, before, after, VDD / 2, -1) == pytest.approx([0.3e-9], abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(time, before, np.zeros_like(time), VDD / 2, 1)


BOOST_NETLIST = """* test cell
.subckt boost VDD VSS IN G
XM1 G IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ a comment
XM2 G
+ IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC1 G VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends boost
.subckt other A B
XM9 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def test_terminal_pairs_of_each_device():
    print("listing the terminal pairs of a two-device cell")
    pairs = measure.terminal_pairs(BOOST_NETLIST, "boost")
    assert pairs == [("G", "IN"), ("G", "VDD"), ("G", "VSS"), ("IN", "VDD"), ("IN", "VSS")]
    with pytest.raises(measure.MeasureError):
        measure.terminal_pairs(BOOST_NETLIST, "missing")


def test_worst_pair_in_both_orders():
    print("picking the largest voltage across a pair")
    nodes = {"A": np.array([0.0, 1.0]), "B": np.array([0.0, -0.9]), "C": np.array([1.95, 0.0])}
    assert measure.worst_pair(nodes, [("A", "B"), ("A", "C")]) == (pytest.approx(1.95), "A", "C")
    assert measure.worst_pair(nodes, [("A", "C"), ("A", "B")]) == (pytest.approx(1.95), "A", "C")
    assert measure.worst_pair(nodes, [("A", "B")]) == (pytest.approx(1.9), "A", "B")
    with pytest.raises(measure.MeasureError):
        measure.worst_pair(nodes, [("A", "D")])
