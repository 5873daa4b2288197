Letvo code hold: rst_n pulses of ten widths with the logic switched off, each restarts calibration or changes nothing
.include ../spice/code_hold.spice
.options method=gear reltol=1e-4

* supplies: code hold on vhold, the bench drivers on vbench
vhold vdd 0 {vdd}
vbench vbench 0 {vdd}

vclk_src clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_2

* the logic is off: its outputs and cal_busy_l sit at vss
vlow low 0 0

* one code hold for each pulse width, every pulse falling at 13 ns, in the sense phase
vrst0_src rst0_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 13.5n 0 13.55n {vdd})
vrst1_src rst1_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 14n 0 14.05n {vdd})
vrst2_src rst2_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 14.26n 0 14.31n {vdd})
vrst3_src rst3_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 14.5n 0 14.55n {vdd})
vrst4_src rst4_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd})
vrst5_src rst5_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 15.5n 0 15.55n {vdd})
vrst6_src rst6_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 15.9n 0 15.95n {vdd})
vrst7_src rst7_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 16.5n 0 16.55n {vdd})
vrst8_src rst8_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd})
vrst9_src rst9_src 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 23n 0 23.05n {vdd})
xrst0_drv rst0 rst0_src vbench 0 sg13g2_buf_1
xrst1_drv rst1 rst1_src vbench 0 sg13g2_buf_1
xrst2_drv rst2 rst2_src vbench 0 sg13g2_buf_1
xrst3_drv rst3 rst3_src vbench 0 sg13g2_buf_1
xrst4_drv rst4 rst4_src vbench 0 sg13g2_buf_1
xrst5_drv rst5 rst5_src vbench 0 sg13g2_buf_1
xrst6_drv rst6 rst6_src vbench 0 sg13g2_buf_1
xrst7_drv rst7 rst7_src vbench 0 sg13g2_buf_1
xrst8_drv rst8 rst8_src vbench 0 sg13g2_buf_1
xrst9_drv rst9 rst9_src vbench 0 sg13g2_buf_1

xhold0 clk rst0 low low low low low low low low low low low low busy0 clk_cal0 dout_cal0 release0
+ p0_0 p1_0 p2_0 p3_0 p4_0 n0_0 n1_0 n2_0 n3_0 n4_0 vdd_cal0 vdd 0 code_hold
xhold1 clk rst1 low low low low low low low low low low low low busy1 clk_cal1 dout_cal1 release1
+ p0_1 p1_1 p2_1 p3_1 p4_1 n0_1 n1_1 n2_1 n3_1 n4_1 vdd_cal1 vdd 0 code_hold
xhold2 clk rst2 low low low low low low low low low low low low busy2 clk_cal2 dout_cal2 release2
+ p0_2 p1_2 p2_2 p3_2 p4_2 n0_2 n1_2 n2_2 n3_2 n4_2 vdd_cal2 vdd 0 code_hold
xhold3 clk rst3 low low low low low low low low low low low low busy3 clk_cal3 dout_cal3 release3
+ p0_3 p1_3 p2_3 p3_3 p4_3 n0_3 n1_3 n2_3 n3_3 n4_3 vdd_cal3 vdd 0 code_hold
xhold4 clk rst4 low low low low low low low low low low low low busy4 clk_cal4 dout_cal4 release4
+ p0_4 p1_4 p2_4 p3_4 p4_4 n0_4 n1_4 n2_4 n3_4 n4_4 vdd_cal4 vdd 0 code_hold
xhold5 clk rst5 low low low low low low low low low low low low busy5 clk_cal5 dout_cal5 release5
+ p0_5 p1_5 p2_5 p3_5 p4_5 n0_5 n1_5 n2_5 n3_5 n4_5 vdd_cal5 vdd 0 code_hold
xhold6 clk rst6 low low low low low low low low low low low low busy6 clk_cal6 dout_cal6 release6
+ p0_6 p1_6 p2_6 p3_6 p4_6 n0_6 n1_6 n2_6 n3_6 n4_6 vdd_cal6 vdd 0 code_hold
xhold7 clk rst7 low low low low low low low low low low low low busy7 clk_cal7 dout_cal7 release7
+ p0_7 p1_7 p2_7 p3_7 p4_7 n0_7 n1_7 n2_7 n3_7 n4_7 vdd_cal7 vdd 0 code_hold
xhold8 clk rst8 low low low low low low low low low low low low busy8 clk_cal8 dout_cal8 release8
+ p0_8 p1_8 p2_8 p3_8 p4_8 n0_8 n1_8 n2_8 n3_8 n4_8 vdd_cal8 vdd 0 code_hold
xhold9 clk rst9 low low low low low low low low low low low low busy9 clk_cal9 dout_cal9 release9
+ p0_9 p1_9 p2_9 p3_9 p4_9 n0_9 n1_9 n2_9 n3_9 n4_9 vdd_cal9 vdd 0 code_hold

* each starts as a calibration leaves it: released, awake low, code +5 held, vdd_cal collapsed
.ic v(xhold0.asleep)={vdd} v(xhold0.awake)=0 v(xhold0.released)={vdd} v(xhold0.cleared)=0 v(xhold0.count2)={vdd}
+ v(xhold0.count2_b)=0 v(xhold0.count1)={vdd} v(xhold0.count1_b)=0 v(vdd_cal0)=0 v(xhold0.sw_gate)={vdd}
+ v(xhold0.xbit_p0.q)={vdd} v(xhold0.xbit_p2.q)={vdd}
.ic v(xhold1.asleep)={vdd} v(xhold1.awake)=0 v(xhold1.released)={vdd} v(xhold1.cleared)=0 v(xhold1.count2)={vdd}
+ v(xhold1.count2_b)=0 v(xhold1.count1)={vdd} v(xhold1.count1_b)=0 v(vdd_cal1)=0 v(xhold1.sw_gate)={vdd}
+ v(xhold1.xbit_p0.q)={vdd} v(xhold1.xbit_p2.q)={vdd}
.ic v(xhold2.asleep)={vdd} v(xhold2.awake)=0 v(xhold2.released)={vdd} v(xhold2.cleared)=0 v(xhold2.count2)={vdd}
+ v(xhold2.count2_b)=0 v(xhold2.count1)={vdd} v(xhold2.count1_b)=0 v(vdd_cal2)=0 v(xhold2.sw_gate)={vdd}
+ v(xhold2.xbit_p0.q)={vdd} v(xhold2.xbit_p2.q)={vdd}
.ic v(xhold3.asleep)={vdd} v(xhold3.awake)=0 v(xhold3.released)={vdd} v(xhold3.cleared)=0 v(xhold3.count2)={vdd}
+ v(xhold3.count2_b)=0 v(xhold3.count1)={vdd} v(xhold3.count1_b)=0 v(vdd_cal3)=0 v(xhold3.sw_gate)={vdd}
+ v(xhold3.xbit_p0.q)={vdd} v(xhold3.xbit_p2.q)={vdd}
.ic v(xhold4.asleep)={vdd} v(xhold4.awake)=0 v(xhold4.released)={vdd} v(xhold4.cleared)=0 v(xhold4.count2)={vdd}
+ v(xhold4.count2_b)=0 v(xhold4.count1)={vdd} v(xhold4.count1_b)=0 v(vdd_cal4)=0 v(xhold4.sw_gate)={vdd}
+ v(xhold4.xbit_p0.q)={vdd} v(xhold4.xbit_p2.q)={vdd}
.ic v(xhold5.asleep)={vdd} v(xhold5.awake)=0 v(xhold5.released)={vdd} v(xhold5.cleared)=0 v(xhold5.count2)={vdd}
+ v(xhold5.count2_b)=0 v(xhold5.count1)={vdd} v(xhold5.count1_b)=0 v(vdd_cal5)=0 v(xhold5.sw_gate)={vdd}
+ v(xhold5.xbit_p0.q)={vdd} v(xhold5.xbit_p2.q)={vdd}
.ic v(xhold6.asleep)={vdd} v(xhold6.awake)=0 v(xhold6.released)={vdd} v(xhold6.cleared)=0 v(xhold6.count2)={vdd}
+ v(xhold6.count2_b)=0 v(xhold6.count1)={vdd} v(xhold6.count1_b)=0 v(vdd_cal6)=0 v(xhold6.sw_gate)={vdd}
+ v(xhold6.xbit_p0.q)={vdd} v(xhold6.xbit_p2.q)={vdd}
.ic v(xhold7.asleep)={vdd} v(xhold7.awake)=0 v(xhold7.released)={vdd} v(xhold7.cleared)=0 v(xhold7.count2)={vdd}
+ v(xhold7.count2_b)=0 v(xhold7.count1)={vdd} v(xhold7.count1_b)=0 v(vdd_cal7)=0 v(xhold7.sw_gate)={vdd}
+ v(xhold7.xbit_p0.q)={vdd} v(xhold7.xbit_p2.q)={vdd}
.ic v(xhold8.asleep)={vdd} v(xhold8.awake)=0 v(xhold8.released)={vdd} v(xhold8.cleared)=0 v(xhold8.count2)={vdd}
+ v(xhold8.count2_b)=0 v(xhold8.count1)={vdd} v(xhold8.count1_b)=0 v(vdd_cal8)=0 v(xhold8.sw_gate)={vdd}
+ v(xhold8.xbit_p0.q)={vdd} v(xhold8.xbit_p2.q)={vdd}
.ic v(xhold9.asleep)={vdd} v(xhold9.awake)=0 v(xhold9.released)={vdd} v(xhold9.cleared)=0 v(xhold9.count2)={vdd}
+ v(xhold9.count2_b)=0 v(xhold9.count1)={vdd} v(xhold9.count1_b)=0 v(vdd_cal9)=0 v(xhold9.sw_gate)={vdd}
+ v(xhold9.xbit_p0.q)={vdd} v(xhold9.xbit_p2.q)={vdd}

* Six cycles after the longest pulse a restarted code hold still waits for the dead logic, awake high. A pulse
* that it ignores leaves awake low and +5 on the lines. Anything else, awake low after the latches opened, or awake
* low with the code lost, is the partial reset that skips a calibration.
.control
let supply = @vhold[dc]
let partial = 0
let restarted = 0
let shortest = 100
let widths = vector(10)
let widths[0] = 0.5
let widths[1] = 1.0
let widths[2] = 1.26
let widths[3] = 1.5
let widths[4] = 2.0
let widths[5] = 2.5
let widths[6] = 2.9
let widths[7] = 3.5
let widths[8] = 5.0
let widths[9] = 10.0
save v(xhold0.awake) v(xhold1.awake) v(xhold2.awake) v(xhold3.awake) v(xhold4.awake)
save v(xhold5.awake) v(xhold6.awake) v(xhold7.awake) v(xhold8.awake) v(xhold9.awake)
save v(xhold0.hold_en) v(xhold1.hold_en) v(xhold2.hold_en) v(xhold3.hold_en) v(xhold4.hold_en)
save v(xhold5.hold_en) v(xhold6.hold_en) v(xhold7.hold_en) v(xhold8.hold_en) v(xhold9.hold_en)
save v(p0_0) v(p0_1) v(p0_2) v(p0_3) v(p0_4) v(p0_5) v(p0_6) v(p0_7) v(p0_8) v(p0_9)
save v(p2_0) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p2_8) v(p2_9)
save v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p1_8) v(p1_9)
tran 50p 80n
let index = 0
while index < 10
  set hold = $&index
  meas tran open_max max v(xhold{$hold}.hold_en) from=13n to=80n
  meas tran awake_end find v(xhold{$hold}.awake) at=79n
  meas tran line_p0 find v(p0_{$hold}) at=79n
  meas tran line_p1 find v(p1_{$hold}) at=79n
  meas tran line_p2 find v(p2_{$hold}) at=79n
  let awake = awake_end gt 0.5 * supply
  let kept = (line_p0 gt 0.5 * supply) and (line_p1 lt 0.5 * supply) and (line_p2 gt 0.5 * supply)
  let opened = open_max gt 0.5 * supply
  if awake
    let restarted = restarted + 1
    let shortest = min(shortest, widths[index])
  else
    if opened or not kept
      let partial = partial + 1
      echo reset_pulse: partial reset of code hold $hold
    end
  end
  let index = index + 1
end
echo restarted_pulses = $&restarted
echo shortest_restart_ns = $&shortest
echo partial_resets = $&partial
.endc
.end
