Malbiq input-referred noise about an offset operating point
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=1 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15

.control
set num_threads=1
* only vsignal_p carries the AC input, so the input-referred figure is the differential one
op
noise v(out) vsignal_p dec 20 1 10k 1
setplot noise1
let check = frequency[60]
if abs(check - 1000) > 1
  echo "error: noise grid does not hold 1 kHz"
  quit 1
end
let density_1hz_nv = inoise_spectrum[0] * 1e9
let density_1khz_nv = inoise_spectrum[60] * 1e9
wrdata noise_density_{label}.txt inoise_spectrum
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_1khz_nv = $&density_1khz_nv"
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
print all > noise_{label}.txt
.endc
.end
