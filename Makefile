# divotpa

PYTHON ?= python3
CONFIG := signoff/divotpa.toml
BENCHES := gain sweep wake idle cmstep clamp cmstab biasstep

.PHONY: deps typical test check plots

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Whole circuit at typical, every bench
typical: deps
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Unit tests, then the whole sign-off
test: deps
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

# Datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py
