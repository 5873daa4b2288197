* code hold: always-on trim latches and line drivers, the calibration logic's power switch and its control
.subckt code_hold clk rst_n dout cal_busy_l code_p0 code_p1 code_p2 code_p3 code_p4
+ code_n0 code_n1 code_n2 code_n3 code_n4 cal_busy clk_cal dout_cal release
+ trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd_cal vdd vss
* Every gate here stays powered in standby. In this kit an lv nmos leaks more as its channel grows longer and a pmos
* less, so the nmos are minimum and most pmos are 0.5 um long.

* reset
xrst rst_n rst vdd vss hold_inv

* clock gate
* The gate takes awake itself, so the last pulse ends early when awake falls after a rising edge. Only the flop that
* clears awake changes at that edge, and its own output ends the pulse, so it has always finished. Only this nand
* sees clk once the code is held.
xgate_pa gclk_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgate_pb gclk_b awake vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgate_na gclk_b clk gate_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgate_nb gate_m awake vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgclk_p gclk gclk_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; four flops
xgclk_n gclk gclk_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cal_busy_l counts only while awake: a nand's series nmos blocks the input of a logic that is switched off
xbusy cal_busy_l awake busy_b vdd vss hold_nand2

* release: three gated edges after rst_n rises, the last one only once cal_busy_l reads high, and held from then on
* A dead or half-powered logic reads low, so it is never released and can never end a calibration.
xcount1 vdd gclk gclk_b rst rst_n count1 count1_b vdd vss hold_flop
xcount2 count1 gclk gclk_b rst rst_n count2 count2_b vdd vss hold_flop
xseen busy_b released_b seen vdd vss hold_nand2
xrelease_nand count2 seen release_d_b vdd vss hold_nand2
xrelease_inv release_d_b release_d vdd vss hold_inv
xcount3 release_d gclk gclk_b rst rst_n released cleared vdd vss hold_flop
xreleased_b released released_b vdd vss hold_inv

* awake clears at the rising edge after cal_busy_l falls, when the code has been still for a whole cycle
xdone_nand released busy_b done_b vdd vss hold_nand2
xdone_inv done_b done vdd vss hold_inv
xsleep done gclk gclk_b sleep_rst sleep_rst_n asleep awake vdd vss hold_flop

* A rst_n pulse near the flops' shortest can reset one flop and not another. awake opens only once every release
* stage has been cleared, and it is the flop's held node, which moves only when its reset has taken, so a pulse either
* restarts the whole sequence or leaves the held code alone.
xsleep_rst_nand rst count1_b count2_b cleared sleep_rst_n vdd vss hold_nand4
xsleep_rst_inv sleep_rst_n sleep_rst vdd vss hold_inv

* latch enables, ten latches each
xawake_b_p awake_b awake vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xawake_b_n awake_b awake vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_en_p hold_en awake_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_en_n hold_en awake_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cal_busy to column control and the array, the drive of a buf_1
xbusy_out_p cal_busy awake_b vdd vdd sg13_lv_pmos w=1.12u l=0.2u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xbusy_out_n cal_busy awake_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u

* inputs of the logic, held low while it is off
xclk_cal_p clk_cal gclk_b vdd vdd sg13_lv_pmos w=1.12u l=0.2u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xclk_cal_n clk_cal gclk_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xdout_nand dout hold_en dout_cal_b vdd vss hold_nand2
xdout_p dout_cal dout_cal_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdout_n dout_cal dout_cal_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrelease_p release released_b vdd vdd sg13_lv_pmos w=1.12u l=0.2u as=0.381p ad=0.381p ps=2.92u pd=2.92u ; the logic's reset tree
xrelease_n release released_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u

* trim latches and line drivers
xbit_p0 code_p0 hold_en awake_b held_p0_b vdd vss hold_bit
xbit_p1 code_p1 hold_en awake_b held_p1_b vdd vss hold_bit
xbit_p2 code_p2 hold_en awake_b held_p2_b vdd vss hold_bit
xbit_p3 code_p3 hold_en awake_b held_p3_b vdd vss hold_bit
xbit_p4 code_p4 hold_en awake_b held_p4_b vdd vss hold_bit
xbit_n0 code_n0 hold_en awake_b held_n0_b vdd vss hold_bit
xbit_n1 code_n1 hold_en awake_b held_n1_b vdd vss hold_bit
xbit_n2 code_n2 hold_en awake_b held_n2_b vdd vss hold_bit
xbit_n3 code_n3 hold_en awake_b held_n3_b vdd vss hold_bit
xbit_n4 code_n4 hold_en awake_b held_n4_b vdd vss hold_bit
xdrv_p0 held_p0_b trim_p0 vdd vss trim_stage_1
xdrv_p1 held_p1_b trim_p1 vdd vss trim_stage_1
xdrv_p2 held_p2_b trim_p2 vdd vss trim_stage_2
xdrv_p3 held_p3_b trim_p3 vdd vss trim_stage_4
xdrv_p4 held_p4_b trim_p4 vdd vss trim_stage_8
xdrv_n0 held_n0_b trim_n0 vdd vss trim_stage_1
xdrv_n1 held_n1_b trim_n1 vdd vss trim_stage_1
xdrv_n2 held_n2_b trim_n2 vdd vss trim_stage_2
xdrv_n3 held_n3_b trim_n3 vdd vss trim_stage_4
xdrv_n4 held_n4_b trim_n4 vdd vss trim_stage_8

* power switch of vdd_cal
* The gate falls through a 0.15 um nmos, so the switch turns on over a few ns and the inrush into an empty vdd_cal
* stays near the logic's own peak; it closes a gate delay after the latches do.
xsw_gate_p sw_gate hold_en vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsw_gate_n sw_gate hold_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswitch vdd_cal sw_gate vdd cal_switch

* decoupling of vdd_cal, thin-oxide nmos in inversion
xdecap vss vdd_cal vss vss sg13_lv_nmos w=10u l=10u ng=1 m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends code_hold

* header of vdd_cal
.subckt cal_switch vdd_cal gate vdd
* At L = 0.3 um a pmos leaks about half as much a um as at 0.2 um, so twice the width keeps the off current and
* takes 30% off the on-resistance that sets the wake time and the static drop of vdd_cal.
xheader vdd_cal gate vdd vdd sg13_lv_pmos w=40u l=0.3u ng=10 as=6.8p ad=6.8p ps=44.68u pd=44.68u ; 17.1 nA off at ff_hot with vdd_cal at 0 V, 138 ohm on at ss_cold
.ends cal_switch

* trim line drivers
* The nmos hold a clear line at vss while the falling node kicks it through its bank, so each keeps the width of
* the kit buffer that the bank was sized with: bits 1 to 4 at half their bank's units. The pmos are 0.2 um long,
* a quarter of the leakage at a set line's drive of 60%. A latch drives its stage from its inverted node; benches
* that set a code drive the same stage through trim_driver.
.subckt trim_stage_1 in_b line vdd vss
xout_p line in_b vdd vdd sg13_lv_pmos w=1.12u l=0.2u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xout_n line in_b vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
.ends trim_stage_1

.subckt trim_stage_2 in_b line vdd vss
xout_p line in_b vdd vdd sg13_lv_pmos w=2.24u l=0.2u ng=2 as=0.762p ad=0.762p ps=4.16u pd=4.16u
xout_n line in_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.503p ps=3.64u pd=3.64u
.ends trim_stage_2

.subckt trim_stage_4 in_b line vdd vss
xout_p line in_b vdd vdd sg13_lv_pmos w=4.48u l=0.2u ng=4 as=1.523p ad=1.523p ps=9.64u pd=9.64u
xout_n line in_b vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 as=1.006p ad=1.006p ps=6.6u pd=6.6u
.ends trim_stage_4

.subckt trim_stage_8 in_b line vdd vss
xout_p line in_b vdd vdd sg13_lv_pmos w=8.96u l=0.2u ng=8 as=3.046p ad=3.046p ps=19.28u pd=19.28u
xout_n line in_b vss vss sg13_lv_nmos w=5.92u l=0.13u ng=8 as=2.013p ad=2.013p ps=13.2u pd=13.2u
.ends trim_stage_8

.subckt trim_driver_1 in line vdd vss
xin in in_b vdd vss hold_inv
xstage in_b line vdd vss trim_stage_1
.ends trim_driver_1

.subckt trim_driver_2 in line vdd vss
xin in in_b vdd vss hold_inv
xstage in_b line vdd vss trim_stage_2
.ends trim_driver_2

.subckt trim_driver_4 in line vdd vss
xin in in_b vdd vss hold_inv
xstage in_b line vdd vss trim_stage_4
.ends trim_driver_4

.subckt trim_driver_8 in line vdd vss
xin in in_b vdd vss hold_inv
xstage in_b line vdd vss trim_stage_8
.ends trim_driver_8

* trim latch, transparent while en is high
* The write port is a transmission gate, so the output of a switched-off logic meets only junctions.
.subckt hold_bit d en en_b q_b vdd vss
xpass d q en en_b vdd vss hold_tg
xinv q q_b vdd vss hold_inv
xkeep q_b q en_b en vdd vss hold_cinv
.ends hold_bit

* flip-flop on the rising edge, cleared while rst is high (rst_n low)
.subckt hold_flop d ck ck_b rst rst_n q q_b vdd vss
xmaster_pass d master ck_b ck vdd vss hold_tg
xmaster_nand master rst_n master_b vdd vss hold_nand2
xmaster_keep master_b master ck ck_b vdd vss hold_cinv
xslave_pass master_b q_b ck ck_b vdd vss hold_tg
xslave_nor q_b rst q vdd vss hold_nor2
xslave_keep q q_b ck_b ck vdd vss hold_cinv
.ends hold_flop

* gates
.subckt hold_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends hold_inv

.subckt hold_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends hold_nand2

.subckt hold_nand4 a b c d y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc y c vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd y d vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna y a mid1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb mid1 b mid2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc mid2 c mid3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd mid3 d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends hold_nand4

.subckt hold_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends hold_nor2

* transmission gate, on while on is high
.subckt hold_tg a b on on_b vdd vss
xn a on b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp a on_b b vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends hold_tg

* keeper inverter, driving only while on is high
.subckt hold_cinv a y on on_b vdd vss
xp1 mid_p a vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 y on_b mid_p vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 y on mid_n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1 mid_n a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends hold_cinv
