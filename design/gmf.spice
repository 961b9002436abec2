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
* rppd. One pair of each side trips the boost and one releases it once out is back near vref.
* A capacitor holds the state between the two, so nothing regenerates, and vint sees only
* the drains of two hv mirror outputs.

* BOOST BIAS
* Stage loads, limiters and memory switches hang on local diodes, not on vbn and vbp. Their
* drains swing rail to rail, and through the gates of long devices on the reference lines
* each edge kicked a fraction of a pC into the reference.
xboost_feed boost_bias_p vbn vss vss sg13_lv_nmos w=1u l=50u ; the same device as the high tails
xboost_diode_p boost_bias_p boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xboost_copy_p boost_bias_n boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xboost_diode_n boost_bias_n boost_bias_n vss vss sg13_lv_nmos w=1u l=10u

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

* HIGH MEMORY
* Set through an hv pMOS while tripped and emptied through an hv nMOS once released.
* Thin-oxide switches would leak the state away at ff_hot within a millisecond.
xhigh_set_limit high_set boost_bias_p vdd vdd sg13_lv_pmos w=2u l=20u
xhigh_set high_memory trip_high_idle high_set vdd sg13_hv_pmos w=0.5u l=1u
xhigh_reset high_memory release_high_idle high_reset vss sg13_hv_nmos w=0.5u l=1u
xhigh_reset_limit high_reset boost_bias_n vss vss sg13_lv_nmos w=1u l=20u
xhigh_hold high_memory vss cap_cmim w=18u l=18u ; 0.5 pF

* HIGH BOOST
* A copy of the local diode feeds an hv diode of 18 units, and one unit sources the boost
* (6.5 nA at tt in boost_block)
xhigh_limit high_limit boost_bias_n vss vss sg13_lv_nmos w=1u l=10u
xhigh_enable high_diode high_memory high_limit vss sg13_hv_nmos w=1u l=5u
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
* Low while the low boost is on
xlow_set_limit low_set boost_bias_n vss vss sg13_lv_nmos w=1u l=20u
xlow_set low_memory trip_low_on low_set vss sg13_hv_nmos w=0.5u l=1u
xlow_reset low_memory release_low_on low_reset vdd sg13_hv_pmos w=0.5u l=1u
xlow_reset_limit low_reset boost_bias_p vdd vdd sg13_lv_pmos w=2u l=20u
xlow_hold low_memory vss cap_cmim w=18u l=18u

* LOW BOOST
* The same 1:18 division sinks the boost (3.1 nA at tt in boost_block)
xlow_limit low_limit boost_bias_p vdd vdd sg13_lv_pmos w=2u l=10u
xlow_enable low_diode low_memory low_limit vdd sg13_hv_pmos w=1u l=5u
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
.ends gmf
