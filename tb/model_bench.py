#!/usr/bin/env python3
"""Error model at one corner from block simulations"""

import json
import math
import os
import re
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mikshape_model as model  # noqa: E402

sys.path.insert(0, str(ROOT / "tb"))
import ngspice_run  # noqa: E402

CAP_COPIES = 200
COMPARATOR_COPIES = 30
AMPLIFIER_COPIES = 10
AC_FREQUENCY = 1e6
RAMP_START = -0.016
RAMP_STEP = 0.0008
RAMP_CLOCKS = 40
RESIDUE_SWING = 0.7
LARGE_RESIDUE = 0.5
SAMPLE_RATE = 5e6
DRAWS = 200
SEED = 1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def deck_head(title, env, mismatch):
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    # Mismatch after the header, so every instance of this run draws its own under the header's seed
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    return lines


def project_deck(name, env):
    """A committed bench deck with the header and netlist in front of it."""
    text = (ROOT / "tb" / name).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    return deck_head(title, env, mismatch=False) + [body]


def subcircuit(netlist, name):
    """Lines of one subcircuit of the run's netlist, continuation lines joined."""
    lines = []
    inside = False
    header = False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            inside = header = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside:
            # Skip the rest of the port list
            if header and line.startswith("+"):
                continue
            header = False
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    raise BenchError(f"subcircuit {name} is not in {netlist}")


def unit_geometry(netlist, cell, terminal):
    """Width and length of the MIM units of a cell whose top plate is on the given net."""
    sizes = set()
    for line in subcircuit(netlist, cell):
        fields = line.split()
        if "sky130_fd_pr__cap_mim_m3_1" not in fields or fields[1].upper() != terminal:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        sizes.add((float(values["w"]), float(values["l"])))
    if len(sizes) != 1:
        raise BenchError(f"{cell}: expected one unit size on {terminal}, found {sorted(sizes)}")
    return sizes.pop()


# Decks

def caps_deck(env, stage1, stage2):
    lines = deck_head("mikshape unit capacitors with mismatch", env, mismatch=True)
    lines += ["VAC top 0 dc 0 ac 1"]
    for stage, (width, length) in (("a", stage1), ("b", stage2)):
        for index in range(CAP_COPIES):
            lines.append(f"X{stage}{index} top {stage}{index} sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
            lines.append(f"V{stage}{index} {stage}{index} 0 0")
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}"]
    for stage in "ab":
        for index in range(CAP_COPIES):
            lines.append(f"let c = mag(v{stage}{index}#branch) / (2 * pi * {AC_FREQUENCY})")
            lines.append(f'echo "cap_{stage} $&c"')
    lines += [".endc", ".end"]
    return lines


def comparator_deck(env):
    lines = deck_head("mikshape comparator copies with mismatch", env, mismatch=True)
    stop = 20e-9 + RAMP_CLOCKS * 10e-9
    lines += [
        ".subckt comparator_copy vdd inp_src inn_src clk outp",
        "RSP inp_src inp 2k",
        "RSN inn_src inn 2k",
        "XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6",
        "XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6",
        "XDUT vdd 0 inp inn clk outp outn comparator",
        "XLPN lp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
        "XLPP lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XLNN ln outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
        "XLNP ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XWP outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
        "XWN outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
        ".ends",
        "",
        "VDD vdd 0 {vdd}",
        "VCM cm 0 0.9",
        "VCLK clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)",
        "RCLK clk_src clk 20",
        # The ramp steps once a clock, just after each falling edge, and starts low so every latch rests at 0
        "VRP inp_src cm pwl(" + ramp_points(+1) + ")",
        "VRN inn_src cm pwl(" + ramp_points(-1) + ")",
    ]
    for index in range(COMPARATOR_COPIES):
        lines.append(f"XC{index} vdd inp_src inn_src clk out{index} comparator_copy")
    outputs = " ".join(f"v(out{index})" for index in range(COMPARATOR_COPIES))
    lines += [
        f".save v(vdd) v(inp_src) v(inn_src) {outputs}",
        ".control",
        "set num_threads=1",
        f"tran 100p {stop:.4g}",
        "let half = vecmax(v(vdd)) / 2",
        "let vd = v(inp_src) - v(inn_src)",
    ]
    for index in range(COMPARATOR_COPIES):
        lines += [
            "let t_flip = -1",
            f"meas tran t_flip when v(out{index})=half rise=1 from=20n",
            "if t_flip > 20n",
            "  meas tran v_flip find vd at=$&t_flip",
            f'  echo "trip_{index} = $&v_flip"',
            "else",
            f'  echo "comparator {index} made no flip"',
            "end",
        ]
    lines += [".endc", ".end"]
    return lines


def ramp_points(sign):
    points = [(0.0, sign * RAMP_START / 2)]
    for clock in range(RAMP_CLOCKS + 1):
        level = sign * (RAMP_START + clock * RAMP_STEP) / 2
        edge = 10e-9 * clock + 12e-9
        points += [(edge, points[-1][1]), (edge + 0.1e-9, level)]
    return " ".join(f"{t:.5g} {v:.6g}" for t, v in points)


def amplifier_deck(env):
    """Amplifier copies in their feedback network, with one bias generator for all."""
    lines = deck_head("mikshape residue amplifier copies with mismatch", env, mismatch=True)
    lines += [
        ".subckt amplifier_copy vdd vcm amp amp_d amp_b top_d top_b vbp vbpc vbnc vbn outp outn",
        "XAMP vdd 0 topn topp outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp",
        "",
        "* eight units a side with their bottom plates on VCM, as at zero residue",
        "XCSP topp vcm sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49",
        "XCSN topn vcm sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49",
        "",
        "* feedback units and switches as in the first-stage array",
        "XCFP1 topp cfp sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "XCFP2 topp cfp sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "XCFN1 topn cfn sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "XCFN2 topn cfn sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "XMTPN topp top_d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "XMTPP topp top_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "XMTNN topn top_d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "XMTNP topn top_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "XMOPN cfp amp_d outp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMOPP cfp amp_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XMONN cfn amp_d outn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMONP cfn amp_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XMRPN cfp amp_b vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMRPP cfp amp_d vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XMRNN cfn amp_b vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMRNP cfn amp_d vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* stage-2 load, 1.1 pF a side",
        "XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3",
        "XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3",
        ".ends",
        "",
        "VDD vdd 0 {vdd}",
        "VCM vcm_src 0 0.9",
        "RVCM vcm_src vcm 2",
        "XBIAS vdd 0 vbp vbpc vbnc vbn bias_gen",
        "",
        "* 100 ns reset, 100 ns amplify; top plates open 15 ns before amplify and close 2 ns after it",
        "VAMP amp_src 0 pulse(0 {vdd} 100n 0.15n 0.15n 99.85n 200n)",
        "VAMPD amp_d_src 0 pulse(0 {vdd} 100.3n 0.15n 0.15n 99.55n 200n)",
        "VAMPB amp_b_src 0 pulse({vdd} 0 100.3n 0.15n 0.15n 99.55n 200n)",
        "VTOPD top_d_src 0 pulse({vdd} 0 85n 0.15n 0.15n 117n 200n)",
        "VTOPB top_b_src 0 pulse(0 {vdd} 85n 0.15n 0.15n 117n 200n)",
        "RAMP amp_src amp 50",
        "RAMPD amp_d_src amp_d 50",
        "RAMPB amp_b_src amp_b 50",
        "RTOPD top_d_src top_d 50",
        "RTOPB top_b_src top_b 50",
    ]
    for index in range(AMPLIFIER_COPIES):
        lines.append(f"XA{index} vdd vcm amp amp_d amp_b top_d top_b vbp vbpc vbnc vbn op{index} on{index} amplifier_copy")
    saved = " ".join(f"v(op{index}) v(on{index})" for index in range(AMPLIFIER_COPIES))
    lines += [f".save {saved}", ".control", "set num_threads=1", "tran 0.1n 400n"]
    # Second amplify phase, after a first one that warms the CMFB, as in the offset deck
    for index in range(AMPLIFIER_COPIES):
        lines += [
            f"let vo_{index} = v(op{index}) - v(on{index})",
            f"meas tran out_{index} find vo_{index} at=390n",
            f'echo "output_offset_{index} = $&out_{index}"',
        ]
    lines += [".endc", ".end"]
    return lines


def settle_deck(env):
    return project_deck("amp_settle.sp", env)


# Runs

def start_deck(name, lines, env):
    return ngspice_run.start(name, lines, Path(env["SIGNOFF_DIR"]) / name)


def finish_deck(started):
    try:
        text = ngspice_run.finish(started)
    except ngspice_run.RunError as error:
        raise BenchError(str(error)) from error
    print(f"model: {started[0]} done", flush=True)
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"cannot read the figure in '{line.strip()}'") from error
    return found


def numbered(found, prefix, count):
    values = [found.get(f"{prefix}_{index}") for index in range(count)]
    if any(value is None or not math.isfinite(value) for value in values):
        raise BenchError(f"{prefix}: {sum(value is None for value in values)} of {count} copies gave no figure")
    return np.array(values)


def listed(text, label, count):
    values = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == label:
            try:
                value = float(fields[1])
            except ValueError as error:
                raise BenchError(f"cannot read the value in '{line.strip()}'") from error
            if not math.isfinite(value):
                raise BenchError(f"{label} printed {fields[1]}")
            values.append(value)
    if len(values) != count:
        raise BenchError(f"{label}: {len(values)} values printed, {count} expected")
    return np.array(values)


def required(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{deck} printed no {name}")
    return found[name]


# Figures to parameters

def unit_caps(text):
    stage1 = listed(text, "cap_a", CAP_COPIES)
    stage2 = listed(text, "cap_b", CAP_COPIES)
    return {
        "unit": float(stage1.mean()), "unit_sigma": float(stage1.std(ddof=1) / stage1.mean()),
        "unit2": float(stage2.mean()), "unit2_sigma": float(stage2.std(ddof=1) / stage2.mean()),
    }


def residue_gain_error(found):
    """Gain error of the amplified residue, from the +0.7 V and -0.7 V residues of the settling deck."""
    # Cancel the offset with the chord through the two largest residues, which also gives the gain at full swing
    out = [required(found, f"residue_{case}_v", "settle") for case in "de"]
    ideal = [required(found, f"ideal_{case}_v", "settle") for case in "de"]
    if min(ideal[0], -ideal[1]) < LARGE_RESIDUE:
        raise BenchError(f"settle: ideal residues {ideal[0]:.4f} and {ideal[1]:.4f} V are not a large pair")
    return 1 - (out[0] - out[1]) / (ideal[0] - ideal[1])


def sampling_gains(found):
    return tuple(required(found, f"sampling_gain{stage}", "noise") for stage in (1, 2))


def corner_parameters(unit, unit_sigma, unit2, unit2_sigma, gain1, gain2, residue_error, aperture,
                      comparator_sigma=0.0, comparator_noise=0.0, amplifier_sigma=0.0, noise_rest=0.0):
    """Model parameters from the figures of one corner; offsets and noise default to none."""
    cf = 2 * unit
    parasitic = 8 * unit / gain1 - 8 * unit - cf
    parasitic2 = 128 * unit2 / gain2 - 128 * unit2
    if parasitic < 0 or parasitic2 < 0:
        raise BenchError(f"sampling gains {gain1:.4f} and {gain2:.4f} leave a negative parasitic capacitance")
    return model.Parameters(
        unit=unit, unit_sigma=unit_sigma, cf=cf, parasitic=parasitic,
        unit2=unit2, unit2_sigma=unit2_sigma, parasitic2=parasitic2,
        comparator_offset_sigma=comparator_sigma, comparator_noise=comparator_noise,
        residue_gain_error=residue_error, amplifier_offset_sigma=amplifier_sigma,
        noise_rest=noise_rest, temperature=float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15,
        aperture=aperture, residue_swing=RESIDUE_SWING, sample_rate=SAMPLE_RATE,
        vrefp=1.4, vrefn=0.4, vcm=0.9)


def nominal_parameters(logs):
    """The corner's parameters with no offsets or noise, from the settle, noise, aperture and caps runs."""
    found = {name: figures(logs[name]) for name in ("settle", "noise", "aperture")}
    gain1, gain2 = sampling_gains(found["noise"])
    aperture = required(found["aperture"], "aperture_ns", "aperture") * 1e-9
    return corner_parameters(**unit_caps(logs["caps"]), gain1=gain1, gain2=gain2,
                             residue_error=residue_gain_error(found["settle"]), aperture=aperture)


def unit_deck(env):
    """The caps deck with both stages' units as the run's netlist draws them."""
    netlist = env["SIGNOFF_NETLIST"]
    return caps_deck(env, unit_geometry(netlist, "cdac1_array", "TOPP"), unit_geometry(netlist, "cdac2_group", "TOP"))


def measure_blocks(env):
    decks = [
        ("comparators", comparator_deck(env)),
        ("amplifiers", amplifier_deck(env)),
        ("settle", settle_deck(env)),
        ("noise", project_deck("noise.sp", env)),
        ("aperture", project_deck("aperture.sp", env)),
        ("caps", unit_deck(env)),
    ]
    # Two decks at a time, longest first
    logs = {}
    running = []
    for name, lines in decks:
        if len(running) == 2:
            done = running.pop(0)
            logs[done[0]] = finish_deck(done)
        running.append(start_deck(name, lines, env))
    for done in running:
        logs[done[0]] = finish_deck(done)
    return logs


def main():
    env = environment()
    began = time.process_time()
    logs = measure_blocks(env)
    found = {name: figures(text) for name, text in logs.items()}

    caps = unit_caps(logs["caps"])
    trips = numbered(found["comparators"], "trip", COMPARATOR_COPIES)
    outputs = numbered(found["amplifiers"], "output_offset", AMPLIFIER_COPIES)
    noise = found["noise"]
    gain1, gain2 = sampling_gains(noise)
    parts = [required(noise, name, "noise") for name in ("noise_amplifier_mv", "noise_stage2_mv", "noise_comparator_mv")]
    aperture = required(found["aperture"], "aperture_ns", "aperture") * 1e-9
    residue_error = residue_gain_error(found["settle"])

    # Refer the amplifier's output offset to its input through the model's own noise gain
    nominal = nominal_parameters(logs)
    noise_gain = (8 * nominal.unit + nominal.cf + nominal.parasitic) / nominal.cf
    parameters = corner_parameters(
        **caps, gain1=gain1, gain2=gain2, residue_error=residue_error, aperture=aperture,
        comparator_sigma=float(trips.std(ddof=1)),
        comparator_noise=required(noise, "comp1_noise_mv", "noise") * 1e-3,
        amplifier_sigma=float(outputs.std(ddof=1)) / noise_gain,
        noise_rest=float(np.sqrt(np.sum(np.square(parts)))) * 1e-3)

    print(f"model: stage-1 unit {caps['unit'] * 1e15:.3f} fF sigma {caps['unit_sigma'] * 100:.3f} %, "
          f"stage-2 unit {caps['unit2'] * 1e15:.3f} fF sigma {caps['unit2_sigma'] * 100:.3f} %")
    print(f"model: comparator offset sigma {parameters.comparator_offset_sigma * 1e3:.2f} mV over {COMPARATOR_COPIES} copies, "
          f"noise {parameters.comparator_noise * 1e3:.3f} mV")
    print(f"model: amplifier offset sigma {parameters.amplifier_offset_sigma * 1e3:.2f} mV at its input over "
          f"{AMPLIFIER_COPIES} copies (noise gain {noise_gain:.2f})")
    print(f"model: residue gain error {residue_error * 100:.4f} %, aperture {aperture * 1e9:.3f} ns, "
          f"sampling gains {gain1:.4f} and {gain2:.4f}")
    print(f"model: input noise {model.input_noise(parameters) * 1e3:.3f} mV, of which kT/C "
          f"{model.sampling_noise(parameters) * 1e3:.3f} mV (the noise deck gives "
          f"{required(noise, 'noise_sampling_mv', 'noise'):.3f} mV)", flush=True)

    # Keep the parameters beside the run, for the datasheet's plots
    (Path(env["SIGNOFF_DIR"]) / "parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")

    result = model.evaluate(parameters, draws=DRAWS, seed=SEED)
    print(f"model: median SNDR {result['sndr_median_db']:.2f} dB, median in-band SFDR "
          f"{result['sfdr_inband_median_db']:.2f} dB")
    for name in ("sndr_db", "sfdr_inband_db", "sndr_inband_db", "dwa_gain_db"):
        print(f"{name} = {result[name]:.3f}")
    children = sum(os.times()[2:4])
    print(f"model: {time.process_time() - began + children:.0f} s of CPU in all")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        raise SystemExit(f"model: {error}")
