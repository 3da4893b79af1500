from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.constants import Boltzmann
from scipy.optimize import brentq, least_squares

from . import band
from .function import available_dbm, source_peak
from .noise import T0, kelvin

Z0 = 50.0
C_MIX = 30e-15
F_CENTRE = 60e9
FIT_BAND = (50e9, 70e9)
MATCH_BAND = (57e9, 64e9)

# the match band counts twice in every fit
BAND_WEIGHT = 2.0

# a port fit whose rms reflection error passes this is refused
PORT_RMS_MAX = 0.08
# and a gain fit whose worst error in the match band passes this
GAIN_ERROR_MAX_DB = 1.0
# the reference tone of a compression sweep must lie this close to small signal
SMALL_SIGNAL_DB = 0.05

INPUT = ("lp", "cp", "rs", "ls", "cs")
OUTPUT = ("rout", "lout", "co", "cout")
GAIN = ("gm", "f0", "q")
CARD = INPUT + OUTPUT + GAIN + ("vn2", "in2", "isat")

# starting points, near the typical fit; each fit also starts from scaled copies
INPUT_START = {"lp": 160e-12, "cp": 70e-15, "rs": 28.0, "ls": 240e-12, "cs": 40e-15}
OUTPUT_START = {"rout": 70.0, "lout": 47e-12, "co": 125e-15, "cout": 100e-15}
GAIN_START = {"gm": 0.2, "f0": 60e9, "q": 3.0}
SPREAD = (0.5, 1.0, 2.0)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    f: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s22: np.ndarray


@dataclass(frozen=True)
class Attempt:
    values: dict
    cost: float


def sweep(f, s11, s21, s22) -> Sweep:
    f = np.asarray(f)
    if np.iscomplexobj(f):
        raise FitError("frequency must be real")
    f = f.astype(float)
    if f.ndim != 1 or len(f) < 8:
        raise FitError(f"a fit needs at least 8 frequency points, not {f.size}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("frequency must be positive, finite and increasing")
    found = []
    for name, values in (("S11", s11), ("S21", s21), ("S22", s22)):
        values = np.asarray(values, dtype=complex)
        if values.shape != f.shape:
            raise FitError(f"{name} has {values.size} points, frequency {f.size}")
        if not np.all(np.isfinite(values)):
            raise FitError(f"{name} is not finite")
        found.append(values)
    if f[0] > FIT_BAND[0] or f[-1] < FIT_BAND[1]:
        raise FitError(f"the sweep {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz does not "
                       f"cover the fit band {FIT_BAND[0] / 1e9:g} to {FIT_BAND[1] / 1e9:g} GHz")
    inside = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    return Sweep(f[inside], *(values[inside] for values in found))


def reflection(z):
    return (z - Z0) / (z + Z0)


def parallel(*impedances):
    return 1.0 / sum(1.0 / z for z in impedances)


def omega(f):
    return 2.0 * np.pi * np.asarray(f, dtype=float)


# lp parallel to cp at the pin, then rs, ls and cs in series to ground
def input_branch(p, f):
    w = omega(f)
    return p["rs"] + 1j * w * p["ls"] + 1.0 / (1j * w * p["cs"])


def input_impedance(p, f):
    w = omega(f)
    return parallel(1j * w * p["lp"], 1.0 / (1j * w * p["cp"]), input_branch(p, f))


# rout, lout and co in parallel at the core, then cout in series to the pin
def tank_impedance(p, f):
    w = omega(f)
    return parallel(p["rout"] + 0j, 1j * w * p["lout"], 1.0 / (1j * w * p["co"]))


def output_impedance(p, f):
    return 1.0 / (1j * omega(f) * p["cout"]) + tank_impedance(p, f)


def mixer(f):
    return 1.0 / (1j * omega(f) * C_MIX)


def bandpass(f, f0, q):
    f = np.asarray(f, dtype=float)
    return 1.0 / (1.0 + 1j * q * (f / f0 - f0 / f))


# voltage across cs per volt of source behind Z0
def control(p, f):
    zin = input_impedance(p, f)
    pin = zin / (Z0 + zin)
    return pin / input_branch(p, f) / (1j * omega(f) * p["cs"])


# output voltage per ampere into the core node, loaded by Z0 and the mixer
def transimpedance(p, f):
    w = omega(f)
    load = parallel(Z0 + 0j, mixer(f))
    outward = 1.0 / (1j * w * p["cout"]) + load
    core = parallel(tank_impedance(p, f), outward)
    return core * load / outward


def s21(p, f):
    return -2.0 * p["gm"] * control(p, f) * bandpass(f, p["f0"], p["q"]) * transimpedance(p, f)


def s11(p, f):
    return reflection(input_impedance(p, f))


# the bench's S22 has the mixer's capacitance across the port
def s22(p, f):
    return reflection(parallel(output_impedance(p, f), mixer(f)))


def weights(f):
    f = np.asarray(f, dtype=float)
    inside = (f >= MATCH_BAND[0]) & (f <= MATCH_BAND[1])
    return np.where(inside, BAND_WEIGHT, 1.0)


def best(attempts):
    attempts = list(attempts)
    if not attempts:
        raise FitError("no fit converged")
    return min(attempts, key=lambda attempt: attempt.cost)


# least squares in the logarithm of each value, so every value stays positive
def _solve(names, start, residual):
    attempts = []
    for scale in SPREAD:
        for first in names:
            guess = dict(start)
            guess[first] = start[first] * scale
            x0 = np.log([guess[name] for name in names])

            def function(x):
                return residual(dict(zip(names, np.exp(x))))

            try:
                result = least_squares(function, x0, method="lm", max_nfev=4000)
            except (ValueError, FloatingPointError):
                continue
            if not result.success or not np.all(np.isfinite(result.fun)):
                continue
            values = dict(zip(names, (float(v) for v in np.exp(result.x))))
            attempts.append(Attempt(values, float(np.mean(result.fun ** 2))))
    return best(attempts)


def _reflection_residual(model, target, f):
    def residual(p):
        error = weights(f) * (model(p, f) - target)
        return np.concatenate([error.real, error.imag])
    return residual


def _rms(model, p, target, f):
    return float(np.sqrt(np.mean(np.abs(model(p, f) - target) ** 2)))


def _fit_port(names, start, model, target, f, what):
    found = _solve(names, start, _reflection_residual(model, target, f)).values
    error = _rms(model, found, target, f)
    if error > PORT_RMS_MAX:
        raise FitError(f"{what} by {error:.3g} rms (limit {PORT_RMS_MAX})")
    return found


def fit_input(data: Sweep) -> dict:
    return _fit_port(INPUT, INPUT_START, s11, data.s11, data.f, "input network misses S11")


def fit_output(data: Sweep) -> dict:
    return _fit_port(OUTPUT, OUTPUT_START, s22, data.s22, data.f, "output network misses S22")


def db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


# the gain is fitted on |S21| alone, the ports being fixed already
def fit_gain(data: Sweep, ports: dict) -> dict:
    target = db(data.s21)

    def residual(p):
        return weights(data.f) * (db(s21({**ports, **p}, data.f)) - target)

    found = _solve(GAIN, GAIN_START, residual).values
    error = db(s21({**ports, **found}, data.f)) - target
    inside = (data.f >= MATCH_BAND[0]) & (data.f <= MATCH_BAND[1])
    worst = float(np.max(np.abs(error[inside])))
    if worst > GAIN_ERROR_MAX_DB:
        raise FitError(f"gain fit misses S21 by {worst:.3g} dB in the band "
                       f"(limit {GAIN_ERROR_MAX_DB} dB)")
    return found


# uncorrelated noise voltage and current at the pin. Rn sets the voltage, and the
# current makes up the noise figure from a 50 ohm source.
def fit_noise(nf_db: float, rn: float, temp_c: float) -> dict:
    nf_db = float(nf_db)
    rn = float(rn)
    if not (math.isfinite(nf_db) and nf_db > 0):
        raise FitError(f"noise figure {nf_db} dB must be positive")
    if not (math.isfinite(rn) and rn > 0):
        raise FitError(f"noise resistance {rn} ohm must be positive")
    excess = (10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * Boltzmann * T0 * Z0
    vn2 = 4.0 * Boltzmann * kelvin(temp_c) * rn
    if vn2 > excess:
        # the voltage alone would exceed the figure, so it takes the whole excess
        return {"vn2": excess, "in2": 0.0}
    return {"vn2": vn2, "in2": (excess - vn2) / Z0 ** 2}


def noise_figure_db(noise: dict) -> float:
    excess = noise["vn2"] + noise["in2"] * Z0 ** 2
    return 10.0 * math.log10(1.0 + excess / (4.0 * Boltzmann * T0 * Z0))


# fundamental of tanh(a sin(theta)) over a period
def tanh_fundamental(a, points: int = 512):
    theta = 2.0 * np.pi * (np.arange(points) + 0.5) / points
    a = np.atleast_1d(np.asarray(a, dtype=float))
    values = np.tanh(np.outer(a, np.sin(theta)))
    return 2.0 / points * values @ np.sin(theta)


def compression_db(a):
    a = np.atleast_1d(np.asarray(a, dtype=float))
    ratio = np.ones_like(a)
    small = a < 1e-6
    ratio[~small] = tanh_fundamental(a[~small]) / a[~small]
    return 20.0 * np.log10(ratio)


def drive(p, f: float = F_CENTRE) -> float:
    return float(abs(p["gm"] * control(p, f) * bandpass(f, p["f0"], p["q"])))


# isat from the compression of the transistors' tone gain at each power. The
# first power must be small signal, and the fit holds the points between 0.2
# and 3 dB of compression, where the 1 dB point lies.
def fit_isat(pin_dbm, gain_db, transconductance: float) -> float:
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or len(pin) < 3:
        raise FitError("compression needs at least three powers with a gain each")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise FitError("compression data is not finite")
    if np.any(np.diff(pin) <= 0):
        raise FitError("input powers must rise")
    if not (math.isfinite(transconductance) and transconductance > 0):
        raise FitError(f"drive {transconductance} must be positive")
    loss = gain - gain[0]
    used = (loss <= -0.2) & (loss >= -3.0)
    if np.count_nonzero(used) < 2:
        raise FitError("fewer than two powers lie between 0.2 and 3 dB of compression")
    amplitude = transconductance * source_peak(pin[used])
    reference = transconductance * source_peak(pin[0])

    def residual(log_isat):
        isat = math.exp(log_isat[0])
        return (compression_db(amplitude / isat) - compression_db(reference / isat)
                - loss[used])

    start = math.log(amplitude[-1])
    result = least_squares(residual, [start], method="lm")
    if not result.success:
        raise FitError(f"compression fit did not converge: {result.message}")
    isat = float(math.exp(result.x[0]))
    first = compression_db(reference / isat)[0]
    if first < -SMALL_SIGNAL_DB:
        raise FitError(f"the first power is compressed {-first:.3g} dB, so it is not small signal")
    return isat


# the first 1 dB drop from the first point's gain. Early compression grows in
# proportion to the input power, so the loss is interpolated on a log scale
# where both neighbours have lost gain.
def p1db_in(pin_dbm, gain_db) -> float:
    pin, gain = band.check_sweep(pin_dbm, gain_db, "gain against input power")
    loss = gain[0] - gain
    above = np.nonzero(loss >= 1.0)[0]
    if len(above) == 0:
        raise FitError(f"gain falls only {loss.max():.3g} dB up to {pin[-1]:g} dBm")
    i = int(above[0])
    if i == 0:
        raise FitError("the first power is already compressed by 1 dB")
    if loss[i - 1] > 0:
        low, high, level = math.log(loss[i - 1]), math.log(loss[i]), 0.0
    else:
        low, high, level = loss[i - 1], loss[i], 1.0
    return float(pin[i - 1] + (level - low) * (pin[i] - pin[i - 1]) / (high - low))


# the model's own 1 dB point, from its small-signal drive and isat
def model_p1db_in(p) -> float:
    a1 = brentq(lambda a: compression_db(a)[0] + 1.0, 0.01, 10.0)
    return float(available_dbm(a1 * p["isat"] / drive(p)))


def fit(data: Sweep, nf_db: float, rn: float, temp_c: float, pin_dbm, gain_db) -> dict:
    ports = {**fit_input(data), **fit_output(data)}
    linear = {**ports, **fit_gain(data, ports)}
    noise = fit_noise(nf_db, rn, temp_c)
    isat = fit_isat(pin_dbm, gain_db, drive(linear))
    return {**linear, **noise, "isat": isat}


def card(p, name: str = "lna_fit") -> str:
    missing = [key for key in CARD if key not in p]
    if missing:
        raise FitError(f"model card lacks {', '.join(missing)}")
    values = " ".join(f"{key}={p[key]:.8g}" for key in CARD)
    return f".model {name} lna {values}\n"
