import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ldo_results():
    return model_bench.read_results((CASES / "model_ldo_sense_tt.log").read_text(), "ldo_sense")


def shunt_results():
    return model_bench.read_results((CASES / "model_shunt_trip_tt.log").read_text(), "shunt_trip")


# reading logs

def test_results_of_a_log():
    results = ldo_results()
    assert results["vin"] == [3.0, 3.4, 3.8]
    assert results["load_i_x"] == [pytest.approx(18.5778e-6)]


def test_log_without_its_end_fails():
    text = (CASES / "model_ldo_sense_tt.log").read_text().replace("result done 1", "")
    with pytest.raises(BenchError, match="end"):
        model_bench.read_results(text, "ldo_sense")


@pytest.mark.parametrize("line", ["result vout", "result vout 1.8x", "result vout nan"])
def test_garbled_result_fails(line):
    with pytest.raises(BenchError):
        model_bench.read_results(f"{line}\nresult done 1\n", "ldo_sense")


def test_missing_result_fails():
    results = ldo_results()
    del results["load_i_x"]
    with pytest.raises(BenchError, match="load_i_x"):
        model_bench.parameters(results, shunt_results(), 5e-4, 6e-4, 0.08, 2.0)


# crossings

def test_crossing_of_a_known_line():
    x = np.linspace(0.0, 1.0, 11)
    assert model_bench.crossing(x, 2.0 * x - 1.0, 0.0, falling=False) == pytest.approx(0.5)
    assert model_bench.crossing(x, 1.0 - 4.0 * x, 0.0, falling=True) == pytest.approx(0.25)


def test_crossing_in_the_other_direction_fails():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(BenchError):
        model_bench.crossing(x, 2.0 * x - 1.0, 0.0, falling=True)


def test_trip_and_release_keep_their_order():
    # shunt current 2 mA down to 0 and back; US high below 0.5 mA going down, until 0.6 mA up
    down = np.linspace(2e-3, 0.0, 201)
    ishunt = np.concatenate([down, down[::-1][1:]])
    time = np.arange(ishunt.size, dtype=float)
    turn = down.size - 1
    us = np.where(np.arange(ishunt.size) <= turn, ishunt < 0.5e-3, ishunt < 0.6e-3) * 1.5
    vddl = np.full(ishunt.size, 1.5)
    trip, release = model_bench.trip_points(time, ishunt, us, vddl)
    assert trip == pytest.approx(0.5e-3, abs=2e-5)
    assert release == pytest.approx(0.6e-3, abs=2e-5)


def test_dropout_and_ready_points():
    vin = np.linspace(2.8, 1.0, 181)
    vout = np.minimum(1.8, vin - 0.1)
    rdy = np.where(vin > 1.6, 1.4, 0.0)
    vdrop, vrdy = model_bench.dropout(vin, vout, rdy)
    assert vdrop == pytest.approx(0.1, abs=1e-3)
    assert vrdy == pytest.approx(1.6, abs=0.011)


def test_ready_that_never_falls_fails():
    vin = np.linspace(2.8, 1.0, 181)
    with pytest.raises(BenchError):
        model_bench.dropout(vin, np.minimum(1.8, vin - 0.1), np.full(vin.size, 1.4))


# wrdata files

def test_missing_and_garbled_columns_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model_bench.read_columns(tmp_path / "trip.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n1 2 1 3\n")
    with pytest.raises(BenchError):
        model_bench.read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 2 1 3\n2 3 2 4\n")
    with pytest.raises(BenchError, match="columns"):
        model_bench.read_columns(short, 3)


# parameters

def test_parameters_from_a_known_circuit():
    # R3 10 kohm into X at 2.2 V; 1 uA sensed at no load; 1/100 of the load sensed
    r3, sensed0, n_pass = 10e3, 1e-6, 100.0
    iload = 1.8 / 180.0
    ldo = {"vin": [3.0, 3.4, 3.8], "vout": [1.8, 1.81, 1.82],
           "i_x": [(v - 2.2) / r3 - sensed0 for v in (3.0, 3.4, 3.8)],
           "i_bias": [30e-6] * 3, "i_ldo": [170e-6] * 3,
           "i_core": [100e-6 + (v - 2.2) / r3 for v in (3.0, 3.4, 3.8)],
           "load_vout": [1.8], "load_i_ldo": [170e-6 + iload * 1.02],
           "load_i_x": [(3.4 - 2.2) / r3 - sensed0 - iload / n_pass]}
    shunt = {"vx": [2.199], "i_shunt": [12e-3], "i_sense": [12e-3 / 101.0],
             "i_undershunt": [40e-6]}
    params = model_bench.parameters(ldo, shunt, 5e-4, 6e-4, 0.08, 2.0)
    assert params["R3_OHM"] == pytest.approx(r3)
    assert params["ISENSE0_A"] == pytest.approx(sensed0)
    assert params["N_PASS"] == pytest.approx(n_pass)
    assert params["N_SHUNT"] == pytest.approx(101.0)
    assert params["KLOAD"] == pytest.approx(0.02)
    assert params["IQ_A"] == pytest.approx(340e-6)
    assert params["GIQ_S"] == pytest.approx(0.0, abs=1e-12)
    assert params["ROUT_OHM"] == pytest.approx(1.0)
    assert params["VX_V"] == 2.199
    assert (params["ITRIP_A"], params["IRELEASE_A"]) == (5e-4, 6e-4)


def test_parameters_of_the_recorded_tt_logs():
    params = model_bench.parameters(ldo_results(), shunt_results(), 5e-4, 6e-4, 0.08, 2.0)
    assert params["R3_OHM"] == pytest.approx(10.0e3, rel=0.01)
    assert params["N_SHUNT"] == pytest.approx(100.36, rel=1e-3)
    assert params["N_PASS"] == pytest.approx(99.76, rel=1e-3)


def test_operating_points_out_of_order_fail():
    results = ldo_results()
    results["vin"] = [3.8, 3.4, 3.0]
    with pytest.raises(BenchError, match="operating points"):
        model_bench.parameters(results, shunt_results(), 5e-4, 6e-4, 0.08, 2.0)


def test_parameter_text():
    text = model_bench.parameter_text({"R3_OHM": 1e4, "N_SHUNT": 100.0})
    assert text == "    .R3_OHM(1.000000000e+04),\n    .N_SHUNT(1.000000000e+02)\n"


# the transistor run

def transistor_results(vout=1.809, rdy=1.59, vddl=1.6):
    return {"vin": [3.3536], "vout": [vout], "rdy": [rdy], "vddl": [vddl], "i_shunt": [6.5e-3], "done": [1.0]}


def test_transistor_run_in_band():
    assert model_bench.transistor_vin(transistor_results()) == 3.3536
    assert model_bench.transistor_vin(transistor_results(vout=1.7645)) == 3.3536
    assert model_bench.transistor_vin(transistor_results(vout=1.8355)) == 3.3536


@pytest.mark.parametrize("vout", [1.763, 1.837, 1.72, 0.0])
def test_transistor_run_out_of_band_fails(vout):
    with pytest.raises(BenchError, match="VOUT"):
        model_bench.transistor_vin(transistor_results(vout=vout))


@pytest.mark.parametrize("rdy, vddl", [(0.05, 1.6), (0.79, 1.6)])
def test_transistor_run_with_rdy_low_fails(rdy, vddl):
    with pytest.raises(BenchError, match="RDY"):
        model_bench.transistor_vin(transistor_results(rdy=rdy, vddl=vddl))


@pytest.mark.parametrize("name", ["vout", "rdy", "vddl", "vin"])
def test_transistor_run_missing_a_result_fails(name):
    results = transistor_results()
    del results[name]
    with pytest.raises(BenchError, match=name):
        model_bench.transistor_vin(results)


# the model run and the comparison

def test_model_output():
    values = model_bench.read_model("model vin_v 3.347\nmodel vout_v 1.81\nmodel pass_en 1\nmodel pg 1\n")
    assert values["vin_v"] == 3.347


@pytest.mark.parametrize("text", ["model vout_v 1.81\nmodel pass_en 1\nmodel pg 1\n",
                                  "model vin_v 3.3x\nmodel vout_v 1.81\nmodel pass_en 1\nmodel pg 1\n",
                                  "model vin_v 3.347\nmodel vout_v 1.81\nmodel pass_en 0\nmodel pg 1\n",
                                  "model vin_v 3.347\nmodel vout_v 1.81\nmodel pass_en 1\nmodel pg 0\n",
                                  "model vin_v 3.347\nmodel vout_v 1.81\nmodel pass_en 1\n"])
def test_bad_model_output_fails(text):
    with pytest.raises(BenchError):
        model_bench.read_model(text)


def test_error_sign():
    assert model_bench.error_pct(3.366, 3.3) == pytest.approx(2.0)
    assert model_bench.error_pct(3.3, 3.366) == pytest.approx(-1.9608, abs=1e-4)


# power good

def pg_ramp(rise=1.71, fall=1.69, points=241, end=250e-6):
    """VOUT 1.65 V up to 1.77 V and back, PG at VDDL between its thresholds' crossings."""
    up = np.linspace(1.65, 1.77, points // 2 + 1)
    vout = np.concatenate([up, up[::-1][1:]])
    time = np.linspace(0.0, end, vout.size)
    turn = up.size - 1
    index = np.arange(vout.size)
    on_way_up = (index <= turn) & (vout > rise)
    on_way_down = (index > turn) & (vout > fall)
    vddl = np.full(vout.size, 1.6)
    return time, vout, np.where(on_way_up | on_way_down, 1.6, 0.0), vddl


def test_power_good_thresholds_of_a_known_ramp():
    rise, fall = model_bench.power_good_thresholds(*pg_ramp())
    assert rise == pytest.approx(1.71, abs=1e-3)
    assert fall == pytest.approx(1.69, abs=1e-3)


def test_power_good_thresholds_keep_their_edges():
    rise, fall = model_bench.power_good_thresholds(*pg_ramp(rise=1.73, fall=1.67))
    assert (rise, fall) == (pytest.approx(1.73, abs=1e-3), pytest.approx(1.67, abs=1e-3))


def test_power_good_with_inverted_hysteresis_fails():
    with pytest.raises(BenchError, match="not above"):
        model_bench.power_good_thresholds(*pg_ramp(rise=1.69, fall=1.71))


def test_power_good_that_never_rises_fails():
    time, vout, pg, vddl = pg_ramp()
    with pytest.raises(BenchError, match="never"):
        model_bench.power_good_thresholds(time, vout, np.zeros(pg.size), vddl)


def test_power_good_record_cut_short_fails():
    with pytest.raises(BenchError, match="before the ramp's end"):
        model_bench.power_good_thresholds(*pg_ramp(end=120e-6))


# the parameter set against the model's own list

def test_every_model_parameter_has_a_block_result():
    declared = model_bench.declared_parameters(model_bench.MODEL.read_text())
    assert "VPG_RISE_V" in declared and "VPG_FALL_V" in declared
    params = model_bench.parameters(ldo_results(), shunt_results(), 5e-4, 6e-4, 0.08, 2.0)
    params.update(VPG_RISE_V=1.715, VPG_FALL_V=1.690)
    model_bench.check_complete(params, declared)


def test_a_missing_or_unknown_parameter_fails():
    declared = ["R3_OHM", "VPG_RISE_V", "VPG_FALL_V"]
    with pytest.raises(BenchError, match="VPG_FALL_V"):
        model_bench.check_complete({"R3_OHM": 1e4, "VPG_RISE_V": 1.715}, declared)
    with pytest.raises(BenchError, match="VPG_LEVEL_V"):
        model_bench.check_complete({"R3_OHM": 1e4, "VPG_RISE_V": 1.715, "VPG_FALL_V": 1.69,
                                    "VPG_LEVEL_V": 1.7}, declared)
