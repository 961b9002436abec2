Gmf slew boost: edges, releases and current
.include design/bias.spice
.include design/gmf.spice
.option gmin=1e-15 method=gear reltol=1e-4

* SUPPLY AND BIAS
* The edges are rppd drops at copies of the reference current, so the bench takes vbn and
* vbp from the reference itself, on a supply of its own.
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
xbias vbn vbp vdd_bias 0 bias
xwire_vbn vbn 0 cparasitic c=40f
xwire_vbp vbp vdd_bias cparasitic c=40f

* INPUTS
* out walks above and below vref and back, so that both edges and both releases are
* crossed in turn. The first 2 ms let a transient operating point settle.
vinp inp 0 dc 0.48 pwl(0 0.48 2m 0.48 7m 0.98 12m 0.48 17m 0.03 22m 0.48)
vinn inn 0 0.48

* INTEGRATING NODE
* vint is held at 0.5 V, and the boost is the current of vhold
xdut inp inn vint vf vwell vbn vbp vdd 0 gmf
xcf vint vf cap_cmim w=258.2u l=258.2u
vhold vint 0 0.5

* BOOST CURRENT
* The boost is read through a
* 10 us filter (1 mV of delay on the 0.1 V/ms walk), 1 V a nA and positive when it drives
* out back toward vref from above.
fboost 0 boost vhold 1
rboost boost 0 1g
cboost boost 0 10f

.control
set num_threads=1
save inp boost
* A 0.5 us step limit keeps ngspice from stepping across a comparator edge
tran 0.5u 22m 0 0.5u
let excursion = v(inp) - 0.48
let boost_high = 0
let boost_low = 0
let trip_high = 0
let release_high = 0
let trip_low = 0
let release_low = 0
meas tran boost_high find v(boost) at=7m
meas tran boost_low find v(boost) at=17m
meas tran trip_high find excursion when v(boost)=1 rise=1 td=2m
meas tran release_high find excursion when v(boost)=1 fall=1 td=2m
meas tran trip_low find excursion when v(boost)=-1 fall=1 td=2m
meas tran release_low find excursion when v(boost)=-1 rise=1 td=2m
if boost_high < 1 or boost_low > -1
  echo "error: the boost does not reach 1 nA on both sides"
  quit 1
end
if trip_high <= release_high or release_high <= 0 or trip_low >= release_low or release_low >= 0
  echo "error: an edge does not trip and release in order"
  quit 1
end
let boost_na = min(boost_high, -boost_low)
let boost_edge_v = min(trip_high, -trip_low)
let boost_release_v = max(release_high, -release_low)
echo "boost_na = $&boost_na"
echo "boost_edge_high_v = $&trip_high"
echo "boost_edge_low_v = $&trip_low"
echo "boost_release_high_v = $&release_high"
echo "boost_release_low_v = $&release_low"
echo "boost_edge_v = $&boost_edge_v"
echo "boost_release_v = $&boost_release_v"
.endc
.end
