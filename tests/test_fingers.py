import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "fingers", pathlib.Path(__file__).resolve().parents[1] / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

HEAD = "* cell, extracted by Magic\n.subckt cell A B C G VDD VSS\n"
TAIL = "C0 A VSS 2f\nR0 A 0 1e15\n.ends cell\n"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X":
            found[fields[0]] = (fields[1:6], {key: value for key, _, value in (f.partition("=") for f in fields[6:])})
    return found


def merged(body):
    return fingers.merge_fingers(HEAD + body + TAIL)


def test_two_parallel_fingers_merge_with_summed_areas():
    text, before, after = merged(
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=1u pre_layout=0\n"
        "X1 A G B VSS sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=1u l=1u pre_layout=0\n")
    assert (before, after) == (2, 1)
    nodes, parameters = devices(text)["X0"]
    assert nodes == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert parameters["m"] == "2"
    # mean per finger, so that m times it is the sum
    assert fingers.number(parameters["ad"]) == pytest.approx(2e-12)
    assert fingers.number(parameters["as"]) == pytest.approx(3e-12)
    assert fingers.number(parameters["pd"]) == pytest.approx(6e-6)
    assert fingers.number(parameters["ps"]) == pytest.approx(8e-6)
    assert parameters["w"] == "1u" and parameters["pre_layout"] == "0"
    assert "X1" not in devices(text)
    assert "C0 A VSS 2f" in text and "R0 A 0 1e15" in text and text.rstrip().endswith(".ends cell")


def test_finger_with_another_drain_stays():
    text, before, after = merged(
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n"
        "X1 C G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n")
    assert (before, after) == (2, 2)
    assert "m" not in devices(text)["X0"][1] and "m" not in devices(text)["X1"][1]


@pytest.mark.parametrize("other", [
    "X1 A G B VSS sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u",
    "X1 A G B VDD sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u",
    "X1 A C B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u",
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=2u",
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u ng=2"])
def test_any_other_difference_keeps_two_devices(other):
    _, before, after = merged("X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u\n" + other + "\n")
    assert (before, after) == (2, 2)


def test_swapped_finger_merges_with_its_areas_swapped():
    text, _, after = merged(
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=5p ps=20u w=1u l=1u\n"
        "X1 B G A VSS sg13_lv_nmos ad=3p pd=10u as=2p ps=6u w=1u l=1u\n")
    assert after == 1
    nodes, parameters = devices(text)["X0"]
    assert nodes[:3] == ["A", "G", "B"]
    assert fingers.number(parameters["ad"]) == pytest.approx(1.5e-12)
    assert fingers.number(parameters["as"]) == pytest.approx(4e-12)
    assert fingers.number(parameters["pd"]) == pytest.approx(5e-6)
    assert fingers.number(parameters["ps"]) == pytest.approx(15e-6)


def test_counts_of_fingers_with_m_add_up():
    text, before, after = merged(
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u m=3\n"
        "X1 A G B VSS sg13_lv_nmos ad=5p pd=4u as=1p ps=4u w=1u l=1u\n")
    parameters = devices(text)["X0"][1]
    assert parameters["m"] == "4"
    assert fingers.number(parameters["ad"]) == pytest.approx(2e-12)


def test_other_devices_stay_as_they_are():
    body = ("X0 A VSS cap_cmim l=30u w=30u\nX1 A VSS cap_cmim l=30u w=30u\n"
            "X2 A B rppd w=0.5u l=10u\n")
    text, before, after = merged(body)
    assert (before, after) == (0, 0)
    assert text == HEAD + body + TAIL


@pytest.mark.parametrize("line", [
    "X0 A G B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u",
    "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u",
    "X0 A G B VSS sg13_lv_nmos ad=1x pd=4u as=1p ps=4u w=1u l=1u",
    "X0 A G B VSS sg13_lv_nmos ad=1p pd 4u as=1p ps=4u w=1u l=1u",
    "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u m=0"])
def test_garbled_device_fails(line):
    with pytest.raises(fingers.NetlistError):
        merged(line + "\n")


def test_continuation_line_fails():
    with pytest.raises(fingers.NetlistError):
        merged("X0 A G B VSS sg13_lv_nmos ad=1p pd=4u\n+ as=1p ps=4u w=1u l=1u\n")
