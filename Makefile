# ----------------------------------------------------------------------------
# Makefile    build and test the nelo library
# ----------------------------------------------------------------------------

CELLS   := nelo_inv_1 nelo_inv_lc_1 nelo_inv_lci_1 nelo_nand2_1 nelo_nand2_lc_1 \
           nelo_nand2_lci_1 nelo_dlhq_1 nelo_dlhq_lc_1 nelo_tap
LOGIC   := nelo_inv_1 nelo_inv_lc_1 nelo_inv_lci_1 nelo_nand2_1 nelo_nand2_lc_1 nelo_nand2_lci_1 \
           nelo_dlhq_1 nelo_dlhq_lc_1
MODELLED := $(LOGIC) nelo_tap
CENTRAL := $(MODELLED)
CORNERS := tt_3p30V_25C ss_3p00V_125C
VENV    := .venv
PYTHON  := $(VENV)/bin/python
BUILD   := build

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/nelo_site.lef
NETLIST := $(LOGIC:%=$(BUILD)/extracted/%.spice)
LIB     := $(CORNERS:%=$(BUILD)/lib/nelo_%.lib)
LIB_CENTRAL := $(CORNERS:%=$(BUILD)/lib/central/nelo_%.lib)
VERILOG := $(MODELLED:%=$(BUILD)/verilog/%.v)
SHEETS  := $(MODELLED:%=$(BUILD)/datasheets/%.md)
STAGE   := $(BUILD)/char/two_stage.json
SWEEP   := $(BUILD)/char/temperature.json

.PHONY: all layout lclayout lef extract char liberty twostage temperature report sizing \
        verilog datasheets views test signoff clean

all: layout lef block liberty verilog datasheets

# ---------------------------------------------------------------- python ---

$(PYTHON): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

# ---------------------------------------------------------------- layout ---

layout: $(GDS)

$(BUILD)/gds/%.gds: cells/%.cdl layout/draw.py layout/place.py layout/route.py layout/plans.py \
                    layout/cdl.py tech/template.toml tech/template.py | $(PYTHON)
	$(PYTHON) layout/draw.py $* --out $(BUILD)/gds

# lclayout 0.0.18 breaks on klayout 0.30, so it has a venv of its own.
LCLAYOUT := .venv-lclayout/bin/python
# The LECTOR cells are left out: lclayout stops on both at the library's Y = 2
# (layout/README.md, Section 3).
LCLAYOUT_CELLS := nelo_inv_1 nelo_nand2_1 nelo_dlhq_1

# lclayout's router and cleaner depend on its solver and graph packages, so
# those are pinned too.
$(LCLAYOUT):
	python3 -m venv .venv-lclayout
	$(LCLAYOUT) -m pip install --quiet lclayout==0.0.18 klayout==0.29.12 \
	    networkx==3.6.1 numpy==2.4.6 PySMT==0.9.6 scipy==1.17.1 z3-solver==5.5.0.0

# Trial drawings for the choice of generator, outside the library build.
lclayout: $(LCLAYOUT)
	$(LCLAYOUT) layout/lclayout_run.py $(LCLAYOUT_CELLS) --out $(BUILD)/lclayout

# ------------------------------------------------------------------- lef ---

lef: $(LEF)

$(LEF) &: $(GDS) cells/*.cdl views/lef.py tech/template.toml | $(PYTHON)
	$(PYTHON) views/lef.py $(CELLS) --gds $(BUILD)/gds --out $(BUILD)/lef

# -------------------------------------------------------- characterisation ---

extract: $(NETLIST)

$(NETLIST) &: $(GDS) cells/*.cdl signoff/central.toml
	signoff extract signoff/central.toml $(LOGIC)

char: $(BUILD)/char/summary.json

$(BUILD)/char/summary.json: $(GDS) cells/*.cdl cells/cells.toml char/characterise.py \
                            char/benches.py char/spice.py char/library.py char/sequential.py \
                            char/search.py .spiceinit | $(PYTHON)
	$(PYTHON) char/characterise.py $(LOGIC) --config signoff/central.toml

liberty: $(LIB) $(LIB_CENTRAL)

$(BUILD)/lib/nelo_%.lib: $(BUILD)/char/summary.json $(LEF) char/liberty.py char/templates/*.j2 | $(PYTHON)
	$(PYTHON) char/liberty.py $(MODELLED) --corner $(firstword $(subst _, ,$*)) --out $(BUILD)/lib

$(BUILD)/lib/central/nelo_%.lib: $(BUILD)/char/summary.json $(LEF) char/liberty.py char/templates/*.j2 | $(PYTHON)
	$(PYTHON) char/liberty.py $(CENTRAL) --corner $(firstword $(subst _, ,$*)) --out $(BUILD)/lib/central

# The two-stage bench reads the Liberty files it checks, and the datasheets
# state the derate it measures.
twostage: $(STAGE)

$(STAGE): $(LIB) $(NETLIST) cells/cells.toml views/twostage.py char/benches.py char/spice.py \
          char/characterise.py char/library.py views/liberty_file.py | $(PYTHON)
	$(PYTHON) views/twostage.py --lib $(BUILD)/lib --extracted $(BUILD)/extracted \
	    --out $@ --report $(BUILD)/char/two_stage.md

# Leakage of the Y-LCT cells and their twins from -40 to 125 C at tt, which
# the datasheets of the Y-LCT cells list.
temperature: $(SWEEP)

$(SWEEP): $(NETLIST) cells/cells.toml char/temperature.py char/benches.py char/spice.py \
         char/characterise.py char/library.py char/sequential.py signoff/nelo.limits.toml \
         .spiceinit | $(PYTHON)
	$(PYTHON) char/temperature.py --extracted $(BUILD)/extracted --out $@

# Characterisation report, committed as doc/characterisation.md from a run
# pinned to four cores.
report: $(BUILD)/char/summary.json $(STAGE) char/timing.py | $(PYTHON)
	$(PYTHON) char/timing.py --char $(BUILD)/char --stage $(BUILD)/char/two_stage.md \
	    --out $(BUILD)/char/characterisation.md --command "make char report"

# ---------------------------------------------------------------- sizing ---

# Y sweep, leakage over temperature and Iso-LCT search on drawn and extracted
# variants, outside CI. Its report study/sizing/README.md and plots are
# committed from this target, run on a clean commit. The two base cells share
# the cores that nproc gives, which follows the CPU affinity.
SIZING_WORKERS ?= $(shell echo $$(( ($$(nproc) + 1) / 2 )))

# Each base cell runs in a process of its own, side by side.
sizing: $(NETLIST) $(GDS) | $(PYTHON)
	$(PYTHON) study/sizing/run.py --bases inv --out $(BUILD)/sizing/inv \
	    --workers $(SIZING_WORKERS) & inv=$$!; \
	$(PYTHON) study/sizing/run.py --bases nand2 --out $(BUILD)/sizing/nand2 \
	    --workers $(SIZING_WORKERS) & nand2=$$!; \
	wait $$inv && wait $$nand2
	$(PYTHON) study/sizing/report.py --out study/sizing \
	    --results $(BUILD)/sizing/inv/results.json $(BUILD)/sizing/nand2/results.json

# ----------------------------------------------------------------- views ---

verilog: $(VERILOG)

$(VERILOG) &: $(BUILD)/lib/nelo_tt_3p30V_25C.lib views/verilog.py views/liberty_file.py cells/cells.toml | $(PYTHON)
	$(PYTHON) views/verilog.py $(MODELLED) --lib $< --out $(BUILD)/verilog

datasheets: $(SHEETS)

$(SHEETS) &: $(LIB) $(LEF) $(STAGE) $(SWEEP) views/datasheet.py views/liberty_file.py \
             views/templates/datasheet.md.j2 char/temperature.py cells/cells.toml | $(PYTHON)
	$(PYTHON) views/datasheet.py $(MODELLED) --lib $(BUILD)/lib --lef $(BUILD)/lef \
	    --stage $(STAGE) --temperature $(SWEEP) --out $(BUILD)/datasheets

# Copy the fresh views over the committed ones, which signoff compares.
views: lef liberty verilog datasheets
	cp $(BUILD)/lef/*.lef lef/
	mkdir -p lib verilog doc/datasheets
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(SHEETS) doc/datasheets/

# ----------------------------------------------------------------- block ---

include flow/block.mk

# ----------------------------------------------------------------- check ---

# The simulation tests run on the extracted cells and read the Liberty files
# and the temperature record made from them.
test: $(NETLIST) $(LIB) $(SWEEP) | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/central.toml

clean:
	rm -rf $(BUILD)
