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
     - not built yet, listed in ``signoff/pending``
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
     - ``thd_pct`` at ff_hot once the boost is built (listed in ``signoff/pending``)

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
     - The tail is regulated by a replica loop (kept, because it holds CMRR at zero offset near 84 dB). The squeeze needs about 0.2 V more for the input pair, or a cascode under it, and the stack has room for neither at 1.14 V. Still open.
     - ``cmrr_db``, worst of -50, 0 and +50 mV, listed in ``signoff/pending``
   * - S2
     - The bias electrode's own DC offset moves every device of the input stack by the same amount, and the decks had no such offset.
     - serious
     - The fixture has a DC source in the bias electrode. The gain change over ±50 mV there is a row of its own and moves 0.55 dB at worst (ss_cold), and the noise and CMRR benches include both points. CMRR falls to 53 to 66 dB with +50 mV in the bias electrode (tt, 30 samples), so the case holds for CMRR. A loop that regulates vcm from the real tail node is not built. Still open for CMRR.
     - ``gain_change_bias``, ``cmrr_db`` (listed in ``signoff/pending``)
   * - S3
     - At ±50 mV of offset the legs and unequal steering pass tail and reference noise to the output, which the noise budget did not hold.
     - serious
     - The noise bench returns the worst of -50, 0 and +50 mV. The reference's pMOS diode and mirror dominate at offset, through the tail that copies them 72 times. An RC filter on the tail's bias line that fits on the die has its corner in the kHz range and adds its own resistor noise, so it was removed. Still open.
     - ``noise_uvrms``, listed in ``signoff/pending``
   * - S4
     - No row holds the gain with the extracted Gm1 inside the whole preamplifier, so wiring resistance in the drawn core could lose gain unseen.
     - serious
     - A configuration of kind analog with the extracted Gm1 in the whole preamplifier, running the AC gain bench at every corner against 37 to 43 dB. It waits for the Gm1 layout.
     - ``extracted_core_gain`` in ``signoff/pending``
