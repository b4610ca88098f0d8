KIT ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
TCLSH ?= tclsh
SIGNOFF ?= signoff
OPENROAD ?= openroad
KLAYOUT ?= klayout
NGSPICE ?= ngspice
JOBS ?= 2

BUILD := build
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
CELLS := $(sort $(basename $(notdir $(wildcard layout/cells/twg_*.tcl))))
STUDY := $(sort $(basename $(notdir $(wildcard layout/study/nand3_*.tcl))))
MODELS := $(sort $(basename $(notdir $(wildcard verilog/twg_*.v))))
FRAMEWORK := layout/twgate.tcl layout/study.tcl layout/build.tcl
CHARACTERISER := char/characterise.tcl char/char.tcl char/cells.tcl char/liberty.tcl char/spice.tcl char/sequential.tcl

# corners of the locked limits: process, supply, temperature and Liberty name
CORNER_tt := tt 1.2 25 twgate_typ_1p20V_25C
CORNER_ss := ss 1.08 125 twgate_slow_1p08V_125C
LIBS := $(foreach corner,tt ss,$(word 4,$(CORNER_$(corner))))

.PHONY: all layout study block mag gds lef extract characterise models lib verilog kit-table test tests signoff nand3-table clean
.DELETE_ON_ERROR:
.SECONDARY:

all: layout study block lef lib verilog

# a step names the tool or kit file it needs before it starts
need = @command -v $(1) >/dev/null 2>&1 || { echo "$(1) is not on PATH; $(2) needs it"; exit 1; }
need_kit = @test -f $(MAGICRC) || { echo "no $(KIT) kit under PDK_ROOT=$(PDK_ROOT) ($(MAGICRC) is missing); $(1) needs it"; exit 1; }

# Magic writes the views of a cell in one run
define magic_cell
	$(call need,$(MAGIC),drawing the cells)
	$(call need_kit,drawing the cells)
	@mkdir -p $(BUILD)/logs
	@echo "magic $(1)"
	@rm -f $(BUILD)/gds/$(1).gds $(BUILD)/lef/$(1).lef $(BUILD)/mag/$(1).mag
	@cd $(BUILD) && TWG_KIT=$(KIT) TWG_CELL=$(1) TWG_BUILD=$(abspath $(BUILD)) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/build.tcl) \
	    > logs/$(1).magic.log 2>&1 || { tail -n 5 logs/$(1).magic.log; exit 1; }
	@test -s $(BUILD)/gds/$(1).gds || { echo "no GDS written for $(1)"; exit 1; }
endef

layout: $(CELLS:%=$(BUILD)/gds/%.gds)
mag gds: layout study

$(BUILD)/gds/twg_%.gds $(BUILD)/lef/twg_%.lef $(BUILD)/mag/twg_%.mag &: layout/cells/twg_%.tcl $(FRAMEWORK)
	$(call magic_cell,twg_$*)

# the switch style study cells, written without LEF
study: $(STUDY:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/nand3_%.gds $(BUILD)/mag/nand3_%.mag &: layout/study/nand3_%.tcl $(FRAMEWORK)
	$(call magic_cell,nand3_$*)

# every row cell beside the neighbours that its row allows, through the kit's
# DRC decks, JOBS runs at a time
ABUTMENT = $(KLAYOUT) -b -r layout/abutment.py -rd cells="$(CELLS)" -rd gds_dir=$(BUILD)/gds \
    -rd lef_dir=$(BUILD)/lef -rd kit=$(PDK_ROOT)/$(KIT) -rd out_dir=$(BUILD)/abutment \
    -rd jobs=$(JOBS) -rd klayout_bin=$(KLAYOUT)

.PHONY: abutment
abutment: layout
	$(call need,$(KLAYOUT),checking abutment)
	@$(ABUTMENT)

# the routed block, from the abstracts just built, so that it never refreshes
# the committed ones; the flow writes its database last, so a failed run leaves none
KIT_REF := $(PDK_ROOT)/$(KIT)/libs.ref/sg13g2_stdcell
# KLayout reads LEF paths from the DEF's folder, so they are absolute
BLOCK_LEF := $(KIT_REF)/lef/sg13g2_tech.lef $(KIT_REF)/lef/sg13g2_stdcell.lef $(abspath lef/twg_aon_site.lef $(CELLS:%=$(BUILD)/lef/%.lef))
BLOCK_GDS := $(KIT_REF)/gds/sg13g2_stdcell.gds $(abspath $(CELLS:%=$(BUILD)/gds/%.gds))

block: $(BUILD)/block/twg_demo.gds

$(BUILD)/block/twg_demo.odb $(BUILD)/block/twg_demo.def &: block/flow.tcl block/twg_demo.v $(wildcard flow/*.tcl) $(CELLS:%=$(BUILD)/lef/%.lef) lef/twg_aon_site.lef lib/twgate_typ_1p20V_25C.lib
	$(call need,$(OPENROAD),routing the block twg_demo)
	@test -f $(KIT_REF)/lef/sg13g2_tech.lef || { echo "no sg13g2_stdcell views under $(KIT_REF); routing the block twg_demo needs them"; exit 1; }
	@mkdir -p $(BUILD)/block
	@rm -f $(BUILD)/block/twg_demo.odb $(BUILD)/block/twg_demo.def $(BUILD)/block/twg_demo.gds
	@echo "openroad twg_demo"
	@cd $(BUILD)/block && PDK_ROOT=$(PDK_ROOT) TWG_LEF_DIR=$(abspath $(BUILD)/lef) $(OPENROAD) -no_init -exit $(abspath block/flow.tcl) \
	    > flow.log 2>&1 || { grep -h "ERROR\|twg_demo flow" flow.log | tail -n 5; exit 1; }

$(BUILD)/block/twg_demo.gds: $(BUILD)/block/twg_demo.def block/stream.py $(CELLS:%=$(BUILD)/gds/%.gds)
	$(call need,$(KLAYOUT),streaming the block's GDS)
	@echo "klayout twg_demo"
	@$(KLAYOUT) -zz -r block/stream.py -rd in_def=$(BUILD)/block/twg_demo.def -rd out_gds=$@ \
	    -rd lef_files="$(BLOCK_LEF)" -rd gds_files="$(BLOCK_GDS)" \
	    -rd layer_map=$(PDK_ROOT)/$(KIT)/libs.tech/klayout/tech/sg13g2.map > $(BUILD)/block/stream.log 2>&1 \
	    || { tail -n 5 $(BUILD)/block/stream.log; rm -f $@; exit 1; }

# committed abstracts, refreshed only by this target; signoff compares them with build/lef
lef: $(CELLS:%=lef/%.lef)

lef/%.lef: $(BUILD)/lef/%.lef
	cp $< $@

# netlists with parasitics, the ones that signoff simulates
extract: $(BUILD)/extracted/stamp

$(BUILD)/extracted/stamp: $(CELLS:%=$(BUILD)/gds/%.gds) $(wildcard cdl/twg_*.cdl) signoff/twgate.toml
	$(call need,$(SIGNOFF),extracting the cells)
	@mkdir -p $(BUILD)/logs $(BUILD)/extracted
	@echo "signoff extract"
	@$(SIGNOFF) extract signoff/twgate.toml > $(BUILD)/logs/extract.log 2>&1 || { tail -n 5 $(BUILD)/logs/extract.log; exit 1; }
	@touch $@

# Liberty for each corner from ngspice runs on the extracted netlists, JOBS at a time
characterise: $(LIBS:%=$(BUILD)/lib/%.lib)

define corner_lib
$(BUILD)/lib/$(word 4,$(CORNER_$(1))).lib: $(BUILD)/extracted/stamp $(CHARACTERISER) $(CELLS:%=lef/%.lef) $(wildcard cdl/twg_*.cdl)
	$$(call need,$(NGSPICE),characterising the cells)
	@mkdir -p $(BUILD)/lib $(BUILD)/logs
	@echo "characterise $(1)"
	@$(TCLSH) char/characterise.tcl -jobs $(JOBS) -kit $(PDK_ROOT)/$(KIT) -corner $(1) \
	    -process $(word 1,$(CORNER_$(1))) -vdd $(word 2,$(CORNER_$(1))) -temp $(word 3,$(CORNER_$(1))) \
	    -name $(word 4,$(CORNER_$(1))) -out $$@ -cells "$(CELLS)" \
	    > $(BUILD)/logs/char.$(1).log 2>&1 || { tail -n 5 $(BUILD)/logs/char.$(1).log; exit 1; }
	@tail -n 1 $(BUILD)/logs/char.$(1).log
endef
$(foreach corner,tt ss,$(eval $(call corner_lib,$(corner))))

# Verilog models with their specify blocks from the typical Liberty
models: $(MODELS:%=$(BUILD)/verilog/%.v)

$(BUILD)/verilog/%.v: verilog/%.v $(BUILD)/lib/$(word 4,$(CORNER_tt)).lib char/specify.tcl $(CHARACTERISER)
	@$(TCLSH) char/specify.tcl $(BUILD)/lib/$(word 4,$(CORNER_tt)).lib $(BUILD)/verilog $<

# committed Liberty and models, refreshed only by these targets; signoff compares them with build/
lib: characterise
	@mkdir -p lib
	cp $(LIBS:%=$(BUILD)/lib/%.lib) lib/

verilog: models
	cp $(MODELS:%=$(BUILD)/verilog/%.v) verilog/

# the characterisation document's tables, from the committed Liberty and, for
# the retention flip-flop's sleep leakage, ngspice runs on its extracted netlist
kit-table: $(BUILD)/extracted/stamp
	$(call need,$(NGSPICE),the sleep leakage of the kit table)
	$(TCLSH) char/kit_table.tcl $(PDK_ROOT)/$(KIT) $(BUILD)/extracted $(BUILD)/kit_table doc/characterisation_table.rst

# the setup and hold runs of twg_rdff_1 again with half their time step,
# against the committed Liberty of each corner
define step_check
	@$(TCLSH) char/step_check.tcl -jobs $(JOBS) -kit $(PDK_ROOT)/$(KIT) -corner $(1) \
	    -process $(word 1,$(CORNER_$(1))) -vdd $(word 2,$(CORNER_$(1))) -temp $(word 3,$(CORNER_$(1))) \
	    -name $(word 4,$(CORNER_$(1))) -committed lib/$(word 4,$(CORNER_$(1))).lib -work $(BUILD)/step_check \
	    > $(BUILD)/logs/step_check.$(1).log 2>&1 || { tail -n 5 $(BUILD)/logs/step_check.$(1).log; exit 1; }
	@grep "^step_check" $(BUILD)/logs/step_check.$(1).log
endef

.PHONY: constraint-step
constraint-step: $(BUILD)/extracted/stamp
	$(call need,$(NGSPICE),the constraint step check)
	@mkdir -p $(BUILD)/logs
	$(call step_check,tt)
	$(call step_check,ss)

# charge that eight twg_rdff_1 draw from VDDV at a clock edge, beside eight of
# the kit's flip-flops, both as extracted by signoff
EDGE_NETLIST ?= $(BUILD)/extracted/twg_rdff_1.spice
EDGE_REFERENCE ?= $(BUILD)/extracted/sg13g2_dfrbpq_1.spice

$(BUILD)/extracted/sg13g2_dfrbpq_1.spice: $(BUILD)/extracted/stamp
	$(call need,$(SIGNOFF),extracting the kit's flip-flop)
	@mkdir -p $(BUILD)/logs $(BUILD)/extracted
	@$(SIGNOFF) extract signoff/twgate.toml sg13g2_dfrbpq_1 > $(BUILD)/logs/extract_kit.log 2>&1 \
	    || { tail -n 5 $(BUILD)/logs/extract_kit.log; exit 1; }

.PHONY: edge-charge
edge-charge: $(BUILD)/extracted/stamp $(BUILD)/extracted/sg13g2_dfrbpq_1.spice
	$(call need,$(NGSPICE),the edge charge report)
	$(call need_kit,the edge charge report)
	@mkdir -p $(BUILD)/logs
	@echo "edge charge of $(EDGE_NETLIST)"
	@$(TCLSH) char/edge_charge.tcl -kit $(PDK_ROOT)/$(KIT) -netlist $(EDGE_NETLIST) \
	    -reference $(EDGE_REFERENCE) -jobs $(JOBS) \
	    -corners "$(foreach corner,tt ss,$(corner) $(wordlist 1,3,$(CORNER_$(corner))))" \
	    -work $(BUILD)/edge_charge -out doc/rdff_edge_charge.rst > $(BUILD)/logs/edge_charge.log 2>&1 \
	    || { tail -n 5 $(BUILD)/logs/edge_charge.log; exit 1; }
	@cat $(BUILD)/logs/edge_charge.log

# on-resistance and off current of the header switches beside an estimate
# from the bare device, on the extracted cells
.PHONY: header-table
header-table: $(BUILD)/extracted/stamp
	$(call need,$(NGSPICE),the header switch table)
	$(call need_kit,the header switch table)
	@mkdir -p $(BUILD)/logs
	@$(TCLSH) benches/header_table.tcl -kit $(PDK_ROOT)/$(KIT) -netlists $(BUILD)/extracted -lef lef \
	    -corners "$(foreach corner,tt ss,$(corner) $(wordlist 1,3,$(CORNER_$(corner))))" -jobs $(JOBS) \
	    -work $(BUILD)/header_table -out doc/header_switch.rst > $(BUILD)/logs/header_table.log 2>&1 \
	    || { tail -n 5 $(BUILD)/logs/header_table.log; exit 1; }
	@cat $(BUILD)/logs/header_table.log

tests:
	$(TCLSH) tests/all.tcl

signoff: layout study block characterise models
	$(SIGNOFF) run signoff/twgate.toml
	$(SIGNOFF) run signoff/nand3.toml

# the study's document, after a whole run of its configuration
nand3-table:
	$(TCLSH) study/nand3_table.tcl

# every configuration runs and its verdict line is printed at the end, even
# when an earlier one failed; the target fails if any did
test: layout study block characterise models
	$(call need,$(SIGNOFF),signing off)
	@mkdir -p $(BUILD)/logs
	@status=0; \
	$(ABUTMENT) > $(BUILD)/logs/abutment.log 2>&1 || status=1; \
	cat $(BUILD)/logs/abutment.log; \
	$(TCLSH) tests/all.tcl || status=1; \
	for config in twgate nand3; do \
	    $(SIGNOFF) run signoff/$$config.toml > $(BUILD)/logs/signoff.$$config.log 2>&1 || status=1; \
	    cat $(BUILD)/logs/signoff.$$config.log; \
	done; \
	$(TCLSH) study/nand3_compare.tcl || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "verdicts:"; \
	tail -n 1 $(BUILD)/logs/abutment.log; \
	for config in twgate nand3; do tail -n 1 $(BUILD)/logs/signoff.$$config.log; done; \
	exit $$status

clean:
	rm -rf $(BUILD)
