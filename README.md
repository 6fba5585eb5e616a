# buckle-rows

buckle-rows draws a BiCMOS SRAM read path on IHP SG13G2 from its own klayout.db primitives: a 6T bitcell,
PMOS data-line loads, a PMOS Y switch, common-data-line loads and an npn13G2 differential sense amplifier,
after the read path of the 1.3 um Hi-BiCMOS 16Kb SRAM. It also draws a process monitor with NMOS- and
PMOS-weighted ring oscillators. The first product is a 16x16 tile with a 4:1 column mux at 1.2 V, signed off
at seven corners.

## Set-up

    make            # GDS of every cell in build/gds, netlists of the schematics in build/netlist
    make check      # pytest, the geometry check, then signoff run signoff/tile.toml, then prints signoff/pending

`make` draws every cell with the sizes of the tile description `tiles/tile_16x16_m4.py`, and `make TILE=FILE`
draws from another description. The build checks the description against the kit's minimum sizes before it
writes anything. Note that the netlists come from the committed schematics, which follow the default
description only.

The project needs these tools on PATH: `signoff` (the sign-off command), `xschem`, `ngspice` and KLayout's
Python module, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs pytest and
the Python modules and calls `make check`.

The studies run outside CI. `python3 -m buckle_rows.analysis.swing_study` redraws the loads at six lengths and
compares the CD model with ngspice (about five minutes on three cores). `python3 -m buckle_rows.analysis.minimum_swing_study
study` sets the minimum CD swing at every corner from 200 mismatch samples (about two minutes on five cores). Both
need matplotlib for their plots. `python3 -m buckle_rows.analysis.read_time_study run --label NAME` runs the
`swing` bench at the seven corners on one folder of layouts (about two minutes on four cores), and `... table`
writes the read-time table of the labelled runs beside the plan's. Every study takes its sizes from a tile
description (`--tile`, by default `tiles/tile_16x16_m4.py`).

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, which holds every row, cell, fault, study and view of the
specification that is not built or not met yet.

## Layout of the repository

| folder | holds |
|---|---|
| `buckle_rows/primitives` | MOS strips, mirrors and common-centroid pairs, ties, guard rings, rppd, npn13G2 placement, vias, group and pitch marks |
| `buckle_rows/cells` | one module per cell: `bitcell`, `dl_load`, `write_switch`, `y_switch`, `cd_load`, `hbt_sense`, `sense_bias`, `write_driver`, `sense_latch` (`switch` draws both switches), `column_slice`, which stacks them over a row with the flop of its write data and a row with the output driver of its Q, `row_decoder`, which places the address flops, predecoders, row gates and word drivers (for the kept rows only in the trimmed tile's `row_decoder_trim`, with `column_slice_trim` of two rows beside it; `buckle_rows/trim.py` holds the kept addresses), and `control`, which places the clock buffer, the flops of CE, WE, A[1:0] and the column selects, the timing chains and the sense bias in rows beside a channel; `logic` draws the inverters, gates, delay stage and output driver (`output_driver`) at the row height in the frame of `row_frame`, `flop` the D flop and `word_driver` the driver of one word line |
| `buckle_rows/analysis` | the SNM arithmetic behind the `snm` bench; our wire R and C extractor from the kit's Magic figures (`extract`), with the wire resistance of `hbt_sense`'s npn13G2 pins (`hbt_wires`) and the comparison with Magic (`magic_compare`, run by hand); the second-order CD model (`cd_model`), fed by the `swing` bench's post step (`cd_step`), the swing study (`swing_study`, run by hand) and the read-time study (`read_time_study`, run by hand); the Monte Carlo of the read signal under load and Y-switch mismatch (`mismatch`) and the minimum-swing study (`minimum_swing_study`, run by hand); `spice` writes kit-device lines and reads the figures that decks echo; the control bench's post step (`control_post`: the signal table on the run's waveforms, and SE after the word line over the read time) and its timing diagram (`control_timing`, run by hand, needs matplotlib); the tile's floorplan picture drawn from its GDS (`floorplan`, run by hand, needs matplotlib); the far slice's VSSA drop on our extraction of the tile (`vssa_drop`, run by `make check`); the load of the rows that the trimmed tile leaves out, on the extracted tiles (`trim_load`, run by hand after `signoff run signoff/tile.toml --only pex`, 15 minutes on three cores) |
| `buckle_rows` | `tile.py` assembles the tile and its trimmed twin (`trim.py` names the kept rows), and `fill.py` adds the kit's filler layers to the finished tile |
| `buckle_rows/checks` | the geometry check (`make check-geometry`): guard rings, common centroids, the column pitch and the row pitch (`--rows` names the row cells that must be there) |
| `tiles` | tile descriptions: kit, supply, rows, columns, mux ratio and the sizes of every cell (`tile_16x16_m4.py`) |
| `schematics` | xschem schematics, netlisted by `make` for LVS (`hbt_sense.sch` is typed out by `hbt_sense.py`, the loads' and switches' by `column_cells.py`, `write_driver.sch` by `write_driver.py`, `sense_latch.sch` by `sense_latch.py`, the logic cells' (`output_driver.sch` too) by `logic.py`, `flop.sch` by `flop.py`, `word_driver.sch` by `word_driver.py`, the slice's instance netlist `column_slice.spice` by `column_slice.py`, and the decoder's `row_decoder.spice` by `row_decoder.py`; `column_slice_trim.spice` and `row_decoder_trim.spice`, for the trimmed tile, by the same two with `--rows` or `--kept` and `--name`) |
| `benches` | ngspice decks run by signoff on the extracted cells (`offset.sp`, `offset_check.sp`, `current.sp` and `swing.sp` are typed out by `slice_benches.py`, `wordline.sp` by `row_benches.py`, `control.sp` by `control_bench.py`; `decoder.sp` steps the row decoder through every address); the `read` bench on the extracted trimmed tile is a command bench, `buckle_rows/analysis/read_bench.py`, which types its decks at each corner (`read_whole` runs it on the whole tile, by hand) |
| `signoff` | `tile.toml`, the locked limits and the pending list |
| `tests` | pytest, with `cases/` (own inputs; `from_run.py` writes the hand checks' figure tables from a run, `control_figures.csv` among them) and `faults/` (planted bugs) |
| `doc` | design notes and the design review table (`control.rst` with `control_timing.png` for the control block and its bench, `tile.rst` with `tile_floorplan.png` and `tile_trim_floorplan.png` for the tile of `buckle_rows/tile.py` and its trimmed twin); `doc/studies` holds the studies that run outside CI, with their tables and plots |
