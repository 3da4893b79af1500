import pytest

from vband import tolerance
from vband.tolerance import ToleranceError

NOMINAL = {"s11_max_db": -11.0, "s22_max_db": -10.5, "f3db_low_ghz": 55.0,
           "f3db_high_ghz": 64.5, "k_min": 20.0}


def test_margins_of_a_known_set():
    found = tolerance.held_margins(NOMINAL)
    assert found == pytest.approx({"s11_band": 1.0, "s22_band": 0.5, "band_low": 2.0,
                                   "band_high": 0.5})


def test_margin_sign_follows_the_sense():
    assert tolerance.margin(63.4, "min", 64.0) == pytest.approx(-0.6)
    assert tolerance.margin(-8.9, "max", -10.0) == pytest.approx(-1.1)
    assert tolerance.margin(-12.0, "max", -10.0) == pytest.approx(2.0)


def test_deciding_picks_the_least_margin_in_either_order():
    hot = dict(NOMINAL, f3db_high_ghz=63.4, s22_max_db=-11.0)
    fast = dict(NOMINAL, f3db_high_ghz=66.0, s22_max_db=-8.9)
    for order in ((("slow_hot", hot), ("fast_cold", fast)), (("fast_cold", fast), ("slow_hot", hot))):
        results = {(corner, 1.03): figures for corner, figures in order}
        results[("tt", 1.0)] = dict(NOMINAL, f3db_high_ghz=50.0)
        found = tolerance.deciding(results)
        assert found[("band_high", 1.03)] == ("slow_hot", 1.03)
        assert found[("s22_band", 1.03)] == ("fast_cold", 1.03)
        assert ("band_high", 1.0) not in found


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ToleranceError, match="f3db_low_ghz"):
        tolerance.held_margins({key: value for key, value in NOMINAL.items()
                                if key != "f3db_low_ghz"})
    with pytest.raises(ToleranceError):
        tolerance.held_margins(dict(NOMINAL, s11_max_db=float("nan")))
    with pytest.raises(ToleranceError):
        tolerance.margin(1.0, "least", 0.0)
    with pytest.raises(ToleranceError, match="no run"):
        tolerance.deciding({("tt", 1.0): NOMINAL})
