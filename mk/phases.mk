PDK_ROOT ?= /opt/pdk
PHASES_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PHASES_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PHASES_RESULTS := build/flow/results/sky130hd/arasha_phases/base
PHASES_FLOW_SOURCES := rtl/arasha_phases.sv flow/run.sh flow/config.mk flow/arasha_phases.sdc flow/post_cts.tcl flow/corners.tcl

.PHONY: phases cosim tone-transistor
phases: build/phases/arasha_phases.spice cosim

# the flow bench deletes build/flow, so the routed views that the benches simulate are
# kept in build/phases, and that bench checks that its own run gives the same ones
build/phases/arasha_phases.v: $(PHASES_FLOW_SOURCES)
	bash flow/run.sh
	@mkdir -p $(@D)
	cp $(PHASES_RESULTS)/6_final.def build/phases/arasha_phases.def
	cp $(PHASES_RESULTS)/6_final.spef build/phases/arasha_phases.spef
	cp $(PHASES_RESULTS)/6_final.v $@

PHASES_READ := read_liberty -lib $(PHASES_LIBERTY); \
	read_verilog build/phases/arasha_phases.v; \
	hierarchy -check -top arasha_phases; \
	check -assert; \
	write_json build/phases/arasha_phases.json

build/phases/arasha_phases.json: build/phases/arasha_phases.v
	TMPDIR=/tmp yosys -q -p '$(PHASES_READ)'

build/phases/arasha_phases.spice: build/phases/arasha_phases.json scripts/phases_spice.py
	python3 scripts/phases_spice.py $< $(PHASES_KIT_SPICE) $@ build/phases/arasha_phases.cells \
	  --def build/phases/arasha_phases.def --spef build/phases/arasha_phases.spef
	@cat build/phases/arasha_phases.cells

# the rtl for d_cosim in the long benches, one counter and the settle bench's two
cosim: build/cosim/arasha_phases_cosim.vvp build/cosim/arasha_phases_cosim_pair.vvp

build/cosim/arasha_phases_cosim.vvp: bench/cosim/arasha_phases_cosim.sv rtl/arasha_phases.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s arasha_phases_cosim -o $@ $^

build/cosim/arasha_phases_cosim_pair.vvp: bench/cosim/arasha_phases_cosim.sv rtl/arasha_phases.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s arasha_phases_cosim -Parasha_phases_cosim.COPIES=2 -o $@ $^

# the tone bench with the phase generator at transistor level in place of the co-simulated one,
# outside CI (about half an hour at tt), for the comparison in doc/phases.rst
COMPARE_CORNER ?= tt

tone-transistor: all
	@mkdir -p build/compare
	sed 's/ arasha_phases_cosim$$/ arasha_phases/' bench/tone.sp > build/compare/tone_transistor.sp
	@test "$$(diff bench/tone.sp build/compare/tone_transistor.sp | grep -c '^>')" = 1 || \
	  { echo "bench/tone.sp needs exactly one arasha_phases_cosim instance" >&2; exit 1; }
	signoff sim bench/compare.toml tone_transistor --corner $(COMPARE_CORNER) \
	  --out build/compare/$(COMPARE_CORNER)
