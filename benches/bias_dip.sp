Malbiq bias reference recovery from a supply dip
.param tdip=300u
.csparam tdip={tdip}
.include design/bias.spice

* SUPPLY DIP
* 2 us ramp, then 10 us at 0.6 V with 1 us edges
vsupply vdd 0 pwl(0 0 2u {vdd} {tdip} {vdd} {tdip+1u} 0.6 {tdip+11u} 0.6 {tdip+12u} {vdd})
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
let tstop = tdip + 600u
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
* measured from the end of the dip
let t90 = tdip + 12u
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
let dip_settle_us = settle * 1e6
let iend_ua = iend * 1e6
echo "dip_settle_us = $&dip_settle_us"
echo "iend_ua = $&iend_ua"
quit 0
.endc
.end
