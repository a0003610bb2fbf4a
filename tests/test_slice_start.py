import re

import pytest

from conftest import ROOT

CASE = (ROOT / "tests/cases/slice_start_known.sp").read_text()


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def run(ngspice, **params):
    deck = CASE
    for name, value in params.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    return ngspice(deck)


def test_known_sequence(ngspice):
    log = run(ngspice)
    values = figures(log)
    assert values["settle_us"] == pytest.approx(20.0, abs=0.05), log[-3000:]
    assert values["order_faults"] == 0
    assert values["held_dev_pct"] == pytest.approx(0, abs=1e-6)
    assert values["end_dev_pct"] == pytest.approx(0, abs=1e-6)
    assert values["tripped_end"] == 0
    assert values["done_end"] == 1
    assert values["fault_end"] == 0
    assert re.search(r"(?m)^tdone\s+=\s+1\.240\d*e-04", log)


@pytest.mark.parametrize("slow", ["settle0", "settle3"])
def test_slowest_domain_sets_the_settling_time(ngspice, slow):
    values = figures(run(ngspice, done_at="140u", **{slow: "40u"}))
    assert values["settle_us"] == pytest.approx(40.0, abs=0.05)


def test_dip_of_a_domain_already_up(ngspice):
    values = figures(run(ngspice, dip="0.054"))
    assert values["held_dev_pct"] == pytest.approx(3.0, abs=0.01)
    # domain 0 last enters its band on the way back from the dip, at 102.33 us
    assert values["settle_us"] == pytest.approx(102.333 - 12.0025, abs=0.05)


def test_enable_before_the_previous_power_good(ngspice):
    values = figures(run(ngspice, pg_delay="30u"))
    assert values["order_faults"] == 3


def test_swapped_enables(ngspice):
    values = figures(run(ngspice, en1="68u", en2="40u"))
    assert values["order_faults"] == 1


def test_domain_out_of_band_at_the_end(ngspice):
    values = figures(run(ngspice, vfinal3="1.7"))
    assert values["end_dev_pct"] == pytest.approx(100 * 0.1 / 1.8, abs=0.01)
    assert values["settle_us"] >= 1e3


def test_fault_and_trip_at_the_end(ngspice):
    values = figures(run(ngspice, fault_level="1.5", tripped_level="1.5"))
    assert values["fault_end"] == 1
    assert values["tripped_end"] == 1


def test_missing_enable_fails(ngspice):
    log = run(ngspice, en2="1")
    values = figures(log)
    assert "Error" in log
    assert values["settle_us"] >= 1e3
    assert values["order_faults"] >= 1
    assert values["held_dev_pct"] >= 100


def test_missing_output_fails(ngspice):
    log = ngspice(CASE.replace("vout3 vout3 0", "vout3 vout3x 0"))
    values = figures(log)
    assert "settle_us" not in values or values["settle_us"] >= 1e3
