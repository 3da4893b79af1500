"""Friis cascade against a two-stage closed form worked out by hand."""

from __future__ import annotations

import math
import subprocess
import sys

import pytest

from test_ngspice import REPO
from vband import friis
from vband.friis import FriisError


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
    # a 3 dB matched loss (NF = 3 dB) before a 2 dB amplifier: 5 dB in total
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
