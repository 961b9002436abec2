Gmf slew boost: edges, qualification, releases and current
.include design/bias.spice
.include design/gmf.spice
.include benches/boost_pace.inc
.option gmin=1e-15 method=gear reltol=1e-4

* SUPPLY AND BIAS
* The edges are rppd drops at copies of the reference current, so vbn and vbp come from the
* reference itself, on a supply of its own. Joined to Gmf, the reference found no operating
* point at ss_cold and ss_hot, so two sources hold vbn and vbp, and the control part sets them
* to the reference's own operating point before any run.
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
xbias reference_vbn reference_vbp vdd_bias 0 bias
vbn_hold vbn 0 dc 0.32
vbp_hold vbp 0 dc 0.77
xwire_vbn vbn 0 cparasitic c=40f
xwire_vbp vbp vdd_bias cparasitic c=40f

* MEMORIES
* Both memories start empty, the high one at vss and the low one at vdd, as the release
* comparators hold them with out at vref, and the level detectors keep the boost off
.nodeset v(xdut.high_memory)=0 v(xdut.low_memory)={vdd}
.nodeset v(xdut.high_reset)=0 v(xdut.low_reset)={vdd} v(xdut.high_set)={vdd} v(xdut.low_set)=0
.nodeset v(xdut.qualify_feed)=0.32 v(xdut.high_level_on)=0 v(xdut.low_level_idle)={vdd}

* INPUTS
* inn stands at vref, and vexcursion sets inp - inn, the excursion of out from vref. Edges:
* out walks from vref to 0.5 V above it and back, then to 0.45 V below it and back, at
* 0.1 V/ms, so that each trip and release comparator switches once. The first 2 ms let the
* operating point settle. The qualification run then replaces this walk (see the control part).
vinn inn 0 0.48
vexcursion inp inn dc 0 pwl(0 0 2m 0 7m 0.5 12m 0 17m -0.45 22m 0)

* INTEGRATING NODE
* vint is held at 0.5 V, and the boost is the current of vhold
xdut inp inn vint vf vwell vbn vbp vdd 0 gmf
xcf vint vf cap_cmim w=258.2u l=258.2u
vhold vint 0 0.5

* BOOST CURRENT
* The boost is read through a 10 us filter, 1 V a nA and positive when it drives out back
* toward vref from above.
fboost 0 boost vhold 1
rboost boost 0 1g
cboost boost 0 10f

.control
set num_threads=1

* BIAS
op
let reference_vbn = v(reference_vbn)
let reference_vbp = v(reference_vbp)
alter vbn_hold dc = $&reference_vbn
alter vbp_hold dc = $&reference_vbp
* the reference has done its part; with its supply at 0 V its own operating point is trivial
alter vbias_supply dc = 0

save inp inn vdd boost xdut.trip_high_idle xdut.release_high_idle xdut.trip_low_on xdut.release_low_on

* EDGES
* A 0.5 us step limit puts 0.05 mV of the walk between points. A slow walk that crosses a
* comparator's threshold needs it: at 20 us ngspice stops on a time step too small there.
tran 0.5u 22m 0 0.5u
let excursion = v(inp) - v(inn)
* each comparator's output against half the supply, rising or falling as it switches
let trip_high_level = v(xdut.trip_high_idle) - v(vdd) / 2
let release_high_level = v(xdut.release_high_idle) - v(vdd) / 2
let trip_low_level = v(xdut.trip_low_on) - v(vdd) / 2
let release_low_level = v(xdut.release_low_on) - v(vdd) / 2
let trip_high = 0
let release_high = 0
let trip_low = 0
let release_low = 0
meas tran trip_high find excursion when trip_high_level=0 fall=1 td=2m
meas tran release_high find excursion when release_high_level=0 rise=1 td=2m
meas tran trip_low find excursion when trip_low_level=0 rise=1 td=2m
meas tran release_low find excursion when release_low_level=0 fall=1 td=2m
if trip_high <= release_high or release_high <= 0 or trip_low >= release_low or release_low >= 0
  echo "error: an edge does not trip and release in order"
  quit 1
end
let boost_edge_v = min(trip_high, -trip_low)
let boost_release_v = max(release_high, -release_low)
echo "boost_edge_high_v = $&trip_high"
echo "boost_edge_low_v = $&trip_low"
echo "boost_release_high_v = $&release_high"
echo "boost_release_low_v = $&release_low"
echo "boost_edge_v = $&boost_edge_v"
echo "boost_release_v = $&boost_release_v"

* QUALIFICATION
* On each side out ramps in 1 ms from vref to 0.5 V above it or 0.45 V below it and is held
* there, first for 80 ms past its edge, which must leave the boost off, and after 18 ms at vref
* for 0.3 s, which must set it, then ramps back. A 1 us step stopped ngspice at ff_hot, and
* benches/boost_pace.inc holds the step at 2 us through each ramp, so the holds can take
* longer steps. The memory crosses its level slowly, and at a relative tolerance of 1e-4
* ngspice stopped there, so this run takes 1e-3, and backward Euler (maxord=1): with Gear of
* order 2 it still stopped there at tt in one of two runs. The largest boost during a short hold is read from 1 ms after its
* ramp to the start of the ramp back.
option reltol=1e-3 maxord=1
alter @vexcursion[pwl] = [ 0 0 1m 0 2m 0.5 81.5m 0.5 82.5m 0 100m 0 101m 0.5 401m 0.5 402m 0 420m 0 421m -0.45 500.5m -0.45 501.5m 0 520m 0 521m -0.45 821m -0.45 822m 0 840m 0 ]
tran 20u 840m 0 200u
let trip_high_level = v(xdut.trip_high_idle) - v(vdd) / 2
let trip_low_level = v(xdut.trip_low_on) - v(vdd) / 2
let boost_size = abs(v(boost))
let short_high = 0
let short_low = 0
let held_high_from = 0
let held_high_to = 0
let held_low_from = 0
let held_low_to = 0
let trip_high_at = 0
let trip_low_at = 0
let set_high_at = 0
let set_low_at = 0
let boost_high = 0
let boost_low = 0
meas tran held_high_from when trip_high_level=0 fall=1
meas tran held_high_to when trip_high_level=0 rise=1
meas tran short_high max boost_size from=3m to=81.5m
meas tran trip_high_at when trip_high_level=0 fall=2
meas tran set_high_at when v(boost)=1 rise=1 td=100m
meas tran boost_high find v(boost) at=401m
meas tran held_low_from when trip_low_level=0 rise=1
meas tran held_low_to when trip_low_level=0 fall=1
meas tran short_low max boost_size from=422m to=500.5m
meas tran trip_low_at when trip_low_level=0 rise=2
meas tran set_low_at when v(boost)=-1 fall=1 td=520m
meas tran boost_low find v(boost) at=821m
let boost_held_80ms_ms = 1e3 * min(held_high_to - held_high_from, held_low_to - held_low_from)
if boost_held_80ms_ms < 80
  echo "error: a short hold keeps out past its edge for less than 80 ms"
  quit 1
end
if boost_high < 1 or boost_low > -1
  echo "error: the boost does not reach 1 nA on both sides after 0.3 s past its edge"
  quit 1
end
if set_high_at <= trip_high_at or set_low_at <= trip_low_at
  echo "error: the boost comes on before its trip"
  quit 1
end
let boost_na = min(boost_high, -boost_low)
let boost_held_80ms_na = max(short_high, short_low)
let qualify_high_s = set_high_at - trip_high_at
let qualify_low_s = set_low_at - trip_low_at
let boost_qualify_s = min(qualify_high_s, qualify_low_s)
echo "boost_na = $&boost_na"
echo "boost_held_80ms_ms = $&boost_held_80ms_ms"
echo "boost_held_80ms_na = $&boost_held_80ms_na"
echo "boost_qualify_high_s = $&qualify_high_s"
echo "boost_qualify_low_s = $&qualify_low_s"
echo "boost_qualify_s = $&boost_qualify_s"
.endc
.end
