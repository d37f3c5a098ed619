"""Tests of the finger merge of extracted netlists"""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = pathlib.Path(__file__).parent / "cases"


def merge(source, target):
    print(f"merging {source.name}")
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def instances(path):
    return {line.split()[0]: line for line in path.read_text().splitlines() if line.startswith("X")}


def parameter(line, name):
    match = re.search(rf"\b{name}=(\S+)", line)
    assert match, f"no {name} in {line}"
    return match.group(1)


# merge and keep

def test_fingers_in_both_orders_merge(tmp_path):
    target = tmp_path / "merged.spice"
    result = merge(CASES / "fingers.spice", target)
    assert result.returncode == 0, result.stderr
    assert "9 MOSFETs in, 2 shorted dummies dropped, 5 written" in result.stdout
    merged = instances(target)
    assert "X1" not in merged and "X6" not in merged
    line = merged["X0"]
    assert line.split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameter(line, "m") == "3"
    assert parameter(line, "w") == "2u"
    assert parameter(line, "ad") == "0.58p"
    assert parameter(line, "as") == "0.38p"
    assert parameter(line, "pre_layout") == "0"


def test_other_gate_length_bulk_and_areas_stay_apart(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge(CASES / "fingers.spice", target).returncode == 0
    merged = instances(target)
    for name in ("X2", "X3", "X5", "X9"):
        assert " m=" not in merged[name]
    assert parameter(merged["X3"], "l") == "0.5u"


def test_shorted_dummies_dropped(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge(CASES / "fingers.spice", target).returncode == 0
    merged = instances(target)
    assert "X4" not in merged and "X8" not in merged


def test_capacitors_and_other_lines_kept(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge(CASES / "fingers.spice", target).returncode == 0
    source_lines = (CASES / "fingers.spice").read_text().splitlines()
    merged_lines = target.read_text().splitlines()
    for line in source_lines:
        if not re.match(r"X\d+ .* sg13_lv_", line):
            assert line in merged_lines
    assert [line for line in merged_lines if line.startswith("C")] == \
           [line for line in source_lines if line.startswith("C")]


# refuse

@pytest.mark.parametrize("name, message", [
    ("garbled_fingers.spice", "garbled_fingers.spice:3: not a parameter: as="),
    ("garbled_nets.spice", "garbled_nets.spice:3: MOSFET model out of place"),
    ("garbled_line.spice", "garbled_line.spice:5: too few fields: Cw0 a b"),
    ("no_mosfet.spice", "no MOSFET found"),
    ("none.spice", "none.spice: cannot read"),
])
def test_bad_input_fails(tmp_path, name, message):
    target = tmp_path / "merged.spice"
    result = merge(CASES / name, target)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


# simulate both netlists

def drain_figures(netlist, folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / ".spiceinit").is_file(), f"ihp-sg13g2 not found under PDK_ROOT ({kit})"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    folder.mkdir()
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "pair.sp").write_text(f"""* finger pair
.lib {kit}/models/cornerMOSlv.lib mos_tt
.include {netlist}
vg g 0 dc 0.5 ac 1
vd d 0 dc 0.6
x1 d g 0 0 pair
.control
op
print vd#branch
ac lin 1 1e9 1e9
let cgd = imag(vd#branch)/(2*pi*1e9)
print cgd
.endc
.end
""")
    print(f"simulating {netlist.name}")
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    current = re.search(r"^vd#branch = (\S+)", result.stdout, re.MULTILINE)
    capacitance = re.search(r"^cgd = (\S+)", result.stdout, re.MULTILINE)
    assert current and capacitance, result.stdout[-2000:]
    return float(current.group(1)), float(capacitance.group(1))


def test_merged_pair_simulates_as_its_fingers(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge(CASES / "finger_pair.spice", target).returncode == 0
    assert parameter(instances(target)["X0"], "m") == "2"
    current, capacitance = drain_figures(CASES / "finger_pair.spice", tmp_path / "fingers")
    merged_current, merged_capacitance = drain_figures(target, tmp_path / "merged")
    assert current < -1e-6 and capacitance > 1e-16
    assert math.isclose(merged_current, current, rel_tol=1e-6)
    assert math.isclose(merged_capacitance, capacitance, rel_tol=1e-6)
