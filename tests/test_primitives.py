import klayout.db as db
import pytest

from buckle_rows.primitives import rules
from buckle_rows.primitives.draw import Canvas, new_layout, snap
from buckle_rows.primitives.mos import column, contact_columns, strip
from buckle_rows.primitives.ties import tie
from buckle_rows.primitives.wires import cut_row


@pytest.fixture
def canvas():
    return Canvas(new_layout(), "trial")


def boxes(canvas, name):
    return [shape.dbox for shape in canvas.cell.shapes(canvas.layer(name)).each()]


def test_snap_to_grid():
    assert snap(0.1234) == 0.125
    assert snap(0.1224) == 0.12
    assert snap(-0.0026) == -0.005


def test_empty_box_fails(canvas):
    with pytest.raises(ValueError, match="empty"):
        canvas.rect("metal1", 0, 0, 0, 1)


def test_strip_places_gates_and_contacts_at_rule_pitch(canvas):
    result = strip(canvas, 0, 0, [0.30, 0.54], "n")
    assert len(result.gates) == 2 and len(result.contacts) == 3
    for (gate_left, gate_right), (_, contact_right) in zip(result.gates, result.contacts):
        assert gate_left - contact_right == pytest.approx(rules.CONT_TO_GATE)
        assert gate_right - gate_left == pytest.approx(rules.GATE_LENGTH)
    assert result.top == pytest.approx(0.54)
    assert not boxes(canvas, "psd")


def test_p_strip_has_its_implant(canvas):
    result = strip(canvas, 0, 0, [0.30], "p")
    implant = result.psd
    assert implant.left <= result.gates[0][0] - rules.PSD_OVER_PGATE + 1e-9
    assert implant.top >= result.top + rules.PSD_OVER_PACTIV_NWELL - 1e-9


def test_strip_width_limit(canvas):
    narrowest = rules.CONT + 2 * rules.CONT_IN_ACTIV
    strip(canvas, 0, 0, [narrowest], "n")
    with pytest.raises(ValueError, match="dog-bone"):
        strip(canvas, 0, 2, [narrowest - rules.GRID], "n")


def test_strip_kind_fails(canvas):
    with pytest.raises(ValueError, match="kind"):
        strip(canvas, 0, 0, [0.3], "x")


def test_contact_columns_fill_the_span():
    assert len(contact_columns(0, 0.30)) == 1
    pitch = rules.CONT + rules.CONT_SPACE
    two = 2 * rules.CONT + rules.CONT_SPACE + 2 * rules.CONT_IN_ACTIV
    assert len(contact_columns(0, two)) == 2
    assert len(contact_columns(0, two - rules.GRID)) == 1
    centres = contact_columns(0, 2.0)
    assert all(b - a == pytest.approx(pitch) for a, b in zip(centres, centres[1:]))


def test_substrate_tie_meets_implant_area(canvas):
    tie(canvas, 0, 0, 0.30, 0.41, "p")
    implant = boxes(canvas, "psd")[0]
    assert implant.width() * implant.height() >= rules.PSD_AREA - 1e-9
    assert len(boxes(canvas, "cont")) == 1


def test_tie_area_limit(canvas):
    with pytest.raises(ValueError, match="under the Activ rules"):
        tie(canvas, 0, 0, 0.30, 0.40, "p")
    with pytest.raises(ValueError, match="under the Activ rules"):
        tie(canvas, 0, 0, 0.295, 1.0, "n")


def test_tie_contact_row_outside_fails(canvas):
    with pytest.raises(ValueError, match="outside the tie"):
        tie(canvas, 0, 0, 0.30, 0.50, "p", contact_y=0.10)


def test_tie_kind_fails(canvas):
    with pytest.raises(ValueError, match="kind"):
        tie(canvas, 0, 0, 0.30, 0.50, "x")


def test_merge_leaves_one_polygon_per_touching_group(canvas):
    canvas.rect("metal1", 0, 0, 1, 0.2)
    canvas.rect("metal1", 1, 0, 2, 0.2)
    canvas.rect("metal1", 3, 0, 4, 0.2)
    canvas.merge()
    assert len(list(canvas.cell.shapes(canvas.layer("metal1")).each())) == 2


def test_pin_has_shape_and_label(canvas):
    box = canvas.rect("metal2", 0, 0, 0.3, 2)
    canvas.pin("metal2", "BL", box)
    texts = [shape.text.string for shape in canvas.cell.shapes(canvas.layer("metal2_label")).each() if shape.is_text()]
    assert texts == ["BL"]
    assert boxes(canvas, "metal2_pin")[0] == db.DBox(0, 0, 0.3, 2)


def test_column_fills_the_diffusion(canvas):
    line = column(canvas, 0, 0, 5.0)
    assert len(boxes(canvas, "cont")) == len(contact_columns(0, 5.0)) == 14
    assert line.bottom == pytest.approx(rules.CONT_IN_ACTIV - rules.METAL1_ENDCAP)
    with pytest.raises(ValueError, match="no contact fits"):
        column(canvas, 1, 0, 0.25)



def test_transposed_child_stands_upright(canvas):
    child = Canvas(canvas.layout, "child")
    child.rect("metal1", 0, 0, 2.0, 0.5)
    instance = canvas.place(child, 1.0, 3.0, transpose=True)
    placed = instance.dcplx_trans * db.DBox(0, 0, 2.0, 0.5)
    assert (placed.left, placed.bottom, placed.right, placed.top) == pytest.approx((1.0, 3.0, 1.5, 5.0))


def test_transposed_child_takes_no_mirror(canvas):
    with pytest.raises(ValueError, match="no mirror"):
        canvas.place(Canvas(canvas.layout, "child"), transpose=True, mirror_x=True)


# One cut needs 0.29 um of bar, and each more 0.41 um.
@pytest.mark.parametrize("width, count", [(0.29, 1), (0.695, 1), (0.70, 2), (1.11, 3), (3.68, 9)])
def test_cut_row_fills_the_bar_at_via_spacing(canvas, width, count):
    bar = db.DBox(1.0, 0.0, 1.0 + width, 0.30)
    cuts = cut_row(canvas, bar)
    assert len(cuts) == count
    assert min(cut.left for cut in cuts) >= bar.left + rules.VIA_ENDCAP - 1e-9
    assert max(cut.right for cut in cuts) <= bar.right - rules.VIA_ENDCAP + 1e-9
    gaps = [right.left - left.right for left, right in zip(cuts, cuts[1:])]
    assert all(gap >= rules.VIA1_SPACE - 1e-9 for gap in gaps)
