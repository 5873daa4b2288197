* 6T bitcell under logic rules
.subckt bitcell bl blb wl vdd vss
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, weaker than the access device so a write can flip it
xpd_q q qb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; cell ratio 2 over the access device for read stability
xpg_q bl wl q vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd_qb qb q vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpg_qb blb wl qb vss sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends bitcell
