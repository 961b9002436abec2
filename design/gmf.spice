* Gmf: symmetric OTA with series-parallel current division (BINTEP report, section 2.4, eq. 2.54) in sg13_hv, a Miller integrator (sg13_hv pMOS common source on a cascoded sink) and the well bias of Gm1 (lv pMOS diode on a matched sink)
.subckt gmf inp inn vint vf vwell vbn vbp vdd vss

* OTA BIAS
* ten unit copies of vbn in series sink about 50 nA
xfeed1 feed1 vbn vss vss sg13_lv_nmos w=1u l=5u
xfeed2 feed2 vbn feed1 vss sg13_lv_nmos w=1u l=5u
xfeed3 feed3 vbn feed2 vss sg13_lv_nmos w=1u l=5u
xfeed4 feed4 vbn feed3 vss sg13_lv_nmos w=1u l=5u
xfeed5 feed5 vbn feed4 vss sg13_lv_nmos w=1u l=5u
xfeed6 feed6 vbn feed5 vss sg13_lv_nmos w=1u l=5u
xfeed7 feed7 vbn feed6 vss sg13_lv_nmos w=1u l=5u
xfeed8 feed8 vbn feed7 vss sg13_lv_nmos w=1u l=5u
xfeed9 feed9 vbn feed8 vss sg13_lv_nmos w=1u l=5u
xfeed10 bias_feed vbn feed9 vss sg13_lv_nmos w=1u l=5u
* hv unit 0.5/5 for every division mirror, tail divides 14 x 16 down to about 0.22 nA
xtail_diode1 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode2 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode3 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode4 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode5 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode6 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode7 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode8 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode9 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode10 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode11 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode12 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode13 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail_diode14 bias_feed bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail1 tail1 bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xtail2 tail2 bias_feed tail1 vdd sg13_hv_pmos w=0.5u l=5u
xtail3 tail3 bias_feed tail2 vdd sg13_hv_pmos w=0.5u l=5u
xtail4 tail4 bias_feed tail3 vdd sg13_hv_pmos w=0.5u l=5u
xtail5 tail5 bias_feed tail4 vdd sg13_hv_pmos w=0.5u l=5u
xtail6 tail6 bias_feed tail5 vdd sg13_hv_pmos w=0.5u l=5u
xtail7 tail7 bias_feed tail6 vdd sg13_hv_pmos w=0.5u l=5u
xtail8 tail8 bias_feed tail7 vdd sg13_hv_pmos w=0.5u l=5u
xtail9 tail9 bias_feed tail8 vdd sg13_hv_pmos w=0.5u l=5u
xtail10 tail10 bias_feed tail9 vdd sg13_hv_pmos w=0.5u l=5u
xtail11 tail11 bias_feed tail10 vdd sg13_hv_pmos w=0.5u l=5u
xtail12 tail12 bias_feed tail11 vdd sg13_hv_pmos w=0.5u l=5u
xtail13 tail13 bias_feed tail12 vdd sg13_hv_pmos w=0.5u l=5u
xtail14 tail14 bias_feed tail13 vdd sg13_hv_pmos w=0.5u l=5u
xtail15 tail15 bias_feed tail14 vdd sg13_hv_pmos w=0.5u l=5u
xtail16 tail bias_feed tail15 vdd sg13_hv_pmos w=0.5u l=5u

* INPUT PAIR
* weak inversion at 0.11 nA, VSG 0.45 V at ss_cold, so full scale is 2/(gm/ID) = 85 mV times Gmf
xpair_p d_p inp tail tail sg13_hv_pmos w=10u l=5u
xpair_n d_n inn tail tail sg13_hv_pmos w=10u l=5u

* CURRENT DIVISION
* 16 parallel units into 16 series units divide by 256
xdiv_diode_p1 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p2 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p3 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p4 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p5 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p6 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p7 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p8 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p9 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p10 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p11 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p12 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p13 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p14 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p15 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_p16 d_p d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_p1 div_p1 d_p vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_p2 div_p2 d_p div_p1 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p3 div_p3 d_p div_p2 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p4 div_p4 d_p div_p3 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p5 div_p5 d_p div_p4 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p6 div_p6 d_p div_p5 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p7 div_p7 d_p div_p6 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p8 div_p8 d_p div_p7 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p9 div_p9 d_p div_p8 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p10 div_p10 d_p div_p9 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p11 div_p11 d_p div_p10 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p12 div_p12 d_p div_p11 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p13 div_p13 d_p div_p12 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p14 div_p14 d_p div_p13 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p15 div_p15 d_p div_p14 vss sg13_hv_nmos w=0.5u l=5u
xdiv_p16 vint d_p div_p15 vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n1 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n2 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n3 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n4 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n5 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n6 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n7 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n8 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n9 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n10 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n11 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n12 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n13 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n14 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n15 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_diode_n16 d_n d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_n1 div_n1 d_n vss vss sg13_hv_nmos w=0.5u l=5u
xdiv_n2 div_n2 d_n div_n1 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n3 div_n3 d_n div_n2 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n4 div_n4 d_n div_n3 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n5 div_n5 d_n div_n4 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n6 div_n6 d_n div_n5 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n7 div_n7 d_n div_n6 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n8 div_n8 d_n div_n7 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n9 div_n9 d_n div_n8 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n10 div_n10 d_n div_n9 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n11 div_n11 d_n div_n10 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n12 div_n12 d_n div_n11 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n13 div_n13 d_n div_n12 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n14 div_n14 d_n div_n13 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n15 div_n15 d_n div_n14 vss sg13_hv_nmos w=0.5u l=5u
xdiv_n16 mirror d_n div_n15 vss sg13_hv_nmos w=0.5u l=5u
* unit 1:1 mirror at 0.4 pA, L 10 keeps VSG above 0.1 V at ff_hot
xmirror_diode mirror mirror vdd vdd sg13_hv_pmos w=0.5u l=10u
xmirror_out vint mirror vdd vdd sg13_hv_pmos w=0.5u l=10u

* MILLER STAGE
* In band vint follows vf through Cf, so the stage is a diode from vdd and vf follows vdd
* whatever the offset. Its sink is a degenerated copy of vbn, identical to the well bias's
* sink, so that vbn's ripple and noise reach vf at a third of their undegenerated size.
xcs vf vint vdd vdd sg13_hv_pmos w=800u l=10u ng=80 ; gm/ID 21 at 2 uA, 8000 um2 for flicker, the only gate on vint
xcs_cascode vf cascode_gate miller_sink vss sg13_hv_nmos w=40u l=4u ; keeps vf's swing off the sink, 160 um2 for flicker
xcs_sink miller_sink vbn miller_degeneration vss sg13_lv_nmos w=40u l=10u ng=4 ; 2.2 uA at tt
xcs_degeneration miller_degeneration vss vss rppd w=2u l=385u ; 50 kOhm, divides the sink's gm by 3

* WELL BIAS
* vwell sits one lv pMOS VSG below vdd (0.40 V at tt, 0.34 to 0.45 V over the corners). The
* diode's gm matches the Miller stage's gm times Cf / (Cf + its gate capacitance to vdd), so
* a change in the sink currents, from vbn's ripple or noise, moves vf and vwell alike.
xwell_diode vwell vwell vdd vdd sg13_lv_pmos w=160u l=20u ng=16 ; W/L 8, 3200 um2 for flicker
xwell_cascode vwell cascode_gate well_sink vss sg13_hv_nmos w=40u l=4u
xwell_sink well_sink vbn well_degeneration vss sg13_lv_nmos w=40u l=10u ng=4
xwell_degeneration well_degeneration vss vss rppd w=2u l=385u

* SINK CASCODE BIAS
* The cascode gate comes from a vbn copy through a local pMOS mirror, not from vbp, so that
* no line referred to vdd reaches it. Its VGS leaves the sinks about 0.15 V above their resistors.
xcascode_copy cascode_mirror vbn vss vss sg13_lv_nmos w=1u l=25u ; about 0.17 uA
xcascode_mirror_diode cascode_mirror cascode_mirror vdd vdd sg13_lv_pmos w=4u l=20u
xcascode_mirror_copy cascode_gate cascode_mirror vdd vdd sg13_lv_pmos w=4u l=20u
xcascode_diode cascode_gate cascode_gate vss vss sg13_hv_nmos w=1u l=40u ; W/L 0.025, its VGS sits a sink's VDS above the cascodes'

* SLEW BOOST
* Outside a window about vref a few nA charge vint in place of Gmf's picoamperes. Four
* comparators see out (inp) against vref (inn), each offset by a reference current times
* rppd. Once out passes a trip edge, a picoampere copy of the Gmf tail charges that side's
* memory, and the boost comes on only when the memory crosses a level of its own, about
* 0.14 s later, so an R wave or an EMG burst never reaches it. The release comparator
* empties the memory at once when out is back near vref. Nothing regenerates, and vint sees
* only the drains of two hv mirror outputs.

* BOOST BIAS
* Stage loads, limiters and memory switches hang on local diodes, not on vbn and vbp. Their
* drains swing rail to rail, and through the gates of long devices on the reference lines
* each edge kicked a fraction of a pC into the reference.
xboost_feed boost_bias_p vbn vss vss sg13_lv_nmos w=1u l=50u ; the same device as the high tails
xboost_diode_p boost_bias_p boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xboost_copy_p boost_bias_n boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xboost_diode_n boost_bias_n boost_bias_n vss vss sg13_lv_nmos w=1u l=10u
* The level detectors' tails follow their memories, so they have diodes of their own: on the
* stages' diodes their swing fed back into the stage limiters at the level crossing.
xlevel_feed level_bias_p vbn vss vss sg13_lv_nmos w=1u l=50u ; the same device as the high tails
xlevel_diode_p level_bias_p level_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xlevel_copy_p level_bias_n level_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xlevel_diode_n level_bias_n level_bias_n vss vss sg13_lv_nmos w=1u l=10u
* 0.5 pF on each local diode, so that an edge's charge through a gate moves it by millivolts
xboost_hold_p boost_bias_p vdd cap_cmim w=18u l=18u
xboost_hold_n boost_bias_n vss cap_cmim w=18u l=18u
xlevel_hold_p level_bias_p vdd cap_cmim w=18u l=18u
xlevel_hold_n level_bias_n vss cap_cmim w=18u l=18u

* HIGH TRIP AND RELEASE
* nMOS pairs with R under the out side. The sense source sits I R above the tail, so the
* body effect adds about a tenth to each edge.
xtrip_high_sense trip_high_mirror inp trip_high_sense vss sg13_lv_nmos w=8u l=2u
xtrip_high_drop trip_high_sense trip_high_tail vss rppd w=0.5u l=12400u ; 6.2 Mohm
xtrip_high_reference trip_high_out inn trip_high_tail vss sg13_lv_nmos w=8u l=2u
xtrip_high_diode trip_high_mirror trip_high_mirror vdd vdd sg13_lv_pmos w=2u l=5u
xtrip_high_copy trip_high_out trip_high_mirror vdd vdd sg13_lv_pmos w=2u l=5u
xtrip_high_tail trip_high_tail vbn vss vss sg13_lv_nmos w=1u l=50u ; about 65 nA
xtrip_high_stage trip_high_idle trip_high_out trip_high_supply vdd sg13_lv_pmos w=1u l=2u
xtrip_high_limit trip_high_supply boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xtrip_high_load trip_high_idle boost_bias_n vss vss sg13_lv_nmos w=1u l=20u
xrelease_high_sense release_high_mirror inp release_high_sense vss sg13_lv_nmos w=8u l=2u
xrelease_high_drop release_high_sense release_high_tail vss rppd w=0.5u l=5600u ; 2.8 Mohm
xrelease_high_reference release_high_out inn release_high_tail vss sg13_lv_nmos w=8u l=2u
xrelease_high_diode release_high_mirror release_high_mirror vdd vdd sg13_lv_pmos w=2u l=5u
xrelease_high_copy release_high_out release_high_mirror vdd vdd sg13_lv_pmos w=2u l=5u
xrelease_high_tail release_high_tail vbn vss vss sg13_lv_nmos w=1u l=50u
xrelease_high_stage release_high_idle release_high_out release_high_supply vdd sg13_lv_pmos w=1u l=2u
xrelease_high_limit release_high_supply boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xrelease_high_load release_high_idle boost_bias_n vss vss sg13_lv_nmos w=1u l=20u

* QUALIFICATION CURRENT
* A second copy of the Gmf tail (0.22 nA) into 16 parallel units, and 4 series units for
* each memory, give 3.4 pA, four times what the off switches leak at ff_hot (0.09 pA each at
* l = 5 um, 0.77 pA at l = 1 um). The memory level over that current sets the qualification
* time, and the level is a reference current times rppd, so the reference cancels.
xqualify_tail1 qualify_tail1 bias_feed vdd vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail2 qualify_tail2 bias_feed qualify_tail1 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail3 qualify_tail3 bias_feed qualify_tail2 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail4 qualify_tail4 bias_feed qualify_tail3 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail5 qualify_tail5 bias_feed qualify_tail4 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail6 qualify_tail6 bias_feed qualify_tail5 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail7 qualify_tail7 bias_feed qualify_tail6 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail8 qualify_tail8 bias_feed qualify_tail7 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail9 qualify_tail9 bias_feed qualify_tail8 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail10 qualify_tail10 bias_feed qualify_tail9 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail11 qualify_tail11 bias_feed qualify_tail10 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail12 qualify_tail12 bias_feed qualify_tail11 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail13 qualify_tail13 bias_feed qualify_tail12 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail14 qualify_tail14 bias_feed qualify_tail13 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail15 qualify_tail15 bias_feed qualify_tail14 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_tail16 qualify_feed bias_feed qualify_tail15 vdd sg13_hv_pmos w=0.5u l=5u
xqualify_diode1 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode2 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode3 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode4 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode5 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode6 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode7 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode8 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode9 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode10 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode11 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode12 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode13 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode14 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode15 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_diode16 qualify_feed qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_high1 qualify_high1 qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_high2 qualify_high2 qualify_feed qualify_high1 vss sg13_hv_nmos w=0.5u l=5u
xqualify_high3 qualify_high3 qualify_feed qualify_high2 vss sg13_hv_nmos w=0.5u l=5u
xqualify_high4 qualify_mirror qualify_feed qualify_high3 vss sg13_hv_nmos w=0.5u l=5u
xqualify_mirror_diode qualify_mirror qualify_mirror vdd vdd sg13_hv_pmos w=0.5u l=10u
xqualify_mirror_copy high_set qualify_mirror vdd vdd sg13_hv_pmos w=0.5u l=10u
xqualify_low1 qualify_low1 qualify_feed vss vss sg13_hv_nmos w=0.5u l=5u
xqualify_low2 qualify_low2 qualify_feed qualify_low1 vss sg13_hv_nmos w=0.5u l=5u
xqualify_low3 qualify_low3 qualify_feed qualify_low2 vss sg13_hv_nmos w=0.5u l=5u
xqualify_low4 low_set qualify_feed qualify_low3 vss sg13_hv_nmos w=0.5u l=5u

* HIGH MEMORY
* Charged through an hv pMOS while tripped and emptied through an hv nMOS once released.
* Thin-oxide switches would leak the state away at ff_hot within a millisecond.
xhigh_set high_memory trip_high_idle high_set vdd sg13_hv_pmos w=0.5u l=5u ; long, so that it leaks little when off
xhigh_reset high_memory release_high_idle high_reset vss sg13_hv_nmos w=0.5u l=5u
xhigh_reset_limit high_reset boost_bias_n vss vss sg13_lv_nmos w=1u l=20u
xhigh_hold high_memory vss cap_cmim w=51u l=51u ; 4 pF, so 3.4 pA moves it at 0.86 V/s

* HIGH LEVEL
* hv pMOS pair in wells on their sources, the memory against vss with R under the vss side.
* Its tail follows the memory, so it hangs on a diode of its own (LEVEL BIAS above).
xhigh_level_reference high_level_mirror vss high_level_drop high_level_drop sg13_hv_pmos w=8u l=2u
xhigh_level_drop high_level_tail high_level_drop vss rppd w=0.5u l=6800u ; 3.4 Mohm, for about 0.11 s at ff_hot
xhigh_level_sense high_level_out high_memory high_level_tail high_level_tail sg13_hv_pmos w=8u l=2u
xhigh_level_diode high_level_mirror high_level_mirror vss vss sg13_lv_nmos w=1u l=5u
xhigh_level_copy high_level_out high_level_mirror vss vss sg13_lv_nmos w=1u l=5u
xhigh_level_tail high_level_tail level_bias_p vdd vdd sg13_lv_pmos w=2u l=10u ; about 65 nA
xhigh_level_stage high_level_on high_level_out high_level_return vss sg13_lv_nmos w=1u l=2u
xhigh_level_limit high_level_return boost_bias_n vss vss sg13_lv_nmos w=1u l=10u
xhigh_level_load high_level_on boost_bias_p vdd vdd sg13_lv_pmos w=2u l=20u

* HIGH BOOST
* A copy of the local diode feeds an hv diode of 18 units, and one unit sources the boost
* (6.5 nA at tt in boost_block)
xhigh_limit high_limit boost_bias_n vss vss sg13_lv_nmos w=1u l=10u
xhigh_enable high_diode high_level_on high_limit vss sg13_hv_nmos w=1u l=5u
xhigh_diode high_diode high_diode vdd vdd sg13_hv_pmos w=9u l=5u
xhigh_boost vint high_diode vdd vdd sg13_hv_pmos w=0.5u l=5u

* LOW TRIP AND RELEASE
* pMOS pairs in wells on their sources, with R under the out side
xtrip_low_sense trip_low_mirror inp trip_low_sense trip_low_sense sg13_lv_pmos w=8u l=2u
xtrip_low_drop trip_low_tail trip_low_sense vss rppd w=0.5u l=14000u ; 7.0 Mohm
xtrip_low_reference trip_low_out inn trip_low_tail trip_low_tail sg13_lv_pmos w=8u l=2u
xtrip_low_diode trip_low_mirror trip_low_mirror vss vss sg13_lv_nmos w=1u l=5u
xtrip_low_copy trip_low_out trip_low_mirror vss vss sg13_lv_nmos w=1u l=5u
xtrip_low_tail trip_low_tail boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xtrip_low_stage trip_low_on trip_low_out trip_low_return vss sg13_lv_nmos w=1u l=2u
xtrip_low_limit trip_low_return boost_bias_n vss vss sg13_lv_nmos w=1u l=10u
xtrip_low_load trip_low_on boost_bias_p vdd vdd sg13_lv_pmos w=2u l=20u
xrelease_low_sense release_low_mirror inp release_low_sense release_low_sense sg13_lv_pmos w=8u l=2u
xrelease_low_drop release_low_tail release_low_sense vss rppd w=0.5u l=4600u ; 2.3 Mohm
xrelease_low_reference release_low_out inn release_low_tail release_low_tail sg13_lv_pmos w=8u l=2u
xrelease_low_diode release_low_mirror release_low_mirror vss vss sg13_lv_nmos w=1u l=5u
xrelease_low_copy release_low_out release_low_mirror vss vss sg13_lv_nmos w=1u l=5u
xrelease_low_tail release_low_tail boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xrelease_low_stage release_low_on release_low_out release_low_return vss sg13_lv_nmos w=1u l=2u
xrelease_low_limit release_low_return boost_bias_n vss vss sg13_lv_nmos w=1u l=10u
xrelease_low_load release_low_on boost_bias_p vdd vdd sg13_lv_pmos w=2u l=20u

* LOW MEMORY
* Empty at vdd, and pulled down by the qualification current while tripped
xlow_set low_memory trip_low_on low_set vss sg13_hv_nmos w=0.5u l=5u
xlow_reset low_memory release_low_on low_reset vdd sg13_hv_pmos w=0.5u l=5u
xlow_reset_limit low_reset boost_bias_p vdd vdd sg13_lv_pmos w=2u l=20u
xlow_hold low_memory vss cap_cmim w=51u l=51u

* LOW LEVEL
* hv nMOS pair, the memory against vdd with R under the vdd side
xlow_level_reference low_level_mirror vdd low_level_drop vss sg13_hv_nmos w=8u l=2u
xlow_level_drop low_level_drop low_level_tail vss rppd w=0.5u l=5000u ; 2.5 Mohm, as the high side
xlow_level_sense low_level_out low_memory low_level_tail vss sg13_hv_nmos w=8u l=2u
xlow_level_diode low_level_mirror low_level_mirror vdd vdd sg13_lv_pmos w=2u l=5u
xlow_level_copy low_level_out low_level_mirror vdd vdd sg13_lv_pmos w=2u l=5u
xlow_level_tail low_level_tail level_bias_n vss vss sg13_lv_nmos w=1u l=10u ; about 65 nA
xlow_level_stage low_level_idle low_level_out low_level_supply vdd sg13_lv_pmos w=1u l=2u
xlow_level_limit low_level_supply boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xlow_level_load low_level_idle boost_bias_n vss vss sg13_lv_nmos w=1u l=20u

* LOW BOOST
* The same 1:18 division sinks the boost (3.1 nA at tt in boost_block)
xlow_limit low_limit boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xlow_enable low_diode low_level_idle low_limit vdd sg13_hv_pmos w=1u l=5u
xlow_diode low_diode low_diode vss vss sg13_hv_nmos w=9u l=5u
xlow_boost vint low_diode vss vss sg13_hv_nmos w=0.5u l=5u

* WIRE LOADS
xwire_tail tail vss cparasitic c=5f
xwire_d_p d_p vss cparasitic c=5f
xwire_d_n d_n vss cparasitic c=5f
xwire_mirror mirror vss cparasitic c=2f
xwire_vint vint vss cparasitic c=10f
xwire_vf vf vss cparasitic c=20f
xwire_vwell vwell vss cparasitic c=200f
xwire_cascode_gate cascode_gate vss cparasitic c=5f
xwire_cascode_mirror cascode_mirror vss cparasitic c=5f
xwire_bias_feed bias_feed vss cparasitic c=5f
xwire_trip_high_idle trip_high_idle vss cparasitic c=2f
xwire_release_high_idle release_high_idle vss cparasitic c=2f
xwire_high_diode high_diode vss cparasitic c=2f
xwire_trip_low_on trip_low_on vss cparasitic c=2f
xwire_release_low_on release_low_on vss cparasitic c=2f
xwire_low_diode low_diode vss cparasitic c=2f
xwire_qualify_feed qualify_feed vss cparasitic c=5f
xwire_qualify_mirror qualify_mirror vss cparasitic c=2f
xwire_high_set high_set vss cparasitic c=2f
xwire_low_set low_set vss cparasitic c=2f
xwire_high_level_on high_level_on vss cparasitic c=2f
xwire_low_level_idle low_level_idle vss cparasitic c=2f
.ends gmf
