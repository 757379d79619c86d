PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CONFIG := signoff/arasha.toml
LEAVES := arasha_buffer arasha_opamp arasha_cmfb arasha_bias arasha_switches
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8

.PHONY: all netlists bench fft test check pending crossings
all: netlists phases

include mk/phases.mk

netlists: $(NETLISTS)

# xschem can exit 0 without writing when several start together, so check the file
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# process corner to the configuration's corner of that process; TEMP and VDD override it
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
SIGNOFF_CORNER = $(or $(corner_$(CORNER)),$(filter tt ss_cold ss_hot ff_cold,$(CORNER)))

bench: all
	@test -n "$(SIGNOFF_CORNER)" || { echo "unknown corner '$(CORNER)': use tt, ss, ff, ss_cold, ss_hot or ff_cold" >&2; exit 2; }
	signoff sim $(CONFIG) settle --corner $(SIGNOFF_CORNER) --at temp=$(TEMP) --at vdd=$(VDD)
	signoff sim $(CONFIG) tone --corner $(SIGNOFF_CORNER) --at temp=$(TEMP) --at vdd=$(VDD)

# the newest tone record that signoff left
fft:
	@record=$$(ls -t $$(find $(BUILD)/signoff -name tone_record.txt 2>/dev/null) 2>/dev/null | head -n 1); \
	test -n "$$record" || { echo "no tone record under $(BUILD)/signoff: run make bench first" >&2; exit 1; }; \
	echo "$$record"; python3 scripts/fft.py "$$record"

# crossings that the sign-off corners leave out, outside CI; a missed row is reported, then fails the target
CROSSINGS := ff_hot,ss_cold_plow,ss_hot_plow,ff_cold_phigh,ff_hot_phigh,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := buffer switches timing phases startup loop settle
JOBS ?= 8

crossings: all
	@mkdir -p $(BUILD)/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out $(BUILD)/crossings/corners > $(BUILD)/crossings/corners.log 2>&1; echo $$? > $(BUILD)/crossings/corners.status
	signoff sim bench/crossings.toml offset --corner ss_cold,ff_cold -j $(JOBS) \
	  --out $(BUILD)/crossings/offset > $(BUILD)/crossings/offset.log 2>&1; echo $$? > $(BUILD)/crossings/offset.status
	@grep -h '^row' $(BUILD)/crossings/corners.log $(BUILD)/crossings/offset.log
	@test "$$(cat $(BUILD)/crossings/corners.status $(BUILD)/crossings/offset.status)" = "$$(printf '0\n0')"

test:
	python3 -m pytest -q tests

check: all test
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
