#!/usr/bin/env python3
# Sequencer place and route

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "hohlo_seq"
PERIOD_NS = 31.25
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results", "tmp"]

# Model the reset latch for the flow's own synthesis
# The RTL instantiates the yosys cell $_DLATCH_PN0_, which the flow's Verilog
# reader takes for an unknown module. This maps it onto the kit latch that
# make sequencer also gives.
LATCH_MODEL = """\
module \\$_DLATCH_PN0_ (input E, input R, input D, output Q);
  sky130_fd_sc_hd__dlrtp_1 latch (.D(D), .GATE(E), .RESET_B(R), .Q(Q));
endmodule
"""

SDC = """\
# HOHLO sequencer constraints

set period {period}
create_clock -name CLK32 -period $period [get_ports CLK32]

# Derate cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Give the enables half a period to reach the analog blocks
set_output_delay -clock CLK32 -max [expr {{$period / 2}}] [all_outputs]
set_output_delay -clock CLK32 -min 0 [all_outputs]

# Bound PD to every load
# PD is asynchronous to CLK32 and its release passes the two-flop synchronizer,
# so it keeps only a bound. 3 ns, a tenth of the period, holds its spread
# across the clock gate and the registers well inside one cycle.
set_max_delay 3 -ignore_clock_latency -from [get_ports PD]

# Drop hold from PD, which can change at any phase of CLK32
set_false_path -hold -from [get_ports PD]
"""

# Pad the tie cell before each legalisation, because a conb_1 that abuts
# some cells breaks the kit's npc.2 spacing rule
PADDING = """\
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
"""

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = sky130hd

export VERILOG_FILES = {rtl} {latch}
export SDC_FILE = {sdc}

export CORNERS = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.60

export PRE_DETAIL_PLACE_TCL = {padding}
export PRE_REPAIR_TIMING_POST_PLACE_TCL = {padding}
export PRE_CTS_TCL = {padding}
export PRE_GLOBAL_ROUTE_TCL = {padding}

export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2
export OR_SEED = 1
"""

# Time one corner on the routed layout
# The flow times both corners in one session and prints only their worst, so
# each corner is timed again here with its own Liberty, the final layout and
# the flow's extracted parasitics.
STA = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
check_setup -verbose -unconstrained_endpoints -no_clock -loops
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class ReportError(Exception):
    pass


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    if len(found) > 1:
        raise ReportError(f"{what} appears {len(found)} times in the report")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{what} is not a number: {found[0]!r}") from None
    if value != value or abs(value) == float("inf"):
        raise ReportError(f"{what} is not finite: {found[0]!r}")
    return value


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's STA log."""

    # Refuse a log in which check_setup found unclocked or unconstrained pins
    warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if warnings:
        raise ReportError("; ".join(warnings))

    setup = one_number(text, r"^worst slack max (\S+)\s*$", "setup worst slack")
    hold = one_number(text, r"^worst slack min (\S+)\s*$", "hold worst slack")
    return setup, hold


def route_violations(report, log):
    """Violations of the final detailed route, from its DRC report and its log."""
    number = r"\s*-?\d+(?:\.\d+)?\s*"
    bbox = rf"^\s+bbox = \({number},{number}\) - \({number},{number}\) on Layer \S+\s*$"
    count = 0
    boxed = True
    for index, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"^violation type: \S", line):
            if not boxed:
                raise ReportError(f"violation before line {index} of the DRC report has no bbox")
            count += 1
            boxed = False
        elif re.match(bbox, line) and not boxed:
            boxed = True
        elif not (re.match(r"^\s+srcs:", line) and not boxed):
            raise ReportError(f"line {index} of the DRC report is not understood: {line!r}")
    if not boxed:
        raise ReportError("the last violation of the DRC report has no bbox")

    # Compare with the count that the router printed last
    printed = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not printed:
        raise ReportError("no violation count in the routing log")
    if int(printed[-1]) != count:
        raise ReportError(f"the DRC report holds {count} violations and the routing log {printed[-1]}")
    return count


def worst(values):
    if not values:
        raise ReportError("no corner was timed")
    return min(values)


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
        raise SystemExit(f"flow: {Path(command[0]).name} failed with code {result.returncode}, see {log}")


def main():
    if len(sys.argv) > 2:
        raise SystemExit("usage: flow.py [run folder]")

    # Find the run folder, the flow and the Liberty corners
    # A command that reaches here without a shell still holds $SIGNOFF_DIR, so
    # variables are expanded here too.
    run_dir = os.path.expandvars(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
    if "$" in run_dir:
        raise SystemExit(f"flow: cannot expand the run folder {run_dir}")
    run_dir = (ROOT / run_dir).resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"flow: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    liberty = {corner: library / f"sky130_fd_sc_hd__{name}.lib" for corner, name in CORNERS.items()}
    for path in [flow_home / "Makefile", ROOT / "rtl/hohlo_seq.sv", *liberty.values()]:
        if not path.is_file():
            raise SystemExit(f"flow: {path} is missing")

    # Empty the flow's folders in the run folder
    tracked = subprocess.run(["git", "ls-files", "--", str(run_dir)], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if tracked:
        raise SystemExit(f"flow: {run_dir} holds tracked files")
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(run_dir / name, ignore_errors=True)
    (run_dir / "tmp").mkdir()
    print(f"flow: run folder {run_dir}", flush=True)

    # Write the design configuration
    latch = run_dir / "latch_model.v"
    padding = run_dir / "padding.tcl"
    sdc = run_dir / f"{DESIGN}.sdc"
    config = run_dir / "config.mk"
    latch.write_text(LATCH_MODEL)
    padding.write_text(PADDING)
    sdc.write_text(SDC.format(period=PERIOD_NS))
    config.write_text(CONFIG.format(design=DESIGN, rtl=ROOT / "rtl/hohlo_seq.sv", latch=latch, sdc=sdc, padding=padding,
                                    slow=liberty["slow"], fast=liberty["fast"]))

    # Run the stock flow stage by stage
    # Keep TMPDIR short, because Yosys's abc can hang on a long one where TERM is unset
    with tempfile.TemporaryDirectory(prefix="hohlo-flow-", dir="/tmp") as temp:
        env = dict(os.environ, WORK_HOME=str(run_dir), TMPDIR=temp)
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={run_dir}", stage],
                run_dir / f"make_{stage}.log", run_dir, env)
        results = run_dir / "results/sky130hd" / DESIGN / "base"
        reports = run_dir / "reports/sky130hd" / DESIGN / "base"
        logs = run_dir / "logs/sky130hd" / DESIGN / "base"

        try:
            # Time each corner alone
            setups, holds = [], []
            for corner in CORNERS:
                print(f"flow: timing the {corner} corner", flush=True)
                for name in ("6_final.odb", "6_final.spef"):
                    read(results / name)
                script = run_dir / f"sta_{corner}.tcl"
                script.write_text(STA.format(liberty=liberty[corner], odb=results / "6_final.odb", sdc=sdc,
                                             spef=results / "6_final.spef"))
                log = run_dir / f"sta_{corner}.log"
                run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, run_dir, env)
                setup, hold = corner_slacks(read(log))
                print(f"flow: {corner} setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
                setups.append(setup)
                holds.append(hold)

            # Count the routing violations
            print("flow: reading the detailed-routing DRC report", flush=True)
            violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
            setup, hold = worst(setups), worst(holds)
        except ReportError as error:
            raise SystemExit(f"flow: {error}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
