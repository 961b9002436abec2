Malbiq DC output offset against vref at rest
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

.control
set num_threads=1
save out vref
op
let out_offset_mv = 1e3 * (v(out) - v(vref))
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
