PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: deps lane check test signoff tables plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The lane bench writes each step to stderr and to build/lane-tt/.../lane.log as it goes.
lane: deps
	signoff sim signoff/gompae.toml lane --corner tt --out build/lane-tt

check: deps test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gompae.toml -j $(JOBS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

tables:
	$(PYTHON) sizing/sweep.py

plots:
	$(PYTHON) doc/img/channel_loss.py
	$(PYTHON) doc/img/eye_model.py

clean:
	rm -rf build
