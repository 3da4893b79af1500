import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("crossings_run", BENCHES / "crossings" / "run.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

from kit import BenchError  # noqa: E402

ROWS = [
    {"name": "s21_60g", "figure": "sparam.s21_60g_db", "min": 14},
    {"name": "s11_band", "figure": "sparam.s11_max_db", "max": -10},
    {"name": "s22_band", "figure": "sparam.s22_max_db", "max": -10},
    {"name": "k_min", "figure": "sparam.k_min", "min": 1},
    {"name": "s11_low", "figure": "sparam.s11_max_db", "max": -12, "at": {"gain_high": 0}},
    {"name": "s21_step", "figure": "sparam.s21_60g_db", "min": 2, "at": {"gain_high": 0}},
    {"name": "s21_2v0", "figure": "sparam.s21_60g_db", "min": 20, "at": {"vdd": 2.0}},
    {"name": "s21_mismatch", "figure": "sparam.s21_60g_db", "min": 14, "samples": 20},
    {"name": "vce_max", "figure": "bias.vce_max_v", "max": 1.5},
]


def by_figure(found, run):
    return {row["figure"]: (row["name"], row["min"], row["max"]) for row in found[run]}


def test_high_gain_takes_the_rows_without_at():
    high = by_figure(crossings.limits(ROWS), ("sparam", "high"))
    assert high == {"s21_60g_db": ("s21_60g", 14, None), "s11_max_db": ("s11_band", None, -10),
                    "s22_max_db": ("s22_band", None, -10), "k_min": ("k_min", 1, None)}


def test_low_gain_takes_its_own_row_first_and_shares_the_rest():
    low = by_figure(crossings.limits(ROWS), ("sparam", "low"))
    assert low["s11_max_db"] == ("s11_low", None, -12)
    assert low["s22_max_db"] == ("s22_band", None, -10)
    assert low["k_min"] == ("k_min", 1, None)
    assert low["s21_60g_db"] == ("s21_step", 2, None)
    assert [row["name"] for row in crossings.limits(ROWS[:4])[("sparam", "low")]] == \
        ["s11_band", "s22_band", "k_min"]


def test_a_row_at_other_parameters_is_left_out():
    found = crossings.limits(ROWS)
    names = [row["name"] for rows in found.values() for row in rows]
    assert "s21_2v0" not in names and "s21_mismatch" not in names


def test_a_row_of_a_figure_the_bench_does_not_print_fails():
    with pytest.raises(BenchError, match="prints no"):
        crossings.limits([{"name": "odd", "figure": "sparam.s33_db", "max": 0}])
    with pytest.raises(BenchError, match="no min or max"):
        crossings.limits([{"name": "bare", "figure": "sparam.k_min"}])


def test_the_noise_row_is_judged_in_high_gain_and_the_stretch_is_printed():
    found = crossings.limits([
        {"name": "nf_60g", "figure": "noise.nf_60g_db", "max": 6},
        {"name": "nf_60g_stretch", "figure": "noise.nf_60g_db", "max": 5, "stretch": True},
        {"name": "low_gain_nf_60g_stretch", "figure": "noise.nf_60g_db", "max": 15,
         "at": {"gain_high": 0}, "stretch": True},
    ])
    assert [(row["name"], row["judged"]) for row in found[("noise", "high")]] == \
        [("nf_60g", True), ("nf_60g_stretch", False)]
    assert all(run[0] != "noise" or run[1] == "high" for run in found)
