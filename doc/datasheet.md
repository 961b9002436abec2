# Malbiq preamplifier

Typed out by tools/datasheet.py from run 1 (signoff runs in the work tree on commit b5bfcb4), the signoff run of signoff/preamp.toml, signoff/gm1.toml and signoff/crossing.toml, with the other records named under Runs.

Malbiq is a 1.2 V band-pass biopotential preamplifier for the ECG and EMG channel of a wearable patch chip, on IHP SG13G2. It is a modified biquad. The input transconductor Gm1 takes the offset feedback through bulk-driven asymmetric pairs (alpha = 4), Gm2 sets the output conductance, and a picosiemens Gmf integrates the output onto a 100 pF capacitor to block electrode DC offset. A cascode at each Gm1 output branch keeps Gm1's output conductance a few percent of Gm2, so gain and band edges hold over process and over the offset being cancelled. A driven bias electrode (vcm) holds the input common mode.

## Block diagram

```
 body <-- vcm <-- bias-electrode driver (senses the input common mode at the Gm1 gates)
 inp --+                                                         +-- out -- CL 18 pF
 inn --+ Gm1: degenerated pMOS pair on a plain tail that copies  |
       | an rppd-defined diode, bulk-driven asymmetric pairs,    |
       | pMOS cascodes, boosted-cascode nMOS mirror -------------+
       |   wells of M7, M9 <-- vf <-- Miller stage <-- Gmf <-----+ (out, vref)
       |   wells of M6, M8 <-- vwell <-- well diode in Gmf       |
       |                          Cf 100 pF       Gm2 <----------+ (vref, out)
 vref -+-- gates of Gm2 and Gmf only
 bias: constant-gm rppd reference with a static start-up feeds vbn and vbp to Gm2, Gmf and the driver;
       the Gm1 replica lines (vb1, vcp, vcn, booster load, tail) run on currents that do not follow vdd
```

## Pins

DC levels are the operating point of the AC testbench at zero offset over the corners (extracted Gm1, schematic rest, run 1).

| pin | direction | DC level | description |
|---|---|---|---|
| inp | input | 0.5968 to 0.8488 V | Electrode input, DC coupled. Differential DC offset up to ±50 mV, split or on one electrode. |
| inn | input | 0.5968 to 0.8488 V | Electrode input, as inp. |
| vcm | output | 0.5967 to 0.8481 V | Drives the body through the bias electrode, so that the input common mode sits where the Gm1 stack needs it. |
| vref | input | 0.4500 V | Output reference from the chip. It reaches only the gates of Gm2 and Gmf. |
| out | output | 0.4464 to 0.4496 V | Output, vref ± 0.1 V for the full input range. It drives the gate of the next stage's input pair. |
| vdd | supply | 1.140 to 1.260 V | Supply. |
| vss | ground | 0 V | Ground and substrate. |

## Conditions of use

Every figure below was measured under these conditions, which are those of the testbench fixture.

| condition | value |
|---|---|
| supply vdd | 1.14 to 1.26 V |
| temperature | 0 to 70 °C |
| vref | 0.45 V, from a source of 1 kΩ, the same at every corner |
| electrodes | 51 kΩ ∥ 47 nF on each of inp, inn and the bias electrode. The bias-electrode loop rows also cover 1 MΩ and 10 MΩ. |
| electrode DC offset | up to ±50 mV differential, split or on one electrode, and ±50 mV in the bias electrode |
| body | 200 pF to earth, driven from vcm through the bias electrode |
| load on out | the gate of one device of the next stage's pMOS pair (sg13_lv, W/L = 20u/1u) |

out is meant to drive a gate. Any conductance at out adds to Gm2, which sets the gain and the upper edge with CL, so a load of 0.1 µS lowers the gain by 0.7 dB and 1 pF more lowers the upper edge by 5% (model parameters at tt, Gm2 = 1.156 µS and 17.57 pF at out, run 2).

The ranges also allow crossings of the sign-off corners. `signoff/crossing.toml` (run 1) holds the rows below at such crossings, each over -50, 0 and +50 mV of offset, split and on one electrode, on the same netlists as the sign-off (schematic blocks with the extracted Gm1).

| crossing | row | least | greatest | limit | unit | status |
|---|---|---|---|---|---|---|
| fast devices at 70 °C and 1.14 V with wcs passives | `gain_db` | 40.17 | 41.06 | ≥ 37 and ≤ 43 | dB | met |
| fast devices at 70 °C and 1.14 V with wcs passives | `gain_change_db` | 0.8907 | 0.8907 | ≤ 1 | dB | met |
| fast devices at 70 °C and 1.14 V with wcs passives | `gain_change_single` | 0.8907 | 0.8907 | ≤ 1 | dB | met |
| fast devices at 70 °C and 1.14 V with wcs passives | `f_low_hz` | 0.1147 | 0.3045 | ≥ 0.2 and ≤ 1 | Hz | missed |
| fast devices at 70 °C and 1.14 V with wcs passives | `f_high_hz` | 8288 | 8411 | ≥ 7000 and ≤ 15000 | Hz | met |
| fast devices at 70 °C and 1.14 V with wcs passives | `noise_uvrms` | 4.164 | 4.164 | ≤ 4 | uVrms | missed |
| fast devices at 70 °C and 1.26 V with wcs passives | `gain_db` | 40.14 | 41.03 | ≥ 37 and ≤ 43 | dB | met |
| fast devices at 70 °C and 1.26 V with wcs passives | `gain_change_db` | 0.8860 | 0.8860 | ≤ 1 | dB | met |
| fast devices at 70 °C and 1.26 V with wcs passives | `gain_change_single` | 0.8860 | 0.8860 | ≤ 1 | dB | met |
| fast devices at 70 °C and 1.26 V with wcs passives | `f_low_hz` | 0.1176 | 0.3076 | ≥ 0.2 and ≤ 1 | Hz | missed |
| fast devices at 70 °C and 1.26 V with wcs passives | `f_high_hz` | 8336 | 8459 | ≥ 7000 and ≤ 15000 | Hz | met |
| fast devices at 70 °C and 1.26 V with wcs passives | `noise_uvrms` | 4.152 | 4.152 | ≤ 4 | uVrms | missed |
| fast devices at 70 °C and 1.26 V with typical passives | `gain_db` | 40.20 | 41.02 | ≥ 37 and ≤ 43 | dB | met |
| fast devices at 70 °C and 1.26 V with typical passives | `gain_change_db` | 0.8206 | 0.8206 | ≤ 1 | dB | met |
| fast devices at 70 °C and 1.26 V with typical passives | `gain_change_single` | 0.8206 | 0.8206 | ≤ 1 | dB | met |
| fast devices at 70 °C and 1.26 V with typical passives | `f_low_hz` | 0.1810 | 0.3909 | ≥ 0.2 and ≤ 1 | Hz | missed |
| fast devices at 70 °C and 1.26 V with typical passives | `f_high_hz` | 10080 | 10250 | ≥ 7000 and ≤ 15000 | Hz | met |
| fast devices at 70 °C and 1.26 V with typical passives | `noise_uvrms` | 3.945 | 3.945 | ≤ 4 | uVrms | met |

The preamplifier does not meet the specification at these crossings:

- fast devices at 70 °C and 1.14 V with wcs passives: Lower -3 dB edge is 0.1147 Hz at -50 mV, against ≥ 0.2 and ≤ 1.
- fast devices at 70 °C and 1.14 V with wcs passives: Input noise, 1 Hz to 10 kHz, worst offset is 4.164 uVrms at -50 mV, against ≤ 4.
- fast devices at 70 °C and 1.26 V with wcs passives: Lower -3 dB edge is 0.1176 Hz at -50 mV, against ≥ 0.2 and ≤ 1.
- fast devices at 70 °C and 1.26 V with wcs passives: Input noise, 1 Hz to 10 kHz, worst offset is 4.152 uVrms at -50 mV, against ≤ 4.
- fast devices at 70 °C and 1.26 V with typical passives: Lower -3 dB edge is 0.1810 Hz at -50 mV, against ≥ 0.2 and ≤ 1.

## Electrical characteristics

Min and max are over every corner (tt, ss_cold, ss_hot, ff_hot) and every run at a corner (mismatch samples, supply ramps, electrode impedances). Typical is the tt figure, or its range where tt holds several runs. The verdict of run 1 was SIGNOFF OPEN. Gm1 is the extracted layout in every preamplifier testbench and the other blocks are schematic, with estimated wire loads. The source column names the netlists that each testbench simulated.

The rows from `gout1_low` on are our own, and a stretch row gates nothing.

| parameter | row | min | typ | max | limit | unit | status | source | run |
|---|---|---|---|---|---|---|---|---|---|
| Midband gain | `gain_db` | 41.00 | 41.91 | 42.43 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |
| Gain change over ±50 mV of split offset | `gain_change_db` | 0.6865 | 0.6994 | 0.7525 | ≤ 1 | dB | met | extracted Gm1, schematic rest | 1 |
| Input noise, 1 Hz to 10 kHz, worst offset | `noise_uvrms` | 3.486 | 3.521 | 3.844 | ≤ 4 | uVrms | met | extracted Gm1, schematic rest | 1 |
| Lower -3 dB edge | `f_low_hz` | 0.2961 | 0.3990 | 0.4250 | ≥ 0.2 and ≤ 1 | Hz | met | extracted Gm1, schematic rest | 1 |
| Upper -3 dB edge | `f_high_hz` | 8371 | 10350 | 12420 | ≥ 7000 and ≤ 15000 | Hz | met | extracted Gm1, schematic rest | 1 |
| Supply current | `supply_current_ua` | 49.58 | 49.58 | 49.58 | ≤ 50 | uA | met | extracted Gm1, schematic rest | 1 |
| CMRR at 50 Hz, worst offset, 30 samples | `cmrr_db` | 96.72 | 96.72 to 97.66 | 97.66 | ≥ 60 | dB | met | extracted Gm1, schematic rest | 1 |
| THD at 2 mVpp and 600 Hz | `thd_pct` | 0.2273 | 0.2891 | 0.8144 | ≤ 2 | % | met | extracted Gm1, schematic rest | 1 |
| Transient gain at tt, +50 mV on one electrode | `function_tt` | 41.21 | 41.21 | 41.21 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |
| Transient gain, +50 mV on one electrode | `function` | 40.25 | 41.21 | 41.72 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |
| Phase margin, offset loop | `gmf_loop_pm_deg` | 89.80 | 89.80 | 89.86 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Phase margin, Gm2 loop | `gm2_loop_pm_deg` | 86.73 | 87.29 | 87.97 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Reference start-up, 2 µs and 1 ms ramps | `startup_us` | 0 | 0 to 36.31 | 52.90 | ≤ 200 | us | met | schematic | 1 |
| Upper edge of the model against the transistors | `model_f_high_error_pct` | 1.146 | 1.308 | 1.461 | ≤ 10 | % | met | model against extracted Gm1, schematic rest | 1 |
| THD at 2 mVpp and 600 Hz | `thd_stretch` | 0.2273 | 0.2891 | 0.8144 | ≤ 0.5 | % | missed (stretch) | extracted Gm1, schematic rest | 1 |
| Input noise, 1 Hz to 10 kHz, worst offset | `noise_stretch` | 3.486 | 3.521 | 3.844 | ≤ 2.5 | uVrms | missed (stretch) | extracted Gm1, schematic rest | 1 |
| Gout1 at out = vref - 0.1 V | `gout1_low` | 3.878 | 3.878 | 8.051 | ≤ 34.5 | nS | met | extracted Gm1, schematic rest | 1 |
| Gout1 at out = vref + 0.1 V | `gout1_high` | 2.913 | 2.913 | 26.38 | ≤ 34.5 | nS | met | extracted Gm1, schematic rest | 1 |
| Leakage into the integrating node | `vint_leakage` | 0.003398 | (ff_hot only) | 0.003398 | ≤ 0.1 | pA | met | schematic | 1 |
| Gain change, offset on one electrode | `gain_change_single` | 0.6865 | 0.6994 | 0.7525 | ≤ 1 | dB | met | extracted Gm1, schematic rest | 1 |
| Gain change, offset in the bias electrode | `gain_change_bias` | 0 | 0 | 0 | ≤ 1 | dB | met | extracted Gm1, schematic rest | 1 |
| tail_startup_us | `tail_startup_us` | 0 | 0 to 37.29 | 45.20 | ≤ 200 | us | met | schematic | 1 |
| Reference current from a plain .op | `bias_op_current` | 0.3933 | 0.4981 | 0.6755 | ≥ 0.25 | uA | met | schematic | 1 |
| Drift of that current over 200 µs | `bias_op_drift` | 7.815e-05 | 1.807e-04 | 2.665e-04 | ≤ 1 | % | met | schematic | 1 |
| Reference recovery after a dip to 0.6 V | `bias_dip` | 28.69 | 30.26 | 30.85 | ≤ 200 | us | met | schematic | 1 |
| Phase margin, boosted cascode loop | `boost_loop_pm_deg` | 87.99 | 88.86 | 88.86 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Phase margin, bias-electrode loop | `vcm_loop_pm_deg` | 79.44 | 80.51 to 80.53 | 81.58 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Loop gain of the bias electrode at 50 Hz | `vcm_gain_50hz_db` | 69.15 | 72.99 to 73.35 | 74.00 | ≥ 40 | dB | met | extracted Gm1, schematic rest | 1 |
| Phase margin, bias-electrode loop, body floating | `vcm_loop_pm_absent_deg` | 69.15 | 70.32 to 70.48 | 73.46 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Phase margin, bias-electrode loop, 400 pF body | `vcm_loop_pm_400p_deg` | 76.90 | 79.50 to 79.68 | 80.97 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| CMRR at 50 Hz, bias-electrode loop open | `cmrr_intrinsic` | 23.61 | 23.61 to 23.98 | 23.98 | ≥ 30 | dB | missed (stretch) | extracted Gm1, schematic rest | 1 |
| Lower -3 dB edge, 30 mismatch samples | `f_low_mismatch` | 0.2484 | (ss_hot, ff_hot only) | 0.4826 | ≥ 0.2 and ≤ 1 | Hz | met | extracted Gm1, schematic rest | 1 |
| Upper -3 dB edge, 30 mismatch samples | `f_high_mismatch` | 8285 | (ss_hot, ff_hot only) | 12580 | ≥ 7000 and ≤ 15000 | Hz | met | extracted Gm1, schematic rest | 1 |
| PSRR at 50 Hz, worst offset | `psrr_50hz_db` | 61.72 | 63.77 | 65.37 | ≥ 60 | dB | met | extracted Gm1, schematic rest | 1 |
| PSRR at 1 kHz, worst offset | `psrr_1khz_db` | 47.37 | 49.10 | 50.05 | ≥ 60 | dB | missed, open | extracted Gm1, schematic rest | 1 |
| Mains test, referred to the input, worst offset | `mains_uvpp` | 335.6 | 335.6 | 477.0 | ≤ 1000 | uVpp | met | extracted Gm1, schematic rest | 1 |
| Slew boost trip edge | `boost_edge` | 0.2650 | 0.2650 | 0.3267 | ≥ 0.25 | V | met | schematic | 1 |
| Slew boost release edge | `boost_release` | 0.1181 | 0.1181 | 0.1454 | ≤ 0.2 | V | met | schematic | 1 |
| Slew boost current | `boost_current` | 2.902 | 3.109 | 3.776 | ≥ 1 | nA | met | schematic | 1 |
| boost_held_80ms | `boost_held_80ms` | 6.251e-04 | 8.029e-04 | 0.001100 | ≤ 1 | nA | met | schematic | 1 |

## Characterisation

These figures lie outside the specification and were measured with the same fixture at every corner. Min and max are over the corners and the mismatch samples that a row holds.

| parameter | point | min | typ | max | unit | corners | source | run |
|---|---|---|---|---|---|---|---|---|
| Input bias current, inp | -50 mV | -5695 | -2539 | -1077 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inp | 0 mV | -4518 | -2037 | -872.0 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inp | +50 mV | -3369 | -1551 | -669.4 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inn | -50 mV | -3472 | -1571 | -673.4 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inn | 0 mV | -4521 | -2037 | -870.2 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inn | +50 mV | -5542 | -2494 | -1066 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Differential input impedance at 50 Hz | -50 mV | 43.86 | 87.52 | 141.3 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Differential input impedance at 50 Hz | 0 mV | 44.73 | 89.69 | 142.2 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Differential input impedance at 50 Hz | +50 mV | 45.56 | 90.93 | 143.2 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Common-mode input impedance at 50 Hz | -50 mV | 73.08 | 163.5 | 251.9 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Common-mode input impedance at 50 Hz | 0 mV | 81.15 | 185.4 | 262.9 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Common-mode input impedance at 50 Hz | +50 mV | 83.72 | 191.3 | 267.6 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| PSRR at 50 Hz | -50 mV | 61.72 | 63.77 | 65.39 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 50 Hz | 0 mV | 72.90 | 74.88 | 75.73 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 50 Hz | +50 mV | 67.86 | 71.08 | 78.37 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 1 kHz | -50 mV | 47.37 | 49.11 | 50.08 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 1 kHz | 0 mV | 76.69 | 77.18 | 81.93 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 1 kHz | +50 mV | 47.98 | 50.58 | 52.14 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| Output offset from vref | 0 mV | -9.120 | -0.5473 | 14.74 | mV | tt, ss_cold, ff_hot | schematic blocks, extracted Gm1 | 13, 14, 15, 16 |
| CMRR at 50 Hz, bias-electrode loop closed | -50 mV | 93.59 | 97.11 | 97.66 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | 0 mV | 132.1 | 139.4 | 154.3 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | +50 mV | 94.63 | 99.06 | 99.64 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | -50 mV in the bias electrode | 131.9 | 139.3 | 154.3 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | +50 mV in the bias electrode | 132.1 | 139.5 | 154.3 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | -50 mV | 23.15 | 23.76 | 24.34 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | 0 mV | 61.18 | 65.29 | 78.10 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | +50 mV | 24.06 | 25.71 | 26.47 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | -50 mV in the bias electrode | 61.18 | 65.29 | 78.10 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | +50 mV in the bias electrode | 61.18 | 65.29 | 78.10 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |

Rows that were not run:

- Output offset from vref, 0 mV, ss_hot: not run (signoff sim exited 1: Not a sign-off. Schematic of bias, gm1_replica, vcm_driver, gm2, gmf and 1 more; runs in build/characterise/out_offset_ss_hot_mismatch/spec)

The input bias current flows out of the pins and reaches 5.7 nA at worst in the runs above. By hand, through a 10 MΩ dry electrode it would drop 57 mV, which adds to the electrode offset that the loop must cancel within ±50 mV, so a dry electrode must be judged against that range.

Supply rejection is 47.4 dB at worst in the runs above, so 1 mV of ripple on vdd appears as about 4 µV at the input. It is lowest with an electrode offset, so in-band ripple on vdd must stay below about 234 µV to add less than 1 µV at the input.

## Input range

THD of a 600 Hz sine on both electrodes at zero offset, harmonics 2 to 9, from the thd_2mvpp, thd_4mvpp and thd_5mvpp benches of the characterisation (schematic blocks, extracted Gm1, runs 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32). These are figures of our own and gate nothing; the specification's THD row is at 2 mVpp.

| amplitude | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 2 mVpp | 0.29% | 0.81% | 0.54% | 0.23% |
| 4 mVpp | 8.86% | 15.66% | 10.03% | 3.34% |
| 5 mVpp | 13.85% | not run | 15.82% | 8.45% |

THD stays within 2% at every corner up to 2 mVpp, the input range that this datasheet states.
At 4 mVpp it reaches 15.66% at ss_cold.

Runs that gave no figure:

- 5 mVpp, ss_cold: not run (signoff sim exited 1: Not a sign-off. Schematic of bias, gm1_replica, vcm_driver, gm2, gmf and 1 more; runs in build/characterise/thd_5mvpp_ss_cold/spec)

## Recovery

The time runs from the start of the supply ramp or from the step until out stays within vref ± 0.1 V, on schematic blocks with the extracted Gm1, against 0.5 s. Each case names its run under Runs; a run on an earlier commit than the sign-off run may be of an earlier design, and `signoff/pending` lists the records that have not run on the present one.

| case | min | typ | max | limit | run |
|---|---|---|---|---|---|
| 10 us supply ramp | 7.2 ms | 9.7 ms | 10.5 ms | 0.5 s | 3 |
| 10 ms supply ramp | 15.2 ms | 16.6 ms | 16.6 ms | 0.5 s | 3 |
| +50 mV on one electrode | 3.5 ms | 4.2 ms | 28.3 ms | 0.5 s | 4 |
| -50 mV on one electrode | 8.1 ms | 11.0 ms | 13.5 ms | 0.5 s | 4 |

## Beat response

Baseline shift at the input 0.4 s after an 80 ms triangle of 3 mV peak on one electrode at zero offset, against the shift of a first-order high-pass at the measured lower edge, from the beat record (run 33, schematic blocks with the extracted Gm1). The shift may exceed the expected one by at most 10%, and the rest run's drift must stay below a tenth of the expected shift.

| corner | f_low | expected | shift | excess | status |
|---|---|---|---|---|---|
| tt | 0.399 Hz | -99.9 uV | -43.3 uV | -56.6% | drift too large |
| ss_cold | 0.3566 Hz | -100.4 uV | -52.9 uV | -47.3% | drift too large |
| ss_hot | 0.2961 Hz | -98.5 uV | -51.6 uV | -47.6% | drift too large |
| ff_hot | 0.425 Hz | -99.1 uV | -74.5 uV | -24.8% | drift too large |

## Area

The drawn Gm1 core takes 197,193 µm² (351.0 × 561.7 µm, from LVS, which passed, run 1). The other blocks are not drawn yet. We estimate their area from the gate and resistor areas of their schematics, each scaled by the ratio of the drawn core to its own schematic (1.57), and from their MIM capacitors with 10% for the arrays, with no routing between blocks.

| part | area (mm²) | source |
|---|---|---|
| drawn Gm1 core | 0.197 | extracted layout, run 1 |
| Cf and CL, with 10% for their arrays | 0.086 | schematic estimate |
| replica biases (tail diode and its sink, the line copies, rppd of the replica currents) | 0.092 | schematic estimate |
| bias-electrode driver, Gm2, Gmf and reference, gates and resistors | 0.080 | schematic estimate |
| MIM capacitors of the driver (target bypass, integrator, compensation), Gmf and reference, with 10% | 0.071 | schematic estimate |
| whole IP | 0.53 | estimate |

## Model

The Python model takes its parameters from block simulations at each corner, on schematic blocks with the extracted Gm1 (run 2). Its upper edge is held to the transistors by the row `model_f_high_error_pct`. The records below hold its parameters, and the figures that it and the transistors gave in the same runs.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_us | 144.0 | 139.1 | 124.1 | 143.7 |
| gmpa_us | 29.14 | 30.30 | 24.60 | 26.44 |
| gout1_ns | 2.271 | 4.772 | 3.120 | 6.009 |
| gm2_us | 1.156 | 1.049 | 1.037 | 1.275 |
| gmf_ps | 10.02 | 8.596 | 8.689 | 11.82 |
| goutf_at_vf_fs | 3.336 | 0.006526 | 16.57 | 25.34 |
| cl_total_pf | 17.57 | 19.45 | 19.49 | 16.19 |
| cl_pf | 18.03 | 19.82 | 19.83 | 16.23 |
| cf_pf | 99.97 | 109.9 | 109.9 | 90.02 |
| cint_pf | 100.1 | 110.1 | 110.1 | 90.19 |
| gmf_full_scale_high_pa | 0.6497 | 0.5276 | 0.6376 | 0.8420 |
| gmf_full_scale_low_pa | -0.6384 | -0.5206 | -0.5736 | -0.7783 |
| boost_high_na | 6.485 | 6.445 | 6.194 | 6.852 |
| boost_low_na | -3.109 | -2.902 | -3.776 | -3.776 |
| boost_edge_high_v | 0.2650 | 0.2909 | 0.3267 | 0.2664 |
| boost_edge_low_v | -0.2768 | -0.3011 | -0.3317 | -0.2787 |
| boost_release_high_v | 0.1181 | 0.1297 | 0.1454 | 0.1188 |
| boost_release_low_v | -0.09070 | -0.09856 | -0.1086 | -0.09150 |
| boost_qualify_high_s | 0.1662 | 0.2548 | 0.2106 | 0.1112 |
| boost_qualify_low_s | 0.1690 | 0.2485 | 0.2137 | 0.1173 |
| vf_null_v | 0.7979 | 0.6848 | 0.7119 | 0.9159 |
| model_gain_db | 41.89 | 42.41 | 41.53 | 40.99 |
| model_f_low_hz | 0.4008 | 0.3572 | 0.2970 | 0.4305 |
| model_f_high_hz | 10490 | 8625 | 8494 | 12600 |
| model_noise_uvrms | 2.808 | 2.811 | 3.134 | 3.048 |
| model_step_up_s | 0.1705 | 0.2601 | 0.3753 | 0.1163 |
| model_step_down_s | 0.1785 | 0.2581 | 0.2216 | 0.1247 |
| model_powerup_s | 0.1963 | 0.2753 | 0.2350 | 0.1401 |
| gain_db | 41.91 | 42.43 | 41.56 | 41.00 |
| f_low_hz | 0.3990 | 0.3566 | 0.2961 | 0.4250 |
| f_high_hz | 10350 | 8527 | 8371 | 12420 |
| f_high_error_pct | 1.308 | 1.146 | 1.461 | 1.452 |

## Curves

![Gain against frequency at every corner (extracted Gm1, schematic rest, run 1)](datasheet_gain.png)

![Input noise density at zero offset, transistors (extracted Gm1, schematic rest, run 1) and model (run 2)](datasheet_noise.png)

![Midband gain against split electrode offset, model (run 2) and transistors (extracted Gm1, schematic rest, run 1)](datasheet_gain_offset.png)

![CMRR at 50 Hz against split electrode offset, typical with the range over samples (schematic blocks, extracted Gm1, runs 17, 18, 19, 20)](datasheet_cmrr_offset.png)

![THD against input amplitude at 600 Hz, model (run 2) and transistors at 2 mVpp (extracted Gm1, schematic rest, run 1)](datasheet_thd.png)

![Recovery of out, model trajectories (run 2) with the transistor recovery times of schematic blocks and the extracted Gm1 marked (runs 3, 4). Dashed lines mark the 10 µs ramp and the steps, dotted lines the 10 ms ramp](datasheet_recovery.png)

## Runs

1. signoff runs in the work tree on commit b5bfcb4
2. make model-records on commit ddac7ad
3. make powerup on commit 9f563f9
4. make step on commit 9f563f9
5. signoff sim tools/characterise.toml input --corner ff_hot --out build/characterise/input_ff_hot -j 1, on commit 898ea10 with uncommitted changes
6. signoff sim tools/characterise.toml input --corner ss_cold --out build/characterise/input_ss_cold -j 1, on commit 898ea10 with uncommitted changes
7. signoff sim tools/characterise.toml input --corner ss_hot --out build/characterise/input_ss_hot -j 1, on commit 898ea10 with uncommitted changes
8. signoff sim tools/characterise.toml input --corner tt --out build/characterise/input_tt -j 1, on commit 898ea10 with uncommitted changes
9. signoff sim tools/characterise.toml psrr --corner ff_hot --out build/characterise/psrr_ff_hot -j 1, on commit 898ea10 with uncommitted changes
10. signoff sim tools/characterise.toml psrr --corner ss_cold --out build/characterise/psrr_ss_cold -j 1, on commit 898ea10 with uncommitted changes
11. signoff sim tools/characterise.toml psrr --corner ss_hot --out build/characterise/psrr_ss_hot -j 1, on commit 898ea10 with uncommitted changes
12. signoff sim tools/characterise.toml psrr --corner tt --out build/characterise/psrr_tt -j 1, on commit 898ea10 with uncommitted changes
13. signoff sim tools/characterise.toml out_offset --corner ff_hot --out build/characterise/out_offset_ff_hot -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner ff_hot --out build/characterise/out_offset_ff_hot_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
14. signoff sim tools/characterise.toml out_offset --corner ss_cold --out build/characterise/out_offset_ss_cold -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner ss_cold --out build/characterise/out_offset_ss_cold_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
15. signoff sim tools/characterise.toml out_offset --corner ss_hot --out build/characterise/out_offset_ss_hot -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner ss_hot --out build/characterise/out_offset_ss_hot_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
16. signoff sim tools/characterise.toml out_offset --corner tt --out build/characterise/out_offset_tt -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner tt --out build/characterise/out_offset_tt_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
17. signoff sim tools/characterise.toml cmrr --corner ff_hot --out build/characterise/cmrr_ff_hot -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner ff_hot --out build/characterise/cmrr_ff_hot_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
18. signoff sim tools/characterise.toml cmrr --corner ss_cold --out build/characterise/cmrr_ss_cold -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner ss_cold --out build/characterise/cmrr_ss_cold_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
19. signoff sim tools/characterise.toml cmrr --corner ss_hot --out build/characterise/cmrr_ss_hot -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner ss_hot --out build/characterise/cmrr_ss_hot_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
20. signoff sim tools/characterise.toml cmrr --corner tt --out build/characterise/cmrr_tt -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner tt --out build/characterise/cmrr_tt_mismatch -j 1 --samples 30, on commit 898ea10 with uncommitted changes
21. signoff sim tools/characterise.toml thd_2mvpp --corner ff_hot --out build/characterise/thd_2mvpp_ff_hot -j 1, on commit 7f10322
22. signoff sim tools/characterise.toml thd_2mvpp --corner ss_cold --out build/characterise/thd_2mvpp_ss_cold -j 1, on commit 7f10322
23. signoff sim tools/characterise.toml thd_2mvpp --corner ss_hot --out build/characterise/thd_2mvpp_ss_hot -j 1, on commit 7f10322
24. signoff sim tools/characterise.toml thd_2mvpp --corner tt --out build/characterise/thd_2mvpp_tt -j 1, on commit 7f10322
25. signoff sim tools/characterise.toml thd_4mvpp --corner ff_hot --out build/characterise/thd_4mvpp_ff_hot -j 1, on commit 7f10322
26. signoff sim tools/characterise.toml thd_4mvpp --corner ss_cold --out build/characterise/thd_4mvpp_ss_cold -j 1, on commit 7f10322
27. signoff sim tools/characterise.toml thd_4mvpp --corner ss_hot --out build/characterise/thd_4mvpp_ss_hot -j 1, on commit 7f10322
28. signoff sim tools/characterise.toml thd_4mvpp --corner tt --out build/characterise/thd_4mvpp_tt -j 1, on commit 7f10322
29. signoff sim tools/characterise.toml thd_5mvpp --corner ff_hot --out build/characterise/thd_5mvpp_ff_hot -j 1, on commit 7f10322
30. signoff sim tools/characterise.toml thd_5mvpp --corner ss_cold --out build/characterise/thd_5mvpp_ss_cold -j 1, on commit 7f10322
31. signoff sim tools/characterise.toml thd_5mvpp --corner ss_hot --out build/characterise/thd_5mvpp_ss_hot -j 1, on commit 7f10322
32. signoff sim tools/characterise.toml thd_5mvpp --corner tt --out build/characterise/thd_5mvpp_tt -j 1, on commit 7f10322
33. make beats on commit 7f10322
