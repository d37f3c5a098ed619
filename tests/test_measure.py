"""Tests of the bench measurements"""
import pathlib

import numpy as np
import pytest

from measure import MeasureError, codes, post, record, spectrum, startup

CASES = pathlib.Path(__file__).parent / "cases"


# records

def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_record_reads_columns(tmp_path):
    path = tmp_path / "r.dat"
    write_record(path, {"time": np.array([0.0, 1.0, 2.0]), "d0": np.array([0.0, 1.2, 0.0])})
    data = record.read(path)
    assert list(data["d0"]) == [0.0, 1.2, 0.0]


@pytest.mark.parametrize("name", ["garbled_record.dat", "ragged_record.dat", "headless_record.dat"])
def test_record_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        record.read(CASES / name)


def test_record_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        record.read(tmp_path / "none.dat")


def test_record_refuses_missing_column(tmp_path):
    path = tmp_path / "r.dat"
    write_record(path, {"time": np.array([0.0, 1.0]), "d0": np.array([0.0, 1.0])})
    with pytest.raises(MeasureError, match="no column"):
        record.column(record.read(path), "d1")


def test_constant_refuses_varying_column():
    with pytest.raises(MeasureError):
        record.constant({"vin": np.array([0.1, 0.2])}, "vin")


# codes

def test_sample_bits_sees_edge_direction():
    time = np.array([0.0, 4.9, 5.1, 10.0])
    rising = np.array([0.0, 0.0, 1.2, 1.2])
    assert list(codes.sample_bits(time, rising, np.array([4.0, 6.0]), 0.0, 1.2)) == [0, 1]
    assert list(codes.sample_bits(time, 1.2 - rising, np.array([4.0, 6.0]), 0.0, 1.2)) == [1, 0]


def test_sample_bits_refuses_transition_and_outside():
    time = np.array([0.0, 4.0, 6.0, 10.0])
    wave = np.array([0.0, 0.0, 1.2, 1.2])
    with pytest.raises(MeasureError, match="neither"):
        codes.sample_bits(time, wave, np.array([5.0]), 0.0, 1.2)
    with pytest.raises(MeasureError, match="outside"):
        codes.sample_bits(time, wave, np.array([11.0]), 0.0, 1.2)


def test_decode_is_least_significant_first():
    bits = [np.array([1, 0]), np.array([0, 0]), np.array([0, 1])]
    assert list(codes.decode(bits)) == [1, 4]


def test_levels_span_full_scale():
    assert codes.levels([0, 7]) == pytest.approx([-0.35, 0.35])
    with pytest.raises(MeasureError):
        codes.levels([8])
    with pytest.raises(MeasureError):
        codes.levels([])


def test_mean_error_known_answer():
    alternating = np.array([4, 3] * 64)
    assert codes.mean_error_pct(alternating, 0.0) == pytest.approx(0.0)
    assert codes.mean_error_pct(alternating, 0.02) == pytest.approx(2.5)
    high = np.array([5, 6] * 64)
    assert codes.mean_error_pct(high, 0.2) == pytest.approx(0.0)
    assert codes.mean_error_pct(high, -0.2) == pytest.approx(50.0)


# spectrum

def tone_with_noise(amplitude, sigma, tone_bin, count=1024, seed=3):
    rng = np.random.default_rng(seed)
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / count) + rng.normal(0, sigma, count)


def test_sndr_known_answer():
    amplitude, sigma, band = 0.283, 0.02, 32
    noise_bins = band - 1 - 3
    expected = 10 * np.log10(amplitude**2 / 2 / (sigma**2 * noise_bins / 512))
    measured = spectrum.sndr_db(tone_with_noise(amplitude, sigma, 7), 7, band)
    assert measured == pytest.approx(expected, abs=1.0)
    halved = spectrum.sndr_db(tone_with_noise(amplitude / 2, sigma, 7), 7, band)
    assert measured - halved == pytest.approx(6.0, abs=1.0)


def test_sndr_ignores_noise_out_of_band():
    clean = tone_with_noise(0.283, 0.0, 7) + tone_with_noise(0.0, 1e-4, 7)
    index = np.arange(1024)
    loud = clean + 0.1 * np.sin(2 * np.pi * 300 * index / 1024)
    assert spectrum.sndr_db(loud, 7, 32) == pytest.approx(spectrum.sndr_db(clean, 7, 32), abs=0.1)


def test_sndr_refuses_bad_input():
    signal = tone_with_noise(0.283, 0.01, 7)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(signal, 40, 32)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(signal[:64], 7, 32)
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        spectrum.sndr_db(broken, 7, 32)


def test_coherent_bin_is_odd():
    assert spectrum.coherent_bin(500e3, 64e6, 1024) == 9
    assert spectrum.coherent_bin(440e3, 64e6, 1024) == 7


# start-up

def test_settle_counts_last_cycle_outside():
    quiet = np.full(64, 0.6)
    late = quiet.copy()
    late[10] = 0.63
    assert startup.settle_cycles([quiet, quiet], 0.6, 0.02) == 0
    assert startup.settle_cycles([quiet, late], 0.6, 0.02) == 11
    assert startup.settle_cycles([late, quiet], 0.6, 0.02) == 11
    low = quiet.copy()
    low[:5] = 0.55
    assert startup.settle_cycles([low, late], 0.6, 0.02) == 11


def test_settle_never_settled():
    drifting = np.full(64, 0.6)
    drifting[-1] = 0.5
    assert startup.settle_cycles([drifting], 0.6, 0.02) == 65


def test_settle_watches_forty_cycles():
    settled = np.full(40, 0.6)
    settled[32] = 0.65
    assert startup.settle_cycles([settled], 0.6, 0.02) == 33
    with pytest.raises(MeasureError):
        startup.settle_cycles([np.full(39, 0.6)], 0.6, 0.02)


def test_settle_refuses_short_or_ragged():
    with pytest.raises(MeasureError):
        startup.settle_cycles([np.full(32, 0.6)], 0.6, 0.02)
    with pytest.raises(MeasureError):
        startup.settle_cycles([np.full(64, 0.6), np.full(70, 0.6)], 0.6, 0.02)
    with pytest.raises(MeasureError):
        startup.settle_cycles([], 0.6, 0.02)


def test_worst_in_both_orders():
    assert startup.worst([3, 7]) == 7
    assert startup.worst([7, 3]) == 7
    with pytest.raises(MeasureError):
        startup.worst([])


# post step

def code_record(path, code_values, vin, period=15.625e-9, first=10e-9, high=1.2, settle=32,
                averaged=128):
    time, bits = [0.0], [[0.0], [0.0], [0.0]]
    for index, code in enumerate(code_values):
        start = first - period / 2 + index * period
        for offset in (0.1e-9, period - 0.1e-9):
            time.append(start + offset)
            for bit in range(3):
                bits[bit].append(high * ((code >> bit) & 1))
    count = len(time)
    columns = {
        "time": np.array(time), "d0": np.array(bits[0]), "d1": np.array(bits[1]),
        "d2": np.array(bits[2]), "vin": np.full(count, vin), "tfirst": np.full(count, first),
        "tper": np.full(count, period), "vhigh": np.full(count, high)}
    if settle is not None:
        columns["settle"] = np.full(count, float(settle))
        columns["averaged"] = np.full(count, float(averaged))
    write_record(path, columns)


def test_post_mod_dc_known_answer(tmp_path, monkeypatch, capsys):
    values = [0] * 32 + [5, 6] * 64
    code_record(tmp_path / "codes.dat", values, 0.18)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["mod_dc"]) == 0
    printed = capsys.readouterr().out
    assert "mean_code = 5.5000" in printed
    assert "mean_err_pct = 2.5000" in printed


def test_post_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["mod_dc"]) == 1
    assert "missing" in capsys.readouterr().err
    assert post.main(["nobench"]) == 2


def test_post_fails_on_short_record(tmp_path, monkeypatch):
    code_record(tmp_path / "codes.dat", [3, 4] * 20, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["mod_dc"]) == 1


def test_post_startup_takes_worst_run(tmp_path, monkeypatch, capsys):
    period, first, cycles = 15.625e-9, 5e-9, 64
    time = first + period * np.arange(cycles)
    for name, late in (("high", 20), ("low", 9)):
        y1 = np.full(cycles, 0.6)
        y1[late] = 0.65
        write_record(tmp_path / f"startup_{name}.dat", {
            "time": time, "y1cm": y1, "y2cm": np.full(cycles, 0.6), "vcm": np.full(cycles, 0.6),
            "tfirst": np.full(cycles, first), "tper": np.full(cycles, period),
            "cycles": np.full(cycles, float(cycles))})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    printed = capsys.readouterr().out
    assert "settle_cycles_high = 21" in printed
    assert "settle_cycles_low = 10" in printed
    assert "settle_cycles = 21" in printed
