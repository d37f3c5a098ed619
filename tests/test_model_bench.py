"""Tests of the model bench's arithmetic and parsing"""
import numpy as np
import pytest

from measure import MeasureError, model_bench, ngspice, spectrum
from model import ModelError, blocks, commands

from test_model_blocks import TT


def tt_values():
    values = blocks.parse(TT.read_text(), str(TT))
    return {name: value if len(value) > 1 else value[0] for name, value in values.items()}


def test_block_file_round_trip(tmp_path):
    path = tmp_path / "blocks.txt"
    values = tt_values()
    values["thresholds_mid_mv"] = [-310.3, -169.7, -81.6, 0.3, 81.6, 169.7, 310.3]
    blocks.write(path, values, ["written by a test"])
    print(f"model_bench: wrote {path}")
    figures = blocks.read(path)
    assert path.read_text().startswith("# written by a test\n")
    assert figures.stage1.slew == pytest.approx(300e6)
    assert figures.thermal_v2 == pytest.approx(4e-9)
    assert list(figures.thresholds_mid) == pytest.approx(np.array(values["thresholds_mid_mv"]) * 1e-3)


@pytest.mark.parametrize("change", ["missing", "unknown", "nan"])
def test_block_file_refuses_bad_values(tmp_path, change):
    values = tt_values()
    if change == "missing":
        del values["ota2_ugf_mhz"]
    elif change == "unknown":
        values["ota3_ugf_mhz"] = 100
    else:
        values["ota1_slew_v_per_us"] = float("nan")
    with pytest.raises(ModelError):
        blocks.write(tmp_path / "blocks.txt", values)


def test_thermal_estimate():
    assert model_bench.thermal_v2(1.6e-8, 3.2e-8) == pytest.approx(3e-9)
    assert model_bench.thermal_v2(3.2e-8, 1.6e-8) == pytest.approx(3e-9)
    with pytest.raises(MeasureError):
        model_bench.thermal_v2(-1e-9, 1e-8)


def test_threshold_error_picks_the_worst_in_both_orders():
    taps = np.array([[-300.0, 0.0, 300.0], [-300.0, 0.0, 300.0]])
    trips = taps + np.array([[-3.0, 1.0, 2.0], [4.0, -0.5, -12.0]])
    print(f"model_bench: trip errors {trips - taps}")
    assert model_bench.threshold_error(trips, taps) == pytest.approx(12.0)
    assert model_bench.threshold_error(trips[::-1], taps[::-1]) == pytest.approx(12.0)
    assert model_bench.threshold_error(trips[:, ::-1], taps[:, ::-1]) == pytest.approx(12.0)
    assert model_bench.threshold_error(-trips, -taps) == pytest.approx(12.0)


def test_threshold_error_refuses_unpaired_or_garbled():
    with pytest.raises(MeasureError):
        model_bench.threshold_error([[1.0, 2.0]], [[1.0]])
    with pytest.raises(MeasureError):
        model_bench.threshold_error([[float("nan")]], [[0.0]])


def flash_figures(shift_low=-10.0):
    figures = {}
    for level, shift in model_bench.LEVELS.items():
        for comparator in model_bench.COMPARATORS:
            figures[f"trip_{level}{comparator}"] = 100.0 * (comparator - 4) + shift
            figures[f"taps_{level}{comparator}"] = 100.0 * (comparator - 4)
            figures[f"y2cm_{level}{comparator}"] = 600.0 + (shift_low if level == "low" else shift)
    return figures


def test_trip_sets_and_common_modes():
    trips, taps = model_bench.trip_sets(flash_figures())
    assert trips.shape == (3, 7)
    assert model_bench.threshold_error(trips, taps) == pytest.approx(10.0)
    model_bench.check_common_modes(flash_figures(), 0.6)
    print("model_bench: a low common mode left at vcm must fail")
    with pytest.raises(MeasureError, match="common mode"):
        model_bench.check_common_modes(flash_figures(shift_low=0.0), 0.6)


def test_nodesets():
    text = "* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xcomp1.out_a) = 1.19\n"
    assert model_bench.nodesets(text, "nodes") == ".nodeset v(vdd) = 1.2\n.nodeset v(xcomp1.out_a) = 1.19\n"
    with pytest.raises(MeasureError):
        model_bench.nodesets("* header only\n", "nodes")
    with pytest.raises(MeasureError):
        model_bench.nodesets(".ic i(vdd) = 1\n", "nodes")


@pytest.mark.parametrize("log", ["ota1_slew_v_per_us = 77.7\n",
                                 "ota1_slew_v_per_us = \nota1_ugf_mhz = 351\n",
                                 "ota1_slew_v_per_us = nan\nota1_ugf_mhz = 351\n"])
def test_missing_or_garbled_figure_fails(monkeypatch, tmp_path, log):
    def fake_run(path, minutes=10):
        return ngspice.parse(log)
    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "compose", lambda name, body, params=None: tmp_path / name)
    print(f"model_bench: ngspice log {log!r}")
    with pytest.raises(MeasureError, match="no figure"):
        ngspice.simulate("model_int1", "benches/model_int1.sp", need=model_bench.INT1_FIGURES)


def test_ngspice_error_line_fails():
    with pytest.raises(MeasureError):
        ngspice.parse("trip_low1 = -327.8\nerror: trip point of comparator 1 at the low common mode "
                      "lies beyond 200 mV of its tap\n")


def test_percentiles_known_answer():
    low, high = commands.percentiles(np.arange(20.0))
    assert (low, high) == pytest.approx((1.9, 17.1))
    low, high = commands.percentiles(np.arange(20.0)[::-1])
    assert (low, high) == pytest.approx((1.9, 17.1))
    with pytest.raises(ModelError):
        commands.percentiles([1.0, float("nan")])


def test_outer_share():
    levels = (np.array([[0, 7, 3, 4], [1, 2, 3, 0]]) - 3.5) * 0.1
    assert list(commands.outer_share(levels)) == pytest.approx([0.5, 0.25])
    with pytest.raises(ModelError):
        commands.outer_share(np.array([0.45]))


def test_third_harmonic_known_answer():
    index = np.arange(1024)
    tone = np.sin(2 * np.pi * 7 * index / 1024)
    third = 0.01 * np.sin(2 * np.pi * 21 * index / 1024)
    second = 0.1 * np.sin(2 * np.pi * 14 * index / 1024)
    hd3 = spectrum.harmonic_dbc(tone + third + second, 7, 3)
    print(f"model_bench: HD3 of a -40 dBc third harmonic beside a -20 dBc second: {hd3:.2f} dBc")
    assert hd3 == pytest.approx(-40.0, abs=0.05)
    assert spectrum.harmonic_dbc(tone + second, 7, 3) < -200
    with pytest.raises(MeasureError):
        spectrum.harmonic_dbc(np.full(1024, np.nan), 7, 3)
