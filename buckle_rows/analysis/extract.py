"""Wire capacitance and resistance of a drawn cell, from the kit's Magic extraction figures.

All figures come from the IHP SG13G2 Magic technology file (ihp-sg13g2-extract.tech under
libs.tech/magic), section extract, style ngspice, nominal variant (), in units microns:

- sheet resistance: ``resist`` lines, milliohm per square (Metal1 to Metal5)
- cut resistance: ``contact`` lines, milliohm per cut (via1 to via4; Magic divides the figure
  by the number of cuts, which it counts from the cifoutput squares rule)
- area to substrate: ``defaultareacap``, aF/um^2
- fringe to substrate: ``defaultperimeter``, aF/um of edge
- overlap between layers: ``defaultoverlap``, aF/um^2
- fringe from an edge to another layer: ``defaultsideoverlap``, aF/um of edge
- coupling between same-layer edges: ``defaultsidewall C offset``, C / (separation + offset)
  aF per um of facing edge
- search distance: ``sidehalo``, um

The wire layers are Metal1 to Metal5 and field poly (GatPoly outside Activ). Diffusion
(Activ minus GatPoly) and gate poly are conductors that a wire above can couple to, but their
own capacitance is left to the device models. For each net and wire layer:

- Area over no lower conductor goes to ground at the area figure. Area over the nearest lower
  conductor (one not covered by a conductor between the two) couples to that conductor's net
  at the overlap figure. Area over the net's own conductors counts nowhere.
- Each edge looks outward as far as ``sidehalo`` or the first shape on its own layer, whichever
  is nearer. The first shape couples at the sidewall figure, shared half and half between the
  two facing edges. A conductor of another layer inside the search strip takes the share
  (2/pi) (atan(m d_far) - atan(m d_near)) of the edge's side-overlap figure, where d_near and
  d_far bound it across the strip and m is 0.02/um per aF/um^2 of the pair's overlap figure.
  Fringe to substrate keeps the perimeter figure less the same share (m from the area figure)
  of every lower conductor in the strip, and beyond the first same-layer shape at distance s
  only the share (2/pi) atan(m s) remains.

This is the fringe law of Magic 8.3.629 as found from its output on test wires (see the
Wire extraction note), so that the two tools can be compared term by term. We take the sidewall
offset as written, where Magic rounds it to 10 nm. Wells count as ground. Only Manhattan
edges are handled.

Resistance comes from a resistor network of each metal layer of one net, rastered into
squares of a pitch p, with every cut its own resistor between the squares it covers above and
below. Each terminal, and the metal under each cut, is taken as one node.
"""

import math
import os
import pathlib
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from ..primitives.layers import LAYERS, PIN_LAYERS

KIT_TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
STYLE, VARIANT = "ngspice", "()"
FRINGE_MULT = 0.02          # 1/um per aF/um^2
PITCH = 0.05                # um, squares of the resistor network
CUT_SIDE = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19}

# LAYERS, bottom up; level is Magic's plane order, and diffusion and poly share a plane
DRAWN = {name: LAYERS[name] for name in ("activ", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3",
                                         "via3", "metal4", "via4", "metal5")}
LABELS = {metal: LAYERS[label] for metal, (_, label) in PIN_LAYERS.items() if metal in DRAWN}
LEVEL = {"diff": 2, "poly": 2, "metal1": 4, "metal2": 5, "metal3": 6, "metal4": 7, "metal5": 8}
CONDUCTORS = list(LEVEL)
STACK = ["diff", "poly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
WIRES = ["poly", "metal1", "metal2", "metal3", "metal4", "metal5"]
METALS = WIRES[1:]
TYPES = {"diff": "alldifflvnonfet", "poly": "allpoly", "metal1": "allm1", "metal2": "allm2",
         "metal3": "allm3", "metal4": "allm4", "metal5": "allm5"}
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5")}


class ExtractError(ValueError):
    pass


# TECHNOLOGY FILE

@dataclass
class Tech:
    path: pathlib.Path
    sidehalo: float
    lines: dict = field(default_factory=dict)       # keyword: [(types, other types, figures as words, line)]

    def _find(self, keyword, layer, other=None):
        found = [entry for entry in self.lines.get(keyword, [])
                 if TYPES[layer] in entry[0] and (other is None or TYPES[other] in entry[1])]
        what = f"{keyword} {TYPES[layer]}" + (f" over {TYPES[other]}" if other else "")
        if not found:
            raise ExtractError(f"{self.path}: section extract, style {STYLE}{VARIANT} has no {what}")
        if len(found) > 1:
            raise ExtractError(f"{self.path}: {what} is given on lines {', '.join(str(entry[3]) for entry in found)}")
        return [_number(text, self.path, found[0][3]) for text in found[0][2]]

    def areacap(self, layer):
        return self._find("defaultareacap", layer)[0]

    def perimeter(self, layer):
        return self._find("defaultperimeter", layer)[0]

    def sidewall(self, layer):
        values = self._find("defaultsidewall", layer)
        return values[0], (values[1] if len(values) > 1 else 0.0)

    def overlap(self, upper, lower):
        return self._find("defaultoverlap", upper, lower)[0]

    def sideoverlap(self, layer, other):
        return self._find("defaultsideoverlap", layer, other)[0]

    def fringe_mult(self, layer, other=None):
        """m of the fringe law for an edge on layer towards other, or towards substrate."""
        if other is None:
            return FRINGE_MULT * self.areacap(layer)
        upper, lower = (layer, other) if LEVEL[layer] > LEVEL[other] else (other, layer)
        return FRINGE_MULT * self.overlap(upper, lower)

    def sheet(self, layer):
        """Ohm per square."""
        if layer not in METALS:
            raise ExtractError(f"no sheet resistance is taken for {layer}; the network holds Metal1 to Metal5 only")
        return self._find("resist", layer)[0] / 1000     # a second number is Magic's corner fraction

    def cut(self, name):
        """Ohm per cut."""
        token = {"cont": "alldiffcont"}.get(name, name)
        found = [entry for entry in self.lines.get("contact", []) if token in entry[0]]
        if len(found) != 1:
            raise ExtractError(f"{self.path}: section extract, style {STYLE}{VARIANT} has {len(found)} contact lines for {token}")
        return _number(found[0][2][0], self.path, found[0][3]) / 1000


FORMS = {  # keyword: (type lists, numbers at least, numbers at most)
    "resist": (1, 1, 2),
    "contact": (1, 1, 1),
    "defaultareacap": (2, 1, 1),
    "defaultperimeter": (2, 1, 1),
    "defaultsidewall": (2, 1, 2),
    "defaultoverlap": (4, 1, 1),
    "defaultsideoverlap": (4, 1, 1),
}


def _types(word):
    """Type names of a Magic type list such as (allm1)/metal1 or allm5,*mimcap."""
    return {name for name in word.split("/")[0].strip("()").split(",") if name}


def _number(text, path, number):
    try:
        return float(text)
    except ValueError:
        raise ExtractError(f"{path}:{number}: {text!r} is not a number") from None


def read_tech(path=None):
    """The nominal ngspice figures of the extract section of a Magic technology file."""
    path = pathlib.Path(path or KIT_TECH)
    if not path.is_file():
        raise ExtractError(f"no technology file {path}")
    in_section = in_style = seen_style = False
    active = True
    units = sidehalo = None
    lines = defaultdict(list)
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not in_section:
            in_section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        keyword, args = words[0], words[1:]
        if keyword == "style":
            in_style = bool(args) and args[0] == STYLE
            seen_style |= in_style
            active = True
            continue
        if not in_style:
            continue
        if keyword in ("variants", "variant"):
            names = "".join(args).split(",")
            active = "*" in names or VARIANT in names
            continue
        if not active:
            continue
        if keyword == "units":
            units = args
        elif keyword == "cscale" and _number(args[0] if args else "", path, number) != 1:
            raise ExtractError(f"{path}:{number}: cscale {args[0]} is not handled, only 1")
        elif keyword == "sidehalo":
            if len(args) != 1:
                raise ExtractError(f"{path}:{number}: sidehalo takes one number")
            sidehalo = _number(args[0], path, number)
        elif keyword in FORMS:
            lists, fewest, most = FORMS[keyword]
            if not fewest <= len(args) - lists <= most:
                raise ExtractError(f"{path}:{number}: {keyword} line not understood: {raw.strip()}")
            # Numbers are read when a figure is used, since Magic takes words such as None in
            # lines that we never use.
            other = _types(args[2]) if lists == 4 else set()
            lines[keyword].append((_types(args[0]), other, args[lists:], number))
    if not in_section:
        raise ExtractError(f"{path}: no extract section")
    if not seen_style:
        raise ExtractError(f"{path}: the extract section has no style {STYLE}")
    if units != ["microns"]:
        raise ExtractError(f"{path}: style {STYLE} must give units microns")
    if sidehalo is None:
        raise ExtractError(f"{path}: style {STYLE} gives no sidehalo")
    return Tech(path, sidehalo, dict(lines))


def fringe_share(m, near, far):
    """Share of an edge's fringe that falls between near and far um from it."""
    return 2 / math.pi * (math.atan(m * far) - math.atan(m * near))


# CONNECTIVITY

@dataclass
class Capacitance:
    ground: dict                # net: fF
    coupling: dict              # (net, net) in name order: fF

    def between(self, first, second):
        return self.coupling.get(tuple(sorted((first, second))), 0.0)

    def total(self, net):
        return self.ground.get(net, 0.0) + sum(value for pair, value in self.coupling.items() if net in pair)


def _flat_copy(source, cell_name):
    layout = db.Layout()
    if isinstance(source, db.Cell):
        layout.dbu = source.layout().dbu
        top = layout.create_cell(source.name)
        top.copy_tree(source)
    else:
        path = pathlib.Path(source)
        if not path.is_file():
            raise ExtractError(f"no layout {path}")
        layout.read(str(path))
        if cell_name:
            top = layout.cell(cell_name)
            if top is None:
                raise ExtractError(f"{path} holds no cell {cell_name}")
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise ExtractError(f"{path} has {len(tops)} top cells; name one")
            top = tops[0]
    texts = []
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts += [(shape.text_string, metal, db.DPoint(shape.text_dpos.x, shape.text_dpos.y))
                      for shape in top.shapes(index).each(db.Shapes.STexts)]
    top.flatten(-1, True)
    return layout, top, texts


class Extraction:
    """Nets of a cell, flattened, with their conductors on each layer.

    source is a GDS path or a klayout.db.Cell, which is copied and left alone.
    """

    def __init__(self, source, cell_name=None, tech=None):
        self.tech = tech if isinstance(tech, Tech) else read_tech(tech)
        self.layout, self.top, texts = _flat_copy(source, cell_name)
        self.dbu = self.layout.dbu
        self._connect()
        self._name_nets(texts)

    def _connect(self):
        layout = self.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        drawn = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in DRAWN.items()}
        diff = drawn["activ"] - drawn["gatpoly"]
        l2n.register(diff, "diff")
        self.regions = {"diff": diff, "poly": drawn["gatpoly"], **{name: drawn[name] for name in METALS},
                        "cont": drawn["cont"], **{name: drawn[name] for name in VIAS}}
        for name in ("diff", "poly", "cont", *METALS, *VIAS):
            l2n.connect(self.regions[name])
        for lower in ("diff", "poly"):
            l2n.connect(self.regions[lower], self.regions["cont"])
        l2n.connect(self.regions["cont"], self.regions["metal1"])
        for name, (lower, upper) in VIAS.items():
            l2n.connect(self.regions[lower], self.regions[name])
            l2n.connect(self.regions[name], self.regions[upper])
        l2n.extract_netlist()
        self.l2n = l2n
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        self._nets = list(circuit.each_net()) if circuit else []

        # shapes of each net on each layer, merged, and each layer whole with the net of each part
        self._flat = {name: db.Region(self.top.begin_shapes_rec(layout.layer(*spec))).merged()
                      for name, spec in DRAWN.items()}
        self._flat["poly"] = self._flat.pop("gatpoly")
        self._flat["diff"] = self._flat["activ"] - self._flat["poly"]
        self.shapes = {}
        for net in self._nets:
            layers = {}
            for name in (*CONDUCTORS, "cont", *VIAS):
                region = l2n.shapes_of_net(net, self.regions[name], True)
                if not region.is_empty():
                    region.merge()
                    layers[name] = region
            if layers:
                self.shapes[net.cluster_id] = layers
        self._owners = {}
        for layer in CONDUCTORS:
            boxes, owners = [np.zeros((0, 4))], []
            for cluster, layers in self.shapes.items():
                if layer in layers:
                    found = self._boxes(layers[layer])
                    boxes.append(found)
                    owners += [cluster] * len(found)
            if owners:
                self._owners[layer] = (np.concatenate(boxes), np.array(owners))

    def _name_nets(self, texts):
        named = defaultdict(list)
        for text, metal, point in texts:
            net = self.l2n.probe_net(self.regions[metal], point)
            if net is None:
                raise ExtractError(f"label {text} at {point.x:.3f}, {point.y:.3f} lies on no {metal}")
            named[net.cluster_id].append(text)
        self.names, self.aliases = {}, {}
        taken = defaultdict(int)
        for cluster in sorted(self.shapes, key=self._anchor):
            if cluster in named:
                base = sorted(named[cluster])[0]
            else:
                layer, x, y = self._anchor(cluster)[1:]
                base = f"net_{layer}_{x:.3f}_{y:.3f}"
            taken[base] += 1
            name = base if taken[base] == 1 else f"{base}#{taken[base]}"
            self.names[cluster] = name
            self.aliases[name] = sorted(set(named.get(cluster, [])))
        self.clusters = {name: cluster for cluster, name in self.names.items()}

    def _anchor(self, cluster):
        """Lowest layer of a net and the lower left corner of its shapes there: a stable place to name it by."""
        layers = self.shapes[cluster]
        layer = min(layers, key=STACK.index)
        box = layers[layer].bbox()
        return (LEVEL.get(layer, 0), layer, box.left * self.dbu, box.bottom * self.dbu)

    @property
    def nets(self):
        return sorted(self.clusters)

    def region(self, net, layer):
        if net not in self.clusters:
            raise ExtractError(f"no net {net}; nets are {', '.join(self.nets[:20])}")
        return self.shapes[self.clusters[net]].get(layer, db.Region())

    def nets_at(self, layer, box):
        """Nets whose conductors on layer touch box (um)."""
        probe = db.Region(box.to_itype(self.dbu))
        return sorted(name for name, cluster in self.clusters.items()
                      if layer in self.shapes[cluster] and not self.shapes[cluster][layer].interacting(probe).is_empty())

    # CAPACITANCE

    def capacitance(self):
        """Capacitance to ground and between nets, in fF."""
        tech = self.tech
        ground = defaultdict(float)
        coupling = defaultdict(float)
        activ = self._flat["activ"]
        field_poly = {cluster: layers["poly"] - activ for cluster, layers in self.shapes.items() if "poly" in layers}
        present = {layer for layers in self.shapes.values() for layer in layers}

        for wire in WIRES:
            if wire not in present:
                continue
            own = field_poly if wire == "poly" else {cluster: layers[wire] for cluster, layers in self.shapes.items()
                                                     if wire in layers}
            own = {cluster: region for cluster, region in own.items() if not region.is_empty()}
            if not own:
                continue
            below = self._visible(wire, lower=True)
            above = self._visible(wire, lower=False)

            # AREA
            area_cap = tech.areacap(wire)
            pieces, owners, layers = below
            figures = {layer: tech.overlap(wire, layer) for layer in set(layers)}
            overlap = np.array([figures[layer] for layer in layers], dtype=float)
            for cluster, region in own.items():
                boxes = self._boxes(region)
                areas = _overlaps(boxes, pieces)
                ground[cluster] += area_cap * (_area(boxes) - float(areas.sum()))
                for index in np.nonzero((areas > 0) & (owners != cluster))[0]:
                    coupling[self._pair(cluster, int(owners[index]))] += overlap[index] * areas[index]

            # EDGES
            if wire == "poly":
                activ_edges = activ.edges()
                edges = {cluster: region.edges() - activ_edges for cluster, region in own.items()}
            else:
                edges = {cluster: region.edges() for cluster, region in own.items()}
            self._edges(wire, edges, below, above, ground, coupling)

        names = self.names
        return Capacitance({names[cluster]: value / 1000 for cluster, value in ground.items()},
                           {tuple(sorted((names[a], names[b]))): value / 1000 for (a, b), value in coupling.items()
                            if value != 0})

    @staticmethod
    def _pair(first, second):
        return (first, second) if first < second else (second, first)

    def _boxes(self, region):
        """Rectangles (x0, y0, x1, y1) in um that tile a Manhattan region."""
        boxes = []
        for polygon in region.decompose_trapezoids_to_region().each():
            if not polygon.is_box():
                raise ExtractError(f"a shape at {polygon.bbox().to_dtype(self.dbu)} is not Manhattan")
            box = polygon.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
        return np.array(boxes, dtype=float).reshape(-1, 4) * self.dbu

    def _visible(self, wire, lower):
        """Conductors of other layers that wire sees below it, or above it, with no conductor between.

        Returns rectangles (x0, y0, x1, y1) in um and, for each, its net and layer.
        """
        level = LEVEL[wire]
        layers = [layer for layer in CONDUCTORS if (LEVEL[layer] < level if lower else LEVEL[layer] > level)]
        boxes, clusters, names = [np.zeros((0, 4))], [np.zeros(0, dtype=int)], []
        for layer in layers:
            if layer not in self._owners:
                continue
            low, high = sorted((LEVEL[layer], level))
            region = self._flat[layer]
            for name in CONDUCTORS:
                if low < LEVEL[name] < high:
                    region = region - self._flat[name]
            found = self._boxes(region)
            boxes.append(found)
            clusters.append(self._owner(layer, found))
            names += [layer] * len(found)
        return np.concatenate(boxes), np.concatenate(clusters), names

    def _owner(self, layer, boxes):
        """Net of each rectangle that lies inside one net's conductor on layer."""
        owned, owners = self._owners[layer]
        result = np.full(len(boxes), -1)
        centre_x = (boxes[:, 0] + boxes[:, 2]) / 2
        centre_y = (boxes[:, 1] + boxes[:, 3]) / 2
        for start in range(0, len(boxes), 256):
            x = centre_x[start:start + 256, None]
            y = centre_y[start:start + 256, None]
            inside = (owned[:, 0] < x) & (x < owned[:, 2]) & (owned[:, 1] < y) & (y < owned[:, 3])
            hit = inside.any(axis=1)
            result[start:start + 256][hit] = owners[inside.argmax(axis=1)[hit]]

            # A piece that spans two rectangles of its net can have its centre on their shared
            # edge, so it is looked up again with the edges included.
            edge = ~hit
            if edge.any():
                touching = (owned[:, 0] <= x) & (x <= owned[:, 2]) & (owned[:, 1] <= y) & (y <= owned[:, 3])
                found = edge & touching.any(axis=1)
                result[start:start + 256][found] = owners[touching.argmax(axis=1)[found]]
        if (result < 0).any():
            raise ExtractError(f"a {layer} piece belongs to no net")
        return result

    def _edges(self, wire, edges, below, above, ground, coupling):
        tech = self.tech
        halo = tech.sidehalo
        perimeter = tech.perimeter(wire)
        sidewall, offset = tech.sidewall(wire)
        sub_mult = tech.fringe_mult(wire)

        # conductors of other layers, with their figures as seen from this wire
        piece_boxes = np.concatenate([below[0], above[0]])
        piece_nets = np.concatenate([below[1], above[1]])
        piece_layers = below[2] + above[2]
        is_below = np.array([True] * len(below[2]) + [False] * len(above[2]), dtype=bool)
        figures = {layer: (tech.sideoverlap(wire, layer), tech.fringe_mult(wire, layer)) for layer in set(piece_layers)}
        piece_figure = np.array([figures[layer][0] for layer in piece_layers], dtype=float)
        piece_mult = np.array([figures[layer][1] for layer in piece_layers], dtype=float)

        # edges by outward direction, as (u0, u1, v, cluster) with the outward normal along +v
        facing = {direction: [] for direction in "NSEW"}
        for cluster, found in edges.items():
            for edge in found.each():
                x1, y1, x2, y2 = (value * self.dbu for value in (edge.x1, edge.y1, edge.x2, edge.y2))
                if y1 == y2:
                    facing["N" if x2 > x1 else "S"].append((x1, x2, y1, cluster))
                elif x1 == x2:
                    facing["W" if y2 > y1 else "E"].append((y1, y2, x1, cluster))
                else:
                    raise ExtractError(f"{wire} edge {x1:.3f},{y1:.3f} to {x2:.3f},{y2:.3f} is not Manhattan")
        opposite = {"N": "S", "S": "N", "E": "W", "W": "E"}

        for direction, found in facing.items():
            if not found:
                continue
            sign = -1.0 if direction in "SW" else 1.0
            own = [(min(a, b), max(a, b), sign * v, cluster) for a, b, v, cluster in found]
            blockers = _oriented([(min(a, b), max(a, b), sign * v, cluster)
                                  for a, b, v, cluster in facing[opposite[direction]]])
            pieces = _rotate(piece_boxes, direction)

            for u0, u1, v, cluster in own:
                # first shape on this layer beyond each part of the edge
                near = np.nonzero((blockers[:, 1] > u0) & (blockers[:, 0] < u1) & (blockers[:, 2] > v)
                                  & (blockers[:, 2] <= v + halo))[0]
                hits = [(max(h0, u0), min(h1, u1), gap - v, int(net)) for h0, h1, gap, net in blockers[near].tolist()]
                stops = sorted({u0, u1, *(hit[0] for hit in hits), *(hit[1] for hit in hits)})
                starts, ends, reach = [], [], []
                for a, b in zip(stops, stops[1:]):
                    if b <= a:
                        continue
                    covering = [(gap, net) for h0, h1, gap, net in hits if h0 <= a and h1 >= b]
                    length = b - a
                    if covering:
                        distance, other = min(covering)
                        ground[cluster] += perimeter * length * fringe_share(sub_mult, 0, distance)
                        if other != cluster:
                            coupling[self._pair(cluster, other)] += sidewall / 2 * length / (distance + offset)
                    else:
                        distance = halo
                        ground[cluster] += perimeter * length
                    starts.append(a)
                    ends.append(b)
                    reach.append(distance)

                # conductors of other layers in the strip beyond the edge
                seen = np.nonzero((pieces[:, 2] > u0) & (pieces[:, 0] < u1) & (pieces[:, 3] > v)
                                  & (pieces[:, 1] < v + halo))[0]
                if not len(seen):
                    continue
                box = pieces[seen]
                starts, ends, reach = (np.array(values)[:, None] for values in (starts, ends, reach))
                width = np.clip(np.minimum(ends, box[:, 2]) - np.maximum(starts, box[:, 0]), 0, None)
                near_side = np.maximum(box[:, 1] - v, 0)
                far_side = np.maximum(np.minimum(box[:, 3] - v, reach), near_side)
                share = np.arctan(piece_mult[seen] * far_side) - np.arctan(piece_mult[seen] * near_side)
                weight = (width * share).sum(axis=0) * (2 / math.pi)
                lower = is_below[seen]
                if lower.any():
                    sub_share = np.arctan(sub_mult * far_side) - np.arctan(sub_mult * near_side)
                    ground[cluster] -= perimeter * 2 / math.pi * float((width * sub_share)[:, lower].sum())
                nets = piece_nets[seen]
                for index in np.nonzero((weight > 0) & (nets != cluster))[0]:
                    coupling[self._pair(cluster, int(nets[index]))] += piece_figure[seen[index]] * weight[index]

    # RESISTANCE

    def resistance(self, first, second, pitch=PITCH):
        """Resistance in ohm between two terminals of one net.

        A terminal is (layer, klayout.db.DBox in um) or a list of them, and is taken as one node.
        """
        voltages = self.solve({"a": first, "b": second}, {"a": 1.0}, "b", pitch)
        return voltages["a"]

    def solve(self, terminals, currents, reference, pitch=PITCH):
        """Terminal voltages (V) of one net for currents (A) into some terminals, the reference at 0 V."""
        if reference not in terminals:
            raise ExtractError(f"the reference {reference} is not among the terminals")
        unknown = [name for name in currents if name not in terminals]
        if unknown:
            raise ExtractError(f"current into {', '.join(unknown)}, which is no terminal")
        parts = {name: _terminal_parts(name, terminal) for name, terminal in terminals.items()}
        nets = set()
        for name, found in parts.items():
            for layer, box in found:
                if layer not in METALS:
                    raise ExtractError(f"terminal {name} is on {layer}; terminals lie on Metal1 to Metal5")
                touched = self.nets_at(layer, box)
                if len(touched) != 1:
                    raise ExtractError(f"terminal {name} ({layer} {box}) touches {len(touched)} nets: {', '.join(touched)}")
                nets.update(touched)
        if len(nets) != 1:
            raise ExtractError(f"the terminals lie on {len(nets)} nets: {', '.join(sorted(nets))}")
        network = Network(self, nets.pop(), pitch)
        return network.solve(parts, currents, reference)


def _terminal_parts(name, terminal):
    if isinstance(terminal, tuple) and len(terminal) == 2 and isinstance(terminal[0], str):
        terminal = [terminal]
    parts = list(terminal)
    if not parts or not all(isinstance(part, tuple) and len(part) == 2 and isinstance(part[1], db.DBox)
                            for part in parts):
        raise ExtractError(f"terminal {name} must be (layer, DBox) or a list of them")
    return parts


def _oriented(rows):
    return np.array(rows, dtype=float).reshape(-1, 4)


def _rotate(boxes, direction):
    """Rectangles (x0, y0, x1, y1) as (u0, v0, u1, v1) in the frame where direction points along +v."""
    x0, y0, x1, y1 = boxes.T
    if direction == "N":
        found = (x0, y0, x1, y1)
    elif direction == "S":
        found = (x0, -y1, x1, -y0)
    elif direction == "E":
        found = (y0, x0, y1, x1)
    else:
        found = (y0, -x1, y1, -x0)
    return np.stack(found, axis=1).reshape(-1, 4)


def _area(boxes):
    return float(np.sum((boxes[:, 2] - boxes[:, 0]) * (boxes[:, 3] - boxes[:, 1])))


def _overlaps(boxes, pieces):
    """Overlap area of each piece with a set of disjoint boxes."""
    total = np.zeros(len(pieces))
    for x0, y0, x1, y1 in boxes:
        width = np.minimum(pieces[:, 2], x1) - np.maximum(pieces[:, 0], x0)
        height = np.minimum(pieces[:, 3], y1) - np.maximum(pieces[:, 1], y0)
        total += np.clip(width, 0, None) * np.clip(height, 0, None)
    return total


# RESISTOR NETWORK

class Network:
    """Squares of pitch p on each metal of one net, joined by their shared faces and by the cuts."""

    def __init__(self, extraction, net, pitch):
        if pitch <= 0:
            raise ExtractError(f"pitch {pitch} um")
        self.extraction, self.net, self.pitch = extraction, net, pitch
        tech = extraction.tech
        self.grids = {}
        offset = 0
        for layer in METALS:
            region = extraction.region(net, layer)
            if region.is_empty():
                continue
            grid = _Grid(extraction._boxes(region), pitch, tech.sheet(layer), offset)
            offset += grid.size
            self.grids[layer] = grid
        self.size = offset
        self.cuts = []
        for name, (lower, upper) in VIAS.items():
            region = extraction.region(net, name)
            if region.is_empty():
                continue
            ohms = tech.cut(name)
            for polygon in region.each():
                box = polygon.bbox().to_dtype(extraction.dbu)
                side = CUT_SIDE[name]
                if abs(box.width() - side) > 1e-6 or abs(box.height() - side) > 1e-6:
                    raise ExtractError(f"{name} at {box} is not one {side} um cut")
                self.cuts.append((name, box, lower, upper, ohms))

    def nodes_under(self, layer, box):
        grid = self.grids.get(layer)
        return grid.nodes_in(box) if grid else np.zeros(0, dtype=int)

    def solve(self, parts, currents, reference):
        from scipy.sparse import coo_matrix
        from scipy.sparse.csgraph import connected_components
        from scipy.sparse.linalg import spsolve

        rows, cols, values = [], [], []
        for grid in self.grids.values():
            first, second, conductance = grid.links()
            rows.append(first)
            cols.append(second)
            values.append(conductance)

        # one node for the metal under each cut and for each terminal
        ties = []
        cut_ends = []
        for name, box, lower, upper, ohms in self.cuts:
            ends = []
            for layer in (lower, upper):
                under = self.nodes_under(layer, box)
                if not len(under):
                    raise ExtractError(f"{name} at {box} of net {self.net} has no {layer} of the net")
                ties.append(under)
                ends.append(under[0])
            cut_ends.append((ends[0], ends[1], 1 / ohms))
        anchors = {}
        for name, found in parts.items():
            nodes = np.concatenate([self.nodes_under(layer, box) for layer, box in found])
            if not len(nodes):
                raise ExtractError(f"terminal {name} covers no metal of net {self.net}")
            ties.append(nodes)
            anchors[name] = nodes[0]

        tie_rows = np.concatenate([group[:-1] for group in ties] + [np.zeros(0, dtype=int)])
        tie_cols = np.concatenate([group[1:] for group in ties] + [np.zeros(0, dtype=int)])
        tied = coo_matrix((np.ones(len(tie_rows)), (tie_rows, tie_cols)), shape=(self.size, self.size))
        _, merged = connected_components(tied, directed=False)

        if cut_ends:
            lower, upper, conductance = (np.array(column) for column in zip(*cut_ends))
            rows.append(lower)
            cols.append(upper)
            values.append(conductance)
        first = merged[np.concatenate(rows)]
        second = merged[np.concatenate(cols)]
        conductance = np.concatenate(values)
        keep = first != second
        first, second, conductance = first[keep], second[keep], conductance[keep]
        count = int(merged.max()) + 1

        graph = coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
        _, part_of = connected_components(graph, directed=False)
        home = part_of[merged[anchors[reference]]]
        apart = [name for name in parts if part_of[merged[anchors[name]]] != home]
        if apart:
            raise ExtractError(f"terminals {', '.join(apart)} of net {self.net} have no metal path to {reference}")

        matrix = coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                             (np.concatenate([first, second, first, second]),
                              np.concatenate([first, second, second, first]))), shape=(count, count)).tocsr()
        inside = np.nonzero(part_of == home)[0]
        ground = merged[anchors[reference]]
        inside = inside[inside != ground]
        position = np.full(count, -1)
        position[inside] = np.arange(len(inside))
        injected = np.zeros(len(inside))
        for name, amps in currents.items():
            node = merged[anchors[name]]
            if node != ground:
                injected[position[node]] += amps
        voltages = np.atleast_1d(spsolve(matrix[inside][:, inside].tocsc(), injected))
        result = {}
        for name in parts:
            node = merged[anchors[name]]
            result[name] = 0.0 if node == ground else float(voltages[position[node]])
        return result


class _Grid:
    """Squares of one metal of a net. Square (row, column) spans [column p, (column + 1) p) in x."""

    def __init__(self, boxes, pitch, sheet, offset):
        self.pitch, self.sheet = pitch, sheet
        low = np.floor(boxes[:, :2].min(axis=0) / pitch).astype(int)
        high = np.ceil(boxes[:, 2:].max(axis=0) / pitch).astype(int)
        self.origin = low
        columns, rows = high - low
        self.cover = np.zeros((rows, columns))
        self.vertical = np.zeros((rows, columns))      # face on the left of a square: metal length along it
        self.horizontal = np.zeros((rows, columns))    # face below a square
        xs = (low[0] + np.arange(columns + 1)) * pitch
        ys = (low[1] + np.arange(rows + 1)) * pitch
        for x0, y0, x1, y1 in boxes:
            across_x = np.clip(np.minimum(xs[1:], x1) - np.maximum(xs[:-1], x0), 0, None)
            across_y = np.clip(np.minimum(ys[1:], y1) - np.maximum(ys[:-1], y0), 0, None)
            self.cover += np.outer(across_y, across_x) / pitch ** 2
            inside_x = (xs[:-1] >= x0 - 1e-9) & (xs[:-1] < x1 - 1e-9)
            inside_y = (ys[:-1] >= y0 - 1e-9) & (ys[:-1] < y1 - 1e-9)
            self.vertical += np.outer(across_y, inside_x)
            self.horizontal += np.outer(inside_y, across_x)
        present = self.cover > 1e-9
        self.index = np.full(self.cover.shape, -1)
        self.index[present] = offset + np.arange(int(present.sum()))
        self.size = int(present.sum())
        self.xs, self.ys = xs, ys

    def links(self):
        firsts, seconds, values = [], [], []
        for face, shift in ((self.vertical, (0, 1)), (self.horizontal, (1, 0))):
            here = self.index[shift[0]:, shift[1]:]
            there = self.index[:self.index.shape[0] - shift[0], :self.index.shape[1] - shift[1]]
            length = face[shift[0]:, shift[1]:]
            use = (here >= 0) & (there >= 0) & (length > 1e-9)
            firsts.append(here[use])
            seconds.append(there[use])
            values.append(length[use] / (self.sheet * self.pitch))
        return np.concatenate(firsts), np.concatenate(seconds), np.concatenate(values)

    def nodes_in(self, box):
        columns = np.nonzero((self.xs[1:] > box.left + 1e-9) & (self.xs[:-1] < box.right - 1e-9))[0]
        rows = np.nonzero((self.ys[1:] > box.bottom + 1e-9) & (self.ys[:-1] < box.top - 1e-9))[0]
        if not len(columns) or not len(rows):
            return np.zeros(0, dtype=int)
        found = self.index[np.ix_(rows, columns)].ravel()
        return found[found >= 0]


def extract(source, cell_name=None, tech=None):
    return Extraction(source, cell_name, tech)


def main(argv=None):
    import argparse
    import sys
    import time

    parser = argparse.ArgumentParser(prog="python3 -m buckle_rows.analysis.extract",
                                     description="Capacitance of the nets of a GDS cell, from the kit's Magic figures.")
    parser.add_argument("gds")
    parser.add_argument("nets", nargs="*", help="nets to print (default: every labelled net)")
    parser.add_argument("--cell", help="cell to extract (default: the only top cell)")
    parser.add_argument("--tech", help=f"Magic technology file (default: {KIT_TECH})")
    args = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        extraction = Extraction(args.gds, args.cell, args.tech)
        found = extraction.capacitance()
        names = args.nets or [name for name in extraction.nets if extraction.aliases[name]]
        missing = [name for name in names if name not in extraction.clusters]
        if missing:
            raise ExtractError(f"no net {', '.join(missing)} in {args.gds}")
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    took = time.perf_counter() - start
    print(f"{'net':12s} {'ground fF':>10s} {'coupled fF':>11s} {'total fF':>10s}")
    for name in names:
        ground = found.ground.get(name, 0.0)
        print(f"{name:12s} {ground:10.3f} {found.total(name) - ground:11.3f} {found.total(name):10.3f}")
    print(f"{len(extraction.nets)} nets in {took:.2f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
