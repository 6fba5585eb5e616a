import csv
import pathlib

import pytest

from buckle_rows.analysis import mismatch, trim_load
from buckle_rows.analysis.spice import kit_device

ROOT = pathlib.Path(__file__).resolve().parents[1]
STUDY = ROOT / "doc" / "studies" / "trim_load.csv"
CORNER = mismatch.Corner("tt_27", "tt", 1.2, 27.0)

NETLIST = """* tile, extracted by Magic
.subckt tile CLK D0 D1 Q0 Q1 SO3 VDD VSS
X0 dl0_3 wl0 q0 VSS sg13_lv_nmos ad=84.6f pd=0.92u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 dlb0_3 wl0 qb0 VSS sg13_lv_nmos ad=84.6f pd=0.92u as=0.102p ps=1.28u w=0.3u l=0.13u
+ pre_layout=0
C0 dl0_3 VSS 2.5f
C1 dl0_3 dlb0_3 0.5f
C2 dlb0_3 VSS 1.5e-15
.ends tile
"""


# WIRING

def test_wiring_adds_every_capacitor_on_a_net_in_any_unit():
    found = trim_load.wiring(NETLIST, "tile")
    assert found["dl0_3"] == pytest.approx(3.0)
    assert found["dlb0_3"] == pytest.approx(2.0)
    assert found["vss"] == pytest.approx(4.0)


def test_a_garbled_capacitor_fails():
    with pytest.raises(trim_load.LoadError, match="unreadable value"):
        trim_load.wiring(NETLIST.replace("2.5f", "2.5ff"), "tile")


def test_a_short_capacitor_line_fails():
    with pytest.raises(trim_load.LoadError, match="unreadable capacitor line"):
        trim_load.wiring(NETLIST.replace("C0 dl0_3 VSS 2.5f", "C0 dl0_3 VSS"), "tile")


def test_an_extraction_without_capacitors_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    with pytest.raises(trim_load.LoadError, match="no capacitors"):
        trim_load.wiring(text, "tile")


def test_a_netlist_without_the_subcircuit_fails():
    with pytest.raises(trim_load.LoadError, match="no subcircuit tile_trim"):
        trim_load.wiring(NETLIST, "tile_trim")


# DECK

def test_the_deck_drives_inputs_and_supplies_and_leaves_outputs_and_probes_free():
    text = trim_load.deck(NETLIST, "tile", CORNER, ["dl0_3", "dlb0_3"])
    assert "VCLK CLK 0 0" in text and "VD1 D1 0 0" in text
    assert "VVDD VDD 0 1.2" in text and "VVSS VSS 0 0" in text
    assert "VQ0" not in text and "VSO3" not in text
    assert "VMdl0_3 dl0_3 0 DC 1.2 AC 0" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text
    assert "pre_layout=0" in text.split("X1 ")[1].splitlines()[0]


def test_a_line_the_tile_does_not_have_fails():
    with pytest.raises(trim_load.LoadError, match="no net dl9_3"):
        trim_load.deck(NETLIST, "tile", CORNER, ["dl9_3"])


def test_the_measured_lines_are_both_lines_of_every_column_of_the_slice():
    assert trim_load.lines_of(2) == ["dl0_3", "dlb0_3", "dl1_3", "dlb1_3"]


# LOG AND DIFFERENCE

def test_a_log_without_a_line_fails():
    with pytest.raises(trim_load.LoadError, match="printed no c_dlb0_3"):
        trim_load.parse("c_dl0_3 = 29.4\n", ["dl0_3", "dlb0_3"])


def test_a_log_with_no_positive_capacitance_fails():
    with pytest.raises(trim_load.LoadError, match="no positive capacitance"):
        trim_load.parse("c_dl0_3 = 0\n", ["dl0_3"])


def test_a_garbled_figure_fails():
    with pytest.raises(trim_load.LoadError, match="not a number"):
        trim_load.parse("c_dl0_3 = 29,4\n", ["dl0_3"])


def test_the_missing_rows_are_the_whole_tile_less_the_trimmed_one():
    found = trim_load.missing_rows({"dl0_3": 29.4, "dlb0_3": 27.6}, {"dl0_3": 16.0, "dlb0_3": 14.4})
    assert found == pytest.approx({"dl0_3": 13.4, "dlb0_3": 13.2})


@pytest.mark.parametrize("trimmed", [29.4, 29.41])
def test_a_trimmed_tile_that_loads_a_line_as_much_or_more_fails(trimmed):
    with pytest.raises(trim_load.LoadError, match="no less than the whole tile"):
        trim_load.missing_rows({"dl0_3": 29.4}, {"dl0_3": trimmed})


def test_two_tiles_measured_on_different_lines_fail():
    with pytest.raises(trim_load.LoadError, match="different lines"):
        trim_load.missing_rows({"dl0_3": 29.4}, {"dlb0_3": 14.4})


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(trim_load.LoadError, match="no limits file"):
        trim_load.corners(tmp_path / "none.toml")


def test_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]]\nname = 'tt_27'\n")
    with pytest.raises(trim_load.LoadError, match="no readable"):
        trim_load.corners(path)


def test_missing_netlists_fail(tmp_path, capsys):
    assert trim_load.main(["--extracted", str(tmp_path), "--corners", "tt_27"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


# SECOND SIMULATION

def study():
    with STUDY.open() as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_the_study_has_every_corner_and_line():
    rows = study()
    assert {row["corner"] for row in rows} == set(trim_load.corners())
    assert {row["line"] for row in rows} == set(trim_load.lines_of(4))


def test_missing_rows_at_tt_27_are_their_wiring_and_fourteen_access_devices(tmp_path):
    # fourteen access devices, off, with the data line on their source as the extraction has it
    lines = ["Fourteen access devices on one data line", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             "VM dl 0 DC 1.2 AC 1"]
    for index in range(14):
        lines.append(kit_device(f"A{index}", f"q{index}", "0", "dl", "0", "nmos", 0.3, 0.13, False)
                     + " as=0.102p ps=1.28u ad=84.6f pd=0.92u")
        lines.append(f"VQ{index} q{index} 0 {1.2 if index % 2 else 0}")
    lines += [".control", "ac lin 1 1e6 1e6", "let c = abs(imag(vm#branch)) / (2 * pi * 1e6) * 1e15",
              "echo \"c = $&c\"", ".endc", ".end", ""]
    output = mismatch.run_deck(tmp_path, "\n".join(lines), timeout=120)
    devices = trim_load.spice.figures(output, ["c"], "access devices", trim_load.LoadError)["c"]
    inner = [row for row in study() if row["corner"] == "tt_27" and row["line"] in ("dl1_3", "dlb1_3", "dl2_3", "dlb2_3")]
    assert len(inner) == 4
    for row in inner:
        expected = float(row["missing_wiring_fF"]) + devices
        assert float(row["missing_rows_fF"]) == pytest.approx(expected, rel=0.10), row["line"]
