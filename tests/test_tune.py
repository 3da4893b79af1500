import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("tune_coils", BENCHES / "tune" / "coils.py")
tune = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tune)

FIGURES = {"s21_60g_db": 18.0, "s11_max_db": -11.0, "s22_max_db": -10.5, "f3db_low_ghz": 55.0,
           "f3db_high_ghz": 64.5, "k_min": 7.0, "delta_max": 0.85}


def test_binding_margins_of_a_known_corner():
    found = tune.binding(dict(FIGURES, nf_60g_db=5.5))
    assert found == pytest.approx({"s11_band": 1.0, "band_low": 2.0, "band_high": 0.5,
                                   "k_min": 2.0, "s21_60g": 2.0, "nf_60g": 1.0})


def test_the_s21_budget_counts_against_the_set_without_the_tolerance():
    results = {("slow_hot", 1.0): dict(FIGURES, s21_60g_db=16.0),
               ("fast_cold", 0.97): dict(FIGURES, s22_max_db=-8.9)}
    found = tune.tolerance_margins(results, reference_s21=16.5)
    assert found[-1] == pytest.approx(0.5)
    assert min(found) == pytest.approx(-1.1)
    assert tune.tolerance_margins(results, reference_s21=17.5)[-1] == pytest.approx(-0.5)
    assert len(tune.tolerance_margins(results, None)) == 4


def test_the_cost_follows_the_worst_corner_in_either_order():
    good = dict(FIGURES, nf_60g_db=5.0)
    worse = dict(FIGURES, s11_max_db=-9.5, nf_60g_db=5.0)
    first = tune.cost({("slow_hot", 1.0): good, ("tt", 1.0): worse}, 0.0)
    second = tune.cost({("tt", 1.0): worse, ("slow_hot", 1.0): good}, 0.0)
    assert first == pytest.approx(second)
    assert first > tune.cost({("slow_hot", 1.0): good, ("tt", 1.0): good}, 0.0)


def test_a_nominal_miss_costs_more_than_a_larger_tolerance_miss():
    nominal_miss = {("slow_hot", 1.0): dict(FIGURES, f3db_high_ghz=63.9, nf_60g_db=5.9),
                    ("slow_hot", 1.03): dict(FIGURES, f3db_high_ghz=63.3)}
    tolerance_miss = {("slow_hot", 1.0): dict(FIGURES, f3db_high_ghz=64.1, nf_60g_db=5.9),
                      ("slow_hot", 1.03): dict(FIGURES, f3db_high_ghz=63.1)}
    assert (tune.cost(nominal_miss, 0.0, reference_s21=18.0)
            > tune.cost(tolerance_miss, 0.0, reference_s21=18.0))
    # a nominal margin under the floor costs as a miss does
    assert (tune.cost(tolerance_miss, 0.0, reference_s21=18.0, floor=0.2)
            > tune.cost(tolerance_miss, 0.0, reference_s21=18.0))


def test_a_missing_figure_fails():
    with pytest.raises(KeyError):
        tune.binding({key: value for key, value in FIGURES.items() if key != "k_min"})


spec = importlib.util.spec_from_file_location("tune_tolerance", BENCHES / "tune" / "tolerance.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def test_the_record_replaces_only_what_lies_between_its_markers(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text(f"Title\n\n{record.BEGIN}\n\nold\n\n{record.END}\n\nRuns\n")
    record.place(page, "new table\n", record.BEGIN, record.END)
    assert page.read_text() == f"Title\n\n{record.BEGIN}\n\nnew table\n\n{record.END}\n\nRuns\n"
    page.write_text("Title\n\nno markers\n")
    with pytest.raises(tune.BenchError, match="markers"):
        record.place(page, "new table\n", record.BEGIN, record.END)
