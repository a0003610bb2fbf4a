#!/usr/bin/env python3
"""Fail unless a run log prints a figure once, within the given bounds."""

import argparse
import math
import re
import sys


class FigureError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise FigureError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{name} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} = {found[0]}")
    return value


def check(value, name, low, high):
    if not low <= value <= high:
        raise FigureError(f"{name} = {value:g} outside {low:g} to {high:g}")
    return f"{name} = {value:g} within {low:g} to {high:g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("name")
    parser.add_argument("--min", type=float, required=True)
    parser.add_argument("--max", type=float, required=True)
    args = parser.parse_args()
    try:
        with open(args.log, errors="replace") as file:
            text = file.read()
        print(check(figure(text, args.name), args.name, args.min, args.max))
    except OSError as error:
        print(f"figure check: {error}", file=sys.stderr)
        return 1
    except FigureError as error:
        print(f"figure check: {args.log}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
