* pawl_chop_clock under Icarus through d_cosim, for transient benches with CHOP high
* the VVP runs once per ngspice process, so a deck that includes this runs a single tran and nothing before it
.subckt pawl_chop_clock VDD VSS CLK CDIV0 CDIV1 CHOP EN PH
abridge_in [CLK CDIV1 CDIV0 CHOP EN] [clk_d cdiv1_d cdiv0_d chop_d en_d] pins_in
acosim [clk_d cdiv1_d cdiv0_d chop_d en_d] [ph_d] clock_logic
abridge_out [ph_d] [ph_drive] pin_out
* about the output resistance of a sky130_fd_sc_hd buf_1
rdrive ph_drive PH 2k
.model pins_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
.model clock_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pawl_chop_clock.vvp"]
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=200p t_fall=200p
.ends pawl_chop_clock
