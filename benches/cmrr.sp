Malbiq common-mode rejection at 50 Hz about an offset operating point, with the bias-electrode loop closed and opened
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.option gmin=1e-15

* LOOP SWITCH FOR AC
* None of the elements changes the operating point. With 1 pH and 1 aF the bias-electrode loop is closed;
* with 1 GH and 1 F it is open at 50 Hz and the bias electrode is held at AC ground, which gives the
* intrinsic CMRR against vcm.
* cdriven holds the driver's output at AC ground too when the loop is open. Left free, it swings by hundreds
* of volts and couples back to the inputs through the driver's own capacitance (1.3% of the common mode at
* ff_hot with +50 mV in the bias electrode).
xdut inp inn vcm_driven vref out vdd 0 preamp
lswitch vcm_driven vcm 1e-12
cswitch vcm 0 1e-18
cdriven vcm_driven 0 1e-18

.control
set num_threads=1
save out bodyx vcm
op

* DIFFERENTIAL GAIN
ac lin 1 50 50
let differential = mag(v(out))
set differential_gain = "$&differential"
destroy all

* COMMON MODE, LOOP CLOSED
alter vsignal_p ac = 0
alter vsignal_n ac = 0
alter vcommon ac = 1
ac lin 1 50 50
let common = mag(v(out))
if common = 0
  echo "error: no common-mode output"
  quit 1
end
let cmrr_closed = 20 * log10($differential_gain / common)
set cmrr_closed_value = "$&cmrr_closed"
destroy all

* COMMON MODE AGAINST VCM, LOOP OPEN
alter lswitch = 1e9
alter cswitch = 1
alter cdriven = 1
ac lin 1 50 50
let applied = mag(v(bodyx) - v(vcm))
if applied < 0.99
  echo "error: the loop is not open, the common mode at the inputs is $&applied"
  quit 1
end
let common_open = mag(v(out))
if common_open = 0
  echo "error: no common-mode output with the loop open"
  quit 1
end
let cmrr_intrinsic_db = 20 * log10($differential_gain / common_open)
echo "cmrr_db = $cmrr_closed_value"
echo "cmrr_intrinsic_db = $&cmrr_intrinsic_db"
.endc
.end
