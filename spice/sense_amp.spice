* StrongARM latch with a capacitive sign-magnitude trim on its integration nodes
.subckt sense_amp inp inn sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss
xtail tail sae vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
xin_p x1 inp tail vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1.6 um2, 3.1 mV of threshold spread each
xin_n x2 inn tail vss sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* regenerative latch
* The latch devices set most of the offset before trim, so they are four times the minimum area: 31 steps at
* ss_cold must cover the largest offset while the step at ff_hot stays at 2.5 mV.
xlat_np outn outp x1 vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nn outp outn x2 vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_pp outn outp vdd vdd sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlat_pn outp outn vdd vdd sg13_lv_pmos w=1.5u l=0.2u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset
xrst_outp outp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_outn outn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_x1 x1 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; integration nodes start at vdd, so no memory of the last decision
xrst_x2 x2 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim banks, gate on the node, source and drain on the line
* Bit k is 2^k units of one drawn size, one device with m. A unit's weight is its share of the node's capacitance
* times about half the pair's overdrive, so the step follows the corner. L = 0.195 um sits between the two limits:
* 0.2 um gave a largest step of 2.53 mV at ff_hot, and 0.19 um about 22 mV of range at ss_cold
* (doc/failures/trim_step_sizing.rst).
xcap_p0 trim_p0 x1 trim_p0 vss sg13_lv_nmos w=0.15u l=0.195u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_p1 trim_p1 x1 trim_p1 vss sg13_lv_nmos w=0.15u l=0.195u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_p2 trim_p2 x1 trim_p2 vss sg13_lv_nmos w=0.15u l=0.195u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_p3 trim_p3 x1 trim_p3 vss sg13_lv_nmos w=0.15u l=0.195u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_p4 trim_p4 x1 trim_p4 vss sg13_lv_nmos w=0.15u l=0.195u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_n0 trim_n0 x2 trim_n0 vss sg13_lv_nmos w=0.15u l=0.195u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_n1 trim_n1 x2 trim_n1 vss sg13_lv_nmos w=0.15u l=0.195u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_n2 trim_n2 x2 trim_n2 vss sg13_lv_nmos w=0.15u l=0.195u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_n3 trim_n3 x2 trim_n3 vss sg13_lv_nmos w=0.15u l=0.195u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap_n4 trim_n4 x2 trim_n4 vss sg13_lv_nmos w=0.15u l=0.195u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sense_amp
