#!/usr/bin/env python3
"""Run a bench deck at the typical corner with every node saved, for checks that signoff does not make."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/weave_shunt.toml"


def solver_options(config=CONFIG):
    """The simulator options that signoff gives every bench, so that these runs solve alike."""
    with open(config, "rb") as file:
        options = tomllib.load(file).get("spice", {}).get("options")
    if not options:
        raise SystemExit(f"{config}: no [spice] options")
    return options


def runnable(deck, params, raw, temp=27):
    """The deck with absolute includes, no .save lines, and the corner's models and parameters."""
    folder = deck.parent.resolve()
    lines = deck.read_text().splitlines()
    if any(re.match(r"(?i)\.control\b", line) for line in lines):
        raise SystemExit(f"{deck}: has its own .control section, which this runner does not take")
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)\.save\b", line):
            continue
        include = re.match(r"(?i)(\.include\s+)(\S+)", line)
        if include and not os.path.isabs(include[2]):
            line = f"{include[1]}{folder / include[2]}"
        if re.match(r"(?i)\.end\s*$", line):
            continue
        body.append(line)
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    header = [lines[0], f".include {ROOT / 'build/models/tt.spice'}", f".include {cells}", f".temp {temp}", f".option {solver_options()}", ".param vdd=1.8"]
    # .meas runs only without -r, so the raw file is written from a control section, and quit
    # stops batch mode from running the analysis a second time
    control = [".control", "run", f"write {raw}", "quit", ".endc"]
    return "\n".join(header + body + [f".param {name}={value}" for name, value in params] + control + [".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--raw", type=pathlib.Path, required=True)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    params = [item.split("=", 1) for item in args.param]
    if any(len(item) != 2 for item in params):
        parser.error("--param takes NAME=VALUE")
    folder = args.raw.parent
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nset norefvalue\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    copy = args.raw.with_suffix(".sp")
    copy.write_text(runnable(args.deck, params, args.raw.name, args.temp))
    log = args.raw.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", text):
        print(f"{args.deck}: ngspice failed, see {log}", file=sys.stderr)
        return 1
    print("\n".join(line for line in text.splitlines() if re.match(r"\w+\s+=\s+\S", line)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
