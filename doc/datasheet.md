# Malbiq preamplifier

Typed out by tools/datasheet.py from run 1 (CI run of commit ec6f6e5 on a clean clone with an empty HOME (.ci/run, 9 min 36 s on 8 cores)), the signoff run of signoff/preamp.toml and signoff/gm1.toml, with the other records named under Runs.

Malbiq is a 1.2 V band-pass biopotential preamplifier for the ECG and EMG channel of a wearable patch chip, on IHP SG13G2. It is a modified biquad. The input transconductor Gm1 takes the offset feedback through bulk-driven asymmetric pairs (alpha = 4), Gm2 sets the output conductance, and a picosiemens Gmf integrates the output onto a 100 pF capacitor to block electrode DC offset. A cascode at each Gm1 output branch keeps Gm1's output conductance a few percent of Gm2, so gain and band edges hold over process and over the offset being cancelled. A driven bias electrode (vcm) holds the input common mode.

## Block diagram

```
 body <-- vcm <-- bias-electrode driver (senses the input common mode at the Gm1 gates)
 inp --+                                                         +-- out -- CL 18 pF
 inn --+ Gm1: degenerated pMOS pair on a plain tail that copies  |
       | an rppd-defined diode, bulk-driven asymmetric pairs,    |
       | pMOS cascodes, boosted-cascode nMOS mirror -------------+
       |   wells of M7, M9 <-- vf <-- Miller stage <-- Gmf <-----+ (out, vref)
       |   wells of M6, M8 <-- vwell (rppd divider, 25 pF)       |
       |                          Cf 100 pF       Gm2 <----------+ (vref, out)
 vref -+-- gates of Gm2 and Gmf only
 bias: constant-gm rppd reference with a static start-up feeds vbn and vbp to Gm2, Gmf and the driver;
       the Gm1 replica lines (vb1, vcp, vcn, booster load, tail) take their currents from rppd
```

## Pins

DC levels are the operating point of the AC testbench at zero offset over the corners (extracted Gm1, schematic rest, run 1).

| pin | direction | DC level | description |
|---|---|---|---|
| inp | input | 0.6116 to 0.8119 V | Electrode input, DC coupled. Differential DC offset up to ±50 mV, split or on one electrode. |
| inn | input | 0.6116 to 0.8119 V | Electrode input, as inp. |
| vcm | output | 0.6114 to 0.8111 V | Drives the body through the bias electrode, so that the input common mode sits where the Gm1 stack needs it. |
| vref | input | 0.4500 V | Output reference from the chip. It reaches only the gates of Gm2 and Gmf. |
| out | output | 0.4531 to 0.4574 V | Output, vref ± 0.1 V for the full input range. It drives the gate of the next stage's input pair. |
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

out is meant to drive a gate. Any conductance at out adds to Gm2, which sets the gain and the upper edge with CL, so a load of 0.1 µS lowers the gain by 0.7 dB and 1 pF more lowers the upper edge by 5% (model parameters at tt, Gm2 = 1.156 µS and 17.64 pF at out, run 2).

## Electrical characteristics

Min and max are over every corner (tt, ss_cold, ss_hot, ff_hot) and every run at a corner (mismatch samples, supply ramps, electrode impedances). Typical is the tt figure, or its range where tt holds several runs. The verdict of run 1 was SIGNOFF PASS. Gm1 is the extracted layout in every preamplifier testbench and the other blocks are schematic, with estimated wire loads. The source column names the netlists that each testbench simulated.

The rows from `gout1_low` on are our own, and a stretch row gates nothing.

| parameter | row | min | typ | max | limit | unit | status | source | run |
|---|---|---|---|---|---|---|---|---|---|
| Midband gain | `gain_db` | 41.27 | 42.00 | 42.00 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |
| Gain change over ±50 mV of split offset | `gain_change_db` | 0.5363 | 0.6489 | 0.8718 | ≤ 1 | dB | met | extracted Gm1, schematic rest | 1 |
| Input noise, 1 Hz to 10 kHz, worst offset | `noise_uvrms` | 3.298 | 3.298 | 3.809 | ≤ 4 | uVrms | met | extracted Gm1, schematic rest | 1 |
| Lower -3 dB edge | `f_low_hz` | 0.2174 | 0.3253 | 0.4285 | ≥ 0.2 and ≤ 1 | Hz | met | extracted Gm1, schematic rest | 1 |
| Upper -3 dB edge | `f_high_hz` | 8314 | 10330 | 12230 | ≥ 7000 and ≤ 15000 | Hz | met | extracted Gm1, schematic rest | 1 |
| Supply current | `supply_current_ua` | 45.39 | 45.39 | 45.39 | ≤ 50 | uA | met | extracted Gm1, schematic rest | 1 |
| CMRR at 50 Hz, worst offset, 30 samples | `cmrr_db` | 75.88 | 75.88 to 76.27 | 76.27 | ≥ 60 | dB | met | extracted Gm1, schematic rest | 1 |
| THD at 2 mVpp and 600 Hz | `thd_pct` | 0.2547 | 0.2547 | 0.4499 | ≤ 2 | % | met | extracted Gm1, schematic rest | 1 |
| Transient gain at tt, +50 mV on one electrode | `function_tt` | 41.33 | 41.33 | 41.33 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |
| Transient gain, +50 mV on one electrode | `function` | 40.40 | 41.33 | 41.33 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |
| Phase margin, offset loop | `gmf_loop_pm_deg` | 89.84 | 89.85 | 89.90 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Phase margin, Gm2 loop | `gm2_loop_pm_deg` | 86.86 | 87.27 | 87.93 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Reference start-up, 2 µs and 1 ms ramps | `startup_us` | 0 | 0 to 36.31 | 52.90 | ≤ 200 | us | met | schematic | 1 |
| Upper edge of the model against the transistors | `model_f_high_error_pct` | 0.9635 | 1.097 | 1.220 | ≤ 10 | % | met | model against extracted Gm1, schematic rest | 1 |
| THD at 2 mVpp and 600 Hz | `thd_stretch` | 0.2547 | 0.2547 | 0.4499 | ≤ 0.5 | % | met (stretch) | extracted Gm1, schematic rest | 1 |
| Input noise, 1 Hz to 10 kHz, worst offset | `noise_stretch` | 3.298 | 3.298 | 3.809 | ≤ 2.5 | uVrms | missed (stretch) | extracted Gm1, schematic rest | 1 |
| Gout1 at out = vref - 0.1 V | `gout1_low` | 1.781 | 2.685 | 16.81 | ≤ 34.5 | nS | met | extracted Gm1, schematic rest | 1 |
| Gout1 at out = vref + 0.1 V | `gout1_high` | 2.731 | 4.688 | 25.72 | ≤ 34.5 | nS | met | extracted Gm1, schematic rest | 1 |
| Leakage into the integrating node | `vint_leakage` | 0.007105 | (ff_hot only) | 0.007105 | ≤ 0.1 | pA | met | schematic | 1 |
| Gain change, offset on one electrode | `gain_change_single` | 0.5366 | 0.6491 | 0.8716 | ≤ 1 | dB | met | extracted Gm1, schematic rest | 1 |
| Gain change, offset in the bias electrode | `gain_change_bias` | 6.000e-04 | 7.000e-04 | 0.001000 | ≤ 1 | dB | met | extracted Gm1, schematic rest | 1 |
| Reference current from a plain .op | `bias_op_current` | 0.3933 | 0.4981 | 0.6755 | ≥ 0.25 | uA | met | schematic | 1 |
| Drift of that current over 200 µs | `bias_op_drift` | 7.815e-05 | 1.807e-04 | 2.665e-04 | ≤ 1 | % | met | schematic | 1 |
| Reference recovery after a dip to 0.6 V | `bias_dip` | 28.69 | 30.26 | 30.85 | ≤ 200 | us | met | schematic | 1 |
| Phase margin, boosted cascode loop | `boost_loop_pm_deg` | 88.80 | 89.14 | 89.74 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Phase margin, bias-electrode loop | `vcm_loop_pm_deg` | 81.15 | 82.06 to 82.10 | 82.81 | ≥ 60 | deg | met | extracted Gm1, schematic rest | 1 |
| Loop gain of the bias electrode at 50 Hz | `vcm_gain_50hz_db` | 47.64 | 48.68 to 48.96 | 49.80 | ≥ 40 | dB | met | extracted Gm1, schematic rest | 1 |
| CMRR at 50 Hz, bias-electrode loop open | `cmrr_intrinsic` | 27.16 | 27.16 to 27.41 | 27.41 | ≥ 30 | dB | missed (stretch) | extracted Gm1, schematic rest | 1 |
| Slew boost trip edge | `boost_edge` | 0.2660 | 0.2660 | 0.3278 | ≥ 0.25 | V | met | schematic | 1 |
| Slew boost release edge | `boost_release` | 0.1156 | 0.1156 | 0.1429 | ≤ 0.2 | V | met | schematic | 1 |
| Slew boost current | `boost_current` | 2.902 | 3.108 | 3.775 | ≥ 1 | nA | met | schematic | 1 |

## Characterisation

These figures lie outside the specification and were measured with the same fixture at every corner. Min and max are over the corners and the mismatch samples that a row holds.

| parameter | point | min | typ | max | unit | corners | source | run |
|---|---|---|---|---|---|---|---|---|
| Input bias current, inp | -50 mV | -6606 | -2514 | -1000 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inp | 0 mV | -5439 | -2043 | -802.3 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inp | +50 mV | -4238 | -1557 | -603.6 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inn | -50 mV | -4328 | -1576 | -609.1 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inn | 0 mV | -5440 | -2043 | -800.5 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Input bias current, inn | +50 mV | -6514 | -2494 | -990.0 | pA | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Differential input impedance at 50 Hz | -50 mV | 43.41 | 91.08 | 142.5 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Differential input impedance at 50 Hz | 0 mV | 42.96 | 90.28 | 142.6 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Differential input impedance at 50 Hz | +50 mV | 43.24 | 91.49 | 143.7 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Common-mode input impedance at 50 Hz | -50 mV | 94.07 | 215.8 | 318.6 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Common-mode input impedance at 50 Hz | 0 mV | 92.77 | 213.8 | 314.8 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| Common-mode input impedance at 50 Hz | +50 mV | 93.09 | 220.3 | 325.8 | MOhm | all | schematic blocks, extracted Gm1 | 5, 6, 7, 8 |
| PSRR at 50 Hz | -50 mV | 27.33 | 30.26 | 44.07 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 50 Hz | 0 mV | 18.93 | 19.02 | 19.97 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 50 Hz | +50 mV | 14.95 | 15.12 | 15.42 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 1 kHz | -50 mV | 27.30 | 30.16 | 40.62 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 1 kHz | 0 mV | 18.93 | 19.01 | 19.95 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| PSRR at 1 kHz | +50 mV | 14.97 | 15.14 | 15.44 | dB | all | schematic blocks, extracted Gm1 | 9, 10, 11, 12 |
| Output offset from vref | 0 mV | -11.74 | 5.370 | 16.40 | mV | all | schematic blocks, extracted Gm1 | 13, 14, 15, 16 |
| CMRR at 50 Hz, bias-electrode loop closed | -50 mV | 73.23 | 76.12 | 78.07 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | 0 mV | 95.54 | 109.1 | 114.5 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | +50 mV | 73.25 | 76.02 | 78.39 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | -50 mV in the bias electrode | 95.42 | 109.0 | 114.4 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop closed | +50 mV in the bias electrode | 95.60 | 109.2 | 114.5 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | -50 mV | 25.20 | 27.35 | 28.43 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | 0 mV | 46.81 | 59.53 | 65.65 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | +50 mV | 25.25 | 27.25 | 28.70 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | -50 mV in the bias electrode | 46.81 | 59.54 | 65.65 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |
| CMRR at 50 Hz, bias-electrode loop open | +50 mV in the bias electrode | 46.80 | 59.52 | 65.64 | dB | all | schematic blocks, extracted Gm1 | 17, 18, 19, 20 |

The input bias current flows out of the pins and reaches 6.6 nA at worst in the runs above. By hand, through a 10 MΩ dry electrode it would drop 66 mV, which adds to the electrode offset that the loop must cancel within ±50 mV, so a dry electrode must be judged against that range.

Supply rejection is low, 14.9 dB at worst in the runs above, so 1 mV of ripple on vdd appears as about 179 µV at the input. A quiet, separate supply is needed until the well biases follow vdd together, which `signoff/pending` lists as open.

## Recovery

The time runs from the start of the supply ramp or from the step until out stays within vref ± 0.1 V, on schematic blocks with the extracted Gm1, against 0.5 s.

| case | min | typ | max | limit | run |
|---|---|---|---|---|---|
| 10 us supply ramp | 7.2 ms | 9.7 ms | 10.5 ms | 0.5 s | 3 |
| 10 ms supply ramp | 15.2 ms | 16.6 ms | 16.6 ms | 0.5 s | 3 |
| +50 mV on one electrode | 3.5 ms | 4.2 ms | 28.3 ms | 0.5 s | 4 |
| -50 mV on one electrode | 8.1 ms | 11.0 ms | 13.5 ms | 0.5 s | 4 |

## Area

The drawn Gm1 core takes 197,193 µm² (351.0 × 561.7 µm, from LVS, which passed, run 1). The other blocks are not drawn yet. We estimate their area from the gate and resistor areas of their schematics, each scaled by the ratio of the drawn core to its own schematic (1.57), with no routing between blocks.

| part | area (mm²) | source |
|---|---|---|
| drawn Gm1 core | 0.197 | extracted layout, run 1 |
| Cf and CL, with 10% for their arrays | 0.086 | schematic estimate |
| replica biases (tail diode, well-bias capacitors, rppd of the replica currents) | 0.083 | schematic estimate |
| bias-electrode driver, Gm2, Gmf and reference | 0.036 | schematic estimate |
| whole IP | 0.40 | estimate |

## Model

The Python model takes its parameters from block simulations at each corner, on schematic blocks with the extracted Gm1 (run 2). Its upper edge is held to the transistors by the row `model_f_high_error_pct`. The records below hold its parameters, and the figures that it and the transistors gave in the same runs.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_us | 145.5 | 131.0 | 120.2 | 159.2 |
| gmpa_us | 27.41 | 23.76 | 21.18 | 30.98 |
| gout1_ns | 1.870 | 1.425 | 3.205 | 8.579 |
| gm2_us | 1.156 | 1.049 | 1.037 | 1.276 |
| gmf_ps | 10.02 | 8.599 | 8.687 | 11.81 |
| goutf_at_vf_fs | 14.88 | 13.52 | 4.580 | 4.746 |
| cl_total_pf | 17.64 | 19.49 | 19.68 | 16.55 |
| cl_pf | 18.03 | 19.82 | 19.83 | 16.23 |
| cf_pf | 99.97 | 109.9 | 110.0 | 90.02 |
| cint_pf | 115.1 | 125.9 | 129.2 | 104.9 |
| gmf_full_scale_high_pa | 0.5911 | 0.4608 | 0.5797 | 0.7789 |
| gmf_full_scale_low_pa | -0.6971 | -0.5858 | -0.6315 | -0.8428 |
| boost_high_na | 6.485 | 6.445 | 6.196 | 6.857 |
| boost_low_na | -3.108 | -2.902 | -3.775 | -3.770 |
| boost_edge_high_v | 0.2660 | 0.2923 | 0.3278 | 0.2668 |
| boost_edge_low_v | -0.2781 | -0.3028 | -0.3332 | -0.2791 |
| boost_release_high_v | 0.1156 | 0.1272 | 0.1429 | 0.1163 |
| boost_release_low_v | -0.08911 | -0.09739 | -0.1069 | -0.08990 |
| vf_null_v | 0.8760 | 0.8332 | 0.8335 | 0.9154 |
| model_gain_db | 41.99 | 41.91 | 41.26 | 41.87 |
| model_f_low_hz | 0.3278 | 0.2458 | 0.2178 | 0.4323 |
| model_f_high_hz | 10440 | 8581 | 8415 | 12350 |
| model_noise_uvrms | 2.804 | 2.776 | 3.177 | 3.134 |
| model_step_up_s | 0.004666 | 0.07131 | 0.2878 | 0.003891 |
| model_step_down_s | 0.009694 | 0.01178 | 0.009570 | 0.007044 |
| model_powerup_s | 0.03231 | 0.03596 | 0.02838 | 0.02535 |
| gain_db | 42.00 | 41.92 | 41.27 | 41.87 |
| f_low_hz | 0.3253 | 0.2427 | 0.2174 | 0.4285 |
| f_high_hz | 10330 | 8494 | 8314 | 12230 |
| f_high_error_pct | 1.097 | 1.033 | 1.220 | 0.9635 |

## Curves

![Gain against frequency at every corner (extracted Gm1, schematic rest, run 1)](datasheet_gain.png)

![Input noise density at zero offset, transistors (extracted Gm1, schematic rest, run 1) and model (run 2)](datasheet_noise.png)

![Midband gain against split electrode offset, model (run 2) and transistors (extracted Gm1, schematic rest, run 1)](datasheet_gain_offset.png)

![CMRR at 50 Hz against split electrode offset, typical with the range over samples (schematic blocks, extracted Gm1, runs 17, 18, 19, 20)](datasheet_cmrr_offset.png)

![THD against input amplitude at 600 Hz, model (run 2) and transistors at 2 mVpp (extracted Gm1, schematic rest, run 1)](datasheet_thd.png)

![Recovery of out, model trajectories (run 2) with the transistor recovery times of schematic blocks and the extracted Gm1 marked (runs 3, 4). Dashed lines mark the 10 µs ramp and the steps, dotted lines the 10 ms ramp](datasheet_recovery.png)

## Runs

1. CI run of commit ec6f6e5 on a clean clone with an empty HOME (.ci/run, 9 min 36 s on 8 cores)
2. make model-records on commit 0d976d4
3. make powerup on commit 9f563f9
4. make step on commit 9f563f9
5. signoff sim tools/characterise.toml input --corner ff_hot --out build/characterise/input_ff_hot -j 1, on commit 9727ebf with uncommitted changes
6. signoff sim tools/characterise.toml input --corner ss_cold --out build/characterise/input_ss_cold -j 1, on commit 9727ebf with uncommitted changes
7. signoff sim tools/characterise.toml input --corner ss_hot --out build/characterise/input_ss_hot -j 1, on commit 9727ebf with uncommitted changes
8. signoff sim tools/characterise.toml input --corner tt --out build/characterise/input_tt -j 1, on commit 9727ebf with uncommitted changes
9. signoff sim tools/characterise.toml psrr --corner ff_hot --out build/characterise/psrr_ff_hot -j 1, on commit 9727ebf with uncommitted changes
10. signoff sim tools/characterise.toml psrr --corner ss_cold --out build/characterise/psrr_ss_cold -j 1, on commit 9727ebf with uncommitted changes
11. signoff sim tools/characterise.toml psrr --corner ss_hot --out build/characterise/psrr_ss_hot -j 1, on commit 9727ebf with uncommitted changes
12. signoff sim tools/characterise.toml psrr --corner tt --out build/characterise/psrr_tt -j 1, on commit 9727ebf with uncommitted changes
13. signoff sim tools/characterise.toml out_offset --corner ff_hot --out build/characterise/out_offset_ff_hot -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner ff_hot --out build/characterise/out_offset_ff_hot_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
14. signoff sim tools/characterise.toml out_offset --corner ss_cold --out build/characterise/out_offset_ss_cold -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner ss_cold --out build/characterise/out_offset_ss_cold_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
15. signoff sim tools/characterise.toml out_offset --corner ss_hot --out build/characterise/out_offset_ss_hot -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner ss_hot --out build/characterise/out_offset_ss_hot_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
16. signoff sim tools/characterise.toml out_offset --corner tt --out build/characterise/out_offset_tt -j 1 --samples 0 and signoff sim tools/characterise.toml out_offset --corner tt --out build/characterise/out_offset_tt_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
17. signoff sim tools/characterise.toml cmrr --corner ff_hot --out build/characterise/cmrr_ff_hot -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner ff_hot --out build/characterise/cmrr_ff_hot_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
18. signoff sim tools/characterise.toml cmrr --corner ss_cold --out build/characterise/cmrr_ss_cold -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner ss_cold --out build/characterise/cmrr_ss_cold_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
19. signoff sim tools/characterise.toml cmrr --corner ss_hot --out build/characterise/cmrr_ss_hot -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner ss_hot --out build/characterise/cmrr_ss_hot_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
20. signoff sim tools/characterise.toml cmrr --corner tt --out build/characterise/cmrr_tt -j 1 --samples 0 and signoff sim tools/characterise.toml cmrr --corner tt --out build/characterise/cmrr_tt_mismatch -j 1 --samples 30, on commit 9727ebf with uncommitted changes
