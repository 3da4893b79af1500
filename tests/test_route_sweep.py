import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from vband import routes

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("route_sweep", BENCHES / "route" / "route.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

from kit import BenchError  # noqa: E402

LOG = """\
route e1 9.23 um (0.00 lateral, 9.23 in vias) in coil xle
route cd1_loop_base 11.13 um (5.74 lateral, 5.39 in vias) part of cd1_loop
route cd1_loop 14.22 um (5.74 lateral, 8.48 in vias) at cap xs1_casd1 gnd
route c1_q2b 24.11 um (23.15 lateral, 0.96 in vias) at xs1_xq2b e
route gain_pin 293.70 um (293.70 lateral, 0.00 in vias) dc
"""

QUIET = {"k_min": 20.0, "k_min_ghz": 65.0, "delta_max": 0.8, "delta_max_ghz": 150.0,
         **{f"{node}_{window}_hf_mv": value for node in sweep.NODES
            for window, value in (("early", 0.3), ("late", 0.001))}}


def test_a_logged_route_takes_the_given_length_and_the_rest_keep_theirs():
    found = sweep.lengths(routes.parse(LOG), ["cd1_loop=26.5"])
    lengths = {route.name: route.length_um for route in found}
    assert lengths["cd1_loop"] == 26.5
    assert lengths["c1_q2b"] == 24.11
    assert [route.name for route in routes.simulated(found)] == ["cd1_loop", "c1_q2b"]


@pytest.mark.parametrize("given", ["cd9_loop=10", "e1=10", "cd1_loop_base=10", "cd1_loop",
                                   "cd1_loop=ten", "cd1_loop=-1", "cd1_loop=inf"])
def test_a_route_without_a_place_or_a_length_is_refused(given):
    with pytest.raises(BenchError):
        sweep.lengths(routes.parse(LOG), [given])


def test_only_crossings_with_a_negative_real_part_are_listed():
    frequency = np.linspace(1e9, 300e9, 1197)
    reactance = np.sin(2 * np.pi * frequency / 200e9)
    resistance = np.where(frequency > 150e9, -5.0, 5.0)
    found = sweep.negative_crossings(frequency, resistance + 1j * reactance)
    assert found == pytest.approx([200.0], abs=0.3)
    assert sweep.negative_crossings(frequency, 5.0 + 1j * reactance) == []


def test_k_is_held_to_the_margin_at_the_largest_scale_only():
    results = {("fast_cold", "high", 1.0): dict(QUIET, k_min=1.2),
               ("fast_cold", "high", 1.5): dict(QUIET, k_min=1.4)}
    found = sweep.findings(results)
    assert len(found) == 1 and "1.5 x the routes" in found[0] and "under 1.5" in found[0]
    assert sweep.findings({("fast_hot", "low", 0.0): dict(QUIET, k_min=0.9)})


def test_ringing_that_does_not_decay_is_a_finding():
    results = {("fast_hot", "low", 1.5): dict(QUIET, c3_late_hf_mv=0.2)}
    assert sweep.findings(results) == []
    results[("fast_hot", "low", 1.5)]["c3_late_hf_mv"] = 0.4
    assert "c3 rings" in sweep.findings(results)[0]
