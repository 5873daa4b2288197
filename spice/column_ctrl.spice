* column control: phases from clk, en, we, sel and cal_busy
.subckt column_ctrl clk en we sel cal_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n vdd vss
* clock phases
xc0 c0 clk vdd vss sg13g2_buf_2
xc1 c1 c0 vdd vss sg13g2_dlygate4sd1_1
xc2 c2 c1 vdd vss sg13g2_dlygate4sd2_1

* access phase signals use en directly, which is held from before the rise until after the fall
xact_n act_n en cal_busy vdd vss sg13g2_nor2_1
xact act act_n vdd vss sg13g2_inv_1
xcb_n cb_n cal_busy vdd vss sg13g2_inv_1

* precharge off from c2 rising to c1 falling, never in calibration
xpre pre_n c1 c2 en cb_n vdd vss sg13g2_and4_1

* mux on while clk is high, column a in calibration
xsel_b sel_b cal_busy sel vdd vss sg13g2_nor2b_1
xsel_a sel_a sel_b vdd vss sg13g2_inv_1
xmux_a_n mux_a_n c0 act sel_a vdd vss sg13g2_nand3_1
xmux_a mux_a mux_a_n vdd vss sg13g2_inv_1
xmux_b_n mux_b_n c0 act sel_b vdd vss sg13g2_nand3_1
xmux_b mux_b mux_b_n vdd vss sg13g2_inv_1

* write enable while the precharge is off
xwen wen pre_n we vdd vss sg13g2_and2_1
xwen_n wen_n wen vdd vss sg13g2_inv_1

* en is latched while clk is high for the sense phase, so a change after the fall neither cancels a decision
* nor fires the amplifier on floating data lines
xen_latch en_l en c0 vdd vss sg13g2_dlhq_1
xsense_n sense_n en_l cal_busy vdd vss sg13g2_nor2_1

* sense enable from c1 falling, after the mux is off
xsae_n sae_n c0 c1 sense_n vdd vss sg13g2_or3_1
xsae sae sae_n vdd vss sg13g2_inv_2
.ends column_ctrl
