import re

import numpy as np
import pytest

from conftest import ROOT

CASE = (ROOT / "tests/cases/loopgain_known.sp").read_text()
RESONANT = (ROOT / "tests/cases/loopgain_resonant.sp").read_text()


def analytic_margin(capacitance, a0=1000, fp=10e3, ro=20e3, rl=1e6):
    frequency = np.logspace(1, 10, 400001)
    s = 2j * np.pi * frequency
    load = rl / (1 + s * rl * capacitance)
    loop = a0 / (1 + s / (2 * np.pi * fp)) * load / (load + ro)
    crossing = np.argmax(np.abs(loop) < 1)
    return frequency[crossing], 180 + np.angle(loop[crossing], deg=True)


def resonant_crossings(a0=1000, fp=10e3, ro=20e3, rl=1e6, cl=1e-12, k=200, lbp=1e-6, cbp=2.533e-12, rbp=31416):
    """Frequency and margin at every 0 dB crossing of the loop in loopgain_resonant.sp."""
    frequency = np.logspace(1, 10, 900001)
    s = 2j * np.pi * frequency
    tank = s * lbp / (1 + s * s * lbp * cbp)
    load = rl / (1 + s * rl * cl)
    loop = a0 / (1 + s / (2 * np.pi * fp)) * (1 + k * tank / (rbp + tank)) * load / (load + ro)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = np.abs(loop) >= 1
    edges = np.nonzero(above[1:] != above[:-1])[0]
    return [(frequency[i], 180 + phase[i]) for i in edges]


def figures(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)", log)]


def test_margin_and_crossover_match_the_analytic_loop(ngspice):
    log = ngspice(CASE)
    crossovers, margins = figures(log, "lg_fc"), figures(log, "lg_pm")
    assert len(margins) == 2, log[-2000:]
    for capacitance, crossover, margin in zip((10e-12, 100e-12), crossovers, margins):
        expected_crossover, expected_margin = analytic_margin(capacitance)
        assert crossover == pytest.approx(expected_crossover, rel=0.01)
        assert margin == pytest.approx(expected_margin, abs=0.5)


@pytest.mark.parametrize("order", ["10p 100p", "100p 10p"])
def test_worst_margin_is_taken_in_either_order(ngspice, order):
    log = ngspice(CASE.replace("foreach capacitance 10p 100p", f"foreach capacitance {order}"))
    worst = min(analytic_margin(c)[1] for c in (10e-12, 100e-12))
    assert figures(log, "pm_deg") == [pytest.approx(worst, abs=0.5)]


def test_a_loop_without_crossover_gives_no_margin(ngspice):
    log = ngspice(CASE.replace(".param a0=1000", ".param a0=0.5"))
    assert figures(log, "pm_deg") == [pytest.approx(-820)]
    assert figures(log, "lg_fc") == [-1, -1]


def test_positive_feedback_fails(ngspice):
    flipped = CASE.replace("eout drive 0 pole 0 -1", "eout drive 0 pole 0 1")
    assert flipped != CASE
    log = ngspice(flipped)
    assert figures(log, "lg_pm") == [-999, -999]
    assert figures(log, "pm_deg") == [-999]


def test_a_later_crossing_with_less_margin_sets_the_margin(ngspice):
    crossings = resonant_crossings()
    assert len(crossings) == 3
    first, least = crossings[0], min(margin for _, margin in crossings)
    assert least < first[1] - 20
    log = ngspice(RESONANT)
    assert figures(log, "lg_fc") == [pytest.approx(first[0], rel=0.01)]
    assert figures(log, "pm_deg") == [pytest.approx(least, abs=1.0)]


def test_a_missing_plot_fails(ngspice):
    log = ngspice(CASE.replace("set lg_iplot = $curplot", "set lg_iplot = nosuchplot"))
    assert figures(log, "pm_deg") == [pytest.approx(-820)]
