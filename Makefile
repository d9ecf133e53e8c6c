# JUJAM mixer

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= conversion
CORNER ?= tt

.PHONY: all sim unit layout picture test two-tone two-tone-extracted gain-mismatch crossings assembly resistance resistance-conversion resistance-conversion-ln lo-sweep abnormal

# run the conversion bench at tt
all: layout
	signoff sim signoff/jujam.toml conversion --corner tt

# run one bench at one corner
sim: layout
	signoff sim signoff/jujam.toml $(BENCH) --corner $(CORNER)

# draw the blocks, then the assembly that reads them
BLOCKS := jujam_core jujam_vb_gen jujam_lo_buffer jujam_input jujam_if_load jujam_mixer
layout:
	@for block in $(BLOCKS); do python3 layout/$$block.py || exit 1; done

# draw the layout pictures for the documents
picture: layout
	python3 layout/plot_layout.py

# run the two-tone at the locked corners, outside CI
two-tone:
	signoff sim records/crossings.toml two_tone --corner tt,ss_cold,ss_hot,ff_hot -j 4

# run the two-tone on the core extracted as in CI, at the locked corners, outside CI
# Saving only the four nodes it writes keeps a corner near 0.3 GB, so all four corners run at once.
two-tone-extracted: layout
	signoff sim records/extracted.toml two_tone --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/two_tone_extracted

# run the low-power conversion and the model's gain over the 30 mismatch samples at ss_hot on the extracted core, outside CI
gain-mismatch: layout
	signoff sim records/extracted.toml conversion model_gain --corner ss_hot --samples 30 -j 2 --out build/records/gain_mismatch

# run the benches at the crossings, outside CI
CROSSINGS := ff_cold_high,ff_cold_low,ff_low_hot,ss_high_supply,ss_high_passives,tt_low_supply,tt_high_supply
crossings:
	signoff sim records/crossings.toml cmfb --corner $(CROSSINGS) -j 4 --samples 30 --out build/records/crossings_cmfb
	signoff sim records/crossings.toml conversion noise startup --corner $(CROSSINGS) -j 4 --samples 0 --out build/records/crossings_rest

# run the locked rows of the conversion, cmfb and start-up benches on the whole macro extracted, outside CI
assembly: layout
	signoff sim records/assembly.toml conversion cmfb startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/records/assembly

# run the whole drawn mixer with its wiring resistance, and with capacitance only, outside CI
resistance: layout
	signoff sim records/resistance.toml static_gain --corner ss_hot,ss_cold -j 2 --out build/records/resistance_rc
	signoff sim records/resistance.toml static_gain -D parasitics=c --corner ss_hot,ss_cold -j 2 --out build/records/resistance_c

# run the low-power conversion on the whole mixer extracted with resistance at ss_hot, outside CI; it takes about an hour of one core
resistance-conversion: layout
	signoff sim records/resistance.toml conversion --corner ss_hot --out build/records/resistance_conversion

# run the same deck with MODE high at ss_hot, outside CI; its gain_lp_db is then the low-noise gain
resistance-conversion-ln: layout
	signoff sim records/resistance.toml conversion --corner ss_hot --at mode=1 --out build/records/resistance_conversion_ln

# run the gain against LO frequency and the MODE change at the locked corners, outside CI, and draw the gain
# The plot runs even when a row is missed, and the sweep's status is kept.
lo-sweep:
	signoff sim records/lo_and_mode.toml lo_sweep mode_change --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/lo_and_mode; \
	status=$$?; python3 doc/plot_lo_sweep.py build/records/lo_and_mode && exit $$status

# run the LO stopped, IREF absent and compression records at the locked corners, outside CI, and draw the IF output
abnormal:
	signoff sim records/abnormal.toml lo_stopped iref_absent compression --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/abnormal; \
	status=$$?; python3 doc/plot_abnormal.py build/records/abnormal && exit $$status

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
