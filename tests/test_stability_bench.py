import importlib.util
import math
import pathlib
import subprocess

import numpy as np
import pytest

from kaskade import spicerun

spec = importlib.util.spec_from_file_location("stability_bench",
                                              pathlib.Path(__file__).parents[1] / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

NETLIST = """\
* two cells
.subckt amp OUT IN GP VDD VSS
X1 dp gp OUT VSS sg13_lv_nmos w=8u l=24u
X2 gp xp VDD VDD sg13_lv_pmos w=4u l=6u
X3 other gp dq VSS sg13_lv_nmos w=1u l=1u
C1 gp VSS 1p
.ends
.subckt twin A B
xmcp OUTN GP DP VSS sg13_lv_nmos w=4u
+ l=3u
.ends
"""


def test_cut_moves_every_gate_on_the_net_and_adds_the_probe():
    text, moved = stability.cut_gates(NETLIST, [("amp", "gp", "dp"), ("twin", "GP", "DP")])
    lines = text.splitlines()
    assert "X1 dp gp_f OUT VSS sg13_lv_nmos w=8u l=24u" in lines
    # the second load on gp, with its drain elsewhere, moves too; the capacitor and the device driving gp stay
    assert "X3 other gp_f dq VSS sg13_lv_nmos w=1u l=1u" in lines
    assert "X2 gp xp VDD VDD sg13_lv_pmos w=4u l=6u" in lines
    assert "C1 gp VSS 1p" in lines
    assert moved == {("amp", "gp"): ["x1", "x3"], ("twin", "gp"): ["xmcp"]}
    # a continued line is joined, and the probe sits inside its own cell
    assert "xmcp OUTN gp_f DP VSS sg13_lv_nmos w=4u l=3u" in lines
    first_end = lines.index(".ends")
    assert lines[first_end - 2:first_end] == ["vbrk_gp gp_f gp dc 0 ac 0", "ibrk_gp 0 gp_f dc 0 ac 0"]
    assert lines.count("vbrk_gp gp_f gp dc 0 ac 0") == 2


def test_cut_moves_a_gate_whatever_the_other_cuts():
    # the same two loads moved whether the amp cut comes first or second
    first, moved_first = stability.cut_gates(NETLIST, [("amp", "gp", "dp"), ("twin", "gp", "dp")])
    second, moved_second = stability.cut_gates(NETLIST, [("twin", "gp", "dp"), ("amp", "gp", "dp")])
    assert moved_first == moved_second
    assert first.count("gp_f dq") == second.count("gp_f dq") == 1


@pytest.mark.parametrize("cuts", [[("amp", "gp", "nowhere")], [("amp", "gq", "dp")], [("none", "gp", "dp")]])
def test_cut_without_its_device_fails(cuts):
    with pytest.raises(spicerun.BenchError):
        stability.cut_gates(NETLIST, cuts)


@pytest.mark.parametrize("line", ["X4 dp gp sg13_lv_nmos w=8u l=24u", "X4 dp gp OUT VSS extra sg13_lv_pmos w=1u"])
def test_cut_with_an_unread_mos_line_fails(line):
    # a load on gp that can't be read would stay on the cut net
    garbled = NETLIST.replace("C1 gp VSS 1p", line)
    with pytest.raises(spicerun.BenchError):
        stability.cut_gates(garbled, [("amp", "gp", "dp")])


def two_pole(frequency, dc_gain=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * np.asarray(frequency)
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(dc_gain=1000.0, first=1e3, second=1e6):
    # |T| = 1 solved as a quadratic in the square of the frequency
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


FREQUENCY = np.logspace(2, 8, 121)


def test_two_pole_loop_margin():
    crossover, margin = exact_margin()
    found_crossover, found_margin = stability.phase_margin(FREQUENCY, two_pole(FREQUENCY))
    assert margin == pytest.approx(51.9, abs=0.01)
    assert found_margin == pytest.approx(margin, abs=0.05)
    assert found_crossover == pytest.approx(crossover, rel=0.005)


def test_margin_catches_a_second_pole_twice_as_low():
    _, margin = stability.phase_margin(FREQUENCY, two_pole(FREQUENCY, second=0.5e6))
    assert margin == pytest.approx(exact_margin(second=0.5e6)[1], abs=0.05)
    assert margin < 40


def stepped(phase_low, phase_high, band):
    # |T| falls through 1 at 10 kHz and again at 1 MHz; the phase is phase_high inside band and phase_low outside
    magnitude = np.select([FREQUENCY < 1e4, FREQUENCY < 1e5, FREQUENCY < 1e6], [10.0, 0.5, 5.0], 0.1)
    inside = (FREQUENCY >= band[0]) & (FREQUENCY < band[1])
    return magnitude * np.exp(1j * np.radians(np.where(inside, phase_high, phase_low)))


@pytest.mark.parametrize("band, margin", [((5e5, 1e9), 30.0), ((5e3, 5e4), 120.0)])
def test_last_fall_through_one_counts_whichever_has_less_margin(band, margin):
    crossover, found = stability.phase_margin(FREQUENCY, stepped(-60.0, -150.0, band))
    assert 5e5 < crossover < 2e6
    assert found == pytest.approx(margin, abs=1e-9)


def test_positive_feedback_fails():
    with pytest.raises(ValueError):
        stability.phase_margin(FREQUENCY, -two_pole(FREQUENCY))


@pytest.mark.parametrize("gain", [two_pole(FREQUENCY, dc_gain=0.5), np.full(FREQUENCY.size, 10.0 + 0j)])
def test_loop_without_a_crossover_fails(gain):
    with pytest.raises(ValueError):
        stability.phase_margin(FREQUENCY, gain)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:-1], two_pole(FREQUENCY)),
    (FREQUENCY[::-1], two_pole(FREQUENCY)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_pole(FREQUENCY))),
])
def test_garbled_loop_fails(frequency, gain):
    with pytest.raises(ValueError):
        stability.phase_margin(frequency, gain)


def test_read_loop_takes_the_complex_column(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency t t\n 100 2.5 -1.0\n 200 1.5 -2.0\n")
    frequency, gain = stability.read_loop(path)
    assert list(frequency) == [100, 200]
    assert list(gain) == [2.5 - 1j, 1.5 - 2j]


@pytest.mark.parametrize("text", ["", " frequency t t\n 100 1 0\n", " frequency h h\n 1 1 0\n 2 1 0\n",
                                  " frequency t t\n 1 1 0\n 2 x 0\n", " frequency t t\n 1 1 0\n 2 1\n"])
def test_read_loop_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(spicerun.BenchError):
        stability.read_loop(path)
    with pytest.raises(spicerun.BenchError):
        stability.read_loop(tmp_path / "missing.txt")


# A two-pole loop of ideal elements with the probe at its cut. The load resistance on the cascode side and the
# driver's own resistance load each other, so only the combined injections give the loaded loop gain.
PROBE_DECK = """\
known two-pole loop
.subckt loop ref
g1 g 0 b 0 100u
r1 g 0 2meg
c1 g 0 {c1}
vbrk_g g_f g dc 0 ac 0
ibrk_g 0 g_f dc 0 ac 0
rf g_f 0 2meg
g2 0 b g_f 0 1m
rb b 0 10k
cb b 0 {cb}
.ends
x1 0 loop
.control
set wr_singlescale
set wr_vecnames
op
{probe}.endc
.end
"""


def test_probe_reads_a_known_loop(tmp_path):
    c1 = 1 / (2 * math.pi * 1e3 * 1e6)
    cb = 1 / (2 * math.pi * 1e6 * 1e4)
    deck = PROBE_DECK.format(c1=f"{c1:.12g}", cb=f"{cb:.12g}", probe=stability.probe_lines("x1", "g", "known"))
    (tmp_path / "known.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    frequency, gain = stability.read_loop(tmp_path / "known.txt")
    # g1 100 uS into 1 Mohm (2 Mohm against the 2 Mohm load), g2 1 mS into 10 kohm: 1000 at DC
    assert np.allclose(gain, two_pole(frequency), rtol=1e-6)
    crossover, margin = stability.phase_margin(frequency, gain)
    assert margin == pytest.approx(exact_margin()[1], abs=0.1)
