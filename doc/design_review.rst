Design review
=============

Findings 1 to 18 come from the design review of the plan before circuit work, and a second reading of the revised plan added cases S1 to S4. The table keeps each finding with its failing case, its severity, the fix taken and the bench or row that covers it. Row names are those of ``signoff/preamp.toml`` and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Gate-driven asymmetric pairs on the picoampere node leak 0.1 to 1.2 pA/um² through the thin gate oxide (tt, 70 C), far above Gmf's 1 pA full scale, so Vf runs away.
     - fatal
     - The pairs are steered through their n-wells with both gates at Vb1.
     - ``function`` and ``gain_change_db`` at ff_hot, ``vint_leakage``
   * - 2
     - An sg13_lv nMOS of minimum width and 10 um length conducts 1 nA at VGS = 0 (ff, 70 C), so picoampere branches in sg13_lv do not divide.
     - fatal
     - Gmf's current-division mirrors are sg13_hv.
     - ``gmf_block`` at ff_hot, ``f_low_hz`` at ff_hot
   * - 3
     - Wells of M7 and M9 on the integrating node leak picoamperes to the substrate at 70 C, and the MOS model has no well diode, so a schematic would pass while silicon fails.
     - fatal
     - Gmf feeds a Miller integrator (sg13_hv common source with Cf from drain to gate). The integrating node holds one sg13_hv gate and Gmf's sg13_hv drains, and the stage's output Vf drives the wells.
     - ``vint_leakage`` (at most 0.1 pA at ff_hot)
   * - 4
     - With gmb/gm of 0.12 Vf would need ±0.25 to ±0.49 V to cancel ±50 mV, more than its window.
     - fatal as stated
     - The kit gives gmb/gm of 0.25 to 0.35 in weak inversion, so Vf moves about ±0.13 to ±0.16 V, and the low-impedance Vf may use 0.1 V to VDD − 0.1 V.
     - ``gain_change_db`` at every corner, Vf printed by ``offset``
   * - 5
     - A fixed 0.6 V input common mode leaves the tail 0.085 V at ss_cold and the stack out of room at ff_hot with +50 mV.
     - serious
     - vcm comes from a replica of the input device, tail and leg and biases the body through a bias electrode.
     - ``cmrr_db``, ``gain_change_db``, ``gain_change_single``, ``function``
   * - 6
     - The fixed well bias of M6 and M8 is a signal input with gain of about 0.25, and a plain diode adds microvolts of noise.
     - serious
     - The well bias is RC filtered and budgeted with the integrator at 7 nV/√Hz input-referred.
     - ``noise_uvrms``, with each block's share printed by ``noise``
   * - 7
     - The first Gm1 area of 0.010 mm² gives 4 to 5 uVrms of flicker noise.
     - serious
     - Gate areas of at least 2 × 10,000 um² for the pair and rppd at least 2 um wide, with the mirror and asymmetric pairs set by finding 16.
     - ``noise_uvrms`` at every corner, densities at 1 Hz and 1 kHz printed by ``noise``
   * - 8
     - GmPA is below the first estimate, which pulls the lower edge towards 0.2 Hz at the slow corners.
     - serious
     - GmPA taken from a kit sweep (about 29 uS) and Gmf set to about 11 pS.
     - ``f_low_hz`` at ss_cold and ss_hot
   * - 9
     - At the low end of the swing the nMOS cascode and mirror lose room, and Gout1 reaches about 11% of Gm2 with about 2% THD.
     - serious
     - Gout1 held at 3% of Gm2 at both ends of the swing, with the nMOS cascode kept in saturation there.
     - ``gout1_low``, ``gout1_high``, ``thd_pct``
   * - 10
     - After power-up or an electrode step Vf slews at about 10 mV/s, so out stays railed for tens of seconds.
     - serious
     - A slew boost in Gmf with power-up and step transients as make targets.
     - ``boost_current``, ``make powerup``, ``make step`` (``doc/recovery/``)
   * - 11
     - Two tails with the resistor between the sources would put tail noise differentially at the input (about 11 nV/√Hz).
     - rejected
     - One tail with a resistor in each leg is kept.
     - ``noise_uvrms``
   * - 12
     - The CMRR row was read as running at every corner.
     - rejected
     - A row with samples and no corners runs at the typical corner.
     - ``cmrr_db``
   * - 13
     - ngspice adds gmin across the kit's diode junctions, about 0.8 pA each, and the kit's antenna diode models 66 pA of reverse current.
     - minor
     - No diodes on the picoampere nodes, and decks that judge them set gmin to 1e-15 S.
     - ``vint_leakage``
   * - 14
     - A unity-gain sg13_hv buffer between Cf and the wells has no room at 1.14 V because of the 0.5 to 0.7 V threshold.
     - fatal
     - The Miller integrator of finding 3.
     - ``gmf_block`` at ss_cold, ``gain_change_db`` at ss_cold
   * - 15
     - At signal frequencies the Miller stage acts as a diode, so its load's noise reaches Vf as in,load/gm (about 1.45 uVrms at the input with small devices).
     - serious
     - The load and its bias line are sized for flicker or degenerated with rppd.
     - ``noise_uvrms``, the integrator's share printed by ``noise``
   * - 16
     - The mirror and asymmetric-pair areas of the first fix still give 2.1 to 2.7 uVrms of flicker.
     - serious
     - Mirror at least 2 × 15,000 um², asymmetric-pair unit at least 4,000 um².
     - ``noise_uvrms`` at every corner
   * - 17
     - With vref at 0.45 V the spare headroom cannot be placed, and 50 mV on one electrode at ss_cold leaves a 14 mV window.
     - serious
     - vref at 0.48 V for every corner, the next stage's pair checked at out = 0.60 V, offset applied to one electrode as well as split.
     - ``thd_pct``, ``gain_change_db``, ``gain_change_single``, ``gout1_low``, ``gout1_high``
   * - 18
     - A slew boost with its edge at ±0.15 V conducts hundreds of times Gmf's full scale at a 0.1 V peak, which gives about 1% THD.
     - serious
     - Edge at ±0.25 V or more, set from vref by the reference current, with gain ahead of the boost device.
     - ``boost_edge``, ``thd_pct`` at ff_hot

Second reading of the revised plan
----------------------------------

The four cases below were found by reading the plan. S1 to S3 were then checked by the shortest simulation that shows each, on the Gm1 block and on the whole preamplifier at tt. S4 needs a drawn Gm1 and was not simulated. All figures of S1 to S3 come from the schematic: those of the whole preamplifier from the sign-off run that the README names, the others from Gm1 block benches at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ±50 mV of differential offset the common mode reaches the output. Simulation showed that the tail is not the main path: with an ideal tail the figure stays near 30 dB, because the input device on the high-current side is squeezed to its saturation voltage and its output conductance turns common mode into output current.
     - serious
     - The bias electrode is now driven from the input common mode (finding 19 below), so the common mode that reaches Gm1 is cut by the loop gain, and the intrinsic figure is printed beside the row. The squeeze itself is not removed, because the stack has no room for it at 1.14 V (``doc/analysis.md``).
     - ``cmrr_db``, worst of -50, 0 and +50 mV and ±50 mV in the bias electrode, with ``cmrr_intrinsic_db`` printed
   * - S2
     - The bias electrode's own DC offset moves every device of the input stack by the same amount, and the decks had no such offset.
     - serious
     - The fixture has a DC source in the bias electrode. The driven bias electrode cancels it at DC, and the gain change over ±50 mV there is a row of its own. The noise and CMRR benches include both points.
     - ``gain_change_bias``, ``cmrr_db``, ``noise_uvrms``
   * - S3
     - At ±50 mV of offset the legs and unequal steering pass tail and reference noise to the output, which the noise budget did not hold.
     - serious
     - The noise bench returns the worst of -50, 0 and +50 mV. The tail now copies a diode whose current is set by rppd alone, and every bias line into Gm1 takes its current from rppd, so no reference noise reaches them (``doc/analysis.md``).
     - ``noise_uvrms`` at every corner and offset
   * - S4
     - No row holds the gain with the extracted Gm1 inside the whole preamplifier, so wiring resistance in the drawn core could lose gain unseen.
     - serious
     - ``signoff/gm1.toml`` (kind analog) runs the AC gain bench with the extracted Gm1 in the whole preamplifier at every corner, and ``signoff/preamp.toml`` simulates the extracted Gm1 in every bench.
     - ``gain_db`` in ``signoff/gm1.toml``, every row of ``signoff/preamp.toml``

Review of the third revision
----------------------------

Findings 19 to 23 come from one reading of the revised plan after the first cut, made by hand from the kit's model cards, the netlists and the first cut's operating points. The table gives the fix taken in the design and the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 19
     - vb1 and vcp taken from the tail node: at -50 mV the wells of each asymmetric pair sit about 0.2 V apart, so their slope factors differ and a common-mode step re-steers the pair (about 3 uS of common-mode transconductance against 0.1 uS for 60 dB).
     - fatal
     - vb1, vcp, vcn and the wells stay ground-referred. The bias electrode is driven from the input common mode (``design/vcm_driver.spice``), and the intrinsic CMRR is printed beside the row.
     - ``cmrr_db`` over 30 samples at every offset, ``cmrr_intrinsic_db``, ``vcm_loop_pm_deg``, ``vcm_gain_50hz_db``
   * - 20
     - A tail set current filtered below 1 Hz by a pseudo-resistor into thin-oxide gates: at ff_hot the gates leak 4 to 500 pA and the filter's corner and DC drop move out of place.
     - fatal for that option
     - No sub-hertz filter is used. An sg13_hv tail behind a pseudo-resistor was tried and lost its operating point at ss_cold (``doc/failures.md``). The tail is a plain sg13_lv device copying a diode whose current is set by rppd alone, and the regulation loop is gone.
     - ``noise_uvrms`` at every corner and offset
   * - 21
     - Headroom at 1.14 V, ss_cold: with the bias electrode's offset, the lift of the high-side pair source and 4 UT of margin the stack needs about 0.69 V above out, and the next stage's ideal tail hid its own room.
     - serious
     - The driven bias electrode takes the bias electrode's offset out of the stack, the legs drop 0.05 V, vref is 0.45 V for every corner, and the next stage has a transistor tail. The stack still cannot give every element its margin at ss_cold (``doc/analysis.md``), so the input device's VSD is printed at each offset.
     - ``gain_change_single``, ``cmrr_db``, ``noise_uvrms``, ``gout1_low``, ``gout1_high``; ``pair_vsd_p_mv`` and ``pair_vsd_n_mv`` printed by ``offset``
   * - 22
     - The noise budget did not match the measured shares: the well-bias divider, the booster and vcn lines at low mirror VDS, and the legs at 0.08 V.
     - serious
     - Legs at 0.05 V, well bias at 3 uA, the vcn branch and the booster load set by rppd so that no reference noise reaches them. The mirror keeps 0.20 V at ff_hot, not 0.24 V, because a longer booster pushed the output cascode out of saturation at ss_cold (``doc/failures.md``).
     - ``noise_uvrms`` with each group's share, ``mirror_vds_mv`` printed by ``offset``
   * - 23
     - The supply current with the revision's additions nears the 50 uA limit, and a cold .op of the whole preamplifier does not converge away from zero offset even without the reference's zero-current state.
     - minor
     - The tail current and the supply current are printed at every corner by ``offset``. The reference has a static start-up (an always-on weak pull-down), and only the reference block is claimed to find its operating point by a plain .op; the preamplifier keeps its offset walk.
     - ``supply_current_ua``, ``bias_op_current``, ``bias_op_drift``, ``bias_dip``

Reading of the revision
-----------------------

The revision was then read once more, by hand and with small ngspice runs of the reader's own on the netlists as they stood while the driver was still being redesigned. Cases R1 and R2 describe that state. The reader's runs used the project's decks and the kit models; the numbers marked as hand calculation in the reader's notes are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tt, -50 mV split: 5.34 uVrms against 4.0, because the driver's common-mode target took its current from vbn units, so the reference's noise and the sinks' flicker became input common mode that Gm1 turns into differential noise at offset.
     - fatal
     - The target current is set by rppd and its replica and the driver's pairs and mirror have gate area for flicker (``doc/failures.md``, bias-electrode driver).
     - ``noise_uvrms`` at every corner and offset, with the driver's share printed by ``noise``
   * - R2
     - tt, zero offset: the Gm1 tail had 0.086 V of VSD against a VDSsat of 0.12 V, so it was a resistor of about 87 uS and the input common mode moved its current.
     - serious
     - Partly fixed. The tail was widened to gm/ID 20 (VDSsat 0.108 V at ss_cold), but the stack gives it only 0.078 V at ss_cold, because the room went to the input device, whose squeeze decides the noise at offset (``doc/analysis.md``). The intrinsic CMRR is 27 dB at ±50 mV as a result, and the row with the loop holds.
     - ``tail_vsd_mv`` printed by ``offset``, ``cmrr_db``, ``cmrr_intrinsic`` (stretch, printed)
   * - R3
     - tt, zero offset, 50 to 150 Hz: out/vdd is 13.9 V/V against a differential gain of 125, so supply ripple appears at the input at 0.11 V/V. The well-bias divider follows 0.73 of vdd while vf follows about 0.13, so the two wells of each asymmetric pair move apart with the supply.
     - serious
     - Fixed later, with the supply and mains revision below: both wells now follow vdd, and so do the lines of the stack (cases P1 to P7 and M1).
     - ``psrr_50hz_db``, ``psrr_1khz_db``
   * - R4
     - ss_cold: every stepping method failed, ngspice took the end of a transient as the operating point, and the offset walk reported figures from it.
     - serious
     - ``benches/offset_walk.py`` fails a point whose operating point fell back to a transient, and the start nodesets are renewed from the current netlists.
     - ``tests/test_offset_walk.py`` (a fake ngspice that reports the fallback must make the walk fail)
   * - R5
     - Mirror VDS 0.2265 V at tt and 0.223 V on the input side at ss, 5 C, below the plan's 0.24 V.
     - minor
     - Not changed, because a longer booster that lifted it pushed the output cascode out of saturation at ss_cold (``doc/failures.md``). The booster and vcn lines were made quiet instead, so the low VDS costs less noise.
     - ``mirror_vds_mv`` printed by ``offset``, ``noise_uvrms`` at ff_hot
   * - R6
     - The well-bias divider gives 0.67 to 0.71 uVrms against its budget line of 0.5.
     - minor
     - Kept at 3 uA, because 10 uA does not fit the supply budget and 1 nF does not fit the area. The noise row holds with it.
     - ``noise_uvrms`` with the well group's share
   * - R7
     - The netlist headers named an sg13_hv tail and a filtered tail gate that were gone, and the documents gave vref as 0.44, 0.45 and 0.48 V.
     - minor
     - Headers corrected; vref is 0.45 V in the fixture, the Gm1 block bench and the documents.
     - ``benches/fixture.inc``, ``benches/gm1_block.sp``
   * - R8
     - Suspicion that the bias-electrode loop is unstable with dry electrodes: at tt it crosses unity at 13 kHz with 88 degrees for 51 kOhm with 47 nF, 1 MOhm with 10 nF and 10 MOhm with 1 nF.
     - rejected
     - None needed.
     - ``vcm_loop_pm_deg`` and ``vcm_gain_50hz_db`` at every corner for the three electrodes

Reading of the plan for supply and mains rejection
--------------------------------------------------

Cases P1 to P12 come from one reading of the plan in ``doc/analysis.md`` (sections on supply rejection and the mains test), made from the netlists and from the operating points and Miller-stage figures of the runs of ``make characterise`` and ``make model-records``. No simulation was made for the reading, so every figure below is a hand estimate from those records. The fix column gives what the reading proposed, and the last column what was built and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix proposed
     - covered by
   * - P1
     - The well path depends on the offset. vf's in-band supply coefficient is about 1 / (1 + beta A) of the Miller stage, with A set by the drop across its rppd load. That drop is 22 to 80 mV at -50 mV, about 0.32 V at zero and 0.56 to 0.58 V at +50 mV over the corners, which gives a coefficient of 0.42 to 0.71, 0.13 to 0.15 and 0.08 to 0.09. A fixed replica matched at zero offset leaves 0.05 to 0.10 V/V at the input at -50 mV (20 to 26 dB), worse than the divider today. The divider's 0.73 nearly meets vf at -50 mV, which is why -50 mV reads best now, so the share that the analysis gave the tail is overstated.
     - blocking
     - Make vf's in-band coefficient independent of the offset, for example with a constant-current Miller load (a cascoded pMOS with rppd degeneration, its gate a fixed drop below vdd). This takes 0.1 to 0.15 V from the top of vf's range, so vwell must come down and the +50 mV side and the well noise must be checked again.
     - Built as proposed in spirit: the Miller stage is an sg13_hv pMOS common source from vdd on a degenerated, cascoded sink, so vf's supply coefficient no longer follows the offset. ``psrr_50hz_db`` and ``psrr_1khz_db`` at every offset point; vf − vwell by corner in ``doc/analysis.md``
   * - P2
     - A diode-connected sg13_hv replica at the Miller stage's current density sits at vint (0.43 to 0.59 V), not at vf_null (0.83 to 0.92 V). Any extra drop or density changes its coefficient, and even at the same density and drop it lacks the capacitive division by Cf, so it reads 0.113 to 0.134 against vf's 0.127 to 0.149, about 50 dB at zero offset.
     - blocking
     - Specify the well bias by the supply coefficient that it must have, not by its level, or drop tracking in favour of P1.
     - Built: vwell comes from an lv pMOS diode on a copy of the Miller stage's sink, sized by its supply coefficient, not by its level. ``psrr_50hz_db``, ``psrr_1khz_db``
   * - P3
     - A replica level of 0.876 V at 1.2 V reads about 0.868 V at 1.14 V, 36 mV above the divider's level, before any threshold shift. At -50 mV at ss_cold and ss_hot vf already sits 31 and 22 mV below vdd, so the offset loop would lose its null there, and gain_change_db and function would fail.
     - blocking
     - Keep the DC level of vwell near 0.73 vdd or low enough for ss_hot at -50 mV, and print the room of vf at every offset.
     - vwell sits one diode drop below vdd, and the room of vf at ±50 mV is printed by corner in ``doc/analysis.md``. ``gain_change_db``, ``gain_change_single``, ``function``
   * - P4
     - A filter capacitor split between vdd and ground holds one ratio from the layout, while the replica's coefficient moves from 0.113 to 0.134 over the corners. With its corner near 180 Hz the mismatch at 1 kHz is about 1.9 mV/V (54 dB), and a capacitor to vdd puts supply glitches straight on a signal input.
     - serious
     - Place the corner above 10 kHz and budget the noise, or give up tracking (P1).
     - No filter capacitor was built, so the case does not arise. ``psrr_1khz_db``
   * - P5
     - A replica at the Miller stage's current and area puts about 0.54 uVrms on vwell at ss_hot, below the divider's 0.71 to 0.85. At a quarter of the current and area it would put about 1.1 uVrms.
     - minor
     - Keep a full-size replica (about 8,000 um² of sg13_hv at 1.1 uA) and budget it.
     - The well diode is 3,200 um² at 2.2 uA. ``noise_uvrms``
   * - P6
     - Other supply paths at offset. The driver's target follows about 0.80 of vdd, vb1 about 0.55 and vcp about 0.40, so the input devices' VSD moves by 0.2 to 0.35 of the ripple, which the intrinsic CMRR at ±50 mV (25 to 28.7 dB) passes as 8 to 19 mV/V (34 to 42 dB). With the wells tracking each other, the common source-to-well voltage of M6 to M9 still moves by about 0.3 of the ripple (about 44 dB). The analysis also puts 0.063 to 0.081 V/V on the tail, while its own estimate of a tenth of the tail change gives 0.030.
     - blocking
     - Before choosing circuits, run a what-if AC analysis with each bias branch on a supply source of its own (tail set, target, vb1, vcp, vcn and vbl, well, Miller load, vbn and vbp), ripple on one at a time, at ±50 mV at tt and ss_cold. Then every line that places a voltage across a device of the stack must share one supply coefficient within about 2%.
     - Built: ``benches/psrr_paths.sp`` splits the supply path by block. The driver's target follows the Gm1 supply, and the replica's lines follow vdd on supply-independent currents. ``psrr_50hz_db``, ``psrr_1khz_db``
   * - P7
     - The tail's VSD is 0.078 to 0.104 V and moves by about 0.2 of the ripple, because the tail node follows the input common mode and so the target. At tt that alone gives about 2.2 uA/V, eight times what a 60 dB row allows, and tens of uA/V at ss_cold, where the tail is near triode. A plain nMOS sink for the set current gives about 0.4 of its current per volt, a third of today's 1.3.
     - serious
     - A cascoded sink, a target (and so the tail's drain) that follows vdd at 1.00, both checked in the what-if of P6.
     - Built: the tail diode sits on a cascoded, degenerated sink, and the target follows vdd. ``psrr_50hz_db`` and ``psrr_1khz_db`` at ±50 mV, ``noise_uvrms``
   * - P8
     - A VGS / R set current rises at the slow corners where today's (vdd - VSG) / R falls. By hand the tail would run about 45% higher at ss_cold and 35% lower at ff_hot. At ss_cold the legs gain about 20 mV, the tail goes deeper into triode and the gain rises toward 43 dB. The cell also has a zero-current state, needs about 90 mV of margin at 1.14 V and 0 C, and its sink adds at least the diode's own noise (0.9 to 1.3 uVrms at ss_hot and ±50 mV).
     - serious
     - A set current whose corner behaviour copies today's, with a cascode, a start-up with a row of its own and flicker area of at least the diode's 18,900 um².
     - A VGS / R cell was tried and not kept (``doc/failures.md``). The tail's set cell in the design copies the VGS of a weak-inversion sg13_hv diode, has a start-up and its own row. ``tail_startup_us`` with the planted fault ``tail_inject``, ``noise_uvrms``, ``gain_db`` at every corner
   * - P9
     - In the mains test the 200 pF goes to the generator, an AC ground, so the loop still sees 200 or 400 pF. With the body's capacitance truly absent only the Gm1 gates load it (about 37 pF), and the crossover moves from 13 kHz to about 80 kHz. A second integrator with a current output makes the loop conditionally stable, and a class A bias from the reference falls about 21% at ss_cold.
     - serious
     - Phase-margin rows at 37, 200 and 400 pF for the three electrodes at every corner, power-up and electrode-step transients with the new driver at every corner, the 10-period mains transient at ss_cold and ff_hot, and class AB or a class A bias of at least three times 0.89 uA at ss_cold.
     - Built: class AB output and phase-margin rows with the body's capacitance absent, at 200 pF and at 400 pF. ``vcm_loop_pm_absent_deg``, ``vcm_loop_pm_deg``, ``vcm_loop_pm_400p_deg``, ``make mains`` (the transient at ss_cold, ``doc/mains.md``). Power-up and electrode steps with the new driver: ``make powerup`` and ``make step``
   * - P10
     - The supply current is 45.4 uA at tt, which leaves 4.6 uA. The plan's additions come to about 47.7 uA with a class A output at three times the generator's peak, and 48.6 uA at four times.
     - minor
     - A current table for each added item.
     - ``supply_current_ua``
   * - P11
     - The planned rows cover -50, 0 and +50 mV of split offset only, while noise and CMRR also cover the offset on one electrode and ±50 mV in the bias electrode.
     - minor
     - Add those points to the supply and mains benches.
     - Built: the psrr and mains benches run the split offset, the offset on one electrode and the offset in the bias electrode. ``psrr_50hz_db``, ``psrr_1khz_db``, ``mains_uvpp``
   * - P12
     - Three suspicions: that vwell must equal vf at zero offset by design (the loop enforces it, vf - vwell is -3.9 to +1.9 mV), that the supply reaches out through vbn and vbp in Gm2 and Gmf (about 90 dB for Gm2, microvolts per volt for Gmf), and that the next stage is a path (it has a supply of its own in the fixture).
     - rejected
     - None needed.
     - none

Supply and mains rejection at electrode offset
----------------------------------------------

Cases M1 to M3 were found on commit 8a4c207 with decks of the same kind as ``benches/``, run one bench at a time with ``signoff sim`` (schematic blocks with the extracted Gm1). Their figures are those reported for that commit and were not rerun here. The fixes are described in ``doc/analysis.md`` and the attempts in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Supply rejection, vdd driven for AC in the fixture and out referred to the input: 18.9 to 20.0 dB at zero offset over the corners, the same at 50 Hz and 1 kHz, and 27 to 44 dB at -50 mV. vwell followed 0.73 of vdd from its divider while vf followed about 0.13, and at offset the tail copied a diode whose current was (vdd - VSG) / R.
     - serious
     - Three recorded attempts. The wells follow vdd together (pMOS Miller stage and an lv pMOS well diode in the Gmf block), the driver's target hangs one VSG below the Gm1 supply, and every line of the replica runs on a supply-independent current, with the tail diode on a cascoded, degenerated sink. At 1 kHz and ±50 mV the input common mode still follows vdd through the driver's finite loop gain, and the row stays in ``signoff/pending``.
     - ``psrr_50hz_db`` and ``psrr_1khz_db`` at the seven offset points of the noise bench, every corner; ``benches/psrr_paths.sp`` by block
   * - M2
     - Mains test at offset (10 V rms at 50 Hz through 200 pF to the floating body, 51 kOhm with 47 nF in one input lead and in the bias electrode): 4.25 mV p-p at the input at -50 mV at tt and up to 5.90 mV p-p over the corners, against 1 mV p-p. The bias-electrode loop had 48 dB of gain at 50 Hz, and the intrinsic CMRR at offset of 27 dB passed the common mode that it left.
     - serious
     - The driver gained an integrating path beside its direct one and a class AB output, which raises the loop gain at 50 Hz without moving the crossover and carries the generator's current.
     - ``mains_uvpp`` at seven offset points, every corner; ``vcm_gain_50hz_db``; ``vcm_loop_pm_deg``, ``vcm_loop_pm_absent_deg``, ``vcm_loop_pm_400p_deg``; ``make mains`` (``doc/mains.md``)
   * - M3
     - The cmrr bench stopped in all 30 samples at ff_hot with +50 mV in the bias electrode: with the loop opened, its own guard found 0.987 of the common mode at the inputs against 0.99, so the intrinsic CMRR could not be printed beyond tt.
     - minor
     - With the loop opened the driver's output is held at AC ground as well, so it no longer couples back to the inputs through the driver's own capacitance.
     - ``cmrr_db`` and ``cmrr_intrinsic`` (stretch, printed) over 30 samples at tt in the sign-off run, and the cmrr bench of ``make characterise`` at every corner (``doc/characterisation.csv``)
   * - M4
     - Found in the model records on commit 0e9ecc1, after the revision: at ff_hot and -50 mV of split offset, vf sits at 1.197 V with vdd at 1.26 V (offset bench of the sign-off run of 0e9ecc1), where gmf_block puts the upper end of the Miller stage's range (gain 3) at 1.197 V. At -55 mV the model's Gm1 deck cannot null the output current with vf inside that range. Every row still holds at -50 mV on the nominal devices, but no run has checked it under mismatch.
     - serious
     - None yet. The offset loop has no margin past the specification's -50 mV at ff_hot. Lowering vf's level there (the asymmetric pairs' drop or the well bias) is a change to Gm1's lines and belongs with the signal range.
     - ``gain_change_db`` and the offset bench at ±50 mV, every corner; the gain record of ``make model-records`` (``doc/model/README.md``)

Signal range and edges under mismatch
-------------------------------------

Cases S1 to S5 were found on commit 8a4c207 with decks of the same kind as ``benches/``, run one bench at a time with ``signoff sim`` (schematic blocks with the extracted Gm1). Their figures are those reported for that commit and were not rerun here. The attempts are in ``doc/failures.md`` and the plan in ``doc/analysis.md`` (section on the signal range).

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Large signals set the slew boost. The thd deck at 600 Hz and zero offset gave 0.25 to 0.45% THD at 2 mVpp over the corners, 5.3 to 8.6% at 4 mVpp, 39% at tt and 12% at ss_hot at 5 mVpp, and at 10 mVpp ngspice stopped at tt. About 2.4 mV peak at the input takes out past the boost's edge (0.266 V at tt), so an R wave or an EMG burst would set the boost and kick vf.
     - serious
     - The trip comparator no longer sets the boost: while out stays past the edge a 3.4 pA copy of the Gmf tail charges a 4 pF memory, and the boost comes on only when a level detector sees the memory at its level, after about 0.1 to 0.25 s over the corners. The release empties the memory at once.
     - ``boost_held_80ms`` (out held 80 ms past its edge leaves the boost off), ``boost_current`` (held 0.3 s, it is on), ``boost_edge`` and ``boost_release``; THD at 2, 4 and 5 mVpp as figures of our own (thd_2mvpp, thd_4mvpp, thd_5mvpp); ``make beats``, ``make powerup`` and ``make step`` (``doc/recovery/``)
   * - S2
     - Lower edge under mismatch at ss_hot: 30 samples gave f_low from 0.192 to 0.233 Hz (sigma 0.0097 Hz), 4 below the 0.2 Hz limit, with the nominal 0.217 Hz 1.8 sigma above it.
     - serious
     - None in this revision: the supply and mains revision had already moved the lower edge at ss_hot to 0.296 Hz nominal. Over 30 samples at ss_hot f_low has a mean of 0.292 Hz and a sigma of 0.0145 Hz (mean less three sigma 0.248 Hz), and at ff_hot a mean of 0.418 Hz and a sigma of 0.0214 Hz (mean plus three sigma 0.483 Hz, against 1 Hz), from the sign-off run of 4a18624 (schematic blocks with the extracted Gm1).
     - ``f_low_mismatch`` and ``f_high_mismatch``, 30 samples at ss_hot and ff_hot, three sigma inside the limits of ``f_low_hz`` and ``f_high_hz``
   * - S3
     - The boost bench's operating point came only from ngspice's transient fallback, so its memories started in no defined state.
     - minor
     - Nodesets put both memories empty. Joined to Gmf, the reference still found no operating point at ss_cold and ss_hot, so the bench holds vbn and vbp with sources set to the reference's own operating point and then turns the reference's supply off.
     - boost_block at every corner in the sign-off run
   * - S4
     - Long records drift: with no input at tt, out moved -42 mV in 0.2 s with Gear at a 100 us step, -12 mV with Gear at 5 us and +4 mV with trapezoidal integration at 100 us, more than a beat's baseline shift.
     - serious
     - Every long record runs a rest run of the same deck with the same method and step and prints its drift beside its figure. The beat record takes trapezoidal integration at a 100 us limit and subtracts its rest run, and its figure is not trusted when the rest run drifts by a tenth of the expected shift or more.
     - ``make powerup``, ``make step`` and ``make beats`` (``doc/recovery/``)
   * - S5
     - crossing_gout1_high (110.6 nS at fast, 70 C and 1.14 V) stays listed; at that crossing the preamplifier keeps 41.5 dB and both edges.
     - minor
     - None; Gm1 does not change in this revision.
     - ``signoff/pending``
   * - S6
     - Fast devices at 70 C, typical or wcs passives: at -50 mV vf lands 40 to 51 mV under vdd, lower edge 0.115 to 0.181 Hz, noise 4.16 uVrms.
     - serious
     - None: a lower vwell broke gout1_high or psrr_50hz_db at ss_hot.
     - ``signoff/crossing.toml``
