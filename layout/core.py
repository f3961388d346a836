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
WELL_GAP = 5.0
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
        self.last = child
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
def snap(value, grid=0.01):
    return round(value / grid) * grid


def mos(sheet, row, y, x, kind, drain, gate, source, w, l):
    """One finger with its channel from about y to y + w: drain on the left, gate contact below."""
    box = sheet.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    # a narrow device's channel sits between wider contact heads, so the poly is taken from the cell itself
    poly = pya.DBox()
    for shape in sheet.last.shapes(sheet.layout.layer(*GATPOLY)).each():
        poly += shape.dbbox()
    poly = poly.moved(x, y)
    gate_x = snap(poly.center().x)
    contact_y = snap(poly.bottom - 0.3)
    sheet.box(GATPOLY, poly.left, contact_y, poly.right, poly.bottom + 0.01)
    sheet.via("GatPoly", "Metal1", gate_x, contact_y)
    sheet.box(METAL1, gate_x - 0.15, contact_y - 0.15, gate_x + 0.15, contact_y + 0.15)
    sheet.via("Metal1", "Metal2", gate_x, contact_y)
    sheet.pins.append((gate, gate_x, contact_y, (row, "gate")))
    middle = snap(y + max(w, 0.3) / 2)
    for net, strip in ((drain, x + 0.15), (source, poly.right + 0.19)):
        strip = snap(strip)
        sheet.box(METAL1, strip - 0.15, middle - 0.15, strip + 0.15, middle + 0.15)
        sheet.via("Metal1", "Metal2", strip, middle)
        sheet.pins.append((net, strip, middle, (row, "drain")))
    return box


def tap(sheet, row, y, x, kind, net):
    box = sheet.pcell(kind, {}, x, y)
    sheet.via("Metal1", "Metal2", x + 0.39, y + 0.39)
    sheet.pins.append((net, x + 0.39, y + 0.39, (row, "drain")))
    return box


def finger(devices, entry):
    """A row entry as one drawn finger: NAME, NAME/N for one of its N fingers of w/N, dummy:NAME/N for a dummy
    of that finger's size with every terminal on VSS, or 'dummy' for a short one."""
    if entry == "dummy":
        return ("nmos", "VSS", "VSS", "VSS", 1.0, 0.13)
    dummy = entry.startswith("dummy:")
    name, _, count = entry.removeprefix("dummy:").partition("/")
    model, (drain, gate, source, _bulk), size = devices[name]
    kind = "pmos" if model.endswith("pmos") else "nmos"
    if dummy:
        drain = gate = source = "VSS" if kind == "nmos" else "VDD"
    return (kind, drain, gate, source, size["w"] / int(count or 1), size["l"])


# Every active must lie within the kit's latch-up distance (20 um) of a substrate or well tie.
TIE_SPACING = 14.0


def mos_row(sheet, row, y, entries, devices, wells=()):
    """NMOS entries with ptaps, then each n-well's PMOS entries with ntaps to the well's net; returns the right
    edge. A tie is drawn at each end and wherever a device would end farther than TIE_SPACING from the last."""

    def group(x, entries, tie, net):
        boxes = [tap(sheet, row, y, x, tie, net)]
        x = boxes[-1].right + DEVICE_GAP
        last = boxes[-1].right
        for entry in entries:
            drawn = finger(devices, entry)
            if x + drawn[5] + 0.7 - last > TIE_SPACING and x > last + DEVICE_GAP:
                boxes.append(tap(sheet, row, y, x, tie, net))
                x = last = boxes[-1].right + DEVICE_GAP
                last -= DEVICE_GAP
            boxes.append(mos(sheet, row, y, x, *drawn))
            x = boxes[-1].right + DEVICE_GAP
        boxes.append(tap(sheet, row, y, x, tie, net))
        return boxes

    boxes = group(0.0, entries, "ptap1", "VSS") if entries else []
    x = boxes[-1].right + DEVICE_GAP if boxes else 0.0
    for well_net, entries in wells:
        x += WELL_GAP
        boxes = group(x, entries, "ntap1", well_net)
        top = max(box.top for box in boxes)
        # wide margins keep each tie's buried layer inside the one the kit's rules generate from the well
        sheet.box(NWELL, x - 1.5, y - 1.5, boxes[-1].right + 1.5, top + 0.3)
        x = boxes[-1].right + DEVICE_GAP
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


def resistor_pair(sheet, row, top, x, kind, w, length, first, second):
    """Two equal resistors, each two series units, in the order A B B A. A's units are joined at their bottoms
    by Metal2 over B's, B's by Metal1, so all four ends are at the top; first and second are (top, end) nets."""
    unit = length / 2
    pitch = w + 1.2
    y = top - unit - 0.43
    centres = [x + index * pitch + w / 2 for index in range(4)]
    for index in range(4):
        sheet.pcell(kind, {"w": f"{w}u", "l": f"{unit}u"}, x + index * pitch, y)
    bottom, upper = y - 0.28, y + unit + 0.28
    sheet.box(METAL1, centres[1] - w / 2 + 0.02, bottom - 0.13, centres[2] + w / 2 - 0.02, bottom + 0.13)
    for index in (0, 3):
        sheet.via("Metal1", "Metal2", centres[index], bottom)
    sheet.box(METAL2, centres[0], bottom - 0.1, centres[3], bottom + 0.1)
    for index, net in ((0, first[0]), (3, first[1]), (1, second[0]), (2, second[1])):
        sheet.via("Metal1", "Metal2", centres[index], upper)
        sheet.pins.append((net, centres[index], upper, (row, "drain")))
    return x + 4 * pitch


def capacitor(sheet, row, top, x, size, top_net, bottom_net):
    """cap_cmim with its plates brought out above: a TopMetal1 strap and a Metal5 tongue, each down to Metal2."""
    y = top - 3.0 - size
    sheet.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    plate = y + size
    strap, tongue = snap(x + 0.25 * size), snap(x + 0.75 * size)
    sheet.box(TOPMETAL1, strap - 1.0, plate - 1.0, strap + 1.0, plate + 4.0)
    sheet.box(METAL5, tongue - 0.5, plate, tongue + 0.5, plate + 3.6)
    for net, centre, top_layer in ((top_net, strap, "TopMetal1"), (bottom_net, tongue, "Metal5")):
        sheet.via("Metal2", top_layer, centre, plate + 3.2)
        # the stack's inner pads are below the Metal3 and Metal4 minimum area
        for layer in (METAL3, METAL4):
            sheet.box(layer, centre - 0.3, plate + 2.9, centre + 0.3, plate + 3.5)
        sheet.pins.append((net, centre, plate + 3.2, (row, "drain")))
    return x + size + 2.0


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
    analog = ["xmlp_bypass", "xmtail0", "xmtail1", "xmtail2", "xmtail3", "xmtail4", "xmtail5", "xmtail6", "xmtail7",
              "xmcas",
              # switch pair in common centroid between dummies
              "dummy", "xmswp/2", "xmswn/2", "xmswn/2", "xmswp/2", "dummy",
              "xmswt", "xmcb_copy", "xmcb_diode"]
    pmos = ["xmnorp_p1", "xmnorp_p2", "xmnorn_p1", "xmnorn_p2", "xmtrim_inv1p", "xmtrim_inv2p", "xmbyp_inv1p",
            "xmbyp_inv2p", "xmcb_p1", "xmcb_p2"]

    def passives(row, y):
        # resistors in 35 um units, hanging from the top of the row
        top = y + 60.0 + 3.0
        x = chain(sheet, row, top, 0.0, "rhigh", 0.5, 85, 2, "VBN", "gf") + 1.0
        x = chain(sheet, row, top, x, "rppd", 2, 210, 6, "tail_s", "VSS") + 1.0
        x = chain(sheet, row, top, x, "rppd", 1, 840, 24, "cb_s", "VSS") + 1.0
        x = chain(sheet, row, top, x, "rppd", 1, 840, 24, "cb_r", "VSS") + 1.0
        # the filter capacitor as four units, each under the kit's largest MIM device
        x += 2.0
        for _unit in range(4):
            x = capacitor(sheet, row, top, x, 60, "gf", "VSS")
        return 63.0

    def transistors(row, y):
        mos_row(sheet, row, y, logic + analog, devices, [("VDD", pmos)])
        return 4.0

    stack(sheet, [passives, transistors])
    wire(sheet, ["D", "DB", "TRIM_EN", "BYP", "VBN", "OUTP", "OUTN", "VDD", "VSS"])
    return sheet


# sdm_int1
def int1(layout):
    sheet = Sheet(layout, "sdm_int1")
    devices = schematic("sdm_int1")

    def pairs(*names, split=1):
        """Alternating fingers of matched devices, A B B A for two."""
        fingers = [f"{name}/{split}" if split > 1 else name for name in names]
        order = []
        for index in range(split):
            order += fingers if index % 2 == 0 else fingers[::-1]
        return order

    def interleaved(first, second):
        """Two lists of matched unit devices, alternating A B B A along the row."""
        order = []
        for index, pair in enumerate(zip(first, second)):
            order += pair if index % 2 == 0 else pair[::-1]
        return order

    def units(prefix, count, start=1):
        return [f"{prefix}{index}" for index in range(start, start + count)]

    def side(name):
        return devices[name][2]["w"]

    def passives(row, y):
        top = y + 84.0
        # the auxiliary drain reference's R1 and R2, matched, and its compensation first, next to the straps at
        # the left, so that R2T, VSD and VO have short tracks
        _model, (r1_top, r1_end, _bulk), size = devices["xrv1"]
        _model, (r2_top, r2_end, _bulk), _size = devices["xrv2"]
        x = resistor_pair(sheet, row, top, 0.0, "rhigh", size["w"], size["l"], (r1_top, r1_end),
                          (r2_top, r2_end)) + 1.0
        _model, (top_net, bottom_net), _size = devices["xcvo"]
        x = capacitor(sheet, row, top, x, side("xcvo"), top_net, bottom_net)
        # C1 as four units, A B B A, the second half with its plates swapped, so each output sees one bottom plate
        unit = snap(side("xc1a") / 2**0.5)
        for top_net, bottom_net in (("OUTP", "OUTN"), ("OUTN", "OUTP"), ("OUTN", "OUTP"), ("OUTP", "OUTN")):
            x = capacitor(sheet, row, top, x, unit, top_net, bottom_net)
        for name in ("xczp", "xczn", "xcgp", "xcgn", "xcgap", "xcgan"):
            _model, (top_net, bottom_net), _size = devices[name]
            x = capacitor(sheet, row, top, x, side(name), top_net, bottom_net)
        return 84.0

    rows = [
        # input pairs with dummies, cascodes, CMFB sense, switches and logic; bias and small PMOS
        (["dummy:xm1p/2"] + pairs("xm1p", "xm1n", split=2) + ["dummy:xm1p/2",
          "dummy:xm2p1"] + ["xm2p1", "xm2n1", "xm2n2", "xm2p2"] + ["dummy:xm2p1",
          "xmcp", "xmcn", "xmcap", "xmcan", "xmq1", "xmq2"] + pairs("xmsp", "xmsn") + ["xmrp", "xmrn",
          "xsrn", "xs1n", "xs2n", "xs3n", "xs4n", "xirb", "xidb", "xnab1", "xnab2", "xiab", "xnbb1", "xnbb2",
          "xibb"],
         [("VDD", ["xmbp1", "xmbp2", "xmbk", "xmcb", "xmsb", "xmrb", "xmps", "xmpr", "xsrp", "xs1p", "xs2p",
                   "xs3p", "xs4p", "xirt", "xidt", "xpab1", "xpab2", "xiat", "xpbb1", "xpbb2", "xibt"])]),
        # main regulation amplifiers' sinks and cascodes
        (interleaved(units("xmfp1_", 10, 0), units("xmfp2_", 10, 0)) + pairs("xmkp1", "xmkp2", split=2) + ["xmsbd"],
         []),
        (interleaved(units("xmfn1_", 10, 0), units("xmfn2_", 10, 0)) + pairs("xmkn1", "xmkn2", split=2)
         + pairs("xmfap1a", "xmfap2a") + ["xmfap1b", "xmfap2b", "xmkap1", "xmkap2"], []),
        # auxiliary sinks, bias and CMFB NMOS, amplifier input pairs in their own wells
        (pairs("xmfan1a", "xmfan2a") + ["xmfan1b", "xmfan2b", "xmkan1", "xmkan2", "xmb0", "xmb1", "xmb2",
          "xmbkd"] + pairs("xmbc", "xmcs", "xmcr", split=4),
         [("TP", pairs("xmap1", "xmap2", split=8)), ("TN", pairs("xman1", "xman2", split=8)),
          ("TAP", pairs("xmaap1", "xmaap2", split=2)),
          ("TAN", pairs("xmaan1", "xmaan2", split=2))]),
        # loads and their cascodes
        ([], [("VDD", pairs("xmlp", "xmln", split=8) + pairs("xmlkp1", "xmlkn1", split=4)
                + pairs("xmlkp2", "xmlkn2", split=4) + pairs("xmlkp3", "xmlkn3", split=4)
                + pairs("xmlkp4", "xmlkn4", split=4))]),
        # the auxiliary drain reference amplifier whole at the left end, where its nodes need no long tracks;
        # then the other amplifiers' mirrors, their tails, and all the mirror cascodes
        (pairs("xmfv1a", "xmfv2a") + ["xmfv1b", "xmfv2b", "xmkv1", "xmkv2"],
         [("VT", pairs("xmvf", "xmvr", split=2)),
          ("VDD", ["xmvt1", "xmvt2"] + pairs("xmmv1", "xmmv2") + ["xmva", "xmvb", "xmvac", "xmvbc"]
           + pairs("xmmp1", "xmmp2", split=2) + pairs("xmmn1", "xmmn2", split=2)
           + pairs("xmmap1", "xmmap2") + pairs("xmman1", "xmman2")
           + units("xmtp", 16) + units("xmtn", 16) + ["xmtap1", "xmtap2", "xmtan1", "xmtan2"])]),
        ([], [("VDD", pairs("xmqv1", "xmqv2", split=4)
                + pairs("xmqp1", "xmqp2", split=4) + pairs("xmqp3", "xmqp4", split=4)
                + pairs("xmqn1", "xmqn2", split=4) + pairs("xmqn3", "xmqn4", split=4)
                + pairs("xmqap1", "xmqap2", split=4) + pairs("xmqan1", "xmqan2", split=4))]),
    ]

    def transistors(entries, wells):
        def draw(row, y):
            mos_row(sheet, row, y, entries, devices, wells)
            tallest = [finger(devices, entry)[4] for entry in entries]
            tallest += [finger(devices, entry)[4] for _, group in wells for entry in group]
            return max(tallest) + 0.5
        return draw

    stack(sheet, [passives] + [transistors(*row) for row in rows])
    wire(sheet, ["VINP", "VINN", "OUTP", "OUTN", "VDS", "VS", "VOCM", "VTH", "VTL", "RST1", "TRST", "DIR", "IBN",
                 "VDD", "VSS"])
    return sheet


CELLS = {"sdm_dac1": dac1, "sdm_int1": int1}


def picture(folder, png):
    """Both cells side by side for the documents; this script generated doc/core_layout.png."""
    import klayout.lay as lay

    layout = pya.Layout()
    for name in CELLS:
        layout.read(str(folder / f"{name}.gds"))
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        cell = layout.cell(name)
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    combined = folder / "core_picture.gds"
    top.write(str(combined))

    view = lay.LayoutView()
    view.load_layout(str(combined))
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1000, 420)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("--png", help="also write a picture of the drawn cells here")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        draw(layout).cell.write(str(out / f"{name}.gds"))
    if args.png:
        picture(out, args.png)


if __name__ == "__main__":
    main()
