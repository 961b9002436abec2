# Malbiq

Malbiq is a 1.2 V band-pass biopotential preamplifier IP for the ECG and EMG channel of a wearable patch chip, on IHP SG13G2 (sg13_lv MOS, sg13_hv MOS on the picoampere nodes, rppd and cap_cmim). It is a modified biquad: the input transconductor Gm1 takes the offset feedback through bulk-driven asymmetric pairs (alpha = 4), Gm2 sets the output conductance, and a picosiemens Gmf integrates the output onto a 100 pF capacitor to block electrode DC offset. A cascode at each Gm1 output branch keeps Gout1 within 3% of Gm2 at both ends of the output swing (2.9 to 26.4 nS over the corners, extracted core, in the run named under Results), so gain and band edges no longer follow Gm1's output conductance.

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

## Results

Every figure in this table comes from `signoff run signoff/preamp.toml -j 7` in the work tree on commit b5bfcb4 (SIGNOFF OPEN: every binding row met, psrr_1khz_db missed and listed in `signoff/pending`, 3 of 3 planted faults caught). Its design files are those of commit 4a18624, and the table typed out from it equals the one from that commit's sign-off run. Gm1 is the extracted core in every bench: Magic's extraction of the drawn layout, with its wiring capacitance, and the parallel fingers of each device merged by `tools/merge_fingers.py` (1,278 fingers into 20 devices). The other blocks are schematic, with estimated wire loads. The netlist column of the run's `spec/values.csv` reads "schematic" on every row of this configuration, while each bench's `cells.spice` names Gm1 as extracted. `tools/results_table.py` typed the table out from that `spec/values.csv`. A row with a range holds several runs at that corner (30 mismatch samples for CMRR, the mean less and plus three standard deviations over 30 samples for f_low_mismatch and f_high_mismatch, two supply ramps for start-up, three electrode impedances for the bias-electrode loop). Noise, CMRR, supply rejection and the mains test are the worst of -50, 0 and +50 mV of differential offset, the same on one electrode, and ±50 mV in the bias electrode. model_f_high_error_pct sets the upper edge of the model against the transistors. Rows after `noise_stretch` are our own, and a stretch row gates nothing. Every missed row stands in `signoff/pending`.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| gain_db | ≥ 37 and ≤ 43 | dB | 41.91 | 42.43 | 41.56 | 41 | met |
| gain_change_db | ≤ 1 | dB | 0.6994 | 0.6865 | 0.7036 | 0.7525 | met |
| noise_uvrms | ≤ 4 | uVrms | 3.521 | 3.486 | 3.844 | 3.768 | met |
| f_low_hz | ≥ 0.2 and ≤ 1 | Hz | 0.399 | 0.3566 | 0.2961 | 0.425 | met |
| f_high_hz | ≥ 7000 and ≤ 15000 | Hz | 1.035e+04 | 8527 | 8371 | 1.242e+04 | met |
| supply_current_ua | ≤ 50 | uA | 49.58 |  |  |  | met |
| cmrr_db | ≥ 60 | dB | 96.72 to 97.66 |  |  |  | met |
| thd_pct | ≤ 2 | % | 0.2891 | 0.8144 | 0.5407 | 0.2273 | met |
| function_tt | ≥ 37 and ≤ 43 | dB | 41.21 |  |  |  | met |
| function | ≥ 37 and ≤ 43 | dB | 41.21 | 41.72 | 40.8 | 40.25 | met |
| gmf_loop_pm_deg | ≥ 60 | deg | 89.8 | 89.8 | 89.86 | 89.83 | met |
| gm2_loop_pm_deg | ≥ 60 | deg | 87.29 | 87.97 | 87.93 | 86.73 | met |
| startup_us | ≤ 200 | us | 0 to 36.31 | 0 to 33.53 | 0 to 52.9 | 0 to 43.78 | met |
| model_f_high_error_pct | ≤ 10 | % | 1.308 | 1.146 | 1.461 | 1.452 | met |
| thd_stretch | ≤ 0.5 | % | 0.2891 | 0.8144 | 0.5407 | 0.2273 | missed (stretch) |
| noise_stretch | ≤ 2.5 | uVrms | 3.521 | 3.486 | 3.844 | 3.768 | missed (stretch) |
| gout1_low | ≤ 34.5 | nS | 3.878 | 8.051 | 6.143 | 7.783 | met |
| gout1_high | ≤ 34.5 | nS | 2.913 | 6.968 | 26.38 | 5.719 | met |
| vint_leakage | ≤ 0.1 | pA |  |  |  | 0.003398 | met |
| gain_change_single | ≤ 1 | dB | 0.6994 | 0.6865 | 0.7036 | 0.7525 | met |
| gain_change_bias | ≤ 1 | dB | 0 | 0 | 0 | 0 | met |
| tail_startup_us | ≤ 200 | us | 0 to 37.29 | 0 to 44.34 | 0 to 45.2 | 0 to 22.71 | met |
| bias_op_current | ≥ 0.25 | uA | 0.4981 | 0.3933 | 0.5119 | 0.6755 | met |
| bias_op_drift | ≤ 1 | % | 0.0001807 | 0.0001271 | 7.815e-05 | 0.0002665 | met |
| bias_dip | ≤ 200 | us | 30.26 | 30.85 | 29.62 | 28.69 | met |
| boost_loop_pm_deg | ≥ 60 | deg | 88.86 | 88.85 | 88.85 | 87.99 | met |
| vcm_loop_pm_deg | ≥ 60 | deg | 80.51 to 80.53 | 79.44 to 79.52 | 81.58 to 81.58 | 80.66 to 80.73 | met |
| vcm_gain_50hz_db | ≥ 40 | dB | 72.99 to 73.35 | 73.58 to 74 | 69.15 to 69.6 | 70.9 to 71.19 | met |
| vcm_loop_pm_absent_deg | ≥ 60 | deg | 70.32 to 70.48 | 71.84 to 71.99 | 73.28 to 73.46 | 69.15 to 69.25 | met |
| vcm_loop_pm_400p_deg | ≥ 60 | deg | 79.5 to 79.68 | 76.9 to 77.2 | 80.83 to 80.97 | 80.69 to 80.88 | met |
| cmrr_intrinsic | ≥ 30 | dB | 23.61 to 23.98 |  |  |  | missed (stretch) |
| f_low_mismatch | ≥ 0.2 and ≤ 1 | Hz |  |  | 0.2484 to 0.3354 | 0.3544 to 0.4826 | met |
| f_high_mismatch | ≥ 7000 and ≤ 15000 | Hz |  |  | 8285 to 8472 | 1.229e+04 to 1.258e+04 | met |
| psrr_50hz_db | ≥ 60 | dB | 63.77 | 63.14 | 61.72 | 65.37 | met |
| psrr_1khz_db | ≥ 60 | dB | 49.1 | 47.83 | 47.37 | 50.05 | missed |
| mains_uvpp | ≤ 1000 | uVpp | 335.6 | 337.3 | 477 | 380.1 | met |
| boost_edge | ≥ 0.25 | V | 0.265 | 0.2909 | 0.3267 | 0.2664 | met |
| boost_release | ≤ 0.2 | V | 0.1181 | 0.1297 | 0.1454 | 0.1188 | met |
| boost_current | ≥ 1 | nA | 3.109 | 2.902 | 3.776 | 3.776 | met |
| boost_held_80ms | ≤ 1 | nA | 0.0008029 | 0.0006251 | 0.0008397 | 0.0011 | met |

In a work-tree run on the same commit, `signoff run signoff/gm1.toml -j 4` passed with zero DRC errors and an LVS match, and its gain bench gave 41.91 dB at tt, 42.43 at ss_cold, 41.56 at ss_hot and 41.00 at ff_hot (its values.csv marks them as layout), the same as the gain_db row above within 0.01 dB. On Magic's netlist before the merge, the thd and function benches ran for more than 20 minutes each. In work-tree runs at tt on an earlier revision, the merged netlist gave 41.9967 dB and an upper edge of 10,362 Hz in the gain bench of `signoff/gm1.toml` (19 s), against 41.9968 dB and 10,307 Hz on Magic's own (41 s), and the thd bench took 78 s. The design of Gm1 and its layout have not changed since.

The figures below come from the same run, with the extracted Gm1 (offset and noise benches, tail and supply current at zero offset).

| corner | tail current (uA) | supply current (uA) | noise at -50 / 0 / +50 mV (uVrms) |
|---|---|---|---|
| tt | 32.9 | 49.6 | 3.52 / 2.84 / 3.43 |
| ss_cold | 31.4 | 46.0 | 3.49 / 2.84 / 3.45 |
| ss_hot | 29.7 | 46.5 | 3.84 / 3.18 / 3.80 |
| ff_hot | 33.3 | 53.5 | 3.77 / 3.08 / 3.61 |

The supply limit applies at tt alone. The tail's set current no longer follows vdd or the corner as it did (26.1 to 42.3 uA before the revision), so the tail current spans 29.7 to 33.3 uA. At zero offset the noise density is 529 nV/√Hz at 1 Hz and 28 nV/√Hz at 1 kHz (tt). With the bias-electrode loop opened for AC, the intrinsic CMRR printed beside the cmrr row is 23.62 to 23.98 dB over the 30 samples at tt, worst at ±50 mV of offset, and the loop closed brings cmrr_db to 96.7 dB or more. The CMRR bench holds the driver's output at AC ground while the loop is open, because left free it coupled 1.3% of the common mode back to the inputs through the driver's own capacitance at ff_hot with +50 mV in the bias electrode, and the bench's guard stopped there. `doc/characterisation.csv` holds both CMRR figures at every point and corner. Supply rejection at 50 Hz is 61.7 dB or more at every corner and offset, and at 1 kHz 47.4 to 50.1 dB at ±50 mV (72 dB or more at zero offset), where the bias-electrode loop's gain has fallen to about 13; `doc/analysis.md` ("State after the revision") gives every point. In the mains test of `benches/mains.sp` (10 V rms at 50 Hz through 200 pF to a floating body, 51 kΩ ∥ 47 nF in one input lead and in the bias electrode), the input sees 267 to 477 uV p-p at ±50 mV and 1.6 to 2.4 uV p-p at zero offset, against 1 mV p-p.

The drawn Gm1 core takes 197,190 µm² (351.0 × 561.7 µm, from LVS). For the whole IP we estimate about 0.53 mm²: the drawn core, Cf and CL (0.086 mm² with 10% for their arrays), the replica biases (0.092 mm², mostly the tail diode and its sink, the line copies and the rppd of their currents), the gates and resistors of the driver, Gm2, Gmf and reference (0.080 mm²), and the MIM capacitors of the driver's target bypass, integrator and compensation, of Gmf and of the reference (0.071 mm² with 10%). The estimate sums W × L of each device line in `design/` on commit 898ea10, scales the gate and resistor areas by the ratio of the drawn core's area to its own (1.57), and adds no routing between blocks.

![Gain against frequency at the four corners, extracted Gm1](doc/ac_response.png)

![Input-referred noise density at tt for three offsets, extracted Gm1](doc/noise_density.png)

## Datasheet

`doc/datasheet.md` is the document for an integrator. It holds the pins, the conditions of use, every row with its minimum, typical and maximum over the corners and the source of each figure, the figures that the specification does not name (input bias current and impedance, supply rejection, the mains test, output offset over mismatch, CMRR with the bias-electrode loop closed and opened), its curves and the area. `tools/datasheet.py` typed it out from the sign-off run named at its top, with `doc/characterisation.csv` from `make characterise` and the model records from `make model-records`.

Malbiq has no logic, so no RTL, OpenROAD flow or logic fault belongs to it. Its planted faults are three circuit faults, `cascode_on_vb1` in the Gm1 netlist, `cl_units` in the capacitor block and `tail_inject` in the replica biases, and one layout fault, `m6_well_on_vf`.

## Blocks

Power-up, recovery and the beat response are records too long for CI. The slew boost now waits until out has stayed past its edge for its qualification time, 0.111 to 0.255 s over the corners (boost_block in the sign-off run named under Results), so a recovery takes that time and then the slew at the boost current. `make powerup` and `make step` have not been run on this design (`recovery_records` in `signoff/pending`): with the records' settings ngspice stopped at tt where the boost comes on, and with that window paced at 10 µs by hand the step of +50 mV at tt recovered in 170.2 ms (one run of the step deck, schematic blocks with the extracted Gm1, `doc/failures.md`), but that run took 46 minutes. `doc/recovery/powerup.md` and `doc/recovery/step.md` are still the pages of commit 9f563f9, a design whose boost came on at once. On this design the model, which waits out the qualification, puts the recovery from a ±50 mV step at 116 to 375 ms and power-up at 140 to 275 ms over the corners (model bench in the sign-off run named under Results, model figures with parameters from schematic blocks and the extracted Gm1; 170.5 ms for the step up at tt), against 0.5 s. `make beats` ran on commit 7f10322 (`doc/recovery/beats.md`, schematic blocks with the extracted Gm1): 0.4 s after an 80 ms triangle of 3 mV on one electrode the baseline had moved by 43 to 75 µV at the input, 25 to 57% less than a first-order high-pass at the measured lower edge gives, but the rest runs of the same deck drifted by 1.5 to 95 mV at out, so no corner's figure is trusted (`beat_record` in `signoff/pending`). Inside the release edges Gmf's own current moves vf: 0.56 pA at ±0.07 V from vref at ff_hot (gmf_block in the sign-off run named under Results, schematic Gmf on ideal bias currents), about 6 mV/s into 100 pF.

| block | file | topology |
|---|---|---|
| Gm1 | `design/gm1.spice` | pMOS pair with an rppd leg each on a plain tail that copies an rppd-defined diode, bulk-driven asymmetric pairs (alpha 4), pMOS cascodes, nMOS mirror with a gain-boosted output cascode |
| replica biases | `design/gm1_replica.spice` | tail diode on a self-biased sink (VGS of an sg13_hv diode over rppd), vcn stack and the vb1 reference fed by degenerated copies of the tail diode, diodes from vdd for vbl, vb1 and vcp on nMOS copies, so that every line but vcn follows vdd on a current that does not |
| bias-electrode driver | `design/vcm_driver.spice` | pMOS differential-difference pair on the Gm1 gates against a replica of the tail, leg and input-device drops, one-stage OTA whose dominant pole is the body's capacitance |
| Gm2 | `design/gm2.spice` | symmetric OTA connected as a resistor, weak-inversion pMOS pair with rppd source degeneration in place of Krummenacher devices |
| Gmf | `design/gmf.spice` | symmetric sg13_hv OTA with series-parallel current division (divide by 256), sg13_hv pMOS common-source Miller stage on a cascoded, degenerated vbn copy, the well bias vwell from an sg13_lv pMOS diode on an identical sink, slew boost of a few nA into vint once out has stayed past its edge for longer than a beat or an EMG burst (boost_edge, boost_held_80ms and boost_current in the table), from rppd-offset comparators, a picoampere copy of the Gmf tail that charges a MIM memory while out is past the edge, a level detector on each memory, and sg13_hv mirror outputs |
| reference | `design/bias.spice` | self-biased constant-gm reference (rppd beta multiplier) with a static start-up, typed out by `design/bias_gen.py` |
| capacitors | `design/caps.spice` | cap_cmim arrays of 33 × 33 µm units, 11 for CL and 61 for Cf |
| preamp | `design/preamp.spice` | top level joining the blocks, with estimated wire loads between them |

The Gm1 core is drawn by `layout/gm1.py`, a gdstk script that places the kit's PCells from KLayout's Python and wires them with its own straight tracks. The input pair is interdigitated in common centroid with dummies, the ten asymmetric-pair units form one common-centroid array, the mirror and the cascodes are matched likewise, and each well sits on its own net with substrate ties and a guard ring around every block. `make layout` writes `build/gm1/gm1.gds`.

![Layout of the Gm1 core](doc/gm1_layout.png)

Gm2 departs from the plan. In the gm2_block bench at tt (schematic, single-bench runs while designing), a Krummenacher pair gave 6 to 9% nonlinearity over ±100 mV, because at 1.14 V the pair cannot reach strong inversion with out at 0.58 V, and in weak inversion the Krummenacher devices only scale the tanh. Source degeneration with about 720 kΩ of rppd gives 0.6% and makes Gm2 track 1/R like the reference.

## Model

`model/malbiq.py` is the preamplifier as the modified biquad of "BINTEP: Integrated Preamplifier for Biological Signals" (section 2.2, eq. 2.43 to 2.48), with GmPA in place of Gm3 and Gout1 kept beside Gm2. It gives the transfer function, the midband gain and both -3 dB edges from |H|, the input-referred noise density as the blocks' own densities referred to the input (section 2.6) and integrated from 1 Hz to 10 kHz, and the settling of the offset loop. The settling integrates vf with Gmf's current, limited at its full scale, and the slew boost's current with its hysteresis on each side, once out has stayed past the boost's edge for that side's qualification time, while out follows through the upper pole. Power-up starts from vf at 0 V.

The `model` bench of `signoff/preamp.toml` fits the model at the corner it runs at, from block decks on the run's netlist: `benches/model_gm1.sp` (Gm1, GmPA, Gout1, output capacitance and output-current noise, with vf nulled), `benches/model_gm2.sp`, `benches/model_gmf.sp` (Gmf, its full scale, its output conductance and Miller gain, the integrating capacitance and the noise at vf), `benches/model_caps.sp` and the boost bench. It then runs the AC deck of the whole preamplifier and prints model_f_high_error_pct, the one row on the model, with the model's gain, edges, noise and recovery times beside it. The load at out is CL with the output capacitances of Gm1, Gm2 and Gmf and the wire estimate of `design/preamp.spice`; the next stage's gate is left out.

`make model-records` writes the records too long for CI into `doc/model/`: THD against input amplitude from 0.5 to 10 mVpp (from the DC transfer curves of Gm1 and Gm2, with vf held), the gain from -60 to +60 mV of offset in 5 mV steps, the noise density from 0.1 Hz to 100 kHz and the settling curves, with the transistor THD at 2 mVpp beside the model's. In that run (`make model-records` on commit ddac7ad, model figures against the AC and THD decks of schematic blocks with the extracted Gm1 in the same run) the model's upper edge lies 1.15 to 1.46% above the transistors', its gain within 0.02 dB of theirs, and its THD at 2 mVpp is 0.240% against 0.289% at tt. Its noise at zero offset lies within 0.05 uVrms of the noise bench in the sign-off run named under Results. The model's THD reads well below the transistors' at the slow corners (0.319 against 0.814% at ss_cold, 0.241 against 0.541% at ss_hot). We expect the cause to be that the model keeps vf, the bias lines and the output cascode's headroom still, but no run has checked it. At ff_hot the gain record stops at -50 mV: at -55 and -60 mV Gm1's output current cannot be nulled with vf inside the Miller stage's range (0.10 V to vdd - 0.06 V), and in the preamplifier vf already sits at 1.197 V at -50 mV with vdd at 1.26 V (offset bench of the same sign-off run), so the offset range there ends just past the specification's ±50 mV. The model's step recovery reads 116.3 to 375.3 ms and its power-up 140.1 to 275.3 ms over the corners, most of it the boost's qualification time; the one transistor figure on this design, 170.2 ms for the step up at tt from a run by hand, lies 0.3 ms from the model's 170.5 ms. The model starts the boost once out has stayed past its edge for the qualification time that the boost bench measures on each side, stops it at once at its release edge, and holds Gmf at the current it gives at ±0.09 V.

## Verification

The benches in `benches/` are plain ngspice decks around the fixture of `benches/fixture.inc`: the body with 200 pF to earth, driven from vcm through a bias electrode with its own DC offset, inp and inn from the body through 51 kΩ ∥ 47 nF each (the impedance is a parameter that the loop bench changes), vref at 0.45 V through 1 kΩ, vdd through 1 Ω, and the next stage's pMOS pair with a transistor tail on out. A cold operating point with the offset loop closed converges only near zero offset, so the preamplifier benches run through `benches/offset_walk.py`. It walks each offset up from zero with a DC sweep, turns the last node voltages into nodesets, runs the deck's own analyses about that point, and fails any point that ngspice reached by its transient fallback. The cold point at zero offset is guided by `benches/preamp_start.inc`, which `make nodeset` types out from the tt operating point.

Besides the rows of the specification, the configuration holds rows of our own: Gout1 at out = vref ± 0.1 V (at most 3% of Gm2), the current into the integrating node at ff_hot, the gain change with the offset on one electrode and in the bias electrode, the reference's plain operating point and its recovery from a supply dip, the phase margins of the gain-boosted cascode and of the bias-electrode loop with its gain at 50 Hz over wet and dry electrodes, the latter also with the body's capacitance to earth absent and at 400 pF, the start-up time of the tail's set current from supply ramps of 2 µs and 1 ms, supply rejection at 50 Hz and 1 kHz, and the mains test, each at the seven offset points. The psrr bench drives vdd for AC in the fixture and refers out to the input. The mains bench adds the 10 V rms, 50 Hz generator through 200 pF to a body with no other path to earth and 51 kΩ ∥ 47 nF in one input lead only, and gives the input-referred peak-to-peak error by AC analysis about each offset's operating point. `make mains` runs the same case in transient at -50 mV for 10 periods and writes `doc/mains.md`. The boost_block bench walks out above and below vref and back and gives the trip and release edges of the slew boost's comparators, then holds out past each edge for 80 ms and for 0.3 s and gives the largest boost in the short hold, the boost after the long one and the qualification time of each side, at every corner. The CMRR bench measures with the bias-electrode loop closed (the row) and opened for AC (the intrinsic figure). The offset bench prints the tail current, the supply current and the VSD of the tail, the input devices and the mirror at every point. `benches/loop_break.py` breaks the booster loop in a copy of the extracted Gm1 netlist, finding the booster by its nets, `benches/spectrum.py` takes THD and the transient gain from the output record, and `benches/noise_shares.py` lists each block's share of the noise.

Three planted circuit faults must fail sign-off of `signoff/preamp.toml`. `cascode_on_vb1` takes the gate of the output-side pMOS cascode of Gm1 from vb1 in place of vcp and fails gout1_high. `cl_units` leaves 7 of the 11 CL units in `design/caps.spice`, which moves the upper edge above 15 kHz and fails f_high_hz. In one run of the model bench at tt (`signoff sim`) on a patched copy of the files of commit 36a69ee, it took the model's upper edge from 10,445 to 16,621 Hz and the transistors' (schematic blocks with the extracted Gm1) from 10,331 to 16,366 Hz. `tail_inject` takes the start-up injector out of the tail's self-biased set cell, which can then rest with no current, and fails tail_startup_us: the bench prints the record after the supply's 90% point as the settling time of a tail that has not started by the end of the record, a lower bound far above the limit of 200 µs. The Gm1 core has its own configuration, `signoff/gm1.toml`, which runs DRC, LVS and the gain of the whole preamplifier with the extracted core at every corner, with one planted layout fault. `tools/rules.py` measures two of the kit's rules on the GDS in our own way: every part of N+ active outside an n-well lies within 20 µm of a substrate tie, and the space beside wide Metal1 to Metal5 and TopMetal2 lines. `signoff/crossing.toml` runs the ac, offset and noise benches of the whole preamplifier with fast devices at 70 C, on wcs passives at 1.14 and 1.26 V and on typical passives at 1.26 V, at -50, 0 and +50 mV of offset, split and on one electrode, against the specification's limits on gain, gain change, both edges and noise. There the lower edge misses at -50 mV in all three (0.115 to 0.181 Hz) and the noise on wcs passives (4.16 uVrms) (`signoff run signoff/crossing.toml` in the work tree of the run named under Results, schematic blocks with the extracted Gm1), because the well diode's VSG is small with fast devices and leaves vf no room under vdd; both rows stand in `signoff/pending`. `doc/analysis.md` works through the headroom, noise and common-mode paths at offset, `doc/design_review.rst` keeps the review findings and their coverage, `doc/crossings.md` records the runs at the crossings of the specification's ranges, and every design failure met so far is in `doc/failures.md`.

## Set-up and sign-off

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python as `$PYTHON_EXE` (it places the kit's PCells), Python 3 with numpy, pytest, klayout and matplotlib (for `make plots`), gdstk in KLayout's Python, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, sweeps the gm/ID tables into `build/gmid/`, draws the Gm1 core into `build/gm1/gm1.gds`, measures its latch-up and wide-metal rules with `tools/rules.py`, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | installs the same packages and runs the tests of our own scripts |
| `make nodeset` | renews `benches/preamp_start.inc` after a change that moves the operating point |
| `make paces` | types out the breakpoint sources `benches/pace.inc` and `benches/boost_pace.inc` |
| `make powerup`, `make step`, `make beats` | power-up from 10 us and 10 ms supply ramps, recovery from a ±50 mV step on one electrode, and the baseline shift 0.4 s after 80 ms triangles of 1, 2 and 3 mV on one electrode, each with a rest run of the same deck, at every corner, too long for CI; each writes `doc/recovery/powerup.md`, `doc/recovery/step.md` or `doc/recovery/beats.md` |
| `make mains` | the mains test in transient at -50 mV, 10 periods after settling and a rest case, at ss_cold (or `CORNER=...`), too long for CI; writes `doc/mains.md` |
| `make model-records` | the model's THD, gain over offset, noise density and settling at every corner, with the transistor THD at 2 mVpp, into `doc/model/` |
| `make characterise` | input bias current and impedance, PSRR, output offset over 30 samples and both CMRR figures at every corner, into `doc/characterisation.csv` |
| `make datasheet RUN="..."` | types out `doc/datasheet.md` and its curves from the signoff run in `build/signoff`, the characterisation and the model records |
| `.ci/run` | installs what CI needs, then runs `make test` and `make signoff` |

`python3 tools/gmid.py lookup lv_pmos tt 5 20` reads the tables while sizing.
