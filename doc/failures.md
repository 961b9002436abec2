# Design failures

Each entry gives what failed, its cause and the fix. Every figure here comes from the schematic, in ngspice 45 with the kit models, from the block benches and single-bench `signoff sim` runs made while designing, not from the sign-off run that the README names.

## Reference

- The block bench's transient at ss_hot stopped at 1.7 us with "timestep too small" at an internal node of the pMOS diode stack, and the deck read this as a reference that did not start. The kit's PSP models do not converge there with trapezoidal integration. The bench now uses Gear integration with reltol 1e-4 and checks that the transient reached its stop time.
- The first sizing gave a vbn copy current 13% above the vbp copy (0.556 against 0.496 uA at tt). nMOS DIBL between the diode's VDS of 0.32 V and the copy's 0.6 V, and a stacked composite running about 4% weak, caused it. The diode composite is now 9/8 of a unit (9 strings of 8 units), and the copies agree within 1% at tt.

## Gm1

- The replicas were 0.13 V off. The kit's sg13_lv pMOS loses current per width on wide fingers (w = 200 um with ng = 4 gave a threshold of 0.47 V against 0.34 V at 3.5 um), so every MOS finger is now 10 um wide or less and replicas are built from series fingers.
- A plain nMOS output cascode gave about 50 nS at out, because the kit's sg13_lv nMOS reaches a gm/gds of only about 60. The output cascode is now gain-boosted, and vcn copies the booster's VGS to the input side.
- The input pair sat in triode (VSD 0.09 V) and Gm1 was 105 uS. The vcm, Vb1 and vcp drops were rebalanced.
- GmPA was 22.7 uS because gmb/gm of the asymmetric units is only 0.19 in the kit. The unit is now W/L 80 at L 7.1 um (gm/ID 27), which gives 29.7 uS at tt.
- The tail-regulation replica pair went into triode with the tail-gate swing, which held CMRR at 20 to 30 dB. A grounded-gate cascode and a follower were added.
- RC filters on the bias lines were sized for corners in the Hz range but landed in the kHz range, and their resistors added noise. They were removed, and the well bias became a 1.5 uA rppd divider with 75 pF.
- vf left its range at ss_cold with -50 mV of offset (1.049 V against 1.04 V). GmPA was raised and the well bias moved to 0.73 VDD.
- With only 0.05 V on the tail, a +50 mV bias-electrode offset at ff_hot gave 3.1 uS of common-mode transconductance. The tail now keeps 0.065 V.
- In the whole preamplifier the tail-regulation loop rang in a 12 kHz limit cycle of 0.4 V at out, which read as 3.1% THD at tt. The loop had two slow nodes, the 40 pF tail gate driven by a 0.25 uA follower and the replica drain. The follower now runs at 1 uA and 20 pF on the replica drain makes that node dominant. THD at tt fell to 0.16%.
- At ±50 mV of offset, CMRR stays near 25 to 40 dB (open, listed in signoff/pending). The input device on the high-current side is squeezed to its saturation voltage, and an ideal tail does not change the figure. A vb1 that follows the input was tried and gave 32 to 43 dB.

## Gm2

- A Krummenacher pair gave 6 to 9% nonlinearity at ±100 mV for every ratio tried, because at 1.14 V the pair cannot reach strong inversion with out at 0.58 V. The Krummenacher devices were replaced by about 720 kOhm of rppd source degeneration, which gives 0.6%.
- A single 50 um finger conducted 14 times less than ten 10 um fingers and broke Gm2 at ss_cold. Wide devices use ng so that fingers stay at 10 um.
- The output nMOS left saturation at out = 0.38 V at ss_hot (1.8% linearity error). The nMOS mirror units were widened to 2/64 um.

## Gmf and the integrator

- An rppd and cmim filter on the integrator's load bias was sized for 16 Hz and landed at 16 kHz. It was dropped.
- A pMOS current-source load put the flicker noise of its bias line onto vf (3.6 uV/sqrt(Hz) at 1 Hz). The load is now a 300 kOhm rppd, which gives 20.6 nV/sqrt(Hz) white at vf.

## Operating point and benches

- A cold operating point of the whole preamplifier with the offset loop closed converges only within about 10 mV of zero offset, and beyond it ngspice falls back to a transient operating point that is not a solution. gmin, abstol, stepping and optran options did not help, while a DC sweep of the offset converges at every step. The preamplifier benches now walk each offset up from zero by a DC sweep and run about nodesets taken from its last point (`benches/offset_walk.py`). At ss_cold even the zero-offset point needed a start nearby, so the walk also sweeps temperature from 27 C, from nodesets of the tt point.
- The reference has a zero-current state that is a DC solution, because its start-up capacitor leaves the start node free at DC. A weak always-on pull-down on that node removed the state, but the 2 us supply ramp then stopped with "timestep too small" at every corner, so the pull-down was taken out again. The benches reach the running state through their nodesets, and a supply dip that does not return to about 0 V can still leave the reference off (open).
- The 20 pF that stabilises the tail-regulation loop raised the noise at zero offset from 4.11 to 5.02 uVrms at tt, with the reference block's share going from 1.9 to 3.4 uVrms (the same deck with that capacitor removed, in a scratch run). The slower loop leaves more of the reference's noise in the tail. A compensation that keeps the loop fast is not found yet.
- With -50 mV on one electrode at ss_cold the gain falls 1.17 dB (own row, open). The offset loop still nulls out there (vf 1.033 V), but the input device on the low side is left 0.066 V of VSD, because the asymmetric-pair source rises as vf lifts the well of M7. Dropping Vb1 by 25 mV gave the pair 0.17 V and brought the row to 0.88 dB, but Gout1 at out = 0.58 V rose to 44 nS at ss_hot against 34.5 nS, so the change was taken back.
