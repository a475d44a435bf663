#!/usr/bin/env python3
# Control logic through the OpenROAD flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = "mikshape_ctrl"
CORES = 4
PERIOD = 10.0

CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Output groups and the edge that launches them
GROUPS = [
    ("array controls", "up1[*] dn1[*] up2[*] dn2[*]", "fall"),
    ("array release", "up2[*] dn2[*]", "rise"),
    ("comparator clocks", "clk_comp1 clk_comp2", "rise"),
    ("phases", "top1 trk1 amp top2 trk2", "rise"),
    ("phases", "top1 trk1 amp top2 trk2", "fall"),
    ("code", "dout[*] dvalid", "rise"),
]

SESSION = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power -digits 6

# Report the latest arrival of each group after its edge
set period [get_property [get_clocks clk] period]
proc group_arrival {{name edge ports}} {{
  global period
  set edge_time [expr {{$edge == "rise" ? 0.0 : $period / 2.0}}]
  set ends [find_timing_paths -path_delay max -${{edge}}_from [get_clocks clk] \\
    -to [get_ports $ports] -group_path_count 1000 -endpoint_path_count 1]
  if {{[llength $ends] == 0}} {{
    error "no path to $name"
  }}
  set worst_arrival -1e9
  set worst_slack 1e9
  foreach end $ends {{
    set point [lindex [get_property $end points] end]
    set worst_arrival [expr {{max($worst_arrival, [get_property $point arrival] - $edge_time)}}]
    set worst_slack [expr {{min($worst_slack, [get_property $end slack])}}]
  }}
  puts [format "group %s|%s|%.4f|%.4f" $name $edge $worst_arrival $worst_slack]
}}

# Report the earliest arrival of the comparator clocks after the rising edge
proc earliest_arrival {{ports}} {{
  set ends [find_timing_paths -path_delay min -rise_from [get_clocks clk] \
    -to [get_ports $ports] -group_path_count 1000 -endpoint_path_count 1]
  if {{[llength $ends] == 0}} {{
    error "no short path to $ports"
  }}
  set earliest 1e9
  foreach end $ends {{
    set point [lindex [get_property $end points] end]
    set earliest [expr {{min($earliest, [get_property $point arrival])}}]
  }}
  puts [format "earliest|%.4f" $earliest]
}}
{groups}
earliest_arrival {{clk_comp1 clk_comp2}}
puts "session complete"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run_flow(flow_home, results):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL in rtl/*.sv")
    print(f"flow: {len(sources)} RTL files, ORFS to 6_final on {CORES} cores", flush=True)

    # Start from an empty work folder so no figure comes from an earlier run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, MIKSHAPE_ROOT=str(ROOT))
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        fail(f"ORFS stopped with exit code {result.returncode} after {minutes:.1f} min (build/flow/flow.log)")
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"ORFS left no {name}")
    print(f"flow: ORFS finished in {minutes:.1f} min", flush=True)


def route_violations(logs):
    path = logs / "5_2_route.json"
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if "detailedroute__route__drc_errors" not in metrics:
        fail("5_2_route.json has no detailedroute__route__drc_errors")
    if "detailedroute__antenna__violating__nets" not in metrics:
        fail("5_2_route.json has no detailedroute__antenna__violating__nets")
    drc = metrics["detailedroute__route__drc_errors"]
    antenna = metrics["detailedroute__antenna__violating__nets"]
    if not all(type(value) is int and value >= 0 for value in (drc, antenna)):
        fail(f"unexpected route metrics: drc {drc!r}, antenna {antenna!r}")
    print(f"flow: {drc} routing DRC errors, {antenna} antenna violations", flush=True)
    return drc + antenna


def sta_session(results, corner, liberty):
    groups = "\n".join(f'group_arrival "{name}" {edge} {{{ports}}}' for name, ports, edge in GROUPS)
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(SESSION.format(liberty=liberty, results=results, groups=groups))
    log = WORK / f"sta_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "session complete" not in text or re.search(r"^(\[ERROR|Error:)", text, re.M):
        fail(f"STA at {corner} failed (build/flow/sta_{corner}.log)")
    return text


def number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"cannot read {what}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"cannot read {what} from '{found[0]}'")
    if not math.isfinite(value):
        fail(f"{what} is not a number")
    return value


def check_annotation(text, corner):
    partial = number(r"^Found (\d+) partially unannotated drivers", text, f"annotation at {corner}")
    listed = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if partial != 0 or listed is None:
        fail(f"parasitics not read at {corner}")

    # Only the tree's dummy loads may lack parasitics: their outputs drive nothing
    for driver in listed.group(2).split():
        if not driver.startswith("clkload"):
            fail(f"{driver} has no parasitics at {corner}")


def slow_arrivals(text):
    rows = re.findall(r"^group ([^|]+)\|(rise|fall)\|(-?[\d.]+)\|(-?[\d.]+)$", text, re.M)
    if len(rows) != len(GROUPS):
        fail("cannot read the group arrivals at slow")
    return [(name, edge, float(arrival), float(slack)) for name, edge, arrival, slack in rows]


def array_window(text, corner):
    """Time from the latest array control to the earliest comparator clock, in ns."""
    arrivals = slow_arrivals(text)
    steps = [arrival for name, edge, arrival, _ in arrivals if name == "array controls" and edge == "fall"]
    earliest = number(r"^earliest\|(-?[\d.]+)$", text, f"earliest comparator clock at {corner}")
    if len(steps) != 1:
        fail(f"cannot read the array controls at {corner}")
    return PERIOD / 2 + earliest - steps[0], earliest, steps[0]


def main():
    for name in ("FLOW_HOME", "PDK_ROOT", "PDK"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    results = WORK / "results" / "sky130hd" / DESIGN / "base"
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
    start = time.monotonic()
    run_flow(flow_home, results)
    violations = route_violations(logs)

    # Time each corner in its own session
    setup = {}
    hold = {}
    window = {}
    arrivals = []
    for corner, name in CORNERS.items():
        text = sta_session(results, corner, liberty / name)
        check_annotation(text, corner)
        setup[corner] = number(r"^worst slack max (-?[\d.]+)$", text, f"setup slack at {corner}")
        hold[corner] = number(r"^worst slack min (-?[\d.]+)$", text, f"hold slack at {corner}")
        window[corner], earliest, latest = array_window(text, corner)
        print(f"flow: {corner} corner, setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns, "
              f"array controls by {latest:.3f} ns after the falling edge, comparator clocks from "
              f"{earliest:.3f} ns after the rising edge, {window[corner]:.3f} ns between them", flush=True)
        if corner == "slow":
            arrivals = slow_arrivals(text)

    # Read the power at the typical corner
    text = sta_session(results, "typical", liberty / TYPICAL)
    check_annotation(text, "typical")
    power = number(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", text, "power at typical") * 1e3

    for group, edge, arrival, slack in arrivals:
        edge = "rising" if edge == "rise" else "falling"
        print(f"flow: slow corner, {group} at most {arrival:.3f} ns after the {edge} edge, slack {slack:.3f} ns")
    setup_corner = min(setup, key=setup.get)
    hold_corner = min(hold, key=hold.get)
    print(f"flow: worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner")
    print(f"flow: {(time.monotonic() - start) / 60:.1f} min in all")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup[setup_corner]:.4f}")
    print(f"hold_slack_ns = {hold[hold_corner]:.4f}")
    print(f"logic_power_mw = {power:.4f}")
    print(f"array_window_ns = {min(window.values()):.4f}")


if __name__ == "__main__":
    main()
