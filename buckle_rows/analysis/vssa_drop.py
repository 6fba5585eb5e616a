"""Drop along the tile's quiet return VSSA during a read, from our extraction of the drawn tile.

Every slice's tail returns its current at the via row of its hbt_sense's VSSA line, and the whole
current leaves the line where the tile joins VSSA to VSS beside the sense bias. The figure is the
far slice's VSSA above that joint. Prints vssa_drop_mv and the drop at every slice.
"""

import argparse
import sys

import klayout.db as db

from .. import tile as tile_module
from ..cells import column_slice, control, hbt_sense
from ..cells.leaves import pin_box
from ..description import DEFAULT, DescriptionError, load
from ..primitives.draw import new_layout
from ..primitives.layers import LAYERS
from . import extract

TAIL_UA = 228.089           # largest tail current of the seven corners (sense bench, ff_125)
TERMINAL = 0.10             # half side of a tap's terminal box (um)


class DropError(ValueError):
    pass


def quiet_taps(sizes):
    """Width of hbt_sense's VSSA line and the mean x of the via cuts that feed it, in the cell."""
    layout = new_layout()
    cell = hbt_sense.draw(layout, sizes["hbt_sense"]).cell
    line = db.DBox(0, hbt_sense.QUIET_BOTTOM, cell.dbbox().right, hbt_sense.QUIET_TOP).to_itype(layout.dbu)
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["via1"]))) & db.Region(line)
    centres = [polygon.bbox().center().x * layout.dbu for polygon in cuts.each()]
    if not centres:
        raise DropError("hbt_sense has no via on its VSSA line")
    return hbt_sense.QUIET_TOP - hbt_sense.QUIET_BOTTOM, sum(centres) / len(centres)


def terminals(description):
    """The drawn tile, the joint's terminal and every slice's tap terminal, (layer, DBox) in um."""
    layout = new_layout()
    drawn = tile_module.draw(layout, description)
    floor = drawn.floor
    _, tap = quiet_taps(description.sizes)
    _, line = pin_box(column_slice.draw(new_layout(), description.sizes), "VSSA")
    y = floor.slice_y + line.center().y
    taps = {f"slice{index}": ("metal2", db.DBox(x + tap - TERMINAL, y - TERMINAL, x + tap + TERMINAL, y + TERMINAL))
            for index, x in enumerate(floor.slices)}
    _, source = pin_box(control.draw(new_layout(), description.sizes), "VSSA")
    feed = floor.places["VSSA"]
    joint = db.DBox(feed - tile_module.FEED / 2, floor.control[1] + source.bottom,
                    feed + tile_module.FEED / 2, floor.control[1] + source.top)
    return drawn, {"joint": ("metal4", joint), **taps}


def drops(description, tail_ua=TAIL_UA):
    """mV above the joint at every slice's tap, with tail_ua into each."""
    if not tail_ua > 0:
        raise DropError(f"a tail current of {tail_ua} uA")
    drawn, found = terminals(description)
    extraction = extract.Extraction(drawn.cell)
    currents = {name: tail_ua * 1e-6 for name in found if name != "joint"}
    voltages = extraction.solve(found, currents, "joint")
    return {name: voltages[name] * 1e3 for name in currents}


def worst(found):
    """The slice whose tap sits highest above the joint, and its drop."""
    if not found:
        raise DropError("no slice")
    return max(found.items(), key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.vssa_drop", description=__doc__)
    parser.add_argument("--tile", default=str(DEFAULT), help="tile description (default: %(default)s)")
    parser.add_argument("--tail-ua", type=float, default=TAIL_UA, help="tail current of a slice (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        found = drops(load(args.tile), args.tail_ua)
    except (DescriptionError, DropError, extract.ExtractError) as error:
        print(f"vssa_drop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name}_mv = {value:.4f}")
    print(f"vssa_drop_mv = {worst(found)[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
