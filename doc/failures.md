# Design failures

Each entry gives what failed, its cause and the fix. Every figure here comes from the schematic, in ngspice 45 with the kit models, from the block benches and single-bench `signoff sim` runs made while designing, not from the sign-off run that the README names. The sections on the revision use vref at 0.45 V.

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
- The planted fault tail_inject, which takes the start-up injector out of the tail's set cell, was not caught in the sign-off run of commit 898ea10: without the injector the tail settled in 255 us at tt but never started at ss_cold, where `benches/tail_startup.sp` stopped with an error and so gave the row no value, and sign-off counts an item that gives no value as no change from pass to fail. The bench now prints, for a tail still below half its design current at the end of the record, the record after the supply's 90% point as its settling time (600 us for the 2 us ramp, 700 us for the 1 ms ramp), a lower bound that fails the row of 200 us. A tail that starts prints the same figures as before.

## Revision: quiet tail and bias lines

- An sg13_hv tail whose gate was filtered by a MOS-bipolar pseudo-resistor lost its operating point at ss_cold: the solver settled with 0.62 V across the pseudo-resistor and the tail off (4 pA), because at 0 C the pseudo-resistor has about 10^15 Ω and the node is decided by femtoampere currents, below abstol. Its last 0.1 V would also settle over hours after power-up. The tail is now a plain sg13_lv device copying a diode whose current is set by rppd alone.
- The first rppd set resistor carried `b=19` and gave 20 times its resistance, so the tail ran at 4 uA. The kit's rppd takes b as bends that each add a segment. The parameter was dropped from every resistor that is not meant to bend.
- With the replicas of vb1 and vcp fed from vbn, the vb1 sinks gave 2.1 uVrms of input noise at ss_hot and +50 mV, because vb1 re-steers the asymmetric pairs through their body effect at offset and the sinks carry the reference's noise. The replica currents now come from rppd, and the vb1 replica has four times the area of a scaled unit. The vb1 share fell to 0.3 uVrms.
- The driver's common-mode target hung 0.18 V of rppd on two vbn units, which put the reference's noise on the input common mode (4.8 uVrms from the reference at ss_hot, −50 mV). Its current now comes from rppd too.
- At ff_hot the booster load, two vbp units, and the vcn branch gave 2.7 uVrms at zero offset: noise in the load current moves the mirror's VDS by i/gm of the booster, and the nMOS mirror's gds turns that into output current. The vcn branch is now rppd-defined, with a pMOS diode whose copy is the booster load (1.45 uVrms at ff_hot).
- A longer booster (2/36 um) raised the mirror VDS to 0.24 V at ff_hot, but at ss_cold the output nMOS cascode then left saturation at out = vref − 0.1 V and Gout1 reached 1,035 nS (limit 34.5). The booster is back at 4/18 um, so the mirror keeps 0.20 V at ff_hot and 0.26 V at ss_cold.
- Lowering vb1 by 0.06 V to give the high-current input device room squeezed M8 and the output cascode at out = vref + 0.1 V, and Gout1 rose to 58 to 75 nS at ss_hot. vb1 was raised again by about 0.03 V (27 nS).

## Revision: noise attempts

Three recorded attempts on the revised circuit, all from the noise bench at the four corners, worst of −50, 0 and +50 mV:

| attempt | change | worst noise | where |
|---|---|---|---|
| 1 | plain tail copying an rppd-defined diode, legs at 0.05 V, driven bias electrode; replicas still fed from vbn | 4.79 uVrms | ss_hot, +50 mV (tt 4.25) |
| 2 | vb1 and vcp replica currents from rppd, the tail diode at the tail's area | 4.56 uVrms | ss_hot, −50 mV, the driver's share 2.3 uVrms with the input device squeezed |
| 3 | the driver's target from rppd with a larger replica, larger driver mirrors, vcn branch and booster load from rppd, well bias at 3 uA, vb1 re-placed | 3.95 uVrms | ss_hot, −50 mV (tt 3.33, ss_cold 3.44, ff_hot 3.48) |

## Revision: supply rejection of the wells

The Miller stage and the well bias were rebuilt so that vf and vwell both follow vdd (design review P1 to P6). The figures below come from `signoff sim tools/characterise.toml psrr_paths` and `psrr`, and from the noise bench, on branch well (schematic blocks with the extracted Gm1). The intermediate states were never committed.

- The first sink cascodes took their gate from an lv pMOS copy of vbp. In psrr_paths at tt the cascode gate moved by 1.9 V per volt on the Gmf pin alone, and by as much with the opposite sign on the reference pin, so vf and vwell followed only 0.90 and 0.92 of the ripple on their own pin. The gate now comes from a vbn copy through a local pMOS mirror, and both follow 0.997 to 0.999.
- A well diode of W/L 5 against the Miller device (400/20 um) left vf − vwell at 0.12 to 0.13% of the whole ripple at tt. The Miller stage's gm is divided by Cf / (Cf + its gate capacitance to vdd), so vbn's ripple moved vf by 0.0066 and vwell by 0.0054 of the ripple. A diode with the lower gm brought the difference to 0.02%.
- That diode (W/L 2.5 at 1.4 uA) put vwell 0.47 V below vdd at ss_hot, and at +50 mV vf went down to 0.435 V, 0.33 V below the sources of M7 and M9. The forward-biased well junctions then tie vf to those sources, and vf − vwell reached 1.96% of the whole ripple. The same state gave 4.00 uVrms on the noise bench at ss_hot and +50 mV (limit 4.0, 3.66 before the change), with the well diode, the two undegenerated lv nMOS sinks and their short hv cascodes at 0.5 to 1.0 uVrms each. The branches now run at 2.2 uA, the sinks carry 50 kOhm of rppd under their sources, the cascodes are 40/4 um, the diode is W/L 8 at 3,200 um² and the Miller device is 800/10 um.
- The gmf_block servo on vint was linear and unbounded. With the pMOS stage a target below vf's range drove vint far above vdd, and the range sweep read vf_low as 0.82 V at ss_hot. At tt its gain of 1000 also left the first operating point to ngspice's transient fallback, which settled with the Miller stage off (3.3 uA through the servo). The same servo in the model's Gmf deck sent its operating point to the transient fallback at tt, and the model bench refused it. Both servos are now a tanh between the rails with a gain of 100, and gmf_block reads vf from 0.10 to 1.14 V at tt.

Recorded attempts at the supply rows (psrr, 50 Hz and 1 kHz, dB; Gmf's share in psrr_paths at 50 Hz, mV/V):

| attempt | change | psrr tt (−50, 0, +50 mV) | psrr ss_hot (−50, 0, +50 mV) | Gmf share, difference part | Gmf share, common part | Gmf share, vb1 following |
|---|---|---|---|---|---|---|
| before | rppd divider at 0.73 vdd, nMOS Miller stage on rppd | 30.3, 19.0, 15.1 | 34.1, 20.0, 15.4 | not split | not split (whole Gmf share −80.3, −24.7, −20.7 at tt) | not run |
| 1 | the circuit of commit 92fb170 | 33.9 / 32.6, 61.9 / 57.2, 35.2 / 33.5 | 33.5 / 31.8, 54.1 / 52.5, 34.5 / 32.6 | 0.10 to 0.28 except 2.87 at ss_hot, +50 mV | −22.0 to −28.1 at ±50 mV, −0.26 to −0.58 at zero | 0.21 to 2.6 at ±50 mV, 0.02 to 0.11 at zero |
| 2 | attempt 1 with the bias-electrode driver's target one VSG below the Gm1 supply (commit 4ba0afd) | 39.2 / 37.8, 59.8 / 58.1, 42.1 / 39.5 | 38.7 / 36.3, 50.4 / 49.9, 40.8 / 38.0 | 0.13 at tt, −50 mV | −22.7 at tt, −50 mV | 0.74 at tt, −50 mV |
| 3 | attempt 2 with every line of the replica on a supply-independent current (commit 8fdebc6, "Revision: supply rejection of the stack", attempt 3) | 63.5 / 50.6, 74.7 / 77.0, 71.6 / 50.8 | 61.6 / 48.0, 72.5 / 78.2, 69.2 / 48.0 | not split | −22.9, −0.46, −28.5 at tt | 6.8, 0.10, 2.5 at tt |

The psrr columns give 50 Hz / 1 kHz, and the before row is the same bench on commit e63c88a at 50 Hz (1 kHz within 0.8 dB). Attempt 2 is `signoff sim signoff/preamp.toml psrr --corner C` on commit 03ba1fd, which holds its circuit, with the offset on one electrode and in the bias electrode as well; the first reads as the split offset within 0.02 dB and the second as zero offset. At ss_cold it reads 35.6 / 34.6, 58.7 / 56.4 and 37.5 / 35.8 dB, and at ff_hot 47.2 / 42.0, 60.4 / 61.1 and 55.9 / 42.9 dB. Its psrr_paths figures are at tt only, from the run on commit 4ba0afd, where the stack (Gm1 and the replica) passes +43.9 mV/V at −50 mV and Gmf −22.2 mV/V. The psrr_paths figures are at 50 Hz over the four corners, in mV/V, from the deck that prints the split. Attempts 1 and 2 left both rows open: at ±50 mV the whole was held near 34 dB by the tail, the driver and the stack lines. Attempt 3 is `signoff sim tools/characterise.toml psrr --corner C` and `psrr_paths` on commit 8fdebc6; its Gmf columns are at −50, 0 and +50 mV, and with vb1 on the replica's pin the common part cancels the stack's share on the chip (analysis of noise and CMRR at electrode offset, "Lines on supply-independent currents"). After it, the design took the vb1 drop of 0.28 V (commit f31c00c), and the sign-off run of commit 983d431 reads psrr_50hz_db 63.8, 63.1, 61.7 and 65.4 dB and psrr_1khz_db 49.1, 47.8, 47.4 and 50.1 dB at tt, ss_cold, ss_hot and ff_hot, each the worst of the seven offset points. psrr_50hz_db is met. psrr_1khz_db stays in `signoff/pending` after three attempts: at ±50 mV its figure is held by the driver's loop gain near 1 kHz (about 13 with the body's 200 pF), so the input common mode follows vdd by about 6% of the ripple and Gm1's intrinsic CMRR at offset passes that to the input; with an ideal driver in a scratch deck on commit 8fdebc6 the same point read 63.5 dB at tt. In attempts 1 and 2, Gmf's share at ±50 mV was mostly the wells moving against the sources of M6 to M9 while vb1 follows only 0.55 of vdd, and with vb1 following it still reads 0.21 to 2.6 mV/V against our target of 0.3, because the wells then move against the cascodes, the tail and the inputs. At ss_hot and +50 mV the difference part is the junction path of the third note above, at its smaller size. A scratch what-if that forced vb1 at Gm1 to follow vdd brought vf − vwell there from 0.55% to 0.12% of the ripple at 50 Hz.

On the noise bench attempt 1 reads 3.22, 2.82, 3.25 uVrms at −50, 0 and +50 mV at tt (3.30, 2.83, 3.24 on commit e63c88a) and 3.65, 3.21, 3.67 uVrms at ss_hot (3.81, 3.22, 3.66 on e63c88a), with the bias-electrode points at 2.82 and 3.21 (2.83 and 3.22 before). The supply bench reads 46.0 uA at tt (45.4 before, on commit e63c88a).

## Revision: supply rejection of the stack

The aim was a stack whose bias lines follow vdd at 1.00 (vtail, vb1, vcp, vbl) or not at all (vcn), on a tail set current that does not move with vdd. Supply figures are from `signoff sim tools/characterise.toml psrr_paths --corner C` with the deck of commit b5fdbb9, in which "stack" is Gm1 and the replica's bias lines rippled together while the well bias sits on a pin of its own. Noise figures are from `signoff sim signoff/preamp.toml noise --corner C`. All are schematic blocks with the extracted Gm1. Each attempt ran on an uncommitted copy of branch stack and none is in the design. Without them the stack passes −75.3, +0.13 and +78.4 mV/V at −50, 0 and +50 mV at tt, and −85.0, −0.33 and +87.4 mV/V at ss_cold.

| attempt | change | stack at −50, 0, +50 mV | other figures | outcome |
|---|---|---|---|---|
| 1 | tail diode as the pMOS side of a VGS/R cell: a strong-inversion sense device (4 × 14/35 um) holds 0.34 V across 185 kOhm of rppd under a 20/10 um set device, fed by a diode/3 copy, with a start-up like the reference's | tt −47.9, −0.50, +50.0 mV/V. ss_cold −89.0, −0.23, +91.2 mV/V | set current 0.32 to 0.39 %/V and vtail 0.9998 of vdd in a cell deck at the four corners. Noise 3.99 uVrms at ss_hot and 3.55 uVrms at tt, both at −50 mV (today 3.81 and 3.30). Gain 41.85 dB at tt | not kept |
| 2 | reference with an nMOS cascode on the source device and a pMOS cascode on the mirror, each on a gate of its own at a quarter of a unit current, R retuned to 136 kOhm | tt −75.3, +0.13, +78.4 mV/V, the bias share −1.07, −0.54, −0.09 mV/V (today −1.06, −0.53, −0.08) | vbn drift from 5.4 to 0.30 mV/V and vdd − vbp from 5.0 to 0.25 mV/V at tt, levels within 1.2 mV and current within 1.8% of today at every corner (reference deck). bias_op 0.501 uA, startup 24.6 us, bias_dip 33.8 us at tt. The whole moved by less than 0.01 mV/V | not kept |

What failed, with its cause:

- Attempt 1 broke the noise budget. Its positive loop (tail diode, copy, sense device, set device) has a gain near 0.3 with a strong-inversion sense device, so it raised the tail diode's own share from 0.87 to 1.18 uVrms at ss_hot and −50 mV and added 0.66 uVrms from the copy. The set resistor carries 0.34 V in place of 0.82 V, which doubled its share to 0.40 uVrms. A weak-inversion sense device lowers the loop gain, but its VGS falls with temperature and at ff. In the cell deck it left the set current at ff_hot at 0.60 of its tt value, where today's rises to 1.27.
- Attempt 1 also moved the tail over corners. A VGS/R current is nearly flat, while (vdd − VSG)/R falls by about 20% at ss_cold and ss_hot, so the tail diode at ss_cold ran at 1.83 uA against today's 1.54 uA (cell deck). Its VSD shrank and the driver's share at ss_cold rose from 41 to 63 mV/V, which is why the stack at ss_cold got worse.
- An earlier cell that stacked two diodes under the set device, with a cascode on it, gave 4.27 uVrms at ss_hot and −50 mV (the copy alone 1.55 uVrms), because its strong-inversion diodes at 0.2 uA turned the copy's noise into about three times as much set current (by hand). Its psrr_paths run found no operating point, so it has no supply figures.
- Attempt 2 left the bias share as it was. In the split, vbp follows the bias pin at 1.00 as it must, and the share is the response of Gm2, Gmf and the driver to that, which a steadier reference does not change. The reference's own drift reached the whole by less than 0.01 mV/V, so the extra 0.25 uA (by hand) and thirteen devices bought nothing and were taken out.
- The lines vb1, vcp and vcn were not attempted in a run. The vb1 line's noise comes mostly from its two rppd resistors (0.17 and 0.16 uVrms at ss_hot and −50 mV), and by hand a transistor sink has about ten times the noise power of that sink resistor. The kit's nMOS has a gds/ID of 0.18 to 0.40 /V at L = 20 um (gm/ID tables), so a sink needs a cascode, and at ss_cold vcp sits at 0.27 V, which leaves a cascoded sink in weak inversion about 0.07 V of margin. With ideal currents in every line the stack still passes −64.2 and +69.8 mV/V at tt (analysis of noise and CMRR at electrode offset, "Stack and well on pins of their own").

The stack row stays open. Its best figure is −47.9 and +50.0 mV/V at tt from attempt 1, which the noise budget does not allow. The target of 0.5 mV/V cannot be reached by the bias lines alone in this split, because the input common mode and the wells of the asymmetric pairs are held by other pins.

### Attempt 3: every line on a supply-independent current

Commit 8fdebc6 puts the tail diode on the self-biased sink of attempt 1, feeds the vcn stack and a vb1 reference from degenerated copies of the tail diode, and hangs vbl, vb1 and vcp as diodes from vdd on nMOS copies (analysis of noise and CMRR at electrode offset, "Lines on supply-independent currents"). All figures are schematic blocks with the extracted Gm1 on that commit, against the same bench on commit 4ba0afd.

- `psrr` (`signoff sim tools/characterise.toml psrr --corner C`) reads 61.6 to 78.4 dB at ±50 mV and 72.5 to 75.7 dB at zero offset at 50 Hz over the four corners, against 35.6 to 60.4 dB before. At 1 kHz it reads 48.0 to 52.3 dB at ±50 mV, so the row stays open.
- Noise at ss_hot reads 3.80, 3.18 and 3.78 uVrms at −50, 0 and +50 mV (3.68, 3.22 and 3.71 before), and 3.42, 2.83 and 3.42 uVrms at tt. Supply current at tt is 49.16 uA (48.20 before).

What failed, with its cause:

- The 1 kHz figures at offset are held by the driver, not by the stack. Its loop gain near 1 kHz is about 13 with the body's 200 pF (by hand from the 12.5 kHz crossover), so the input common mode follows vdd to only 5.7% of the ripple, and the intrinsic CMRR at offset (49 mV/V at the input per volt of common mode) turns that into 2.4 to 2.7 mV/V. A scratch deck written by hand and not committed, with the committed replica and an ideal source in place of the driver, reads 63.5, 74.7 and 71.6 dB at 1 kHz at tt.
- A first version copied the small boost device (4/18 um) into the vb1 sink. Its flicker reached the input through vb1, and the noise bench read 3.95 uVrms at ss_hot and +50 mV and 3.61 at tt (work-tree runs). vb1 now has a feed and a 24/70 um reference diode of its own.
- With the first drops (vdd − 0.34 V for the asymmetric pairs, vdd − 0.38 V for the cascodes), gout1_high at ss_hot read 162 nS in `gm1_block` (work-tree run), because at 1.14 V the cascode sources sat 34 mV lower than before. The drops are now 10% smaller and it reads 58.2 nS, against 59.9 nS on commit 4ba0afd. Both miss the limit of 34.5 nS, as in the crossings of `doc/crossings.md`. gout1_low and gout1_high read 5.0 and 5.4 nS at tt (2.8 and 6.0 before) and 8.4 and 6.7 nS at ff_hot (12.4 and 19.6 before). The input pair at tt and −50 mV now keeps 142 mV of VSD (195 mV before), and `offset` reads gain_change_db 0.701 dB at tt (0.673 before).
- On commit 8fdebc6, `gm1_block` at ss_cold stops with "transconductance measurement failed". Its operating point at +25 mV, solved from the zero-offset point, falls back to ngspice's transient solution, with vf at the servo's lower bound and vcp at 0.71 V. The same bench converged with the first drops (gout1_low 9.6 nS and gout1_high 14.8 nS at ss_cold, against 2.9 and 7.1 nS before), and in a scratch copy of that run with ideal sources holding the replica's lines at the same levels, the sweep fails at +27.5 mV instead and passes +25 mV. In a finer sweep of 5 to 10 mV steps, the replica of commit 4ba0afd fails the same way at −30 mV, a point that the bench does not visit. We therefore took it for a convergence fault of the block bench's null servo at these line levels, not of the replica's own loops, and the preamplifier's walked psrr points converge at every corner. The bench closed the driver's loop at DC as well as the null servo. Its inputs now sit on the driver's target through a controlled source, the driver's own loop is left open, and the bench converges at all four corners with the drop below (`signoff sim signoff/preamp.toml gm1_block --corner C` in the work tree). `.option noopiter` alone had passed ss_cold with the 0.30 V drop and failed it again with 0.26 V, so it was not kept.
- Other rows at tt move a little (same benches, commit 8fdebc6 against 4ba0afd): cmrr_db 98.04 dB at worst over 30 samples (98.74), cmrr_intrinsic 24.94 dB (25.84, missed before as well), thd_pct 0.299% (0.290%), function 41.17 dB (41.27 dB). loop (89.8 and 87.3 degrees), vcm_loop (70.2 to 80.5 degrees) and boost_loop (88.9 degrees) keep their margins, and startup reads 36.3 us as before. A scratch deck with the schematic reference and replica alone (not committed) starts the replica at tt, ss_cold and ff_hot with 2 us and 1 ms supply ramps, and the ss_cold 2 us ramp needed Gear integration at reltol 1e-4 to pass the reference's own edge.
- gout1_high at ss_hot stayed above its limit with the 0.30 V drop for the asymmetric pairs. The wells now sit below the sources of M6 to M9, so their body effect holds those sources 20 to 50 mV under b1_source, and at out = vref + 0.1 V M8 and the output cascode shared 0.24 V (work-tree operating point at ss_hot). With the drop at 0.26 V gout1_high read 13.7 nS at ss_hot, but the noise bench read 3.97 uVrms at ss_hot and −50 mV, with the driver's share up from 0.87 to 1.44 uVrms, because the squeezed input pair passes more of the driver's common-mode noise. A cascode gate 20 mV lower on top of that gave 16.6 nS, worse. The drop is now 0.28 V, which reads 26.4 nS at ss_hot (2.9 to 7.0 nS at the other corners) and 3.84 uVrms at ss_hot and −50 mV. All from `gm1_block` and `noise` at single corners in the work tree.
- vb1 follows vdd at 0.991 at tt, short of 1.00 by the gds of its single-cascode copy, and at ±50 mV its share offsets part of the floor of Gm1 itself (0.47 mV/V). The margin at −50 mV therefore rests on that partial cancellation. Over 30 mismatch samples (`psrr --samples 30`) the 50 Hz figure at −50 mV stays within 63.2 to 64.0 dB at tt and 61.3 to 62.1 dB at ss_hot, and no other corner has been sampled.

## Bias-electrode driver

- The first cut of the driver gave 35.5 dB of loop gain at 50 Hz (tt, unity at 3.9 kHz) with the body's 200 pF. Its 0.5 uA tail gave about 5.5 uS into some 240 pF, and its output sat on a plain nMOS mirror drain. Each input now has a pair of its own at 0.75 uA, and the mirror is cascoded, which gives 47.7 to 49.6 dB at every corner.
- With inp and inn on one side of a single pair, the input common mode settled 8.4 mV above the target at ±50 mV of differential offset (tt) and took 6 mV of VSD from the Gm1 tail. The shared side sums two exponentials, so it holds their log-cosh mean. With a pair for each input the odd transfers cancel at the target, and the error stays within 1.1 mV at every corner and offset.
- With the target's current sunk by vbn units, the driver's share of the noise at -50 mV was 2.1 uVrms and the reference block's 2.8 uVrms (total 4.78 uVrms, tt). Reference and sink flicker on the target reach the inputs as common mode (about 49 uVrms), and Gm1 turns it into differential noise at offset. The target current is now set by rppd and its devices are sized for flicker, which gives shares of 0.55 and 0.06 uVrms (total 3.30 uVrms, tt).
- A symmetric OTA with 2.5 to 1 mirrors reached the loop gain but drew 1.92 uA at tt against the 2 uA budget, and its mirrors added flicker. The output now sits on the sense drains, so the pairs' own current drives the body, and the driver draws 1.71 uA.
- At ss_cold the walk to the corner, started from nodesets without the driver's nodes, ended on a transient solution with vcm at 0.08 V. Nodesets taken from the tt point with the driver converge at every corner, so benches/preamp_start.inc is renewed after a change to the driver. The offset walk now refuses any point that ngspice reached by its transient fallback.
- A voltage injection alone at the body read the loop gain 1.3 to 1.5 dB high, because the Gm1 gates load that point with about 37 pF against the body's 200 pF. The loop bench adds a current injection at the same point and combines the two.
- A first target for the revised driver, a vbn copy with its gate filtered by 4 MOhm of rppd and 17 pF, raised the noise at -50 mV to 4.55 uVrms at tt (the reference block's share from 0.06 to 2.22 uVrms, the filter resistor's thermal noise 1.79 uVrms; `signoff sim signoff/preamp.toml noise --corner tt`, work-tree run on the driver branch before commit d85eadd). The filter's corner is 2.3 kHz, not the 2.4 Hz of the sizing, and a corner below 1 Hz would need gigaohms. The target current now comes from its own loop (VGS of target_sense over 270 kOhm, fed an eighth of its own current) with no vbn or vbp in the branch.
- Fed from a vbp copy instead, that loop still left the reference block's share at 0.35 uVrms and the driver's at 0.84 uVrms at tt and -50 mV (the same bench in a later work-tree run), 3.37 uVrms in all. The feed is now an eighth of the target current itself, and the target runs at 0.8 uA so that its diode's thermal noise falls.
- The rest current of the class AB output first came out at 160 to 230 nA in both devices with one floating device off, which put the loop's zero near 3 kHz and left 29 degrees of margin at tt (block bench). The two translinear loops add, so the rest current is the sum of their products over the floating pair's current, and the pMOS loop's product was eight times too large. float_p is now an eighth of its replica, which gives 86 and 102 nA at tt.
- nMOS copies at a VDS of 0.6 V against their diodes' 0.25 V ran 9% high (DIBL), which left 7 to 14 mV between the body and the target and pushed over 100 nA of direct-path imbalance into the class AB output. Every copy now sits under a vbn cascode at its diode's VDS, and the width of integrator_sink was set in simulation so that both integrating currents balance with the pairs balanced (within 5 mV at every corner in the block bench).
- With the body's capacitance absent, the loop crossed unity at 140 kHz with 49.5 degrees of margin at tt in the whole preamplifier (vcm_loop bench, work-tree run before commit d85eadd), against 76 kHz in a block bench that gave the Gm1 gates 37 pF. By the ratio of the crossovers, the gates load the loop with about 20 pF. Two lags were found: the ref gates couple the tails' common-mode swing onto the target, whose diode had no capacitance to hold it, and the mirror poles near 400 kHz. 31 pF from the target to vdd_target and 31 pF on vcm give 69.8 to 72.0 degrees at every corner (vcm_loop bench at each corner on commit d85eadd).
- Moving the tails off vbp onto a diode of the driver's own, to take the driver's path in the supply what-if below 0.3 mV/V, left the block's operating point at ss_cold on ngspice's transient fallback (vcm at 0.08 to 0.16 V) with and without nodesets from tt, for a diode fed by one vbn unit and by two in series. The change was taken back, and the driver's path stays at 1.0 to 1.8 mV/V at +-50 mV (open).

## Mains test

The mains row (mains_uvpp, at most 1000 uV p-p at the input) had three attempts, each run with `signoff sim signoff/preamp.toml mains --corner C` at every corner (schematic blocks with the extracted Gm1). Attempts 1 and 2 are work-tree runs on the driver branch before commit d85eadd, attempt 3 is commit d85eadd. The figure is the worst of the seven offset points. Before the revision the analysis gives 4.25 mV p-p at tt and 5.90 at ss_cold from an earlier commit, not rerun.

| attempt | change | tt (uV p-p) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | integrating class AB path at a 48th of the pair currents beside the direct path, rppd target as before | 268 | 375 | 560 | 196 |
| 2 | integrating currents at a sixteenth with larger devices, cint 31 pF | 214 | 270 | 428 | 199 |
| 3 | target one VSG below the Gm1 supply from its own current loop, 31 pF on the target and on vcm | 257 | 167 | 364 | 441 |

Attempt 1 met the row but raised the noise at ss_hot and +50 mV by 0.064 uVrms, through the shot noise of the small integrating currents. Attempt 2 left 49.5 degrees of loop margin with the body's capacitance absent. Attempt 3 is the design on the branch. Attempt 1 was first run at tt alone with the filtered vbn target of the driver section above (346 uV p-p), and then at every corner with the rppd target.

## Gm1 layout

- The first DRC gave 53 pSD.b errors (0.14 um of pSD gap against 0.31 um) between the row-end dummies and the units, because every kit PCell draws its own pSD. One pSD now covers each row of a well.
- The block rings broke Cnt.b, CntB.a, M1.b, V1.a and V2.a at their corners, where the contacts and vias of two sides overlapped. The sides no longer overlap, and only the left side carries Via1 to its vss trunk.
- The first LVS left vb1 and the other nets of the last asymmetric row open. The one-finger units of that row were narrower than their column, so the trunks missed their Metal2 tracks. Tracks now span the whole column, and a short unit sits in its middle.
- LVS refused the estimated wire loads (cparasitic) that the schematic of Gm1 still held. They were dropped from design/gm1.spice once the layout landed, and the extracted netlist carries the real wiring.

## Slew boost

The boost in this version is the fifth circuit tried. Four comparators see out against vref, each offset by a copy of the reference current through rppd. The trip pair of each side sets a 0.5 pF MIM memory through an sg13_hv switch and the release pair empties it, so nothing regenerates. The memory enables a current into an sg13_hv diode, and vint sees only the drain of that diode's one-unit mirror output. Figures are from single-bench runs in the work tree while designing. Edges and boost currents come from the boost_block bench (schematic Gmf and reference), the power-up and step records from the whole preamplifier with the extracted Gm1 and the other blocks schematic.

| attempt | circuit | what it reached | what failed |
|---|---|---|---|
| 1 | two degenerated-pair comparators whose tail halves switch off once tripped, so they release near half the edge | edges 0.28 to 0.37 V and releases 0.14 to 0.18 V at tt, ss_cold and ss_hot, 3.3 to 3.5 nA of boost | at ff_hot and ss_hot the transient stopped at the first trip with time steps of 1e-18 s, and the block bench's .op fell back to a transient at ss_cold |
| 2 | four comparators without hysteresis (trip and release on each side) and an OAI or AOI latch on each side, 100 fF MIM caps on the latch and comparator outputs | edges 0.267 to 0.36 V and releases 0.12 to 0.16 V at all four corners in the block bench (with `rshunt=1e15`), THD at ff_hot 0.365% against 0.359% without the boost | the whole preamplifier's .op no longer converged from the old nodesets (it did from nodesets of the idle state), and the power-up and step transients stopped 7 to 9 ms in, at the trip-low comparator's edge |
| 3 | attempt 2 with the boost sources on a bias branch of their own, away from the Gmf tail diode | none | the power-up transient stopped earlier, at 3.5 ms |
| 4 | attempt 2 with each latch replaced by a 0.5 pF MIM capacitor that the trip pair charges and the release pair empties at about 50 nA, so nothing regenerates, and later without the dumps beside the switches | edges 0.265 to 0.39 V and releases 0.11 to 0.17 V at three corners in the block bench | the block bench still stopped at one corner (tt with the dumps, ss_hot without), and the power-up transient at 7.4 to 9.5 ms. It ran through 30 ms only with the low switch taken out. Without the dumps, the off switches let 0.48 pA into vint at ff_hot (row at most 0.1 pA), and the step bench's .op fell back to a transient |
| 5 | attempt 4's memories behind sg13_hv switches, mirror outputs on vint in place of switches, stage loads and limiters on local diodes instead of vbn and vbp | edges 0.266 to 0.328 V, releases 0.116 to 0.143 V and 2.9 to 3.8 nA of boost at the four corners (boost_block in the CI run of d6275e2), power-up in 7.2 to 16.6 ms and step recovery in 3.5 to 28.3 ms (`doc/recovery/`), THD at ff_hot 0.356% against 0.359% without the boost (CI runs of d6275e2 and 3b57523) | the findings below, each mended |

What failed on the way to attempt 5, with its cause and fix:

- The reference was kicked at every comparator edge. The stage loads and memory limiters were long devices gated by vbn and vbp, and their drains swing rail to rail, so each edge coupled a fraction of a pC into the reference through their gate capacitance. They now hang on two local diodes fed by one vbn copy.
- `rshunt=1e15`, kept from attempts 2 to 4 to define the nodes between off devices, was itself what stopped the whole preamplifier's power-up at 9.7 ms. Without it the same run went through. It is in no deck now.
- The transients still stopped with "timestep too small" at a comparator edge. In the fast power-up at tt it stopped at 7.93 ms, one maximum step (200 us) after the last accepted point, so ngspice had accepted a long step across the edge. KLU in place of Sparse stopped at the same time, and in the slow ramp a larger itl4, a smaller trtol and a smaller abstol stopped at the same edge, while trapezoidal integration and a looser reltol stopped earlier. A 5 us limit made the runs go through, so `benches/pace.inc` holds the step at 2.5 us for the first 40 ms through breakpoints and leaves 200 us after. With 5 us over 60 ms, the 10 ms ramp still stopped at ff_hot (16.2 ms), and a run by hand with 2.5 us went through (16.2 ms to recover). The boost_block bench needs a 1 us limit at tt and ss_hot.
- The low trip edge reached 0.39 V at ff_hot, beyond the lowest out that Gm1 reaches there (vref − 0.354 V), so a −50 mV step never tripped the boost. The low comparators' tails were long copies of vbp, whose current grew faster with temperature than the high side's. They now copy the local pMOS diode, which carries a copy of the same vbn current as the high tails.
- With the low release at 0.135 V at ss_hot, out stopped at vref − 0.112 V after a −50 mV step, where vf is near the top of its range and the Gmf full scale (0.6 pA) moves out by about 12 mV/s. The release went from 2.9 to 2.3 Mohm.
- In a DC sweep the memory floats between its release and trip edges and settles wherever the leakages put it, so the gmf_block bench saw the boost at +0.1 V (5 nA at ff_hot). That bench now reads the Gmf full scale at ±0.09 V, inside the release edges.

## Model

- The first settling model held out at its quasi-static value (Gm1 step + GmPA shift) / Gout. At tt it gave 126 and 142 ms for a ±50 mV electrode step (model bench, work-tree run), against 4.2 and 11.0 ms from the transistors in `make step` on commit 9f563f9. By hand, while the boost slews vf, out moves at about 600 V/s and lags its quasi-static value by that rate times CL/Gout (15 us), about 10 to 20 mV. When the boost clears at 0.116 V, out is already bound for a point below vref + 0.1 V, so the transistors never wait for Gmf's own 0.6 pA to cover the last 16 mV. The model now keeps the upper pole in the settling and takes the boost's current, edge and release on each side from the boost bench. At tt it gives 4.7 and 9.7 ms (model bench, work-tree run on commit 0d976d4, model figures).
- The first model took the smaller boost current of the two sides for both. The high side delivers 6.5 nA and the low side 3.1 nA at tt (boost bench in a work-tree run of the model bench), so the model slewed toward the supply at half the high side's current.
- At ss_cold the Gmf deck of the model found no operating point with the reference on its own supply (timestep too small in the reference's diode stack). The model's block decks now start from nodesets walked from 27 C to the corner's temperature, as the preamplifier benches do. The same deck's full-scale sweep then read -8.4 nA at vref - 0.09 V in a work-tree run at ss_cold, because a sweep that starts beyond the release edge finds the boost's memories in either state. Each sweep now starts at vref and walks outward.

## Signal range: slew-boost qualification

Large signals must leave the boost alone, so in this revision the trip comparator of each side no longer sets its memory at once. While out is past the trip edge, a picoampere copy of the Gmf tail charges the memory, and a level detector on the memory enables the boost; the release comparator empties the memory at once. Figures are from single runs of `benches/boost_block.sp` in the work tree while designing (schematic Gmf and reference), unless a run is named.

| attempt | circuit | what it reached | what failed |
|---|---|---|---|
| 1 | 0.86 pA (the Gmf tail's 0.22 nA into 16 parallel units, 16 series units for each memory) into a 1 pF MIM memory through sg13_hv switches of l = 1 um; level detectors of 4.9 and 4.4 Mohm, with tails on the Gmf tail's bias line and on vbn | at tt the boost came on 0.137 s (high) and 0.160 s (low) after the trip, gave 6.48 and 3.11 nA, and stayed at 0.8 pA through an 80 ms hold past the edge | at ff_hot the low memory moved at 0.44 V/s against about 0.8 V/s at tt and had not reached its level 0.3 s into the hold (1 pA of boost). An operating point of the switch alone at ff_hot and 70 C gave 0.77 pA through the off sg13_hv pMOS (0.5/1 um, 0.11 V across it), against the 0.86 pA that charges the memory |
| 2 | four times the current (4 series units, 3.4 pA) into 4 pF, switches of l = 5 um (0.09 pA off in the same operating point), level detectors with diodes of their own and 0.5 pF on each local bias diode, levels of 3.4 and 2.5 Mohm | in one boost_block run at each corner (the bench as committed): the boost came on 0.111 to 0.255 s after the trip over the corners (0.166 s high and 0.169 s low at tt, 0.111 and 0.117 s at ff_hot, 0.255 and 0.248 s at ss_cold), gave 2.90 to 3.78 nA 0.3 s past the edge, and stayed at 1.1 pA at most through an 80 ms hold; edges 0.265 to 0.327 V, releases 0.118 to 0.145 V | with levels of 2.7 and 2.0 Mohm the boost came on 0.088 s after the trip at ff_hot, too near the 80 ms of a beat, so the levels went up by a quarter |
| 3 | attempt 2 with a follower from each level stage's output that adds up to 65 nA to the qualification current once the stage switches, so that the memory runs through its level in microseconds | none | in the boost bench at ff_hot ngspice stopped 112 ms after the trip, at the level crossing that attempt 2 passed in the same bench; the follower was taken out again, and the design stands at attempt 2 |

What failed on the way, with its cause and fix:

- A slow walk of out through a comparator's threshold stopped ngspice with "timestep too small" whenever the step limit was more than a few microseconds: at 86 ms, on the way back through the release, with a 20 us limit, and at 3.06 ms with 500 us. The design before this revision stopped at the same 3.06 ms with a 500 us limit. The edges keep their walk at 0.5 us, and the qualification runs as a second transient with ramps of 1 ms, paced at 2 us by `benches/boost_pace.inc`, and a 200 us limit through the holds.
- At a relative tolerance of 1e-4 the qualification run stopped where the memory crosses its level (236.9 ms at tt); at 1e-3 it went through. With Gear of order 2 at 1e-3 it still stopped there at tt in one of two runs, and with backward Euler (maxord=1) it went through at tt and ff_hot, so that run takes 1e-3 and backward Euler.
- A 1 us step of out stopped ngspice at ff_hot 15 us after out stepped back from the long hold, whatever the step limit (200, 50 and 20 us), while the nodes of Gmf's current division moved with the step. Out now ramps in 1 ms.
- The level detectors' tails follow their memories. With 14 copies of the Gmf tail's bias line as the high tail, the run stopped at ff_hot as the memory emptied; on the stages' local diodes, it stopped at the level crossing at ff_hot. Each detector now has its own diode pair fed by a long vbn copy, and each local diode holds 0.5 pF.
- The reference joined to Gmf found no operating point at ss_cold and ss_hot: gmin and source stepping failed, and ngspice's transient fallback left the low memory at 0.14 V and one node below vss. Either alone converged, and nodesets from the preamplifier's tt point made ss_hot worse. The bench now holds vbn and vbp with sources that its control part sets to the reference's own operating point, and then turns the reference's supply off, so that every operating point of the bench is a solution.

## Long records on the qualified boost

- `make step` at tt stopped at 170.9 ms of the run with the step up, where out has been on the rail for 0.17 s and the boost comes on, with "timestep too small" at node vdd: with the deck's Gear integration at a relative tolerance of 1e-4, and again with backward Euler at 1e-3, the two settings that carry the boost bench through the same crossing (runs of the step deck by hand on schematic blocks with the extracted Gm1, in the work tree just before commit e84eddc, whose design files are those of every later commit). The breakpoint source of the deck holds the step at 2.5 us only for the first 40 ms, which covered the boost's start before the qualification. With a second source pacing 40 to 300 ms at 10 us, added by hand to the same deck, the run with the step up at tt went through: out came back within vref ± 0.1 V 170.2 ms after the step and stayed there to 600 ms (one run, step up only, same netlists and design as above). That run took 46 minutes on the shared cores, so each record of three 600 ms runs would take hours at each corner, and `make powerup` and `make step` were not run on this design (their pages are those of commit 9f563f9).
- The rest run of the beat record drifted by +1.53 mV at out in 480 ms at tt with trapezoidal integration and a 100 us limit, 12.3% of the expected shift of the 3 mV beat against the 10% allowed. With a relative tolerance of 1e-5 it drifted by the same 1.53 mV. With a 50 us limit it drifted by -59 mV, with backward Euler at 100 us by -71 mV, and with an absolute tolerance of 1e-15 A the run had not passed 0.3 us after ten minutes (runs of the beat deck by hand in the work tree, schematic blocks with the extracted Gm1, the design of e84eddc). The record keeps trapezoidal integration at 100 us. In `make beats` on commit 7f10322 the rest runs drifted by +1.53 mV (tt), -95.1 mV (ss_cold), -38.1 mV (ss_hot) and -77.7 mV (ff_hot) at out, so no corner's beat figure is trusted (`doc/recovery/beats.md`, and `beat_record` in `signoff/pending`). The cause is not found: the drift does not follow the relative tolerance, and it changes sign and grows by a factor of 40 with the step limit or the method, which points at the integration of the femtoampere nodes of Gmf rather than at the circuit.

## Offset range with fast devices at 70 C

With fast devices at 70 C the well diode sits only 0.32 V (wcs passives) to 0.34 V (bcs) below vdd, because its VSG is small at ff, and the wcs rppd lowers the reference currents further. To cancel -50 mV the offset loop lifts vf about 0.28 V above vwell, so vf lands 40 mV under vdd with wcs passives and 51 mV under with typical ones (offset bench of the crossing run), past the end of the Miller stage's range. The Miller device leaves saturation and the integrator loses its gain. `signoff run signoff/crossing.toml` in the work tree on commit b5bfcb4 gives a lower edge of 0.115 Hz (1.14 V) and 0.118 Hz (1.26 V) with wcs passives and 0.181 Hz with typical passives at 1.26 V, and 4.16 uVrms of noise at -50 mV with wcs passives (schematic blocks with the extracted Gm1; the design files are those of commit f862ae7, which this section leaves unchanged). With typical passives at 1.14 V, a case that the configuration does not hold, one work-tree run of an uncommitted deck that joins the analyses of `benches/ac.sp` and `benches/noise.sp` and prints vf, vwell and the forward bias of the wells, run through `benches/offset_walk.py` gave 0.177 Hz and 3.956 uVrms. At the sign-off's ff_hot, with bcs passives, vf reaches 1.197 V at 1.26 V (offset bench of the sign-off run) and the edge at -50 mV is 0.274 Hz (the same uncommitted deck), and the sign-off measures the edge at zero offset only, so no row saw it.

A lower vwell is bounded at the other corners. At +50 mV vf already sits 0.31 V below the sources of M7 and M9 at ss_hot and tt. A lower vwell also lowers the sources of M6 and M8 through their body effect, which squeezes M8 and the output cascode at out = vref + 0.1 V: `gm1_block` at ss_hot reads gout1_high 26.4, 30.4, 33.7, 38.5 and 46.8 nS with the well diode at W/L 8, 6, 5, 4 and 3, against 34.5 nS (single runs with the bench's stand-in diode changed in a work tree, W/L 3 in the work-tree sign-off run of attempt 3, schematic blocks with the extracted Gm1). And the diode must keep the gm/ID of the Miller stage seen at vf, gm x Cf / (Cf + Cg), since that match cancels vbn's noise and ripple between vf and vwell. Every change below moves vwell by about the same step at every corner.

Lower edge and noise come from an uncommitted deck that joins the analyses of `benches/ac.sp` and `benches/noise.sp` and prints vf, vwell and the forward bias of the wells, run through `benches/offset_walk.py` (fast devices at 70 C, wcs passives and 1.14 V, and ss_hot), and supply rejection from `benches/psrr.sp` at ss_hot; all are single runs in a work tree on schematic blocks with the extracted Gm1, on copies of the design with the change of each row, none of them committed:

| attempt | change | f_low at -50 mV (Hz) | noise at -50 mV (uVrms) | noise at ss_hot, -50 / +50 mV (uVrms) | psrr_50hz_db at ss_hot, -50 mV | outcome |
|---|---|---|---|---|---|---|
| 1 | well diode W/L 4 (112/28 um) | 0.212 | 4.144 | 3.891 / 3.848 | 59.38 | not kept: the diode's gm/ID (13 against 16) no longer matches the Miller stage, so vbn's ripple moves vwell more than vf, and gout1_high reads 38.5 nS at ss_hot |
| 2 | well diode W/L 3 (96/32 um), its sink degenerated by 76 kOhm and four times as wide, so that it passes less of vbn | 0.231 | 4.103 | 3.860 / 3.837 | 57.10 | not kept: the two sinks no longer follow the supply alike |
| 3 | well diode W/L 3, Miller device 1700/21 um in place of 800/10 um, whose gate capacitance to vdd (about 66 pF at tt, from a one-device AC run at a VSG of 0.6 V, not committed) brings its gm at vf down to the diode's | 0.228 | 4.134 | 3.903 / 3.911 | 61.45 | not kept: in a sign-off run of the work tree gout1_high read 46.8 nS at ss_hot and boost_block stopped at tt with "timestep too small" 0.69 s into the low side's qualification; with the vb1 drop at 0.267 V gout1_high read 28.4 nS, but the noise at ss_hot rose to 3.936 / 3.913 uVrms |

In attempt 3 the Miller device's area came from a scan at ss_hot: 1500/19 um gave 60.58 dB and 3.90 / 3.88 uVrms, 1700/21 um 61.45 dB, 1900/24 um 63.01 dB with 3.94 / 3.98 uVrms, so the supply match asks for more gate than the noise allows. A diode of W/L 3.5 with 1560/19.5 um gave 61.58 dB but only 0.213 Hz at the crossing. A what-if with an ideal 0.05 V source in series with the diode's source (no new noise, gm unchanged) gave 0.225 Hz and 4.07 uVrms at the crossing, and at ss_hot 3.83 / 3.81 uVrms and 61.6 / 65.8 dB at -50 / +50 mV with vf 0.35 V below the sources at +50 mV. So even an ideal shift leaves the noise above 4 uVrms, and it still squeezes gout1_high at ss_hot.

The noise at the crossing is set by low currents rather than by the room. Against ss_hot (attempt 3, -50 mV) the difference of 1.38 uV² in the squared total comes mostly from the driver's target branch (1.15 uV², its feed, device, sense device and set resistor) and from the booster line and the vcn stack (0.63 uV²). The target's current is VGS of its sense device over 270 kOhm: 0.159 V across that resistor with fast devices at 70 C and wcs passives, against 0.209 V at ss_hot. The mirror's VDS, which the booster's VGS sets, is 183 mV there. A fourth run on top of attempt 3 raised the target current by 30% (set resistor 207 kOhm, target device and feed widened alike): 4.044 and 4.009 uVrms at -50 and +50 mV at the crossing, but the operating point at tt drew 50.7 uA from vdd against the limit of 50 uA.

What it takes: vwell has to move down with fast devices and stay where it is at ss_hot, so the well bias must compare a device's VSG with a level that does not follow the process, such as a drop across rppd. That level is 1 MOhm or more at the currents left in the budget, about 130 nV/sqrt(Hz), and it reaches the input at GmPA/Gm1, about 0.2. A follower that holds the diode's source at such a level without adding that noise needs a bias of about 2 uA (by hand, for 10 nV/sqrt(Hz) at vwell), against the 0.4 uA left under the supply limit at tt. The design stays at commit f862ae7, and the crossing's rows stand in `signoff/pending` with the figures above.
