#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "kunra_testreg.sv"
BENCH = ROOT / "rtl" / "kunra_testreg_tb.sv"
RESET_BENCH = ROOT / "rtl" / "kunra_testreg_reset_tb.sv"
OUTPUTS = 9

FIGURE = re.compile(r"(\w+) = (\d+)")


class LogError(Exception):
    pass


def parse_log(text, names):
    values = {}
    reported = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("fail "):
            reported += 1
            continue
        match = FIGURE.fullmatch(line)
        if not match or match[1] not in names:
            raise LogError(f"line {number} not understood: {line!r}")
        if match[1] in values:
            raise LogError(f"line {number}: {match[1]} given twice")
        values[match[1]] = int(match[2])

    missing = [name for name in names if name not in values]
    if missing:
        raise LogError(f"no {', '.join(missing)} in the log")
    return values, reported


def bench_failures(text):
    values, reported = parse_log(text, ("checks", "failures"))
    if values["checks"] == 0:
        raise LogError("the bench made no checks")
    if values["failures"] > values["checks"]:
        raise LogError("more failures than checks")
    if reported != values["failures"]:
        raise LogError(f"{reported} failures reported, {values['failures']} counted")
    return values["failures"]


def reset_unknowns(text):
    values, reported = parse_log(text, ("unknown_before_reset", "unknown_outputs"))
    if reported:
        raise LogError("the reset test reports failures of its own")
    for name, value in values.items():
        if value > OUTPUTS:
            raise LogError(f"{name} = {value}, but the register has {OUTPUTS} outputs")
    # flops that start known would let a missing reset pass unseen
    if values["unknown_before_reset"] == 0:
        raise LogError("every output was known before reset, so the test shows nothing")
    return values["unknown_outputs"]


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}")


def simulate(bench, work, iverilog, vvp):
    image = work / f"{bench.stem}.vvp"
    log = work / f"{bench.stem}.log"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(image), str(DESIGN), str(bench)],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise LogError(f"iverilog failed on {bench.name}:\n{compiled.stderr}")

    with open(log, "w") as stream:
        ran = subprocess.run([vvp, "-n", str(image)], stdout=stream,
                             stderr=subprocess.STDOUT, cwd=work)
    if ran.returncode != 0:
        raise LogError(f"vvp stopped with code {ran.returncode} on {bench.name}, see {log}")
    return read_log(log)


def main():
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        print(f"logic: {', '.join(missing)} not found", file=sys.stderr)
        return 2

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    try:
        failures = bench_failures(simulate(BENCH, work, tools["iverilog"], tools["vvp"]))
        unknowns = reset_unknowns(simulate(RESET_BENCH, work, tools["iverilog"], tools["vvp"]))
    except LogError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
