* Gm1: degenerated pMOS pair on a plain tail that copies an rppd-defined diode, bulk-driven asymmetric pairs (alpha 4), pMOS cascodes, boosted cascode nMOS mirror
.subckt gm1 inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd vss

* TAIL AND LEGS
xtail tail vtail vdd vdd sg13_lv_pmos w=1920u l=10u ng=192 ; gm/ID 20 at 36 uA for headroom, 19,200 um2 for flicker
xleg_p tail source_p vss rppd w=4u l=43u ; 2.8 kOhm, 0.05 V at 18 uA
xleg_n tail source_n vss rppd w=4u l=43u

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

* CASCODE BOOST
* The plain nMOS cascode gives about 50 nS at out (gm/gds near 60 in this kit),
* so the output cascode gate is driven by a common-source stage on the mirror drain.
* Its VGS (gm/ID 18) sets the mirror VDS, and vcn copies it to the input side.
xboost boost mirror_n vss vss sg13_lv_nmos w=4u l=18u
* Noise in the load current moves the mirror's VDS by i/gm of the booster, so the load copies
* the quiet vcn branch rather than vbp.
xboost_load boost vbl vdd vdd sg13_lv_pmos w=10u l=40u ; copy of the vcn branch diode, 0.25 uA
.ends gm1
