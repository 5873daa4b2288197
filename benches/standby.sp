Letvo column standby current: calibrated code, en low across a rising edge, clock stopped high and then low
.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/sr_latch.spice
.include ../spice/column_ctrl.spice
.include ../spice/letvo_column.spice
.include row_decoder.spice
.options method=gear reltol=1e-4

* supplies: the column alone on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* calibration logic after a calibration that ended at code +31
* Sources stand in for the logic's trim outputs, as its output bridges do, so the trim buffers inside sense_amp
* carry the full-scale code. cal_busy keeps the logic's own kit buffer on the column supply.
.subckt letvo_cal clk rst_n dout cal_busy trim_p0 trim_p1 trim_p2 trim_p3 trim_p4
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss
vtrim_p0 trim_p0 vss {vdd}
vtrim_p1 trim_p1 vss {vdd}
vtrim_p2 trim_p2 vss {vdd}
vtrim_p3 trim_p3 vss {vdd}
vtrim_p4 trim_p4 vss {vdd}
vtrim_n0 trim_n0 vss 0
vtrim_n1 trim_n1 vss 0
vtrim_n2 trim_n2 vss 0
vtrim_n3 trim_n3 vss 0
vtrim_n4 trim_n4 vss 0
vbusy cal_busy_a vss 0
xbusy cal_busy cal_busy_a vdd vss sg13g2_buf_1
.ends letvo_cal

* A read of row 3 on column a, then en low across the rising edge at 12 ns. The clock stays high until 412 ns and
* low after it, and each stop gets 300 ns to settle before its window.
vclk_src clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 412n {vdd} 412.1n 0)
ven_src en_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vrow3_src row3_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vlow low 0 0
vhigh high 0 {vdd}
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
xen_drv en en_src vbench 0 sg13g2_buf_2
xrow3_drv row3 row3_src vbench 0 sg13g2_buf_2
xrst_drv rst_n high vbench 0 sg13g2_buf_2
xwe_drv we low vbench 0 sg13g2_buf_2
xdin_drv din low vbench 0 sg13g2_buf_2
xsel_drv sel low vbench 0 sg13g2_buf_2
xrow0_drv row0 low vbench 0 sg13g2_buf_2
xrow1_drv row1 low vbench 0 sg13g2_buf_2
xrow2_drv row2 low vbench 0 sg13g2_buf_2
xrow4_drv row4 low vbench 0 sg13g2_buf_2
xrow5_drv row5 low vbench 0 sg13g2_buf_2
xrow6_drv row6 low vbench 0 sg13g2_buf_2
xrow7_drv row7 low vbench 0 sg13g2_buf_2
xrow8_drv row8 low vbench 0 sg13g2_buf_2
xrow9_drv row9 low vbench 0 sg13g2_buf_2
xrow10_drv row10 low vbench 0 sg13g2_buf_2
xrow11_drv row11 low vbench 0 sg13g2_buf_2
xrow12_drv row12 low vbench 0 sg13g2_buf_2
xrow13_drv row13 low vbench 0 sg13g2_buf_2
xrow14_drv row14 low vbench 0 sg13g2_buf_2
xrow15_drv row15 low vbench 0 sg13g2_buf_2

xcolumn clk rst_n en we din sel wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout cal_busy wl_en vdd 0
+ letvo_column
xdecoder wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vbench 0 row_decoder
xdout_load dout_next dout vbench 0 sg13g2_inv_1
xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1

* checkerboard in the cells, 0 in the output latch
.include standby_state.inc
.ic v(xcolumn.q)=0 v(xcolumn.xlatch.qb)={vdd}

* calibration logic as routed, in the kit's transistors, on its own supply, clocked with the column
* The stand-in above holds the column's code, so this copy only leaks. It is held in reset, because a calibration of
* the transistor netlist takes too long here; the reset state stands in for the calibrated one.
.include ../build/flow/letvo_cal_routed.spice
vlogic vlogic 0 {vdd}
xdout_logic_drv dout_logic low vbench 0 sg13g2_buf_2
xlogic clk low dout_logic busy_logic
+ code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3 code_n4 vlogic 0 routed_letvo_cal

.tran 100p 812n
.meas tran high_current avg i(vcolumn) from=312n to=412n
.meas tran low_current avg i(vcolumn) from=712n to=812n
.meas tran standby_high_na param='-high_current*1e9'
.meas tran standby_low_na param='-low_current*1e9'
.meas tran standby_current_column_na param='max(standby_high_na, standby_low_na)'
.meas tran logic_high_current avg i(vlogic) from=312n to=412n
.meas tran logic_low_current avg i(vlogic) from=712n to=812n
.meas tran standby_current_logic_na param='-min(logic_high_current, logic_low_current)*1e9'
.meas tran standby_current_na param='max(standby_high_na - logic_high_current*1e9, standby_low_na - logic_low_current*1e9)'
.save i(vcolumn) i(vlogic) v(clk) v(xcolumn.sae) v(xcolumn.pre_n) v(xcolumn.mux_a) v(wl3) v(xcolumn.dl) v(xcolumn.dlb)
.end
