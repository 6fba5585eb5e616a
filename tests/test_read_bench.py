import pytest

from buckle_rows.analysis import read_bench as bench

NETLIST = """* tile_trim, extracted by Magic
.subckt tile_trim CLK CE PD WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS WL15 SE SO3 SOB3 CD3 CDB3
X0 SO3 CDB3 xslice3_xsense_e VSS npn13g2 nx=1
X1 SOB3 CD3 xslice3_xsense_e VSS npn13g2 nx=1
X2 SOB3 CD3 xslice3_xsense_e VSS npn13g2 nx=1
X4 SO3 CDB3 xslice3_xsense_e VSS npn13g2 nx=1
X3 dl1_3 WL15 xslice3_xb1_1_q VSS sg13_lv_nmos w=0.3u l=0.13u
C0 dl1_3 VSS 2.5f
C1 dlb1_3 VSS 2.5f
.ends tile_trim
"""

TABLE = """# python3 -m buckle_rows.analysis.trim_load: a test table
corner,line,whole_fF,trimmed_fF,missing_rows_fF,missing_wiring_fF
""" + "".join(f"tt_27,{side}{column}_3,29,16,{13 + column / 10 + (side == 'dlb') / 100:.2f},10\n"
              for column in range(4) for side in ("dl", "dlb"))


def found(**changes):
    values = {"wl1": 2.3e-9, "se1": 3.0e-9, "so1": 2.45e-9, "so_se1": 0.3, "cd_se1": 0.07, "cd_peak1": 0.073,
              "wl2": 7.3e-9, "se2": 8.0e-9, "so2": 7.45e-9, "so_se2": 0.31, "cd_se2": 0.071, "cd_peak2": 0.072}
    # the far row holds 0 0 1 1 in slices 0 to 2 and 1 1 0 0 in slice 3; columns 1 and 2 are read
    for index in range(4):
        values[f"q1_{index}"] = 1.2 if index == 3 else 0.0
        values[f"q2_{index}"] = 0.0 if index == 3 else 1.2
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


# LOAD OF THE MISSING ROWS

def test_every_slice_takes_the_measured_slice_and_the_left_edge_takes_the_right_edge(tmp_path):
    path = tmp_path / "loads.csv"
    path.write_text(TABLE)
    loads = bench.missing_rows("tt_27", path)
    assert len(loads) == 32
    assert loads["dl1_0"] == loads["dl1_3"] == pytest.approx(13.1)
    assert loads["dlb2_1"] == pytest.approx(13.21)
    assert loads["dl0_0"] == loads["dlb3_3"] == pytest.approx(13.31)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(bench.ReadError, match="no table"):
        bench.missing_rows("tt_27", tmp_path / "none.csv")


def test_a_corner_the_table_does_not_hold_fails(tmp_path):
    path = tmp_path / "loads.csv"
    path.write_text(TABLE)
    with pytest.raises(bench.ReadError, match="no load for"):
        bench.missing_rows("ss_125", path)


def test_a_garbled_load_fails(tmp_path):
    path = tmp_path / "loads.csv"
    path.write_text(TABLE.replace("13.10", "13.1x"))
    with pytest.raises(bench.ReadError, match="unreadable row"):
        bench.missing_rows("tt_27", path)


def test_a_load_of_zero_fails(tmp_path):
    path = tmp_path / "loads.csv"
    path.write_text(TABLE.replace("13.10", "0"))
    with pytest.raises(bench.ReadError, match="no positive load"):
        bench.missing_rows("tt_27", path)


def test_the_committed_table_holds_every_corner_of_the_limits():
    for corner in ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125"):
        assert len(bench.missing_rows(corner)) == 32


# NETLIST

def test_the_loads_go_inside_the_subcircuit():
    text = bench.loaded(NETLIST, {"dl1_3": 13.4, "dlb1_3": 13.2})
    body = text.split(".ends")[0]
    assert "CTRIM_dl1_3 dl1_3 VSS 13.400f" in body and "CTRIM_dlb1_3 dlb1_3 VSS 13.200f" in body
    assert "VOFFSET" not in text


def test_the_offset_source_feeds_every_base_on_cd3_and_nothing_else():
    text = bench.loaded(NETLIST, {"dl1_3": 13.4}, 0.0117)
    assert text.count("cd3_base") == 3
    assert "X0 SO3 CDB3 xslice3_xsense_e" in text and "X4 SO3 CDB3 xslice3_xsense_e" in text
    assert "VOFFSET cd3_base CD3 DC 0.0117" in text.split(".ends")[0]


def test_a_load_on_a_net_the_tile_lacks_fails():
    with pytest.raises(bench.ReadError, match="no net dl9_3"):
        bench.loaded(NETLIST, {"dl9_3": 13.4})


def test_a_netlist_without_the_tile_fails():
    with pytest.raises(bench.ReadError, match="no subcircuit"):
        bench.loaded(NETLIST.replace("tile_trim", "tile"), {"dl1_3": 13.4})


def test_an_offset_with_no_base_on_cd3_fails():
    text = NETLIST.replace("SOB3 CD3 xslice3", "SOB3 CDX xslice3")
    with pytest.raises(bench.ReadError, match="0 npn13G2 bases on CD3 and 2 on CDB3"):
        bench.loaded(text, {"dl1_3": 13.4}, 0.0117)


def test_an_offset_on_fewer_bases_of_cd3_than_of_cdb3_fails():
    text = NETLIST.replace("X2 SOB3 CD3 xslice3", "X2 SOB3 CD3_1 xslice3")
    with pytest.raises(bench.ReadError, match="1 npn13G2 bases on CD3 and 2 on CDB3"):
        bench.loaded(text, {"dl1_3": 13.4}, 0.0117)


def test_an_initial_condition_on_a_node_the_tile_lacks_fails():
    with pytest.raises(bench.ReadError, match="no node"):
        bench.check_nodes(NETLIST, bench.storage(1.2))


# DECK

def test_the_deck_runs_the_window_of_two_reads_at_a_20_ps_step_with_klu():
    text = bench.deck(1.2, "/run/tile_trim_drawn.spice", "/run/header.spice")
    assert ".options klu" in text
    assert f".tran 20p {bench.STOP:g}n" in text
    assert "XDUT clk ce pd we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 wl15 se so3 sob3 cd3 cdb3 tile_trim" in text
    assert "VA2 a2 0 1.2" in text and "VA5 a5 0 1.2" in text


def test_the_cells_read_hold_opposite_data_and_the_first_sets_the_output_latch_against_it():
    ((first_column, first), (second_column, second)) = bench.READS
    assert first != second
    assert bench.FAR_DATA[3][first_column] == first and bench.FAR_DATA[3][second_column] == second
    lines = "\n".join(bench.storage(1.2))
    assert f"v(xdut.xslice3_xb1_{first_column}_q)={1.2 if first else 0:g}" in lines
    assert f"v(xdut.xslice3_ql)={0 if first else 1.2:g}" in lines


# FIGURES

def test_the_measures_are_read_and_a_failed_one_is_absent():
    text = "wl1                 =  2.30000e-09 at=  2.30000e-09\nso1 = failed\nq1 = 1.19\n"
    assert bench.measures(text) == {"wl1": 2.3e-9, "q1": 1.19}


def test_both_reads_give_their_figures():
    lines = dict(bench.figures(found(), 1.2))
    printed = bench.figures(found(), 1.2)
    delays = [value for name, value in printed if name == "wl_to_sense_ns"]
    assert delays == pytest.approx([0.15, 0.15])
    assert [value for name, value in printed if name == "cd_at_sense_mv"] == pytest.approx([70, 71])
    assert lines["wrong_reads"] == 0


@pytest.mark.parametrize("missing", ["so1", "so2"])
def test_a_read_that_never_reaches_the_level_leaves_no_delay_for_either_read(missing):
    printed = bench.figures(found(**{missing: None}), 1.2)
    assert [name for name, _ in printed].count("wl_to_sense_ns") == 0
    assert [name for name, _ in printed].count("cd_at_sense_mv") == 2


def test_a_level_reached_before_the_word_line_fails():
    with pytest.raises(bench.ReadError, match="before the word line"):
        bench.figures(found(so1=2.2e-9), 1.2)


@pytest.mark.parametrize("name", ["wl1", "se2", "cd_se1", "so_se2", "q1_0", "q2_3"])
def test_a_missing_measure_fails(name):
    with pytest.raises(bench.ReadError, match=f"gave no {name}"):
        bench.figures(found(**{name: None}), 1.2)


@pytest.mark.parametrize("q1, q2, wrong", [(0.61, 0.59, 0), (0.59, 0.59, 1), (0.61, 0.61, 1), (0.59, 0.61, 2)])
def test_a_wrong_read_is_counted_just_past_half_supply(q1, q2, wrong):
    assert dict(bench.figures(found(q1_3=q1, q2_3=q2), 1.2))["wrong_reads"] == wrong


def test_a_wrong_read_in_another_slice_is_counted():
    assert dict(bench.figures(found(q2_0=0.0), 1.2))["wrong_reads"] == 1


def test_the_offset_run_prints_under_its_own_names():
    names = {name for name, _ in bench.figures(found(), 1.2, "offset_")}
    assert names == {"offset_wl_to_sense_ns", "offset_cd_at_sense_mv", "offset_so_at_sense_mv", "offset_wl_to_se_ns",
                     "offset_cd_peak_mv", "offset_wrong_reads"}


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_the_offset_run_times_only_the_read_it_is_set_against_but_checks_both():
    printed = bench.figures(found(so1=2.2e-9, q1_3=0.0), 1.2, "offset_", (2,))
    names = [name for name, _ in printed]
    assert names.count("offset_wl_to_sense_ns") == 1
    assert dict(printed)["offset_wrong_reads"] == 1


def test_a_measure_out_of_its_interval_is_no_run_error_but_others_are():
    text = "Error: measure  so1  when(WHEN) : out of interval\nso_se1 = 0.1\n"
    assert bench.errors(text) == []
    assert bench.errors(text + "Error: unknown subckt: xdut tile_trim\n") == ["Error: unknown subckt: xdut tile_trim"]


# WHOLE TILE

def test_the_whole_tile_probes_inner_nets_at_a_5_ps_step():
    text = bench.deck(1.2, "/run/tile_drawn.spice", "/run/header.spice", bench.WHOLE)
    assert "vdd 0 tile\n" in text and " wl15 " not in text.split("XDUT")[1].splitlines()[0]
    assert "v(xdut.wl15)" in text and "v(xdut.so3) - v(xdut.sob3)" in text
    assert f".tran 5p {bench.STOP:g}n" in text


def test_the_whole_tile_starts_all_sixteen_rows_written():
    lines = "\n".join(bench.storage(1.2, bench.WHOLE))
    for row in range(16):
        assert f"xslice3_xb{row}_2_q)" in lines
    assert "xslice3_xb15_1_q)=1.2" in lines


def test_a_whole_tile_without_a_probed_net_fails():
    text = NETLIST.replace("tile_trim", "tile")
    with pytest.raises(bench.ReadError, match="no node"):
        bench.check_nodes(text, [], bench.WHOLE)
