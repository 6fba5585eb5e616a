from dataclasses import dataclass, field

import klayout.db as db

from . import rules
from .draw import snap


@dataclass
class Strip:
    """Places of a drawn diffusion strip, in um."""

    activ: list = field(default_factory=list)      # boxes
    gates: list = field(default_factory=list)      # (x0, x1) of each gate
    contacts: list = field(default_factory=list)   # (x0, x1) of each contact column
    contact_y: tuple = (0.0, 0.0)
    bottom: float = 0.0
    top: float = 0.0
    psd: object = None


def strip(canvas, x, y, widths, kind, length=rules.GATE_LENGTH, poly_below=None, poly_above=None):
    """Draw a horizontal strip of sg13_lv_nmos or sg13_lv_pmos fingers with shared diffusion.

    The strip starts at x with a contact column and alternates gate and contact. Every
    gate's channel sits on the bottom edge y, so a wider device grows upwards. Where
    neighbouring widths differ, the wider device's diffusion reaches ACTIV_EXTENSION past
    its gate (Act.c) and the step sits nearer the narrower gate.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be n or p, not {kind!r}")
    contact_region = rules.CONT + 2 * rules.CONT_IN_ACTIV
    pitch_gap = 2 * rules.CONT_TO_GATE + rules.CONT
    if min(widths) < contact_region - 1e-9:
        raise ValueError(f"widths under {contact_region} um need dog-bone contacts, which this strip does not draw")
    if pitch_gap - rules.ACTIV_EXTENSION < 0:
        raise ValueError("contact pitch too small for the diffusion step")

    result = Strip(bottom=y, top=y + max(widths))
    contact_left = x + rules.CONT_IN_ACTIV
    result.contacts.append((contact_left, contact_left + rules.CONT))
    gate_left = contact_left + rules.CONT + rules.CONT_TO_GATE
    for index, width in enumerate(widths):
        gate = (gate_left, gate_left + length)
        result.gates.append(gate)
        left_reach = x if index == 0 else result.gates[index - 1][1] + (
            pitch_gap - rules.ACTIV_EXTENSION if widths[index - 1] < width else 0.0)
        last = index == len(widths) - 1
        next_contact = gate[1] + rules.CONT_TO_GATE
        right_reach = next_contact + rules.CONT + rules.CONT_IN_ACTIV if last else gate[1] + (
            rules.ACTIV_EXTENSION if widths[index + 1] < width else pitch_gap)
        result.activ.append(canvas.rect("activ", left_reach, y, right_reach, y + width))
        result.contacts.append((next_contact, next_contact + rules.CONT))
        gate_left = next_contact + rules.CONT + rules.CONT_TO_GATE

    for (x0, x1), width in zip(result.gates, widths):
        below = y - rules.GATE_ENDCAP if poly_below is None else min(poly_below, y - rules.GATE_ENDCAP)
        above = y + width + rules.GATE_ENDCAP if poly_above is None else max(poly_above, y + width + rules.GATE_ENDCAP)
        canvas.rect("gatpoly", x0, below, x1, above)

    contact_y = (y + rules.CONT_IN_ACTIV, y + rules.CONT_IN_ACTIV + rules.CONT)
    result.contact_y = contact_y
    for x0, x1 in result.contacts:
        canvas.rect("cont", x0, contact_y[0], x1, contact_y[1])

    if kind == "p":
        left = min(box.left for box in result.activ) - rules.PSD_OVER_PACTIV_NWELL
        right = max(box.right for box in result.activ) + rules.PSD_OVER_PACTIV_NWELL
        bottom = y - max(rules.PSD_OVER_PACTIV_NWELL, rules.PSD_OVER_PGATE)
        top = result.top + max(rules.PSD_OVER_PACTIV_NWELL, rules.PSD_OVER_PGATE)
        left = min(left, result.gates[0][0] - rules.PSD_OVER_PGATE)
        right = max(right, result.gates[-1][1] + rules.PSD_OVER_PGATE)
        result.psd = canvas.rect("psd", left, bottom, right, top)
    return result


def column(canvas, x0, bottom, top, first=None):
    """Contacts up a diffusion column from bottom to top, under a Metal1 line; returns the line.

    With first, the column starts from a contact already drawn with its bottom at first
    (the one mos.strip draws), so no contact is drawn twice.
    """
    start = bottom + rules.CONT_IN_ACTIV if first is None else first
    pitch = rules.CONT + rules.CONT_SPACE
    count = int((top - rules.CONT_IN_ACTIV - rules.CONT - start + 1e-9) // pitch) + 1
    if count < 1:
        raise ValueError(f"no contact fits between {bottom} and {top} um")
    for index in range(0 if first is None else 1, count):
        low = start + index * pitch
        canvas.rect("cont", x0, low, x0 + rules.CONT, low + rules.CONT)
    end = start + (count - 1) * pitch + rules.CONT
    return db.DBox(snap(x0), snap(start - rules.METAL1_ENDCAP), snap(x0 + rules.CONT), snap(end + rules.METAL1_ENDCAP))


def poly_contact(canvas, x, y):
    """Contact with its poly pad, centred at (x, y); returns the contact box."""
    half = rules.CONT / 2
    pad = half + rules.CONT_IN_POLY
    canvas.rect("gatpoly", x - pad, y - pad, x + pad, y + pad)
    return canvas.rect("cont", x - half, y - half, x + half, y + half)


def contact_columns(x0, x1):
    """Centres of as many contacts as fit in a diffusion span from x0 to x1."""
    room = x1 - x0 - 2 * rules.CONT_IN_ACTIV
    count = max(1, int((room + rules.CONT_SPACE + 1e-9) // (rules.CONT + rules.CONT_SPACE)))
    used = count * rules.CONT + (count - 1) * rules.CONT_SPACE
    start = x0 + (x1 - x0 - used) / 2 + rules.CONT / 2
    return [snap(start + i * (rules.CONT + rules.CONT_SPACE)) for i in range(count)]
