Malbiq bias reference start-up from a supply ramp
.param tramp=2u
.csparam tramp={tramp}
.include design/bias.spice

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xdut vbn vbp vdd 0 bias

* PREAMPLIFIER LOADS
* The Gm1 tail copy stands for about 40 pF of gate load on vbp, the other blocks for a few pF on vbn.
vdrain_tail drain_tail 0 0.6
xtail drain_tail vbp vdd vdd sg13_lv_pmos w=1170u l=5u ng=234
vdrain_copy drain_copy 0 0.6
xcopy drain_copy vbn 0 0 sg13_lv_nmos w=100u l=5u ng=100

* MEASURED UNIT
vdrain_unit drain_unit 0 0.6
xunit drain_unit vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd vbn vbp @vdrain_unit[i]
let tstop = tramp + 600u
tran 0.1u $&tstop 0 0.2u uic

let tend = time[length(time) - 1]
if tend < tstop * 0.999
  echo "error: transient stopped early"
  quit 1
end

* END VALUE
let tfrom = tstop - 20u
let iend = -1
meas tran iend avg @vdrain_unit[i] from=$&tfrom to=$&tstop
if iend < 0.25u
  echo "error: reference current stays below half its design current"
  quit 1
end

* SETTLING
let t90 = 0.9 * tramp
let band = 0.02 * iend
let deviation = abs(@vdrain_unit[i] - iend)
let tlast = -1
meas tran tlast when deviation=$&band cross=last
let dev90 = -1
meas tran dev90 find deviation at=$&t90
if tlast < 0
  if dev90 < 0 or dev90 > band
    echo "error: settling time not found"
    quit 1
  end
  let tlast = t90
end
let settle = tlast - t90
if settle < 0
  let settle = 0
end
let settle_us = settle * 1e6
let iend_ua = iend * 1e6
echo "settle_us = $&settle_us"
echo "iend_ua = $&iend_ua"
quit 0
.endc
.end
