Letvo trim staircase and weights: offset against trim code through precharge and mux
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
* Every operating point here ends in gmin stepping, so the plain iterations that fail first are skipped. That saved
* about 8% of the run at tt with every trip point unchanged.
option noinit noopiter
save v(outp) v(outn)

* end of a decision
* A transient is stopped once one output is above 90% of the supply and the other below 10%, from where the latch
* never turns back. Every figure came out unchanged at all five corners, and a run took 8 to 13% less time at tt and
* fs_hot. An undecided transient runs to 2.2 ns and is read at its last point.
let settled_high = 0.9 * supply
let settled_low = 0.1 * supply
stop when v(outp) gt $&settled_high when v(outn) lt $&settled_low
stop when v(outn) gt $&settled_high when v(outp) lt $&settled_low

* bisection grid
* The window of +-160 mV holds full scale at ff_hot (about 62 mV) beyond the systematic offset (about 5 mV), and also a
* staircase that a wiring slip has moved off zero (a bank bit on the wrong node put code zero at -65 mV at tt). A
* window that followed the code put such a code zero outside it, and the bench then printed no step at all. Twelve
* halvings leave cells of 0.078 mV.
let edge = 0.16
let cells = 4096
let cell = 2 * edge / cells
let found = vector(32) * 0
let found_p = found

* trip point for each code, p side positive
* Code zero is common to both sides and is found once.
let is_n = 0
foreach side p n
  foreach bit 0 1 2 3 4
    alter vtp{$bit} dc = 0
    alter vtn{$bit} dc = 0
  end
  set last = 0

  foreach code 0 1 2 3 4 7 8 15 16 31
    let wanted = (1 - is_n) + ($code gt 0)
    if wanted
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

      * starting interval
      * Code zero and the p side's first code search the whole window. Every later code starts from the smallest
      * aligned interval of the grid that holds its predicted trip point with a quarter of the predicted shift, and
      * at least 2 mV, to spare. The prediction scales the last code found on that side, or mirrors the p side for the
      * n side's first code. A bisection passes through every aligned interval that holds the trip point, so the
      * search ends in the same cell as one over the whole window.
      let predicted = 0
      if found[$last] * ($last gt 0)
        let predicted = 1
        let guess = offset_{$side}0 + (offset_{$side}{$last} - offset_{$side}0) * $code / $last
      end
      if is_n * ($last eq 0) * found_p[0] * found_p[$code]
        let predicted = 1
        let guess = 2 * offset_p0 - offset_p{$code}
      end
      let start_low = 0
      let start_high = cells
      if predicted
        let margin = max(abs(guess - offset_{$side}0) / 4, 2)
        let bottom = floor((guess - margin) / 1e3 / cell + cells / 2)
        let bottom = min(max(bottom, 0), cells - 1)
        let top = ceil((guess + margin) / 1e3 / cell + cells / 2)
        let top = max(min(top, cells), bottom + 1)
        let size = 1
        let start_low = bottom
        let wider = (start_low + size) lt top
        while wider
          let size = 2 * size
          let start_low = floor(bottom / size) * size
          let wider = (start_low + size) lt top
        end
        let start_high = start_low + size
      end

      * bisection on grid indices
      * A search that ends against an edge of its starting interval that never moved may have missed the trip point,
      * so that code is searched again over the whole window.
      let searching = 1
      while searching
        let low = start_low
        let high = start_high
        let open = (high - low) gt 1
        while open
          let middle = (low + high) / 2
          let split = middle * cell - edge
          let bl = supply - (abs(split) - split) / 2
          let blb = supply - (abs(split) + split) / 2
          alter vbl dc = $&bl
          alter vblb dc = $&blb
          * Steps are kept to 50 ps, because at sf_cold a split a few uV from the trip point held the amplifier until
          * 1.5 ns and took off within one 100 ps step, after which no shorter step converged and the transient
          * stopped.
          tran 10p 2.2n 0 50p
          * a stop met at the last point of a run stays pending and ends the next run at its start
          if length(time) lt 2
            destroy all
            tran 10p 2.2n 0 50p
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
            echo trim: no decision at code $side$code split $&split
          end
          if $one
            let high = middle
          else
            let low = middle
          end
          let open = (high - low) gt 1
        end
        let stuck = (low eq start_low) * (start_low gt 0) + (high eq start_high) * (start_high lt cells)
        if stuck
          echo trim: code $side$code left its starting interval and is searched over the whole window
          let start_low = 0
          let start_high = cells
        else
          let searching = 0
        end
      end

      * an end of the window that never moved means the trip point is outside it
      let outside = (low eq 0) + (high eq cells)
      if outside
        echo trim: the trip point at code $side$code is outside the window
      else
        let offset_{$side}{$code} = ((low + high) / 2 * cell - edge) * 1e3
        let found[$code] = 1
        set last = $code
        let shown = offset_{$side}{$code}
        echo offset_{$side}{$code}_mv = $&shown
      end
    end
  end

  if is_n = 0
    let found_p = found
    let found = vector(32) * 0
    let found[0] = found_p[0]
    if found_p[0]
      let offset_n0 = offset_p0
      echo offset_n0_mv = $&offset_n0
    end
  end
  let is_n = 1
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

* single-bit weights against the model's binary ones, 2^k units of a 16th of the largest bit
* Full scale moves the offset by about 6% more than its bits do one at a time, because each set bit unloads its node
* and so raises the others' share. That excess is printed apart.
* Weights are signed in the direction that the logic expects of each side, p bits pulling the trip point down, so a
* bit on the wrong node shows as a weight of the wrong sign.
let weight_sense_p = 1
let weight_sense_n = -1
let error_max = 0
foreach side p n
  let total = 0
  foreach bit 0 1 2 3 4
    let units = 2 ^ $bit
    let weight_{$bit} = (offset_{$side}0 - offset_{$side}{$&units}) * weight_sense_{$side}
    let shown = weight_{$bit}
    echo trim_weight_{$side}{$bit}_mv = $&shown
    let total = total + weight_{$bit}
  end
  let unit = weight_4 / 16
  let full = abs(offset_{$side}31 - offset_{$side}0)
  let excess = (full - total) / unit
  echo trim_unit_{$side}_mv = $&unit
  echo trim_full_excess_{$side}_steps = $&excess
  foreach bit 0 1 2 3
    let units = 2 ^ $bit
    let error_max = max(error_max, abs(weight_{$bit} - units * unit) / abs(unit))
  end
end
echo model_weight_error_steps = $&error_max
rusage cputime
.endc
.end
