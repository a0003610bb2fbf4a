import re

import pytest

from conftest import ROOT

STUB = ROOT / "tests/cases/weave_shunt_stub.spice"


def bench(name, instances):
    """The bench with the stand-in for weave_shunt, its includes made absolute and instance parameters added."""
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include ../spice/weave_shunt.spice", f".include {STUB}")
    text = re.sub(r"(?m)^\.include (\w+\.spice)$", lambda match: f".include {ROOT / 'benches' / match[1]}", text)
    # signoff gives every deck its supply as vdd
    title, body = text.split("\n", 1)
    text = f"{title}\n.param vdd=1.8\n{body}"
    for instance, params in instances.items():
        line = re.search(rf"(?m)^{instance} .* weave_shunt$", text)
        assert line, instance
        text = text.replace(line[0], f"{line[0]} {params}")
    return text


def figure(log, name):
    values = re.findall(rf"(?m)^{name}\s+=\s+(\S+)", log)
    assert len(values) == 1, log[-3000:]
    return float(values[0])


# dc

def test_dc_output_with_the_flag_low(ngspice):
    log = ngspice(bench("dc.sp", {"xdut": "vout_level=1.79"}))
    assert figure(log, "vout") == pytest.approx(1.79, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [("38u", "39u"), ("39.9u", "50u"), ("20u", "36.5u")])
def test_dc_output_fails_with_the_flag_high_in_the_window(ngspice, rise, fall):
    log = ngspice(bench("dc.sp", {"xdut": f"us_rise={rise} us_fall={fall}"}))
    assert figure(log, "vout_avg") == pytest.approx(1.8, abs=1e-6)
    assert not 1.764 <= figure(log, "vout") <= 1.836


def test_dc_output_stands_with_the_flag_high_before_the_window(ngspice):
    log = ngspice(bench("dc.sp", {"xdut": "us_rise=10u us_fall=35u"}))
    assert figure(log, "vout") == pytest.approx(1.8, abs=1e-6)


# share

def test_share_of_a_known_split(ngspice):
    # 300 and 200 ohm in parallel on 20 mA: 8 and 12 mA
    log = ngspice(bench("share.sp", {"xa": "rin=300", "xb": "rin=200"}))
    assert figure(log, "err_pct") == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("flagged", ["xa", "xb"])
def test_share_fails_with_either_flag_high(ngspice, flagged):
    log = ngspice(bench("share.sp", {flagged: "us_rise=37u us_fall=38u"}))
    assert figure(log, "share_pct") == pytest.approx(0.0, abs=0.05)
    assert figure(log, "err_pct") == 1e3


@pytest.mark.parametrize("outside", ["xa", "xb"])
def test_share_fails_with_either_output_out_of_band(ngspice, outside):
    log = ngspice(bench("share.sp", {outside: "vout_level=1.7"}))
    assert figure(log, "err_pct") == 1e3
