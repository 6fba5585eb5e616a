import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

from ..primitives.layers import LAYERS, PIN_LAYERS

EDGE_TOLERANCE = 0.001          # um, one database unit
CHANNEL_METAL = "metal4"
DRAWN_ROUTES = ("metal1", "metal3", "metal4")       # the top cell's own wiring shown between the blocks
DENSITY_LAYERS = ("activ", "gatpoly", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1")


class FloorplanError(Exception):
    pass


@dataclasses.dataclass
class Block:
    name: str               # cell name, numbered from the left when the cell is placed more than once
    cell: str
    box: db.DBox


@dataclasses.dataclass
class Pin:
    name: str
    metal: str
    box: db.DBox
    edges: tuple            # edges of the top cell that the pin shape reaches


@dataclasses.dataclass
class Probe:
    name: str
    metal: str
    x: float
    y: float


@dataclasses.dataclass
class Floorplan:
    name: str
    box: db.DBox
    blocks: list
    pins: list
    probes: list
    routes: dict            # metal: polygons of the top cell's own shapes outside every block
    channel: list           # boxes of the channel lines, own shapes touching no block
    densities: dict         # layer: merged drawn area over the top cell's bounding box, all levels

    def block(self, name):
        found = [block for block in self.blocks if block.name == name]
        if not found:
            raise FloorplanError(f"{self.name} has no block {name}")
        return found[0]

    @property
    def stripes(self):
        return [pin for pin in self.pins if pin.metal == "topmetal1"]

    @property
    def channel_box(self):
        if not self.channel:
            return None
        box = db.DBox()
        for line in self.channel:
            box += line
        return box

    def channel_span(self):
        """Left and right x of the space that holds the channel: the nearest block edge each side."""
        box = self.channel_box
        if box is None:
            return None
        lefts = [block.box.right for block in self.blocks if block.box.right <= box.left + EDGE_TOLERANCE]
        rights = [block.box.left for block in self.blocks if block.box.left >= box.right - EDGE_TOLERANCE]
        return (max(lefts) if lefts else self.box.left, min(rights) if rights else self.box.right)


# READING

def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        raise FloorplanError(f"{path} has no top cell")
    if len(tops) > 1:
        raise FloorplanError(f"{path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)})")
    return tops[0]


def own_shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return list(cell.shapes(index).each())


def edges_of(box, outline):
    found = []
    for edge, inside, side in (("bottom", box.bottom, outline.bottom), ("top", box.top, outline.top),
                               ("left", box.left, outline.left), ("right", box.right, outline.right)):
        if abs(inside - side) < EDGE_TOLERANCE:
            found.append(edge)
    return tuple(found)


def read_blocks(top):
    placed = []
    for instance in top.each_inst():
        cell = instance.cell
        for trans in instance.dcell_inst.each_cplx_trans():
            placed.append((cell.name, cell.dbbox().transformed(trans)))
    names = [name for name, _ in placed]
    blocks, count = [], {}
    for name, box in sorted(placed, key=lambda item: (item[0], item[1].left, item[1].bottom)):
        if names.count(name) > 1:
            blocks.append(Block(f"{name} {count.get(name, 0)}", name, box))
            count[name] = count.get(name, 0) + 1
        else:
            blocks.append(Block(name, name, box))
    return sorted(blocks, key=lambda block: (block.box.left, block.box.bottom))


def read_labels(layout, top, outline):
    pins, probes = [], []
    for metal, (pin_layer, label_layer) in PIN_LAYERS.items():
        shapes = [shape.dbbox() for shape in own_shapes(layout, top, pin_layer) if not shape.is_text()]
        for label in own_shapes(layout, top, label_layer):
            if not label.is_text():
                continue
            text = label.dtext
            under = [box for box in shapes if box.contains(text.position())]
            if under:
                pins += [Pin(text.string, metal, box, edges_of(box, outline)) for box in under]
            else:
                probes.append(Probe(text.string, metal, text.position().x, text.position().y))
    pins.sort(key=lambda pin: (pin.box.bottom, pin.box.left, pin.name))
    return pins, probes


def read_routes(layout, top, blocks):
    dbu = layout.dbu
    outlines = db.Region()
    for block in blocks:
        outlines.insert(block.box.to_itype(dbu))
    routes, channel = {}, []
    for metal in DRAWN_ROUTES:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            routes[metal] = []
            continue
        region = db.Region(top.shapes(index)).merged()
        routes[metal] = [polygon.to_dtype(dbu) for polygon in (region - outlines).each()]
        if metal == CHANNEL_METAL:
            channel = [polygon.bbox().to_dtype(dbu) for polygon in region.not_interacting(outlines).each()]
    channel.sort(key=lambda box: box.left)
    return routes, channel


def read_densities(layout, top):
    area = top.bbox().area()
    found = {}
    for name in DENSITY_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        drawn = db.Region(top.begin_shapes_rec(index)).merged().area() if index is not None else 0
        found[name] = drawn / area
    return found


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FloorplanError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise FloorplanError(f"{path} does not read as a layout: {problem}") from None
    top = top_cell(layout, path)
    outline = top.dbbox()
    if outline.empty():
        raise FloorplanError(f"{path}: top cell {top.name} is empty")
    blocks = read_blocks(top)
    pins, probes = read_labels(layout, top, outline)
    routes, channel = read_routes(layout, top, blocks)
    return Floorplan(top.name, outline, blocks, pins, probes, routes, channel, read_densities(layout, top))


def summary(plan):
    """The figures that the picture shows, as lines of text."""
    outline = plan.box
    lines = [f"{plan.name}: {outline.width():.3f} x {outline.height():.3f} um, {outline.area():.3f} um2"]
    for block in plan.blocks:
        box = block.box
        lines.append(f"block {block.name}: {box.width():.3f} x {box.height():.3f} um at ({box.left:.3f}, "
                     f"{box.bottom:.3f}), {box.area():.3f} um2")
    taken = sum(block.box.area() for block in plan.blocks)
    lines.append(f"blocks: {taken:.3f} um2, {100 * taken / outline.area():.1f}% of the outline")
    if plan.channel:
        left, right = plan.channel_span()
        box = plan.channel_box
        lines.append(f"channel: {len(plan.channel)} lines from x = {box.left:.3f} to {box.right:.3f}, "
                     f"y = {box.bottom:.3f} to {box.top:.3f}, in {right - left:.3f} um between the blocks")
    for pin in plan.pins:
        box = pin.box
        lines.append(f"pin {pin.name}: {pin.metal}, {'/'.join(pin.edges) or 'inside'}, x = {box.left:.3f} to "
                     f"{box.right:.3f}, y = {box.bottom:.3f} to {box.top:.3f}")
    for probe in plan.probes:
        lines.append(f"probe {probe.name}: {probe.metal} label at ({probe.x:.3f}, {probe.y:.3f})")
    lines.append("drawn density: " + ", ".join(f"{name} {100 * value:.1f}%" for name, value in plan.densities.items()))
    return lines


# DRAWING

COLOURS = {"metal1": "tab:blue", "metal2": "tab:orange", "metal3": "tab:green", "metal4": "tab:red",
           "metal5": "tab:purple", "topmetal1": "goldenrod"}
DETAIL_WIDTH = 6.0              # um of the bottom edge from the left corner, drawn enlarged


def _polygon(axis, points, **style):
    from matplotlib.patches import Polygon

    axis.add_patch(Polygon([(point.x, point.y) for point in points], closed=True, **style))


def _box(axis, box, **style):
    from matplotlib.patches import Rectangle

    axis.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), **style))


def _pin_label(pin):
    return f"{pin.name} ({pin.metal})"


def draw_plan(axis, plan):
    outline = plan.box
    _box(axis, outline, fill=False, edgecolor="black", linewidth=1.2)

    # supply stripes
    for stripe in plan.stripes:
        _box(axis, stripe.box, facecolor=COLOURS["topmetal1"], alpha=0.25, edgecolor="none")
        axis.text(outline.right + 1.0, stripe.box.center().y, f"{stripe.name} y = {stripe.box.center().y:.1f}",
                  va="center", fontsize=6.5, color="darkgoldenrod")

    # blocks
    for block in plan.blocks:
        box = block.box
        _box(axis, box, facecolor="whitesmoke", edgecolor="black", linewidth=0.9, alpha=0.7)
        text = f"{block.name}\n{box.width():.3f} x {box.height():.3f}\nat ({box.left:.3f}, {box.bottom:.3f})"
        if box.width() < 0.3 * box.height():
            # upright, in the lower part of a tall block, below the probes of the read path
            axis.text(box.center().x, box.bottom + 0.3 * box.height(), text, ha="center", va="center", fontsize=7,
                      rotation=90)
        else:
            axis.text(box.center().x, box.center().y, text, ha="center", va="center", fontsize=7)

    # own wiring between the blocks
    for metal in DRAWN_ROUTES:
        for polygon in plan.routes.get(metal, []):
            _polygon(axis, list(polygon.each_point_hull()), facecolor=COLOURS[metal], edgecolor="none", alpha=0.8)

    # channel
    channel = plan.channel_box
    if channel is not None:
        left, right = plan.channel_span()
        _box(axis, channel, fill=False, edgecolor=COLOURS[CHANNEL_METAL], linestyle="--", linewidth=0.8)
        axis.annotate("", (left, outline.top + 3), (right, outline.top + 3),
                      arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
        axis.text((left + right) / 2, outline.top + 4, f"channel {right - left:.3f}, {len(plan.channel)} lines",
                  ha="center", va="bottom", fontsize=6.5, color=COLOURS[CHANNEL_METAL])

    # gaps between blocks stacked in one column
    for block in plan.blocks:
        for other in plan.blocks:
            gap = other.box.bottom - block.box.top
            overlap = min(block.box.right, other.box.right) - max(block.box.left, other.box.left)
            if 0 < gap < 2.0 and overlap > 0:
                axis.text(max(block.box.left, other.box.left) + 1.0, other.box.bottom + 1.0,
                          f"gap {gap:.2f} below", va="bottom", fontsize=6.5)
    lowest = min((block.box.bottom for block in plan.blocks), default=outline.bottom)
    if lowest > outline.bottom:
        axis.text(outline.right + 1.0, (outline.bottom + lowest) / 2, f"clock strip {lowest - outline.bottom:.2f}",
                  va="center", fontsize=6.5, color=COLOURS["metal3"])

    # pins on the edges, away from the crowded corner that the detail shows
    for pin in plan.pins:
        if pin.metal == "topmetal1" or not pin.edges:
            continue
        _box(axis, pin.box, facecolor=COLOURS[pin.metal], edgecolor="black", linewidth=0.3)
        if "bottom" in pin.edges and pin.box.center().x > DETAIL_WIDTH:
            axis.text(pin.box.center().x, outline.bottom - 1.0, _pin_label(pin), rotation=90, ha="center",
                      va="top", fontsize=6)
    corner = [pin for pin in plan.pins if "bottom" in pin.edges and pin.box.center().x <= DETAIL_WIDTH]
    if corner:
        axis.text(DETAIL_WIDTH / 2, outline.bottom - 1.0, f"{len(corner)} pins,\nsee detail", rotation=90,
                  ha="center", va="top", fontsize=6)

    # probes
    for index, probe in enumerate(sorted(plan.probes, key=lambda probe: (probe.y, probe.x))):
        axis.plot(probe.x, probe.y, marker="x", color="crimson", markersize=4)
        axis.annotate(probe.name, (probe.x, probe.y), xytext=(6, 9 if index % 2 else -11), textcoords="offset points",
                      fontsize=6, color="crimson", arrowprops={"arrowstyle": "-", "color": "crimson", "linewidth": 0.4})

    # outline dimensions
    axis.annotate("", (outline.left, outline.top + 11), (outline.right, outline.top + 11),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axis.text(outline.center().x, outline.top + 12, f"{outline.width():.3f} um", ha="center", fontsize=8)
    axis.annotate("", (outline.left - 6, outline.bottom), (outline.left - 6, outline.top),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axis.text(outline.left - 7, outline.center().y, f"{outline.height():.3f} um", rotation=90, ha="right",
              va="center", fontsize=8)

    # legend
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    handles = [Patch(facecolor=COLOURS[metal], label=f"{metal} between the blocks") for metal in DRAWN_ROUTES]
    handles += [Patch(facecolor=COLOURS["topmetal1"], alpha=0.25, label="topmetal1 supply pins"),
                Patch(fill=False, edgecolor=COLOURS[CHANNEL_METAL], linestyle="--", label="channel lines"),
                Line2D([], [], marker="x", color="crimson", linestyle="none", label="probe labels")]

    axis.set_xlim(outline.left - 12, outline.right + 24)
    axis.set_ylim(outline.bottom - 16, outline.top + 20)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    return handles


def draw_detail(axis, plan):
    corner = [pin for pin in plan.pins if "bottom" in pin.edges and pin.box.center().x <= DETAIL_WIDTH]
    metals = sorted({pin.metal for pin in corner}, key=list(PIN_LAYERS).index)
    for pin in corner:
        _box(axis, pin.box, facecolor=COLOURS[pin.metal], edgecolor="black", linewidth=0.4, alpha=0.6)
        below = metals.index(pin.metal) % 2 == 0
        axis.text(pin.box.center().x, pin.box.bottom - 0.1 if below else pin.box.top + 0.1, _pin_label(pin),
                  rotation=90, ha="center", va="top" if below else "bottom", fontsize=6.5)
    axis.axhline(plan.box.bottom, color="black", linewidth=0.8)
    axis.set_xlim(plan.box.left, plan.box.left + DETAIL_WIDTH)
    axis.set_ylim(plan.box.bottom - 2.2, plan.box.bottom + 3.2)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_title("bottom edge, left corner, enlarged", fontsize=8)


def draw(plan, out, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure = pyplot.figure(figsize=(8.5, 13), dpi=110)
    grid = figure.add_gridspec(2, 1, height_ratios=(6, 1))
    handles = draw_plan(figure.add_subplot(grid[0]), plan)
    draw_detail(figure.add_subplot(grid[1]), plan)
    figure.legend(handles=handles, loc="lower right", fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.floorplan",
                                        description="Floorplan of a placed tile, read from its GDS.")
    arguments.add_argument("gds", type=pathlib.Path)
    arguments.add_argument("out", type=pathlib.Path, help="picture to write (PNG)")
    arguments.add_argument("--title", default="")
    options = arguments.parse_args(argv)
    try:
        plan = read(options.gds)
    except FloorplanError as problem:
        print(f"floorplan: {problem}", file=sys.stderr)
        return 1
    title = options.title or (f"{plan.name}: {plan.box.width():.3f} x {plan.box.height():.3f} um, "
                              f"drawn from {options.gds} by buckle_rows.analysis.floorplan")
    print("\n".join(summary(plan)))
    draw(plan, options.out, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
