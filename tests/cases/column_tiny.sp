column post-processing test waveforms
* clk rises at 0.05 ns into each 10 ns cycle, rst_n at 22.1 ns, cal_busy falls at 60.15 ns
* dout settles 2.98 ns (read at 100 ns), 3.98 ns (110 ns) and 1.98 ns (130 ns) before the next rise of clk, and a
* sample 9 ns into a cycle sees that cycle's decision

vclk clk 0 pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)
vrst rst_n 0 pwl(0 0 22n 0 22.2n 1.2)
vbusy cal_busy 0 pwl(0 0 30.1n 0 30.2n 1.2 60.1n 1.2 60.2n 0)
vdout dout 0 pwl(0 0 107n 0 107.1n 1.2 116n 1.2 116.1n 0 138n 0 138.1n 1.2)

* sense enable at half supply 5.45 ns into each cycle, when the split of the reads at 100, 110 and 130 ns is 100, 50
* and 30 mV; it has gone by the fall of sense enable
vsae xcolumn.sae 0 pulse(0 1.2 5.4n 0.1n 0.1n 4.4n 10n)
vdl xcolumn.dl 0 pwl(0 1.2 111.5n 1.2 114.5n 1.15 117n 1.15 117.5n 1.2)
vdlb xcolumn.dlb 0 pwl(0 1.2 101.5n 1.2 104.5n 1.1 107n 1.1 107.5n 1.2 131.5n 1.2 134.5n 1.17 137n 1.17 137.5n 1.2)

* 50 uA outside the reads, a 10 to 30 uA ramp over reads at 100 and 110 ns, 40 uA over the read at 130 ns
vcolumn supply 0 dc 1.2
iload supply 0 pwl(0 50u 99.9n 50u 100n 10u 120n 30u 120.1n 50u 129.9n 50u 130n 40u 140n 40u 140.1n 50u)

* the switched-off logic's header: 5 nA throughout
vswitch switch 0 dc 1.2
iswitch switch 0 5n

.control
set num_threads=1
tran 0.05n 150n
write column.raw v(clk) v(rst_n) v(cal_busy) v(dout) i(vcolumn) i(vswitch) v(xcolumn.sae) v(xcolumn.dl) v(xcolumn.dlb)
set filetype=ascii
write column_ascii.raw v(clk) v(rst_n) v(cal_busy) v(dout) i(vcolumn) i(vswitch) v(xcolumn.sae) v(xcolumn.dl) v(xcolumn.dlb)
.endc
.end
