"""Trim bench: the production trim procedure once at 27 C and the production supply on transistors, then tau1 by
.ac with the code it found held at the supply and temperatures of the run."""

import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun, trim  # noqa: E402
from kaskade.trimmed import ac_deck  # noqa: E402
from kaskade.spicerun import ROOT, BenchError  # noqa: E402

START_CODE = 8
TRIM_TEMPERATURE = 27.0
CHECK_TEMPERATURES = (-40.0, 85.0)
AC_FREQUENCY = 10e3
CONTROL_IMAGE = ROOT / "build" / "rtl" / "kaskade_ctrl.vvp"

# The release comes about 46 clocks into the run, after the settling at zero and the threshold hold, and no code
# reaches design beyond a count of 126, so a run of 192 clocks that has seen no DOUT change has failed. The run
# stops at the first change after the release.
RUN_CLOCKS = 192
STOP_AFTER_CLOCKS = 52

# ngspice now and then stalls at a clock edge of this circuit ("timestep too small"), once in 100 to 300 clocks
# and whatever the tolerances. A ramp that stalls runs again with another maximum step and clock edge, which
# move the time points but not the count. One slow_cold ramp at 1.32 V took three runs. With the 60/60 um
# drain-loop capacitors in int1, the upward ramp at fast_hot and 1.32 V stalled at each of the other attempts up to
# the 16 ns one, and ran through at a 20 ns step with the 0.9 ns edge, which is now tried second.
ATTEMPTS = (("20n", "1n"), ("20n", "0.9n"), ("17n", "1.3n"), ("14n", "0.8n"), ("11n", "1.6n"), ("19n", "1.1n"),
            ("16n", "0.9n"), ("13n", "1.2n"), ("18n", "0.7n"), ("15n", "1.4n"))

# The operating point of the small-signal deck failed once in 24 (tt, 1.08 V, -40 C, but not at -39 C) and
# converged when ngspice went straight to gmin stepping. The second attempt does that.
OP_ATTEMPTS = ("", ".options noopiter")

RAMPS = {"up": 0, "down": 1}
PARALLEL = 2

ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


# environment
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    settings = spicerun.environment(names)
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    if float(settings["SIGNOFF_TEMP"]) != TRIM_TEMPERATURE:
        raise BenchError(f"the trim procedure runs at {TRIM_TEMPERATURE:g} C, not at {settings['SIGNOFF_TEMP']} C")
    if not CONTROL_IMAGE.is_file():
        raise BenchError(f"{CONTROL_IMAGE} is missing: run make rtl")
    return settings


def harness(name):
    return f".include $ROOT/benches/lib/{name}"


# decks
def ramp_deck(settings, direction, code, max_step, clock_edge):
    vdd = settings["vdd"]
    tclk = trim.T_CLOCK

    # DOUT is low while V1 is held negative, so the upward ramp (direction 0) stops when DOUT rises
    sense = ">" if direction == 0 else "<"
    return spicerun.deck(f"trim ramp, direction {direction}, code {code}", settings, f"""\
.param direction={direction} code={code} tedge={clock_edge}
{harness('trim_harness.spice')}
* XSPICE devices make ngspice cut trtol from 7 to 1. The count needs only clock-level timing, and V1 agreed
* within 1 uV with trtol at 1 over a whole ramp, so the analog default stands at 40 % fewer time points.
.options xtrtol=7
.save v(clk) v(trst) v(dout) v(xafe.out1p) v(xafe.out1n)

.control
set wr_singlescale
set wr_vecnames
stop when time > {STOP_AFTER_CLOCKS * tclk:.6e} when v(dout) {sense} {vdd / 2:.6g}
tran 10n {RUN_CLOCKS * tclk:.6e} 0 {max_step}
wrdata ramp_{direction}.txt v(clk) v(trst) v(dout) v(xafe.out1p) v(xafe.out1n)
.endc
.end""")


# runs
def run_decks(directory, decks):
    """Runs the decks, a stalled one again with its next attempt, and returns the number of runs of each."""
    runs = {}
    spicerun.run_decks(directory, decks, parallel=PARALLEL, runs=runs)
    return runs


def analysis_temperatures(text):
    return [float(value) for value in ANALYSIS_TEMPERATURE.findall(text)]


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no waveform")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path.name}: rows do not match the header")
    columns = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column == name]
        if not found:
            raise BenchError(f"{path.name} has no column {name}")
        columns[name] = data[:, found[0]] if len(found) == 1 else data[:, found[0]] + 1j * data[:, found[1]]
    return columns


def ramp_result(path, vdd, direction):
    columns = read_columns(path, ["time", "v(clk)", "v(trst)", "v(dout)", "v(xafe.out1p)", "v(xafe.out1n)"])
    try:
        count, start_high = trim.ramp_count(columns["time"], columns["v(clk)"], columns["v(trst)"],
                                            columns["v(dout)"], vdd / 2)
    except ValueError as error:
        raise BenchError(f"{pathlib.Path(path).name}: {error}") from None
    if start_high != (direction == 1):
        raise BenchError(f"{pathlib.Path(path).name}: DOUT starts {'high' if start_high else 'low'} on the "
                         f"{'down' if direction else 'up'}ward ramp")
    return count


def start_level(path):
    """V1 at the last point before the release, for the log."""
    columns = read_columns(path, ["time", "v(trst)", "v(xafe.out1p)", "v(xafe.out1n)"])
    held = np.flatnonzero(columns["v(trst)"] > 0.5 * np.max(columns["v(trst)"]))
    if held.size == 0:
        raise BenchError(f"{pathlib.Path(path).name}: TRST is never high")
    index = held[-1]
    return columns["v(xafe.out1p)"][index] - columns["v(xafe.out1n)"][index]


def release_result(path, vdd):
    """OUTP, OUTN and common-mode extremes in the window after the release, as (low, high) pairs."""
    columns = read_columns(path, ["time", "v(trst)", "v(xafe.out1p)", "v(xafe.out1n)"])
    try:
        return trim.release_extremes(columns["time"], columns["v(trst)"], columns["v(xafe.out1p)"],
                                     columns["v(xafe.out1n)"], vdd / 2)
    except ValueError as error:
        raise BenchError(f"{pathlib.Path(path).name}: {error}") from None


def ac_result(path, log_text, temperature):
    found = analysis_temperatures(log_text)
    if not found or any(abs(value - temperature) > 1e-6 for value in found):
        raise BenchError(f"{pathlib.Path(path).name}: ran at {found} C, not {temperature:g} C")
    columns = read_columns(path, ["frequency", "h"])
    frequency, response = columns["frequency"], columns["h"]
    index = int(np.argmin(np.abs(frequency - AC_FREQUENCY)))
    if abs(frequency[index] / AC_FREQUENCY - 1) > 1e-3 or not np.iscomplexobj(response):
        raise BenchError(f"{pathlib.Path(path).name} holds no complex transfer at {AC_FREQUENCY:g} Hz")
    try:
        return trim.tau_from_transfer(float(frequency[index]), complex(response[index]))
    except ValueError as error:
        raise BenchError(f"{pathlib.Path(path).name}: {error}") from None


def main():
    settings = environment()
    directory = pathlib.Path(settings["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    production = spicerun.supply_settings(settings, trim.TRIM_SUPPLY, directory)

    # the two ramps at the start code, at the production supply
    ramp_runs = run_decks(directory, {f"ramp_{direction}": [ramp_deck(production, direction, START_CODE, *attempt)
                                                            for attempt in ATTEMPTS]
                                      for direction in RAMPS.values()})
    vdd = production["vdd"]
    counts = {name: ramp_result(directory / f"ramp_{direction}.txt", vdd, direction)
              for name, direction in RAMPS.items()}
    starts = {name: start_level(directory / f"ramp_{direction}.txt") for name, direction in RAMPS.items()}
    releases = {name: release_result(directory / f"ramp_{direction}.txt", vdd) for name, direction in RAMPS.items()}
    tau_ramp = trim.tau_from_counts(counts["up"], counts["down"])
    code = trim.best_code(tau_ramp, START_CODE)

    # tau1 small-signal with the found code held at the run's supply and temperatures, and at the production
    # supply, where the start code also gives the ramp's own error
    supplies = {"run": settings, "trim": production}
    points = {"tau": (code, TRIM_TEMPERATURE, "run"), "tau_cold": (code, CHECK_TEMPERATURES[0], "run"),
              "tau_hot": (code, CHECK_TEMPERATURES[1], "run"), "tau_trim": (code, TRIM_TEMPERATURE, "trim"),
              "tau_start": (START_CODE, TRIM_TEMPERATURE, "trim")}
    deck_of = {}
    for name, (c, t, supply) in points.items():
        deck_of.setdefault((c, t, float(supplies[supply]["SIGNOFF_VDD"])), name)
    run_decks(directory, {name: [ac_deck(supplies[points[name][2]], c, t, name, options) for options in OP_ATTEMPTS]
                          for (c, t, _), name in deck_of.items()})
    taus = {}
    for name, (c, t, supply) in points.items():
        deck = deck_of[(c, t, float(supplies[supply]["SIGNOFF_VDD"]))]
        taus[name] = ac_result(directory / f"{deck}.txt", (directory / f"{deck}.log").read_text(), t)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_vdd = {vdd:g}")
    print(f"ramp_runs = {sum(ramp_runs.values())}")
    print(f"count_up = {counts['up']}")
    print(f"count_down = {counts['down']}")
    print(f"start_up_mv = {1e3 * starts['up']:.2f}")
    print(f"start_down_mv = {1e3 * starts['down']:.2f}")
    print(f"tau_ramp_us = {1e6 * tau_ramp:.4f}")
    print(f"ramp_error_pct = {100 * (tau_ramp / taus['tau_start'] - 1):.3f}")
    for name, extremes in releases.items():
        for node, (low, high) in extremes.items():
            print(f"release_{name}_{node}_min_v = {low:.4f}")
            print(f"release_{name}_{node}_max_v = {high:.4f}")
    print(f"code = {code}")
    for name, tau in taus.items():
        print(f"{name}_us = {1e6 * tau:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"trim_supply_error_pct = {trim.tau_error_pct(taus['tau_trim']):.3f}")
    print(f"supply_shift_pct = {100 * (taus['tau'] / taus['tau_trim'] - 1):.3f}")
    print(f"tau_error_pct = {trim.tau_error_pct(taus['tau']):.3f}")
    print(f"tau_temp_residual_pct = {trim.worst_error_pct([taus['tau_cold'], taus['tau_hot']]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
