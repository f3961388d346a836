from kaskade import spicerun

import pytest

NETLIST = """\
.subckt other A B
X1 A B A VSS sg13_lv_nmos w=1u l=1u
.ends
.subckt sdm_int1 VINP VINN OUTP OUTN VDD VSS
X0 GP VDS TP TP sg13_lv_pmos w=6u
+ l=3u
X7 OUTN GP DP VSS sg13_lv_nmos w=4u l=24u
X9 OUTP OUTN VSS rhigh w=1u l=160u
C3 GP VSS 1.5f
.ends sdm_int1
"""


def test_mos_devices_by_nets_with_continuations_in_lower_case():
    assert spicerun.mos_devices(NETLIST, "sdm_int1") == [
        ("x0", "gp", "vds", "tp", "sg13_lv_pmos"),
        ("x7", "outn", "gp", "dp", "sg13_lv_nmos"),
    ]
    assert spicerun.mos_devices(NETLIST, "other") == [("x1", "a", "b", "a", "sg13_lv_nmos")]


def test_mos_devices_of_a_missing_cell_fail():
    with pytest.raises(spicerun.BenchError, match="no subcircuit sdm_dac1"):
        spicerun.mos_devices(NETLIST, "sdm_dac1")
    with pytest.raises(spicerun.BenchError):
        spicerun.mos_devices("", "sdm_int1")
