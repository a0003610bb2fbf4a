#!/usr/bin/env python3
"""Bound the voltage across any device from an ngspice raw file of node voltages.

Every terminal of every device is a node, so the largest spread between the highest and the
lowest node at one instant bounds the voltage between any two terminals of any device.
"""

import argparse
import os
import re
import struct
import sys


class RawError(Exception):
    pass


def read_raw(path):
    """(names, points) of the first plot: names of the voltage vectors, points as lists of floats."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error}")
    header_end = max(data.find(b"Values:\n"), data.find(b"Binary:\n"))
    if header_end < 0:
        raise RawError(f"{path}: no Values: or Binary: section, so this is no ngspice raw file")
    header = data[:header_end].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header gives no variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data, which is no transient")
    variables = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)", header.split("\nVariables:", 1)[-1])
    if len(variables) != count:
        raise RawError(f"{path}: {count} variables announced, {len(variables)} listed")
    body = data[header_end + len(b"Values:\n"):]
    if data[header_end:].startswith(b"Binary:"):
        if len(body) < count * points * 8:
            raise RawError(f"{path}: the binary data stops short of {points} points")
        flat = struct.unpack(f"<{count * points}d", body[:count * points * 8])
    else:
        words = body.decode(errors="replace").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1) != 0]
        except ValueError as error:
            raise RawError(f"{path}: a value can't be read ({error})")
        if len(numbers) < count * points:
            raise RawError(f"{path}: the values stop short of {points} points")
        flat = numbers[:count * points]
    rows = [flat[index * count:(index + 1) * count] for index in range(points)]
    voltages = [index for index, (_, name, kind) in enumerate(variables) if kind == "voltage"]
    if not voltages:
        raise RawError(f"{path}: no node voltages")
    # ground is a node too, and the raw file leaves it out
    names = ["0"] + [variables[index][1] for index in voltages]
    times = [row[0] for row in rows]
    return names, times, [[0.0] + [row[index] for index in voltages] for row in rows]


def without(names, times, points, skip):
    """The same run without the nodes whose names match the regular expression skip."""
    pattern = re.compile(skip)
    kept = [index for index, name in enumerate(names) if not pattern.search(name)]
    if len(kept) < 2:
        raise RawError(f"--skip {skip!r} leaves no node but ground")
    return [names[index] for index in kept], times, [[values[index] for index in kept] for values in points]


def worst_spread(names, times, points):
    """(spread, time, highest node, lowest node) at the instant where the nodes lie furthest apart."""
    best = None
    for time, values in zip(times, points):
        high = max(range(len(values)), key=values.__getitem__)
        low = min(range(len(values)), key=values.__getitem__)
        spread = values[high] - values[low]
        if best is None or spread > best[0]:
            best = (spread, time, names[high], names[low])
    return best


def listed(path):
    """The runs that the pending list holds as known misses, as rows 'stress/RUN  reason'."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RawError(f"{path}: {error}")
    rows = [line.split(None, 1) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return {row[0].removeprefix("stress/") for row in rows if row[0].startswith("stress/")}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw", nargs="+", help="ngspice raw files with every node saved")
    parser.add_argument("--limit", type=float, required=True, help="rating in volts")
    parser.add_argument("--pending", help="the pending list, whose rows stress/RUN are known misses")
    parser.add_argument("--skip", help="regular expression of node names left out, such as the nodes of thin-oxide cells")
    args = parser.parse_args()
    failed = False
    try:
        known = listed(args.pending) if args.pending else set()
    except RawError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in args.raw:
        run = os.path.splitext(os.path.basename(path))[0]
        try:
            run_nodes = read_raw(path)
            if args.skip:
                run_nodes = without(*run_nodes, args.skip)
            spread, time, high, low = worst_spread(*run_nodes)
        except RawError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        over = spread > args.limit
        if over and run in known:
            verdict = f"OVER {args.limit} V, a listed miss (stress/{run} in the pending list)"
        elif over:
            verdict, failed = f"OVER {args.limit} V", True
        elif run in known:
            verdict, failed = f"within {args.limit} V, so the pending row stress/{run} must go", True
        else:
            verdict = f"within {args.limit} V"
        print(f"{run}: stress_v = {spread:.4f} at {time * 1e6:.3f} us, between {high} and {low}, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
