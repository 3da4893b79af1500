from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.constants import Boltzmann
from scipy.integrate import quad

from test_ngspice import REPO, run_ngspice
from vband import model, rawfile
from vband.model import FitError

F = np.linspace(50e9, 70e9, 81)
W = 2 * np.pi * F

INPUT = {"lp": 150e-12, "cp": 65e-15, "rs": 30.0, "ls": 230e-12, "cs": 42e-15}
OUTPUT = {"rout": 120.0, "lout": 80e-12, "co": 55e-15, "cout": 85e-15}
GAIN = {"gm": 0.15, "f0": 61e9, "q": 3.2}


# the networks typed out again here, so that a slip in the module shows
def input_z(lp, cp, rs, ls, cs):
    series = rs + 1j * W * ls - 1j / (W * cs)
    return 1 / (1 / (1j * W * lp) + 1j * W * cp + 1 / series)


def output_z(rout, lout, co, cout):
    return -1j / (W * cout) + 1 / (1 / rout + 1 / (1j * W * lout) + 1j * W * co)


def gamma(z):
    return (z - 50) / (z + 50)


def with_mixer(z):
    return 1 / (1 / z + 1j * W * 30e-15)


# |S21| of the whole model: source to cs, band-pass, core node into cout, 50 ohm and the mixer
def s21_by_hand(p):
    zin = input_z(*(p[k] for k in model.INPUT))
    vpad = zin / (50 + zin)
    series = p["rs"] + 1j * W * p["ls"] - 1j / (W * p["cs"])
    vcs = vpad / series / (1j * W * p["cs"])
    h = 1 / (1 + 1j * p["q"] * (F / p["f0"] - p["f0"] / F))
    load = with_mixer(np.full(F.shape, 50.0 + 0j))
    tank = 1 / (1 / p["rout"] + 1 / (1j * W * p["lout"]) + 1j * W * p["co"])
    branch = -1j / (W * p["cout"]) + load
    core = 1 / (1 / tank + 1 / branch)
    return 2 * p["gm"] * vcs * h * core * load / branch


def data(p):
    s11 = gamma(input_z(*(p[k] for k in model.INPUT)))
    s22 = gamma(with_mixer(output_z(*(p[k] for k in model.OUTPUT))))
    return model.sweep(F, s11, s21_by_hand(p), s22)


ALL = {**INPUT, **OUTPUT, **GAIN}


def test_input_network_at_its_resonances():
    # lp with cp and ls with cs both resonate at 60 GHz, leaving rs alone
    w0 = 2 * np.pi * 60e9
    p = {"lp": 100e-12, "cp": 1 / (w0 ** 2 * 100e-12), "rs": 33.0,
         "ls": 200e-12, "cs": 1 / (w0 ** 2 * 200e-12)}
    assert model.input_impedance(p, 60e9) == pytest.approx(33.0, rel=1e-9)
    # below resonance the series branch is capacitive
    assert model.input_branch(p, 50e9).imag < 0


def test_replica_matches_the_networks_typed_here():
    np.testing.assert_allclose(model.s11(ALL, F), data(ALL).s11, rtol=1e-12)
    np.testing.assert_allclose(model.s22(ALL, F), data(ALL).s22, rtol=1e-12)
    np.testing.assert_allclose(np.abs(model.s21(ALL, F)), np.abs(s21_by_hand(ALL)), rtol=1e-12)


def test_bandpass_peak_and_width():
    h = model.bandpass(np.array([50e9, 60e9, 72e9]), 60e9, 5.0)
    assert abs(h[1]) == pytest.approx(1.0)
    # at f/f0 - f0/f = 1/q the response is down 3 dB
    f3 = 60e9 * (1 / 10 + math.sqrt(1 / 100 + 1))
    assert abs(model.bandpass(f3, 60e9, 5.0)) == pytest.approx(1 / math.sqrt(2))


@pytest.mark.parametrize("key", model.INPUT)
def test_input_fit_recovers_each_value(key):
    found = model.fit_input(data(ALL))
    assert found[key] == pytest.approx(INPUT[key], rel=0.02)


@pytest.mark.parametrize("key", model.OUTPUT)
def test_output_fit_recovers_each_value(key):
    found = model.fit_output(data(ALL))
    assert found[key] == pytest.approx(OUTPUT[key], rel=0.02)


def test_gain_fit_recovers_gm_f0_and_q():
    found = model.fit_gain(data(ALL), {**INPUT, **OUTPUT})
    assert found["gm"] == pytest.approx(GAIN["gm"], rel=0.01)
    assert found["f0"] == pytest.approx(GAIN["f0"], rel=0.002)
    assert found["q"] == pytest.approx(GAIN["q"], rel=0.01)


def test_input_fit_refuses_a_sign_swapped_reactance():
    swapped = data(ALL)
    swapped = model.Sweep(swapped.f, np.conj(swapped.s11), swapped.s21, swapped.s22)
    with pytest.raises(FitError, match="input network"):
        model.fit_input(swapped)


def test_gain_fit_refuses_a_response_it_cannot_hold():
    wrong = data(ALL)
    ripple = 10 ** (3 * np.sin(W / 2e9) / 20)
    wrong = model.Sweep(wrong.f, wrong.s11, wrong.s21 * ripple, wrong.s22)
    with pytest.raises(FitError, match="gain fit"):
        model.fit_gain(wrong, {**INPUT, **OUTPUT})


@pytest.mark.parametrize("bad", ["nan", "short", "narrow", "complex_f", "few"])
def test_sweep_refuses_garbled_data(bad):
    good = data(ALL)
    f, s11, s21, s22 = good.f, good.s11, good.s21, good.s22
    if bad == "nan":
        s21 = s21.copy()
        s21[10] = np.nan
    elif bad == "short":
        s22 = s22[:-1]
    elif bad == "narrow":
        keep = f <= 65e9
        f, s11, s21, s22 = f[keep], s11[keep], s21[keep], s22[keep]
    elif bad == "complex_f":
        f = f + 1j
    elif bad == "few":
        f, s11, s21, s22 = f[:5], s11[:5], s21[:5], s22[:5]
    with pytest.raises(FitError):
        model.sweep(f, s11, s21, s22)


def test_best_takes_the_least_cost_in_either_order():
    low = model.Attempt({"x": 1.0}, 0.5)
    high = model.Attempt({"x": 2.0}, 3.0)
    assert model.best([low, high]) is low
    assert model.best([high, low]) is low
    with pytest.raises(FitError):
        model.best([])


def test_noise_split_by_hand():
    # 3 dB from 50 ohm at 290 K with Rn = 25 ohm: Rn/50 = 0.5, so 50 Gn = 0.4953
    kt0 = 4 * Boltzmann * 290.0
    noise = model.fit_noise(3.0, 25.0, 16.85)
    assert noise["vn2"] == pytest.approx(kt0 * 25.0)
    factor = 10 ** 0.3
    assert noise["in2"] * 2500 == pytest.approx((factor - 1.5) * kt0 * 50)
    assert model.noise_figure_db(noise) == pytest.approx(3.0)


def test_noise_voltage_takes_the_corner_temperature():
    cold = model.fit_noise(4.0, 20.0, -20.0)
    hot = model.fit_noise(4.0, 20.0, 85.0)
    assert hot["vn2"] / cold["vn2"] == pytest.approx(358.15 / 253.15)
    assert model.noise_figure_db(cold) == pytest.approx(4.0)
    assert model.noise_figure_db(hot) == pytest.approx(4.0)


def test_noise_voltage_alone_when_rn_exceeds_the_figure():
    noise = model.fit_noise(1.0, 100.0, 27.0)
    assert noise["in2"] == 0.0
    assert model.noise_figure_db(noise) == pytest.approx(1.0)


@pytest.mark.parametrize("nf, rn", [(-1.0, 20.0), (3.0, 0.0), (float("nan"), 20.0), (3.0, -5.0)])
def test_noise_fit_refuses_bad_values(nf, rn):
    with pytest.raises(FitError):
        model.fit_noise(nf, rn, 27.0)


def test_tanh_fundamental_against_the_integral():
    for a in (0.1, 1.0, 2.5, 10.0):
        exact = quad(lambda t: math.tanh(a * math.sin(t)) * math.sin(t), 0, 2 * math.pi)[0] / math.pi
        assert model.tanh_fundamental(a)[0] == pytest.approx(exact, rel=1e-9)
    # small drive: a (1 - a^2 / 4); large drive: 4 / pi
    assert model.tanh_fundamental(0.01)[0] == pytest.approx(0.01 * (1 - 0.0001 / 4), rel=1e-7)
    assert model.tanh_fundamental(500.0)[0] == pytest.approx(4 / math.pi, rel=1e-3)


def compression_points(isat, drive, powers):
    return np.array([model.compression_db(drive * model.source_peak(p) / isat)[0]
                     for p in powers])


def test_isat_fit_recovers_isat():
    powers = np.array([-40.0, -27, -24, -21, -18, -15])
    gain = 20.0 + compression_points(17e-3, 0.3, powers)
    assert model.fit_isat(powers, gain, 0.3) == pytest.approx(17e-3, rel=1e-4)


def test_isat_fit_refuses_a_compressed_reference():
    powers = np.array([-24.0, -21, -18, -15])
    gain = 20.0 + compression_points(17e-3, 0.3, powers)
    with pytest.raises(FitError):
        model.fit_isat(powers, gain - (gain[0] - 20.0), 0.3)


@pytest.mark.parametrize("bad", ["two", "nan", "falling", "flat"])
def test_isat_fit_refuses_bad_sweeps(bad):
    powers = np.array([-40.0, -27, -24, -21, -18, -15])
    gain = 20.0 + compression_points(17e-3, 0.3, powers)
    if bad == "two":
        powers, gain = powers[:2], gain[:2]
    elif bad == "nan":
        gain[3] = np.nan
    elif bad == "falling":
        powers = powers[::-1].copy()
    elif bad == "flat":
        gain = np.full(powers.shape, 20.0)
    with pytest.raises(FitError):
        model.fit_isat(powers, gain, 0.3)


def test_p1db_of_a_known_curve():
    # loss = P / P1 in linear power, so the 1 dB point is exactly at P1 = -20 dBm
    powers = np.array([-200.0, -28, -24, -20.5, -17])
    gain = 15.0 - 10 ** ((powers + 20) / 10)
    assert model.p1db_in(powers, gain) == pytest.approx(-20.0, abs=1e-9)


def test_p1db_takes_the_first_crossing():
    # the gain drops 1 dB, recovers and drops again; either order of the dips
    powers = np.array([-40.0, -30, -25, -20, -15, -10])
    first = np.array([10.0, 9.5, 8.5, 10.0, 8.0, 6.0])
    second = np.array([10.0, 10.0, 9.8, 8.5, 10.0, 9.5])
    assert model.p1db_in(powers, first) < -25.0
    assert -25.0 < model.p1db_in(powers, second) < -20.0


def test_p1db_refuses_a_sweep_without_compression():
    with pytest.raises(FitError, match="falls only"):
        model.p1db_in([-40.0, -30, -20], [10.0, 9.9, 9.5])


def test_card_lists_every_value_and_refuses_a_missing_one():
    p = {**ALL, "vn2": 1e-18, "in2": 1e-22, "isat": 0.01}
    text = model.card(p)
    assert text.startswith(".model lna_fit lna ")
    for key in p:
        assert f" {key}=" in text
    del p["isat"]
    with pytest.raises(FitError, match="isat"):
        model.card(p)


# the compiled Verilog-A against the replica and the noise split
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    work = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(["openvaf", str(REPO / "model" / "lna.va"), "-o", str(work / "lna.osdi")],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return work / "lna.osdi"


def test_compiled_model_agrees_with_the_replica(tmp_path, osdi):
    p = {**ALL, "vn2": 4e-19, "in2": 3e-22, "isat": 0.01}
    shutil.copy(osdi, tmp_path / "lna.osdi")
    deck = (
        "model against replica\n"
        f"{model.card(p)}"
        "vin1 rfin1 0 dc 0 ac 1 portnum=1 z0=50\n"
        "vout1 rfout1 0 dc 0 ac 0 portnum=2 z0=50\n"
        "nport rfin1 rfout1 0 lna_fit\n"
        "cmix1 rfout1 0 30f\n"
        "vin src 0 dc 0 ac 1\n"
        "rsrc src rfin 50\n"
        "ndrive rfin out 0 lna_fit\n"
        "rload out 0 50 noisy=0\n"
        "cmix out 0 30f\n"
        ".control\npre_osdi lna.osdi\nset num_threads=1\n"
        "sp lin 81 50e9 70e9 0\nwrite sp.raw S_1_1 S_2_1 S_2_2\n"
        "noise v(out) vin lin 3 59e9 61e9\nsetplot noise1\nwrite noise.raw inoise_spectrum\n"
        ".endc\n.end\n"
    )
    run_ngspice(tmp_path, deck, outputs=("sp.raw", "noise.raw"))
    plot = rawfile.read(tmp_path / "sp.raw").plot(vectors=("s_2_1",))
    np.testing.assert_allclose(plot["s_1_1"], model.s11(p, F), atol=1e-6)
    np.testing.assert_allclose(plot["s_2_2"], model.s22(p, F), atol=1e-6)
    np.testing.assert_allclose(plot["s_2_1"], model.s21(p, F), rtol=1e-5)
    inoise = rawfile.read(tmp_path / "noise.raw").plot(vectors=("inoise_spectrum",))["inoise_spectrum"]
    source = 4 * Boltzmann * 300.15 * 50
    expected = source + p["vn2"] + p["in2"] * 2500
    np.testing.assert_allclose(np.asarray(inoise) ** 2, expected, rtol=1e-6)


def test_compiled_model_compresses_like_the_replica(tmp_path, osdi):
    p = {**ALL, "vn2": 0.0, "in2": 0.0, "isat": 0.004}
    shutil.copy(osdi, tmp_path / "lna.osdi")
    pin = model.model_p1db_in(p)
    peaks = model.source_peak([-50.0, pin, pin + 3.0])
    deck = (
        "model compression\n"
        f"{model.card(p)}"
        "vin src 0 dc 0 sin(0 1m 60g 0 0 0)\n"
        "rsrc src rfin 50\n"
        "ndrive rfin out 0 lna_fit\n"
        "rload out 0 50\n"
        "cmix out 0 30f\n"
        ".control\npre_osdi lna.osdi\nset num_threads=1\nset appendwrite\n"
        + "".join(f"alter @vin[sin] = [ 0 {peak:.9g} 60g 0 0 0 ]\n"
                  "tran 0.25p 1.2n 0.8n 0.25p\nwrite tones.raw v(src) v(out)\n" for peak in peaks)
        + ".endc\n.end\n"
    )
    run_ngspice(tmp_path, deck, outputs=("tones.raw",))
    from vband import function

    powers, gains = function.tone_sweep(tmp_path / "tones.raw")
    assert powers[0] == pytest.approx(-50.0, abs=1e-3)
    assert powers[1] == pytest.approx(pin, abs=1e-3)
    assert gains[0] == pytest.approx(20 * math.log10(abs(model.s21(p, 60e9))), abs=0.01)
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.02)


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(REPO / "benches" / "model" / "run.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert " = " not in result.stdout
