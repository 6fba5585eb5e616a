import math

import klayout.db as db
import pytest

from buckle_rows.analysis import extract
from buckle_rows.analysis.extract import ExtractError, Extraction, fringe_share

# KIT FIGURES, nominal, as the kit's extract section gives them (aF/um^2, aF/um, ohm)
M1_AREA, M1_FRINGE, M1_SIDEWALL, M1_OFFSET = 35.015, 39.585, 28.735, -0.057
M3_FRINGE = 31.352
M3_OVER_M2, M3_EDGE_TO_M2 = 67.225, 49.537
M3_AREA = 11.994
M3_OVER_M1, M3_EDGE_TO_M1, M2_EDGE_TO_M3 = 23.122, 37.009, 36.907
M1_SHEET, M2_SHEET = 0.110, 0.088
VIA1 = 9.0
HALO = 8.0

TECH = extract.read_tech()
LAYOUT = db.Layout()           # a cell lives only as long as its layout
LAYOUT.dbu = 0.001


def cell_with(*shapes, labels=()):
    """A new cell of LAYOUT: shapes are (layer, x0, y0, x1, y1) in um, labels (layer, text, x, y)."""
    layout = LAYOUT
    cell = layout.create_cell(f"wires{layout.cells()}")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*extract.DRAWN[layer])).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*extract.LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return cell


def metal(layer, x0, y0, x1, y1):
    return (layer, db.DBox(x0, y0, x1, y1))


# STRAIGHT LINE

def test_straight_metal1_line_area_and_perimeter():
    found = Extraction(cell_with(("metal1", 0, 0, 20, 0.5), labels=[("metal1", "A", 1, 0.25)])).capacitance()
    assert found.ground["A"] == pytest.approx((M1_AREA * 10 + M1_FRINGE * 41) / 1000, rel=1e-9)
    assert found.coupling == {}


def test_straight_metal1_line_resistance():
    extraction = Extraction(cell_with(("metal1", 0, 0, 20, 0.5)))
    ohms = extraction.resistance(metal("metal1", 0, 0, 0.01, 0.5), metal("metal1", 19.99, 0, 20, 0.5))
    assert ohms == pytest.approx(M1_SHEET * 20 / 0.5, rel=0.01)


def test_resistance_converges_with_the_pitch():
    extraction = Extraction(cell_with(("metal1", 0, 0, 10, 0.5), ("metal1", 9.5, 0, 10, 10)))
    ends = (metal("metal1", 0, 0, 0.01, 0.5), metal("metal1", 9.5, 9.99, 10, 10))
    coarse = extraction.resistance(*ends, pitch=extract.PITCH)
    fine = extraction.resistance(*ends, pitch=extract.PITCH / 2)
    assert abs(fine / coarse - 1) < 0.02


# L-SHAPED LINE: two arms of 19 squares and a corner square worth about 0.56

def test_corner_square_of_an_l():
    extraction = Extraction(cell_with(("metal1", 0, 0, 10, 0.5), ("metal1", 9.5, 0, 10, 10)))
    ohms = extraction.resistance(metal("metal1", 0, 0, 0.01, 0.5), metal("metal1", 9.5, 9.99, 10, 10), pitch=0.0125)
    corner = ohms / M1_SHEET - 2 * 19
    assert corner == pytest.approx(0.56, abs=0.06)


# LINE OVER A METAL2 PLANE

def test_metal3_line_over_a_metal2_plane():
    cell = cell_with(("metal2", -15, -15, 35, 15.5), ("metal3", 0, 0, 20, 0.5),
                     labels=[("metal2", "P", -14, -14), ("metal3", "A", 1, 0.25)])
    found = Extraction(cell).capacitance()
    perimeter = 41
    to_plane = M3_OVER_M2 * 10 + M3_EDGE_TO_M2 * perimeter * fringe_share(0.02 * M3_OVER_M2, 0, HALO)
    to_ground = M3_FRINGE * perimeter * (1 - fringe_share(0.02 * M3_AREA, 0, HALO))
    assert found.between("A", "P") == pytest.approx(to_plane / 1000, rel=1e-6)
    assert found.ground["A"] == pytest.approx(to_ground / 1000, rel=1e-6)
    assert found.ground["A"] < M3_FRINGE * perimeter / 1000         # no area term left


def test_nearest_lower_conductor_takes_the_overlap():
    # A Metal2 strip Q crosses under the line and hides the Metal1 plane P beneath it.
    cell = cell_with(("metal1", -20, -20, 40, 20), ("metal2", 5, -20, 6, 20), ("metal3", 0, 0, 20, 0.5),
                     labels=[("metal1", "P", -19, -19), ("metal2", "Q", 5.5, -19), ("metal3", "A", 1, 0.25)])
    found = Extraction(cell).capacitance()
    m32, m31, sub = 0.02 * M3_OVER_M2, 0.02 * M3_OVER_M1, 0.02 * M3_AREA
    to_q = (M3_OVER_M2 * 0.5 + M3_EDGE_TO_M2 * 2 * fringe_share(m32, 0, HALO)
            + M2_EDGE_TO_M3 * 0.5 * (fringe_share(m32, 0, 5) + fringe_share(m32, 0, HALO)))
    to_p = M3_OVER_M1 * 9.5 + M3_EDGE_TO_M1 * 39 * fringe_share(m31, 0, HALO)
    assert found.between("A", "Q") == pytest.approx(to_q / 1000, rel=1e-9)
    assert found.between("A", "P") == pytest.approx(to_p / 1000, rel=1e-9)
    assert found.ground["A"] == pytest.approx(M3_FRINGE * 41 * (1 - fringe_share(sub, 0, HALO)) / 1000, rel=1e-9)


def test_piece_across_two_rectangles_of_its_net():
    # The Metal1 rail P is two rectangles that meet at y = 0 (as where a rail widens in the row
    # decoder), and the part of it seen between the Metal2 strips has its centre on that edge.
    cell = cell_with(("metal1", 0, 0, 10, 0.26), ("metal1", 0, -0.26, 5, 0),
                     ("metal2", 2, -1, 2.2, 1), ("metal2", 3, -1, 3.2, 1), ("metal3", 0, -0.5, 10, 0.5),
                     labels=[("metal1", "P", 9, 0.13), ("metal3", "A", 1, 0.25)])
    found = Extraction(cell).capacitance()
    assert found.between("A", "P") > M3_OVER_M1 * 0.8 * 0.52 / 1000


def test_via_chain():
    shapes = [("metal1", -1.0, -0.25, 0.25, 0.25), ("metal2", -0.25, -0.25, 2.25, 0.25),
              ("metal1", 1.75, -0.25, 4.25, 0.25), ("metal2", 3.75, -0.25, 6.25, 0.25),
              ("metal1", 5.75, -0.25, 7.0, 0.25)]
    shapes += [("via1", x - 0.095, -0.095, x + 0.095, 0.095) for x in (0, 2, 4, 6)]
    extraction = Extraction(cell_with(*shapes))
    ohms = extraction.resistance(metal("metal1", -1.0, -0.25, -0.99, 0.25), metal("metal1", 6.99, -0.25, 7.0, 0.25))
    gap = 2 - 0.19
    hand = 4 * VIA1 + M1_SHEET * (2 * 0.905 + gap) / 0.5 + M2_SHEET * 2 * gap / 0.5
    assert ohms == pytest.approx(hand, rel=0.01)


# SIDEWALL COUPLING

def test_two_parallel_lines():
    gap = 1.2
    cell = cell_with(("metal1", 0, 0, 20, 0.5), ("metal1", 0, 0.5 + gap, 20, 1.0 + gap),
                     labels=[("metal1", "A", 1, 0.25), ("metal1", "B", 1, 0.75 + gap)])
    found = Extraction(cell).capacitance()
    assert found.between("A", "B") == pytest.approx(M1_SIDEWALL * 20 / (gap + M1_OFFSET) / 1000, rel=1e-9)
    facing = M1_FRINGE * 20 * fringe_share(0.02 * M1_AREA, 0, gap)
    hand = M1_AREA * 10 + M1_FRINGE * 21 + facing
    assert found.ground["A"] == pytest.approx(hand / 1000, rel=1e-9)
    assert found.ground["B"] == pytest.approx(hand / 1000, rel=1e-9)


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_nearest_neighbour_shields_the_farther_in_both_orders(order):
    boxes = {"near": ("metal1", 0, 0.8, 10, 1.3), "far": ("metal1", 0, 2.0, 20, 2.5)}
    cell = cell_with(("metal1", 0, 0, 20, 0.5), *(boxes[name] for name in order),
                     labels=[("metal1", "A", 1, 0.25), ("metal1", "B", 1, 1.05), ("metal1", "C", 1, 2.25)])
    found = Extraction(cell).capacitance()

    def sidewall(length, gap):
        return M1_SIDEWALL * length / (gap + M1_OFFSET) / 1000

    assert found.between("A", "B") == pytest.approx(sidewall(10, 0.3), rel=1e-9)
    assert found.between("A", "C") == pytest.approx(sidewall(10, 1.5), rel=1e-9)
    assert found.between("B", "C") == pytest.approx(sidewall(10, 0.7), rel=1e-9)


@pytest.mark.parametrize("gap, coupled", [(HALO - 0.01, True), (HALO + 0.01, False)])
def test_neighbour_at_the_edge_of_the_side_halo(gap, coupled):
    cell = cell_with(("metal1", 0, 0, 20, 0.5), ("metal1", 0, 0.5 + gap, 20, 1.0 + gap),
                     labels=[("metal1", "A", 1, 0.25), ("metal1", "B", 1, 0.75 + gap)])
    found = Extraction(cell).capacitance()
    alone = (M1_AREA * 10 + M1_FRINGE * 41) / 1000
    if coupled:
        assert found.between("A", "B") == pytest.approx(M1_SIDEWALL * 20 / (gap + M1_OFFSET) / 1000, rel=1e-9)
        assert found.ground["A"] < alone
    else:
        assert found.between("A", "B") == 0
        assert found.ground["A"] == pytest.approx(alone, rel=1e-12)


def test_halo_comes_from_the_file():
    assert TECH.sidehalo == HALO


# SEVERAL TERMINALS

def test_solve_with_three_taps():
    extraction = Extraction(cell_with(("metal1", 0, 0, 20, 0.5)))
    terminals = {"left": metal("metal1", 0, 0, 0.01, 0.5), "middle": metal("metal1", 9.995, 0, 10.005, 0.5),
                 "right": metal("metal1", 19.99, 0, 20, 0.5)}
    voltages = extraction.solve(terminals, {"left": 1e-3, "right": 2e-3}, "middle")
    half = M1_SHEET * 10 / 0.5
    assert voltages["middle"] == 0
    assert voltages["left"] == pytest.approx(1e-3 * half, rel=0.01)
    assert voltages["right"] == pytest.approx(2e-3 * half, rel=0.01)


def test_terminal_on_no_metal_fails():
    extraction = Extraction(cell_with(("metal1", 0, 0, 20, 0.5)))
    with pytest.raises(ExtractError, match="touches 0 nets"):
        extraction.resistance(metal("metal1", 0, 5, 1, 6), metal("metal1", 19.99, 0, 20, 0.5))


def test_terminals_on_two_nets_fail():
    extraction = Extraction(cell_with(("metal1", 0, 0, 20, 0.5), ("metal1", 0, 2, 20, 2.5)))
    with pytest.raises(ExtractError, match="2 nets"):
        extraction.resistance(metal("metal1", 0, 0, 0.01, 0.5), metal("metal1", 0, 2, 0.01, 2.5))


def test_terminal_on_poly_has_no_sheet_resistance():
    extraction = Extraction(cell_with(("gatpoly", 0, 0, 20, 0.5)))
    with pytest.raises(ExtractError, match="gatpoly"):
        extraction.resistance(metal("gatpoly", 0, 0, 0.01, 0.5), metal("gatpoly", 19.99, 0, 20, 0.5))


# NET NAMES

def test_labels_name_nets_and_the_rest_get_stable_names():
    cell = cell_with(("metal1", 0, 0, 20, 0.5), ("metal2", 1, 3, 2, 4), labels=[("metal1", "A", 1, 0.25)])
    first, second = Extraction(cell), Extraction(cell)
    assert first.nets == second.nets == ["A", "net_metal2_1.000_3.000"]


def test_label_on_no_metal_fails():
    with pytest.raises(ExtractError, match="lies on no metal1"):
        Extraction(cell_with(("metal1", 0, 0, 20, 0.5), labels=[("metal1", "A", 1, 5)]))


# TECHNOLOGY FILE

def kit_text():
    return extract.KIT_TECH.read_text()


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(ExtractError, match="no technology file"):
        extract.read_tech(tmp_path / "nofile.tech")


def test_garbled_number_fails(tmp_path):
    text = kit_text()
    line = " defaultareacap     allm1 metal1 35.015"
    assert line in text
    path = tmp_path / "garbled.tech"
    path.write_text(text.replace(line, " defaultareacap     allm1 metal1 35.0l5"))
    tech = extract.read_tech(path)
    with pytest.raises(ExtractError, match="35.0l5"):
        Extraction(cell_with(("metal1", 0, 0, 20, 0.5)), tech=tech).capacitance()


def test_malformed_line_fails(tmp_path):
    path = tmp_path / "malformed.tech"
    path.write_text(kit_text().replace(" defaultareacap     allm1 metal1 35.015", " defaultareacap     allm1 35.015"))
    with pytest.raises(ExtractError, match="not understood"):
        extract.read_tech(path)


def test_missing_section_fails(tmp_path):
    path = tmp_path / "nosection.tech"
    path.write_text(kit_text().replace("\nextract\n", "\nextraction\n"))
    with pytest.raises(ExtractError, match="no extract section"):
        extract.read_tech(path)


def test_missing_style_fails(tmp_path):
    path = tmp_path / "nostyle.tech"
    path.write_text(kit_text().replace(" style ngspice", " style other"))
    with pytest.raises(ExtractError, match="no style ngspice"):
        extract.read_tech(path)


def test_layer_the_table_lacks_fails(tmp_path):
    kept = [line for line in kit_text().splitlines() if "allm5 metal5" not in line and "allm5,*mimcap metal5" not in line]
    path = tmp_path / "nometal5.tech"
    path.write_text("\n".join(kept) + "\n")
    tech = extract.read_tech(path)
    assert Extraction(cell_with(("metal4", 0, 0, 20, 0.5)), tech=tech).capacitance().ground
    with pytest.raises(ExtractError, match="allm5"):
        Extraction(cell_with(("metal5", 0, 0, 20, 0.5)), tech=tech).capacitance()


def test_units_of_the_figures():
    assert TECH.sheet("metal1") == pytest.approx(M1_SHEET)
    assert TECH.cut("via1") == pytest.approx(VIA1)
    assert TECH.cut("cont") == pytest.approx(17.0)
    assert TECH.sidewall("metal1") == (M1_SIDEWALL, M1_OFFSET)
    assert fringe_share(1.0, 0, math.inf) == pytest.approx(1.0)
