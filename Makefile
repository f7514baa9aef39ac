# persist8t build and test

PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-macro ngspice run peaks at about 2.7 GB (a function run at tt on the extracted tiles), and
# nine at once on 23 GB were killed for want of memory. Each macro run is therefore given 3 GB of
# MemAvailable, after 2 GB for the small configurations that run beside it (the core's bench peaks at
# 1.6 GB and each tile's at 0.15 GB). On a machine with fewer cores, one run a core keeps each run
# within its time limit.
JOBS ?= $(shell cores=$$(nproc); \
	available=$$(awk '/^MemAvailable:/ { print $$2 }' /proc/meminfo); \
	jobs=$$(( ($${available:-0} - 2097152) / 3145728 )); \
	[ $$jobs -gt $$cores ] && jobs=$$cores; [ $$jobs -gt 8 ] && jobs=8; [ $$jobs -lt 1 ] && jobs=1; \
	echo $$jobs)
# glibc's malloc puts ngspice's device data on transparent huge pages: beside two other runs a
# leakage run took 114 s instead of 130 s, with the same figures
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1
INCLUDES := function_inputs order_inputs read_access_inputs model_read_inputs power_inputs wake_inputs leakage_inputs rbl_margin_inputs \
	asleep_inputs states_checkerboard states_zero states_rbl_margin quiet_release cell_nodes

.PHONY: all test measure-test signoff datasheet clean

all: build/rtl/persist_power_sequencer.vvp cells/persist8t_core.sp cells/persist8t.sp cells/persist_power_sequencer_xspice.sp $(INCLUDES:%=build/benches/%.sp) \
	build/layout/persist8t_core.gds build/layout/persist_column_tile.gds build/layout/persist_row_tile.gds \
	build/benches/core_leakage_lists.sp

# sequencer for d_cosim
build/rtl/persist_power_sequencer.vvp: rtl/persist_power_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# generated netlists
cells/persist8t_core.sp: cells/gen_core.py
	$(PYTHON) cells/gen_core.py $@

cells/persist8t.sp cells/persist_power_sequencer_xspice.sp &: cells/gen_top.py
	$(PYTHON) cells/gen_top.py cells/persist8t.sp

# core layout; the script exits 1 on any DRC error
build/layout/persist8t_core.gds: layout/core.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log
	test -s $@

# periphery tiles; each script exits 1 on any DRC error
build/layout/persist_column_tile.gds: layout/column_tile.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_tile.tcl > build/layout/column_tile.log
	test -s $@

build/layout/persist_row_tile.gds: layout/row_tile.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/row_tile.tcl > build/layout/row_tile.log
	test -s $@

# layout pictures for the docs
doc/core_layout.png: build/layout/persist8t_core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

doc/tiles_layout.png: build/layout/persist8t_core.gds build/layout/persist_column_tile.gds build/layout/persist_row_tile.gds layout/plot_tiles.py
	$(PYTHON_EXE) layout/plot_tiles.py $(filter %.gds,$^) $@

build/benches/core_leakage_lists.sp: benches/gen_core_leakage.py
	$(PYTHON) benches/gen_core_leakage.py $@

# bench stimuli and cell states
$(INCLUDES:%=build/benches/%.sp) &: benches/gen_decks.py benches/measure.py
	$(PYTHON) benches/gen_decks.py build/benches

test: all measure-test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

measure-test:
	@echo "== measurement tests"
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log: the core's and the tiles'
# configurations (layout checks and one short bench each) take one job each beside the macro's runs.
signoff: all
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=$(JOBS); \
	  case $$name in *_core|*_tile) jobs=1;; esac; \
	  ( signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  rc=$$(cat build/logs/$$name.rc); echo "== signoff run $$config exit code $$rc"; \
	  test "$$rc" = 0 || status=1; \
	done; exit $$status

# Datasheet plots and figure table from the output of the last `make test`; needs matplotlib.
# RUN names the run in the table, for example RUN='the CI run of the commit "..."'; it reaches the
# script through the environment, so a commit title may hold quotes and apostrophes.
RUN ?= the last make test in this checkout
export RUN
datasheet: doc/core_layout.png doc/tiles_layout.png
	$(PYTHON) doc/plots.py build/signoff/persist8t doc
	$(PYTHON) doc/figures.py "$$RUN" doc/datasheet_figures.rst build/signoff/persist8t build/signoff/persist8t_core \
	  build/signoff/persist8t_column_tile build/signoff/persist8t_row_tile

clean:
	rm -rf build
