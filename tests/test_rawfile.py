from __future__ import annotations

import re

import numpy as np
import pytest

from test_ngspice import run_ngspice
from vband import rawfile
from vband.rawfile import RawFileError


@pytest.fixture(scope="module")
def multi(tmp_path_factory):
    work = tmp_path_factory.mktemp("multi")
    run_ngspice(work, "multi_plot.cir", outputs=("multi.raw", "multi_ascii.raw"))
    return work


@pytest.fixture(scope="module")
def sp(tmp_path_factory):
    work = tmp_path_factory.mktemp("sp")
    run_ngspice(work, "pad_sp.cir", files=("pad_unsym.lib",),
                outputs=("sparam.raw", "sparam_ascii.raw"))
    return work


def test_binary_and_ascii_hold_the_same_three_plots(multi):
    binary = rawfile.read(multi / "multi.raw")
    ascii_ = rawfile.read(multi / "multi_ascii.raw")
    names = ["Operating Point", "AC Analysis", "Transient Analysis"]
    assert [p.plotname for p in binary] == names
    assert [p.plotname for p in ascii_] == names
    assert [p.is_complex for p in binary] == [False, True, False]
    for pb, pa in zip(binary, ascii_):
        assert pb.names == pa.names
        assert pb.n_points == pa.n_points == len(pb.scale)
        for name in pb.names:
            # ascii carries 16 significant digits
            np.testing.assert_allclose(pb[name], pa[name], rtol=1e-14, atol=0)


def test_values_match_the_circuit(multi):
    raw = rawfile.read(multi / "multi.raw")
    op = raw.plot("operating point")
    assert op.vector("v(op1.v(out))")[0] == pytest.approx(1.0, abs=1e-12)
    ac = raw.plot("ac analysis")
    f = ac.scale.real
    assert np.all(ac.scale.imag == 0)
    h = ac.vector("v(ac1.v(out))")
    np.testing.assert_allclose(h, 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12),
                               rtol=1e-9)
    tran = raw.plot("transient", vectors=("time",))
    assert tran["time"][0] == 0.0
    assert tran["time"][-1] == pytest.approx(10e-9)


def test_case_insensitive_lookup(sp):
    plot = rawfile.read(sp / "sparam.raw").plot("sp analysis")
    assert plot.names == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    np.testing.assert_array_equal(plot["S_2_1"], plot["s_2_1"])
    assert "S_1_1" in plot and "s_3_1" not in plot
    with pytest.raises(KeyError):
        plot["s_3_1"]
    assert plot.vector("nothing", "S_2_2") is plot.data["s_2_2"]


def test_two_matching_plots_are_ambiguous(sp):
    blob = (sp / "sparam.raw").read_bytes()
    raw = rawfile.parse(blob + blob, name="twice.raw")
    assert len(raw) == 2
    with pytest.raises(RawFileError, match="2 plots"):
        raw.plot("sp analysis")
    with pytest.raises(RawFileError, match="no plot"):
        raw.plot("noise")


# truncated files

def _binary_offset(blob: bytes) -> int:
    return blob.index(b"Binary:\n") + len(b"Binary:\n")


@pytest.mark.parametrize("cut", ["header", "no_values", "one_point", "mid_value"])
def test_truncated_binary_fails(sp, cut):
    blob = (sp / "sparam.raw").read_bytes()
    start = _binary_offset(blob)
    point = 5 * 16  # five complex variables per point
    assert len(blob) - start == 150 * point
    ends = {
        "header": start - 20,
        "no_values": start,
        "one_point": len(blob) - point,
        "mid_value": len(blob) - 3,
    }
    with pytest.raises(RawFileError, match="truncated|ends inside the header"):
        rawfile.parse(blob[:ends[cut]], name="cut.raw")


@pytest.mark.parametrize("cut", ["header", "last_point", "mid_point", "mid_number"])
def test_truncated_ascii_fails(sp, cut):
    text = (sp / "sparam_ascii.raw").read_text()
    last = text.rindex("\n 149\t")
    if cut == "header":
        short = text[:text.index("Variables:")]
    elif cut == "last_point":
        short = text[:last + 1]
    elif cut == "mid_point":
        lines = text[last + 1:].splitlines(keepends=True)
        short = text[:last + 1] + "".join(lines[:3])
    else:
        # cut inside the exponent of the very last number: 1.2e-01 -> 1.2e-0
        short = text.rstrip("\n")[:-1]
        assert re.search(r"e[+-]0\Z", short)
    with pytest.raises(RawFileError, match="truncated|ends inside the header"):
        rawfile.parse(short.encode(), name="cut.raw")


def test_extra_points_fail(sp):
    text = (sp / "sparam_ascii.raw").read_text()
    text = text.replace("No. Points: 150", "No. Points: 149")
    with pytest.raises(RawFileError, match="more data"):
        rawfile.parse(text.encode())


# garbled files

@pytest.mark.parametrize("old,new,message", [
    ("No. Points: 150", "No. Points: 15O", "garbled 'No. Points'"),
    ("No. Points: 150\n", "", r"misses header field\(s\) \['no. points'\]"),
    ("Flags: complex\n", "", r"misses header field\(s\) \['flags'\]"),
    ("Plotname: SP Analysis\n", "", r"misses header field\(s\) \['plotname'\]"),
    ("No. Variables: 5", "No. Variables: 6", "variable"),
    ("Flags: complex", "Flags: sideways", "neither 'real' nor 'complex'"),
    ("\t2\ts_2_1\ts-param", "\t3\ts_2_1\ts-param", "listed with index"),
    ("Plotname: SP Analysis", "Plotname SP Analysis", "garbled header line"),
])
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_garbled_header_fails(sp, kind, old, new, message):
    name = "sparam.raw" if kind == "binary" else "sparam_ascii.raw"
    blob = (sp / name).read_bytes()
    assert blob.count(old.encode()) == 1
    with pytest.raises(RawFileError, match=message):
        rawfile.parse(blob.replace(old.encode(), new.encode()))


@pytest.mark.parametrize("garbage", ["3.37O786516853941e-02", "3.370786516853941e-02x",
                                     "3.370786516853941e-02;0", "--1", ""])
def test_garbled_ascii_value_fails(sp, garbage):
    text = (sp / "sparam_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    i = next(k for k, line in enumerate(lines) if line.startswith(" 7\t"))
    # the S11 value of point 7: replace its real part
    re_part, im_part = lines[i + 1].strip().split(",")
    lines[i + 1] = f"\t{garbage},{im_part}\n"
    with pytest.raises(RawFileError, match="garbled|values"):
        rawfile.parse("".join(lines).encode())


def test_garbled_point_index_fails(sp):
    text = (sp / "sparam_ascii.raw").read_text()
    assert text.count("\n 7\t") == 1
    with pytest.raises(RawFileError, match="numbered|garbled point index"):
        rawfile.parse(text.replace("\n 7\t", "\n 8\t").encode())


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


def test_nan_values_are_read_and_kept(sp):
    text = (sp / "sparam_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    i = next(k for k, line in enumerate(lines) if line.startswith(" 7\t"))
    lines[i + 1] = "\tnan,0.000000000000000e+00\n"
    plot = rawfile.parse("".join(lines).encode())[0]
    assert np.isnan(plot["s_1_1"][7].real)


def test_cli_lists_plots(multi, capsys, tmp_path):
    assert rawfile.main([str(multi / "multi.raw")]) == 0
    out = capsys.readouterr().out
    assert "'AC Analysis', complex, 21 points" in out  # 4 decades x 5 + 1
    assert "v(tran1.v(out)) (voltage)" in out
    (tmp_path / "bad.raw").write_bytes(b"Title: x\n")
    assert rawfile.main([str(tmp_path / "bad.raw")]) == 1
    assert rawfile.main([]) == 2
