from __future__ import annotations

import numpy as np
import pytest

from test_ngspice import CASES, run_ngspice
from test_post import assert_failed, parse_figures, run_post
from vband import sparam
from vband.band import BandError

Z0 = 50.0
R1, R2, R3 = 60.0, 40.0, 300.0  # pad_unsym.lib
A3 = np.sqrt(10 ** 0.3 - 1)


def par(a, b):
    return a * b / (a + b)


def pad_s(r1=R1, r2=R2, r3=R3, z0=Z0):
    y = np.array([[1 / r1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r3 + 1 / r2]])
    eye = np.eye(2)
    return (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)


def rollett(s):
    d = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    k = (1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + abs(d) ** 2) / (
        2 * abs(s[0, 1] * s[1, 0]))
    return k, abs(d)


def phase_deg(z):
    return np.degrees(np.angle(z))


def assert_same_phase(got, want, tol_deg=1e-6):
    diff = (phase_deg(got) - phase_deg(want) + 180.0) % 360.0 - 180.0
    assert np.max(np.abs(diff)) < tol_deg


def test_closed_form_by_hand():
    s = pad_s()
    zin1 = par(R1, R2 + par(R3, Z0))  # 34.80 ohm
    zin2 = par(R3, R2 + par(R1, Z0))  # 54.95 ohm
    assert zin1 == pytest.approx(34.8, abs=0.01)
    assert zin2 == pytest.approx(54.95, abs=0.01)
    assert s[0, 0] == pytest.approx((zin1 - Z0) / (zin1 + Z0))
    assert s[1, 1] == pytest.approx((zin2 - Z0) / (zin2 + Z0))
    # S21 = 2 V2 / Vs with a 50 ohm source and load
    v1 = zin1 / (zin1 + Z0)
    v2 = v1 * par(R3, Z0) / (R2 + par(R3, Z0))
    assert s[1, 0] == pytest.approx(2 * v2)
    assert s[0, 1] == pytest.approx(s[1, 0])
    assert s[0, 0] < 0 < s[1, 1]


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    work = tmp_path_factory.mktemp("pad")
    run_ngspice(work, "pad_sp.cir", files=("pad_unsym.lib",),
                outputs=("sparam.raw", "sparam_ascii.raw"))
    return work


@pytest.fixture(scope="module")
def pad_swapped(tmp_path_factory):
    work = tmp_path_factory.mktemp("pad_swapped")
    run_ngspice(work, "pad_sp_swapped.cir", files=("pad_unsym.lib",),
                outputs=("sparam.raw",))
    return work


@pytest.mark.parametrize("name", ["sparam.raw", "sparam_ascii.raw"])
def test_pad_s_matrix(pad, name):
    ntwk = sparam.read_network(pad / name)
    assert ntwk.nports == 2 and len(ntwk.f) == 150
    np.testing.assert_allclose(ntwk.f, np.arange(1, 151) * 1e9, rtol=1e-12)
    np.testing.assert_allclose(ntwk.z0, Z0)
    want = pad_s()
    for i in range(2):
        for j in range(2):
            got = ntwk.s[:, i, j]
            np.testing.assert_allclose(np.abs(got), abs(want[i, j]), rtol=1e-9)
            assert_same_phase(got, np.full(got.shape, want[i, j], dtype=complex))
    # S11 is 180 degrees, S22 0 degrees
    assert np.allclose(np.abs(phase_deg(ntwk.s[:, 0, 0])), 180.0)
    assert np.allclose(phase_deg(ntwk.s[:, 1, 1]), 0.0)


def test_pad_stability_figures(pad):
    ntwk = sparam.read_network(pad / "sparam.raw")
    k, d = rollett(pad_s())
    assert k > 1.0
    assert sparam.k_min(ntwk) == pytest.approx(k, rel=1e-9)
    assert sparam.delta_max(ntwk) == pytest.approx(d, rel=1e-9)
    assert sparam.s21_db_at(ntwk) == pytest.approx(20 * np.log10(pad_s()[1, 0]),
                                                   abs=1e-9)
    assert sparam.s11_max_db(ntwk) == pytest.approx(
        20 * np.log10(abs(pad_s()[0, 0])), abs=1e-9)


def test_swapped_pad_exchanges_s11_and_s22(pad, pad_swapped):
    a = sparam.read_network(pad / "sparam.raw")
    b = sparam.read_network(pad_swapped / "sparam.raw")
    np.testing.assert_allclose(b.s[:, 0, 0], a.s[:, 1, 1], rtol=1e-9)
    np.testing.assert_allclose(b.s[:, 1, 1], a.s[:, 0, 0], rtol=1e-9)
    np.testing.assert_allclose(b.s[:, 1, 0], a.s[:, 0, 1], rtol=1e-9)
    want = pad_s(r1=R3, r3=R1)
    np.testing.assert_allclose(b.s[0], want, rtol=1e-9)
    assert b.s[0, 0, 0].real > 0 > a.s[0, 0, 0].real
    assert sparam.s11_max_db(b) == pytest.approx(
        20 * np.log10(abs(want[0, 0])), abs=1e-9)
    assert sparam.s11_max_db(b) < sparam.s11_max_db(a) - 10
    # S22 of one is S11 of the other, so a swapped port or index is caught
    assert sparam.s22_max_db(a) == pytest.approx(sparam.s11_max_db(b), abs=1e-9)
    assert sparam.s22_max_db(b) == pytest.approx(sparam.s11_max_db(a), abs=1e-9)
    assert sparam.s22_max_db(a) == pytest.approx(
        20 * np.log10(abs(pad_s()[1, 1])), abs=1e-9)
    # K and delta do not depend on the port order
    assert sparam.k_min(b) == pytest.approx(sparam.k_min(a), rel=1e-9)


def test_flat_pad_has_no_band_edges(pad):
    ntwk = sparam.read_network(pad / "sparam.raw")
    with pytest.raises(BandError, match="no -3 edge"):
        sparam.s21_edges(ntwk)
    with pytest.raises(BandError):
        sparam.figures(ntwk)


def test_post_fails_on_the_flat_pad(pad):
    assert_failed(run_post("sparam", pad), "no -3 edge")


# non-reciprocal transconductance

def vccs_s(f, r1=100.0, r2=200.0, c2=50e-15, rf=1000.0, cf=5e-15, gm=0.04,
           z0=Z0):
    out = []
    for w in 2 * np.pi * np.atleast_1d(f):
        yf = 1 / rf + 1j * w * cf
        y = np.array([[1 / r1 + yf, -yf],
                      [gm - yf, 1 / r2 + 1j * w * c2 + yf]])
        eye = np.eye(2)
        out.append((eye - z0 * y) @ np.linalg.inv(eye + z0 * y))
    return np.array(out)


def test_non_reciprocal_two_port(tmp_path):
    run_ngspice(tmp_path, "vccs_sp.cir", outputs=("sparam.raw",))
    ntwk = sparam.read_network(tmp_path / "sparam.raw")
    want = vccs_s(ntwk.f)
    # at low frequency an inverting gain forward, a loss backward
    assert want[0, 1, 0].real < -1.5 and 0 < want[0, 0, 1].real < 0.2
    np.testing.assert_allclose(ntwk.s, want, rtol=1e-9, atol=1e-12)
    for i in range(2):
        for j in range(2):
            got = ntwk.s[:, i, j]
            np.testing.assert_allclose(np.abs(got), np.abs(want[:, i, j]), rtol=1e-9)
            assert_same_phase(got, want[:, i, j])
    k, d = np.array([rollett(s) for s in want]).T
    np.testing.assert_allclose(ntwk.stability, k, rtol=1e-9)
    assert k.max() - k.min() > 1.0 and d.max() - d.min() > 0.02  # really varies
    assert sparam.k_min(ntwk) == pytest.approx(k.min(), rel=1e-9)
    assert sparam.delta_max(ntwk) == pytest.approx(d.max(), rel=1e-9)
    assert sparam.s21_db_at(ntwk) == pytest.approx(
        20 * np.log10(abs(want[59, 1, 0])), abs=1e-9)  # 60 GHz is point 59


# series rlc band-pass through the post

R_SER, L_SER = 5.0, 1e-9
W0 = 2 * np.pi * 60e9
C_SER = 1 / (W0 * W0 * L_SER)


def rlc_s(f):
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z = R_SER + 1j * w * L_SER + 1 / (1j * w * C_SER)
    return z / (z + 2 * Z0), 2 * Z0 / (z + 2 * Z0)


def rlc_edges():
    # 3 dB down where the reactance is (R + 2 z0) sqrt(10^0.3 - 1)
    x = (R_SER + 2 * Z0) * A3
    root = np.sqrt(x * x + 4 * L_SER / C_SER)
    return (root - x) / (2 * L_SER) / (2 * np.pi), (root + x) / (2 * L_SER) / (2 * np.pi)


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    work = tmp_path_factory.mktemp("rlc")
    run_ngspice(work, "rlc_sp.cir", outputs=("sparam.raw",))
    return work


def test_rlc_figures_through_the_post(rlc):
    figures = parse_figures(run_post("sparam", rlc))
    assert list(figures) == ["s21_60g_db", "s11_max_db", "s22_max_db", "f3db_low_ghz",
                             "f3db_high_ghz", "k_min", "delta_max"]
    s11, s21 = rlc_s([57e9, 60e9, 64e9])
    assert figures["s21_60g_db"] == pytest.approx(20 * np.log10(100 / 105), abs=1e-5)
    assert figures["s21_60g_db"] == pytest.approx(20 * np.log10(abs(s21[1])), abs=1e-5)
    # |S11| is least at 60 GHz and rises to both band ends
    worst = 20 * np.log10(max(abs(s11[0]), abs(s11[2])))
    assert figures["s11_max_db"] == pytest.approx(worst, abs=1e-4)
    # the series rlc is symmetric
    assert figures["s22_max_db"] == pytest.approx(worst, abs=1e-4)
    lo, hi = rlc_edges()
    assert lo / 1e9 == pytest.approx(52.24, abs=0.01)  # edges sit unevenly
    assert hi / 1e9 == pytest.approx(68.91, abs=0.01)
    assert figures["f3db_low_ghz"] == pytest.approx(lo / 1e9, abs=2e-3)
    assert figures["f3db_high_ghz"] == pytest.approx(hi / 1e9, abs=2e-3)
    # a series impedance has K = 1 at every frequency; |delta| = |Z - 2z0|/|Z + 2z0|
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-5)
    f = np.arange(1, 1492) * 0.1e9 + 0.9e9
    s11_all, s21_all = rlc_s(f)
    d = np.abs(s11_all ** 2 - s21_all ** 2)
    assert figures["delta_max"] == pytest.approx(d.max(), rel=1e-5)


def test_rlc_network_matches_closed_form(rlc):
    ntwk = sparam.read_network(rlc / "sparam.raw")
    s11, s21 = rlc_s(ntwk.f)
    np.testing.assert_allclose(ntwk.s[:, 0, 0], s11, rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(ntwk.s[:, 1, 0], s21, rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(ntwk.s[:, 1, 1], s11, rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(ntwk.s[:, 0, 1], s21, rtol=1e-6, atol=1e-9)


def test_post_fails_when_the_sweep_misses_150_ghz(tmp_path):
    deck = (CASES / "rlc_sp.cir").read_text()
    old = "sp lin 1491 1e9 150e9"
    assert deck.count(old) == 1
    run_ngspice(tmp_path, deck.replace(old, "sp lin 991 1e9 100e9"),
                name="rlc_short.cir", outputs=("sparam.raw",))
    assert_failed(run_post("sparam", tmp_path), "outside the sweep")


def test_post_fails_on_a_truncated_file(rlc, tmp_path):
    blob = (rlc / "sparam.raw").read_bytes()
    (tmp_path / "sparam.raw").write_bytes(blob[:-16 * 5 * 3])
    assert_failed(run_post("sparam", tmp_path), "truncated")


def test_post_fails_on_a_nan(tmp_path):
    deck = (CASES / "rlc_sp.cir").read_text()
    old = "write sparam.raw"
    assert deck.count(old) == 1
    run_ngspice(tmp_path, deck.replace(old, "set filetype=ascii\n" + old),
                name="rlc_ascii.cir", outputs=("sparam.raw",))
    assert parse_figures(run_post("sparam", tmp_path))  # the ascii file is good
    text = (tmp_path / "sparam.raw").read_text()
    lines = text.splitlines(keepends=True)
    i = next(k for k, line in enumerate(lines) if line.startswith(" 1000\t"))
    lines[i + 2] = "\tnan,nan\n"  # S21 of point 1000
    (tmp_path / "sparam.raw").write_text("".join(lines))
    assert_failed(run_post("sparam", tmp_path), "not finite")


def test_cli_prints_figures_and_draws(rlc, tmp_path):
    png = tmp_path / "rlc.png"
    assert sparam.main([str(rlc / "sparam.raw"), "--png", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sparam.main([str(tmp_path / "absent.raw")]) == 1
