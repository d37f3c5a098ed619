"""Tests of the time-domain loop"""
import numpy as np
import pytest

from model import ModelError, loop

IDEAL = (loop.Integrator(loop.A1), loop.Integrator(loop.C2))


def constant_gain(coefficient, gain_db):
    return loop.Integrator(coefficient, gain_y=np.array([-1.0, 1.0]), gain_db=np.array([gain_db, gain_db]))


def dithered_tone(runs, seed=5):
    # 1e-12 V^2 in band costs nothing, but breaks the period-128 pattern of an exact tone
    return loop.tone()[None, :] + loop.thermal(1e-12, runs, loop.COUNT + loop.WARMUP, seed)


def test_ideal_sqnr_matches_architecture():
    # An exact tone locks the loop into a pattern whose SQNR swings by 6 dB with the last digits
    # of its amplitude, so the figure is the median over 20 fixed dither seeds.
    inputs = np.concatenate([loop.tone()[None, :] + loop.thermal(1e-12, 1, loop.COUNT + loop.WARMUP, seed)
                             for seed in range(20)])
    runs = loop.sndr_db(loop.run(inputs, loop.NOMINAL_THRESHOLDS, *IDEAL))
    print(f"ideal SQNR over seeds 0 to 19: median {np.median(runs):.2f} dB, "
          f"10th percentile {np.percentile(runs, 10):.2f} dB")
    assert np.median(runs) == pytest.approx(63.3, abs=0.5)


def test_ideal_sqnr_matches_linear_theory():
    # Delta^2/12 white, NTF (1 - z^-1)^2: 0.01/12 * pi^4/5 / 16^5 in band against 0.04 V^2
    theory = 10 * np.log10(0.04 / (0.01 / 12 * np.pi ** 4 / 5 / 16 ** 5))
    runs = loop.sndr_db(loop.run(dithered_tone(5), loop.NOMINAL_THRESHOLDS, *IDEAL))
    sqnr = np.median(runs)
    print(f"dithered ideal SQNR {np.round(runs, 2)} dB, median {sqnr:.2f} dB, theory {theory:.2f} dB")
    assert sqnr == pytest.approx(theory, abs=1.5)


def test_worse_picks_lower_in_both_orders():
    assert loop.worse(60.0, 62.0) == (60.0, 0)
    assert loop.worse(62.0, 60.0) == (60.0, 1)
    assert loop.worse(62.0, 61.0, 60.0) == (60.0, 2)
    assert loop.worse(60.0, 61.0, 62.0) == (60.0, 0)
    with pytest.raises(ModelError):
        loop.worse(float("nan"), 60.0)


def test_dwa_levels():
    table = loop.dwa_levels()
    assert np.allclose(table, np.tile((np.arange(8) - 3.5) * 0.1, (7, 1)))
    uneven = loop.dwa_levels(0.1 * np.array([1.07, 1, 1, 1, 1, 1, 1]))
    assert uneven[0, 1] == pytest.approx(0.107 / 2 - 0.6 / 2)
    assert uneven[1, 1] == pytest.approx(0.1 / 2 - 0.607 / 2)


def test_rotation_shapes_element_mismatch():
    elements = 0.1 * (1 + np.array([0.02, -0.01, 0.015, -0.02, 0.005, -0.015, 0.005]))
    inputs = dithered_tone(3)
    rotated = np.median(loop.sndr_db(loop.run(inputs, loop.NOMINAL_THRESHOLDS, *IDEAL, elements)))
    fixed = np.median(loop.sndr_db(loop.run(inputs, loop.NOMINAL_THRESHOLDS, *IDEAL, elements,
                                            rotate=False)))
    print(f"mismatched elements: {rotated:.1f} dB rotated, {fixed:.1f} dB fixed")
    assert rotated > fixed + 6


def test_leak_of_finite_gain():
    stage = constant_gain(0.5, 20.0)
    pole, gain = stage.leak(np.array([0.0, 0.3]))
    assert pole == pytest.approx([1.1 / 1.15] * 2)
    assert gain == pytest.approx([1 / 1.15] * 2)
    assert loop.Integrator(0.5).leak(0.2) == (1.0, 1.0)


def test_gain_follows_output():
    stage = loop.Integrator(0.5, gain_y=np.array([-0.3, 0.0, 0.3]), gain_db=np.array([40.0, 60.0, 40.0]))
    pole, _ = stage.leak(np.array([0.0, 0.15, 0.3]))
    expected = [(1 + 1 / a) / (1 + 1.5 / a) for a in (1000.0, 10 ** 2.5, 100.0)]
    assert pole == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("vin", [0.1234, -0.2171])
def test_dc_mean_code_with_finite_gain(vin):
    # 4096 cycles bound the record's own error by 0.3 V / (a1 * 4096), under 0.02% FS
    high = loop.mean_level(vin, loop.NOMINAL_THRESHOLDS, constant_gain(0.5, 120.0),
                           constant_gain(2.0, 120.0), cycles=4096)[0]
    low = loop.mean_level(vin, loop.NOMINAL_THRESHOLDS, constant_gain(0.5, 20.0),
                          constant_gain(2.0, 20.0), cycles=4096)[0]
    print(f"vin {vin} V: mean {high:.6f} V at A = 1e6, {low:.6f} V at A = 10")
    assert abs(high - vin) < 0.0005 * 0.8
    assert abs(low - vin) > 0.005 * 0.8


def test_inband_power_known_answer():
    rng = np.random.default_rng(7)
    noise = rng.normal(0.0, 0.01, loop.COUNT)
    assert loop.inband_power(noise) == pytest.approx(1e-4 / 16, rel=0.1)
    index = np.arange(loop.COUNT)
    loud = noise + 0.3 * np.sin(2 * np.pi * loop.TONE_BIN * index / loop.COUNT)
    assert loop.inband_power(loud, loop.tone_bins()) == pytest.approx(1e-4 / 16, rel=0.1)
    assert loop.inband_power(loud) > 100 * 1e-4 / 16
