* Typed out by make nodeset from the tt operating point at zero offset
.nodeset v(vdd_source) = 1.2
.nodeset v(vdd) = 1.19995
.nodeset v(vref_source) = 0.45
.nodeset v(vref) = 0.45
.nodeset v(bias_source) = 0.70597
.nodeset v(vcm) = 0.70597
.nodeset v(body) = 0.706183
.nodeset v(bodyx) = 0.706183
.nodeset v(signal_p) = 0.706183
.nodeset v(signal_n) = 0.706183
.nodeset v(source_p) = 0.706183
.nodeset v(inp) = 0.70629
.nodeset v(source_n) = 0.706183
.nodeset v(inn) = 0.70629
.nodeset v(offset_split) = 0
.nodeset v(offset_single) = 0
.nodeset v(split_p) = 0.706183
.nodeset v(next_supply) = 1.2
.nodeset v(next_bias) = 0.820302
.nodeset v(next_tail) = 0.859175
.nodeset v(next_dp) = 0.0415627
.nodeset v(out) = 0.455376
.nodeset v(next_dn) = 0.0481528
.nodeset v(xdut.xbias.mpd_1_1) = 1.18451
.nodeset v(xdut.vbp) = 0.767302
.nodeset v(xdut.xbias.mpd_1_2) = 1.16501
.nodeset v(xdut.xbias.mpd_1_3) = 1.13649
.nodeset v(xdut.xbias.mpd_2_1) = 1.18451
.nodeset v(xdut.xbias.mpd_2_2) = 1.16501
.nodeset v(xdut.xbias.mpd_2_3) = 1.13649
.nodeset v(xdut.xbias.mpd_3_1) = 1.18451
.nodeset v(xdut.xbias.mpd_3_2) = 1.16501
.nodeset v(xdut.xbias.mpd_3_3) = 1.13649
.nodeset v(xdut.xbias.mpd_4_1) = 1.18451
.nodeset v(xdut.xbias.mpd_4_2) = 1.16501
.nodeset v(xdut.xbias.mpd_4_3) = 1.13649
.nodeset v(xdut.xbias.mpm_1_1) = 1.18446
.nodeset v(xdut.xbias.mpm_1_2) = 1.16489
.nodeset v(xdut.xbias.mpm_1_3) = 1.13619
.nodeset v(xdut.vbn) = 0.317189
.nodeset v(xdut.xbias.mpm_2_1) = 1.18446
.nodeset v(xdut.xbias.mpm_2_2) = 1.16489
.nodeset v(xdut.xbias.mpm_2_3) = 1.13619
.nodeset v(xdut.xbias.mpm_3_1) = 1.18446
.nodeset v(xdut.xbias.mpm_3_2) = 1.16489
.nodeset v(xdut.xbias.mpm_3_3) = 1.13619
.nodeset v(xdut.xbias.mpm_4_1) = 1.18446
.nodeset v(xdut.xbias.mpm_4_2) = 1.16489
.nodeset v(xdut.xbias.mpm_4_3) = 1.13619
.nodeset v(xdut.xbias.mnd_1_1) = 0.096726
.nodeset v(xdut.xbias.mnd_1_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_1_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_1_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_1_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_1_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_1_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_2_1) = 0.096726
.nodeset v(xdut.xbias.mnd_2_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_2_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_2_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_2_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_2_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_2_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_3_1) = 0.096726
.nodeset v(xdut.xbias.mnd_3_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_3_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_3_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_3_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_3_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_3_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_4_1) = 0.096726
.nodeset v(xdut.xbias.mnd_4_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_4_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_4_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_4_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_4_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_4_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_5_1) = 0.096726
.nodeset v(xdut.xbias.mnd_5_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_5_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_5_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_5_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_5_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_5_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_6_1) = 0.096726
.nodeset v(xdut.xbias.mnd_6_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_6_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_6_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_6_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_6_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_6_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_7_1) = 0.096726
.nodeset v(xdut.xbias.mnd_7_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_7_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_7_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_7_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_7_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_7_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_8_1) = 0.096726
.nodeset v(xdut.xbias.mnd_8_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_8_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_8_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_8_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_8_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_8_7) = 0.0079997
.nodeset v(xdut.xbias.mnd_9_1) = 0.096726
.nodeset v(xdut.xbias.mnd_9_2) = 0.0694547
.nodeset v(xdut.xbias.mnd_9_3) = 0.0517555
.nodeset v(xdut.xbias.mnd_9_4) = 0.0380808
.nodeset v(xdut.xbias.mnd_9_5) = 0.0266948
.nodeset v(xdut.xbias.mnd_9_6) = 0.0168107
.nodeset v(xdut.xbias.mnd_9_7) = 0.0079997
.nodeset v(xdut.xbias.mns_1_1) = 0.127589
.nodeset v(xdut.xbias.mns_1_2) = 0.0992524
.nodeset v(xdut.xbias.mns_1_3) = 0.0828569
.nodeset v(xdut.xbias.source) = 0.0707865
.nodeset v(xdut.xbias.mns_2_1) = 0.127589
.nodeset v(xdut.xbias.mns_2_2) = 0.0992524
.nodeset v(xdut.xbias.mns_2_3) = 0.0828569
.nodeset v(xdut.xbias.mns_3_1) = 0.127589
.nodeset v(xdut.xbias.mns_3_2) = 0.0992524
.nodeset v(xdut.xbias.mns_3_3) = 0.0828569
.nodeset v(xdut.xbias.mns_4_1) = 0.127589
.nodeset v(xdut.xbias.mns_4_2) = 0.0992524
.nodeset v(xdut.xbias.mns_4_3) = 0.0828569
.nodeset v(xdut.xbias.mns_5_1) = 0.127589
.nodeset v(xdut.xbias.mns_5_2) = 0.0992524
.nodeset v(xdut.xbias.mns_5_3) = 0.0828569
.nodeset v(xdut.xbias.mns_6_1) = 0.127589
.nodeset v(xdut.xbias.mns_6_2) = 0.0992524
.nodeset v(xdut.xbias.mns_6_3) = 0.0828569
.nodeset v(xdut.xbias.mns_7_1) = 0.127589
.nodeset v(xdut.xbias.mns_7_2) = 0.0992524
.nodeset v(xdut.xbias.mns_7_3) = 0.0828569
.nodeset v(xdut.xbias.mns_8_1) = 0.127589
.nodeset v(xdut.xbias.mns_8_2) = 0.0992524
.nodeset v(xdut.xbias.mns_8_3) = 0.0828569
.nodeset v(xdut.xbias.mns_9_1) = 0.127589
.nodeset v(xdut.xbias.mns_9_2) = 0.0992524
.nodeset v(xdut.xbias.mns_9_3) = 0.0828569
.nodeset v(xdut.xbias.mns_10_1) = 0.127589
.nodeset v(xdut.xbias.mns_10_2) = 0.0992524
.nodeset v(xdut.xbias.mns_10_3) = 0.0828569
.nodeset v(xdut.xbias.mns_11_1) = 0.127589
.nodeset v(xdut.xbias.mns_11_2) = 0.0992524
.nodeset v(xdut.xbias.mns_11_3) = 0.0828569
.nodeset v(xdut.xbias.mns_12_1) = 0.127589
.nodeset v(xdut.xbias.mns_12_2) = 0.0992524
.nodeset v(xdut.xbias.mns_12_3) = 0.0828569
.nodeset v(xdut.xbias.mns_13_1) = 0.127589
.nodeset v(xdut.xbias.mns_13_2) = 0.0992524
.nodeset v(xdut.xbias.mns_13_3) = 0.0828569
.nodeset v(xdut.xbias.mns_14_1) = 0.127589
.nodeset v(xdut.xbias.mns_14_2) = 0.0992524
.nodeset v(xdut.xbias.mns_14_3) = 0.0828569
.nodeset v(xdut.xbias.mns_15_1) = 0.127589
.nodeset v(xdut.xbias.mns_15_2) = 0.0992524
.nodeset v(xdut.xbias.mns_15_3) = 0.0828569
.nodeset v(xdut.xbias.mns_16_1) = 0.127589
.nodeset v(xdut.xbias.mns_16_2) = 0.0992524
.nodeset v(xdut.xbias.mns_16_3) = 0.0828569
.nodeset v(xdut.xbias.mns_17_1) = 0.127589
.nodeset v(xdut.xbias.mns_17_2) = 0.0992524
.nodeset v(xdut.xbias.mns_17_3) = 0.0828569
.nodeset v(xdut.xbias.mns_18_1) = 0.127589
.nodeset v(xdut.xbias.mns_18_2) = 0.0992524
.nodeset v(xdut.xbias.mns_18_3) = 0.0828569
.nodeset v(xdut.xbias.resistor_1) = 0.0619382
.nodeset v(xdut.xbias.xr1.dt) = 0
.nodeset v(xdut.xbias.resistor_2) = 0.0530899
.nodeset v(xdut.xbias.xr2.dt) = 0
.nodeset v(xdut.xbias.resistor_3) = 0.0442416
.nodeset v(xdut.xbias.xr3.dt) = 0
.nodeset v(xdut.xbias.resistor_4) = 0.0353933
.nodeset v(xdut.xbias.xr4.dt) = 0
.nodeset v(xdut.xbias.resistor_5) = 0.0265449
.nodeset v(xdut.xbias.xr5.dt) = 0
.nodeset v(xdut.xbias.resistor_6) = 0.0176966
.nodeset v(xdut.xbias.xr6.dt) = 0
.nodeset v(xdut.xbias.resistor_7) = 0.00884832
.nodeset v(xdut.xbias.xr7.dt) = 0
.nodeset v(xdut.xbias.xr8.dt) = 0
.nodeset v(xdut.xbias.start) = 1.1839
.nodeset v(xdut.xbias.pull) = 0.281764
.nodeset v(xdut.xbias.xcstart.1) = 1.1839
.nodeset v(xdut.vtail) = 0.822774
.nodeset v(xdut.xreplica.xtail_set.dt) = 0
.nodeset v(xdut.xreplica.b1_source) = 0.830808
.nodeset v(xdut.xreplica.xb1_drop.dt) = 0
.nodeset v(xdut.vb1) = 0.513202
.nodeset v(xdut.xreplica.xb1_sink.dt) = 0
.nodeset v(xdut.xreplica.cp_source) = 0.765961
.nodeset v(xdut.xreplica.xcp_drop.dt) = 0
.nodeset v(xdut.xreplica.cp_1) = 0.755191
.nodeset v(xdut.vcp) = 0.31664
.nodeset v(xdut.xreplica.cp_2) = 0.742896
.nodeset v(xdut.xreplica.cp_3) = 0.728319
.nodeset v(xdut.xreplica.cp_4) = 0.709837
.nodeset v(xdut.xreplica.cp_5) = 0.682566
.nodeset v(xdut.xreplica.xcp_sink.dt) = 0
.nodeset v(xdut.vbl) = 0.722208
.nodeset v(xdut.vcn) = 0.459604
.nodeset v(xdut.xreplica.xcn_source.dt) = 0
.nodeset v(xdut.xreplica.cn_1) = 0.272558
.nodeset v(xdut.xreplica.cn_2) = 0.246949
.nodeset v(xdut.xreplica.cn_boost) = 0.230422
.nodeset v(xdut.vwell) = 0.875718
.nodeset v(xdut.xreplica.xwell_top.dt) = 0
.nodeset v(xdut.xreplica.xwell_bottom.dt) = 0
.nodeset v(xdut.xreplica.xwell_cap_1.1) = 0.875718
.nodeset v(xdut.xreplica.xwell_cap_2.1) = 0.875718
.nodeset v(xdut.xreplica.xwell_cap_3.1) = 0.875718
.nodeset v(xdut.xdriver.target_source) = 1.06588
.nodeset v(xdut.xdriver.xtarget_drop.dt) = 0
.nodeset v(xdut.xdriver.target) = 0.705845
.nodeset v(xdut.xdriver.xtarget_sink.dt) = 0
.nodeset v(xdut.xdriver.tail_p) = 1.01597
.nodeset v(xdut.xdriver.tail_p_mid) = 1.16545
.nodeset v(xdut.xdriver.tail_n) = 1.01597
.nodeset v(xdut.xdriver.tail_n_mid) = 1.16545
.nodeset v(xdut.xdriver.ref_drain) = 0.241312
.nodeset v(xdut.xdriver.mirror_copy) = 0.197987
.nodeset v(xdut.xgm1.source_p) = 1.06318
.nodeset v(xdut.tail) = 1.10984
.nodeset v(xdut.xgm1.x0.dt) = 0
.nodeset v(xdut.xgm1.drain_n) = 0.835681
.nodeset v(xdut.xgm1.source_n) = 1.06318
.nodeset v(xdut.xgm1.cascode_p) = 0.679414
.nodeset v(xdut.xgm1.drain_p) = 0.835726
.nodeset v(xdut.vf) = 0.876211
.nodeset v(xdut.xgm1.boost) = 0.459858
.nodeset v(xdut.xgm1.mirror_n) = 0.226496
.nodeset v(xdut.xgm1.cascode_n) = 0.679839
.nodeset v(xdut.xgm1.mirror_in) = 0.311747
.nodeset v(xdut.xgm1.mirror_p) = 0.221142
.nodeset v(xdut.xgm1.x899.dt) = 0
.nodeset v(xdut.xgm1.net_339_31_489_06) = 0
.nodeset v(xdut.xgm1.net_345_31_489_06) = 0
.nodeset v(xdut.xgm2.tail_p1_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p1_2) = 1.17348
.nodeset v(xdut.xgm2.tail_p1_3) = 1.15525
.nodeset v(xdut.xgm2.tail_p1_4) = 1.12831
.nodeset v(xdut.xgm2.s_p) = 0.772177
.nodeset v(xdut.xgm2.tail_p2_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p2_2) = 1.17348
.nodeset v(xdut.xgm2.tail_p2_3) = 1.15525
.nodeset v(xdut.xgm2.tail_p2_4) = 1.12831
.nodeset v(xdut.xgm2.tail_p3_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p3_2) = 1.17348
.nodeset v(xdut.xgm2.tail_p3_3) = 1.15525
.nodeset v(xdut.xgm2.tail_p3_4) = 1.12831
.nodeset v(xdut.xgm2.tail_p4_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p4_2) = 1.17348
.nodeset v(xdut.xgm2.tail_p4_3) = 1.15525
.nodeset v(xdut.xgm2.tail_p4_4) = 1.12831
.nodeset v(xdut.xgm2.tail_p5_1) = 1.18784
.nodeset v(xdut.xgm2.tail_p5_2) = 1.17348
.nodeset v(xdut.xgm2.tail_p5_3) = 1.15525
.nodeset v(xdut.xgm2.tail_p5_4) = 1.12831
.nodeset v(xdut.xgm2.tail_n1_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n1_2) = 1.17348
.nodeset v(xdut.xgm2.tail_n1_3) = 1.15525
.nodeset v(xdut.xgm2.tail_n1_4) = 1.12832
.nodeset v(xdut.xgm2.s_n) = 0.776608
.nodeset v(xdut.xgm2.tail_n2_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n2_2) = 1.17348
.nodeset v(xdut.xgm2.tail_n2_3) = 1.15525
.nodeset v(xdut.xgm2.tail_n2_4) = 1.12832
.nodeset v(xdut.xgm2.tail_n3_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n3_2) = 1.17348
.nodeset v(xdut.xgm2.tail_n3_3) = 1.15525
.nodeset v(xdut.xgm2.tail_n3_4) = 1.12832
.nodeset v(xdut.xgm2.tail_n4_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n4_2) = 1.17348
.nodeset v(xdut.xgm2.tail_n4_3) = 1.15525
.nodeset v(xdut.xgm2.tail_n4_4) = 1.12832
.nodeset v(xdut.xgm2.tail_n5_1) = 1.18784
.nodeset v(xdut.xgm2.tail_n5_2) = 1.17348
.nodeset v(xdut.xgm2.tail_n5_3) = 1.15525
.nodeset v(xdut.xgm2.tail_n5_4) = 1.12832
.nodeset v(xdut.xgm2.d_p) = 0.385435
.nodeset v(xdut.xgm2.d_n) = 0.382608
.nodeset v(xdut.xgm2.mid) = 0.774392
.nodeset v(xdut.xgm2.xdegen_p.dt) = 0
.nodeset v(xdut.xgm2.xdegen_n.dt) = 0
.nodeset v(xdut.xgm2.cross) = 0.496312
.nodeset v(xdut.xgmf.feed1) = 0.00642032
.nodeset v(xdut.xgmf.feed2) = 0.0133457
.nodeset v(xdut.xgmf.feed3) = 0.0208973
.nodeset v(xdut.xgmf.feed4) = 0.0292507
.nodeset v(xdut.xgmf.feed5) = 0.0386748
.nodeset v(xdut.xgmf.feed6) = 0.049618
.nodeset v(xdut.xgmf.feed7) = 0.0629227
.nodeset v(xdut.xgmf.feed8) = 0.0805261
.nodeset v(xdut.xgmf.feed9) = 0.109226
.nodeset v(xdut.xgmf.bias_feed) = 0.583047
.nodeset v(xdut.xgmf.tail1) = 1.19791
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
.nodeset v(xdut.xgmf.tail) = 0.821154
.nodeset v(xdut.xgmf.d_p) = 0.297382
.nodeset v(xdut.xgmf.d_n) = 0.302088
.nodeset v(xdut.xgmf.div_p1) = 0.00166922
.nodeset v(xdut.xgmf.div_p2) = 0.0034535
.nodeset v(xdut.xgmf.div_p3) = 0.00536989
.nodeset v(xdut.xgmf.div_p4) = 0.00743955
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
.nodeset v(xdut.xgmf.div_p15) = 0.0714796
.nodeset v(xdut.vint) = 0.518376
.nodeset v(xdut.xgmf.div_n1) = 0.0016703
.nodeset v(xdut.xgmf.div_n2) = 0.00345579
.nodeset v(xdut.xgmf.div_n3) = 0.00537357
.nodeset v(xdut.xgmf.div_n4) = 0.00744483
.nodeset v(xdut.xgmf.div_n5) = 0.00969633
.nodeset v(xdut.xgmf.div_n6) = 0.0121624
.nodeset v(xdut.xgmf.div_n7) = 0.0148885
.nodeset v(xdut.xgmf.div_n8) = 0.0179358
.nodeset v(xdut.xgmf.div_n9) = 0.0213904
.nodeset v(xdut.xgmf.div_n10) = 0.0253781
.nodeset v(xdut.xgmf.div_n11) = 0.0300943
.nodeset v(xdut.xgmf.div_n12) = 0.0358658
.nodeset v(xdut.xgmf.div_n13) = 0.0433053
.nodeset v(xdut.xgmf.div_n14) = 0.0537876
.nodeset v(xdut.xgmf.div_n15) = 0.0716924
.nodeset v(xdut.xgmf.mirror) = 0.920877
.nodeset v(xdut.xgmf.xload.dt) = 0
.nodeset v(xdut.xgmf.high_input_source) = 0.310379
.nodeset v(xdut.xgmf.high_sense) = 0.890087
.nodeset v(xdut.xgmf.high_sense_source) = 0.39093
.nodeset v(xdut.xgmf.xhigh_drop.dt) = 0
.nodeset v(xdut.xgmf.high_input_sink_1) = 0.0965873
.nodeset v(xdut.xgmf.high_input_sink_2) = 0.0693885
.nodeset v(xdut.xgmf.high_input_sink_3) = 0.0517152
.nodeset v(xdut.xgmf.high_input_sink_4) = 0.0380547
.nodeset v(xdut.xgmf.high_input_sink_5) = 0.026678
.nodeset v(xdut.xgmf.high_input_sink_6) = 0.0168008
.nodeset v(xdut.xgmf.high_input_sink_7) = 0.00799527
.nodeset v(xdut.xgmf.high_sense_sink_1) = 0.098173
.nodeset v(xdut.xgmf.high_sense_sink_2) = 0.0701377
.nodeset v(xdut.xgmf.high_sense_sink_3) = 0.0521704
.nodeset v(xdut.xgmf.high_sense_sink_4) = 0.0383492
.nodeset v(xdut.xgmf.high_sense_sink_5) = 0.0268664
.nodeset v(xdut.xgmf.high_sense_sink_6) = 0.0169115
.nodeset v(xdut.xgmf.high_sense_sink_7) = 0.00804508
.nodeset v(xdut.xgmf.high_flag) = 1.18522
.nodeset v(xdut.xgmf.high_held) = 1.18541
.nodeset v(xdut.xgmf.high_on) = 2.11108e-05
.nodeset v(xdut.xgmf.high_threshold_1) = 0.132087
.nodeset v(xdut.xgmf.high_threshold_2) = 0.100971
.nodeset v(xdut.xgmf.high_threshold_3) = 0.0838356
.nodeset v(xdut.xgmf.high_threshold_4) = 0.0714024
.nodeset v(xdut.xgmf.high_threshold_5) = 0.061409
.nodeset v(xdut.xgmf.high_threshold_6) = 0.0529332
.nodeset v(xdut.xgmf.high_threshold_7) = 0.0455031
.nodeset v(xdut.xgmf.high_threshold_8) = 0.0388429
.nodeset v(xdut.xgmf.high_threshold_9) = 0.0327763
.nodeset v(xdut.xgmf.high_threshold_10) = 0.0271835
.nodeset v(xdut.xgmf.high_threshold_11) = 0.0219788
.nodeset v(xdut.xgmf.high_threshold_12) = 0.0170988
.nodeset v(xdut.xgmf.high_threshold_13) = 0.0124952
.nodeset v(xdut.xgmf.high_threshold_14) = 0.00813005
.nodeset v(xdut.xgmf.high_threshold_15) = 0.00397317
.nodeset v(xdut.xgmf.high_boost) = 7.58031e-05
.nodeset v(xdut.xgmf.low_input_source) = 0.831916
.nodeset v(xdut.xgmf.low_sense) = 0.297749
.nodeset v(xdut.xgmf.low_sense_source) = 0.752123
.nodeset v(xdut.xgmf.xlow_drop.dt) = 0
.nodeset v(xdut.xgmf.low_input_source_1) = 1.1926
.nodeset v(xdut.xgmf.low_input_source_2) = 1.1845
.nodeset v(xdut.xgmf.low_input_source_3) = 1.17543
.nodeset v(xdut.xgmf.low_input_source_4) = 1.16501
.nodeset v(xdut.xgmf.low_input_source_5) = 1.15253
.nodeset v(xdut.xgmf.low_input_source_6) = 1.1365
.nodeset v(xdut.xgmf.low_input_source_7) = 1.11232
.nodeset v(xdut.xgmf.low_sense_source_1) = 1.19259
.nodeset v(xdut.xgmf.low_sense_source_2) = 1.18449
.nodeset v(xdut.xgmf.low_sense_source_3) = 1.17542
.nodeset v(xdut.xgmf.low_sense_source_4) = 1.16499
.nodeset v(xdut.xgmf.low_sense_source_5) = 1.15251
.nodeset v(xdut.xgmf.low_sense_source_6) = 1.13646
.nodeset v(xdut.xgmf.low_sense_source_7) = 1.11224
.nodeset v(xdut.xgmf.low_mirror_1) = 0.0649208
.nodeset v(xdut.xgmf.low_mirror_2) = 0.0351528
.nodeset v(xdut.xgmf.low_mirror_3) = 0.0154232
.nodeset v(xdut.xgmf.low_flag) = 0.0244742
.nodeset v(xdut.xgmf.low_copy_1) = 0.0175409
.nodeset v(xdut.xgmf.low_copy_2) = 0.0112291
.nodeset v(xdut.xgmf.low_copy_3) = 0.00541215
.nodeset v(xdut.xgmf.low_threshold_1) = 1.19634
.nodeset v(xdut.xgmf.low_threshold_2) = 1.19257
.nodeset v(xdut.xgmf.low_threshold_3) = 1.18861
.nodeset v(xdut.xgmf.low_threshold_4) = 1.18444
.nodeset v(xdut.xgmf.low_threshold_5) = 1.18004
.nodeset v(xdut.xgmf.low_threshold_6) = 1.17535
.nodeset v(xdut.xgmf.low_threshold_7) = 1.17033
.nodeset v(xdut.xgmf.low_threshold_8) = 1.1649
.nodeset v(xdut.xgmf.low_threshold_9) = 1.15897
.nodeset v(xdut.xgmf.low_threshold_10) = 1.15239
.nodeset v(xdut.xgmf.low_threshold_11) = 1.14496
.nodeset v(xdut.xgmf.low_threshold_12) = 1.13632
.nodeset v(xdut.xgmf.low_threshold_13) = 1.12581
.nodeset v(xdut.xgmf.low_threshold_14) = 1.11201
.nodeset v(xdut.xgmf.low_threshold_15) = 1.09042
.nodeset v(xdut.xgmf.low_on_b) = 1.19995
.nodeset v(xdut.xgmf.low_bias) = 0.520513
.nodeset v(xdut.xgmf.low_boost) = 1.19971
.nodeset v(xdut.xcaps.xcl1.1) = 0.455376
.nodeset v(xdut.xcaps.xcl2.1) = 0.455376
.nodeset v(xdut.xcaps.xcl3.1) = 0.455376
.nodeset v(xdut.xcaps.xcl4.1) = 0.455376
.nodeset v(xdut.xcaps.xcl5.1) = 0.455376
.nodeset v(xdut.xcaps.xcl6.1) = 0.455376
.nodeset v(xdut.xcaps.xcl7.1) = 0.455376
.nodeset v(xdut.xcaps.xcl8.1) = 0.455376
.nodeset v(xdut.xcaps.xcl9.1) = 0.455376
.nodeset v(xdut.xcaps.xcl10.1) = 0.455376
.nodeset v(xdut.xcaps.xcl11.1) = 0.455376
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
