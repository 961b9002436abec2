Malbiq supply rejection at 50 Hz and 1 kHz about an offset operating point, referred to the input
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

.control
set num_threads=1
save out
op

* DIFFERENTIAL GAIN
ac lin 1 50 50
let differential = mag(v(out))
set differential_50hz = "$&differential"
destroy all
ac lin 1 1k 1k
let differential = mag(v(out))
set differential_1khz = "$&differential"
destroy all

* SUPPLY GAIN
* Only vsupply carries AC here. The next stage's supply and the reference stay quiet, so the figure is
* that of the preamplifier alone.
alter vsignal_p ac = 0
alter vsignal_n ac = 0
alter vsupply ac = 1
ac lin 1 50 50
let supply = mag(v(out))
if supply = 0
  echo "error: no supply gain at 50 Hz"
  quit 1
end
let rejection = 20 * log10($differential_50hz / supply)
set psrr_50hz_value = "$&rejection"
destroy all
ac lin 1 1k 1k
let supply = mag(v(out))
if supply = 0
  echo "error: no supply gain at 1 kHz"
  quit 1
end
let psrr_1khz_db = 20 * log10($differential_1khz / supply)
echo "psrr_50hz_db = $psrr_50hz_value"
echo "psrr_1khz_db = $&psrr_1khz_db"
.endc
.end
