Malbiq input bias current and input impedance at 50 Hz about an offset operating point
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0.5 ac_n=-0.5 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
.option gmin=1e-15 abstol=1e-16

* INPUT AMMETERS
* A zero-volt source in each input lead reads its current. abstol is set far below the bias currents
* so that the operating point resolves them.
xdut inp_pin inn_pin vcm_driven vref out vdd 0 preamp
vammeter_p inp inp_pin dc 0
vammeter_n inn inn_pin dc 0

* LOOP SWITCH FOR AC
* As in the CMRR bench: closed with 1 pH and 1 aF, opened with 1 GH and 1 F on both sides for the
* common-mode impedance of the inputs themselves.
lswitch vcm_driven vcm 1e-12
cswitch vcm 0 1e-18
cdriven vcm_driven 0 1e-18

.control
set num_threads=1
save inp_pin inn_pin vammeter_p#branch vammeter_n#branch
op

* BIAS CURRENT
* positive into the pin
let ibias_p_pa = 1e12 * vammeter_p#branch
let ibias_n_pa = 1e12 * vammeter_n#branch
echo "ibias_p_pa = $&ibias_p_pa"
echo "ibias_n_pa = $&ibias_n_pa"
destroy all

* DIFFERENTIAL IMPEDANCE
ac lin 1 50 50
let current_diff = (i(vammeter_p) - i(vammeter_n)) / 2
if mag(current_diff) = 0
  echo "error: no differential input current"
  quit 1
end
let admittance = current_diff / (v(inp_pin) - v(inn_pin))
let zdiff_mohm = 1e-6 / mag(admittance)
let rdiff_gohm = 1e-9 / real(admittance)
let cdiff_pf = 1e12 * imag(admittance) / (2 * pi * 50)
echo "zdiff_mohm = $&zdiff_mohm"
echo "rdiff_gohm = $&rdiff_gohm"
echo "cdiff_pf = $&cdiff_pf"
destroy all

* COMMON-MODE IMPEDANCE, EACH INPUT TO GROUND
alter vsignal_p ac = 0
alter vsignal_n ac = 0
alter vcommon ac = 1
alter lswitch = 1e9
alter cswitch = 1
alter cdriven = 1
ac lin 1 50 50
let current_common = (i(vammeter_p) + i(vammeter_n)) / 2
if mag(current_common) = 0
  echo "error: no common-mode input current"
  quit 1
end
let applied = mag(v(inp_pin) + v(inn_pin)) / 2
if applied < 0.99
  echo "error: the loop is not open, the common mode at the inputs is $&applied"
  quit 1
end
let admittance = current_common / ((v(inp_pin) + v(inn_pin)) / 2)
let zcm_mohm = 1e-6 / mag(admittance)
let rcm_gohm = 1e-9 / real(admittance)
let ccm_pf = 1e12 * imag(admittance) / (2 * pi * 50)
echo "zcm_mohm = $&zcm_mohm"
echo "rcm_gohm = $&rcm_gohm"
echo "ccm_pf = $&ccm_pf"
.endc
.end
