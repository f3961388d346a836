"""Drawn core of kaskade-sdm from the kit's PCells: one GDS a cell, and the picture doc/core_layout.png."""

import argparse
import os
import pathlib
import re
import sys

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KIT)
sys.path.insert(0, str(KIT / "python"))
sys.path.insert(0, str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parents[1]

# layers
GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL = (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0)
TOPMETAL1 = (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# grid (um)
PITCH = 0.6
WIRE = 0.2
DEVICE_GAP = 1.0
WELL_GAP = 3.0
CHANNEL_GAP = 1.5


def schematic(cell):
    """The devices of a block's subcircuit: name -> (model, nets, {parameter: um})."""
    devices = {}
    inside = False
    for line in (ROOT / "blocks" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            sizes = {key: float(re.sub("u$", "", value)) for key, value in params.items() if key in ("w", "l")}
            devices[words[0]] = (nets[-1], nets[:-1], sizes)
    return devices


class Sheet:
    """One cell being drawn; pins are joined by Metal3 tracks in channels, one track a net in each channel."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []          # (net, x, y, channel)
        self.channels = {}      # channel -> (y of its first track, +1 upward or -1 downward)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        child = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))
        return child.dbbox().moved(x, y)

    def via(self, bottom, top, x, y):
        return self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)

    def label(self, net, x, y):
        self.box(METAL3_PIN, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layout.layer(*METAL3_TEXT)).insert(pya.DText(net, pya.DTrans(x, y)))

    def nets(self, channel):
        return list(dict.fromkeys(net for net, _, _, where in self.pins if where == channel))

    def height(self, channel):
        return CHANNEL_GAP + len(self.nets(channel)) * PITCH


# devices
def mos(sheet, row, y, x, kind, drain, gate, source, w, l):
    """One finger with its active from y to y + w: drain on the left, gate contact below."""
    box = sheet.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    gate_x = x + 0.34 + l / 2
    sheet.box(GATPOLY, x + 0.34, y - 0.25, x + 0.34 + l, y)
    sheet.via("GatPoly", "Metal1", gate_x, y - 0.36)
    sheet.box(METAL1, gate_x - 0.15, y - 0.51, gate_x + 0.15, y - 0.21)
    sheet.via("Metal1", "Metal2", gate_x, y - 0.36)
    sheet.pins.append((gate, gate_x, y - 0.36, (row, "gate")))
    for net, strip in ((drain, x + 0.15), (source, x + 0.53 + l)):
        sheet.box(METAL1, strip - 0.15, y + w / 2 - 0.15, strip + 0.15, y + w / 2 + 0.15)
        sheet.via("Metal1", "Metal2", strip, y + w / 2)
        sheet.pins.append((net, strip, y + w / 2, (row, "drain")))
    return box


def tap(sheet, row, y, x, kind, net):
    box = sheet.pcell(kind, {}, x, y)
    sheet.via("Metal1", "Metal2", x + 0.39, y + 0.39)
    sheet.pins.append((net, x + 0.39, y + 0.39, (row, "drain")))
    return box


def finger(devices, entry):
    """A row entry as one drawn finger: a device name, name/N for one of its N fingers of w/N, or 'dummy'."""
    if entry == "dummy":
        return ("nmos", "VSS", "VSS", "VSS", 1.0, 0.13)
    name, _, count = entry.partition("/")
    model, (drain, gate, source, _bulk), size = devices[name]
    kind = "pmos" if model.endswith("pmos") else "nmos"
    return (kind, drain, gate, source, size["w"] / int(count or 1), size["l"])


def mos_row(sheet, row, y, entries, devices, wells):
    """NMOS entries, then each n-well's PMOS entries with ntaps to the well's net; returns the right edge.

    An ntap opens each well, follows every fourth PMOS and closes it, which keeps every PMOS within the kit's
    latch-up distance of a tie.
    """
    x = 0.0
    for entry in entries:
        if entry == "ptap":
            box = tap(sheet, row, y, x, "ptap1", "VSS")
        else:
            box = mos(sheet, row, y, x, *finger(devices, entry))
        x = box.right + DEVICE_GAP
    for well_net, entries in wells:
        x += WELL_GAP
        start = x
        boxes = []
        for index, entry in enumerate(entries):
            if index % 4 == 0:
                boxes.append(tap(sheet, row, y, x, "ntap1", well_net))
                x = boxes[-1].right + DEVICE_GAP
            boxes.append(mos(sheet, row, y, x, *finger(devices, entry)))
            x = boxes[-1].right + DEVICE_GAP
        boxes.append(tap(sheet, row, y, x, "ntap1", well_net))
        x = boxes[-1].right + DEVICE_GAP
        top = max(box.top for box in boxes)
        sheet.box(NWELL, start - 0.3, y - 0.7, x - DEVICE_GAP + 0.3, top + 0.3)
    return x


# passives
def chain(sheet, row, top, x, kind, w, length, units, first, last):
    """A resistor of the given length as series units folded at their ends, both ends at the top."""
    if units % 2:
        raise ValueError("a folded chain needs an even number of units")
    unit = length / units
    pitch = w + 1.2
    ends = []
    for index in range(units):
        y = top - unit - 0.43
        sheet.pcell(kind, {"w": f"{w}u", "l": f"{unit}u"}, x + index * pitch, y)
        ends.append({"top": y + unit + 0.28, "bottom": y - 0.28})
    for index in range(units - 1):
        y = ends[index]["bottom" if index % 2 == 0 else "top"]
        sheet.box(METAL1, x + index * pitch + 0.02, y - 0.13, x + (index + 1) * pitch + w - 0.02, y + 0.13)
    for index, net in ((0, first), (units - 1, last)):
        centre = x + index * pitch + w / 2
        sheet.via("Metal1", "Metal2", centre, ends[index]["top"])
        sheet.pins.append((net, centre, ends[index]["top"], (row, "drain")))
    return x + units * pitch


def capacitor(sheet, row, top, x, size, top_net, bottom_net):
    """cap_cmim with its plates brought out above: a TopMetal1 strap and a Metal5 tongue, each down to Metal2."""
    y = top - 3.0 - size
    sheet.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    plate = y + size
    sheet.box(TOPMETAL1, x + size / 2 - 6.0, plate - 1.0, x + size / 2 - 4.0, plate + 4.0)
    sheet.box(METAL5, x + size / 2 + 4.0, plate, x + size / 2 + 5.0, plate + 3.6)
    for net, centre, top_layer in ((top_net, x + size / 2 - 5.0, "TopMetal1"), (bottom_net, x + size / 2 + 4.5, "Metal5")):
        sheet.via("Metal2", top_layer, centre, plate + 3.2)
        # the stack's inner pads are below the Metal3 and Metal4 minimum area
        for layer in (METAL3, METAL4):
            sheet.box(layer, centre - 0.3, plate + 2.9, centre + 0.3, plate + 3.5)
        sheet.pins.append((net, centre, plate + 3.2, (row, "drain")))
    return x + size + 1.0


# wiring
def wire(sheet, ports):
    """Metal2 stubs from pins to their net's track in the pin's channel; a Metal2 strap left of everything joins
    the tracks of a net that is in more than one channel. Ports are labelled at a track's left end."""
    track_y = {}
    for channel, (start, sense) in sheet.channels.items():
        for index, net in enumerate(sheet.nets(channel)):
            track_y[(net, channel)] = start + sense * index * PITCH
    spans = {}
    for net, x, y, channel in sheet.pins:
        ty = track_y[(net, channel)]
        sheet.box(METAL2, x - WIRE / 2, min(y, ty), x + WIRE / 2, max(y, ty))
        sheet.via("Metal2", "Metal3", x, ty)
        spans.setdefault((net, channel), []).append(x)

    nets = list(dict.fromkeys(net for net, _ in track_y))
    shared = [net for net in nets if sum(1 for other, _ in track_y if other == net) > 1]
    for index, net in enumerate(shared):
        x = -2.0 - index * PITCH
        ys = [y for (other, _), y in track_y.items() if other == net]
        sheet.box(METAL2, x - WIRE / 2, min(ys), x + WIRE / 2, max(ys))
        for (other, channel), y in track_y.items():
            if other == net:
                sheet.via("Metal2", "Metal3", x, y)
                spans[(net, channel)].append(x)

    for (net, channel), xs in spans.items():
        y = track_y[(net, channel)]
        # a one-pin track still needs the Metal3 minimum area
        sheet.box(METAL3, min(xs) - 0.145, y - WIRE / 2, max(max(xs) + 0.145, min(xs) + 0.8), y + WIRE / 2)
    for net in ports:
        channel = next(channel for other, channel in track_y if other == net)
        sheet.label(net, min(spans[(net, channel)]), track_y[(net, channel)])


def stack(sheet, rows):
    """Rows bottom to top, each a function drawing at a y; channels are sized from the pins each row makes.

    A row is drawn once at y = 0 to learn its pins, then the sheet is cleared and every row drawn at its place.
    """
    heights = []
    for index, draw in enumerate(rows):
        sheet.pins = []
        top = draw(index, 0.0)
        heights.append((top, sheet.height((index, "gate")), sheet.height((index, "drain"))))
    sheet.cell.clear()
    sheet.pins = []
    y = 0.0
    for index, (draw, (top, gate, drain)) in enumerate(zip(rows, heights)):
        y += gate
        draw(index, y)
        sheet.channels[(index, "gate")] = (y - CHANNEL_GAP, -1)
        sheet.channels[(index, "drain")] = (y + top + CHANNEL_GAP, +1)
        y += top + drain + CHANNEL_GAP


# sdm_dac1
def dac1(layout):
    sheet = Sheet(layout, "sdm_dac1")
    devices = schematic("sdm_dac1")
    logic = ["xmnorp_n1", "xmnorp_n2", "xmnorn_n1", "xmnorn_n2", "xmtrim_inv1n", "xmtrim_inv2n", "xmbyp_inv1n",
             "xmbyp_inv2n"]
    analog = ["xmlp_bypass", "xmtail0", "xmtail1", "ptap", "xmtail2", "xmtail3", "xmcas", "ptap",
              # switch pair in common centroid between dummies
              "dummy", "xmswp/2", "xmswn/2", "xmswn/2", "xmswp/2", "dummy",
              "xmswt", "ptap", "xmcb_copy", "xmcb_diode", "ptap"]
    pmos = ["xmnorp_p1", "xmnorp_p2", "xmnorn_p1", "xmnorn_p2", "xmtrim_inv1p", "xmtrim_inv2p", "xmbyp_inv1p",
            "xmbyp_inv2p", "xmcb_p1", "xmcb_p2"]

    def passives(row, y):
        # resistors in 35 um units, hanging from the top of the row
        top = y + 60.0 + 3.0
        x = chain(sheet, row, top, 0.0, "rhigh", 0.5, 85, 2, "VBN", "gf") + 1.0
        x = chain(sheet, row, top, x, "rppd", 1, 210, 6, "tail_s", "VSS") + 1.0
        x = chain(sheet, row, top, x, "rppd", 1, 840, 24, "cb_s", "VSS") + 1.0
        x = chain(sheet, row, top, x, "rppd", 1, 840, 24, "cb_r", "VSS") + 1.0
        capacitor(sheet, row, top, x + 2.0, 60, "gf", "VSS")
        return 63.0

    def transistors(row, y):
        mos_row(sheet, row, y, ["ptap"] + logic + ["ptap"] + analog, devices, [("VDD", pmos)])
        return 4.0

    stack(sheet, [passives, transistors])
    wire(sheet, ["D", "DB", "TRIM_EN", "BYP", "VBN", "OUTP", "OUTN", "VDD", "VSS"])
    return sheet


CELLS = {"sdm_dac1": dac1}


def picture(gds, png):
    """A picture of the drawn cell for the documents; this script generated doc/core_layout.png."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 420)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("--png", help="also write a picture of sdm_dac1 here")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        draw(layout).cell.write(str(out / f"{name}.gds"))
    if args.png:
        picture(out / "sdm_dac1.gds", args.png)


if __name__ == "__main__":
    main()
