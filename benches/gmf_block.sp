Gmf block: transconductance, full scale, leakage into vint, Vf range
.include design/gmf.spice
.option gmin=1e-15

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
ibias_n vdd_bias vbn 0.5u
xbias_n vbn vbn 0 0 sg13_lv_nmos w=1u l=5u
ibias_p vbp 0 0.5u
xbias_p vbp vbp vdd_bias vdd_bias sg13_lv_pmos w=5u l=5u

* INPUTS
vinp inp 0 0.48
vinn inn 0 0.48

* INTEGRATOR WITH 100 PF CF
xdut inp inn vint vf vwell vbn vbp vdd 0 gmf
xcf vint vf cap_cmim w=258.2u l=258.2u

* VINT HOLD
* A servo holds vint at the level that puts vf on vtarget, near the block's own well bias.
* Its current is then the sum of every current into vint other than Cf. Its output stays
* between the rails, so that a target out of vf's range leaves the pMOS off or fully on.
vtarget target 0 0.76
eservo hold 0 vol='0.6 + 0.6 * tanh(100 * (v(vf) - v(target)) / 0.6)'
vhold hold vint 0

.control
set num_threads=1
save vint vf vwell i(vhold) i(vsupply) @n.xdut.xcs.nsg13_hv_pmos[gm]

* OPERATING POINT, INPUTS SHORTED
op
let idd_ua = -i(vsupply) * 1e6
let integrator_gm_us = @n.xdut.xcs.nsg13_hv_pmos[gm] * 1e6
let ileak_vint_pa = abs(i(vhold)) * 1e12
let vint_op = v(vint)
if integrator_gm_us <= 0
  echo "error: Miller stage off"
  quit 1
end
if abs(v(vf) - 0.76) > 0.01
  echo "error: vint servo did not settle"
  quit 1
end
echo "idd_ua = $&idd_ua"
echo "integrator_gm_us = $&integrator_gm_us"
echo "ileak_vint_pa = $&ileak_vint_pa"
echo "vint_v = $&vint_op"
let vwell_v = v(vwell)
echo "vwell_v = $&vwell_v"

* TRANSCONDUCTANCE AND FULL SCALE
* The sweeps stay 20 mV inside the boost's release edges (0.0907 V at tt the nearest), so the
* figure is Gmf's current at +-0.07 V. With the release comparator near its threshold the
* memory has no time in a DC sweep and settles where the leakages put it: at -0.09 V the boost
* read -3.2 nA at ff_hot, and a sweep to -0.08 V found no operating point there. Each sweep
* starts at or next to vref and walks outward, and each is a plot of its own, so its figure
* passes as a variable.
dc vinp 0.47 0.49 0.0025
let iout = -i(vhold)
let gmf = deriv(iout)
let gmf_s = -1
meas dc gmf_s find gmf at=0.48
set gmf_value = "$&gmf_s"
dc vinp 0.48 0.55 0.005
let iout = -i(vhold)
let i_high = -1
meas dc i_high find iout at=0.55
set high_value = "$&i_high"
dc vinp 0.48 0.41 -0.005
let iout = -i(vhold)
let i_low = 1
meas dc i_low find iout at=0.41
let gmf_s = $gmf_value
let i_high = $high_value
if gmf_s <= 0
  echo "error: Gmf not positive"
  quit 1
end
let gmf_ps = gmf_s * 1e12
let gmf_full_scale_pa = min(abs(i_high), abs(i_low)) * 1e12
if i_high <= 0 or i_low >= 0
  echo "error: full-scale current of the wrong sign"
  quit 1
end
echo "gmf_ps = $&gmf_ps"
echo "gmf_full_scale_pa = $&gmf_full_scale_pa"

* VF RANGE
* The servo moves vf, and the range ends where the stage gain falls below 3, where the
* Miller stage still multiplies Cf by three quarters of its value.
* Each sweep starts at vf's operating level and walks outward: from vf = 0.02 V the operating
* point fell back to a transient at ff_hot once the slew boost had its qualification stage.
alter vinp dc = 0.48
dc vtarget 0.76 0.02 -0.01
let gain = abs(deriv(v(vf))) / (abs(deriv(v(vint))) + 1e-9)
let vf_low = 2
meas dc vf_low find v(vf) when gain=3 cross=last
* the second sweep is a plot of its own, so the first one's end passes as a variable
set vf_low_value = "$&vf_low"
dc vtarget 0.76 1.24 0.01
let gain = abs(deriv(v(vf))) / (abs(deriv(v(vint))) + 1e-9)
let vf_high = -1
meas dc vf_high find v(vf) when gain=3 cross=last
let vf_low = $vf_low_value
if vf_low >= vf_high
  echo "error: no Vf range"
  quit 1
end
echo "vf_low = $&vf_low"
echo "vf_high = $&vf_high"
.endc
.end
