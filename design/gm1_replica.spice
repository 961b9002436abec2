* Gm1 replica biases: rppd-defined tail diode, diode replicas for vb1, vcp and vcn on rppd-defined currents
.subckt gm1_replica vtail vb1 vcp vcn vbl vbn vbp vdd vss

* TAIL GATE
* The tail copies a diode whose current is set by rppd alone, so no reference noise reaches it.
* At offset the unbalanced legs pass a tenth of the tail noise to the output, and this keeps it near 1 nA.
xtail_diode vtail vtail vdd vdd sg13_lv_pmos w=450u l=42u ng=45 ; tail / 18 at its current density, the tail's area for flicker
xtail_set vtail vss vss rppd w=2u l=3260u ; 424 kOhm, 1.9 uA at vtail 0.82 V (tt)

* VB1
* asymmetric-pair sources at vdd - 0.29 V, which leaves the input pair 0.145 V
xb1_drop vdd b1_source vss rppd w=0.5u l=2850u
* vb1 steers the asymmetric pairs through their body effect at offset, so its current is set by rppd
* and its replica has four times the unit's area, to keep the reference's noise and flicker off it.
xb1_device vb1 vb1 b1_source b1_source sg13_lv_pmos w=80u l=14.2u ng=8 ; asymmetric unit x 0.25 / 3.6, area x 4
xb1_sink vb1 vss vss rppd w=0.5u l=3923u ; 2 MOhm, 0.25 uA at vb1 0.51 V

* VCP
* pMOS cascode sources at vdd - 0.43 V, 0.15 V above out at 0.58 V and 1.14 V
xcp_drop vdd cp_source vss rppd w=0.5u l=3400u
* a sixth of a cascode finger as six fingers in series, because the kit model does not scale with finger width
xcp_device_1 cp_1 vcp cp_source cp_source sg13_lv_pmos w=10u l=4u
xcp_device_2 cp_2 vcp cp_1 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_3 cp_3 vcp cp_2 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_4 cp_4 vcp cp_3 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_5 cp_5 vcp cp_4 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_6 vcp vcp cp_5 cp_source sg13_lv_pmos w=10u l=4u
xcp_sink vcp vss vss rppd w=0.5u l=2475u ; 1.3 MOhm, 0.25 uA at vcp 0.32 V

* VCN
* boost VGS plus cascode VGS, so the mirror input sees the same VDS as the boosted output
* The branch current is set by rppd, because noise on vcn moves the mirror's input VDS and its nMOS gds
* turns that into current. Its pMOS diode gives the booster load a quiet gate.
xcn_load_diode vbl vbl vdd vdd sg13_lv_pmos w=10u l=40u ; diode of the booster load
xcn_source vbl vcn vss rppd w=0.5u l=2400u ; 1.2 MOhm, 0.25 uA
* a third of a cascode finger, three fingers in series
xcn_cascode_1 vcn vcn cn_1 vss sg13_lv_nmos w=10u l=10u
xcn_cascode_2 cn_1 vcn cn_2 vss sg13_lv_nmos w=10u l=10u
xcn_cascode_3 cn_2 vcn cn_boost vss sg13_lv_nmos w=10u l=10u
xcn_boost cn_boost cn_boost vss vss sg13_lv_nmos w=4u l=18u ; copy of the boost device

.ends gm1_replica
