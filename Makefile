# JUJAM mixer

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= conversion
CORNER ?= tt

.PHONY: all sim unit test

# run the conversion bench at tt
all:
	signoff sim signoff/jujam.toml conversion --corner tt

# run one bench at one corner
sim:
	signoff sim signoff/jujam.toml $(BENCH) --corner $(CORNER)

# run the measurement tests
unit:
	python3 -m pytest -q tests

# run the tests and every sign-off configuration
test: unit
	@echo "== pending items (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || status=1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status
