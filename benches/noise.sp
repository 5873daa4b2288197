Letvo sense amplifier input-referred noise, an estimate from .noise on the linearized input phase
.include ../spice/sense_amp.spice
.include ../spice/sr_latch.spice

* The input phase is linearized by holding sense enable where the integration nodes sit balanced at 0.7 vdd: the
* tail conducts, the pair is saturated and the reset devices load both sides. The noise is taken across the integration
* nodes and referred to the input. ngspice has no periodic noise analysis, so this is an estimate: the reset
* devices add noise that the real integration phase doesn't have, and the band runs from 100 Hz to 1/(2 t_int)
* with t_int = 100 ps, the integration time seen in the decision bench.
vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}
vsae sae 0 0
vcm cm 0 {vdd}
vin inp cm dc 0 ac 1
rinn inn cm 1
vlow low 0 0
xtrim trim low vbench 0 sg13g2_buf_1
xsense inp inn sae outp outn trim trim trim trim trim trim trim trim trim trim vdd 0 sense_amp
xlatch outp outn q vdd 0 sr_latch

.control
dc vsae 0.2 1.0 0.002
let target = 0.7 * v(vdd)[0]
meas dc sae_bias when v(xsense.x1)=target fall=1
alter vsae dc = sae_bias
noise v(xsense.x1,xsense.x2) vin dec 20 100 5G
setplot noise1
let density = real(inoise_spectrum)
let hertz = real(frequency)
let points = length(hertz)
let power = 0
let index = 0
while index < points - 1
  let power = power + 0.5 * (density[index]^2 + density[index + 1]^2) * (hertz[index + 1] - hertz[index])
  let index = index + 1
end
let input_noise_mv = sqrt(power) * 1000
echo input_noise_mv = $&input_noise_mv
let white = density[points - 1]
let index = 0
let flicker_corner_hz = 0
while index < points
  if density[index] < sqrt(2) * white
    let flicker_corner_hz = hertz[index]
    break
  end
  let index = index + 1
end
echo flicker_corner_hz = $&flicker_corner_hz
let white_nv = white * 1e9
echo white_noise_nv_per_rthz = $&white_nv
.endc
.end
