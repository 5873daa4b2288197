* two-finger pair half, its diffusion lumped on one finger as Magic gives it
.subckt cell inp tail x1 line vss
X0 x1 inp tail vss sg13_lv_nmos ad=0.76p pd=4.76u as=1.36p ps=9.36u w=2u l=0.2u pre_layout=0
X1 tail inp x1 vss sg13_lv_nmos ad=0p pd=0u as=0p ps=0u w=2u l=0.2u pre_layout=0
X2 line x1 line vss sg13_lv_nmos ad=0.1p pd=1.3u as=2.6p ps=20.7u w=0.15u l=0.195u pre_layout=0
X3 line x1 line vss sg13_lv_nmos ad=0p pd=0u as=0p ps=0u w=0.15u
+ l=0.195u pre_layout=0
X4 x1 tail vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
Cw0 x1 vss 1.5f
Cw1 x1 line 0.25f
.ends cell
