import importlib.util
import pathlib

import pytest

from kaskade import spicerun

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("leak_bench", ROOT / "benches" / "leak.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SETTINGS = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/d", "SIGNOFF_VDD": "1.2"}

INT1 = """\
.subckt sdm_int1 VINP VINN OUTP OUTN VDS VS VOCM VTH VTL RST1 TRST DIR IBN VDD VSS
X0 FP1 VDS TP TP sg13_lv_pmos w=6u l=3u
X1 OUTN GP DP VSS sg13_lv_nmos w=4u l=24u
X2 CB VOCM VSS VSS sg13_lv_nmos w=0.2u l=4u
X3 CS OUTP VSS VSS sg13_lv_nmos w=0.2u l=4u
X4 VA VO VDD VDD sg13_lv_pmos w=4u l=4u
.ends
"""


def test_int1_gates_on_bias_nodes_by_kind():
    pmos, nmos = bench.int1_gates(INT1)
    assert pmos == ["xb_loads.x1.x0", "xb_loads.x1.x4"]
    assert nmos == ["xb_loads.x1.x1", "xb_loads.x1.x2"]


def test_int1_gates_missing_fail():
    with pytest.raises(spicerun.BenchError, match="no subcircuit sdm_int1"):
        bench.int1_gates(INT1.replace("sdm_int1", "sdm_int9"))
    with pytest.raises(spicerun.BenchError, match="no PMOS or no NMOS"):
        bench.int1_gates(INT1.replace(" VDS TP", " VXX TP").replace(" VO VDD", " VQ VDD"))


def test_deck_lists_the_found_gates_and_keeps_its_parameters():
    deck = bench.leak_deck(SETTINGS, ["xb_loads.x1.x0"], ["xb_loads.x1.x1", "xb_loads.x1.x2"])
    assert "set pmos = ( xb_loads.x1.x0\n+ xb_bias.xloops.xmrega_ref" in deck
    assert "set nmos = ( xb_loads.x1.x1 xb_loads.x1.x2\n+ xb_loads.x2.xmq xb_loads.x2.xmr" in deck
    assert "vdd vdd 0 {vdd}" in deck
    assert "xb_loads.x1.xm" not in deck
    assert bench.continued([f"n{index}" for index in range(6)]) == "n0 n1 n2 n3\n+ n4 n5"
