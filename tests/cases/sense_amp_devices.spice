* a cut-down sense amplifier netlist in the extracted form, for the yield bench's device reader
.subckt sense_amp inp inn sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd vss
Cw0 inn inp 1.27203e-15
X5 tail sae vss vss sg13_lv_nmos w=4e-06 ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06 l=0.13u pre_layout=0
X26 tail inp x1 vss sg13_lv_nmos w=8e-06 ng=4 ad=2.72e-12 as=1.52e-12 pd=1.872e-05 ps=9.52e-06 l=0.2u pre_layout=0
X7 tail inn x2 vss sg13_lv_nmos w=8e-06 ng=4 ad=2.72e-12 as=1.52e-12
+ pd=1.872e-05 ps=9.52e-06 l=0.2u pre_layout=0
X101 x1 sae vdd vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X69 line_p0 x1 line_p0 vss sg13_lv_nmos ad=0.1005p pd=1.34u as=3.7198p ps=27.53u w=0.15u l=0.195u pre_layout=0
X1 line_p1 xdrv_p1_net1 vdd vdd sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos w=8e-06 ng=4 l=0.2u pre_layout=0
.ends sense_amp
