Letvo sense decision time with a 30 mV split through precharge and mux
.include ../spice/column_ctrl.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/sr_latch.spice
.param split=30m
.options method=gear reltol=1e-4

* supplies: the column alone on vcolumn, the bench drivers on vbench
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
xtrim trim lo_src vbench 0 sg13g2_buf_1
xdin din lo_src vbench 0 sg13g2_buf_1

* split on column a through 20k, one bitline at the precharge level and the other lowered
vsplit_p bl_src 0 pwl(0 {vdd} 12.1n {vdd} 12.2n {vdd-split} 22.1n {vdd-split} 22.2n {vdd} 32.1n {vdd} 32.2n {vdd-split})
vsplit_n blb_src 0 pwl(0 {vdd-split} 12.1n {vdd-split} 12.2n {vdd} 22.1n {vdd} 22.2n {vdd-split} 32.1n {vdd-split} 32.2n {vdd})
rsplit_p bl_src bl_a 20k
rsplit_n blb_src blb_a 20k

* read path as in the column, column b idle
xctrl clk en we sel cal_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd 0 column_ctrl
xpre_a bl_a blb_a pre_n vdd precharge
xpre_b bl_b blb_b pre_n vdd precharge
xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd 0 colmux
xwrite dl dlb din wen wen_n vdd 0 write_driver
xsense dl dlb sae outp outn trim trim trim trim trim trim trim trim trim trim vdd 0 sense_amp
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

.tran 10p 40n
.meas tran t_one trig v(sae) val={vdd/2} rise=1 td=27n targ v(outn) val={vdd/2} fall=1 td=27n
.meas tran t_zero trig v(sae) val={vdd/2} rise=1 td=37n targ v(outp) val={vdd/2} fall=1 td=37n
.meas tran t_decision_ns param='max(t_one, t_zero)*1e9'
.meas tran dl_at_sense find v(dl) at=36.9n
.meas tran dlb_at_sense find v(dlb) at=36.9n
.end
