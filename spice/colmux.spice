* 2:1 column mux, one transmission gate per bitline
.subckt colmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd vss
* column a
xn_bl_a bl_a mux_a dl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes the written 0
xp_bl_a bl_a mux_a_n dl vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; passes read levels near vdd
xn_blb_a blb_a mux_a dlb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_blb_a blb_a mux_a_n dlb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* column b
xn_bl_b bl_b mux_b dl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_bl_b bl_b mux_b_n dl vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_blb_b blb_b mux_b dlb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp_blb_b blb_b mux_b_n dlb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends colmux
