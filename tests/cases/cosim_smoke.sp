letvo_cal co-simulation smoke test

.param vdd=1.2
.param offset=13.3m
.param step=1m
.csparam half={vdd/2}
.csparam t_stop=1000n

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/spice/letvo_cal.spice
.temp 27
.options method=gear reltol=1e-4

* supplies
* The bench drivers have their own supply.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock and reset
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
xclk clk clk_src vdrv 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 36n 0 36.1n {vdd})
xrst rst_n rst_src vdrv 0 sg13g2_buf_1

* amplifier stand-in
* The decision is taken 1 ns after clk falls and held until the next fall.
beff eff 0 v = offset + step/vdd*(
+ v(trim_p0) + 2*v(trim_p1) + 4*v(trim_p2) + 8*v(trim_p3) + 16*v(trim_p4)
+ - v(trim_n0) - 2*v(trim_n1) - 4*v(trim_n2) - 8*v(trim_n3) - 16*v(trim_n4))
acmp [eff clk] [compare clk_d] sense_in
.model sense_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
ainv clk_d sense_clk sense_inv
.model sense_inv d_inverter rise_delay=10p fall_delay=10p
alatch compare sense_clk null null decision decision_b sense_latch
.model sense_latch d_dff clk_delay=1n set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p ic=0
adrv [decision] [decision_a] sense_out
.model sense_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
xdout dout decision_a vdrv 0 sg13g2_buf_1

* logic
xcal clk rst_n dout cal_busy trim_p0 trim_p1 trim_p2 trim_p3 trim_p4
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd 0 letvo_cal

.control
save clk rst_n dout cal_busy trim_p0 trim_p1 trim_p2 trim_p3 trim_p4
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
tran 100p $&t_stop

* edges after the release
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_release
meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_release
meas tran t_edge50 when v(clk)=$&half rise=50 td=$&t_release
meas tran t_edge51 when v(clk)=$&half rise=51 td=$&t_release
meas tran v_busy_release find v(cal_busy) at=$&t_release
meas tran t_busy_fall when v(cal_busy)=$&half fall=1

* final code
let t_end = t_stop - 1n
meas tran v_trim_p0 find v(trim_p0) at=$&t_end
meas tran v_trim_p1 find v(trim_p1) at=$&t_end
meas tran v_trim_p2 find v(trim_p2) at=$&t_end
meas tran v_trim_p3 find v(trim_p3) at=$&t_end
meas tran v_trim_p4 find v(trim_p4) at=$&t_end
meas tran v_trim_n0 find v(trim_n0) at=$&t_end
meas tran v_trim_n1 find v(trim_n1) at=$&t_end
meas tran v_trim_n2 find v(trim_n2) at=$&t_end
meas tran v_trim_n3 find v(trim_n3) at=$&t_end
meas tran v_trim_n4 find v(trim_n4) at=$&t_end
echo half_supply = $&half
.endc

.end
