Letvo column standby current: the calibration logic switched off, its code held, clock stopped high and then low
.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/sr_latch.spice
.include ../spice/column_ctrl.spice
.include ../spice/code_hold.spice
.include ../spice/letvo_column.spice
.include ../build/flow/letvo_cal_routed.spice
.include row_decoder.spice
* KLU, because Sparse spent a third of the run factoring the 8300 equations, two thirds of them in the routed
* logic. KLU warns of a singular matrix at a few gmin steps, from which the stepping recovers. The direct attempt
* at the operating point fails here, so noopiter starts with gmin stepping. noinit keeps the initial solution's
* 8300 values out of the log.
.options method=gear reltol=1e-4 klu noopiter noinit

* supplies: the column alone on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* calibration logic as routed, in the kit's transistors, on vdd_cal behind its header
* Stand-ins on vdd_cal drive the code and cal_busy_l, because a calibration of the transistor netlist takes too long
* here; once the header opens they collapse with vdd_cal, as the logic's outputs would. The routed logic's own
* outputs are left open, so it only loads vdd_cal and the code hold's outputs. A bench nmos discharges vdd_cal after
* the hand-over: its decoupling would otherwise keep the logic powered for microseconds.
.global stand_busy stand_p0 stand_p1 stand_p2 stand_p3 stand_p4 stand_n0 stand_n1 stand_n2 stand_n3 stand_n4
.global discharge
.subckt letvo_cal clk rst_n dout cal_busy trim_p0 trim_p1 trim_p2 trim_p3 trim_p4
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss
xlogic clk rst_n dout open_busy open_p0 open_p1 open_p2 open_p3 open_p4 open_n0 open_n1 open_n2 open_n3 open_n4
+ vdd vss routed_letvo_cal
xstand_busy cal_busy stand_busy vdd vss sg13g2_inv_1
xstand_p0 trim_p0 stand_p0 vdd vss sg13g2_inv_1
xstand_p1 trim_p1 stand_p1 vdd vss sg13g2_inv_1
xstand_p2 trim_p2 stand_p2 vdd vss sg13g2_inv_1
xstand_p3 trim_p3 stand_p3 vdd vss sg13g2_inv_1
xstand_p4 trim_p4 stand_p4 vdd vss sg13g2_inv_1
xstand_n0 trim_n0 stand_n0 vdd vss sg13g2_inv_1
xstand_n1 trim_n1 stand_n1 vdd vss sg13g2_inv_1
xstand_n2 trim_n2 stand_n2 vdd vss sg13g2_inv_1
xstand_n3 trim_n3 stand_n3 vdd vss sg13g2_inv_1
xstand_n4 trim_n4 stand_n4 vdd vss sg13g2_inv_1
xdischarge vdd discharge vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends letvo_cal

* stand-in inputs, code zero until the control block loads +31; cal_busy_l falls at 6 ns
vstand_busy stand_busy 0 pwl(0 0 6n 0 6.1n {vdd})
vstand_p0 stand_p0 0 {vdd}
vstand_p1 stand_p1 0 {vdd}
vstand_p2 stand_p2 0 {vdd}
vstand_p3 stand_p3 0 {vdd}
vstand_p4 stand_p4 0 {vdd}
vstand_n0 stand_n0 0 {vdd}
vstand_n1 stand_n1 0 {vdd}
vstand_n2 stand_n2 0 {vdd}
vstand_n3 stand_n3 0 {vdd}
vstand_n4 stand_n4 0 {vdd}
vdischarge discharge 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0)

* The run starts late in a calibration, released, with the latches open onto the stand-ins, because the
* routed logic in transistors on vdd_cal is slow to simulate; the wake and second-reset benches cover the sequence
* up to here. awake falls at the edge at 12 ns, and en is low throughout. The clock stops high at 22 ns and low at
* 422 ns; each stop gets 300 ns to settle before its window.
vclk_src clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd}
+ 422n {vdd} 422.1n 0)
vrst_src rst_src 0 {vdd}
vlow low 0 0
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
xrst_drv rst_n rst_src vbench 0 sg13g2_buf_2
xen_drv en low vbench 0 sg13g2_buf_2
xwe_drv we low vbench 0 sg13g2_buf_2
xdin_drv din low vbench 0 sg13g2_buf_2
xsel_drv sel low vbench 0 sg13g2_buf_2
xrow0_drv row0 low vbench 0 sg13g2_buf_2
xrow1_drv row1 low vbench 0 sg13g2_buf_2
xrow2_drv row2 low vbench 0 sg13g2_buf_2
xrow3_drv row3 low vbench 0 sg13g2_buf_2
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

* code hold late in a calibration: released and awake
.ic v(xcolumn.xhold.asleep)=0 v(xcolumn.xhold.awake)={vdd} v(xcolumn.xhold.xsleep.master_b)={vdd}
.ic v(xcolumn.xhold.released)={vdd} v(xcolumn.xhold.cleared)=0 v(xcolumn.xhold.xcount3.master_b)=0
.ic v(xcolumn.xhold.count2)={vdd} v(xcolumn.xhold.count2_b)=0 v(xcolumn.xhold.xcount2.master_b)=0
.ic v(xcolumn.xhold.count1)={vdd} v(xcolumn.xhold.count1_b)=0 v(xcolumn.xhold.xcount1.master_b)=0

* the header alone, off, facing a collapsed vdd_cal
vswitch switch 0 {vdd}
xheader_off 0 switch switch cal_switch

.control
let supply = @vcolumn[dc]
let standby = 0
let held_error = 0
let vdd_cal_left = 0
save i(vcolumn) i(vswitch) v(cal_busy) v(xcolumn.vdd_cal) v(xcolumn.trim_p0) v(xcolumn.trim_p1) v(xcolumn.trim_p2)
save v(xcolumn.trim_p3) v(xcolumn.trim_p4) v(xcolumn.trim_n0) v(xcolumn.trim_n1) v(xcolumn.trim_n2) v(xcolumn.trim_n3)
save v(xcolumn.trim_n4) v(clk) v(rst_n) v(xcolumn.xhold.awake) v(xcolumn.cal_busy_l)

* code zero, then full scale on the p side
foreach full 0 1
  if $full = 1
    foreach bit 0 1 2 3 4
      alter vstand_p{$bit} dc = 0
    end
  end
  * A largest step of 2 ns lifts ngspice's default cap at the 100 ps print step, which spent four fifths of the
  * run's iterations on the quiet part after the hand-over. vdd_cal, still creeping up on the header's leakage,
  * ends 0.3% below a run at 100 ps, and the currents agree to 0.01%.
  tran 100p 822n 0 2n
  meas tran busy_fall when v(cal_busy)=0.5 fall=1
  meas tran high_current avg i(vcolumn) from=322n to=422n
  meas tran low_current avg i(vcolumn) from=722n to=822n
  meas tran vdd_cal_high max v(xcolumn.vdd_cal) from=322n to=422n
  meas tran vdd_cal_low max v(xcolumn.vdd_cal) from=722n to=822n
  let handover_ns = 1e9 * busy_fall
  let high_na = -1e9 * high_current
  let low_na = -1e9 * low_current
  echo handover_{$full}_ns = $&handover_ns
  echo standby_{$full}_high_na = $&high_na
  echo standby_{$full}_low_na = $&low_na
  let standby = max(standby, max(high_na, low_na))
  let vdd_cal_left = max(vdd_cal_left, max(vdd_cal_high, vdd_cal_low))
  if $full = 0
    write standby.raw v(clk) v(rst_n) v(cal_busy) v(xcolumn.cal_busy_l) v(xcolumn.xhold.awake) v(xcolumn.vdd_cal)
  end

  * each held line's distance from the rail that its code sets, in both windows
  foreach line p0 p1 p2 p3 p4
    meas tran line_max max v(xcolumn.trim_$line) from=322n to=822n
    meas tran line_min min v(xcolumn.trim_$line) from=322n to=822n
    let error = line_max
    if $full = 1
      let error = supply - line_min
    end
    let held_error = max(held_error, error)
  end
  foreach line n0 n1 n2 n3 n4
    meas tran line_max max v(xcolumn.trim_$line) from=322n to=822n
    let held_error = max(held_error, line_max)
  end
  if $full = 1
    meas tran switch_current avg i(vswitch) from=322n to=822n
    let switch_na = -1e9 * switch_current
    echo switch_off_na = $&switch_na
  end
  destroy all
end

let held_line_error_pct = 100 * held_error / supply
let vdd_cal_collapsed_mv = 1e3 * vdd_cal_left
echo standby_current_na = $&standby
echo held_line_error_pct = $&held_line_error_pct
echo vdd_cal_collapsed_mv = $&vdd_cal_collapsed_mv

.endc
.end
