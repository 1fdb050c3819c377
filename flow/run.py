#!/usr/bin/env python3
"""Place and route sdm_capture with the stock OpenROAD flow, then print its violations and slack."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_MINUTES = 30
TIMING_MINUTES = 5

# Hooks named in config.mk
HOOKS = {
    # The platform's tracks miss the cells' pin grid (Metal1 runs at 0.48 in y). Every routing
    # layer gets the cells' own pitches instead, counted from the first row.
    "make_tracks.tcl": """\
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
lassign [[lindex [$block getRows] 0] getOrigin] x y
set x_offset [expr {($x % round(0.48 * $dbu)) / double($dbu)}]
set y_offset [expr {($y % round(0.42 * $dbu)) / double($dbu)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
""",
    "fastroute.tcl": """\
set layers $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_global_routing_layer_adjustment $layers 0.3
set_routing_layers -signal $layers
""",
    # With the tree built, the SDC moves the port delays to the tree's mean clock arrival
    "post_cts.tcl": """\
set ::clock_tree_built 1
source $::env(CAPTURE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
""",
    "fill.tcl": """\
filler_placement $::env(FILL_CELLS)
check_placement -verbose
""",
}

# One corner's Liberty alone, with the extracted parasitics, read again after the SDC's loads
TIMING = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1
read_spef {spef}

report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}} -digits 3 > {report}
report_checks -path_delay min -group_path_count 5 -fields {{slew cap fanout}} -digits 3 >> {report}
check_setup -verbose > {check}
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"

set unplaced 0
foreach instance [[ord::get_db_block] getInsts] {{
    if {{![$instance isPlaced]}} {{ incr unplaced }}
}}
puts "unplaced $unplaced"
"""


def fail(message):
    print(f"flow/run.py: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, minutes):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} took more than {minutes} minutes, see {log}")
    text = Path(log).read_text(errors="replace")
    if result.returncode:
        print("\n".join(text.splitlines()[-30:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def last_number(pattern, text, source):
    found = re.findall(pattern, text)
    if not found:
        fail(f"no '{pattern}' in {source}")
    try:
        return float(found[-1])
    except ValueError:
        fail(f"'{found[-1]}' in {source} is not a number")


def metric(path, name):
    value = json.loads(read(path)).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"no number for {name} in {path}")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            fail(f"{tool} is not on the PATH")

    # Run folder
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir, "flow") if signoff_dir else Path("build", "flow")
    for folder in ("logs", "objects", "reports", "results", "hooks", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "hooks").mkdir(parents=True)
    (work / "timing").mkdir()
    for name, text in HOOKS.items():
        (work / "hooks" / name).write_text(text)

    # Flow
    config = os.path.relpath(FLOW / "config.mk", work)
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={config}",
            "WORK_HOME=.", f"NUM_CORES={CORES}", "finish"]
    run(make, work / "flow.log", work, FLOW_MINUTES)

    stage = Path("ihp-sg13g2", "sdm_capture", "base")
    results = Path("results", stage)
    reports = work / "reports" / stage
    logs = work / "logs" / stage
    for name in ("6_final.odb", "6_final.spef"):
        read(work / results / name)

    # Violations are summed from: DRC errors after the last detailed-route iteration and nets
    # failing the last antenna check (5_2_route.json, which must agree with 5_route_drc.rpt),
    # the placement check after filling (5_3_fillcell.json) and unplaced instances in 6_final.odb.
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = read(reports / "5_route_drc.rpt").count("violation type:")
    if listed != drc:
        fail(f"5_route_drc.rpt lists {listed} violations, 5_2_route.json counts {drc}")
    read(reports / "drt_antennas.log")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    placement = metric(logs / "5_3_fillcell.json", "design__violations")

    # Timing at each corner
    figures = {}
    for corner, liberty in CORNERS.items():
        folder = work / "timing"
        (folder / f"{corner}.tcl").write_text(TIMING.format(
            liberty=Path(flow_home, "platforms", "ihp-sg13g2", "lib", liberty),
            odb=Path("..", results, "6_final.odb"), spef=Path("..", results, "6_final.spef"),
            sdc=os.path.relpath(FLOW / "constraint.sdc", folder),
            report=f"{corner}.rpt", check=f"{corner}_check.rpt"))
        command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", f"{corner}.tcl"]
        text = run(command, folder / f"{corner}.log", folder, TIMING_MINUTES)

        values = {key: last_number(rf"(?m)^{key} (\S+)$", text, folder / f"{corner}.log")
                  for key in ("setup", "hold", "unplaced")}
        for key in ("setup", "hold"):
            if abs(values[key]) > 1e3:
                fail(f"no {key} path is timed at the {corner} corner")
        check = read(folder / f"{corner}_check.rpt").strip()
        if check:
            fail(f"check_setup at the {corner} corner:\n{check}")
        figures[corner] = values

    violations = drc + antenna + placement + int(figures["slow"]["unplaced"])
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    area = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(values['setup'] for values in figures.values()):.4f}")
    print(f"hold_slack_ns = {min(values['hold'] for values in figures.values()):.4f}")
    for corner, values in figures.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
