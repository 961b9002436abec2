Malbiq supply current at rest
.include design/preamp.spice
.param offset_bias=0 ac_common=0 offset_split=0 offset_single=0 ac_p=0 ac_n=0 amplitude_p=0 amplitude_n=0 frequency=600
.include benches/fixture.inc
xdut inp inn vcm vref out vdd 0 preamp
.option gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save vsupply#branch
tran 20u 20m 0 50u
let idd = -1
meas tran idd avg vsupply#branch from=10m to=20m
if idd = -1
  echo "error: no supply current"
  quit 1
end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
