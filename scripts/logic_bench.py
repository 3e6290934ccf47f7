#!/usr/bin/env python3
"""The sequencer's logic bench: its self-checking testbench around the model, and its reset test.

Both testbenches are compiled with Icarus (iverilog -g2012) and run with vvp in FOLDER ($SIGNOFF_DIR, or
build/logic), from the project's root. Each one's output is kept in FOLDER (logic.log, reset.log), its
case lines and failed checks are echoed, and two figures are printed as `name = value` lines:

    failures         checks of the self-checking testbench that failed
    unknown_outputs  outputs of the sequencer seen unknown after a reset event

A compilation that fails, a simulation that does not end in $finish, a testbench time-out, or a figure line
that is missing, repeated or not a count makes the script exit non-zero without printing that figure.

    python3 scripts/logic_bench.py [FOLDER]
"""
import os
import re
import subprocess
import sys

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

LOGIC_SOURCES = [
    "rtl/gempix_seq.sv",
    "model/gempix_fe.sv",
    "model/gempix_pixel.sv",
    "tests/logic/gempix_seq_check.sv",
    "tests/logic/gempix_logic_tb.sv",
]
RESET_SOURCES = [
    "rtl/gempix_seq.sv",
    "tests/logic/gempix_reset_tb.sv",
]


class BenchError(Exception):
    """A testbench could not be built or run, or its output lacks a figure."""


def parse_count(text, name):
    """The value of the one `name = N` line in text, N a count (a non-negative integer)."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S*)\s*$", re.M)
    found = pattern.findall(text)
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name} = N' lines")
    value = found[0]
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def check_ending(text, label):
    """The simulation must reach $finish and must not have timed out."""
    if "timeout" in text:
        raise BenchError(f"{label}: the testbench timed out")
    if "$finish called" not in text:
        raise BenchError(f"{label}: the simulation did not reach $finish")


def run(command, log_path):
    """Run a command, keep its output in log_path, and return the output."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as err:
        raise BenchError(f"cannot run {command[0]}: {err}")
    with open(log_path, "w") as f:
        f.write(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return result.stdout


def build_and_run(label, sources, folder):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{label}: missing source {path}")
    image = os.path.join(folder, label + ".vvp")
    run([IVERILOG, "-g2012", "-Wall", "-o", image] + sources, os.path.join(folder, label + "_build.log"))
    text = run([VVP, "-n", image], os.path.join(folder, label + ".log"))
    check_ending(text, label)
    return text


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/logic")
    os.makedirs(folder, exist_ok=True)
    try:
        logic = build_and_run("logic", LOGIC_SOURCES, folder)
        failures = parse_count(logic, "failures")
        cases = parse_count(logic, "cases")
        checks = parse_count(logic, "checks")
        reset = build_and_run("reset", RESET_SOURCES, folder)
        unknown = parse_count(reset, "unknown_outputs")
        events = parse_count(reset, "events")
    except BenchError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 1

    for line in logic.splitlines():
        if line.startswith("case ") or "FAIL" in line or "mismatch" in line:
            print(line)
    for line in reset.splitlines():
        if line.startswith("event ") or line.startswith("unknown:") or line.startswith("not OFF"):
            print(line)
    print(f"cases = {cases}")
    print(f"checks = {checks}")
    print(f"reset_events = {events}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
