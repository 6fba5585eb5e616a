import klayout.db as db

from .layers import LAYERS, PIN_LAYERS
from .rules import GRID

DBU = 0.001


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


class Canvas:
    """One cell of a layout, drawn in um with named layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box {box}")
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def hwire(self, name, x0, x1, y, width):
        return self.rect(name, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, name, y0, y1, x, width):
        return self.rect(name, x - width / 2, y0, x + width / 2, y1)

    def pin(self, metal, text, box):
        """A port: pin shape over the whole box and a label at its centre."""
        pin_layer, label_layer = PIN_LAYERS[metal]
        self.rect(pin_layer, box.left, box.bottom, box.right, box.top)
        self.label(metal, text, box.center().x, box.center().y)

    def label(self, metal, text, x, y):
        _, label_layer = PIN_LAYERS[metal]
        self.cell.shapes(self.layer(label_layer)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, child, x=0.0, y=0.0, mirror_x=False, mirror_y=False, transpose=False):
        """Place another canvas's cell; mirror_x flips left-right, mirror_y flips top-bottom.

        transpose swaps the child's x and y, so a horizontal strip stands upright. Returns the
        instance; its dcplx_trans maps child places to this cell.
        """
        if transpose and (mirror_x or mirror_y):
            raise ValueError("a transposed child takes no mirror")
        if transpose:
            rotation = db.DTrans.M45
        elif mirror_x and mirror_y:
            rotation = db.DTrans.R180
        elif mirror_x:
            rotation = db.DTrans.M90
        elif mirror_y:
            rotation = db.DTrans.M0
        else:
            rotation = db.DTrans.R0
        trans = db.DTrans(rotation, db.DVector(snap(x), snap(y)))
        return self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def merge(self):
        """Merge touching shapes of every drawn layer, so each layer holds plain polygons."""
        for name in LAYERS:
            if name.endswith("_label"):
                continue
            shapes = self.cell.shapes(self.layer(name))
            if shapes.is_empty():
                continue
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)


def write_gds(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
