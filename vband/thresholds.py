from __future__ import annotations

import numpy as np

# a pin reads low while the circuit's state lies within this share of the
# swing from its state at 0 V, and high while it lies as close to its state
# at VCC
MARGIN = 0.01


class ThresholdError(ValueError):
    pass


def _finite(values, what: str) -> np.ndarray:
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise ThresholdError(f"{what} must be real")
    values = values.astype(float)
    if values.ndim != 1 or len(values) < 2:
        raise ThresholdError(f"{what} must hold at least 2 points")
    if not np.all(np.isfinite(values)):
        raise ThresholdError(f"{what} holds a value that is not finite")
    return values


# the state as a share of the way from its value at 0 V (0) to that at VCC (1);
# the swing must have the expected sign and at least the expected size, so that
# a pin of the wrong sense or one that moves nothing fails
def position(values, at_low: float, at_high: float, least_swing: float) -> np.ndarray:
    values = np.asarray(values)
    if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
        raise ThresholdError("the state must be real and finite")
    values = values.astype(float)
    if not (np.isfinite(at_low) and np.isfinite(at_high)):
        raise ThresholdError("the end states must be finite")
    if least_swing == 0 or not np.isfinite(least_swing):
        raise ThresholdError(f"least swing {least_swing} must be finite and not 0")
    swing = at_high - at_low
    if not swing / least_swing >= 1.0:
        raise ThresholdError(f"the state moves by {swing:.6g} from 0 V to VCC, "
                             f"not by at least {least_swing:g}")
    return (values - at_low) / swing


def reading(value: float, margin: float = MARGIN) -> str:
    if not np.isfinite(value):
        raise ThresholdError(f"position {value} is not finite")
    if value <= margin:
        return "low"
    if value >= 1.0 - margin:
        return "high"
    return "undefined"


def _crossing(v0: float, v1: float, s0: float, s1: float, level: float) -> float:
    return float(v0 + (level - s0) * (v1 - v0) / (s1 - s0))


# the largest input that still reads low (the end of the run of low readings
# from 0 V) and the least input from which every reading is high, each linear
# between the two sweep points around it; the sweep may run either way
def thresholds(pin, state, margin: float = MARGIN) -> tuple[float, float]:
    pin = _finite(pin, "pin voltage")
    state = _finite(state, "state")
    if pin.shape != state.shape:
        raise ThresholdError("pin voltage and state differ in length")
    if not 0.0 < margin < 0.5:
        raise ThresholdError(f"margin {margin} must lie between 0 and 0.5")
    order = np.argsort(pin, kind="stable")
    pin, state = pin[order], state[order]
    if np.any(np.diff(pin) <= 0.0):
        raise ThresholdError("the sweep gives one pin voltage twice")

    low = state <= margin
    high = state >= 1.0 - margin
    if not low[0]:
        raise ThresholdError(f"the lowest input, {pin[0]:.4g} V, does not read low")
    if not high[-1]:
        raise ThresholdError(f"the highest input, {pin[-1]:.4g} V, does not read high")

    first = int(np.argmin(low))
    last = len(high) - 1 - int(np.argmin(high[::-1]))
    largest_low = _crossing(pin[first - 1], pin[first], state[first - 1], state[first], margin)
    least_high = _crossing(pin[last], pin[last + 1], state[last], state[last + 1], 1.0 - margin)
    return largest_low, least_high


# the worst of several sweeps (up and down): the least of the largest low
# inputs and the largest of the least high inputs
def worst(pairs) -> tuple[float, float]:
    pairs = list(pairs)
    if not pairs:
        raise ThresholdError("no sweep to take the worst of")
    return min(low for low, _ in pairs), max(high for _, high in pairs)
