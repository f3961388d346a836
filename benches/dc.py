"""DC test of the whole modulator: +0.4 and -0.4 FS, each in its own ngspice run, side by side."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun  # noqa: E402

SIDES = {"plus": 0.4, "minus": -0.4}
CODE = 8
NAMES = ("mean_fs", "mean_error_fs", "swing_margin_mv", "points_per_clock")

# ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices, and xtrtol sets it back to 7, which takes
# about 40 % of the time points away; make dc-xtrtol compares the two settings (design notes, "xtrtol on the DC
# decks").
XTRTOL = 7
COMPARED = (7, 1)
COLUMNS = ("mean_fs", "swing_margin_mv", "points_per_clock", "cpu_s", "runs")
ONE_BIT_FS = 2 / 256


# On the extraction with int1's V_SD reference drawn at the rows' left ends, the -0.4 FS deck at fast_hot stalled
# at the controller's first output event (1 ns) at every maximum step, with ngspice's note that d_cosim scheduled an
# output at a negative delay. 1e-14 S from every node to ground (6 fA at 0.6 V) took all six decks past it.
RSHUNT = ".options rshunt=1e14"


def side_deck(settings, vin_fs, max_step, xtrtol=XTRTOL):
    body = (spicerun.ROOT / "benches" / "lib" / "dc_side.spice").read_text()
    return spicerun.deck(f"kaskade-sdm dc at {vin_fs:+.1f} FS", settings,
                         f".param vin_fs={vin_fs} code={CODE} max_step={max_step}\n"
                         f".options xtrtol={xtrtol}\n{RSHUNT}\n{body}")


def combine(results):
    """Worst error and least margin of the sides."""
    return {
        "mean_error_fs": max(result["mean_error_fs"] for result in results.values()),
        "swing_margin_mv": min(result["swing_margin_mv"] for result in results.values()),
    }


def bench():
    cpu = {}
    results, runs = spicerun.run_sides(spicerun.environment(), "dc", side_deck, SIDES, NAMES, cpu=cpu)
    for name, result in results.items():
        print(f"mean_fs_{name} = {result['mean_fs']:.5f}")
        print(f"points_per_clock_{name} = {result['points_per_clock']:.1f}")
        print(f"runs_{name} = {runs[name]}")
        print(f"cpu_s_{name} = {cpu[name]:.0f}")
    for name, value in combine(results).items():
        print(f"{name} = {value:.5g}")


def compare(parallel):
    """Both sides at each of the compared trtol settings, printed deck by deck, and the largest shift of a mean
    from the first setting's."""
    settings = spicerun.environment()
    decks = {f"dc_{side}_trtol{xtrtol}": [side_deck(settings, value, step, xtrtol) for step in spicerun.MAX_STEPS]
             for xtrtol in COMPARED for side, value in SIDES.items()}
    runs, cpu = {}, {}
    logs = spicerun.run_decks(settings["SIGNOFF_DIR"], decks, parallel=parallel, runs=runs, cpu=cpu)
    rows = {}
    for name, log in logs.items():
        rows[name] = dict(spicerun.figures(log, NAMES), cpu_s=cpu[name], runs=runs[name])
        for column in COLUMNS:
            print(f"{column}_{name.removeprefix('dc_')} = {rows[name][column]:.6g}")
    print(f"mean_shift_fs = {mean_shift(rows):.6g}")


def mean_shift(rows):
    """Largest difference of a side's mean between the compared settings."""
    first, *others = COMPARED
    return max(abs(rows[f"dc_{side}_trtol{first}"]["mean_fs"] - rows[f"dc_{side}_trtol{other}"]["mean_fs"])
               for side in SIDES for other in others)


def table(folder):
    """A Markdown table of the comparison's logs under folder, one line per corner and side."""
    logs = sorted(pathlib.Path(folder).glob("spec/*/*/command.log"))
    if not logs:
        raise spicerun.BenchError(f"no comparison logs under {folder}")
    header = ["Corner", "Side"] + [f"{column} trtol {xtrtol}" for column in COLUMNS for xtrtol in COMPARED]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for log in logs:
        names = [f"{column}_{side}_trtol{xtrtol}" for side in SIDES for column in COLUMNS for xtrtol in COMPARED]
        values = spicerun.figures(log.read_text(), names)
        for side in SIDES:
            cells = [f"{values[f'{column}_{side}_trtol{xtrtol}']:.6g}" for column in COLUMNS for xtrtol in COMPARED]
            lines.append("| " + " | ".join([log.parent.name, side] + cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", action="store_true", help="run both sides at xtrtol=7 and at trtol 1")
    parser.add_argument("--parallel", type=int, default=1, help="decks at once in --compare")
    parser.add_argument("--table", type=pathlib.Path, help="print the comparison's table from this run folder")
    args = parser.parse_args()
    if args.table:
        print(table(args.table))
    elif args.compare:
        compare(args.parallel)
    else:
        bench()


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
