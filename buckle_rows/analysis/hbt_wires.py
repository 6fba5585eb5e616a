"""Wire resistance from each npn13G2 pin of hbt_sense to its node, and the offset it adds.

The sign-off's extraction puts no resistance in the wires to an npn13G2, so these figures
come from our own extractor. Each pin is taken whole as the device's terminal, since the
PCell's own metal belongs to the device. The nodes are the switch's Metal1 straps on the
common emitter, the CD and CDB ports for the bases, and the lower rppd terminal on each
collector bus.
"""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from ..description import DEFAULT, DescriptionError, load
from ..primitives import npn, rppd
from ..primitives.layers import LAYERS, PIN_LAYERS
from .extract import PITCH, ExtractError, Extraction

TAIL = 191.4e-6     # A, the sense bench's tail at tt_27
BETA = 500.0
BASES = {"CD": "A", "CDB": "B"}
COLLECTORS = {"A": "SOB", "B": "SO"}


@dataclass
class Unit:
    side: str
    place: db.DPoint            # emitter centre
    pins: dict                  # C, B, E: (metal, box)


def units(extraction, layout, top):
    """The npn13G2 units of the cell, each with its side found from the net of its base."""
    found = []
    for instance in top.each_inst():
        if not instance.cell.name.startswith("npn13G2"):
            continue
        trans = instance.dcplx_trans
        pins = {name: (metal, trans * box) for name, (metal, box) in npn.terminals(instance.cell).items()}
        base = extraction.nets_at(*pins["B"])
        if len(base) != 1 or base[0] not in BASES:
            raise ExtractError(f"the npn13G2 at {trans.disp} has its base on {base}, not on CD or CDB")
        found.append(Unit(BASES[base[0]], db.DPoint(trans.disp.x, trans.disp.y), pins))
    for side in "AB":
        if sum(unit.side == side for unit in found) == 0:
            raise ExtractError(f"no npn13G2 on side {side}")
    return sorted(found, key=lambda unit: (unit.side, unit.place.y, unit.place.x))


def ports(layout, top):
    """Pin boxes of the top cell by label: {name: (metal, box)}."""
    found = {}
    for metal, (pin_layer, label_layer) in PIN_LAYERS.items():
        boxes = [shape.dbox for shape in top.shapes(layout.layer(*LAYERS[pin_layer])).each()]
        for text in top.shapes(layout.layer(*LAYERS[label_layer])).each(db.Shapes.STexts):
            for box in boxes:
                if box.contains(text.text_dpos):
                    found[text.text_string] = (metal, box)
    return found


def outside_units(extraction, net, layer, found):
    """Shapes of a net on a layer that lie clear of every unit: the node the units' wires run to."""
    frames = db.Region()
    for unit in found:
        for _, box in unit.pins.values():
            frames.insert(box.to_itype(extraction.dbu))
    shapes = extraction.region(net, layer).not_interacting(frames)
    if shapes.is_empty():
        raise ExtractError(f"net {net} has no {layer} clear of the units")
    return [(layer, polygon.bbox().to_dtype(extraction.dbu)) for polygon in shapes.each()]


def mean(values):
    return sum(values) / len(values)


def analyse(path, tail=TAIL, beta=BETA, pitch=PITCH, tile=DEFAULT):
    """Wire resistance of each pin and the offsets it adds; currents in A, resistances in ohm, voltages in V.
    The collector load takes its sizes from the tile description `tile`, which drew the cell."""
    extraction = Extraction(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = units(extraction, layout, top)
    pins = ports(layout, top)
    per_side = {side: sum(unit.side == side for unit in found) for side in "AB"}
    emitter_current = {side: tail / 2 / per_side[side] for side in "AB"}
    base_current = {side: emitter_current[side] / beta for side in "AB"}
    collector_current = {side: emitter_current[side] - base_current[side] for side in "AB"}

    nodes = {"E": outside_units(extraction, "E", "metal1", found),
             "CD": pins["CD"], "CDB": pins["CDB"],
             "SOB": outside_units(extraction, "SOB", "metal1", found),
             "SO": outside_units(extraction, "SO", "metal1", found)}

    def node_of(unit, pin):
        if pin == "E":
            return nodes["E"]
        if pin == "B":
            return nodes["CD" if unit.side == "A" else "CDB"]
        return nodes[COLLECTORS[unit.side]]

    rows = []
    for index, unit in enumerate(found):
        row = {"unit": index, "side": unit.side, "x": unit.place.x, "y": unit.place.y}
        for pin in "EBC":
            row["R" + pin] = extraction.resistance(unit.pins[pin], node_of(unit, pin), pitch)
        rows.append(row)

    # all pins carry their currents at once, so shared wires carry the sum
    terminals = {f"E{index}": unit.pins["E"] for index, unit in enumerate(found)} | {"node": nodes["E"]}
    currents = {f"E{index}": emitter_current[unit.side] for index, unit in enumerate(found)}
    emitter = extraction.solve(terminals, currents, "node", pitch)
    drops = {"E": {side: mean([emitter[f"E{index}"] for index, unit in enumerate(found) if unit.side == side])
                   for side in "AB"}}
    spread = {side: max(emitter[f"E{index}"] for index, unit in enumerate(found) if unit.side == side)
              - min(emitter[f"E{index}"] for index, unit in enumerate(found) if unit.side == side) for side in "AB"}
    for pin, current in (("B", base_current), ("C", collector_current)):
        drops[pin] = {}
        for side in "AB":
            members = [(index, unit) for index, unit in enumerate(found) if unit.side == side]
            terminals = {f"{pin}{index}": unit.pins[pin] for index, unit in members} | {"node": node_of(members[0][1], pin)}
            voltages = extraction.solve(terminals, {name: current[side] for name in terminals if name != "node"}, "node", pitch)
            drops[pin][side] = mean([voltages[name] for name in terminals if name != "node"])

    sizes = load(tile).sizes["hbt_sense"]
    collector_load = rppd.resistance(sizes.load_width, sizes.load_length)
    collector_wire = {side: drops["C"][side] / (per_side[side] * collector_current[side]) for side in "AB"}
    return {
        "rows": rows,
        "tail": tail, "beta": beta, "pitch": pitch,
        "emitter_offset": drops["E"]["A"] - drops["E"]["B"],
        "emitter_drop": drops["E"],
        "emitter_spread": spread,
        "base_offset": drops["B"]["A"] - drops["B"]["B"],
        "base_drop": drops["B"],
        "collector_wire": collector_wire,
        "collector_mismatch": (collector_wire["A"] - collector_wire["B"]) / collector_load,
        "load": collector_load,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.hbt_wires", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default="build/gds/hbt_sense.gds")
    parser.add_argument("--tile", default=DEFAULT, help="the tile description that drew the cell")
    parser.add_argument("--tail", type=float, default=TAIL * 1e6, help="tail current in uA (default %(default)s)")
    parser.add_argument("--beta", type=float, default=BETA, help="current gain (default %(default)s)")
    parser.add_argument("--pitch", type=float, default=PITCH, help="square of the resistor network in um")
    args = parser.parse_args(argv)
    try:
        result = analyse(args.gds, args.tail * 1e-6, args.beta, args.pitch, args.tile)
    except (ExtractError, DescriptionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tail {result['tail'] * 1e6:g} uA, beta {result['beta']:g}, pitch {result['pitch']:g} um")
    print("unit side     x      y      RE ohm   RB ohm   RC ohm")
    for row in result["rows"]:
        print(f"{row['unit']:4d} {row['side']:>4s} {row['x']:6.2f} {row['y']:6.2f} {row['RE']:8.2f} {row['RB']:8.2f} {row['RC']:8.2f}")
    for pin in ("emitter", "base"):
        drop = result[f"{pin}_drop"]
        print(f"{pin}: mean drop A {drop['A'] * 1e6:.3f} uV, B {drop['B'] * 1e6:.3f} uV, "
              f"offset A - B {result[f'{pin}_offset'] * 1e6:.4f} uV")
    spread = result["emitter_spread"]
    print(f"emitter voltages within a side span A {spread['A'] * 1e6:.1f} uV, B {spread['B'] * 1e6:.1f} uV")
    wire = result["collector_wire"]
    print(f"collector wire A {wire['A']:.3f} ohm, B {wire['B']:.3f} ohm, mismatch {result['collector_mismatch'] * 1e6:.3f} ppm "
          f"of the {result['load']:.0f} ohm load")
    return 0


if __name__ == "__main__":
    sys.exit(main())
