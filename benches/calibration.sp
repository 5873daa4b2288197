Letvo calibration: offset before trim, largest bit alone, calibration and offset after trim on one mismatch sample
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $BENCH_CELLS
.include $LOGIC_MODEL
.options method=gear reltol=1e-4

* supplies: the read path and code hold on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock and inputs through kit drivers
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_2
vlo lo_src 0 0
* we, din and sel stay low, so a source resistance near a buf_1's stands for its driver
rwe we lo_src 2k
rdin din lo_src 2k
rsel sel lo_src 2k
xrst_n_drv rst_n rst_n_src vbench 0 sg13g2_buf_1
xen_drv en en_src vbench 0 sg13g2_buf_1

* offset search, which samples dout at each rising clk edge
asearch_in [cal_busy dout clk] [cal_busy_d dout_d clk_d] search_in
.model search_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=10p fall_delay=10p
asearch [cal_busy_d dout_d clk_d]
+ [split11_d split10_d split9_d split8_d split7_d split6_d split5_d split4_d split3_d split2_d split1_d split0_d
+ rst_n_d en_d trial_d side_d force_p_d force_n_d finished_d] search
* Each d_cosim instance needs its own irreversible place; two on the default crash ngspice.
.model search d_cosim simulation="$ROOT/build/search/offset_search_cosim.so" delay=100p irreversible=2
asearch_drive [rst_n_d en_d] [rst_n_src en_src] search_drive
.model search_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
asearch_marks [split11_d split10_d split9_d split8_d split7_d split6_d split5_d split4_d split3_d split2_d
+ split1_d split0_d trial_d side_d force_p_d force_n_d finished_d]
+ [split11 split10 split9 split8 split7 split6 split5 split4 split3 split2 split1 split0
+ trial side force_p force_n finished] search_marks
.model search_marks dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=100p t_fall=100p

* split source, ideal on the bench side, in steps of 1/16 mV
* One bitline stays at the precharge level and the other is lowered, each through 20k.
bsplit split 0 v=6.25e-05*(v(split0) + 2*v(split1) + 4*v(split2) + 8*v(split3) + 16*v(split4) + 32*v(split5)
+ + 64*v(split6) + 128*v(split7) + 256*v(split8) + 512*v(split9) + 1024*v(split10) - 2048*v(split11))
bbl bl_src 0 v={vdd} - max(-v(split), 0)
bblb blb_src 0 v={vdd} - max(v(split), 0)
rsplit_p bl_src bl_a 20k
rsplit_n blb_src blb_a 20k

* read path as in the column, column b idle
* The bitcells are left out, because no word line rises in this bench.
* Code hold keeps cal_busy high while rst_n is low, which would keep the precharge on against the split.
* The control block sees it masked by rst_n, so reads before calibration are possible.
xbusy_mask ctrl_busy cal_busy rst_n vbench 0 sg13g2_and2_1
xctrl clk en we sel ctrl_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd 0 column_ctrl
xpre_a bl_a blb_a pre_n vdd precharge
xpre_b bl_b blb_b pre_n vdd precharge
xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd 0 colmux
xwrite dl dlb din wen wen_n vdd 0 write_driver
xsense dl dlb sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd 0
+ sense_amp
xlatch outp outn q vdd 0 sr_latch
xdout dout q vdd 0 sg13g2_buf_1

* calibration logic on its switched supply, and code hold, as in the column
* The bench's copy of the logic forces the largest bit on force_p_d or force_n_d, and its outputs go to zero once
* cal_busy (awake) has fallen, so that the reads after calibration see only what the latches hold.
xhold clk rst_n dout cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3 code_n4
+ cal_busy clk_cal dout_cal release trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+ vdd_cal vdd 0 code_hold
xcal clk_cal release dout_cal cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3
+ code_n4 vdd_cal 0 force_p_d force_n_d cal_busy letvo_cal_bench

* wire loads of the column
xw_bl_a bl_a 0 cparasitic c=8f
xw_blb_a blb_a 0 cparasitic c=8f
xw_bl_b bl_b 0 cparasitic c=8f
xw_blb_b blb_b 0 cparasitic c=8f
xw_dl dl 0 cparasitic c=5f
xw_dlb dlb 0 cparasitic c=5f
xw_sae sae 0 cparasitic c=2f
xw_pre pre_n 0 cparasitic c=3f
xw_clk_cal clk_cal 0 cparasitic c=5f
xw_dout_cal dout_cal 0 cparasitic c=5f
xw_release release 0 cparasitic c=5f

* next stages
xdout_load dout_next dout vbench 0 sg13g2_inv_1
xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1
.ic v(q)=0 v(xlatch.qb)={vdd}

.control
save clk dout rst_n en cal_busy ctrl_busy split trial side force_p force_n finished
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+ cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3 code_n4
* With code models present ngspice cuts trtol to 1, about seven times the time points that the analog part needs.
* xtrtol 5, reltol 3e-4 and a largest step of 1 ns, against trtol 1, reltol 1e-4 and 100 ps, gave the same
* code and offsets within 0.0625 mV on one sample at tt, ss_cold and ff_hot, in 40% of the CPU time. At
* xtrtol 7, 4 of 20 samples at sf_cold stopped with a time step too small in a slow decision.
set xtrtol=5
option reltol=3e-4
stop when v(finished) > 0.5
tran 100p 2001n 0 1n
write calibration.raw clk dout rst_n en cal_busy ctrl_busy split trial side force_p force_n finished
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4
+ cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4 code_n0 code_n1 code_n2 code_n3 code_n4
.endc
.end
