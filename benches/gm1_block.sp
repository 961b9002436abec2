Gm1 block: transconductances, output conductance, null, CMRR
.include design/gm1.spice
.include design/gm1_replica.spice
.include design/vcm_driver.spice

.param vref=0.45
.csparam vref={vref}

* SUPPLY AND REFERENCE STAND-INS
vsupply vdd 0 {vdd}
vreference_supply vdd_reference 0 {vdd}
* The stand-in currents follow 1/R of rppd over corners as the reference does.
ibn vdd_reference vbn {0.5u * 260 / rsh_rppd}
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=5u
ibp vbp 0 {0.5u * 260 / rsh_rppd}
xbp vbp vbp vdd_reference vdd_reference sg13_lv_pmos w=5u l=5u

* INPUTS
* The inputs sit on the driver's target, where its loop holds them in the preamplifier. Closing that
* loop here as well, with its integrator and the null servo both at DC, sent the operating point at
* ss_cold and +25 mV to the transient fallback, which settled with Gm1 unbiased.
ecommon common 0 xdriver.target 0 1
rdriver_load vcm 0 1e9
vcommon common_shifted common dc 0 ac 0
vdifference difference 0 dc 0 ac 0
einp inp common_shifted difference 0 0.5
einn inn common_shifted difference 0 -0.5

* OUTPUT AND NULL
* The integrator on the current in vout sets vf for zero output current in .op.
* It moves vf by 0.16 V per A at 1 Hz, so the 1 Hz figures see vf as fixed.
* The tanh keeps vf between 0.38 V and 1.18 V, to avoid false solutions with the wells far out of range.
vout out 0 dc {vref} ac 0
fnull integrator 0 vout 1
cnull integrator 0 1
rnull integrator 0 1e9
efollow vf_drive 0 vol='0.78 + 0.4 * tanh(v(integrator) / 0.4)'
vwell_drive vf vf_drive dc 0 ac 0

* WELL BIAS STAND-IN
* The Gmf block's well diode and sink, without the sink's cascode.
xwell_diode vwell vwell vdd vdd sg13_lv_pmos w=160u l=20u ng=16
xwell_sink vwell vbn well_degeneration 0 sg13_lv_nmos w=40u l=10u ng=4
xwell_degeneration well_degeneration 0 0 rppd w=2u l=385u

xreplica vtail vb1 vcp vcn vbl vbn vbp vdd 0 gm1_replica
xdriver inp inn vcm vbn vbp vdd 0 vdd vcm_driver
xdut inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd 0 gm1

.control
set num_threads=1
save vf common vout#branch vsupply#branch

* Every figure is copied to the const plot, because each analysis opens a new plot.
* NULL AND SUPPLY
op
if abs(vout#branch) > 1e-9
  echo "error: output current not nulled"
  quit 1
end
let result = vector(3)
let result[0] = v(vf)
let result[1] = v(common)
let result[2] = -1e6 * vsupply#branch
set plot = $curplot
setplot const
let vf_null = {$plot}.result[0]
let vcm = {$plot}.result[1]
let idd_ua = {$plot}.result[2]

* TRANSCONDUCTANCES
alter vdifference acmag = 1
ac lin 1 1 1
let result = 1e6 * real(vout#branch)
set plot = $curplot
setplot const
let gm1_us = {$plot}.result
alter vdifference acmag = 0
alter vwell_drive acmag = 1
ac lin 1 1 1
let result = 1e6 * real(vout#branch)
set plot = $curplot
setplot const
let gmpa_us = {$plot}.result
alter vwell_drive acmag = 0

* OUTPUT CONDUCTANCE
alter vout acmag = 1
let out_low = vref - 0.1
alter vout dc = $&out_low
ac lin 1 1 1
let result = -1e9 * real(vout#branch)
set plot = $curplot
setplot const
let gout1_low_ns = {$plot}.result
let out_high = vref + 0.1
alter vout dc = $&out_high
ac lin 1 1 1
let result = -1e9 * real(vout#branch)
set plot = $curplot
setplot const
let gout1_high_ns = {$plot}.result
alter vout acmag = 0
alter vout dc = $&vref

* GAIN CHANGE AND CMRR OVER OFFSET
let gm_low = 1
let gm_high = 0
let cmrr_block_db = 1000
foreach offset -0.05 -0.025 0 0.025 0.05
  alter vdifference dc = $offset
  alter vdifference acmag = 1
  ac lin 1 1 1
  let result = real(vout#branch)
  set plot = $curplot
  setplot const
  let gm_here = {$plot}.result
  let gm_low = min(gm_low, gm_here)
  let gm_high = max(gm_high, gm_here)
  alter vdifference acmag = 0
  alter vcommon acmag = 1
  ac lin 1 1 1
  let result = abs(vout#branch)
  set plot = $curplot
  setplot const
  let cmrr_here = 20 * log10(gm_here / {$plot}.result)
  let cmrr_block_db = min(cmrr_block_db, cmrr_here)
  alter vcommon acmag = 0
end
let gm1_change_db = 20 * log10(gm_high / gm_low)

if gm1_us < 1 or gmpa_us < 1 or gm_low < 1e-6
  echo "error: transconductance measurement failed"
  quit 1
end
echo "gm1_us = $&gm1_us"
echo "gmpa_us = $&gmpa_us"
echo "gout1_low_ns = $&gout1_low_ns"
echo "gout1_high_ns = $&gout1_high_ns"
echo "vf_null = $&vf_null"
echo "vcm = $&vcm"
echo "idd_ua = $&idd_ua"
echo "gm1_change_db = $&gm1_change_db"
echo "cmrr_block_db = $&cmrr_block_db"
.endc
.end
