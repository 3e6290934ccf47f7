#!/usr/bin/env python3
"""The sequencer's logic bench: its self-checking testbench around the model, and its reset test.

The testbenches are compiled with Icarus (iverilog -g2012) and run with vvp in FOLDER ($SIGNOFF_DIR, or
build/logic), from the project's root. The reset test runs twice, on the RTL as written and with its
clock gates as the kit's cells (GEMPIX_KIT_CELLS, the kit's functional Verilog models). Each run's output
is kept in FOLDER (logic.log, reset.log, reset_kit.log), its case lines and failed checks are echoed, and
two figures are printed as `name = value` lines:

    failures         failed checks of the testbench around the model, plus clock edges at which the
                     sequencer left the phase table in either reset test
    unknown_outputs  outputs of the sequencer seen unknown after a reset event, both reset tests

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
    "tests/logic/gempix_seq_check.sv",
    "tests/logic/gempix_reset_tb.sv",
]
KIT_DEFINES = ["-DGEMPIX_KIT_CELLS", "-DFUNCTIONAL"]


def kit_models():
    """The kit's standard-cell Verilog models, under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: the kit's cell models are needed")
    folder = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [os.path.join(folder, "primitives.v"), os.path.join(folder, "sky130_fd_sc_hd.v")]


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


def build_and_run(label, sources, folder, defines=()):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{label}: missing source {path}")
    image = os.path.join(folder, label + ".vvp")
    warnings = [] if defines else ["-Wall"]
    run([IVERILOG, "-g2012"] + warnings + list(defines) + ["-o", image] + sources,
        os.path.join(folder, label + "_build.log"))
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
        resets = {}
        for label, sources, defines in (("reset", RESET_SOURCES, ()),
                                        ("reset_kit", kit_models() + RESET_SOURCES, KIT_DEFINES)):
            text = build_and_run(label, sources, folder, defines)
            resets[label] = (text, parse_count(text, "unknown_outputs"),
                             parse_count(text, "sequence_mismatches"), parse_count(text, "events"))
    except BenchError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 1

    for line in logic.splitlines():
        if line.startswith("case ") or "FAIL" in line or "mismatch at" in line:
            print(line)
    for label, (text, unknown, mismatches, events) in resets.items():
        print(f"{label}: {events} events, {unknown} outputs unknown, {mismatches} edges off the phase table")
        for line in text.splitlines():
            if line.startswith("unknown:") or line.startswith("not OFF") or "mismatch at" in line:
                print(line)
    print(f"cases = {cases}")
    print(f"checks = {checks}")
    print(f"failures = {failures + sum(r[2] for r in resets.values())}")
    print(f"unknown_outputs = {sum(r[1] for r in resets.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
