column post-processing test waveforms
* clk rises at 0.05 ns into each 10 ns cycle, rst_n at 22.1 ns, cal_busy falls at 60.15 ns
* dout changes 7 ns into a cycle and holds, so a sample 9 ns in sees that cycle's decision

vclk clk 0 pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.2n 1.2)
vbusy cal_busy 0 pwl(0 0 30.1n 0 30.2n 1.2 60.1n 1.2 60.2n 0)
vdout dout 0 pwl(0 0 107n 0 107.1n 1.2 117n 1.2 117.1n 0 137n 0 137.1n 1.2)

* 50 uA outside the reads, a 10 to 30 uA ramp over reads at 100 and 110 ns, 40 uA over the read at 130 ns
vcolumn supply 0 dc 1.2
iload supply 0 pwl(0 50u 99.9n 50u 100n 10u 120n 30u 120.1n 50u 129.9n 50u 130n 40u 140n 40u 140.1n 50u)

.control
set num_threads=1
tran 0.05n 150n
write column.raw v(clk) v(rst_n) v(cal_busy) v(dout) i(vcolumn)
set filetype=ascii
write column_ascii.raw v(clk) v(rst_n) v(cal_busy) v(dout) i(vcolumn)
.endc
.end
