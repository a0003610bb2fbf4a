import re

import numpy as np
import pytest

from conftest import ROOT

CASE = (ROOT / "tests/cases/loopgain_known.sp").read_text()
RESONANT = (ROOT / "tests/cases/loopgain_resonant.sp").read_text()
DIP = (ROOT / "tests/cases/loopgain_dip.sp").read_text()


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


def dip_loop(cz, a0=330, fp=1e3, ro=20e3, rl=1e6, cl=1e-12, r1=90e3, r2=10e3):
    """Crossover, its margin, and the least margin below it with the gain above 0 dB, of loopgain_dip.sp."""
    frequency = np.logspace(1, 10, 400001)
    s = 2j * np.pi * frequency
    load = rl / (1 + s * rl * cl)
    lead = 10 * r2 * (1 + s * r1 * cz) / (r1 + r2 + s * r1 * r2 * cz)
    loop = a0 / (1 + s / (2 * np.pi * fp)) ** 2 * lead ** 2 * load / (load + ro)
    margin = 180 + np.degrees(np.unwrap(np.angle(loop)))
    crossing = np.argmax(np.abs(loop) < 1)
    below = np.argmin(margin[:crossing])
    return frequency[crossing], margin[crossing], margin[below], 20 * np.log10(np.abs(loop[below]))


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


# least margin below the first crossover

def test_the_dip_below_crossover_matches_the_analytic_loop(ngspice):
    log = ngspice(DIP)
    expected = [dip_loop(cz) for cz in (58.95e-12, 88.42e-12)]
    # the case is built to dip to about 39 deg with 20 dB of gain, well under its 70 deg at crossover
    assert expected[0][2] == pytest.approx(39.2, abs=0.1)
    assert expected[0][3] == pytest.approx(19.7, abs=0.1)
    assert figures(log, "lg_fc") == [pytest.approx(case[0], rel=0.01) for case in expected]
    assert figures(log, "lg_pm") == [pytest.approx(case[1], abs=0.5) for case in expected]
    assert figures(log, "lg_pm_below") == [pytest.approx(case[2], abs=0.2) for case in expected]


@pytest.mark.parametrize("order", ["58.95p 88.42p", "88.42p 58.95p"])
def test_least_dip_is_taken_in_either_order(ngspice, order):
    text = DIP.replace("foreach capacitance 58.95p 88.42p", f"foreach capacitance {order}")
    assert f"foreach capacitance {order}" in text
    log = ngspice(text)
    assert figures(log, "pm_below_fc_deg") == [pytest.approx(dip_loop(58.95e-12)[2], abs=0.2)]
    assert figures(log, "pm_deg") == [pytest.approx(dip_loop(58.95e-12)[1], abs=0.5)]


def test_a_monotonic_loop_dips_least_just_below_crossover(ngspice):
    log = ngspice(CASE)
    for margin, below in zip(figures(log, "lg_pm"), figures(log, "lg_pm_below")):
        assert margin < below < margin + 2


def test_the_dip_without_crossover_or_with_positive_feedback_fails(ngspice):
    log = ngspice(DIP.replace(".param a0=330", ".param a0=0.05"))
    assert figures(log, "pm_below_fc_deg") == [pytest.approx(-820)]
    flipped = DIP.replace("eout drive 0 lead2 0 -1", "eout drive 0 lead2 0 1")
    assert flipped != DIP
    log = ngspice(flipped)
    assert figures(log, "lg_pm_below") == [-999, -999]
    assert figures(log, "pm_below_fc_deg") == [-999]


def test_the_dip_of_a_missing_plot_fails(ngspice):
    log = ngspice(DIP.replace("set lg_iplot = $curplot", "set lg_iplot = nosuchplot"))
    assert figures(log, "pm_below_fc_deg") == [pytest.approx(-820)]


def test_a_caller_without_the_dip_still_gets_its_margin(ngspice):
    log = ngspice(RESONANT)
    assert "pm_below_worst" not in log
    assert len(figures(log, "pm_deg")) == 1
