* Typed out by make nodeset from the tt operating point at zero offset
.nodeset v(vdd_source) = 1.2
.nodeset v(vdd) = 1.19995
.nodeset v(vref_source) = 0.45
.nodeset v(vref) = 0.45
.nodeset v(bias_source) = 0.711364
.nodeset v(vcm) = 0.711364
.nodeset v(body) = 0.711572
.nodeset v(bodyx) = 0.711572
.nodeset v(signal_p) = 0.711572
.nodeset v(signal_n) = 0.711572
.nodeset v(source_p) = 0.711572
.nodeset v(inp) = 0.711675
.nodeset v(source_n) = 0.711572
.nodeset v(inn) = 0.711675
.nodeset v(offset_split) = 0
.nodeset v(offset_single) = 0
.nodeset v(split_p) = 0.711572
.nodeset v(step_p) = 0.711572
.nodeset v(next_supply) = 1.2
.nodeset v(next_bias) = 0.820302
.nodeset v(next_tail) = 0.856709
.nodeset v(next_dp) = 0.0452157
.nodeset v(out) = 0.449431
.nodeset v(next_dn) = 0.0445175
.nodeset v(xdut.xbias.mpd_1_1) = 1.18449
.nodeset v(xdut.vbp) = 0.767179
.nodeset v(xdut.xbias.mpd_1_2) = 1.16499
.nodeset v(xdut.xbias.mpd_1_3) = 1.13645
.nodeset v(xdut.xbias.mpd_2_1) = 1.18449
.nodeset v(xdut.xbias.mpd_2_2) = 1.16499
.nodeset v(xdut.xbias.mpd_2_3) = 1.13645
.nodeset v(xdut.xbias.mpd_3_1) = 1.18449
.nodeset v(xdut.xbias.mpd_3_2) = 1.16499
.nodeset v(xdut.xbias.mpd_3_3) = 1.13645
.nodeset v(xdut.xbias.mpd_4_1) = 1.18449
.nodeset v(xdut.xbias.mpd_4_2) = 1.16499
.nodeset v(xdut.xbias.mpd_4_3) = 1.13645
.nodeset v(xdut.xbias.mpm_1_1) = 1.18445
.nodeset v(xdut.xbias.mpm_1_2) = 1.16487
.nodeset v(xdut.xbias.mpm_1_3) = 1.13615
.nodeset v(xdut.vbn) = 0.3173
.nodeset v(xdut.xbias.mpm_2_1) = 1.18445
.nodeset v(xdut.xbias.mpm_2_2) = 1.16487
.nodeset v(xdut.xbias.mpm_2_3) = 1.13615
.nodeset v(xdut.xbias.mpm_3_1) = 1.18445
.nodeset v(xdut.xbias.mpm_3_2) = 1.16487
.nodeset v(xdut.xbias.mpm_3_3) = 1.13615
.nodeset v(xdut.xbias.mpm_4_1) = 1.18445
.nodeset v(xdut.xbias.mpm_4_2) = 1.16487
.nodeset v(xdut.xbias.mpm_4_3) = 1.13615
.nodeset v(xdut.xbias.mnd_1_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_1_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_1_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_1_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_1_5) = 0.026709
.nodeset v(xdut.xbias.mnd_1_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_1_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_2_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_2_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_2_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_2_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_2_5) = 0.026709
.nodeset v(xdut.xbias.mnd_2_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_2_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_3_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_3_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_3_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_3_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_3_5) = 0.026709
.nodeset v(xdut.xbias.mnd_3_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_3_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_4_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_4_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_4_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_4_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_4_5) = 0.026709
.nodeset v(xdut.xbias.mnd_4_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_4_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_5_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_5_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_5_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_5_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_5_5) = 0.026709
.nodeset v(xdut.xbias.mnd_5_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_5_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_6_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_6_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_6_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_6_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_6_5) = 0.026709
.nodeset v(xdut.xbias.mnd_6_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_6_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_7_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_7_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_7_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_7_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_7_5) = 0.026709
.nodeset v(xdut.xbias.mnd_7_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_7_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_8_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_8_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_8_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_8_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_8_5) = 0.026709
.nodeset v(xdut.xbias.mnd_8_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_8_7) = 0.00800411
.nodeset v(xdut.xbias.mnd_9_1) = 0.0967686
.nodeset v(xdut.xbias.mnd_9_2) = 0.0694882
.nodeset v(xdut.xbias.mnd_9_3) = 0.0517817
.nodeset v(xdut.xbias.mnd_9_4) = 0.0381007
.nodeset v(xdut.xbias.mnd_9_5) = 0.026709
.nodeset v(xdut.xbias.mnd_9_6) = 0.0168198
.nodeset v(xdut.xbias.mnd_9_7) = 0.00800411
.nodeset v(xdut.xbias.mns_1_1) = 0.127657
.nodeset v(xdut.xbias.mns_1_2) = 0.0993187
.nodeset v(xdut.xbias.mns_1_3) = 0.0829211
.nodeset v(xdut.xbias.source) = 0.0708486
.nodeset v(xdut.xbias.mns_2_1) = 0.127657
.nodeset v(xdut.xbias.mns_2_2) = 0.0993187
.nodeset v(xdut.xbias.mns_2_3) = 0.0829211
.nodeset v(xdut.xbias.mns_3_1) = 0.127657
.nodeset v(xdut.xbias.mns_3_2) = 0.0993187
.nodeset v(xdut.xbias.mns_3_3) = 0.0829211
.nodeset v(xdut.xbias.mns_4_1) = 0.127657
.nodeset v(xdut.xbias.mns_4_2) = 0.0993187
.nodeset v(xdut.xbias.mns_4_3) = 0.0829211
.nodeset v(xdut.xbias.mns_5_1) = 0.127657
.nodeset v(xdut.xbias.mns_5_2) = 0.0993187
.nodeset v(xdut.xbias.mns_5_3) = 0.0829211
.nodeset v(xdut.xbias.mns_6_1) = 0.127657
.nodeset v(xdut.xbias.mns_6_2) = 0.0993187
.nodeset v(xdut.xbias.mns_6_3) = 0.0829211
.nodeset v(xdut.xbias.mns_7_1) = 0.127657
.nodeset v(xdut.xbias.mns_7_2) = 0.0993187
.nodeset v(xdut.xbias.mns_7_3) = 0.0829211
.nodeset v(xdut.xbias.mns_8_1) = 0.127657
.nodeset v(xdut.xbias.mns_8_2) = 0.0993187
.nodeset v(xdut.xbias.mns_8_3) = 0.0829211
.nodeset v(xdut.xbias.mns_9_1) = 0.127657
.nodeset v(xdut.xbias.mns_9_2) = 0.0993187
.nodeset v(xdut.xbias.mns_9_3) = 0.0829211
.nodeset v(xdut.xbias.mns_10_1) = 0.127657
.nodeset v(xdut.xbias.mns_10_2) = 0.0993187
.nodeset v(xdut.xbias.mns_10_3) = 0.0829211
.nodeset v(xdut.xbias.mns_11_1) = 0.127657
.nodeset v(xdut.xbias.mns_11_2) = 0.0993187
.nodeset v(xdut.xbias.mns_11_3) = 0.0829211
.nodeset v(xdut.xbias.mns_12_1) = 0.127657
.nodeset v(xdut.xbias.mns_12_2) = 0.0993187
.nodeset v(xdut.xbias.mns_12_3) = 0.0829211
.nodeset v(xdut.xbias.mns_13_1) = 0.127657
.nodeset v(xdut.xbias.mns_13_2) = 0.0993187
.nodeset v(xdut.xbias.mns_13_3) = 0.0829211
.nodeset v(xdut.xbias.mns_14_1) = 0.127657
.nodeset v(xdut.xbias.mns_14_2) = 0.0993187
.nodeset v(xdut.xbias.mns_14_3) = 0.0829211
.nodeset v(xdut.xbias.mns_15_1) = 0.127657
.nodeset v(xdut.xbias.mns_15_2) = 0.0993187
.nodeset v(xdut.xbias.mns_15_3) = 0.0829211
.nodeset v(xdut.xbias.mns_16_1) = 0.127657
.nodeset v(xdut.xbias.mns_16_2) = 0.0993187
.nodeset v(xdut.xbias.mns_16_3) = 0.0829211
.nodeset v(xdut.xbias.mns_17_1) = 0.127657
.nodeset v(xdut.xbias.mns_17_2) = 0.0993187
.nodeset v(xdut.xbias.mns_17_3) = 0.0829211
.nodeset v(xdut.xbias.mns_18_1) = 0.127657
.nodeset v(xdut.xbias.mns_18_2) = 0.0993187
.nodeset v(xdut.xbias.mns_18_3) = 0.0829211
.nodeset v(xdut.xbias.resistor_1) = 0.0619925
.nodeset v(xdut.xbias.xr1.dt) = 0
.nodeset v(xdut.xbias.resistor_2) = 0.0531364
.nodeset v(xdut.xbias.xr2.dt) = 0
.nodeset v(xdut.xbias.resistor_3) = 0.0442804
.nodeset v(xdut.xbias.xr3.dt) = 0
.nodeset v(xdut.xbias.resistor_4) = 0.0354243
.nodeset v(xdut.xbias.xr4.dt) = 0
.nodeset v(xdut.xbias.resistor_5) = 0.0265682
.nodeset v(xdut.xbias.xr5.dt) = 0
.nodeset v(xdut.xbias.resistor_6) = 0.0177121
.nodeset v(xdut.xbias.xr6.dt) = 0
.nodeset v(xdut.xbias.resistor_7) = 0.00885607
.nodeset v(xdut.xbias.xr7.dt) = 0
.nodeset v(xdut.xbias.xr8.dt) = 0
.nodeset v(xdut.xbias.start) = 1.18392
.nodeset v(xdut.xbias.pull) = 0.281763
.nodeset v(xdut.xbias.xcstart.1) = 1.18392
.nodeset v(xdut.vtail) = 0.822834
.nodeset v(xdut.xreplica.tail_lift) = 0.704939
.nodeset v(xdut.xreplica.copy_source) = 1.07485
.nodeset v(xdut.xreplica.xtail_copy_source.dt) = 0
.nodeset v(xdut.xreplica.tail_gate) = 0.533916
.nodeset v(xdut.xreplica.tail_sink) = 0.515598
.nodeset v(xdut.xreplica.tail_source) = 0.366951
.nodeset v(xdut.xreplica.xtail_set.dt) = 0
.nodeset v(xdut.xreplica.tail_start) = 1.181
.nodeset v(xdut.vcn) = 0.484099
.nodeset v(xdut.xreplica.feed_source) = 1.13267
.nodeset v(xdut.xreplica.xcn_feed_source.dt) = 0
.nodeset v(xdut.xreplica.cn_1) = 0.287008
.nodeset v(xdut.xreplica.cn_2) = 0.260214
.nodeset v(xdut.xreplica.cn_boost) = 0.242735
.nodeset v(xdut.vbl) = 0.702263
.nodeset v(xdut.xreplica.bl_1) = 0.291127
.nodeset v(xdut.xreplica.bl_2) = 0.262454
.nodeset v(xdut.xreplica.bl_sink) = 0.244356
.nodeset v(xdut.xreplica.b1_source) = 0.916307
.nodeset v(xdut.xreplica.xb1_drop.dt) = 0
.nodeset v(xdut.vb1) = 0.597497
.nodeset v(xdut.xreplica.b1_gate) = 0.159158
.nodeset v(xdut.xreplica.b1_feed_source) = 1.13265
.nodeset v(xdut.xreplica.xb1_feed_source.dt) = 0
.nodeset v(xdut.xreplica.b1_sink) = 0.121914
.nodeset v(xdut.xreplica.cp_source) = 0.854267
.nodeset v(xdut.xreplica.xcp_drop.dt) = 0
.nodeset v(xdut.xreplica.cp_1) = 0.843461
.nodeset v(xdut.vcp) = 0.40427
.nodeset v(xdut.xreplica.cp_2) = 0.831127
.nodeset v(xdut.xreplica.cp_3) = 0.816505
.nodeset v(xdut.xreplica.cp_4) = 0.797971
.nodeset v(xdut.xreplica.cp_5) = 0.770635
.nodeset v(xdut.xreplica.cp_sink) = 0.118279
.nodeset v(xdut.xdriver.target) = 0.712544
.nodeset v(xdut.xdriver.regulate_gate) = 0.434145
.nodeset v(xdut.xdriver.regulate_source) = 0.226646
.nodeset v(xdut.xdriver.xtarget_set.dt) = 0
.nodeset v(xdut.xdriver.xtarget_compensation.1) = 0.434145
.nodeset v(xdut.xdriver.xtarget_bypass_1.1) = 0.712544
.nodeset v(xdut.xdriver.xtarget_bypass_2.1) = 0.712544
.nodeset v(xdut.xdriver.xtarget_bypass_3.1) = 0.712544
.nodeset v(xdut.xdriver.xtarget_bypass_4.1) = 0.712544
.nodeset v(xdut.xdriver.tail_p) = 1.02193
.nodeset v(xdut.xdriver.tail_p_mid) = 1.16547
.nodeset v(xdut.xdriver.tail_n) = 1.02193
.nodeset v(xdut.xdriver.tail_n_mid) = 1.16547
.nodeset v(xdut.xdriver.sense_drain) = 0.241534
.nodeset v(xdut.xdriver.ref_drain) = 0.240013
.nodeset v(xdut.xdriver.source_feed_mid) = 0.196736
.nodeset v(xdut.xdriver.source_gate) = 0.635386
.nodeset v(xdut.xdriver.sink_mid) = 0.198738
.nodeset v(xdut.xdriver.integrator_feed_mid) = 0.197649
.nodeset v(xdut.xdriver.integrator_gate) = 0.731529
.nodeset v(xdut.xdriver.drive_p) = 0.865659
.nodeset v(xdut.xdriver.sink_cascode_source) = 0.170144
.nodeset v(xdut.xdriver.drive_n) = 0.590954
.nodeset v(xdut.xdriver.xcint_1.1) = 0.865659
.nodeset v(xdut.xdriver.xcint_2.1) = 0.865659
.nodeset v(xdut.xdriver.xcint_3.1) = 0.865659
.nodeset v(xdut.xdriver.xcint_4.1) = 0.865659
.nodeset v(xdut.xdriver.xcomp_1.1) = 0.711364
.nodeset v(xdut.xdriver.xcomp_2.1) = 0.711364
.nodeset v(xdut.xdriver.xcomp_3.1) = 0.711364
.nodeset v(xdut.xdriver.xcomp_4.1) = 0.711364
.nodeset v(xdut.xdriver.bias_p) = 0.474321
.nodeset v(xdut.xdriver.bias_n) = 0.739989
.nodeset v(xdut.xdriver.bias_p_mid) = 0.830326
.nodeset v(xdut.xdriver.bias_n_mid) = 0.532791
.nodeset v(xdut.xgm1.source_p) = 1.06816
.nodeset v(xdut.tail) = 1.11425
.nodeset v(xdut.xgm1.x0.dt) = 0
.nodeset v(xdut.xgm1.drain_n) = 0.893975
.nodeset v(xdut.xgm1.source_n) = 1.06816
.nodeset v(xdut.xgm1.cascode_p) = 0.766344
.nodeset v(xdut.xgm1.drain_p) = 0.893942
.nodeset v(xdut.vf) = 0.801016
.nodeset v(xdut.xgm1.mirror_n) = 0.2388
.nodeset v(xdut.xgm1.boost) = 0.473339
.nodeset v(xdut.xgm1.cascode_n) = 0.766577
.nodeset v(xdut.vwell) = 0.80134
.nodeset v(xdut.xgm1.mirror_p) = 0.239737
.nodeset v(xdut.xgm1.mirror_in) = 0.31027
.nodeset v(xdut.xgm1.x899.dt) = 0
.nodeset v(xdut.xgm1.net_339_31_489_06) = 0
.nodeset v(xdut.xgm1.net_345_31_489_06) = 0
.nodeset v(xdut.xgm2.tail_p1_1) = 1.18783
.nodeset v(xdut.xgm2.tail_p1_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p1_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p1_4) = 1.12827
.nodeset v(xdut.xgm2.s_p) = 0.771727
.nodeset v(xdut.xgm2.tail_p2_1) = 1.18783
.nodeset v(xdut.xgm2.tail_p2_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p2_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p2_4) = 1.12827
.nodeset v(xdut.xgm2.tail_p3_1) = 1.18783
.nodeset v(xdut.xgm2.tail_p3_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p3_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p3_4) = 1.12827
.nodeset v(xdut.xgm2.tail_p4_1) = 1.18783
.nodeset v(xdut.xgm2.tail_p4_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p4_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p4_4) = 1.12827
.nodeset v(xdut.xgm2.tail_p5_1) = 1.18783
.nodeset v(xdut.xgm2.tail_p5_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p5_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p5_4) = 1.12827
.nodeset v(xdut.xgm2.tail_n1_1) = 1.18783
.nodeset v(xdut.xgm2.tail_n1_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n1_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n1_4) = 1.12827
.nodeset v(xdut.xgm2.s_n) = 0.771258
.nodeset v(xdut.xgm2.tail_n2_1) = 1.18783
.nodeset v(xdut.xgm2.tail_n2_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n2_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n2_4) = 1.12827
.nodeset v(xdut.xgm2.tail_n3_1) = 1.18783
.nodeset v(xdut.xgm2.tail_n3_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n3_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n3_4) = 1.12827
.nodeset v(xdut.xgm2.tail_n4_1) = 1.18783
.nodeset v(xdut.xgm2.tail_n4_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n4_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n4_4) = 1.12827
.nodeset v(xdut.xgm2.tail_n5_1) = 1.18783
.nodeset v(xdut.xgm2.tail_n5_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n5_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n5_4) = 1.12827
.nodeset v(xdut.xgm2.d_p) = 0.384079
.nodeset v(xdut.xgm2.d_n) = 0.384378
.nodeset v(xdut.xgm2.mid) = 0.771493
.nodeset v(xdut.xgm2.xdegen_p.dt) = 0
.nodeset v(xdut.xgm2.xdegen_n.dt) = 0
.nodeset v(xdut.xgm2.cross) = 0.493446
.nodeset v(xdut.xgmf.feed1) = 0.00642379
.nodeset v(xdut.xgmf.feed2) = 0.0133528
.nodeset v(xdut.xgmf.feed3) = 0.0209084
.nodeset v(xdut.xgmf.feed4) = 0.0292658
.nodeset v(xdut.xgmf.feed5) = 0.0386944
.nodeset v(xdut.xgmf.feed6) = 0.0496424
.nodeset v(xdut.xgmf.feed7) = 0.0629524
.nodeset v(xdut.xgmf.feed8) = 0.0805618
.nodeset v(xdut.xgmf.feed9) = 0.109268
.nodeset v(xdut.xgmf.bias_feed) = 0.582966
.nodeset v(xdut.xgmf.tail1) = 1.19791
.nodeset v(xdut.xgmf.tail2) = 1.19575
.nodeset v(xdut.xgmf.tail3) = 1.19345
.nodeset v(xdut.xgmf.tail4) = 1.191
.nodeset v(xdut.xgmf.tail5) = 1.18836
.nodeset v(xdut.xgmf.tail6) = 1.18551
.nodeset v(xdut.xgmf.tail7) = 1.18239
.nodeset v(xdut.xgmf.tail8) = 1.17895
.nodeset v(xdut.xgmf.tail9) = 1.17509
.nodeset v(xdut.xgmf.tail10) = 1.1707
.nodeset v(xdut.xgmf.tail11) = 1.16558
.nodeset v(xdut.xgmf.tail12) = 1.1594
.nodeset v(xdut.xgmf.tail13) = 1.15156
.nodeset v(xdut.xgmf.tail14) = 1.14071
.nodeset v(xdut.xgmf.tail15) = 1.12255
.nodeset v(xdut.xgmf.tail) = 0.818336
.nodeset v(xdut.xgmf.d_p) = 0.300118
.nodeset v(xdut.xgmf.d_n) = 0.29962
.nodeset v(xdut.xgmf.div_p1) = 0.00166942
.nodeset v(xdut.xgmf.div_p2) = 0.00345392
.nodeset v(xdut.xgmf.div_p3) = 0.00537055
.nodeset v(xdut.xgmf.div_p4) = 0.00744049
.nodeset v(xdut.xgmf.div_p5) = 0.00969042
.nodeset v(xdut.xgmf.div_p6) = 0.0121547
.nodeset v(xdut.xgmf.div_p7) = 0.0148784
.nodeset v(xdut.xgmf.div_p8) = 0.0179229
.nodeset v(xdut.xgmf.div_p9) = 0.0213739
.nodeset v(xdut.xgmf.div_p10) = 0.0253569
.nodeset v(xdut.xgmf.div_p11) = 0.0300664
.nodeset v(xdut.xgmf.div_p12) = 0.035828
.nodeset v(xdut.xgmf.div_p13) = 0.0432511
.nodeset v(xdut.xgmf.div_p14) = 0.0537005
.nodeset v(xdut.xgmf.div_p15) = 0.0715077
.nodeset v(xdut.vint) = 0.570794
.nodeset v(xdut.xgmf.div_n1) = 0.00167025
.nodeset v(xdut.xgmf.div_n2) = 0.00345569
.nodeset v(xdut.xgmf.div_n3) = 0.00537342
.nodeset v(xdut.xgmf.div_n4) = 0.00744463
.nodeset v(xdut.xgmf.div_n5) = 0.00969607
.nodeset v(xdut.xgmf.div_n6) = 0.0121621
.nodeset v(xdut.xgmf.div_n7) = 0.0148881
.nodeset v(xdut.xgmf.div_n8) = 0.0179354
.nodeset v(xdut.xgmf.div_n9) = 0.02139
.nodeset v(xdut.xgmf.div_n10) = 0.0253777
.nodeset v(xdut.xgmf.div_n11) = 0.0300939
.nodeset v(xdut.xgmf.div_n12) = 0.0358656
.nodeset v(xdut.xgmf.div_n13) = 0.0433054
.nodeset v(xdut.xgmf.div_n14) = 0.0537884
.nodeset v(xdut.xgmf.div_n15) = 0.0716956
.nodeset v(xdut.xgmf.mirror) = 0.923761
.nodeset v(xdut.xgmf.cascode_gate) = 0.954875
.nodeset v(xdut.xgmf.miller_sink) = 0.270745
.nodeset v(xdut.xgmf.miller_degeneration) = 0.109778
.nodeset v(xdut.xgmf.xcs_degeneration.dt) = 0
.nodeset v(xdut.xgmf.well_sink) = 0.270745
.nodeset v(xdut.xgmf.well_degeneration) = 0.109778
.nodeset v(xdut.xgmf.xwell_degeneration.dt) = 0
.nodeset v(xdut.xgmf.cascode_mirror) = 0.743361
.nodeset v(xdut.xgmf.boost_bias_p) = 0.787296
.nodeset v(xdut.xgmf.boost_bias_n) = 0.241399
.nodeset v(xdut.xgmf.level_bias_p) = 0.787204
.nodeset v(xdut.xgmf.level_bias_n) = 0.241483
.nodeset v(xdut.xgmf.xboost_hold_p.1) = 0.787296
.nodeset v(xdut.xgmf.xboost_hold_n.1) = 0.241399
.nodeset v(xdut.xgmf.xlevel_hold_p.1) = 0.787204
.nodeset v(xdut.xgmf.xlevel_hold_n.1) = 0.241483
.nodeset v(xdut.xgmf.trip_high_mirror) = 0.862369
.nodeset v(xdut.xgmf.trip_high_sense) = 0.334933
.nodeset v(xdut.xgmf.trip_high_tail) = 0.124886
.nodeset v(xdut.xgmf.xtrip_high_drop.dt) = 0
.nodeset v(xdut.xgmf.trip_high_out) = 0.125128
.nodeset v(xdut.xgmf.trip_high_idle) = 1.14035
.nodeset v(xdut.xgmf.trip_high_supply) = 1.14214
.nodeset v(xdut.xgmf.release_high_mirror) = 0.859113
.nodeset v(xdut.xgmf.release_high_sense) = 0.332686
.nodeset v(xdut.xgmf.release_high_tail) = 0.229934
.nodeset v(xdut.xgmf.xrelease_high_drop.dt) = 0
.nodeset v(xdut.xgmf.release_high_out) = 0.231558
.nodeset v(xdut.xgmf.release_high_idle) = 1.14012
.nodeset v(xdut.xgmf.release_high_supply) = 1.14219
.nodeset v(xdut.xgmf.qualify_tail1) = 1.19791
.nodeset v(xdut.xgmf.qualify_tail2) = 1.19575
.nodeset v(xdut.xgmf.qualify_tail3) = 1.19345
.nodeset v(xdut.xgmf.qualify_tail4) = 1.191
.nodeset v(xdut.xgmf.qualify_tail5) = 1.18836
.nodeset v(xdut.xgmf.qualify_tail6) = 1.18551
.nodeset v(xdut.xgmf.qualify_tail7) = 1.18239
.nodeset v(xdut.xgmf.qualify_tail8) = 1.17894
.nodeset v(xdut.xgmf.qualify_tail9) = 1.17508
.nodeset v(xdut.xgmf.qualify_tail10) = 1.17069
.nodeset v(xdut.xgmf.qualify_tail11) = 1.16557
.nodeset v(xdut.xgmf.qualify_tail12) = 1.15939
.nodeset v(xdut.xgmf.qualify_tail13) = 1.15154
.nodeset v(xdut.xgmf.qualify_tail14) = 1.14068
.nodeset v(xdut.xgmf.qualify_tail15) = 1.12248
.nodeset v(xdut.xgmf.qualify_feed) = 0.324257
.nodeset v(xdut.xgmf.qualify_high1) = 0.00743899
.nodeset v(xdut.xgmf.qualify_high2) = 0.0179151
.nodeset v(xdut.xgmf.qualify_high3) = 0.0357915
.nodeset v(xdut.xgmf.qualify_mirror) = 0.838415
.nodeset v(xdut.xgmf.high_set) = 1.1999
.nodeset v(xdut.xgmf.qualify_low1) = 9.73071e-06
.nodeset v(xdut.xgmf.qualify_low2) = 1.94651e-05
.nodeset v(xdut.xgmf.qualify_low3) = 2.92032e-05
.nodeset v(xdut.xgmf.low_set) = 3.8945e-05
.nodeset v(xdut.xgmf.high_memory) = 2.17299e-06
.nodeset v(xdut.xgmf.high_reset) = 2.17205e-06
.nodeset v(xdut.xgmf.xhigh_hold.1) = 2.17299e-06
.nodeset v(xdut.xgmf.high_level_mirror) = 0.189419
.nodeset v(xdut.xgmf.high_level_drop) = 0.56843
.nodeset v(xdut.xgmf.high_level_tail) = 0.685885
.nodeset v(xdut.xgmf.xhigh_level_drop.dt) = 0
.nodeset v(xdut.xgmf.high_level_out) = 0.680929
.nodeset v(xdut.xgmf.high_level_on) = 0.0300222
.nodeset v(xdut.xgmf.high_level_return) = 0.029524
.nodeset v(xdut.xgmf.high_limit) = 6.30592e-07
.nodeset v(xdut.xgmf.high_diode) = 1.1803
.nodeset v(xdut.xgmf.trip_low_mirror) = 0.187063
.nodeset v(xdut.xgmf.trip_low_sense) = 0.711467
.nodeset v(xdut.xgmf.trip_low_tail) = 0.938045
.nodeset v(xdut.xgmf.xtrip_low_drop.dt) = 0
.nodeset v(xdut.xgmf.trip_low_out) = 0.937172
.nodeset v(xdut.xgmf.trip_low_on) = 0.0300096
.nodeset v(xdut.xgmf.trip_low_return) = 0.0296967
.nodeset v(xdut.xgmf.release_low_mirror) = 0.188426
.nodeset v(xdut.xgmf.release_low_sense) = 0.712685
.nodeset v(xdut.xgmf.release_low_tail) = 0.789998
.nodeset v(xdut.xgmf.xrelease_low_drop.dt) = 0
.nodeset v(xdut.xgmf.release_low_out) = 0.78446
.nodeset v(xdut.xgmf.release_low_on) = 0.0299631
.nodeset v(xdut.xgmf.release_low_return) = 0.029566
.nodeset v(xdut.xgmf.low_memory) = 1.19993
.nodeset v(xdut.xgmf.low_reset) = 1.19993
.nodeset v(xdut.xgmf.xlow_hold.1) = 1.19993
.nodeset v(xdut.xgmf.low_level_mirror) = 0.852673
.nodeset v(xdut.xgmf.low_level_drop) = 0.550818
.nodeset v(xdut.xgmf.low_level_tail) = 0.443767
.nodeset v(xdut.xgmf.xlow_level_drop.dt) = 0
.nodeset v(xdut.xgmf.low_level_out) = 0.445619
.nodeset v(xdut.xgmf.low_level_idle) = 1.13901
.nodeset v(xdut.xgmf.low_level_supply) = 1.14227
.nodeset v(xdut.xgmf.low_limit) = 1.19995
.nodeset v(xdut.xgmf.low_diode) = 0.00426398
.nodeset v(xdut.xcaps.xcl1.1) = 0.449431
.nodeset v(xdut.xcaps.xcl2.1) = 0.449431
.nodeset v(xdut.xcaps.xcl3.1) = 0.449431
.nodeset v(xdut.xcaps.xcl4.1) = 0.449431
.nodeset v(xdut.xcaps.xcl5.1) = 0.449431
.nodeset v(xdut.xcaps.xcl6.1) = 0.449431
.nodeset v(xdut.xcaps.xcl7.1) = 0.449431
.nodeset v(xdut.xcaps.xcl8.1) = 0.449431
.nodeset v(xdut.xcaps.xcl9.1) = 0.449431
.nodeset v(xdut.xcaps.xcl10.1) = 0.449431
.nodeset v(xdut.xcaps.xcl11.1) = 0.449431
.nodeset v(xdut.xcaps.xcf1.1) = 0.570794
.nodeset v(xdut.xcaps.xcf2.1) = 0.570794
.nodeset v(xdut.xcaps.xcf3.1) = 0.570794
.nodeset v(xdut.xcaps.xcf4.1) = 0.570794
.nodeset v(xdut.xcaps.xcf5.1) = 0.570794
.nodeset v(xdut.xcaps.xcf6.1) = 0.570794
.nodeset v(xdut.xcaps.xcf7.1) = 0.570794
.nodeset v(xdut.xcaps.xcf8.1) = 0.570794
.nodeset v(xdut.xcaps.xcf9.1) = 0.570794
.nodeset v(xdut.xcaps.xcf10.1) = 0.570794
.nodeset v(xdut.xcaps.xcf11.1) = 0.570794
.nodeset v(xdut.xcaps.xcf12.1) = 0.570794
.nodeset v(xdut.xcaps.xcf13.1) = 0.570794
.nodeset v(xdut.xcaps.xcf14.1) = 0.570794
.nodeset v(xdut.xcaps.xcf15.1) = 0.570794
.nodeset v(xdut.xcaps.xcf16.1) = 0.570794
.nodeset v(xdut.xcaps.xcf17.1) = 0.570794
.nodeset v(xdut.xcaps.xcf18.1) = 0.570794
.nodeset v(xdut.xcaps.xcf19.1) = 0.570794
.nodeset v(xdut.xcaps.xcf20.1) = 0.570794
.nodeset v(xdut.xcaps.xcf21.1) = 0.570794
.nodeset v(xdut.xcaps.xcf22.1) = 0.570794
.nodeset v(xdut.xcaps.xcf23.1) = 0.570794
.nodeset v(xdut.xcaps.xcf24.1) = 0.570794
.nodeset v(xdut.xcaps.xcf25.1) = 0.570794
.nodeset v(xdut.xcaps.xcf26.1) = 0.570794
.nodeset v(xdut.xcaps.xcf27.1) = 0.570794
.nodeset v(xdut.xcaps.xcf28.1) = 0.570794
.nodeset v(xdut.xcaps.xcf29.1) = 0.570794
.nodeset v(xdut.xcaps.xcf30.1) = 0.570794
.nodeset v(xdut.xcaps.xcf31.1) = 0.570794
.nodeset v(xdut.xcaps.xcf32.1) = 0.570794
.nodeset v(xdut.xcaps.xcf33.1) = 0.570794
.nodeset v(xdut.xcaps.xcf34.1) = 0.570794
.nodeset v(xdut.xcaps.xcf35.1) = 0.570794
.nodeset v(xdut.xcaps.xcf36.1) = 0.570794
.nodeset v(xdut.xcaps.xcf37.1) = 0.570794
.nodeset v(xdut.xcaps.xcf38.1) = 0.570794
.nodeset v(xdut.xcaps.xcf39.1) = 0.570794
.nodeset v(xdut.xcaps.xcf40.1) = 0.570794
.nodeset v(xdut.xcaps.xcf41.1) = 0.570794
.nodeset v(xdut.xcaps.xcf42.1) = 0.570794
.nodeset v(xdut.xcaps.xcf43.1) = 0.570794
.nodeset v(xdut.xcaps.xcf44.1) = 0.570794
.nodeset v(xdut.xcaps.xcf45.1) = 0.570794
.nodeset v(xdut.xcaps.xcf46.1) = 0.570794
.nodeset v(xdut.xcaps.xcf47.1) = 0.570794
.nodeset v(xdut.xcaps.xcf48.1) = 0.570794
.nodeset v(xdut.xcaps.xcf49.1) = 0.570794
.nodeset v(xdut.xcaps.xcf50.1) = 0.570794
.nodeset v(xdut.xcaps.xcf51.1) = 0.570794
.nodeset v(xdut.xcaps.xcf52.1) = 0.570794
.nodeset v(xdut.xcaps.xcf53.1) = 0.570794
.nodeset v(xdut.xcaps.xcf54.1) = 0.570794
.nodeset v(xdut.xcaps.xcf55.1) = 0.570794
.nodeset v(xdut.xcaps.xcf56.1) = 0.570794
.nodeset v(xdut.xcaps.xcf57.1) = 0.570794
.nodeset v(xdut.xcaps.xcf58.1) = 0.570794
.nodeset v(xdut.xcaps.xcf59.1) = 0.570794
.nodeset v(xdut.xcaps.xcf60.1) = 0.570794
.nodeset v(xdut.xcaps.xcf61.1) = 0.570794
