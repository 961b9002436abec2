Malbiq supply paths at 50 Hz: each block on a supply of its own, referred to the input
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.option gmin=1e-15

* SPLIT PREAMPLIFIER
* The blocks and wire loads of design/preamp.spice, each block on a supply pin of its own, so that
* ripple can reach one block at a time. Every pin sits at vdd for DC. The 0 V sources at
* Gm1's wells and vb1 measure how out follows each of them. The driver takes its target from
* the Gm1 pin, because the target is meant to follow the supply of the Gm1 stack.
.subckt preamp_split inp inn vcm vref out vdd vss vdd_bias vdd_replica vdd_driver vdd_gm1 vdd_gm2 vdd_gmf
xbias vbn vbp vdd_bias vss bias
xreplica vtail vb1 vcp vcn vbl vbn vbp vdd_replica vss gm1_replica
xdriver inp inn vcm vbn vbp vdd_driver vss vdd_gm1 vcm_driver
xgm1 inp inn out vf_wells vwell_wells vb1_gm1 vcp vcn vtail tail vbl vdd_gm1 vss gm1
xgm2 vref out out vbn vbp vdd_gm2 vss gm2
xgmf out vref vint vf vwell vbn vbp vdd_gmf vss gmf
xcaps out vf vint vss caps
xwire_out out vss cparasitic c=60f
xwire_vf vf vss cparasitic c=80f
xwire_vbn vbn vss cparasitic c=40f
xwire_vbp vbp vdd_bias cparasitic c=40f
vinject_vf vf_wells vf dc 0 ac 0
vinject_vwell vwell_wells vwell dc 0 ac 0
vinject_vb1 vb1_gm1 vb1 dc 0 ac 0
.ends preamp_split

xdut inp inn vcm vref out vdd 0 vdd_bias vdd_replica vdd_driver vdd_gm1 vdd_gm2 vdd_gmf preamp_split
vripple_bias vdd_bias vdd dc 0 ac 0
vripple_replica vdd_replica vdd dc 0 ac 0
vripple_driver vdd_driver vdd dc 0 ac 0
vripple_gm1 vdd_gm1 vdd dc 0 ac 0
vripple_gm2 vdd_gm2 vdd dc 0 ac 0
vripple_gmf vdd_gmf vdd dc 0 ac 0

.control
set num_threads=1
save out xdut.vf xdut.vwell xdut.vf_wells xdut.vwell_wells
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
foreach block bias replica driver gm1 gm2 gmf
  alter vripple_$block ac = 1
  ac lin 1 50 50
  let path = v(out)
  let share = 1e3 * real(path * conj({$plot}.whole)) / mag({$plot}.whole) / $differential
  echo "{$block}_mv_per_v = $&share"
  alter vripple_$block ac = 0
  destroy
end

* GMF SHARE BY WELL MOTION
* Gmf sets both wells of the asymmetric pairs. With only its pin rippled, the difference
* vf - vwell is the offset loop's input, while the common motion moves both wells against the
* sources of M6 to M9, which sit on vb1 from the replica pin. The replica's share cancels that
* common part once vb1 follows vdd. The difference part is a magnitude, the common part is
* signed like the shares above.
foreach well vf vwell
  alter v.xdut.vinject_$well ac = 1
  ac lin 1 50 50
  let gain_$well = v(out) / v(xdut.{$well}_wells)
  set gain_plot_$well = $curplot
  alter v.xdut.vinject_$well ac = 0
end
let gain_check = min(mag({$gain_plot_vf}.gain_vf), mag({$gain_plot_vwell}.gain_vwell))
if gain_check < 1
  echo "error: the well injections did not reach out"
  quit 1
end
alter vripple_gmf ac = 1
ac lin 1 50 50
let difference = v(xdut.vf) - v(xdut.vwell)
let common = (v(xdut.vf) + v(xdut.vwell)) / 2
let out_difference = ({$gain_plot_vf}.gain_vf - {$gain_plot_vwell}.gain_vwell) / 2 * difference
let out_common = ({$gain_plot_vf}.gain_vf + {$gain_plot_vwell}.gain_vwell) * common
let difference_share = 1e3 * mag(out_difference) / $differential
let common_share = 1e3 * real(out_common * conj({$plot}.whole)) / mag({$plot}.whole) / $differential
echo "gmf_wells_difference_mv_per_v = $&difference_share"
echo "gmf_wells_common_mv_per_v = $&common_share"

* GMF SHARE WITH VB1 FOLLOWING
* The same ripple on vb1 at Gm1 moves the sources of M6 to M9 with the wells, as the whole
* supply does once the replica makes vb1 follow vdd.
alter v.xdut.vinject_vb1 ac = 1
ac lin 1 50 50
let share = 1e3 * real(v(out) * conj({$plot}.whole)) / mag({$plot}.whole) / $differential
echo "gmf_with_vb1_mv_per_v = $&share"
alter v.xdut.vinject_vb1 ac = 0
alter vripple_gmf ac = 0

* WELL TRACKING UNDER THE WHOLE RIPPLE
* vf - vwell in percent of the ripple on every pin at once
alter vsupply ac = 1
foreach frequency 50 1k
  ac lin 1 $frequency $frequency
  let difference_pct = 100 * mag(v(xdut.vf) - v(xdut.vwell))
  echo "wells_difference_{$frequency}hz_pct = $&difference_pct"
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
