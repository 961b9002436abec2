* Typed out by make nodeset from the tt operating point at zero offset
.nodeset v(vdd_source) = 1.2
.nodeset v(vdd) = 1.19996
.nodeset v(vref_source) = 0.48
.nodeset v(vref) = 0.48
.nodeset v(bias_source) = 0.714599
.nodeset v(vcm) = 0.714599
.nodeset v(body) = 0.714819
.nodeset v(bodyx) = 0.714819
.nodeset v(signal_p) = 0.714819
.nodeset v(signal_n) = 0.714819
.nodeset v(source_p) = 0.714819
.nodeset v(inp) = 0.714928
.nodeset v(source_n) = 0.714819
.nodeset v(inn) = 0.714928
.nodeset v(offset_split) = 0
.nodeset v(offset_single) = 0
.nodeset v(split_p) = 0.714819
.nodeset v(next_supply) = 1.2
.nodeset v(next_tail) = 0.888302
.nodeset v(next_dp) = 0.0463022
.nodeset v(out) = 0.485504
.nodeset v(next_dn) = 0.0536975
.nodeset v(xdut.xbias.mpd_1_1) = 1.1845
.nodeset v(xdut.vbp) = 0.767181
.nodeset v(xdut.xbias.mpd_1_2) = 1.165
.nodeset v(xdut.xbias.mpd_1_3) = 1.13646
.nodeset v(xdut.xbias.mpd_2_1) = 1.1845
.nodeset v(xdut.xbias.mpd_2_2) = 1.165
.nodeset v(xdut.xbias.mpd_2_3) = 1.13646
.nodeset v(xdut.xbias.mpd_3_1) = 1.1845
.nodeset v(xdut.xbias.mpd_3_2) = 1.165
.nodeset v(xdut.xbias.mpd_3_3) = 1.13646
.nodeset v(xdut.xbias.mpd_4_1) = 1.1845
.nodeset v(xdut.xbias.mpd_4_2) = 1.165
.nodeset v(xdut.xbias.mpd_4_3) = 1.13646
.nodeset v(xdut.xbias.mpm_1_1) = 1.18446
.nodeset v(xdut.xbias.mpm_1_2) = 1.16488
.nodeset v(xdut.xbias.mpm_1_3) = 1.13616
.nodeset v(xdut.vbn) = 0.317323
.nodeset v(xdut.xbias.mpm_2_1) = 1.18446
.nodeset v(xdut.xbias.mpm_2_2) = 1.16488
.nodeset v(xdut.xbias.mpm_2_3) = 1.13616
.nodeset v(xdut.xbias.mpm_3_1) = 1.18446
.nodeset v(xdut.xbias.mpm_3_2) = 1.16488
.nodeset v(xdut.xbias.mpm_3_3) = 1.13616
.nodeset v(xdut.xbias.mpm_4_1) = 1.18446
.nodeset v(xdut.xbias.mpm_4_2) = 1.16488
.nodeset v(xdut.xbias.mpm_4_3) = 1.13616
.nodeset v(xdut.xbias.mnd_1_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_1_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_1_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_1_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_1_5) = 0.026712
.nodeset v(xdut.xbias.mnd_1_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_1_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_2_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_2_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_2_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_2_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_2_5) = 0.026712
.nodeset v(xdut.xbias.mnd_2_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_2_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_3_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_3_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_3_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_3_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_3_5) = 0.026712
.nodeset v(xdut.xbias.mnd_3_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_3_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_4_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_4_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_4_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_4_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_4_5) = 0.026712
.nodeset v(xdut.xbias.mnd_4_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_4_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_5_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_5_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_5_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_5_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_5_5) = 0.026712
.nodeset v(xdut.xbias.mnd_5_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_5_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_6_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_6_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_6_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_6_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_6_5) = 0.026712
.nodeset v(xdut.xbias.mnd_6_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_6_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_7_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_7_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_7_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_7_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_7_5) = 0.026712
.nodeset v(xdut.xbias.mnd_7_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_7_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_8_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_8_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_8_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_8_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_8_5) = 0.026712
.nodeset v(xdut.xbias.mnd_8_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_8_7) = 0.00800503
.nodeset v(xdut.xbias.mnd_9_1) = 0.0967775
.nodeset v(xdut.xbias.mnd_9_2) = 0.0694952
.nodeset v(xdut.xbias.mnd_9_3) = 0.0517871
.nodeset v(xdut.xbias.mnd_9_4) = 0.0381048
.nodeset v(xdut.xbias.mnd_9_5) = 0.026712
.nodeset v(xdut.xbias.mnd_9_6) = 0.0168217
.nodeset v(xdut.xbias.mnd_9_7) = 0.00800503
.nodeset v(xdut.xbias.mns_1_1) = 0.127671
.nodeset v(xdut.xbias.mns_1_2) = 0.0993327
.nodeset v(xdut.xbias.mns_1_3) = 0.0829346
.nodeset v(xdut.xbias.source) = 0.0708616
.nodeset v(xdut.xbias.mns_2_1) = 0.127671
.nodeset v(xdut.xbias.mns_2_2) = 0.0993327
.nodeset v(xdut.xbias.mns_2_3) = 0.0829346
.nodeset v(xdut.xbias.mns_3_1) = 0.127671
.nodeset v(xdut.xbias.mns_3_2) = 0.0993327
.nodeset v(xdut.xbias.mns_3_3) = 0.0829346
.nodeset v(xdut.xbias.mns_4_1) = 0.127671
.nodeset v(xdut.xbias.mns_4_2) = 0.0993327
.nodeset v(xdut.xbias.mns_4_3) = 0.0829346
.nodeset v(xdut.xbias.mns_5_1) = 0.127671
.nodeset v(xdut.xbias.mns_5_2) = 0.0993327
.nodeset v(xdut.xbias.mns_5_3) = 0.0829346
.nodeset v(xdut.xbias.mns_6_1) = 0.127671
.nodeset v(xdut.xbias.mns_6_2) = 0.0993327
.nodeset v(xdut.xbias.mns_6_3) = 0.0829346
.nodeset v(xdut.xbias.mns_7_1) = 0.127671
.nodeset v(xdut.xbias.mns_7_2) = 0.0993327
.nodeset v(xdut.xbias.mns_7_3) = 0.0829346
.nodeset v(xdut.xbias.mns_8_1) = 0.127671
.nodeset v(xdut.xbias.mns_8_2) = 0.0993327
.nodeset v(xdut.xbias.mns_8_3) = 0.0829346
.nodeset v(xdut.xbias.mns_9_1) = 0.127671
.nodeset v(xdut.xbias.mns_9_2) = 0.0993327
.nodeset v(xdut.xbias.mns_9_3) = 0.0829346
.nodeset v(xdut.xbias.mns_10_1) = 0.127671
.nodeset v(xdut.xbias.mns_10_2) = 0.0993327
.nodeset v(xdut.xbias.mns_10_3) = 0.0829346
.nodeset v(xdut.xbias.mns_11_1) = 0.127671
.nodeset v(xdut.xbias.mns_11_2) = 0.0993327
.nodeset v(xdut.xbias.mns_11_3) = 0.0829346
.nodeset v(xdut.xbias.mns_12_1) = 0.127671
.nodeset v(xdut.xbias.mns_12_2) = 0.0993327
.nodeset v(xdut.xbias.mns_12_3) = 0.0829346
.nodeset v(xdut.xbias.mns_13_1) = 0.127671
.nodeset v(xdut.xbias.mns_13_2) = 0.0993327
.nodeset v(xdut.xbias.mns_13_3) = 0.0829346
.nodeset v(xdut.xbias.mns_14_1) = 0.127671
.nodeset v(xdut.xbias.mns_14_2) = 0.0993327
.nodeset v(xdut.xbias.mns_14_3) = 0.0829346
.nodeset v(xdut.xbias.mns_15_1) = 0.127671
.nodeset v(xdut.xbias.mns_15_2) = 0.0993327
.nodeset v(xdut.xbias.mns_15_3) = 0.0829346
.nodeset v(xdut.xbias.mns_16_1) = 0.127671
.nodeset v(xdut.xbias.mns_16_2) = 0.0993327
.nodeset v(xdut.xbias.mns_16_3) = 0.0829346
.nodeset v(xdut.xbias.mns_17_1) = 0.127671
.nodeset v(xdut.xbias.mns_17_2) = 0.0993327
.nodeset v(xdut.xbias.mns_17_3) = 0.0829346
.nodeset v(xdut.xbias.mns_18_1) = 0.127671
.nodeset v(xdut.xbias.mns_18_2) = 0.0993327
.nodeset v(xdut.xbias.mns_18_3) = 0.0829346
.nodeset v(xdut.xbias.resistor_1) = 0.0620039
.nodeset v(xdut.xbias.xr1.dt) = 0
.nodeset v(xdut.xbias.resistor_2) = 0.0531462
.nodeset v(xdut.xbias.xr2.dt) = 0
.nodeset v(xdut.xbias.resistor_3) = 0.0442885
.nodeset v(xdut.xbias.xr3.dt) = 0
.nodeset v(xdut.xbias.resistor_4) = 0.0354308
.nodeset v(xdut.xbias.xr4.dt) = 0
.nodeset v(xdut.xbias.resistor_5) = 0.0265731
.nodeset v(xdut.xbias.xr5.dt) = 0
.nodeset v(xdut.xbias.resistor_6) = 0.0177154
.nodeset v(xdut.xbias.xr6.dt) = 0
.nodeset v(xdut.xbias.resistor_7) = 0.0088577
.nodeset v(xdut.xbias.xr7.dt) = 0
.nodeset v(xdut.xbias.xr8.dt) = 0
.nodeset v(xdut.xbias.start) = 1.19289
.nodeset v(xdut.xbias.release_1) = 0.654582
.nodeset v(xdut.xbias.release_2) = 0.531855
.nodeset v(xdut.xbias.release_3) = 0.435697
.nodeset v(xdut.xbias.release_4) = 0.350349
.nodeset v(xdut.xbias.release_5) = 0.268867
.nodeset v(xdut.xbias.release_6) = 0.186472
.nodeset v(xdut.xbias.release_7) = 0.0986515
.nodeset v(xdut.xbias.xcstart.1) = 1.19289
.nodeset v(xdut.xreplica.cm_source) = 1.07244
.nodeset v(xdut.xreplica.xcm_drop.dt) = 0
.nodeset v(xdut.xreplica.cm_sink) = 0.0430356
.nodeset v(xdut.xreplica.b1_source) = 0.932342
.nodeset v(xdut.xreplica.xb1_drop.dt) = 0
.nodeset v(xdut.vb1) = 0.617177
.nodeset v(xdut.xreplica.b1_sink) = 0.0422451
.nodeset v(xdut.xreplica.cp_source) = 0.812918
.nodeset v(xdut.xreplica.xcp_drop.dt) = 0
.nodeset v(xdut.xreplica.cp_1) = 0.802519
.nodeset v(xdut.vcp) = 0.370635
.nodeset v(xdut.xreplica.cp_2) = 0.790632
.nodeset v(xdut.xreplica.cp_3) = 0.776513
.nodeset v(xdut.xreplica.cp_4) = 0.758564
.nodeset v(xdut.xreplica.cp_5) = 0.731962
.nodeset v(xdut.xreplica.cp_sink) = 0.0399059
.nodeset v(xdut.xreplica.cn_source) = 1.16481
.nodeset v(xdut.vcn) = 0.474785
.nodeset v(xdut.xreplica.cn_1) = 0.281489
.nodeset v(xdut.xreplica.cn_2) = 0.255156
.nodeset v(xdut.xreplica.cn_boost) = 0.238047
.nodeset v(xdut.vwell) = 0.875888
.nodeset v(xdut.xreplica.xwell_top.dt) = 0
.nodeset v(xdut.xreplica.xwell_bottom.dt) = 0
.nodeset v(xdut.xreplica.xwell_cap_1.1) = 0.875888
.nodeset v(xdut.xreplica.xwell_cap_2.1) = 0.875888
.nodeset v(xdut.xreplica.xwell_cap_3.1) = 0.875888
.nodeset v(xdut.xgm1.x) = 1.14064
.nodeset v(xdut.xgm1.tail_gate) = 0.744888
.nodeset v(xdut.xgm1.replica_sp) = 1.07015
.nodeset v(xdut.xgm1.xreplica_leg_p.dt) = 0
.nodeset v(xdut.xgm1.replica_sn) = 1.07015
.nodeset v(xdut.xgm1.xreplica_leg_n.dt) = 0
.nodeset v(xdut.xgm1.replica_cascode) = 0.438015
.nodeset v(xdut.xgm1.replica_drain) = 0.352331
.nodeset v(xdut.xgm1.shift_source_1) = 1.16498
.nodeset v(xdut.xgm1.shift_source_2) = 1.16498
.nodeset v(xdut.xgm1.shift_source_3) = 1.16498
.nodeset v(xdut.xgm1.shift_source_4) = 1.16498
.nodeset v(xdut.xgm1.xcompensation.1) = 0.352331
.nodeset v(xdut.xgm1.sink_1) = 0.0589566
.nodeset v(xdut.xgm1.sink_2) = 0.0238326
.nodeset v(xdut.xgm1.sink_3) = 0.0589566
.nodeset v(xdut.xgm1.sink_4) = 0.0238326
.nodeset v(xdut.xgm1.sink_5) = 0.0589566
.nodeset v(xdut.xgm1.sink_6) = 0.0238326
.nodeset v(xdut.xgm1.tail) = 1.14098
.nodeset v(xdut.xgm1.source_p) = 1.07067
.nodeset v(xdut.xgm1.xleg_p.dt) = 0
.nodeset v(xdut.xgm1.source_n) = 1.07067
.nodeset v(xdut.xgm1.xleg_n.dt) = 0
.nodeset v(xdut.xgm1.drain_p) = 0.922032
.nodeset v(xdut.xgm1.drain_n) = 0.922025
.nodeset v(xdut.xgm1.cascode_p) = 0.731929
.nodeset v(xdut.vf) = 0.875966
.nodeset v(xdut.xgm1.cascode_n) = 0.732336
.nodeset v(xdut.xgm1.mirror_in) = 0.308616
.nodeset v(xdut.xgm1.mirror_p) = 0.233449
.nodeset v(xdut.xgm1.boost) = 0.46639
.nodeset v(xdut.xgm1.mirror_n) = 0.234211
.nodeset v(xdut.xgm1.boost_load) = 1.1648
.nodeset v(xdut.xgm2.tail_p1_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p1_2) = 1.17347
.nodeset v(xdut.xgm2.tail_p1_3) = 1.15524
.nodeset v(xdut.xgm2.tail_p1_4) = 1.12831
.nodeset v(xdut.xgm2.s_p) = 0.802221
.nodeset v(xdut.xgm2.tail_p2_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p2_2) = 1.17347
.nodeset v(xdut.xgm2.tail_p2_3) = 1.15524
.nodeset v(xdut.xgm2.tail_p2_4) = 1.12831
.nodeset v(xdut.xgm2.tail_p3_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p3_2) = 1.17347
.nodeset v(xdut.xgm2.tail_p3_3) = 1.15524
.nodeset v(xdut.xgm2.tail_p3_4) = 1.12831
.nodeset v(xdut.xgm2.tail_p4_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p4_2) = 1.17347
.nodeset v(xdut.xgm2.tail_p4_3) = 1.15524
.nodeset v(xdut.xgm2.tail_p4_4) = 1.12831
.nodeset v(xdut.xgm2.tail_p5_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p5_2) = 1.17347
.nodeset v(xdut.xgm2.tail_p5_3) = 1.15524
.nodeset v(xdut.xgm2.tail_p5_4) = 1.12831
.nodeset v(xdut.xgm2.tail_n1_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n1_2) = 1.17347
.nodeset v(xdut.xgm2.tail_n1_3) = 1.15524
.nodeset v(xdut.xgm2.tail_n1_4) = 1.12832
.nodeset v(xdut.xgm2.s_n) = 0.806759
.nodeset v(xdut.xgm2.tail_n2_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n2_2) = 1.17347
.nodeset v(xdut.xgm2.tail_n2_3) = 1.15524
.nodeset v(xdut.xgm2.tail_n2_4) = 1.12832
.nodeset v(xdut.xgm2.tail_n3_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n3_2) = 1.17347
.nodeset v(xdut.xgm2.tail_n3_3) = 1.15524
.nodeset v(xdut.xgm2.tail_n3_4) = 1.12832
.nodeset v(xdut.xgm2.tail_n4_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n4_2) = 1.17347
.nodeset v(xdut.xgm2.tail_n4_3) = 1.15524
.nodeset v(xdut.xgm2.tail_n4_4) = 1.12832
.nodeset v(xdut.xgm2.tail_n5_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n5_2) = 1.17347
.nodeset v(xdut.xgm2.tail_n5_3) = 1.15524
.nodeset v(xdut.xgm2.tail_n5_4) = 1.12832
.nodeset v(xdut.xgm2.d_p) = 0.385654
.nodeset v(xdut.xgm2.d_n) = 0.382761
.nodeset v(xdut.xgm2.mid) = 0.80449
.nodeset v(xdut.xgm2.xdegen_p.dt) = 0
.nodeset v(xdut.xgm2.xdegen_n.dt) = 0
.nodeset v(xdut.xgm2.cross) = 0.49607
.nodeset v(xdut.xgmf.feed1) = 0.00642452
.nodeset v(xdut.xgmf.feed2) = 0.0133543
.nodeset v(xdut.xgmf.feed3) = 0.0209107
.nodeset v(xdut.xgmf.feed4) = 0.029269
.nodeset v(xdut.xgmf.feed5) = 0.0386985
.nodeset v(xdut.xgmf.feed6) = 0.0496475
.nodeset v(xdut.xgmf.feed7) = 0.0629587
.nodeset v(xdut.xgmf.feed8) = 0.0805693
.nodeset v(xdut.xgmf.feed9) = 0.109277
.nodeset v(xdut.xgmf.bias_feed) = 0.582959
.nodeset v(xdut.xgmf.tail1) = 1.19792
.nodeset v(xdut.xgmf.tail2) = 1.19576
.nodeset v(xdut.xgmf.tail3) = 1.19346
.nodeset v(xdut.xgmf.tail4) = 1.19101
.nodeset v(xdut.xgmf.tail5) = 1.18837
.nodeset v(xdut.xgmf.tail6) = 1.18552
.nodeset v(xdut.xgmf.tail7) = 1.1824
.nodeset v(xdut.xgmf.tail8) = 1.17895
.nodeset v(xdut.xgmf.tail9) = 1.1751
.nodeset v(xdut.xgmf.tail10) = 1.17071
.nodeset v(xdut.xgmf.tail11) = 1.16559
.nodeset v(xdut.xgmf.tail12) = 1.15941
.nodeset v(xdut.xgmf.tail13) = 1.15157
.nodeset v(xdut.xgmf.tail14) = 1.14072
.nodeset v(xdut.xgmf.tail15) = 1.12257
.nodeset v(xdut.xgmf.tail) = 0.851284
.nodeset v(xdut.xgmf.d_p) = 0.297389
.nodeset v(xdut.xgmf.d_n) = 0.302208
.nodeset v(xdut.xgmf.div_p1) = 0.00166922
.nodeset v(xdut.xgmf.div_p2) = 0.0034535
.nodeset v(xdut.xgmf.div_p3) = 0.00536989
.nodeset v(xdut.xgmf.div_p4) = 0.00743956
.nodeset v(xdut.xgmf.div_p5) = 0.00968917
.nodeset v(xdut.xgmf.div_p6) = 0.0121531
.nodeset v(xdut.xgmf.div_p7) = 0.0148764
.nodeset v(xdut.xgmf.div_p8) = 0.0179204
.nodeset v(xdut.xgmf.div_p9) = 0.0213707
.nodeset v(xdut.xgmf.div_p10) = 0.0253529
.nodeset v(xdut.xgmf.div_p11) = 0.0300614
.nodeset v(xdut.xgmf.div_p12) = 0.0358214
.nodeset v(xdut.xgmf.div_p13) = 0.043242
.nodeset v(xdut.xgmf.div_p14) = 0.0536866
.nodeset v(xdut.xgmf.div_p15) = 0.0714797
.nodeset v(xdut.vint) = 0.518409
.nodeset v(xdut.xgmf.div_n1) = 0.0016703
.nodeset v(xdut.xgmf.div_n2) = 0.0034558
.nodeset v(xdut.xgmf.div_n3) = 0.00537358
.nodeset v(xdut.xgmf.div_n4) = 0.00744484
.nodeset v(xdut.xgmf.div_n5) = 0.00969634
.nodeset v(xdut.xgmf.div_n6) = 0.0121625
.nodeset v(xdut.xgmf.div_n7) = 0.0148885
.nodeset v(xdut.xgmf.div_n8) = 0.0179358
.nodeset v(xdut.xgmf.div_n9) = 0.0213904
.nodeset v(xdut.xgmf.div_n10) = 0.0253781
.nodeset v(xdut.xgmf.div_n11) = 0.0300943
.nodeset v(xdut.xgmf.div_n12) = 0.0358658
.nodeset v(xdut.xgmf.div_n13) = 0.0433053
.nodeset v(xdut.xgmf.div_n14) = 0.0537875
.nodeset v(xdut.xgmf.div_n15) = 0.0716923
.nodeset v(xdut.xgmf.mirror) = 0.920744
.nodeset v(xdut.xgmf.xload.dt) = 0
.nodeset v(xdut.xcaps.xcl1.1) = 0.485504
.nodeset v(xdut.xcaps.xcl2.1) = 0.485504
.nodeset v(xdut.xcaps.xcl3.1) = 0.485504
.nodeset v(xdut.xcaps.xcl4.1) = 0.485504
.nodeset v(xdut.xcaps.xcl5.1) = 0.485504
.nodeset v(xdut.xcaps.xcl6.1) = 0.485504
.nodeset v(xdut.xcaps.xcl7.1) = 0.485504
.nodeset v(xdut.xcaps.xcl8.1) = 0.485504
.nodeset v(xdut.xcaps.xcl9.1) = 0.485504
.nodeset v(xdut.xcaps.xcl10.1) = 0.485504
.nodeset v(xdut.xcaps.xcl11.1) = 0.485504
.nodeset v(xdut.xcaps.xcf1.1) = 0.518409
.nodeset v(xdut.xcaps.xcf2.1) = 0.518409
.nodeset v(xdut.xcaps.xcf3.1) = 0.518409
.nodeset v(xdut.xcaps.xcf4.1) = 0.518409
.nodeset v(xdut.xcaps.xcf5.1) = 0.518409
.nodeset v(xdut.xcaps.xcf6.1) = 0.518409
.nodeset v(xdut.xcaps.xcf7.1) = 0.518409
.nodeset v(xdut.xcaps.xcf8.1) = 0.518409
.nodeset v(xdut.xcaps.xcf9.1) = 0.518409
.nodeset v(xdut.xcaps.xcf10.1) = 0.518409
.nodeset v(xdut.xcaps.xcf11.1) = 0.518409
.nodeset v(xdut.xcaps.xcf12.1) = 0.518409
.nodeset v(xdut.xcaps.xcf13.1) = 0.518409
.nodeset v(xdut.xcaps.xcf14.1) = 0.518409
.nodeset v(xdut.xcaps.xcf15.1) = 0.518409
.nodeset v(xdut.xcaps.xcf16.1) = 0.518409
.nodeset v(xdut.xcaps.xcf17.1) = 0.518409
.nodeset v(xdut.xcaps.xcf18.1) = 0.518409
.nodeset v(xdut.xcaps.xcf19.1) = 0.518409
.nodeset v(xdut.xcaps.xcf20.1) = 0.518409
.nodeset v(xdut.xcaps.xcf21.1) = 0.518409
.nodeset v(xdut.xcaps.xcf22.1) = 0.518409
.nodeset v(xdut.xcaps.xcf23.1) = 0.518409
.nodeset v(xdut.xcaps.xcf24.1) = 0.518409
.nodeset v(xdut.xcaps.xcf25.1) = 0.518409
.nodeset v(xdut.xcaps.xcf26.1) = 0.518409
.nodeset v(xdut.xcaps.xcf27.1) = 0.518409
.nodeset v(xdut.xcaps.xcf28.1) = 0.518409
.nodeset v(xdut.xcaps.xcf29.1) = 0.518409
.nodeset v(xdut.xcaps.xcf30.1) = 0.518409
.nodeset v(xdut.xcaps.xcf31.1) = 0.518409
.nodeset v(xdut.xcaps.xcf32.1) = 0.518409
.nodeset v(xdut.xcaps.xcf33.1) = 0.518409
.nodeset v(xdut.xcaps.xcf34.1) = 0.518409
.nodeset v(xdut.xcaps.xcf35.1) = 0.518409
.nodeset v(xdut.xcaps.xcf36.1) = 0.518409
.nodeset v(xdut.xcaps.xcf37.1) = 0.518409
.nodeset v(xdut.xcaps.xcf38.1) = 0.518409
.nodeset v(xdut.xcaps.xcf39.1) = 0.518409
.nodeset v(xdut.xcaps.xcf40.1) = 0.518409
.nodeset v(xdut.xcaps.xcf41.1) = 0.518409
.nodeset v(xdut.xcaps.xcf42.1) = 0.518409
.nodeset v(xdut.xcaps.xcf43.1) = 0.518409
.nodeset v(xdut.xcaps.xcf44.1) = 0.518409
.nodeset v(xdut.xcaps.xcf45.1) = 0.518409
.nodeset v(xdut.xcaps.xcf46.1) = 0.518409
.nodeset v(xdut.xcaps.xcf47.1) = 0.518409
.nodeset v(xdut.xcaps.xcf48.1) = 0.518409
.nodeset v(xdut.xcaps.xcf49.1) = 0.518409
.nodeset v(xdut.xcaps.xcf50.1) = 0.518409
.nodeset v(xdut.xcaps.xcf51.1) = 0.518409
.nodeset v(xdut.xcaps.xcf52.1) = 0.518409
.nodeset v(xdut.xcaps.xcf53.1) = 0.518409
.nodeset v(xdut.xcaps.xcf54.1) = 0.518409
.nodeset v(xdut.xcaps.xcf55.1) = 0.518409
.nodeset v(xdut.xcaps.xcf56.1) = 0.518409
.nodeset v(xdut.xcaps.xcf57.1) = 0.518409
.nodeset v(xdut.xcaps.xcf58.1) = 0.518409
.nodeset v(xdut.xcaps.xcf59.1) = 0.518409
.nodeset v(xdut.xcaps.xcf60.1) = 0.518409
.nodeset v(xdut.xcaps.xcf61.1) = 0.518409
