"""DC test of the whole modulator: +0.4 and -0.4 FS, each in its own ngspice run, side by side."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun  # noqa: E402

SIDES = {"plus": 0.4, "minus": -0.4}
CODE = 8
NAMES = ("mean_fs", "mean_error_fs", "swing_margin_mv", "points_per_clock")


def side_deck(settings, vin_fs, max_step):
    body = (spicerun.ROOT / "benches" / "lib" / "dc_side.spice").read_text()
    return spicerun.deck(f"kaskade-sdm dc at {vin_fs:+.1f} FS", settings,
                         f".param vin_fs={vin_fs} code={CODE} max_step={max_step}\n{body}")


def combine(results):
    """Worst error and least margin of the sides."""
    return {
        "mean_error_fs": max(result["mean_error_fs"] for result in results.values()),
        "swing_margin_mv": min(result["swing_margin_mv"] for result in results.values()),
    }


def main():
    results, runs = spicerun.run_sides(spicerun.environment(), "dc", side_deck, SIDES, NAMES)
    for name, result in results.items():
        print(f"mean_fs_{name} = {result['mean_fs']:.5f}")
        print(f"points_per_clock_{name} = {result['points_per_clock']:.1f}")
        print(f"runs_{name} = {runs[name]}")
    for name, value in combine(results).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
