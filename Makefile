# DIGOTA make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/digota.toml

.PHONY: sim pytest test results datasheet layout lut-flow clean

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

# redraw the datasheet's plots and its table of figures from the last whole run (make test)
datasheet: layout
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/plot_layout.py build/layout/digota.gds doc/layout.png
	$(PYTHON) doc/datasheet_table.py

# draw the core's layout from cells/*.spice
layout:
	$(PYTHON) layout/digota_layout.py build/layout/digota.gds

# the look-up logic's digital view through the stock OpenROAD flow, in build/flow/lut
lut-flow:
	sh flow/lut_flow.sh build/flow/lut

clean:
	rm -rf build
