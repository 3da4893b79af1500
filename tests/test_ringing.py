from __future__ import annotations

import numpy as np
import pytest

from vband import ringing
from vband.ringing import RingingError

STEP = 0.2e-12
F_RING = 150e9


def record(stop=4e-9, step=STEP):
    return np.arange(0.0, stop + step / 2, step)


def test_ring_on_a_drift_is_its_own_peak_to_peak():
    time = record()
    drift = 0.9 + 2e6 * time + 3e15 * time ** 2
    ring = 0.5e-3 * np.sin(2 * np.pi * F_RING * time)
    found = ringing.late_ringing(time, {"node": drift + ring})
    assert found["node"] == pytest.approx(1e-3, rel=0.02)


def test_the_larger_node_sets_the_figure_in_either_order():
    time = record()
    small = 0.1e-3 * np.sin(2 * np.pi * F_RING * time)
    large = 2e-3 * np.sin(2 * np.pi * 97e9 * time)
    for records in ({"a": small, "b": large}, {"a": large, "b": small}):
        found = ringing.late_ringing(time, records)
        assert max(found.values()) == pytest.approx(4e-3, rel=0.02)


def test_only_the_last_window_counts():
    time = record(stop=6e-9)
    decaying = 5e-3 * np.exp(-time / 0.3e-9) * np.sin(2 * np.pi * F_RING * time)
    found = ringing.late_ringing(time, {"node": decaying})
    assert found["node"] < 1e-6


def test_a_coarse_step_fails():
    time = record(step=0.5e-12)
    with pytest.raises(RingingError, match="step"):
        ringing.late_ringing(time, {"node": np.zeros_like(time)})


def test_a_short_record_fails():
    time = record(stop=1e-9)
    with pytest.raises(RingingError, match="less than"):
        ringing.late_ringing(time, {"node": np.zeros_like(time)})


def test_a_nan_fails():
    time = record()
    values = np.zeros_like(time)
    values[-5] = np.nan
    with pytest.raises(RingingError, match="not finite"):
        ringing.late_ringing(time, {"node": values})
