from __future__ import annotations

import numpy as np
import pytest

from test_ngspice import CASES, run_ngspice
from test_post import assert_failed, parse_figures, run_post
from vband import function
from vband.function import FunctionError

F = 60e9
T = 1 / F
W = 2 * np.pi * F
SEED = 20261221


def variable_time(periods, lo=T / 40, hi=T / 12, seed=SEED):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, size=int(periods * T / lo) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods * T]
    return np.append(t, periods * T)


def test_synthetic_tone_with_harmonics_and_variable_step():
    t = variable_time(30)
    steps = np.diff(t)
    assert steps.max() / steps.min() > 3  # really a variable step
    vsrc = 0.8 * np.cos(W * t + 0.3) + 0.1 * np.cos(2 * W * t + 1.0) + 0.05
    vout = (0.25 * np.cos(W * t - 1.2) + 0.03 * np.cos(3 * W * t + 0.5) + 0.02
            + 0.5 * np.exp(-t / T))  # start-up transient, gone by the window
    src = function.tone_phasor(t, vsrc)
    out = function.tone_phasor(t, vout)
    assert abs(src) == pytest.approx(0.8, rel=5e-4)
    assert abs(out) == pytest.approx(0.25, rel=5e-4)
    assert np.angle(src) == pytest.approx(0.3, abs=1e-4)
    assert np.angle(out) == pytest.approx(-1.2, abs=1e-4)
    # 20 log10(2 * 0.25 / 0.8) = -4.0824 dB
    gain = function.tone_gain_db(t, vsrc, vout)
    assert gain == pytest.approx(20 * np.log10(2 * 0.25 / 0.8), abs=2e-3)
    assert gain == pytest.approx(-4.0824, abs=2e-3)


def test_window_is_the_last_n_periods():
    t = variable_time(40, seed=SEED + 1)
    vsrc = np.sin(W * t)
    vout = np.where(t < 20 * T, 0.1, 0.3) * np.sin(W * t + 0.7)
    assert function.tone_gain_db(t, vsrc, vout, periods=20) == pytest.approx(
        20 * np.log10(0.6), abs=5e-3)
    assert function.tone_gain_db(t, vsrc, vout, periods=10) == pytest.approx(
        20 * np.log10(0.6), abs=5e-3)


def test_a_record_shorter_than_the_window_fails():
    t = variable_time(15, seed=SEED + 2)
    v = np.sin(W * t)
    with pytest.raises(FunctionError, match="shorter"):
        function.tone_gain_db(t, v, v)
    with pytest.raises(FunctionError, match="shorter"):
        function.tone_gain_db(t, v, v, periods=16)
    assert function.tone_gain_db(t, v, 0.5 * v, periods=15) == pytest.approx(0.0, abs=1e-3)


def test_bad_records_fail():
    t = variable_time(25, seed=SEED + 3)
    v = np.sin(W * t)
    coarse = np.arange(0, 25 * T, T / 4)
    with pytest.raises(FunctionError, match="step"):
        function.tone_gain_db(coarse, np.sin(W * coarse), np.sin(W * coarse))
    bad = v.copy()
    bad[-5] = np.nan
    with pytest.raises(FunctionError, match="non-finite"):
        function.tone_gain_db(t, v, bad)
    with pytest.raises(FunctionError, match="no tone"):
        function.tone_gain_db(t, np.full_like(t, 1.0), v)
    with pytest.raises(FunctionError, match="no tone"):
        function.tone_gain_db(t, v, np.zeros_like(t))
    with pytest.raises(FunctionError, match="increasing"):
        function.tone_gain_db(t[::-1], v, v)


# ngspice transient through the post

# matched 10 dB pad, then 100 pH in series with the 50 ohm load
def pad_coil_gain_db():
    return -10.0 + 20 * np.log10(100 / abs(100 + 1j * W * 100e-12))


def test_post_tone_gain_of_pad_and_coil(tmp_path):
    run_ngspice(tmp_path, "pad10_tran.cir", files=("pad10.lib",),
                outputs=("function.raw",))
    figures = parse_figures(run_post("function", tmp_path))
    assert pad_coil_gain_db() == pytest.approx(-10.5771, abs=1e-4)
    assert figures == {"gain_db": pytest.approx(pad_coil_gain_db(), abs=5e-3)}


def test_post_fails_on_a_short_transient(tmp_path):
    deck = (CASES / "pad10_tran.cir").read_text()
    old = "tran 0.25p 600p"
    assert deck.count(old) == 1
    run_ngspice(tmp_path, deck.replace(old, "tran 0.25p 300p"), name="short.cir",
                files=("pad10.lib",), outputs=("function.raw",))
    assert_failed(run_post("function", tmp_path), "shorter than the 20 periods")


# gain at two powers from a record whose tone steps at a known time

WEAK, STRONG = -40.0, -15.0
SWITCH = 8 * 60 * T  # 8 ns, whole periods


def power_step(t, weak_gain_db, strong_gain_db, powers=(WEAK, STRONG), switch=SWITCH):
    peaks = function.source_peak(np.array(powers))
    amplitude = np.where(t < switch, peaks[0], peaks[1])
    gain = np.where(t < switch, 10 ** (weak_gain_db / 20), 10 ** (strong_gain_db / 20))
    vsrc = amplitude * np.sin(W * t)
    vout = 0.5 * gain * amplitude * np.sin(W * t - 0.8) + 0.01
    return vsrc, vout


def test_power_step_gains_by_hand():
    t = variable_time(1000, seed=SEED + 4)
    vsrc, vout = power_step(t, 9.0, 8.3)
    weak, strong = function.power_step_gains(t, vsrc, vout, SWITCH, (WEAK, STRONG))
    assert weak == pytest.approx(9.0, abs=2e-3)
    assert strong == pytest.approx(8.3, abs=2e-3)
    assert weak - strong == pytest.approx(0.7, abs=3e-3)
    # an expanding amplifier gives a negative loss
    weak, strong = function.power_step_gains(t, *power_step(t, 8.3, 9.0), SWITCH, (WEAK, STRONG))
    assert weak - strong == pytest.approx(-0.7, abs=3e-3)


def test_power_step_checks_each_power():
    t = variable_time(1000, seed=SEED + 5)
    vsrc, vout = power_step(t, 9.0, 8.3, powers=(STRONG, WEAK))
    with pytest.raises(FunctionError, match="not -40 dBm"):
        function.power_step_gains(t, vsrc, vout, SWITCH, (WEAK, STRONG))
    vsrc, vout = power_step(t, 9.0, 8.3, powers=(WEAK, -16.0))
    with pytest.raises(FunctionError, match=r"gives -16\.00\d* dBm before .* not -15 dBm"):
        function.power_step_gains(t, vsrc, vout, SWITCH, (WEAK, STRONG))
    # a step at another time puts the strong tone into the weak window
    vsrc, vout = power_step(t, 9.0, 8.3, switch=SWITCH - 10 * T)
    with pytest.raises(FunctionError, match="not -40 dBm"):
        function.power_step_gains(t, vsrc, vout, SWITCH, (WEAK, STRONG))


def test_power_step_needs_both_windows():
    t = variable_time(400, seed=SEED + 6)
    vsrc, vout = power_step(t, 9.0, 8.3)
    with pytest.raises(FunctionError, match="outside the record"):
        function.power_step_gains(t, vsrc, vout, SWITCH, (WEAK, STRONG))
    t = variable_time(490, seed=SEED + 7)
    vsrc, vout = power_step(t, 9.0, 8.3, switch=480 * T)
    with pytest.raises(FunctionError, match="shorter than the 20 periods"):
        function.power_step_gains(t, vsrc, vout, 480 * T, (WEAK, STRONG))
    t = variable_time(40, seed=SEED + 8)
    vsrc, vout = power_step(t, 9.0, 8.3, switch=10 * T)
    with pytest.raises(FunctionError, match="shorter"):
        function.power_step_gains(t, vsrc, vout, 10 * T, (WEAK, STRONG))
    bad = vout.copy()
    bad[-3] = np.inf
    with pytest.raises(FunctionError, match="non-finite"):
        function.power_step_gains(t, vsrc, bad, 30 * T, (WEAK, STRONG))


def test_post_strong_through_ngspice(tmp_path):
    run_ngspice(tmp_path, "power_step_tran.cir", outputs=("strong.raw",))
    figures = parse_figures(run_post("strong", tmp_path))
    assert list(figures) == ["gain_weak_db", "gain_strong_db", "gain_loss_db"]
    assert figures["gain_weak_db"] == pytest.approx(20 * np.log10(2), abs=5e-3)
    assert figures["gain_strong_db"] == pytest.approx(0.0, abs=5e-3)
    assert figures["gain_loss_db"] == pytest.approx(6.0206, abs=5e-3)


def test_post_strong_fails_on_a_step_at_another_time(tmp_path):
    deck = (CASES / "power_step_tran.cir").read_text()
    assert deck.count("4e-9") == 2
    run_ngspice(tmp_path, deck.replace("4e-9", "3e-9"), name="early.cir",
                outputs=("strong.raw",))
    assert_failed(run_post("strong", tmp_path), "not -40 dBm")


def test_post_strong_fails_without_its_tone(tmp_path):
    deck = (CASES / "power_step_tran.cir").read_text()
    run_ngspice(tmp_path, deck.replace("write strong.raw v(src) v(out)",
                                       "write strong.raw v(out)"),
                name="no_source.cir", outputs=("strong.raw",))
    assert_failed(run_post("strong", tmp_path), "src")
