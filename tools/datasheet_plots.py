#!/usr/bin/env python3
"""The datasheet's plots and noise figures from the runs of make datasheet."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import textwrap

import numpy as np

from spice_raw import RawError, only_plot, vector

ROOT = pathlib.Path(__file__).resolve().parent.parent


# one error for unreadable runs and for figures that can't be made
DataError = RawError


def pick(plot, names, path="raw file"):
    return [vector(plot, name, path) for name in names]


# run folders

def single(pattern, root):
    """The one file that a glob names under root."""
    found = sorted(pathlib.Path(root).glob(pattern))
    if len(found) != 1:
        raise DataError(f"{root}: {len(found)} files match {pattern}, where one is due")
    return found[0]


def printed(log, name):
    """The last value that a log prints as 'name = number'."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not values:
        raise DataError(f"{path}: prints no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DataError(f"{path}: {name} = {values[-1]!r} is no finite number")
    return value


# input line and output

def straight_line(x, y):
    """Slope and offset of the least-squares line of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise DataError("a line needs two or more distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset


def held(setpoint, *vectors):
    """The setpoint of each hold of a staircase and the vectors at the hold's last sample.

    A hold is a run of two or more samples with one setpoint, so samples on the edges between
    holds drop out."""
    setpoint = np.asarray(setpoint, float)
    change = np.nonzero(~np.isclose(setpoint[1:], setpoint[:-1], rtol=0, atol=1e-12))[0]
    starts, ends = np.concatenate(([0], change + 1)), np.concatenate((change, [len(setpoint) - 1]))
    last = ends[ends > starts]
    if len(last) < 2:
        raise DataError(f"{len(last)} holds where a sweep needs two or more")
    return [setpoint[last]] + [np.asarray(values)[last] for values in vectors]


def regulating(current, vout, path):
    """A sweep counts only where VOUT stays in its 2% band."""
    outside = np.abs(vout - 1.8) > 0.036
    if np.any(outside):
        raise DataError(f"{path}: VOUT leaves its 2% band from {current[outside][0] * 1e3:g} mA on")


def input_line(path):
    """Line current (A) and VIN (V) at the end of each hold of an iv_line.raw."""
    plot = only_plot(path)
    current, vin, vout = held(*(np.real(values) for values in pick(plot, ["v(line)", "v(vin)", "v(vout)"], path)))
    regulating(current, vout, path)
    return current, vin


def output_line(path):
    """Load current (A) and VOUT (V) at the end of each hold of an iv_load.raw."""
    plot = only_plot(path)
    current, vout = held(*(np.real(values) for values in pick(plot, ["v(load)", "v(vout)"], path)))
    regulating(current, vout, path)
    return current, vout


# loop gain

def loop_margin(frequency, loop):
    """Crossover (Hz) and phase margin (deg) of a loop gain, or None without a crossing.

    This is the rule of benches/loopgain.ngs, which the tests hold it to on that script's own
    cases: every 0 dB crossing counts, the least margin is kept, and a crossing with the phase
    above zero or a negative real part at the lowest frequency gives -999."""
    frequency, loop = np.real(np.asarray(frequency)), np.asarray(loop, complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise DataError("a loop gain needs two or more points")
    if not np.all(np.isfinite(loop)):
        raise DataError("the loop gain holds a value that is not finite")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossover, margin = None, None
    for index in range(1, len(magnitude)):
        before, after = magnitude[index - 1], magnitude[index]
        if before * after > 0 or before == after:
            continue
        share = before / (before - after)
        this = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
        if crossover is None:
            crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            margin = this
        margin = min(margin, this)
        if this > 180:
            margin = -999.0
    if crossover is not None and np.real(loop[0]) < 0:
        margin = -999.0
    return crossover, margin


CASE_NAME = re.compile(r"lg_cout(?P<cout>[^_]+)_cin(?P<cin>.+)\.raw$")


def loop_cases(folder):
    """Every case that a loop run wrote, each with its capacitors, crossover and margin."""
    cases = []
    for path in sorted(pathlib.Path(folder).glob("lg_cout*_cin*.raw")):
        match = CASE_NAME.search(path.name)
        if not match:
            raise DataError(f"{path}: unreadable case name")
        plot = only_plot(path)
        frequency, loop = pick(plot, ["frequency", "lg_t"], path)
        crossover, margin = loop_margin(frequency, loop)
        cases.append({"path": path, "cout": match["cout"], "cin": match["cin"], "frequency": np.real(frequency),
                      "loop": loop, "crossover": crossover, "margin": margin})
    if not cases:
        raise DataError(f"{folder}: no loop-gain cases")
    return cases


def worst_case(cases):
    """The case with the least margin; a loop that never crosses 0 dB is the worst of all."""
    return min(cases, key=lambda case: -math.inf if case["margin"] is None else case["margin"])


# noise

def integrate_density(frequency, density, low, high):
    """Integral of a power density (unit^2/Hz) from low to high, each segment taken as a power law."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise DataError("a spectrum needs two or more rising frequencies")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise DataError(f"the band {low:g} to {high:g} Hz is not inside the spectrum")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise DataError("a spectrum with a negative or unknown density can't be integrated")
    total = 0.0
    for index in range(1, len(frequency)):
        start, stop = max(frequency[index - 1], low), min(frequency[index], high)
        if stop <= start:
            continue
        f1, f2 = frequency[index - 1], frequency[index]
        s1, s2 = density[index - 1], density[index]
        if s1 <= 0 or s2 <= 0:
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 + slope * ((start + stop) / 2 - f1)) * (stop - start)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(stop / start)
        else:
            total += s1 * f1 / (exponent + 1) * ((stop / f1) ** (exponent + 1) - (start / f1) ** (exponent + 1))
    return total


def noise_generators(plot, path="raw file"):
    """The leaf generators of a noise spectrum plot, name to density in V^2/Hz.

    ngspice lists each device's sum beside its generators (onoise_r1 beside onoise_r1_thermal), so
    only names that no other name extends are kept. Their sum must give onoise_spectrum."""
    total = np.real(vector(plot, "onoise_spectrum", path))
    names = [name for name in plot if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise DataError(f"{path}: no generators in the noise plot; run .noise with a summary count")
    leaves = {}
    for name in names:
        if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names if other != name):
            continue
        leaves[name] = np.real(plot[name])
    added = np.sum(list(leaves.values()), axis=0)
    if not np.allclose(added, total, rtol=1e-6, atol=1e-30):
        raise DataError(f"{path}: the generators do not add up to onoise_spectrum")
    return leaves


def noise_summary(path, bands=((10, 100e3), (10, 10e6)), inside="xdut."):
    """Integrated output noise (uV rms) of a noise spectrum written with sqrnoise set.

    Generators that the models make negative (a fully-on 5 V switch) are left out and listed, since
    their share would only subtract from the others. spectrum_uv keeps them, as ngspice's own total
    does, and negative_share is their summed density against the rest."""
    plot = only_plot(path)
    frequency = np.real(vector(plot, "frequency", path))
    leaves = noise_generators(plot, path)
    negative = {name: values for name, values in leaves.items() if not np.all(np.isfinite(values)) or np.any(values < 0)}
    kept = {name: values for name, values in leaves.items() if name not in negative}
    density = np.sum(list(kept.values()), axis=0)
    own = np.sum([values for name, values in kept.items() if inside in name] or [np.zeros_like(frequency)], axis=0)
    spectrum = np.real(vector(plot, "onoise_spectrum", path))
    summary = {"frequency": frequency, "density": density, "own": own, "negative": sorted(negative), "bands": []}
    for low, high in bands:
        summary["bands"].append({
            "low": low, "high": high,
            "total_uv": math.sqrt(integrate_density(frequency, density, low, high)) * 1e6,
            "own_uv": math.sqrt(integrate_density(frequency, own, low, high)) * 1e6,
            "spectrum_uv": math.sqrt(integrate_density(frequency, spectrum, low, high)) * 1e6,
        })
    removed = sum(np.sum(np.abs(np.nan_to_num(values))) for values in negative.values())
    summary["negative_share"] = removed / np.sum(density) if negative else 0.0
    return summary


# the datasheet's own signoff configuration

LOOP_BENCHES = {"loop_shunt": "stab_shunt", "loop_ldo": "stab_ldo"}
LOOP_SOURCE = re.compile(r"(?m)^(\s*)source benches/loopgain\.ngs\s*$")


def absolute_includes(text, folder):
    """A deck's relative .include lines made absolute from its own folder, so it runs from anywhere."""
    return re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda match: f"{match[1]}{(folder / match[2]).resolve()}", text)


def loop_deck(path):
    """A stability bench that also writes each case's loop gain, lg_t, to a raw file of its own."""
    path = pathlib.Path(path)
    text = path.read_text()
    found = LOOP_SOURCE.findall(text)
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} lines source benches/loopgain.ngs, where one is due")
    text = LOOP_SOURCE.sub(lambda match: f"{match[0]}\n{match[1]}write lg_cout{{$output}}_cin{{$input}}.raw lg_t", text)
    return absolute_includes(text, path.parent)


SLICE_QUIT = re.compile(r"(?m)^(\s*)quit\s*$")


def slice_deck(path):
    """The slice start bench, writing its saved waveforms to slice_start.raw before it quits."""
    path = pathlib.Path(path)
    text = path.read_text()
    found = len(SLICE_QUIT.findall(text))
    if found != 1:
        raise DataError(f"{path}: {found} quit lines, where one is due")
    text = SLICE_QUIT.sub(lambda match: f"{match[1]}write slice_start.raw\n{match[0]}", text)
    return absolute_includes(text, path.parent)


def prepare(folder):
    """Write the loop decks and the configuration that runs them, with benches/iv.sp, under signoff sim."""
    folder = pathlib.Path(folder).resolve()
    (folder / "decks").mkdir(parents=True, exist_ok=True)
    lines = [
        "# Written by tools/datasheet_plots.py for make datasheet, and not a sign-off configuration.",
        'include = "signoff/weave_shunt.toml"',
        'name = "datasheet"',
        "",
        "[[bench]]",
        'name = "iv"',
        'deck = "benches/iv.sp"',
    ]
    for name, bench in LOOP_BENCHES.items():
        deck = folder / "decks" / f"{bench}.sp"
        deck.write_text(loop_deck(ROOT / "benches" / f"{bench}.sp"))
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck.relative_to(ROOT)}"']
    deck = folder / "decks" / "slice_start.sp"
    deck.write_text(slice_deck(ROOT / "benches/slice_start.sp"))
    lines += ["", "[[bench]]", 'name = "slice_timing"', f'deck = "{deck.relative_to(ROOT)}"', "minutes = 60"]
    config = folder / "datasheet.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


# plots

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#1f5fa8", "slow_cold": "#2a9d8f", "fast_hot": "#d1495b"}
SIZE_LIMIT = 150_000


def figure(rows=1, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    fig, axes = pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=rows > 1, squeeze=False)
    return fig, [row[0] for row in axes]


def finish(fig, title, source, path):
    """Title, a caption naming the run, and a PNG that must stay under the size limit."""
    import matplotlib.pyplot as pyplot
    caption = textwrap.wrap(source, 125)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, "\n".join(caption), fontsize=6.5, color="#444444", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 + 0.11 * len(caption) / fig.get_figheight(), 1, 1))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    pyplot.close(fig)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise DataError(f"{path}: {size} bytes, over {SIZE_LIMIT}")
    return path


def plot_input_line(runs, path, source):
    """VIN against line current, one line for each corner's iv_line.raw, and the target line."""
    fig, (axis,) = figure()
    current = np.linspace(4e-3, 16e-3, 2)
    axis.plot(current * 1e3, 2.2 + 100 * current, color="black", linestyle="--", linewidth=1, label="2.2 V + 100 ohm x Iin")
    fits = {}
    for corner, raw in runs.items():
        line, vin = input_line(raw)
        slope, offset = straight_line(line, vin)
        fits[corner] = (slope, offset)
        axis.plot(line * 1e3, vin, color=COLOURS.get(corner), label=f"{corner}: {offset:.3f} V + {slope:.1f} ohm x Iin")
    axis.set_xlabel("line current Iin (mA)")
    axis.set_ylabel("VIN (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(fig, "Input line at 2 mA load", source, path)
    return fits


def plot_output_load(runs, path, source):
    """VOUT against load, one line for each corner's iv_load.raw, with the end-to-end slope."""
    fig, (axis,) = figure()
    slopes = {}
    for corner, raw in runs.items():
        load, vout = output_line(raw)
        slopes[corner] = (vout[0] - vout[-1]) / (load[-1] - load[0])
        axis.plot(load * 1e3, vout, color=COLOURS.get(corner), marker=".", markersize=3,
                  label=f"{corner}: {vout[0]:.4f} V at no load, {slopes[corner]:.2f} ohm to {load[-1] * 1e3:g} mA")
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(fig, "Output against load at 12 mA input", source, path)
    return slopes


def waveforms(raw, names):
    plot = only_plot(raw)
    time = np.real(vector(plot, "time", raw))
    return time, [np.real(values) for values in pick(plot, names, raw)]


def plot_load_step(raw, path, source):
    time, (vout, vin) = waveforms(raw, ["v(vout)", "v(vin)"])
    fig, (upper, lower) = figure(2, 4.4)
    window = (time >= 30e-6) & (time <= 80e-6)
    upper.plot(time[window] * 1e6, vout[window] * 1e3, color=COLOURS["tt"])
    upper.set_ylabel("VOUT (mV)")
    lower.plot(time[window] * 1e6, vin[window], color="#555555")
    lower.set_ylabel("VIN (V)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        for edge in (40, 60):
            axis.axvspan(edge, edge + 1, color="#f4a261", alpha=0.3, linewidth=0)
    upper.text(0.99, 0.05, "load 1 to 9 mA at 40 us and back at 60 us, 1 us edges (shaded)", transform=upper.transAxes,
               ha="right", va="bottom", fontsize=7)
    finish(fig, "Load step at 12 mA input, tt", source, path)


def plot_startup(raw, path, source):
    time, (vin, vout, rdy, pass_en) = waveforms(raw, ["v(vin)", "v(vout)", "v(rdy)", "v(xdut.pass_en)"])
    fig, (upper, lower) = figure(2, 4.4)
    upper.plot(time * 1e6, vin, color="#555555", label="VIN")
    upper.plot(time * 1e6, vout, color=COLOURS["tt"], label="VOUT")
    upper.axhspan(1.764, 1.836, color=COLOURS["tt"], alpha=0.15, linewidth=0, label="VOUT within 2%")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="lower right")
    lower.plot(time * 1e6, rdy, color="#2a9d8f", label="RDY")
    lower.plot(time * 1e6, pass_en, color="#d1495b", label="PASS_EN")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7, loc="center right")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.axvline(20, color="black", linewidth=0.8, linestyle=":")
    finish(fig, "Start-up: line ramped to 12 mA in 10 us, EN at 20 us, 10 mA load, tt", source, path)


def first_rise(time, values, level, name):
    """Time of the first rising crossing of level, interpolated between the two points around it."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        raise DataError(f"{name} never rises through {level:g} V")
    index = above[0]
    if index == 0:
        raise DataError(f"{name} is already above {level:g} V at the start")
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def slice_edges(raw):
    """Each domain's enable and PG rise and the rise of DONE, at half of module 0's VDDL at the end."""
    names = [f"v(xslice.domain_en{domain})" for domain in range(4)] + [f"v(pg{domain})" for domain in range(4)]
    time, values = waveforms(raw, ["v(xslice.vddl0)", "v(done)"] + names)
    level = values[0][-1] / 2
    edges = {"done": first_rise(time, values[1], level, "DONE")}
    for domain in range(4):
        edges[f"enable{domain}"] = first_rise(time, values[2 + domain], level, f"DOMAIN_EN{domain}")
        edges[f"pg{domain}"] = first_rise(time, values[6 + domain], level, f"PG{domain}")
    return edges


def plot_slice_start(raw, path, source):
    """VIN and the four domains, then each domain's enable and PG as logic traces, with DONE."""
    names = ["v(vin)"] + [f"v(vout{domain})" for domain in range(4)]
    names += [f"v(xslice.domain_en{domain})" for domain in range(4)] + [f"v(pg{domain})" for domain in range(4)]
    names += ["v(done)", "v(xslice.vddl0)"]
    time, values = waveforms(raw, names)
    edges = slice_edges(raw)
    vin, vouts, enables, goods, done, vddl = values[0], values[1:5], values[5:9], values[9:13], values[13], values[14]
    colours = ["#1f5fa8", "#2a9d8f", "#e9c46a", "#d1495b"]
    fig, (upper, lower) = figure(2, 5.2)
    microseconds = time * 1e6
    upper.plot(microseconds, vin, color="#555555", label="VIN")
    for domain, vout in enumerate(vouts):
        upper.plot(microseconds, vout, color=colours[domain], label=f"VOUT{domain}")
    upper.axhspan(1.764, 1.836, color="#999999", alpha=0.2, linewidth=0)
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="lower right", ncol=5)
    scale = vddl[-1]
    for domain in range(4):
        base = 2 * (3 - domain) + 2.2
        lower.plot(microseconds, base + 0.8 * enables[domain] / scale, color=colours[domain], linewidth=1.2)
        lower.plot(microseconds, base - 1 + 0.8 * goods[domain] / scale, color=colours[domain], linewidth=1.2, linestyle="--")
        lower.text(microseconds[-1], base + 0.4, f" EN{domain}", fontsize=6.5, va="center")
        lower.text(microseconds[-1], base - 0.6, f" PG{domain}", fontsize=6.5, va="center")
    lower.plot(microseconds, 0.8 * done / scale, color="black", linewidth=1.2)
    lower.text(microseconds[-1], 0.4, " DONE", fontsize=6.5, va="center")
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    finish(fig, "Sequenced start of the slice, 48 mA line, domain loads 8, 5, 2 and 0 mA, tt", source, path)
    return edges


def plot_loops(runs, path, title, source):
    """Magnitude and phase of each run's worst case, the run's other cases in grey."""
    fig, (magnitude, phase) = figure(2, 4.8)
    worst = {}
    for label, cases in runs.items():
        case = worst_case(cases)
        worst[label] = case
        for other in cases:
            if other is not case:
                magnitude.semilogx(other["frequency"], 20 * np.log10(np.abs(other["loop"])), color="#cccccc", linewidth=0.6)
                phase.semilogx(other["frequency"], np.degrees(np.unwrap(np.angle(other["loop"]))), color="#cccccc", linewidth=0.6)
        colour = COLOURS.get(label.split()[0])
        if case["margin"] is None:
            text = "no 0 dB crossing"
        else:
            text = f"{case['margin']:.1f} deg at {case['crossover'] / 1e6:.2f} MHz"
        name = f"{label}, Cin {case['cin']}F, Cout {case['cout']}F: {text}"
        magnitude.semilogx(case["frequency"], 20 * np.log10(np.abs(case["loop"])), color=colour, label=name)
        phase.semilogx(case["frequency"], np.degrees(np.unwrap(np.angle(case["loop"]))), color=colour)
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6.5, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    finish(fig, title, source, path)
    return worst


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def plot_noise(summary, path, source):
    fig, (axis,) = figure()
    frequency = summary["frequency"]
    axis.loglog(frequency, np.sqrt(summary["density"]) * 1e9, color=COLOURS["tt"], label="VOUT, all sources")
    axis.loglog(frequency, np.sqrt(summary["own"]) * 1e9, color="#d1495b", linestyle="--", label="the macro's own devices")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    bands = "\n".join(f"{hertz(band['low'])} to {hertz(band['high'])}: {band['total_uv']:.1f} uV rms"
                       for band in summary["bands"])
    axis.text(0.98, 0.95, bands, transform=axis.transAxes, ha="right", va="top", fontsize=7)
    axis.legend(fontsize=7, loc="lower left")
    finish(fig, ".noise estimate of the output, 12 mA input, 5 mA load, tt", source, path)


# make datasheet

def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                          capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise DataError(f"git names no commit: {done.stderr.strip()}")
    return done.stdout.strip()


def loop_run(folder, bench, tolerance=0.5):
    """The cases of one signoff sim run of a loop bench, whose worst margin must match the bench's own."""
    log = single(f"spec/{bench}/*/run.log", folder)
    cases = loop_cases(log.parent)
    expected = printed(log, "pm_deg")
    found = worst_case(cases)["margin"]
    if found is None or abs(found - expected) > tolerance:
        raise DataError(f"{log.parent}: worst margin {found} from the raw files against pm_deg = {expected}")
    return cases


def make_plots(runs, doc):
    runs, doc = pathlib.Path(runs), pathlib.Path(doc)
    at = f"make datasheet at {commit()}"
    extracted = "analog blocks with the extracted core and PASS_EN held high"
    figures = {}

    lines = {corner: single(f"iv/{corner}/spec/iv/*/iv_line.raw", runs) for corner in CORNERS}
    fits = plot_input_line(lines, doc / "datasheet_input_line.png",
                           f"benches/iv.sp by signoff sim at {', '.join(CORNERS)}, {extracted}; {at}")
    for corner, (slope, offset) in fits.items():
        figures[f"line_slope_ohm_{corner}"] = slope
        figures[f"line_offset_v_{corner}"] = offset

    loads = {corner: single(f"iv/{corner}/spec/iv/*/iv_load.raw", runs) for corner in CORNERS}
    slopes = plot_output_load(loads, doc / "datasheet_output_load.png",
                              f"benches/iv.sp by signoff sim at {', '.join(CORNERS)}, {extracted}; {at}")
    for corner, slope in slopes.items():
        figures[f"output_ohm_{corner}"] = slope

    schematic = "schematic netlists, tools/run_deck.py"
    plot_load_step(runs / "tran/loadstep.raw", doc / "datasheet_load_step.png", f"benches/loadstep.sp at tt, {schematic}; {at}")
    plot_startup(runs / "tran/startup.raw", doc / "datasheet_startup.png",
                 f"benches/startup.sp at tt with iload=0.01, {schematic}; {at}")

    slice_raw = single("slice_timing/tt/spec/slice_timing/*/slice_start.raw", runs)
    edges = plot_slice_start(slice_raw, doc / "datasheet_slice_start.png",
                             f"benches/slice_start.sp by signoff sim at tt, MODE 0, schematic cells, extracted core; {at}")
    for name, seconds in edges.items():
        figures[f"slice_{name}_us"] = seconds * 1e6

    shunt = {"slow_cold 12 mA in, 10 mA load": loop_run(runs / "loop_shunt/slow_cold", "loop_shunt")}
    ldo = {"slow_cold 16 mA in, 10 mA load": loop_run(runs / "loop_ldo/slow_cold", "loop_ldo"),
           "fast_hot 4 mA in, no load": loop_run(runs / "loop_ldo/fast_hot", "loop_ldo")}
    grey = "grey: the run's other input and output capacitors"
    for name, runs_of_loop, bench in (("shunt", shunt, "stab_shunt"), ("ldo", ldo, "stab_ldo")):
        worst = plot_loops(runs_of_loop, doc / f"datasheet_loop_{name}.png",
                           f"{'Shunt' if name == 'shunt' else 'LDO'} loop gain, worst cases",
                           f"benches/{bench}.sp by signoff sim, extracted core; {grey}; {at}")
        for label, case in worst.items():
            key = f"pm_{name}_{label.split()[0]}_{label.split()[1]}ma"
            figures[key + "_deg"] = case["margin"]
            figures[key + "_crossover_mhz"] = case["crossover"] / 1e6

    noise_log = runs / "noise/noise.log"
    summary = noise_summary(runs / "noise/noise.raw")
    plot_noise(summary, doc / "datasheet_noise.png",
               f"benches/noise.sp at tt, schematic netlists, ngspice .noise without KLU, PASS_EN held high; {at}")
    for band, name in zip(summary["bands"], ("100k", "10meg")):
        figures[f"noise_{name}_uv"] = band["total_uv"]
        figures[f"noise_{name}_own_uv"] = band["own_uv"]
        from_ngspice = printed(noise_log, f"noise_{name}_uv")
        if abs(band["spectrum_uv"] / from_ngspice - 1) > 0.01:
            raise DataError(f"{noise_log}: noise_{name}_uv = {from_ngspice} against {band['spectrum_uv']:.4g} from the spectrum")
    for name in ("res_high_ratio", "res_xhigh_ratio"):
        figures[name] = printed(noise_log, name)
    figures["noise_negative_share"] = summary["negative_share"]
    return figures, summary["negative"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    prepare_command = commands.add_parser("prepare", help="write the loop decks and the configuration for signoff sim")
    prepare_command.add_argument("folder", type=pathlib.Path)
    plots_command = commands.add_parser("plots", help="draw the plots from the runs")
    plots_command.add_argument("--runs", type=pathlib.Path, default=ROOT / "build/datasheet")
    plots_command.add_argument("--doc", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()
    try:
        if args.command == "prepare":
            print(prepare(args.folder))
            return 0
        figures, negative = make_plots(args.runs, args.doc)
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in negative:
        print(f"negative generator left out: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
