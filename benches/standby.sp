Letvo column standby current: precharged, amplifier off, clock stopped
.include ../spice/bitcell.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/sr_latch.spice
.include ../spice/column_ctrl.spice
.include ../spice/letvo_cal.spice
.include ../spice/letvo_column.spice
.options method=gear reltol=1e-4

* supplies: the column alone on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* Clock stopped high, so the en latch is transparent and holds no earlier read's enable, reset held, every other
* input low, all through kit drivers. Reset holds cal_busy high, which leaves the mux on column a while clk is high.
vlow low 0 0
vhigh high 0 {vdd}
xclk_drv clk high vbench 0 sg13g2_buf_4
xrst_drv rst_n low vbench 0 sg13g2_buf_2
xen_drv en low vbench 0 sg13g2_buf_2
xwe_drv we low vbench 0 sg13g2_buf_2
xdin_drv din low vbench 0 sg13g2_buf_2
xsel_drv sel low vbench 0 sg13g2_buf_2
xwl_drv0 wl0 low vbench 0 sg13g2_buf_2
xwl_drv1 wl1 low vbench 0 sg13g2_buf_2
xwl_drv2 wl2 low vbench 0 sg13g2_buf_2
xwl_drv3 wl3 low vbench 0 sg13g2_buf_2
xwl_drv4 wl4 low vbench 0 sg13g2_buf_2
xwl_drv5 wl5 low vbench 0 sg13g2_buf_2
xwl_drv6 wl6 low vbench 0 sg13g2_buf_2
xwl_drv7 wl7 low vbench 0 sg13g2_buf_2
xwl_drv8 wl8 low vbench 0 sg13g2_buf_2
xwl_drv9 wl9 low vbench 0 sg13g2_buf_2
xwl_drv10 wl10 low vbench 0 sg13g2_buf_2
xwl_drv11 wl11 low vbench 0 sg13g2_buf_2
xwl_drv12 wl12 low vbench 0 sg13g2_buf_2
xwl_drv13 wl13 low vbench 0 sg13g2_buf_2
xwl_drv14 wl14 low vbench 0 sg13g2_buf_2
xwl_drv15 wl15 low vbench 0 sg13g2_buf_2

xcolumn clk rst_n en we din sel wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dout cal_busy vdd 0 letvo_column
xdout_load dout_next dout vbench 0 sg13g2_inv_1
xbusy_load busy_next cal_busy vbench 0 sg13g2_inv_1

* latches start in a known state: checkerboard in the cells, 0 in the output latch
.include standby_state.inc
.ic v(xcolumn.q)=0 v(xcolumn.xlatch.qb)={vdd}

* the current is taken late, once the precharged nodes and the leakage paths have settled
.tran 100p 400n
.meas tran column_current avg i(vcolumn) from=300n to=400n
.meas tran standby_current_na param='-column_current*1e9'
.save i(vcolumn)
.end
