# ----------------------------------------------------------------------------
# test_settled_nodes.py    Choice of nets for the settled-start nodesets
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settled_nodes  # noqa: E402


def test_named_nets_of_the_analog_part_are_kept():
    for node in ("xdut.u4_h", "xdut.xdac_ov.vgp", "xdut.xls_u0.in_b", "xdut.xsupply.top9"):
        assert settled_nodes.named(node)


def test_place_names_device_nodes_and_harness_nets_are_left_out():
    for node in ("xdut.xdac_ov.net_92_22_153_56", "xdut.xdac_ov.x0.dt", "xdut.xls_u0.xcs1.1",
                 "xdut.xdac_ov.x2.nsg13_hv_pmos#gp", "vcore", "clk_r", "xrb.dt"):
        assert not settled_nodes.named(node)
