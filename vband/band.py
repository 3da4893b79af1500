from __future__ import annotations

from dataclasses import dataclass

import numpy as np

_EDGE_RTOL = 1e-9


class BandError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    at: float


@dataclass(frozen=True)
class Edges:
    low: float
    high: float
    peak: float
    peak_at: float
    drop: float

    @property
    def width(self) -> float:
        return self.high - self.low


def check_sweep(x, y, what: str = "response") -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x)
    y = np.asarray(y)
    if x.ndim != 1 or y.ndim != 1:
        raise BandError(f"{what}: sweep and values must be one-dimensional")
    if len(x) != len(y):
        raise BandError(f"{what}: {len(x)} sweep points but {len(y)} values")
    if len(x) < 2:
        raise BandError(f"{what}: needs at least two points, has {len(x)}")
    if np.iscomplexobj(x) or np.iscomplexobj(y):
        raise BandError(f"{what}: sweep and values must be real")
    x = x.astype(float)
    y = y.astype(float)
    if not np.all(np.isfinite(x)):
        raise BandError(f"{what}: non-finite sweep value")
    bad = ~np.isfinite(y)
    if np.any(bad):
        raise BandError(
            f"{what}: non-finite value ({y[bad][0]}) at {x[bad][0]:.6g}"
        )
    if np.any(np.diff(x) <= 0):
        raise BandError(f"{what}: sweep is not strictly increasing")
    return x, y


# a band end within rounding of a sweep end is clamped onto it
def _inside(x: np.ndarray, x0: float, what: str) -> float:
    lo, hi = x[0], x[-1]
    slack = _EDGE_RTOL * max(abs(lo), abs(hi))
    if not np.isfinite(x0) or x0 < lo - slack or x0 > hi + slack:
        raise BandError(
            f"{what}: {x0:.6g} is outside the sweep {lo:.6g} .. {hi:.6g}"
        )
    return float(min(max(x0, lo), hi))


def interpolate(x, y, x0: float, what: str = "response") -> float:
    x, y = check_sweep(x, y, what)
    x0 = _inside(x, float(x0), what)
    return float(np.interp(x0, x, y))


def worst(x, y, lo: float, hi: float, kind: str,
          what: str = "response") -> Worst:
    if kind not in ("min", "max"):
        raise BandError(f"{what}: kind must be 'min' or 'max', not {kind!r}")
    x, y = check_sweep(x, y, what)
    lo = float(lo)
    hi = float(hi)
    if not lo <= hi:
        raise BandError(f"{what}: band {lo:.6g} .. {hi:.6g} is empty")
    lo = _inside(x, lo, what)
    hi = _inside(x, hi, what)

    # band ends interpolated, inner points as they are
    inner = (x > lo) & (x < hi)
    xs = np.concatenate(([lo], x[inner], [hi]))
    ys = np.concatenate(([np.interp(lo, x, y)], y[inner], [np.interp(hi, x, y)]))
    i = int(np.argmin(ys) if kind == "min" else np.argmax(ys))
    return Worst(value=float(ys[i]), at=float(xs[i]))


def edges(x, y_db, drop: float = 3.0, what: str = "response") -> Edges:
    if not drop > 0:
        raise BandError(f"{what}: drop must be positive, not {drop}")
    x, y = check_sweep(x, y_db, what)
    ip = int(np.argmax(y))
    peak = float(y[ip])
    level = peak - drop

    # lower edge
    below = np.nonzero(y[:ip] <= level)[0]
    if len(below) == 0:
        raise BandError(
            f"{what}: no -{drop:g} edge below the peak at {x[ip]:.6g}: the "
            f"response stays above {level:.6g} down to the sweep start "
            f"{x[0]:.6g}"
        )
    i = int(below[-1])  # y[i] <= level < y[i + 1]
    low = _cross(x[i], y[i], x[i + 1], y[i + 1], level)

    # upper edge
    above = np.nonzero(y[ip + 1:] <= level)[0]
    if len(above) == 0:
        raise BandError(
            f"{what}: no -{drop:g} edge above the peak at {x[ip]:.6g}: the "
            f"response stays above {level:.6g} up to the sweep end "
            f"{x[-1]:.6g}"
        )
    j = ip + 1 + int(above[0])  # y[j - 1] > level >= y[j]
    high = _cross(x[j - 1], y[j - 1], x[j], y[j], level)
    return Edges(low=low, high=high, peak=peak, peak_at=float(x[ip]), drop=drop)


def _cross(x0: float, y0: float, x1: float, y1: float, level: float) -> float:
    if y1 == y0:
        return float(x0)
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
