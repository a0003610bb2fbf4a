import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import run_logic  # noqa: E402

TOOL = ROOT / "tools/run_logic.py"
CASES = ROOT / "tests/cases"
PATTERN = run_logic.SLICE_RESET_CASE


def run(*args, env=None):
    return subprocess.run([sys.executable, TOOL, "--set", "slice", *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return [line for line in stdout.splitlines() if run_logic.FIGURE_LIKE.search(line)]


def test_a_good_run_gives_two_zero_figures():
    done = run("--logs", CASES / "slice_tb_pass.log", CASES / "slice_reset_tb_pass.log")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == ["failures = 0", "reset_unknowns = 0"]
    lines = done.stdout.splitlines()
    assert lines[0] == "slice_tb case sequenced_start: pass, 20 checks"
    assert sum(line.startswith("slice_reset_tb case ") for line in lines) == 28


def test_failed_checks_are_counted():
    # a sequencer that steps on the seventh edge after PG fails 18 checks in 7 cases
    cases, count = run_logic.read_logic((CASES / "slice_tb_failures.log").read_text())
    assert count == 18
    assert sum(line.startswith("case ") and ": FAIL," in line for line in cases) == 7
    done = run("--logs", CASES / "slice_tb_failures.log", CASES / "slice_reset_tb_pass.log")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == ["failures = 18", "reset_unknowns = 0"]


def test_unknown_bits_are_counted_one_by_one():
    # x0x0 on the enables, x on FAULT and 00z0 on US
    cases, count = run_logic.read_reset((CASES / "slice_reset_tb_unknowns.log").read_text(), PATTERN)
    assert count == 4 and len(cases) == 28
    done = run("--logs", CASES / "slice_tb_pass.log", CASES / "slice_reset_tb_unknowns.log")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == ["failures = 0", "reset_unknowns = 4"]


@pytest.mark.parametrize("logic, reset, message", [
    ("slice_tb_pass.log", "slice_reset_tb_garbled.log", "unparsed line"),
    ("slice_tb_pass.log", "reset_tb_pass.log", "unparsed line"),
    ("logic_tb_no_figure.log", "slice_reset_tb_pass.log", "no failures line"),
    ("slice_tb_pass.log", "absent.log", "absent.log"),
    ("absent.log", "slice_reset_tb_pass.log", "absent.log"),
])
def test_a_missing_or_garbled_log_fails(logic, reset, message):
    done = run("--logs", CASES / logic, CASES / reset)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("reset_unknowns = 4\n", ""), "no reset_unknowns line"),
    (lambda text: text.replace("reset_unknowns = 4", "reset_unknowns = 2"), "hold 4 unknown outputs, the reset_unknowns line 2"),
    (lambda text: text.replace("FAULT x, modules", "FAULT x modules"), "unparsed line"),
    (lambda text: text.replace("PG 0000 RDY", "RDY"), "unparsed line"),
])
def test_an_inconsistent_reset_log_fails(change, message):
    text = change((CASES / "slice_reset_tb_unknowns.log").read_text())
    with pytest.raises(run_logic.BenchError, match=message):
        run_logic.read_reset(text, PATTERN)


def test_the_benches_run_and_give_both_figures(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == ["failures = 0", "reset_unknowns = 0"]
    assert (tmp_path / "slice_tb.log").exists() and (tmp_path / "slice_reset_tb.log").exists()
