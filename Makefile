# =============================================================================
#  Makefile : icvara cell library, build and test
# =============================================================================

PYTHON  ?= python3
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS   := icvara_inv_1 icvara_tap_1 icvara_endcap_1 icvara_wellcap_1 icvara_corner_1
ARRAYS  := icvara_island_array
LIBRARY := $(CELLS) $(ARRAYS)
RECIPES := icvara/build.py icvara/cdl.py icvara/magic.py icvara/template.py \
           $(wildcard icvara/recipes/*.py)

GDS := $(LIBRARY:%=build/gds/%.gds)

.PHONY: all cells views test pytest isolation signoff clean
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
	@sed -i '1i # $*.lef : written by Magic from magic/$*.tcl (make views)' build/lef/$*.lef

# arrays read the built GDS of their cells
$(ARRAYS:%=build/gds/%.gds): $(CELLS:%=build/gds/%.gds)

# committed views from a fresh build
views: cells
	cp $(LIBRARY:%=build/magic/%.tcl) magic/
	cp $(LIBRARY:%=build/lef/%.lef) lef/

pytest:
	$(PYTHON) -m pytest -q tests

# kit DRC and KLayout LVS on each island array, every NMOS body on VBN
isolation: cells
	@for array in $(ARRAYS); do \
	  $(PYTHON) -m icvara.isolation --gds build/gds/$$array.gds --cell $$array \
	    --schematic cells/$$array.cdl --out build/isolation/$$array || exit 1; \
	done

signoff: cells
	@echo "== signoff/pending"; grep -v -E '^\s*(#|$$)' signoff/pending
	signoff run signoff/icvara.toml

# the README's test command: a fresh build, the own tests, the isolation check,
# then signoff whole
test:
	@for step in "-B cells" pytest isolation signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "== make $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
