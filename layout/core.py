# Lithe-Wake drawn core

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Device sizes, equal to spice/lna.spice and spice/detector.spice. The floorplans below are
# spaced for these sizes, so a wider device needs its row respaced.
SIZES = {
    "lna.diode": "nmos w=2.2u l=0.13u ng=1",
    "lna.cs": "nmos w=80u l=0.13u ng=16",
    "lna.cg": "nmos w=20u l=0.13u ng=4",
    "lna.cas_diode": "nmos w=1u l=0.5u ng=1",
    "lna.bias_res": "rppd w=0.5u l=100u b=0",
    "lna.load": "rppd w=2u l=12u b=0",
    "lna.decouple": "cmim w=20u l=20u",
    "detector.follower": "pmos w=25u l=1u ng=5",
    "detector.source": "pmos w=5u l=4u ng=1",
    "detector.source_diode": "pmos w=10u l=4u ng=1",
    "detector.hold": "cmim w=14u l=14u",
    "detector.out_res": "rppd w=0.5u l=40u b=0",
    "detector.lp_res": "rppd w=0.5u l=40u b=0",
    "detector.lp_vdd": "cmim w=10u l=10u",
    "detector.lp_vss": "cmim w=5u l=5u",
    "tap": "ptap1 w=1u l=1u",
    # ntap1 carries nBuLay, which must be 1 um wide (NBL.a)
    "well_tap": "ntap1 w=1u l=1u",
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN = 2
TEXT = 25


def parse(size):
    kind, *fields = size.split()
    return kind, dict(field.split("=") for field in fields)


class Device:
    """A placed PCell and its shapes in the top cell's coordinates."""

    def __init__(self, layout, variant, trans):
        self.layout = layout
        self.variant = variant
        self.trans = trans

    def boxes(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        found = set()
        if index is None:
            return []
        shapes = self.variant.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(self.trans)
                found.add((box.left, box.bottom, box.right, box.top))
            shapes.next()
        return sorted(db.DBox(*box) for box in found)

    @property
    def activ(self):
        return max(self.boxes("Activ"), key=lambda box: box.area())

    @property
    def strips(self):
        channel = self.activ
        return sorted((box for box in self.boxes("Metal1") if box.overlaps(channel)), key=lambda box: box.left)

    @property
    def fingers(self):
        return sorted(self.boxes("GatPoly"), key=lambda box: box.left)

    @property
    def pads(self):
        return self.boxes("Metal1")


class Sheet:
    """One drawn cell: kit PCells, wires, vias and port labels."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, name, x1, y1, x2, y2, purpose=0):
        layer, _ = LAYERS[name]
        index = self.layout.layer(layer, purpose)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, size, x, y, rotation=0):
        kind, params = parse(SIZES[size] if size in SIZES else size)
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        trans = db.DTrans(rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return Device(self.layout, variant, trans)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": columns, "vt1_rows": rows}
        variant = self.layout.create_cell("via_stack", "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))

        # widen inner and upper landings to the minimum metal area
        start = METALS.index(bottom) + 1 if bottom in METALS else 1
        for name in METALS[start:METALS.index(top) + 1]:
            if name in ("Metal2", "Metal3", "Metal4", "Metal5"):
                self.box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, text, name, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2, PIN)
        layer, _ = LAYERS[name]
        centre = db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
        for purpose in (PIN, TEXT):
            self.cell.shapes(self.layout.layer(layer, purpose)).insert(db.DText(text, centre))

    # wire transistors
    def strap(self, device, side):
        """Join every gate finger beyond the channel and contact the bar at its left end."""
        channel, fingers = device.activ, device.fingers
        if side == "top":
            y1, y2 = channel.top + 0.10, channel.top + 0.50
        else:
            y1, y2 = channel.bottom - 0.50, channel.bottom - 0.10
        x = channel.left - 0.26
        self.box("GatPoly", min(fingers[0].left, x - 0.15), y1, max(fingers[-1].right, x + 0.15), y2)
        y = (y1 + y2) / 2
        self.via("GatPoly", "Metal1", x, y)
        self.box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        return x, y

    def run(self, strips, y):
        for strip in strips:
            self.box("Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))

    def diode(self, device):
        """Gate and drain tied in a bar above the device; returns the bar."""
        channel, strips = device.activ, device.strips
        x, y = self.strap(device, "top")
        bar = db.DBox(x - 0.13, channel.top + 0.65, strips[1].right, channel.top + 0.95)
        self.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
        self.box("Metal1", x - 0.13, y, x + 0.13, bar.top)
        self.run([strips[1]], bar.top)
        return bar

    def cap(self, device, island_x, island_y, bottom_layer):
        """Bring the MIM's top plate out to a via stack beside the bottom plate."""
        plate = device.boxes("TopMetal1")[0]
        self.via(bottom_layer, "TopMetal1", island_x, island_y)
        edge = plate.bottom + 0.5 if island_y < plate.bottom else plate.top - 0.5
        self.box("TopMetal1", island_x - 0.82, island_y, island_x + 0.82, edge)


def draw_lna(layout):
    sheet = Sheet(layout, "lna")
    width = 104.0

    # draw ground and supply rails
    sheet.box("Metal1", 0, 0.5, width, 2.5)
    sheet.box("Metal1", 0, 29.6, width, 31.0)
    for x in (12.0, 30.0, 50.0, 70.0, 90.0):
        sheet.place("tap", x, 1.0)

    # place the CS device, sources straight onto the ground rail
    cs = sheet.place("lna.cs", 3.0, 4.0)
    gate_x, gate_y = sheet.strap(cs, "bottom")
    sheet.run(cs.strips[0::2], 2.5)
    sheet.run(cs.strips[1::2], 9.6)
    sheet.box("Metal1", cs.strips[1].left, 9.6, cs.strips[-2].right, 10.2)

    # run the input trace, short and on Metal1
    sheet.box("Metal1", 0.3, gate_y - 0.15, gate_x + 0.13, gate_y + 0.15)
    sheet.label("in", "Metal1", 0.3, gate_y - 0.15, 0.8, gate_y + 0.15)

    # stack the CG device on the CS drains
    cg_x = cs.activ.center().x - 1.17
    cg = sheet.place("lna.cg", cg_x, 11.0)
    cas_x, cas_y = sheet.strap(cg, "bottom")
    sheet.run(cg.strips[0::2], 10.2)
    sheet.run(cg.strips[1::2], 16.6)
    sheet.box("Metal1", cg.strips[1].left, 16.6, 12.0, 17.2)
    sheet.label("out", "Metal1", 11.0, 16.6, 12.0, 17.2)

    # hang the load between the output bar and the supply rail
    load = sheet.place("lna.load", cg.strips[1].left - 0.6, 17.45)
    supply_end = max(load.pads, key=lambda box: box.top)
    sheet.box("Metal1", supply_end.left, supply_end.bottom, supply_end.right, 29.6)

    # lay the gate bias resistor under the ground rail, input end at the left
    gate_res = sheet.place("lna.bias_res", 1.3, -1.0, 3)
    res_in, res_ib = sorted(gate_res.pads, key=lambda box: box.left)
    sheet.via("Metal1", "Metal2", res_in.center().x, res_in.center().y)
    sheet.via("Metal1", "Metal2", res_in.center().x, gate_y)
    sheet.box("Metal2", res_in.center().x - 0.1, res_in.center().y, res_in.center().x + 0.1, gate_y)

    # lay the cascode bias resistor above the supply rail, cascode end at the left
    cas_res = sheet.place("lna.bias_res", 2.0, 33.0, 3)
    res_cas, res_vdd = sorted(cas_res.pads, key=lambda box: box.left)
    sheet.box("Metal1", res_vdd.left, 30.5, res_vdd.right, res_vdd.top)
    cas_line = res_cas.center().x
    sheet.via("Metal1", "Metal2", cas_line, res_cas.center().y)
    sheet.box("Metal2", cas_line - 0.1, cas_y, cas_line + 0.1, res_cas.center().y)
    sheet.via("Metal1", "Metal2", cas_x, cas_y)
    sheet.box("Metal2", cas_line - 0.1, cas_y - 0.1, cas_x, cas_y + 0.1)

    # stack the cascode gate diodes
    lower = sheet.place("lna.cas_diode", 14.0, 4.0)
    lower_bar = sheet.diode(lower)
    sheet.run(lower.strips[:1], 2.5)
    upper = sheet.place("lna.cas_diode", 14.0, 7.5)
    upper_bar = sheet.diode(upper)
    sheet.run(upper.strips[:1], lower_bar.top)

    # place the decoupling MIMs, bottom plates straight down to ground
    island_y = 26.9
    for x in (16.0, 78.0):
        decouple = sheet.place("lna.decouple", x, 5.0)
        sheet.box("Metal5", x + 9.5, 1.2, x + 10.5, 5.0)
        sheet.via("Metal1", "Metal5", x + 10.0, 1.5, 2, 2)
        sheet.cap(decouple, x + 10.0, island_y, "Metal2")

    # join the cascode net
    sheet.box("Metal2", cas_line - 0.1, island_y - 0.1, 26.0, island_y + 0.1)
    diode_x = 14.5
    sheet.via("Metal1", "Metal2", diode_x, upper_bar.center().y)
    sheet.box("Metal2", diode_x - 0.1, upper_bar.center().y, diode_x + 0.1, island_y)

    # join the bias net: mirror diode, MIM and the far end of the gate resistor
    mirror = sheet.place("lna.diode", 99.0, 4.0)
    mirror_bar = sheet.diode(mirror)
    sheet.run(mirror.strips[:1], 2.5)
    ib_line = res_ib.center().x
    sheet.via("Metal1", "Metal2", ib_line, res_ib.center().y)
    sheet.box("Metal2", ib_line - 0.1, res_ib.center().y, ib_line + 0.1, island_y)
    sheet.box("Metal2", 88.0, island_y - 0.1, ib_line + 0.1, island_y + 0.1)
    bar_x = mirror_bar.right - 0.2
    sheet.via("Metal1", "Metal2", bar_x, mirror_bar.center().y)
    sheet.box("Metal2", bar_x, mirror_bar.center().y - 0.1, ib_line, mirror_bar.center().y + 0.1)

    # label the ports
    sheet.label("ib", "Metal2", ib_line - 0.1, 14.0, ib_line + 0.1, 15.0)
    sheet.label("vss", "Metal1", 0.5, 0.5, 2.0, 2.5)
    sheet.label("vdd", "Metal1", 0.5, 29.6, 2.0, 31.0)
    return sheet.cell


def draw_detector(layout):
    sheet = Sheet(layout, "detector")
    pitch = 10.0

    # place the followers as dummy, signal, replica, replica, signal, dummy, each in its own well
    halves = ["dummy", "sig", "rep", "rep", "sig", "dummy"]
    for column, role in enumerate(halves):
        x = pitch * column
        device = sheet.place("detector.follower", x, 0.0)
        strips = device.strips
        sheet.strap(device, "bottom")
        sheet.strap(device, "top")
        sheet.place("well_tap", x + 3.1, 6.1)
        sheet.box("NWell", x - 0.31, -0.31, x + 7.51, 7.34)
        if role == "dummy":
            # tie every terminal of a dummy to its well
            sheet.run(strips, 5.75)
            sheet.box("Metal1", x - 0.39, 5.75, strips[-1].right, 6.35)
            sheet.box("Metal1", x - 0.39, 5.1, x - 0.13, 5.75)
        else:
            sheet.run(strips[0::2], 5.75)
            sheet.box("Metal1", strips[0].left, 5.75, strips[0::2][-1].right, 6.35)
            sheet.run(strips[1::2], -0.75)
            drains = strips[1::2]
            sheet.box("Metal1", drains[0].left, -2.4, drains[-1].right, -0.75)

    # draw the ground rail and substrate ties
    sheet.box("Metal1", -3.5, -3.2, 58.0, -2.4)
    for x in (4.0, 14.0, 24.0, 34.0, 44.0, 54.0):
        sheet.place("tap", x, -3.3)

    # run the input trace to the signal halves
    sheet.box("Metal2", -16.0, -4.6, 40.0, -3.8)
    for column in (1, 4):
        x = pitch * column - 0.26
        sheet.via("Metal1", "Metal2", x, -0.30)
        sheet.box("Metal2", x - 0.1, -4.6, x + 0.1, -0.30)

    # join the hold nodes, sig on Metal2 and rep on Metal3
    sig_track, rep_track = (8.0, 8.6), (9.2, 9.8)
    sheet.box("Metal2", 5.9, sig_track[0], 64.35, sig_track[1])
    sheet.box("Metal3", 20.9, rep_track[0], 66.4, rep_track[1])
    for column, role in enumerate(halves):
        x = pitch * column + 1.0
        if role == "sig":
            sheet.via("Metal1", "Metal2", x, 6.05)
            sheet.box("Metal2", x - 0.1, 6.05, x + 0.1, sig_track[1])
        elif role == "rep":
            sheet.via("Metal1", "Metal3", x, 6.05)
            sheet.box("Metal3", x - 0.1, 6.05, x + 0.1, rep_track[1])

    # place the sources in one vdd well, in the follower order, with the mirror diode last
    row_y = 13.5
    sheet.box("Metal1", 0.5, 11.5, 63.5, 12.1)
    sheet.box("NWell", 9.69, 11.06, 54.99, 23.81)
    ib_y = (24.2, 24.6)
    for column, role in enumerate(halves[1:5], start=1):
        x = pitch * column
        source = sheet.place("detector.source", x, row_y)
        gate_x, gate_y = sheet.strap(source, "top")
        sheet.box("Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, ib_y[0])
        sheet.run(source.strips[:1], 11.5)
        drain = source.strips[1].center().x
        top = "Metal2" if role == "sig" else "Metal3"
        track = sig_track if role == "sig" else rep_track
        sheet.via("Metal1", top, drain, row_y + 0.7, 1, 3)
        sheet.box(top, drain - 0.1, track[0], drain + 0.1, row_y + 0.7)
        sheet.place("well_tap", x + 5.7, 11.3)
    mirror = sheet.place("detector.source_diode", 5 * pitch, row_y)
    gate_x, gate_y = sheet.strap(mirror, "top")
    sheet.box("Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, ib_y[0])
    sheet.run(mirror.strips[:1], 11.5)
    sheet.run(mirror.strips[1:], ib_y[0])
    sheet.box("Metal1", 9.6, ib_y[0], 56.0, ib_y[1])

    # tie the dummies to vdd
    sheet.via("Metal1", "Metal2", 1.0, 6.05)
    sheet.via("Metal1", "Metal2", 1.0, 11.8)
    sheet.box("Metal2", 0.9, 6.05, 1.1, 11.8)
    sheet.via("Metal1", "Metal4", 51.0, 6.05)
    sheet.via("Metal1", "Metal4", 51.0, 11.8)
    sheet.box("Metal4", 50.9, 6.05, 51.1, 11.8)

    # place the hold capacitors in the same order, bottom plates merged to ground
    cap_y = 28.0
    island_y = 26.49
    sheet.box("Metal5", -1.6, cap_y - 0.6, 61.6, cap_y + 14.6)
    for index, role in enumerate(halves[1:5]):
        x = -1.0 + 16.0 * index
        hold = sheet.place("detector.hold", x, cap_y)
        top = "Metal2" if role == "sig" else "Metal3"
        track = sig_track if role == "sig" else rep_track
        sheet.cap(hold, x + 7.0, island_y, top)
        sheet.box(top, x + 6.9, track[0], x + 7.1, island_y)

    # take ground up the left side to the plates
    sheet.via("Metal1", "Metal2", -3.0, -2.8)
    sheet.box("Metal2", -3.1, -2.8, -2.9, 30.0)
    sheet.box("Metal5", -3.5, 29.0, -1.6, 31.0)
    sheet.via("Metal2", "Metal5", -3.0, 30.0)

    # place the matched output lowpass resistors side by side
    res_sig = sheet.place("detector.out_res", 64.0, 10.0)
    res_rep = sheet.place("detector.out_res", 66.0, 10.0)
    for res, top, track, name in ((res_sig, "Metal2", sig_track, "sig"), (res_rep, "Metal3", rep_track, "rep")):
        hold_end, out_end = sorted(res.pads, key=lambda box: box.bottom)
        x, y = hold_end.center().x, hold_end.center().y
        sheet.via("Metal1", top, x, y)
        sheet.box(top, x - 0.1, track[0], x + 0.1, y)
        sheet.label(name, "Metal1", out_end.left, out_end.bottom, out_end.right, out_end.top)

    # lay the replica lowpass up and away from the input trace
    lp1_res = sheet.place("detector.lp_res", -12.0, -3.0)
    res_in, res_lp1 = sorted(lp1_res.pads, key=lambda box: box.bottom)
    sheet.via("Metal1", "Metal2", res_in.center().x, res_in.center().y)
    sheet.box("Metal2", res_in.center().x - 0.1, -4.6, res_in.center().x + 0.1, res_in.center().y)
    lp2_res = sheet.place("detector.lp_res", -10.0, 45.0, 3)
    lp2_start, lp2_end = sorted(lp2_res.pads, key=lambda box: box.left)
    sheet.box("Metal1", res_lp1.left, res_lp1.bottom, res_lp1.right, lp2_start.top)
    sheet.box("Metal1", res_lp1.left, lp2_start.bottom, lp2_start.right, lp2_start.top)

    # place the lowpass capacitors, vdd plates joined on top, ground plates down to the hold plate
    lp_y = 47.5
    lp_island = 45.99
    for size, x, island_x, net in (("detector.lp_vdd", -12.0, -7.0, "lp1"), ("detector.lp_vss", 0.0, 2.5, "lp1"),
                                   ("detector.lp_vss", 18.0, 19.74, "lp2"), ("detector.lp_vdd", 25.0, 29.74, "lp2")):
        capacitor = sheet.place(size, x, lp_y)
        sheet.cap(capacitor, island_x, lp_island, "Metal2")
    sheet.box("Metal5", 4.0, 42.0, 5.0, 47.5)
    sheet.box("Metal5", 22.5, 42.0, 23.5, 47.5)
    sheet.box("Metal5", -12.6, 57.5, 63.3, 59.5)
    sheet.box("Metal5", 62.3, 11.0, 63.3, 59.5)
    sheet.via("Metal1", "Metal5", 62.8, 11.8, 2, 1)

    # join lp1 and lp2 on Metal2, and take lp2 down to the replica gates on Metal4
    lp1_x, lp1_y = lp2_start.center().x, lp2_start.center().y
    sheet.via("Metal1", "Metal2", lp1_x, lp1_y)
    sheet.box("Metal2", lp1_x - 0.1, lp1_y, lp1_x + 0.1, lp_island)
    sheet.box("Metal2", lp1_x - 0.1, lp_island - 0.1, 2.5, lp_island + 0.1)
    lp2_x, lp2_y = lp2_end.center().x, lp2_end.center().y
    sheet.via("Metal1", "Metal2", lp2_x, lp2_y)
    sheet.box("Metal2", lp2_x - 0.1, lp2_y, lp2_x + 0.1, lp_island)
    sheet.box("Metal2", 19.74, lp_island - 0.1, lp2_x + 0.1, lp_island + 0.1)
    for column in (2, 3):
        x = pitch * column - 0.26
        sheet.via("Metal1", "Metal4", x, 5.30)
        sheet.via("Metal2", "Metal4", x, lp_island)
        sheet.box("Metal4", x - 0.1, 5.30, x + 0.1, lp_island)

    # label the ports
    sheet.label("in", "Metal2", -16.0, -4.6, -15.0, -3.8)
    sheet.label("ib", "Metal1", 55.0, ib_y[0], 56.0, ib_y[1])
    sheet.label("vdd", "Metal1", 58.0, 11.5, 59.0, 12.1)
    sheet.label("vss", "Metal1", 56.0, -3.2, 57.0, -2.4)
    return sheet.cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in (("lna", draw_lna), ("detector", draw_detector)):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        draw(layout)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"core.py: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
