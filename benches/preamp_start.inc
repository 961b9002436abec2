* Typed out by make nodeset from the tt operating point at zero offset
.nodeset v(vdd_source) = 1.2
.nodeset v(vdd) = 1.19995
.nodeset v(vref_source) = 0.45
.nodeset v(vref) = 0.45
.nodeset v(bias_source) = 0.705972
.nodeset v(vcm) = 0.705972
.nodeset v(body) = 0.706181
.nodeset v(bodyx) = 0.706181
.nodeset v(signal_p) = 0.706181
.nodeset v(signal_n) = 0.706181
.nodeset v(source_p) = 0.706181
.nodeset v(inp) = 0.706285
.nodeset v(source_n) = 0.706181
.nodeset v(inn) = 0.706285
.nodeset v(offset_split) = 0
.nodeset v(offset_single) = 0
.nodeset v(split_p) = 0.706181
.nodeset v(step_p) = 0.706181
.nodeset v(next_supply) = 1.2
.nodeset v(next_bias) = 0.820302
.nodeset v(next_tail) = 0.859173
.nodeset v(next_dp) = 0.0415664
.nodeset v(out) = 0.45537
.nodeset v(next_dn) = 0.0481491
.nodeset v(xdut.xbias.mpd_1_1) = 1.1845
.nodeset v(xdut.vbp) = 0.767165
.nodeset v(xdut.xbias.mpd_1_2) = 1.16499
.nodeset v(xdut.xbias.mpd_1_3) = 1.13645
.nodeset v(xdut.xbias.mpd_2_1) = 1.1845
.nodeset v(xdut.xbias.mpd_2_2) = 1.16499
.nodeset v(xdut.xbias.mpd_2_3) = 1.13645
.nodeset v(xdut.xbias.mpd_3_1) = 1.1845
.nodeset v(xdut.xbias.mpd_3_2) = 1.16499
.nodeset v(xdut.xbias.mpd_3_3) = 1.13645
.nodeset v(xdut.xbias.mpd_4_1) = 1.1845
.nodeset v(xdut.xbias.mpd_4_2) = 1.16499
.nodeset v(xdut.xbias.mpd_4_3) = 1.13645
.nodeset v(xdut.xbias.mpm_1_1) = 1.18445
.nodeset v(xdut.xbias.mpm_1_2) = 1.16487
.nodeset v(xdut.xbias.mpm_1_3) = 1.13615
.nodeset v(xdut.vbn) = 0.317332
.nodeset v(xdut.xbias.mpm_2_1) = 1.18445
.nodeset v(xdut.xbias.mpm_2_2) = 1.16487
.nodeset v(xdut.xbias.mpm_2_3) = 1.13615
.nodeset v(xdut.xbias.mpm_3_1) = 1.18445
.nodeset v(xdut.xbias.mpm_3_2) = 1.16487
.nodeset v(xdut.xbias.mpm_3_3) = 1.13615
.nodeset v(xdut.xbias.mpm_4_1) = 1.18445
.nodeset v(xdut.xbias.mpm_4_2) = 1.16487
.nodeset v(xdut.xbias.mpm_4_3) = 1.13615
.nodeset v(xdut.xbias.mnd_1_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_1_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_1_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_1_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_1_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_1_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_1_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_2_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_2_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_2_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_2_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_2_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_2_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_2_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_3_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_3_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_3_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_3_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_3_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_3_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_3_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_4_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_4_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_4_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_4_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_4_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_4_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_4_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_5_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_5_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_5_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_5_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_5_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_5_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_5_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_6_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_6_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_6_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_6_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_6_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_6_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_6_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_7_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_7_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_7_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_7_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_7_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_7_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_7_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_8_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_8_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_8_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_8_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_8_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_8_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_8_7) = 0.00800538
.nodeset v(xdut.xbias.mnd_9_1) = 0.0967808
.nodeset v(xdut.xbias.mnd_9_2) = 0.0694978
.nodeset v(xdut.xbias.mnd_9_3) = 0.0517892
.nodeset v(xdut.xbias.mnd_9_4) = 0.0381064
.nodeset v(xdut.xbias.mnd_9_5) = 0.0267131
.nodeset v(xdut.xbias.mnd_9_6) = 0.0168224
.nodeset v(xdut.xbias.mnd_9_7) = 0.00800538
.nodeset v(xdut.xbias.mns_1_1) = 0.127676
.nodeset v(xdut.xbias.mns_1_2) = 0.0993378
.nodeset v(xdut.xbias.mns_1_3) = 0.0829395
.nodeset v(xdut.xbias.source) = 0.0708664
.nodeset v(xdut.xbias.mns_2_1) = 0.127676
.nodeset v(xdut.xbias.mns_2_2) = 0.0993378
.nodeset v(xdut.xbias.mns_2_3) = 0.0829395
.nodeset v(xdut.xbias.mns_3_1) = 0.127676
.nodeset v(xdut.xbias.mns_3_2) = 0.0993378
.nodeset v(xdut.xbias.mns_3_3) = 0.0829395
.nodeset v(xdut.xbias.mns_4_1) = 0.127676
.nodeset v(xdut.xbias.mns_4_2) = 0.0993378
.nodeset v(xdut.xbias.mns_4_3) = 0.0829395
.nodeset v(xdut.xbias.mns_5_1) = 0.127676
.nodeset v(xdut.xbias.mns_5_2) = 0.0993378
.nodeset v(xdut.xbias.mns_5_3) = 0.0829395
.nodeset v(xdut.xbias.mns_6_1) = 0.127676
.nodeset v(xdut.xbias.mns_6_2) = 0.0993378
.nodeset v(xdut.xbias.mns_6_3) = 0.0829395
.nodeset v(xdut.xbias.mns_7_1) = 0.127676
.nodeset v(xdut.xbias.mns_7_2) = 0.0993378
.nodeset v(xdut.xbias.mns_7_3) = 0.0829395
.nodeset v(xdut.xbias.mns_8_1) = 0.127676
.nodeset v(xdut.xbias.mns_8_2) = 0.0993378
.nodeset v(xdut.xbias.mns_8_3) = 0.0829395
.nodeset v(xdut.xbias.mns_9_1) = 0.127676
.nodeset v(xdut.xbias.mns_9_2) = 0.0993378
.nodeset v(xdut.xbias.mns_9_3) = 0.0829395
.nodeset v(xdut.xbias.mns_10_1) = 0.127676
.nodeset v(xdut.xbias.mns_10_2) = 0.0993378
.nodeset v(xdut.xbias.mns_10_3) = 0.0829395
.nodeset v(xdut.xbias.mns_11_1) = 0.127676
.nodeset v(xdut.xbias.mns_11_2) = 0.0993378
.nodeset v(xdut.xbias.mns_11_3) = 0.0829395
.nodeset v(xdut.xbias.mns_12_1) = 0.127676
.nodeset v(xdut.xbias.mns_12_2) = 0.0993378
.nodeset v(xdut.xbias.mns_12_3) = 0.0829395
.nodeset v(xdut.xbias.mns_13_1) = 0.127676
.nodeset v(xdut.xbias.mns_13_2) = 0.0993378
.nodeset v(xdut.xbias.mns_13_3) = 0.0829395
.nodeset v(xdut.xbias.mns_14_1) = 0.127676
.nodeset v(xdut.xbias.mns_14_2) = 0.0993378
.nodeset v(xdut.xbias.mns_14_3) = 0.0829395
.nodeset v(xdut.xbias.mns_15_1) = 0.127676
.nodeset v(xdut.xbias.mns_15_2) = 0.0993378
.nodeset v(xdut.xbias.mns_15_3) = 0.0829395
.nodeset v(xdut.xbias.mns_16_1) = 0.127676
.nodeset v(xdut.xbias.mns_16_2) = 0.0993378
.nodeset v(xdut.xbias.mns_16_3) = 0.0829395
.nodeset v(xdut.xbias.mns_17_1) = 0.127676
.nodeset v(xdut.xbias.mns_17_2) = 0.0993378
.nodeset v(xdut.xbias.mns_17_3) = 0.0829395
.nodeset v(xdut.xbias.mns_18_1) = 0.127676
.nodeset v(xdut.xbias.mns_18_2) = 0.0993378
.nodeset v(xdut.xbias.mns_18_3) = 0.0829395
.nodeset v(xdut.xbias.resistor_1) = 0.0620081
.nodeset v(xdut.xbias.xr1.dt) = 0
.nodeset v(xdut.xbias.resistor_2) = 0.0531498
.nodeset v(xdut.xbias.xr2.dt) = 0
.nodeset v(xdut.xbias.resistor_3) = 0.0442915
.nodeset v(xdut.xbias.xr3.dt) = 0
.nodeset v(xdut.xbias.resistor_4) = 0.0354332
.nodeset v(xdut.xbias.xr4.dt) = 0
.nodeset v(xdut.xbias.resistor_5) = 0.0265749
.nodeset v(xdut.xbias.xr5.dt) = 0
.nodeset v(xdut.xbias.resistor_6) = 0.0177166
.nodeset v(xdut.xbias.xr6.dt) = 0
.nodeset v(xdut.xbias.resistor_7) = 0.0088583
.nodeset v(xdut.xbias.xr7.dt) = 0
.nodeset v(xdut.xbias.xr8.dt) = 0
.nodeset v(xdut.xbias.start) = 1.18393
.nodeset v(xdut.xbias.pull) = 0.281764
.nodeset v(xdut.xbias.xcstart.1) = 1.18393
.nodeset v(xdut.vtail) = 0.822776
.nodeset v(xdut.xreplica.xtail_set.dt) = 0
.nodeset v(xdut.xreplica.b1_source) = 0.830952
.nodeset v(xdut.xreplica.xb1_drop.dt) = 0
.nodeset v(xdut.vb1) = 0.513361
.nodeset v(xdut.xreplica.xb1_sink.dt) = 0
.nodeset v(xdut.xreplica.cp_source) = 0.765959
.nodeset v(xdut.xreplica.xcp_drop.dt) = 0
.nodeset v(xdut.xreplica.cp_1) = 0.755189
.nodeset v(xdut.vcp) = 0.316638
.nodeset v(xdut.xreplica.cp_2) = 0.742894
.nodeset v(xdut.xreplica.cp_3) = 0.728317
.nodeset v(xdut.xreplica.cp_4) = 0.709835
.nodeset v(xdut.xreplica.cp_5) = 0.682564
.nodeset v(xdut.xreplica.xcp_sink.dt) = 0
.nodeset v(xdut.vbl) = 0.722208
.nodeset v(xdut.vcn) = 0.459604
.nodeset v(xdut.xreplica.xcn_source.dt) = 0
.nodeset v(xdut.xreplica.cn_1) = 0.272558
.nodeset v(xdut.xreplica.cn_2) = 0.246948
.nodeset v(xdut.xreplica.cn_boost) = 0.230422
.nodeset v(xdut.vwell) = 0.875718
.nodeset v(xdut.xreplica.xwell_top.dt) = 0
.nodeset v(xdut.xreplica.xwell_bottom.dt) = 0
.nodeset v(xdut.xreplica.xwell_cap_1.1) = 0.875718
.nodeset v(xdut.xreplica.xwell_cap_2.1) = 0.875718
.nodeset v(xdut.xreplica.xwell_cap_3.1) = 0.875718
.nodeset v(xdut.xdriver.bias_n) = 0.740266
.nodeset v(xdut.xdriver.bias_n_mid) = 0.532939
.nodeset v(xdut.xdriver.bias_p) = 0.474166
.nodeset v(xdut.xdriver.bias_p_mid) = 0.830281
.nodeset v(xdut.xdriver.drive_n) = 0.59023
.nodeset v(xdut.xdriver.drive_p) = 0.86452
.nodeset v(xdut.xdriver.integrator_feed_mid) = 0.197775
.nodeset v(xdut.xdriver.integrator_gate) = 0.731308
.nodeset v(xdut.xdriver.ref_drain) = 0.240217
.nodeset v(xdut.xdriver.regulate_gate) = 0.434144
.nodeset v(xdut.xdriver.regulate_source) = 0.226646
.nodeset v(xdut.xdriver.sense_drain) = 0.241752
.nodeset v(xdut.xdriver.sink_cascode_source) = 0.170257
.nodeset v(xdut.xdriver.sink_mid) = 0.198876
.nodeset v(xdut.xdriver.source_feed_mid) = 0.196856
.nodeset v(xdut.xdriver.source_gate) = 0.63502
.nodeset v(xdut.xdriver.tail_n) = 1.02209
.nodeset v(xdut.xdriver.tail_n_mid) = 1.16548
.nodeset v(xdut.xdriver.tail_p) = 1.02209
.nodeset v(xdut.xdriver.tail_p_mid) = 1.16548
.nodeset v(xdut.xdriver.target) = 0.712593
.nodeset v(xdut.xgm1.source_p) = 1.06317
.nodeset v(xdut.tail) = 1.10983
.nodeset v(xdut.xgm1.x0.dt) = 0
.nodeset v(xdut.xgm1.drain_n) = 0.835814
.nodeset v(xdut.xgm1.source_n) = 1.06317
.nodeset v(xdut.xgm1.cascode_p) = 0.679411
.nodeset v(xdut.xgm1.drain_p) = 0.835859
.nodeset v(xdut.vf) = 0.87621
.nodeset v(xdut.xgm1.mirror_n) = 0.226496
.nodeset v(xdut.xgm1.boost) = 0.459857
.nodeset v(xdut.xgm1.cascode_n) = 0.679835
.nodeset v(xdut.xgm1.mirror_p) = 0.221143
.nodeset v(xdut.xgm1.mirror_in) = 0.311745
.nodeset v(xdut.xgm1.x899.dt) = 0
.nodeset v(xdut.xgm1.net_339_31_489_06) = 0
.nodeset v(xdut.xgm1.net_345_31_489_06) = 0
.nodeset v(xdut.xgm2.tail_p1_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p1_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p1_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p1_4) = 1.12827
.nodeset v(xdut.xgm2.s_p) = 0.772252
.nodeset v(xdut.xgm2.tail_p2_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p2_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p2_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p2_4) = 1.12827
.nodeset v(xdut.xgm2.tail_p3_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p3_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p3_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p3_4) = 1.12827
.nodeset v(xdut.xgm2.tail_p4_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p4_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p4_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p4_4) = 1.12827
.nodeset v(xdut.xgm2.tail_p5_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p5_2) = 1.17346
.nodeset v(xdut.xgm2.tail_p5_3) = 1.15522
.nodeset v(xdut.xgm2.tail_p5_4) = 1.12827
.nodeset v(xdut.xgm2.tail_n1_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n1_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n1_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n1_4) = 1.12828
.nodeset v(xdut.xgm2.s_n) = 0.776679
.nodeset v(xdut.xgm2.tail_n2_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n2_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n2_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n2_4) = 1.12828
.nodeset v(xdut.xgm2.tail_n3_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n3_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n3_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n3_4) = 1.12828
.nodeset v(xdut.xgm2.tail_n4_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n4_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n4_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n4_4) = 1.12828
.nodeset v(xdut.xgm2.tail_n5_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n5_2) = 1.17346
.nodeset v(xdut.xgm2.tail_n5_3) = 1.15522
.nodeset v(xdut.xgm2.tail_n5_4) = 1.12828
.nodeset v(xdut.xgm2.d_p) = 0.385663
.nodeset v(xdut.xgm2.d_n) = 0.382841
.nodeset v(xdut.xgm2.mid) = 0.774466
.nodeset v(xdut.xgm2.xdegen_p.dt) = 0
.nodeset v(xdut.xgm2.xdegen_n.dt) = 0
.nodeset v(xdut.xgm2.cross) = 0.495935
.nodeset v(xdut.xgmf.feed1) = 0.00642479
.nodeset v(xdut.xgmf.feed2) = 0.0133549
.nodeset v(xdut.xgmf.feed3) = 0.0209115
.nodeset v(xdut.xgmf.feed4) = 0.0292702
.nodeset v(xdut.xgmf.feed5) = 0.0387
.nodeset v(xdut.xgmf.feed6) = 0.0496494
.nodeset v(xdut.xgmf.feed7) = 0.0629609
.nodeset v(xdut.xgmf.feed8) = 0.080572
.nodeset v(xdut.xgmf.feed9) = 0.10928
.nodeset v(xdut.xgmf.bias_feed) = 0.582948
.nodeset v(xdut.xgmf.tail1) = 1.19791
.nodeset v(xdut.xgmf.tail2) = 1.19575
.nodeset v(xdut.xgmf.tail3) = 1.19346
.nodeset v(xdut.xgmf.tail4) = 1.19101
.nodeset v(xdut.xgmf.tail5) = 1.18837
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
.nodeset v(xdut.xgmf.tail) = 0.821234
.nodeset v(xdut.xgmf.d_p) = 0.297457
.nodeset v(xdut.xgmf.d_n) = 0.302158
.nodeset v(xdut.xgmf.div_p1) = 0.00166923
.nodeset v(xdut.xgmf.div_p2) = 0.00345351
.nodeset v(xdut.xgmf.div_p3) = 0.0053699
.nodeset v(xdut.xgmf.div_p4) = 0.00743956
.nodeset v(xdut.xgmf.div_p5) = 0.00968918
.nodeset v(xdut.xgmf.div_p6) = 0.0121531
.nodeset v(xdut.xgmf.div_p7) = 0.0148764
.nodeset v(xdut.xgmf.div_p8) = 0.0179204
.nodeset v(xdut.xgmf.div_p9) = 0.0213708
.nodeset v(xdut.xgmf.div_p10) = 0.0253529
.nodeset v(xdut.xgmf.div_p11) = 0.0300614
.nodeset v(xdut.xgmf.div_p12) = 0.0358214
.nodeset v(xdut.xgmf.div_p13) = 0.043242
.nodeset v(xdut.xgmf.div_p14) = 0.0536866
.nodeset v(xdut.xgmf.div_p15) = 0.0714796
.nodeset v(xdut.vint) = 0.518376
.nodeset v(xdut.xgmf.div_n1) = 0.0016703
.nodeset v(xdut.xgmf.div_n2) = 0.00345579
.nodeset v(xdut.xgmf.div_n3) = 0.00537357
.nodeset v(xdut.xgmf.div_n4) = 0.00744484
.nodeset v(xdut.xgmf.div_n5) = 0.00969633
.nodeset v(xdut.xgmf.div_n6) = 0.0121625
.nodeset v(xdut.xgmf.div_n7) = 0.0148885
.nodeset v(xdut.xgmf.div_n8) = 0.0179358
.nodeset v(xdut.xgmf.div_n9) = 0.0213904
.nodeset v(xdut.xgmf.div_n10) = 0.0253781
.nodeset v(xdut.xgmf.div_n11) = 0.0300943
.nodeset v(xdut.xgmf.div_n12) = 0.0358658
.nodeset v(xdut.xgmf.div_n13) = 0.0433053
.nodeset v(xdut.xgmf.div_n14) = 0.0537876
.nodeset v(xdut.xgmf.div_n15) = 0.0716923
.nodeset v(xdut.xgmf.mirror) = 0.920798
.nodeset v(xdut.xgmf.xload.dt) = 0
.nodeset v(xdut.xgmf.boost_bias_p) = 0.787282
.nodeset v(xdut.xgmf.boost_bias_n) = 0.241413
.nodeset v(xdut.xgmf.trip_high_mirror) = 0.86204
.nodeset v(xdut.xgmf.trip_high_sense) = 0.339938
.nodeset v(xdut.xgmf.trip_high_tail) = 0.128154
.nodeset v(xdut.xgmf.xtrip_high_drop.dt) = 0
.nodeset v(xdut.xgmf.trip_high_out) = 0.128406
.nodeset v(xdut.xgmf.trip_high_idle) = 1.14035
.nodeset v(xdut.xgmf.trip_high_supply) = 1.14214
.nodeset v(xdut.xgmf.release_high_mirror) = 0.859061
.nodeset v(xdut.xgmf.release_high_sense) = 0.337884
.nodeset v(xdut.xgmf.release_high_tail) = 0.23499
.nodeset v(xdut.xgmf.xrelease_high_drop.dt) = 0
.nodeset v(xdut.xgmf.release_high_out) = 0.236855
.nodeset v(xdut.xgmf.release_high_idle) = 1.14011
.nodeset v(xdut.xgmf.release_high_supply) = 1.1422
.nodeset v(xdut.xgmf.high_set) = 1.19994
.nodeset v(xdut.xgmf.high_memory) = 2.20752e-06
.nodeset v(xdut.xgmf.high_reset) = 2.20646e-06
.nodeset v(xdut.xgmf.xhigh_hold.1) = 2.20752e-06
.nodeset v(xdut.xgmf.high_limit) = 6.27599e-07
.nodeset v(xdut.xgmf.high_diode) = 1.18895
.nodeset v(xdut.xgmf.trip_low_mirror) = 0.187021
.nodeset v(xdut.xgmf.trip_low_sense) = 0.717365
.nodeset v(xdut.xgmf.trip_low_tail) = 0.943682
.nodeset v(xdut.xgmf.xtrip_low_drop.dt) = 0
.nodeset v(xdut.xgmf.trip_low_out) = 0.942842
.nodeset v(xdut.xgmf.trip_low_on) = 0.030017
.nodeset v(xdut.xgmf.trip_low_return) = 0.0297063
.nodeset v(xdut.xgmf.release_low_mirror) = 0.188381
.nodeset v(xdut.xgmf.release_low_sense) = 0.718579
.nodeset v(xdut.xgmf.release_low_tail) = 0.795795
.nodeset v(xdut.xgmf.xrelease_low_drop.dt) = 0
.nodeset v(xdut.xgmf.release_low_out) = 0.790902
.nodeset v(xdut.xgmf.release_low_on) = 0.0299644
.nodeset v(xdut.xgmf.release_low_return) = 0.029572
.nodeset v(xdut.xgmf.low_set) = 2.17453e-06
.nodeset v(xdut.xgmf.low_memory) = 1.19994
.nodeset v(xdut.xgmf.low_reset) = 1.19994
.nodeset v(xdut.xgmf.xlow_hold.1) = 1.19994
.nodeset v(xdut.xgmf.low_limit) = 1.19995
.nodeset v(xdut.xgmf.low_diode) = 0.00163213
.nodeset v(xdut.xcaps.xcl1.1) = 0.45537
.nodeset v(xdut.xcaps.xcl2.1) = 0.45537
.nodeset v(xdut.xcaps.xcl3.1) = 0.45537
.nodeset v(xdut.xcaps.xcl4.1) = 0.45537
.nodeset v(xdut.xcaps.xcl5.1) = 0.45537
.nodeset v(xdut.xcaps.xcl6.1) = 0.45537
.nodeset v(xdut.xcaps.xcl7.1) = 0.45537
.nodeset v(xdut.xcaps.xcl8.1) = 0.45537
.nodeset v(xdut.xcaps.xcl9.1) = 0.45537
.nodeset v(xdut.xcaps.xcl10.1) = 0.45537
.nodeset v(xdut.xcaps.xcl11.1) = 0.45537
.nodeset v(xdut.xcaps.xcf1.1) = 0.518376
.nodeset v(xdut.xcaps.xcf2.1) = 0.518376
.nodeset v(xdut.xcaps.xcf3.1) = 0.518376
.nodeset v(xdut.xcaps.xcf4.1) = 0.518376
.nodeset v(xdut.xcaps.xcf5.1) = 0.518376
.nodeset v(xdut.xcaps.xcf6.1) = 0.518376
.nodeset v(xdut.xcaps.xcf7.1) = 0.518376
.nodeset v(xdut.xcaps.xcf8.1) = 0.518376
.nodeset v(xdut.xcaps.xcf9.1) = 0.518376
.nodeset v(xdut.xcaps.xcf10.1) = 0.518376
.nodeset v(xdut.xcaps.xcf11.1) = 0.518376
.nodeset v(xdut.xcaps.xcf12.1) = 0.518376
.nodeset v(xdut.xcaps.xcf13.1) = 0.518376
.nodeset v(xdut.xcaps.xcf14.1) = 0.518376
.nodeset v(xdut.xcaps.xcf15.1) = 0.518376
.nodeset v(xdut.xcaps.xcf16.1) = 0.518376
.nodeset v(xdut.xcaps.xcf17.1) = 0.518376
.nodeset v(xdut.xcaps.xcf18.1) = 0.518376
.nodeset v(xdut.xcaps.xcf19.1) = 0.518376
.nodeset v(xdut.xcaps.xcf20.1) = 0.518376
.nodeset v(xdut.xcaps.xcf21.1) = 0.518376
.nodeset v(xdut.xcaps.xcf22.1) = 0.518376
.nodeset v(xdut.xcaps.xcf23.1) = 0.518376
.nodeset v(xdut.xcaps.xcf24.1) = 0.518376
.nodeset v(xdut.xcaps.xcf25.1) = 0.518376
.nodeset v(xdut.xcaps.xcf26.1) = 0.518376
.nodeset v(xdut.xcaps.xcf27.1) = 0.518376
.nodeset v(xdut.xcaps.xcf28.1) = 0.518376
.nodeset v(xdut.xcaps.xcf29.1) = 0.518376
.nodeset v(xdut.xcaps.xcf30.1) = 0.518376
.nodeset v(xdut.xcaps.xcf31.1) = 0.518376
.nodeset v(xdut.xcaps.xcf32.1) = 0.518376
.nodeset v(xdut.xcaps.xcf33.1) = 0.518376
.nodeset v(xdut.xcaps.xcf34.1) = 0.518376
.nodeset v(xdut.xcaps.xcf35.1) = 0.518376
.nodeset v(xdut.xcaps.xcf36.1) = 0.518376
.nodeset v(xdut.xcaps.xcf37.1) = 0.518376
.nodeset v(xdut.xcaps.xcf38.1) = 0.518376
.nodeset v(xdut.xcaps.xcf39.1) = 0.518376
.nodeset v(xdut.xcaps.xcf40.1) = 0.518376
.nodeset v(xdut.xcaps.xcf41.1) = 0.518376
.nodeset v(xdut.xcaps.xcf42.1) = 0.518376
.nodeset v(xdut.xcaps.xcf43.1) = 0.518376
.nodeset v(xdut.xcaps.xcf44.1) = 0.518376
.nodeset v(xdut.xcaps.xcf45.1) = 0.518376
.nodeset v(xdut.xcaps.xcf46.1) = 0.518376
.nodeset v(xdut.xcaps.xcf47.1) = 0.518376
.nodeset v(xdut.xcaps.xcf48.1) = 0.518376
.nodeset v(xdut.xcaps.xcf49.1) = 0.518376
.nodeset v(xdut.xcaps.xcf50.1) = 0.518376
.nodeset v(xdut.xcaps.xcf51.1) = 0.518376
.nodeset v(xdut.xcaps.xcf52.1) = 0.518376
.nodeset v(xdut.xcaps.xcf53.1) = 0.518376
.nodeset v(xdut.xcaps.xcf54.1) = 0.518376
.nodeset v(xdut.xcaps.xcf55.1) = 0.518376
.nodeset v(xdut.xcaps.xcf56.1) = 0.518376
.nodeset v(xdut.xcaps.xcf57.1) = 0.518376
.nodeset v(xdut.xcaps.xcf58.1) = 0.518376
.nodeset v(xdut.xcaps.xcf59.1) = 0.518376
.nodeset v(xdut.xcaps.xcf60.1) = 0.518376
.nodeset v(xdut.xcaps.xcf61.1) = 0.518376
