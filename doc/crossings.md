# Crossings of the specification's ranges

The sign-off corners hold slow devices at low supply and fast devices at high supply, with the passives moving the same way as the transistors. The ranges also allow the crossings, and two sets of runs cover them: the whole preamplifier with fast devices at 70 C, which `signoff/crossing.toml` holds in CI, and each block's shortest bench at four crossings, run once outside CI on an earlier revision.

## Whole preamplifier, fast devices at 70 C

`signoff/crossing.toml` runs the ac, offset and noise benches of the sign-off, on the same netlists (schematic blocks with the extracted Gm1), at three corners. Each figure is the worst of -50, 0 and +50 mV of offset, split and on one electrode, and gain change is taken over -50 to +50 mV in 25 mV steps. The figures below come from `signoff run signoff/crossing.toml` in the work tree on commit b5bfcb4, whose design files are those of commit f862ae7, and the CI run of commit 1bd71fd on a clean clone gave the same verdict.

| row | limit | ff, 70 C, 1.14 V, wcs | ff, 70 C, 1.26 V, wcs | ff, 70 C, 1.26 V, typical passives |
|---|---|---|---|---|
| gain (dB) | 37 to 43 | 40.17 to 41.06 | 40.14 to 41.03 | 40.20 to 41.02 |
| gain change, split (dB) | ≤ 1 | 0.891 | 0.886 | 0.821 |
| gain change, one electrode (dB) | ≤ 1 | 0.891 | 0.886 | 0.821 |
| lower edge (Hz) | 0.2 to 1 | **0.115** to 0.304 | **0.118** to 0.308 | **0.181** to 0.391 |
| upper edge (Hz) | 7,000 to 15,000 | 8,288 to 8,411 | 8,336 to 8,459 | 10,078 to 10,253 |
| noise (uVrms) | ≤ 4 | **4.164** | **4.152** | 3.945 |

The lower edge misses at -50 mV in all three, and the noise misses at -50 mV on wcs passives. At -50 mV the offset loop lifts vf about 0.28 V above vwell, and with fast devices at 70 C the well diode sits only 0.32 V (wcs) to 0.33 V (typical passives) below vdd, so vf lands 40 to 51 mV under vdd, where the Miller stage has no gain (vf and vwell from the offset bench of the same run). The sign-off's ff_hot pairs the same devices with bcs passives, where vf sits 63 mV under vdd at -50 mV (offset bench of the sign-off run) and the edge there is 0.274 Hz (one work-tree run of an uncommitted deck that joins the analyses of `benches/ac.sp` and `benches/noise.sp`). The same deck gave 0.177 Hz and 3.956 uVrms with typical passives at 1.14 V, a case that the configuration does not hold. At zero offset the edge is 0.251 Hz (1.14 V, wcs) and 0.324 Hz (typical passives), and at +50 mV every row holds, the noise at 1.14 V on wcs passives with 3.998 uVrms. Both misses are listed in `signoff/pending`, and `doc/failures.md` ("Offset range with fast devices at 70 C") holds the attempts and why a lower vwell cannot be taken at every corner.

## Blocks at four crossings

Each block's shortest bench was run once at slow and cold at 1.26 V, fast and hot at 1.14 V, and both hot corners with the passives at the opposite end of their range. The runs used `signoff sim` on a configuration that holds only these corners, on the schematic, with the work tree of the revision that set vref to 0.45 V. They are design runs, not sign-off figures, and they have not been run again since the replica's lines moved to supply-independent currents.

| block, bench | figure | limit | ss 0 C 1.26 V, res wcs | ff 70 C 1.14 V, res bcs | ss 70 C 1.14 V, res bcs | ff 70 C 1.26 V, res wcs |
|---|---|---|---|---|---|---|
| Gm1, gm1_block | Gout1 at vref − 0.1 V (nS) | ≤ 34.5 | 3.3 | 14.1 | 8.6 | 11.2 |
| Gm1, gm1_block | Gout1 at vref + 0.1 V (nS) | ≤ 34.5 | 1.6 | **110.6** | **35.2** | 18.1 |
| Gm1, gm1_block | Gm1 (uS) | | 140.8 | 155.0 | 147.8 | 135.7 |
| Gm1, gm1_block | Gm1 change over ±50 mV (dB) | | 0.63 | 0.74 | 0.91 | 0.54 |
| Gm2, gm2_block | Gm2 (uS) | | 1.09 | 1.22 | 1.21 | 1.04 |
| Gm2, gm2_block | linearity error over ±0.1 V (%) | | 0.52 | 0.70 | 0.78 | 0.51 |
| Gmf, gmf_block | current into vint (pA) | ≤ 0.1 | 0.0006 | 0.013 | 0.0056 | 0.017 |
| Gmf, gmf_block | Gmf (pS) | | 11.4 | 9.5 | 9.2 | 9.4 |
| reference, bias_block | unit current (uA) | | 0.40 | 0.67 | 0.68 | 0.51 |
| driver, vcm_loop | phase margin (deg), three electrodes | ≥ 60 | ≥ 81.2 | ≥ 81.2 | not run | not run |
| driver, vcm_loop | loop gain at 50 Hz (dB), three electrodes | ≥ 40 | ≥ 48.0 | ≥ 48.0 | not run | not run |

Gout1 at the top of the swing misses its limit with fast devices at 1.14 V (110.6 nS) and just misses it with slow devices, hot, at 1.14 V and low-resistance passives (35.2 nS). In both cases the output-side asymmetric device M8 and the pMOS cascode share too little VSD at out = 0.55 V: the replicas of vb1 and vcp track the device thresholds, but their rppd-defined currents and drops do not track the supply, so at 1.14 V the room above out shrinks. Both cases are listed in `signoff/pending` (crossing_gout1_high). Every other block figure held at these crossings.
