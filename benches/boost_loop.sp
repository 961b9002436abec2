Malbiq gain-boosted cascode loop phase margin
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.option gmin=1e-15

* PREAMPLIFIER WITH THE BOOSTER LOOP BROKEN FOR AC
* The same instances and nets as design/preamp.spice. gm1_broken is the sign-off netlist of Gm1
* with the booster's gate moved off mirror_n onto a 0 V source, which benches/loop_break.py puts in
* place. The booster is found by its nets, since extraction renumbers the devices.
.subckt preamp_boost inp inn vcm vref out vdd vss
xbias vbn vbp vdd vss bias
xreplica vtail vb1 vcp vcn vbl vbn vbp vdd vss gm1_replica
xdriver inp inn vcm vbn vbp vdd vss vdd vcm_driver
xgm1 inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd vss gm1_broken
xgm2 vref out out vbn vbp vdd vss gm2
xgmf out vref vint vf vwell vbn vbp vdd vss gmf
xcaps out vf vint vss caps
xwire_out out vss cparasitic c=60f
xwire_vf vf vss cparasitic c=80f
xwire_vbn vbn vss cparasitic c=40f
xwire_vbp vbp vdd cparasitic c=40f
.ends preamp_boost

xdut inp inn vcm vref out vdd 0 preamp_boost

.control
set num_threads=1
save xdut.xgm1.mirror_n xdut.xgm1.mirror_n_break
op
ac dec 50 100 1g
let loop = -v(xdut.xgm1.mirror_n) / v(xdut.xgm1.mirror_n_break)
let loop_db = db(loop)
let gain_dc_db = loop_db[0]
let f_unity = -1
meas ac f_unity when loop_db=0 cross=last
if f_unity = -1
  echo "error: booster loop has no unity crossing"
  quit 1
end
let phase = 180 / pi * ph(loop)
let phase_at = -999
meas ac phase_at find phase at=f_unity
if phase_at = -999
  echo "error: no booster loop phase at the crossing"
  quit 1
end
* ph() lies in -180 to 180 degrees, so a loop whose feedback is positive reads above 180
let boost_pm_deg = 180 + phase_at
if boost_pm_deg > 180
  echo "error: booster loop feedback is positive"
  quit 1
end
echo "boost_gain_db = $&gain_dc_db"
echo "boost_unity_hz = $&f_unity"
echo "boost_pm_deg = $&boost_pm_deg"
.endc
.end
