#!/usr/bin/env python3
"""Bound the voltage across any device from an ngspice raw file of node voltages.

Every terminal of every device is a node, so the largest spread between the highest and the
lowest node at one instant bounds the voltage between any two terminals of any device.
"""

import argparse
import os
import re
import sys

import numpy as np

from spice_raw import RawError, read_raw as read_plots


def read_raw(path):
    """(names, times, values) of the first plot: the node names with ground first, and one row of node voltages a point."""
    plot = read_plots(path)[0]
    if np.iscomplexobj(next(iter(plot.values()))):
        raise RawError(f"{path}: complex data, which is no transient")
    voltages = [name for name in plot if plot.kinds[name] == "voltage"]
    if not voltages:
        raise RawError(f"{path}: no node voltages")
    times = next(iter(plot.values()))
    # ground is a node too, and the raw file leaves it out
    values = np.column_stack([np.zeros(len(times))] + [plot[name] for name in voltages])
    return ["0"] + voltages, times, values


def without(names, times, values, skip):
    """The same run without the nodes whose names match the regular expression skip."""
    pattern = re.compile(skip)
    kept = [index for index, name in enumerate(names) if not pattern.search(name)]
    if len(kept) < 2:
        raise RawError(f"--skip {skip!r} leaves no node but ground")
    return [names[index] for index in kept], times, values[:, kept]


def worst_spread(names, times, values):
    """(spread, time, highest node, lowest node) at the first instant where the nodes lie furthest apart."""
    high, low = np.argmax(values, axis=1), np.argmin(values, axis=1)
    rows = np.arange(len(values))
    spreads = values[rows, high] - values[rows, low]
    worst = int(np.argmax(spreads))
    return float(spreads[worst]), float(times[worst]), names[high[worst]], names[low[worst]]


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
