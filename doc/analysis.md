# Analysis of noise and CMRR at electrode offset

These notes work through the headroom, the noise and the common-mode paths of Gm1 at electrode offset, and give the changes that follow. Every figure is from the schematic in ngspice 45 with the kit models. Figures named "first cut" come from `signoff sim signoff/preamp.toml noise --corner tt` on the landed first cut (commit be6926e). Figures named "revision" come from single-bench `signoff sim` runs of the noise bench and of an operating-point probe on the work tree while the revision was made, with vref at 0.44 V. They are design figures, and the sign-off figures are those of the run named in the README.

## Common-mode paths at offset

At zero offset both halves of Gm1 carry the same current and steer the same share to the output, so a common-mode disturbance cancels in the mirror. At ±50 mV the offset loop leaves the input pair unbalanced (about 5.3 and 3.1 µA per input device at tt) and the asymmetric pairs steer shares near 0.6 and 0.9. A disturbance that moves both halves alike then reaches the output. We found four paths:

- Tail current. A tail change splits between the legs in the ratio of their small-signal resistances (1/gm + R), not of their currents, so with leg resistance R a fraction k = s_p R (1 − I_p/I_n)/(r_p + r_n) of the tail noise reaches the output. With R = 2.8 kΩ and the currents above, k is about 0.1. Without legs the split follows the currents and k would vanish, but the gain change over ±50 mV would then reach about 4 dB.
- Input-device output conductance. The input common mode moves the pair's sources, while vb1 holds its drains. The squeezed high-current device has the larger gds/I, so its current moves more.
- Body effect in the asymmetric pairs. Anything that moves drain_p and drain_n together (vb1, the tail) changes the source-to-well voltage of M6 to M9. At offset the wells of a pair sit up to 0.27 V apart (vf against vwell), so the two halves re-steer by different amounts (design review, finding 19).
- The bias lines. vb1, vcp, vcn and the booster load enter both halves alike and leak by the same three mechanisms.

The driven bias electrode suppresses the input common mode by its loop gain, but its own noise and that of its target appear at the inputs as common mode and leak by the same paths. So the quiet-tail requirement extends to the driver and to every bias line into Gm1.

## Noise by device group

Shares of the input-referred noise from 1 Hz to 10 kHz in µVrms, grouped by device from the per-device totals of `.noise`. The revision columns come from the noise records of `signoff run signoff/preamp.toml` on a clean clone of the committed revision, at ss_hot, which is its worst corner; the tail row then holds the tail's rppd-defined diode.

| group | first cut, tt, zero | first cut, tt, −50 mV | revision, ss_hot, zero | revision, ss_hot, −50 mV | revision, ss_hot, +50 mV |
|---|---|---|---|---|---|
| reference block | 3.36 | 13.62 | < 0.05 | 0.10 | < 0.05 |
| tail regulation (first cut) or tail diode (revision) | 0.94 | 4.46 | 0.26 | 0.89 | 0.91 |
| vcm line (replica, then the driver) | 0.56 | 2.78 | 0.21 | 0.80 | 0.77 |
| vb1 line | 0.40 | 3.20 | < 0.05 | 0.24 | 0.21 |
| mirror | 1.78 | 1.92 | 1.55 | 1.62 | 1.60 |
| dumping devices M6, M9 | 1.69 | 1.93 | 1.42 | 1.63 | 1.60 |
| input pair | 1.39 | 1.52 | 1.64 | 1.68 | 1.67 |
| legs | 1.24 | 1.33 | 1.12 | 1.12 | 1.11 |
| well bias | 1.22 | 1.25 | 0.71 | 0.78 | 0.85 |
| steering devices M7, M8 | 0.86 | 1.21 | 0.72 | 1.09 | 1.07 |
| Gmf and integrator | 0.66 | 0.99 | 0.54 | 1.15 | 0.57 |
| Gm2 | 0.50 | 0.63 | 0.47 | 0.52 | 0.52 |
| booster and vcn | 0.44 | 0.42 | 0.59 | 0.42 | 0.41 |
| total | 5.02 | 15.48 | 3.22 | 3.81 | 3.66 |

At offset the first cut was dominated by the reference, whose noise the tail regulation copied 72 times and the vb1 and vcm sinks carried as well. At zero offset the floor was the mirror, the dumping devices, the pair, the legs and the well bias, each 1.2 to 1.8 µVrms.

## Headroom at 1.14 V

The stack runs from vdd through the tail, the legs, the input pair, the asymmetric pairs and the pMOS cascodes to out, and from out through the boosted nMOS cascode and the mirror to vss. The driven bias electrode holds the input common mode on a replica of the tail, leg and input-device drops, so the bias electrode's own ±50 mV and the common part of an offset on one electrode no longer enter the stack. What remains at offset is the extra drop of the high-current leg and the lift of drain_p by the well of M7 (or the fall of drain_n by the well of M9 at the other sign). Voltages in volts at ss_cold, 1.14 V, from an operating-point probe on the schematic of the committed revision, with −50 mV on one electrode (the worst case for the high-current input device) and out at vref = 0.45 V. The cascode rows are shifted to their end of the swing from the point at out = 0.457 V:

| element | needed | revision, zero offset | revision, −50 mV on one electrode |
|---|---|---|---|
| tail VSD | VDSsat ≈ 0.11 | 0.078 | 0.079 |
| legs | 0.05 plus 0.012 at offset | 0.041 | 0.054 |
| high-current input device VSD | VDSsat + 4 UT ≈ 0.107 + 0.094 | 0.202 | 0.153 |
| asymmetric pair M7 | about 0.1 | 0.131 | 0.174 (0.093 at +50 mV) |
| pMOS cascode at out = vref + 0.1 | VDSsat ≈ 0.11 | 0.139 | 0.132 |
| out swing | 0.2 | 0.2 | 0.2 |
| nMOS cascode at out = vref − 0.1 | VDSsat ≈ 0.11 | 0.11 | 0.11 |
| mirror VDS | 0.24 | 0.241 | 0.241 |

Added up, the needs come to 1.13 V, and to about 1.18 V once drain_p lifts or falls by 0.04 V at ±50 mV, against 1.14 V. The stack therefore cannot give every element its margin at the slow, cold, low-supply corner, and we placed the spare room where a missed margin costs a row. The pMOS cascode and M8 at the top of the swing hold Gout1 (own row, at most 34.5 nS), and the mirror and nMOS cascode at the bottom hold it at the other end. The input device is given what remains after Gout1, which is 0.153 V at −50 mV against its VDSsat of 0.106 V, 47 mV of margin against the 94 mV (4 UT) that we aimed for. The tail then has 0.078 V against its VDSsat of 0.108 V, so it works as a large resistor rather than a current source at ss_cold. We kept that split because noise at offset follows the input device's squeeze: the common-mode noise of the driver leaks through a squeezed input device (design review, R1). An earlier run with about 0.04 V more on the tail and less on the input device, and with an earlier version of the driver, gave 3.95 µVrms worst against 3.81 µVrms now; the two changes were not separated. The cost is the intrinsic CMRR (27 dB over 30 samples at ±50 mV), which the driven bias electrode more than covers. A deeper cut would need larger devices everywhere (a lower VDSsat at gm/ID near 25) or a smaller output swing.

## Quiet tail

The first cut regulated the tail to 72 times a replica current that came from the reference, so the tail carried 72 times the reference's noise. We tried three ways to quiet it:

- A sub-hertz filter on the tail gate, an sg13_hv tail behind a MOS-bipolar pseudo-resistor. Its operating point rests on femtoampere currents. At ss_cold the pseudo-resistor has about 10^15 Ω, the solver accepted a point with 0.6 V across it and the tail off, and after power-up the last 0.1 V would settle over hours. It was dropped.
- A tail-regulation loop with a filtered set current runs into the same filter, and a VGS/R source built around the tail's diode needs its dominant pole on a 200 pF gate node.
- A plain tail copying a diode whose current is set by rppd alone. This is what we kept. The diode has the tail's area and one eighteenth of its W/L, and 424 kΩ of rppd sets about 1.9 µA through it. No reference noise reaches the tail. What remains is the noise of the diode, the tail and the resistor, which k turns into about 0.9 µVrms at ss_hot and ±50 mV (the tail diode and tail rows of the table above).

The same rule was applied to every line that enters Gm1: the currents of the vb1, vcp and vcn replicas and of the driver's common-mode target come from rppd, not from vbn or vbp copies, and the booster's load copies the quiet vcn branch. The replica devices were given four times the area of a scaled copy where their flicker reached the input.

## Driven bias electrode

The driver senses the input common mode at the Gm1 gates with a pMOS differential-difference pair (inp and inn on one side, the common-mode target on the other), so a differential signal cancels in the sensing. It drives the body through the bias electrode, with the body's 200 pF to earth as its dominant load. At DC it cancels the bias electrode's own offset and the common part of any electrode offset. The revision for the mains test (last section) adds an integrating path beside this direct one and moves the target onto the supply of the Gm1 stack. Its loop gain at 50 Hz and its phase margin over wet and dry electrodes are rows of our own, and the intrinsic CMRR (the loop opened for AC) is printed beside the CMRR row.

## Plan of changes

| item | change | covered by |
|---|---|---|
| driven bias electrode | vcm_driver block, body 200 pF in the bench, electrode impedance as parameters | cmrr_db, vcm_loop_pm_deg, vcm_gain_50hz_db, intrinsic CMRR figure |
| quiet tail | plain sg13_lv tail (1920/10 µm) copying an rppd-defined diode, no regulation | noise_uvrms at every corner and offset |
| quiet bias lines | rppd-defined replica currents for vb1, vcp, vcn and the driver's target, booster load on the vcn branch | noise_uvrms, with each group's share |
| headroom | legs 0.05 V, drops of vb1, vcp and the target re-placed, vref 0.45 V for every corner, transistor tail in the next stage | gout1_low, gout1_high, gain_change_single, the pair margin printed by offset |
| noise floors | legs at 0.05 V, Gm1 at about 150 µS at tt from a 35 µA tail | noise_uvrms |
| slew boost | comparators with rppd offsets, MIM memories and sg13_hv mirror outputs on vint, off inside ±0.25 V of out − vref | boost_edge, boost_release, boost_current, thd_pct at ff_hot, vint_leakage, make powerup and make step |
| static start-up | reference with an always-on weak pull-down on its start node, so it has no zero-current DC solution | bias_op_current, bias_op_drift, bias_dip |
| loops | phase margins of the booster and the bias-electrode loop | boost_loop_pm_deg, vcm_loop_pm_deg, vcm_gain_50hz_db, every corner |

## Supply rejection

The figures here come from `make characterise` on commit 9727ebf with the characterisation benches not yet committed (schematic blocks with the extracted Gm1, `doc/characterisation.csv`). The input-referred supply gain is 0.11 V/V at zero offset at every corner (18.9 to 20.0 dB), 0.18 V/V at +50 mV (15.0 to 15.4 dB) and 0.006 to 0.043 V/V at -50 mV (27.3 to 44.1 dB), the same at 50 Hz and at 1 kHz. Two paths add up to these figures.

- **Wells of the asymmetric pairs.** vf − vwell is the offset loop's own input, and it reaches out through GmPA / Gout (23.7 at tt, model parameters of `make model-records`). vwell comes from an rppd divider and follows 0.73 of vdd. In the band the integrator holds vint, so vf follows vdd through the Miller stage's rppd load against its device, about 0.13 of vdd. The two wells therefore move apart by 0.60 of any ripple at zero offset, which gives 0.6 × 23.7 = 14 V/V at out and 0.11 V/V at the input. The Miller stage's coefficient depends on the drop across its load and so on the offset (design review P1): about 0.42 to 0.71 at -50 mV and 0.08 to 0.09 at +50 mV, by hand from the operating points. At -50 mV it nearly meets the divider's 0.73, which is why -50 mV reads best.
- **Tail set current.** The tail copies a diode whose current is (vdd − VSG) / R of its 424 kΩ rppd, so the tail moves by 1 / 0.76 V = 1.3 of its current per volt of supply, about 44 µA/V at tt. With the pair balanced this is common mode. At ±50 mV the legs split unevenly and part of it reaches out. Its sign follows the sign of the offset, so it adds to the well path at +50 mV and subtracts at -50 mV. With a tenth of the tail change at out this path is about 0.03 V/V at the input. The rest of the change between the three offsets belongs to the well path above and to the other bias lines that place the supply across the stack (design review P6).

A row of at least 60 dB asks for 1 mV/V at the input at every offset, so the well path must fall by a factor of about 220 at zero offset and more at -50 mV, and the tail path by about 60, each with room for the others. In terms of the wells, vf − vwell may then move by no more than 0.5% of the supply ripple (0.001 × 125 / 23.7), over corners and over the offset range, where vf moves by ±0.27 V.

## Mains test at offset

The test places a 10 V rms, 50 Hz generator through 200 pF on the body, which is otherwise floating, with 51 kΩ ∥ 47 nF in one input lead only and in the bias electrode. The budget below is worked out by hand from the figures reported for commit 8a4c207 (AC analysis and one transient at -50 mV, tt, schematic blocks with the extracted Gm1); we have not rerun that bench.

| term | value | how |
|---|---|---|
| generator current into the body | 0.63 µA rms, 0.89 µA peak | 10 V × 2π × 50 Hz × 200 pF, since the body stays near ground |
| drop across the bias electrode | 26 mV rms, 72 mV p-p | 0.63 µA × \|51 kΩ ∥ 47 nF\| (40.7 kΩ) |
| loop gain at 50 Hz | 48 dB (vcm_gain_50hz_db, 47.6 to 49.8 dB over the corners in the CI run of ec6f6e5) | single pole on the body's capacitance |
| input common mode with the loop closed | 83 to 116 mV p-p | reported, 48 to 51 dB below the unloaded body |
| intrinsic CMRR at ±50 mV | 25.2 to 28.7 dB | `doc/characterisation.csv`, 30 samples, `make characterise` on 9727ebf |
| differential error from the intrinsic CMRR | about 4 mV p-p at -50 mV | 100 mV p-p / 22 |
| imbalance term | about 20 µV p-p | 100 mV p-p × 40.7 kΩ / 214 MΩ, the common-mode input impedance at 50 Hz at tt |
| limit | 1 mV p-p at the input | |

The imbalance term is small because the inputs present over 90 MΩ at 50 Hz at every corner. The error is set by the common mode that the loop leaves and the intrinsic CMRR at offset. At -50 mV the product must rise by at least 13 dB, plus margin for ss_cold, where the reported figure is 5.90 mV p-p, so 17 dB.

Two ways were weighed:

- **Intrinsic CMRR.** It is set by the output conductance of the input devices squeezed at offset and by the body effect of the bulk-driven pairs (the cmrr_intrinsic row in `signoff/pending`, three recorded attempts). A gain of 17 dB there would need a change in Gm1 and so a new layout.
- **Loop gain at 50 Hz.** A second integrator in the driver with a zero below the crossover raises the gain at 50 Hz by 20 log(f_zero / 50 Hz) without moving the crossover. A zero at 500 Hz gives 20 dB, and the phase at the 13 kHz crossover falls by only about 2°. This is cheaper and leaves Gm1 and its layout alone.

The loop must also carry the generator's current. Read from its netlist, the driver sources at most the 1.5 µA of its two sense tails at vcm and sinks at most their mirrored current, so it has only 1.7 times the 0.89 µA peak, and a sub-microampere second stage would slew. In the test the body has no capacitance of its own to earth, so the body's 200 pF is no longer the loop's dominant pole. The phase margin must be shown with the body's capacitance to earth absent and at 200 pF.

## Plan of changes for supply and mains rejection

| item | change | covered by |
|---|---|---|
| well bias | vwell from a diode-connected replica of the Miller stage: the same sg13_hv nMOS unit at the same current density on the same rppd load, sized so that its level equals vf at zero offset. Its filter capacitor is split between vdd and ground in the replica's own supply ratio, so that the filter keeps the tracking above its corner. | psrr_50hz_db, psrr_1khz_db at -50, 0 and +50 mV, every corner; noise_uvrms |
| tail set current | the tail diode's set current no longer flows from vdd − VSG through rppd. The diode is fed from a ground-referenced nMOS sink whose gate is a VGS / R cell of its own, so that no reference noise enters and vdd reaches the tail only through the sink's output conductance. | the same rows at ±50 mV; noise_uvrms at ±50 mV |
| driver | a second stage with an integrator and a zero near 500 Hz, and an output stage of a few µA, in class AB or with its bias set well above 0.89 µA | a mains bench of our own at -50, 0 and +50 mV, every corner, at most 1 mV p-p at the input; vcm_gain_50hz_db; vcm_loop_pm_deg over wet and dry electrodes with the body's capacitance absent and at 200 pF; a transient of 10 periods at -50 mV at one corner |
| budgets | supply current within 50 µA at tt with the added stages, noise within 4 µVrms | supply_current_ua, noise_uvrms |

A reading of this plan (design review P1 to P12) found it short in three places. A replica of the Miller stage cannot track vf at offset, because vf's own supply coefficient moves with the offset. Its level does not fit vf's range at -50 mV at the slow corners. And the bias lines of the stack (the driver's target, vb1, vcp and the tail's drain) place the supply across the devices at offset with coefficients of 0.4 to 0.8, which the intrinsic CMRR passes at 34 to 44 dB. The next step is therefore a what-if analysis with each bias branch on a supply of its own, at ±50 mV at tt and ss_cold, before any circuit is chosen. The plan table above stands as it was read. What was built in its place is in the sections below: a pMOS Miller stage with its well diode ("Well bias and Miller stage"), a driver with an integrating path and a target one VSG below the Gm1 supply ("Driver with an integrating path"), and the replica's lines on supply-independent currents ("Lines on supply-independent currents"). "State after the revision" gives the figures of the sign-off run.

### Supply paths by block

To split the paths before choosing circuits, `benches/psrr_paths.sp` puts each block of the preamplifier on a supply pin of its own, all at vdd for DC, and applies the ripple to one block at a time at 50 Hz. Each figure is that block's input-referred supply gain in mV/V, projected on the phase of the whole, so the blocks add up to the whole within 1 mV/V. The runs are `signoff sim tools/characterise.toml psrr_paths --corner C` on commit 99c9d05 with the deck not yet committed (schematic blocks with the extracted Gm1). The reference and Gm2 stay below 2 mV/V everywhere and are left out of the table.

| corner | offset | whole | replicas | Gm1 core | Gmf | driver |
|---|---|---|---|---|---|---|
| tt | -50 mV | 30.7 | 472.9 | -395.9 | -80.3 | 34.7 |
| tt | 0 | 112.0 | 116.6 | 21.0 | -24.7 | -0.9 |
| tt | +50 mV | 175.4 | -201.0 | 431.8 | -20.7 | -35.1 |
| ss_cold | -50 mV | 6.3 | 504.6 | -438.1 | -100.5 | 41.0 |
| ss_cold | 0 | 108.6 | 116.1 | 16.1 | -22.8 | -0.6 |
| ss_cold | +50 mV | 178.9 | -234.0 | 472.8 | -19.2 | -41.2 |
| ss_hot | -50 mV | 19.8 | -390.1 | 328.0 | 124.8 | -44.0 |
| ss_hot | 0 | 100.3 | 81.4 | 48.5 | -26.2 | -3.3 |
| ss_hot | +50 mV | 169.4 | -151.3 | 385.3 | -21.6 | -43.7 |
| ff_hot | -50 mV | 43.0 | 397.5 | -314.1 | -71.0 | 31.3 |
| ff_hot | 0 | 113.1 | 67.2 | 74.8 | -27.4 | -1.4 |
| ff_hot | +50 mV | 172.2 | -175.5 | 400.9 | -23.3 | -30.1 |

The signs at ss_hot and -50 mV are flipped because the whole itself changes phase there.

- At zero offset the replica block (the well divider and the tail diode) sets most of the figure, 67 to 117 mV/V, as the analysis above expects. The Gm1 core adds 16 to 75 mV/V and Gmf's Miller load takes off about 25.
- At ±50 mV the Gm1 core alone passes 314 to 473 mV/V, because its tail moves with vdd against a fixed vtail, and the tail diode in the replica block cancels most of it. The whole is the small difference of two terms about ten times larger, so the supply rejection at offset hinges on how well the tail and its diode follow vdd together. That asks for a tail current that does not move with vdd at all, not a better match (design review P7 and P8).
- The driver's path is 30 to 44 mV/V at ±50 mV and below 4 at zero, as P6 predicts from its target following 0.8 of vdd. It must fall about fortyfold.
- Gmf's path moves from about -25 mV/V at zero and +50 mV to -71 to +125 mV/V at -50 mV, the offset-dependent coefficient of the Miller stage of P1.

So every path but the reference's and Gm2's must fall by a factor of 30 to 500 for a 60 dB row, and the largest, the tail at offset, calls for a supply-independent tail current with its noise kept off the input.

### Well bias and Miller stage

The Miller stage is now an sg13_hv pMOS common source from vdd (800/10 µm, gm/ID 21). Its load is a copy of vbn (lv nMOS 40/10 µm on 50 kΩ of rppd) under an sg13_hv cascode. In the band vint follows vf through Cf, so the stage acts as a diode from vdd and vf follows vdd at every offset. vwell comes from an sg13_lv pMOS diode (160/20 µm) on an identical sink, placed in the Gmf block beside the Miller stage. Both branches carry 2.2 µA at tt.

- The stage's gm is divided by Cf / (Cf + its gate capacitance to vdd), about 0.86. The diode's W/L is chosen so that its gm matches the divided gm, so a change in the sink currents moves vf and vwell alike. This covers vbn's own supply coefficient (5.5 mV/V at the gate) and the reference's noise.
- The degeneration divides the sinks' gm by about 3, which takes most of vbn's ripple and noise off both nodes before the match has to cancel it. The gate filter of the plan was not built, because a corner below the band needs tens of MΩ of rppd and hundreds of pF.
- The cascode gate comes from a vbn copy through a local pMOS mirror. A vbp copy would tie it to a line referred to vdd, and the gate would follow the supply.
- vwell sits one diode drop below vdd: 0.40 V at tt, 0.45 V at ss_cold, 0.43 V at ss_hot and 0.34 V at ff_hot. At −50 mV the Miller device keeps 0.07 V (ff_hot) to 0.19 V (ss_cold) of VSD. At +50 mV vf sits 0.16 V (ff_hot) to 0.30 V (ss_hot) below the sources of M7 and M9.

The psrr_paths deck now also splits Gmf's share into the part carried by vf − vwell and the part carried by the common motion of both wells against the sources of M6 to M9. It repeats Gmf's share with the same ripple on vb1 at Gm1, which is what the share becomes once vb1 follows vdd, and it prints vf − vwell under the whole ripple. Figures from `signoff sim tools/characterise.toml psrr_paths --corner C` with the deck of the commit that adds this paragraph, on the circuit of commit 92fb170 (schematic blocks with the extracted Gm1), at 50 Hz except the last column:

| corner | offset | whole, mV/V | Gmf share | difference part | common part | Gmf share, vb1 following | vf − vwell, 50 Hz | vf − vwell, 1 kHz |
|---|---|---|---|---|---|---|---|---|
| tt | −50 mV | 20.2 | −22.2 | 0.13 | −22.6 | 0.90 | 0.072% | 0.032% |
| tt | 0 | 0.81 | 0.00 | 0.02 | −0.58 | 0.03 | 0.013% | 0.014% |
| tt | +50 mV | 17.3 | −27.6 | 0.20 | −26.9 | 0.77 | 0.054% | 0.014% |
| ss_cold | −50 mV | 24.3 | −22.6 | 0.10 | −23.0 | 0.93 | 0.067% | 0.038% |
| ss_cold | 0 | 0.99 | −0.07 | 0.02 | −0.53 | 0.11 | 0.016% | 0.020% |
| ss_cold | +50 mV | 21.1 | −27.9 | 0.16 | −27.2 | 1.64 | 0.047% | 0.014% |
| ss_hot | −50 mV | 21.1 | −23.6 | 0.10 | −24.1 | 2.59 | 0.060% | 0.038% |
| ss_hot | 0 | 1.97 | −0.11 | 0.02 | −0.49 | 0.04 | 0.013% | 0.011% |
| ss_hot | +50 mV | 18.8 | −25.6 | 2.87 | −28.1 | 2.27 | 0.546% | 0.457% |
| ff_hot | −50 mV | 17.0 | −21.5 | 0.12 | −22.0 | 1.28 | 0.088% | 0.093% |
| ff_hot | 0 | 1.55 | 0.38 | 0.02 | −0.26 | 0.02 | 0.012% | 0.007% |
| ff_hot | +50 mV | 13.1 | −28.0 | 0.28 | −27.4 | 0.21 | 0.074% | 0.038% |

- vf − vwell stays within 0.1% of the ripple at both frequencies everywhere except ss_hot at +50 mV. There vf sits 0.30 V below the sources of M7 and M9, and their forward-biased well junctions tie vf to the sources, which follow vb1 at 0.55 of vdd. A scratch what-if that forced vb1 at Gm1 to follow vdd brought that point to 0.12% at 50 Hz. A higher vwell would ease it, but at ff_hot the diode already leaves the Miller device only 0.07 V at −50 mV.
- The common part is the path of design review P6, the wells following vdd at 0.997 to 0.999 while the sources of M6 to M9 follow vb1. It is −22 to −28 mV/V at ±50 mV. With vb1 following, Gmf's share falls to 0.03 to 0.11 mV/V at zero and 0.21 to 2.6 mV/V at ±50 mV, so our own target of 0.3 mV/V is met at zero offset and at ff_hot, +50 mV only. The rest at offset is the wells moving against the other nodes of Gm1 that do not follow vdd in this what-if (the cascodes on vcp, the tail and the inputs), and it can only be judged once those lines follow vdd too.
- The whole preamplifier (`psrr` on the circuit of commit 92fb170) reads 61.9 dB at 50 Hz and 57.2 dB at 1 kHz at zero offset at tt (54.1 and 52.5 dB at ss_hot), against 19.0 and 20.0 dB before. At ±50 mV it reads 31.8 to 35.2 dB, set by the tail, the driver and the other stack lines.

## Driver with an integrating path

The sense pairs, their tails and the target replica's density are as before. What changed is how their difference reaches the body and where the target hangs.

- **Two paths.** Both sides of the pairs now fold into nMOS diodes. The direct path copies them 1:1 into vcm (the sense side through a pMOS mirror), so with the body's 200 pF it sets the crossover near 13 kHz, as the one-stage driver did. The integrating path takes a sixteenth of each side onto cint (31 pF) at the gates of a class AB output, so its current is the integral of the error. At 50 Hz it carries most of the generator's current, and its crossing with the direct path, the loop's zero, lies near 600 Hz.
- **Class AB output.** An lv pMOS and a thick-oxide nMOS with a floating pair between their gates (Monticelli), biased by two translinear stacks. They rest at 86 and 102 nA at tt and reach several uA. The thick-oxide nMOS sits at a VGS of 0.59 V, which leaves room for a cascode on the integrating sink and keeps the integrator's pole below 5 Hz.
- **Target.** The target is one VSG below a pin of its own, vdd_target, which the preamplifier ties to vdd and which the supply what-if ties to the Gm1 pin. The replica's current (0.8 uA) is VGS of target_sense over 270 kOhm, and target_sense is fed an eighth of that current, so no reference current enters the branch. A long pMOS supplies 4 to 8 nA to keep the loop out of its zero-current state. In a block bench (driver, reference and fixture loads, AC at 50 Hz from vdd_target) the target follows vdd_target at 0.995 to 0.998 and vcm at 0.998 to 1.001 over the corners, against about 0.80 before. It sits at 0.713, 0.594, 0.637 and 0.853 V at tt, ss_cold, ss_hot and ff_hot, against 0.706, 0.611, 0.648 and 0.812 V before (the same block bench on commit e63c88a).
- **Compensation.** 31 pF from the target to vdd_target, because the ref gates couple the tails' common-mode swing onto it, and 31 pF on vcm for the case with the body's capacitance absent, where only the Gm1 gates (about 20 pF) load the loop.

Every figure below is from `signoff sim` on commit d85eadd of the driver branch (schematic blocks with the extracted Gm1), one bench at one corner. The other blocks are those of commit e63c88a.

### Mains test

The mains bench puts the generator on the body as the fixture's cbody with 0.8886 uA peak in parallel, which is the same network, and leaves 51 kOhm with 47 nF in the inp lead and in the bias electrode, with the inn lead direct. Output referred to the input, uV p-p (`signoff sim signoff/preamp.toml mains --corner C`):

| corner | -50 mV split | 0 | +50 mV split | -50 mV on inp | +50 mV on inp | -50 mV bias | +50 mV bias | body at -50 mV (mV p-p) |
|---|---|---|---|---|---|---|---|---|
| tt | 253 | 4.9 | 257 | 254 | 256 | 4.9 | 4.9 | 5.2 |
| ss_cold | 167 | 2.0 | 156 | 167 | 156 | 2.0 | 1.9 | 4.9 |
| ss_hot | 364 | 25.8 | 337 | 364 | 337 | 25.7 | 25.8 | 7.7 |
| ff_hot | 440 | 2.1 | 410 | 441 | 409 | 2.2 | 2.1 | 5.7 |

The limit is 1000 uV p-p. The body now moves 5 to 8 mV p-p, against 83 to 116 mV p-p in the reported figures of the budget above, so the error at offset falls with it.

The transient of the same case at -50 mV and ss_cold (`make mains`, the record "Mains test in transient", commit a27af8d with the same netlists) reads 99 uV p-p at the input over the last 10 of 15 periods, against 0.03 uV p-p with the generator off. The driver's output current follows the generator's 0.89 uA peak with 0.02% of rms left after the 50 Hz fit, so it neither slews nor clips, and the class AB gates stay between 0.60 and 0.84 V. The body's 2.9 mV p-p carries 27% of other content, because the class AB transconductance rises toward the current peaks. We expect the same to explain why the transient reads below the 167 uV p-p of the AC bench, and no run has checked it.

### Bias-electrode loop

Smallest margin and loop gain at 50 Hz over the three electrodes, with the body's capacitance absent, at 200 pF and at 400 pF (`signoff sim signoff/preamp.toml vcm_loop --corner C`):

| corner | absent: unity (kHz) | gain (dB) | margin (deg) | 200 pF: unity | gain | margin | 400 pF: unity | gain | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 57 to 58 | 82.0 | 69.8 | 12.5 to 12.9 | 73.0 | 80.5 | 7.0 to 7.3 | 68.1 | 79.5 |
| ss_cold | 55 to 56 | 85.0 | 69.8 | 11.2 to 11.5 | 73.9 | 79.6 | 6.3 to 6.5 | 68.9 | 77.1 |
| ss_hot | 50 to 51 | 79.7 | 72.0 | 11.0 to 11.4 | 69.3 | 81.6 | 6.2 to 6.4 | 64.4 | 80.9 |
| ff_hot | 56 to 57 | 73.6 | 70.9 | 13.8 to 14.3 | 70.2 | 80.7 | 7.9 to 8.2 | 66.4 | 80.6 |

With 200 pF the gain at 50 Hz rose by 21.7 to 26.2 dB over the CI run of ec6f6e5 (47.6 to 48.7 dB, smallest per corner).

### Noise, supply and the rows the driver can move

| point | tt before | tt now | ss_hot before | ss_hot now |
|---|---|---|---|---|
| -50 mV | 3.298 | 3.348 | 3.809 | 3.859 |
| 0 | 2.832 | 2.830 | 3.222 | 3.233 |
| +50 mV | 3.239 | 3.292 | 3.657 | 3.699 |
| -50 mV bias | 2.833 | 2.830 | 3.222 | 3.233 |
| +50 mV bias | 2.832 | 2.830 | 3.222 | 3.233 |

Input-referred noise in uVrms (`noise` bench; before is the same bench on commit e63c88a in a work-tree run). The driver's share at -50 mV is 0.83 uVrms at tt and 0.96 at ss_hot: the target replica and its loop 0.58 and 0.75, the integrating path 0.41 and 0.38, the pairs and their diodes 0.37 and 0.39, the direct path's copies 0.22 and 0.25 (root sum of squares of each group's devices).

- Supply current at tt: 47.60 uA (`supply`), 2.21 uA above the 45.39 uA of the CI run of ec6f6e5.
- gain_change_db: 0.663, 0.836, 0.811 and 0.604 dB at tt, ss_cold, ss_hot and ff_hot (`offset`), against 0.649, 0.872, 0.821 and 0.536 in the CI run. gain_change_single is the same, gain_change_bias below 0.001 dB.
- gain_db 41.96, 42.01, 41.36 and 41.54 dB, f_low_hz 0.322, 0.248, 0.222 and 0.394 Hz, f_high_hz 10,333, 8,491, 8,305 and 12,375 Hz (`ac`).
- cmrr_db 98.91 to 99.98 dB over the 30 samples at tt (`cmrr --samples 30`), against 75.88 to 76.27 dB in the CI run. The intrinsic figure beside it fell to 25.83 to 26.22 dB, against 27.16 to 27.41, worst at +50 mV. The input common mode sits 7 mV higher at tt, and we expect that to be the cause, but no run has separated it.
- function 41.28 dB at tt and 41.17 dB at ss_cold, thd_pct 0.252% at tt, boost_loop_pm_deg 89.1 deg at tt, gout1_low and gout1_high 2.62 and 4.64 nS at tt.

### Supply paths

The driver's column of `signoff sim tools/characterise.toml psrr_paths --corner C`, with the target on the Gm1 pin, in mV/V:

| corner | -50 mV | 0 | +50 mV | whole at -50, 0, +50 mV |
|---|---|---|---|---|
| tt | -1.4 | 0.0 | 1.5 | 38.7, 111.2, 165.7 |
| ss_cold | -1.7 | 0.0 | 1.5 | 19.5, 109.9, 171.7 |
| ss_hot | 1.8 | 0.1 | 1.7 | 3.7, 100.4, 160.0 |
| ff_hot | -1.1 | 0.0 | 1.0 | 47.0, 108.7, 158.0 |

The target of 0.3 mV/V is missed by a factor of 3 to 6. We expect the rest to come from the tails, whose gate vbp stays with the reference's pin while their sources move with the driver's, so that their current moves by their full gm and the ratio errors of the two paths turn that common current into an error. No run has isolated it. A diode of the driver's own for the tails was tried and broke the operating point at ss_cold (Design failures, "Bias-electrode driver"). The Gm1 column now carries the input common mode as well, and at ±50 mV it reads 212 to 467 mV/V against 314 to 473 before. The whole is the small difference of the replica and Gm1 columns and moved both ways (38.7 against 30.7 mV/V at tt and -50 mV, 165.7 against 175.4 at +50 mV), so it waits for the tail and well-bias paths. `psrr` at tt gives 28.2, 19.1 and 15.6 dB at 50 Hz at -50, 0 and +50 mV.


### Stack and well on pins of their own

`benches/psrr_paths.sp` now also puts the well bias on a pin of its own, through a second replica that supplies vwell alone, and prints the stack, which is Gm1 and the replica's bias lines rippled together as they share vdd on the chip. The runs are `signoff sim tools/characterise.toml psrr_paths --corner C` on commit b5fdbb9, whose design is that of e63c88a (schematic blocks with the extracted Gm1). Figures in mV/V at the input.

| corner | offset | whole | stack | well | driver | Gmf |
|---|---|---|---|---|---|---|
| tt | -50 mV | 30.7 | -75.3 | 152.4 | 34.7 | -80.3 |
| tt | 0 | 112.0 | 0.1 | 137.5 | -0.9 | -24.7 |
| tt | +50 mV | 175.4 | 78.4 | 152.4 | -35.1 | -20.7 |
| ss_cold | -50 mV | 6.3 | -85.0 | 151.5 | 41.0 | -100.5 |
| ss_cold | 0 | 108.6 | -0.3 | 132.5 | -0.6 | -22.8 |
| ss_cold | +50 mV | 178.9 | 87.4 | 151.4 | -41.2 | -19.2 |
| ss_hot | -50 mV | 19.8 | 85.3 | -147.4 | -44.0 | 124.8 |
| ss_hot | 0 | 100.3 | 1.3 | 128.6 | -3.3 | -26.2 |
| ss_hot | +50 mV | 169.4 | 87.2 | 146.8 | -43.7 | -21.6 |
| ff_hot | -50 mV | 43.0 | -69.2 | 152.5 | 31.3 | -71.0 |
| ff_hot | 0 | 113.1 | 0.3 | 141.7 | -1.4 | -27.4 |
| ff_hot | +50 mV | 172.2 | 71.0 | 154.4 | -30.1 | -23.3 |

- At zero offset the stack stays within 1.3 mV/V, and the well bias carries the figure (129 to 142 mV/V).
- Today vtail follows 0.94 of vdd, vbl 0.81, vb1 0.56 and vcp 0.39, and vcn moves by 0.23 of it. These come from a DC sweep of ±10 mV about the zero-offset point of the whole preamplifier at tt on commit e63c88a, in a probe deck written by hand and not committed.
- At ±50 mV the stack passes 69 to 87 mV/V. We replaced the replica's set resistors (tail diode, vb1, vcp and the vcn branch) by ideal currents of each corner's value in the point decks of the tt and ss_cold runs, by hand and not committed. The stack then still passes −64.2 and +69.8 mV/V at tt and −71.3 and +76.0 mV/V at ss_cold, so the bias lines carry only 9 to 14 mV/V of it.
- With the driver's target on an ideal current as well, so that it follows vdd, the stack and the driver together pass −20.7 and +25.8 mV/V at tt. That remainder is the source-to-well voltage of the asymmetric pairs, which moves with the stack's vdd while vf and vwell sit on other pins (design review P6).

A stack of 0.5 mV/V in this split therefore needs the input common mode and both wells to follow vdd at 1.00, and the bias lines alone cannot reach it. The attempts on the tail set current and on the reference are in the design failures ("Supply rejection").

### Lines on supply-independent currents

We first looked for the floor that the stack can reach once its lines follow vdd. In scratch decks written by hand from the tt point decks of `signoff sim tools/characterise.toml psrr --corner tt` on commit 4ba0afd (schematic blocks with the extracted Gm1, not committed), the set resistors of the tail diode, vb1, vcp and the vcn branch were replaced by ideal currents of their operating-point values. vtail, vb1, vcp and vbl then follow vdd at 0.9994 to 1.0000, and vcn moves by less than 1e-7 of the ripple.

| case (tt) | 50 Hz at −50, 0, +50 mV (dB) | 1 kHz at −50, 0, +50 mV (dB) |
|---|---|---|
| commit 4ba0afd | 39.2, 59.8, 42.1 | 37.8, 58.1, 39.5 |
| ideal line currents | 60.8, 75.0, 65.5 | 52.6, 75.1, 51.5 |
| ideal line currents, driver replaced by vcm = vdd − 0.4886 V | 62.0, 74.9, 67.7 | 61.5, 74.9, 67.1 |

- At 50 Hz the floor at −50 mV is 0.91 mV/V. The input common mode follows vdd at 0.996 and both wells at 0.998, and these add to the floor of Gm1 itself (below).
- At 1 kHz the floor at ±50 mV is 2.4 to 2.7 mV/V, set by the input common mode. The driver holds the body to 0.4% of the ripple at 50 Hz but only to 5.7% at 1 kHz, where its loop gain with the body's 200 pF is near 13 (by hand from the 12.5 kHz crossover), and the intrinsic CMRR at offset passes that to the input. With an ideal driver the 1 kHz figures return to those at 50 Hz.

To split the floor, each Gm1 pin was fed through a 0 V source of its own in the same scratch decks (ideal line currents and ideal driver) and driven alone. The gains are in mV/V at the input per volt at the pin, at 50 Hz.

| pin | −50 mV | 0 | +50 mV |
|---|---|---|---|
| inputs as common mode | −48.7 | 1.3 | 50.1 |
| vf | 193 | 194 | 243 |
| vwell | −215 | −194 | −216 |
| vtail | −352 | 9 | 368 |
| vb1 | 22.9 | 0.03 | −28.3 |
| vcn | 11.2 | 14.6 | 11.2 |
| vbl | 9.6 | 10.8 | 9.6 |
| vcp | 1.2 | 0.0 | −0.6 |
| Gm1 vdd | 390 | −21 | −427 |
| every pin but vcn together, exactly 1.00 | 0.47 | 0.00 | −0.47 |

The last row is the floor of Gm1 itself, 66.6 dB at ±50 mV. With every pMOS-side node on vdd, the ripple appears only between the pMOS cascodes and the nodes held from vss (out and the mirror). We expect the two sides' output conductances, which differ at offset, to set it, and no run has split it further. On top of it, the lines must meet these bounds for 0.1 mV/V each at ±50 mV (by hand from the table): vtail within 0.03% of vdd, vb1 within 0.4%, vbl within 1%, vcp within 10%, and vcn below 1% of the ripple. Today vcn moves by 0.23 of it, worth 2.6 to 3.4 mV/V.

The replica on commit 8fdebc6 meets them, except for vb1, with line currents that do not depend on vdd.

- The tail diode sits on a cascoded nMOS sink degenerated by 190 kΩ, whose gate is the VGS of a weak-inversion sg13_hv diode fed by a degenerated copy of the tail diode, with a start-up of its own.
- The vcn stack takes 0.27 uA from a copy of the tail diode degenerated by 0.067 V of rppd, so that vcn does not see the feed's gds.
- vbl is a diode from vdd on a copy of the whole vcn stack. vb1 and vcp are diodes from vdd behind their rppd drops, each on an nMOS copy under one cascode on vbn, because they sit at 0.44 V and 0.25 V at ss_hot. vb1 has a feed and a reference diode of its own (24/70 um) so that the small boost copy's flicker does not reach it.

At tt the lines follow vdd at 0.9999 (vtail), 0.991 (vb1), 0.981 (vcp) and 0.9995 (vbl), and vcn moves by 0.0003 of the ripple, against 0.94, 0.56, 0.38, 0.81 and 0.23 before (the scratch decks above, with the committed replica and with that of commit 4ba0afd). vb1 falls short of 1.00 by the gds of its single-cascode copy, and at ±50 mV its share has the sign opposite to the floor of Gm1, so it takes off part of it.

All figures below are schematic blocks with the extracted Gm1 on commit 8fdebc6, against the same bench on commit 4ba0afd. Supply rejection, `signoff sim tools/characterise.toml psrr --corner C`, in dB at 50 Hz / 1 kHz:

| corner | −50 mV | 0 | +50 mV | before, 50 Hz at −50, 0, +50 mV |
|---|---|---|---|---|
| tt | 63.5 / 50.6 | 74.7 / 77.0 | 71.6 / 50.8 | 39.2, 59.8, 42.1 |
| ss_cold | 62.7 / 48.6 | 73.4 / 76.1 | 77.7 / 48.3 | 35.6, 58.7, 37.5 |
| ss_hot | 61.6 / 48.0 | 72.5 / 78.2 | 69.2 / 48.0 | 38.7, 50.4, 40.8 |
| ff_hot | 64.4 / 51.6 | 75.7 / 82.0 | 78.4 / 52.3 | 47.2, 60.4, 55.9 |

- 50 Hz now reaches 60 dB at every corner and offset. Over 30 mismatch samples (`--samples 30`) the smallest 50 Hz figures are 63.2, 74.5 and 71.0 dB at tt and 61.3, 72.2 and 68.7 dB at ss_hot. 1 kHz reaches 60 dB at zero offset only, because of the driver's tracking above. In a scratch deck written by hand from the same tt point decks, with the committed replica and the driver replaced by an ideal source, tt reads 63.5, 74.7 and 71.6 dB at 1 kHz.
- `psrr_paths` at tt: whole 0.67, 0.18 and 0.26 mV/V at −50, 0 and +50 mV. The stack column reads 23.5, 0.14 and 29.7 mV/V and Gmf's common part −22.9, −0.46 and −28.5, because vb1 now follows the replica's pin while the wells sit on Gmf's. The two cancel on the chip, and with vb1 following, Gmf's share is 6.8, 0.10 and 2.5 mV/V. The driver's column is 1.6, 0.0 and 1.5 mV/V.
- Noise (`signoff sim signoff/preamp.toml noise`): 3.42, 2.83 and 3.42 uVrms at tt and 3.80, 3.18 and 3.78 uVrms at ss_hot (−50, 0, +50 mV), against 3.27, 2.82, 3.30 and 3.68, 3.22, 3.71. The replica's share rises from 0.91 to 1.23 uVrms at tt and from 1.07 to 1.23 uVrms at ss_hot. At −50 mV the vb1 branch (sink, reference, feed and drop) gives 0.73 to 0.75 uVrms of it and the tail set cell with its diode 0.96 to 0.97 uVrms, of which the diode alone gives 0.89 to 0.90 (root sum of squares of each group's devices).
- Supply current at tt 49.16 uA, against 48.20 uA (`supply`).
- gain_db 41.89 and 41.52 dB, f_low_hz 0.394 and 0.292 Hz, f_high_hz 10,376 and 8,399 Hz at tt and ss_hot (`ac`), against 41.97 and 41.34 dB, 0.385 and 0.274 Hz, 10,321 and 8,313 Hz.
- gain_change_db 0.701 dB at tt (`offset`), against 0.673 dB.

The lines now hang from vdd at fixed drops, where the rppd-defined ones sat at nearly fixed levels above vss. At the ss corners, which run at 1.14 V, the room above out therefore shrinks. The drops were set 10% below their first values so that the output cascode's source at ss_hot sits where it did before, and at tt and ff_hot the input pair gives up room instead. Levels at −50 mV in the psrr operating points, in mV:

| corner | input pair VSD (inp side), before | now | tail VSD, before | now | output cascode source, before | now |
|---|---|---|---|---|---|---|
| tt | 195 | 142 | 87 | 87 | 673 | 760 |
| ss_cold | 163 | 142 | 92 | 78 | 683 | 738 |
| ss_hot | 171 | 172 | 96 | 88 | 650 | 657 |
| ff_hot | 237 | 156 | 78 | 92 | 650 | 768 |

The tail VSD at ss_cold shrinks because the self-biased set current is nearly flat over corners, while (vdd − VSG) / R fell there (Design failures, "Revision: supply rejection of the stack").

## State after the revision

All figures here come from `signoff run signoff/preamp.toml` on commit 0e9ecc1, whose design is that of 983d431 (schematic blocks with the extracted Gm1, each figure from the run's bench logs). Supply rejection, referred to the input, in dB at 50 Hz / 1 kHz, the offset split between the electrodes (the offset on one electrode reads within 0.03 dB, and the offset in the bias electrode as zero offset within 3.5 dB):

| corner | −50 mV | 0 | +50 mV |
|---|---|---|---|
| tt | 63.8 / 49.1 | 74.9 / 77.2 | 71.1 / 50.6 |
| ss_cold | 63.1 / 47.8 | 74.0 / 76.7 | 71.0 / 48.3 |
| ss_hot | 61.7 / 47.4 | 72.9 / 78.5 | 67.9 / 48.0 |
| ff_hot | 65.4 / 50.1 | 75.7 / 81.9 | 78.4 / 52.1 |

The mains test (`mains`, AC about each offset's operating point), referred to the input, in uV p-p:

| corner | −50 mV | 0 | +50 mV | worst (row mains_uvpp) |
|---|---|---|---|---|
| tt | 335.1 | 2.08 | 267.2 | 335.6 |
| ss_cold | 337.0 | 1.57 | 302.6 | 337.3 |
| ss_hot | 477.0 | 2.44 | 425.1 | 477.0 |
| ff_hot | 378.8 | 2.02 | 277.1 | 380.0 |

- The worst column is the worst of the seven points, where the offset on one electrode reads within 1.3 uV of the split offset. The body moves by 4.3 to 7.7 mV p-p over the corners and points, against 100 mV p-p before the revision.
- The bias-electrode loop has 69.2 to 74.0 dB of gain at 50 Hz over the corners and electrodes (vcm_gain_50hz_db), against 47.6 to 49.8 dB before, and 69.2 to 81.6 degrees of phase margin with the body's capacitance to earth absent, at 200 pF and at 400 pF.
- psrr_1khz_db misses its 60 dB at ±50 mV at every corner, and stays in `signoff/pending`. The cause is the one found with attempt 3 ("Lines on supply-independent currents"): the driver's loop gain near 1 kHz is about 13, and the intrinsic CMRR at offset (23.6 to 24.0 dB over 30 samples at tt) passes the input common mode that it leaves. A fix needs either a loop with more gain at 1 kHz, whose crossover the body's capacitance and the electrodes bound (vcm_loop_pm_absent_deg is the smallest margin at 69.2 degrees), or a higher intrinsic CMRR at offset, which means a change in Gm1 and its layout (design review M1 to M3).
- Supply current at tt is 49.16 uA, within the limit of 50 uA by 0.84 uA. Noise reads 3.49 to 3.84 uVrms at the worst offset over the corners.

## Signal range

### Boost qualification

The boost's trip edge sits about 0.27 V from vref at tt, which 2.2 mV peak at the input reaches at 41.9 dB, so a large R wave or an EMG burst took out past it and set the boost, and the boost's nanoamperes moved vf by millivolts during the event, which out then showed as a baseline step. The plan keeps the edges where they are and asks out to stay past an edge for longer than an event lasts before the boost comes on:

- While out is past a trip edge, a copy of the Gmf tail charges that side's memory. The Gmf tail (0.22 nA at tt) into a diode of 16 parallel sg13_hv units and copies of 4 series units give I_q of about 3.4 pA, into C_m = 4 pF, so the memory moves at I_q / C_m, about 0.86 V/s.
- A level detector (an sg13_hv pair with R_l in the source of its reference side, on a tail I_l of its own) enables the boost once the memory has moved by about I_l R_l / 2. The qualification time is then C_m I_l R_l / (2 I_q). I_q and I_l both copy the reference, but through different devices (the Gmf tail's sg13_hv chain and a long sg13_lv copy of vbn), so the time moves over the corners; R_l is set so that the shortest time, at ff_hot, stays above 0.1 s.
- Between the release and the edge the memory keeps its charge, and inside the release it empties at once, so an excursion shorter than the qualification time leaves the boost off however often it comes, as long as out comes back inside the release in between.
- An off sg13_hv switch of l = 1 um leaks 0.77 pA at ff_hot and 70 C (operating point of the device alone), a quarter of I_q. The switches are l = 5 um (0.09 pA).
- Recovery from a ±50 mV step now takes the qualification time and then the slew at the boost current, about 10 ms at tt, so the longest qualification must leave the 0.5 s of the specification to the slew and the settling: at 0.25 s at ss_cold, the recovery would take about 0.27 s.

### Edges under mismatch

The revision for supply and mains rejection already moved the lower edge at ss_hot from 0.217 to 0.296 Hz nominal. Over 30 mismatch samples the lower edge keeps more than three sigma from 0.2 Hz at ss_hot and from 1 Hz at ff_hot (design review S2), so neither Cf nor Gmf's division changes here. The rows f_low_mismatch and f_high_mismatch hold both edges there.

### State after the revision

From `signoff run signoff/preamp.toml` on commit 4a18624 (schematic blocks with the extracted Gm1): the boost comes on 0.111 to 0.255 s after out passes its edge (0.166 s high and 0.169 s low at tt), gives 2.90 to 3.78 nA after 0.3 s, and stays at 1.1 pA at most through an 80 ms hold (boost_held_80ms); the edges lie at 0.265 to 0.327 V and the releases at 0.118 to 0.145 V. Over 30 samples the lower edge spans 0.248 to 0.335 Hz at ss_hot and 0.354 to 0.483 Hz at ff_hot as mean less and plus three sigma, the upper edge 8285 to 8472 Hz and 12288 to 12579 Hz. Supply current at tt is 49.58 uA, 0.42 uA inside its limit. THD stays within 2% up to 2 mVpp at every corner and reaches 3.3 to 15.7% at 4 mVpp (`make characterise` of the THD benches on 7f10322, schematic blocks with the extracted Gm1), so the input range ends between 2 and 4 mVpp. At 4 mVpp out stays just inside the boost's trip edge, so the boost cannot cause that distortion, but no run has split it between Gm1 and Gm2. The long records are in `doc/failures.md` ("Long records on the qualified boost") and `signoff/pending`.
