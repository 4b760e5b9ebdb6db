#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pump_ctrl.sv"
BENCH = ROOT / "rtl" / "tb" / "pump_ctrl_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "pump_ctrl_reset_tb.sv"

BENCH_SUMMARY = re.compile(r"logic bench: checks (\d+) pulses (\d+) failures (\d+)")
RESET_SUMMARY = re.compile(r"reset test: samples (\d+) unknown (\d+)")

class LogicError(Exception):
    pass


def summary_lines(text, detail, summary, name):
    """Detail lines and the groups of the one summary line, which must come last."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError(f"{name} printed nothing")
    details = []
    for number, line in enumerate(lines):
        match = summary.fullmatch(line.strip())
        if match:
            if number != len(lines) - 1:
                raise LogicError(f"{name} printed more after its summary line: {lines[number + 1]!r}")
            return details, [int(group) for group in match.groups()]
        if not line.startswith(detail):
            raise LogicError(f"{name} printed a line that is not understood: {line!r}")
        details.append(line)
    raise LogicError(f"{name} ended without its summary line")


def parse_bench(text):
    """Failed checks of the logic bench."""
    details, (checks, pulses, failures) = summary_lines(text, "fail: ", BENCH_SUMMARY, "the logic bench")
    if failures != len(details):
        raise LogicError(f"the logic bench counts {failures} failures but printed {len(details)}")
    if checks == 0 or pulses == 0:
        raise LogicError(f"the logic bench made {checks} checks and saw {pulses} pulses")
    return failures


def parse_reset(text):
    """Unknown outputs seen after reset."""
    details, (samples, unknown) = summary_lines(text, "unknown: ", RESET_SUMMARY, "the reset test")
    if unknown != len(details):
        raise LogicError(f"the reset test counts {unknown} unknown outputs but printed {len(details)}")
    if samples == 0:
        raise LogicError("the reset test sampled no output")
    return unknown


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def simulate(bench, folder, name):
    """Compile one bench with the RTL in Icarus and return what vvp printed."""
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(bench)],
        capture_output=True, text=True)
    messages = (compiled.stdout + compiled.stderr).strip()
    (folder / f"{name}_compile.log").write_text(messages + "\n")
    if compiled.returncode != 0 or messages:
        raise LogicError(f"iverilog on {bench.name} exited {compiled.returncode}: {messages}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise LogicError(f"vvp on {bench.name} exited {ran.returncode}: {ran.stderr.strip()}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench_text = simulate(BENCH, folder, "logic_bench")
        failures = parse_bench(bench_text)
        reset_text = simulate(RESET_TEST, folder, "reset_test")
        reset_x = parse_reset(reset_text)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in (bench_text + reset_text).splitlines():
        if line.startswith(("fail: ", "unknown: ")):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
