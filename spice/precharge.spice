* bitline precharge and equalizer
.subckt precharge bl blb pre_n vdd
xpre_bl bl pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; restores a fully discharged bitline and data line in 0.5 ns
xpre_blb blb pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xeq bl pre_n blb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; equalizer, half the precharge width
.ends precharge
