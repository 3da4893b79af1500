import math

import pytest

from vband import budget
from vband.budget import BudgetError

FLAT = """\
.subckt lna_core b1 c2 vs1 vcc gnd
X25 vb1 b1 gnd rhigh l=1.6u w=1u
X51 vs1 c2 gnd rppd l=0.54u w=1u
X66 net_1 vb1 gnd rhigh l=1.6u w=1u
X94 net_1 xbias_b5 gnd rhigh l=1.6u w=1u
X7 vcc xbias_pg vb1 vcc sg13_hv_pmos w=5u l=1u
X34 xs1_casd1 gnd cap_cmim l=16u w=16u
Xs1_Xq1 xs1_c1 b1
+ e1 gnd npn13g2 nx=8
Xbias_Xq5 vb1 xbias_b5 gnd gnd npn13g2 nx=2
Cw0 net_1 gnd 1e-18
Rfloat0 net_9 0 1e15
.ends lna_core
"""

NESTED = """\
.subckt lna_bias vb1 gnd
Xrb5a vb1 rb5_1 gnd rhigh w=1u l=1.6u
Xrb5b rb5_1 b5 gnd rhigh w=1u l=1.6u
Xq5 vb1 b5 gnd gnd npn13g2 nx=2
.ends
.subckt lna_core b1 gnd
xbias vb1 gnd lna_bias
Xrb1 vb1 b1 gnd rhigh w=1u l=1.6u
.ends lna_core
"""


def output(values, spectrum=None):
    lines = ["Circuit: test", "budget begin", "frequency = 6.000000e+10"]
    total = math.sqrt(sum(value ** 2 for value in values.values()))
    lines.append(f"onoise_spectrum = {spectrum if spectrum is not None else total:e}")
    for name, value in values.items():
        lines.append(f"onoise_{name} = {value:e}")
        lines.append(f"onoise_{name}_thermal = {value / 2:e}")
    lines.append("budget end")
    return "\n".join(lines) + "\n"


# densities in V/sqrt(Hz), so the powers are 4, 3, 2 and 1 parts in 10
KNOWN = {
    "rsrc": math.sqrt(0.4),
    "q.xcore.xs1_xq1.qnpn13g2": math.sqrt(0.2),
    "r.xcore.xs1_xq1.rsub": math.sqrt(0.1),
    "n.xcore.x51.nr1": math.sqrt(0.2),
    "n.xcore.x66.nr1": math.sqrt(0.05),
    "n.xcore.x94.nr1": math.sqrt(0.05),
}


def test_known_shares():
    core = budget.Core(FLAT)
    powers, total = budget.sources(budget.printed(output(KNOWN), "budget begin", "budget end"))
    assert total == pytest.approx(1.0)
    assert set(powers) == set(KNOWN)
    grouped = {}
    for source, power in powers.items():
        group, _, _ = core.place(source)
        grouped[group] = grouped.get(group, 0.0) + power / total
    assert grouped == pytest.approx({"source": 0.4, "Q1": 0.3, "rsh1": 0.2, "base feeds": 0.1})


def test_places_by_model_and_chain_ends():
    core = budget.Core(FLAT)
    assert core.place("n.xcore.x51.nr1") == ("rsh1", "rsh1", "x51")
    assert core.place("n.xcore.x94.nr1") == ("base feeds", "rb5", "x94")
    assert core.place("n.xcore.x66.nr1") == ("base feeds", "rb5", "x66")
    assert core.place("r.xcore.xs1_xq1.rsub") == ("Q1", "Q1", "xs1_xq1")
    assert core.place("q.xcore.xbias_xq5.qnpn13g2")[0] == "mirror and diodes"
    assert core.place("n.xcore.x7.nsg13_hv_pmos")[0] == "MOSFETs"
    assert core.place("r.xcore.x34.r1")[0] == "MIM caps"
    assert core.place("r.xcore.rfloat0")[:2] == ("other resistors", "floating-net ties")
    assert core.place("r.xcoils.xlb.rsm") == ("Lb", "xlb", "rsm")
    assert core.place("rsup")[0] == "testbench"


def test_schematic_and_extracted_names_agree():
    core = budget.Core(NESTED)
    assert core.place("n.xcore.xbias.xrb5a.nr1") == ("base feeds", "rb5", "xbias_xrb5a")
    assert core.place("n.xcore.xbias.xrb5b.nr1") == ("base feeds", "rb5", "xbias_xrb5b")
    assert core.place("n.xcore.xrb1.nr1")[:2] == ("base feeds", "rb1")
    assert core.place("q.xcore.xbias.xq5.qnpn13g2")[1] == "Q5"


def test_unknown_sources_fail():
    core = budget.Core(FLAT + ".subckt other a\n.ends\n")
    with pytest.raises(BudgetError, match="no rule places the testbench source"):
        core.place("rextra")
    with pytest.raises(BudgetError, match="no element"):
        core.place("n.xcore.x999.nr1")
    with pytest.raises(BudgetError, match="no coil"):
        core.place("r.xcoils.xlx.r1")
    odd = budget.Core(FLAT.replace(".ends lna_core", "X200 vcc c2 gnd rppd l=1u w=1u\n.ends"))
    with pytest.raises(BudgetError, match="rppd x200 between c2 and vcc"):
        odd.place("n.xcore.x200.nr1")
    odd = budget.Core(FLAT.replace(".ends lna_core", "Xs9_Xq9 a b c gnd npn13g2\n.ends"))
    with pytest.raises(BudgetError, match="xs9_xq9"):
        odd.place("q.xcore.xs9_xq9.qnpn13g2")


def test_shares_must_add_up_and_fill_every_group():
    core = budget.Core(FLAT)
    values = dict(KNOWN)
    powers, total = budget.sources(budget.printed(output(values), "budget begin",
                                                  "budget end"))
    with pytest.raises(BudgetError, match="no noise source in"):
        budget.shares(powers, total, core.place)

    # every group filled by hand, then a total 2 % above the sum
    filled = {group: 1.0 for group in budget.GROUPS}
    place = lambda source: (source, source, source)  # noqa: E731
    found, members, parts = budget.shares(filled, len(filled), place)
    assert sum(found.values()) == pytest.approx(1.0)
    assert members["Q1"] == {"Q1": {"Q1"}}
    assert parts[("Q1", "Q1")] == pytest.approx(1 / len(filled))
    with pytest.raises(BudgetError, match="add up to 0.98"):
        budget.shares(filled, len(filled) * 1.02, place)
    budget.shares(filled, len(filled) * 1.005, place)
    with pytest.raises(BudgetError, match="no group"):
        budget.shares({"elsewhere": 1.0}, 1.0, place)


def test_largest_in_either_order():
    first = {"source": 0.29, "Q1": 0.22, "Q2b": 0.14, "Q3": 0.07}
    second = dict(reversed(list(first.items())))
    for found in (first, second):
        assert budget.largest(found, 2) == [("source", 0.29), ("Q1", 0.22)]
    assert budget.largest({"Q3": 0.1, "Q1": 0.1}, 1) == [("Q1", 0.1)]
    with pytest.raises(BudgetError):
        budget.largest({"Q1": float("nan")})


def test_missing_or_garbled_output_fails():
    text = output(KNOWN)
    with pytest.raises(BudgetError, match="no onoise_spectrum"):
        budget.sources(budget.printed(text.replace("onoise_spectrum", "other_spectrum"),
                                      "budget begin", "budget end"))
    with pytest.raises(BudgetError, match="cannot read"):
        budget.printed(text.replace("frequency = ", "frequency is "), "budget begin",
                       "budget end")
    with pytest.raises(BudgetError, match="nan"):
        budget.printed(text.replace("onoise_rsrc = ", "onoise_rsrc = nan\nx = "),
                       "budget begin", "budget end")
    with pytest.raises(BudgetError, match="no single block"):
        budget.printed(text.replace("budget end", ""), "budget begin", "budget end")
    with pytest.raises(BudgetError, match="more than once"):
        twice = text.replace("onoise_rsrc = ", "onoise_rsrc = 1e-9\nonoise_rsrc = ")
        budget.sources(budget.printed(twice, "budget begin", "budget end"))
