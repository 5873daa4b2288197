Letvo sense amplifier alone: decision time with a 30 mV split into the SR latch's input inverters
.include ../spice/sense_amp.spice
.include ../spice/code_hold.spice
.param split=30m
.options method=gear reltol=1e-4

vamp vdd 0 {vdd}
vbench vbench 0 {vdd}

* sense enable from a kit driver, two decisions of opposite sign
vsae_src sae_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xsae sae sae_src vbench 0 sg13g2_buf_4
xw_sae sae 0 cparasitic c=2f

* inputs at the read's common mode through 20k, as the data lines present them; the split reverses at 9 ns
vin_p inp_src 0 pwl(0 {vdd} 9n {vdd} 9.1n {vdd-split})
vin_n inn_src 0 pwl(0 {vdd-split} 9n {vdd-split} 9.1n {vdd})
rin_p inp_src inp 20k
rin_n inn_src inn 20k
xw_inp inp 0 cparasitic c=5f
xw_inn inn 0 cparasitic c=5f

* code zero, every trim line held low by its driver from code_hold
xsense inp inn sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd 0 sense_amp
xdrv_p0 0 trim_p0 vdd 0 trim_driver_1
xdrv_p1 0 trim_p1 vdd 0 trim_driver_1
xdrv_p2 0 trim_p2 vdd 0 trim_driver_2
xdrv_p3 0 trim_p3 vdd 0 trim_driver_4
xdrv_p4 0 trim_p4 vdd 0 trim_driver_8
xdrv_n0 0 trim_n0 vdd 0 trim_driver_1
xdrv_n1 0 trim_n1 vdd 0 trim_driver_1
xdrv_n2 0 trim_n2 vdd 0 trim_driver_2
xdrv_n3 0 trim_n3 vdd 0 trim_driver_4
xdrv_n4 0 trim_n4 vdd 0 trim_driver_8

* the SR latch's matched input inverters as load
xset_n set outn 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xset_p set outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_n rst outp 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_p rst outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.tran 5p 20n
* inp above inn pulls outn low; a wrong decision leaves the measured output high and the measure fails
.meas tran t_one trig v(sae) val={vdd/2} rise=1 targ v(outn) val={vdd/2} fall=1
.meas tran t_zero trig v(sae) val={vdd/2} rise=2 targ v(outp) val={vdd/2} fall=1
.meas tran t_decision_ns param='max(t_one, t_zero)*1e9'
.end
