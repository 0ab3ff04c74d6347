# =============================================================================
#  Makefile : icvara cell library, build and test
# =============================================================================

PYTHON  ?= python3
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS   := icvara_inv_1 icvara_inv_2 icvara_nand2_1 icvara_tap_1 icvara_endcap_1 \
           icvara_fill_1 icvara_wellcap_1 icvara_corner_1 icvara_vbbhead_1 icvara_vbbslice_1 \
           icvara_vbbspan_1
LOGIC   := icvara_inv_1 icvara_inv_2 icvara_nand2_1
BIAS    := icvara_vbbhead_1 icvara_vbbslice_1 icvara_vbbspan_1
ARRAYS  := icvara_island_array
BLOCK   := icvara_biasring
LIBRARY := $(CELLS) $(ARRAYS)
KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
RECIPES := icvara/build.py icvara/cdl.py icvara/magic.py icvara/slot.py icvara/template.py \
           $(wildcard icvara/recipes/*.py)

GDS := $(LIBRARY:%=build/gds/%.gds)

.PHONY: all cells lib block views test pytest isolation isolation-arrays isolation-block \
        signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: cells

cells: $(GDS)

# Magic scripts from the recipes
build/magic/%.tcl: cells/%.cdl $(RECIPES)
	$(PYTHON) -m icvara.build --out build/magic $*

# GDS and LEF from Magic in batch
build/gds/%.gds: build/magic/%.tcl
	@mkdir -p build/gds build/lef build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.magic.log 2>&1 \
	  || { tail -n 20 build/log/$*.magic.log; exit 1; }
	@test -s $@ && test -s build/lef/$*.lef \
	  || { echo "magic wrote no GDS or LEF for $*"; tail -n 20 build/log/$*.magic.log; exit 1; }
	$(PYTHON) -m icvara.slot $@ --cell $*
	@sed -i '1i # $*.lef : written by Magic from magic/$*.tcl (make views)' build/lef/$*.lef

# arrays read the built GDS of their cells
$(ARRAYS:%=build/gds/%.gds): $(CELLS:%=build/gds/%.gds)

# -----------------------------------------------------------------------------
#  Timing views
# -----------------------------------------------------------------------------

# Liberty of every corner from ngspice on signoff's extracted netlists, then
# the Verilog models with delays from the tt code-3 file; the Vbb generator
# cells get their pins and input capacitance only
lib: cells
	signoff extract signoff/icvara.toml $(LOGIC) $(BIAS)
	$(PYTHON) -m icvara.characterise $(LOGIC) $(BIAS) --out build/lib --work build/char
	$(PYTHON) -m icvara.verilog $(LOGIC) --lib build/lib/icvara_tt_1p20V_25C_b3.lib \
	  --out build/verilog

# -----------------------------------------------------------------------------
#  Bias ring block
# -----------------------------------------------------------------------------

block: build/gds/$(BLOCK).gds build/lef/$(BLOCK).lef build/block/$(BLOCK).cdl

# placed and routed by OpenROAD from the structural netlist
build/block/$(BLOCK).def: block/$(BLOCK).v $(wildcard block/*.tcl) lef/icvara_site.lef \
                          $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/block
	openroad -exit -no_init block/$(BLOCK).tcl > build/block/openroad.log 2>&1 \
	  || { tail -n 30 build/block/openroad.log; exit 1; }
	@grep -E '^(TIME|DRT violations)|Number of violations' build/block/openroad.log

build/block/$(BLOCK).odb build/block/$(BLOCK).lef: build/block/$(BLOCK).def

# routed DEF with the drawn cells and the kit's cells, as one GDS, with the
# island's bias nets labelled on Metal3
build/gds/$(BLOCK).gds: build/block/$(BLOCK).def icvara/blockgds.py
	$(PYTHON) -m icvara.blockgds $< $@ --top $(BLOCK) --lef lef/icvara_site.lef \
	  $(CELLS:%=--lef build/lef/%.lef) $(CELLS:%=--gds build/gds/%.gds) --label VBP --label VBN

build/lef/$(BLOCK).lef: build/block/$(BLOCK).lef
	@mkdir -p build/lef
	{ echo "# $(BLOCK).lef : written by OpenROAD from block/$(BLOCK).tcl (make views)"; \
	  cat $<; } > $@

# the block's CDL for lvs, from its Verilog
build/block/$(BLOCK).cdl: block/$(BLOCK).v icvara/blockcdl.py icvara/cdl.py \
                          $(CELLS:%=cells/%.cdl)
	@mkdir -p build/block
	$(PYTHON) -m icvara.blockcdl $< --out $@

# committed views from a fresh build
views: cells lib block
	cp $(LIBRARY:%=build/magic/%.tcl) magic/
	cp $(LIBRARY:%=build/lef/%.lef) build/lef/$(BLOCK).lef lef/
	cp build/block/$(BLOCK).cdl cells/
	cp build/lib/*.lib lib/
	cp $(LOGIC:%=build/verilog/%.v) cells/

pytest:
	$(PYTHON) -m pytest -q tests

# kit DRC and KLayout LVS on each island array and the block, every island
# NMOS body on VBN
isolation: isolation-arrays isolation-block

isolation-arrays: cells
	@for array in $(ARRAYS); do \
	  $(PYTHON) -m icvara.isolation --gds build/gds/$$array.gds --cell $$array \
	    --schematic cells/$$array.cdl --out build/isolation/$$array || exit 1; \
	done

isolation-block: block
	$(PYTHON) -m icvara.isolation --gds build/gds/$(BLOCK).gds --cell $(BLOCK) \
	  --schematic build/block/$(BLOCK).cdl $(LOGIC:%=--inline cells/%.cdl) \
	  $(BIAS:%=--inline cells/%.cdl) \
	  --include $(KIT_CDL) --out build/isolation/$(BLOCK)

signoff: cells block
	@echo "== signoff/pending"; grep -v -E '^\s*(#|$$)' signoff/pending
	signoff run signoff/icvara.toml

# the README's test command: a fresh build and characterisation, the own tests,
# the isolation check, then signoff whole
test:
	@for step in "-B cells" lib block pytest isolation signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "== make $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
