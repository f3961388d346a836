"""Moves the small coupling capacitors of an extracted netlist to ground, at both of their ends."""

import argparse
import pathlib
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpna]?)$")


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"capacitor value {text!r} not read")
    return float(match.group(1)) * SCALE[match.group(2)]


def ground_couplings(text, ground, threshold):
    """The netlist with every capacitor under threshold between two other nets replaced by one capacitor to ground
    per net, which keeps each net's total capacitance."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError(f"expected one subcircuit, found {len(ends)} .ends lines")
    kept, lumped = [], {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"capacitor line not read: {line!r}")
            _, first, second, value = fields
            capacitance = farads(value)
            if capacitance < threshold and ground not in (first, second):
                for net in (first, second):
                    lumped[net] = lumped.get(net, 0.0) + capacitance
                continue
        kept.append(line)
    end = next(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    grounded = [f"Cg{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(sorted(lumped.items()))]
    return "\n".join(kept[:end] + grounded + kept[end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--threshold-ff", type=float, default=1.0)
    args = parser.parse_args()
    try:
        text = ground_couplings(args.netlist.read_text(), args.ground, args.threshold_ff * 1e-15)
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        sys.exit(1)
    args.out.write_text(f"* {args.netlist.name} with coupling capacitors under {args.threshold_ff:g} fF grounded, "
                        f"written by layout/couplings.py\n" + text)


if __name__ == "__main__":
    main()
