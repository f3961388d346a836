"""Drawn core of kaskade-sdm from the kit's PCells: one GDS a cell, and the picture doc/core_layout.png."""

import argparse
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KIT)
sys.path.insert(0, str(KIT / "python"))
sys.path.insert(0, str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
GATPOLY, METAL1, METAL2, METAL3, NWELL = (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)
METAL4, METAL5, TOPMETAL1 = (50, 0), (67, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# wiring grid (um)
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.2
STUB_WIDTH = 0.2
DEVICE_GAP = 1.0
CHANNEL_GAP = 1.5


class Sheet:
    """One cell being drawn, with the pins that the bus wiring joins."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []          # (net, x, y, side): side "up" joins the upper channel, "down" the lower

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
        index = self.layout.layer(*METAL3_TEXT)
        self.cell.shapes(index).insert(pya.DText(net, pya.DTrans(x, y)))


# devices
def mos(sheet, kind, x, drain, gate, source, w, l):
    """One finger at x with its active from y = 0 to w; drain on the left strip, gate contact below."""
    box = sheet.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, 0.0)
    left = x + 0.15
    right = x + 0.34 + l + 0.26
    gate_x = x + 0.34 + l / 2

    # gate contact below the active
    sheet.box(GATPOLY, x + 0.34, -0.25, x + 0.34 + l, 0.0)
    sheet.via("GatPoly", "Metal1", gate_x, -0.36)
    sheet.box(METAL1, gate_x - 0.15, -0.51, gate_x + 0.15, -0.21)
    sheet.via("Metal1", "Metal2", gate_x, -0.36)
    sheet.pins.append((gate, gate_x, -0.36, "down"))

    # drain and source up
    for net, strip in ((drain, left), (source, right)):
        sheet.box(METAL1, strip - 0.15, w / 2 - 0.15, strip + 0.15, w / 2 + 0.15)
        sheet.via("Metal1", "Metal2", strip, w / 2)
        sheet.pins.append((net, strip, w / 2, "up"))
    return box


def tap(sheet, kind, net, x):
    box = sheet.pcell(kind, {}, x, 0.0)
    sheet.via("Metal1", "Metal2", x + 0.39, 0.39)
    sheet.pins.append((net, x + 0.39, 0.39, "up"))
    return box


def resistor(sheet, kind, x, top, w, l, top_net, bottom_net):
    """A straight bar hanging from y = top; its bottom end is brought up by a Metal2 line beside it."""
    y = top - l - 0.43
    sheet.pcell(kind, {"w": f"{w}u", "l": f"{l}u"}, x, y)
    centre = x + w / 2
    pads = {"top": y + l + 0.28, "bottom": y - 0.28}
    if top_net:
        sheet.via("Metal1", "Metal2", centre, pads["top"])
        sheet.pins.append((top_net, centre, pads["top"], "down"))
    if bottom_net:
        beside = x + w + 0.7
        sheet.via("Metal1", "Metal2", centre, pads["bottom"])
        sheet.box(METAL2, centre, pads["bottom"] - 0.1, beside + 0.1, pads["bottom"] + 0.1)
        sheet.pins.append((bottom_net, beside, pads["bottom"], "down"))
    return pads


def chain(sheet, kind, x, top, w, l, first, last, units):
    """Series units folded at their ends with Metal1, so both ends of the chain are at the top."""
    if units % 2:
        raise ValueError("a folded chain needs an even number of units")
    pitch = w + 1.2
    pads = []
    for unit in range(units):
        pads.append(resistor(sheet, kind, x + unit * pitch, top, w, l,
                             first if unit == 0 else (last if unit == units - 1 else None), None))
    for unit in range(units - 1):
        end = "bottom" if unit % 2 == 0 else "top"
        y = pads[unit][end]
        sheet.box(METAL1, x + unit * pitch + 0.02, y - 0.13, x + (unit + 1) * pitch + w - 0.02, y + 0.13)
    return x + units * pitch


def capacitor(sheet, x, top, size, top_net, bottom_net):
    """cap_cmim with its plates brought out above: TopMetal1 strap and a Metal5 tongue, each to Metal2."""
    y = top - 3.0 - size
    sheet.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    plate_top = y + size
    sheet.box(TOPMETAL1, x + 10.0, plate_top - 1.0, x + 12.0, plate_top + 4.0)
    sheet.via("Metal2", "TopMetal1", x + 11.0, plate_top + 3.2)
    sheet.pins.append((top_net, x + 11.0, plate_top + 3.2, "down"))
    sheet.box(METAL5, x + 30.0, plate_top, x + 31.0, plate_top + 3.6)
    sheet.via("Metal2", "Metal5", x + 30.5, plate_top + 3.2)
    sheet.pins.append((bottom_net, x + 30.5, plate_top + 3.2, "down"))

    # the stacks' inner pads are below the Metal3 and Metal4 minimum area
    for centre in (x + 11.0, x + 30.5):
        for layer in (METAL3, METAL4):
            sheet.box(layer, centre - 0.3, plate_top + 2.9, centre + 0.3, plate_top + 3.5)
    return x + size


def place_row(sheet, devices, x):
    """Devices left to right from x; returns the right edge and the PMOS span for the n-well."""
    well = []
    for device in devices:
        if device[0] in ("ptap1", "ntap1"):
            box = tap(sheet, device[0], device[1], x)
        else:
            box = mos(sheet, *device[:1], x, *device[1:])
        if device[0] in ("pmos", "ntap1"):
            well.append(box)
        x = box.right + DEVICE_GAP
    return x, well


# bus wiring
def wire(sheet, row_top, row_bottom, x_left):
    """Each net gets a Metal3 track in the channel above the row and one below, as its pins need; Metal2 stubs
    join pins to tracks, and a Metal2 strap left of the row joins a net's two tracks."""
    nets_up = list(dict.fromkeys(net for net, _, _, side in sheet.pins if side == "up"))
    nets_down = list(dict.fromkeys(net for net, _, _, side in sheet.pins if side == "down"))
    track_y = {}
    for index, net in enumerate(nets_up):
        track_y[(net, "up")] = row_top + CHANNEL_GAP + index * TRACK_PITCH
    for index, net in enumerate(nets_down):
        track_y[(net, "down")] = row_bottom - CHANNEL_GAP - index * TRACK_PITCH

    both = [net for net in nets_up if net in nets_down]
    strap_x = {net: x_left - (index + 1) * TRACK_PITCH for index, net in enumerate(both)}

    spans = {}
    for net, x, y, side in sheet.pins:
        ty = track_y[(net, side)]
        sheet.box(METAL2, x - STUB_WIDTH / 2, min(y, ty), x + STUB_WIDTH / 2, max(y, ty))
        sheet.via("Metal2", "Metal3", x, ty)
        spans.setdefault((net, side), []).append(x)
    for net, x in strap_x.items():
        for side in ("up", "down"):
            spans[(net, side)].append(x)
            sheet.via("Metal2", "Metal3", x, track_y[(net, side)])
        sheet.box(METAL2, x - STUB_WIDTH / 2, track_y[(net, "down")], x + STUB_WIDTH / 2, track_y[(net, "up")])
    for (net, side), xs in spans.items():
        y = track_y[(net, side)]
        # a one-pin track still needs the Metal3 minimum area
        right = max(max(xs) + 0.145, min(xs) + 0.8)
        sheet.box(METAL3, min(xs) - 0.145, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    return track_y, spans


# sdm_dac1
def dac1(layout):
    sheet = Sheet(layout, "sdm_dac1")
    nmos = [
        ("ptap1", "VSS"),
        ("nmos", "gp", "DB", "VSS", 0.5, 0.13),
        ("nmos", "gp", "TRIM_EN", "VSS", 0.5, 0.13),
        ("nmos", "gn", "D", "VSS", 0.5, 0.13),
        ("nmos", "gn", "TRIM_EN", "VSS", 0.5, 0.13),
        ("nmos", "trim_b", "TRIM_EN", "VSS", 0.5, 0.13),
        ("nmos", "gt", "trim_b", "VSS", 0.5, 0.13),
        ("nmos", "byp_b", "BYP", "VSS", 0.5, 0.13),
        ("nmos", "gb", "byp_b", "VSS", 0.5, 0.13),
        ("ptap1", "VSS"),
        ("nmos", "gf", "gb", "VBN", 1, 0.5),
        ("nmos", "tail_d", "gf", "tail_s", 1, 5),
        ("nmos", "tail_d", "gf", "tail_s", 1, 5),
        ("ptap1", "VSS"),
        ("nmos", "tail_d", "gf", "tail_s", 1, 5),
        ("nmos", "tail_d", "gf", "tail_s", 1, 5),
        ("nmos", "sw", "vcas", "tail_d", 4, 1),
        ("ptap1", "VSS"),
        # switch pair in common centroid, dummies at both ends
        ("nmos", "VSS", "VSS", "VSS", 1, 0.13),
        ("nmos", "OUTP", "gp", "sw", 1, 0.13),
        ("nmos", "OUTN", "gn", "sw", 1, 0.13),
        ("nmos", "OUTN", "gn", "sw", 1, 0.13),
        ("nmos", "OUTP", "gp", "sw", 1, 0.13),
        ("nmos", "VSS", "VSS", "VSS", 1, 0.13),
        ("nmos", "VDD", "gt", "sw", 2, 0.13),
        ("ptap1", "VSS"),
        ("nmos", "cb_d", "gf", "cb_s", 1, 5),
        ("nmos", "vcas", "vcas", "cb_r", 0.3, 10),
        ("ptap1", "VSS"),
    ]
    pmos = [
        ("ntap1", "VDD"),
        ("pmos", "norp_m", "DB", "VDD", 1, 0.13),
        ("pmos", "gp", "TRIM_EN", "norp_m", 1, 0.13),
        ("pmos", "norn_m", "D", "VDD", 1, 0.13),
        ("pmos", "gn", "TRIM_EN", "norn_m", 1, 0.13),
        ("pmos", "trim_b", "TRIM_EN", "VDD", 1, 0.13),
        ("pmos", "gt", "trim_b", "VDD", 1, 0.13),
        ("pmos", "byp_b", "BYP", "VDD", 1, 0.13),
        ("pmos", "gb", "byp_b", "VDD", 1, 0.13),
        ("pmos", "cb_d", "cb_d", "VDD", 1, 4),
        ("pmos", "vcas", "cb_d", "VDD", 1, 4),
        ("ntap1", "VDD"),
    ]
    x_left = 0.0
    x, _ = place_row(sheet, nmos, x_left)
    x, well = place_row(sheet, pmos, x + 1.0)
    well_box = well[0]
    for box in well[1:]:
        well_box = well_box + box
    sheet.box(NWELL, well_box.left - 0.3, well_box.bottom - 0.3, well_box.right + 0.3, well_box.top + 0.3)

    # passives under the lower channel, right of the row's gate stubs
    row_bottom = -0.8
    passive_nets = ["VBN", "gf", "tail_s", "VSS", "cb_s", "cb_r"]
    nets_down = set(net for net, _, _, side in sheet.pins if side == "down") | set(passive_nets)
    top = row_bottom - CHANNEL_GAP - len(nets_down) * TRACK_PITCH - 2.0
    x += 2.0
    # resistors as 35 um units, which the schematic's 210 um bars make whole
    x = chain(sheet, "rhigh", x, top, 0.5, 42.5, "VBN", "gf", 2) + 1.0
    x = chain(sheet, "rppd", x, top, 1, 35, "tail_s", "VSS", 6) + 1.0
    x = chain(sheet, "rppd", x, top, 1, 35, "cb_s", "VSS", 24) + 1.0
    x = chain(sheet, "rppd", x, top, 1, 35, "cb_r", "VSS", 24) + 1.0
    capacitor(sheet, x + 3.0, top, 60, "gf", "VSS")

    track_y, spans = wire(sheet, 4.5, row_bottom, x_left)
    for net in ("D", "DB", "TRIM_EN", "BYP", "VBN", "OUTP", "OUTN", "VDD", "VSS"):
        side = "up" if (net, "up") in spans else "down"
        sheet.label(net, min(spans[(net, side)]), track_y[(net, side)])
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
