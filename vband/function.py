from __future__ import annotations

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import rawfile

F_TONE = 60e9
R_SOURCE = 50.0
PERIODS = 20
SAMPLES_PER_PERIOD = 128

# a step of 1/12 period leaves about 1e-4 amplitude error in the spline, and
# most of it cancels in the gain because both vectors share their time points
MAX_STEP = 1.0 / 8.0

# the spline reads a tone's amplitude within about 1e-4, 0.001 dB
POWER_TOLERANCE_DB = 0.01


class FunctionError(ValueError):
    pass


def _check_record(t, v, what: str) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t)
    v = np.asarray(v)
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise FunctionError(f"{what}: transient data must be real")
    t = t.astype(float)
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape:
        raise FunctionError(f"{what}: time and values differ in shape")
    if len(t) < 2:
        raise FunctionError(f"{what}: record has {len(t)} points")
    if not np.all(np.isfinite(t)):
        raise FunctionError(f"{what}: non-finite time value")
    if not np.all(np.isfinite(v)):
        bad = np.nonzero(~np.isfinite(v))[0][0]
        raise FunctionError(f"{what}: non-finite value at t = {t[bad]:.6g} s")
    if np.any(np.diff(t) < 0):
        raise FunctionError(f"{what}: time is not increasing")
    return t, v


def _window(t: np.ndarray, f: float, periods: int, what: str) -> float:
    if not (np.isfinite(f) and f > 0):
        raise FunctionError(f"tone frequency {f} must be positive")
    if int(periods) != periods or periods < 1:
        raise FunctionError(f"periods must be a positive integer, not {periods}")
    span = periods / f
    start = t[-1] - span
    if start < t[0] - 1e-9 / f:
        raise FunctionError(
            f"{what}: record is {(t[-1] - t[0]) * 1e12:.6g} ps long, shorter "
            f"than the {periods} periods ({span * 1e12:.6g} ps) to analyse"
        )
    return max(start, t[0])


def tone_phasor(t, v, f: float = F_TONE, periods: int = PERIODS,
                samples_per_period: int = SAMPLES_PER_PERIOD,
                max_step: float = MAX_STEP, what: str = "signal") -> complex:
    t, v = _check_record(t, v, what)
    start = _window(t, f, periods, what)
    period = 1.0 / f
    inside = t >= start
    first = max(int(np.argmax(inside)) - 1, 0)
    steps = np.diff(t[first:])
    if len(steps) and steps.max() > max_step * period:
        raise FunctionError(
            f"{what}: transient step of {steps.max() * 1e12:.4g} ps in the "
            f"window is longer than {max_step:g} of a period "
            f"({max_step * period * 1e12:.4g} ps)"
        )

    # uniform grid, as the transient step varies
    n = int(periods) * int(samples_per_period)
    grid = start + np.arange(n) * (period / samples_per_period)
    # spline from a few points before the window
    first = max(first - 3, 0)
    tw, vw = t[first:], v[first:]
    keep = np.append(np.diff(tw) > 0, True)  # drop repeated time points
    tw, vw = tw[keep], vw[keep]
    if len(tw) < 4:
        raise FunctionError(f"{what}: too few points in the window")
    resampled = CubicSpline(tw, vw)(grid)
    return complex(2.0 / n * np.sum(resampled * np.exp(-2j * np.pi * f * grid)))


def tone_gain_db(t, vsrc, vout, f: float = F_TONE, periods: int = PERIODS,
                 samples_per_period: int = SAMPLES_PER_PERIOD,
                 max_step: float = MAX_STEP) -> float:
    src = tone_phasor(t, vsrc, f, periods, samples_per_period, max_step,
                      "v(src)")
    out = tone_phasor(t, vout, f, periods, samples_per_period, max_step,
                      "v(out)")
    _, vs = _check_record(t, vsrc, "v(src)")
    scale = float(np.max(np.abs(vs)))
    if not abs(src) > 1e-6 * scale or scale == 0.0:
        raise FunctionError(f"v(src) carries no tone at {f / 1e9:g} GHz")
    if abs(out) == 0.0:
        raise FunctionError(f"v(out) carries no tone at {f / 1e9:g} GHz")

    # v(src) is the open-circuit voltage behind 50 ohm, so a matched load sees half of it
    gain = 20.0 * np.log10(2.0 * abs(out) / abs(src))
    if not np.isfinite(gain):
        raise FunctionError(f"tone gain is not finite ({gain})")
    return float(gain)


def read_transient(path: str | Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    raw = rawfile.read(path)
    plot = raw.plot(vectors=("time",))
    t = plot["time"]
    vsrc = plot.vector("v(src)", "src")
    vout = plot.vector("v(out)", "out")
    return t, vsrc, vout


def gain_from_raw(path: str | Path, f: float = F_TONE,
                  periods: int = PERIODS) -> float:
    t, vsrc, vout = read_transient(path)
    return tone_gain_db(t, vsrc, vout, f=f, periods=periods)


# the tone's gain at two available powers, from a record whose source steps
# from the first to the second at switch; each gain comes from the last
# periods before the step or before the end, and each power is checked
def power_step_gains(t, vsrc, vout, switch: float, powers: tuple[float, float],
                     f: float = F_TONE, periods: int = PERIODS,
                     tolerance_db: float = POWER_TOLERANCE_DB) -> tuple[float, float]:
    t, vsrc = _check_record(t, vsrc, "v(src)")
    _, vout = _check_record(t, vout, "v(out)")
    if not t[0] < switch < t[-1]:
        raise FunctionError(f"power step at {switch * 1e9:g} ns lies outside the record "
                            f"({t[0] * 1e9:g} to {t[-1] * 1e9:g} ns)")
    if t[-1] - periods / f < switch - 1e-9 / f:
        raise FunctionError(f"record after the power step at {switch * 1e9:g} ns is shorter "
                            f"than the {periods} periods to analyse")
    gains = []
    for end, dbm in zip((switch, t[-1]), powers):
        keep = t <= end + 1e-6 / f
        src = tone_phasor(t[keep], vsrc[keep], f, periods, what="v(src)")
        found = float(available_dbm(abs(src))) if abs(src) > 0 else -np.inf
        if not abs(found - dbm) <= tolerance_db:
            raise FunctionError(f"v(src) gives {found:.4f} dBm before {end * 1e9:g} ns, "
                                f"not {dbm:g} dBm")
        gains.append(tone_gain_db(t[keep], vsrc[keep], vout[keep], f, periods))
    return gains[0], gains[1]


def power_step_from_raw(path: str | Path, switch: float, powers: tuple[float, float],
                        f: float = F_TONE, periods: int = PERIODS) -> tuple[float, float]:
    t, vsrc, vout = read_transient(path)
    return power_step_gains(t, vsrc, vout, switch, powers, f=f, periods=periods)


# power available from a 50 ohm source of a given open-circuit peak voltage, and back
def available_dbm(peak):
    power = np.asarray(peak, dtype=float) ** 2 / (8.0 * R_SOURCE)
    return 10.0 * np.log10(power / 1e-3)


def source_peak(dbm):
    return np.sqrt(8.0 * R_SOURCE * 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0))


# gain of each record of a power sweep written with appendwrite, by the
# available power that v(src) carries; powers must all differ
def tone_sweep(path: str | Path, f: float = F_TONE,
               periods: int = PERIODS) -> tuple[np.ndarray, np.ndarray]:
    raw = rawfile.read(path)
    found = []
    for plot in raw:
        t = plot["time"]
        src = tone_phasor(t, plot.vector("v(src)", "src"), f, periods, what="v(src)")
        out = tone_phasor(t, plot.vector("v(out)", "out"), f, periods, what="v(out)")
        if abs(src) == 0.0 or abs(out) == 0.0:
            raise FunctionError(f"{path}: a record carries no tone at {f / 1e9:g} GHz")
        found.append((float(available_dbm(abs(src))), float(20.0 * np.log10(2.0 * abs(out) / abs(src)))))
    if len(found) < 3:
        raise FunctionError(f"{path}: {len(found)} tone records, at least 3 are needed")
    found.sort()
    pin = np.array([power for power, _ in found])
    if np.any(np.diff(pin) < 1e-3):
        raise FunctionError(f"{path}: two records carry the same power")
    return pin, np.array([gain for _, gain in found])
