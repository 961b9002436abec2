* Bias-electrode driver: pMOS differential-difference pairs on the Gm1 gates, one-stage OTA with a cascoded nMOS mirror, body cap as its dominant pole
.subckt vcm_driver inp inn vcm vbn vbp vdd vss

* COMMON-MODE TARGET
* tail drop plus leg drop from rppd, then an input-device replica
* The branch current is set by rppd, because reference noise on the target reaches the inputs as common mode.
xtarget_drop vdd target_source vss rppd w=0.5u l=1058u
xtarget_device target target target_source target_source sg13_lv_pmos w=38.88u l=20u ng=4 ; input-device density at 1/72 of its current, four times the area for flicker
xtarget_sink target vss vss rppd w=0.5u l=5570u ; 2.7 MOhm, 0.26 uA at 0.71 V

* SENSE PAIRS
* Each input has a pair of its own against the target. Their odd transfers cancel at the target, so a
* differential offset leaves the common mode on it, where one shared pair would lift it by the log-cosh of the offset.
xtail_p_1 tail_p vbp vdd vdd sg13_lv_pmos w=5u l=5u ; a vbp unit and two in series, 0.75 uA
xtail_p_2 tail_p_mid vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_p_3 tail_p vbp tail_p_mid vdd sg13_lv_pmos w=5u l=5u
xtail_n_1 tail_n vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n_2 tail_n_mid vbp vdd vdd sg13_lv_pmos w=5u l=5u
xtail_n_3 tail_n vbp tail_n_mid vdd sg13_lv_pmos w=5u l=5u
* 37 nA a square, VSG 0.05 V below the input device, so both the tail and vcm above the inputs keep room
xsense_p vcm inp tail_p tail_p sg13_lv_pmos w=80u l=8u ng=8
xref_p ref_drain target tail_p tail_p sg13_lv_pmos w=80u l=8u ng=8
xsense_n vcm inn tail_n tail_n sg13_lv_pmos w=80u l=8u ng=8
xref_n ref_drain target tail_n tail_n sg13_lv_pmos w=80u l=8u ng=8

* NMOS MIRROR
* 1.8 uA a square for a low gm, 240 um2 a device for flicker
xmirror_diode ref_drain ref_drain vss vss sg13_lv_nmos w=10u l=24u
xmirror_copy mirror_copy ref_drain vss vss sg13_lv_nmos w=10u l=24u
* The kit's nMOS gives a gm/gds near 50, so the output needs a cascode. Its gate sits on vbn, and at
* 30 nA a square its VGS is about 0.2 V below the vbn unit's, which leaves the copy that much VDS.
xmirror_cascode vcm vbn mirror_copy vss sg13_lv_nmos w=100u l=4u ng=10
.ends vcm_driver
