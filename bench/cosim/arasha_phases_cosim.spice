* phase generator rtl in icarus, for the long benches

* clk, rst_n and en are read at half the supply with no band between the thresholds: a band
* reads 'x', and Verilog counts 0 to x to 1 as two rising edges
.model cosim_control adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model cosim_phase dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* built by make cosim. An instance runs for one analysis only, so a deck that uses one runs no op
.model arasha_phases_rtl d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/arasha_phases_cosim.vvp"]
.model arasha_phases_rtl_pair d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/arasha_phases_cosim_pair.vvp"]

* each phase reaches the switch block through the port buffer that the flow places
.subckt arasha_phases_cosim clk rst_n en ph1 ph2 ph3 ph4 vddd vssd
acontrols [clk rst_n en] [clk_d rst_n_d en_d] cosim_control
acounter [clk_d rst_n_d en_d] [ph1_d ph2_d ph3_d ph4_d] arasha_phases_rtl
abridge [ph1_d ph2_d ph3_d ph4_d] [ph1_a ph2_a ph3_a ph4_a] cosim_phase
xbuf1 ph1_a vssd vssd vddd vddd ph1 sky130_fd_sc_hd__buf_2
xbuf2 ph2_a vssd vssd vddd vddd ph2 sky130_fd_sc_hd__buf_2
xbuf3 ph3_a vssd vssd vddd vddd ph3 sky130_fd_sc_hd__buf_2
xbuf4 ph4_a vssd vssd vddd vddd ph4 sky130_fd_sc_hd__buf_2
.ends arasha_phases_cosim

* two counters on their own clocks in one icarus instance, because two d_cosim instances
* in one run fail
.subckt arasha_phases_cosim_pair clka clkb rst_n en pha1 pha2 pha3 pha4 phb1 phb2 phb3 phb4 vddd vssd
acontrols [clka clkb rst_n en] [clka_d clkb_d rst_n_d en_d] cosim_control
acounters [clka_d clkb_d rst_n_d en_d] [pha1_d pha2_d pha3_d pha4_d phb1_d phb2_d phb3_d phb4_d]
+ arasha_phases_rtl_pair
abridge [pha1_d pha2_d pha3_d pha4_d phb1_d phb2_d phb3_d phb4_d]
+ [pha1_a pha2_a pha3_a pha4_a phb1_a phb2_a phb3_a phb4_a] cosim_phase
xbufa1 pha1_a vssd vssd vddd vddd pha1 sky130_fd_sc_hd__buf_2
xbufa2 pha2_a vssd vssd vddd vddd pha2 sky130_fd_sc_hd__buf_2
xbufa3 pha3_a vssd vssd vddd vddd pha3 sky130_fd_sc_hd__buf_2
xbufa4 pha4_a vssd vssd vddd vddd pha4 sky130_fd_sc_hd__buf_2
xbufb1 phb1_a vssd vssd vddd vddd phb1 sky130_fd_sc_hd__buf_2
xbufb2 phb2_a vssd vssd vddd vddd phb2 sky130_fd_sc_hd__buf_2
xbufb3 phb3_a vssd vssd vddd vddd phb3 sky130_fd_sc_hd__buf_2
xbufb4 phb4_a vssd vssd vddd vddd phb4 sky130_fd_sc_hd__buf_2
.ends arasha_phases_cosim_pair
