"""The code that the 27 C trim at the production supply picks at a corner's process, from tau1 by .ac at every
code."""

import math
import pathlib

import numpy as np

from . import spicerun, trim
from .spicerun import BenchError

TRIM_TEMPERATURE = 27.0
AC_FREQUENCY = 10e3
SUBFOLDER = "trimmed_code"

# The operating point of the small-signal deck failed once in 24 (tt, 1.08 V, -40 C, but not at -39 C) and
# converged when ngspice went straight to gmin stepping. The second attempt does that.
# With the composite cell, one of the 16 codes at ss, 1.08 V, 27 C once stalled in both of those as well, so a
# third attempt gives every node 1e-14 S to ground, which moves no transfer at 10 kHz.
OP_ATTEMPTS = ("", ".options noopiter", ".options noopiter rshunt=1e14")

# deck
def _transfer(name):
    # ngspice's own line on the analysis temperature can be cut by warnings on stderr, so each file carries the
    # temperature of a supply resistor beside the transfer
    return f"""\
ac dec 1 1k 10k
let h = (v(xafe.out1p) - v(xafe.out1n))/(v(vinp) - v(vinn))
let temperature = 0*h + @rdda[temp]
wrdata {name}.txt h temperature"""


def ac_deck(settings, code, temperature, name, options=""):
    """The small-signal deck of the macro held in trim mode at code (or at each code of a sequence), at temperature.

    One code writes name.txt; a sequence of codes runs them in turn in one ngspice run, moving the code by
    alterparam and reset, and writes name_<code>.txt for each. Each file holds the frequency, the complex
    transfer h from the differential input to int1's differential output at 1 kHz and 10 kHz, and the
    temperature of the analysis.
    """
    codes = [code] if isinstance(code, int) else list(code)
    if not codes:
        raise ValueError("no code to run")
    if len(codes) == 1 and isinstance(code, int):
        steps = _transfer(name)
        title = f"trim small signal, code {code}, {temperature:g} C"
    else:
        steps = "\n".join("\n".join(([] if index == 0 else [f"alterparam code={c}", "reset"])
                                     + [_transfer(f"{name}_{c}")])
                           for index, c in enumerate(codes))
        title = f"trim small signal, codes {codes[0]} to {codes[-1]}, {temperature:g} C"
    return spicerun.deck(title, settings, f"""\
.temp {temperature:g}
.param code={codes[0]}
.include $ROOT/benches/lib/trim_ac.spice
{options}

.control
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end""")


# results
def tau_from_file(path, temperature=TRIM_TEMPERATURE, frequency=AC_FREQUENCY):
    """tau1 from a wrdata file of frequency, complex h and the analysis temperature."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].split() != ["frequency", "h", "h", "temperature", "temperature"]:
        raise BenchError(f"{path.name} holds no complex transfer with its temperature")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 5:
        raise BenchError(f"{path.name}: rows do not match the header")
    if np.any(np.abs(data[:, 3] - temperature) > 1e-6):
        raise BenchError(f"{path.name}: ran at {data[0, 3]:g} C, not {temperature:g} C")
    index = int(np.argmin(np.abs(data[:, 0] - frequency)))
    if abs(data[index, 0] / frequency - 1) > 1e-3:
        raise BenchError(f"{path.name} holds no point at {frequency:g} Hz")
    try:
        return trim.tau_from_transfer(float(data[index, 0]), complex(data[index, 1], data[index, 2]))
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


def nearest_code(taus, tau_design=trim.TAU1_DESIGN):
    """The code whose tau1 is nearest design on a log scale; taus maps each code to its tau1."""
    if not taus:
        raise ValueError("no time constant to choose from")
    for code, tau in taus.items():
        if isinstance(tau, bool) or not isinstance(tau, (int, float)) or not (tau > 0 and math.isfinite(tau)):
            raise ValueError(f"tau1 {tau!r} at code {code} is not a positive number")
    return min(sorted(taus), key=lambda code: abs(math.log(taus[code] / tau_design)))


def check_monotonic(taus):
    """tau1 falls as the code raises V_DS; equal or rising neighbours mean the code did not reach the circuit."""
    codes = sorted(taus)
    for low, high in zip(codes, codes[1:]):
        if not taus[high] < taus[low]:
            raise BenchError(f"tau1 does not fall from code {low} ({taus[low]:.4g} s) to code {high} "
                             f"({taus[high]:.4g} s): the code did not take effect")


def read_taus(directory, codes=trim.CODES, name="tau"):
    directory = pathlib.Path(directory)
    taus = {code: tau_from_file(directory / f"{name}_{code}.txt") for code in codes}
    check_monotonic(taus)
    return taus


# product
def trimmed_code(settings, directory=None):
    """The code of the 27 C trim at the production supply and the corner's process, and tau1 there at each code.

    settings comes from spicerun.environment(); directory is the bench's working folder ($SIGNOFF_DIR when not
    given), in whose subfolder trimmed_code the run is made. Returns (code, {code: tau1 in seconds}).
    """
    directory = pathlib.Path(directory or settings["SIGNOFF_DIR"]) / SUBFOLDER
    directory.mkdir(parents=True, exist_ok=True)
    codes = list(trim.CODES)

    # a file left by an earlier run must not stand in for one that this run failed to write
    for code in codes:
        (directory / f"tau_{code}.txt").unlink(missing_ok=True)
    production = spicerun.supply_settings(settings, trim.TRIM_SUPPLY, directory)
    spicerun.run_decks(directory, {"tau": [ac_deck(production, codes, TRIM_TEMPERATURE, "tau", options)
                                           for options in OP_ATTEMPTS]})
    taus = read_taus(directory, codes)
    return nearest_code(taus), taus
