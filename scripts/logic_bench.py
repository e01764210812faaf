#!/usr/bin/env python3
"""Self-checking bench and reset test of cal_ctrl in Icarus.

Prints the bench's notes, then failures = N and unknown_outputs = N. Nothing
is printed on standard output, and the exit status is 1, when Icarus is
missing, a compilation or simulation fails, a simulation ends without reaching
$finish, or an expected line is missing or inconsistent.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = ["rtl/cal_ctrl.sv"]
MODEL = ["benches/logic/vco_model.sv"]
OUTPUT_BITS = 8

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
FINISH = re.compile(r"\$finish called at ")


class BenchError(Exception):
    pass


def read_output(text):
    """Integer figures and note lines of one simulation's output."""
    lines = text.splitlines()
    if not any(FINISH.search(line) for line in lines):
        raise BenchError("the simulation ended without reaching $finish")

    figures = {}
    notes = []
    for line in lines:
        if line.startswith("note:"):
            notes.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        figures[name] = int(value)
    return figures, notes


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")


def failures(text):
    """Failed checks of cal_ctrl_tb, and its notes."""
    figures, notes = read_output(text)
    require(figures, "checks", "failures")
    if figures["checks"] == 0:
        raise BenchError("no check ran")
    if figures["failures"] > figures["checks"]:
        raise BenchError(f"{figures['failures']} failures in {figures['checks']} checks")
    if len(notes) != figures["failures"]:
        raise BenchError(f"{len(notes)} notes for {figures['failures']} failures")
    return figures["failures"], notes


def unknown_outputs(text):
    """Unknown output samples of cal_ctrl_reset_tb."""
    figures, notes = read_output(text)
    require(figures, "samples", "unknown_outputs")
    if figures["samples"] == 0:
        raise BenchError("no output was sampled")
    if figures["unknown_outputs"] > OUTPUT_BITS * figures["samples"]:
        raise BenchError(f"{figures['unknown_outputs']} unknown bits in {figures['samples']} samples")
    if notes:
        raise BenchError(f"unexpected notes: {notes}")
    return figures["unknown_outputs"]


def simulate(top, sources, work):
    image = os.path.join(work, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", image, "-s", top]
    command += [os.path.join(ROOT, source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped with status {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout + run.stderr


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_bench: {tool} not found", file=sys.stderr)
            return 1

    try:
        with tempfile.TemporaryDirectory(prefix="logic_bench.") as work:
            bench = simulate("cal_ctrl_tb", MODEL + ["benches/logic/cal_ctrl_tb.sv"] + RTL, work)
            count, notes = failures(bench)
            reset = simulate("cal_ctrl_reset_tb", MODEL + ["benches/logic/cal_ctrl_reset_tb.sv"] + RTL, work)
            unknown = unknown_outputs(reset)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    print(f"failures = {count}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
