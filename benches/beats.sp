Malbiq baseline shift after a QRS-like beat on one electrode
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15 method=trapezoidal reltol=1e-4

.control
set num_threads=1
save out source_p source_n
op

* GAIN AND LOWER EDGE
* The same sweep and reading as benches/ac.sp, so f_low is the ac bench's figure at this corner
ac dec 40 0.01 1meg
let gain = vdb(out)
let gain_db = -999
let f_low_hz = -999
meas ac gain_db max gain
let edge = gain_db - 3
meas ac f_low_hz when gain=edge cross=1
if gain_db = -999 | f_low_hz = -999
  echo "error: gain or lower edge not found"
  quit 1
end
let gain_vv = 10^(gain_db / 20)
echo "$&gain_vv $&f_low_hz" > beats_ac.txt
echo "gain_db = $&gain_db"
echo "f_low_hz = $&f_low_hz"
destroy all

* BEAT
* An 80 ms triangle on the inp electrode from the start, whose peak is the point label (0 for the
* rest run). The rest run keeps the same breakpoints, so that both runs take the same steps near them.
alter @vstep_p[pwl] = [ 0 0 40m {label} 80m 0 ]
tran 10u 600m 0 100u
if time[length(time) - 1] < 0.599
  echo "error: the run with a beat of {label} stopped early"
  quit 1
end
wrdata beats_{label}.txt v(out) v(source_p,source_n)
let out_end = v(out)[length(time) - 1]
echo "out_end_v = $&out_end"
.endc
.end
