# DIGOTA make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/digota.toml

.PHONY: sim pytest test results plots layout thd clean

# run the follower at typical and print its figures
sim:
	$(SIGNOFF) sim $(CONFIG) follow --corner tt --out build/sim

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

# draw the datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py

# draw the core's layout from cells/*.spice
layout:
	$(PYTHON) layout/digota_layout.py build/layout/digota.gds

# transistor THD at the slow corner beside the model's (about three minutes; not in CI)
thd: layout
	mkdir -p build
	$(SIGNOFF) sim benches/thd.toml thd --corner ss_cold -j 1 --out build/thd > build/thd.log; \
		status=$$?; cat build/thd.log; exit $$status
	$(SIGNOFF) sim $(CONFIG) model --corner ss_cold -j 1 --out build/thd_model > build/thd_model.log; \
		status=$$?; cat build/thd_model.log; exit $$status
	@for log in build/thd.log build/thd_model.log; do \
		grep -q "ss_cold: .*thd_pct=[0-9]" $$log || { echo "no THD figure in $$log"; exit 1; }; \
	done
	@echo "THD at ss_cold, 100 mVpp, 100 Hz, 10 pF:"
	@echo "  transistors, extracted core: $$(grep -o 'thd_pct=[0-9.e+-]*' build/thd.log | head -1)"
	@echo "  model: $$(grep -o 'thd_pct=[0-9.e+-]*' build/thd_model.log | head -1)"

clean:
	rm -rf build
