.subckt letvo_cal clk rst_n dout cal_busy trim_p0 trim_p1 trim_p2 trim_p3 trim_p4
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss

* input bridges
* The thresholds are taken from ground, so vss must be the bench's ground.
ain [clk rst_n dout] [clk_d rst_n_d dout_d] cal_in
.model cal_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=10p fall_delay=10p

* logic
* d_cosim maps each node list onto its vector from the msb down.
acal [dout_d rst_n_d clk_d]
+ [cal_busy_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+ trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/letvo_cal_cosim.so"
+ delay=100p

* output bridges
aout [cal_busy_d trim_p0_d trim_p1_d trim_p2_d trim_p3_d trim_p4_d
+ trim_n0_d trim_n1_d trim_n2_d trim_n3_d trim_n4_d]
+ [cal_busy trim_p0 trim_p1 trim_p2 trim_p3 trim_p4
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p


.ends letvo_cal
