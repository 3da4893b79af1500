import os
import subprocess
import sys
from pathlib import Path

import pytest

from vband import routes

LOG = """\
lna_core: drawing
route e1 9.23 um (0.00 lateral, 9.23 in vias) in coil xle
route cd1_loop_base 11.13 um (5.74 lateral, 5.39 in vias) part of cd1_loop
route cd1_loop 14.22 um (5.74 lateral, 8.48 in vias) at cap xs1_casd1 gnd
route c1_q2b 24.11 um (23.15 lateral, 0.96 in vias) at xs1_xq2b e
route c2_q2a 14.58 um (4.39 lateral, 10.19 in vias) at xs1_xq2a c
route rsh1_strip 59.70 um (49.51 lateral, 10.19 in vias) at res vs1 c2
route gain_pin 293.70 um (293.70 lateral, 0.00 in vias) dc
"""

NETLIST = """\
.subckt lna_core c2 gnd
X34 xs1_casd1 gnd cap_cmim l=16u w=16u
X9 vs2 gnd cap_cmim l=30u w=30u
X50 vs1 c2 gnd rppd l=0.5u w=1.5u
X51 vs1 c2 cap_cmim l=2u w=2u
Xs1_Xq2a c2 xs1_cas1 xs1_c1 gnd npn13g2 nx=2
Xs1_Xq2b c2 xs1_casb_hg
+ xs1_c1 gnd npn13g2 nx=6
.ends lna_core
"""


def lines(text):
    return [line.split() for line in text.splitlines()]


def test_parse_places_and_lengths():
    found = {route.name: route for route in routes.parse(LOG)}
    assert found["e1"].place == ("coil", "xle")
    assert found["cd1_loop_base"].place == ("part", "cd1_loop")
    assert found["cd1_loop"].place == ("cap", "xs1_casd1", "gnd")
    assert found["c1_q2b"].place == ("pin", "xs1_xq2b", "e")
    assert found["gain_pin"].place == ("dc",)
    assert found["c1_q2b"].inductance == pytest.approx(24.11e-12)
    assert found["rsh1_strip"].place == ("res", "vs1", "c2")
    assert [route.name for route in routes.simulated(list(found.values()))] == \
        ["cd1_loop", "c1_q2b", "c2_q2a", "rsh1_strip"]


@pytest.mark.parametrize("line", [
    "route cs1_return 8.00 um (8.00 lateral, 0.00 in vias)",
    "route cs1_return 8.00 um (8.00 lateral, 0.00 in vias) at cap vs1",
    "route cs1_return 8.00 um (8.00 lateral, 0.00 in vias) at xs1_xq1 s",
    "route cs1_return 8.00 um (8.00 lateral, 0.00 in vias) near cs1",
    "route cs1_return eight um (8.00 lateral, 0.00 in vias) dc",
    "route cs1_return -8.00 um (8.00 lateral, 0.00 in vias) dc",
    "route cs1_return 8.00 um 8.00 lateral dc",
])
def test_garbled_line_fails(line):
    with pytest.raises(routes.RouteError):
        routes.parse(LOG + line + "\n")


def test_route_logged_twice_fails():
    with pytest.raises(routes.RouteError, match="twice"):
        routes.parse(LOG + "route e1 9.23 um (0.00 lateral, 9.23 in vias) in coil xle\n")


def test_piece_of_a_missing_route_fails():
    with pytest.raises(routes.RouteError, match="not logged"):
        routes.parse("route a 1.0 um (1.0 lateral, 0.0 in vias) part of b\n")


def test_empty_log_fails():
    with pytest.raises(routes.RouteError, match="no route"):
        routes.parse("lna_core: drawing\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(routes.RouteError, match="not found"):
        routes.read(tmp_path / "lna_core.log")


def test_insert_puts_each_route_in_series_at_its_place():
    text = routes.insert(NETLIST, routes.parse(LOG))
    words = lines(text)
    assert ["lroute_cd1_loop", "xs1_casd1", "xs1_casd1_cd1_loop", "1.422e-11"] in words
    assert ["X34", "xs1_casd1_cd1_loop", "gnd", "cap_cmim", "l=16u", "w=16u"] in words
    assert ["lroute_c1_q2b", "xs1_c1", "xs1_c1_c1_q2b", "2.411e-11"] in words
    assert ["Xs1_Xq2b", "c2", "xs1_casb_hg", "xs1_c1_c1_q2b", "gnd", "npn13g2", "nx=6"] in words
    assert ["lroute_c2_q2a", "c2", "c2_c2_q2a", "1.458e-11"] in words
    assert ["Xs1_Xq2a", "c2_c2_q2a", "xs1_cas1", "xs1_c1", "gnd", "npn13g2", "nx=2"] in words
    # the other cap and the coil route are left alone
    assert ["X9", "vs2", "gnd", "cap_cmim", "l=30u", "w=30u"] in words
    # the resistor's body pin stays, and the cap between the same nets is left alone
    assert ["lroute_rsh1_strip", "vs1", "vs1_rsh1_strip", "5.97e-11"] in words
    assert ["X50", "vs1_rsh1_strip", "c2", "gnd", "rppd", "l=0.5u", "w=1.5u"] in words
    assert ["X51", "vs1", "c2", "cap_cmim", "l=2u", "w=2u"] in words
    assert sum(line[0].startswith("lroute_") for line in words if line) == 4


def test_insert_scales_every_route():
    text = routes.insert(NETLIST, routes.parse(LOG), scale=1.5)
    assert ["lroute_c1_q2b", "xs1_c1", "xs1_c1_c1_q2b", "3.6165e-11"] in lines(text)


def test_scale_zero_leaves_the_netlist_but_still_finds_every_place():
    text = routes.insert(NETLIST, routes.parse(LOG), scale=0.0)
    assert "lroute_" not in text
    with pytest.raises(routes.RouteError, match="no place"):
        routes.insert(NETLIST.replace("X34 xs1_casd1", "X34 xs1_casd2"),
                      routes.parse(LOG), scale=0.0)


def test_route_that_finds_no_place_fails():
    with pytest.raises(routes.RouteError, match="c1_q2b finds no place"):
        routes.insert(NETLIST.replace("Xs1_Xq2b", "Xs1_Xq2c"), routes.parse(LOG))


def test_place_found_twice_fails():
    doubled = NETLIST.replace("X9 vs2 gnd", "X9 gnd xs1_casd1")
    with pytest.raises(routes.RouteError, match="on 2 lines"):
        routes.insert(doubled, routes.parse(LOG))


def test_two_routes_at_one_place_fail_in_either_order():
    for extra in ("at cap xs1_casd1 gnd", "at cap gnd xs1_casd1"):
        log = LOG + f"route cd1_other 3.0 um (3.0 lateral, 0.0 in vias) {extra}\n"
        with pytest.raises(routes.RouteError, match="share the place"):
            routes.insert(NETLIST, routes.parse(log))


BENCH = Path(__file__).resolve().parents[1] / "benches" / "routes" / "run.py"


@pytest.mark.parametrize("argv", [["small"], ["tone"], [], ["both"]])
def test_the_bench_fails_outside_signoff_or_without_its_part(argv):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH), *argv], capture_output=True,
                            text=True, env=environment, timeout=120)
    assert result.returncode != 0
    assert "routes bench: error" in result.stderr
