#!/usr/bin/env python3
"""Run the logic's Icarus testbenches around the model, the module's or the slice's, and print
their figures for signoff."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Each bench stops itself after a fixed number of clock cycles and takes about a second, so
# this limit only catches a simulator that hangs.
WALL_CLOCK_S = 600

# what signoff would read as a figure, anywhere in a line
FIGURE_LIKE = re.compile(r"[A-Za-z_]\w*\s*=\s*[-+.\d]")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")

LOGIC_PASS = re.compile(r"^case (\w+): pass, (\d+) checks$")
LOGIC_FAIL = re.compile(r"^case (\w+): FAIL, (\d+) of (\d+) checks$")
LOGIC_FIGURE = re.compile(r"^failures = (\d+)$")

VALUE = r"([01xXzZ])"
BUS = r"([01xXzZ]{4})"
RESET_CASE = re.compile(rf"^case ([\w.]+): filter PASS_EN {VALUE} TRIPPED {VALUE}, "
                        rf"model US {VALUE} RDY {VALUE} PASS_EN {VALUE} TRIPPED {VALUE}$")
SLICE_RESET_CASE = re.compile(rf"^case ([\w.]+): sequencer DOMAIN_EN {BUS} DONE {VALUE} FAULT {VALUE}, "
                              rf"modules PASS_EN {BUS} TRIPPED {BUS} PG {BUS} RDY {BUS} US {BUS}$")
RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)$")

# Each set is the design, its self-checking testbench and its reset test.
SETS = {
    "module": {
        "design": ["model/weave_shunt_model.sv", "rtl/undershunt_filter.sv"],
        "logic": ("logic_tb", "model/logic_tb.sv"),
        "reset": ("reset_tb", "model/reset_tb.sv"),
        "reset_case": RESET_CASE,
    },
    "slice": {
        "design": ["model/weave_shunt_model.sv", "rtl/undershunt_filter.sv", "rtl/slice_sequencer.sv"],
        "logic": ("slice_tb", "model/slice_tb.sv"),
        "reset": ("slice_reset_tb", "model/slice_reset_tb.sv"),
        "reset_case": SLICE_RESET_CASE,
    },
}


class BenchError(Exception):
    pass


def figure_line(lines, pattern, name):
    found = [pattern.match(line) for line in lines if line.startswith(f"{name} ")]
    if not found:
        raise BenchError(f"no {name} line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} {name} lines")
    if not found[0]:
        raise BenchError(f"garbled {name} line")
    return int(found[0][1])


def unexpected(line):
    return BenchError(f"unparsed line: {line!r}")


def read_logic(text):
    """Case lines of logic_tb, each followed by the checks that it failed, and the number of
    failed checks, which must agree with the case lines."""
    lines = text.splitlines()
    figure = figure_line(lines, LOGIC_FIGURE, "failures")
    cases, details, counted = [], [], 0
    for line in lines:
        if LOGIC_FIGURE.match(line) or FINISH.match(line) or not line.strip():
            continue
        if line.startswith("  "):
            if FIGURE_LIKE.search(line):
                raise unexpected(line)
            details.append(line)
            continue
        passed, failed = LOGIC_PASS.match(line), LOGIC_FAIL.match(line)
        if passed and int(passed[2]) > 0:
            cases.append(line)
        elif failed and 0 < int(failed[2]) <= int(failed[3]):
            cases.append(line)
            counted += int(failed[2])
        else:
            raise unexpected(line)
        # the bench prints a case's failed checks before its result
        cases.extend(details)
        details = []
    if details:
        raise BenchError(f"check lines after the last case: {details[0]!r}")
    if not cases:
        raise BenchError("no case lines")
    if counted != figure:
        raise BenchError(f"the case lines hold {counted} failed checks, the failures line {figure}")
    return cases, figure


def read_reset(text, pattern=RESET_CASE):
    """Case lines and the number of unknown outputs of a reset test, counted bit by bit from the
    case lines."""
    lines = text.splitlines()
    figure = figure_line(lines, RESET_FIGURE, "reset_unknowns")
    cases, counted = [], 0
    for line in lines:
        if RESET_FIGURE.match(line) or FINISH.match(line) or not line.strip():
            continue
        match = pattern.match(line)
        if not match:
            raise unexpected(line)
        cases.append(line)
        counted += sum(value in "xXzZ" for group in match.groups()[1:] for value in group)
    if not cases:
        raise BenchError("no case lines")
    if counted != figure:
        raise BenchError(f"the case lines hold {counted} unknown outputs, the reset_unknowns line {figure}")
    return cases, figure


def simulate(name, bench, design, folder):
    """Compile one bench with the model and the RTL from the project's root, and run it in folder."""
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", name, bench, *design],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{compiled.stderr.strip()}")
    try:
        done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True, timeout=WALL_CLOCK_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {WALL_CLOCK_S} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {name}:\n{(done.stdout + done.stderr).strip()[-2000:]}")
    return done.stdout


def report(logic_text, reset_text, bench_set="module"):
    chosen = SETS[bench_set]
    logic_name, reset_name = chosen["logic"][0], chosen["reset"][0]
    cases, failures = read_logic(logic_text)
    reset_cases, unknowns = read_reset(reset_text, chosen["reset_case"])
    lines = [line if line.startswith(" ") else f"{logic_name} {line}" for line in cases]
    lines += [f"{reset_name} {line}" for line in reset_cases]
    for line in lines:
        if FIGURE_LIKE.search(line):
            raise unexpected(line)
    return lines + [f"failures = {failures}", f"reset_unknowns = {unknowns}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder, else $SIGNOFF_DIR")
    parser.add_argument("--logs", nargs=2, type=pathlib.Path, metavar=("LOGIC_LOG", "RESET_LOG"),
                        help="read the logs of an earlier run and simulate nothing")
    parser.add_argument("--set", dest="bench_set", choices=sorted(SETS), default="module",
                        help="the module's logic or the slice's sequencer (default module)")
    args = parser.parse_args()
    chosen = SETS[args.bench_set]
    try:
        if args.logs:
            texts = [path.read_text() for path in args.logs]
        else:
            folder = args.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                parser.error("give a run folder or set SIGNOFF_DIR")
            folder = pathlib.Path(folder).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
            if missing:
                raise BenchError(f"not on PATH: {' '.join(missing)}")
            texts = [simulate(name, bench, chosen["design"], folder)
                     for name, bench in (chosen["logic"], chosen["reset"])]
        print("\n".join(report(*texts, args.bench_set)))
    except (BenchError, OSError) as error:
        sys.exit(f"run_logic: {error}")


if __name__ == "__main__":
    main()
