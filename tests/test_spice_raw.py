import struct
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import spice_raw  # noqa: E402

LINE = ROOT / "tests/cases/datasheet_line_raw.txt"


def header(plotname, flags, names, points):
    lines = ["Title: * case", "Date: none", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    return "\n".join(lines) + "\n"


def test_an_ascii_plot_gives_its_vectors_and_kinds():
    plot = spice_raw.only_plot(LINE)
    assert list(plot) == ["time", "v(line)", "v(vin)", "v(vout)"]
    assert plot.kinds["time"] == "time" and plot.kinds["v(vin)"] == "voltage"
    current = spice_raw.vector(plot, "V(LINE)")
    assert current[0] == pytest.approx(4e-3) and current[-1] == pytest.approx(16e-3)
    assert spice_raw.vector(plot, "v(vin)")[-1] == pytest.approx(2.35 + 95 * 16e-3)


def test_binary_plots_real_then_complex_in_one_file(tmp_path):
    real = header("Transient Analysis", "real", [("time", "time"), ("v(a)", "voltage"), ("i(v1)", "current")], 2)
    complex_ = header("AC Analysis", "complex", [("frequency", "frequency"), ("lg_t", "voltage")], 2)
    path = tmp_path / "two.raw"
    path.write_bytes(real.encode() + b"Binary:\n" + struct.pack("<6d", 0, 1.5, -2e-3, 1e-6, 3.5, 4e-3)
                     + complex_.encode() + b"Binary:\n" + struct.pack("<8d", 10, 0, 2, -1, 100, 0, 0.5, 0.25))
    first, second = spice_raw.read_raw(path)
    assert first.name == "Transient Analysis" and second.name == "AC Analysis"
    assert list(first["v(a)"]) == [1.5, 3.5] and list(first["i(v1)"]) == [-2e-3, 4e-3]
    assert first.kinds["i(v1)"] == "current"
    assert list(second["lg_t"]) == [2 - 1j, 0.5 + 0.25j]
    with pytest.raises(spice_raw.RawError, match="2 plots"):
        spice_raw.only_plot(path)


def test_an_absent_vector_fails():
    with pytest.raises(spice_raw.RawError, match="no vector v\\(load\\)"):
        spice_raw.vector(spice_raw.only_plot(LINE), "v(load)")


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("No. Points: 10", "No. Points: 11"), "fields of values"),
    (lambda text: text.replace("No. Variables: 4", "No. Variables: many"), "unreadable count"),
    (lambda text: text.replace("3.300000000000000e+00", "3.3x"), "unreadable value"),
    (lambda text: text.replace("Plotname:", "Plot name:"), "unexpected header line"),
    (lambda text: text.split("Values:")[0], "header ends early"),
])
def test_a_garbled_file_fails(tmp_path, damage, words):
    garbled = tmp_path / "garbled.raw"
    text = damage(LINE.read_text())
    assert text != LINE.read_text()
    garbled.write_text(text)
    with pytest.raises(spice_raw.RawError, match=words):
        spice_raw.read_raw(garbled)


def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(spice_raw.RawError, match="missing"):
        spice_raw.read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("\n")
    with pytest.raises(spice_raw.RawError, match="empty"):
        spice_raw.read_raw(tmp_path / "empty.raw")


def test_a_short_binary_plot_fails(tmp_path):
    path = tmp_path / "short.raw"
    text = header("Transient Analysis", "real", [("time", "time"), ("v(a)", "voltage")], 3)
    path.write_bytes(text.encode() + b"Binary:\n" + np.arange(5, dtype="<f8").tobytes())
    with pytest.raises(spice_raw.RawError, match="bytes"):
        spice_raw.read_raw(path)
