* StrongARM latch with sign-magnitude trim beside each input transistor
.subckt sense_amp inp inn sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss
* trim gate drivers
* The tail pulls an enabled bit's gate down through the units' channels while the amplifier integrates, and the
* step moves with that sag. Each gate therefore has a local kit buffer and about ten times its units' gate
* capacitance as an nmos decoupling capacitor.
xdrv_p0 gate_p0 trim_p0 vdd vss sg13g2_buf_1
xdrv_p1 gate_p1 trim_p1 vdd vss sg13g2_buf_1
xdrv_p2 gate_p2 trim_p2 vdd vss sg13g2_buf_1
xdrv_p3 gate_p3 trim_p3 vdd vss sg13g2_buf_1
xdrv_p4 gate_p4 trim_p4 vdd vss sg13g2_buf_1
xdrv_n0 gate_n0 trim_n0 vdd vss sg13g2_buf_1
xdrv_n1 gate_n1 trim_n1 vdd vss sg13g2_buf_1
xdrv_n2 gate_n2 trim_n2 vdd vss sg13g2_buf_1
xdrv_n3 gate_n3 trim_n3 vdd vss sg13g2_buf_1
xdrv_n4 gate_n4 trim_n4 vdd vss sg13g2_buf_1
xdec_p0 vss gate_p0 vss vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdec_p1 vss gate_p1 vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdec_p2 vss gate_p2 vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdec_p3 vss gate_p3 vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdec_p4 vss gate_p4 vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdec_n0 vss gate_n0 vss vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdec_n1 vss gate_n1 vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdec_n2 vss gate_n2 vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdec_n3 vss gate_n3 vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdec_n4 vss gate_n4 vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

xtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
xin_p x1 inp tail vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; l above minimum, 1.6 um2 for offset, and wide so that one trim unit stays near 3.5 mV
xin_n x2 inn tail vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* regenerative latch
xlat_np outn outp x1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_nn outp outn x2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_pp outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_pn outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
xrst_outp outp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_outn outn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_x1 x1 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; integration nodes start at vdd, so no memory of the last decision
xrst_x2 x2 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim on the p side, bit k from 2^k repeated units
* unit of 0.25 um2 keeps its current error near 3%; its weight against the pair sets the step
xtp0_0 x1 gate_p0 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp1_0 x1 gate_p1 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp1_1 x1 gate_p1 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp2_0 x1 gate_p2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp2_1 x1 gate_p2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp2_2 x1 gate_p2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp2_3 x1 gate_p2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_0 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_1 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_2 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_3 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_4 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_5 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_6 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp3_7 x1 gate_p3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_0 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_1 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_2 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_3 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_4 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_5 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_6 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_7 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_8 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_9 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_10 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_11 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_12 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_13 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_14 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp4_15 x1 gate_p4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim on the n side, mirrored
xtn0_0 x2 gate_n0 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn1_0 x2 gate_n1 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn1_1 x2 gate_n1 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn2_0 x2 gate_n2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn2_1 x2 gate_n2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn2_2 x2 gate_n2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn2_3 x2 gate_n2 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_0 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_1 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_2 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_3 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_4 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_5 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_6 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn3_7 x2 gate_n3 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_0 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_1 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_2 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_3 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_4 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_5 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_6 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_7 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_8 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_9 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_10 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_11 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_12 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_13 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_14 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtn4_15 x2 gate_n4 tail vss sg13_lv_nmos w=0.3u l=0.84u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sense_amp
