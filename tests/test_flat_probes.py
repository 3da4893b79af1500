import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from kit import flat  # noqa: E402


def test_node_probes_join_the_inner_path():
    assert flat("let v = v(xcore.xs1.c1) - v(e1)") == "let v = v(xcore.xs1_c1) - v(e1)"
    assert flat("iprobe1 0 xcore.xs2.c3 dc 0 ac 1") == "iprobe1 0 xcore.xs2_c3 dc 0 ac 1"


def test_device_probes_keep_the_model_device_apart():
    text = "meas tran ic5 avg @q.xcore.xbias.xq5.qnpn13g2[ic] from=50n"
    assert flat(text) == "meas tran ic5 avg @q.xcore.xbias_xq5.qnpn13g2[ic] from=50n"


def test_top_level_and_flat_names_are_left_alone():
    text = ".save v(xcore.vb1) v(rfout) v(xcore.xs1_c1) @q.xcore.xs1_xq1.qnpn13g2[ic]"
    assert flat(text) == text


def test_flat_device_probes_reach_the_schematic():
    from kit import nested

    text = "meas tran ic5 avg @q.xcore.xbias_xq5.qnpn13g2[ic] from=50n"
    assert nested(text) == "meas tran ic5 avg @q.xcore.xbias.xq5.qnpn13g2[ic] from=50n"
    assert flat(nested(text)) == text
    nodes = ".save v(xcore.xs1_c1) v(xcore.casbd_hg) @q.xcore.xs1.xq1.qnpn13g2[ic]"
    assert nested(nodes) == nodes
