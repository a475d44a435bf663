"""Tests of the model bench's figure reading"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import model_bench  # noqa: E402

IDEAL_RESIDUES = {"a": 0.6, "b": -0.6, "c": 0.06, "d": 0.7, "e": -0.7}

NETLIST = """\
* unit capacitors
.subckt cell TOP OTHER
+ VSS
XC1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2
+ l=3
* lower-case net, as a hand-written deck may have it
XC2 top B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=3 m=4
XC3 OTHER B3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC4 B4 TOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cell

.subckt mixed TOP
XC1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
XC2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=3 l=2
.ends mixed
"""


def netlist(tmp_path):
    path = tmp_path / "netlist.sp"
    path.write_text(NETLIST)
    return path


def cap_lines(label, mean, spread):
    # Half the copies sit at mean + spread and half at mean - spread
    return [f"{label} {mean + spread * (-1) ** index:.9e}" for index in range(model_bench.CAP_COPIES)]


def settle_figures(ratio, offset=0.0):
    found = {f"ideal_{case}_v": value for case, value in IDEAL_RESIDUES.items()}
    found.update({f"residue_{case}_v": ratio * value + offset for case, value in IDEAL_RESIDUES.items()})
    return found


# Figures printed by ngspice

def test_figures_read_in_copy_order():
    print("reading trip points printed out of order")
    text = "model: comparators\ntrip_2 = 3.5e-03\n  trip_0 = -1.25e-03\ntrip_1 = +2e-4\nnoise: 12 points\n"
    found = model_bench.figures(text)
    assert set(found) == {"trip_0", "trip_1", "trip_2"}
    assert list(model_bench.numbered(found, "trip", 3)) == [-1.25e-3, 2e-4, 3.5e-3]


def test_numbered_rejects_missing_copy():
    print("dropping one comparator that made no flip and one garbled figure")
    found = model_bench.figures("trip_0 = 1e-3\ncomparator 1 made no flip\ntrip_2 = 2e-3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.numbered(found, "trip", 3)
    found = model_bench.figures("trip_0 = 1e-3\ntrip_1 = 1e-3 V\ntrip_2 = 2e-3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.numbered(found, "trip", 3)


def test_required_rejects_missing_and_nan():
    print("asking for an absent and a non-finite figure")
    assert model_bench.required({"aperture_ns": 0.25}, "aperture_ns", "aperture") == 0.25
    with pytest.raises(model_bench.BenchError):
        model_bench.required({"aperture_ps": 250.0}, "aperture_ns", "aperture")
    with pytest.raises(model_bench.BenchError):
        model_bench.required({"aperture_ns": math.nan}, "aperture_ns", "aperture")


# Capacitor copies

def test_unit_caps_mean_and_sigma():
    print("reading 200 copies a stage with known mean and spread")
    lines = cap_lines("cap_a", 20e-15, 0.03e-15) + cap_lines("cap_b", 5e-15, 0.02e-15)
    caps = model_bench.unit_caps("\n".join(lines))
    stretch = math.sqrt(200 / 199)
    assert caps["unit"] == pytest.approx(20e-15, rel=1e-9, abs=0)
    assert caps["unit_sigma"] == pytest.approx(0.03 / 20 * stretch, rel=1e-6)
    assert caps["unit2"] == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert caps["unit2_sigma"] == pytest.approx(0.02 / 5 * stretch, rel=1e-6)


def test_unit_caps_rejects_missing_copy():
    print("leaving one stage-2 copy out")
    lines = cap_lines("cap_a", 20e-15, 0.03e-15) + cap_lines("cap_b", 5e-15, 0.02e-15)[1:]
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_caps("\n".join(lines))


# Residue gain and sampling gains

@pytest.mark.parametrize("ratio, expected", [(0.99, 0.01), (1.01, -0.01)])
def test_residue_gain_error_known_answer(ratio, expected):
    print(f"fitting residues at {ratio} of ideal with a 2 mV offset")
    found = settle_figures(ratio, offset=2e-3)
    assert model_bench.residue_gain_error(found) == pytest.approx(expected, abs=1e-9)


def test_residue_gain_error_uses_large_residues():
    print("spoiling the small residues, which must not move the gain error")
    found = settle_figures(0.99)
    found["residue_c_v"] = 0.05
    found["residue_a_v"] = 0.61
    assert model_bench.residue_gain_error(found) == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("name", ["residue_d_v", "ideal_e_v"])
def test_residue_gain_error_rejects_missing_residue(name):
    print(f"removing {name}")
    found = settle_figures(0.99)
    del found[name]
    with pytest.raises(model_bench.BenchError):
        model_bench.residue_gain_error(found)


def test_residue_gain_error_rejects_small_pair():
    print("giving the +0.7 V residue a 0.06 V ideal value")
    found = settle_figures(0.99)
    found["ideal_d_v"] = 0.06
    with pytest.raises(model_bench.BenchError):
        model_bench.residue_gain_error(found)


def test_sampling_gains_known_answer():
    print("reading the two sampling gains of the noise deck")
    text = ("running the transient\nsampling_gain2 = 9.846154e-01\n"
            "stage 1 comparator: integration 210 ps\nsampling_gain1 = 7.272727e-01\n")
    assert model_bench.sampling_gains(model_bench.figures(text)) == (7.272727e-01, 9.846154e-01)


@pytest.mark.parametrize("text", [
    "sampling_gain1 = 7.272727e-01\n",
    "sampling gains out of range: stage 1 1.2, stage 2 9.846154e-01\n",
    "sampling_gain1 = nan\nsampling_gain2 = 9.846154e-01\n",
])
def test_sampling_gains_rejects_missing(text):
    print(f"reading sampling gains from {text.strip()!r}")
    with pytest.raises(model_bench.BenchError):
        model_bench.sampling_gains(model_bench.figures(text))


# Parameters of one corner

def test_corner_parameters_known_parasitics(monkeypatch):
    print("deriving parasitics from gains of 8/11 and 128/130")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    parameters = model_bench.corner_parameters(
        unit=20e-15, unit_sigma=1.5e-3, unit2=5e-15, unit2_sigma=2.9e-3,
        gain1=8 / 11, gain2=128 / 130, residue_error=0.01, aperture=0.2e-9)
    assert parameters.cf == pytest.approx(40e-15, rel=1e-12, abs=0)
    assert parameters.parasitic == pytest.approx(20e-15, rel=1e-9, abs=0)
    assert parameters.parasitic2 == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert parameters.temperature == pytest.approx(300.15)
    assert parameters.residue_gain_error == 0.01


@pytest.mark.parametrize("gain1, gain2", [(0.85, 128 / 130), (8 / 11, 1.02)])
def test_corner_parameters_rejects_negative_parasitic(gain1, gain2):
    print(f"sampling gains {gain1:.4f} and {gain2:.4f}")
    with pytest.raises(model_bench.BenchError):
        model_bench.corner_parameters(
            unit=20e-15, unit_sigma=1.5e-3, unit2=5e-15, unit2_sigma=2.9e-3,
            gain1=gain1, gain2=gain2, residue_error=0.01, aperture=0.2e-9)


# Comparator ramp

def test_ramp_steps_once_a_clock_on_both_sides():
    print("checking the comparator ramp against the 10 ns clock")
    sides = []
    for sign in (+1, -1):
        values = [float(field) for field in model_bench.ramp_points(sign).split()]
        sides.append(np.array(values).reshape(-1, 2))
    positive, negative = sides
    assert np.array_equal(positive[:, 0], negative[:, 0])
    assert np.all(np.diff(positive[:, 0]) > 0)
    assert np.array_equal(positive[:, 1], -negative[:, 1])

    # Every step raises the difference by RAMP_STEP, between a falling and the next rising edge
    difference = positive[:, 1] - negative[:, 1]
    assert difference[0] == pytest.approx(model_bench.RAMP_START, abs=1e-12)
    steps = np.flatnonzero(np.abs(np.diff(difference)) > 1e-9)
    assert len(steps) == model_bench.RAMP_CLOCKS
    assert np.allclose(np.diff(difference)[steps], model_bench.RAMP_STEP, atol=1e-9)
    assert np.allclose(np.diff(positive[steps, 0]), 10e-9, atol=1e-12)
    for index in steps:
        for time in positive[index:index + 2, 0]:
            assert 0.05e-9 < time % 10e-9 < 4.95e-9


# Netlist reading

def test_unit_geometry_reads_top_plate_units(tmp_path):
    print("reading the unit size on TOP, with other nets and a reversed unit beside it")
    assert model_bench.unit_geometry(netlist(tmp_path), "cell", "TOP") == (2.0, 3.0)
    assert model_bench.unit_geometry(netlist(tmp_path), "cell", "OTHER") == (7.0, 7.0)


def test_unit_geometry_rejects_two_sizes_and_absent_cell(tmp_path):
    print("asking for a cell with two unit sizes and for an absent cell")
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_geometry(netlist(tmp_path), "mixed", "TOP")
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_geometry(netlist(tmp_path), "cdac1_array", "TOPP")


def test_subcircuit_body_excludes_port_continuation(tmp_path):
    print("reading a cell whose port list runs onto a second line")
    lines = model_bench.subcircuit(netlist(tmp_path), "cell")
    assert [line.split()[0] for line in lines] == ["XC1", "XC2", "XC3", "XC4"]
