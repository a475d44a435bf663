#!/usr/bin/env python3
"""Top level on transistors: tone and DC conversions"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model import mikshape_model as model  # noqa: E402

sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402

PERIOD = 10e-9
CONVERSION = 20 * PERIOD
FS = 1 / CONVERSION
VREFP, VREFN, VCM = 1.4, 0.4, 0.9
RESET_RELEASE = 4 * PERIOD
WARMUP_CONVERSIONS = 5
CODES = 8
TONE_DBFS = -1.0
TONE_PHASE = 0.3
SOURCE_OHM = 100
TONE_FREQUENCY = {"tone": 3 * FS / 8, "even": 31 * FS / 128}
BITS = [f"dout{bit}" for bit in range(10)]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"conversions: missing {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def input_sources(mode, stop):
    """Differential input around VCM, behind SOURCE_OHM on each side."""
    if mode in ("tone", "even"):
        amplitude = 0.5 * (VREFP - VREFN) * 10 ** (TONE_DBFS / 20)
        frequency = TONE_FREQUENCY[mode]
        phase = math.degrees(TONE_PHASE)
        return [
            f"VSP srcp 0 sin({VCM} {amplitude} {frequency} 0 0 {phase})",
            f"VSN srcn 0 sin({VCM} {-amplitude} {frequency} 0 0 {phase})",
        ]
    levels = [0.6, -0.3]
    switch = RESET_RELEASE + (WARMUP_CONVERSIONS + 2) * CONVERSION
    points_p = []
    points_n = []
    for index, level in enumerate(levels):
        start = 0 if index == 0 else switch
        end = switch - 1e-9 if index == 0 else stop
        points_p += [f"{start} {VCM + level / 2}", f"{end} {VCM + level / 2}"]
        points_n += [f"{start} {VCM - level / 2}", f"{end} {VCM - level / 2}"]
    return [f"VSP srcp 0 pwl({' '.join(points_p)})", f"VSN srcn 0 pwl({' '.join(points_n)})"]


def write_deck(mode, env, stop):
    run = Path(env["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "ctrl" / "mikshape_ctrl.vvp"
    if not vvp.is_file():
        raise SystemExit(f"conversions: {vvp} is missing; run make ctrl-vvp")
    shutil.copy(vvp, run / "mikshape_ctrl.vvp")
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    probes = ["v(clk)", "v(vinp)", "v(vinn)", "v(dvalid)", "v(x1.xcore.top1_d)",
              "v(x1.xcore.topp)", "v(x1.xcore.topn)", "v(x1.clkc1)",
              "v(vdd)", "i(vdd)", "i(vrefp)", "i(vrefn)", "i(vcm)", "v(vrefp)", "v(vrefn)", "v(vcm)"]
    probes += [f"v({bit})" for bit in BITS]
    dout_nodes = " ".join(BITS)
    lines = [
        f"mikshape conversions, {mode}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'mikshape_core.sp'}",
        f".include {ROOT / 'spice' / 'mikshape.sp'}",
        "",
        "X1 vdd 0 vinp vinn vrefp_pin vrefn_pin vcm_pin clk rst_n dwa_en dwa_mode",
        f"+ {dout_nodes} dvalid mikshape",
        "",
        "* supplies and references",
        "VDD vdd 0 {vdd}",
        f"VREFP vrefp 0 {VREFP}",
        f"VREFN vrefn 0 {VREFN}",
        f"VCM vcm 0 {VCM}",
        "RREFP vrefp vrefp_pin 2",
        "RREFN vrefn vrefn_pin 2",
        "RVCM vcm vcm_pin 2",
        "",
        "* input through its source impedance",
        *input_sources(mode, stop),
        f"RSP srcp vinp {SOURCE_OHM}",
        f"RSN srcn vinn {SOURCE_OHM}",
        "",
        "* clock with 100 ps edges, reset and DWA modes",
        f"VCLK clk_src 0 pulse(0 {{vdd}} 0 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "RCLK clk_src clk 50",
        f"VRST rst_n 0 pwl(0 0 {RESET_RELEASE + 2e-9} 0 {RESET_RELEASE + 2.1e-9} {{vdd}})",
        "VDWA dwa_en 0 {vdd}",
        f"VMODE dwa_mode 0 {'{vdd}' if mode == 'even' else 0}",
        "",
        "* logic output loads",
        *[f"C{bit} {bit} 0 10f" for bit in BITS + ["dvalid"]],
        "",
        f".save {' '.join(probes)}",
        ".control",
        f"tran 0.1n {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    deck = run / "conversions.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("tone", "dc", "even"):
        raise SystemExit("usage: conversions.py tone|dc|even")
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    run = Path(env["SIGNOFF_DIR"])
    conversions = WARMUP_CONVERSIONS + CODES + 2
    if mode == "dc":
        conversions = 2 * (WARMUP_CONVERSIONS + 2) + 2
    stop = RESET_RELEASE + conversions * CONVERSION + 1e-9
    deck = write_deck(mode, env, stop)
    print(f"conversions: {mode} at {os.environ.get('SIGNOFF_CORNER', '?')}, {stop * 1e6:.2f} us simulated", flush=True)

    # Start the residue bench beside the top level, for the model's figures of this corner
    settle = None
    if mode in ("tone", "even"):
        settle = model_bench.start_deck("settle", model_bench.settle_deck(env), env)
    with open(run / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"conversions: ngspice failed (exit {result.returncode}); see {run / 'ngspice.log'}")

    waves = measure.read_wrdata(run / "waves.txt")
    time = waves["time"]
    codes = measure.output_codes(time, [waves[f"v({bit})"] for bit in BITS], waves["v(dvalid)"], vdd)
    edges = measure.crossings(time, waves["v(x1.xcore.top1_d)"], vdd / 2, -1)
    pairs = measure.pair_samples(codes, edges, PERIOD)

    def vdiff(instant):
        return measure.value_at(time, waves["v(vinp)"], instant) - measure.value_at(time, waves["v(vinn)"], instant)

    if mode in ("tone", "even"):
        first = WARMUP_CONVERSIONS
        chosen = pairs[first:first + CODES]
        if len(chosen) < CODES:
            raise SystemExit(f"conversions: {len(pairs)} codes came out, {first + CODES} needed")
    else:
        switch = RESET_RELEASE + (WARMUP_CONVERSIONS + 2) * CONVERSION
        before = [pair for pair in pairs if pair[0] < switch][-3:]
        after = [pair for pair in pairs if pair[0] > switch][-3:]
        if len(before) < 3 or len(after) < 3:
            raise SystemExit("conversions: too few codes at one of the DC inputs")
        chosen = before + after

    errors = measure.code_errors(chosen, vdiff, VREFP, VREFN)
    for (edge, code), error in zip(chosen, errors):
        ideal = code - error
        print(f"conversions: sample at {edge * 1e9:9.3f} ns, input {vdiff(edge) * 1e3:9.3f} mV, code {code:4d}, ideal {ideal:4d}")
    print(f"max_error_lsb = {measure.worst_error(errors)}")

    if mode in ("tone", "even"):
        start = chosen[0][0]
        supplies = [(waves["v(vdd)"], waves["i(vdd)"]), (waves["v(vrefp)"], waves["i(vrefp)"]),
                    (waves["v(vrefn)"], waves["i(vrefn)"]), (waves["v(vcm)"], waves["i(vcm)"])]
        power = measure.average_power(time, supplies, start, start + CODES * CONVERSION)
        print(f"power_mw = {power * 1e3:.4f}")
        agreement(waves, vdd, edges, pairs, first, vdiff, model_bench.finish_deck(settle), env, even=mode == "even")


def agreement(waves, vdd, edges, pairs, first, vdiff, settle_log, env, even):
    """The model on the same samples, with the aperture and residue gain of this run."""
    time = waves["time"]
    vin = waves["v(vinp)"] - waves["v(vinn)"]
    held_diff = waves["v(x1.xcore.topp)"] - waves["v(x1.xcore.topn)"]
    clocks = measure.crossings(time, waves["v(x1.clkc1)"], vdd / 2, 1)

    # Read the sampled input on the top plates just ahead of the first decision
    taken = []
    held = []
    for edge in edges:
        later = clocks[(clocks > edge) & (clocks < edge + CONVERSION / 2)]
        if len(later) == 0 or later[0] + 1e-9 > time[-1]:
            continue
        taken.append(edge)
        held.append(measure.value_at(time, held_diff, later[0] - 100e-12))
    aperture, gain, offset, residual = measure.sampling_instant(time, vin, taken, held)
    print(f"conversions: sampling instant {aperture * 1e9:.3f} ns ahead of the top-plate edge, "
          f"gain {gain:.4f}, offset {offset * 1e3:.2f} mV, residual {residual * 1e3:.3f} mV over {len(taken)} samples")

    # Stage 2's attenuation moves no code while the comparators have no offset, so it stays at 1
    caps = model_bench.unit_caps(model_bench.run_deck("caps", model_bench.unit_deck(env), env))
    residue_error = model_bench.residue_gain_error(model_bench.figures(settle_log))
    parameters = model_bench.corner_parameters(**caps, gain1=gain, gain2=1.0, residue_error=residue_error,
                                               aperture=aperture)
    print(f"conversions: model with residue gain error {residue_error * 100:.4f} % from the settling deck")

    # Convert every sample since reset, so the pointers run as in the logic
    samples = np.array([vdiff(edge - aperture) for edge, _ in pairs])
    modelled = model.convert(samples, parameters, draw=None, even=even)["dout"][first:first + CODES]
    chosen = pairs[first:first + CODES]
    codes = np.array([code for _, code in chosen])
    for (edge, code), other in zip(chosen, modelled):
        print(f"conversions: model at {edge * 1e9:9.3f} ns gives {int(other):4d}, transistors {code:4d}")
    print(f"aperture_fit_ns = {aperture * 1e9:.4f}")
    print(f"model_rms_lsb = {float(np.sqrt(np.mean((modelled - codes) ** 2))):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_bench.BenchError) as error:
        raise SystemExit(f"conversions: {error}")
