Malbiq midband gain about an offset operating point
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

* LEG COPY
* One leg resistor at 50 mV gives the corner's leg resistance, from which the tail current is read.
vleg_copy leg_copy_top 0 0.05
xleg_copy leg_copy_top 0 0 rppd w=4u l=43u

.control
set num_threads=1
save out xdut.vf xdut.vwell xdut.tail xdut.xgm1.source_p xdut.xgm1.source_n xdut.xgm1.drain_p xdut.xgm1.drain_n xdut.xgm1.mirror_n vdd vsupply#branch vleg_copy#branch
op
let vf = v(xdut.vf)
let vwell = v(xdut.vwell)
echo "vf = $&vf"
echo "vwell = $&vwell"

* HEADROOM AND CURRENTS
let leg_ohm = -0.05 / vleg_copy#branch
let itail_ua = 1e6 * (2 * v(xdut.tail) - v(xdut.xgm1.source_p) - v(xdut.xgm1.source_n)) / leg_ohm
let idd_ua = -1e6 * vsupply#branch
let tail_vsd_mv = 1e3 * (v(vdd) - v(xdut.tail))
let pair_vsd_p_mv = 1e3 * (v(xdut.xgm1.source_p) - v(xdut.xgm1.drain_p))
let pair_vsd_n_mv = 1e3 * (v(xdut.xgm1.source_n) - v(xdut.xgm1.drain_n))
let mirror_vds_mv = 1e3 * v(xdut.xgm1.mirror_n)
echo "itail_ua = $&itail_ua"
echo "idd_ua = $&idd_ua"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "pair_vsd_p_mv = $&pair_vsd_p_mv"
echo "pair_vsd_n_mv = $&pair_vsd_n_mv"
echo "mirror_vds_mv = $&mirror_vds_mv"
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
