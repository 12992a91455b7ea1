#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import gatelevel  # noqa: E402
import modelfit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
STAMP = FLOW / "flow.ok"
RESULTS = FLOW / "results" / "asap7" / "cestrel_ctrl" / "base"
ROUTE_LOG = FLOW / "logs" / "asap7" / "cestrel_ctrl" / "base" / "5_2_route.log"
DRC_REPORT = FLOW / "reports" / "asap7" / "cestrel_ctrl" / "base" / "5_route_drc.rpt"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cestrel_ctrl.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
# The kit's own lists, not the flow's SLOW_LIB_FILES and FAST_LIB_FILES, so that a slip there cannot hide.
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
RESULT_FILES = ("6_final.odb", "6_final.v", "6_final.spef")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$", re.MULTILINE)
REPORT_LINE = re.compile(r"^flow_report (\S+) (.*)$", re.MULTILINE)
SLACK_LINE = re.compile(r"^(setup|hold) (\S+) (-?\d+(?:\.\d+)?) (\S+)$")
COUNT_LINE = re.compile(r"^(cells|flops) (\d+)$")


class FlowError(Exception):
    pass


def flow_sources(root=ROOT):
    """The files that the flow's result depends on, as the Makefile's flow target lists them."""
    sources = sorted((root / "rtl").glob("*.sv"))
    sources += [path for path in sorted((root / "flow").iterdir())
                if path.is_file() and path.name != REPORT_TCL.name]
    if not any(path.suffix == ".sv" for path in sources):
        raise FlowError(f"no RTL in {root / 'rtl'}")
    return sources


def check_fresh(stamp, results, sources):
    """Fail unless the flow finished after the last change to any of its sources."""
    if not stamp.is_file():
        raise FlowError(f"{stamp} is missing: run make flow")
    for name in RESULT_FILES:
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"{results / name} is missing or empty")
    built = stamp.stat().st_mtime
    stale = [str(path) for path in sources if path.stat().st_mtime > built]
    if stale:
        raise FlowError(f"the flow result is older than {', '.join(stale)}: run make flow")


# ROUTE
def route_violations(log_text, drc_text):
    """Violations left by the last detailed routing pass in the route log, checked against its DRC report."""
    for line in log_text.splitlines():
        if "DRT-0199" in line and not VIOLATIONS.match(line):
            raise FlowError(f"unread violation count: {line.strip()}")
    finished = [match.start() for match in ROUTE_DONE.finditer(log_text)]
    if not finished:
        raise FlowError("the route log never completes detailed routing")
    counts = [match for match in VIOLATIONS.finditer(log_text) if match.start() < finished[-1]]
    if not counts:
        raise FlowError("the route log holds no violation count")
    count = int(counts[-1].group(1))
    if (count == 0) != (drc_text.strip() == ""):
        raise FlowError(f"the route log ends on {count} violations but its DRC report "
                        f"is {'empty' if not drc_text.strip() else 'not empty'}")
    return count


# TIMING
def liberty_files(make_output, name):
    """The Liberty files of one platform list, from the flow's print-NAME."""
    found = [line.split(":", 1)[1].split() for line in make_output.splitlines() if line.startswith(f"{name}:")]
    if len(found) != 1 or not found[0]:
        raise FlowError(f"make print-{name} gave no file list")
    return found[0]


def corner_figures(text, corner):
    """Worst setup and hold slack in ns, cells and flops of one corner's report.tcl run."""
    lines = [line.strip() for kind, line in REPORT_LINE.findall(text) if kind == corner]
    if "done" not in lines:
        raise FlowError(f"{corner}: the timing report did not finish")
    slack = {"setup": [], "hold": []}
    counts = {}
    for line in lines:
        if line == "done":
            continue
        if line.startswith("problem "):
            raise FlowError(f"{corner}: {line[len('problem '):]}")
        match = SLACK_LINE.match(line)
        if match:
            check, _role, value, _endpoint = match.groups()
            value = float(value)
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{corner}: {check} slack {value} ps is no path's")
            slack[check].append(value)
            continue
        match = COUNT_LINE.match(line)
        if match and match.group(1) not in counts:
            counts[match.group(1)] = int(match.group(2))
            continue
        raise FlowError(f"{corner}: unread report line: {line}")
    for check, values in slack.items():
        if not values:
            raise FlowError(f"{corner}: no {check} path in the report")
    for name in ("cells", "flops"):
        if not counts.get(name):
            raise FlowError(f"{corner}: no {name} count in the report")
    return {
        f"setup_slack_{corner}_ns": min(slack["setup"]) / 1000,
        f"hold_slack_{corner}_ns": min(slack["hold"]) / 1000,
        "cells": counts["cells"],
        "flops": counts["flops"],
    }


def run(command, log, env=None):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} stopped with code {result.returncode}, log in {log}")
    return result.stdout


def timing(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    printed = run(["make", "--no-print-directory", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={FLOW}"] + [f"print-{name}" for name in CORNERS.values()], folder / "liberty.log")
    figures = {}
    for corner, name in CORNERS.items():
        env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(SDC), FLOW_CORNER=corner,
                   FLOW_LIBERTY=" ".join(liberty_files(printed, name)))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(REPORT_TCL)],
                   folder / f"timing_{corner}.log", env)
        found = corner_figures(text, corner)
        for count in ("cells", "flops"):
            if count in figures and figures[count] != found[count]:
                raise FlowError(f"{count}: {figures[count]} at one corner and {found[count]} at {corner}")
        figures.update(found)
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    check_fresh(STAMP, RESULTS, flow_sources())

    figures = {}
    if not ROUTE_LOG.is_file() or not DRC_REPORT.is_file():
        raise FlowError(f"{ROUTE_LOG} or {DRC_REPORT} is missing")
    figures["route_violations"] = route_violations(ROUTE_LOG.read_text(), DRC_REPORT.read_text())
    figures.update(timing(folder))

    # GATE LEVEL
    # The reset test and the lock from reset run once on the routed netlist with the kit's cell models.
    figures.update(gatelevel.figures(RESULTS / "6_final.v", folder / "gate_level"))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_cpu_minutes = {modelfit.bench_cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, gatelevel.GateLevelError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
