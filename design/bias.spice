* Self-biased constant-gm reference (rppd beta multiplier) with zero-current start-up
* Typed out by design/bias_gen.py, so edit the generator and run it again
.subckt bias vbn vbp vdd vss

* PMOS DIODE
* 4 strings of 4 unit 5u/5u devices act as one unit of 16 times the area, so vbp
* copies exactly into unit devices and the 72 copies in the Gm1 tail see less flicker.
xmpd_1_1 mpd_1_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_1_2 mpd_1_2 vbp mpd_1_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_1_3 mpd_1_3 vbp mpd_1_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_1_4 vbp vbp mpd_1_3 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_2_1 mpd_2_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_2_2 mpd_2_2 vbp mpd_2_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_2_3 mpd_2_3 vbp mpd_2_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_2_4 vbp vbp mpd_2_3 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_3_1 mpd_3_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_3_2 mpd_3_2 vbp mpd_3_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_3_3 mpd_3_3 vbp mpd_3_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_3_4 vbp vbp mpd_3_3 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_4_1 mpd_4_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_4_2 mpd_4_2 vbp mpd_4_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_4_3 mpd_4_3 vbp mpd_4_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpd_4_4 vbp vbp mpd_4_3 vdd sg13_lv_pmos w=5u l=5u ng=1

* PMOS MIRROR
* same composite as the diode, 1:1 into the nMOS diode
xmpm_1_1 mpm_1_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_1_2 mpm_1_2 vbp mpm_1_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_1_3 mpm_1_3 vbp mpm_1_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_1_4 vbn vbp mpm_1_3 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_2_1 mpm_2_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_2_2 mpm_2_2 vbp mpm_2_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_2_3 mpm_2_3 vbp mpm_2_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_2_4 vbn vbp mpm_2_3 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_3_1 mpm_3_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_3_2 mpm_3_2 vbp mpm_3_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_3_3 mpm_3_3 vbp mpm_3_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_3_4 vbn vbp mpm_3_3 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_4_1 mpm_4_1 vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_4_2 mpm_4_2 vbp mpm_4_1 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_4_3 mpm_4_3 vbp mpm_4_2 vdd sg13_lv_pmos w=5u l=5u ng=1
xmpm_4_4 vbn vbp mpm_4_3 vdd sg13_lv_pmos w=5u l=5u ng=1

* NMOS DIODE
* 9 strings of 8 unit 1u/5u devices, 72 units for area. The composite is 9/8 of a unit
* because a stack runs weaker than one unit and the copies see DIBL at VDS 0.6 V against
* 0.32 V here, so a unit copy sinks the same current as the pMOS unit sources.
xmnd_1_1 vbn vbn mnd_1_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_2 mnd_1_1 vbn mnd_1_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_3 mnd_1_2 vbn mnd_1_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_4 mnd_1_3 vbn mnd_1_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_5 mnd_1_4 vbn mnd_1_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_6 mnd_1_5 vbn mnd_1_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_7 mnd_1_6 vbn mnd_1_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_1_8 mnd_1_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_1 vbn vbn mnd_2_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_2 mnd_2_1 vbn mnd_2_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_3 mnd_2_2 vbn mnd_2_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_4 mnd_2_3 vbn mnd_2_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_5 mnd_2_4 vbn mnd_2_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_6 mnd_2_5 vbn mnd_2_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_7 mnd_2_6 vbn mnd_2_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_2_8 mnd_2_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_1 vbn vbn mnd_3_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_2 mnd_3_1 vbn mnd_3_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_3 mnd_3_2 vbn mnd_3_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_4 mnd_3_3 vbn mnd_3_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_5 mnd_3_4 vbn mnd_3_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_6 mnd_3_5 vbn mnd_3_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_7 mnd_3_6 vbn mnd_3_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_3_8 mnd_3_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_1 vbn vbn mnd_4_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_2 mnd_4_1 vbn mnd_4_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_3 mnd_4_2 vbn mnd_4_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_4 mnd_4_3 vbn mnd_4_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_5 mnd_4_4 vbn mnd_4_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_6 mnd_4_5 vbn mnd_4_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_7 mnd_4_6 vbn mnd_4_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_4_8 mnd_4_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_1 vbn vbn mnd_5_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_2 mnd_5_1 vbn mnd_5_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_3 mnd_5_2 vbn mnd_5_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_4 mnd_5_3 vbn mnd_5_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_5 mnd_5_4 vbn mnd_5_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_6 mnd_5_5 vbn mnd_5_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_7 mnd_5_6 vbn mnd_5_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_5_8 mnd_5_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_1 vbn vbn mnd_6_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_2 mnd_6_1 vbn mnd_6_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_3 mnd_6_2 vbn mnd_6_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_4 mnd_6_3 vbn mnd_6_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_5 mnd_6_4 vbn mnd_6_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_6 mnd_6_5 vbn mnd_6_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_7 mnd_6_6 vbn mnd_6_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_6_8 mnd_6_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_1 vbn vbn mnd_7_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_2 mnd_7_1 vbn mnd_7_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_3 mnd_7_2 vbn mnd_7_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_4 mnd_7_3 vbn mnd_7_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_5 mnd_7_4 vbn mnd_7_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_6 mnd_7_5 vbn mnd_7_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_7 mnd_7_6 vbn mnd_7_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_7_8 mnd_7_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_1 vbn vbn mnd_8_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_2 mnd_8_1 vbn mnd_8_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_3 mnd_8_2 vbn mnd_8_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_4 mnd_8_3 vbn mnd_8_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_5 mnd_8_4 vbn mnd_8_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_6 mnd_8_5 vbn mnd_8_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_7 mnd_8_6 vbn mnd_8_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_8_8 mnd_8_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_1 vbn vbn mnd_9_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_2 mnd_9_1 vbn mnd_9_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_3 mnd_9_2 vbn mnd_9_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_4 mnd_9_3 vbn mnd_9_4 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_5 mnd_9_4 vbn mnd_9_5 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_6 mnd_9_5 vbn mnd_9_6 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_7 mnd_9_6 vbn mnd_9_7 vss sg13_lv_nmos w=1u l=5u ng=1
xmnd_9_8 mnd_9_7 vbn vss vss sg13_lv_nmos w=1u l=5u ng=1

* NMOS SOURCE DEVICE
* K = 4 times the diode (18 strings of 4), weak to moderate inversion at 0.5 uA
xmns_1_1 vbp vbn mns_1_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_1_2 mns_1_1 vbn mns_1_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_1_3 mns_1_2 vbn mns_1_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_1_4 mns_1_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_2_1 vbp vbn mns_2_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_2_2 mns_2_1 vbn mns_2_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_2_3 mns_2_2 vbn mns_2_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_2_4 mns_2_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_3_1 vbp vbn mns_3_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_3_2 mns_3_1 vbn mns_3_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_3_3 mns_3_2 vbn mns_3_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_3_4 mns_3_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_4_1 vbp vbn mns_4_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_4_2 mns_4_1 vbn mns_4_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_4_3 mns_4_2 vbn mns_4_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_4_4 mns_4_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_5_1 vbp vbn mns_5_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_5_2 mns_5_1 vbn mns_5_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_5_3 mns_5_2 vbn mns_5_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_5_4 mns_5_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_6_1 vbp vbn mns_6_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_6_2 mns_6_1 vbn mns_6_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_6_3 mns_6_2 vbn mns_6_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_6_4 mns_6_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_7_1 vbp vbn mns_7_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_7_2 mns_7_1 vbn mns_7_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_7_3 mns_7_2 vbn mns_7_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_7_4 mns_7_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_8_1 vbp vbn mns_8_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_8_2 mns_8_1 vbn mns_8_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_8_3 mns_8_2 vbn mns_8_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_8_4 mns_8_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_9_1 vbp vbn mns_9_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_9_2 mns_9_1 vbn mns_9_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_9_3 mns_9_2 vbn mns_9_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_9_4 mns_9_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_10_1 vbp vbn mns_10_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_10_2 mns_10_1 vbn mns_10_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_10_3 mns_10_2 vbn mns_10_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_10_4 mns_10_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_11_1 vbp vbn mns_11_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_11_2 mns_11_1 vbn mns_11_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_11_3 mns_11_2 vbn mns_11_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_11_4 mns_11_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_12_1 vbp vbn mns_12_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_12_2 mns_12_1 vbn mns_12_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_12_3 mns_12_2 vbn mns_12_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_12_4 mns_12_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_13_1 vbp vbn mns_13_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_13_2 mns_13_1 vbn mns_13_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_13_3 mns_13_2 vbn mns_13_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_13_4 mns_13_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_14_1 vbp vbn mns_14_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_14_2 mns_14_1 vbn mns_14_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_14_3 mns_14_2 vbn mns_14_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_14_4 mns_14_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_15_1 vbp vbn mns_15_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_15_2 mns_15_1 vbn mns_15_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_15_3 mns_15_2 vbn mns_15_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_15_4 mns_15_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_16_1 vbp vbn mns_16_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_16_2 mns_16_1 vbn mns_16_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_16_3 mns_16_2 vbn mns_16_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_16_4 mns_16_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_17_1 vbp vbn mns_17_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_17_2 mns_17_1 vbn mns_17_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_17_3 mns_17_2 vbn mns_17_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_17_4 mns_17_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1
xmns_18_1 vbp vbn mns_18_1 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_18_2 mns_18_1 vbn mns_18_2 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_18_3 mns_18_2 vbn mns_18_3 vss sg13_lv_nmos w=1u l=5u ng=1
xmns_18_4 mns_18_3 vbn source vss sg13_lv_nmos w=1u l=5u ng=1

* RESISTOR
* 8 segments of 17.9 kOhm, 143 kOhm in all, set 0.5 uA at tt, w 2u for flicker
xr1 source resistor_1 vss rppd w=2u l=138u b=0
xr2 resistor_1 resistor_2 vss rppd w=2u l=138u b=0
xr3 resistor_2 resistor_3 vss rppd w=2u l=138u b=0
xr4 resistor_3 resistor_4 vss rppd w=2u l=138u b=0
xr5 resistor_4 resistor_5 vss rppd w=2u l=138u b=0
xr6 resistor_5 resistor_6 vss rppd w=2u l=138u b=0
xr7 resistor_6 resistor_7 vss rppd w=2u l=138u b=0
xr8 resistor_7 vss vss rppd w=2u l=138u b=0

* WIRE LOADS
xwire_source source vss cparasitic c=10f
xwire_start start vss cparasitic c=5f

* START-UP
* While the core is off, msense is off and the weak pull-down holds start low, so minject feeds
* the nMOS diode. Once the core conducts, msense pulls start to within millivolts of vdd and
* minject is off. The pull-down leaves no zero-current DC solution, so a plain .op finds the
* running state. A pMOS injects because an nMOS at VGS 0 leaks nA at ff_hot.
xminject vbn start vdd vdd sg13_lv_pmos w=1u l=2u ng=1  ; small gate to couple little charge onto start
xmsense start vbp vdd vdd sg13_lv_pmos w=10u l=5u ng=1  ; two vbp units, ten times the pull-down
xpull_1 start vdd pull vss sg13_lv_nmos w=0.15u l=50u ng=1  ; about 0.1 uA, always on
xpull_2 pull vdd vss vss sg13_lv_nmos w=0.15u l=50u ng=1
xcstart start vss cap_cmim w=18u l=18u  ; 0.49 pF against the gate of minject

.ends bias
