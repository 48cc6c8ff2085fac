# Whetra cell library: build and sign-off stages. `make` builds everything, `make test` runs
# the full sign-off suite. Each stage is a target that can run alone and reruns only what changed.
SHELL := /bin/bash
.DEFAULT_GOAL := all
.SECONDEXPANSION:
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS   := asdc_and2_1 asdc_and2_2 asdc_or2_1 asdc_buf_1 asdc_buf_2 asdc_ao21_1 asdc_facarry_1 asdc_rcell_1 asdc_rreg_1 asdc_xor2_1 asdc_fasum_1 asdc_s2d_1 asdc_d2s_1 asdd_and2_1 dcvs_and2_1 dcvs_xor2_1 asdd_rcell_1 asdd_rreg_1 asdd_ao21_1 asdd_or2_1 asdd_xor2_1 asdd_facarry_1 asdd_fasum_1
CORNERS := tt ss
LIBNAME := whetra_asd
B       := build
VENV    := $(B)/venv
PY      := $(VENV)/bin/python
# as many jobs as the process may use cores (`nproc` reads its CPU affinity: `taskset -c 0,1
# make` runs two): the stages' jobs (`make -j1` on the command line still wins), pytest's
# workers (`make test`) and the cells of `make sweep`
NPROC   := $(shell nproc)
JOBS    ?= $(NPROC)
MAKEFLAGS += -j$(JOBS)
# every run's temporary files under build/ (asdlib.TMP), not the machine's shared folder
export TMPDIR := $(CURDIR)/$(B)/tmp
$(shell mkdir -p $(TMPDIR))
# the values Python defines (corners beyond CI's and their Liberty suffixes, the kit chains, the
# styles report's cells), written once into an include file: a parse starts no Python process
MAKEVARS := $(B)/vars.mk
include $(MAKEVARS)
$(MAKEVARS): asdlib/makevars.py asdlib/corners.py asdlib/spec.py spec.toml asdlib/chain/__init__.py asdlib/views/styles_report.py
	python3 -m asdlib.makevars --out $@

PKG      := $(wildcard asdlib/*.py)
LAYOUTPY := asdlib/template.py asdlib/sizing.py $(wildcard asdlib/layout/*.py) $(wildcard sizing/*.csv)
SIGNOFF  := $(wildcard asdlib/signoff/*.py)
# spec.toml: the values the project fixes (corners, SDC, Liberty header, sign-off limits)
SPECFILES := spec.toml asdlib/spec.py
# the characterisation's modules; the checks that read its results (the re-simulation, the
# host-spread measure, the speed study) are not among them: editing one does not re-characterise
CHARPY   := $(filter-out asdlib/char/recheck.py asdlib/char/hostspread.py asdlib/char/speed.py asdlib/char/kitcal.py asdlib/char/kitlib.py,$(wildcard asdlib/char/*.py)) \
            asdlib/corners.py asdlib/cells.py $(SPECFILES)

GDS   := $(CELLS:%=$(B)/gds/%.gds)
CDLOK := $(CELLS:%=$(B)/ok/cdl/%.ok)
DRCOK := $(CELLS:%=$(B)/ok/drc/%.ok)
LVSOK := $(CELLS:%=$(B)/ok/lvs/%.ok)
PEX   := $(CELLS:%=$(B)/pex/%.spice)
FUNOK := $(CELLS:%=$(B)/ok/func/%.ok)
LIBS  := $(CORNERS:%=lib/$(LIBNAME)_%.lib)
LIBFILES := lib/$(LIBNAME)_typ_1p20V_25C.lib lib/$(LIBNAME)_slow_1p08V_125C.lib
BLIB     := $(B)/lib
DS    := $(CELLS:%=docs/datasheets/%.md)

.PHONY: all venv cells drc lvs xor block mult4 mult4block pex char buildviews views datasheets reports corners sweep test unmet unmet-sources unmet-check clean
all: cells drc lvs xor pex char views block datasheets reports

# --- Python environment (pinned in pyproject.toml) ---------------------------------------
$(VENV)/.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e .
	touch $@
venv: $(VENV)/.stamp

# --- cells: layout from the plan + sizing, CDL re-exported from the schematic -------------
cells: $(GDS) $(CDLOK)
# the kit's PCell library writes fixed-name files into TMPDIR: one private TMPDIR per run
$(B)/gds/%.gds: cells/$$*/layout.py $(LAYOUTPY) | $(VENV)/.stamp
	@mkdir -p $(@D)
	@mkdir -p $(B)/tmp/$*
	KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$(CURDIR)/$(B)/tmp/$* klayout -zz -r asdlib/layout/run.py -rd cell=$* -rd out=$@ < /dev/null
# a cell laying another cell's plan as a stage (planned_strip.stage) depends on that plan too
$(B)/gds/asdc_fasum_1.gds: cells/asdc_xor2_1/layout.py
$(B)/gds/asdd_fasum_1.gds: cells/asdd_xor2_1/layout.py
$(B)/ok/cdl/%.ok: cells/$$*/$$*.sch cells/$$*/$$*.sym cells/$$*/$$*.cdl asdlib/netlist.py asdlib/schematic.py asdlib/networks.py $(wildcard sizing/*.csv) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.schematic check $*
	$(PY) -m asdlib.netlist check $*
	touch $@

# --- kit DRC and LVS --------------------------------------------------------------------
drc: $(DRCOK) $(B)/ok/drc/abut.ok
$(B)/ok/drc/%.ok: $(B)/gds/%.gds $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.signoff.drc $< --top $*
	$(PY) -m asdlib.signoff.rails $< --top $*
	touch $@
$(B)/ok/drc/abut.ok: $(GDS) $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.signoff.abut $(CELLS)
	touch $@
lvs: $(LVSOK)
$(B)/ok/lvs/%.ok: $(B)/gds/%.gds cells/$$*/$$*.cdl $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.signoff.lvs $*
	touch $@

# --- no cell equal to a kit cell (XOR of Activ, GatPoly, Metal1) --------------------------
xor: $(CELLS:%=$(B)/ok/xor/%.ok)
$(B)/ok/xor/%.ok: $(B)/gds/%.gds asdlib/signoff/xor_kit.py | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.signoff.xor_kit $*
	touch $@

# --- extraction with parasitics (Magic) ----------------------------------------------------
pex: $(PEX)
$(B)/pex/%.spice: $(B)/gds/%.gds asdlib/signoff/pex.py | $(VENV)/.stamp
	$(PY) -m asdlib.signoff.pex $*

# --- characterisation: functional sign-off and the Liberty view at tt and ss ---------------
# the Liberty runs print each cell as it is finished and, at the end, the core-seconds per
# table value and the wall time of the corner
char: $(FUNOK) $(LIBFILES:lib/%=$(BLIB)/%)
$(B)/ok/func/%.ok: $(B)/pex/%.spice $(CHARPY) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.char.functional $* --netlist $<
	touch $@

# --- views: made under build/lib, copied to lib/ (committed) by `make views` ------------
# `make test` builds build/lib and checks it equals the committed lib/ byte for byte.
VIEWS := $(LIBFILES:lib/%=%) $(LIBNAME).lef $(LIBNAME).v $(LIBNAME).cdl
buildviews: $(VIEWS:%=$(BLIB)/%)
views: buildviews $(VIEWS:%=lib/%)
lib/%: $(BLIB)/%
	cp $< $@
$(BLIB)/$(LIBNAME)_typ_1p20V_25C.lib: $(PEX) $(GDS) $(CHARPY) | $(VENV)/.stamp
	$(PY) -m asdlib.char.liberty $(CELLS) --corner tt --out $@
$(BLIB)/$(LIBNAME)_slow_1p08V_125C.lib: $(PEX) $(GDS) $(CHARPY) | $(VENV)/.stamp
	$(PY) -m asdlib.char.liberty $(CELLS) --corner ss --out $@
$(BLIB)/$(LIBNAME).lef: $(GDS) asdlib/views/lef.py asdlib/signoff/pex.py asdlib/cells.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.lef $(CELLS) --out $@
$(BLIB)/$(LIBNAME).v: $(BLIB)/$(LIBNAME)_typ_1p20V_25C.lib asdlib/views/verilog.py asdlib/cells.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.verilog $(CELLS) --lib $< --out $@
$(BLIB)/$(LIBNAME).cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p $(@D)
	cat $^ > $@

# --- datasheets ---------------------------------------------------------------------------
datasheets: $(DS) $(CELLS:%=$(B)/png/%.png)
docs/datasheets/%.md: $(LIBFILES:lib/%=$(BLIB)/%) $(B)/gds/%.gds $(B)/ok/func/%.ok asdlib/views/datasheet.py asdlib/unmet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.datasheet $*
$(B)/png/%.png: $(B)/gds/%.gds asdlib/views/picture.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.picture $*

# --- corners beyond CI's tt and ss (`make corners`): sign-off and Liberty at each -----------
# the corner list and the kit-style Liberty names come from asdlib/corners.py
# EXTRA_CORNERS and CORNER_SUFFIX_<corner> come from $(MAKEVARS) (asdlib.corners)
corner_suffix  = $(CORNER_SUFFIX_$(1))
CORNER_LIBS   := $(foreach c,$(EXTRA_CORNERS),$(LIBNAME)_$(call corner_suffix,$(c)).lib)
CORNER_FUNC   := $(CELLS:%=$(B)/char/func_corners/%.json)
corners: $(CORNER_LIBS:%=lib/%) docs/reports/corners.md
$(B)/char/func_corners/%.json: $(B)/pex/%.spice $(CHARPY) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.char.functional $* --netlist $< $(EXTRA_CORNERS:%=--corner %) --json $@
define CORNER_LIB_RULE
$(BLIB)/$(LIBNAME)_$(call corner_suffix,$(1)).lib: $(PEX) $(GDS) $(CHARPY) | $(VENV)/.stamp
	$(PY) -m asdlib.char.liberty $(CELLS) --corner $(1) --out $$@
endef
$(foreach c,$(EXTRA_CORNERS),$(eval $(call CORNER_LIB_RULE,$(c))))
docs/reports/corners.md: $(CORNER_FUNC) $(FUNOK) $(CORNER_LIBS:%=$(BLIB)/%) $(LIBFILES:lib/%=$(BLIB)/%) asdlib/views/corner_report.py asdlib/views/datasheet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.corner_report $(CELLS)

# --- sizing sweep (`make sweep`, long: not part of `make test` or CI) -----------------------
# every point laid, signed off, extracted and simulated under build/sweep (asdlib/sweep);
# a cell it lists that is not in CELLS must be listed as not signed off (asdlib/unmet_cells.py:
# named as not swept), any other stops it with an error. Plots under
# build/sweep/png (matplotlib: the venv's `sweep` extra), numbers in docs/reports/sizing_sweep.md
$(VENV)/.sweep-stamp: pyproject.toml | $(VENV)/.stamp
	$(VENV)/bin/pip install -q -e '.[sweep]'
	touch $@
sweep: | $(VENV)/.sweep-stamp
	$(PY) -m asdlib.sweep.run --built $(CELLS) -j $(JOBS)
	$(PY) -m asdlib.sweep.report --built $(CELLS)

# --- routed blocks: ORFS place and route, kit DRC and LVS of the merged GDS ----------------
# BLOCK_FLOW(name,dir[,vars]): demo/<dir>/config.mk configures ORFS (vars: extra make variables
# for it, e.g. MULT_W=8); $(B)/<name>/<name>.v is the block's netlist (its own rule below);
# demo/common holds the Tcl every block shares.
KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
# ORFS runs as its own make with MAKEFLAGS cleared; the recipes name it through FLOW_MAKE, not
# $(MAKE), so that `make -n` only lists the flow (a line naming $(MAKE) runs even under -n,
# and the cleared MAKEFLAGS would drop the -n)
FLOW_MAKE := $(MAKE)
define BLOCK_FLOW
$(1)_RES := $(B)/$(1)/results/ihp-sg13g2/$(1)/base
$(B)/$(1)/whetra_asd.gds: $(GDS) asdlib/views/gdslib.py | $(VENV)/.stamp
	@mkdir -p $$(@D)
	$(PY) -m asdlib.views.gdslib $$@ $(CELLS)
$$($(1)_RES)/6_final.gds: $(B)/$(1)/$(1).v $(B)/$(1)/whetra_asd.gds $(BLIB)/$(LIBNAME).lef $(LIBFILES:lib/%=$(BLIB)/%) $(wildcard demo/$(2)/*) $(wildcard demo/common/*)
	rm -rf $(B)/$(1)/results $(B)/$(1)/logs $(B)/$(1)/objects $(B)/$(1)/reports
	cd $(B)/$(1) && MAKEFLAGS= $(FLOW_MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/demo/$(2)/config.mk \
	  WHETRA_ROOT=$(CURDIR) BLOCK_DIR=$(CURDIR)/$(B)/$(1) NUM_CORES=$(NPROC) $(3) > flow.log 2>&1 < /dev/null || \
	  { tail -30 $(B)/$(1)/flow.log; exit 1; }
	@grep -E "^Total|6_report" $(B)/$(1)/flow.log | tail -2
$(B)/$(1)/$(1)_lvs.cdl: $$($(1)_RES)/6_final.gds $(BLIB)/$(LIBNAME).cdl demo/common/write_cdl.tcl
	ODB=$$($(1)_RES)/6_final.odb KIT_CDL=$(KIT_CDL) OUR_CDL=$(CURDIR)/$(BLIB)/$(LIBNAME).cdl OUT=$(B)/$(1)/$(1)_top.cdl \
	  openroad -exit demo/common/write_cdl.tcl > $(B)/$(1)/write_cdl.log 2>&1 < /dev/null
	cat $(B)/$(1)/$(1)_top.cdl $(KIT_CDL) $(BLIB)/$(LIBNAME).cdl > $$@
# kit DRC of the routed block with the kit's antenna deck too (asdlib/signoff/drc.py: --antenna)
$(B)/ok/$(1)_drc.ok: $$($(1)_RES)/6_final.gds $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	$(PY) -m asdlib.signoff.drc $$< --top $(1) --name block_$(1) --antenna
	touch $$@
$(B)/ok/$(1)_lvs.ok: $$($(1)_RES)/6_final.gds $(B)/$(1)/$(1)_lvs.cdl $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $$(@D)
	$(PY) -m asdlib.signoff.lvs $(1) --gds $$< --cdl $(B)/$(1)/$(1)_lvs.cdl --top $(1) --name block_$(1)
	touch $$@
endef

# allcells: a small block using every cell, so every cell is proven routable
block: $(B)/ok/allcells_drc.ok $(B)/ok/allcells_lvs.ok
$(B)/allcells/allcells.v: demo/allcells/gen_netlist.py asdlib/cells.py | $(VENV)/.stamp
	$(PY) demo/allcells/gen_netlist.py $@ $(CELLS)
$(eval $(call BLOCK_FLOW,allcells,allcells))

# mult<N>: the signed NxN multiplier of our cells (docs/mult4.md), its kit-cell twin from RTL,
# STA of both at tt and ss, and the comparison report; one set of rules for every width in
# MULT_WIDTHS (`make mult4`, `make mult8`; `mult<N>block` is the routed block's DRC and LVS).
# The generator, the ORFS configs (demo/mult4/config.mk, demo/mult4/kit/config.mk) and the
# benches take the width (MULT_W) as a parameter.
MULT_WIDTHS := 4 8
# the widths whose `make mult<N>` also runs ngspice on the extracted routed block (spice.json):
# the 8x8's run had not finished after 48 min on one core, so for it that figure is a row of
# docs/unmet.md and its report says so (demo/mult4/report.py refuses an absent run not listed)
MULT_SPICE_WIDTHS := 4
.PHONY: $(MULT_WIDTHS:%=mult%) $(MULT_WIDTHS:%=mult%block)
KITLIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
define MULT_RULES
mult$(1): mult$(1)block docs/reports/mult$(1).md $(B)/mult$(1)_asdc/routed_icarus.json $(B)/mult$(1)_kit/kit_icarus.json
mult$(1)block: $(B)/ok/mult$(1)_asdc_drc.ok $(B)/ok/mult$(1)_asdc_lvs.ok
$(B)/mult$(1)_asdc/mult$(1)_asdc.v: demo/mult4/gen_netlist.py | $(VENV)/.stamp
	$(PY) demo/mult4/gen_netlist.py $$@ --width $(1)
mult$(1)_kit_RES := $(B)/mult$(1)_kit/results/ihp-sg13g2/mult$(1)_kit/base
$(B)/mult$(1)_kit/mult$(1)_kit.v: demo/mult4/gen_kit_rtl.py | $(VENV)/.stamp
	$(PY) demo/mult4/gen_kit_rtl.py $$@ --width $(1)
$$(mult$(1)_kit_RES)/6_final.odb: $(B)/mult$(1)_kit/mult$(1)_kit.v $(wildcard demo/mult4/kit/*) demo/common/seed.mk
	rm -rf $(B)/mult$(1)_kit/results $(B)/mult$(1)_kit/logs $(B)/mult$(1)_kit/objects $(B)/mult$(1)_kit/reports
	cd $(B)/mult$(1)_kit && MAKEFLAGS= $(FLOW_MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/demo/mult4/kit/config.mk \
	  WHETRA_ROOT=$(CURDIR) BLOCK_DIR=$(CURDIR)/$(B)/mult$(1)_kit NUM_CORES=$(NPROC) MULT_W=$(1) > flow.log 2>&1 < /dev/null || \
	  { tail -30 $(B)/mult$(1)_kit/flow.log; exit 1; }
# ours: eval, null_data (to where the data's null wave ends: an output or an RREG data pin) and
# null_reset, each required; the RREGs and ports come from the routed netlist beside the ODB
$(B)/mult$(1)_asdc/sta_%.json: $$(mult$(1)_asdc_RES)/6_final.gds asdlib/signoff/block_sta.py asdlib/cells.py $(SPECFILES) | $(VENV)/.stamp
	$(PY) -m asdlib.signoff.block_sta $$(mult$(1)_asdc_RES)/6_final.odb $$(mult$(1)_asdc_RES)/6_final.spef --corner $$* --kind dualrail --json $$@
$(B)/mult$(1)_kit/sta_%.json: $$(mult$(1)_kit_RES)/6_final.odb asdlib/signoff/block_sta.py $(SPECFILES) | $(VENV)/.stamp
	$(PY) -m asdlib.signoff.block_sta $$< $$(mult$(1)_kit_RES)/6_final.spef --corner $$* --kind single --json $$@
$(B)/mult$(1)_asdc/mult$(1)_asdc_split.v: demo/mult4/gen_netlist.py | $(VENV)/.stamp
	$(PY) demo/mult4/gen_netlist.py $$@ --width $(1) --split
$(B)/mult$(1)_asdc/cycle.json: $(BLIB)/$(LIBNAME).v $(B)/mult$(1)_asdc/mult$(1)_asdc.v $(B)/mult$(1)_asdc/mult$(1)_asdc_split.v demo/mult4/cycle.py demo/mult4/gen_bench.py demo/mult4/icarus_bench.py | $(VENV)/.stamp
	$(PY) demo/mult4/cycle.py $$(wordlist 1,3,$$^) --out $$@ --width $(1)
# the sign-off protocol bench on the routed netlist (with the kit's fill cells' models), with the
# models' specify delays and zero-delay: fails make on any mismatch
$(B)/mult$(1)_asdc/routed_icarus.json: $$(mult$(1)_asdc_RES)/6_final.gds $(BLIB)/$(LIBNAME).v demo/mult4/icarus_bench.py demo/mult4/gen_bench.py | $(VENV)/.stamp
	$(PY) demo/mult4/icarus_bench.py $(BLIB)/$(LIBNAME).v $(KITLIB)/verilog/sg13g2_udp.v $(KITLIB)/verilog/sg13g2_stdcell.v \
	  $$(mult$(1)_asdc_RES)/6_final.v --width $(1) --out $$@
# the kit twin's routed netlist zero-delay: the kit's models copied without their specify blocks
# (build/mult<N>_kit/sg13g2_stdcell_nodelay.v) and the same vectors; fails make on a mismatch
$(B)/mult$(1)_kit/kit_icarus.json: $$(mult$(1)_kit_RES)/6_final.odb demo/mult4/kit_icarus.py demo/mult4/icarus_bench.py demo/mult4/gen_bench.py | $(VENV)/.stamp
	$(PY) demo/mult4/kit_icarus.py $(KITLIB)/verilog/sg13g2_stdcell.v $(KITLIB)/verilog/sg13g2_udp.v $$(mult$(1)_kit_RES)/6_final.v \
	  --width $(1) --models-out $(B)/mult$(1)_kit/sg13g2_stdcell_nodelay.v --out $$@
$(B)/mult$(1)_asdc/spice.json: $$(mult$(1)_asdc_RES)/6_final.gds $(PEX) demo/mult4/spice.py asdlib/char/config.py $(SPECFILES) | $(VENV)/.stamp
	$(PY) demo/mult4/spice.py $$(mult$(1)_asdc_RES)/6_final.v $$(mult$(1)_asdc_RES)/6_final.spef --out $$@ --width $(1)
docs/reports/mult$(1).md docs/reports/mult$(1).json &: $(CORNERS:%=$(B)/mult$(1)_asdc/sta_%.json) $(CORNERS:%=$(B)/mult$(1)_kit/sta_%.json) $(B)/mult$(1)_asdc/cycle.json $(if $(filter $(1),$(MULT_SPICE_WIDTHS)),$(B)/mult$(1)_asdc/spice.json) demo/mult4/report.py asdlib/unmet.py | $(VENV)/.stamp
	$(PY) demo/mult4/report.py --width $(1) --cores $(NPROC) --out $$@
endef
$(foreach w,$(MULT_WIDTHS),$(eval $(call BLOCK_FLOW,mult$(w)_asdc,mult4,MULT_W=$(w))))
$(foreach w,$(MULT_WIDTHS),$(eval $(call MULT_RULES,$(w))))

# --- reports ---------------------------------------------------------------------------
reports: docs/reports/area.md docs/reports/styles.md
docs/reports/area.md: $(GDS) $(foreach c,$(CELLS),cells/$(c)/layout.py) asdlib/views/area_report.py asdlib/views/datasheet.py asdlib/unmet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.area_report $(CELLS)
# logic styles (AND2, XOR2: ASD-CMOS, ASDDL, DCVS-domino, the kit pair; the full adder: ASD-CMOS,
# ASDDL, the kit cells): the cells the report
# compares come from asdlib/views/styles_report.py; one not in CELLS must be listed as not
# signed off (asdlib/unmet_cells.py: a "not signed off" row), any other stops the report
STYLE_CELLS := $(filter $(STYLE_LIST),$(CELLS))
STYLE_FNS   := and2 xor2 facarry fasum
STYLESPY    := asdlib/views/styles_report.py asdlib/views/datasheet.py
$(B)/char/energy/kit_%.json: $(CHARPY) $(STYLESPY) | $(VENV)/.stamp
	$(PY) -m asdlib.views.styles_report --kit-energy $(shell echo $* | tr a-z A-Z) --out $@
$(B)/char/energy/%.json: $(B)/pex/%.spice $(CHARPY) $(STYLESPY) | $(VENV)/.stamp
	$(PY) -m asdlib.views.styles_report --energy $* --out $@
ENERGY := $(STYLE_CELLS:%=$(B)/char/energy/%.json) $(STYLE_FNS:%=$(B)/char/energy/kit_%.json)
# the energy results the styles report and the list's paper ratios read: a stage of its own, so
# that `make test` has them before pytest's workers start (two workers never make one file)
.PHONY: energy
energy: $(ENERGY)
docs/reports/styles.md: $(STYLE_CELLS:%=$(B)/ok/func/%.ok) $(ENERGY) $(LIBFILES:lib/%=$(BLIB)/%) $(STYLESPY) asdlib/unmet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.styles_report $(CELLS)

# --- the list of figures not yet met (docs/unmet.md, asdlib/unmet.py) ------------------------
# `make unmet` prints the committed list (reads only the file, also when a stage failed);
# `make unmet-check` measures every target on the built views and compares with the list;
# `python -m asdlib.unmet write` regenerates it. The multipliers' figures come from the
# committed docs/reports/mult<N>.json (`make mult<N>`).
UNMET_SRC := $(GDS) $(FUNOK) $(LIBFILES:lib/%=$(BLIB)/%) $(BLIB)/$(LIBNAME).lef $(ENERGY)
unmet:
	@python3 -m asdlib.unmet print
unmet-sources: $(UNMET_SRC)
unmet-check: unmet-sources | $(VENV)/.stamp
	$(PY) -m asdlib.unmet check

# --- chain bench (`make chain`, in `make test`): 7-stage chains of each logic cell of CELLS
# (asdlib.chain.chained_cells) and of the kit's cells (asdlib.chain.KIT_CHAINS), both sides
# Magic-extracted (the kit's cells from its GDS into build/pex/kit) and simulated alike at tt and
# ss, JOBS ngspice runs at a time; build/chain/<corner>.json and the report build/chain/chain.md.
# `make chain` writes nothing outside build/: tests/test_chain.py compares the committed
# docs/reports/chain.md with the fresh results; `make chain-report` copies the fresh report over
# the committed one, on purpose (asdlib/chain/report.py: BUILD_REPORT, REPORT)
# KIT_CHAINS comes from $(MAKEVARS) (asdlib.chain.KIT_CHAINS)
KIT_GDS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
CHAINPY    := $(wildcard asdlib/chain/*.py) asdlib/networks.py
CHAIN_JSON := $(CORNERS:%=$(B)/chain/%.json)
CHAIN_MD   := $(B)/chain/chain.md
.PHONY: chain chain-report
chain: $(CHAIN_MD)
chain-report: $(CHAIN_MD)
	cp $< docs/reports/chain.md
$(B)/pex/kit/%.spice: $(KIT_GDS) asdlib/signoff/pex.py asdlib/chain/kit.py | $(VENV)/.stamp
	$(PY) -m asdlib.chain.kit $*
$(CHAIN_JSON) &: $(PEX) $(KIT_CHAINS:%=$(B)/pex/kit/%.spice) $(CHAINPY) $(CHARPY) | $(VENV)/.stamp
	$(PY) -m asdlib.chain.report measure $(CELLS) --corners $(CORNERS) -j $(JOBS)
$(CHAIN_MD): $(CHAIN_JSON) $(CHAINPY) asdlib/unmet.py $(SPECFILES) | $(VENV)/.stamp
	$(PY) -m asdlib.chain.report write $(CELLS) --corners $(CORNERS) --out $@
# the unmet list's chain rows read build/chain/tt.json
unmet-sources: $(CHAIN_JSON)

# --- the characteriser on the kit's own cells (`make calibrate`, in `make test`) ------------
# the kit cells of spec.toml [calibration] (CAL_CELLS, from $(MAKEVARS)) extracted from the kit's
# GDS like the chain's, characterised by our timing-table bench at the kit's own index points at
# each of CAL_CORNERS, every value against the kit's Liberty (asdlib/char/kitcal.py):
# build/calibrate/<corner>.json and the report build/calibrate/kit_calibration.md; tests/
# test_kitcal.py compares the committed docs/reports/kit_calibration.md with it, and
# `make calibrate-report` copies the fresh report over the committed one, on purpose
CALPY   := asdlib/char/kitcal.py asdlib/char/kitlib.py
CAL_JSON := $(CAL_CORNERS:%=$(B)/calibrate/%.json)
CAL_MD   := $(B)/calibrate/kit_calibration.md
.PHONY: calibrate calibrate-report
calibrate: $(CAL_MD)
calibrate-report: $(CAL_MD)
	cp $< docs/reports/kit_calibration.md
$(CAL_JSON): $(B)/calibrate/%.json: $(CAL_CELLS:%=$(B)/pex/kit/%.spice) $(CALPY) $(CHARPY) | $(VENV)/.stamp
	$(PY) -m asdlib.char.kitcal measure --corner $* -j $(JOBS) --out $@
$(CAL_MD): $(CAL_JSON) $(CALPY) $(SPECFILES) | $(VENV)/.stamp
	$(PY) -m asdlib.char.kitcal report $(CAL_JSON) --out $@
# the unmet list's calibration rows read build/calibrate/<corner>.json
unmet-sources: $(CAL_JSON)

# --- the full sign-off suite ----------------------------------------------------------------
# every file a test reads from a stage is made before pytest starts; pytest then runs JOBS
# workers (pytest-xdist), tests handed out one at a time except a module marked with an
# xdist_group (its module fixture is shared: one worker runs it); each worker writes under
# build/test/<worker> (tests/conftest.py). The 15 slowest tests are printed at the end.
# netlists: the multipliers' generated netlists the Icarus benches read (mult4's is also made by
# mult4block; mult8's only here: `make mult8` is not part of `make test`)
.PHONY: netlists
netlists: $(foreach w,$(MULT_WIDTHS),$(B)/mult$(w)_asdc/mult$(w)_asdc.v)
# the stages, in the order .ci/run times them (it reads this list)
TEST_STAGES := venv cells drc lvs xor pex char buildviews block mult4block netlists energy chain calibrate
test: $(TEST_STAGES) | $(VENV)/.stamp
	$(PY) -m pytest -q -n $(JOBS) --dist loadgroup --durations=15 tests

clean:
	rm -rf $(B)/gds $(B)/ok $(B)/xor $(B)/allcells $(B)/mult4 $(MULT_WIDTHS:%=$(B)/mult%_asdc) $(MULT_WIDTHS:%=$(B)/mult%_kit) $(B)/pex $(B)/drc $(B)/lvs $(B)/abut $(B)/char $(B)/lib $(B)/png $(B)/chain $(B)/chain_sta
