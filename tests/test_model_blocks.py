"""Tests of the block-figures file and the command line"""
import pathlib

import pytest

from model import ModelError, blocks
from model.__main__ import main

CASES = pathlib.Path(__file__).parent / "cases"
TT = CASES / "blocks_tt.txt"


def edited(tmp_path, old, new):
    path = tmp_path / "blocks.txt"
    text = TT.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_reads_tt_case():
    figures = blocks.read(TT)
    assert figures.stage1.slew == pytest.approx(300e6)
    assert figures.stage2.ugf == pytest.approx(470e6)
    assert figures.stage1.ron_cs == pytest.approx(0.1e-9)
    assert figures.stage1.sample_tau == pytest.approx(0.15e-9)
    assert figures.stage1.tau == pytest.approx(1 / (2 * 3.141592653589793 * 420e6) + 0.1e-9)
    assert list(figures.thresholds_low) == pytest.approx([-0.305, -0.203, -0.101, 0, 0.101, 0.203, 0.305])
    assert figures.thermal_v2 == pytest.approx(4e-9)


def test_missing_key_fails():
    with pytest.raises(ModelError, match=r"blocks_missing_key.txt: missing key ota2_ugf_mhz"):
        blocks.read(CASES / "blocks_missing_key.txt")


def test_garbled_value_fails():
    with pytest.raises(ModelError, match=r"blocks_garbled_value.txt:2: key ota1_slew_v_per_us has a value that is not a number"):
        blocks.read(CASES / "blocks_garbled_value.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing block-figures file"):
        blocks.read(tmp_path / "blocks.txt")


@pytest.mark.parametrize("old, new, message", [
    ("thermal_v2 = 4e-9", "thermal_v2 = 4e-9\nota3_gain_db = 1", "unknown key ota3_gain_db"),
    ("thermal_v2 = 4e-9", "thermal_v2 = nan", "thermal_v2 has a non-finite value"),
    ("ota1_gain_db = 60 65 67.5 68 67.5 65 60", "ota1_gain_db = 60 65 67.5 68 67.5 65",
     "ota1_gain_db has 6 values"),
    ("thresholds_high_mv = -305 -203 -101 0 101 203 305", "thresholds_high_mv = -305 -203 -101 0 101 203",
     "thresholds_high_mv takes 7 values"),
    ("ota1_ugf_mhz = 420", "ota1_ugf_mhz = 420 430", "ota1_ugf_mhz takes one value"),
    ("ota2_gain_y2_v = -0.45 -0.3 -0.15 0 0.15 0.3 0.45", "ota2_gain_y2_v = -0.35 -0.3 -0.15 0 0.15 0.3 0.45",
     "ota2_gain_y2_v must cover"),
    ("thresholds_low_mv = -305 -203 -101 0 101 203 305", "thresholds_low_mv = -305 -203 -101 0 101 305 203",
     "thresholds_low_mv is not ascending"),
    ("int1_ron_cs_ns = 0.1", "int1_ron_cs_ns 0.1", "not a 'name = value' line"),
])
def test_bad_content_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(ModelError, match=message) as caught:
        blocks.read(path)
    assert str(path) in str(caught.value)


def test_command_line_fails_with_message(tmp_path, capsys):
    assert main(["figures", str(tmp_path / "blocks.txt")]) == 1
    assert "missing block-figures file" in capsys.readouterr().err
    assert main(["mean_code", str(CASES / "blocks_garbled_value.txt"), "--vin", "0"]) == 1
    assert "ota1_slew_v_per_us" in capsys.readouterr().err
    assert main(["mean_code", str(TT), "--vin", "nan"]) == 1
    assert "not a finite voltage" in capsys.readouterr().err


def test_mean_code_prints_both_sets(capsys):
    assert main(["mean_code", str(TT), "--vin", "0.1"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["model_mean_v"]) == pytest.approx(0.1, abs=0.008)
    assert "model_mean_v_high" in lines


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_figures_prints_every_figure(capsys):
    assert main(["figures", str(TT)]) == 0
    output = capsys.readouterr().out
    figures = printed(output)
    assert set(figures) == {"sndr_db", "settling_dbfs", "thermal_dbfs", "sndr_thresholds_low_db",
                            "sndr_thresholds_mid_db", "sndr_thresholds_high_db", "sndr_nominal_thresholds_db",
                            "sndr_offset15_p10_db", "sndr_offset_measured_p10_db",
                            "band_sndr_p10_db", "band_sndr_p90_db", "band_hd3_p10_dbc",
                            "band_hd3_p90_dbc", "band_outer_share_p10", "band_outer_share_p90"}
    assert figures["thermal_dbfs"] == pytest.approx(-73.0, abs=0.05)
    assert "estimate from .noise" in output
    assert figures["sndr_offset15_p10_db"] < figures["sndr_db"]


@pytest.mark.parametrize("shifted", ["thresholds_low_mv", "thresholds_mid_mv", "thresholds_high_mv"])
def test_figures_gate_the_worse_set(tmp_path, capsys, shifted):
    from model import commands
    path = edited(tmp_path, f"{shifted} = -305 -203 -101 0 101 203 305",
                  f"{shifted} = -355 -253 -151 0 151 253 355")
    commands.figures(path, offset_runs=False, band_runs=False)
    figures = printed(capsys.readouterr().out)
    others = {"thresholds_low_mv", "thresholds_mid_mv", "thresholds_high_mv"} - {shifted}
    assert figures["sndr_db"] == figures[f"sndr_{shifted[:-3]}_db"]
    for other in others:
        assert figures[f"sndr_{other[:-3]}_db"] > figures["sndr_db"] + 2
