Letvo sense decision time against input split through precharge and mux
.include ../spice/column_ctrl.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/code_hold.spice
.include ../spice/sr_latch.spice
.options method=gear reltol=1e-4

* supplies: the column and its trim line drivers on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and static inputs through kit drivers
vclk_src clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xclk clk clk_src vbench 0 sg13g2_buf_2
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xen en hi_src vbench 0 sg13g2_buf_1
xwe we lo_src vbench 0 sg13g2_buf_1
xsel sel lo_src vbench 0 sg13g2_buf_1
xcal cal_busy lo_src vbench 0 sg13g2_buf_1
xdin din lo_src vbench 0 sg13g2_buf_1

* splits on column a through 20k, one bitline at the precharge level and the other lowered
* Positive splits lower blb, negative ones bl. Each cycle's split follows a decision of the other sign, and the
* first cycle only sets up the second.
.param s0=-10m s1=60m s2=-60m s3=30m s4=-30m s5=15m s6=-15m s7=10m s8=-10m
vsplit_p bl_src 0 pwl(0 {vdd-max(-s0,0)}
+ 12.1n {vdd-max(-s0,0)} 12.2n {vdd-max(-s1,0)} 22.1n {vdd-max(-s1,0)} 22.2n {vdd-max(-s2,0)}
+ 32.1n {vdd-max(-s2,0)} 32.2n {vdd-max(-s3,0)} 42.1n {vdd-max(-s3,0)} 42.2n {vdd-max(-s4,0)}
+ 52.1n {vdd-max(-s4,0)} 52.2n {vdd-max(-s5,0)} 62.1n {vdd-max(-s5,0)} 62.2n {vdd-max(-s6,0)}
+ 72.1n {vdd-max(-s6,0)} 72.2n {vdd-max(-s7,0)} 82.1n {vdd-max(-s7,0)} 82.2n {vdd-max(-s8,0)})
vsplit_n blb_src 0 pwl(0 {vdd-max(s0,0)}
+ 12.1n {vdd-max(s0,0)} 12.2n {vdd-max(s1,0)} 22.1n {vdd-max(s1,0)} 22.2n {vdd-max(s2,0)}
+ 32.1n {vdd-max(s2,0)} 32.2n {vdd-max(s3,0)} 42.1n {vdd-max(s3,0)} 42.2n {vdd-max(s4,0)}
+ 52.1n {vdd-max(s4,0)} 52.2n {vdd-max(s5,0)} 62.1n {vdd-max(s5,0)} 62.2n {vdd-max(s6,0)}
+ 72.1n {vdd-max(s6,0)} 72.2n {vdd-max(s7,0)} 82.1n {vdd-max(s7,0)} 82.2n {vdd-max(s8,0)})
rsplit_p bl_src bl_a 20k
rsplit_n blb_src blb_a 20k

* read path as in the column, column b idle
xctrl clk en we sel cal_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd 0 column_ctrl
xpre_a bl_a blb_a pre_n vdd precharge
xpre_b bl_b blb_b pre_n vdd precharge
xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd 0 colmux
xwrite dl dlb din wen wen_n vdd 0 write_driver
xsense dl dlb sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd 0 sense_amp
xlatch outp outn q vdd 0 sr_latch
xq dout q vdd 0 sg13g2_buf_1
xw_bl_a bl_a 0 cparasitic c=8f
xw_blb_a blb_a 0 cparasitic c=8f
xw_bl_b bl_b 0 cparasitic c=8f
xw_blb_b blb_b 0 cparasitic c=8f
xw_dl dl 0 cparasitic c=5f
xw_dlb dlb 0 cparasitic c=5f
xw_sae sae 0 cparasitic c=2f
.ic v(q)=0 v(xlatch.qb)={vdd}

* code zero through the line drivers of code_hold
xdrv_p0 lo_src trim_p0 vdd 0 trim_driver_1
xdrv_p1 lo_src trim_p1 vdd 0 trim_driver_1
xdrv_p2 lo_src trim_p2 vdd 0 trim_driver_2
xdrv_p3 lo_src trim_p3 vdd 0 trim_driver_4
xdrv_p4 lo_src trim_p4 vdd 0 trim_driver_8
xdrv_n0 lo_src trim_n0 vdd 0 trim_driver_1
xdrv_n1 lo_src trim_n1 vdd 0 trim_driver_1
xdrv_n2 lo_src trim_n2 vdd 0 trim_driver_2
xdrv_n3 lo_src trim_n3 vdd 0 trim_driver_4
xdrv_n4 lo_src trim_n4 vdd 0 trim_driver_8

.control
save v(sae) v(outp) v(outn) v(dl) v(dlb)
tran 10p 89n

* cycle k senses at about 10k + 7.6 ns, and a positive split makes a one (outn falls)
* The integration time runs from sense enable at half supply to the falling output at 0.9 of the supply, where the
* latch has taken over from the input pair.
let supply = @vcolumn[dc]
let half = supply / 2
let fallen = 0.9 * supply
set falling = ( outn outp outn outp outn outp outn outp )
let cycle = 1
foreach name p60 n60 p30 n30 p15 n15 p10 n10
  let start = cycle * 10n + 7n
  let before = cycle * 10n + 6.9n
  set output = $falling[$&cycle]
  meas tran decision trig v(sae) val=$&half rise=1 td=$&start targ v($output) val=$&half fall=1 td=$&start
  meas tran integration trig v(sae) val=$&half rise=1 td=$&start targ v($output) val=$&fallen fall=1 td=$&start
  meas tran dl_before find v(dl) at=$&before
  meas tran dlb_before find v(dlb) at=$&before
  let decision_ps = decision * 1e12
  let integration_ps = integration * 1e12
  let split_mv = (dl_before - dlb_before) * 1e3
  echo split_{$name}_mv = $&split_mv
  echo decision_{$name}_ps = $&decision_ps
  echo integration_{$name}_ps = $&integration_ps
  let t_{$name} = decision
  let cycle = cycle + 1

  * a measure that fails leaves no vector, so the last cycle's values are removed rather than printed again
  unlet decision integration dl_before dlb_before
end

let t_decision_ns = max(t_p30, t_n30) * 1e9
echo t_decision_ns = $&t_decision_ns
.endc
.end
