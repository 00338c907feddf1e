# Kit PCells, sizes from the netlists, and port labels

import atexit
import os
import re
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# Give the PCell library a temporary folder of its own before it is imported. It writes each
# preprocessed module there under a fixed name and deletes it after the import, so layout
# builds that run at once in a shared folder delete each other's modules.
tempfile.tempdir = tempfile.mkdtemp(prefix="lithe_wake_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "prBoundary": (189, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN = 2
TEXT = 25

# netlist device names and the PCells that draw them
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}

# substrate and well ties; ntap1 carries nBuLay, which must be 1 um wide (NBL.a)
TAPS = {"tap": "ptap1 w=1u l=1u", "well_tap": "ntap1 w=1u l=1u"}


class SizeError(Exception):
    pass


def netlist_sizes(cell):
    """Instance name to PCell size for every kit device in spice/CELL.spice."""
    sizes = {}
    path = os.path.join(ROOT, "spice", f"{cell}.spice")
    with open(path) as file:
        for line in file:
            words = line.split(";")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = next((word for word in words if word in PCELLS), None)
            if model is None:
                continue
            params = [word for word in words[words.index(model) + 1:] if re.match(r"^(w|l|ng|b)=", word)]
            sizes[words[0]] = " ".join([PCELLS[model]] + params)
    if not sizes:
        raise SizeError(f"{path} holds no kit device")
    return sizes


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
    """One drawn cell: kit PCells sized from the cell's netlist, wires, vias and port labels."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.sizes = netlist_sizes(name)
        self.placed = set()

    def box(self, name, x1, y1, x2, y2, purpose=None):
        layer, datatype = LAYERS[name]
        index = self.layout.layer(layer, datatype if purpose is None else purpose)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def size(self, name):
        """The netlist's size for an instance name, a tap's size, or a size written out."""
        if name in self.sizes:
            return self.sizes[name]
        if name in TAPS:
            return TAPS[name]
        if name.split()[0] in PCELLS.values() or name.split()[0] in ("ptap1", "ntap1"):
            return name
        raise SizeError(f"{self.cell.name}: no device {name} in the netlist")

    def place(self, name, x, y, rotation=0):
        kind, params = parse(self.size(name))
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        trans = db.DTrans(rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        if name in self.sizes:
            self.placed.add(name)
        return Device(self.layout, variant, trans)

    def dummy(self, name, x, y, rotation=0):
        """A device of the same size as a netlist instance, with every terminal tied off."""
        return self.place(self.size(name), x, y, rotation)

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
    def strap(self, device, side, both_ends=False):
        """Join every gate finger beyond the channel and contact the bar at its left end (and right)."""
        channel, fingers = device.activ, device.fingers
        if side == "top":
            y1, y2 = channel.top + 0.10, channel.top + 0.50
        else:
            y1, y2 = channel.bottom - 0.50, channel.bottom - 0.10
        x = channel.left - 0.26
        right = channel.right + 0.26
        self.box("GatPoly", min(fingers[0].left, x - 0.15), y1,
                 max(fingers[-1].right, (right if both_ends else x) + 0.15), y2)
        y = (y1 + y2) / 2
        for contact in ((x, right) if both_ends else (x,)):
            self.via("GatPoly", "Metal1", contact, y)
            self.box("Metal1", contact - 0.13, y - 0.2, contact + 0.13, y + 0.2)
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

    def write(self, folder, margin=0.0):
        """Draw the boundary and write CELL.gds, naming any netlist device not drawn (LVS fails on it)."""
        missing = sorted(set(self.sizes) - self.placed)
        if missing:
            print(f"{self.cell.name}: netlist devices not drawn: {' '.join(missing)}")
        extent = self.cell.dbbox().enlarged(margin, margin)
        self.box("prBoundary", extent.left, extent.bottom, extent.right, extent.top)
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.cell.name}.gds")
        self.layout.write(path)
        print(f"{self.cell.name}: wrote {path}, {extent.width():.1f} x {extent.height():.1f} um")
        return path


def main(draw):
    """Run a cell's draw function and write its GDS to the folder given, or build/layout."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout")
    try:
        draw().write(folder)
    except SizeError as error:
        sys.exit(f"layout: {error}")
