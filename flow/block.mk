# ----------------------------------------------------------------------------
# block.mk    placed and routed blocks
# ----------------------------------------------------------------------------

BLOCK       := $(BUILD)/block
BLOCK_TOP   := nelo_central
BLOCK_TCL   := flow/route.tcl flow/pack.tcl $(BLOCK)/template.tcl
# Rows of 180, 183, 186 and 189 sites leave no packing in whole taps with
# both latches.
BLOCK_ROWS  := 3
BLOCK_SITES := 192            # sites of one row

.PHONY: block

block: $(BLOCK)/central.gds

# -------------------------------------------------------------- template ---

$(BLOCK)/template.tcl: tech/template.toml tech/template.py flow/template_tcl.py | $(PYTHON)
	$(PYTHON) flow/template_tcl.py --out $@

# ----------------------------------------------------------------- route ---

# The central block reads the central cells alone, so that it never waits for a
# cell of a later stage.
$(BLOCK)/central.odb $(BLOCK)/central.def &: flow/central.v $(BLOCK_TCL) $(LEF_CENTRAL)
	BUILD=$(BUILD) CELLS="$(CENTRAL)" DESIGN=$(BLOCK_TOP) TMPDIR=/tmp \
	    ROWS=$(BLOCK_ROWS) ROW_SITES=$(BLOCK_SITES) \
	    openroad -exit -no_init flow/route.tcl > $(BLOCK)/route.log 2>&1 \
	    || { tail -20 $(BLOCK)/route.log; exit 1; }
	@grep -h "pack_rows\|Number of violations" $(BLOCK)/route.log | tail -2

# ------------------------------------------------------------------- gds ---

$(BLOCK)/central.gds: $(BLOCK)/central.def $(GDS_CENTRAL) $(LEF_CENTRAL) flow/def2gds.py | $(PYTHON)
	$(PYTHON) flow/def2gds.py --def $< --top $(BLOCK_TOP) \
	    --gds $(GDS_CENTRAL) --lef $(LEF_CENTRAL) --out $@

# -------------------------------------------------------- nelo_ctrl block ---

# Synthesised from RTL with every row cell of the library. The rows are
# closed with the fillers, and the Liberty file must hold every cell of
# $(CELLS).
CTRL        := $(BLOCK)/nelo_ctrl
CTRL_TOP    := nelo_ctrl
CTRL_RTL    := flow/rtl/nelo_ctrl.v
CTRL_LIB    ?= $(BUILD)/lib/nelo_tt_3p30V_25C.lib
CTRL_FIXED  := flow/nelo_ctrl_fixed.tcl
CTRL_ROWS   := 6
CTRL_SITES  := 200
FILLERS     := nelo_fill_4 nelo_fill_2 nelo_fill_1

.PHONY: block_nelo

block_nelo: $(CTRL).gds

# ------------------------------------------------------------- synthesis ---

# A netlist that fails its check is removed, so that the next run does not
# take it as up to date.
$(CTRL).v $(CTRL).keep &: $(CTRL_RTL) $(CTRL_LIB) flow/synth.tcl flow/netlist_check.py | $(PYTHON)
	@mkdir -p $(BLOCK)
	BUILD=$(BUILD) DESIGN=$(CTRL_TOP) RTL=$(CTRL_RTL) LIBERTY=$(CTRL_LIB) \
	    CELLS="$(CELLS)" NETLIST=$(CTRL).v \
	    yosys -q -l $(CTRL).synth.log -c flow/synth.tcl
	$(PYTHON) flow/netlist_check.py synth --netlist $(CTRL).v --rtl $(CTRL_RTL) \
	    --top $(CTRL_TOP) --liberty $(CTRL_LIB) --cells $(CELLS) --keep $(CTRL).keep \
	    || { rm -f $(CTRL).v $(CTRL).keep; exit 1; }

# ----------------------------------------------------------------- route ---

# The routed block must keep every lc and lci instance of the netlist, and
# hold the fixed cells' gaps of 1 to 4 sites, closed by fillers.
$(CTRL).odb $(CTRL).def &: $(CTRL).v $(CTRL).keep $(CTRL_LIB) $(CTRL_FIXED) flow/route.tcl \
                           $(BLOCK)/template.tcl $(LEF) | $(PYTHON)
	BUILD=$(BUILD) CELLS="$(CELLS)" DESIGN=$(CTRL_TOP) TMPDIR=/tmp \
	    NETLIST=$(CTRL).v BLOCK_NAME=$(CTRL_TOP) ROWS=$(CTRL_ROWS) ROW_SITES=$(CTRL_SITES) \
	    LIBERTY=$(CTRL_LIB) KEEP=$(CTRL).keep FIXED=$(CTRL_FIXED) FILLERS="$(FILLERS)" \
	    openroad -exit -no_init flow/route.tcl > $(CTRL).route.log 2>&1 \
	    || { tail -20 $(CTRL).route.log; exit 1; }
	@grep -h "fixed cells" $(CTRL).route.log
	@grep -h "Number of violations" $(CTRL).route.log | tail -1
	$(PYTHON) flow/netlist_check.py routed --netlist $(CTRL).v --top $(CTRL_TOP) \
	    --def $(CTRL).def || { rm -f $(CTRL).odb $(CTRL).def; exit 1; }
	$(PYTHON) flow/gaps.py --def $(CTRL).def --lef $(LEF) --fillers $(FILLERS) \
	    --tap nelo_tap || { rm -f $(CTRL).odb $(CTRL).def; exit 1; }

# ------------------------------------------------------------------- gds ---

$(CTRL).gds: $(CTRL).def $(GDS) $(LEF) flow/def2gds.py | $(PYTHON)
	$(PYTHON) flow/def2gds.py --def $< --top $(CTRL_TOP) \
	    --gds $(GDS) --lef $(LEF) --out $@
