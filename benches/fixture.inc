* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 0.45
rreference vref_source vref 1k

* ELECTRODES
* Electrode resistors are noiseless because the input-referred noise is that of the amplifier alone.
* A deck that sweeps the electrode sets relectrode and celectrode again after this file.
.param relectrode=51k celectrode=47n
vbias_offset bias_source vcm dc {offset_bias}
rbias bias_source body {relectrode} noisy=0
cbias bias_source body {celectrode}
cbody body 0 200p ; body to earth
vcommon bodyx body dc 0 ac {ac_common}
vsignal_p signal_p bodyx dc 0 ac {ac_p} sin(0 {amplitude_p} {frequency})
vsignal_n signal_n bodyx dc 0 ac {ac_n} sin(0 {amplitude_n} {frequency})
rp source_p inp {relectrode} noisy=0
cp source_p inp {celectrode}
rn source_n inn {relectrode} noisy=0
cn source_n inn {celectrode}

* ELECTRODE OFFSETS
* One source sets each kind of offset, so that a DC sweep can walk it up from zero.
voffset_split offset_split 0 dc {offset_split}
voffset_single offset_single 0 dc {offset_single}
esplit_p split_p signal_p offset_split 0 0.5
esingle_p source_p step_p offset_single 0 1

* ELECTRODE STEP
* A step on one electrode in transient, of step_size at step_time. A deck that steps sets
* both again after this file.
.param step_size=0 step_time=1m
vstep_p step_p split_p dc 0 pwl(0 0 {step_time} 0 {step_time + 1u} {step_size})
esplit_n source_n signal_n offset_split 0 -0.5

* NEXT STAGE INPUT PAIR
* The next stage has its own supply, so vsupply carries the preamplifier alone.
vnext next_supply 0 {vdd}
inext_bias next_bias 0 0.2u
xnext_bias next_bias next_bias next_supply next_supply sg13_lv_pmos w=2u l=2u ; tail / 10
xnext_tail next_tail next_bias next_supply next_supply sg13_lv_pmos w=20u l=2u ng=2 ; 2 uA at gm/ID 19
xnext_p next_dp out next_tail next_supply sg13_lv_pmos w=20u l=1u
xnext_n next_dn vref next_tail next_supply sg13_lv_pmos w=20u l=1u
rnext_p next_dp 0 50k
rnext_n next_dn 0 50k
