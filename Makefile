PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: lane check test signoff tables plots clean

lane:
	signoff sim signoff/gompae.toml lane --corner tt --out build/lane-tt

check: test signoff

test:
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
