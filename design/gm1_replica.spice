* Gm1 replica biases: input-device replica for vcm, diode replicas for vb1, vcp and vcn, low-impedance divider for the quiet well bias
.subckt gm1_replica vcm vb1 vcp vcn vwell vbn vbp vdd vss

* VCM
* tail drop 0.065 V plus leg drop 0.08 V, at 0.27 uA from two vbn units in series
xcm_drop vdd cm_source vss rppd w=0.5u l=1058u
xcm_device vcm vcm cm_source cm_source sg13_lv_pmos w=19.44u l=10u ng=2 ; input device / 72
xcm_sink_1 vcm vbn cm_sink vss sg13_lv_nmos w=1u l=5u
xcm_sink_2 cm_sink vbn vss vss sg13_lv_nmos w=1u l=5u

* VB1
* asymmetric-pair sources at vdd - 0.29 V, which leaves the input pair 0.145 V
xb1_drop vdd b1_source vss rppd w=0.5u l=2235u
xb1_device vb1 vb1 b1_source b1_source sg13_lv_pmos w=40u l=7.1u ng=4 ; asymmetric unit x 0.25 / 3.6
xb1_sink_1 vb1 vbn b1_sink vss sg13_lv_nmos w=1u l=5u ; two vbn units in series, 0.25 uA
xb1_sink_2 b1_sink vbn vss vss sg13_lv_nmos w=1u l=5u

* VCP
* pMOS cascode sources at vdd - 0.43 V, 0.15 V above out at 0.58 V and 1.14 V
xcp_drop vdd cp_source vss rppd w=0.5u l=3347u
* a sixth of a cascode finger as six fingers in series, because the kit model does not scale with finger width
xcp_device_1 cp_1 vcp cp_source cp_source sg13_lv_pmos w=10u l=4u
xcp_device_2 cp_2 vcp cp_1 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_3 cp_3 vcp cp_2 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_4 cp_4 vcp cp_3 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_5 cp_5 vcp cp_4 cp_source sg13_lv_pmos w=10u l=4u
xcp_device_6 vcp vcp cp_5 cp_source sg13_lv_pmos w=10u l=4u
xcp_sink_1 vcp vbn cp_sink vss sg13_lv_nmos w=1u l=5u
xcp_sink_2 cp_sink vbn vss vss sg13_lv_nmos w=1u l=5u

* VCN
* boost VGS plus cascode VGS, so the mirror input sees the same VDS as the boosted output
xcn_source_1 cn_source vbp vdd vdd sg13_lv_pmos w=5u l=5u
xcn_source_2 vcn vbp cn_source vdd sg13_lv_pmos w=5u l=5u
* a third of a cascode finger, three fingers in series
xcn_cascode_1 vcn vcn cn_1 vss sg13_lv_nmos w=10u l=10u
xcn_cascode_2 cn_1 vcn cn_2 vss sg13_lv_nmos w=10u l=10u
xcn_cascode_3 cn_2 vcn cn_boost vss sg13_lv_nmos w=10u l=10u
xcn_boost cn_boost cn_boost vss vss sg13_lv_nmos w=4u l=18u ; copy of the boost device

* WELL BIAS
* A resistive divider carries no MOS flicker, and 1.5 uA keeps its source resistance near 160 kOhm,
* because the well bias is a signal input and a high-impedance node also picks up the well capacitance.
* The tap sits at 0.73 VDD, near the middle of the usable vf range.
xwell_top vdd vwell vss rppd w=2u l=1667u
xwell_bottom vwell vss vss rppd w=2u l=4506u
xwell_cap_1 vwell vss cap_cmim w=75u l=75u
xwell_cap_2 vwell vss cap_cmim w=75u l=75u
xwell_cap_3 vwell vss cap_cmim w=75u l=75u
xwire_well vwell vss cparasitic c=200f
.ends gm1_replica
