from __future__ import annotations

import numpy as np
import pytest
from scipy.constants import Boltzmann

from test_ngspice import CASES, run_ngspice
from test_post import parse_figures, run_post
from vband import noise
from vband.noise import NoiseError

LOSS = 10.0  # pad10.lib, linear


# matched attenuator of loss L at T into a noiseless load: F = 1 + (L - 1) T / 290
def pad_nf_db(temp_c):
    return 10 * np.log10(1 + (LOSS - 1) * (temp_c + 273.15) / 290.0)


@pytest.fixture(scope="module")
def at_290k(tmp_path_factory):
    work = tmp_path_factory.mktemp("noise_290k")
    run_ngspice(work, "noise_290k.cir", files=("pad10.lib",), outputs=("noise.raw",))
    return work


@pytest.fixture(scope="module")
def at_85c(tmp_path_factory):
    work = tmp_path_factory.mktemp("noise_85c")
    run_ngspice(work, "noise_85c.cir", files=("pad10.lib",), outputs=("noise.raw",))
    return work


def test_closed_form_by_hand():
    assert pad_nf_db(16.85) == pytest.approx(10.0, abs=1e-12)
    # 85 C: 1 + 9 * 358.15 / 290 = 12.1150 -> 10.833 dB
    assert pad_nf_db(85.0) == pytest.approx(10.8332, abs=1e-4)


def test_noise_figure_equals_loss_at_290k(at_290k):
    f, inoise = noise.read_noise(at_290k / "noise.raw")
    assert len(f) == 41 and f[0] == 40e9 and f[-1] == pytest.approx(80e9)
    nf = noise.noise_figure_db(inoise, 16.85, 50.0)
    np.testing.assert_allclose(nf, 10.0, atol=1e-4)
    assert noise.nf_at_db(at_290k / "noise.raw", 16.85, 50.0) == pytest.approx(
        10.0, abs=1e-4)


def test_noise_figure_at_85c(at_85c):
    got = noise.nf_at_db(at_85c / "noise.raw", 85.0, 50.0)
    assert got == pytest.approx(pad_nf_db(85.0), abs=1e-4)
    # not the loss, and not the figure referred to the circuit temperature
    assert got - 10.0 > 0.8


def test_post_prints_the_noise_figure(at_290k, at_85c):
    cold = parse_figures(run_post("noise", at_290k, temp="16.85"))
    hot = parse_figures(run_post("noise", at_85c, temp="85"))
    assert cold == {"nf_60g_db": pytest.approx(10.0, abs=1e-4)}
    assert hot == {"nf_60g_db": pytest.approx(pad_nf_db(85.0), abs=1e-4)}


def test_noiseless_two_port_has_0_db_at_any_temperature():
    # only the source's own 4kTR
    for temp_c in (-40.0, 16.85, 27.0, 125.0):
        s_in = 4 * Boltzmann * (temp_c + 273.15) * 50.0
        assert noise.noise_factor([np.sqrt(s_in)], temp_c, 50.0)[0] == pytest.approx(1.0)


def test_doubled_input_noise_at_290k_is_3_db():
    s_in = 2 * 4 * Boltzmann * 290.0 * 50.0
    nf = noise.noise_figure_db([np.sqrt(s_in)], 16.85, 50.0)[0]
    assert nf == pytest.approx(10 * np.log10(2), abs=1e-9)
    # the source resistance scales the reference: at 100 ohm it is 0 dB
    assert noise.noise_figure_db([np.sqrt(s_in)], 16.85, 100.0)[0] == pytest.approx(
        0.0, abs=1e-9)


def test_bad_inputs_fail():
    with pytest.raises(NoiseError, match="own 4kTR"):
        noise.noise_factor([1e-12], 27.0, 50.0)  # below the source's noise
    with pytest.raises(NoiseError, match="non-finite"):
        noise.noise_factor([np.nan], 27.0, 50.0)
    with pytest.raises(NoiseError, match="non-finite"):
        noise.noise_factor([], 27.0, 50.0)
    with pytest.raises(NoiseError, match="physical"):
        noise.noise_factor([1e-9], -274.0, 50.0)
    with pytest.raises(NoiseError, match="positive"):
        noise.noise_factor([1e-9], 27.0, 0.0)


def test_post_fails_outside_the_sweep(tmp_path):
    deck = (CASES / "noise_290k.cir").read_text()
    old = ".noise v(out) vin lin 41 40e9 80e9"
    assert deck.count(old) == 1
    run_ngspice(tmp_path, deck.replace(old, ".noise v(out) vin lin 11 40e9 50e9"),
                name="noise_low.cir", files=("pad10.lib",), outputs=("noise.raw",))
    proc = run_post("noise", tmp_path, temp="16.85")
    assert proc.returncode != 0 and proc.stdout == ""
    assert "outside the sweep" in proc.stderr
