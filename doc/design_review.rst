Design review
=============

The plan was reviewed once before any design work, by reading the specification, the plan and
the locked rows, with hand calculation and the kit's model cards but no simulation. Each finding
below was fixed in the plan before the circuits were drawn up, and none of them eased a limit of
the specification. A second reading of the plan later added two more cases (S1 and S2), which we
checked by simulation. A reading of the as-built netlists, testbenches and notes, with a few
mismatch runs, added four more (A1 to A4). Enable runs with the pad held inside the window,
or just above it, added A5.

The last column says which test or run covers the finding. "Now" means it runs in CI today,
"later" means it comes with a part that is not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 0.38 V, 0 C the LVT PMOS threshold shift puts the reference inverter's own
       switching point 35 to 63 mV below VDD/2, XP never rises and both outputs stay low with
       the pad high. The mirror case at ff, 70 C lets both outputs go high with the pad low.
     - blocker
     - Comparator bins chosen for the smallest switching-point drift from a characterisation run,
       feedback PMOS sized at ss_cold and feedback NMOS at ff_hot, REF inside both hold windows
       at all 27 hysteresis points.
     - Now: hysteresis bench at all 27 points (``correct`` and width). Characterisation run
       ``make char-schmitt``, outside CI.
   * - R2
     - Aimed at 120 mV at tt, the width falls to about 52 mV at ff, 70 C, 0.38 V and rises past
       235 mV at ss, 0 C, 0.45 V, because it moves about +1 mV per mV of supply and -1 mV per
       degree.
     - blocker
     - Aim at 140 mV at tt and 60 to 235 mV at all 27 points.
     - Now: ``hysteresis_width`` at 27 points.
   * - R3
     - With OUTP taken from XP, the weak feedback inverter slews XP in tens of microseconds at
       ss_cold, far past the 2 us delay and 5 us enable limits.
     - blocker
     - Both outputs come from XN. XP closes the latch and carries no other load.
     - Now: ``delay`` and ``enable_time`` at ss_cold.
   * - R4
     - An LVT PMOS at ss_cold, 0.38 V conducts only 0.6 to 3.3 times what it leaks at ff_hot,
       0.45 V, so an always-on NOR or a fast header leaks several nA against the 5 nA limit.
     - blocker
     - NOR pull-ups hang from VDDG with an always-on NMOS clamp, so the header is the only PMOS
       standing off in power-down. The header is sized from a measured Ion over Ioff table.
       Its n-well later moved to ENB, which forward-biases it only while enabled.
     - Now: ``powerdown_current``, ``delay.vddg_droop_mv``, no extra toggles in ``function``.
       Characterisation run ``make char-header``, outside CI.
   * - R5
     - One mismatch sample whose latch never switches leaves its switching-point measures
       empty, the run is voided and ``mismatch_yield`` fails with 99 good samples.
     - major
     - The switching-point measures are in the bench's ``may_fail`` with preset values, and such
       a sample prints ``correct = 0``.
     - Now: ``tests/test_hysteresis_stuck.py`` on the stuck-latch case.
   * - R6
     - A pure exponential model over-predicts the feedback PMOS at ff_hot, which is in moderate
       inversion, and misses the upper switching point by 29 to 97 mV.
     - major
     - EKV interpolation fitted per device and corner over 0 to VDD.
     - Now: ``model_utp`` and ``model_ltp`` at every corner (worst 6.1 mV at ff_hot), and
       ``tests/test_model_fit.py`` checks the fit residual at VDD/2 and VDD on a known curve.
   * - R7
     - With ``houpad`` as a configured cell, the decks would keep simulating the schematic core
       after the core is drawn.
     - major
     - Only ``houpad_esd`` and ``houpad_core`` are configured cells, and decks probe only pins
       and core-level nets.
     - Now: ``tests/test_configuration.py`` checks that both configurations give houpad_core
       its layout, that houpad is no configured cell and that every testbench probes only
       core-level nets. The sign-off report names houpad_esd as the one cell simulated from
       its netlist.
   * - R8
     - A comparator PMOS near 0.35 um\ :sup:`2` has about 18 mV of offset sigma, and one sample
       in ten loses the lower switching point at ss_cold.
     - major
     - Comparator PMOS of at least 0.85 um\ :sup:`2`.
     - Now: ``mismatch_yield`` and ``offset_sigma``.
   * - R9
     - READY can cross the NAND threshold while VDDG is only 0.15 V at ss_cold, so both outputs
       may pulse at enable and no row would see it.
     - minor
     - Project row ``enable_glitches``, at most 0 at every corner.
     - Now: ``enable_glitches``.
   * - R10
     - At REF = 0.25 V the hold margin is about 10 mV at tt.
     - minor
     - REF is VDD/2 for every binding row, and 0.15 to 0.25 V is the stretch range.
     - Now: ``centre_tracking`` (stretch).
   * - S1
     - At ss_cold the outputs follow XN about a microsecond after a pad edge, while XP takes far
       longer to latch. If the pad returns to mid-supply 2 us after the edge, the XN-side
       feedback still holds the old state at full strength and the outputs fall back, so a
       ringing edge chatters. The slow ramps and rail-to-rail testbenches cannot see it.
     - major
     - Fixed for the case as stated, with a reduced margin. The XN edge was sped up, and with
       the earlier netlist XP settled before the outputs. Since the XP side became a copy of the XN side, XP again
       crosses mid-supply 6.6 us after a rising pad at ss_cold. The outputs still hold when the
       pad returns to VDD/2, also in 20 mismatch samples a corner, but the lower point is
       near 0.155 V for those microseconds, against 0.09 V once XP has latched (see the note
       on XP settling).
     - Now: ``inband`` testbench, project rows ``inband_hold`` (every corner, met) and
       ``inband_low_hot`` (met). The transient lower point was found with scratch runs only.
   * - S2
     - The feedback overpowers the reference inverter only while REF is inside a window as wide
       as the pad's own hysteresis. With one comparator-to-feedback ratio on both sides, the
       mismatch of the reference inverter and the supply and temperature slopes leave no margin
       at ff, 0.38 V, 70 C, where the window is narrowest, and mismatch was run only at ss_cold
       and tt.
     - major
     - Handled, and covered by a row. The first cut gave the XP side its own, much lower ratio.
       Its ``ref_hold`` failures came from the first-cut NOR overlap, from false toggles and
       an unrounded edge count in the testbench, and from READY coming up unset at ff, 0.38 V,
       70 C, and all three are fixed. To centre the window on REF the XP side is now a copy of
       the XN side, so the REF window is as wide as the pad's hysteresis, as the case says. At
       ff, 0.38 V, 70 C XP holds low until REF is 24 mV below VDD/2 (width 61.5 mV), and 100 of
       100 mismatch samples keep both states there and at ss, 0.38 V, 70 C (seed 3).
     - Now: project rows ``ref_hold`` (20 samples at ss_cold and ff_hot, 0.38 V, 70 C, met) and
       ``function_low_hot`` (met).
   * - A1
     - Nothing drove READY in power-down. Its pull-up hangs from VDDG and its only pull-down was
       gated by NREADY, which is low while disabled. The enable testbench started where gmin held
       READY at 0.27 V, above the NAND threshold. From 0 V, where leakage leaves it in silicon,
       enable took 8.18 us at ss_cold.
     - blocker
     - Fixed. READY = NOR(LOWG, NREADY), so LOWG holds it low in power-down and through the
       VDDG ramp. A wider READY pull-up and release NMOS in the biased p-well bring the release
       back to 2.81 us at ss_cold (2.44 us with READY started at VDD, 2.81 us from 0 V, scratch
       runs with ``.ic``). The testbench enables a second time after 25 us of power-down and
       judges the worse enable.
     - Now: ``enable_time``, ``enable_glitches`` and ``enable_mismatch``. The ``.ic`` runs are
       scratch runs, recorded in the note on READY in power-down.
   * - A2
     - At the skewed process files the REF hold window moves away from VDD/2. The PDK's sf file
       moves the LVT PMOS threshold by 149 mV and the NMOS by 27 mV the other way (fs the
       reverse), far beyond the 16 mV that the case assumed, so at sf and fs the latch loses a
       state or its width at 0.38 V, 70 C and at 0.45 V, 0 C.
     - major
     - Still open, listed in ``signoff/pending``. Every switching point and hold edge is a ratio
       of a PMOS of one inverter to an NMOS of the other, and sf and fs move it in opposite
       directions, so no resizing helps both. A replica bias of the Schmitt trigger's wells from
       REF mended sf in scratch runs but not fs, and would be an architecture change. sf and fs
       are outside the specification's corners.
     - Recorded run ``make char-crossings`` (note on the crossings), outside CI.
   * - A3
     - LOWG falls at about 57 % of VDDG at ss_cold, not near VDD as the comments said, so VALID
       alone guards the upper part of the VDDG ramp.
     - minor
     - Comments corrected. xng moved into the biased p-well and xpg widened to 2/0.5, which
       keeps the trip near 60 % at ss_cold and 77 % at ff_hot and lets LOWG fall 0.1 us after
       VDDG reaches 90 %.
     - Now: ``enable_mismatch`` (20 samples at ss_cold).
   * - A4
     - Twenty samples at ss_cold gave settle_us from 2.65 to 8.81 us and tpd_us from 1.44 to
       2.05 us. The slow enables were READY left low by the operating point (A1). The slow delays
       came from minimum driver devices and a weak cross-coupled NOR pull-up.
     - major
     - Fixed. A1's fix for the enable. Driver stages of 0.42 um fingers and NOR pull-ups in an
       n-well on VSS, forward biased only while enabled, for the delay. The worst of 20 samples is
       3.30 us for the enable and 1.69 us for the delay (schematic, default seed).
     - Now: project rows ``enable_mismatch`` and ``delay_mismatch`` (20 samples, ss_cold).
   * - A5
     - A pad inside the window or just above the upper point can release an unsettled latch,
       and one output pulses at enable.
     - minor
     - Datasheet claim narrowed to a pad at a rail.
     - No row. ``enable_glitches`` drives the rails only.

Later changes
-------------

Three changes came after the readings of the plan. The header's n-well is tied to ENB, the
driver NMOS, the NOR D-input pull-downs and most release-logic NMOS sit in a p-well tied to
VDDG, and the NOR pull-ups sit in an n-well tied to VSS, so all three are forward biased while
the stage is enabled and return to zero bias in power-down. The kit's MOSFET models were fitted
with reverse body bias, so these figures are an extrapolation. The vertical bipolars of the
first two wells were bounded with the kit's bipolar models (see the note on the delay at
ss_cold), and the PNP of the VSS wells is bounded by the kit's PNP scaled to their 5.6 um2 of p+
diffusion, emitter at VDD: 4.1 nA of collector current at ff_hot and 0.01 nA at tt, while
enabled only (``make char-integration``, bench pnp). The second change made the XP side a
copy of the XN side, with a stronger feedback, to centre the window on REF (see the note on the
hysteresis centre at fast, low supply and hot). It narrows the REF hold window that cases S2
and A2 are about, and the project rows ``ref_hold``, ``function_low_hot`` and
``inband_low_hot`` cover it at the specification's corners. The third made READY a NOR with
LOWG (case A1).
