* Letvo read column: two columns of 16 bitcells on shared word lines
.subckt letvo_column clk rst_n en we din sel wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout cal_busy wl_en vdd vss
xctrl clk en we sel cal_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd vss column_ctrl

* column a
xpre_a bl_a blb_a pre_n vdd precharge
xcell_a0 bl_a blb_a wl0 vdd vss bitcell
xcell_a1 bl_a blb_a wl1 vdd vss bitcell
xcell_a2 bl_a blb_a wl2 vdd vss bitcell
xcell_a3 bl_a blb_a wl3 vdd vss bitcell
xcell_a4 bl_a blb_a wl4 vdd vss bitcell
xcell_a5 bl_a blb_a wl5 vdd vss bitcell
xcell_a6 bl_a blb_a wl6 vdd vss bitcell
xcell_a7 bl_a blb_a wl7 vdd vss bitcell
xcell_a8 bl_a blb_a wl8 vdd vss bitcell
xcell_a9 bl_a blb_a wl9 vdd vss bitcell
xcell_a10 bl_a blb_a wl10 vdd vss bitcell
xcell_a11 bl_a blb_a wl11 vdd vss bitcell
xcell_a12 bl_a blb_a wl12 vdd vss bitcell
xcell_a13 bl_a blb_a wl13 vdd vss bitcell
xcell_a14 bl_a blb_a wl14 vdd vss bitcell
xcell_a15 bl_a blb_a wl15 vdd vss bitcell

* column b, the neighbour on the same word lines
xpre_b bl_b blb_b pre_n vdd precharge
xcell_b0 bl_b blb_b wl0 vdd vss bitcell
xcell_b1 bl_b blb_b wl1 vdd vss bitcell
xcell_b2 bl_b blb_b wl2 vdd vss bitcell
xcell_b3 bl_b blb_b wl3 vdd vss bitcell
xcell_b4 bl_b blb_b wl4 vdd vss bitcell
xcell_b5 bl_b blb_b wl5 vdd vss bitcell
xcell_b6 bl_b blb_b wl6 vdd vss bitcell
xcell_b7 bl_b blb_b wl7 vdd vss bitcell
xcell_b8 bl_b blb_b wl8 vdd vss bitcell
xcell_b9 bl_b blb_b wl9 vdd vss bitcell
xcell_b10 bl_b blb_b wl10 vdd vss bitcell
xcell_b11 bl_b blb_b wl11 vdd vss bitcell
xcell_b12 bl_b blb_b wl12 vdd vss bitcell
xcell_b13 bl_b blb_b wl13 vdd vss bitcell
xcell_b14 bl_b blb_b wl14 vdd vss bitcell
xcell_b15 bl_b blb_b wl15 vdd vss bitcell

* read and write path
xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd vss colmux
xwrite dl dlb din wen wen_n vdd vss write_driver
xsense dl dlb sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss sense_amp
xlatch outp outn q vdd vss sr_latch
xdout dout q vdd vss sg13g2_buf_1

* calibration logic on its switched supply, and the code hold that keeps its result
xhold clk rst_n dout cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3 code_n4
+ cal_busy clk_cal dout_cal release trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+ vdd_cal vdd vss code_hold
xcal clk_cal release dout_cal cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3
+ code_n4 vdd_cal vss letvo_cal

* estimated wire loads: bitlines over 16 cells of 2.4 um, data lines across the mux, word lines across both columns,
* wl_en to the row decoder beside the array, the logic's inputs to the routed logic beside the column
xw_bl_a bl_a vss cparasitic c=8f
xw_blb_a blb_a vss cparasitic c=8f
xw_bl_b bl_b vss cparasitic c=8f
xw_blb_b blb_b vss cparasitic c=8f
xw_dl dl vss cparasitic c=5f
xw_dlb dlb vss cparasitic c=5f
xw_sae sae vss cparasitic c=2f
xw_pre pre_n vss cparasitic c=3f
xw_wl_en wl_en vss cparasitic c=2f
xw_clk_cal clk_cal vss cparasitic c=5f
xw_dout_cal dout_cal vss cparasitic c=5f
xw_release release vss cparasitic c=5f
xw_wl0 wl0 vss cparasitic c=3f
xw_wl1 wl1 vss cparasitic c=3f
xw_wl2 wl2 vss cparasitic c=3f
xw_wl3 wl3 vss cparasitic c=3f
xw_wl4 wl4 vss cparasitic c=3f
xw_wl5 wl5 vss cparasitic c=3f
xw_wl6 wl6 vss cparasitic c=3f
xw_wl7 wl7 vss cparasitic c=3f
xw_wl8 wl8 vss cparasitic c=3f
xw_wl9 wl9 vss cparasitic c=3f
xw_wl10 wl10 vss cparasitic c=3f
xw_wl11 wl11 vss cparasitic c=3f
xw_wl12 wl12 vss cparasitic c=3f
xw_wl13 wl13 vss cparasitic c=3f
xw_wl14 wl14 vss cparasitic c=3f
xw_wl15 wl15 vss cparasitic c=3f
.ends letvo_column
