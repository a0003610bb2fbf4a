import math
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import figure_check  # noqa: E402
from figure_check import FigureError  # noqa: E402

SCRIPT = ROOT / "tools/figure_check.py"
LOG = ROOT / "tests/cases/model_run_tt.log"
OPEN_CHAIN_LOG = ROOT / "tests/cases/model_run_tt_sense_chain_open.log"


def run(log, name, low, high):
    return subprocess.run([sys.executable, str(SCRIPT), str(log), name, "--min", str(low), "--max", str(high)],
                          capture_output=True, text=True)


def test_the_figure_of_a_model_run():
    assert figure_check.figure(LOG.read_text(), "n_shunt") == pytest.approx(100.362)
    assert figure_check.figure(LOG.read_text(), "n_pass") == pytest.approx(99.7634)


def test_a_figure_in_bounds_passes():
    done = run(LOG, "n_shunt", 95, 105)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "within 95 to 105" in done.stdout


def test_the_open_sense_chain_fails():
    done = run(OPEN_CHAIN_LOG, "n_shunt", 95, 105)
    assert done.returncode == 1
    assert "n_shunt = 173.706 outside 95 to 105" in done.stdout


@pytest.mark.parametrize("low, high", [(95, 100), (100.5, 105), (50, 60), (173, 174)])
def test_a_figure_out_of_bounds_fails(low, high):
    done = run(LOG, "n_shunt", low, high)
    assert done.returncode == 1
    assert f"outside {low:g} to {high:g}" in done.stdout


@pytest.mark.parametrize("value, verdict", [(173.7, False), (94.99, False), (105.01, False), (95.0, True), (105.0, True)])
def test_the_bounds(value, verdict):
    if verdict:
        figure_check.check(value, "n_shunt", 95, 105)
    else:
        with pytest.raises(FigureError, match="outside"):
            figure_check.check(value, "n_shunt", 95, 105)


@pytest.mark.parametrize("text", ["n_pass = 99.7\n", "n_shunt = 100.4x\n", "n_shunt = nan\n",
                                  "n_shunt = 100.4\nn_shunt = 100.4\n", "n_shunt =\n", ""])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(FigureError):
        figure_check.figure(text, "n_shunt")


def test_a_similar_name_is_not_the_figure():
    assert figure_check.figure("xn_shunt = 1\nn_shunt_b = 2\nn_shunt = 3\n", "n_shunt") == 3


def test_a_missing_log_fails(tmp_path):
    done = run(tmp_path / "absent.log", "n_shunt", 95, 105)
    assert done.returncode == 1
    assert "absent.log" in done.stderr
