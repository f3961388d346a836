"""Phase margin of every feedback loop: the bias loops, and each integrator drain loop and int1's V_SD reference
loop cut at its amplifier's output, with every device gated from there on the driven side."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun  # noqa: E402
from kaskade.spicerun import BenchError  # noqa: E402

BIAS_DECK = pathlib.Path(__file__).resolve().parent / "bias_loops.sp"
CODE = 8

# Each loop is cut at its amplifier's output: every device in the cell whose gate is on that net moves to the
# driven side, and one of them has its drain or source on the regulated node.
LOOPS = {
    "int1_drain_p": ("xint1", "sdm_int1", "gp", "dp"),
    "int1_drain_n": ("xint1", "sdm_int1", "gn", "dn"),
    "int1_aux_drain_p": ("xint1", "sdm_int1", "gap", "ap"),
    "int1_aux_drain_n": ("xint1", "sdm_int1", "gan", "an"),
    "int1_aux_reference": ("xint1", "sdm_int1", "vo", "va"),
    "int2_drain_p": ("xint2", "sdm_int2", "gp", "dp"),
    "int2_drain_n": ("xint2", "sdm_int2", "gn", "dn"),
}

# zero input, and the DC test's inputs
CASES = {"zero": 0.0, "plus": 0.4, "minus": -0.4}

# The operating point of the whole loop is fragile under KLU: with a 1e-14 S shunt it failed at slow_cold on one
# ordering of the cells and not on another, and with 1e-12 S it went to its transient fallback for over 15 minutes
# at tt, -0.4 FS, on the extraction with the V_SD reference amplifier at the rows' left ends. The sparse solver
# converged at all three corners and inputs there, in under two minutes each, so it comes first; a deck that
# stalls moves on to the next setting.
OP_OPTIONS = (".options sparse rshunt=1e14", ".options klu rshunt=1e12")


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def cut_gates(netlist, cuts):
    """The netlist with each (cell, gate, regulated) cut: every MOS in cell whose gate is on the gate net gets
    it on gate_f, so that every load of the amplifier's output is on the driven side, and the cell gets a 0 V
    source vbrk_gate from gate_f to gate and a 0 A source ibrk_gate into gate_f, both for AC injection.

    A cut fails when none of its devices has a drain or source on the regulated net, and when a MOS line of the
    cell can't be read as drain, gate, source, bulk and model, since its gate would then stay on the cut net.
    Returns the netlist and, for each (cell, gate), the names of the devices moved.
    """
    lines = spicerun.joined_lines(netlist)
    wanted = {}
    for cell, gate, regulated in cuts:
        wanted.setdefault(cell.lower(), []).append((gate.lower(), regulated.lower()))
    moved = {(cell, gate): [] for cell, pairs in wanted.items() for gate, _ in pairs}
    regulated_found = {key: False for key in moved}
    out = []
    cell = None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        elif head == ".ends" and cell in wanted:
            for gate, _ in wanted[cell]:
                out.append(f"vbrk_{gate} {gate}_f {gate} dc 0 ac 0")
                out.append(f"ibrk_{gate} 0 {gate}_f dc 0 ac 0")
            cell = None
        elif cell in wanted and head.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if any(word in MOS_MODELS for word in positional):
                if len(words) < 6 or words[5].lower() not in MOS_MODELS:
                    raise BenchError(f"{cell}: a MOS line that is not drain gate source bulk model: {line}")
                drain, gate_net, source = (word.lower() for word in words[1:4])
                for gate, regulated in wanted[cell]:
                    if gate_net == gate:
                        words[2] = f"{gate}_f"
                        line = " ".join(words)
                        moved[(cell, gate)].append(head)
                        if regulated in (drain, source):
                            regulated_found[(cell, gate)] = True
        out.append(line)
    wrong = [f"{cell} gate {gate}" for (cell, gate), found in regulated_found.items() if not found]
    if wrong:
        raise BenchError("no device on the regulated net for the cut of " + ", ".join(wrong))
    return "\n".join(out) + "\n", moved


def probe_lines(instance, gate, name):
    """Control lines for Middlebrook's double injection at the cut vbrk_gate of instance: one AC run with the
    series voltage, one with the shunt current, and the loop gain written to name.txt."""
    source = f"v.{instance}.vbrk_{gate}"
    shunt = f"i.{instance}.ibrk_{gate}"
    return f"""\
alter @{source}[acmag] = 1
ac dec 20 100 100meg
set vplot = $curplot
let tv = -v({instance}.{gate})/v({instance}.{gate}_f)
alter @{source}[acmag] = 0
alter @{shunt}[acmag] = 1
ac dec 20 100 100meg
alter @{shunt}[acmag] = 0
let ti = i({source})/(1 - i({source}))
let tv = {{$vplot}}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata {name}.txt t
"""


def loop_deck(settings, netlist_path, case, vin_fs, options=OP_OPTIONS[0]):
    probes = "".join(probe_lines(instance, gate, f"{name}_{case}")
                     for name, (instance, _, gate, _) in LOOPS.items())
    return spicerun.deck(f"kaskade-sdm drain loops, {vin_fs:+.1f} FS, code {CODE}",
                         {**settings, "SIGNOFF_NETLIST": netlist_path}, f"""\
.param vin_fs={vin_fs} code={CODE}
.include $ROOT/benches/lib/drain_loops.spice
{options}

.control
set wr_singlescale
set wr_vecnames
op
{probes}.endc
.end""")


def bias_deck(settings):
    text = BIAS_DECK.read_text()
    title, _, body = text.partition("\n")
    return spicerun.deck(title, settings, body)


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector t."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3 or len(rows[0]) != 3 or rows[0][1] != "t":
        raise BenchError(f"{path} holds no loop gain t")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise BenchError(f"{path} has a short row")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain that is positive at low frequency.

    The crossover is the last fall of |T| through 1, interpolated on log frequency, and the phase is followed
    continuously from the first point. A loop that never rises above 1, never falls through it again, or
    starts as positive feedback fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("the loop gain holds a value that is not a finite number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies must rise from above zero")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop starts at {phase[0]:.1f} degrees, as positive feedback")
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError("the loop gain never falls through 1")
    k = falls[-1]
    x0, x1 = math.log10(frequency[k]), math.log10(frequency[k + 1])
    y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
    share = y0 / (y0 - y1)
    crossover = 10 ** (x0 + share * (x1 - x0))
    return crossover, 180 + phase[k] + share * (phase[k + 1] - phase[k])


def main():
    settings = spicerun.environment()
    directory = pathlib.Path(settings["SIGNOFF_DIR"])
    netlist = pathlib.Path(settings["SIGNOFF_NETLIST"]).read_text()
    cut = directory / "cells_cut.spice"
    text, moved = cut_gates(netlist, [(cell, gate, regulated) for _, cell, gate, regulated in LOOPS.values()])
    cut.write_text(text)
    for name, (_, cell, gate, _) in LOOPS.items():
        print(f"# {name} cut at {gate}: {len(moved[(cell, gate)])} devices, {' '.join(moved[(cell, gate)])}")

    decks = {"bias_loops": bias_deck(settings)}
    decks.update({f"drain_loops_{case}": [loop_deck(settings, cut, case, vin_fs, options) for options in OP_OPTIONS]
                  for case, vin_fs in CASES.items()})
    logs = spicerun.run_decks(directory, decks)

    print(logs["bias_loops"].rstrip())
    for case in CASES:
        for name in LOOPS:
            try:
                ugf, margin = phase_margin(*read_loop(directory / f"{name}_{case}.txt"))
            except ValueError as error:
                raise BenchError(f"{name}, {case}: {error}") from None
            print(f"ugf_{name}_{case}_hz = {ugf:.4g}")
            print(f"pm_{name}_{case}_deg = {margin:.2f}")
            print(f"phase_margin_deg = {margin:.2f}")
            if name == "int1_aux_reference":
                print(f"vsd_reference_pm_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
