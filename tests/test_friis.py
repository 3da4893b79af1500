from __future__ import annotations

import math
import subprocess
import sys

import pytest

from test_ngspice import REPO, run_ngspice
from vband import friis, rawfile
from vband.friis import FriisError, TwoPort


def db(ratio):
    return 10 * math.log10(ratio)


def linear(value_db):
    return 10 ** (value_db / 10)


def test_two_stages_by_hand():
    # G1 = 10 dB = 10, F1 = 2 dB = 1.584893; G2 = 20 dB = 100, F2 = 6 dB = 3.981072
    # F = F1 + (F2 - 1) / G1 = 1.584893 + 0.298107 = 1.883000 -> 2.748504 dB
    f1 = 10 ** 0.2
    f2 = 10 ** 0.6
    assert f1 == pytest.approx(1.584893, abs=1e-6)
    assert f2 == pytest.approx(3.981072, abs=1e-6)
    total = f1 + (f2 - 1) / 10
    assert total == pytest.approx(1.883000, abs=1e-6)
    result = friis.cascade([("lna1", 10.0, 2.0), ("lna2", 20.0, 6.0)])
    assert result.gain_db == pytest.approx(30.0, abs=1e-12)
    assert result.nf_db == pytest.approx(10 * math.log10(total), abs=1e-9)
    assert result.nf_db == pytest.approx(2.748504, abs=1e-6)
    first, second = result.rows
    assert (first.name, first.cum_gain_db, first.cum_nf_db) == ("lna1", 10.0, pytest.approx(2.0))
    assert (second.cum_gain_db, second.cum_nf_db) == (pytest.approx(30.0), result.nf_db)


def test_order_matters():
    # F = F2 + (F1 - 1) / G2 = 3.981072 + 0.005849 = 3.986921 -> 6.006376 dB
    result = friis.cascade([("lna2", 20.0, 6.0), ("lna1", 10.0, 2.0)])
    assert result.nf_db == pytest.approx(6.006376, abs=1e-6)


def test_a_lossy_first_block_adds_its_loss():
    # 3 dB matched loss ahead of a 2 dB amplifier
    result = friis.cascade([("pad", -3.0, 3.0), ("amp", 15.0, 2.0)])
    assert result.nf_db == pytest.approx(5.0, abs=1e-9)
    assert result.gain_db == pytest.approx(12.0)


def test_bad_blocks_fail():
    with pytest.raises(FriisError, match="no blocks"):
        friis.cascade([])
    with pytest.raises(FriisError, match="finite"):
        friis.cascade([("a", float("nan"), 2.0)])
    with pytest.raises(FriisError, match="below 0 dB"):
        friis.cascade([("a", 10.0, -0.5)])


def test_cli_prints_a_table_per_corner(tmp_path):
    csv = tmp_path / "chain.csv"
    csv.write_text("block,corner,gain_db,nf_db\n"
                   "lna1,tt,10,2\n"
                   "lna2,tt,20,6\n"
                   "lna1,ss,8,3\n"
                   "lna2,ss,18,7\n")
    proc = subprocess.run([sys.executable, "-m", "vband.friis", str(csv)], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout
    assert out.index("corner tt") < out.index("corner ss")
    tt = out[out.index("corner tt"):out.index("corner ss")]
    assert "total: gain 30.000 dB, noise figure 2.749 dB" in tt
    rows = [line.split() for line in tt.splitlines() if line.startswith("lna")]
    assert rows == [["lna1", "10.000", "2.000", "10.000", "2.000"],
                    ["lna2", "20.000", "6.000", "30.000", "2.749"]]
    # ss: F = 10^0.3 + (10^0.7 - 1) / 10^0.8 = 1.995262 + 0.635840 -> 4.201 dB
    ss = out[out.index("corner ss"):]
    assert "total: gain 26.000 dB, noise figure 4.201 dB" in ss


@pytest.mark.parametrize("text,message", [
    ("block,corner,gain_db\nlna1,tt,10\n", "missing column"),
    ("block,corner,gain_db,nf_db\nlna1,tt,ten,2\n", "must be numbers"),
    ("block,corner,gain_db,nf_db\nlna1,tt,,2\n", "empty cell"),
    ("block,corner,gain_db,nf_db\nlna1,tt,10\n", "wrong number of cells"),
    ("block,corner,gain_db,nf_db\nlna1,tt,10,2\nlna1,tt,10,2\n", "listed twice"),
    ("block,corner,gain_db,nf_db\n", "no rows"),
])
def test_cli_fails_on_a_bad_csv(tmp_path, text, message):
    csv = tmp_path / "bad.csv"
    csv.write_text(text)
    proc = subprocess.run([sys.executable, "-m", "vband.friis", str(csv)], cwd=REPO,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert message in proc.stderr


# cascade of two-ports with available gains

# matched 3 dB attenuator: Fmin = L = 2 at gamma_opt = 0, Rn = z0 (L^2 - 1) / (4 L)
ATTENUATOR = TwoPort("attenuator", ((0, 2 ** -0.5), (2 ** -0.5, 0)), db(2.0), 18.75, 0j)
AMPLIFIER = TwoPort("amplifier", ((0.3, 0.02), (4, 0.5)), db(1.5), 10.0, 0.4 + 0j)


@pytest.mark.parametrize("gamma", [0j, 0.5, -0.3 + 0.6j, 0.8j])
def test_a_passive_block_at_t0_has_f_equal_to_one_over_ga(gamma):
    factor = friis.noise_factor(ATTENUATOR, gamma)
    assert factor == pytest.approx(1 / friis.available_gain(ATTENUATOR.s, gamma), rel=1e-12)


def test_attenuator_then_amplifier():
    # attenuator: Ga1 = 1/2, F1 = 2, output reflection 0
    # amplifier at gamma_s = 0: F2 = 1.5 + 4 (10/50) 0.4^2 / 1.4^2 = 1.5 + 0.128 / 1.96
    #   = 1.565306, Ga2 = 4^2 / (1 - 0.5^2) = 21.333333
    # F = 2 + (1.565306 - 1) / 0.5 = 3.130612, which is L F2
    f2 = 1.5 + 0.128 / 1.96
    result = friis.cascade_two_ports([ATTENUATOR, AMPLIFIER])
    first, second = result.rows
    assert linear(first.gain_db) == pytest.approx(0.5, rel=1e-12)
    assert linear(first.nf_db) == pytest.approx(2.0, rel=1e-12)
    assert linear(second.gain_db) == pytest.approx(16 / 0.75, rel=1e-12)
    assert linear(second.nf_db) == pytest.approx(f2, rel=1e-12)
    assert linear(result.nf_db) == pytest.approx(3.130612, abs=1e-6)
    assert linear(result.nf_db) == pytest.approx(2 * f2, rel=1e-12)
    assert linear(result.gain_db) == pytest.approx(10.666667, abs=1e-6)


def test_amplifier_then_attenuator():
    # the attenuator sees gamma_s = S22 = 0.5 of the amplifier
    # F2 = 2 + 4 (18.75/50) 0.25 / (1 - 0.25) = 2.5
    # output reflection S12 S21 gamma_s = 0.5 * 0.5 = 0.25
    # Ga2 = 0.5 (1 - 0.25) / (1 - 0.25^2) = 0.4, so F2 = 1 / Ga2 as for any passive block
    # F = 1.565306 + (2.5 - 1) / 21.333333 = 1.565306 + 0.070313 = 1.635619
    result = friis.cascade_two_ports([AMPLIFIER, ATTENUATOR])
    first, second = result.rows
    assert linear(second.nf_db) == pytest.approx(2.5, rel=1e-12)
    assert linear(second.gain_db) == pytest.approx(0.4, rel=1e-12)
    assert linear(result.nf_db) == pytest.approx(1.635619, abs=1e-6)
    assert linear(result.gain_db) == pytest.approx(8.533333, abs=1e-6)
    # the attenuator's matched figure of 2 would give 1.612181
    assert linear(result.nf_db) - (1.5 + 0.128 / 1.96 + 1 / (16 / 0.75)) > 0.02


def test_mismatched_sources_step_by_step():
    a = TwoPort("a", ((0.5, 0.1), (2, 0.4j)), db(1.5), 20.0, 0j)
    b = TwoPort("b", ((0.2, 0.05), (3, -0.3)), db(2.0), 25.0, 0.3 + 0.4j)
    c = TwoPort("c", ((0.1, 0.01), (1.5, 0.2)), db(3.0), 40.0, 0j)

    # a, gamma_s = 0: F = 1.5, Ga = 2^2 / (1 - 0.4^2) = 4.761905, output reflection 0.4j
    ga_a = 4 / 0.84

    # b, gamma_s = 0.4j:
    # |gamma_s - gamma_opt|^2 = |-0.3|^2 = 0.09, |1 + gamma_opt|^2 = 1.3^2 + 0.4^2 = 1.85
    # F = 2 + 4 (25/50) 0.09 / (0.84 * 1.85) = 2 + 0.18 / 1.554 = 2.115830
    # output reflection -0.3 + 0.05 * 3 * 0.4j / (1 - 0.08j)
    #   = -0.3 + (-0.0048 + 0.06j) / 1.0064 = -0.304769 + 0.059618j, |.|^2 = 0.096439
    # Ga = 3^2 (1 - 0.16) / (|1 - 0.08j|^2 (1 - 0.096439)) = 7.56 / (1.0064 * 0.903561)
    #   = 8.313685
    f_b = 2 + 0.18 / 1.554
    gamma_c = -0.3 + (-0.0048 + 0.06j) / 1.0064
    ga_b = 7.56 / (1.0064 * (1 - abs(gamma_c) ** 2))
    assert f_b == pytest.approx(2.115830, abs=1e-6)
    assert gamma_c == pytest.approx(-0.304769 + 0.059618j, abs=1e-6)
    assert ga_b == pytest.approx(8.313685, abs=1e-6)

    # c, gamma_s = -0.304769 + 0.059618j: F = 3 + 4 (40/50) 0.096439 / 0.903561 = 3.341542
    f_c = 3 + 3.2 * abs(gamma_c) ** 2 / (1 - abs(gamma_c) ** 2)
    assert f_c == pytest.approx(3.341542, abs=1e-6)

    # F = 1.5 + 1.115830 / 4.761905 + 2.341542 / (4.761905 * 8.313685)
    #   = 1.5 + 0.234324 + 0.059146 = 1.793471
    total = 1.5 + (f_b - 1) / ga_a + (f_c - 1) / (ga_a * ga_b)
    assert total == pytest.approx(1.793471, abs=1e-6)

    result = friis.cascade_two_ports([a, b, c])
    rows = result.rows
    assert [r.name for r in rows] == ["a", "b", "c"]
    assert linear(rows[0].nf_db) == pytest.approx(1.5, rel=1e-12)
    assert linear(rows[0].gain_db) == pytest.approx(ga_a, rel=1e-12)
    assert linear(rows[1].nf_db) == pytest.approx(f_b, rel=1e-12)
    assert linear(rows[1].gain_db) == pytest.approx(ga_b, rel=1e-12)
    assert linear(rows[2].nf_db) == pytest.approx(f_c, rel=1e-12)
    assert linear(rows[1].cum_nf_db) == pytest.approx(1.5 + (f_b - 1) / ga_a, rel=1e-12)
    assert linear(result.nf_db) == pytest.approx(total, rel=1e-12)
    assert friis.output_reflection(b.s, 0.4j) == pytest.approx(gamma_c, abs=1e-12)


def test_an_output_reflection_of_one_or_more_fails():
    unstable = TwoPort("unstable", ((0.5, 0.5), (2, 0.9)), db(2.0), 10.0, 0j)
    # output reflection at gamma_s = 0.4 is 0.9 + 0.4 / 0.8 = 1.4
    with pytest.raises(FriisError, match="not below 1"):
        friis.cascade_two_ports([TwoPort("a", ((0, 0.1), (2, 0.4)), 0.0, 0.0, 0j),
                                 unstable])


def test_bad_two_ports_fail():
    with pytest.raises(FriisError, match="no blocks"):
        friis.cascade_two_ports([])
    with pytest.raises(FriisError, match="finite"):
        friis.cascade_two_ports([TwoPort("a", ((0, 0), (float("nan"), 0)), 1.0, 1.0, 0j)])
    with pytest.raises(FriisError, match="2x2"):
        friis.cascade_two_ports([TwoPort("a", ((0, 0, 0), (1, 0)), 1.0, 1.0, 0j)])
    with pytest.raises(FriisError, match="negative"):
        friis.cascade_two_ports([TwoPort("a", ((0, 0), (1, 0)), 1.0, -1.0, 0j)])
    with pytest.raises(FriisError, match="gamma_opt"):
        friis.cascade_two_ports([TwoPort("a", ((0, 0), (1, 0)), 1.0, 1.0, 1.2j)])


def test_reference_temperature():
    # matched 10 dB pad at 85 C: 1 + 9 * 358.15 / 290 = 12.115 -> 10.8332 dB
    assert friis.nf_at_t0(10.0, 85.0) == pytest.approx(10.8332, abs=1e-4)
    assert friis.nf_at_t0(10.0, 16.85) == pytest.approx(10.0, abs=1e-12)
    hot = friis.two_port_at_t0(ATTENUATOR, 85.0)
    assert hot.rn == pytest.approx(18.75 * 358.15 / 290, rel=1e-12)
    gamma = 0.3 - 0.5j
    excess = 1 / friis.available_gain(ATTENUATOR.s, gamma) - 1
    assert friis.noise_factor(hot, gamma) == pytest.approx(1 + excess * 358.15 / 290, rel=1e-12)
    with pytest.raises(FriisError, match="physical"):
        friis.nf_at_t0(3.0, -300.0)


# against ngspice

AMPLIFIER_LIB = """.subckt amp n1 n2
r1 n1 0 100
r2 n2 0 200
c2 n2 0 50f
rf n1 n2 1k
cf n1 n2 5f
g1 n2 0 n1 0 40m
.ends amp
"""

DUTS = {
    "amp": "xa n1 n2 amp",
    "pad": "xp n1 n2 pad_unsym",
    "both": "xa n1 mid amp\nxp mid n2 pad_unsym",
}


def sp_noise(workdir, name):
    deck = "\n".join([
        f"* {name}", ".include amp.lib", ".include pad_unsym.lib", ".temp 16.85",
        "vp1 n1 0 dc 0 ac 1 portnum 1 z0 50", "vp2 n2 0 dc 0 ac 0 portnum 2 z0 50",
        DUTS[name], ".control", "set num_threads=1", "sp lin 3 50e9 70e9 1",
        f"write {name}.raw S_1_1 S_2_1 S_1_2 S_2_2 NFmin Rn SOpt NF", "quit",
        ".endc", ".end", ""])
    workdir.mkdir()
    (workdir / "amp.lib").write_text(AMPLIFIER_LIB)
    run_ngspice(workdir, deck, name=f"{name}.cir", files=("pad_unsym.lib",),
                outputs=(f"{name}.raw",))
    plot = rawfile.read(workdir / f"{name}.raw").plot(vectors=("s_1_1", "nfmin"))
    assert plot.scale[1].real == pytest.approx(60e9)
    s = ((plot["s_1_1"][1], plot["s_1_2"][1]), (plot["s_2_1"][1], plot["s_2_2"][1]))
    two_port = TwoPort(name, s, plot["nfmin"][1].real, plot["rn"][1].real,
                       plot["sopt"][1])
    return two_port, plot["nf"][1].real


def test_cascade_matches_ngspice_on_the_chain(tmp_path):
    amp, amp_nf = sp_noise(tmp_path / "amp", "amp")
    pad, _ = sp_noise(tmp_path / "pad", "pad")
    _, both_nf = sp_noise(tmp_path / "both", "both")

    # the pad sees a strongly mismatched source
    assert abs(amp.s[1][1]) > 0.7
    assert friis.noise_factor(amp, 0j) == pytest.approx(linear(amp_nf), rel=1e-9)
    result = friis.cascade_two_ports([amp, pad])
    assert result.rows[1].nf_db - pad.nfmin_db > 3.0
    assert result.nf_db == pytest.approx(both_nf, abs=1e-6)
