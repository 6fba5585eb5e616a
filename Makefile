PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
TILE ?= tiles/tile_16x16_m4.py
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME = build/xschem-home

CELLS = bitcell hbt_sense sense_bias dl_load y_switch write_switch cd_load write_driver sense_latch \
        inv_1 inv_2 inv_4 inv_8 inv_16 nand2 nor2 nand3 delay output_driver word_driver flop
SLICE = column_slice
LEAVES = bitcell hbt_sense dl_load y_switch write_switch cd_load write_driver sense_latch flop output_driver
DECODER = row_decoder
DECODER_LEAVES = flop inv_1 nor2 nand3 word_driver
CONTROL = control
CONTROL_LEAVES = flop inv_1 inv_2 inv_4 inv_8 inv_16 nand2 nand3 delay sense_bias
SLICE_TRIM = column_slice_trim
DECODER_TRIM = row_decoder_trim
TILE_LEAVES = bitcell hbt_sense dl_load y_switch write_switch cd_load write_driver sense_latch flop output_driver \
              inv_1 inv_2 inv_4 inv_8 inv_16 nand2 nor2 nand3 delay word_driver sense_bias
TILE_BLOCKS = schematics/$(SLICE).spice schematics/$(DECODER).spice schematics/$(CONTROL).spice schematics/tile.spice
TRIM_BLOCKS = schematics/$(SLICE_TRIM).spice schematics/$(DECODER_TRIM).spice schematics/$(CONTROL).spice \
              schematics/tile_trim.spice
SOURCES = $(shell find buckle_rows -name '*.py')

GDS = $(CELLS:%=build/gds/%.gds) build/gds/$(SLICE).gds build/gds/$(DECODER).gds build/gds/$(CONTROL).gds \
      build/gds/$(SLICE_TRIM).gds build/gds/$(DECODER_TRIM).gds build/gds/tile.gds build/gds/tile_trim.gds
NETLISTS = $(CELLS:%=build/netlist/%.spice) build/netlist/$(SLICE).spice build/netlist/$(DECODER).spice \
           build/netlist/$(CONTROL).spice build/netlist/$(SLICE_TRIM).spice build/netlist/$(DECODER_TRIM).spice \
           build/netlist/tile.spice build/netlist/tile_trim.spice

.PHONY: all gds netlists test check check-geometry vssa-drop signoff clean

all: gds netlists

gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: $(SOURCES) $(TILE)
	$(PYTHON) -m buckle_rows.build --tile $(TILE) --out build/gds $*

# without this rule a missing description reads as a missing rule for the GDS
$(TILE):
	@echo "error: no tile description $@" >&2; exit 1

# xschem wants a writable HOME with a .xschem folder, and undo kept in memory so that
# several netlisting runs can start at once
build/netlist/%.spice: schematics/%.sch
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.xschem.log 2>&1
	grep -q '^\.subckt $* ' $@

# The slice's LVS netlist is its typed-out instances behind the netlists of its leaf cells.
build/netlist/$(SLICE).spice: schematics/$(SLICE).spice $(LEAVES:%=build/netlist/%.spice)
	cat $(LEAVES:%=build/netlist/%.spice) $< > $@

# and the decoder's likewise
build/netlist/$(DECODER).spice: schematics/$(DECODER).spice $(DECODER_LEAVES:%=build/netlist/%.spice)
	cat $(DECODER_LEAVES:%=build/netlist/%.spice) $< > $@

# and those of the trimmed tile's slice and decoder
build/netlist/$(SLICE_TRIM).spice: schematics/$(SLICE_TRIM).spice $(LEAVES:%=build/netlist/%.spice)
	cat $(LEAVES:%=build/netlist/%.spice) $< > $@

build/netlist/$(DECODER_TRIM).spice: schematics/$(DECODER_TRIM).spice $(DECODER_LEAVES:%=build/netlist/%.spice)
	cat $(DECODER_LEAVES:%=build/netlist/%.spice) $< > $@

# and the control block's
build/netlist/$(CONTROL).spice: schematics/$(CONTROL).spice $(CONTROL_LEAVES:%=build/netlist/%.spice)
	cat $(CONTROL_LEAVES:%=build/netlist/%.spice) $< > $@

# and the tile's, every subcircuit once
build/netlist/tile.spice: $(TILE_BLOCKS) $(TILE_LEAVES:%=build/netlist/%.spice)
	cat $(TILE_LEAVES:%=build/netlist/%.spice) $(TILE_BLOCKS) > $@

# and the trimmed tile's
build/netlist/tile_trim.spice: $(TRIM_BLOCKS) $(TILE_LEAVES:%=build/netlist/%.spice)
	cat $(TILE_LEAVES:%=build/netlist/%.spice) $(TRIM_BLOCKS) > $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tile.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check-geometry: gds
	$(PYTHON) -m buckle_rows.checks.geometry $(GDS) \
	    --rows word_driver,row_decoder

# the drop of the tile's quiet return at the far slice, which the sense bench applies
vssa-drop: gds
	$(PYTHON) -m buckle_rows.analysis.vssa_drop

check: all test check-geometry vssa-drop signoff

clean:
	rm -rf build
