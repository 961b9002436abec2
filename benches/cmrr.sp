Malbiq common-mode rejection at 50 Hz about an offset operating point
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

.control
set num_threads=1
save out
op
ac lin 1 50 50
let differential = mag(v(out))
set differential_gain = "$&differential"
destroy all
alter vsignal_p ac = 0
alter vsignal_n ac = 0
alter vcommon ac = 1
ac lin 1 50 50
let common = mag(v(out))
if common = 0
  echo "error: no common-mode output"
  quit 1
end
let cmrr_db = 20 * log10($differential_gain / common)
echo "cmrr_db = $&cmrr_db"
.endc
.end
