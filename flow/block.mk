# ----------------------------------------------------------------------------
# block.mk    placed and routed central block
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

$(BLOCK)/central.odb $(BLOCK)/central.def &: flow/central.v $(BLOCK_TCL) $(LEF)
	BUILD=$(BUILD) CELLS="$(CELLS)" DESIGN=$(BLOCK_TOP) TMPDIR=/tmp \
	    ROWS=$(BLOCK_ROWS) ROW_SITES=$(BLOCK_SITES) \
	    openroad -exit -no_init flow/route.tcl > $(BLOCK)/route.log 2>&1 \
	    || { tail -20 $(BLOCK)/route.log; exit 1; }
	@grep -h "pack_rows\|Number of violations" $(BLOCK)/route.log | tail -2

# ------------------------------------------------------------------- gds ---

$(BLOCK)/central.gds: $(BLOCK)/central.def $(GDS) $(LEF) flow/def2gds.py | $(PYTHON)
	$(PYTHON) flow/def2gds.py --def $< --top $(BLOCK_TOP) \
	    --gds $(GDS) --lef $(LEF) --out $@
