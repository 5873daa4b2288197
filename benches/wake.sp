Letvo wake: the calibration logic powered up from an empty vdd_cal and run through its first step end
.include ../build/flow/letvo_cal_routed.spice
.options method=gear reltol=1e-3

* reltol 1e-3 halves the run to about 160 s of CPU. At ss_cold it read the wake time 0.04 ns longer and the dip
* within 0.1% of vdd (3.17%) against 1e-4, here and with the 20 um header.

* supplies: code hold, and through its switch the logic, on vhold; the bench drivers on vbench
vhold vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock, rising at 5 ns and every 10 ns after
vclk_src clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_4

* short reset
* rst_n falls for 4 ns, the shortest that the datasheet allows, and rises 1.5 ns before the rising edge at 15 ns,
* the first that the release counter counts, so the logic leaves reset about as soon after rst_n falls as any pulse
* allows.
vrst_src rst_src 0 pwl(0 {vdd} 9.45n {vdd} 9.55n 0 13.45n 0 13.55n {vdd})
xrst_drv rst_n rst_src vbench 0 sg13g2_buf_2

* dout as the amplifier gives it, changing 1 ns after each falling edge
* The logic votes at the rising edges from 65 to 205 ns. Its first step splits 7 to 7 and ends on its 15th vote,
* where both vote counts clear and every register of the logic switches.
vdout_src dout_src 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0 81n 0 81.1n {vdd}
+ 101n {vdd} 101.1n 0 121n 0 121.1n {vdd} 131n {vdd} 131.1n 0 141n 0 141.1n {vdd} 161n {vdd} 161.1n 0 171n 0
+ 171.1n {vdd} 181n {vdd} 181.1n 0 201n 0 201.1n {vdd} 221n {vdd} 221.1n 0)
xdout_drv dout dout_src vbench 0 sg13g2_buf_2

* code hold and the routed logic behind its switch
xhold clk rst_n dout cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3 code_n4
+ cal_busy clk_cal dout_cal release trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+ vdd_cal vdd 0 code_hold
xlogic clk_cal release dout_cal cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3
+ code_n4 vdd_cal 0 routed_letvo_cal

* trim banks of the amplifier, gates at the precharged integration nodes
xbank_p0 trim_p0 vbench trim_p0 0 sg13_lv_nmos w=0.15u l=0.195u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_p1 trim_p1 vbench trim_p1 0 sg13_lv_nmos w=0.15u l=0.195u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_p2 trim_p2 vbench trim_p2 0 sg13_lv_nmos w=0.15u l=0.195u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_p3 trim_p3 vbench trim_p3 0 sg13_lv_nmos w=0.15u l=0.195u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_p4 trim_p4 vbench trim_p4 0 sg13_lv_nmos w=0.15u l=0.195u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_n0 trim_n0 vbench trim_n0 0 sg13_lv_nmos w=0.15u l=0.195u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_n1 trim_n1 vbench trim_n1 0 sg13_lv_nmos w=0.15u l=0.195u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_n2 trim_n2 vbench trim_n2 0 sg13_lv_nmos w=0.15u l=0.195u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_n3 trim_n3 vbench trim_n3 0 sg13_lv_nmos w=0.15u l=0.195u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbank_n4 trim_n4 vbench trim_n4 0 sg13_lv_nmos w=0.15u l=0.195u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* column control's cal_busy input
xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1

* standby after an earlier calibration
* vdd_cal is empty and the logic with it. The always-on flops hold the state that the hand-over left (released and
* asleep) and the trim latches hold +5.
.ic v(vdd_cal)=0
+ v(xhold.count1)={vdd} v(xhold.count1_b)=0 v(xhold.count2)={vdd} v(xhold.count2_b)=0
+ v(xhold.released)={vdd} v(xhold.cleared)=0 v(xhold.asleep)={vdd} v(xhold.awake)=0
+ v(xhold.xbit_p0.q)={vdd} v(xhold.xbit_p1.q)=0 v(xhold.xbit_p2.q)={vdd} v(xhold.xbit_p3.q)=0 v(xhold.xbit_p4.q)=0
+ v(xhold.xbit_n0.q)=0 v(xhold.xbit_n1.q)=0 v(xhold.xbit_n2.q)=0 v(xhold.xbit_n3.q)=0 v(xhold.xbit_n4.q)=0

* three cycles past the first step end
.control
save v(clk) v(rst_n) v(vdd_cal) v(clk_cal) v(dout_cal) v(release) v(cal_busy_l) v(cal_busy)
+ v(code_p0) v(code_p1) v(code_p2) v(code_p3) v(code_p4) v(code_n0) v(code_n1) v(code_n2) v(code_n3) v(code_n4)
+ i(vhold)
tran 100p 235n
write wake.raw v(clk) v(rst_n) v(vdd_cal) v(clk_cal) v(dout_cal) v(release) v(cal_busy_l) v(cal_busy)
+ v(code_p0) v(code_p1) v(code_p2) v(code_p3) v(code_p4) v(code_n0) v(code_n1) v(code_n2) v(code_n3) v(code_n4)
+ i(vhold)
.endc
.end
