# pulseringlane: receiver lane of a die-to-die link (SKY130, transistor level).
#   make lane      the whole lane at typical, trained by the logic on the model: PRBS7 errors, eye,
#                  energy, model comparison; writes the eye and training-trace plots
#   make test      everything CI checks: rebuild from source, then side by side the own tests and
#                  signoff run on the three configurations (signoff/ring.toml, signoff/lane.toml and
#                  signoff/pair.toml, the cores split by their measured CPU), pending list, CPU table
#   make layout    draw pi_ring (layout/pi_ring.tcl in Magic): build/layout/pi_ring.gds, which both
#                  configurations read (the lane simulates its extraction)
#   make ring      make layout, then signoff run signoff/ring.toml (DRC, LVS, ring_dnl, layout fault)
#   make pi-plot   doc/plots/pi_dnl_inl.png from the pi bench's runs of the last `make test`
#   make plots     doc/plots/eye_ss.png and margin_scan.png from the lane bench's runs of the last `make test`
#   make channel   regenerate channel/pkg_trace.spice from channel/fit.py (and its plot)
#   make lane-patterns  the lane at ss with four other PRBS7 and aggressor patterns (doc/lane-patterns.md)
#   make crossed   every block bench once at the crossed corners of benches/crossed.toml (outside CI)
#   make crossed-lane  the lane bench, trained, at ss 1.71 V -40 C and ff 1.71 V 105 C (doc/crossed-lane.md)
#   make pair      make layout, then signoff run signoff/pair.toml alone (pair mode: two bits on one
#                  clock path; make test runs it too)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt

.PHONY: lane test channel generated-check pytest signoff pending clean lane-patterns crossed crossed-lane pair

lane: layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt | tee build/lane_tt.txt
	$(PYTHON) benches/plot_eye.py $(LANE_RUN)/full/full.dat doc/plots/eye_tt.png
	$(PYTHON) benches/plot_training.py $(LANE_RUN)/train/train_trace.csv doc/plots/training_tt.png \
	  --run "lane bench, tt, $(LANE_RUN)"

channel:
	$(PYTHON) channel/fit.py --plot

# Build from source: fit the ladder and write the generated decks again; the committed files
# must be what their generators write now.
generated-check:
	$(PYTHON) channel/fit.py
	$(PYTHON) benches/gen/dline_tb.py > benches/dline_tb.spice
	$(PYTHON) benches/gen/bias_dac_tb.py > benches/bias_dac_tb.spice
	$(PYTHON) benches/gen/pi_sel_tb.py > benches/pi_sel_tb.spice
	$(PYTHON) -m model tests/cases/measure_tt.json --tables tests/cases/model_tables_tt > /dev/null
	$(PYTHON) -m model tests/cases/measure_tt.json --tables tests/cases/model_tables_tt_pair --pair > /dev/null
	git diff --exit-code --stat -- channel/pkg_trace.spice benches/dline_tb.spice benches/bias_dac_tb.spice benches/pi_sel_tb.spice \
	  tests/cases/model_tables_tt tests/cases/model_tables_tt_pair
	@untracked=$$(git ls-files --others --exclude-standard -- tests/cases/model_tables_tt tests/cases/model_tables_tt_pair); \
	  test -z "$$untracked" || { echo "generated-check: tables written but not committed: $$untracked"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# make test (CI): the generated files first (they are rewritten in place), then side by side the own
# tests, the ring's configuration and the lane's and the pair's; each run's output is printed whole
# when it ends (make's --output-sync), then the figures, the pending list and the CPU table.
# Cores: CORES, all that this process may use (nproc follows taskset). The lane's and the pair's
# configurations share them in proportion to their measured CPU (PAIR_SHARE, the pair's part of the
# two in the CPU table of the run named there), side by side from SIDE_MIN cores on; below it each runs
# on every core, the pair's after the lane's (on 2 cores a split would leave the lane's three quarters
# of the work one core). The ring's run and the tests run beside them. Every bench runs one simulator
# at a time (BENCH_JOBS=1, deck.py), so that signoff's count of cores is the count of processes (the
# flow bench's two blocks aside, about 5 minutes of two processes).
# Each signoff run and the tests are timed by /usr/bin/time into build/cpu/ (the CPU of every tool
# they ran); benches/cpu_table.py prints the table by configuration, bench, corner or sample.
CORES ?= $(shell nproc)
# The CPU table of the 8-core run of commit e72d3d4: the pair's configuration 68.2 CPU-min, the lane's
# 164.2, less the model runs that now take the lane bench's blocks (16.5 CPU-min, about 2 left) and the
# DAC-span fault's three model runs (16.1), now three dll runs (about 3): 68.2 / (68.2 + 136.6) = 0.33.
# The ring's run and the tests hold a core each for their first minutes only, so the lane's takes one
# core more than its share (on 8 cores: the pair's 3, the lane's 6).
PAIR_SHARE ?= 0.33
SIDE_MIN ?= 4
PAIR_CORES = $(shell $(PYTHON) -c "print(max(1, round($(CORES) * $(PAIR_SHARE))))")
LANE_CORES = $(shell echo $$(( $(CORES) - $(PAIR_CORES) + 1 )))
TIMED = /usr/bin/time -f "%U %S %e" -o build/cpu/$(1).time
# signoff's runs see none of this make's flags: the flow bench's own make of the stock flow took the
# jobserver and -k from them and failed (design failures, "Sign-off CPU")
# SHARED_BLOCKS (set by test and signoff, emptied first): the folder where the lane's, model and pair
# benches file the block measurements of a corner for each other (benches/blocks.py, measure_blocks)
SIGNOFF_ENV = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES BENCH_JOBS=1 $(if $(SHARED_BLOCKS),BLOCKS_SHARED=$(SHARED_BLOCKS))
SHARED = $(CURDIR)/build/shared-blocks
.PHONY: test-parts tests-timed ring-run lane-run pair-run configs-run cpu-table

test:
	@mkdir -p build/cpu; rm -f build/cpu/*.time
	$(call TIMED,build) $(MAKE) --no-print-directory generated-check layout
	@start=$$(date +%s); rc=0; \
	rm -rf $(SHARED); $(MAKE) --no-print-directory -k -j 3 --output-sync=target SHARED_BLOCKS=$(SHARED) test-parts || rc=$$?; \
	echo "tests and signoff runs: $$(( $$(date +%s) - start )) s wall on $(CORES) cores"; \
	for name in lane pair; do echo "figures of every $$name row at every corner (build/signoff/$$name/spec/values.csv):"; \
	  cat build/signoff/$$name/spec/values.csv || rc=1; done; \
	$(MAKE) --no-print-directory pending; \
	$(PYTHON) benches/cpu_table.py build || rc=1; exit $$rc

test-parts: tests-timed ring-run configs-run

tests-timed:
	@mkdir -p build/cpu
	$(call TIMED,tests) $(PYTHON) -m pytest -q tests

ring-run:
	@mkdir -p build/cpu
	@start=$$(date +%s); rc=0; $(SIGNOFF_ENV) $(call TIMED,ring) $(SIGNOFF) run signoff/ring.toml -j 1 || rc=$$?; \
	echo "signoff run signoff/ring.toml: $$(( $$(date +%s) - start )) s wall on 1 core"; exit $$rc

lane-run pair-run:
	@mkdir -p build/cpu
	@name=$(@:-run=); cores=$(if $(SPLIT),$(if $(filter lane-run,$@),$(LANE_CORES),$(PAIR_CORES)),$(CORES)); \
	start=$$(date +%s); rc=0; $(SIGNOFF_ENV) $(call TIMED,$(@:-run=)) $(SIGNOFF) run signoff/$$name.toml -j $$cores || rc=$$?; \
	echo "signoff run signoff/$$name.toml: $$(( $$(date +%s) - start )) s wall on $$cores cores"; exit $$rc

ifeq ($(shell [ $(CORES) -ge $(SIDE_MIN) ] && echo side),side)
configs-run:
	@$(MAKE) --no-print-directory -k -j 2 --output-sync=target SPLIT=1 lane-run pair-run
else
configs-run:
	@rc=0; $(MAKE) --no-print-directory lane-run || rc=$$?; $(MAKE) --no-print-directory pair-run || rc=$$?; exit $$rc
endif

# `make signoff`: the three configurations alone (no own tests), as make test runs them. The ring's
# layout is drawn once before (the runs read build/layout/pi_ring.gds; redrawn in a run it would vanish
# under another)
signoff: layout
	@mkdir -p build/cpu; rm -rf $(SHARED); $(MAKE) --no-print-directory -k -j 2 --output-sync=target SHARED_BLOCKS=$(SHARED) ring-run configs-run

cpu-table:
	$(PYTHON) benches/cpu_table.py build

pair: layout
	@$(MAKE) --no-print-directory pair-run

pending:
	@echo "---- signoff/pending: every row, cell and fault not met or not built yet ----"
	@cat signoff/pending

# L3: the lane at ss with four other PRBS7 start states and aggressor PRBS9 seeds than the bench's own;
# the record (errors, eye, any failure) is doc/lane-patterns.md, written from the runs.
LANE_PATTERNS := 0x15:0x1C7 0x2A:0x0F1 0x41:0x155 0x66:0x03A
lane-patterns:
	@rm -rf build/lane-patterns; mkdir -p build/lane-patterns
	@for p in $(LANE_PATTERNS); do s=$${p%%:*}; a=$${p##*:}; \
	  echo "lane at ss: PRBS7 start $$s, aggressor seed $$a"; \
	  LANE_PRBS7_START=$$s LANE_AGGRESSOR_SEED=$$a $(SIGNOFF) sim signoff/lane.toml lane --corner ss \
	    --out build/lane-patterns/$$s-$$a > build/lane-patterns/$$s-$$a.log 2>&1 || true; done
	$(PYTHON) benches/patterns.py build/lane-patterns > doc/lane-patterns.md

# Issue "Crossed corners": each block bench once at each crossing of benches/crossed.toml; the
# printed figures go to build/crossed.txt, from which doc/crossed-corners.md is written.
BLOCK_BENCHES := $(shell sed -n 's/^name = "\(b_[a-z0-9]*\)"/\1/p' benches/crossed.toml)
crossed:
	@mkdir -p build
	$(SIGNOFF) sim benches/crossed.toml $(BLOCK_BENCHES) -j 4 --out build/crossed | tee build/crossed.txt

# Design review R11: the lane bench (blocks, model, training, the whole lane at the trained codes) at
# the two crossings where it stopped, the locked corner's process and passives with the supply and
# temperature set by --at (benches/crossed.toml's ss_cold_lv and ff_hot_lv); one after the other, each
# on two threads. A run that fails is recorded as failed; doc/crossed-lane.md is written from the runs.
CROSSED_LANE := ss_cold_lv:ss:1.71:-40 ff_hot_lv:ff:1.71:105
crossed-lane: layout
	@rm -rf build/crossed-lane; mkdir -p build/crossed-lane
	@for c in $(CROSSED_LANE); do IFS=: read name corner vdd temp <<< "$$c"; \
	  echo "lane at $$name: $$corner, $$vdd V, $$temp C"; \
	  $(SIGNOFF) sim signoff/lane.toml lane --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	    --out build/crossed-lane/$$name > build/crossed-lane/$$name.log 2>&1 || true; done
	$(PYTHON) benches/crossed_lane.py build/crossed-lane > doc/crossed-lane.md

clean:
	rm -rf build

# pi_ring's layout (issue 8): layout/pi_ring.tcl in Magic writes build/layout/pi_ring.gds (not committed);
# `make ring` draws it and runs its sign-off configuration (DRC, LVS, extraction, ring_dnl at each corner,
# the layout fault).
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The datasheet's eye at ss and margin scan against PI code, from the last `make test`'s lane runs.
LANE_SPEC := build/signoff/lane/spec/lane
.PHONY: plots
plots:
	$(PYTHON) benches/plot_eye.py $(LANE_SPEC)/ss/full/full.dat doc/plots/eye_ss.png \
	  "lane bench, ss, $(LANE_SPEC)/ss of the last make test"
	$(PYTHON) benches/plot_margin.py doc/plots/margin_scan.png $(LANE_SPEC)/tt $(LANE_SPEC)/ss $(LANE_SPEC)/ff

.PHONY: layout ring pi-plot
layout:
	@mkdir -p build/layout
	@rm -f build/layout/pi_ring.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pi_ring.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "^pi_ring written" build/layout/magic.log && test -s build/layout/pi_ring.gds \
	  || { tail -20 build/layout/magic.log; echo "layout/pi_ring.tcl did not finish (build/layout/magic.log)"; exit 1; }

ring: layout
	$(SIGNOFF) run signoff/ring.toml

pi-plot:
	$(PYTHON) benches/plot_pi.py build/signoff/lane/spec/pi doc/plots/pi_dnl_inl.png \
	  --run "pi bench, build/signoff/lane/spec/pi of the last make test"

# Bench `flow`: rx_lane and rx_ctrl through the stock OpenROAD flow on sky130hd (flow/rx_lane/,
# flow/rx_ctrl/, flow/common.mk, the budgets in flow/constraint.sdc), each timed at the slow and the
# fast Liberty corner alone (flow/sta_corner.tcl); the figures go to build/flow.txt, the run to
# build/flow/. `make flow-plot` draws doc/plots/rx_lane_routed.png from that run with KLayout's
# Python module.
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
.PHONY: flow flow-plot flow-top flow-top-timing
flow:
	@mkdir -p build
	$(PYTHON) benches/flow.py --out build/flow | tee build/flow.txt
flow-plot:
	$(KLAYOUT_PYTHON) flow/plot_routed.py build/flow/work/results/sky130hd/rx_lane/base/6_final.gds \
	  doc/plots/rx_lane_routed.png --run "make flow, build/flow"

# rx_top, seventeen hardened lanes (16 and the spare) and rx_ctrl's logic, through the stock flow's hierarchical mode
# (flow/config.mk), then timed flat with the lanes' netlists at each corner (flow/extract.tcl,
# flow/sta_corner.tcl). Recorded, not in CI. The run goes to build/flow-top/, the figures to
# build/flow-top/flow-top.txt.
TOP_WORK ?= $(CURDIR)/build/flow-top
TOP_THREADS ?= 4
TOP_RESULTS := $(TOP_WORK)/results/sky130hd
PDK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
PDK_RCX := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.
flow-top:
	rm -rf $(TOP_WORK) && mkdir -p $(TOP_WORK)/sta
	/usr/bin/time -f "flow CPU time: user %U sys %S wall %e s" -a -o $(TOP_WORK)/time.txt \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(TOP_WORK) \
	  RX_TOP=rx_top NUM_CORES=$(TOP_THREADS) TMPDIR=/tmp finish > $(TOP_WORK)/flow.log 2>&1
	$(MAKE) flow-top-timing TOP_WORK=$(TOP_WORK) TOP_THREADS=$(TOP_THREADS)
# rx_top's timing alone, on the routed run in TOP_WORK
flow-top-timing:
	for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do \
	  IFS=: read name lib rc <<< "$$corner"; \
	  for block in rx_top rx_top_rx_lane; do \
	    RX_ODB=$(TOP_RESULTS)/$$block/base/6_final.odb RX_RCX=$(PDK_RCX)$$rc.calibre \
	    RX_SPEF=$(TOP_WORK)/sta/$$block.$$name.spef \
	    /usr/bin/time -f "extract CPU time: user %U sys %S wall %e s" -a -o $(TOP_WORK)/time.txt \
	      openroad -exit -no_init -threads $(TOP_THREADS) flow/extract.tcl > $(TOP_WORK)/sta/$$block.$$name.log 2>&1; \
	  done; \
	  RX_NETLISTS="$(TOP_RESULTS)/rx_top/base/6_final.v $(TOP_RESULTS)/rx_top_rx_lane/base/6_final.v" \
	  RX_SPEFS="$(TOP_WORK)/sta/rx_top.$$name.spef $(TOP_WORK)/sta/rx_top_rx_lane.$$name.spef" \
	  RX_LIB=$(PDK_LIB)$$lib.lib RX_SDC=flow/rx_top.sdc RX_FLOW=$(CURDIR)/flow RX_OUT=$(TOP_WORK)/sta \
	  RX_CORNER=$$name /usr/bin/time -f "sta CPU time: user %U sys %S wall %e s" -a -o $(TOP_WORK)/time.txt \
	    sta -exit -no_splash flow/sta_corner.tcl > $(TOP_WORK)/sta/$$name.log 2>&1; \
	done
	{ for log in $(TOP_WORK)/logs/sky130hd/*/base/5_2_route.log; do \
	    grep -H "Number of violations" $$log | tail -n 1; done; \
	  cd $(TOP_WORK)/sta && cat slow.slack.rpt fast.slack.rpt slow.insertion.rpt fast.insertion.rpt \
	    slow.lanes.rpt fast.lanes.rpt slow.size.rpt fast.size.rpt; cat $(TOP_WORK)/time.txt; } | tee $(TOP_WORK)/flow-top.txt
