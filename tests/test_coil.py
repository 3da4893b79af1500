from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_ngspice import REPO, run_ngspice
from vband import band, coil, rawfile
from vband.coil import CoilError

MODEL = REPO / "design" / "coil_2pi.spice"
COILS = REPO / "design" / "lna_coils.spice"
Q_TOL = 0.3
SRF_MIN = 150e9


def simulate(workdir: Path, coils) -> list[dict]:
    lines = ["* coil_2pi Y11 with b grounded", f".include {MODEL}"]
    for i, (l, rs) in enumerate(coils):
        lines.append(f"vt{i} a{i} 0 dc 0 ac 1")
        lines.append(f"xc{i} a{i} 0 0 coil_2pi l={l!r} rs={rs!r}")
    lines += [".control", "set num_threads=1", "ac lin 599 1e9 300e9",
              "write coil.raw", "quit", ".endc", ".end", ""]
    run_ngspice(workdir, "\n".join(lines), name="coil.cir", outputs=("coil.raw",))
    plot = rawfile.read(workdir / "coil.raw").plot("ac analysis")
    f = plot.scale.real
    assert f[0] == 1e9 and f[-1] == pytest.approx(300e9)
    results = []
    for i, (l, rs) in enumerate(coils):
        y = -plot.vector(f"vt{i}#branch", f"i(vt{i})") / plot.vector(f"v(a{i})", f"a{i}")
        q = -y.imag / y.real
        above = np.nonzero(f > 60e9)[0]
        im = y.imag[above]
        cross = np.nonzero(np.sign(im[1:]) != np.sign(im[:-1]))[0]
        if len(cross):
            j = above[cross[0]]
            srf = f[j] - y.imag[j] * (f[j + 1] - f[j]) / (y.imag[j + 1] - y.imag[j])
        else:
            srf = None
        results.append({"l": l, "rs": rs, "f": f, "y11": y,
                        "q60": band.interpolate(f, q, 60e9, "Q"), "srf": srf})
    return results


def test_model_file_is_the_one_described():
    text = MODEL.read_text().lower()
    assert ".subckt coil_2pi a b gnd l=100p rs=1" in text
    assert ".param cox={0.03e-15*l/1e-12}" in text


@pytest.mark.parametrize("l,rs", [(50e-12, 1.56), (120e-12, 3.63), (300e-12, 6.15)])
def test_solver_known_values(l, rs):
    got = coil.series_resistance(l)
    assert got == pytest.approx(rs, abs=0.01)
    assert coil.quality(60e9, l, got) == pytest.approx(12.0, abs=1e-9)


def test_self_resonance_of_300p_is_near_160_ghz():
    srf = coil.self_resonance(300e-12, coil.series_resistance(300e-12))
    assert srf == pytest.approx(160e9, abs=2e9)
    # a small coil resonates far above the sweeps used here
    srf = coil.self_resonance(50e-12, coil.series_resistance(50e-12), f_max=400e9)
    assert srf is None


def test_analytic_model_without_oxide_is_a_series_r_l():
    # the oxide branches take part of the loss, so rs is below wL/12
    l = 120e-12
    assert coil.series_resistance(l) < 2 * np.pi * 60e9 * l / 12


def test_solver_values_through_ngspice(tmp_path):
    values = [coil.parse_value(v) for v in ("30p", "80p", "150p", "250p")]
    coils = [(l, coil.series_resistance(l)) for l in values]
    for r in simulate(tmp_path, coils):
        assert r["q60"] == pytest.approx(12.0, abs=0.01), r["l"]
        assert r["srf"] is None or r["srf"] > SRF_MIN, r["l"]
        # the analytic network is the ngspice model, at every frequency
        np.testing.assert_allclose(r["y11"], coil.y11(r["f"], r["l"], r["rs"]),
                                   rtol=1e-6)
        if r["srf"] is not None:
            assert coil.self_resonance(r["l"], r["rs"]) == pytest.approx(r["srf"], rel=1e-3)
    assert simulate(tmp_path / "250p", [coils[-1]])[0]["srf"] == pytest.approx(
        coil.self_resonance(*coils[-1]), rel=1e-3)


def test_lna_coils(tmp_path):
    if not COILS.is_file():
        pytest.fail(f"{COILS.relative_to(REPO)} does not exist: the coils cannot be checked")
    coils = coil.read_instances(COILS)
    if not coils:
        pytest.fail(f"{COILS.relative_to(REPO)} has no coil_2pi instance")
    results = simulate(tmp_path, [(c.l, c.rs) for c in coils])
    misses = []
    for c, r in zip(coils, results):
        if not abs(r["q60"] - 12.0) <= Q_TOL:
            misses.append(f"{c.name} (line {c.line}): Q = {r['q60']:.3f} at 60 GHz")
        if r["srf"] is not None and not r["srf"] > SRF_MIN:
            misses.append(f"{c.name} (line {c.line}): self-resonance "
                          f"{r['srf'] / 1e9:.1f} GHz")
    assert not misses, "; ".join(misses)


# parsing

@pytest.mark.parametrize("text,value", [
    ("45p", 45e-12), ("45P", 45e-12), ("45pH", 45e-12), ("1.5e-10", 1.5e-10),
    ("3.6", 3.6), ("2.5", 2.5), ("1meg", 1e6), ("1MEG", 1e6), ("2m", 2e-3),
    ("1mil", 25.4e-6), ("10f", 10e-15), ("4k", 4e3), ("1.2n", 1.2e-9),
    (".5u", 0.5e-6), ("1.5ohm", 1.5), ("-2", -2.0),
])
def test_parse_value(text, value):
    assert coil.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "{lval}", "lval", "4p5", "p45", "1e", "1.2.3"])
def test_parse_value_rejects(text):
    with pytest.raises(CoilError):
        coil.parse_value(text)


def test_instances_from_a_netlist():
    text = """* top
.include coil_2pi.spice
XL1 in mid gnd coil_2pi L=45p RS=1.4082
xl2 mid out gnd coil_2pi
+ l = 120p rs=3.63  ; output coil
* xl3 a b gnd coil_2pi l=1n rs=9
xl4 a b gnd coil_2pi params: l=0.3n rs=6.15 $ comment
xamp in out vdd gnd amp_core w=10u
r1 a b 50
.control
xl5 a b gnd coil_2pi l=1p rs=1
.endc
"""
    found = coil.instances(text)
    assert [(c.name, c.l, c.rs, c.line) for c in found] == [
        ("XL1", pytest.approx(45e-12), pytest.approx(1.4082), 3),
        ("xl2", pytest.approx(120e-12), pytest.approx(3.63), 4),
        ("xl4", pytest.approx(0.3e-9), pytest.approx(6.15), 7),
    ]


@pytest.mark.parametrize("line,message", [
    ("xl1 a b gnd coil_2pi l=45p", "no rs= value"),
    ("xl1 a b gnd coil_2pi rs=1", "no l= value"),
    ("xl1 a b gnd coil_2pi l={lval} rs=1", "not a SPICE number"),
])
def test_instances_with_missing_or_unparsable_values_fail(line, message):
    with pytest.raises(CoilError, match=message):
        coil.instances(line + "\n")


def test_read_instances_of_a_missing_file_fails(tmp_path):
    with pytest.raises(CoilError, match="cannot read"):
        coil.read_instances(tmp_path / "absent.spice")


def test_cli(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "vband.coil", "45p", "120p"], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["l=45p", "l=120p"]
    found = coil.instances("".join(f"x{i} a 0 0 coil_2pi {line}\n"
                                   for i, line in enumerate(lines)))
    assert found[1].rs == pytest.approx(3.63, abs=0.01)
    for c in found:
        assert coil.quality(60e9, c.l, c.rs) == pytest.approx(12.0, abs=0.01)
    bad = subprocess.run([sys.executable, "-m", "vband.coil", "{l}"], cwd=REPO,
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode == 1 and bad.stdout == "" and "SPICE number" in bad.stderr


def test_a_coil_that_cannot_reach_q_12_fails():
    with pytest.raises(CoilError, match="cannot reach"):
        coil.series_resistance(2e-9)


TWO_COILS = """.subckt pair a b c gnd
xla a b gnd coil_2pi l=120p rs=3.6347
* a comment with l=5p
xlb b c gnd coil_2pi l=300p rs=6.0639
.ends pair
"""


def test_values_text_gives_the_rs_of_the_value():
    assert coil.values_text(120e-12) == "l=120p rs=3.6347"
    assert coil.values_text(240e-12) == "l=240p rs=6.0639"


def test_rescaled_moves_every_coil_with_its_rs():
    text = coil.rescaled(TWO_COILS, 1.03)
    found = {item.name: item for item in coil.instances(text)}
    assert found["xla"].l == pytest.approx(123.6e-12)
    assert found["xla"].rs == pytest.approx(coil.series_resistance(123.6e-12), rel=1e-4)
    assert found["xla"].rs > 3.6347
    assert found["xlb"].l == pytest.approx(309e-12)
    assert "* a comment with l=5p" in text
    back = coil.rescaled(TWO_COILS, 0.5)
    assert coil.instances(back)[0].l == pytest.approx(60e-12)


def test_rescaled_refuses_a_coil_over_two_lines_or_a_bad_factor():
    split = TWO_COILS.replace("l=120p rs=3.6347", "l=120p\n+ rs=3.6347")
    with pytest.raises(CoilError, match="single rs="):
        coil.rescaled(split, 1.03)
    with pytest.raises(CoilError):
        coil.rescaled(TWO_COILS, 0.0)
    with pytest.raises(CoilError, match="no coil_2pi"):
        coil.rescaled(".subckt pair a b\n.ends\n", 1.03)
