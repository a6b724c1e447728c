"""Plain helpers for the block layout scripts: layers, rectangles, via arrays, kit PCells."""
import atexit
import math
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)

import pya  # noqa: E402

# The kit's PCell library writes preprocessed modules under fixed names in the temp folder and removes them,
# so two layout runs at once (the fault checks start them side by side) break each other: each run gets its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="papstack28_pycell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layer numbers (drawing purpose 0, text purpose 25)
LAYER = {
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# via cut: size, space, metal enclosure on every side
# Via(n) arrays keep the 0.29 um space of arrays over 3 by 3 (V1.b1, Vn.b1) in both directions.
CUT = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
}
VIA_ABOVE = dict(zip(METALS[:-1], ["Via1", "Via2", "Via3", "Via4", "TopVia1"]))


def snap(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


def vias_fitting(via, length, enclosure=None):
    """Cuts of a via in a row along length, inside the metals' enclosure (the via's own unless given)."""
    size, space, own = CUT[via]
    enclosure = own if enclosure is None else enclosure
    return max(0, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-9))


def width_for(current_ma, jmax_ma_per_um, minimum):
    """Metal width for a DC current at a density limit, rounded up to 0.1 um."""
    return max(minimum, math.ceil(current_ma / jmax_ma_per_um * 10 - 1e-9) / 10)


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYER[name], purpose)

    def device(self, pcell, x, y, **params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = pya.DTrans(snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def extent(self, placed, layer):
        """Box of one layer of a placed PCell, in the top cell."""
        cell, trans = placed
        return cell.dbbox_per_layer(self.layer(layer)).transformed(trans)

    def rect(self, metal, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(metal)).insert(box)
        return box

    def label(self, metal, text, x, y):
        self.top.shapes(self.layer(metal, 25)).insert(pya.DText(text, x, y))

    def vias(self, via, x1, y1, x2, y2, enclosure=None):
        """A centred array of cuts inside a box whose metals above and below are drawn by the caller; the
        cuts keep the via's own enclosure from the box's edges unless another is given (0 for a box that
        is already the window the metals leave)."""
        size, space, _ = CUT[via]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        nx, ny = vias_fitting(via, x2 - x1, enclosure), vias_fitting(via, y2 - y1, enclosure)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {via} in {x1},{y1},{x2},{y2}")
        pitch = size + space
        x0 = (x1 + x2 - (nx * pitch - space)) / 2
        y0 = (y1 + y2 - (ny * pitch - space)) / 2
        shapes = self.top.shapes(self.layer(via))
        for i in range(nx):
            for j in range(ny):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                shapes.insert(pya.DBox(x, y, x + size, y + size))
        return nx * ny

    def stack(self, bottom, top, x1, y1, x2, y2):
        """The same box on every metal from bottom to top, joined by via arrays."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            self.vias(VIA_ABOVE[metal], x1, y1, x2, y2)

    def write(self, script):
        gds = os.path.join("build", "gds", self.name + ".gds")
        png = os.path.join("doc", "layout_" + self.name + ".png")
        for folder in (os.path.dirname(gds), os.path.dirname(png)):
            os.makedirs(folder, exist_ok=True)
        self.layout.write(gds)
        render(gds, png, f"{self.name}, drawn by {script}")
        print(f"{script}: wrote {gds} and {png}")


def render(gds, png, caption, width=1100, height=560):
    view = pya.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    top.shapes(layout.layer(255, 0)).insert(pya.DText(caption, box.left, box.bottom - 2.0))
    view.add_missing_layers()
    # PCell annotation text and the RF MIM's no-extraction markers (purpose 28, which cover it) hidden,
    # port labels kept
    for entry in view.each_layer():
        if entry.source_layer == 63 or entry.source_datatype == 28:
            entry.visible = False
    view.zoom_fit()
    view.save_image(png, width, height)
