PDK_ROOT ?= /opt/pdk
PHASES_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PHASES_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# abc reaches for the lpflow isolation cells otherwise, so keep it to the plain logic cells
PHASES_YOSYS := read_liberty -lib $(PHASES_LIBERTY); \
	read_slang rtl/arasha_phases.sv; \
	synth -top arasha_phases -flatten; \
	dfflibmap -liberty $(PHASES_LIBERTY); \
	abc -liberty $(PHASES_LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
	opt_clean -purge; \
	check -assert; \
	write_json build/rtl/arasha_phases.json

.PHONY: phases
phases: build/rtl/arasha_phases.spice

build/rtl/arasha_phases.json: rtl/arasha_phases.sv mk/phases.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/arasha_phases.yosys.log -p '$(PHASES_YOSYS)'

build/rtl/arasha_phases.spice: build/rtl/arasha_phases.json scripts/phases_spice.py
	python3 scripts/phases_spice.py $< $(PHASES_KIT_SPICE) $@ build/rtl/arasha_phases.cells
	@cat build/rtl/arasha_phases.cells
