Letvo trim weights: offset at single-bit codes and full scale through precharge and mux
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
* Every operating point here ends in gmin stepping, so the plain iterations that fail first are skipped. At tt
* that took the run from 96 to 88 s with every trip point unchanged.
option noinit noopiter
save v(outp) v(outn)

* bisection of the trip point at single-bit codes and full scale, p side positive
* Code zero is common to both sides and is found once. The window of +-160 mV holds full scale at ff_hot (about 62 mV)
* beyond the systematic offset (about 5 mV), and also a staircase that a wiring slip has moved off zero (a bank bit on
* the wrong node put code zero at -65 mV at tt).
let is_n = 0
foreach side p n
  foreach bit 0 1 2 3 4
    alter vtp{$bit} dc = 0
    alter vtn{$bit} dc = 0
  end

  foreach code 0 1 2 4 8 16 31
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

      * Twelve halvings leave 0.08 mV. An end of the window that never moved means the trip point is outside it.
      let edge = 0.16
      let low = -edge
      let high = edge
      let trial = 0
      while trial lt 12
        let split = (low + high) / 2
        let bl = supply - (abs(split) - split) / 2
        let blb = supply - (abs(split) + split) / 2
        alter vbl dc = $&bl
        alter vblb dc = $&blb
        * Steps are kept to 50 ps, because at sf_cold a split a few uV from the trip point held the amplifier until
        * 1.5 ns and took off within one 100 ps step, after which no shorter step converged and the transient stopped.
        tran 10p 2.2n 0 50p
        meas tran outp_end find v(outp) at=2.1n
        meas tran outn_end find v(outn) at=2.1n
        let resolved = abs(outp_end - outn_end) gt 0.5 * supply
        let one = outp_end gt outn_end
        set one = $&one
        set resolved = $&resolved
        destroy all
        if $resolved = 0
          echo trim_weights: no decision at code $side$code split $&split
        end
        if $one
          let high = split
        else
          let low = split
        end
        let trial = trial + 1
      end
      let outside = (low le -0.999 * edge) + (high ge 0.999 * edge)
      if outside
        echo trim_weights: the trip point at code $side$code is outside the window
      else
        let offset_{$side}{$code} = (low + high) / 2 * 1e3
        let shown = offset_{$side}{$code}
        echo offset_{$side}{$code}_mv = $&shown
      end
    end
  end
  let is_n = 1
end
let offset_n0 = offset_p0

* single-bit weights against the model's binary ones, 2^k units of a 16th of the largest bit
* Full scale moves the offset by about 6% more than its bits do one at a time, because each set bit unloads its node
* and so raises the others' share. That excess is printed apart.
* Weights are signed in the direction that the logic expects of each side, p bits pulling the trip point down, so a
* bit on the wrong node shows as a weight of the wrong sign.
let sense_p = 1
let sense_n = -1
let error_max = 0
foreach side p n
  let total = 0
  foreach bit 0 1 2 3 4
    let units = 2 ^ $bit
    let weight_{$bit} = (offset_{$side}0 - offset_{$side}{$&units}) * sense_{$side}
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
.endc
.end
