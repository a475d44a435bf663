#!/usr/bin/env python3
"""Top level on transistors: tone and DC conversions"""

import json
import math
import os
import resource
import shutil
import sys
import threading
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model import mikshape_model as model  # noqa: E402

sys.path.insert(0, str(ROOT / "tb"))
import model_bench  # noqa: E402
import ngspice_run  # noqa: E402

PERIOD = 10e-9
CONVERSION = 20 * PERIOD
FS = 1 / CONVERSION
VREFP, VREFN, VCM = 1.4, 0.4, 0.9
RESET_RELEASE = 4 * PERIOD
WARMUP_CONVERSIONS = 3
# The last code leaves 23 cycles after its sample, which lies 63 ns into its conversion
TAIL = 160e-9
CODES = 8
TONE_DBFS = -1.0
TONE_PHASE = 0.3
SOURCE_OHM = 100
TONE_FREQUENCY = {"tone": 3 * FS / 8, "even": 31 * FS / 128}
BITS = [f"dout{bit}" for bit in range(10)]

# The routed logic takes 0.868 mW at tt and 100 MHz with default activity (flow bench), which
# is 4.82 pC a cycle from 1.8 V. The whole charge is drawn on each rising clock edge, as a
# triangle 1 ns wide that starts with the clock tree, which is the worst case for VDDD.
LOGIC_POWER = 0.868e-3
LOGIC_CHARGE = LOGIC_POWER * PERIOD / 1.8
LOGIC_PULSE = 1e-9

# The top level runs at reltol 1e-3, not the configuration's 1e-4, which halves its time.
# Its codes and the held top-plate samples were compared at both settings at tt (design notes).
TOP_RELTOL = 1e-3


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


BOOST_PORTS = {"VDD": "v(vdd_chip)", "VSS": "v(vss_chip)", "VIN": "v(vinp)", "TRK": "v(x1.trk1)",
               "GATE": "v(x1.xcore.gbp)"}


def boost_pairs(env):
    """The terminal pairs of sample_boost as this run's netlist has it."""
    return measure.terminal_pairs(Path(env["SIGNOFF_NETLIST"]).read_text(), "sample_boost")


def boost_probes(env):
    """Every node of the positive side's sample_boost, as the top level names it."""
    nodes = sorted(set(node for pair in boost_pairs(env) for node in pair))
    return {node: BOOST_PORTS.get(node, f"v(x1.xcore.xsbp.{node.lower()})") for node in nodes}


def write_deck(mode, env, stop):
    run = Path(env["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "ctrl" / "mikshape_ctrl.vvp"
    cells = ROOT / "build" / "cells" / "stdcells.sp"
    for built in (vvp, cells):
        if not built.is_file():
            raise SystemExit(f"conversions: {built} is missing; run make all")
    shutil.copy(vvp, run / "mikshape_ctrl.vvp")
    (run / ".spiceinit").write_text(ngspice_run.SPICEINIT)
    probes = ["v(clk)", "v(vinp)", "v(vinn)", "v(dvalid)", "v(x1.xcore.top1_d)",
              "v(x1.xcore.topp)", "v(x1.xcore.topn)", "v(x1.clkc1)", "v(x1.clkc2)",
              "v(x1.b_clkc1)", "v(x1.b_up1_0)", "v(x1.up1_0)", "v(x1.b_trk1)", "v(x1.trk1)",
              "v(vdd_board)", "i(vdd)", "i(vrefp)", "i(vrefn)", "i(vcm)",
              "v(vrefp_board)", "v(vrefn_board)", "v(vcm_board)",
              "v(vrefp_chip)", "v(vrefn_chip)", "v(vddd_chip)", "v(vssd_chip)"]
    probes += [probe for probe in boost_probes(env).values() if probe not in probes]
    probes += [f"v({bit})" for bit in BITS]
    dout_nodes = " ".join(BITS)
    lines = [
        f"mikshape conversions, {mode}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'mikshape_core.sp'}",
        f".include {ROOT / 'spice' / 'mikshape.sp'}",
        f".include {ROOT / 'tb' / 'package.sp'}",
        "",
        "X1 vdd_chip vss_chip vddd_chip vssd_chip vinp vinn vrefp_chip vrefn_chip vcm_chip",
        f"+ clk rst_n dwa_en dwa_mode {dout_nodes} dvalid mikshape",
        "",
        "* supplies and references on the board, through the package",
        "VDD vdd_board 0 {vdd}",
        "VDDD vddd_board 0 {vdd}",
        f"VREFP vrefp_board 0 {VREFP}",
        f"VREFN vrefn_board 0 {VREFN}",
        f"VCM vcm_board 0 {VCM}",
        "XPKG vdd_board vddd_board vrefp_board vrefn_board vcm_board",
        "+ vdd_chip vss_chip vddd_chip vssd_chip vrefp_chip vrefn_chip vcm_chip package",
        "",
        "* the logic's supply charge, on each rising clock edge",
        f"ILOGIC vddd_chip vssd_chip pulse(0 {2 * LOGIC_CHARGE / LOGIC_PULSE:.5g} 0.1n {LOGIC_PULSE / 2:.3g} "
        f"{LOGIC_PULSE / 2:.3g} 0 {PERIOD})",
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
        f".options reltol={TOP_RELTOL}",
        f".save {' '.join(probes)}",
        ".control",
        f"tran 0.1n {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = run / "conversions.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def environment_figures(waves, vdd, chosen, env):
    """What the package and the output buffers leave at the core's pins over the judged conversions."""
    time = waves["time"]
    start, stop = chosen[0][0], chosen[-1][0] + CONVERSION
    window = (time >= start) & (time <= stop)

    # Reference span at every comparator edge against its mean
    span = waves["v(vrefp_chip)"] - waves["v(vrefn_chip)"]
    edges = np.sort(np.concatenate([measure.crossings(time, waves[f"v(x1.clkc{stage})"], vdd / 2, 1)
                                    for stage in (1, 2)]))
    edges = edges[(edges > start) & (edges < stop)]
    settled = float(np.mean(span[window]))
    bounce = measure.span_deviation(time, span, edges, settled)
    print(f"conversions: reference span {settled * 1e3:.3f} mV mean at the pins, worst {bounce * 1e3:.4f} mV "
          f"off it over {len(edges)} comparator edges")
    print(f"reference_span_mv = {bounce * 1e3:.5f}")

    # Logic supply at the die
    logic = waves["v(vddd_chip)"] - waves["v(vssd_chip)"]
    print(f"conversions: logic supply at the die {logic[window].min():.4f} to {logic[window].max():.4f} V")

    # Arrival of each group at the core's pins after its bridge
    for label, bridge, pin, direction in (("comparator clock", "v(x1.b_clkc1)", "v(x1.clkc1)", 1),
                                          ("array control", "v(x1.b_up1_0)", "v(x1.up1_0)", 1),
                                          ("track phase", "v(x1.b_trk1)", "v(x1.trk1)", -1)):
        delays = measure.edge_delays(time, waves[bridge], waves[pin], vdd / 2, direction)
        print(f"conversions: {label} buffer delay {delays.max() * 1e9:.3f} ns at most over {len(delays)} edges")

    # Largest voltage across any sample_boost terminal pair
    nodes = {name: waves[probe][window] for name, probe in boost_probes(env).items()}
    value, first, second = measure.worst_pair(nodes, boost_pairs(env))
    print(f"conversions: sample_boost worst terminal pair {first}-{second} at {value:.4f} V")
    print(f"boost_vmax_device_v = {value:.5f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("tone", "dc", "even"):
        raise SystemExit("usage: conversions.py tone|dc|even")
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    run = Path(env["SIGNOFF_DIR"])
    conversions = WARMUP_CONVERSIONS + CODES
    if mode == "dc":
        conversions = 2 * (WARMUP_CONVERSIONS + 2)
    stop = RESET_RELEASE + conversions * CONVERSION + TAIL
    deck = write_deck(mode, env, stop)
    print(f"conversions: {mode} at {os.environ.get('SIGNOFF_CORNER', '?')}, {stop * 1e6:.2f} us simulated", flush=True)

    # Start the block runs beside the top level, for the model's parameters of this corner
    blocks = None
    if mode in ("tone", "even"):
        blocks = BlockRuns(env)
        blocks.start()
    ngspice_run.run_watched("conversions", deck, stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"conversions: top level took {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min of CPU", flush=True)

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

    environment_figures(waves, vdd, chosen, env)
    errors = measure.code_errors(chosen, vdiff, VREFP, VREFN)
    for (edge, code), error in zip(chosen, errors):
        ideal = code - error
        print(f"conversions: sample at {edge * 1e9:9.3f} ns, input {vdiff(edge) * 1e3:9.3f} mV, code {code:4d}, ideal {ideal:4d}")
    print(f"max_error_lsb = {measure.worst_error(errors)}")

    if mode in ("tone", "even"):
        start = chosen[0][0]
        supplies = [(waves["v(vdd_board)"], waves["i(vdd)"]), (waves["v(vrefp_board)"], waves["i(vrefp)"]),
                    (waves["v(vrefn_board)"], waves["i(vrefn)"]), (waves["v(vcm_board)"], waves["i(vcm)"])]
        power = measure.average_power(time, supplies, start, start + CODES * CONVERSION)
        print(f"power_mw = {power * 1e3:.4f}")
        agreement(waves, vdd, edges, pairs, first, vdiff, blocks.parameters(), run, even=mode == "even")


class BlockRuns(threading.Thread):
    """The block decks that give the model its parameters at this corner, run beside the top level."""

    def __init__(self, env):
        super().__init__(daemon=True)
        self.env = env
        self.logs = {}
        self.error = None

    def run(self):
        env = self.env
        decks = [("settle", model_bench.settle_deck(env)), ("noise", model_bench.project_deck("noise.sp", env)),
                 ("aperture", model_bench.project_deck("aperture.sp", env)), ("caps", model_bench.unit_deck(env))]
        try:
            # One at a time, so a corner holds two cores and its memory stays small beside the top level
            for name, lines in decks:
                self.logs[name] = model_bench.finish_deck(model_bench.start_deck(name, lines, env))
        except (model_bench.BenchError, OSError) as error:
            self.error = error

    def parameters(self):
        self.join()
        if self.error:
            raise model_bench.BenchError(f"block runs: {self.error}")
        return model_bench.nominal_parameters(self.logs)


def agreement_codes(samples, parameters, first, even):
    """The model's codes for every sample since reset, from the first judged one on."""
    return model.convert(np.asarray(samples, dtype=float), parameters, draw=None, even=even)["dout"][first:first + CODES]


def rms_lsb(modelled, codes):
    modelled = np.asarray(modelled, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(modelled) != len(codes) or len(codes) == 0:
        raise measure.MeasureError("the model and the transistors gave different numbers of codes")
    return float(np.sqrt(np.mean((modelled - codes) ** 2)))


def agreement(waves, vdd, edges, pairs, first, vdiff, parameters, run, even):
    """The model on the same samples, with every parameter from the block runs of this corner."""
    time = waves["time"]
    vin = waves["v(vinp)"] - waves["v(vinn)"]
    held_diff = waves["v(x1.xcore.topp)"] - waves["v(x1.xcore.topn)"]
    clocks = measure.crossings(time, waves["v(x1.clkc1)"], vdd / 2, 1)

    # Cross-check: fit the sampling instant to the top plates just ahead of the first decision
    taken = []
    held = []
    for edge in edges:
        later = clocks[(clocks > edge) & (clocks < edge + CONVERSION / 2)]
        if len(later) == 0 or later[0] + 1e-9 > time[-1]:
            continue
        taken.append(edge)
        held.append(measure.value_at(time, held_diff, later[0] - 100e-12))
    fit, gain, offset, residual = measure.sampling_instant(time, vin, taken, held)
    print(f"conversions: fitted sampling instant {fit * 1e9:.3f} ns ahead of the top-plate edge, "
          f"gain {gain:.4f}, offset {offset * 1e3:.2f} mV, residual {residual * 1e3:.3f} mV over {len(taken)} samples")
    print(f"conversions: aperture bench {parameters.aperture * 1e9:.4f} ns, sampling gains "
          f"{parameters.unit * 8 / (8 * parameters.unit + parameters.cf + parameters.parasitic):.4f} (noise deck), "
          f"residue gain error {parameters.residue_gain_error * 100:.4f} % (settling deck)")
    print(f"aperture_fit_ns = {fit * 1e9:.4f}")
    print(f"aperture_fit_error_ns = {abs(fit - parameters.aperture) * 1e9:.4f}")

    # Convert every sample since reset, so the pointers run as in the logic
    window = np.arange(-2e-9, 2.0001e-9, 0.02e-9)
    samples = [vdiff(edge - parameters.aperture) for edge, _ in pairs]
    modelled = agreement_codes(samples, parameters, first, even)
    chosen = pairs[first:first + CODES]
    codes = [code for _, code in chosen]
    for (edge, code), other in zip(chosen, modelled):
        print(f"conversions: model at {edge * 1e9:9.3f} ns gives {int(other):4d}, transistors {code:4d}")
    agreement_rms = rms_lsb(modelled, codes)
    print(f"model_rms_lsb = {agreement_rms:.4f}")

    # Keep the run's samples and parameters, so the agreement can be replayed without the top level
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    record = {"source": f"written by tb/conversions.py in the conversions bench at {corner}",
              "edges": [edge for edge, _ in pairs], "codes": [code for _, code in pairs], "first": first,
              "offsets": list(window), "inputs": [[vdiff(edge + offset) for offset in window] for edge, _ in pairs],
              "parameters": asdict(parameters), "even": even, "model_rms_lsb": agreement_rms}
    (run / "agreement.json").write_text(json.dumps(record) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model_bench.BenchError, ngspice_run.RunError) as error:
        raise SystemExit(f"conversions: {error}")
