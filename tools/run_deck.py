#!/usr/bin/env python3
"""Run a bench deck at one sign-off corner with every node saved, for checks that signoff does not make."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/weave_shunt.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {None: ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


def load(config):
    """The configuration and every file it includes, as a list of tables."""
    with open(config, "rb") as file:
        table = tomllib.load(file)
    tables = [table]
    include = table.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        tables += load(ROOT / name)
    return tables


def solver_options(config=CONFIG):
    """The simulator options that signoff gives every bench, so that these runs solve alike."""
    with open(config, "rb") as file:
        options = tomllib.load(file).get("spice", {}).get("options")
    if not options:
        raise SystemExit(f"{config}: no [spice] options")
    return options


def corner(name, config=CONFIG):
    """The [[corner]] entry of that name in the configuration or its includes."""
    entries = [entry for table in load(config) for entry in table.get("corner", [])]
    for entry in entries:
        if entry.get("name") == name:
            break
    else:
        known = ", ".join(entry.get("name", "?") for entry in entries) or "none"
        raise SystemExit(f"{config}: no corner {name} (corners: {known})")
    process, res, cap = entry.get("process"), entry.get("res"), entry.get("cap")
    if process not in PROCESSES or res not in RESCAP or cap not in RESCAP or res != cap:
        raise SystemExit(f"{config}: corner {name} has process {process}, res {res}, cap {cap}, which this runner does not take")
    if "temp" not in entry or "vdd" not in entry:
        raise SystemExit(f"{config}: corner {name} lacks its temp or vdd")
    return entry


def model_lines(entry, kit=None):
    """The kit's model files for a corner, in the order of signoff's own run decks."""
    kit = pathlib.Path(kit or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = entry["process"]
    parameter, rescap = RESCAP[entry.get("res")]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameter}.spice",
             f"continuous/parameters_cap_{parameter}.spice"]
    files += [f"continuous/models_{group}.spice" for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    switches = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                               "process_mc_factor=1", "mismatch_factor=1")]
    return switches + [f".include {kit / name}" for name in files]


def runnable(deck, params, raw, entry=None):
    """The deck with absolute includes, no .save lines, and the corner's models and parameters."""
    entry = entry or corner("tt")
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
    header = [lines[0]] + model_lines(entry) + [f".include {cells}", f".temp {entry['temp']}",
                                                f".option {solver_options()}", f".param vdd={entry['vdd']}"]
    # .meas runs only without -r, so the raw file is written from a control section, and quit
    # stops batch mode from running the analysis a second time
    control = [".control", "run", f"write {raw}", "quit", ".endc"]
    return "\n".join(header + body + [f".param {name}={value}" for name, value in params] + control + [".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--raw", type=pathlib.Path, required=True)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--corner", default="tt", help="a corner of signoff/weave_shunt.toml (default tt)")
    args = parser.parse_args()
    params = [item.split("=", 1) for item in args.param]
    if any(len(item) != 2 for item in params):
        parser.error("--param takes NAME=VALUE")
    entry = corner(args.corner)
    folder = args.raw.parent
    folder.mkdir(parents=True, exist_ok=True)
    # Runs of one folder start side by side under make -j, so the start-up file is replaced whole:
    # an ngspice that read it half written would run without hsa and with every thread.
    spiceinit = folder / f".spiceinit.{os.getpid()}"
    spiceinit.write_text(f"set ngbehavior=hsa\nset num_threads=1\nset norefvalue\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.replace(spiceinit, folder / ".spiceinit")
    copy = args.raw.with_suffix(".sp")
    copy.write_text(runnable(args.deck, params, args.raw.name, entry))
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
