# Malbiq

Malbiq is a 1.2 V band-pass biopotential preamplifier IP for the ECG and EMG channel of a wearable patch chip, on IHP SG13G2 (sg13_lv MOS, sg13_hv MOS on the picoampere nodes, rppd and cap_cmim). It is a modified biquad: the input transconductor Gm1 takes the offset feedback through bulk-driven asymmetric pairs (alpha = 4), Gm2 sets the output conductance, and a picosiemens Gmf integrates the output onto a 100 pF capacitor to block electrode DC offset. A cascode at each Gm1 output branch keeps Gout1 within 3% of Gm2 at both ends of the output swing (1.7 to 34 nS over the corners, schematic, in the run named under Results), so gain and band edges no longer follow Gm1's output conductance.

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

## Results

Every figure below comes from the schematic (block netlists with estimated wire loads, no extracted layout), in the `signoff run signoff/preamp.toml` that `.ci/run` made on a clean clone of commit e23b3c4 on 2026-12-23 (SIGNOFF OPEN, 182 s for the whole CI job). `tools/results_table.py` typed the table out from that run's `spec/values.csv`, and `make plots` drew the curves below from the same run. A row with a range holds several runs at that corner (30 mismatch samples for CMRR, two supply ramps for start-up). Noise and CMRR are the worst of -50, 0 and +50 mV of differential offset and ±50 mV in the bias electrode. Rows after `noise_stretch` are our own. Every missed row stands in `signoff/pending`. The block benches `gm2_block` and `bias_block` are declared in the configuration, but sign-off does not run them because no row judges their figures.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| gain_db | ≥ 37 and ≤ 43 | dB | 39.7 | 39.58 | 39.7 | 39.9 | met |
| gain_change_db | ≤ 1 | dB | 0.5383 | 0.7513 | 0.4963 | 0.3915 | met |
| noise_uvrms | ≤ 4 | uVrms | 15.48 | 17.04 | 15.86 | 13.91 | missed |
| f_low_hz | ≥ 0.2 and ≤ 1 | Hz | 0.3314 | 0.241 | 0.262 | 0.4741 | met |
| f_high_hz | ≥ 7000 and ≤ 15000 | Hz | 1.033e+04 | 8539 | 8262 | 1.199e+04 | met |
| supply_current_ua | ≤ 50 | uA | 40.01 |  |  |  | met |
| cmrr_db | ≥ 60 | dB | 23.07 to 29.98 |  |  |  | missed |
| thd_pct | ≤ 2 | % | 0.1569 | 0.1804 | 0.743 | 0.1997 | met |
| function_tt | ≥ 37 and ≤ 43 | dB | 39.29 |  |  |  | met |
| function | ≥ 37 and ≤ 43 | dB | 39.29 | 39 | 39.3 | 39.58 | met |
| gmf_loop_pm_deg | ≥ 60 | deg | 89.85 | 89.88 | 89.88 | 89.83 | met |
| gm2_loop_pm_deg | ≥ 60 | deg | 87.46 | 87.9 | 88.06 | 87.31 | met |
| startup_us | ≤ 200 | us | 0 to 59.19 | 0 to 63.25 | 0 to 60.9 | 0 to 54.28 | met |
| model_f_high_error_pct | ≤ 10 | % |  |  |  |  | not measured |
| thd_stretch | ≤ 0.5 | % | 0.1569 | 0.1804 | 0.743 | 0.1997 | missed (stretch) |
| noise_stretch | ≤ 2.5 | uVrms | 15.48 | 17.04 | 15.86 | 13.91 | missed (stretch) |
| gout1_low | ≤ 34.5 | nS | 1.704 | 1.827 | 2.553 | 12.43 | met |
| gout1_high | ≤ 34.5 | nS | 4.11 | 8.891 | 34.04 | 11.88 | met |
| vint_leakage | ≤ 0.1 | pA |  |  |  | 0.01488 | met |
| gain_change_single | ≤ 1 | dB | 0.853 | 1.167 | 0.8101 | 0.592 | missed |
| gain_change_bias | ≤ 1 | dB | 0.3964 | 0.5529 | 0.4669 | 0.2432 | met |

The figures below come from the same run and are from the schematic. At zero offset the input-referred noise is 5.0 uVrms at tt (37.5 nV/√Hz at 1 kHz, 606 nV/√Hz at 1 Hz), rising to 6.8 uVrms at ff_hot, and 4.2 to 4.5 uVrms at tt with ±50 mV in the bias electrode. At -50 mV of offset the reference block's share alone is 13.6 uVrms at tt, because the tail copies the reference branch 72 times and the unbalanced legs no longer keep its noise common mode. Over the 30 mismatch samples CMRR ranges from 78 to 91 dB at zero offset, 53 to 66 dB with +50 mV in the bias electrode, and 23 to 39 dB at ±50 mV of differential offset. Area is not reported yet, because no block is drawn. The plan's estimate is about 0.23 mm², of which Cf takes 0.066 mm² and CL 0.012 mm² (61 and 11 cmim units of 1,089 µm²).

![Gain against frequency at the four corners, schematic](doc/ac_response.png)

![Input-referred noise density at tt for three offsets, schematic](doc/noise_density.png)

## Blocks

| block | file | topology |
|---|---|---|
| Gm1 | `design/gm1.spice` | pMOS pair with an rppd leg each on a plain tail that copies an rppd-defined diode, bulk-driven asymmetric pairs (alpha 4), pMOS cascodes, nMOS mirror with a gain-boosted output cascode |
| replica biases | `design/gm1_replica.spice` | rppd-defined tail diode, diode replicas for vb1, vcp and vcn on rppd-defined currents, the rppd divider of the well bias |
| bias-electrode driver | `design/vcm_driver.spice` | pMOS differential-difference pair on the Gm1 gates against a replica of the tail, leg and input-device drops, one-stage OTA whose dominant pole is the body's capacitance |
| Gm2 | `design/gm2.spice` | symmetric OTA connected as a resistor, weak-inversion pMOS pair with rppd source degeneration in place of Krummenacher devices |
| Gmf | `design/gmf.spice` | symmetric sg13_hv OTA with series-parallel current division (divide by 256), sg13_hv common-source Miller stage on an rppd load, slew boost |
| reference | `design/bias.spice` | self-biased constant-gm reference (rppd beta multiplier) with a static start-up, typed out by `design/bias_gen.py` |
| capacitors | `design/caps.spice` | cap_cmim arrays of 33 × 33 µm units, 11 for CL and 61 for Cf |
| preamp | `design/preamp.spice` | top level joining the blocks, with estimated wire loads between them |

The Gm1 core is drawn by `layout/gm1.py`, a gdstk script that places the kit's PCells from KLayout's Python and wires them with its own straight tracks. The input pair is interdigitated in common centroid with dummies, the ten asymmetric-pair units form one common-centroid array, the mirror and the cascodes are matched likewise, and each well sits on its own net with substrate ties and a guard ring around every block. `make layout` writes `build/gm1/gm1.gds`.

![Layout of the Gm1 core](doc/gm1_layout.png)

Gm2 departs from the plan. In the gm2_block bench at tt (schematic, single-bench runs while designing), a Krummenacher pair gave 6 to 9% nonlinearity over ±100 mV, because at 1.14 V the pair cannot reach strong inversion with out at 0.58 V, and in weak inversion the Krummenacher devices only scale the tanh. Source degeneration with about 720 kΩ of rppd gives 0.6% and makes Gm2 track 1/R like the reference.

## Verification

The benches in `benches/` are plain ngspice decks around the fixture of `benches/fixture.inc` (body biased from vcm through a bias electrode, 51 kΩ ∥ 47 nF per electrode, vref through 1 kΩ, vdd through 1 Ω, the next stage's pMOS pair on out). A cold operating point with the offset loop closed converges only within about 10 mV of zero offset, so the preamplifier benches run through `benches/offset_walk.py`. It walks each offset up from zero with a DC sweep, turns the last node voltages into nodesets, and runs the deck's own analyses about that point. The cold point at zero offset is guided by `benches/preamp_start.inc`, which `make nodeset` types out from the tt operating point.

Besides the rows of the specification, the configuration holds rows of our own: Gout1 at out = vref ± 0.1 V (at most 3% of Gm2), the current into the integrating node at ff_hot (at most 0.1 pA), and the gain change with the offset on one electrode and in the bias electrode. The noise and CMRR figures are the worst of -50, 0 and +50 mV of differential offset and ±50 mV of DC offset in the bias electrode. `benches/spectrum.py` takes THD and the transient gain from the output record, and `benches/noise_shares.py` lists each block's share of the noise. The design review and its coverage are in `doc/design_review.rst`, and every design failure met so far is in `doc/failures.md`.

## Set-up and sign-off

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python as `$PYTHON_EXE` (it places the kit's PCells), Python 3 with numpy, pytest, klayout and matplotlib (for `make plots`), gdstk in KLayout's Python, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, sweeps the gm/ID tables into `build/gmid/`, draws the Gm1 core into `build/gm1/gm1.gds`, measures its latch-up and wide-metal rules with `tools/rules.py`, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | installs the same packages and runs the tests of our own scripts |
| `make nodeset` | renews `benches/preamp_start.inc` after a change that moves the operating point |
| `.ci/run` | installs what CI needs, then runs `make test` and `make signoff` |

`python3 tools/gmid.py lookup lv_pmos tt 5 20` reads the tables while sizing.
