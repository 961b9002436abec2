Malbiq recovery from a 50 mV electrode step
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.include benches/pace.inc
.param step_size=50m step_time=1m
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save out vref xdut.vf

* STEP UP
* The recovery time runs from the step to the last time that out comes back within vref +- 0.1 V
tran 10u 600m 0 200u
let deviation = abs(v(out) - v(vref))
if time[length(time) - 1] < 0.599
  echo "error: the run with the step up stopped early"
  quit 1
end
if vecmax(deviation) < 0.1
  echo "error: the step up did not take out outside its swing"
  quit 1
end
if deviation[length(deviation) - 1] > 0.1
  echo "error: out is outside its swing at the end of the run with the step up"
  quit 1
end
let step_end = -1
meas tran step_end when deviation=0.1 cross=last
if step_end <= 1m
  echo "error: no recovery time after the step up"
  quit 1
end
let step_up_s = step_end - 1m
set step_up = "$&step_up_s"
wrdata step_up.txt v(out) v(xdut.vf)

* STEP DOWN
alter @vstep_p[pwl] = [ 0 0 1m 0 1.001m -50m ]
tran 10u 600m 0 200u
let deviation = abs(v(out) - v(vref))
if time[length(time) - 1] < 0.599
  echo "error: the run with the step down stopped early"
  quit 1
end
if vecmax(deviation) < 0.1
  echo "error: the step down did not take out outside its swing"
  quit 1
end
if deviation[length(deviation) - 1] > 0.1
  echo "error: out is outside its swing at the end of the run with the step down"
  quit 1
end
let step_end = -1
meas tran step_end when deviation=0.1 cross=last
if step_end <= 1m
  echo "error: no recovery time after the step down"
  quit 1
end
let step_down_s = step_end - 1m
set step_down = "$&step_down_s"
wrdata step_down.txt v(out) v(xdut.vf)

* REST RUN
* The same run without the step, so that the numerical drift of the record reads on its own
alter @vstep_p[pwl] = [ 0 0 1m 0 1.001m 0 ]
tran 10u 600m 0 200u
if time[length(time) - 1] < 0.599
  echo "error: the rest run stopped early"
  quit 1
end
let rest_drift = 1e3 * (v(out)[length(time) - 1] - v(out)[0])
set step_rest_drift = "$&rest_drift"
wrdata step_rest.txt v(out) v(xdut.vf)
* Vectors of the first run are gone once the second one starts, so the figures travel in variables
echo "step_up_s = $step_up"
echo "step_down_s = $step_down"
echo "step_rest_drift_mv = $step_rest_drift"
.endc
.end
