"""Noise figure from an ngspice ``.noise`` run.

The bench runs ``.noise v(out) vin ...`` with a source resistor R_s in
series with ``vin`` and writes the noise1 plot as
``write noise.raw onoise_spectrum inoise_spectrum`` (V/sqrt(Hz)).

``inoise_spectrum`` squared is the input-referred noise density S_in at
the source.  It includes the source resistor's own noise 4 k T R_s at the
circuit temperature T, so the noise figure referred to T0 = 290 K is::

    F = 1 + (S_in - 4 k T R_s) / (4 k T0 R_s)

At T = T0 this is the usual S_in / (4 k T0 R_s).  The load must not add
noise of its own (in ngspice a resistor with ``noisy=0``), or the figure
includes it.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from . import band, rawfile

__all__ = [
    "NoiseError",
    "T0",
    "kelvin",
    "noise_factor",
    "noise_figure_db",
    "read_noise",
    "nf_at_db",
]

#: Reference temperature of the noise figure, K.
T0 = 290.0
#: Relative slack before an input noise below the source's own is an error.
_FLOOR_RTOL = 1e-6


class NoiseError(ValueError):
    """Noise data that cannot give a noise figure."""


def kelvin(temp_c: float) -> float:
    """Temperature in K from degrees Celsius, with a sanity check."""
    temp_c = float(temp_c)
    if not np.isfinite(temp_c) or temp_c <= -zero_Celsius:
        raise NoiseError(f"temperature {temp_c} C is not a physical value")
    return temp_c + zero_Celsius


def noise_factor(inoise, temp_c: float, rs: float) -> np.ndarray:
    """Noise factor F (linear, referred to 290 K) from the input-referred
    noise voltage density ``inoise`` (V/sqrt(Hz)) at the source.

    ``temp_c`` is the circuit temperature in C and ``rs`` the source
    resistance in ohm.  Fails on non-finite or negative densities, and when
    the input noise is below the source resistor's own noise (a sign of a
    wrong temperature or source resistance).
    """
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
    """Noise figure in dB, 10 log10 of :func:`noise_factor`."""
    return 10.0 * np.log10(noise_factor(inoise, temp_c, rs))


def read_noise(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and ``inoise_spectrum`` from the noise1 plot of ``path``."""
    raw = rawfile.read(path)
    plot = raw.plot(vectors=("frequency", "inoise_spectrum"))
    f = plot.vector("frequency")
    if np.iscomplexobj(f):
        raise NoiseError("noise plot has a complex frequency vector")
    return np.asarray(f, dtype=float), np.asarray(plot["inoise_spectrum"])


def nf_at_db(path: str | Path, temp_c: float, rs: float,
             f: float = 60e9) -> float:
    """Noise figure in dB at frequency ``f`` (linear interpolation in dB)."""
    freq, inoise = read_noise(path)
    nf_db = noise_figure_db(inoise, temp_c, rs)
    return band.interpolate(freq, nf_db, f, "noise figure dB")
