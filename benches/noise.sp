Letvo sense amplifier input-referred noise, an estimate from .noise on the integration phase of a read
.include ../spice/column_ctrl.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/code_hold.spice
.include ../spice/sr_latch.spice
.param split=30m

* KLU breaks .noise, so the sparse solver is named here rather than left to the build's default.
.options method=gear reltol=1e-4 sparse

* ngspice has no periodic noise analysis and its devices are silent in transient. A read finds the state halfway
* through integration, and a second amplifier is linearized in that state: inputs at their fallen level, reset devices
* off, and x1, x2, the outputs and the tail held at dc through inductors that are open across the band. Its noise is
* integrated up to 1/(2 t_int), so the figure is an estimate of what one integration at this corner sees.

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

* split on column a through 20k, one bitline at the precharge level and the other lowered
vsplit_p bl_src 0 pwl(0 {vdd} 12.1n {vdd} 12.2n {vdd-split} 22.1n {vdd-split} 22.2n {vdd})
vsplit_n blb_src 0 pwl(0 {vdd-split} 12.1n {vdd-split} 12.2n {vdd} 22.1n {vdd} 22.2n {vdd-split})
rsplit_p bl_src bl_a 20k
rsplit_n blb_src blb_a 20k

* read path as in the decision bench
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

* linearized amplifier, sense enable high and trim at code zero
* the control section replaces these levels with the read's
xsae_noise noise_sae hi_src vbench 0 sg13g2_buf_1
xdrv_noise_p0 lo_src noise_trim_p0 vdd 0 trim_driver_1
xdrv_noise_p1 lo_src noise_trim_p1 vdd 0 trim_driver_1
xdrv_noise_p2 lo_src noise_trim_p2 vdd 0 trim_driver_2
xdrv_noise_p3 lo_src noise_trim_p3 vdd 0 trim_driver_4
xdrv_noise_p4 lo_src noise_trim_p4 vdd 0 trim_driver_8
xdrv_noise_n0 lo_src noise_trim_n0 vdd 0 trim_driver_1
xdrv_noise_n1 lo_src noise_trim_n1 vdd 0 trim_driver_1
xdrv_noise_n2 lo_src noise_trim_n2 vdd 0 trim_driver_2
xdrv_noise_n3 lo_src noise_trim_n3 vdd 0 trim_driver_4
xdrv_noise_n4 lo_src noise_trim_n4 vdd 0 trim_driver_8
vin noise_inp 0 dc {vdd} ac 1
vref noise_inn 0 dc {vdd}
xnoise noise_inp noise_inn noise_sae noise_outp noise_outn noise_trim_p0 noise_trim_p1 noise_trim_p2 noise_trim_p3
+ noise_trim_p4 noise_trim_n0 noise_trim_n1 noise_trim_n2 noise_trim_n3 noise_trim_n4 vdd 0 sense_amp
xlatch_noise noise_outp noise_outn noise_q vdd 0 sr_latch
xw_noise_dl noise_inp 0 cparasitic c=5f
xw_noise_dlb noise_inn 0 cparasitic c=5f
xw_noise_sae noise_sae 0 cparasitic c=2f

* dc holds, open across the band
* The inductors stay at 1 nH through the read and are raised before .noise, because 1 GH stops the transient
* at its first time point.
vhold_x1 hold_x1 0 {vdd/2}
vhold_x2 hold_x2 0 {vdd/2}
vhold_outp hold_outp 0 {vdd}
vhold_outn hold_outn 0 {vdd}
vhold_tail hold_tail 0 {vdd/4}
lhold_x1 xnoise.x1 hold_x1 1n
lhold_x2 xnoise.x2 hold_x2 1n
lhold_outp noise_outp hold_outp 1n
lhold_outn noise_outn hold_outn 1n
lhold_tail xnoise.tail hold_tail 1n

* both output latches start with q low
.ic v(q)=0 v(xlatch.qb)={vdd} v(noise_q)=0 v(xlatch_noise.qb)={vdd}
.nodeset v(q)=0 v(xlatch.qb)={vdd} v(noise_q)=0 v(xlatch_noise.qb)={vdd}

.control
save v(vdd) v(sae) v(outp) v(outn) v(dl) v(dlb) v(xsense.x1) v(xsense.x2) v(xsense.tail)
tran 10p 29n

* integration of the third read, the one that the decision bench times first
* Integration starts once the mean of x1 and x2 is 5% of the supply below vdd, because both rise above vdd by
* coupling as sae rises. It ends once the first output has fallen by 10% of the supply and the latch takes over.
let supply = v(vdd)[0]
let started = 0.95 * supply
let fallen = 0.9 * supply
let middle = (v(xsense.x1) + v(xsense.x2)) / 2
let lower = v(outp) * (v(outp) le v(outn)) + v(outn) * (v(outn) lt v(outp))
meas tran t_start when middle=$&started fall=1 td=27n
meas tran t_end when lower=$&fallen fall=1 td=27n
let t_int = t_end - t_start
let t_mid = t_start + t_int / 2
let band_hz = 1 / (2 * t_int)
let t_int_ps = t_int * 1e12
let band_edge_ghz = band_hz * 1e-9
echo t_int_ps = $&t_int_ps
echo band_edge_ghz = $&band_edge_ghz

* levels at the start, middle and end of integration
meas tran dl_start find v(dl) at=$&t_start
meas tran dl_end find v(dl) at=$&t_end
meas tran dl_mid find v(dl) at=$&t_mid
meas tran dlb_mid find v(dlb) at=$&t_mid
meas tran x1_mid find v(xsense.x1) at=$&t_mid
meas tran x2_mid find v(xsense.x2) at=$&t_mid
meas tran outp_mid find v(outp) at=$&t_mid
meas tran outn_mid find v(outn) at=$&t_mid
meas tran tail_mid find v(xsense.tail) at=$&t_mid

* second amplifier in that state
alter vin dc = dl_mid
alter vref dc = dlb_mid
alter vhold_x1 dc = x1_mid
alter vhold_x2 dc = x2_mid
alter vhold_outp dc = outp_mid
alter vhold_outn dc = outn_mid
alter vhold_tail dc = tail_mid
alter lhold_x1 = 1e9
alter lhold_x2 = 1e9
alter lhold_outp = 1e9
alter lhold_outn = 1e9
alter lhold_tail = 1e9
set band_edge = $&band_hz

* the read's save list would leave .noise without data, so it is dropped first
delete all
noise v(xnoise.x1,xnoise.x2) vin dec 20 100 $band_edge
setplot noise1
let density = real(inoise_spectrum)
let hertz = real(frequency)
let points = length(hertz)
let power = 0
let index = 0
while index < points - 1
  let power = power + 0.5 * (density[index]^2 + density[index + 1]^2) * (hertz[index + 1] - hertz[index])
  let index = index + 1
end
let input_noise_mv = sqrt(power) * 1000
echo input_noise_mv = $&input_noise_mv
let white = density[points - 1]
let index = 0
let flicker_corner_hz = 0
while index < points
  if density[index] < sqrt(2) * white
    let flicker_corner_hz = hertz[index]
    break
  end
  let index = index + 1
end
echo flicker_corner_hz = $&flicker_corner_hz
let white_nv = white * 1e9
echo white_noise_nv_per_rthz = $&white_nv
.endc
.end
