Malbiq harmonic distortion over the input range at 600 Hz
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save out source_p source_n xdut.vf

* AMPLITUDE
* The point label is the peak on each electrode (1m gives 4 mVpp between them). The inn side runs
* at a phase of 180 degrees, because a negative value in an alter vector reads as a subtraction.
alter @vsignal_p[sin] = [ 0 {label} 600 0 0 0 ]
alter @vsignal_n[sin] = [ 0 {label} 600 0 0 180 ]

* six periods from the operating point; spectrum.py reads the last four
tran 2u 10m 0 2u
if time[length(time) - 1] < 9.999m
  echo "error: the run at {label} on each electrode stopped early"
  quit 1
end
wrdata thd_{label}.txt v(out) v(source_p,source_n)
let vf_start = v(xdut.vf)[0]
echo "vf = $&vf_start"
.endc
.end
