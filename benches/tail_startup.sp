Malbiq Gm1 tail start-up from a supply ramp
.param tramp=2u
.csparam tramp={tramp}
.include design/bias.spice
.include design/gm1_replica.spice

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
xbias vbn vbp vdd 0 bias
xreplica vtail vb1 vcp vcn vbl vbn vbp vdd 0 gm1_replica

* GM1 TAIL
* The tail device of Gm1 with its drain one VSD below vdd, as at the tt operating point. Its current is
* the measured one, because the replica's set cell can also rest with no current.
vdrain_tail vdd drain_tail dc 0.086
xtail drain_tail vtail vdd vdd sg13_lv_pmos w=1920u l=10u ng=192

* LINE LOADS
* Gate loads of the Gm1 devices on each line, by hand from their gate areas at 6 to 7 fF/um2 (gm/ID tables).
cload_vb1 vb1 0 280p
cload_vcp vcp 0 22p
cload_vcn vcn 0 22p
cload_vbl vbl vdd 3p

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd vtail @vdrain_tail[i]
let tstop = tramp + 600u
tran 0.1u $&tstop 0 0.2u uic

let itail = -@vdrain_tail[i]
let tend = time[length(time) - 1]
if tend < tstop * 0.999
  echo "error: transient stopped early"
  quit 1
end

* END VALUE
let tfrom = tstop - 20u
let iend = -1
meas tran iend avg itail from=$&tfrom to=$&tstop
* a tail still below half its design current at the end has not started within the
* record: its settling time is then at least the record after the ramp's 90% point,
* which is what it prints, far above the row's limit
if iend < 18u
  let settle_us = (tstop - 0.9 * tramp) * 1e6
  let iend_ua = iend * 1e6
  echo "settle_us = $&settle_us"
  echo "iend_ua = $&iend_ua"
  quit 0
end

* SETTLING
let t90 = 0.9 * tramp
let band = 0.02 * iend
let deviation = abs(itail - iend)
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
