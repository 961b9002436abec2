Malbiq power-up from 10 us and 10 ms supply ramps
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.include benches/pace.inc
.option gmin=1e-15 method=gear reltol=1e-4

* RAMPED SUPPLY
* The preamplifier has a supply of its own that starts at 0 V, so the operating point at the
* start of each run is the unpowered one
vramp vdd_ramp 0 pwl(0 0 10u {vdd})
rramp vdd_ramp vdd_dut 1
xdut inp inn vcm vref out vdd_dut 0 preamp

.control
set num_threads=1
save out vref xdut.vf vdd_dut vdd_source
op
let supply = v(vdd_source)
set supply = "$&supply"
echo "supply_v = $supply"

* FAST RAMP
* The power-up time is the last time that out comes back within vref +- 0.1 V
tran 10u 600m 0 200u
let deviation = abs(v(out) - v(vref))
if time[length(time) - 1] < 0.599
  echo "error: the 10 us ramp run stopped early"
  quit 1
end
if deviation[length(deviation) - 1] > 0.1
  echo "error: out is outside its swing at the end of the 10 us ramp run"
  quit 1
end
let fast_end = -1
meas tran fast_end when deviation=0.1 cross=last
if fast_end <= 0
  echo "error: out never left its swing in the 10 us ramp run"
  quit 1
end
set powerup_fast = "$&fast_end"
wrdata powerup_fast.txt v(out) v(xdut.vf) v(vdd_dut)

* SLOW RAMP
alter @vramp[pwl] = [ 0 0 10m $supply ]
tran 10u 600m 0 200u
let deviation = abs(v(out) - v(vref))
if time[length(time) - 1] < 0.599
  echo "error: the 10 ms ramp run stopped early"
  quit 1
end
if deviation[length(deviation) - 1] > 0.1
  echo "error: out is outside its swing at the end of the 10 ms ramp run"
  quit 1
end
let slow_end = -1
meas tran slow_end when deviation=0.1 cross=last
if slow_end <= 0
  echo "error: out never left its swing in the 10 ms ramp run"
  quit 1
end
set powerup_slow = "$&slow_end"
wrdata powerup_slow.txt v(out) v(xdut.vf) v(vdd_dut)

* REST RUN
* The same run with the supply up from the start, so that the numerical drift of the record reads on
* its own. The operating point is then the powered one.
alter @vramp[pwl] = [ 0 $supply 10m $supply ]
tran 10u 600m 0 200u
if time[length(time) - 1] < 0.599
  echo "error: the rest run stopped early"
  quit 1
end
let out_start = v(out)[0]
if abs(out_start - v(vref)[0]) > 0.1
  echo "error: the rest run did not start at the operating point"
  quit 1
end
let rest_drift = 1e3 * (v(out)[length(time) - 1] - out_start)
set powerup_rest_drift = "$&rest_drift"
wrdata powerup_rest.txt v(out) v(xdut.vf) v(vdd_dut)
* Vectors of the first run are gone once the second one starts, so the figures travel in variables
echo "powerup_fast_s = $powerup_fast"
echo "powerup_slow_s = $powerup_slow"
echo "powerup_rest_drift_mv = $powerup_rest_drift"
.endc
.end
