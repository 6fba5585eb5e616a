import os
import sys
import tempfile

import klayout.db as db

from .draw import snap

LIBRARY = "SG13_dev"
TEXT = (63, 0)
PIN_METALS = {(8, 2): "metal1", (10, 2): "metal2"}
TERMINALS = ("C", "B", "E")


def load_library():
    """Register the kit's SG13_dev PCell library in this process, once."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.append(folder)

    # The kit writes its preprocessed PCell modules under fixed names in the temp folder and
    # deletes them after loading, so builds running side by side would race. Give it a folder
    # of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory() as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"{LIBRARY} did not register from {python}")


def npn13g2_cell(layout, emitters=1):
    """The kit's npn13G2 PCell as a static cell of this layout, made once per emitter count.

    A static copy is written as plain GDS, with no PCell context, and reads back without
    the library.
    """
    name = "npn13G2" if emitters == 1 else f"npn13G2_nx{emitters}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    load_library()
    variant = layout.create_cell("npn13G2", LIBRARY, {"Nx": str(emitters)})
    if variant is None:
        raise RuntimeError(f"{LIBRARY} has no npn13G2")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    return static


def terminals(cell):
    """Pin boxes of an npn13G2 cell as {name: (metal, box)}, found under the kit's C, B and E texts."""
    layout = cell.layout()
    pins = [(metal, shape.dbox) for (layer, datatype), metal in PIN_METALS.items()
            for shape in cell.shapes(layout.layer(layer, datatype)).each()]
    found = {}
    for shape in cell.shapes(layout.layer(*TEXT)).each():
        if not shape.is_text() or shape.text_string not in TERMINALS:
            continue
        for metal, box in pins:
            if box.contains(shape.text_dpos):
                found[shape.text_string] = (metal, box)
    missing = [name for name in TERMINALS if name not in found]
    if missing:
        raise RuntimeError(f"{cell.name} has no pin under {', '.join(missing)}")
    return found


def npn13g2(canvas, x=0.0, y=0.0, emitters=1):
    """Place an npn13G2 with its origin (the emitter centre) at (x, y).

    Returns the instance and {name: (metal, box)} for C, B and E in the canvas's um. The collector and base
    are on Metal1 and the emitter on Metal2. The kit's Activ and pSD substrate frame has
    no contacts, so the caller draws the tie.
    """
    cell = npn13g2_cell(canvas.layout, emitters)
    offset = db.DVector(snap(x), snap(y))
    instance = canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    return instance, {name: (metal, box.moved(offset)) for name, (metal, box) in terminals(cell).items()}


def extent(layout, x=0.0, y=0.0, emitters=1):
    """Box of an npn13G2 placed at (x, y), which is its pSD frame."""
    return npn13g2_cell(layout, emitters).dbbox().moved(db.DVector(snap(x), snap(y)))
