Malbiq mains test in transient about an offset operating point
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15 method=gear reltol=1e-4

* GENERATOR
* 10 V rms at 50 Hz through 200 pF to the floating body, as the fixture's cbody with 0.8886 uA peak in
* parallel (Norton), as in benches/mains.sp.
igenerator 0 body dc 0 sin(0 888.6n 50)

.control
set num_threads=1
save out body vcm vbias_offset#branch xdut.xdriver.drive_p xdut.xdriver.drive_n
op

* DIFFERENTIAL GAIN
* Only the inp lead keeps 51 kOhm with 47 nF, and the inn lead is direct.
alter rn = 1m
ac lin 1 50 50
let differential = mag(v(out))
if differential = 0
  echo "error: no differential gain at 50 Hz"
  quit 1
end
set differential_gain = "$&differential"
echo "$differential_gain" > mains_gain.txt
destroy all

* GENERATOR ON
* 300 ms from the operating point, of which the last 10 periods are read. A 20 us step limit keeps
* 1,000 points a period.
tran 20u 300m 0 20u
if time[length(time) - 1] < 0.2999
  echo "error: the mains run stopped early"
  quit 1
end
wrdata mains_wave.txt v(out) v(body) v(vcm) i(vbias_offset) v(xdut.xdriver.drive_p) v(xdut.xdriver.drive_n)
destroy all

* REST CASE
* The same run with the generator off, so that the drift of a long transient reads apart from the mains.
alter @igenerator[sin] = [ 0 0 50 ]
tran 20u 300m 0 20u
if time[length(time) - 1] < 0.2999
  echo "error: the rest run stopped early"
  quit 1
end
wrdata mains_rest.txt v(out) v(body) v(vcm) i(vbias_offset) v(xdut.xdriver.drive_p) v(xdut.xdriver.drive_n)
echo "mains_gain = $differential_gain"
.endc
.end
