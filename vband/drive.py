from __future__ import annotations

import math

import numpy as np

from . import band


class DriveError(ValueError):
    pass


def _grid(pin_dbm, values, what):
    try:
        return band.check_sweep(pin_dbm, values, what)
    except band.BandError as error:
        raise DriveError(str(error)) from None


# the last power of a rising grid that is within the bound, and the first one
# over it; either is None where the grid holds none
def largest(pin_dbm, peak, bound: float):
    pin, peak = _grid(pin_dbm, peak, "peak against input power")
    over = np.nonzero(peak > bound)[0]
    if len(over) == 0:
        return float(pin[-1]), None
    first = int(over[0])
    return (float(pin[first - 1]) if first > 0 else None), float(pin[first])


# the two grid powers between which the gain first falls 1 dB under that of
# the first power, or None where it does not within the grid
def compression_bracket(pin_dbm, gain_db, drop: float = 1.0):
    pin, gain = _grid(pin_dbm, gain_db, "gain against input power")
    below = np.nonzero(gain[0] - gain >= drop)[0]
    if len(below) == 0:
        return None
    first = int(below[0])
    return float(pin[first - 1]), float(pin[first])


# the next powers above a rising grid that has found neither its first power
# over the bound nor its 1 dB drop, count steps at the most and none above the
# ceiling; empty once both are found
def extension(pin_dbm, peak, gain_db, bound: float, step: float, count: int,
              ceiling: float) -> list[float]:
    if largest(pin_dbm, peak, bound)[1] is not None and \
            compression_bracket(pin_dbm, gain_db) is not None:
        return []
    if not (math.isfinite(step) and step > 0 and count >= 1):
        raise DriveError(f"cannot extend by {count} steps of {step} dB")
    top = float(pin_dbm[-1])
    return [round(top + step * index, 6) for index in range(1, count + 1)
            if top + step * index <= ceiling + 1e-9]


# the powers strictly between two grid powers, step apart from the lower one
def between(low: float, high: float, step: float) -> list[float]:
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise DriveError(f"no span from {low} to {high} dBm")
    if not (math.isfinite(step) and step > 0):
        raise DriveError(f"step {step} dB must be positive")
    count = math.ceil((high - low) / step - 1e-9)
    return [round(low + step * index, 6) for index in range(1, count)]


# the low-gain 1 dB point must lie at least this far above the high-gain one
def step_verdict(high_dbm: float, low_dbm: float, least: float) -> tuple[float, bool]:
    for value in (high_dbm, low_dbm, least):
        if not math.isfinite(value):
            raise DriveError(f"1 dB point or margin {value} is not finite")
    difference = low_dbm - high_dbm
    return difference, difference >= least
