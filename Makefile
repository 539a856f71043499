# pulseringlane: receiver lane of a die-to-die link (SKY130, transistor level).
#   make lane      the whole lane at typical: PRBS7 errors, eye, energy; writes the eye plot
#   make test      everything CI checks: rebuild from source, own tests, signoff run, pending list
#   make channel   regenerate channel/pkg_trace.spice from channel/fit.py (and its plot)
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt

.PHONY: lane test channel generated-check pytest signoff pending clean

lane:
	@mkdir -p build
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt | tee build/lane_tt.txt
	$(PYTHON) benches/plot_eye.py $(LANE_RUN)/full/full.dat docs/plots/eye_tt.png

channel:
	$(PYTHON) channel/fit.py --plot

# Build from source: fit the ladder and write the generated decks again; the committed files
# must be what their generators write now.
generated-check:
	$(PYTHON) channel/fit.py
	$(PYTHON) benches/gen/dline_tb.py > benches/dline_tb.spice
	$(PYTHON) benches/gen/bias_dac_tb.py > benches/bias_dac_tb.spice
	git diff --exit-code --stat -- channel/pkg_trace.spice benches/dline_tb.spice benches/bias_dac_tb.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@start=$$(date +%s); rc=0; \
	$(SIGNOFF) run signoff/lane.toml || rc=$$?; \
	echo "signoff run signoff/lane.toml: $$(( $$(date +%s) - start )) s wall"; \
	$(PYTHON) benches/cpu_table.py build/signoff/lane/spec; \
	echo "figures of every row at every corner (signoff's build/signoff/lane/spec/values.csv):"; \
	cat build/signoff/lane/spec/values.csv || rc=1; exit $$rc

pending:
	@echo "---- signoff/pending: every row, cell and fault not met or not built yet ----"
	@cat signoff/pending

test: generated-check pytest signoff pending

clean:
	rm -rf build
