# Read path and sizing tool

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
PYTHON ?= python3
JOBS ?= 2
export PDK_ROOT PDK KLAYOUT_PATH

CONFIG := signoff/read_path.toml
CORNERS := tt ss_hot ff_cold sf_cold fs_hot
CELLS := bitcell bitcell_tile bitcell_column bitcell_replica bitcell_tile_replica sense_amp
GDS := $(CELLS:%=build/gds/%.gds)

SHEETS := binkley_ota_dc binkley_ota_balanced binkley_ota_ac ota_folded_cascode_0p5um ota_folded_cascode_2um sense_amp
OTAS := ota_folded_cascode_0p5um ota_folded_cascode_2um

# Read-path schematics written by cells/read_path.py
PERIPHERY := precharge column_mux write_driver wl_driver detector start_delay
READ_PATH_NETLISTS := $(PERIPHERY) replica_column read_path
REPLICA_ACTIVE := 4
REPLICA_HELD_OFF := 27

# Keep the OTAs', the sense amplifier's and the periphery's parameters,
# which their netlists are written from
.SECONDARY: $(OTAS:%=build/params/%.tcl) build/params/sense_amp.tcl build/params/periphery.tcl

.PHONY: all layout netlist figures sheets tech test unit checks signoff crossings studies clean guard-ring kit-lvs picture

# Build every view, print the bit cell's figures and the sizing sheets
all: layout netlist figures sheets

# Extract the technology records of every corner, side by side
tech: $(CORNERS:%=tech-%)

tech-%:
	tclsh bin/icsize extract --corner $*

# Print each sizing sheet and write its parameters to build/params, then
# print the comparison of icsize with the paper
sheets:
	@for sheet in $(SHEETS); do tclsh bin/icsize sheet sheets/$$sheet.tcl --corner tt || exit 1; echo; done
	@tclsh scripts/paper_tables.tcl

# Draw each cell with its generator
layout: $(GDS)

build/gds/bitcell.gds: layout/bitcell.py layout/common.py cells/bitcell.spice
	klayout -zz -r layout/bitcell.py -rd out=$@

build/gds/bitcell_tile.gds: layout/bitcell_tile.py layout/bitcell.py layout/common.py cells/bitcell.spice
	klayout -zz -r layout/bitcell_tile.py -rd out=$@

build/gds/bitcell_column.gds: layout/bitcell_tile.py layout/bitcell.py layout/common.py cells/bitcell.spice
	klayout -zz -r layout/bitcell_tile.py -rd name=bitcell_column -rd rows=16 -rd columns=4 -rd out=$@

build/gds/bitcell_replica.gds: layout/bitcell.py layout/common.py cells/bitcell.spice cells/bitcell_replica.spice
	klayout -zz -r layout/bitcell.py -rd variant=replica -rd out=$@

build/gds/bitcell_tile_replica.gds: layout/bitcell_tile_replica.py layout/bitcell_tile.py layout/bitcell.py layout/common.py cells/bitcell.spice cells/bitcell_replica.spice
	klayout -zz -r layout/bitcell_tile_replica.py -rd out=$@

build/gds/sense_amp.gds: layout/sense_amp.py layout/common.py build/params/sense_amp.tcl cells/sense_amp.py cells/icsize_params.py
	klayout -zz -r layout/sense_amp.py -rd out=$@

# Draw the sense amplifier's picture for doc/sense_amp.rst, outside make all
picture: build/gds/sense_amp.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd cell=sense_amp -rd out=doc/sense_amp.png -rd width=400

# Check the generated schematics and extract every layout
netlist: build/netlist/bitcell_tile.spice build/netlist/bitcell_column.spice $(OTAS:%=build/netlist/%.spice) build/netlist/sense_amp.spice $(READ_PATH_NETLISTS:%=build/netlist/%.spice) $(GDS)
	signoff extract $(CONFIG) $(CELLS)

# Write a schematic with its writer and compare it with the committed one,
# $(1) the cell and $(2) the writer's command line
define CHECK_NETLIST
@mkdir -p $(dir $@)
$(PYTHON) $(2) > $@
@cmp -s $@ cells/$(1).spice || { echo "netlist: cells/$(1).spice is stale; run python3 $(2) > cells/$(1).spice"; exit 1; }
@echo "netlist: cells/$(1).spice matches its generator"
endef

build/netlist/bitcell_tile.spice: cells/bitcell_tile.py cells/bitcell_tile.spice
	$(call CHECK_NETLIST,bitcell_tile,cells/bitcell_tile.py)

build/netlist/bitcell_column.spice: cells/bitcell_tile.py cells/bitcell_column.spice
	$(call CHECK_NETLIST,bitcell_column,cells/bitcell_tile.py bitcell_column 16 4)

build/params/ota_folded_cascode_%.tcl: sheets/ota_folded_cascode_%.tcl sheets/ota_folded_cascode_figures.tcl tech/sg13g2_lv_tt.tcl
	tclsh bin/icsize sheet $< --corner tt > /dev/null

build/netlist/ota_folded_cascode_%.spice: build/params/ota_folded_cascode_%.tcl cells/ota_folded_cascode.py cells/ota_folded_cascode_%.spice cells/icsize_params.py
	$(call CHECK_NETLIST,ota_folded_cascode_$*,cells/ota_folded_cascode.py $<)

# Size the periphery at ss_hot, where its currents are least
build/params/periphery.tcl: sheets/periphery.tcl tech/sg13g2_lv_ss_hot.tcl
	tclsh bin/icsize sheet $< --corner ss_hot > /dev/null

$(PERIPHERY:%=build/netlist/%.spice): build/netlist/%.spice: build/params/periphery.tcl cells/read_path.py cells/%.spice cells/icsize_params.py
	$(call CHECK_NETLIST,$*,cells/read_path.py $* $<)

build/netlist/replica_column.spice: cells/read_path.py cells/replica_column.spice
	$(call CHECK_NETLIST,replica_column,cells/read_path.py replica_column $(REPLICA_ACTIVE) $(REPLICA_HELD_OFF))

build/netlist/read_path.spice: cells/read_path.py cells/read_path.spice
	$(call CHECK_NETLIST,read_path,cells/read_path.py read_path)

build/params/sense_amp.tcl: sheets/sense_amp.tcl sheets/sense_amp_figures.tcl tech/sg13g2_lv_tt.tcl
	tclsh bin/icsize sheet $< --corner tt > /dev/null

build/netlist/sense_amp.spice: build/params/sense_amp.tcl cells/sense_amp.py cells/sense_amp.spice cells/icsize_params.py
	$(call CHECK_NETLIST,sense_amp,cells/sense_amp.py $<)

# Simulate the bit cell bench on the extracted cell at every corner
figures: $(GDS)
	signoff sim $(CONFIG) bitcell -j $(JOBS)

# Run the bit cell bench at the crossings, outside CI
crossings: netlist
	tclsh scripts/crossings.tcl

# Run the design review's studies and the sense amplifier's front, outside CI
studies:
	tclsh scripts/trial_cell_current.tcl
	tclsh tests/review_write_then_other_row.tcl
	tclsh scripts/swing_budget.tcl
	tclsh scripts/gate_chain.tcl 1 2 3 4 6 8
	tclsh scripts/write_then_other_row.tcl
	tclsh scripts/write_then_other_row.tcl --control
	tclsh scripts/read_leakage.tcl
	tclsh scripts/sa_front.tcl

# Run the unit tests, the sign-off and the project's own checks
test: unit signoff checks

# Each step prints the time it took
TIMED = start=$$(date +%s); $(2) || exit 1; echo "make: $(1) took $$(( $$(date +%s) - start )) s"

unit:
	@$(call TIMED,unit tests,tclsh tests/all.tcl)

signoff: layout netlist
	@$(call TIMED,signoff,signoff run $(CONFIG) -j $(JOBS))

checks: signoff guard-ring kit-lvs
	@$(call TIMED,read-current check,tclsh tests/read_current_check.tcl build/signoff/read_path/spec/values.csv)
	@$(call TIMED,swing at each corner,tclsh scripts/swing_corners.tcl build/signoff/read_path/spec/values.csv)
	@$(call TIMED,gm/ID invariant,tclsh tests/gm_id_invariant.tcl)
	@$(call TIMED,offset invariant,tclsh tests/offset_invariant.tcl)
	@$(call TIMED,sense amplifier offset second method,tclsh tests/sa_offset_second.tcl)
	@$(call TIMED,OTA comparison,tclsh scripts/ota_compare.tcl)

# Check the sense amplifier's guard rings
guard-ring: build/gds/sense_amp.gds
	@$(call TIMED,guard-ring check,klayout -zz -r scripts/guard_ring.py -rd gds=build/gds/sense_amp.gds -rd cell=sense_amp)

# Run the kit's KLayout LVS on the sense amplifier
kit-lvs: build/gds/sense_amp.gds
	@$(call TIMED,kit LVS,tclsh scripts/kit_lvs.tcl sense_amp)

clean:
	rm -rf build
