import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import share_sigma  # noqa: E402

NAMES = share_sigma.CONTRIBUTORS + ["d_total_mv"]


def log(values):
    return "noise before\n" + "".join(f"{name} = {value}\n" for name, value in zip(NAMES, values)) + "done\n"


def test_figures_are_read_from_the_log():
    assert share_sigma.figures(log([1, -2.5, 3e-1, 0, 4, 5.5])) == dict(zip(NAMES, [1, -2.5, 0.3, 0, 4, 5.5]))


@pytest.mark.parametrize("text", [
    log([1, 2, 3, 4, 5]),
    log([1, 2, "nan?", 4, 5, 6]).replace("nan?", "x1"),
    "",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(RuntimeError):
        share_sigma.figures(text)


def test_sigma_and_share_of_a_known_spread():
    # totals of -10, 0 and 10 mV: sigma 10 mV, so two modules differ by 14.1 mV,
    # which is 14.1 mV / 200 ohm = 70.7 uA, 0.707% of 10 mA
    results = [dict(zip(NAMES, [total / 2, 0, 0, 0, 0, total])) for total in (-10, 0, 10)]
    sigmas, share = share_sigma.summary(results)
    assert sigmas["d_total_mv"] == pytest.approx(10)
    assert sigmas["d_pass_mv"] == pytest.approx(5)
    assert sigmas["d_amp_mv"] == 0
    assert share == pytest.approx(0.7071, abs=1e-4)
