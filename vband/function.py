"""Transducer gain of the 60 GHz tone from an ngspice transient run.

The bench writes ``function.raw`` with ``time``, ``v(src)`` (the open
circuit source voltage behind the 50 ohm source resistor) and ``v(out)``
(the voltage across the 50 ohm load).  Both are resampled onto a uniform
grid through a cubic spline (the transient step is variable), and a
single-bin DFT at the tone frequency over the last N whole periods of the
record gives their phasors.  The transducer gain is::

    gain_db = 20 log10(2 |Vout| / |Vsrc|)

since a matched source delivers at most |Vsrc|^2 / (8 * 50) and the load
receives |Vout|^2 / (2 * 50).  A step of up to 1/8 of a period is
allowed in the window; at 1/12 the spline's amplitude error is about
1e-4, and as both vectors share their time points most of it cancels in
the ratio.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import rawfile

__all__ = [
    "FunctionError",
    "F_TONE",
    "PERIODS",
    "tone_phasor",
    "tone_gain_db",
    "read_transient",
    "gain_from_raw",
]

F_TONE = 60e9
PERIODS = 20
#: Uniform samples per period of the resampling grid.
SAMPLES_PER_PERIOD = 128
#: Largest transient step allowed in the window, as a fraction of a period.
MAX_STEP = 1.0 / 8.0


class FunctionError(ValueError):
    """A transient record that cannot give the tone gain."""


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
    """Complex amplitude (peak) of the tone ``f`` in ``v(t)`` over the last
    ``periods`` whole periods of the record.

    Fails if the record is shorter than the window, or if a transient step
    inside the window is longer than ``max_step`` periods.
    """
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
    n = int(periods) * int(samples_per_period)
    grid = start + np.arange(n) * (period / samples_per_period)
    # a cubic spline through the points from a few before the window on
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
    """Transducer gain in dB of the tone ``f``: 20 log10(2 |Vout| / |Vsrc|)."""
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
    gain = 20.0 * np.log10(2.0 * abs(out) / abs(src))
    if not np.isfinite(gain):
        raise FunctionError(f"tone gain is not finite ({gain})")
    return float(gain)


def read_transient(path: str | Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """``time``, ``v(src)`` and ``v(out)`` from the transient plot of ``path``."""
    raw = rawfile.read(path)
    plot = raw.plot(vectors=("time",))
    t = plot["time"]
    vsrc = plot.vector("v(src)", "src")
    vout = plot.vector("v(out)", "out")
    return t, vsrc, vout


def gain_from_raw(path: str | Path, f: float = F_TONE,
                  periods: int = PERIODS) -> float:
    """Tone gain in dB from a transient raw file."""
    t, vsrc, vout = read_transient(path)
    return tone_gain_db(t, vsrc, vout, f=f, periods=periods)
