# JUJAM mixer

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= conversion
CORNER ?= tt

.PHONY: all sim unit layout picture test

# run the conversion bench at tt
all: layout
	signoff sim signoff/jujam.toml conversion --corner tt

# run one bench at one corner
sim: layout
	signoff sim signoff/jujam.toml $(BENCH) --corner $(CORNER)

# draw the core
layout:
	python3 layout/jujam_core.py

# draw the layout picture for the documents
picture: layout
	python3 layout/plot_layout.py

# run the measurement tests
unit:
	python3 -m pytest -q tests

# run the tests, draw the core and run every sign-off configuration
test: unit layout
	@echo "== pending items (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status
