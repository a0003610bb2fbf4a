import struct
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import device_stress  # noqa: E402

HEADER = """Title: * case
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: {count}
No. Points: {points}
Variables:
\t0\ttime\ttime
{variables}
"""


def write_raw(path, names, rows, binary=False, kinds=None):
    kinds = kinds or ["voltage"] * len(names)
    variables = "\n".join(f"\t{index + 1}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds)))
    text = HEADER.format(count=len(names) + 1, points=len(rows), variables=variables)
    if binary:
        values = [value for row in rows for value in row]
        path.write_bytes((text + "Binary:\n").encode() + struct.pack(f"<{len(values)}d", *values))
    else:
        body = "".join(f" {index}\t{row[0]}\n" + "".join(f"\t{value}\n" for value in row[1:]) + "\n" for index, row in enumerate(rows))
        path.write_text(text + "Values:\n" + body)
    return path


@pytest.mark.parametrize("binary", [False, True])
def test_spread_counts_ground_and_negative_nodes(tmp_path, binary):
    # at 2 us v(a) = 4.0 and v(b) = -0.5, so 4.5 V lie across a device between them
    raw = write_raw(tmp_path / "case.raw", ["v(a)", "v(b)"], [[0, 1.0, 0.5], [2e-6, 4.0, -0.5], [3e-6, 2.0, 1.0]], binary)
    spread, time, high, low = device_stress.worst_spread(*device_stress.read_raw(raw))
    assert spread == pytest.approx(4.5)
    assert time == pytest.approx(2e-6)
    assert (high, low) == ("v(a)", "v(b)")


@pytest.mark.parametrize("rows, expected", [
    ([[0, 5.0, 0.0], [1e-6, 3.0, 0.0]], (5.0, 0.0)),
    ([[0, 3.0, 0.0], [1e-6, 5.0, 0.0]], (5.0, 1e-6)),
])
def test_the_worst_instant_is_found_in_either_order(tmp_path, rows, expected):
    raw = write_raw(tmp_path / "order.raw", ["v(in)", "v(out)"], rows)
    spread, time, _, _ = device_stress.worst_spread(*device_stress.read_raw(raw))
    assert (spread, time) == pytest.approx(expected)


def test_currents_are_not_nodes(tmp_path):
    raw = write_raw(tmp_path / "current.raw", ["v(a)", "i(v1)"], [[0, 1.0, 9.0]], kinds=["voltage", "current"])
    assert device_stress.worst_spread(*device_stress.read_raw(raw))[0] == pytest.approx(1.0)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(device_stress.RawError):
        device_stress.read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("just text\n")
    with pytest.raises(device_stress.RawError):
        device_stress.read_raw(tmp_path / "text.raw")
    short = write_raw(tmp_path / "short.raw", ["v(a)"], [[0, 1.0], [1e-6, 2.0]])
    short.write_text(short.read_text().replace("No. Points: 2", "No. Points: 5"))
    with pytest.raises(device_stress.RawError):
        device_stress.read_raw(short)
    garbled = write_raw(tmp_path / "garbled.raw", ["v(a)"], [[0, 1.0]])
    garbled.write_text(garbled.read_text().replace("\t1.0\n", "\tone\n"))
    with pytest.raises(device_stress.RawError):
        device_stress.read_raw(garbled)


def test_command_fails_over_the_limit(tmp_path):
    raw = write_raw(tmp_path / "over.raw", ["v(a)"], [[0, 6.0]])
    done = subprocess.run([sys.executable, ROOT / "tools/device_stress.py", raw, "--limit", "5.5"], capture_output=True, text=True)
    assert done.returncode == 1 and "OVER" in done.stdout


@pytest.mark.parametrize("voltage, rows, code, words", [
    (6.0, "", 1, "OVER 5.5 V"),
    (6.0, "stress/over  a known miss with its reason\n", 0, "a listed miss"),
    (5.0, "stress/over  a known miss with its reason\n", 1, "must go"),
    (5.0, "# stress/over  a comment is no row\n", 0, "within 5.5 V"),
])
def test_listed_misses_pass_and_stale_rows_fail(tmp_path, voltage, rows, code, words):
    raw = write_raw(tmp_path / "over.raw", ["v(a)"], [[0, voltage]])
    pending = tmp_path / "pending"
    pending.write_text(rows)
    done = subprocess.run([sys.executable, ROOT / "tools/device_stress.py", raw, "--limit", "5.5", "--pending", pending],
                          capture_output=True, text=True)
    assert done.returncode == code and words in done.stdout


def test_a_missing_pending_list_fails(tmp_path):
    raw = write_raw(tmp_path / "ok.raw", ["v(a)"], [[0, 1.0]])
    done = subprocess.run([sys.executable, ROOT / "tools/device_stress.py", raw, "--limit", "5.5", "--pending", tmp_path / "absent"],
                          capture_output=True, text=True)
    assert done.returncode == 2


def test_skipped_nodes_leave_the_spread(tmp_path):
    # v(xdut.xlogic.n1) at -2 V would put 6 V between it and v(vin)
    raw = write_raw(tmp_path / "logic.raw", ["v(vin)", "v(xdut.xlogic.n1)"], [[0, 4.0, -2.0], [1e-6, 3.0, 0.5]])
    full = subprocess.run([sys.executable, ROOT / "tools/device_stress.py", raw, "--limit", "5.5"], capture_output=True, text=True)
    assert full.returncode == 1 and "OVER" in full.stdout
    kept = subprocess.run([sys.executable, ROOT / "tools/device_stress.py", raw, "--limit", "5.5", "--skip", r"\.xlogic\."],
                          capture_output=True, text=True)
    assert kept.returncode == 0 and "stress_v = 4.0000 at 0.000 us, between v(vin) and 0" in kept.stdout


def test_a_skip_that_leaves_no_node_fails(tmp_path):
    raw = write_raw(tmp_path / "all.raw", ["v(a)", "v(b)"], [[0, 1.0, 2.0]])
    done = subprocess.run([sys.executable, ROOT / "tools/device_stress.py", raw, "--limit", "5.5", "--skip", "v"],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "leaves no node" in done.stderr
