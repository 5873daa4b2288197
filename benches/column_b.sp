Letvo column B shift: trip point through column B against column A at code zero, on one mismatch sample
.include ../spice/column_ctrl.spice
.include ../spice/precharge.spice
.include ../spice/colmux.spice
.include ../spice/write_driver.spice
.include ../spice/sense_amp.spice
.include ../spice/code_hold.spice
.include ../spice/sr_latch.spice
.options method=gear reltol=1e-4

* supplies: the read path and the trim line drivers on vcolumn, the bench drivers on vbench
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* One decision a transient. The clock starts high, so the operating point has the amplifier in reset, the
* precharge off and the split settled on the data lines; the fall then fires the amplifier as in a read.
vclk_src clk_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xclk clk clk_src vbench 0 sg13g2_buf_2
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xen en hi_src vbench 0 sg13g2_buf_1
xwe we lo_src vbench 0 sg13g2_buf_1
vsel sel_src 0 0
xsel sel sel_src vbench 0 sg13g2_buf_1
xcal cal_busy lo_src vbench 0 sg13g2_buf_1
xdin din lo_src vbench 0 sg13g2_buf_1

* trim code zero through the line drivers of code_hold
vtp0 tp0_src 0 0
vtp1 tp1_src 0 0
vtp2 tp2_src 0 0
vtp3 tp3_src 0 0
vtp4 tp4_src 0 0
vtn0 tn0_src 0 0
vtn1 tn1_src 0 0
vtn2 tn2_src 0 0
vtn3 tn3_src 0 0
vtn4 tn4_src 0 0
xdrv_p0 tp0_src trim_p0 vdd 0 trim_driver_1
xdrv_p1 tp1_src trim_p1 vdd 0 trim_driver_1
xdrv_p2 tp2_src trim_p2 vdd 0 trim_driver_2
xdrv_p3 tp3_src trim_p3 vdd 0 trim_driver_4
xdrv_p4 tp4_src trim_p4 vdd 0 trim_driver_8
xdrv_n0 tn0_src trim_n0 vdd 0 trim_driver_1
xdrv_n1 tn1_src trim_n1 vdd 0 trim_driver_1
xdrv_n2 tn2_src trim_n2 vdd 0 trim_driver_2
xdrv_n3 tn3_src trim_n3 vdd 0 trim_driver_4
xdrv_n4 tn4_src trim_n4 vdd 0 trim_driver_8

* split through 20k on both columns, one bitline at the precharge level and the other lowered
vbl_a bl_a_src 0 {vdd}
vblb_a blb_a_src 0 {vdd}
vbl_b bl_b_src 0 {vdd}
vblb_b blb_b_src 0 {vdd}
rsplit_a bl_a_src bl_a 20k
rsplit_an blb_a_src blb_a 20k
rsplit_b bl_b_src bl_b 20k
rsplit_bn blb_b_src blb_b 20k

* read path as in the column, column b idle
xctrl clk en we sel cal_busy pre_n mux_a mux_a_n mux_b mux_b_n sae wen wen_n wl_en vdd 0 column_ctrl
xpre_a bl_a blb_a pre_n vdd precharge
xpre_b bl_b blb_b pre_n vdd precharge
xmux bl_a blb_a bl_b blb_b dl dlb mux_a mux_a_n mux_b mux_b_n vdd 0 colmux
xwrite dl dlb din wen wen_n vdd 0 write_driver
xsense dl dlb sae outp outn trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 vdd 0 sense_amp
xlatch outp outn q vdd 0 sr_latch
xq dout q vdd 0 sg13g2_buf_1
xw_bl_a bl_a 0 cparasitic c=8f
xw_blb_a blb_a 0 cparasitic c=8f
xw_bl_b bl_b 0 cparasitic c=8f
xw_blb_b blb_b 0 cparasitic c=8f
xw_dl dl 0 cparasitic c=5f
xw_dlb dlb 0 cparasitic c=5f
xw_sae sae 0 cparasitic c=2f
.ic v(q)=0 v(xlatch.qb)={vdd}

.control
let supply = @vcolumn[dc]
* Every operating point here ends in gmin stepping, so the plain iterations that fail first are skipped.
option noinit noopiter
save v(outp) v(outn)

* A decision transient stops once one output is above 90% of the supply and the other below 10%, from where the latch
* never turns back, and is read at its last point.
let settled_high = 0.9 * supply
let settled_low = 0.1 * supply
stop when v(outp) gt $&settled_high when v(outn) lt $&settled_low
stop when v(outn) gt $&settled_high when v(outp) lt $&settled_low

* Column A's trip point is found in a window that holds any offset before trim, column B's within 5 mV of it. The
* amplifier's own offset is common to both, so their difference is the mux's and precharge's.
let centre = 0
let half = 0.04
let second = 0
foreach column a b
  if second
    alter vsel dc = $&supply
    let half = 0.005
  end
  let high = centre + half
  let low = centre - half
  let trial = 0
  let ends = 0
  let searching = 1
  while searching
    let split = (low + high) / 2
    if trial = 0
      let split = low
    end
    if trial = 1
      let split = high
    end
    let bl = supply - (abs(split) - split) / 2
    let blb = supply - (abs(split) + split) / 2
    alter vbl_{$column} dc = $&bl
    alter vblb_{$column} dc = $&blb
    tran 10p 4n 0 100p
    * a stop met at the last point of a run stays pending and ends the next run at its start
    if length(time) lt 2
      destroy all
      tran 10p 4n 0 100p
    end
    let final = length(time) - 1
    let outp_end = v(outp)[final]
    let outn_end = v(outn)[final]
    let resolved = abs(outp_end - outn_end) gt 0.5 * supply
    let one = outp_end gt outn_end
    set one = $&one
    set resolved = $&resolved
    destroy all
    if $resolved = 0
      echo column_b: no decision on column $column at split $&split
    end
    if trial = 0
      let ends = ends + 1 - $one
    end
    if trial = 1
      let ends = ends + $one
    end
    if trial gt 1
      if $one
        let high = split
      else
        let low = split
      end
    end
    let trial = trial + 1
    let width = high - low
    let open = (trial lt 2) + (width gt 5e-5)
    let outside = (trial eq 2) * (ends lt 2)
    let searching = (open gt 0) * (trial lt 24) * (1 - outside)
  end

  * the split returns to zero on the column that was searched
  alter vbl_{$column} dc = $&supply
  alter vblb_{$column} dc = $&supply
  if ends = 2
    let trip_{$column} = (low + high) / 2 * 1e3
    let centre = (low + high) / 2
  else
    echo column_b: the trip point through column $column is outside its window
  end
  let second = 1
end
let offset_a = abs(trip_a)
let offset_b = abs(trip_b)
let shift = abs(trip_b - trip_a)
echo offset_a_mv = $&offset_a
echo offset_b_mv = $&offset_b
echo column_b_shift_mv = $&shift
rusage cputime
.endc
.end
