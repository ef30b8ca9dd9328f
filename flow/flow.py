#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "kunra_testreg"
PLATFORM = "ihp-sg13g2"
THREADS = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def route_violations(report, log):
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.M)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    listed = len(re.findall(r"^violation type: ", report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the routing report lists {listed} violations, its log {counts[-1]}")
    return listed


def corner_slacks(text):
    if not re.search(r"^\s*time 1ns$", text, re.M):
        raise FlowError("the timer does not report in ns")
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of worst {check} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {check} slack {found[0]!r} is not a number")
        if not math.isfinite(value):
            raise FlowError(f"worst {check} slack is {found[0]}, nothing is timed")
        slacks.append(value)
    return tuple(slacks)


def worst(slacks):
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def run(command, log, environment, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with code {result.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    tools = {name: shutil.which(name) for name in ("make", "openroad", "yosys")}
    missing = [name for name, path in tools.items() if path is None]
    try:
        if missing:
            raise FlowError(f"{', '.join(missing)} not found")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        platform = Path(flow_home) / "platforms" / PLATFORM
        if not platform.is_dir():
            raise FlowError(f"no platform {PLATFORM} in {flow_home}")

        # a fresh work folder, so no report of an earlier run is read
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        environment = dict(os.environ, KUNRA_ROOT=str(ROOT), WORK_HOME=str(WORK),
                           DESIGN_CONFIG=str(FLOW / "config.mk"), NUM_CORES=str(THREADS))
        run([tools["make"], "-f", str(Path(flow_home) / "Makefile"), "finish"],
            WORK / "flow.log", environment, WORK)

        results = WORK / "results" / PLATFORM / DESIGN / "base"
        reports = WORK / "reports" / PLATFORM / DESIGN / "base"
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read(reports / "5_route_drc.rpt"),
                                      read(logs / "5_2_route.log"))

        slacks = {}
        for corner, liberty in CORNERS.items():
            sta = dict(environment, STA_LIBERTY=str(platform / "lib" / liberty),
                       STA_ODB=str(results / "6_final.odb"),
                       STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(FLOW / f"{DESIGN}.sdc"))
            for key in ("STA_LIBERTY", "STA_ODB", "STA_SPEF"):
                if not Path(sta[key]).is_file():
                    raise FlowError(f"{sta[key]} not found")
            log = WORK / f"sta_{corner}.log"
            run([tools["openroad"], "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
                 str(FLOW / "sta.tcl")], log, sta, WORK)
            slacks[corner] = corner_slacks(read(log))
        setup, hold = worst(slacks)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
