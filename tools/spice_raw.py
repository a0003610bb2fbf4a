"""ngspice raw files, binary or ASCII, real or complex."""

import pathlib

import numpy as np


class RawError(Exception):
    pass


class Plot(dict):
    """The vectors of one plot by lower-case name, in the file's order, with the plot's name and each vector's kind."""

    def __init__(self, name, kinds):
        super().__init__()
        self.name = name
        self.kinds = kinds


def read_raw(path):
    """Every plot of a raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"{path}: missing")
    data = path.read_bytes()
    if not data.strip():
        raise RawError(f"{path}: empty")
    plots = []
    position = 0
    while data[position:].strip():
        plot, position = read_plot(path, data, position)
        plots.append(plot)
    return plots


def only_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots where one is due")
    return plots[0]


def vector(plot, name, path="raw file"):
    """One vector of a plot, which must be there, hold numbers and not be empty."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"{path}: no vector {name} in plot {plot.name!r}")
    values = plot[key]
    if len(values) == 0:
        raise RawError(f"{path}: vector {name} is empty")
    return values


def read_plot(path, data, position):
    header = {}
    names, kinds = [], {}
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: unreadable header line {line!r}")
        if key == "plotname":
            header["plotname"] = value.strip()
        elif key == "flags":
            header["complex"] = "complex" in value.lower()
        elif key in ("no. variables", "no. points"):
            try:
                header[key] = int(value.split()[0])
            except (ValueError, IndexError):
                raise RawError(f"{path}: unreadable count in {line!r}") from None
        elif key == "variables":
            if "no. variables" not in header:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(header["no. variables"]):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split() if end >= 0 else []
                if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
                    raise RawError(f"{path}: unreadable variable line {fields!r}")
                names.append(fields[1].lower())
                kinds[fields[1].lower()] = fields[2].lower() if len(fields) > 2 else ""
                position = end + 1
        elif key in ("binary", "values"):
            for needed in ("plotname", "no. variables", "no. points"):
                if needed not in header:
                    raise RawError(f"{path}: no {needed} in the header")
            if not names:
                raise RawError(f"{path}: no variables listed")
            if header["no. points"] < 1:
                raise RawError(f"{path}: no points")
            reader = read_binary if key == "binary" else read_ascii
            table, position = reader(path, data, position, header["no. points"], len(names), header.get("complex", False))
            plot = Plot(header["plotname"], kinds)
            for column, name in enumerate(names):
                plot[name] = table[:, column]
            return plot, position
        elif key not in ("title", "date", "command", "option", "offset"):
            raise RawError(f"{path}: unexpected header line {line!r}")


def read_binary(path, data, position, points, count, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawError(f"{path}: {len(data) - position} bytes of values where {size} are due")
    table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position).reshape(points, count, width)
    table = table[..., 0] + 1j * table[..., 1] if is_complex else table[..., 0].copy()
    return table, position + size


def read_ascii(path, data, position, points, count, is_complex):
    following = data.find(b"\nTitle:", position)
    end = len(data) if following < 0 else following + 1
    tokens = data[position:end].decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: {len(tokens)} fields of values where {points * (count + 1)} are due")
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is numbered {row[0]!r}")
        for column, token in enumerate(row[1:]):
            try:
                parts = [float(part) for part in token.split(",")]
            except ValueError:
                raise RawError(f"{path}: unreadable value {token!r}") from None
            if len(parts) != (2 if is_complex else 1):
                raise RawError(f"{path}: value {token!r} does not fit the plot's flags")
            table[point, column] = complex(*parts) if is_complex else parts[0]
    return table, end
