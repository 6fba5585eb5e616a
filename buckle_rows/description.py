import dataclasses
import math
import os
import pathlib
import runpy
import types
import typing

from .cells import CELLS, control
from .cells.column_slice import COLUMNS as SLICE_COLUMNS
from .cells.bitcell import BitcellSizes
from .cells.control import ControlSizes
from .cells.dl_load import LoadSizes
from .cells.flop import FlopSizes
from .cells.hbt_sense import SenseSizes
from .cells.logic import BufferSizes, GateSizes
from .cells.sense_bias import BiasSizes
from .cells.sense_latch import LatchSizes
from .cells.switch import SwitchSizes
from .cells.word_driver import WordDriverSizes
from .cells.write_driver import DriverSizes
from .primitives import rppd, rules

DEFAULT = pathlib.Path(__file__).resolve().parents[1] / "tiles" / "tile_16x16_m4.py"
KITS = ("ihp-sg13g2",)      # kits whose rules the primitives follow
TOLERANCE = 1e-9


class DescriptionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Tile:
    name: str
    kit: str
    vdd: float
    rows: int
    columns: int
    mux: int
    sizes: typing.Mapping[str, object]      # cell name to its sizes dataclass


@dataclasses.dataclass(frozen=True)
class Kind:
    what: str
    minimum: float
    rule: str = ""
    unit: str = " um"
    even: bool = False
    odd: bool = False


# FIELD CLASSES, with the SG13G2 minimum of each
MOS_WIDTH = Kind("MOS width", rules.ACTIV_WIDTH, "Act.a")
MOS_LENGTH = Kind("MOS length", rules.GATE_LENGTH, "Gat.a")
RPPD_WIDTH = Kind("rppd width", rppd.MIN_WIDTH, "Rppd.a")      # 0.50 um in the kit's rule deck sg13g2_maximal.drc
RPPD_LENGTH = Kind("rppd length", rppd.MIN_LENGTH, "Rppd.e")
PITCH = Kind("pitch", rules.GRID, "one grid step")
FINGERS = Kind("finger count", 1, unit="")
PAIR_FINGERS = Kind("finger count", 2, "a common-centroid pair", unit="", even=True)
ODD_FINGERS = Kind("finger count", 1, unit="", odd=True)
COUNT = Kind("count", 1, unit="")
PAIRS = Kind("pair count", 0, unit="")

FIELDS = {
    BitcellSizes: dict(access_width=MOS_WIDTH, pulldown_width=MOS_WIDTH, pullup_width=MOS_WIDTH,
                       length=MOS_LENGTH, cell_width=PITCH),
    LoadSizes: dict(width=MOS_WIDTH, length=MOS_LENGTH, fingers=PAIR_FINGERS),
    SwitchSizes: dict(width=MOS_WIDTH, length=MOS_LENGTH),
    SenseSizes: dict(rows=COUNT, load_width=RPPD_WIDTH, load_length=RPPD_LENGTH, switch_width=MOS_WIDTH,
                     switch_length=MOS_LENGTH, tail_width=MOS_WIDTH, tail_length=MOS_LENGTH),
    BiasSizes: dict(switch_width=MOS_WIDTH, switch_fingers=FINGERS, switch_length=MOS_LENGTH,
                    resistor_width=RPPD_WIDTH, resistor_length=RPPD_LENGTH, reference_width=MOS_WIDTH,
                    reference_length=MOS_LENGTH, pulldown_width=MOS_WIDTH, pulldown_length=MOS_LENGTH),
    LatchSizes: dict(input_width=MOS_WIDTH, input_length=MOS_LENGTH, input_fingers=PAIR_FINGERS, tail_width=MOS_WIDTH,
                     tail_length=MOS_LENGTH, precharge_width=MOS_WIDTH, reset_width=MOS_WIDTH, cross_n_width=MOS_WIDTH,
                     cross_p_width=MOS_WIDTH, switch_width=MOS_WIDTH, latch_length=MOS_LENGTH, logic_n_width=MOS_WIDTH,
                     logic_p_width=MOS_WIDTH, logic_length=MOS_LENGTH),
    WordDriverSizes: dict(nmos_width=MOS_WIDTH, pmos_width=MOS_WIDTH, length=MOS_LENGTH, first=FINGERS, second=FINGERS,
                          last=ODD_FINGERS),
    DriverSizes: dict(nmos_width=MOS_WIDTH, pmos_width=MOS_WIDTH, stacks=FINGERS, inverter_nmos=MOS_WIDTH,
                      inverter_pmos=MOS_WIDTH, length=MOS_LENGTH),
    GateSizes: dict(nmos_width=MOS_WIDTH, pmos_width=MOS_WIDTH, length=MOS_LENGTH, fingers=FINGERS),
    BufferSizes: dict(nmos_width=MOS_WIDTH, pmos_width=MOS_WIDTH, length=MOS_LENGTH, first=FINGERS, second=FINGERS),
    ControlSizes: dict(wlen_stages=COUNT, wlen_pairs=PAIRS, sense_stages=COUNT, sense_pairs=PAIRS,
                       filter_stages=COUNT),
    FlopSizes: dict(latch_nmos=MOS_WIDTH, latch_pmos=MOS_WIDTH, gate_nmos=MOS_WIDTH, gate_pmos=MOS_WIDTH,
                    clock_nmos=MOS_WIDTH, clock_pmos=MOS_WIDTH, storage_nmos=MOS_WIDTH, storage_pmos=MOS_WIDTH,
                    output_nmos=MOS_WIDTH, output_pmos=MOS_WIDTH,
                    output_fingers=FINGERS, length=MOS_LENGTH),
}

SIZED = {**CELLS, "control": control}      # every cell and block that takes sizes from the description
TILE_KEYS = dict(name=str, kit=str, vdd=float, rows=int, columns=int, mux=int, sizes=dict)


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def article(kind):
    return ("an " if kind.__name__[0] in "aeiou" else "a ") + kind.__name__


def typed(value, kind, fail):
    """value as kind (str, int, float or dict); an int is taken as a float, a bool as neither."""
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        fail(f"{value!r} is {article(type(value))}, not {article(kind)}")
    if kind is float and not math.isfinite(value):
        fail(f"{value!r} is not a finite number")
    return value


def exact_keys(given, expected, fail, what):
    unknown = [key for key in given if key not in expected]
    if unknown:
        fail(f"unknown {what}; the {what}s are {', '.join(expected)}", unknown[0])
    missing = [key for key in expected if key not in given]
    if missing:
        fail(f"missing {what}", missing[0])


def sizes_of(cell, given, fail):
    """The cell's sizes dataclass filled from the dict given, every field checked against its class."""
    sizes_class = type(SIZED[cell].SIZES)
    hints = typing.get_type_hints(sizes_class)
    names = [field.name for field in dataclasses.fields(sizes_class)]
    exact_keys(given, names, lambda problem, key: fail(problem, f"sizes.{cell}.{key}"), "field")
    values = {}
    for name in names:
        key = f"sizes.{cell}.{name}"
        kind = FIELDS.get(sizes_class, {}).get(name)
        if kind is None:
            raise RuntimeError(f"{sizes_class.__name__}.{name} has no class in buckle_rows.description.FIELDS")
        value = typed(given[name], hints[name], lambda problem: fail(problem, key))
        if value < kind.minimum - TOLERANCE:
            rule = f" ({kind.rule})" if kind.rule else ""
            fail(f"{value:g}{kind.unit} is under the minimum {kind.what} of {kind.minimum:g}{kind.unit}{rule}", key)
        if kind.even and value % 2:
            fail(f"{value} is not even, as a common-centroid pair needs", key)
        if kind.odd and not value % 2:
            fail(f"{value} is not odd, as a stage that ends on an output column needs", key)
        values[name] = value
    return sizes_class(**values)


def load(path):
    """The Tile described by the Python file at path, which defines TILE as a dict."""
    path = pathlib.Path(path)

    def fail(problem, key=None):
        where = f"{path}: {key}: " if key else f"{path}: "
        raise DescriptionError(where + " ".join(problem.split()))

    # FILE
    if not path.is_file():
        fail("no such file")
    try:
        namespace = runpy.run_path(str(path))
    except SyntaxError as error:
        line = f" at line {error.lineno}" if error.lineno else ""
        fail(f"does not run: SyntaxError{line}: {error.msg}")
    except (Exception, SystemExit) as error:
        fail(f"does not run: {type(error).__name__}: {error}")
    if "TILE" not in namespace:
        fail("defines no TILE")
    description = namespace["TILE"]
    if not isinstance(description, dict):
        fail(f"is {article(type(description))}, not a dict", "TILE")

    # TILE KEYS
    exact_keys(description, TILE_KEYS, fail, "key")
    values = {key: typed(description[key], kind, lambda problem, key=key: fail(problem, key))
              for key, kind in TILE_KEYS.items()}
    if not values["name"]:
        fail("is empty", "name")
    if values["vdd"] <= 0:
        fail(f"{values['vdd']:g} V is not positive", "vdd")
    if values["rows"] < 2 or values["rows"] % 2:
        fail(f"{values['rows']} is not a positive even number, as rows are mirrored in pairs", "rows")
    if values["mux"] < 1:
        fail(f"{values['mux']} is not a positive mux ratio", "mux")
    if values["mux"] != SLICE_COLUMNS:
        fail(f"mux {values['mux']} is not drawn: a column slice serves {SLICE_COLUMNS} columns", "mux")
    if values["columns"] < 1 or values["columns"] % values["mux"]:
        fail(f"{values['columns']} is not a positive multiple of the mux ratio {values['mux']}", "columns")

    # KIT
    kit = values["kit"]
    if not (pdk_root() / kit).is_dir():
        fail(f"{kit} is not installed under {pdk_root()}", "kit")
    if kit not in KITS:
        fail(f"{kit} is not a kit that buckle_rows draws for; it draws for {', '.join(KITS)}", "kit")

    # CELL SIZES
    given = values["sizes"]
    exact_keys(given, SIZED, lambda problem, cell: fail(problem, f"sizes.{cell}"), "cell")
    sizes = {}
    for cell in SIZED:
        fields = typed(given[cell], dict, lambda problem: fail(problem, f"sizes.{cell}"))
        sizes[cell] = sizes_of(cell, fields, fail)
    values["sizes"] = types.MappingProxyType(sizes)
    return Tile(**values)
