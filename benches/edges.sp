Letvo column control edges: mux, precharge, word line and sense enable, read and write, with the column's loads
.include ../spice/column_ctrl.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/code_hold.spice
.include ../spice/sr_latch.spice
.include row_decoder.spice
.options method=gear reltol=1e-4

* supplies: the column and its trim line drivers on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* word-line load of two bitcells, one access device on a 0 node and one between two 1s
.subckt access_load wl vdd vss
xon_a vss wl vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xoff_a vdd wl vdd vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xon_b vss wl vss vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xoff_b vdd wl vdd vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends access_load

* clock and inputs through kit drivers, changing 1 ns after clk falls
* cycles from 2 ns: a read of row 3 on column a to settle the latches, the measured read of row 3 on column a,
* the measured write of a 1 to row 5 on column b, then idle
vclk_src clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
ven_src en_src 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)
vwe_src we_src 0 pwl(0 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0)
vdin_src din_src 0 pwl(0 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0)
vsel_src sel_src 0 pwl(0 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0)
vrow3_src row3_src 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
vrow5_src row5_src 0 pwl(0 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0)
vlow low 0 0
xen_drv en en_src vbench 0 sg13g2_buf_2
xwe_drv we we_src vbench 0 sg13g2_buf_2
xdin_drv din din_src vbench 0 sg13g2_buf_2
xsel_drv sel sel_src vbench 0 sg13g2_buf_2
xrow3_drv row3 row3_src vbench 0 sg13g2_buf_2
xrow5_drv row5 row5_src vbench 0 sg13g2_buf_2
xbusy_drv cal_busy low vbench 0 sg13g2_buf_2
xrow0_drv row0 low vbench 0 sg13g2_buf_2
xrow1_drv row1 low vbench 0 sg13g2_buf_2
xrow2_drv row2 low vbench 0 sg13g2_buf_2
xrow4_drv row4 low vbench 0 sg13g2_buf_2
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

* column control and the read and write path, as in letvo_column, without the bitcells
xctrl clk en we sel cal_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd 0 column_ctrl
xpre_a bl_a blb_a pre_n vdd precharge
xpre_b bl_b blb_b pre_n vdd precharge
xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd 0 colmux
xwrite dl dlb din wen wen_n vdd 0 write_driver
xsense dl dlb sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd 0 sense_amp
xlatch outp outn q vdd 0 sr_latch
xdout dout q vdd 0 sg13g2_buf_1
xdout_load dout_next dout vbench 0 sg13g2_inv_1
.ic v(q)=0 v(xlatch.qb)={vdd}

* code zero through the line drivers of code_hold
xdrv_p0 low trim_p0 vdd 0 trim_driver_1
xdrv_p1 low trim_p1 vdd 0 trim_driver_1
xdrv_p2 low trim_p2 vdd 0 trim_driver_2
xdrv_p3 low trim_p3 vdd 0 trim_driver_4
xdrv_p4 low trim_p4 vdd 0 trim_driver_8
xdrv_n0 low trim_n0 vdd 0 trim_driver_1
xdrv_n1 low trim_n1 vdd 0 trim_driver_1
xdrv_n2 low trim_n2 vdd 0 trim_driver_2
xdrv_n3 low trim_n3 vdd 0 trim_driver_4
xdrv_n4 low trim_n4 vdd 0 trim_driver_8

* row decoder on the bench supply, word lines loaded as in the column
xdecoder wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vbench 0 row_decoder
xcells0 wl0 vdd 0 access_load
xcells1 wl1 vdd 0 access_load
xcells2 wl2 vdd 0 access_load
xcells3 wl3 vdd 0 access_load
xcells4 wl4 vdd 0 access_load
xcells5 wl5 vdd 0 access_load
xcells6 wl6 vdd 0 access_load
xcells7 wl7 vdd 0 access_load
xcells8 wl8 vdd 0 access_load
xcells9 wl9 vdd 0 access_load
xcells10 wl10 vdd 0 access_load
xcells11 wl11 vdd 0 access_load
xcells12 wl12 vdd 0 access_load
xcells13 wl13 vdd 0 access_load
xcells14 wl14 vdd 0 access_load
xcells15 wl15 vdd 0 access_load

* estimated wire loads of letvo_column
xw_bl_a bl_a 0 cparasitic c=8f
xw_blb_a blb_a 0 cparasitic c=8f
xw_bl_b bl_b 0 cparasitic c=8f
xw_blb_b blb_b 0 cparasitic c=8f
xw_dl dl 0 cparasitic c=5f
xw_dlb dlb 0 cparasitic c=5f
xw_sae sae 0 cparasitic c=2f
xw_pre_n pre_n 0 cparasitic c=3f
xw_wl_en wl_en 0 cparasitic c=2f
xw_wl0 wl0 0 cparasitic c=3f
xw_wl1 wl1 0 cparasitic c=3f
xw_wl2 wl2 0 cparasitic c=3f
xw_wl3 wl3 0 cparasitic c=3f
xw_wl4 wl4 0 cparasitic c=3f
xw_wl5 wl5 0 cparasitic c=3f
xw_wl6 wl6 0 cparasitic c=3f
xw_wl7 wl7 0 cparasitic c=3f
xw_wl8 wl8 0 cparasitic c=3f
xw_wl9 wl9 0 cparasitic c=3f
xw_wl10 wl10 0 cparasitic c=3f
xw_wl11 wl11 0 cparasitic c=3f
xw_wl12 wl12 0 cparasitic c=3f
xw_wl13 wl13 0 cparasitic c=3f
xw_wl14 wl14 0 cparasitic c=3f
xw_wl15 wl15 0 cparasitic c=3f

* Every edge is found inside its own half cycle, so a missing or misplaced edge fails its measure and the figures
* that use it, instead of matching an edge of another cycle.
.tran 10p 42n
.meas tran read_mux_on when v(mux_a)={vdd/2} rise=1 from=11.5n to=16n
.meas tran read_pre_off when v(pre_n)={vdd/2} rise=1 from=11.5n to=16n
.meas tran read_wl_on when v(wl3)={vdd/2} rise=1 from=11.5n to=16.5n
.meas tran read_wl_off when v(wl3)={vdd/2} fall=1 from=16.5n to=21n
.meas tran read_pre_on when v(pre_n)={vdd/2} fall=1 from=16.5n to=21n
.meas tran read_mux_off when v(mux_a)={vdd/2} fall=1 from=16.5n to=21n
.meas tran read_sae_on when v(sae)={vdd/2} rise=1 from=16.5n to=21n
.meas tran read_mux_on_to_pre_off_ns param='(read_pre_off - read_mux_on)*1e9'
.meas tran read_pre_off_to_wl_on_ns param='(read_wl_on - read_pre_off)*1e9'
.meas tran read_wl_off_to_pre_on_ns param='(read_pre_on - read_wl_off)*1e9'
.meas tran read_mux_off_to_sae_on_ns param='(read_sae_on - read_mux_off)*1e9'
.meas tran write_mux_on when v(mux_b)={vdd/2} rise=1 from=21.5n to=26n
.meas tran write_pre_off when v(pre_n)={vdd/2} rise=1 from=21.5n to=26n
.meas tran write_wl_on when v(wl5)={vdd/2} rise=1 from=21.5n to=26.5n
.meas tran write_wl_off when v(wl5)={vdd/2} fall=1 from=26.5n to=31n
.meas tran write_pre_on when v(pre_n)={vdd/2} fall=1 from=26.5n to=31n
.meas tran write_mux_off when v(mux_b)={vdd/2} fall=1 from=26.5n to=31n
.meas tran write_sae_on when v(sae)={vdd/2} rise=1 from=26.5n to=31n
.meas tran write_mux_on_to_pre_off_ns param='(write_pre_off - write_mux_on)*1e9'
.meas tran write_pre_off_to_wl_on_ns param='(write_wl_on - write_pre_off)*1e9'
.meas tran write_wl_off_to_pre_on_ns param='(write_pre_on - write_wl_off)*1e9'
.meas tran write_mux_off_to_sae_on_ns param='(write_sae_on - write_mux_off)*1e9'

* worse of the read and the write
.meas tran mux_on_to_pre_off_ns param='min(read_mux_on_to_pre_off_ns, write_mux_on_to_pre_off_ns)'
.meas tran pre_off_to_wl_on_ns param='min(read_pre_off_to_wl_on_ns, write_pre_off_to_wl_on_ns)'
.meas tran wl_off_to_pre_on_ns param='min(read_wl_off_to_pre_on_ns, write_wl_off_to_pre_on_ns)'
.meas tran mux_off_to_sae_on_ns param='min(read_mux_off_to_sae_on_ns, write_mux_off_to_sae_on_ns)'
.save v(clk) v(mux_a) v(mux_b) v(pre_n) v(wl3) v(wl5) v(sae) v(wl_en)
.end
