from __future__ import annotations

from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from . import band, rawfile

T0 = 290.0
_FLOOR_RTOL = 1e-6


class NoiseError(ValueError):
    pass


def kelvin(temp_c: float) -> float:
    temp_c = float(temp_c)
    if not np.isfinite(temp_c) or temp_c <= -zero_Celsius:
        raise NoiseError(f"temperature {temp_c} C is not a physical value")
    return temp_c + zero_Celsius


def noise_factor(inoise, temp_c: float, rs: float) -> np.ndarray:
    rs = float(rs)
    if not np.isfinite(rs) or rs <= 0:
        raise NoiseError(f"source resistance {rs} ohm must be positive")
    t_k = kelvin(temp_c)
    v = np.asarray(inoise)
    if np.iscomplexobj(v):
        raise NoiseError("noise density must be real")
    v = v.astype(float)
    if v.size == 0 or not np.all(np.isfinite(v)) or np.any(v < 0):
        raise NoiseError("noise density has non-finite or negative values")
    # inoise holds the source resistor's own 4kTR at the circuit temperature,
    # which is taken out before the rest is referred to 290 K
    s_in = v * v
    source = 4.0 * Boltzmann * t_k * rs
    if np.any(s_in < source * (1.0 - _FLOOR_RTOL)):
        worst = float(np.min(s_in) / source)
        raise NoiseError(
            f"input-referred noise is {worst:.6g} times the source "
            f"resistor's own 4kTR at {t_k:.2f} K; check the temperature "
            f"and the source resistance ({rs:g} ohm)"
        )
    return 1.0 + (s_in - source) / (4.0 * Boltzmann * T0 * rs)


def noise_figure_db(inoise, temp_c: float, rs: float) -> np.ndarray:
    return 10.0 * np.log10(noise_factor(inoise, temp_c, rs))


# the bench load must be noiseless (noisy=0), or its noise counts as the amplifier's
def read_noise(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    raw = rawfile.read(path)
    plot = raw.plot(vectors=("frequency", "inoise_spectrum"))
    f = plot.vector("frequency")
    if np.iscomplexobj(f):
        raise NoiseError("noise plot has a complex frequency vector")
    return np.asarray(f, dtype=float), np.asarray(plot["inoise_spectrum"])


def nf_at_db(path: str | Path, temp_c: float, rs: float,
             f: float = 60e9) -> float:
    freq, inoise = read_noise(path)
    nf_db = noise_figure_db(inoise, temp_c, rs)
    return band.interpolate(freq, nf_db, f, "noise figure dB")
