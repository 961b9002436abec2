Malbiq bias reference operating point
.include design/bias.spice

* SUPPLIES
* The reference has its own supply source so that idd is the block's current alone.
vblock vdd_block 0 pwl(0 0 2u {vdd})
vload vdd_load 0 {vdd}
xdut vbn vbp vdd_block 0 bias

* UNIT LOADS
vdrain_p drain_p 0 0.6
xunit_p drain_p vbp vdd_load vdd_load sg13_lv_pmos w=5u l=5u ng=1
vdrain_n drain_n 0 0.6
xunit_n drain_n vbn 0 0 sg13_lv_nmos w=1u l=5u ng=1

* Gear integration avoids the kit's timestep-too-small stops during the ramp.
.option method=gear reltol=1e-4

.control
set num_threads=1
save vbn vbp @vdrain_p[i] @vdrain_n[i] @vblock[i] @n.xdut.xminject.nsg13_lv_pmos[ids] @n.xdut.xmsense.nsg13_lv_pmos[ids]

* The settled state is taken from a transient because the operating point can land on the
* zero-current state.
tran 0.1u 300u 0 0.5u uic

let tend = time[length(time) - 1]
if tend < 299u
  echo "error: transient stopped early"
  quit 1
end

* SETTLED VALUES
let iref = -1
let iref_n = 1
let idd = 1
let inject = -1
let sense = -1
let vbn_end = -1
let vbp_end = -1
meas tran iref avg @vdrain_p[i] from=280u to=300u
meas tran iref_n avg @vdrain_n[i] from=280u to=300u
meas tran idd avg @vblock[i] from=280u to=300u
meas tran inject avg @n.xdut.xminject.nsg13_lv_pmos[ids] from=280u to=300u
meas tran sense avg @n.xdut.xmsense.nsg13_lv_pmos[ids] from=280u to=300u
meas tran vbn_end avg vbn from=280u to=300u
meas tran vbp_end avg vbp from=280u to=300u
if iref < 0.1u or iref_n > 0 or idd > 0 or vbn_end < 0 or vbp_end < 0
  echo "error: reference did not start or a measurement failed"
  quit 1
end

let iref_ua = iref * 1e6
let iref_n_ua = -iref_n * 1e6
let idd_ua = -idd * 1e6
let istartup_na = (abs(inject) + abs(sense)) * 1e9
echo "iref_ua = $&iref_ua"
echo "iref_n_ua = $&iref_n_ua"
echo "idd_ua = $&idd_ua"
echo "istartup_na = $&istartup_na"
echo "vbn = $&vbn_end"
echo "vbp = $&vbp_end"
quit 0
.endc
.end
