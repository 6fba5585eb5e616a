"""GDS properties that the drawing writes for the geometry check to read."""

MARK_KEY = 64                  # member of a matched group: "centroid GROUP ROLE"
PITCH_KEY = 65                 # on a cell's boundary: "pitch ROLE", one of PITCH_ROLES
ROLES = ("A", "B", "dummy")
PITCH_ROLES = ("bitcell", "column", "row", "rows")      # rows: a block of many rows from its origin


def mark(target, group, role):
    """Mark an instance or shape as a member of a matched group; role is A, B or dummy."""
    if role not in ROLES:
        raise ValueError(f"role must be A, B or dummy, not {role!r}")
    target.set_property(MARK_KEY, f"centroid {group} {role}")


def pitch(canvas, role):
    """Mark the cell's boundary as the bitcell, as a cell of the column or the row pitch, or as a
    block of rows whose row 0 starts at the cell's origin.

    Call it after Canvas.merge, which rebuilds every layer's shapes.
    """
    if role not in PITCH_ROLES:
        raise ValueError(f"pitch role must be one of {', '.join(PITCH_ROLES)}, not {role!r}")
    shapes = list(canvas.cell.shapes(canvas.layer("boundary")).each())
    if len(shapes) != 1 or not shapes[0].dpolygon.is_box():
        raise ValueError(f"{canvas.cell.name}: a pitch mark needs exactly one boundary box, not {len(shapes)} shapes")
    shapes[0].set_property(PITCH_KEY, f"pitch {role}")
