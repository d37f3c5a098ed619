"""Tests of the command-bench runner"""
import pytest

from measure import MeasureError, ngspice


def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_parse_takes_last_value_of_each_name():
    figures = ngspice.parse("noise\nx = 1\ny =  -2.5e-3\nx = 4\nz = 1 V\n")
    assert figures == {"x": 4.0, "y": -2.5e-3}


@pytest.mark.parametrize("line", ["Error: measure  trip  :  failed", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 3 : r1 a b"])
def test_parse_refuses_error_lines(line):
    with pytest.raises(MeasureError):
        ngspice.parse(f"x = 1\n{line}\n")


def test_compose_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        ngspice.compose("d", "tests/cases/divider_body.sp")


def test_compose_refuses_missing_body(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        ngspice.compose("d", "tests/cases/none.sp")


def test_compose_puts_params_before_body(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    text = ngspice.compose("d", "tests/cases/divider_body.sp", {"vtop": 2}).read_text()
    lines = text.splitlines()
    assert lines[0] == "Gazrel d"
    assert lines.index(".param vtop = 2") < lines.index("v1 top 0 {vtop}")
    assert "Divider body" not in text
    assert text.count(".end\n") == 1


def test_simulate_divider(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    print("runner: divider of 1k over 3k from 2 V")
    figures = ngspice.simulate("divider", "tests/cases/divider_body.sp", {"vtop": 2}, need=["mid_v"])
    assert figures["mid_v"] == pytest.approx(1.5, rel=1e-6)


def test_simulate_fails_on_missing_figure(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no figure"):
        ngspice.simulate("divider", "tests/cases/divider_body.sp", {"vtop": 2}, need=["top_v"])


def test_simulate_fails_on_a_broken_deck(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    print("runner: divider without its vtop parameter")
    with pytest.raises(MeasureError):
        ngspice.simulate("divider", "tests/cases/divider_body.sp", need=["mid_v"])
