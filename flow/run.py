#!/usr/bin/env python3
"""Counter OpenROAD flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "hibtherm_counter"
NUM_CORES = 2
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

# Liberty of each timed corner, in the platform's lib folder
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SLACK = re.compile(rf"^worst slack (max|min) (\S+)\s*$")
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_STAGE = re.compile(r"^Running (\S+), stage (\S+)")


class FlowError(RuntimeError):
    pass


def worst_slacks(report):
    """Return (setup, hold) worst slack in ns from report_worst_slack lines."""
    found = {}
    for line in report.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = _SLACK.match(line)
        if match is None or not re.fullmatch(_NUMBER, match.group(2)):
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        kind, value = match.group(1), float(match.group(2))
        if kind in found:
            raise FlowError(f"worst slack {kind} is reported twice")
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FlowError(f"worst slack {kind} is {value}, so no path is constrained")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the report has no worst slack {kind}")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Return the least (setup, hold) over {corner: (setup, hold)} of every corner."""
    missing = sorted(set(CORNERS) - set(slacks))
    if missing:
        raise FlowError(f"no timing at corners {', '.join(missing)}")
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def route_violations(log):
    """Return the detailed router's violation count after its last iteration."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" not in line:
            continue
        match = _VIOLATIONS.match(line)
        if match is None or not match.group(1).isdigit():
            raise FlowError(f"unreadable violation line: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router did not complete")
    if not counts:
        raise FlowError("the route log has no violation count")
    return counts[-1]


def run_flow(work, flow_home):
    # Clear earlier stages, which make would otherwise keep
    for folder in STAGE_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"NUM_CORES={NUM_CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = _STAGE.match(line)
            if match:
                print(f"  stage {match.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow failed with exit code {process.returncode}, see {work / 'flow.log'}")


def time_corner(work, flow_home, results, corner):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    environment = dict(
        os.environ,
        CORNER_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
        FINAL_ODB=str(results / "6_final.odb"),
        FINAL_SPEF=str(results / "6_final.spef"),
        CONSTRAINTS=str(FLOW_DIR / "constraint.sdc"),
    )
    result = subprocess.run([openroad, "-exit", "-no_init", "-threads", str(NUM_CORES),
                             str(FLOW_DIR / "timing.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    report = result.stdout + result.stderr
    (work / f"timing_{corner}.log").write_text(report)
    if result.returncode != 0 or re.search(r"^\[ERROR", report, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed, see {work / f'timing_{corner}.log'}")
    return worst_slacks(report)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow at {flow_home}")
        print(f"flow of {DESIGN} on {PLATFORM} in {work}", flush=True)
        run_flow(work, flow_home)
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")

        # Time the final design one corner at a time
        slacks = {}
        for corner in CORNERS:
            slacks[corner] = time_corner(work, flow_home, results, corner)
            print(f"  {corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns",
                  flush=True)
        setup, hold = worst_over_corners(slacks)

        # Count the final route's violations
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no route log at {route_log}")
        violations = route_violations(route_log.read_text())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
