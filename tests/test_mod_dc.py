"""Tests of the mod_dc command bench: gap, gain sweeps, records and the model's figures"""
import pathlib

import numpy as np
import pytest

from measure import MeasureError, gain, mod_dc, ngspice, post
from model import ModelError, blocks
from model.__main__ import main as model_main

CASES = pathlib.Path(__file__).parent / "cases"
DC_CASE = CASES / "blocks_dc.txt"


# gap between the model and the transistors

def test_gap_known_answer():
    print("gap: 8 mV between the mean levels is 1 % of the 0.8 V full scale")
    assert mod_dc.gap_pct(0.010, 0.002) == pytest.approx(1.0)
    assert mod_dc.gap_pct(0.002, 0.010) == pytest.approx(1.0)


def test_gap_catches_a_swapped_sign():
    assert mod_dc.gap_pct(-0.004, 0.004) == pytest.approx(1.0)
    assert mod_dc.gap_pct(0.1, 0.1) == 0.0


def test_gap_refuses_a_level_that_is_not_finite():
    with pytest.raises(MeasureError):
        mod_dc.gap_pct(float("nan"), 0.0)


# gain sweeps

def write_sweep(path, output, difference, names=("v-sweep", "y_v", "vid_v")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, (y, vid) in enumerate(zip(output, difference)):
            handle.write(f"{index:.6e} {y:.12e} {vid:.12e}\n")


def test_gain_of_a_known_curve(tmp_path):
    print("gain: a straight sweep at 1000 gives 60 dB at every midpoint")
    output = np.linspace(-0.45, 0.45, 19)
    write_sweep(tmp_path / "g.dat", output, 1e-3 - output / 1000.0)
    midpoints, gain_db = gain.measure(tmp_path / "g.dat", 0.4, "g")
    assert midpoints[0] == pytest.approx(-0.425)
    assert gain_db == pytest.approx(np.full(18, 60.0), abs=1e-6)


def test_gain_follows_a_falling_curve():
    output = np.linspace(-0.4, 0.4, 17)
    slope = 1.0 / 1000.0 * (1.0 + 10.0 * output ** 2)
    difference = -np.concatenate([[0.0], np.cumsum(slope[:-1] * np.diff(output))])
    midpoints, gain_db = gain.curve(output, difference)
    assert gain_db[0] == pytest.approx(-20.0 * np.log10(slope[0] * 1.0), abs=1e-9)
    assert gain_db[len(gain_db) // 2] > gain_db[0] + 6.0


def test_gain_catches_a_factor_of_two(tmp_path):
    output = np.linspace(-0.45, 0.45, 19)
    _, single = gain.curve(output, -output / 1000.0)
    _, double = gain.curve(output, -2.0 * output / 1000.0)
    assert single - double == pytest.approx(np.full(18, 20.0 * np.log10(2.0)))
    assert single[0] == pytest.approx(60.0)


def test_gain_refuses_positive_feedback():
    output = np.linspace(-0.45, 0.45, 19)
    with pytest.raises(MeasureError, match="negative feedback"):
        gain.curve(output, output / 1000.0)


def test_gain_refuses_a_sweep_that_turns_back():
    output = np.linspace(-0.45, 0.45, 19)
    output[5] = output[3]
    with pytest.raises(MeasureError, match="ascending"):
        gain.curve(output, -output / 1000.0)


def test_gain_refuses_a_short_span(tmp_path):
    output = np.linspace(-0.3, 0.3, 13)
    write_sweep(tmp_path / "g.dat", output, -output / 1000.0)
    with pytest.raises(MeasureError, match="needs -0.4 to 0.4"):
        gain.measure(tmp_path / "g.dat", 0.4, "gain_y2")


def test_gain_refuses_missing_or_garbled_sweeps(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        gain.read(tmp_path / "none.dat")
    output = np.linspace(-0.45, 0.45, 19)
    write_sweep(tmp_path / "columns.dat", output, -output / 1000.0, ("v-sweep", "y_v", "vd"))
    with pytest.raises(MeasureError, match="vid_v"):
        gain.read(tmp_path / "columns.dat")
    write_sweep(tmp_path / "short.dat", output[:4], -output[:4] / 1000.0)
    with pytest.raises(MeasureError, match="points"):
        gain.read(tmp_path / "short.dat")
    garbled = tmp_path / "garbled.dat"
    write_sweep(garbled, output, -output / 1000.0)
    garbled.write_text(garbled.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(MeasureError, match="not a number"):
        gain.read(garbled)
    nan = tmp_path / "nan.dat"
    write_sweep(nan, output, np.where(output > 0.3, np.nan, -output / 1000.0))
    with pytest.raises(MeasureError, match="non-finite"):
        gain.read(nan)


# block file and model

def curves():
    y1 = np.linspace(-0.325, 0.325, 14)
    y2 = np.linspace(-0.425, 0.425, 18)
    return {"ota1_gain_y1_v": (y1, 64.0 - 10.0 * y1 ** 2), "ota2_gain_y2_v": (y2, 67.0 - 20.0 * y2 ** 2)}


def test_block_text_reads_back(tmp_path):
    path = tmp_path / "blocks_dc.txt"
    path.write_text(mod_dc.block_text(curves()))
    figures = blocks.read(path, dc_only=True)
    assert figures.stage1.gain_db[0] == pytest.approx(64.0 - 10.0 * 0.325 ** 2, abs=1e-3)
    assert figures.stage2.gain_y[-1] == pytest.approx(0.425)
    assert list(figures.thresholds_high) == pytest.approx([-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3])
    assert figures.stage1.slew is None and figures.stage1.tau is None
    with pytest.raises(ModelError, match="missing key"):
        blocks.read(path)


def test_dc_case_needs_every_list(tmp_path):
    text = DC_CASE.read_text()
    path = tmp_path / "blocks.txt"
    path.write_text(text.replace("ota2_gain_db", "# ota2_gain_db"))
    with pytest.raises(ModelError, match="missing key ota2_gain_db"):
        blocks.read(path, dc_only=True)


def test_mean_code_on_gains_alone(capsys):
    print("model: mean code of the DC case at 0.1234 V after 10 cycles")
    assert model_main(["mean_code", str(DC_CASE), "--vin", "0.1234", "--settle", "10"]) == 0
    low, high = mod_dc.model_levels(capsys.readouterr().out)
    assert low == high
    assert low == pytest.approx(0.1234, abs=0.0025)


def test_mean_code_refuses_a_negative_settling():
    assert model_main(["mean_code", str(DC_CASE), "--vin", "0", "--settle", "-1"]) == 1


def test_model_levels_refuse_missing_or_failed_output():
    assert mod_dc.model_levels("model_mean_v = 0.1\nmodel_mean_v_high = 0.2\n") == (0.1, 0.2)
    with pytest.raises(MeasureError, match="model_mean_v_high"):
        mod_dc.model_levels("model_mean_v = 0.1\n")
    with pytest.raises(MeasureError):
        mod_dc.model_levels("error: no block file\nmodel_mean_v = 0.1\nmodel_mean_v_high = 0.2\n")


# records of the transient

def test_dc_codes_take_the_settling_of_the_record(tmp_path):
    from tests.test_measure import code_record
    code_record(tmp_path / "codes.dat", [0] * 10 + [5, 6] * 64, 0.18, settle=10)
    averaged, vin, settle = post.dc_codes(tmp_path / "codes.dat")
    assert settle == 10 and vin == pytest.approx(0.18)
    assert np.mean(averaged) == pytest.approx(5.5)


def test_dc_codes_refuse_a_record_without_settling(tmp_path):
    from tests.test_measure import code_record
    code_record(tmp_path / "codes.dat", [0] * 10 + [5, 6] * 64, 0.18, settle=None)
    with pytest.raises(MeasureError, match="settle"):
        post.dc_codes(tmp_path / "codes.dat")
    code_record(tmp_path / "half.dat", [0] * 10 + [5, 6] * 64, 0.18, settle=10.5)
    with pytest.raises(MeasureError, match="cycle count"):
        post.dc_codes(tmp_path / "half.dat")


# runner

def test_runner_fills_in_the_root(tmp_path):
    line = ngspice.resolve(".include spice/dwa_cosim.sp", tmp_path)
    copy = tmp_path / "dwa_cosim.sp"
    assert line == f".include {copy}"
    assert "$ROOT" not in copy.read_text()
    assert f'simulation="{ngspice.ROOT}/build/dwa_cosim.so"' in copy.read_text()
    assert ngspice.resolve(".include spice/gazrel.sp", tmp_path) == ".include spice/gazrel.sp"


def test_runner_fails_on_a_library_that_does_not_load():
    with pytest.raises(MeasureError):
        ngspice.parse("Cannot open shared library $ROOT/build/dwa_cosim.so: no such file\nx = 1\n")


def test_threshold_errors_leave_the_dc_mean():
    from model import loop
    print("model: ideal loop, thresholds off by up to 29 mV, 10 settling and 128 averaged cycles")
    ideal = (loop.Integrator(0.5), loop.Integrator(2.0))
    rng = np.random.default_rng(0)
    shifted = [loop.NOMINAL_THRESHOLDS + np.array([-0.029, 0, 0, 0, 0, 0, 0.029]),
               loop.NOMINAL_THRESHOLDS + np.array([0.029, 0, 0, 0, 0, 0, -0.029]),
               loop.NOMINAL_THRESHOLDS + rng.normal(0.0, 0.015, 7)]
    for vin in (-0.2, 0.0, 0.2):
        nominal = loop.mean_level(vin, loop.NOMINAL_THRESHOLDS, *ideal, settle=10)
        moved = loop.mean_level(vin, np.array(shifted), *ideal, settle=10)
        assert np.max(np.abs(moved - nominal)) / 0.8 * 100.0 < 0.01
