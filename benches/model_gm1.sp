Gm1 for the model: Gm1, GmPA, Gout1, output capacitance, output-current noise and DC transfer
.include design/gm1.spice
.include design/gm1_replica.spice
.include design/vcm_driver.spice
.include design/bias.spice

.param vref=0.45
.csparam vref={vref}

* SUPPLY AND BIAS
* The reference block feeds the replicas and the driver, as in the preamplifier.
vsupply vdd 0 {vdd}
xbias vbn vbp vdd 0 bias
xreplica vtail vb1 vcp vcn vbl vbn vbp vdd 0 gm1_replica

* WELL BIAS STAND-IN
* The Gmf block's well diode and sink, without the sink's cascode. Its 1 F holds their noise
* out of the band, because the model takes the noise of vf - vwell from the Gmf block.
xwell_diode vwell vwell vdd vdd sg13_lv_pmos w=160u l=20u ng=16
xwell_sink vwell vbn well_degeneration 0 sg13_lv_nmos w=40u l=10u ng=4
xwell_degeneration well_degeneration 0 0 rppd w=2u l=385u
cwell_hold vwell vdd 1

* INPUTS
* The bias-electrode driver sets the common mode at DC only, through a filter far below 0.1 Hz.
rcommon_hold vcm vcm_hold 1e9 noisy=0
ccommon_hold vcm_hold 0 1
ecommon common 0 vcm_hold 0 1
vdifference difference 0 dc 0 ac 0
einp inp common difference 0 0.5
einn inn common difference 0 -0.5
xdriver inp inn vcm vbn vbp vdd 0 vdd vcm_driver

* OUTPUT AND NULL
* out is held at vref and its current is the output current of Gm1. The integrator on that
* current sets vf for zero output current in .op and holds vf far below 0.1 Hz.
vout out 0 dc {vref} ac 0
hsense sense 0 vout 1
fnull integrator 0 vout 1
cnull integrator 0 1
rnull integrator 0 1e9 noisy=0
efollow vf_drive 0 vol='0.78 + 0.4 * tanh(v(integrator) / 0.4)'
vwell_drive vf vf_drive dc 0 ac 0
xdut inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd 0 gm1

.control
set num_threads=1

* OPERATING POINT
op
if abs(vout#branch) > 1e-9
  echo "error: output current not nulled"
  quit 1
end
let result = vector(3)
let result[0] = v(vf)
let result[1] = v(vwell)
let result[2] = v(vcm)
set plot = $curplot
setplot const
let vf_null = {$plot}.result[0]
let vwell_op = {$plot}.result[1]
let vcm_op = {$plot}.result[2]

* OUTPUT-CURRENT NOISE
* ngspice numbers noise plots after the AC plots before them, so noise runs first and its spectrum is noise1.
* sense carries the current of vout as a voltage, so its spectrum is in A per root hertz
noise v(sense) vdifference dec 10 0.1 100k
setplot noise1
wrdata gm1_noise.txt onoise_spectrum
setplot const

* TRANSCONDUCTANCES AT 1 HZ
alter vdifference acmag = 1
ac lin 1 1 1
let result = real(vout#branch)
set plot = $curplot
setplot const
let gm1_s = {$plot}.result
alter vdifference acmag = 0
alter vwell_drive acmag = 1
ac lin 1 1 1
let result = real(vout#branch)
set plot = $curplot
setplot const
let gmpa_s = {$plot}.result
alter vwell_drive acmag = 0

* OUTPUT CONDUCTANCE AT 1 HZ AND CAPACITANCE AT 10 KHZ
alter vout acmag = 1
ac lin 1 1 1
let result = -real(vout#branch)
set plot = $curplot
setplot const
let gout1_s = {$plot}.result
ac lin 1 10k 10k
let result = -imag(vout#branch) / (2 * pi * 10k)
set plot = $curplot
setplot const
let cout1_f = {$plot}.result
alter vout acmag = 0

if gm1_s <= 0 or gmpa_s <= 0 or gout1_s <= 0 or cout1_f <= 0
  echo "error: Gm1 small-signal figure missing or of the wrong sign"
  quit 1
end

* DC TRANSFER
* vf is frozen at its null, because the offset loop does not follow a signal in the band.
* With rnull at 1 mOhm the drive reads 0.78 V, and vwell_drive adds the rest.
alter rnull = 1e-3
let vf_shift = vf_null - 0.78
alter vwell_drive dc = $&vf_shift
dc vdifference -0.008 0.008 0.0002
let iout = vout#branch
wrdata gm1_transfer.txt iout
setplot const

let gm1_us = gm1_s * 1e6
let gmpa_us = gmpa_s * 1e6
let gout1_ns = gout1_s * 1e9
let cout1_pf = cout1_f * 1e12
echo "gm1_us = $&gm1_us"
echo "gmpa_us = $&gmpa_us"
echo "gout1_ns = $&gout1_ns"
echo "cout1_pf = $&cout1_pf"
echo "vf_null = $&vf_null"
echo "vwell = $&vwell_op"
echo "vcm = $&vcm_op"
.endc
.end
