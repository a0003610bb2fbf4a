import pathlib
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import run_deck  # noqa: E402


def test_options_come_from_the_configuration(tmp_path):
    config = tmp_path / "case.toml"
    config.write_text('[spice]\noptions = "klu method=gear"\n')
    assert run_deck.solver_options(config) == "klu method=gear"


def test_the_deck_carries_signoffs_options():
    text = run_deck.runnable(ROOT / "benches/loadstep.sp", [], "case.raw")
    assert f".option {run_deck.solver_options()}" in text.splitlines()


@pytest.mark.parametrize("body", ["", "[spice]\n", '[spice]\noptions = ""\n'])
def test_a_configuration_without_options_fails(tmp_path, body):
    config = tmp_path / "case.toml"
    config.write_text(body)
    with pytest.raises(SystemExit):
        run_deck.solver_options(config)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(OSError):
        run_deck.solver_options(pathlib.Path(tmp_path / "absent.toml"))
