Gmf with its integrator for the model: Gmf, full scale, output conductance, Miller gain and noise at vf
.include design/gmf.spice
.include design/bias.spice
.include design/caps.spice
.option gmin=1e-15

.param vref=0.45 vf_target=0.72
.csparam vref={vref}
.csparam vf_target={vf_target}

* SUPPLY AND BIAS
* Unity buffers pass the reference's levels and noise to vbn and vbp. Joined directly to Gmf,
* the reference found no operating point at ss_cold and ss_hot once the slew boost had its
* qualification stage.
vsupply vdd 0 {vdd}
xbias reference_vbn reference_vbp vdd 0 bias
ebuffer_n vbn 0 reference_vbn 0 1
ebuffer_p vbp 0 reference_vbp 0 1

* INPUTS
* CL of the caps block sits on a node of its own, so vinp sees Gmf's inputs alone
vinp out 0 dc {vref} ac 0
vinn reference 0 {vref}
vload load 0 {vref}
xdut out reference vint vf vwell vbn vbp vdd 0 gmf
xcaps load vf vint 0 caps

* VINT HOLD
* A servo holds vint at the level that puts vf on vtarget, its level in the preamplifier, because
* the Miller gain and so the integrating capacitance follow vf.
* It reaches vint through 1 PH, a short at DC. Its gain of 100 feeds back a fraction of a
* percent of the open integrator at 0.1 Hz and less above, so vint is free in the band and
* the noise at vf is that of the open integrator. Its output stays between the rails, because
* an unbounded servo drove the pMOS gate far past vdd on the way to the operating point.
vtarget target 0 {vf_target}
eservo hold 0 vol='0.6 + 0.6 * tanh(100 * (v(vf) - v(target)) / 0.6)'
vhold hold hold_coil 0
lhold hold_coil vint 1e15
iinject 0 vint dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
if abs(v(vf) - vf_target) > 0.01
  echo "error: vint servo did not settle"
  quit 1
end
let result = vector(2)
let result[0] = -1e6 * vsupply#branch
let result[1] = v(vint)
set plot = $curplot
setplot const
let gmf_idd_ua = {$plot}.result[0]
let vint_op = {$plot}.result[1]

* NOISE AT VF, INTEGRATOR OPEN
* noise runs first after the operating point, so its spectrum is noise1. The wells' difference
* is the offset loop's input, so the well bias's noise is counted here.
noise v(vf, vwell) vinp dec 10 0.1 100k
setplot noise1
wrdata gmf_noise.txt onoise_spectrum
setplot const

* INPUT CAPACITANCE AT 10 KHZ
alter vinp acmag = 1
ac lin 1 10k 10k
let result = -imag(vinp#branch) / (2 * pi * 10k)
set plot = $curplot
setplot const
let cinf_f = {$plot}.result
alter vinp acmag = 0
if cinf_f <= 0
  echo "error: Gmf input capacitance missing or negative"
  quit 1
end
let cinf_pf = cinf_f * 1e12
echo "cinf_pf = $&cinf_pf"

* INTEGRATOR TRANSIMPEDANCE AT 1 HZ
* vf / i is -1 / (j w C) for the capacitance that Gmf charges, Cf with the Miller stage's
* own gate and finite gain, so that capacitance comes from its imaginary part
alter iinject acmag = 1
ac lin 1 1 1
let result = 1 / (2 * pi * imag(v(vf)))
set plot = $curplot
setplot const
let cint_f = {$plot}.result
alter iinject acmag = 0
if cint_f <= 0
  echo "error: integrator capacitance missing or negative"
  quit 1
end
let cint_pf = cint_f * 1e12
echo "cint_pf = $&cint_pf"

* TRANSCONDUCTANCE AND FULL SCALE
* Each sweep starts at vref and walks out to the boost's release edge, because a sweep that
* starts out there finds the boost's memories in either state.
let sweep_high = vref + 0.09
let sweep_low = vref - 0.09
dc vinp $&vref $&sweep_high 0.005
let iout = -vhold#branch
let slope = deriv(iout)
let result = vector(2)
let result[0] = slope[0]
let result[1] = iout[length(iout) - 1]
set plot = $curplot
setplot const
let gmf_high_s = {$plot}.result[0]
let i_high = {$plot}.result[1]
dc vinp $&vref $&sweep_low -0.005
let iout = -vhold#branch
let slope = deriv(iout)
let result = vector(2)
let result[0] = slope[0]
let result[1] = iout[length(iout) - 1]
set plot = $curplot
setplot const
let gmf_low_s = {$plot}.result[0]
let i_low = {$plot}.result[1]
let gmf_s = (gmf_high_s + gmf_low_s) / 2
if gmf_high_s <= 0 or gmf_low_s <= 0 or i_high <= 0 or i_low >= 0
  echo "error: Gmf or its full scale missing or of the wrong sign"
  quit 1
end
let gmf_ps = gmf_s * 1e12
let gmf_high_pa = i_high * 1e12
let gmf_low_pa = i_low * 1e12
echo "gmf_ps = $&gmf_ps"
echo "gmf_full_scale_high_pa = $&gmf_high_pa"
echo "gmf_full_scale_low_pa = $&gmf_low_pa"

* OUTPUT CONDUCTANCE AND MILLER GAIN
* The servo moves vint by a few millivolts from the point, and Gmf's current follows it.
alter vinp dc = $&vref
let target_high = vf_target + 0.02
dc vtarget $&vf_target $&target_high 0.005
let current = -vhold#branch
let goutf_here = abs(deriv(current) / deriv(v(vint)))
let miller_here = abs(deriv(v(vf)) / deriv(v(vint)))
let result = vector(2)
let result[0] = goutf_here[0]
let result[1] = miller_here[0]
set plot = $curplot
setplot const
let goutf_s = {$plot}.result[0]
let miller_gain = {$plot}.result[1]
if goutf_s < 0 or miller_gain < 1
  echo "error: output conductance or Miller gain not found"
  quit 1
end
let goutf_fs = goutf_s * 1e15
echo "goutf_fs = $&goutf_fs"
echo "miller_gain = $&miller_gain"
echo "gmf_idd_ua = $&gmf_idd_ua"
echo "vint = $&vint_op"
.endc
.end
