from __future__ import annotations

from pathlib import Path

import numpy as np

from . import rawfile

WINDOW = 2e-9
MAX_STEP = 0.3e-12
MIN_POINTS = 100
NODES = ("v(c1)", "v(c3)", "v(out)")


class RingingError(ValueError):
    pass


def swing(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise RingingError(f"fewer than {MIN_POINTS} points from {start * 1e9:g} to "
                           f"{stop * 1e9:g} ns")
    if not np.all(np.isfinite(values[inside])):
        raise RingingError("the record is not finite in the window")
    window_time = time[inside]
    window_values = values[inside]

    # a quadratic fit takes out the slow bias drift and leaves the ringing
    centred = (window_time - window_time.mean()) * 1e9
    residual = window_values - np.polyval(np.polyfit(centred, window_values, 2), centred)
    return float(np.ptp(window_values)), float(np.ptp(residual))


def late_ringing(time, records, window=WINDOW, max_step=MAX_STEP):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RingingError("the time axis is not strictly increasing")
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise RingingError(f"the record holds less than {window * 1e9:g} ns")
    inside = time >= start
    step = float(np.max(np.diff(time[inside])))
    if step > max_step * (1 + 1e-6):
        raise RingingError(f"the step reaches {step * 1e12:.3f} ps in the window, "
                           f"more than {max_step * 1e12:g} ps")
    return {name: swing(time, values, start, stop)[1] for name, values in records.items()}


def ring_from_raw(path: str | Path, nodes=NODES) -> float:
    plot = rawfile.read(path).plot(vectors=tuple(nodes))
    time = np.asarray(plot.scale.real, dtype=float)
    records = {}
    for node in nodes:
        values = np.asarray(plot[node])
        records[node] = values.real if np.iscomplexobj(values) else values
    return max(late_ringing(time, records).values())
