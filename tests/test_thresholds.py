from __future__ import annotations

import numpy as np
import pytest

from vband.thresholds import ThresholdError, position, reading, thresholds, worst

# a state that rises linearly from 0 at 0.9 V to 1 at 1.1 V reads low up to
# 0.902 V and high from 1.098 V with a margin of 0.01
PIN = np.round(np.arange(0.0, 2.1001, 0.05), 10)
RAMP = np.clip((PIN - 0.9) / 0.2, 0.0, 1.0)


def test_linear_ramp_by_hand():
    low, high = thresholds(PIN, RAMP)
    assert low == pytest.approx(0.902, abs=1e-9)
    assert high == pytest.approx(1.098, abs=1e-9)


def test_a_downward_sweep_gives_the_same():
    assert thresholds(PIN[::-1], RAMP[::-1]) == pytest.approx(thresholds(PIN, RAMP), abs=1e-12)


def test_the_margin_moves_both_thresholds():
    low, high = thresholds(PIN, RAMP, margin=0.1)
    assert low == pytest.approx(0.92, abs=1e-9)
    assert high == pytest.approx(1.08, abs=1e-9)


def test_a_state_that_falls_back_moves_the_high_threshold():
    state = RAMP.copy()
    state[PIN == 1.5] = 0.5  # reads undefined once more at 1.5 V
    low, high = thresholds(PIN, state)
    assert low == pytest.approx(0.902, abs=1e-9)
    # linear from 0.5 at 1.5 V to 1 at 1.55 V
    assert high == pytest.approx(1.5 + 0.05 * 0.49 / 0.5, abs=1e-9)


def test_a_tanh_switch():
    pin = np.linspace(0.0, 2.0, 2001)
    state = 0.5 * (1 + np.tanh((pin - 1.0) / 0.05))
    low, high = thresholds(pin, state)
    assert low == pytest.approx(1.0 + 0.05 * np.arctanh(-0.98), abs=2e-5)
    assert low == pytest.approx(0.88512, abs=1e-4)
    assert high == pytest.approx(1.11488, abs=1e-4)


def test_position_of_the_steered_share():
    # GAIN low steers 0.75 of the current, GAIN high none
    share = np.array([0.75, 0.375, 0.0])
    np.testing.assert_allclose(position(share, 0.75, 0.0, -0.375), [0.0, 0.5, 1.0])
    # the supply current rises from 0.8 mA to 13.6 mA with EN
    np.testing.assert_allclose(position([0.8, 7.2, 13.6], 0.8, 13.6, 6.0), [0.0, 0.5, 1.0])


def test_a_pin_of_the_wrong_sense_fails():
    with pytest.raises(ThresholdError, match="moves by 0.75"):
        position([0.0, 0.75], 0.0, 0.75, -0.375)
    with pytest.raises(ThresholdError, match="moves by -12.8"):
        position([13.6, 0.8], 13.6, 0.8, 6.0)


def test_a_pin_that_moves_too_little_fails():
    with pytest.raises(ThresholdError, match="not by at least -0.375"):
        position([0.2, 0.0], 0.2, 0.0, -0.375)
    with pytest.raises(ThresholdError, match="not 0"):
        position([0.2, 0.0], 0.2, 0.0, 0.0)


def test_reading():
    assert reading(0.005) == "low"
    assert reading(0.995) == "high"
    assert reading(0.5) == "undefined"
    assert reading(-0.2) == "low"
    assert reading(1.2) == "high"
    with pytest.raises(ThresholdError):
        reading(float("nan"))


def test_worst_in_both_orders():
    up, down = (0.90, 1.05), (0.95, 1.10)
    assert worst([up, down]) == (0.90, 1.10)
    assert worst([down, up]) == (0.90, 1.10)
    assert worst([(0.95, 1.05), (0.90, 1.10)]) == (0.90, 1.10)
    assert worst([(0.90, 1.10), (0.95, 1.05)]) == (0.90, 1.10)
    with pytest.raises(ThresholdError):
        worst([])


def test_a_sweep_that_does_not_switch_fails():
    with pytest.raises(ThresholdError, match="lowest input"):
        thresholds(PIN, 1.0 - RAMP)
    with pytest.raises(ThresholdError, match="highest input"):
        thresholds(PIN, np.minimum(RAMP, 0.5))
    with pytest.raises(ThresholdError, match="highest input"):
        thresholds(PIN, np.zeros_like(PIN))


def test_bad_sweeps_fail():
    state = RAMP.copy()
    state[10] = np.nan
    with pytest.raises(ThresholdError, match="not finite"):
        thresholds(PIN, state)
    with pytest.raises(ThresholdError, match="differ in length"):
        thresholds(PIN, RAMP[:-1])
    with pytest.raises(ThresholdError, match="twice"):
        thresholds(np.append(PIN, 1.0), np.append(RAMP, 0.5))
    with pytest.raises(ThresholdError, match="at least 2"):
        thresholds([1.0], [0.0])
    with pytest.raises(ThresholdError, match="real"):
        thresholds(PIN + 0j, RAMP)
    with pytest.raises(ThresholdError, match="margin"):
        thresholds(PIN, RAMP, margin=0.5)
    with pytest.raises(ThresholdError, match="finite"):
        position([0.1, np.inf], 0.75, 0.0, -0.375)
