# Whetra cell library: build and sign-off stages. `make` builds everything, `make test` runs
# the full sign-off suite. Each stage is a target that can run alone and reruns only what changed.
SHELL := /bin/bash
.DEFAULT_GOAL := all
.SECONDEXPANSION:
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export TMPDIR := /tmp

CELLS   := asdc_and2_1 asdc_or2_1 asdc_buf_1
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

.PHONY: all venv cells drc lvs xor pex char buildviews views datasheets reports test clean
all: cells drc lvs xor pex char views datasheets reports

# --- Python environment (pinned in pyproject.toml) ---------------------------------------
$(VENV)/.stamp: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e .
	touch $@
venv: $(VENV)/.stamp

# --- cells: layout from the plan + sizing, CDL re-exported from the schematic -------------
cells: $(GDS) $(CDLOK)
$(B)/gds/%.gds: cells/$$*/layout.py $(LAYOUTPY) | $(VENV)/.stamp
	@mkdir -p $(@D)
	klayout -zz -r asdlib/layout/run.py -rd cell=$* -rd out=$@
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

# --- reports ---------------------------------------------------------------------------
reports: docs/reports/area.md
docs/reports/area.md: $(GDS) $(foreach c,$(CELLS),cells/$(c)/layout.py) asdlib/views/area_report.py asdlib/views/datasheet.py | $(VENV)/.stamp
	$(PY) -m asdlib.views.area_report $(CELLS)

# --- the full sign-off suite ----------------------------------------------------------------
test: cells drc lvs xor pex char buildviews | $(VENV)/.stamp
	$(PY) -m pytest -q tests

clean:
	rm -rf $(B)/gds $(B)/ok $(B)/xor $(B)/pex $(B)/drc $(B)/lvs $(B)/abut $(B)/char $(B)/lib $(B)/png
