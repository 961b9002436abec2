Gm2 for the model: transconductance, output capacitance, output-current noise and DC transfer
.include design/gm2.spice
.include design/bias.spice

.param vref=0.45
.csparam vref={vref}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vbn vbp vdd 0 bias

* GM2 AS A RESISTOR
* inn is tied to out as in the preamplifier, and out is held by vout
vreference inp 0 {vref}
vout out 0 dc {vref} ac 0
hsense sense 0 vout 1
xdut inp out out vbn vbp vdd 0 gm2

.control
set num_threads=1

* OPERATING POINT
op
let result = -1e6 * vsupply#branch
set plot = $curplot
setplot const
let idd_ua = {$plot}.result

* OUTPUT-CURRENT NOISE
* ngspice numbers noise plots after the AC plots before them, so noise runs first and its spectrum is noise1.
* vout is the only source, so inoise is of no use here; onoise at sense is the current
noise v(sense) vout dec 10 0.1 100k
setplot noise1
wrdata gm2_noise.txt onoise_spectrum
setplot const

* CONDUCTANCE AT 1 HZ AND CAPACITANCE AT 10 KHZ
alter vout acmag = 1
ac lin 1 1 1
let result = -real(vout#branch)
set plot = $curplot
setplot const
let gm2_s = {$plot}.result
ac lin 1 10k 10k
let result = -imag(vout#branch) / (2 * pi * 10k)
set plot = $curplot
setplot const
let cout2_f = {$plot}.result
* The mirror pole makes Gm2's admittance lag, so its capacitance at 10 kHz reads negative.
if gm2_s <= 0 or abs(cout2_f) > 1e-10
  echo "error: Gm2 small-signal figure missing or out of range"
  quit 1
end

* DC TRANSFER
* current that Gm2 sinks from out, over the whole output range
dc vout 0.02 1.1 0.005
let isink = -vout#branch
wrdata gm2_transfer.txt isink
setplot const

let gm2_us = gm2_s * 1e6
let cout2_pf = cout2_f * 1e12
echo "gm2_us = $&gm2_us"
echo "cout2_pf = $&cout2_pf"
echo "gm2_idd_ua = $&idd_ua"
.endc
.end
