* write driver with cross-coupled hold pair
.subckt write_driver dl dlb din wen wen_n vdd vss
* data inverter
xinv_n din_n din vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv_p din_n din vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs, enable at the data line so that din never changes what dl and dlb see in a read
xen_dl dl wen dat_dl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three in series with the mux, still several times the cell's pull-up
xdat_dl dat_dl din_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_dlb dlb wen dat_dlb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdat_dlb dat_dlb din vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold pair, off unless writing
xhead hold wen_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps the pair out of reads and standby
xhold_dl dl dlb hold vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_dlb dlb dl hold vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends write_driver
