# ------------------------------------------------------------------------
# flow.py  OpenROAD flow and corner timing of haapole_ctrl
# ------------------------------------------------------------------------
"""Run as `python3 -m haapole.flow` from the project root. Prints
`route_violations = N` and the setup and hold slack of the routed design
at the slow and fast corners."""

import math
import os
import re
import shutil
import sys

from haapole.runner import run_logged

CONFIG = "flow/config.mk"
SDC = "flow/constraint.sdc"
WORK = "build/flow"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600

# One corner's Liberty alone, with the 5 % derate on cells and nets
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay min_max -group_path_count 5 -digits 4 > {paths}

puts "haapole_sta: check_setup begin"
check_setup -verbose
puts "haapole_sta: check_setup end"
puts "haapole_sta: setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "haapole_sta: hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "haapole_sta: antenna_violations = [check_antennas]"
puts "haapole_sta: routed = [design_is_routed]"
"""

STA_KEYS = {
    "setup_slack_ns":     float,
    "hold_slack_ns":      float,
    "antenna_violations": int,
    "routed":             int,
}

# An unconstrained design reports a slack of 1e30.
SLACK_LIMIT_NS = 1e6


class FlowError(RuntimeError):
    """A flow step that failed or a report that cannot be read."""


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def count_route_violations(text):
    """Markers in the detailed router's DRC report; an empty report is clean."""
    if not text.strip():
        return 0
    count = sum(1 for line in text.splitlines() if re.match(r"\s*violation type:\s*\S", line))
    if count == 0:
        raise FlowError("DRC report holds no violation entry but is not empty")
    return count


def route_violations(report_text, antenna_counts):
    """Router DRC markers plus the antenna violations of the routed design.

    Each timing session checks antennas on the same layout, so the counts
    agree; the larger is taken if they do not."""
    if not antenna_counts:
        raise FlowError("no timing session counted antenna violations")
    return count_route_violations(report_text) + max(antenna_counts)


def parse_sta(text):
    """Figures of one corner's timing session, checked for completeness."""
    figures = {}
    setup_lines = None
    for line in text.splitlines():
        line = line.strip()
        if line == "haapole_sta: check_setup begin":
            setup_lines = []
            continue
        if line == "haapole_sta: check_setup end":
            if setup_lines is None:
                raise FlowError("check_setup end without its begin")
            if setup_lines:
                raise FlowError("check_setup: " + "; ".join(setup_lines))
            figures["check_setup"] = 0
            setup_lines = None
            continue
        if setup_lines is not None:
            if line:
                setup_lines.append(line)
            continue
        if not line.startswith("haapole_sta:"):
            continue
        match = re.fullmatch(r"haapole_sta: (\w+) = (\S+)", line)
        if not match or match.group(1) not in STA_KEYS:
            raise FlowError(f"garbled timing line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            figures[name] = STA_KEYS[name](value)
        except ValueError as error:
            raise FlowError(f"garbled timing line {line!r}") from error

    missing = [name for name in (*STA_KEYS, "check_setup") if name not in figures]
    if missing:
        raise FlowError(f"timing session printed no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(figures[name]) or abs(figures[name]) > SLACK_LIMIT_NS:
            raise FlowError(f"{name} = {figures[name]}: no path was timed")
    if figures["routed"] != 1:
        raise FlowError("the design has unrouted nets")
    return figures


# ------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------

def _run(command, log, timeout, cwd=None):
    return run_logged(command, log, timeout, FlowError, cwd=cwd)


class Flow:
    """The stock ORFS flow on the project's config, worked in one folder."""

    def __init__(self, root, work):
        self.root = root
        self.work = work
        self.flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")
        if not os.path.isfile(os.path.join(self.flow_home, "Makefile")):
            raise FlowError(f"no ORFS Makefile in {self.flow_home}")
        for name in (CONFIG, SDC):
            if not os.path.isfile(os.path.join(root, name)):
                raise FlowError(f"{name} missing")

    # Make runs in the work folder, so that the files a step leaves in its
    # current folder (OpenRCX's totCap) stay out of the kit's install.
    def make(self, *targets, log="make.log", timeout=FLOW_TIMEOUT_S):
        command = ["make", "-f", os.path.join(self.flow_home, "Makefile"),
                   f"DESIGN_CONFIG={os.path.join(self.root, CONFIG)}",
                   f"WORK_HOME={self.work}", f"FLOW_HOME={self.flow_home}", *targets]
        return _run(command, os.path.join(self.work, log), timeout, cwd=self.work)

    def variable(self, name):
        output = self.make(f"print-{name}", log=f"print_{name}.log", timeout=60)
        for line in output.splitlines():
            if line.startswith(f"{name}: "):
                return line[len(name) + 2:].strip()
        raise FlowError(f"ORFS printed no {name}")

    def run(self):
        if os.path.isdir(self.work):
            shutil.rmtree(self.work)
        os.makedirs(self.work)
        self.make()
        results, reports = self.variable("RESULTS_DIR"), self.variable("REPORTS_DIR")
        for name in ("6_final.odb", "6_final.spef"):
            if not os.path.isfile(os.path.join(results, name)):
                raise FlowError(f"the flow left no {name}")
        return results, reports

    def time_corner(self, corner, results):
        libraries = self.variable(f"{corner.upper()}_LIB_FILES").split()
        if len(libraries) != 1 or not os.path.isfile(libraries[0]):
            raise FlowError(f"{corner} Liberty {libraries} is not one readable file")
        script = os.path.join(self.work, f"sta_{corner}.tcl")
        with open(script, "w") as handle:
            handle.write(STA_SCRIPT.format(
                liberty=libraries[0],
                odb=os.path.join(results, "6_final.odb"),
                spef=os.path.join(results, "6_final.spef"),
                sdc=os.path.join(self.root, SDC),
                paths=os.path.join(self.work, f"sta_{corner}_paths.rpt")))
        output = _run(["openroad", "-no_init", "-no_splash", "-exit", script],
                      os.path.join(self.work, f"sta_{corner}.log"), STA_TIMEOUT_S)
        return parse_sta(output)


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def main():
    root = os.getcwd()
    work = os.environ.get("HAAPOLE_FLOW_WORK") or os.path.join(root, WORK)
    try:
        flow = Flow(root, os.path.abspath(work))
        results, reports = flow.run()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    status = 0
    timings = {}
    for corner in CORNERS:
        try:
            timings[corner] = flow.time_corner(corner, results)
        except FlowError as error:
            print(f"flow: {corner}: {error}", file=sys.stderr)
            status = 1

    try:
        with open(os.path.join(reports, "5_route_drc.rpt")) as handle:
            count = route_violations(handle.read(),
                                     [timing["antenna_violations"] for timing in timings.values()])
        print(f"route_violations = {count}", flush=True)
    except (OSError, FlowError) as error:
        print(f"flow: route violations: {error}", file=sys.stderr)
        status = 1

    for corner, timing in timings.items():
        print(f"setup_slack_{corner}_ns = {timing['setup_slack_ns']:.4f}", flush=True)
        print(f"hold_slack_{corner}_ns = {timing['hold_slack_ns']:.4f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
