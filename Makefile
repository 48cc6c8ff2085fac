# Whetra cell library: build and sign-off stages. `make` builds everything, `make test` runs
# the full sign-off suite. Each stage is a target that can run alone and reruns only what changed.
SHELL := /bin/bash
.DEFAULT_GOAL := all
.SECONDEXPANSION:
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export TMPDIR := /tmp

CELLS   := asdc_and2_1 asdc_or2_1 asdc_buf_1 asdc_buf_2 asdc_ao21_1 asdc_facarry_1 asdc_rcell_1 asdc_rreg_1 asdd_and2_1 dcvs_and2_1
CORNERS := tt ss
LIBNAME := whetra_asd
B       := build
VENV    := $(B)/venv
PY      := $(VENV)/bin/python
JOBS    ?= 2

PKG      := $(wildcard asdlib/*.py)
LAYOUTPY := asdlib/template.py asdlib/sizing.py $(wildcard asdlib/layout/*.py) $(wildcard sizing/*.csv)
SIGNOFF  := $(wildcard asdlib/signoff/*.py)
CHARPY   := $(wildcard asdlib/char/*.py) asdlib/corners.py asdlib/cells.py

GDS   := $(CELLS:%=$(B)/gds/%.gds)
CDLOK := $(CELLS:%=$(B)/ok/cdl/%.ok)
DRCOK := $(CELLS:%=$(B)/ok/drc/%.ok)
LVSOK := $(CELLS:%=$(B)/ok/lvs/%.ok)
PEX   := $(CELLS:%=$(B)/pex/%.spice)
FUNOK := $(CELLS:%=$(B)/ok/func/%.ok)
LIBS  := $(CORNERS:%=lib/$(LIBNAME)_%.lib)
LIBFILES := lib/$(LIBNAME)_typ_1p20V_25C.lib lib/$(LIBNAME)_slow_1p08V_125C.lib
DS    := $(CELLS:%=docs/datasheets/%.md)

.PHONY: all venv cells drc lvs xor block pex char buildviews views datasheets reports corners test clean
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
	KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$(CURDIR)/$(B)/tmp/$* klayout -zz -r asdlib/layout/run.py -rd cell=$* -rd out=$@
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

# --- characterisation: functional sign-off at tt and ss -----------------------------------
char: $(FUNOK)
$(B)/ok/func/%.ok: $(B)/pex/%.spice $(CHARPY) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.char.functional $* --netlist $<
	touch $@

# --- views: made under build/lib, copied to lib/ (committed) by `make views` ------------
# `make test` builds build/lib and checks it equals the committed lib/ byte for byte.
BLIB  := $(B)/lib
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
	$(PY) -m asdlib.views.verilog --lib $< --out $@
$(BLIB)/$(LIBNAME).cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p $(@D)
	cat $^ > $@

# --- datasheets ---------------------------------------------------------------------------
datasheets: $(DS) $(CELLS:%=$(B)/png/%.png)
docs/datasheets/%.md: $(LIBFILES:lib/%=$(BLIB)/%) $(B)/gds/%.gds $(B)/ok/func/%.ok asdlib/views/datasheet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.datasheet $*
$(B)/png/%.png: $(B)/gds/%.gds asdlib/views/picture.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.picture $*

# --- corners beyond CI's tt and ss (`make corners`): sign-off and Liberty at each -----------
# the corner list and the kit-style Liberty names come from asdlib/corners.py
EXTRA_CORNERS := $(shell python3 -m asdlib.corners extra)
corner_suffix  = $(shell python3 -m asdlib.corners suffix $(1))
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

# --- a routed block using every cell: ORFS place and route, kit DRC and LVS of the result ---
BLK   := $(B)/block
BLKRES := $(BLK)/results/ihp-sg13g2/allcells/base
KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
NPROC := $(shell nproc)
block: $(B)/ok/block_drc.ok $(B)/ok/block_lvs.ok
$(BLK)/allcells.v: demo/allcells/gen_netlist.py asdlib/cells.py | $(VENV)/.stamp
	$(PY) demo/allcells/gen_netlist.py $@ $(CELLS)
$(BLK)/whetra_asd.gds: $(GDS) asdlib/views/gdslib.py | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.views.gdslib $@ $(CELLS)
$(BLKRES)/6_final.gds: $(BLK)/allcells.v $(BLK)/whetra_asd.gds $(BLIB)/$(LIBNAME).lef $(LIBFILES:lib/%=$(BLIB)/%) $(wildcard demo/allcells/*)
	rm -rf $(BLK)/results $(BLK)/logs $(BLK)/objects $(BLK)/reports
	cd $(BLK) && MAKEFLAGS= $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/demo/allcells/config.mk \
	  WHETRA_ROOT=$(CURDIR) BLOCK_DIR=$(CURDIR)/$(BLK) NUM_CORES=$(NPROC) > flow.log 2>&1 || \
	  { tail -30 $(BLK)/flow.log; exit 1; }
	@grep -E "^Total|6_report" $(BLK)/flow.log | tail -2
$(BLK)/allcells_lvs.cdl: $(BLKRES)/6_final.gds $(BLIB)/$(LIBNAME).cdl demo/allcells/write_cdl.tcl
	ODB=$(BLKRES)/6_final.odb KIT_CDL=$(KIT_CDL) OUR_CDL=$(CURDIR)/$(BLIB)/$(LIBNAME).cdl OUT=$(BLK)/allcells_top.cdl \
	  openroad -exit demo/allcells/write_cdl.tcl > $(BLK)/write_cdl.log 2>&1
	cat $(BLK)/allcells_top.cdl $(KIT_CDL) $(BLIB)/$(LIBNAME).cdl > $@
$(B)/ok/block_drc.ok: $(BLKRES)/6_final.gds $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.signoff.drc $< --top allcells --name block_allcells
	touch $@
$(B)/ok/block_lvs.ok: $(BLKRES)/6_final.gds $(BLK)/allcells_lvs.cdl $(SIGNOFF) | $(VENV)/.stamp
	@mkdir -p $(@D)
	$(PY) -m asdlib.signoff.lvs allcells --gds $< --cdl $(BLK)/allcells_lvs.cdl --top allcells --name block_allcells
	touch $@

# --- reports ---------------------------------------------------------------------------
reports: docs/reports/area.md
docs/reports/area.md: $(GDS) $(foreach c,$(CELLS),cells/$(c)/layout.py) asdlib/views/area_report.py asdlib/views/datasheet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.area_report $(CELLS)

# --- the full sign-off suite ----------------------------------------------------------------
test: cells drc lvs xor pex char buildviews block | $(VENV)/.stamp
	$(PY) -m pytest -q tests

clean:
	rm -rf $(B)/gds $(B)/ok $(B)/xor $(B)/block $(B)/pex $(B)/drc $(B)/lvs $(B)/abut $(B)/char $(B)/lib $(B)/png
