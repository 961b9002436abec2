Malbiq mains test at 50 Hz about an offset operating point, referred to the input
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

* GENERATOR
* 10 V rms at 50 Hz through 200 pF to the body, which has no other path to earth. Because the generator
* is an AC ground, the pair is the fixture's cbody with the generator's current in parallel (Norton),
* 0.8886 uA peak.
igenerator 0 body dc 0 ac 0

.control
set num_threads=1
save out body inp inn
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
destroy all

* GENERATOR ON THE BODY
alter vsignal_p ac = 0
alter vsignal_n ac = 0
alter igenerator ac = 888.6n
ac lin 1 50 50
let common = mag(v(out))
let body_pp = 2e3 * mag(v(body))
if common = 0
  echo "error: no output from the generator"
  quit 1
end
let mains_uvpp = 2e6 * common / $differential_gain
echo "mains_body_mvpp = $&body_pp"
echo "mains_uvpp = $&mains_uvpp"
.endc
.end
