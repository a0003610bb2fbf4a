#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model's parameters from them, and the
model against the transistors at 12 mA."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "weave_shunt_model.sv"
MODEL_SOURCES = [ROOT / "model" / "vin_tb.sv", MODEL, ROOT / "rtl" / "undershunt_filter.sv"]
ANALOG = ROOT / "spice" / "weave_shunt_analog.spice"

# input voltages of ldo_sense's operating points; the middle one is the model's VIQ
VIN_POINTS = (3.0, 3.4, 3.8)
VOFS_V = 2.2
LOAD_OHM = 180.0
VOUT_V = 1.8
VOUT_BAND = 0.02

# end of the power-good deck's VOUT ramp
PG_RAMP_END_S = 250e-6

# ngspice reads this from the run folder; one thread, since signoff runs corners side by side
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# crash guards only: every run ends by its own step or cycle count
SPICE_TIMEOUT_S = 900
SIM_TIMEOUT_S = 120


class BenchError(Exception):
    pass


def read_results(text, deck):
    """The 'result NAME VALUE' lines of a deck's log, a list for a repeated name."""
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 3:
            raise BenchError(f"{deck}: unparsed result line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{deck}: unparsed result line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {fields[1]} is {fields[2]}")
        results.setdefault(fields[1], []).append(value)
    if results.get("done") != [1.0]:
        raise BenchError(f"{deck}: the deck did not reach its end")
    return results


def one(results, name, deck, count=1):
    values = results.get(name)
    if values is None or len(values) != count:
        raise BenchError(f"{deck}: expected {count} value(s) of {name}, found {values}")
    return values[0] if count == 1 else values


def crossing(x, y, level, falling):
    """x where y first passes level, downward if falling."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    for index in range(1, len(y)):
        before, after = y[index - 1], y[index]
        passed = (before > 0 >= after) if falling else (before < 0 <= after)
        if passed:
            return x[index - 1] + (x[index] - x[index - 1]) * before / (before - after)
    direction = "below" if falling else "above"
    raise BenchError(f"the signal never goes {direction} {level:g}")


def read_columns(path, count):
    """wrdata's file: an x column before each of count vectors."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path.name} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 3:
        raise BenchError(f"{path.name}: expected {2 * count} columns, found {data.shape[1]}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def trip_points(time, ishunt, us, vddl):
    """Shunt current where US rises as the current falls, and where it falls on the way back."""
    level = us - 0.5 * vddl
    turn = int(np.argmin(ishunt))
    trip = crossing(ishunt[: turn + 1], level[: turn + 1], 0.0, falling=False)
    release = crossing(ishunt[turn:], level[turn:], 0.0, falling=True)
    return trip, release


def dropout(vin, vout, rdy):
    """Dropout voltage at 2% below the held output, and the input where RDY falls."""
    held = 0.98 * vout[0]
    vin_at_dropout = crossing(vin, vout, held, falling=True)
    vrdy = crossing(vin, rdy, 0.5 * rdy[0], falling=True)
    return vin_at_dropout - held, vrdy


def power_good_thresholds(time, vout, pg, vddl, end_s=PG_RAMP_END_S):
    """VOUT where PG rises on the way up and where it falls on the way down."""
    if time[-1] < end_s * (1.0 - 1e-6):
        raise BenchError(f"pg.txt ends at {time[-1]:g} s, before the ramp's end at {end_s:g} s")
    level = pg - 0.5 * vddl
    turn = int(np.argmax(vout))
    rise = crossing(vout[: turn + 1], level[: turn + 1], 0.0, falling=False)
    fall = crossing(vout[turn:], level[turn:], 0.0, falling=True)
    if rise <= fall:
        raise BenchError(f"PG rises at {rise:.4f} V, not above where it falls, {fall:.4f} V")
    return rise, fall


def declared_parameters(text):
    """Names of the model's real parameters, in the order of its source."""
    return re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", text, re.MULTILINE)


def check_complete(params, declared):
    """Every parameter of the model comes from a block run, and no other."""
    missing = [name for name in declared if name not in params]
    if missing:
        raise BenchError(f"no block result for the model parameters {', '.join(missing)}")
    unknown = [name for name in params if name not in declared]
    if unknown:
        raise BenchError(f"the model has no parameters {', '.join(unknown)}")


def transistor_vin(results):
    """VIN of the transistor run, which counts only with VOUT in its 2% band and RDY high."""
    deck = "transistors"
    vout, rdy, vddl = (one(results, name, deck) for name in ("vout", "rdy", "vddl"))
    if abs(vout - VOUT_V) > VOUT_BAND * VOUT_V:
        raise BenchError(f"{deck}: VOUT {vout:.4f} V is outside {VOUT_V} V +-{VOUT_BAND:.0%} at 12 mA")
    if rdy < 0.5 * vddl:
        raise BenchError(f"{deck}: RDY {rdy:.3f} V is low against VDDL {vddl:.3f} V at 12 mA")
    return one(results, "vin", deck)


def parameters(ldo, shunt, trip, release, vdrop, vrdy):
    """Model parameters from the block results."""
    deck = "ldo_sense"
    vins = one(ldo, "vin", deck, 3)
    if [round(v, 6) for v in vins] != list(VIN_POINTS):
        raise BenchError(f"{deck}: operating points at {vins}, expected {VIN_POINTS}")
    current_x = one(ldo, "i_x", deck, 3)
    bias = one(ldo, "i_bias", deck, 3)
    ldo_supply = one(ldo, "i_ldo", deck, 3)
    core = one(ldo, "i_core", deck, 3)
    vout = one(ldo, "vout", deck, 3)

    # R3 from the slope of the current into X held at VOFS
    r3 = (VIN_POINTS[2] - VIN_POINTS[0]) / (current_x[2] - current_x[0])
    r3_current = [(v - VOFS_V) / r3 for v in VIN_POINTS]
    sensed_no_load = r3_current[1] - current_x[1]

    # the pass replica's share, from a 10 mA load at the middle point
    load_vout = one(ldo, "load_vout", deck)
    iload = load_vout / LOAD_OHM
    n_pass = iload / (current_x[1] - one(ldo, "load_i_x", deck))
    kload = (one(ldo, "load_i_ldo", deck) - ldo_supply[1] - iload) / iload
    rout = (vout[1] - load_vout) / iload

    # quiescent current: every block but the shunt device, less R3's current
    undershunt = one(shunt, "i_undershunt", "shunt_trip")
    quiescent = [b + l + c - r + undershunt
                 for b, l, c, r in zip(bias, ldo_supply, core, r3_current)]
    slope = (quiescent[2] - quiescent[0]) / (VIN_POINTS[2] - VIN_POINTS[0])

    n_shunt = one(shunt, "i_shunt", "shunt_trip") / one(shunt, "i_sense", "shunt_trip")

    return {
        "R3_OHM": r3,
        "N_SHUNT": n_shunt,
        "N_PASS": n_pass,
        "VX_V": one(shunt, "vx", "shunt_trip"),
        "ISENSE0_A": sensed_no_load,
        "IQ_A": quiescent[1],
        "GIQ_S": slope,
        "VIQ_V": VIN_POINTS[1],
        "KLOAD": kload,
        "VREG_V": vout[1],
        "ROUT_OHM": rout,
        "VDROP_V": vdrop,
        "ITRIP_A": trip,
        "IRELEASE_A": release,
        "VRDY_V": vrdy,
    }


def parameter_text(params):
    """Named parameter overrides for the model's instance, one a line."""
    lines = [f"    .{name}({value:.9e})" for name, value in params.items()]
    return ",\n".join(lines) + "\n"


def read_model(text):
    """The model run's 'model NAME VALUE' lines."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "model":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise BenchError(f"model run: unparsed line {line!r}") from None
    for name in ("vin_v", "vout_v", "pass_en", "pg"):
        if name not in values:
            raise BenchError(f"model run: no {name} printed")
    if values["pass_en"] != 1.0:
        raise BenchError("model run: the pass is off at 12 mA")
    if values["pg"] != 1.0:
        raise BenchError("model run: PG is low at 12 mA with the pass on")
    return values


def error_pct(model, transistors):
    return (model - transistors) / transistors * 100.0


def run(command, log, cwd, timeout):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(command)} ran past {timeout} s") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed, see {log}")
    return Path(log).read_text(errors="replace")


def simulate(folder, header, netlist):
    """The block decks in the run folder."""
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = folder / name
        if not source.is_file():
            raise BenchError(f"{source} is missing")
        if source.resolve() != target.resolve():
            shutil.copyfile(source, target)
    analog = [line for line in ANALOG.read_text().splitlines(keepends=True)
              if not line.lower().startswith(".include")]
    (folder / "analog.spice").write_text("".join(analog))
    (folder / ".spiceinit").write_text(SPICEINIT)

    results = {}
    for deck in ("ldo_sense", "shunt_trip", "power_good", "transistors"):
        shutil.copyfile(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
        text = run(["ngspice", "-b", f"{deck}.sp"], folder / f"{deck}.log", folder, SPICE_TIMEOUT_S)
        results[deck] = read_results(text, deck)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not args.folder or not header or not netlist:
        parser.error("needs a run folder, $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = simulate(folder, Path(header), Path(netlist))
        time, ishunt, us, vddl = read_columns(folder / "trip.txt", 3)
        trip, release = trip_points(time, ishunt, us, vddl)
        vin, vout, rdy, _ = read_columns(folder / "dropout.txt", 3)
        vdrop, vrdy = dropout(vin, vout, rdy)
        params = parameters(results["ldo_sense"], results["shunt_trip"], trip, release, vdrop, vrdy)
        time, vout, pg, vddl = read_columns(folder / "pg.txt", 3)
        params["VPG_RISE_V"], params["VPG_FALL_V"] = power_good_thresholds(time, vout, pg, vddl)
        check_complete(params, declared_parameters(MODEL.read_text()))
        (folder / "model_params.svh").write_text(parameter_text(params))

        transistors = transistor_vin(results["transistors"])

        run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "vin_tb.vvp")]
            + [str(path) for path in MODEL_SOURCES], folder / "iverilog.log", folder, SIM_TIMEOUT_S)
        model = read_model(run(["vvp", "-n", str(folder / "vin_tb.vvp")], folder / "vvp.log",
                               folder, SIM_TIMEOUT_S))
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"vin_transistors_v = {transistors:.6f}")
    print(f"vin_model_v = {model['vin_v']:.6f}")
    print(f"vin_err_pct = {error_pct(model['vin_v'], transistors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
