Malbiq midband gain and band edges with the extracted Gm1 core
* Gm1 comes from the layout through the sign-off netlist, so only the other blocks are included here.
.include design/bias.spice
.include design/gm1_replica.spice
.include design/vcm_driver.spice
.include design/gm2.spice
.include design/gmf.spice
.include design/caps.spice
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

.control
set num_threads=1
save out
op
ac dec 40 0.01 1meg

* GAIN AND EDGES
* a failed meas keeps its old value, so every figure starts from a sentinel
let gain = vdb(out)
let gain_db = -999
let f_low_hz = -999
let f_high_hz = -999
meas ac gain_db max gain
let edge = gain_db - 3
meas ac f_low_hz when gain=edge cross=1
meas ac f_high_hz when gain=edge cross=last
if gain_db = -999 | f_low_hz = -999 | f_high_hz = -999
  echo "error: gain or band edge not found"
  quit 1
end
if f_low_hz >= f_high_hz
  echo "error: band edges out of order"
  quit 1
end
wrdata ac_response.txt gain
echo "gain_db = $&gain_db"
echo "f_low_hz = $&f_low_hz"
echo "f_high_hz = $&f_high_hz"
.endc
.end
