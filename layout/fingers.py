"""Merges the identical parallel fingers of an extracted netlist into one kit device with m = N."""

import argparse
import pathlib
import re
import sys

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[afpnumkg]?)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"value {text!r} not read")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


class Finger:
    def __init__(self, line):
        fields = line.split()
        if len(fields) < 8:
            raise NetlistError(f"device line not read: {line!r}")
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5].lower()
        self.parameters = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals or not key or not value:
                raise NetlistError(f"parameter {field!r} not read in {line!r}")
            self.parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.parameters:
                raise NetlistError(f"{key} missing in {line!r}")
            number(self.parameters[key])
        self.count = number(self.parameters.pop("m", "1"))
        if self.count <= 0 or self.count != int(self.count):
            raise NetlistError(f"m not a positive whole number in {line!r}")
        self.count = int(self.count)
        self.junctions = {key: number(self.parameters.pop(key, "0")) for key in JUNCTIONS}

    def key(self):
        """Equal for fingers that are one parallel device, whichever end is the drain."""
        others = tuple(sorted((key, number(value)) for key, value in self.parameters.items()))
        return self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others

    def oriented(self, drain, source):
        """The junctions with the drain at the given net."""
        if (self.drain, self.source) == (drain, source):
            return self.junctions
        return {SWAPPED[key]: value for key, value in self.junctions.items()}


def device_line(fingers):
    first = fingers[0]
    count = sum(finger.count for finger in fingers)
    totals = {key: 0.0 for key in JUNCTIONS}
    for finger in fingers:
        for key, value in finger.oriented(first.drain, first.source).items():
            totals[key] += finger.count * value
    parameters = [f"{key}={value}" for key, value in first.parameters.items()]
    parameters += [f"{key}={totals[key] / count:.6g}" for key in JUNCTIONS]
    if count > 1:
        parameters.append(f"m={count}")
    return " ".join([first.name, first.drain, first.gate, first.source, first.bulk, first.model] + parameters)


def merge_fingers(text):
    """The netlist with each group of parallel kit MOS fingers as one device at the place of its first finger,
    and the number of kit MOS lines before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    groups, places = {}, []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].lower() in KIT_MOS:
            finger = Finger(line)
            key = finger.key()
            if key not in groups:
                groups[key] = []
                places.append(key)
            groups[key].append(finger)
        elif fields and fields[0][0] in "Xx" and any(model in line.lower() for model in KIT_MOS):
            raise NetlistError(f"device line not read: {line!r}")
        else:
            places.append(line)
    merged = [device_line(groups[place]) if isinstance(place, tuple) else place for place in places]
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(merged) + "\n", before, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text, before, after = merge_fingers(args.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
    args.out.write_text(f"* {args.netlist.name} with parallel fingers merged, written by layout/fingers.py\n" + text)
    print(f"{args.out.name}: {before} kit MOS lines merged into {after} devices")


if __name__ == "__main__":
    main()
