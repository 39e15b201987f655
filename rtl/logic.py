#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Logic testbench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RTL = HERE / "fustrim_ctrl.sv"

# ============================================================================
# Testbenches
# ============================================================================

BENCHES = {
    "logic_bench": {
        "top": "fustrim_ctrl_tb",
        "sources": [RTL, HERE / "fustrim_analog_model.sv", HERE / "fustrim_ctrl_tb.sv"],
    },
    "logic_reset": {
        "top": "fustrim_ctrl_reset_tb",
        "sources": [RTL, HERE / "fustrim_ctrl_reset_tb.sv"],
    },
}

# The RTL has no timescale of its own. The command file gives it the
# testbenches' one whatever the file order, and -Wno-timescale keeps -Wall
# from warning about it.
COMMAND_FILE = "+timescale+1ns/1ps\n"


class BenchError(Exception):
    pass


# ============================================================================
# Output of the self-checking testbench
# ============================================================================

CASE = re.compile(r"^case (\S+): (.*): (pass|fail)$")
FAIL = re.compile(r"^FAIL (\S+): (.+)$")
BENCH_END = re.compile(r"^end of bench: (\d+) cases$")
FAILURES = re.compile(r"^failures = (\d+)$")


def parse_logic_bench(lines):
    """Return the failure count of fustrim_ctrl_tb, or raise BenchError."""
    cases = []
    failed_cases = set()
    fail_lines = []
    ends = []
    counts = []
    for line in lines:
        if match := CASE.match(line):
            cases.append(match.group(1))
            if match.group(3) == "fail":
                failed_cases.add(match.group(1))
        elif match := FAIL.match(line):
            fail_lines.append(match.group(1))
        elif match := BENCH_END.match(line):
            ends.append(int(match.group(1)))
        elif match := FAILURES.match(line):
            counts.append(int(match.group(1)))
        else:
            raise BenchError(f"unparsed line from the logic testbench: {line!r}")

    if len(counts) != 1:
        raise BenchError(f"{len(counts)} failure count lines, one expected")
    if len(ends) != 1:
        raise BenchError("the logic testbench did not reach its end")
    if ends[0] != len(cases) or not cases:
        raise BenchError(f"{len(cases)} case lines, the testbench counted {ends[0]}")
    if counts[0] != len(fail_lines):
        raise BenchError(f"failures = {counts[0]} with {len(fail_lines)} FAIL lines")
    unreported = failed_cases - set(fail_lines)
    if unreported:
        raise BenchError(f"cases marked fail without a reason: {sorted(unreported)}")
    return counts[0]


# ============================================================================
# Output of the reset test
# ============================================================================

CHECK = re.compile(r"^check (por_n|core_ok) (.+): (\d+) unknown(: .+)?$")
RESET_END = re.compile(r"^end of reset test: (\d+) checks$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


def parse_reset_test(lines):
    """Return the unknown output count of fustrim_ctrl_reset_tb, or raise BenchError."""
    checked = []
    ends = []
    counts = []
    for line in lines:
        if match := CHECK.match(line):
            checked.append(int(match.group(3)))
        elif match := RESET_END.match(line):
            ends.append(int(match.group(1)))
        elif match := UNKNOWN.match(line):
            counts.append(int(match.group(1)))
        else:
            raise BenchError(f"unparsed line from the reset test: {line!r}")

    if len(counts) != 1:
        raise BenchError(f"{len(counts)} unknown_outputs lines, one expected")
    if len(ends) != 1:
        raise BenchError("the reset test did not reach its end")
    if ends[0] != len(checked) or not checked:
        raise BenchError(f"{len(checked)} check lines, the test counted {ends[0]}")
    if counts[0] != sum(checked):
        raise BenchError(f"unknown_outputs = {counts[0]}, the checks add to {sum(checked)}")
    return counts[0]


PARSERS = {"logic_bench": parse_logic_bench, "logic_reset": parse_reset_test}
FIGURES = {"logic_bench": "failures", "logic_reset": "unknown_outputs"}


# ============================================================================
# Icarus
# ============================================================================

def compile_bench(name, work):
    """Compile one testbench. Any compiler message fails it."""
    bench = BENCHES[name]
    command_file = work / "timescale.cf"
    command_file.write_text(COMMAND_FILE)
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-c", str(command_file),
               "-s", bench["top"], "-o", str(image)] + [str(path) for path in bench["sources"]]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages:
        raise BenchError(f"iverilog on {name} exited {result.returncode}:\n{messages}")
    return image


def run_bench(name, image):
    """Run one compiled testbench and return its output lines."""
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (image.parent / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp on {name} exited {result.returncode}:\n{result.stderr.strip()}")
    if result.stderr.strip():
        raise BenchError(f"vvp on {name} wrote to stderr:\n{result.stderr.strip()}")
    return result.stdout.splitlines()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    errors = []
    for name in BENCHES:
        try:
            lines = run_bench(name, compile_bench(name, work))
            for line in lines:
                if not (FAILURES.match(line) or UNKNOWN.match(line)):
                    print(line)
            figures[FIGURES[name]] = PARSERS[name](lines)
        except BenchError as error:
            errors.append(f"{name}: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    for error in errors:
        print(f"logic.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
