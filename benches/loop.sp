Malbiq loop phase margins
.include design/bias.spice
.include design/gm1_replica.spice
.include design/gm1.spice
.include design/gm2.spice
.include design/gmf.spice
.include design/caps.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.param inject_f=0 inject_2=0
.include benches/fixture.inc
.option gmin=1e-15

* PREAMPLIFIER WITH BOTH LOOPS BROKEN FOR AC
* The injection sources are 0 V at DC, so the operating point is that of the closed loops.
* vf is the low-impedance integrator output and Gm2's inverting input is a gate, so voltage injection holds at both.
xbias vbn vbp vdd 0 bias
xreplica vcm vb1 vcp vcn vwell vbn vbp vdd 0 gm1_replica
xgm1 inp inn out vf_wells vwell vb1 vcp vcn vbn vbp vdd 0 gm1
vinject_f vf_wells vf dc 0 ac {inject_f}
xgm2 vref gm2_inn out vbn vbp vdd 0 gm2
vinject_2 gm2_inn out dc 0 ac {inject_2}
xgmf out vref vint vf vbn vbp vdd 0 gmf
xcaps out vf vint 0 caps
xwire_out out 0 cparasitic c=60f
xwire_vf vf 0 cparasitic c=80f
xwire_vbn vbn 0 cparasitic c=40f
xwire_vbp vbp vdd cparasitic c=40f

.control
set num_threads=1
save out vf vf_wells gm2_inn
op

* OFFSET LOOP, BROKEN AT THE WELLS OF M7 AND M9
alter vinject_f ac = 1
alter vinject_2 ac = 0
ac dec 50 1m 1k
let loop = -v(vf) / v(vf_wells)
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
alter vinject_f ac = 0
alter vinject_2 ac = 1
ac dec 50 10 100meg
let loop = -v(out) / v(gm2_inn)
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
