# DIGOTA make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/digota.toml

.PHONY: sim pytest test plots clean

# run the follower at typical and print its figures
sim:
	$(SIGNOFF) sim $(CONFIG) follow --corner tt --out build/sim

# run the measurement tests
pytest:
	$(PYTHON) -m pytest -q tests

# run what CI runs: own tests, the whole sign-off, then the open items
test: pytest
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# draw the datasheet plots from a finished sign-off run
plots:
	$(PYTHON) docs/plots.py

clean:
	rm -rf build
