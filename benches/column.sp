Letvo column: calibration, checkerboard and inverse through both mux positions at 100 MHz
.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/sr_latch.spice
.include ../spice/column_ctrl.spice
.include ../spice/code_hold.spice
.include ../spice/letvo_cal.spice
.include ../spice/letvo_column.spice
.include row_decoder.spice
.options method=gear reltol=1e-3

* reltol 1e-3 and a 200 ps step cap keep 212 cycles of the whole column near seven minutes; the figures here are
* large-signal (bits, an average current), and the offset benches keep 1e-4

* supplies: the column alone on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and inputs through kit drivers
vclk_src clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
.include column_stimulus.inc

xcolumn clk rst_n en we din sel wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout cal_busy wl_en vdd 0
+ letvo_column

* row decoder of the array on the bench supply
xdecoder wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vbench 0 row_decoder

* next stages: the array's data bus and the logic's status input
xdout_load dout_next dout vbench 0 sg13g2_inv_1
xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1
.ic v(xcolumn.q)=0 v(xcolumn.xlatch.qb)={vdd}

* what the switched-off logic draws in reads: the column's own header sees a vdd_cal that the co-simulated logic
* never discharges, so a copy of it, off, on a supply of its own, faces a collapsed vdd_cal
vswitch switch 0 {vdd}
xheader_off 0 switch switch cal_switch

.tran 200p {t_stop}
.control
save v(clk) v(rst_n) v(cal_busy) v(dout) v(xcolumn.sae) v(xcolumn.dl) v(xcolumn.dlb) i(vcolumn) i(vswitch)
* With code models present ngspice cuts trtol to 1. At xtrtol 5 a run at tt took 435 s in place of about 780 s,
* with the read current 0.13% higher (23.228 against 23.197 uA), the split at sense 2 mV lower and the dout margin
* 0.03 ns shorter.
set xtrtol=5
run
write column.raw v(clk) v(rst_n) v(cal_busy) v(dout) v(xcolumn.sae) v(xcolumn.dl) v(xcolumn.dlb) i(vcolumn) i(vswitch)
.endc
.end
