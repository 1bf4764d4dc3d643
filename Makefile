# DIGOTA make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/digota.toml
SWEEPS = benches/sweeps.toml
SWEEP_RUNS = build/sweeps
BENCH ?= follow
CORNER ?= tt
JOBS ?= 3

# datasheet sweeps: corners and conditions
RANGE_CORNERS = tt,ss_cold,ff_hot,sf_hot
LOAD_CORNERS = ss_cold,tt
LOADS = 2p,5p,10p,20p,50p
IDD_CORNERS = tt,ss_cold,ff_hot,sf_hot,sf_cold,fs_cold,fs_hot,ff_hot_low
OFFSET_CORNERS = ss_cold,ff_hot
OFFSET_SAMPLES = 40

.PHONY: sim study pytest test results datasheet layout lut-flow thd clean sweeps sweep-range sweep-load sweep-idd sweep-offset sweep-levels sweeps-table

# run one bench at one corner, nominal devices, and print its figures
sim: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j 1 --out build/sim/$(BENCH)_$(CORNER)

# open-loop study at one corner (tt, ss_cold or ff_hot_low): pulse charge against input difference
# at five input levels, G up and down; the table lands in build/study/CORNER/spec/study/CORNER/study.md
study: layout
	$(SIGNOFF) sim benches/study.toml study --corner $(CORNER) -j 1 --out build/study/$(CORNER)

# run one sweep into build/sweeps/NAME, keeping its output and exit status in NAME.log
define sweep
	@mkdir -p $(SWEEP_RUNS)
	$(SIGNOFF) sim -j $(JOBS) $(SWEEPS) $(2) --out $(SWEEP_RUNS)/$(1) > $(SWEEP_RUNS)/$(1).log 2>&1; \
	status=$$?; echo "sweeps: signoff exited $$status" >> $(SWEEP_RUNS)/$(1).log; \
	cat $(SWEEP_RUNS)/$(1).log; exit $$status
endef

# follower error from 0.1 to 0.9 vdd
sweep-range: layout
	$(call sweep,range,range --corner $(RANGE_CORNERS))

# overshoot of the 10 mV steps against the load
sweep-load: layout
	$(call sweep,load,step step_phases --corner $(LOAD_CORNERS) --at cload=$(LOADS))

# supply current over corners and skews
sweep-idd: layout
	$(call sweep,idd,idd --corner $(IDD_CORNERS))

# settled error and raw ripple at mid-supply, +-50 and +-100 mV, over the corners of the range sweep
sweep-levels: layout
	$(call sweep,levels,levels --corner $(RANGE_CORNERS))

# offset over mismatch samples
sweep-offset: layout
	$(call sweep,offset,offset --corner $(OFFSET_CORNERS) --samples $(OFFSET_SAMPLES))

# run every sweep, then write doc/sweeps.md; a failed sweep still gets its row
sweeps: layout
	status=0; \
	for target in sweep-range sweep-load sweep-idd sweep-offset; do \
		$(MAKE) --no-print-directory $$target || status=1; \
	done; \
	$(PYTHON) doc/sweeps_table.py || status=1; exit $$status

# write doc/sweeps.md from the sweeps' logs
sweeps-table:
	$(PYTHON) doc/sweeps_table.py

# run the measurement tests
pytest:
	$(PYTHON) -m pytest -q tests

# run what CI runs: the layout, own tests, the whole sign-off of each configuration, then the open items
test: layout pytest
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# write README's table of results from the last sign-off run
results:
	$(PYTHON) doc/results_table.py

# redraw the datasheet's plots and its table of figures from the last whole run (make test)
# and the last make thd
datasheet: layout
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/model_plots.py
	$(PYTHON) layout/plot_layout.py build/layout/digota.gds doc/layout.png
	$(PYTHON) doc/datasheet_table.py

# draw the core's layout from cells/*.spice
layout:
	$(PYTHON) layout/digota_layout.py build/layout/digota.gds

# the look-up logic's digital view through the stock OpenROAD flow, in build/flow/lut
lut-flow:
	sh flow/lut_flow.sh build/flow/lut

# transistor THD at the slow corner beside the model's (about three minutes; not in CI); the
# model bench's other rows may miss at ss_cold, so only its THD figure is required
thd: layout
	mkdir -p build
	$(SIGNOFF) sim benches/thd.toml thd --corner ss_cold -j 1 --out build/thd > build/thd.log; \
		status=$$?; cat build/thd.log; exit $$status
	-$(SIGNOFF) sim $(CONFIG) model --corner ss_cold -j 1 --out build/thd_model > build/thd_model.log; \
		status=$$?; cat build/thd_model.log; echo "thd: model bench exited $$status"; exit $$status
	@for log in build/thd.log build/thd_model.log; do \
		grep -q "ss_cold: .*thd_pct=[0-9]" $$log || { echo "no THD figure in $$log"; exit 1; }; \
	done
	@echo "THD at ss_cold, 100 mVpp, 100 Hz, 10 pF:"
	@echo "  transistors, extracted core: $$(grep -o 'thd_pct=[0-9.e+-]*' build/thd.log | head -1)"
	@echo "  model: $$(grep -o 'thd_pct=[0-9.e+-]*' build/thd_model.log | head -1)"

clean:
	rm -rf build
