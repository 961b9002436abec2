Malbiq midband gain about an offset operating point
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

.control
set num_threads=1
save out xdut.vf
op
let vf = v(xdut.vf)
echo "vf = $&vf"
ac dec 20 30 30k
let gain_db = -999
meas ac gain_db max vdb(out)
if gain_db = -999
  echo "error: no gain"
  quit 1
end
echo "gain_db = $&gain_db"
.endc
.end
