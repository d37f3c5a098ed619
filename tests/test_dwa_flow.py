"""Tests of the routed DWA figures"""
import json
import pathlib

import pytest

from measure import MeasureError, dwa_flow

CASES = pathlib.Path(__file__).parent / "cases"
LOG = (CASES / "dwa_sta.log").read_text()


def test_slacks_of_known_log():
    print("dwa_flow: slow 3.012/0.455 ns, fast 4.120/0.210 ns")
    assert dwa_flow.slacks(LOG) == (pytest.approx(3.012), pytest.approx(0.210))


def test_slacks_take_the_worse_corner_in_both_orders():
    swapped = LOG.replace("slow setup 3.012 hold 0.455", "slow setup 5.500 hold 0.150")
    assert dwa_flow.slacks(swapped) == (pytest.approx(4.120), pytest.approx(0.150))
    negative = LOG.replace("fast setup 4.120", "fast setup -0.250")
    assert dwa_flow.slacks(negative)[0] == pytest.approx(-0.250)


@pytest.mark.parametrize("change", [
    ("slack fast setup 4.120 hold 0.210\n", ""),
    ("setup 3.012", "setup abc"),
    ("hold 0.210", "hold nan"),
    ("(fall edge)", "(rise edge)"),
    ("Startpoint: thermo[2]", "Startpoint: pointer[0]"),
])
def test_slacks_refuse_a_garbled_log(change):
    with pytest.raises(MeasureError):
        dwa_flow.slacks(LOG.replace(*change))


def test_slacks_refuse_an_empty_log():
    with pytest.raises(MeasureError):
        dwa_flow.slacks("")


@pytest.mark.parametrize("value, count", [(0, 0), (3, 3), (12.0, 12)])
def test_drc_count(value, count):
    assert dwa_flow.drc_violations({dwa_flow.DRC_KEY: value}) == count


@pytest.mark.parametrize("metrics", [{}, {dwa_flow.DRC_KEY: "x"}, {dwa_flow.DRC_KEY: 1.5},
                                     {dwa_flow.DRC_KEY: -1}])
def test_drc_count_refuses_garbled_metrics(metrics):
    with pytest.raises(MeasureError):
        dwa_flow.drc_violations(metrics)


def test_main_prints_the_figures(capsys):
    assert dwa_flow.main([str(CASES / "dwa_sta.log"), str(CASES / "dwa_route.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 3.012", "hold_slack_ns = 0.210", "drc_violations = 0"]


def test_main_fails_on_missing_or_garbled_files(tmp_path):
    garbled = tmp_path / "route.json"
    garbled.write_text("{not json")
    assert dwa_flow.main([str(tmp_path / "none.log"), str(CASES / "dwa_route.json")]) == 1
    assert dwa_flow.main([str(CASES / "dwa_sta.log"), str(tmp_path / "none.json")]) == 1
    assert dwa_flow.main([str(CASES / "dwa_sta.log"), str(garbled)]) == 1
    assert dwa_flow.main([]) == 2
