PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CONFIG := signoff/arasha.toml
LEAVES := arasha_buffer arasha_opamp arasha_cmfb arasha_bias arasha_bootstrap arasha_bootstrap_in arasha_switches
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

# TEMP and VDD, when given, override the corner's own
CORNER ?= tt
TEMP ?=
VDD ?=
AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: all netlists layout extract layout-png plots corner bench fft model-long flow test check pending crossings interface logic
all: netlists phases layout $(BUILD)/extracted/arasha_core.merged.spice

include mk/phases.mk

netlists: $(NETLISTS)

# xschem can exit 0 without writing when several start together, so check the file
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# magic can report a script error and still exit 0, so check the file
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(BUILD)/layout/arasha_core.gds

$(BUILD)/layout/arasha_core.gds: layout/arasha_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< > $(@D)/arasha_core.log 2>&1 < /dev/null
	@! grep -i "error" $(@D)/arasha_core.log || { echo "magic failed, see $(@D)/arasha_core.log" >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no layout, see $(@D)/arasha_core.log" >&2; exit 1; }

extract: $(BUILD)/extracted/arasha_core.merged.spice

# the match and Magic's extraction of the drawn core (signoff extract), then the
# same netlist with each device's parallel fingers merged, which the benches of
# $(CONFIG) simulate (scripts/merge_fingers.py)
$(BUILD)/extracted/arasha_core.merged.spice: $(BUILD)/layout/arasha_core.gds $(NETLISTS) scripts/merge_fingers.py
	@rm -f $@ $(BUILD)/extracted/arasha_core.spice
	signoff extract signoff/arasha_core.toml
	python3 scripts/merge_fingers.py $(BUILD)/extracted/arasha_core.spice > $@.tmp
	@mv $@.tmp $@

# klayout's python module
PYTHON_EXE ?= python3

layout-png: $(BUILD)/layout/arasha_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/arasha_core.png

# plots of doc/datasheet.rst from a run's folder, outside CI (needs matplotlib)
RUN ?= $(BUILD)/signoff/arasha

plots:
	python3 scripts/datasheet_plots.py --run $(RUN) --doc doc

# process corner to the configuration's corner of that process; TEMP and VDD override it
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
SIGNOFF_CORNER = $(or $(corner_$(CORNER)),$(filter tt ss_cold ss_hot ff_cold,$(CORNER)))

# before the build, so that a wrong corner stops at once
corner:
	@test -n "$(SIGNOFF_CORNER)" || { echo "unknown corner '$(CORNER)': use tt, ss, ff, ss_cold, ss_hot or ff_cold" >&2; exit 2; }

bench: corner all
	signoff sim $(CONFIG) settle --corner $(SIGNOFF_CORNER) $(AT)
	signoff sim $(CONFIG) tone --corner $(SIGNOFF_CORNER) $(AT)

# the newest tone record that signoff left
fft:
	@record=$$(ls -t $$(find $(BUILD)/signoff -name tone_record.txt 2>/dev/null) 2>/dev/null | head -n 1); \
	test -n "$$record" || { echo "no tone record under $(BUILD)/signoff: run make bench first" >&2; exit 1; }; \
	echo "$$record"; python3 scripts/fft.py "$$record"

# block runs at a corner, the model fitted to them, and its 1024-point record with noise
model-long: corner all
	@mkdir -p $(BUILD)/model-long
	signoff sim $(CONFIG) model --corner $(SIGNOFF_CORNER) $(AT) \
	  --out $(BUILD)/model-long/$(CORNER)$(if $(TEMP),_$(TEMP))$(if $(VDD),_$(VDD))

# crossings that the sign-off corners leave out, outside CI; a missed row is reported, then fails the target
CROSSINGS := ff_hot,ss_cold_plow,ss_hot_plow,ff_cold_phigh,ff_hot_phigh,sf_cold,sf_hot,fs_cold,fs_hot,fs_hot_plow
CROSSING_BENCHES := buffer switches timing phases startup loop headroom settle
JOBS ?= 8

crossings: all
	@mkdir -p $(BUILD)/crossings
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out $(BUILD)/crossings/corners > $(BUILD)/crossings/corners.log 2>&1; echo $$? > $(BUILD)/crossings/corners.status
	signoff sim bench/crossings.toml offset --corner ss_cold,ff_cold -j $(JOBS) \
	  --out $(BUILD)/crossings/offset > $(BUILD)/crossings/offset.log 2>&1; echo $$? > $(BUILD)/crossings/offset.status
	@grep -h '^row' $(BUILD)/crossings/corners.log $(BUILD)/crossings/offset.log
	@test "$$(cat $(BUILD)/crossings/corners.status $(BUILD)/crossings/offset.status)" = "$$(printf '0\n0')"

# interface timing of the datasheet at the four corners, outside CI
interface: all
	signoff sim bench/interface.toml enable --corner tt,ss_cold,ss_hot,ff_cold -j $(JOBS) \
	  --out $(BUILD)/interface

# testbenches of the phase generator's RTL in Icarus
logic:
	bench/logic.sh

# the phase generator's layout by the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

test:
	python3 -m pytest -q tests

# every core goes to one configuration at a time, the short analog one first, and
# both run to their verdicts before the status is taken
CORES := $(shell nproc)

check: all test
	signoff run signoff/arasha_core.toml -j $(CORES); core=$$?; \
	signoff run $(CONFIG) -j $(CORES); models=$$?; \
	test $$core -eq 0 && test $$models -eq 0

pending:
	@cat signoff/pending
