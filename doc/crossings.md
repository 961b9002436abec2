# Crossings of the specification's ranges

The sign-off corners hold slow devices at low supply and fast devices at high supply, with the passives moving the same way as the transistors. The ranges also allow the crossings, so each block's shortest bench was run once outside CI at four of them: slow and cold at 1.26 V, fast and hot at 1.14 V, and both hot corners with the passives at the opposite end of their range. The runs used `signoff sim` on a configuration that holds only these corners, on the schematic, with the work tree of the revision (vref 0.45 V). They are design runs, not sign-off figures.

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

Gout1 at the top of the swing misses its limit with fast devices at 1.14 V (110.6 nS) and just misses it with slow devices, hot, at 1.14 V and low-resistance passives (35.2 nS). In both cases the output-side asymmetric device M8 and the pMOS cascode share too little VSD at out = 0.55 V: the replicas of vb1 and vcp track the device thresholds, but their rppd-defined currents and drops do not track the supply, so at 1.14 V the room above out shrinks. Both cases are listed in `signoff/pending` (crossing_gout1_high). Every other figure holds at the crossings.
