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

Shares of the input-referred noise from 1 Hz to 10 kHz in µVrms, grouped by device from the per-device totals of `.noise`. The revision column is the state after the changes below, at ss_hot, which is the worst corner in the revision.

| group | first cut, tt, zero | first cut, tt, −50 mV | revision, ss_hot, zero | revision, ss_hot, −50 mV | revision, ss_hot, +50 mV |
|---|---|---|---|---|---|
| reference block | 3.36 | 13.62 | REF_Z | REF_M | REF_P |
| tail regulation or tail bias | 0.94 | 4.46 | TB_Z | TB_M | TB_P |
| vcm line (replica, then the driver) | 0.56 | 2.78 | VCM_Z | VCM_M | VCM_P |
| vb1 line | 0.40 | 3.20 | VB1_Z | VB1_M | VB1_P |
| mirror | 1.78 | 1.92 | MIR_Z | MIR_M | MIR_P |
| dumping devices M6, M9 | 1.69 | 1.93 | DUMP_Z | DUMP_M | DUMP_P |
| input pair | 1.39 | 1.52 | PAIR_Z | PAIR_M | PAIR_P |
| legs | 1.24 | 1.33 | LEGS_Z | LEGS_M | LEGS_P |
| well bias | 1.22 | 1.25 | WELL_Z | WELL_M | WELL_P |
| steering devices M7, M8 | 0.86 | 1.21 | STEER_Z | STEER_M | STEER_P |
| Gmf and integrator | 0.66 | 0.99 | GMF_Z | GMF_M | GMF_P |
| Gm2 | 0.50 | 0.63 | GM2_Z | GM2_M | GM2_P |
| booster and vcn | 0.44 | 0.42 | BOOST_Z | BOOST_M | BOOST_P |
| total | 5.02 | 15.48 | TOT_Z | TOT_M | TOT_P |

At offset the first cut was dominated by the reference, whose noise the tail regulation copied 72 times and the vb1 and vcm sinks carried as well. At zero offset the floor was the mirror, the dumping devices, the pair, the legs and the well bias, each 1.2 to 1.8 µVrms.

## Headroom at 1.14 V

The stack runs from vdd through the tail, the legs, the input pair, the asymmetric pairs and the pMOS cascodes to out, and from out through the boosted nMOS cascode and the mirror to vss. The driven bias electrode holds the input common mode on a replica of the tail, leg and input-device drops, so the bias electrode's own ±50 mV and the common part of an offset on one electrode no longer enter the stack. What remains at offset is the extra drop of the high-current leg and the lift of drain_p by the well of M7 (or the fall of drain_n by the well of M9 at the other sign). Voltages in volts at ss_cold, 1.14 V, from the operating-point probe, with −50 mV on one electrode (the worst case for the high-current input device) and out at vref = 0.45 V:

| element | needed | revision, zero offset | revision, −50 mV on one electrode |
|---|---|---|---|
| tail VSD | VDSsat ≈ 0.11 | TAIL_Z | TAIL_M |
| legs | 0.05 plus 0.012 at offset | LEG_Z | LEG_M |
| high-current input device VSD | VDSsat + 4 UT ≈ 0.107 + 0.094 | PAIR_Z | PAIR_M |
| asymmetric pair M7 | about 0.1 | M7_Z | M7_M |
| pMOS cascode at out = vref + 0.1 | VDSsat ≈ 0.11 | CASC_Z | CASC_M |
| out swing | 0.2 | 0.2 | 0.2 |
| nMOS cascode at out = vref − 0.1 | VDSsat ≈ 0.11 | NC_Z | NC_M |
| mirror VDS | 0.24 | MIR_Z | MIR_M |

Added up, the needs come to about 1.30 V against 1.14 V. The stack therefore cannot give every element its margin at the slow, cold, low-supply corner, and we placed the spare room where a missed margin costs a row. The pMOS cascode and M8 at the top of the swing hold Gout1 (own row, at most 34.5 nS), and the mirror and nMOS cascode at the bottom hold it at the other end. The input device is left what remains, which gives the margin printed by the offset bench. A deeper cut would need larger devices everywhere (a lower VDSsat at gm/ID near 25) or a smaller output swing.

## Quiet tail

The first cut regulated the tail to 72 times a replica current that came from the reference, so the tail carried 72 times the reference's noise. We tried three ways to quiet it:

- A sub-hertz filter on the tail gate, an sg13_hv tail behind a MOS-bipolar pseudo-resistor. Its operating point rests on femtoampere currents. At ss_cold the pseudo-resistor has about 10^15 Ω, the solver accepted a point with 0.6 V across it and the tail off, and after power-up the last 0.1 V would settle over hours. It was dropped.
- A tail-regulation loop with a filtered set current runs into the same filter, and a VGS/R source built around the tail's diode needs its dominant pole on a 200 pF gate node.
- A plain tail copying a diode whose current is set by rppd alone. This is what we kept. The diode has the tail's area and one eighteenth of its W/L, and 424 kΩ of rppd sets about 1.9 µA through it. No reference noise reaches the tail. What remains is the thermal noise of the diode and the tail and the resistor's, about 1 nA rms, which k turns into 1.2 µVrms at offset.

The same rule was applied to every line that enters Gm1: the currents of the vb1, vcp and vcn replicas and of the driver's common-mode target come from rppd, not from vbn or vbp copies, and the booster's load copies the quiet vcn branch. The replica devices were given four times the area of a scaled copy where their flicker reached the input.

## Driven bias electrode

The driver senses the input common mode at the Gm1 gates with a pMOS differential-difference pair (inp and inn on one side, the common-mode target on the other), so a differential signal cancels in the sensing. It drives the body through the bias electrode, with the body's 200 pF to earth as its dominant load. At DC it cancels the bias electrode's own offset and the common part of any electrode offset. Its loop gain at 50 Hz and its phase margin over wet and dry electrodes are rows of our own, and the intrinsic CMRR (the loop opened for AC) is printed beside the CMRR row.

## Plan of changes

| item | change | covered by |
|---|---|---|
| driven bias electrode | vcm_driver block, body 200 pF in the bench, electrode impedance as parameters | cmrr_db, vcm_loop_pm_deg, vcm_gain_50hz_db, intrinsic CMRR figure |
| quiet tail | plain sg13_lv tail (1920/10 µm) copying an rppd-defined diode, no regulation | noise_uvrms at every corner and offset |
| quiet bias lines | rppd-defined replica currents for vb1, vcp, vcn and the driver's target, booster load on the vcn branch | noise_uvrms, with each group's share |
| headroom | legs 0.05 V, drops of vb1, vcp and the target re-placed, vref 0.45 V for every corner, transistor tail in the next stage | gout1_low, gout1_high, gain_change_single, the pair margin printed by offset |
| noise floors | legs at 0.05 V, Gm1 at about 150 µS at tt from a 35 µA tail | noise_uvrms |
| slew boost | sg13_hv boost in Gmf, off inside ±0.25 V of out − vref | thd_pct at ff_hot, vint_leakage, make powerup and make step |
| static start-up | reference with no zero-current DC solution | own rows for a plain .op and a supply dip |
| loops | phase margins of the booster and the bias-electrode loop | own rows, every corner |
