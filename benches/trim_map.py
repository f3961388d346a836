"""g1 of the int1 composite cell at every trim code, against the map that the trim procedure uses.

With KASKADE_TRIM_MAP set to a path (make trim-map, at tt), the bench also writes the map there.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

from kaskade import spicerun, trim  # noqa: E402
from kaskade.spicerun import BenchError  # noqa: E402

# the trim ramp's input, VREF/16 differential
STEP = 0.5 / 32


def map_deck(settings):
    vdd = float(settings["SIGNOFF_VDD"])
    sweeps = []
    for code in trim.CODES:
        sweeps.append(f"""{spicerun.code_alters(code, vdd)}
dc vstep {-STEP} {STEP} {2 * STEP}
let g = ((i(vhn)[1] - i(vhp)[1]) - (i(vhn)[0] - i(vhp)[0]))/(4*{STEP})*1e6
echo "g_code{code}_us = $&g"
""")
    return spicerun.deck("int1 composite g1 at every trim code", settings, f"""\
.include $ROOT/benches/lib/int1_cell.spice

* the trim input
vstep vind 0 0

.control
{"".join(sweeps)}.endc
.end""")


def write_map(path, gains):
    lines = ["# g1 of the int1 composite cell (main pair and auxiliary pair) at 27 C, tt, 1.2 V, for each trim code,",
             "# over that at code 8. Written by benches/trim_map.py (make trim-map); do not edit by hand.",
             "code,g_us,ratio"]
    lines += [f"{code},{gains[code]:.5f},{gains[code] / gains[8]:.6f}" for code in trim.CODES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    settings = spicerun.environment()
    log = spicerun.run_decks(settings["SIGNOFF_DIR"], {"trim_map": map_deck(settings)})["trim_map"]
    gains = spicerun.figures(log, [f"g_code{code}_us" for code in trim.CODES])
    gains = {code: gains[f"g_code{code}_us"] for code in trim.CODES}
    if not all(gain > 0 for gain in gains.values()):
        raise BenchError("a code gave no transconductance")

    # measured ratio against the committed map and against the V_DS ratio that the plain pair followed
    worst_map = max(abs(gains[code] / gains[8] / trim.gain_scale(code) - 1) for code in trim.CODES)
    worst_vds = max(abs(gains[code] / gains[8] / (trim.vds_scale(code) / trim.vds_scale(8)) - 1) for code in trim.CODES)
    for code in trim.CODES:
        print(f"g_code{code}_us = {gains[code]:.5f}")
    print(f"vds_ratio_error_pct = {100 * worst_vds:.3f}")
    print(f"map_error_pct = {100 * worst_map:.3f}")

    target = os.environ.get("KASKADE_TRIM_MAP")
    if target:
        write_map(target, gains)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_map: {error}", file=sys.stderr)
        sys.exit(1)
