Malbiq harmonic distortion at 2 mVpp and 600 Hz
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0.5m amplitude_n=-0.5m frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save out source_p source_n xdut.vf
* six periods from the operating point; the post script reads the last four
tran 2u 10m 0 2u
wrdata thd_wave.txt v(out) v(source_p,source_n)
let vf_start = v(xdut.vf)[0]
echo "vf = $&vf_start"
.endc
.end
