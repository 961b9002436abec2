Malbiq loop phase margins
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.param inject_f=1 inject_2=0
.include benches/fixture.inc
.option gmin=1e-15

* PREAMPLIFIER WITH BOTH LOOPS BROKEN FOR AC
* The same instances and nets as design/preamp.spice, with an injection source in each loop.
* The sources are 0 V at DC, so the operating point is that of the closed loops.
* vf is the low-impedance integrator output and Gm2's inverting input is a gate, so voltage injection holds at both.
.subckt preamp_loops inp inn vcm vref out vdd vss
xbias vbn vbp vdd vss bias
xreplica vtail vb1 vcp vcn vbl vbn vbp vdd vss gm1_replica
xdriver inp inn vcm vbn vbp vdd vss vdd vcm_driver
xgm1 inp inn out vf_wells vwell vb1 vcp vcn vtail tail vbl vdd vss gm1
xgm2 vref gm2_inn out vbn vbp vdd vss gm2
xgmf out vref vint vf vwell vbn vbp vdd vss gmf
xcaps out vf vint vss caps
xwire_out out vss cparasitic c=60f
xwire_vf vf vss cparasitic c=80f
xwire_vbn vbn vss cparasitic c=40f
xwire_vbp vbp vdd cparasitic c=40f
vinject_f vf_wells vf dc 0 ac {inject_f}
vinject_2 gm2_inn out dc 0 ac {inject_2}
.ends preamp_loops

xdut inp inn vcm vref out vdd 0 preamp_loops

.control
set num_threads=1
save out xdut.vf xdut.vf_wells xdut.gm2_inn
op

* OFFSET LOOP, BROKEN AT THE WELLS OF M7 AND M9
ac dec 50 1m 1k
let loop = -v(xdut.vf) / v(xdut.vf_wells)
let loop_db = db(loop)
let f_unity = -1
meas ac f_unity when loop_db=0 cross=1
if f_unity = -1
  echo "error: offset loop has no unity crossing"
  quit 1
end
let phase = 180 / pi * ph(loop)
let phase_at = -999
meas ac phase_at find phase at=f_unity
if phase_at = -999
  echo "error: no offset loop phase at the crossing"
  quit 1
end
* ph() lies in -180 to 180 degrees, so a loop whose feedback is positive reads above 180
let gmf_pm_deg = 180 + phase_at
if gmf_pm_deg > 180
  echo "error: offset loop feedback is positive"
  quit 1
end
echo "gmf_unity_hz = $&f_unity"
echo "gmf_pm_deg = $&gmf_pm_deg"
destroy all

* GM2 IN UNITY FEEDBACK, BROKEN AT ITS INVERTING INPUT
alterparam inject_f = 0
alterparam inject_2 = 1
reset
ac dec 50 10 100meg
let loop = -v(out) / v(xdut.gm2_inn)
let loop_db = db(loop)
let f_unity = -1
meas ac f_unity when loop_db=0 cross=last
if f_unity = -1
  echo "error: Gm2 loop has no unity crossing"
  quit 1
end
let phase = 180 / pi * ph(loop)
let phase_at = -999
meas ac phase_at find phase at=f_unity
if phase_at = -999
  echo "error: no Gm2 loop phase at the crossing"
  quit 1
end
let gm2_pm_deg = 180 + phase_at
if gm2_pm_deg > 180
  echo "error: Gm2 loop feedback is positive"
  quit 1
end
echo "gm2_unity_hz = $&f_unity"
echo "gm2_pm_deg = $&gm2_pm_deg"
.endc
.end
