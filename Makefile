# ----------------------------------------------------------------------------
# Makefile    build and test the nelo library
# ----------------------------------------------------------------------------

# The central cells are built and signed off before any cell of the library
# stage, so every central target below depends on central files alone.
CENTRAL_LOGIC := nelo_inv_1 nelo_inv_lc_1 nelo_inv_lci_1 nelo_nand2_1 nelo_nand2_lc_1 \
                 nelo_nand2_lci_1 nelo_dlhq_1 nelo_dlhq_lc_1
CENTRAL       := $(CENTRAL_LOGIC) nelo_tap
ADDED_LOGIC   := nelo_buf_2 nelo_tiehi nelo_tielo
ADDED         := $(ADDED_LOGIC) nelo_fill_1 nelo_fill_2 nelo_fill_4
CELLS         := $(CENTRAL) $(ADDED)
LOGIC         := $(CENTRAL_LOGIC) $(ADDED_LOGIC)
MODELLED      := $(CELLS)
CORNERS       := tt_3p30V_25C ss_3p00V_125C
VENV          := .venv
PYTHON        := $(VENV)/bin/python
BUILD         := build

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

GDS_CENTRAL     := $(CENTRAL:%=$(BUILD)/gds/%.gds)
GDS_ADDED       := $(ADDED:%=$(BUILD)/gds/%.gds)
GDS             := $(GDS_CENTRAL) $(GDS_ADDED)
LEF_CENTRAL     := $(CENTRAL:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/nelo_site.lef
LEF_ADDED       := $(ADDED:%=$(BUILD)/lef/%.lef)
LEF             := $(LEF_CENTRAL) $(LEF_ADDED)
NETLIST_CENTRAL := $(CENTRAL_LOGIC:%=$(BUILD)/extracted/%.spice)
NETLIST_ADDED   := $(ADDED_LOGIC:%=$(BUILD)/extracted/%.spice)
NETLIST         := $(NETLIST_CENTRAL) $(NETLIST_ADDED)
LIB             := $(CORNERS:%=$(BUILD)/lib/nelo_%.lib)
LIB_CENTRAL     := $(CORNERS:%=$(BUILD)/lib/central/nelo_%.lib)
VERILOG_CENTRAL := $(CENTRAL:%=$(BUILD)/verilog/%.v)
VERILOG_ADDED   := $(ADDED:%=$(BUILD)/verilog/%.v)
VERILOG         := $(VERILOG_CENTRAL) $(VERILOG_ADDED)
SHEETS_CENTRAL  := $(CENTRAL:%=$(BUILD)/datasheets/%.md)
SHEETS_ADDED    := $(ADDED:%=$(BUILD)/datasheets/%.md)
SHEETS          := $(SHEETS_CENTRAL) $(SHEETS_ADDED)
STAGE           := $(BUILD)/char/two_stage.json
SWEEP           := $(BUILD)/char/temperature.json
LEVELS          := $(BUILD)/char/levels.json

.PHONY: all central layout lclayout lef extract char liberty twostage temperature levels report \
        sizing \
        verilog datasheets views test signoff clean

all: layout lef block block_nelo liberty verilog datasheets

# Everything that signoff/central.toml judges, and nothing of a later stage.
central: $(GDS_CENTRAL) $(LEF_CENTRAL) $(LIB_CENTRAL) $(VERILOG_CENTRAL) $(SHEETS_CENTRAL) \
         $(BUILD)/block/central.gds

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
# The LECTOR cells and the buffer are left out, because lclayout stops on a
# device wider than its band, which it draws in one piece (layout/README.md,
# Sections 3 and 4).
LCLAYOUT_CELLS := nelo_inv_1 nelo_nand2_1 nelo_dlhq_1 nelo_tiehi nelo_tielo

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

$(LEF_CENTRAL) &: $(GDS_CENTRAL) cells/*.cdl views/lef.py tech/template.toml | $(PYTHON)
	$(PYTHON) views/lef.py $(CENTRAL) --gds $(BUILD)/gds --out $(BUILD)/lef

$(LEF_ADDED) &: $(GDS_ADDED) cells/*.cdl views/lef.py tech/template.toml | $(PYTHON)
	$(PYTHON) views/lef.py $(ADDED) --gds $(BUILD)/gds --out $(BUILD)/lef

# -------------------------------------------------------- characterisation ---

extract: $(NETLIST)

$(NETLIST_CENTRAL) &: $(GDS_CENTRAL) cells/*.cdl signoff/central.toml
	signoff extract signoff/central.toml $(CENTRAL_LOGIC)

$(NETLIST_ADDED) &: $(GDS_ADDED) cells/*.cdl signoff/nelo.toml
	signoff extract signoff/nelo.toml $(ADDED_LOGIC)

# Each stage's cells are characterised in a run of their own, which leaves
# one record per cell and corner in build/char/CORNER/.
CHAR_SOURCES := cells/*.cdl cells/cells.toml char/characterise.py char/benches.py char/spice.py \
                char/library.py char/sequential.py char/search.py .spiceinit

char: $(BUILD)/char/summary.json $(BUILD)/char/summary_nelo.json

$(BUILD)/char/summary.json: $(GDS_CENTRAL) $(CHAR_SOURCES) | $(PYTHON)
	$(PYTHON) char/characterise.py $(CENTRAL_LOGIC) --config signoff/central.toml

$(BUILD)/char/summary_nelo.json: $(GDS_ADDED) $(CHAR_SOURCES) | $(PYTHON)
	$(PYTHON) char/characterise.py $(ADDED_LOGIC) --config signoff/nelo.toml --summary $@

liberty: $(LIB) $(LIB_CENTRAL)

$(BUILD)/lib/nelo_%.lib: $(BUILD)/char/summary.json $(BUILD)/char/summary_nelo.json $(LEF) \
                         char/liberty.py char/templates/*.j2 | $(PYTHON)
	$(PYTHON) char/liberty.py $(MODELLED) --corner $(firstword $(subst _, ,$*)) --out $(BUILD)/lib

$(BUILD)/lib/central/nelo_%.lib: $(BUILD)/char/summary.json $(LEF_CENTRAL) char/liberty.py \
                                 char/templates/*.j2 | $(PYTHON)
	$(PYTHON) char/liberty.py $(CENTRAL) --corner $(firstword $(subst _, ,$*)) --out $(BUILD)/lib/central

# The two-stage bench reads the Liberty files it checks, and the datasheets
# state the derate it measures.
twostage: $(STAGE)

$(STAGE): $(LIB_CENTRAL) $(NETLIST_CENTRAL) cells/cells.toml views/twostage.py char/benches.py \
          char/spice.py char/characterise.py char/library.py views/liberty_file.py | $(PYTHON)
	$(PYTHON) views/twostage.py --lib $(BUILD)/lib/central --extracted $(BUILD)/extracted \
	    --out $@ --report $(BUILD)/char/two_stage.md

# Leakage of the Y-LCT cells and their twins from -40 to 125 C at tt, which
# the datasheets of the Y-LCT cells list.
temperature: $(SWEEP)

$(SWEEP): $(NETLIST_CENTRAL) cells/cells.toml char/temperature.py char/benches.py char/spice.py \
         char/characterise.py char/library.py char/sequential.py signoff/nelo.limits.toml \
         .spiceinit | $(PYTHON)
	$(PYTHON) char/temperature.py --extracted $(BUILD)/extracted --out $@

# Static levels of the central cells at the corner and temperatures of the
# level rows, which the LECTOR datasheets list. signoff runs the same deck on
# its own extraction.
levels: $(LEVELS)

$(LEVELS): $(NETLIST_CENTRAL) char/levels.py char/spice.py signoff/benches/levels_central.sp \
           $(CENTRAL_LOGIC:%=signoff/benches/levels/%.inc) signoff/nelo.limits.toml \
           .spiceinit | $(PYTHON)
	$(PYTHON) char/levels.py run --out $@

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
sizing: $(NETLIST_CENTRAL) $(GDS_CENTRAL) | $(PYTHON)
	$(PYTHON) study/sizing/run.py --bases inv --out $(BUILD)/sizing/inv \
	    --workers $(SIZING_WORKERS) & inv=$$!; \
	$(PYTHON) study/sizing/run.py --bases nand2 --out $(BUILD)/sizing/nand2 \
	    --workers $(SIZING_WORKERS) & nand2=$$!; \
	wait $$inv && wait $$nand2
	$(PYTHON) study/sizing/report.py --out study/sizing \
	    --results $(BUILD)/sizing/inv/results.json $(BUILD)/sizing/nand2/results.json

# ----------------------------------------------------------------- views ---

# The central cells' models and sheets are written from the central stage's
# Liberty, which holds the same figures for them as the library's.
VIEW_SOURCES  := views/liberty_file.py cells/cells.toml
SHEET_SOURCES := views/datasheet.py views/templates/datasheet.md.j2 char/temperature.py \
                 char/levels.py $(STAGE) $(SWEEP) $(LEVELS) $(VIEW_SOURCES)

verilog: $(VERILOG)

$(VERILOG_CENTRAL) &: $(BUILD)/lib/central/nelo_tt_3p30V_25C.lib views/verilog.py $(VIEW_SOURCES) | $(PYTHON)
	$(PYTHON) views/verilog.py $(CENTRAL) --lib $< --out $(BUILD)/verilog

$(VERILOG_ADDED) &: $(BUILD)/lib/nelo_tt_3p30V_25C.lib views/verilog.py $(VIEW_SOURCES) | $(PYTHON)
	$(PYTHON) views/verilog.py $(ADDED) --lib $< --out $(BUILD)/verilog

datasheets: $(SHEETS)

$(SHEETS_CENTRAL) &: $(LIB_CENTRAL) $(LEF_CENTRAL) $(SHEET_SOURCES) | $(PYTHON)
	$(PYTHON) views/datasheet.py $(CENTRAL) --lib $(BUILD)/lib/central --lef $(BUILD)/lef \
	    --stage $(STAGE) --temperature $(SWEEP) --levels $(LEVELS) --out $(BUILD)/datasheets

$(SHEETS_ADDED) &: $(LIB) $(LEF) $(SHEET_SOURCES) | $(PYTHON)
	$(PYTHON) views/datasheet.py $(ADDED) --lib $(BUILD)/lib --lef $(BUILD)/lef \
	    --stage $(STAGE) --temperature $(SWEEP) --levels $(LEVELS) --out $(BUILD)/datasheets

# Copy the fresh views over the committed ones, which signoff compares.
views: lef liberty verilog datasheets
	cp $(BUILD)/lef/*.lef lef/
	mkdir -p lib/central verilog doc/datasheets
	cp $(LIB) lib/
	cp $(LIB_CENTRAL) lib/central/
	cp $(VERILOG) verilog/
	cp $(SHEETS) doc/datasheets/

# ----------------------------------------------------------------- block ---

include flow/block.mk

# ----------------------------------------------------------------- check ---

# The simulation tests run on the extracted cells and read the Liberty files
# and the temperature record made from them, and the block tests read the
# routed nelo_ctrl.
test: $(NETLIST) $(LIB) $(SWEEP) $(BUILD)/block/nelo_ctrl.def $(BUILD)/block/nelo_ctrl.v | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/central.toml
	signoff run signoff/nelo.toml

clean:
	rm -rf $(BUILD)
