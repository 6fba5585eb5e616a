"""Lines of our ngspice decks and the figures that they echo."""

import math
import pathlib
import re

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def um(value):
    return f"{value:g}u"


def kit_device(name, drain, gate, source, bulk, kind, width, length, varied=True):
    """One sg13_lv_nmos or sg13_lv_pmos line; varied=False keeps it out of the kit's mismatch draw."""
    flag = "" if varied else " mm_ok=0"
    return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={um(width)} l={um(length)} ng=1 m=1{flag}"


def figures(text, needed, source, error=ValueError):
    """{name: value} of the lines 'name = number' that a deck echoed; each of `needed` must be there.
    A value that is no finite number, or a missing figure, raises `error`."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise error(f"{source}: {name} is not a number: {value!r}") from None
            if not math.isfinite(number):
                raise error(f"{source}: {name} is {value}")
            found[name] = number
    if missing := [name for name in needed if name not in found]:
        raise error(f"{source}: the deck printed no {', '.join(missing)}")
    return found


def log_figures(path, needed, error=ValueError):
    """figures() of a run's log file; a missing file raises `error` as well."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"no run log {path}")
    return figures(path.read_text(errors="replace"), needed, path, error)
