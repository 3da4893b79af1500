import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import kit  # noqa: E402
from kit import BenchError  # noqa: E402

DECK = """bench
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
.end
"""

HIERARCHY = """* two levels
.subckt stage b e c vcc gnd
Xq1 mid b e gnd npn13G2 Nx=8
Xq2 c casb
+ mid gnd npn13G2 Nx=8
Xcd casb gnd cap_cmim w=16u l=16u m=1
.ends
.subckt lna_core in out vcc gnd
xs1 in gnd out vcc gnd stage
Xqd dio dio gnd gnd npn13G2 Nx=1
.ends lna_core
"""

FLAT = """.subckt lna_core in out vcc gnd
Xs1_Xq1 xs1_mid in gnd gnd npn13g2 nx=8
X3 xs1_casb gnd cap_cmim l=16u w=16u
X4 xs1_vdump gnd cap_cmim l=16u w=16u
.ends
"""


def test_high_gain_keeps_the_deck_and_low_gain_overrides_after_it():
    assert kit.gain(DECK, "high") == DECK
    low = kit.gain(DECK, "low")
    assert low.splitlines()[1:3] == [".param gain_high=1", ".param gain_high=0"]


def test_gain_refuses_a_deck_without_its_own_line_or_an_unknown_mode():
    with pytest.raises(BenchError, match="none"):
        kit.gain("bench\n.end\n", "low")
    with pytest.raises(BenchError, match="found 0"):
        kit.gain(DECK.replace("gain_high=1", "gain_high=0"), "low")
    with pytest.raises(BenchError, match="gain mode"):
        kit.gain(DECK, "medium")


def test_transistors_of_a_hierarchy_by_path():
    ports, found = kit.transistors(HIERARCHY)
    assert ports == ["in", "out", "vcc", "gnd"]
    assert found == {"xs1_xq1": ("xs1.mid", "gnd"), "xs1_xq2": ("out", "xs1.mid"),
                     "xqd": ("dio", "gnd")}


def test_transistors_of_a_flat_netlist_keep_the_names():
    assert kit.transistors(FLAT)[1] == {"xs1_xq1": ("xs1_mid", "gnd")}


def test_transistors_refuse_a_missing_top_or_device():
    with pytest.raises(BenchError, match="no .subckt lna_core"):
        kit.transistors(HIERARCHY.replace("lna_core", "other"))
    with pytest.raises(BenchError, match="no npn13g2"):
        kit.transistors(FLAT.replace("npn13g2", "pnp"))
    with pytest.raises(BenchError, match="wires"):
        kit.transistors(HIERARCHY.replace("xs1 in gnd out", "xs1 in out"))


def test_names_keep_the_listed_order_and_refuse_others():
    chosen = kit.names(("tt", "slow_hot", "fast_cold"))
    assert chosen("fast_cold,tt") == ["tt", "fast_cold"]
    with pytest.raises(argparse.ArgumentTypeError):
        chosen("tt,ff")
    with pytest.raises(argparse.ArgumentTypeError):
        chosen(",")


def test_a_core_without_the_gain_pin_is_refused(tmp_path, monkeypatch):
    old = tmp_path / "lna_core.spice"
    old.write_text(FLAT)
    monkeypatch.setattr(kit, "EXTRACTED", old)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="no .subckt lna_core with a gain port"):
        kit.netlist(argparse.Namespace(schematic=False))
    old.write_text(FLAT.replace("in out vcc gnd", "in out gain vcc gnd", 1))
    assert kit.netlist(argparse.Namespace(schematic=False, no_routes=True)) == (old, True)


# the log and the routed copy are kept in tmp_path, so the test needs no layout
def test_the_extracted_core_gets_its_logged_routes(tmp_path, monkeypatch):
    core = tmp_path / "lna_core.spice"
    core.write_text(FLAT.replace("in out vcc gnd", "in out gain vcc gnd", 1))
    log = tmp_path / "lna_core.log"
    log.write_text("route casb_loop 20.0 um (12.0 lateral, 8.0 in vias) at cap xs1_casb gnd\n"
                   "route gain_pin 90.0 um (90.0 lateral, 0.00 in vias) dc\n")
    monkeypatch.setattr(kit, "EXTRACTED", core)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(kit, "ROUTES", log)
    monkeypatch.setattr(kit, "ROUTED", tmp_path / "routed" / "lna_core.spice")
    path, extracted = kit.netlist(argparse.Namespace(schematic=False, no_routes=False))
    assert (path, extracted) == (kit.ROUTED, True)
    lines = path.read_text().splitlines()
    at = lines.index("lroute_casb_loop xs1_casb xs1_casb_casb_loop 2e-11")
    assert lines[at + 1] == "X3 xs1_casb_casb_loop gnd cap_cmim l=16u w=16u"
