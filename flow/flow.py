#!/usr/bin/env python3
# ============================================================================
# flow.py  --  decoder through ORFS, with slack and violations
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
STAGE = "ihp-sg13g2/decoder/base"
CORNERS = ("slow", "fast")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
ROUTER_LINE = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"Found (\d+) pin violations")

# The final stage's timing, one session with both Liberty corners and the
# SDC read again against the built tree.
REPORT_TCL = """\
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {results}/6_final.odb
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
foreach corner {{slow fast}} {{
  report_checks -corner $corner -path_delay max -group_path_count 10 \\
    -format full_clock_expanded -digits 3 > {reports}/setup_$corner.rpt
  report_checks -corner $corner -path_delay min -group_path_count 10 \\
    -format full_clock_expanded -digits 3 > {reports}/hold_$corner.rpt
}}
check_antennas -report_file {reports}/antennas.rpt
report_design_area
"""


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------
def worst_slack(text):
    if "No paths found" in text:
        raise FlowError("the report has no constrained path")
    values = [float(value) for value in SLACK_LINE.findall(text)]
    paths = text.count("Startpoint:")
    if not values or not len(values) == text.count("slack (") == paths:
        raise FlowError("the report's slack lines cannot be read")
    return min(values)


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no slack to compare")
    return min(values)


# An empty report is only trusted when the router's last pass counted none.
def drc_violations(report, log):
    passes = ROUTER_LINE.findall(log)
    if not passes:
        raise FlowError("the router's violation count is missing from its log")
    count = report.count("violation type:")
    if count != int(passes[-1]):
        raise FlowError(f"the DRC report lists {count} violations, the router counted {passes[-1]}")
    return count


def antenna_violations(log):
    counts = ANTENNA_LINE.findall(log)
    if len(counts) != 1:
        raise FlowError("the antenna check's summary is missing from the log")
    return int(counts[0])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}\n" + "\n".join(tail))


def main():
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    kit = Path(os.environ["PDK_ROOT"]) / KIT_LIB
    results = WORK / "results" / STAGE
    reports = WORK / "timing"

    shutil.rmtree(WORK, ignore_errors=True)
    reports.mkdir(parents=True)
    start = time.time()

    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         "NUM_CORES=2", "finish"], WORK / "make.log")

    script = reports / "corner_timing.tcl"
    script.write_text(REPORT_TCL.format(slow=kit / LIBERTY["slow"], fast=kit / LIBERTY["fast"],
                                        results=results, sdc=SDC, reports=reports))
    session = reports / "corner_timing.log"
    run([os.environ.get("OPENROAD_EXE", "openroad"), "-no_init", "-no_splash", "-exit",
         str(script)], session)

    # figures
    setup = {corner: worst_slack(read(reports / f"setup_{corner}.rpt")) for corner in CORNERS}
    hold = {corner: worst_slack(read(reports / f"hold_{corner}.rpt")) for corner in CORNERS}
    drc = drc_violations(read(WORK / "reports" / STAGE / "5_route_drc.rpt"),
                         read(WORK / "logs" / STAGE / "5_2_route.log"))
    antennas = antenna_violations(read(session))
    metrics = json.loads(read(WORK / "logs" / STAGE / "6_report.json"))

    for corner in CORNERS:
        print(f"flow: {corner} Liberty, setup slack {setup[corner]:.3f} ns, "
              f"hold slack {hold[corner]:.3f} ns", file=sys.stderr)
    print(f"flow: {drc} DRC and {antennas} antenna violations, "
          f"die {metrics['finish__design__die__area']:.0f} um2, "
          f"{metrics['finish__design__instance__count__stdcell']} cells without fill, "
          f"{time.time() - start:.0f} s", file=sys.stderr)

    print(f"setup_slack_ns = {worst(setup.values()):.3f}")
    print(f"hold_slack_ns = {worst(hold.values()):.3f}")
    print(f"route_violations = {drc + antennas}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
