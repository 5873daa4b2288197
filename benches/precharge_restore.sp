Letvo bitline restore through the precharge from a fully discharged bitline
.include ../spice/precharge.spice
.options method=gear reltol=1e-4

vcolumn vdd 0 {vdd}
vpre pre_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

xpre bl blb pre_n vdd precharge

* every cell holds 0 on the bl side, so the access devices leak against the restore of bl
xload_bl bl 0 bitline_load
xload_blb blb vdd bitline_load

.subckt bitline_load line storage
xwire line 0 cparasitic c=8f
xaccess0 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess1 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess2 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess3 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess4 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess5 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess6 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess7 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess8 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess9 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess10 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess11 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess12 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess13 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess14 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xaccess15 line 0 storage 0 sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends bitline_load

.ic v(bl)=0 v(blb)={vdd}

* settled once bl and blb are 3 mV apart and both above 95% of supply
bsettle settle 0 v=max(abs(v(bl)-v(blb))-0.003, 0.95*{vdd}-min(v(bl), v(blb)))

.save v(bl) v(blb) v(pre_n) v(settle)
.tran 2p 8n
.meas tran t_restore trig v(pre_n) val={vdd/2} fall=1 targ v(settle) val=0 fall=last
.meas tran restore_ns param='t_restore*1e9'
.end
