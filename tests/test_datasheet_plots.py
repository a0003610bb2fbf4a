import math
import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as sheet  # noqa: E402

LINE = ROOT / "tests/cases/datasheet_line_raw.txt"


def write_raw(path, vectors, plotname="Noise Spectral Density Curves"):
    """An ASCII raw file of real or complex vectors, the first one the scale."""
    is_complex = any(np.iscomplexobj(values) for values in vectors.values())
    points = len(next(iter(vectors.values())))
    lines = [f"Title: * {path.stem}", "Date: -", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for index, values in enumerate(vectors.values()):
            value = complex(values[point])
            text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value.real:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_loop(frequency, gain=1000, first=1e3, second=1e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain=1000, first=1e3, second=1e6):
    grid = np.logspace(0, 9, 900001)
    loop = two_pole_loop(grid, gain, first, second)
    crossing = np.argmax(np.abs(loop) < 1)
    return grid[crossing], 180 + np.angle(loop[crossing], deg=True)


# input line

def test_the_known_line_gives_its_slope_and_offset():
    current, vin = sheet.input_line(LINE)
    assert list(current * 1e3) == pytest.approx([4, 7, 10, 13, 16])
    slope, offset = sheet.straight_line(current, vin)
    assert slope == pytest.approx(95, rel=1e-9)
    assert offset == pytest.approx(2.35, rel=1e-9)


def test_each_hold_is_read_at_its_end():
    setpoint = [0, 0, 0.4, 1, 1, 1, 1.6, 2, 2]
    values = [9, 1, 9, 9, 9, 2, 9, 9, 3]
    levels, ends = sheet.held(setpoint, values)
    assert list(levels) == [0, 1, 2] and list(ends) == [1, 2, 3]
    with pytest.raises(sheet.DataError, match="holds"):
        sheet.held([0, 0.5, 1, 1], [1, 2, 3, 4])


def test_the_output_line_needs_its_load_vector():
    with pytest.raises(sheet.DataError, match="v\\(load\\)"):
        sheet.output_line(LINE)


def test_the_output_plot_takes_the_drop_as_a_positive_resistance(tmp_path):
    load = np.repeat(np.linspace(0, 10e-3, 21), 2)
    raw = write_raw(tmp_path / "iv_load.raw", {"time": np.arange(42) * 10e-6, "v(load)": load,
                                               "v(vout)": 1.813 - 0.6 * load}, "Transient Analysis")
    slopes = sheet.plot_output_load({"tt": raw}, tmp_path / "load.png", "test case")
    assert slopes == {"tt": pytest.approx(0.6)}


def test_a_sweep_that_stops_regulating_fails(tmp_path):
    dropped = tmp_path / "dropped.raw"
    text = LINE.read_text().split("\n")
    text[text.index(" 7\t1.200000000000000e-04") + 3] = "\t1.700000000000000e+00"
    dropped.write_text("\n".join(text))
    with pytest.raises(sheet.DataError, match="from 13 mA on"):
        sheet.input_line(dropped)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(sheet.DataError, match="missing"):
        sheet.input_line(tmp_path / "absent.raw")


def test_an_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_text("\n")
    with pytest.raises(sheet.DataError, match="empty"):
        sheet.input_line(tmp_path / "empty.raw")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("3.300000000000000e+00", "3.3x"),
    lambda text: text.replace("No. Points: 10", "No. Points: 11"),
    lambda text: text.replace("No. Variables: 4", "No. Variables: many"),
    lambda text: text.replace("\t2\tv(vin)\tvoltage", "v(vin)"),
    lambda text: text[:len(text) // 2],
])
def test_a_garbled_file_fails(tmp_path, damage):
    garbled = tmp_path / "garbled.raw"
    text = damage(LINE.read_text())
    assert text != LINE.read_text()
    garbled.write_text(text)
    with pytest.raises(sheet.DataError):
        sheet.input_line(garbled)


def test_a_short_binary_file_fails(tmp_path):
    header = LINE.read_text().split("Values:")[0] + "Binary:\n"
    current = np.repeat(np.linspace(4e-3, 16e-3, 5), 2)
    table = np.column_stack([np.arange(10) * 1e-5, current, 2.35 + 95 * current, np.full(10, 1.81)])
    values = table.astype("<f8").tobytes()
    whole = tmp_path / "whole.raw"
    whole.write_bytes(header.encode() + values)
    assert sheet.straight_line(*sheet.input_line(whole)) == (pytest.approx(95), pytest.approx(2.35))
    short = tmp_path / "short.raw"
    short.write_bytes(header.encode() + values[:-8])
    with pytest.raises(sheet.DataError, match="bytes"):
        sheet.input_line(short)


def test_the_input_line_plot_stays_small(tmp_path):
    png = tmp_path / "line.png"
    fits = sheet.plot_input_line({"tt": LINE}, png, "test case")
    assert fits["tt"] == (pytest.approx(95), pytest.approx(2.35))
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < sheet.SIZE_LIMIT


# loop gain

def test_the_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 321)
    crossover, margin = sheet.loop_margin(frequency, two_pole_loop(frequency))
    expected_crossover, expected_margin = two_pole_margin()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def resonant_loop(frequency):
    """A one-pole loop with a parallel tank above its crossover, which brings it back over 0 dB."""
    s = 2j * np.pi * frequency
    tank = s * 1e-6 / (1 + s * s * 1e-6 * 2.533e-12)
    load = 1e6 / (1 + s * 1e6 * 1e-12)
    return 1000 / (1 + s / (2 * np.pi * 10e3)) * (1 + 200 * tank / (31416 + tank)) * load / (load + 20e3)


def test_a_later_crossing_with_less_margin_sets_the_margin():
    dense = np.logspace(1, 10, 900001)
    loop = resonant_loop(dense)
    above = np.abs(loop) >= 1
    edges = np.nonzero(above[1:] != above[:-1])[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margins = [180 + phase[index] for index in edges]
    assert len(margins) == 3 and min(margins) < margins[0] - 20
    frequency = np.logspace(1, 10, 9001)
    crossover, margin = sheet.loop_margin(frequency, resonant_loop(frequency))
    assert crossover == pytest.approx(dense[edges[0]], rel=0.01)
    assert margin == pytest.approx(min(margins), abs=1.0)


def test_a_loop_without_crossing_has_no_margin():
    frequency = np.logspace(1, 9, 321)
    assert sheet.loop_margin(frequency, two_pole_loop(frequency, gain=0.5)) == (None, None)


def test_positive_feedback_gives_no_margin():
    frequency = np.logspace(1, 9, 321)
    assert sheet.loop_margin(frequency, -two_pole_loop(frequency))[1] == -999


KNOWN = (ROOT / "tests/cases/loopgain_known.sp").read_text()
RESONANT = (ROOT / "tests/cases/loopgain_resonant.sp").read_text()
SOURCE = "source benches/loopgain.ngs"


def both_margins(ngspice, tmp_path, deck, cases):
    """(crossover, margin) of each case as loopgain.ngs prints it, and loop_margin's on the lg_t that it wrote.

    cases names each raw file in the order that the deck runs them; {$capacitance} is the known
    deck's loop variable."""
    assert deck.count(SOURCE) == 1
    name = "lg_{$capacitance}.raw" if len(cases) > 1 else f"{cases[0]}.raw"
    log = ngspice(deck.replace(SOURCE, f"{SOURCE}\n  write {name} lg_t"))
    printed_fc = [float(value) for value in re.findall(r"(?m)^lg_fc = (\S+)", log)]
    printed_pm = [float(value) for value in re.findall(r"(?m)^lg_pm = (\S+)", log)]
    assert len(printed_fc) == len(printed_pm) == len(cases), log[-2000:]
    ours = []
    for case in cases:
        raw = tmp_path / f"{case}.raw"
        ours.append(sheet.loop_margin(*sheet.pick(sheet.only_plot(raw), ["frequency", "lg_t"], raw)))
    return list(zip(printed_fc, printed_pm)), ours


@pytest.mark.parametrize("deck, cases", [
    (KNOWN, ["lg_10p", "lg_100p"]),
    (KNOWN.replace("foreach capacitance 10p 100p", "foreach capacitance 100p 10p"), ["lg_100p", "lg_10p"]),
    (RESONANT, ["lg_resonant"]),
    (KNOWN.replace("eout drive 0 pole 0 -1", "eout drive 0 pole 0 1"), ["lg_10p", "lg_100p"]),
], ids=["known", "known reversed", "resonant", "flipped sign"])
def test_the_margin_is_that_of_the_loop_script(ngspice, tmp_path, deck, cases):
    printed, ours = both_margins(ngspice, tmp_path, deck, cases)
    for (printed_fc, printed_pm), (crossover, margin) in zip(printed, ours):
        assert crossover == pytest.approx(printed_fc, rel=1e-4)
        assert margin == pytest.approx(printed_pm, abs=1e-3)


def test_no_crossing_in_the_loop_script_is_no_crossing_here(ngspice, tmp_path):
    printed, ours = both_margins(ngspice, tmp_path, KNOWN.replace(".param a0=1000", ".param a0=0.5"), ["lg_10p", "lg_100p"])
    assert printed == [(-1, -820), (-1, -820)]
    assert ours == [(None, None), (None, None)]


@pytest.mark.parametrize("order", [(0.2e6, 5e6), (5e6, 0.2e6)])
def test_the_worst_case_is_taken_in_either_order(tmp_path, order):
    frequency = np.logspace(1, 9, 321)
    for capacitor, second in zip(("100p", "4.7n"), order):
        write_raw(tmp_path / f"lg_cout2.2n_cin{capacitor}.raw",
                  {"frequency": frequency.astype(complex), "lg_t": two_pole_loop(frequency, second=second)}, "AC Analysis")
    worst = sheet.worst_case(sheet.loop_cases(tmp_path))
    assert worst["cin"] == ("100p" if order[0] < order[1] else "4.7n")
    assert worst["margin"] == pytest.approx(two_pole_margin(second=min(order))[1], abs=0.5)


def test_a_loop_run_must_agree_with_its_bench(tmp_path):
    run = tmp_path / "spec/loop_shunt/slow_cold"
    run.mkdir(parents=True)
    frequency = np.logspace(1, 9, 321)
    write_raw(run / "lg_cout2.2n_cin1n.raw", {"frequency": frequency.astype(complex), "lg_t": two_pole_loop(frequency)}, "AC Analysis")
    margin = two_pole_margin()[1]
    (run / "run.log").write_text(f"pm_deg = {margin:.4f}\n")
    assert len(sheet.loop_run(tmp_path, "loop_shunt")) == 1
    (run / "run.log").write_text(f"pm_deg = {margin - 5:.4f}\n")
    with pytest.raises(sheet.DataError, match="pm_deg"):
        sheet.loop_run(tmp_path, "loop_shunt")


def test_the_loop_deck_writes_each_case():
    deck = sheet.loop_deck(ROOT / "benches/stab_shunt.sp")
    lines = deck.splitlines()
    source = lines.index("    source benches/loopgain.ngs")
    assert lines[source + 1] == "    write lg_cout{$output}_cin{$input}.raw lg_t"
    assert f".include {ROOT / 'benches/common.spice'}" in lines


def test_a_bench_without_the_loop_script_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text((ROOT / "benches/stab_ldo.sp").read_text().replace("source benches/loopgain.ngs", ""))
    with pytest.raises(sheet.DataError, match="loopgain"):
        sheet.loop_deck(bench)


# noise

def test_a_flat_and_a_falling_density_integrate_exactly():
    frequency = np.logspace(1, 7, 121)
    flat = np.full_like(frequency, 1e-16)
    assert sheet.integrate_density(frequency, flat, 10, 100e3) == pytest.approx(1e-16 * (100e3 - 10), rel=1e-9)
    assert sheet.integrate_density(frequency, flat, 10, 10e6) == pytest.approx(1e-16 * (10e6 - 10), rel=1e-9)
    falling = 1e-12 / frequency
    assert sheet.integrate_density(frequency, falling, 10, 10e6) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1, 100e3), (10, 20e6), (100e3, 10)])
def test_a_band_outside_the_spectrum_fails(low, high):
    frequency = np.logspace(1, 7, 121)
    with pytest.raises(sheet.DataError):
        sheet.integrate_density(frequency, np.ones_like(frequency), low, high)


def noise_case(path, negative=0.0, offset=0.0):
    frequency = np.logspace(1, 7, 121)
    own = np.full_like(frequency, 9e-16)
    reference = np.full_like(frequency, 7e-16)
    switch = np.full_like(frequency, -negative)
    vectors = {
        "frequency": frequency,
        "onoise_spectrum": own + reference + switch + offset,
        "onoise_r.xdut.xr1.rbody": own,
        "onoise_r.xdut.xr1.rbody_thermal": own,
        "onoise_rref": reference,
        "onoise_rref_thermal": reference,
        "onoise.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5": switch,
        "onoise.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.id": switch,
    }
    return write_raw(path, vectors)


def test_the_noise_figures_of_a_known_spectrum(tmp_path):
    summary = sheet.noise_summary(noise_case(tmp_path / "noise.raw"))
    narrow, wide = summary["bands"]
    assert narrow["total_uv"] == pytest.approx(math.sqrt(16e-16 * (100e3 - 10)) * 1e6, rel=1e-6)
    assert wide["total_uv"] == pytest.approx(math.sqrt(16e-16 * (10e6 - 10)) * 1e6, rel=1e-6)
    assert wide["own_uv"] == pytest.approx(math.sqrt(9e-16 * (10e6 - 10)) * 1e6, rel=1e-6)
    assert summary["negative"] == []


def test_a_negative_generator_is_left_out_and_named(tmp_path):
    summary = sheet.noise_summary(noise_case(tmp_path / "noise.raw", negative=1e-16))
    assert summary["negative"] == ["onoise.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.id"]
    assert summary["bands"][1]["total_uv"] == pytest.approx(math.sqrt(16e-16 * (10e6 - 10)) * 1e6, rel=1e-6)
    assert summary["bands"][1]["spectrum_uv"] == pytest.approx(math.sqrt(15e-16 * (10e6 - 10)) * 1e6, rel=1e-6)
    assert summary["negative_share"] == pytest.approx(1 / 16)


def test_a_spectrum_that_goes_negative_fails(tmp_path):
    with pytest.raises(sheet.DataError, match="negative"):
        sheet.noise_summary(noise_case(tmp_path / "noise.raw", negative=20e-16))


def test_generators_that_miss_the_total_fail(tmp_path):
    with pytest.raises(sheet.DataError, match="add up"):
        sheet.noise_summary(noise_case(tmp_path / "noise.raw", offset=1e-17))


def test_a_spectrum_without_generators_fails(tmp_path):
    frequency = np.logspace(1, 7, 121)
    path = write_raw(tmp_path / "noise.raw", {"frequency": frequency, "onoise_spectrum": np.ones_like(frequency)})
    with pytest.raises(sheet.DataError, match="generators"):
        sheet.noise_summary(path)


def test_a_log_without_the_figure_fails(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("noise_100k_uv = 2.3e+01\nnoise_10meg_uv = nan-ish\n")
    assert sheet.printed(log, "noise_100k_uv") == pytest.approx(23)
    with pytest.raises(sheet.DataError):
        sheet.printed(log, "noise_10meg_uv")
    with pytest.raises(sheet.DataError):
        sheet.printed(log, "res_high_ratio")


# slice start

def slice_raw(path, enables=(10, 30, 50, 70), goods=(20, 40, 60, 80), done=81, vddl=1.5):
    """Logic edges at the given microseconds on a 5 ns grid, VDDL steady."""
    time = np.linspace(0, 100e-6, 20001)
    step = lambda at: np.where(time >= at * 1e-6, vddl, 0.0)
    vectors = {"time": time, "v(vin)": np.full_like(time, 3.4), "v(done)": step(done), "v(xslice.vddl0)": np.full_like(time, vddl)}
    for domain in range(4):
        vectors[f"v(vout{domain})"] = np.where(time >= goods[domain] * 1e-6, 1.8, 0.0)
        vectors[f"v(xslice.domain_en{domain})"] = step(enables[domain])
        vectors[f"v(pg{domain})"] = step(goods[domain])
    return write_raw(path, vectors, plotname="Transient Analysis")


def test_the_slice_edges_are_read_where_they_rise(tmp_path):
    edges = sheet.slice_edges(slice_raw(tmp_path / "slice.raw", enables=(12, 31, 55, 70), goods=(25, 47, 66, 90), done=91))
    assert [edges[f"enable{domain}"] * 1e6 for domain in range(4)] == pytest.approx([12, 31, 55, 70], abs=6e-3)
    assert [edges[f"pg{domain}"] * 1e6 for domain in range(4)] == pytest.approx([25, 47, 66, 90], abs=6e-3)
    assert edges["done"] * 1e6 == pytest.approx(91, abs=6e-3)


def test_a_domain_that_never_rises_fails(tmp_path):
    raw = slice_raw(tmp_path / "slice.raw", goods=(20, 40, 60, 200), done=200)
    with pytest.raises(sheet.DataError, match="never rises"):
        sheet.slice_edges(raw)


def test_the_slice_run_needs_its_enables(tmp_path):
    raw = slice_raw(tmp_path / "slice.raw")
    text = raw.read_text().replace("v(xslice.domain_en2)", "v(other)")
    raw.write_text(text)
    with pytest.raises(sheet.DataError, match="domain_en2"):
        sheet.slice_edges(raw)


def test_the_slice_plot_stays_small(tmp_path):
    png = tmp_path / "slice.png"
    edges = sheet.plot_slice_start(slice_raw(tmp_path / "slice.raw"), png, "test case")
    assert edges["done"] * 1e6 == pytest.approx(81, abs=6e-3)
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < sheet.SIZE_LIMIT


def test_the_slice_deck_writes_its_waveforms_before_it_quits(tmp_path):
    bench = tmp_path / "slice_start.sp"
    bench.write_text("* test deck\n.include common.spice\n.control\nrun\nquit\n.endc\n.end\n")
    lines = sheet.slice_deck(bench).splitlines()
    assert lines[lines.index("quit") - 1] == "write slice_start.raw"
    assert f".include {tmp_path / 'common.spice'}" in lines
    bench.write_text("* no quit\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(sheet.DataError, match="quit"):
        sheet.slice_deck(bench)
