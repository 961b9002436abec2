* Bias-electrode driver: pMOS differential-difference pairs folded into nMOS diodes, a direct current path and a class AB integrating path in parallel, body cap as the dominant pole
.subckt vcm_driver inp inn vcm vbn vbp vdd vss vdd_target

* COMMON-MODE TARGET
* The target is one VSG below vdd_target, so it follows that supply. Its replica's current is VGS of
* target_sense over 270 kOhm, and target_sense is fed an eighth of that same current, which closes a loop
* of gain 0.14 with no path from the supply but the start-up device.
* No current in this branch comes from vbn or vbp, because reference noise on the target reaches the
* inputs as common mode. A vbn copy filtered by rppd and MIM has its corner in the kHz.
xtarget_device target target vdd_target vdd_target sg13_lv_pmos w=31.7u l=40u ng=8 ; VSG near 0.49 V at 0.8 uA as the old target's drop, 0.8 uA for thermal noise, 1,270 um2 for flicker
xtarget_follower target regulate_gate regulate_source vss sg13_lv_nmos w=8u l=2u ; weak inversion, so regulate_gate leaves target_feed 0.7 V
xtarget_sense regulate_gate regulate_source vss vss sg13_lv_nmos w=8u l=160u ; VGS near 0.23 V at 0.1 uA, 1,280 um2 for flicker
xtarget_feed regulate_gate target vdd_target vdd_target sg13_lv_pmos w=7.92u l=80u ; an eighth of target_device, 630 um2 for flicker
xtarget_set regulate_source vss vss rppd w=0.5u l=560u ; 270 kOhm
* The loop has a second state with no current. A few nA from a long pMOS, always on, keep it out of that
* state and are small enough that the supply moves the target current by under 1%.
xtarget_start regulate_gate vss vdd_target vdd_target sg13_lv_pmos w=0.15u l=800u ; 4 to 8 nA, under a tenth of target_feed
* regulate_gate is the slow node of the sense loop, so that target_sense and target_follower settle as one
xtarget_compensation regulate_gate vss cap_cmim w=36u l=36u ; 2 pF
* The ref gates couple the tail's common-mode swing onto the target through their 6 pF, which with the
* diode's 1/gm put a lag of 25 degrees near 100 kHz. 31 pF to vdd_target holds the target still there.
xtarget_bypass_1 target vdd_target cap_cmim w=72u l=72u ; 7.8 pF a unit
xtarget_bypass_2 target vdd_target cap_cmim w=72u l=72u
xtarget_bypass_3 target vdd_target cap_cmim w=72u l=72u
xtarget_bypass_4 target vdd_target cap_cmim w=72u l=72u

* SENSE PAIRS
* Each input has a pair of its own against the target. Their odd transfers cancel at the target, so a
* differential offset leaves the common mode on it, where one shared pair would lift it by the log-cosh of the offset.
xtail_p_1 tail_p vbp vdd vdd sg13_lv_pmos w=5u l=5u ; a vbp unit and two in series, 0.75 uA
xtail_p_2 tail_p_mid vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p_3 tail_p vbp tail_p_mid vdd sg13_lv_pmos w=5u l=5u
xtail_n_1 tail_n vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n_2 tail_n_mid vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n_3 tail_n vbp tail_n_mid vdd sg13_lv_pmos w=5u l=5u
* 37 nA a square, VSG 0.05 V below the input device, so both the tail and the diodes below keep room
xsense_p sense_drain inp tail_p tail_p sg13_lv_pmos w=80u l=8u ng=8
xref_p ref_drain target tail_p tail_p sg13_lv_pmos w=80u l=8u ng=8
xsense_n sense_drain inn tail_n tail_n sg13_lv_pmos w=80u l=8u ng=8
xref_n ref_drain target tail_n tail_n sg13_lv_pmos w=80u l=8u ng=8

* NMOS DIODES
* 1.8 uA a square for a low gm, 240 um2 a device for flicker
xsense_diode sense_drain sense_drain vss vss sg13_lv_nmos w=10u l=24u ; the reference side's diode, so that both sides copy alike
xref_diode ref_drain ref_drain vss vss sg13_lv_nmos w=10u l=24u

* DIRECT PATH
* Sense current up through a pMOS mirror, reference current down through an nMOS copy, both 1:1 into vcm.
* With the body's capacitance this path alone sets the crossover, as the one-stage driver did.
* Every nMOS copy is held at its diode's VDS, because a 0.35 V difference moved a copy by 9% (DIBL).
xsource_feed source_feed_mid sense_drain vss vss sg13_lv_nmos w=10u l=24u ; 1:1 copy of sense_diode
xsource_feed_cascode source_gate vbn source_feed_mid vss sg13_lv_nmos w=100u l=4u ng=10 ; as sink_cascode
xsource_diode source_gate source_gate vdd vdd sg13_lv_pmos w=7u l=20u ; gm/ID near 8 for a low gm, its pole near 500 kHz
* The copy needs no cascode. Its VSD at vcm is within 0.1 V of the diode's and a long pMOS keeps tens of MOhm.
xsource_copy vcm source_gate vdd vdd sg13_lv_pmos w=7u l=20u ; 1:1
xsink_copy sink_mid ref_drain vss vss sg13_lv_nmos w=10u l=24u ; 1:1 copy of ref_diode
* The kit's nMOS gives a gm/gds near 50, so the output needs a cascode. Its gate sits on vbn, and at
* 30 nA a square its VGS is about 0.2 V below the vbn unit's, which leaves the copy that much VDS.
xsink_cascode vcm vbn sink_mid vss sg13_lv_nmos w=100u l=4u ng=10 ; 7 nA a square

* INTEGRATING PATH
* A sixteenth of the reference current pushes drive_p up and a sixteenth of the sense current pulls drive_n
* down, so the error integrates on cint. At 50 Hz this path carries most of the body's current, and cint
* with the class AB transconductance puts its crossing with the direct path, the loop's zero, near 600 Hz.
* The scale of a sixteenth keeps the shot noise of these small currents below the target's.
xintegrator_feed integrator_feed_mid ref_drain vss vss sg13_lv_nmos w=5u l=48u ; a quarter of the diode at its area
xintegrator_feed_cascode integrator_gate vbn integrator_feed_mid vss sg13_lv_nmos w=25u l=4u ng=3 ; as sink_cascode at a quarter of its current
xintegrator_diode integrator_gate integrator_gate vdd vdd sg13_lv_pmos w=4u l=20u ; gm/ID near 12, four times integrator_source
xintegrator_source drive_p integrator_gate vdd vdd sg13_lv_pmos w=4u l=80u ; 40 nA, 320 um2 for flicker, saturated down to the VSG of output_p
xintegrator_sink sink_cascode_source sense_drain vss vss sg13_lv_nmos w=3.4u l=160u ; W set in simulation so that both sides carry 40 nA with the pairs balanced, 540 um2 for flicker
xintegrator_cascode drive_n vbn sink_cascode_source vss sg13_lv_nmos w=4u l=4u ; drive_n sits at an hv VGS, room for a cascode that keeps the integrator's pole below 5 Hz
xcint_1 drive_p vdd cap_cmim w=72u l=72u ; 7.8 pF a unit, to vdd because drive_p sets the VSG of output_p
xcint_2 drive_p vdd cap_cmim w=72u l=72u
xcint_3 drive_p vdd cap_cmim w=72u l=72u
xcint_4 drive_p vdd cap_cmim w=72u l=72u

* OUTPUT COMPENSATION
* With the body's capacitance absent only the Gm1 gates (about 20 pF) load the loop, and the crossover
* then reaches 130 kHz, where the mirror poles near 400 kHz cost 25 degrees. 31 pF on vcm brings it down.
xcomp_1 vcm vss cap_cmim w=72u l=72u ; 7.8 pF a unit
xcomp_2 vcm vss cap_cmim w=72u l=72u
xcomp_3 vcm vss cap_cmim w=72u l=72u
xcomp_4 vcm vss cap_cmim w=72u l=72u

* CLASS AB OUTPUT
* Floating pair between the two output gates, each biased by a translinear loop to vdd or vss.
* The output nMOS is thick-oxide so that drive_n sits high enough for the cascoded sink above.
xfloat_p drive_n bias_p drive_p vdd sg13_lv_pmos w=2u l=8u ; an eighth of bias_p_float, which sets the pMOS loop's share of the rest current
xfloat_n drive_p bias_n drive_n vss sg13_lv_nmos w=8u l=8u ; as bias_n_float
xoutput_p vcm drive_p vdd vdd sg13_lv_pmos w=9.6u l=8u ; about 90 nA at rest at VSG 0.34 V, several uA at 0.6 V, 77 um2 for flicker
xoutput_n vcm drive_n vss vss sg13_hv_nmos w=4u l=8u ; about 100 nA at rest at VGS 0.59 V, 2 uA at 0.9 V

* TRANSLINEAR BIAS
* Replicas of the output devices and of the floating pair, diode-connected in two stacks. The rest current
* of the outputs is the sum of the two loops' products over the floating pair's 40 nA.
xbias_p_output bias_p_mid bias_p_mid vdd vdd sg13_lv_pmos w=76.8u l=8u ; eight times output_p
xbias_p_float bias_p bias_p bias_p_mid vdd sg13_lv_pmos w=16u l=8u ; eight times float_p
xbias_p_sink bias_p vbn vss vss sg13_lv_nmos w=1u l=100u ; 42 nA
xbias_n_output bias_n_mid bias_n_mid vss vss sg13_hv_nmos w=16u l=8u ; four times output_n
xbias_n_float bias_n bias_n bias_n_mid vss sg13_lv_nmos w=8u l=8u ; as float_n
xbias_n_source bias_n vbp vdd vdd sg13_lv_pmos w=2.6u l=10u ; 0.14 uA
.ends vcm_driver
