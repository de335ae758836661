# KINOTA build and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup modulator unit signoff test tables plots pending crossings

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

# whole modulator at typical, three DC inputs
modulator: setup
	signoff sim signoff/kinota.toml mod_dc --corner tt

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit pending signoff

# sizing tables from the kit's models; the outputs are committed
tables:
	$(PYTHON) tools/gmid_tables.py --out tables

# datasheet plots from a settle run at tt; needs matplotlib
plots:
	signoff sim signoff/kinota.toml settle --corner tt
	$(PYTHON) tools/plots.py --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py --jobs 4
