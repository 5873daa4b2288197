Wake post-processing test waveforms
* rst_n falls at 2.05 ns and rises at 4.05 ns; vdd_cal ramps from 2.5 ns and crosses 95% of 1.2 V at 21.5 ns
* clk_cal rises at 5.05 ns and every 10 ns after; release rises at 26.05 ns, after the third of those edges
* the logic's first edge out of reset is at 35.05 ns and its first step ends at the edge at 195.05 ns
* vdd_cal dips to 1.17 V at 100 ns and to 1.15 V at 150 ns
* the supply gives 2 mA from 3 to 5 ns while vdd_cal charges and 3 mA at 30 ns, once it has settled

vrst rst_n 0 pwl(0 1.2 2n 1.2 2.1n 0 4n 0 4.1n 1.2)
vcal vdd_cal 0 pwl(0 0 2.5n 0 22.5n 1.2 99n 1.2 100n 1.17 101n 1.2 149n 1.2 150n 1.15 151n 1.2)
vclk clk 0 pulse(0 1.2 5n 0.1n 0.1n 4.9n 10n)
vclk_cal clk_cal 0 pulse(0 1.2 5n 0.1n 0.1n 4.9n 10n)
vrelease release 0 pwl(0 1.2 2.5n 1.2 2.6n 0 26n 0 26.1n 1.2)

vhold supply 0 1.2
iload supply 0 pwl(0 10u 3n 10u 3.1n 2m 5n 2m 5.1n 200u 29.9n 200u 30n 3m 30.1n 200u)

* dout for each edge, changing 1 ns after the falling edge before it; the votes at 55 to 195 ns hold 8 ones
vdout dout_cal 0 pwl(0 0 11n 0 11.1n 1.2 31n 1.2 31.1n 0 41n 0 41.1n 1.2 61n 1.2 61.1n 0 71n 0 71.1n 1.2 91n 1.2
+ 91.1n 0 111n 0 111.1n 1.2 121n 1.2 121.1n 0 131n 0 131.1n 1.2 151n 1.2 151.1n 0 161n 0 161.1n 1.2 171n 1.2
+ 171.1n 0 191n 0 191.1n 1.2)

* the logic's outputs: busy from 10 ns, and the sign of the first step on the n side after its last vote
vbusy cal_busy_l 0 pwl(0 0 10n 0 10.1n 1.2)
vp4 code_p4 0 0
vp3 code_p3 0 0
vp2 code_p2 0 0
vp1 code_p1 0 0
vp0 code_p0 0 0
vn4 code_n4 0 pwl(0 0 195.5n 0 195.6n 1.2)
vn3 code_n3 0 0
vn2 code_n2 0 0
vn1 code_n1 0 0
vn0 code_n0 0 0

.control
set num_threads=1
tran 0.05n 215n
write wake.raw v(clk) i(vhold) v(rst_n) v(vdd_cal) v(clk_cal) v(dout_cal) v(release) v(cal_busy_l)
+ v(code_p4) v(code_p3) v(code_p2) v(code_p1) v(code_p0) v(code_n4) v(code_n3) v(code_n2) v(code_n1) v(code_n0)
.endc
.end
