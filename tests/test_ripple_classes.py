"""scripts/ripple_classes.py: which devices keep their mismatch."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ripple_classes  # noqa: E402

CELLS = """.subckt pps_stage_16m ip_i in_i
XRC_PI_1 gp_i rpi_1 vss rhigh w=2u l=55u
XMA_PI_1 op_i gp_i sp_i vss sg13_lv_nmos w=3u l=0.5u
XCC_PI_1 gp_i ip_i cap_cmim w=22.16u l=22.16u
.ends pps_stage_16m
.subckt pps_sum ip_i in_i
XRIPI gate_ip_i vcm vss rhigh w=2.5u l=290u
XMPI outn gate_ip_i tail_i vss sg13_lv_nmos w=6u l=0.5u
XCWGPI gate_ip_i vss cparasitic c=10f
.ends pps_sum
"""


def lines(rules):
    return ripple_classes.netlist(CELLS, rules).splitlines()


def test_class_keeps_its_mismatch():
    out = lines([("pps_stage_(8m5|16m|30m)", "XRC"), ("pps_sum", "XRI")])
    assert out[1].endswith("l=55u")
    assert out[2].endswith("mm_ok=0")
    assert out[3].endswith("mm_ok=0")
    assert out[6].endswith("l=290u")
    assert out[7].endswith("mm_ok=0")


def test_other_elements_untouched():
    out = lines([(".*", "XM")])
    assert out[8] == "XCWGPI gate_ip_i vss cparasitic c=10f"
    assert out[0] == ".subckt pps_stage_16m ip_i in_i"
    assert out[2].endswith("w=3u l=0.5u")


def test_device_pattern_reads_the_cell():
    out = lines([("pps_sum", "XM")])
    assert out[2].endswith("mm_ok=0")
    assert out[7].endswith("l=0.5u")
