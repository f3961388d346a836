"""DC test of the whole modulator straight after a code set in trim mode: +0.4 and -0.4 FS side by side."""

import importlib.util
import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun  # noqa: E402

spec = importlib.util.spec_from_file_location("dc_bench", pathlib.Path(__file__).with_name("dc.py"))
dc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_bench)

SIDES = {"plus": 0.4, "minus": -0.4}
T_CLOCK = 781.25e-9

# pin changes, in clocks, a quarter clock ahead of a rising edge
RESET_RELEASE = 2.25
TRIM_RISE = 140.25
CODE_CHANGE = 150.25
TRIM_FALL = 166.25
START_CODE = 8
TRIM_CODE = 12

# Two synchroniser edges and the 128-clock hold come after TRIM falls, then the DC test's 16-clock start and
# 256-bit window. The run stops a few clocks after the last bit.
HOLD_CLOCKS = 128
SYNC_CLOCKS = 2
START_CLOCKS = 16
WINDOW_BITS = 256
STOP_CLOCKS = math.ceil(TRIM_FALL) + SYNC_CLOCKS + HOLD_CLOCKS + 2 + START_CLOCKS + WINDOW_BITS + 8

EVENTS = ("first_release", "trim_rise", "code_load", "trim_fall", "release")
LEVELS = ("tco0_v", "tco1_v", "tco2_v", "tco3_v")
NAMES = ("mean_fs", "mean_error_fs", "swing_margin_mv", "points_per_clock") + EVENTS + LEVELS


def step_source(name, nodes, start, changes, edge=2e-9):
    """A source at level start that steps to each (time, level) of changes."""
    if not changes:
        return f"{name} {nodes} {start:g}"
    points = [f"0 {start:g}"]
    level = start
    for time, new in changes:
        points.append(f"{time:.6e} {level:g}")
        points.append(f"{time + edge:.6e} {new:g}")
        level = new
    return f"{name} {nodes} pwl({' '.join(points)})"


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is not a 4-bit code")
    return [(code >> bit) & 1 for bit in range(4)]


def stimulus(vdd):
    """Reset release, TRIM high and low, and the code pins going from START_CODE to TRIM_CODE while TRIM is high."""
    lines = [step_source("vrstn", "rstn_src 0", 0.0, [(RESET_RELEASE * T_CLOCK, vdd)]),
             step_source("vtrim", "trim_src 0", 0.0, [(TRIM_RISE * T_CLOCK, vdd), (TRIM_FALL * T_CLOCK, 0.0)])]
    for bit, (start, new) in enumerate(zip(code_bits(START_CODE), code_bits(TRIM_CODE))):
        changes = [(CODE_CHANGE * T_CLOCK, vdd * new)] if new != start else []
        lines.append(step_source(f"vtc{bit}", f"tc{bit}_pin 0", vdd * start, changes))
    return "\n".join(lines)


def side_deck(settings, vin_fs, max_step):
    vdd = float(settings["SIGNOFF_VDD"])
    body = (spicerun.ROOT / "benches" / "lib" / "trim_exit_side.spice").read_text()
    return spicerun.deck(f"kaskade-sdm dc after a trim-mode code set, {vin_fs:+.1f} FS", settings,
                         f".param vin_fs={vin_fs} max_step={max_step} tstop={STOP_CLOCKS * T_CLOCK:.6e}\n"
                         f"{stimulus(vdd)}\n{body}")


def window_code(levels, vdd):
    """The code on TC0..TC3 at the release, each level clear of the middle third of the supply."""
    code = 0
    for bit in range(4):
        level = levels[f"tco{bit}_v"]
        if vdd / 3 < level < 2 * vdd / 3:
            raise spicerun.BenchError(f"tco{bit} is at {level:.3g} V at the release, neither low nor high")
        code |= (level > vdd / 2) << bit
    return code


def sequence_errors(result, vdd):
    """What went other than planned in the logic's sequence of one side; empty when it ran as planned."""
    clocks = {name: result[name] / T_CLOCK for name in EVENTS}
    errors = []
    if not clocks["first_release"] < clocks["trim_rise"] < clocks["code_load"] < clocks["trim_fall"] < \
            clocks["release"]:
        errors.append("events out of order: " + ", ".join(f"{name} {clocks[name]:.1f}" for name in EVENTS))
    if not RESET_RELEASE + HOLD_CLOCKS < clocks["first_release"] < RESET_RELEASE + HOLD_CLOCKS + 4:
        errors.append(f"the hold after reset ended at clock {clocks['first_release']:.1f}")
    if not TRIM_RISE < clocks["trim_rise"] < TRIM_RISE + 4:
        errors.append(f"trim mode began at clock {clocks['trim_rise']:.1f}")
    if not CODE_CHANGE < clocks["code_load"] < CODE_CHANGE + 5:
        errors.append(f"the code loaded at clock {clocks['code_load']:.1f}")
    if not TRIM_FALL < clocks["trim_fall"] < TRIM_FALL + 4:
        errors.append(f"trim mode ended at clock {clocks['trim_fall']:.1f}")
    hold = clocks["release"] - clocks["trim_fall"]
    if not HOLD_CLOCKS - 1 < hold < HOLD_CLOCKS + 2:
        errors.append(f"the hold after trim mode took {hold:.1f} clocks")
    last_bit = math.floor(clocks["release"]) + 2 + START_CLOCKS + WINDOW_BITS - 1
    if last_bit > STOP_CLOCKS:
        errors.append(f"the window ends at clock {last_bit}, after the run's {STOP_CLOCKS}")
    code = window_code(result, vdd)
    if code != TRIM_CODE:
        errors.append(f"code {code} at the release, not {TRIM_CODE}")
    return errors


def main():
    settings = spicerun.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    results, runs = spicerun.run_sides(settings, "trim_exit", side_deck, SIDES, NAMES)
    for name, result in results.items():
        errors = sequence_errors(result, vdd)
        if errors:
            raise spicerun.BenchError(f"trim_exit_{name}: " + "; ".join(errors))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, result in results.items():
        print(f"mean_fs_{name} = {result['mean_fs']:.5f}")
        print(f"points_per_clock_{name} = {result['points_per_clock']:.1f}")
        print(f"release_clock_{name} = {result['release'] / T_CLOCK:.2f}")
        print(f"runs_{name} = {runs[name]}")
    print(f"code = {window_code(results['plus'], vdd)}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    for name, value in dc_bench.combine(results).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as error:
        print(f"trim_exit: {error}", file=sys.stderr)
        sys.exit(1)
