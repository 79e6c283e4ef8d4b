"""Drawing primitives shared by the layout scripts: the kit's PCells, wires, vias and port labels."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's library writes its preprocessed modules under fixed names in the temporary folder
# and deletes them, so two scripts that start together break each other: each loads it in a
# folder of its own.
_temporary = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _temporary

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIA = 0.19
PAD = 0.4
WIRE = 0.3


class Drawing:
    """One top cell drawn from the kit's PCells and straight metal, by coordinates in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    # Primitives

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        half = width / 2
        self.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def via(self, lower, upper, x, y, columns=1, rows=1):
        """A stack of vias between two metals, with a pad on every metal it passes."""
        first, last = METALS.index(lower), METALS.index(upper)
        pitch = VIA + 0.25
        width = (columns - 1) * pitch + PAD
        height = (rows - 1) * pitch + PAD
        for level in range(first, last + 1):
            self.box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for level in range(first, last):
            cut = f"v{level + 1}"
            for i in range(columns):
                for j in range(rows):
                    cx = x - (columns - 1) * pitch / 2 + i * pitch
                    cy = y - (rows - 1) * pitch / 2 + j * pitch
                    self.box(cut, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    # Devices with their own access

    def nmos(self, x, y, finger, fingers, length=0.5):
        """An sg13_lv nmos with a contacted gate bar above; strip k of S/D sits at strip(k)."""
        self.device("nmos", {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, y)
        top = y + finger + 0.18
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * 0.88 + length
        self.box("poly", first, top, last, top + 0.44)
        for j in range(fingers):
            cx = x + 0.34 + length / 2 + j * 0.88
            self.box("cont", cx - 0.08, top + 0.14, cx + 0.08, top + 0.30)
        self.box("m1", min(first, x + 0.34 + length / 2 - 0.3), top + 0.09,
                 max(last, x + 0.34 + length / 2 + 0.3), top + 0.35)
        return top + 0.22

    @staticmethod
    def strip(x, k):
        return x + 0.15 + 0.88 * k

    def strip_via(self, x, y, upper="m2"):
        """Via from a 0.16 um S/D strip, widened locally on Metal1."""
        self.box("m1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        self.via("m1", upper, x, y)

    def ptap(self, x1, y, x2, height=0.6):
        self.device("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{height:g}u"}, x1, y - height / 2)

    def mim(self, x, y, size):
        self.device("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)

    def top_plate(self, x, y, to_x, to_y):
        """TopMetal1 from a MIM's top plate to a TopVia1 onto a Metal5 island at (to_x, to_y)."""
        self.box("tm1", min(x, to_x) - 1.0, min(y, to_y) - 1.0, max(x, to_x) + 1.0, max(y, to_y) + 1.0)
        self.box("tv1", to_x - 0.21, to_y - 0.21, to_x + 0.21, to_y + 0.21)
        self.box("m5", to_x - 0.8, to_y - 0.8, to_x + 0.8, to_y + 0.8)
        self.via("m4", "m5", to_x, to_y)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
