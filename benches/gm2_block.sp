Gm2 block: transconductance, linearity and supply current
.include design/gm2.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
ibias_n vdd_bias vbn 0.5u
xbias_n vbn vbn 0 0 sg13_lv_nmos w=1u l=5u
ibias_p vbp 0 0.5u
xbias_p vbp vbp vdd_bias vdd_bias sg13_lv_pmos w=5u l=5u

* DUT AS A RESISTOR
* inn is tied to out as in the preamplifier, and out is held by vout
vreference inp 0 0.48
vout out 0 0.48
xdut inp out out vbn vbp vdd 0 gm2

.control
set num_threads=1
save out i(vout) i(vsupply)

* OPERATING POINT
op
let idd_ua = -i(vsupply) * 1e6
if idd_ua <= 0
  echo "error: no supply current"
  quit 1
end
echo "idd_ua = $&idd_ua"

* SWEEP OF OUT OVER VREF +-0.1 V
dc vout 0.37 0.59 0.0025
let iout = i(vout)
let vo = v(out)
let gm = -deriv(iout)
let dv = vo - 0.48
let gm2_s = -1
let gm2_low_s = -1
let gm2_high_s = -1
let i_zero = 1
meas dc gm2_s find gm at=0.48
meas dc gm2_low_s find gm at=0.38
meas dc gm2_high_s find gm at=0.58
meas dc i_zero find iout at=0.48
if gm2_s <= 0 or gm2_low_s <= 0 or gm2_high_s <= 0 or abs(i_zero) >= 1
  echo "error: Gm2 measurement failed"
  quit 1
end

* LINEARITY
* The current at out = inp is taken off first, because an offset moves out and does not distort.
let inside = (vo gt 0.3799) * (vo lt 0.5801)
let deviation = abs(iout - i_zero + gm2_s * dv) * inside
let linearity_pct = vecmax(deviation) / (gm2_s * 0.1) * 100

let gm2_us = gm2_s * 1e6
let gm2_low_us = gm2_low_s * 1e6
let gm2_high_us = gm2_high_s * 1e6
echo "gm2_us = $&gm2_us"
echo "gm2_low_us = $&gm2_low_us"
echo "gm2_high_us = $&gm2_high_us"
echo "linearity_pct = $&linearity_pct"
.endc
.end
