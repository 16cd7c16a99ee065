SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds ihp-sg13g2)
endif

JOBS ?= $(shell nproc)
LIBRARY := udpix_ebufn_2 udpix_hitlatch_1
# cells with Liberty and a Verilog model so far
CHARACTERISED := udpix_ebufn_2 udpix_hitlatch_1
CELLS ?= $(LIBRARY)
KIT_TWINS := sg13g2_ebufn_2 sg13g2_dlhrq_1
GEN := build/gen/udpixgen
CONFIG := signoff/udpixel.toml

.PHONY: all deps generator gds cells views pictures extract char enable qcrit latch-load clear-history block block-sim test signoff signoff-run clean

all: cells

deps:
	@scripts/deps

generator: deps
	@cmake -S gen -B build/gen -DCMAKE_BUILD_TYPE=Release >/dev/null
	@cmake --build build/gen -j $(JOBS) >/dev/null

# one solver process a cell, each single-threaded, logs beside the views
gds: generator
	@mkdir -p build/log
	@printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I{} sh -c \
	  '$(GEN) --cell {} --out build 2> build/log/{}.gen.log || { cat build/log/{}.gen.log; exit 1; }'
	@for cell in $(CELLS); do tail -n 1 build/log/$$cell.gen.log; done

cells:
	@$(MAKE) --no-print-directory gds CELLS="$(LIBRARY)"

# copies the built views to their committed places, on purpose only
views:
	@mkdir -p lef reports/solve lib verilog
	@for cell in $(LIBRARY); do \
	  cp build/lef/$$cell.lef lef/ && cp build/solve/$$cell.txt reports/solve/; done
	@for cell in $(CHARACTERISED); do cp build/verilog/$$cell.v verilog/; done
	@cp build/lib/udpixel_*.lib lib/

# pictures of the built layouts for doc/cells.rst, on purpose only
pictures:
	@mkdir -p doc/pictures
	@for cell in $(LIBRARY); do \
	  $(PYTHON_EXE) scripts/cell_picture.py build/gds/$$cell.gds --out doc/pictures/$$cell.png || exit 1; done

extract:
	@signoff extract $(CONFIG) $(LIBRARY)

# Liberty and Verilog timing of every cell, and each beside its nearest kit cell
char:
	@signoff extract $(CONFIG) $(KIT_TWINS) >/dev/null
	@python3 -m char --jobs $(JOBS) --compare build/char/kit_comparison.md

# TE_B enable and release beside sg13g2_ebufn_2, on both extracted netlists
enable:
	@signoff extract $(CONFIG) sg13g2_ebufn_2 >/dev/null
	@python3 benches/ebufn_enable.py --out build/enable --report build/enable/ebufn_enable.md

# critical charge of every storage node at both corners, on the extracted netlists
QCRIT_CELLS := udpix_hitlatch_1
qcrit:
	@python3 benches/qcrit.py $(QCRIT_CELLS) --jobs $(JOBS) --report build/qcrit/qcrit.md

# each Liberty constraint of the hit latch applied with the larger loads on Q, at both corners
latch-load:
	@python3 benches/latch_load.py udpix_hitlatch_1 --jobs $(JOBS) --report build/latch_load/latch_load.md

# the hit latch's clear from each start and input history against its Liberty tables, at both corners
clear-history:
	@python3 benches/clear_history.py udpix_hitlatch_1 --jobs $(JOBS) --report build/clear_history/clear_history.md

# the counter block, placed and routed by OpenROAD-flow-scripts into build/block
BLOCK_DIR := $(CURDIR)/build/block
BLOCK_FILL := $(shell sed -n 's/^export FILL_CELLS = //p' block/counter/config.mk)
block:
	@[ -n "$(FLOW_HOME)" ] || { echo "block: FLOW_HOME is not set; it names the flow folder of OpenROAD-flow-scripts"; exit 1; }
	@rm -rf $(BLOCK_DIR) && mkdir -p $(BLOCK_DIR)
	@start=$$(date +%s); \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/counter/config.mk PROJECT=$(CURDIR) \
	    WORK_HOME=$(BLOCK_DIR) RESULTS_DIR=$(BLOCK_DIR) LOG_DIR=$(BLOCK_DIR)/logs \
	    REPORTS_DIR=$(BLOCK_DIR)/reports OBJECTS_DIR=$(BLOCK_DIR)/objects \
	    NUM_CORES=$(JOBS) > $(BLOCK_DIR)/flow.log 2>&1 \
	    || { tail -n 40 $(BLOCK_DIR)/flow.log; exit 1; }; \
	  echo "block: flow wall time $$(( $$(date +%s) - start )) s on $(JOBS) cores"
	@python3 check/instances.py block/counter/counter.v $(BLOCK_DIR)/6_final.v --top counter \
	  --liberty $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  --liberty build/lib/udpixel_typ_1p20V_25C.lib --physical $(BLOCK_FILL)

# the routed netlist counts hits and reads them out, with the library's Verilog models
block-sim:
	@python3 block/counter/sim.py $(BLOCK_DIR)/6_final.v --out $(BLOCK_DIR)/sim \
	  $(foreach cell,$(CHARACTERISED),--model build/verilog/$(cell).v)

test: generator
	@ctest --test-dir build/gen -j $(JOBS) --output-on-failure --no-tests=error
	@python3 -m pytest -q tests/python

signoff-run:
	@mkdir -p build/log
	@signoff run $(CONFIG) 2>&1 | tee build/log/signoff.log; \
	  last=$$(tail -n 1 build/log/signoff.log); \
	  echo "signoff/pending:"; sed -E '/^\s*(#|$$)/d' signoff/pending; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1 ;; esac
	@echo "stand-in for the area rows, which signoff takes from the bounding box:"
	@python3 check/area.py $(LIBRARY)

signoff: cells extract char block block-sim signoff-run

clean:
	rm -rf build
