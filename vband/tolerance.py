from __future__ import annotations

import math


class ToleranceError(ValueError):
    pass


# the rows that must hold with every coil scaled: figure, sense and limit
HELD = {
    "s11_band": ("s11_max_db", "max", -10.0),
    "s22_band": ("s22_max_db", "max", -10.0),
    "band_low": ("f3db_low_ghz", "max", 57.0),
    "band_high": ("f3db_high_ghz", "min", 64.0),
}


# how far a value lies inside its limit, negative where it misses
def margin(value: float, sense: str, limit: float) -> float:
    if sense not in ("min", "max"):
        raise ToleranceError(f"sense must be min or max, not {sense!r}")
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise ToleranceError(f"value {value} or limit {limit} is not finite")
    return limit - value if sense == "max" else value - limit


def held_margins(figures: dict[str, float]) -> dict[str, float]:
    found = {}
    for row, (figure, sense, limit) in HELD.items():
        if figure not in figures:
            raise ToleranceError(f"no {figure} for the row {row}")
        found[row] = margin(figures[figure], sense, limit)
    return found


# for each held row and each factor other than 1, the (corner, factor) whose
# margin is least; results are keyed by (corner, factor)
def deciding(results: dict) -> dict:
    found = {}
    for (corner, factor), figures in results.items():
        if factor == 1.0:
            continue
        for row, value in held_margins(figures).items():
            key = (row, factor)
            if key not in found or value < found[key][1]:
                found[key] = ((corner, factor), value)
    if not found:
        raise ToleranceError("no run with the coils scaled")
    return {key: place for key, (place, _) in found.items()}
