* Malbiq preamplifier: modified biquad, Gm1 with bulk-driven asymmetric pairs and cascoded outputs, Gm2 as resistor, Gmf into a Miller integrator
.subckt preamp inp inn vcm vref out vdd vss

* BIAS
xbias vbn vbp vdd vss bias
xreplica vtail vb1 vcp vcn vbl vbn vbp vdd vss gm1_replica
xdriver inp inn vcm vbn vbp vdd vss vdd vcm_driver

* SIGNAL PATH
xgm1 inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd vss gm1
xgm2 vref out out vbn vbp vdd vss gm2

* OFFSET LOOP
xgmf out vref vint vf vwell vbn vbp vdd vss gmf
xcaps out vf vint vss caps

* WIRE LOADS
* out runs from Gm1 to Gm2, Gmf, CL and the pin; vf crosses the Gm1 array to the wells of M7 and M9
xwire_out out vss cparasitic c=60f
xwire_vf vf vss cparasitic c=80f
xwire_vbn vbn vss cparasitic c=40f
xwire_vbp vbp vdd cparasitic c=40f
.ends preamp
