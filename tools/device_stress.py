#!/usr/bin/env python3
"""Bound the voltage across any device from an ngspice raw file of node voltages.

Every terminal of every device is a node, so the largest spread between the highest and the
lowest node at one instant bounds the voltage between any two terminals of any device.
"""

import argparse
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw", nargs="+", help="ngspice raw files with every node saved")
    parser.add_argument("--limit", type=float, required=True, help="rating in volts")
    args = parser.parse_args()
    failed = False
    for path in args.raw:
        try:
            spread, time, high, low = worst_spread(*read_raw(path))
        except RawError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        verdict = "within" if spread <= args.limit else "OVER"
        failed |= spread > args.limit
        print(f"{path}: stress_v = {spread:.4f} at {time * 1e6:.3f} us, between {high} and {low}, {verdict} {args.limit} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
