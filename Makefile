# Cravix: make targets (hand-written).
#   make tran  [CORNER=tt|ss_cold|ff_hot] [TEMP=0..70] [VDD=4.75..5.25]   start-up and 0-1 mA load step
#   make noise [CORNER=...] [TEMP=...] [VDD=...]                            VRESET noise, 10 Hz-100 kHz
#   make check                                                              the test command: sign-off of every configuration
# TEMP and VDD default to the corner's own (tt: 27 C, 5.0 V).

SIGNOFF ?= signoff
CONFIG  := signoff/cravix.toml
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
TEMP    ?=
VDD     ?=
BUILD   := build

.PHONY: tran noise check args netlists
.DELETE_ON_ERROR:

# The conditions a bench may be run at: the specification's corners, 0 to 70 C, 4.75 to 5.25 V.
args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER='$(CORNER)' is not a corner of $(CONFIG); allowed: $(CORNERS)" >&2; exit 2;; esac
	@if [ -n "$(TEMP)" ] && ! awk -v x="$(TEMP)" 'BEGIN { exit !(x ~ /^-?[0-9]+(\.[0-9]+)?$$/ && x >= 0 && x <= 70) }'; then \
	  echo "error: TEMP='$(TEMP)' is out of range; allowed: a number from 0 to 70 (degrees C)" >&2; exit 2; fi
	@if [ -n "$(VDD)" ] && ! awk -v x="$(VDD)" 'BEGIN { exit !(x ~ /^[0-9]+(\.[0-9]+)?$$/ && x >= 4.75 && x <= 5.25) }'; then \
	  echo "error: VDD='$(VDD)' is out of range; allowed: a number from 4.75 to 5.25 (volts)" >&2; exit 2; fi

AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

tran noise: args
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) $(AT) --out $(BUILD)/$@

# Generated netlists: each script types out its block into build/gen; sign-off compares them with the
# committed files ([[rebuilt]] in signoff/cravix.toml).
GEN := $(BUILD)/gen
netlists:
	mkdir -p $(GEN)
	python3 blocks/gen_ea_fc.py $(GEN)/ea_fc.spice
	python3 blocks/gen_regulators.py $(GEN)
	python3 blocks/gen_ref_core.py $(GEN)/ref_core.spice
	python3 benches/gen_loop_top.py blocks/cravix.spice $(GEN)/loop_top.spice

# The test command: build what is built from source, then every configuration in signoff/ (the locked
# limits files are included by them, not run).
check: netlists
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || status=1; done; exit $$status
