Letvo trim staircase: offset against trim code through precharge and mux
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
vclk_src clk_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
xclk clk clk_src vbench 0 sg13g2_buf_2
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xen en hi_src vbench 0 sg13g2_buf_1
xwe we lo_src vbench 0 sg13g2_buf_1
xsel sel lo_src vbench 0 sg13g2_buf_1
xcal cal_busy lo_src vbench 0 sg13g2_buf_1
xdin din lo_src vbench 0 sg13g2_buf_1

* trim code through the line drivers of code_hold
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

* split on column a through 20k, one bitline at the precharge level and the other lowered
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rsplit_p bl_src bl_a 20k
rsplit_n blb_src blb_a 20k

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
option noinit
save v(outp) v(outn)

* bisection of the trip point for each code, p side positive
foreach side p n
  foreach bit 0 1 2 3 4
    alter vtp{$bit} dc = 0
    alter vtn{$bit} dc = 0
  end

  foreach code 0 1 2 3 4 7 8 15 16 31
    let c = $code
    let bit0 = c - 2 * floor(c / 2)
    let bit1 = floor(c / 2) - 2 * floor(c / 4)
    let bit2 = floor(c / 4) - 2 * floor(c / 8)
    let bit3 = floor(c / 8) - 2 * floor(c / 16)
    let bit4 = floor(c / 16)
    let level0 = bit0 * supply
    let level1 = bit1 * supply
    let level2 = bit2 * supply
    let level3 = bit3 * supply
    let level4 = bit4 * supply
    alter vt{$side}0 dc = $&level0
    alter vt{$side}1 dc = $&level1
    alter vt{$side}2 dc = $&level2
    alter vt{$side}3 dc = $&level3
    alter vt{$side}4 dc = $&level4

    * One window for every code: +-150 mV holds the full range at ff_hot (about 72 mV) and also a staircase
    * that a wiring slip has moved off zero. A window that followed the code put such a code 0 outside it, and
    * the bench then printed no step at all.
    let high = 0.15
    let low = -high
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
      alter vbl dc = $&bl
      alter vblb dc = $&blb
      * A 100 ps largest step halves the run against the default of 10 ps: at tt and ff_hot every step and the
      * range came out within 0.02 and 0.3 mV of it.
      tran 10p 2.2n 0 100p
      meas tran outp_end find v(outp) at=2.1n
      meas tran outn_end find v(outn) at=2.1n
      let resolved = abs(outp_end - outn_end) gt 0.5 * supply
      let one = outp_end gt outn_end
      set one = $&one
      set resolved = $&resolved
      destroy all
      if $resolved = 0
        echo trim: no decision at code $side$code split $&split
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

      * to 0.05 mV, and no further than 24 trials
      let width = high - low
      let open = (trial lt 2) + (width gt 5e-5)
      let outside = (trial eq 2) * (ends lt 2)
      let searching = (open gt 0) * (trial lt 24) * (1 - outside)
    end
    if ends = 2
      let offset_{$side}{$code} = (low + high) / 2 * 1e3
      let shown = offset_{$side}{$code}
      echo offset_{$side}{$code}_mv = $&shown
    else
      echo trim: the trip point at code $side$code is outside the window
    end
  end
end

* steps between neighbouring codes, in the p side's direction on both sides
* A side that moves the wrong way, or the n side moving with the p side, shows as a negative step.
let direction = 2 * (offset_p31 gt offset_p0) - 1
let step_min = 1e3
let step_max = -1e3
let sense_p = direction
let sense_n = -direction
foreach side p n
  let sense = sense_{$side}
  set lower = 0
  foreach upper 1 2 3 4 7 8 15 16 31
    let step = (offset_{$side}{$upper} - offset_{$side}{$lower}) / ($upper - $lower) * sense
    let step_min = min(step_min, step)
    let step_max = max(step_max, step)
    set lower = $upper
  end
end
let trim_step = (abs(offset_p31 - offset_p0) + abs(offset_n31 - offset_n0)) / 62
let trim_range = min(abs(offset_p31 - offset_p0), abs(offset_n31 - offset_n0))
echo trim_step_mv = $&trim_step
echo trim_step_min_mv = $&step_min
echo trim_step_max_mv = $&step_max
echo trim_range_mv = $&trim_range
rusage cputime
.endc
.end
