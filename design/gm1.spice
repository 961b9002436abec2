* Gm1: degenerated pMOS pair on a replica-regulated tail, bulk-driven asymmetric pairs (alpha 4), pMOS cascodes, boosted cascode nMOS mirror
.subckt gm1 inp inn out vf vwell vb1 vcp vcn vbn vbp vdd vss

* TAIL REGULATION
* The loop holds the replica at 0.5 uA with its drain on a 1/72 copy of the tail node,
* so the tail keeps 36 uA however little VSD it has and its output conductance drops out.
* The follower shifts the regulation node 0.4 V below the tail gate to keep the cascode saturated.
xtail_ref x tail_gate vdd vdd sg13_lv_pmos w=10u l=10u ; tail unit, W/L 1 as the vbp unit
xreplica_leg_p x replica_sp vss rppd w=0.5u l=617u ; 72 x 4.4 kOhm
xreplica_leg_n x replica_sn vss rppd w=0.5u l=617u
xreplica_p replica_cascode inp replica_sp replica_sp sg13_lv_pmos w=19.44u l=10u ng=2 ; input device / 72
xreplica_n replica_cascode inn replica_sn replica_sn sg13_lv_pmos w=19.44u l=10u ng=2
* grounded-gate cascode, so the tail-gate swing does not reach the replica pair
xreplica_cascode replica_drain vss replica_cascode replica_cascode sg13_lv_pmos w=10u l=10u
* The loop has two slow nodes, the 40 pF tail gate and the replica drain. The follower runs at 1 uA
* to push the tail-gate pole near 200 kHz, and 20 pF on the replica drain makes that node dominant,
* because at 0.25 uA and no capacitor the loop rang into a 12 kHz limit cycle of 0.4 V at out.
xshift vss replica_drain tail_gate tail_gate sg13_lv_pmos w=40u l=10u ng=4 ; 1 uA at the VSG of the old 10u at 0.25 uA
xshift_source_1 shift_source_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ; four strings of two vbp units, 1 uA
xshift_source_2 tail_gate vbp shift_source_1 vdd sg13_lv_pmos w=5u l=5u
xshift_source_3 shift_source_2 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xshift_source_4 tail_gate vbp shift_source_2 vdd sg13_lv_pmos w=5u l=5u
xshift_source_5 shift_source_3 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xshift_source_6 tail_gate vbp shift_source_3 vdd sg13_lv_pmos w=5u l=5u
xshift_source_7 shift_source_4 vbp vdd vdd sg13_lv_pmos w=5u l=5u
xshift_source_8 tail_gate vbp shift_source_4 vdd sg13_lv_pmos w=5u l=5u
xcompensation replica_drain vss cap_cmim w=115u l=115u ; 20 pF
* reference sink, 3 x 3 vbn units for flicker area
* The sink gate takes vbn without a local RC filter. A filter that fits (1 MOhm, 8 pF) has its corner
* near 20 kHz, above the band, and its resistor noise on this gate is copied 72 times into the tail.
xsink_11 replica_drain vbn sink_1 vss sg13_lv_nmos w=1u l=5u
xsink_12 sink_1 vbn sink_2 vss sg13_lv_nmos w=1u l=5u
xsink_13 sink_2 vbn vss vss sg13_lv_nmos w=1u l=5u
xsink_21 replica_drain vbn sink_3 vss sg13_lv_nmos w=1u l=5u
xsink_22 sink_3 vbn sink_4 vss sg13_lv_nmos w=1u l=5u
xsink_23 sink_4 vbn vss vss sg13_lv_nmos w=1u l=5u
xsink_31 replica_drain vbn sink_5 vss sg13_lv_nmos w=1u l=5u
xsink_32 sink_5 vbn sink_6 vss sg13_lv_nmos w=1u l=5u
xsink_33 sink_6 vbn vss vss sg13_lv_nmos w=1u l=5u

* TAIL AND LEGS
xtail tail tail_gate vdd vdd sg13_lv_pmos w=720u l=10u ng=72 ; 72 tail units, 36 uA
xwire_tail tail vss cparasitic c=60f
xwire_tail_gate tail_gate vss cparasitic c=100f
xleg_p tail source_p vss rppd w=4u l=67u ; 4.4 kOhm, 0.08 V at 18 uA
xleg_n tail source_n vss rppd w=4u l=67u
xwire_leg_p source_p vss cparasitic c=40f
xwire_leg_n source_n vss cparasitic c=40f

* INPUT PAIR
* gm/ID 22 at L 10, 14,000 um2 a side for flicker
xm1_1 drain_p inp source_p source_p sg13_lv_pmos w=350u l=10u ng=35
xm1_2 drain_p inp source_p source_p sg13_lv_pmos w=350u l=10u ng=35
xm1_3 drain_p inp source_p source_p sg13_lv_pmos w=350u l=10u ng=35
xm1_4 drain_p inp source_p source_p sg13_lv_pmos w=350u l=10u ng=35
xm2_1 drain_n inn source_n source_n sg13_lv_pmos w=350u l=10u ng=35
xm2_2 drain_n inn source_n source_n sg13_lv_pmos w=350u l=10u ng=35
xm2_3 drain_n inn source_n source_n sg13_lv_pmos w=350u l=10u ng=35
xm2_4 drain_n inn source_n source_n sg13_lv_pmos w=350u l=10u ng=35
xwire_drain_p drain_p vss cparasitic c=80f
xwire_drain_n drain_n vss cparasitic c=80f

* ASYMMETRIC PAIRS
* unit gm/ID 27 at L 7.1 for gmb, 4,050 um2, 3.6 uA
* Fingers stay at the 10 um of the gm/ID tables, because the kit model loses current per width on wider fingers.
xm6 vss vb1 drain_p vwell sg13_lv_pmos w=570u l=7.1u ng=57
xm7_1 cascode_p vb1 drain_p vf sg13_lv_pmos w=570u l=7.1u ng=57
xm7_2 cascode_p vb1 drain_p vf sg13_lv_pmos w=570u l=7.1u ng=57
xm7_3 cascode_p vb1 drain_p vf sg13_lv_pmos w=570u l=7.1u ng=57
xm7_4 cascode_p vb1 drain_p vf sg13_lv_pmos w=570u l=7.1u ng=57
xm8_1 cascode_n vb1 drain_n vwell sg13_lv_pmos w=570u l=7.1u ng=57
xm8_2 cascode_n vb1 drain_n vwell sg13_lv_pmos w=570u l=7.1u ng=57
xm8_3 cascode_n vb1 drain_n vwell sg13_lv_pmos w=570u l=7.1u ng=57
xm8_4 cascode_n vb1 drain_n vwell sg13_lv_pmos w=570u l=7.1u ng=57
xm9 vss vb1 drain_n vf sg13_lv_pmos w=570u l=7.1u ng=57
xwire_cascode_p cascode_p vss cparasitic c=60f
xwire_cascode_n cascode_n vss cparasitic c=60f

* PMOS CASCODES
* gm/ID 22 at L 4, low VDSsat
xcascode_p mirror_in vcp cascode_p cascode_p sg13_lv_pmos w=400u l=4u ng=40
xcascode_n out vcp cascode_n cascode_n sg13_lv_pmos w=400u l=4u ng=40

* NMOS MIRROR
* gm/ID 10 at L 78, 15,300 um2 a side, for white and flicker noise
xcascode_in mirror_in vcn mirror_p vss sg13_lv_nmos w=180u l=10u ng=18
xmirror_p1 mirror_p mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xmirror_p2 mirror_p mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xmirror_p3 mirror_p mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xmirror_p4 mirror_p mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xcascode_out out boost mirror_n vss sg13_lv_nmos w=180u l=10u ng=18
xmirror_n1 mirror_n mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xmirror_n2 mirror_n mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xmirror_n3 mirror_n mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xmirror_n4 mirror_n mirror_in vss vss sg13_lv_nmos w=49u l=78u ng=5
xwire_mirror_in mirror_in vss cparasitic c=100f
xwire_out out vss cparasitic c=50f

* CASCODE BOOST
* The plain nMOS cascode gives about 50 nS at out (gm/gds near 60 in this kit),
* so the output cascode gate is driven by a common-source stage on the mirror drain.
* Its VGS (gm/ID 18) sets the mirror VDS, and vcn copies it to the input side.
xboost boost mirror_n vss vss sg13_lv_nmos w=4u l=18u
xboost_load_1 boost_load vbp vdd vdd sg13_lv_pmos w=5u l=5u ; two vbp units in series, 0.25 uA
xboost_load_2 boost vbp boost_load vdd sg13_lv_pmos w=5u l=5u
.ends gm1
