Malbiq supply paths at 50 Hz: each block on a supply of its own, referred to the input
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.option gmin=1e-15

* SPLIT PREAMPLIFIER
* The blocks and wire loads of design/preamp.spice, each block on a supply pin of its own, so that
* ripple can reach one block at a time. Every pin sits at vdd for DC.
* A second replica on vdd_well supplies vwell alone, and the first one's vwell is left open, so that
* the well bias is split from the stack's bias lines without touching the block. The second replica
* has no nodesets of its own, so a replica that needs them to converge needs them copied here.
.subckt preamp_split inp inn vcm vref out vdd vss vdd_bias vdd_replica vdd_well vdd_driver vdd_gm1 vdd_gm2 vdd_gmf
xbias vbn vbp vdd_bias vss bias
xreplica vtail vb1 vcp vcn vbl vwell_open vbn vbp vdd_replica vss gm1_replica
xwell_source well_vtail well_vb1 well_vcp well_vcn well_vbl vwell vbn vbp vdd_well vss gm1_replica
xdriver inp inn vcm vbn vbp vdd_driver vss vcm_driver
xgm1 inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd_gm1 vss gm1
xgm2 vref out out vbn vbp vdd_gm2 vss gm2
xgmf out vref vint vf vbn vbp vdd_gmf vss gmf
xcaps out vf vint vss caps
xwire_out out vss cparasitic c=60f
xwire_vf vf vss cparasitic c=80f
xwire_vbn vbn vss cparasitic c=40f
xwire_vbp vbp vdd_bias cparasitic c=40f
.ends preamp_split

xdut inp inn vcm vref out vdd 0 vdd_bias vdd_replica vdd_well vdd_driver vdd_gm1 vdd_gm2 vdd_gmf preamp_split
vripple_bias vdd_bias vdd dc 0 ac 0
vripple_replica vdd_replica vdd dc 0 ac 0
vripple_well vdd_well vdd dc 0 ac 0
vripple_driver vdd_driver vdd dc 0 ac 0
vripple_gm1 vdd_gm1 vdd dc 0 ac 0
vripple_gm2 vdd_gm2 vdd dc 0 ac 0
vripple_gmf vdd_gmf vdd dc 0 ac 0

.control
set num_threads=1
save out
op

* DIFFERENTIAL GAIN
ac lin 1 50 50
let differential = mag(v(out))
set differential = "$&differential"
destroy all
alter vsignal_p ac = 0
alter vsignal_n ac = 0

* ONE BLOCK AT A TIME
* Each figure is the input-referred supply gain of one path in mV/V, signed by its phase against
* the whole supply, so that the paths can be added.
alter vsupply ac = 1
ac lin 1 50 50
let whole = v(out)
let whole_mv = 1e3 * mag(whole) / $differential
echo "whole_mv_per_v = $&whole_mv"
set plot = $curplot
alter vsupply ac = 0
foreach block bias replica well driver gm1 gm2 gmf
  alter vripple_$block ac = 1
  ac lin 1 50 50
  let path = v(out)
  let share = 1e3 * real(path * conj({$plot}.whole)) / mag({$plot}.whole) / $differential
  echo "{$block}_mv_per_v = $&share"
  alter vripple_$block ac = 0
  destroy
end

* STACK
* Gm1 and the replica's bias lines together, which is how they share vdd on the chip
alter vripple_gm1 ac = 1
alter vripple_replica ac = 1
ac lin 1 50 50
let path = v(out)
let share = 1e3 * real(path * conj({$plot}.whole)) / mag({$plot}.whole) / $differential
echo "stack_mv_per_v = $&share"
.endc
.end
