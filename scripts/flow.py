#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "dzcal"
NUM_CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["make", "yosys", "openroad", "sta"]

# CTS leaves its dummy loads unconnected, so they have no parasitics to annotate.
DUMMY_LOAD = re.compile(r"clkload\d+/\w+")


class FlowError(Exception):
    pass


# REPORT PARSERS

def route_violations(log_text, drc_text):
    """DRC count after detailed routing, from the router's log and its DRC report, which
    must agree, plus the antenna nets of the check that follows routing."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("route log: detailed routing did not complete")
    tail = log_text.split("[INFO DRT-0198] Complete detail routing.")[-1]
    routed = log_text[: len(log_text) - len(tail)]

    count = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
    counts = count.findall(routed)
    if not counts:
        raise FlowError("route log: no violation count")
    logged = int(counts[-1])

    markers = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line.startswith(("\tsrcs:", "\tbbox = ")):
            raise FlowError(f"DRC report: unexpected line {line!r}")
    if markers != logged:
        raise FlowError(f"DRC report lists {markers} violations, the route log {logged}")

    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", tail, re.MULTILINE)
    if not antenna:
        raise FlowError("route log: no antenna check after routing")
    return logged + int(antenna[-1])


def annotation_gaps(text):
    """Drivers without parasitics, other than the clock tree's dummy loads."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE)
    if not match:
        raise FlowError("timing log: no parasitic annotation report")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise FlowError(f"timing log: {match.group(1)} unannotated drivers but {len(pins)} listed")
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if not partial:
        raise FlowError("timing log: no partial annotation count")
    gaps = [pin for pin in pins if not DUMMY_LOAD.fullmatch(pin)]
    return gaps + ["partial"] * int(partial.group(1))


def timing_summary(text):
    """Worst setup and hold slack in ns, from the summary that flow/timing.tcl prints last."""
    values = {}
    for name in ("endpoints", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing log: {len(found)} lines of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"timing log: {name} is {found[0]!r}")
    if values["endpoints"] < 1:
        raise FlowError("timing log: no endpoints")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(values[name]) < 1e6:
            raise FlowError(f"timing log: {name} of {values[name]} means no constrained path")
    return values["setup_slack_ns"], values["hold_slack_ns"]


# STEPS

def run(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"can't run {command[0]}: {error.strerror}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}")


def main():
    work = ROOT / "build" / "flow"
    timing = work / "timing"
    netlist = timing / f"{DESIGN}.v"
    spef = timing / f"{DESIGN}.spef"
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at the ORFS flow")
        platform_dir = Path(flow_home) / "platforms" / PLATFORM
        if not platform_dir.is_dir():
            raise FlowError(f"{PLATFORM} is not a platform of {flow_home}")
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        if work.exists():
            shutil.rmtree(work)
        timing.mkdir(parents=True)

        # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
        env = dict(os.environ, TMPDIR="/tmp")

        # PLACE AND ROUTE
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "route"],
            work / "flow.log", work, env)
        stage = Path(PLATFORM, DESIGN, "base")
        violations = route_violations(read(work / "logs" / stage / "5_2_route.log"),
                                      read(work / "reports" / stage / "5_route_drc.rpt"))

        # EXTRACTION
        run(["openroad", "-no_init", "-no_splash", "-threads", str(NUM_CORES), "-exit",
             str(ROOT / "flow" / "extract.tcl")],
            timing / "extract.log", timing,
            dict(env, LOGIC_ROUTED_ODB=str(work / "results" / stage / "5_route.odb"),
                 LOGIC_SPEF=str(spef), LOGIC_NETLIST=str(netlist),
                 RCX_RULES=str(platform_dir / "rcx_patterns.rules")))

        # TIMING AT EACH CORNER
        slack = {}
        for corner, liberty in LIBERTY.items():
            log_path = timing / f"{corner}.log"
            run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                 str(ROOT / "flow" / "timing.tcl")],
                log_path, timing,
                dict(env, LOGIC_LIBERTY=str(platform_dir / "lib" / liberty),
                     LOGIC_NETLIST=str(netlist), LOGIC_SPEF=str(spef),
                     LOGIC_SDC=str(ROOT / "flow" / "constraint.sdc")))
            text = read(log_path)
            gaps = annotation_gaps(text)
            if gaps:
                raise FlowError(f"{corner}: drivers without parasitics: {' '.join(gaps)}")
            slack[corner] = min(timing_summary(text))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
