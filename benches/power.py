"""Analog and digital supply power of the whole modulator running at zero input."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun  # noqa: E402

NAMES = ("analog_uw", "digital_uw")


def power_deck(settings, max_step):
    body = (spicerun.ROOT / "benches" / "lib" / "power_run.spice").read_text()
    return spicerun.deck("kaskade-sdm power at zero input", settings, f".param max_step={max_step}\n{body}")


def main():
    settings = spicerun.environment()
    runs, cpu = {}, {}
    logs = spicerun.run_decks(settings["SIGNOFF_DIR"],
                              {"power": [power_deck(settings, step) for step in spicerun.MAX_STEPS]}, runs=runs,
                              cpu=cpu)
    result = spicerun.figures(logs["power"], NAMES)
    print(f"runs = {runs['power']}")
    print(f"cpu_s = {cpu['power']:.0f}")
    for name in NAMES:
        print(f"{name} = {result[name]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
