import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "couplings", pathlib.Path(__file__).resolve().parents[1] / "layout" / "couplings.py")
couplings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(couplings)

NETLIST = """\
* cell, extracted by Magic
.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=1u
C0 A B 0.4f
C1 B A 3e-16
C2 A VSS 2f
C3 A B 5f
C4 VSS B 0.2f
.ends cell
"""


def capacitors(text):
    return {tuple(line.split()[1:3]): couplings.farads(line.split()[3])
            for line in text.splitlines() if line[:1] == "C"}


def test_small_couplings_go_to_ground_at_both_ends():
    text = couplings.ground_couplings(NETLIST, "VSS", 1e-15)
    kept = capacitors("\n".join(line for line in text.splitlines() if not line.startswith("Cg")))
    grounded = capacitors("\n".join(line for line in text.splitlines() if line.startswith("Cg")))
    assert kept == {("A", "VSS"): pytest.approx(2e-15), ("A", "B"): pytest.approx(5e-15),
                    ("VSS", "B"): pytest.approx(0.2e-15)}
    # 0.4 fF and 0.3 fF, each counted at A and at B
    assert grounded == {("A", "VSS"): pytest.approx(0.7e-15), ("B", "VSS"): pytest.approx(0.7e-15)}


def test_each_net_keeps_its_total():
    def total(text, net):
        return sum(value for pair, value in capacitors_all(text) if net in pair)

    def capacitors_all(text):
        return [(tuple(line.split()[1:3]), couplings.farads(line.split()[3]))
                for line in text.splitlines() if line[:1] == "C"]

    grounded = couplings.ground_couplings(NETLIST, "VSS", 1e-15)
    for net in ("A", "B"):
        assert total(grounded, net) == pytest.approx(total(NETLIST, net))
    assert grounded.index("Cg0") < grounded.index(".ends")


def test_threshold_is_in_farads():
    # at 0.1 fF nothing is small enough to move
    assert capacitors(couplings.ground_couplings(NETLIST, "VSS", 0.1e-15)) == capacitors(NETLIST)


@pytest.mark.parametrize("bad", [NETLIST.replace("0.4f", "0.4x"), NETLIST.replace("C3 A B 5f", "C3 A B"),
                                 NETLIST.replace(".ends cell\n", ""), ""])
def test_garbled_netlist_fails(bad):
    with pytest.raises(couplings.NetlistError):
        couplings.ground_couplings(bad, "VSS", 1e-15)
