from __future__ import annotations

import numpy as np
import pytest

from vband import band
from vband.band import BandError

A3 = np.sqrt(10 ** 0.3 - 1)  # |x| where 1 / |1 + j x|^2 is 3 dB down


# worst over a band

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_least_k_is_found_whichever_comes_first(order):
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e9
    k = np.array([1.8, 1.05, 1.6, 2.4, 3.0])
    if order == "reversed":
        k = k[::-1]
    got = band.worst(f, k, 1e9, 5e9, kind="min", what="K")
    assert got.value == 1.05
    assert got.at == (2e9 if order == "forward" else 4e9)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_largest_is_found_whichever_comes_first(order):
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([-20.0, -9.5, -14.0, -12.0, -30.0])
    if order == "reversed":
        y = y[::-1]
    got = band.worst(f, y, 1.0, 5.0, kind="max")
    assert got.value == -9.5
    assert got.at == (2.0 if order == "forward" else 4.0)


def test_band_ends_are_interpolated():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 10.0, 20.0, 30.0])
    assert band.worst(x, y, 0.5, 2.5, kind="max").value == pytest.approx(25.0)
    assert band.worst(x, y, 0.5, 2.5, kind="max").at == 2.5
    assert band.worst(x, y, 0.5, 2.5, kind="min").value == pytest.approx(5.0)
    # a point outside the band is not taken
    assert band.worst(x, -y, 1.25, 1.75, kind="min").value == pytest.approx(-17.5)


# the band ends set the answer, not the sweep points outside the band
def test_the_57_to_64_ghz_band_on_a_coarse_sweep():
    f = np.array([50.0, 55.0, 60.0, 65.0, 70.0]) * 1e9
    s11 = np.array([-5.0, -8.0, -20.0, -9.0, -4.0])
    got = band.worst(f, s11, 57e9, 64e9, kind="max")
    # at 57 GHz: -8 + 2/5 * (-12) = -12.8; at 64 GHz: -20 + 4/5 * 11 = -11.2
    assert got.value == pytest.approx(-11.2)
    assert got.at == 64e9


def test_band_must_be_inside_the_sweep():
    x = np.linspace(1.0, 10.0, 10)
    y = np.ones(10)
    with pytest.raises(BandError, match="outside the sweep"):
        band.worst(x, y, 0.5, 5.0, kind="min")
    with pytest.raises(BandError, match="outside the sweep"):
        band.worst(x, y, 5.0, 10.5, kind="min")
    with pytest.raises(BandError, match="outside the sweep"):
        band.interpolate(x, y, 11.0)
    with pytest.raises(BandError, match="empty"):
        band.worst(x, y, 6.0, 5.0, kind="max")
    with pytest.raises(BandError, match="kind"):
        band.worst(x, y, 2.0, 5.0, kind="least")


def test_non_finite_values_fail():
    x = np.linspace(1.0, 10.0, 10)
    for bad in (np.nan, np.inf, -np.inf):
        y = np.ones(10)
        y[4] = bad
        with pytest.raises(BandError, match="non-finite"):
            band.worst(x, y, 1.0, 10.0, kind="max")
        with pytest.raises(BandError, match="non-finite"):
            band.edges(x, y)


def test_sweep_must_increase():
    with pytest.raises(BandError, match="increasing"):
        band.worst([1.0, 3.0, 2.0], [1.0, 2.0, 3.0], 1.0, 2.0, kind="min")
    with pytest.raises(BandError, match="points"):
        band.worst([1.0, 2.0], [1.0], 1.0, 2.0, kind="min")


def test_interpolation_at_a_point_between_samples():
    x = np.array([58.0, 59.0, 61.0, 62.0]) * 1e9
    y = np.array([10.0, 12.0, 16.0, 15.0])
    assert band.interpolate(x, y, 60e9) == pytest.approx(14.0)
    assert band.interpolate(x, y, 62e9) == 15.0


# -3 dB edges

def resonance_db(f, f0, q):
    return -10 * np.log10(1 + (q * (f / f0 - f0 / f)) ** 2)


# edges at 3 dB, not 3.0103 dB
def resonance_edges(f0, q):
    half = A3 / (2 * q)
    root = np.sqrt(1 + half ** 2)
    return f0 * (root - half), f0 * (root + half)


def test_edges_of_a_second_order_resonance():
    f0, q = 60e9, 2.0  # low Q: the edges sit unevenly about f0
    f = np.linspace(1e9, 150e9, 14901)  # 10 MHz steps
    lo, hi = resonance_edges(f0, q)
    got = band.edges(f, resonance_db(f, f0, q), drop=3.0)
    assert got.low == pytest.approx(lo, abs=2e6)
    assert got.high == pytest.approx(hi, abs=2e6)
    # the asymmetry is large: a swapped edge would be off by GHz
    assert (f0 - lo) - (hi - f0) < -3e9
    assert got.width == pytest.approx(hi - lo, abs=4e6)
    assert got.peak == pytest.approx(0.0, abs=1e-9)
    assert got.peak_at == pytest.approx(f0, abs=1e7)


def test_edges_of_an_asymmetric_response():
    # parabolas in dB of different widths below and above the peak
    f0, a, b, peak = 60.0, 3.0 / 4.0 ** 2, 3.0 / 9.0 ** 2, 12.0
    f = np.linspace(40.0, 80.0, 4001)
    y = np.where(f < f0, peak - a * (f - f0) ** 2, peak - b * (f - f0) ** 2)
    got = band.edges(f, y)
    assert got.low == pytest.approx(56.0, abs=1e-3)
    assert got.high == pytest.approx(69.0, abs=1e-3)
    assert got.peak == pytest.approx(peak)


def test_edges_on_a_coarse_grid_interpolate_linearly_in_db():
    x = np.array([50.0, 55.0, 60.0, 65.0, 70.0])
    y = np.array([-10.0, -4.0, 0.0, -1.0, -7.0])
    got = band.edges(x, y)
    # low: between 55 (-4) and 60 (0): 55 + 5 * 1/4; high: between 65 (-1)
    # and 70 (-7): 65 + 5 * 2/6
    assert got.low == pytest.approx(56.25)
    assert got.high == pytest.approx(65 + 10 / 6)


def test_edges_take_the_region_around_the_peak():
    # a second lobe above the level beyond a dip must not widen the band
    x = np.arange(0.0, 11.0)
    y = np.array([-9, -6, -2, 0, -1, -5, -8, -2, -1.5, -6, -9], dtype=float)
    got = band.edges(x, y)
    assert got.low == pytest.approx(1 + 3 / 4)  # -6 at 1, -2 at 2
    assert got.high == pytest.approx(4 + 2 / 4)  # -1 at 4, -5 at 5


def test_an_edge_outside_the_sweep_fails():
    f = np.linspace(50e9, 70e9, 201)
    wide = resonance_db(f, 60e9, 0.5)  # 3 dB band far wider than the sweep
    with pytest.raises(BandError, match="below the peak"):
        band.edges(f, wide)
    rising = np.linspace(-10.0, 0.0, 201)  # peak at the sweep end
    with pytest.raises(BandError, match="above the peak"):
        band.edges(f, rising)
    with pytest.raises(BandError, match="below the peak"):
        band.edges(f, rising[::-1])
    flat = np.full(201, -6.0)
    with pytest.raises(BandError):
        band.edges(f, flat)
