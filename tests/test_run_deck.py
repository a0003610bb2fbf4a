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


# corners

def signoff_header(name):
    """The model lines of a deck that signoff ran at that corner, without its comment, seed, temperature and supply."""
    lines = (ROOT / f"tests/cases/signoff_header_{name}.sp").read_text().splitlines()
    return [line for line in lines if line.startswith((".param", ".include")) and not line.startswith(".param vdd")]


@pytest.mark.parametrize("name", ["slow_cold", "fast_hot"])
def test_models_match_a_signoff_deck(name):
    assert run_deck.model_lines(run_deck.corner(name), kit="/opt/pdk") == signoff_header(name)


@pytest.mark.parametrize("name, process, rescap, temp", [("tt", "tt", "typical", 27), ("slow_cold", "ss", "low", -40),
                                                        ("fast_hot", "ff", "high", 105)])
def test_the_deck_runs_at_its_corner(name, process, rescap, temp):
    text = run_deck.runnable(ROOT / "benches/loadstep.sp", [], "case.raw", run_deck.corner(name))
    lines = text.splitlines()
    assert f".temp {temp}" in lines
    assert ".param vdd=1.8" in lines
    includes = [line for line in lines if line.startswith(".include") and "combined" in line]
    assert sum(f"parameters_fet_{process}.spice" in line for line in includes) == 1
    assert sum(f"rescap/res_{rescap}__cap_{rescap}.spice" in line for line in includes) == 1
    assert not any("parameters_fet_" in line and f"_{process}." not in line for line in includes)


def test_an_unknown_corner_fails():
    with pytest.raises(SystemExit, match="no corner"):
        run_deck.corner("nokit_cold")


@pytest.mark.parametrize("body", ['process = "ss"\ntemp = -40\nvdd = 1.8\nres = "low"\ncap = "high"\n',
                                  'process = "xx"\ntemp = -40\nvdd = 1.8\n',
                                  'process = "ss"\nvdd = 1.8\n'])
def test_a_corner_this_runner_cannot_build_fails(tmp_path, body):
    config = tmp_path / "case.toml"
    config.write_text(f'[[corner]]\nname = "odd"\n{body}')
    with pytest.raises(SystemExit):
        run_deck.corner("odd", config)


def test_corners_come_through_the_include(tmp_path):
    limits = tmp_path / "case.limits.toml"
    limits.write_text('[[corner]]\nname = "cold"\nprocess = "ss"\ntemp = -40\nvdd = 1.8\nres = "low"\ncap = "low"\n')
    config = tmp_path / "case.toml"
    config.write_text(f'include = "{limits}"\n[spice]\noptions = "klu"\n')
    assert run_deck.corner("cold", config)["temp"] == -40
