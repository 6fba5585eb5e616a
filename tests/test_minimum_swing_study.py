import pytest

from buckle_rows.analysis import minimum_swing_study as study
from buckle_rows.analysis.mismatch import MismatchError

CELLS = """\
.subckt hbt_sense CD CDB SO SOB RE NBIAS VSSA VDD VSS
X1 E RE T VSS sg13_lv_nmos w=5u l=0.13u
.ends hbt_sense
.subckt column_slice DL0 DLB0 CD CDB LOAD_B Y_B0 VDD VSS
X1 DL0 LOAD_B VDD VDD sg13_lv_pmos w=1u l=0.3u
X2 VDD VDD DL0 VDD sg13_lv_pmos w=1u l=0.3u
X3 CD VSS VDD VDD sg13_lv_pmos w=1u l=0.3u
X4 CD Y_B0 DL0 VDD sg13_lv_pmos w=2.3u l=0.13u
X5 DL0 WS0 wd VSS sg13_lv_nmos w=1u l=0.13u
X6 VDD xb0_0_qb xb0_0_q VDD sg13_lv_pmos w=0.3u l=0.13u
X7 DLB0 Y_B0 CDB VDD sg13_lv_pmos w=2.3u l=0.13u
X8 VDD SE t VDD sg13_lv_pmos w=3u l=0.26u
.ends column_slice
"""

DECK = """\
* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.option seed=1 
XACCESS refbl vdd refq 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDUT a b column_slice
"""


@pytest.mark.parametrize("line, studied", [
    ("X1 DL0 LOAD_B VDD VDD sg13_lv_pmos w=1u", True),          # load finger
    ("X2 VDD VDD DLB3 VDD sg13_lv_pmos w=1u", True),            # dummy
    ("X3 CDB VSS VDD VDD sg13_lv_pmos w=1u", True),             # CD load
    ("X4 CD Y_B2 DL2 VDD sg13_lv_pmos w=2.3u", True),           # Y switch
    ("X5 DL0 WS0 wd VSS sg13_lv_nmos w=1u", False),             # write switch
    ("X6 VDD xb0_0_qb xb0_0_q VDD sg13_lv_pmos w=0.3u", False),  # cell pull-up
    ("X8 VDD SE t VDD sg13_lv_pmos w=3u", False),               # latch
    ("X9 DL0 CD", False),                                       # short line
])
def test_loads_and_y_switches_are_told_apart(line, studied):
    assert study.studied_device(line) is studied


def test_patched_cells_fix_every_other_device():
    text = study.patch_cells(CELLS, expected=5)
    fixed = {line.split()[0] + "@" + line.split()[5] for line in text.splitlines()
             if line.startswith("X") and line.endswith("mm_ok=0")}
    assert fixed == {"X1@sg13_lv_nmos", "X5@sg13_lv_nmos", "X6@sg13_lv_pmos", "X8@sg13_lv_pmos"}


@pytest.mark.parametrize("expected", [4, 6])
def test_a_count_other_than_expected_fails(expected):
    with pytest.raises(MismatchError, match="expected"):
        study.patch_cells(CELLS, expected)


def test_patched_deck():
    text = study.patch_deck(DECK, 17)
    assert ".option seed=17" in text and "seed=1 " not in text
    assert "mos_tt_mismatch" in text
    for section in ("res_typ", "cap_typ", "hbt_typ"):
        assert f" {section}\n" in text
    assert "XACCESS refbl vdd refq 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 mm_ok=0" in text
    assert "XDUT a b column_slice\n" in text


def test_a_deck_without_a_seed_fails():
    with pytest.raises(MismatchError, match="seed"):
        study.patch_deck(DECK.replace(".option seed=1 \n", ""), 3)


def test_expected_count_of_the_default_tile():
    from buckle_rows.description import DEFAULT, load

    # four columns of 2 x 2 fingers and 2 dummies, one CD load alike, and a Y switch pair a column
    assert study.expected_devices(load(DEFAULT)) == 4 * 6 + 6 + 8


VALUES = """\
row,where,value,unit,netlist
sense_offset_sigma,"{corner}, sigma of 40 samples",1.9,mV,extracted
latch_offset_sigma,"{corner}, sigma of 40 samples",5.0,mV,extracted
sense_gain,{corner},6.3,V/V,extracted
"""


def values_file(tmp_path, skip=None, garble=None):
    from buckle_rows.analysis import mismatch

    rows = ["row,where,value,unit,netlist"]
    for name in mismatch.corners():
        for line in VALUES.format(corner=name).splitlines()[1:]:
            if skip and line.startswith(skip) and name == "ss_m40":
                continue
            if garble and line.startswith(garble) and name == "tt_27":
                line = line.replace("1.9", "n/a")
            rows.append(line)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_sense_table_from_a_values_file(tmp_path):
    table = study.sense_table(values_file(tmp_path))
    assert table["ss_m40"] == {"pair_sigma_mv": 1.9, "latch_sigma_mv": 5.0, "gain": 6.3}


def test_a_values_file_short_of_a_row_fails(tmp_path):
    with pytest.raises(MismatchError, match="ss_m40 latch_sigma_mv"):
        study.sense_table(values_file(tmp_path, skip="latch_offset_sigma"))


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="not a number"):
        study.sense_table(values_file(tmp_path, garble="sense_offset_sigma"))
    with pytest.raises(MismatchError, match="no values"):
        study.sense_table(tmp_path / "none.csv")
