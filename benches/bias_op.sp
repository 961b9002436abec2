Malbiq bias reference plain operating point
.include design/bias.spice

* SUPPLY AND LOADS
* No nodeset and no initial condition: the operating point must find the running state alone.
vsupply vdd 0 {vdd}
xdut vbn vbp vdd 0 bias
vdrain_p drain_p 0 0.6
xunit_p drain_p vbp vdd vdd sg13_lv_pmos w=5u l=5u ng=1
vdrain_n drain_n 0 0.6
xunit_n drain_n vbn 0 0 sg13_lv_nmos w=1u l=5u ng=1
.option method=gear reltol=1e-4

.control
set num_threads=1
save @vdrain_p[i] @vdrain_n[i]
op
let iop = @vdrain_p[i]
let iop_n = -@vdrain_n[i]
set iop_value = "$&iop"
set iop_n_value = "$&iop_n"
* A transient from that point must not move, which a point left by the transient fallback would.
tran 1u 200u
let ihold = -1
meas tran ihold avg @vdrain_p[i] from=180u to=200u
if ihold = -1
  echo "error: no current after the hold"
  quit 1
end
let iref_op_ua = $iop_value * 1e6
let iref_n_op_ua = $iop_n_value * 1e6
if $iop_value < 0.1u
  echo "error: reference off at the operating point"
  quit 1
end
let op_drift_pct = 100 * abs(ihold - $iop_value) / $iop_value
echo "iref_op_ua = $&iref_op_ua"
echo "iref_n_op_ua = $&iref_n_op_ua"
echo "op_drift_pct = $&op_drift_pct"
quit 0
.endc
.end
