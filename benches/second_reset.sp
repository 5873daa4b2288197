Letvo column after a second reset: reads on a held code, rst_n low for one cycle, recalibration and reads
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

* reltol 1e-3 and a 200 ps step cap, as in the column bench, whose large-signal figures these are

* supplies: the column alone on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and inputs through kit drivers
vclk_src clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
.include second_reset_stimulus.inc

xcolumn clk rst_n en we din sel wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout cal_busy wl_en vdd 0
+ letvo_column

* row decoder of the array on the bench supply
xdecoder wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vbench 0 row_decoder

* next stages: the array's data bus and the logic's status input
xdout_load dout_next dout vbench 0 sg13g2_inv_1
xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1
.ic v(xcolumn.q)=0 v(xcolumn.xlatch.qb)={vdd}

* the state that a calibration leaves: awake low, code +21 held, the logic's header open and vdd_cal collapsed
.ic v(xcolumn.xhold.asleep)={vdd} v(xcolumn.xhold.awake)=0 v(xcolumn.xhold.xsleep.master_b)=0
.ic v(xcolumn.xhold.released)={vdd} v(xcolumn.xhold.cleared)=0 v(xcolumn.xhold.xcount3.master_b)=0
.ic v(xcolumn.xhold.count2)={vdd} v(xcolumn.xhold.count2_b)=0 v(xcolumn.xhold.xcount2.master_b)=0
.ic v(xcolumn.xhold.count1)={vdd} v(xcolumn.xhold.count1_b)=0 v(xcolumn.xhold.xcount1.master_b)=0
.ic v(xcolumn.xhold.sw_gate)={vdd} v(xcolumn.vdd_cal)=0
.ic v(xcolumn.xhold.held_p0_b)=0 v(xcolumn.xhold.held_p1_b)={vdd} v(xcolumn.xhold.held_p2_b)=0
.ic v(xcolumn.xhold.held_p3_b)={vdd} v(xcolumn.xhold.held_p4_b)=0
.ic v(xcolumn.xhold.held_n0_b)={vdd} v(xcolumn.xhold.held_n1_b)={vdd} v(xcolumn.xhold.held_n2_b)={vdd}
.ic v(xcolumn.xhold.held_n3_b)={vdd} v(xcolumn.xhold.held_n4_b)={vdd}

* what the switched-off logic draws in reads: the column's own header sees a vdd_cal that the co-simulated logic
* never discharges, so a copy of it, off, on a supply of its own, faces a collapsed vdd_cal
vswitch switch 0 {vdd}
xheader_off 0 switch switch cal_switch

.tran 200p {t_stop}
.control
save v(clk) v(xcolumn.trim_p0) v(xcolumn.trim_p1) v(xcolumn.trim_p2) v(xcolumn.trim_p3) v(xcolumn.trim_p4)
save v(xcolumn.trim_n0) v(xcolumn.trim_n1) v(xcolumn.trim_n2) v(xcolumn.trim_n3) v(xcolumn.trim_n4)
save v(xcolumn.code_p0) v(xcolumn.code_p1) v(xcolumn.code_p2) v(xcolumn.code_p3) v(xcolumn.code_p4)
save v(xcolumn.code_n0) v(xcolumn.code_n1) v(xcolumn.code_n2) v(xcolumn.code_n3) v(xcolumn.code_n4)
save v(clk) v(rst_n) v(cal_busy) v(dout) v(xcolumn.sae) v(xcolumn.dl) v(xcolumn.dlb) i(vcolumn) i(vswitch)
* xtrtol 5, as in the column bench: at tt 131 s in place of 212 s, with the same bits, cycles and held code, the
* split at sense 13 mV lower and the dout margin 0.03 ns shorter
set xtrtol=5
run
write column.raw v(clk) v(rst_n) v(cal_busy) v(dout) v(xcolumn.sae) v(xcolumn.dl) v(xcolumn.dlb) i(vcolumn) i(vswitch)

* each held trim line against the code that the logic drives after recalibration
let held_errors = 0
foreach line p0 p1 p2 p3 p4 n0 n1 n2 n3 n4
  meas tran held find v(xcolumn.trim_$line) at=$&t_check
  meas tran driven find v(xcolumn.code_$line) at=$&t_check
  let held_errors = held_errors + (abs(held - driven) gt 0.5 * @vcolumn[dc])
end
echo held_code_errors = $&held_errors
.endc
.end
