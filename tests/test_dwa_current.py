"""Tests of the DWA current bench's scripts"""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check(tmp_path, log, codes):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "codes.log").write_text(codes)
    print(f"checking a log of {len(log)} characters")
    return subprocess.run([sys.executable, str(BENCHES / "dwa_current_check.py"), str(tmp_path / "run.log"),
                           str(tmp_path / "codes.log")], capture_output=True, text=True, timeout=60)


# check the current figure
def test_current_known_answer(tmp_path):
    result = check(tmp_path, "idd_ua              =  6.22296e+01\nsel0_duty = 6.1e-01\n", "sel0_expected = 0.6250\n")
    assert result.returncode == 0, result.stderr
    assert "idd_ua = 62.23" in result.stdout


def test_current_skips_the_failed_listing(tmp_path):
    log = "idd_ua = 3.1e+01\nsel0_duty = 0.5\nidd_ua = failed\nsel0_duty = failed\n"
    result = check(tmp_path, log, "sel0_expected = 0.5\n")
    assert result.returncode == 0, result.stderr
    assert "idd_ua = 31.00" in result.stdout


@pytest.mark.parametrize("log", ["sel0_duty = 0.5\n", "idd_ua = failed\nsel0_duty = 0.5\n",
                                 "idd_ua = 30\nidd_ua = 31\nsel0_duty = 0.5\n",
                                 "idd_ua = -3e+01\nsel0_duty = 0.5\n", ""])
def test_current_missing_or_garbled(tmp_path, log):
    assert check(tmp_path, log, "sel0_expected = 0.5\n").returncode != 0


@pytest.mark.parametrize("duty, expected", [(0.99, 0.65), (0.65, 0.99), (0.0, 0.5)])
def test_current_rotation_off(tmp_path, duty, expected):
    result = check(tmp_path, f"idd_ua = 30\nsel0_duty = {duty}\n", f"sel0_expected = {expected}\n")
    assert result.returncode != 0


# check the code generator and its model
def test_codes_follow_the_loop():
    codes_module = load("dwa_codes")
    codes = codes_module.loop_codes(256, 0.4 * 10 ** (-3 / 20), 2 / (256 * codes_module.PERIOD))
    assert codes[0] == 3
    assert min(codes) == 0 and max(codes) == 7
    assert sum(codes) / len(codes) == pytest.approx(3.5, abs=0.05)


def test_selections_rotate():
    rows = load("dwa_codes").selections([3, 4, 7, 0, 2])
    assert ["".join(str(bit) for bit in row) for row in rows] == ["1110000", "0001111", "1111111",
                                                                   "0000000", "1100000"]


# check the netlist names
def test_netlist_names():
    netlist = load("dwa_netlist")
    assert netlist.net_name("clk") == "clk"
    assert netlist.net_name("rst_n") == "rst_n"
    assert netlist.net_name("sel[4]") == "sel4"
    assert netlist.net_name("\\pointer[1]$_DFF_PN0_ ") == "n_pointer_1___DFF_PN0_"
    assert netlist.net_name("_044_") == "n__044_"
