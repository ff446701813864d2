=====================================
kazclk design review of the plan
=====================================

1. Result
=========

The plan was reviewed twice before design work by reviewers who had no part in
it. They worked concrete cases through it by reading and calculation. The first
review found twelve faults, which were fixed in the plan. The second review
raised five cases against the fixed plan, which are entered as findings 13 to 17.
The first closed loop was then reviewed by reading its netlists, benches, logic
and notes, by a DC sweep of the tuning path against the supply and by a rerun of
the behavioural bring-up. Its findings R1 to R11 are given in section 2. The
landing of the corner benches, the logic and the model was reviewed next
(findings C1 to C5, section 3, and later C6 to C9), and the plan revised
after it once more (findings P1 to P5, section 4). Sections 3 and 4 hold the
findings that the logic, the model and the benches as built answer (C1 to C9
and P1 to P5).
The last column of each table names the test or run that covers each
finding, or says that none covers it yet.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Acquisition undamped with Kp = 2 and Ki = 1/2 fine LSB at four cycles
       of latency. From one DAC unit of error the phase orbits at 3.8 ns and
       never locks.
     - high
     - Three gears (32 and 2, 8 and 1/2, 2 and 1/64) with Ki times latency at
       most Kp/4, since replaced by five gears (finding C1). The divider
       restarts from the DTC output at hand-over.
     - RTL loop testbench, case of one DAC unit of preset error (``rtl/tb``);
       transistor loop at tt; logic bench cold-start cases and the model
       bench's cold lock and relock at every corner.
   * - 2
     - One-sided band search at DAC mid-code picks a band whose DAC range
       misses the target at ss and N.F = 18.0.
     - high
     - One more window on the neighbouring band keeps the nearer one. The
       searches step a band when the code leaves 4 to 59.
     - Logic bench cases band_boundary_below and band_boundary_above (0.2 %
       either side of the boundary of bands 10 and 11) and cold_start_18_0,
       with the tt parameters. The ss case is not run in the logic bench.
   * - 3
     - Lock detector blind to fast cycle slipping. An N.F step while locked
       keeps lock asserted for about 0.1 s.
     - high
     - Lock needs a 256-cycle divider count of 256 plus or minus 1.
     - Logic bench cases ratio_step_locked (N.F step while locked, loss by
       count, relock) and count_slip_clears_lock (two lost or extra edges
       clear lock).
   * - 4
     - Sparse dither. Low bits near 0 or 63 give lone 56.9 ps phase steps
       inside the loop bandwidth, 45 to 50 ps peak to peak.
     - high
     - The fine word is offset on alternate cycles, now by +24 and -24 LSB
       and only while its low bits lie near the unit's edges (finding C2),
       and the integrator is clamped 16 LSB inside its rails.
     - RTL loop testbench checks the clamps and dither activity. Bench
       ``model`` gives the worst 20-cycle TIE over long records at each of
       the 64 low-bit values of the fine word at every corner (row
       ``model_tie``, pending).
   * - 5
     - Deterministic-jitter budget does not close at four cycles of latency.
     - high
     - The sign is captured on the falling edge, which brings the latency to
       about three cycles.
     - Bench ``locked`` at tt, ss and ff (row ``det_jitter``).
   * - 6
     - Divider modulus races the rising-edge logic at ff, so N+1 is lost.
     - high
     - The modulus is launched on the falling reference edge one cycle ahead
       and retimed on the divider's own output edge.
     - RTL loop testbench (modulus never changes within 3 ns of a divider
       edge); divider bench; benches ``loop`` and ``locked`` at tt, ss and
       ff (rows ``lock_corners`` and ``det_jitter``).
   * - 7
     - DTC code loaded on the falling reference edge glitches the 8-to-1 mux
       while the edge is still in the chain.
     - high
     - The code is registered inside the DTC on the falling edge of its last
       coarse tap.
     - DTC bench in signoff, which swaps taps 0 and 7 every cycle for 16
       cycles with the reference running and counts the output edges
       (``tap_step_edge_errors``, 0 at tt, ss and ff).
   * - 8
     - A binary 4-bit band bank cannot cover the ring's spread over corners.
     - high
     - 15 thermometer elements in equal frequency ratios of about 11 %.
     - Ring block bench at tt, ss and ff, and the tuning bench in signoff,
       which times every band at DAC codes 4 and 59 (rows ``ring_fmin``,
       ``ring_fmax`` and ``band_overlap``).
   * - 9
     - DTC sized at the wrong corner. The starved chain is shortest at ss and
       125 C, where the beta-multiplier current is highest.
     - high
     - The DTC is sized at the short corner, and span and fine cover are held
       at every corner.
     - DTC bench in signoff at tt, ss and ff (rows ``dtc_span`` and
       ``dtc_fine_cover``).
   * - 10
     - Random-jitter budget assumed a bang-bang gain that the ring's own noise
       rules out.
     - high
     - Ring below -100 dBc/Hz at 1 MHz, VREG noise below 25 nV/rtHz, bias
       filtered near 50 kHz, DAC at least 150 uA, detector gain taken from
       its own error in the model.
     - Bench ``model`` at tt, ss and ff. It estimates the ring's noise from
       impulse sensitivity and ``.noise``, VREG noise by source and the edge
       noise of the reference buffer, DTC, detector and divider, and solves
       the bang-bang gain from the detector's own rms error, random and
       deterministic (row ``random_jitter``).
   * - 11
     - The transistor loop run did not fit its CPU budget, and presets 0.1 to
       1 % off need tens of microseconds to pull in.
     - medium
     - An open run corrects the preset fine word, the loop closes in gear 1
       from a 100 to 300 ps step, and the run is kept to about 2.5 us.
     - Loop bench, which prints its time points and CPU time.
   * - 12
     - Table slip: 44 ppm of 20 ns is 0.89 ps.
     - low
     - Corrected.
     - None needed.
   * - 13
     - The divider miscounts when it alternates 15 and 16. The fourth cell is
       bypassed but still clocked during a divide by 15, so a divide by 16
       can end after 8 ring cycles.
     - high
     - The fourth cell is held in its start-of-count state while p4 is 0.
     - Divider bench, alternating 15 and 16 (row ``div_alternation``).
   * - 14
     - Loss of lock trips on 32 equal signs after a small supply step and
       restarts the band search under a running core.
     - high
     - 32 equal signs in the last gear return the filter one gear and keep
       band and code, and each further 16 signs of the run return it one
       more gear, down to gear 1. A run that goes on for 64 signs in gear 1
       is a loss of lock, as are a count off by 2 and a clamped integrator
       (design notes 6.12).
     - Logic bench cases sign_run_returns_one_gear, supply_step_locked (a
       1,500 ppm step while locked keeps lock, band and code) and
       frequency_step_loses_lock (a 1 % step is a loss of lock and a
       search); ``rtl/tb/lock_detector_tb.sv``.
   * - 15
     - The 50 kHz bias filter cannot settle in the 3 us allowed before the
       band search. Settling to one DAC unit takes about 19 us.
     - high
     - A start-up bypass of the filter resistor, and the measured bias
       settling in the model's cold lock.
     - The model bench's start-up transient of bias, DAC and LDO at every
       corner, which sets the logic's LDO wait and the model's cold lock. The
       bypass is not built, and cold_lock is missed (pending).
   * - 16
     - Lock can be asserted while the DTC gain is untrained. At N.F = 9 +
       1/1024 the loop hides a 43 % gain error from LMS.
     - high
     - The gain is trained at start-up with a residue pattern and must settle
       before lock, and LMS freezes while the residue carries no gain
       information.
     - Logic bench cases lms_training (40 % gain error at N.F = 9 + 1/1024)
       and lock_waits_for_gain, and the planted fault that swaps the sign of
       the LMS update, which both cases catch.
   * - 17
     - Range and overlap rows use DAC codes 0 and 63, which the search
       rejects.
     - medium
     - The tuning bench computes fmin, fmax and overlap from codes 4 and 59,
       against the unchanged limits, and the search bounds its band steps.
     - Tuning bench in signoff, every band at codes 4 and 59 through bias,
       DAC, filter, LDO and the loaded ring on transistors (rows
       ``ring_fmin``, ``ring_fmax`` and ``band_overlap``).

2. Review of the first loop
===========================

The findings on the first closed loop are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - VREG follows the supply. vref was a resistor divider from vdd that the
       DAC pulled down, 0.77 V of VREG per V of supply at code 32 and tt, so a
       50 mV supply step moved the ring about 9 %.
     - high
     - vref is a current into a resistor to vss, with no path from vdd.
     - Tuning bench at tt, ss and ff (row ``supply_pushing``).
   * - R2
     - The whole transistor loop costs about 1.3 CPU s per simulated ns, so
       acquisition through the gears takes about an hour a corner.
     - high
     - The loop is run in two forms. The settling run has the ring and
       divider behavioural and fitted at the corner. The run on transistors
       alone starts in lock.
     - Bench ``loop`` (rows ``lock_typical``, ``lock_corners``) and bench
       ``locked`` (rows ``count_check``, ``sign_check``, ``ref_spur``,
       ``det_jitter``).
   * - R3
     - The divider's 15/16 alternation depended on the start state of its
       fourth cell and failed at ss from one operating point.
     - high
     - The fourth cell is forced into its start-of-count state whenever p4 is
       0.
     - Divider bench from two opposite start states at tt, ss and ff (rows
       ``div_alternation``, ``div_loop_modulus``).
   * - R4
     - Two builders of the corner header gave the same bench two operating
       points.
     - medium
     - Every block bench is a bench of the sign-off configuration. The
       project's own header and block runner are removed. The old runner
       lacked the sign-off's ngspice start-up setting ``ngbehavior=hsa``,
       which moved the DTC's tap delays by 25 to 45 ps (design notes,
       section 3.3.1).
     - ``make block``, which runs ``signoff sim``.
   * - R5
     - The whole deck's operating point took 2 to more than 25 minutes and
       sometimes never converged.
     - medium
     - Both loop benches reach their transient by a designed start and print
       the operating point's time.
     - Benches ``loop`` and ``locked`` at tt, ss and ff.
   * - R6
     - The behavioural bring-up missed one divider edge at 1.967 us.
     - medium
     - d_cosim dropped a delayed Icarus output when another output followed
       within a third of its delay. The settling run's divider is an XSPICE
       state machine (design notes, section 4.1).
     - The settling run, which fails on any divider period that differs from
       its registered modulus, and unit tests of the locked-cycle count with
       a missing and a trailing divider edge (``tests/test_settling.py``).
   * - R7
     - A plain I·R reference has no level that works at ss and ff.
     - high
     - The fixed part of vref is a flat level through a resistor ratio. The
       DAC units still scale with I·R.
     - Tuning bench at every corner, which prints the headroom at ss.
   * - R8
     - The locked run could not start in lock within its CPU budget.
     - high
     - The whole deck starts from the analog core's operating point with
       VREG preloaded, reads the ring at a still DAC code, settles VREG at
       the lock word and hands over at the closed run's step. Every corner
       starts within 1 ps of the trip point and holds 25 locked cycles
       (schematic, revisions 87a0583 and 201939b). A corner needed 61 to 64 minutes of
       one core on the machine of the earlier runs. On the machine that CI
       now runs on it takes 26 to 30 minutes with only its three corners
       running (run L12), within the plan's 35, and 38 to 40 beside the
       other benches in CI, above it (design notes, section 5.3).
     - Bench ``locked`` in CI at tt, ss and ff, which prints its start
       error, its closed run's mean frequency, its figures and its CPU
       time. ``det_jitter`` was missed at tt and ff with the double-zero
       modulator (design notes, section 5.5) and met at every corner with
       the damped one and the three-gear logic (section 6.7, and the CI of
       revision 1c0d207). In the CI run of revision eb94b5b the bench
       stopped at ff (section 5.6), and with that fixed the CI rehearsal of
       revision 9f7dbbe met it with the five-gear logic at 26.54, 19.26 and
       25.04 ps at tt, ss and ff.
   * - R9
     - The detector trips 26 to 47 ps off zero, so a window about zero fails a
       correct loop.
     - high
     - Every lock window is centred on the trip point measured at the corner
       inside the bench. The trip point is bisected in the core behind the
       DTC's own edge, because a kit buffer in its place put it 8 ps high at
       tt and gave the locked run a sign error (design notes, section 4.13).
     - Benches ``loop`` and ``locked`` at tt, ss and ff.
   * - R10
     - A free-running model cannot follow a bang-bang settling run.
     - medium
     - The model is driven by the settling run's own detector decisions,
       which the settling run writes to its run folder.
     - Bench ``loop`` at tt, ss and ff (row ``model_agreement``). Pending:
       22.39, 104.91 and 30.08 % with the five-gear logic (design notes,
       sections 4.14 and 7.6).
   * - R11
     - A tuning bench with ideal supplies for the LDO, ring or bias cannot
       fail on their paths, and the pushing target was set at tt's gain.
     - medium
     - The tuning bench steps the one vdd of bias, DAC, LDO, ring and level
       shifter, and the target is set at ff.
     - Tuning bench at ff (row ``supply_pushing``).


3. Review of the corners landing
================================

The landing of the two-run lock, the logic and model and the corner benches
was reviewed by reading the logic's filter, modulator, lock detector and
sequencer, the DAC, bias and LDO netlists, the loop benches and the pending
list, by a DC sweep of the bias, DAC and LDO against the supply at every
corner, by an open-loop estimate of the dither's TIE, and by runs of the
model on cases that its bench did not run. The findings that the logic as
built answers are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Gear 3 could not hold the error that gear 2 handed it. A balanced
       window allowed 8 of 32 signs alike, so gear 2 (Kp 8) could hand on
       2 fine LSB of frequency error, gear 3's whole proportional step. The
       integrator entered at its own mean without the proportional part,
       gear 3's Ki of 1/64 LSB a cycle needed about 64 cycles an LSB, and
       the drop to gear 2 was armed only after lock. The settling run held
       0 locked cycles at ff, and at tt and ss its outcome changed with
       small changes of the start.
     - high
     - Five gears, Kp 32, 16, 8, 4 and 2 fine LSB and Ki 112, 56, 28, 14
       and 4 in 1/64 fine LSB a cycle, with Ki times D at most Kp/4 in
       every gear for a latency D up to 4.57 cycles. A window shifts the
       gear when its sign sum lies within +-4 of 32, with three or more
       zero crossings on the sequencer's path, and the integrator enters
       each gear at the window mean of the whole fine word. A run of 32
       equal signs in the last gear drops one gear whether or not lock is
       asserted (design notes, section 6.9).
     - The filter in ``rtl/pi_filter.sv`` and its twin in
       ``kazclk/twin.py``, by the tests
       ``test_balance_is_four_of_thirty_two``,
       ``test_shift_enters_at_the_mean_of_the_whole_word``,
       ``test_drop_returns_one_gear`` and
       ``test_gain_table_is_damped_at_the_longest_latency``
       (``tests/test_twin.py``) and
       ``test_rtl_and_twin_agree_on_the_shared_case``
       (``tests/test_twin_rtl.py``); the RTL loop testbench's check of the
       entry at every shift; the lock detector testbench's drops in and out
       of lock; logic bench case sign_run_returns_one_gear; the model
       bench's printed loop latency and Ki times D margin of every gear at
       its corner (``test_gain_margins``); the settling run at tt, ss and
       ff (rows ``lock_typical`` and ``lock_corners``); the model's
       robustness sweep, ``kazclk/robust.py`` (row
       ``model_lock_failures``). In the CI rehearsal of revision 9f7dbbe
       the settling run held 153, 143 and 250 locked cycles at tt, ss and
       ff over 360 cycles, and the robustness sweep had no failure at any
       corner (design notes, section 4.14).
   * - C2
     - Two modulators. The settling run selected the double zero through a
       register bit, and the double zero overloads its one unit. The
       product's damped choice never locked through the gears on the
       transistor core, so the one acquisition on transistors was shown in
       a mode that the chip does not ship. The dither's open-loop worst
       20-cycle TIE was 0.83 to 1.04 units (about 46 to 57 ps) at 6.2 MHz
       poles.
     - high
     - One second-order modulator on the six low bits,
       v = L + floor((3 e1 - e2) / 2) with the unit on when v >= 32, drives
       one extra DAC unit on every path. The +-24 LSB alternation acts
       only near the unit's edges. The register bit DOUBLE_ZERO and the
       damped choice were removed, and every bench runs this modulator.
       The model takes the DAC's simulated level at each code.
     - ``rtl/dsm.sv``, the one modulator, and the twin's modulator (tests
       ``test_modulator_errors_stay_within_one_unit_at_every_low_bit`` and
       ``test_modulator_mean_is_the_word_less_the_floor``); the model
       bench's long low-bit sweep (``low_bit_sweep`` in ``kazclk/spur.py``,
       row ``model_tie``, at most 32 ps at every corner); the DAC's
       simulated code levels in the model (``dac_level_v`` and
       ``dac_dither_v``, tests ``test_levels_replace_the_line`` and
       ``test_level_deck_steps_every_code_and_the_dither_unit``); the
       settling run with this modulator (row ``lock_corners``). Pending:
       ``model_tie`` reads 44.59, 34.19 and 58.92 ps at tt, ss and ff
       (design notes, section 7.10).
   * - C3
     - The lock flag never rose at an integer ratio. The rule of no run of
       16 equal signs in the count window rejected ordinary tracking,
       because the modulator's wander makes such runs. At tt the model
       granted no lock within 10,000 cycles at N.F = 18.0 and delayed lock
       at ss. A standby entered during a search after a loss of lock woke
       with a half-searched band.
     - high
     - Lock is the last gear, LMS trained, a 256-cycle divider count of
       256 +-1 from the entry into the last gear, and each 64-cycle sign
       sum within +-24. Lock is lost on a run of 64 equal signs after a
       gear drop, a count off by 2 or more, or the integrator at its clamp.
       A loss clears the calibrated state.
     - ``rtl/lock_detector.sv`` with its testbench
       ``rtl/tb/lock_detector_tb.sv`` (part sum beyond 24, window restarted
       on leaving the last gear, counts off by 1 and 2, a run that drops
       each gear down to gear 1 and then goes on for 64); the twin's tests
       ``test_cold_start_locks_at_the_integer_ends`` and
       ``test_loss_of_lock_clears_the_calibration``; the shared case of
       ``tests/test_twin_rtl.py``, which ends with a standby in the search
       after a loss; logic bench cases cold_start_9_0, cold_start_18_0 and
       standby_in_search_after_loss; row ``model_lock_failures``, whose
       ratios include 9.0 and 18.0, which read 0 at tt, ss and ff in the
       CI rehearsal of revision 9f7dbbe. The first loss rule made a ring step of
       about 300 ppm in lock a loss of lock and a whole search; the gear
       ladder of design notes 6.12 rides 1,500 ppm.
   * - C4
     - The start-up sequence could not meet its rows. The bias and LDO waits
       took 15.4 us (the 2 kHz gate filter charged by 10 uA), the searches
       about 31 us, LMS training 10 us after them and the lock count 5 us
       more, 65 to 88 us against 50. Relock waited 12.8 us for the LDO's
       filter again, then the counting pass, the gears and the count, 32 to
       36 us against 20. The first plan counted 3 us for bias and LDO and no
       training.
     - high
     - A start-up boost of the DAC's gate filter and of the LDO's tail
       filter, timed by MIM windows that sit at a rail at DC (design notes
       3.5.10). Band windows of 32 cycles with the neighbour chosen on 64,
       no final 512-cycle DAC window, LMS training beside the lock count in
       the last gear, and a wake wait of its own (notes 6.13 to 6.19).
       Standby keeps the bias and the DAC's reference running (P4).
     - Bench ``startup`` with row ``vreg_start`` (VREG within half a unit
       3.28, 3.74 and 3.25 us after en_dac at tt, ss and ff) and the planted
       fault ``dac_boost_off``; rows ``cold_lock`` and ``relock`` at every
       corner from the model bench, whose start-up transient of bias, DAC
       and LDO on transistors feeds the model (cold lock 41.62, 41.62 and 38.42 us, met; relock 18.42, 22.90 and 18.42 us, pending at ss; model bench in the CI rehearsal of revision 7c49e61, design notes 6.19).
   * - C5
     - The jitter row was measured in a best-case window. The run on
       transistors alone starts within 1 ps of the trip point and 0.25 LSB
       of lock with the modulator fresh, and its 25 cycles end before the
       dither's wander builds up. It read 34.11 ps at ff, while the model's
       worst 20-cycle window at N.F = 17.25 read 51.35 ps there.
     - high
     - Row ``det_jitter`` stays the transistor run's own window. The model,
       replayed with that run's logic pins from its start state, must agree
       with it within 8 ps over the same window, and the model's worst
       window over the long low-bit sweep must be at most 32 ps.
     - Bench ``locked`` with its model replay (``kazclk/replay.py``,
       figures ``replay_tie_ps`` and ``replay_difference_ps``, tests in
       ``tests/test_replay.py``), row ``replay_difference`` (5.22, 4.49
       and 3.15 ps at tt, ss and ff beside det_jitter of 26.54, 19.26 and
       25.04 ps, CI rehearsal of revision 9f7dbbe); row ``model_tie``.
       Pending: ``model_tie`` is missed.
   * - C6
     - The analog top kept the divider output internal, so a logic joined
       by pins alone counted no divider edges and never locked.
     - high
     - Pin div_clk through a clkbuf_2 (design notes 1.10).
     - Rows ``logic_ports_joined`` and ``div_edge_count``.
   * - C7
     - DTC_STEP was never set on the chip, and a wrong step leaves
       near-integer words without lock.
     - high
     - The logic trims the step from borrowed codes (design notes 6.20).
     - Row ``frac_words_locked``; logic bench step cases.
   * - C8
     - LMS waited for gear 4, which a start gain far off never reaches near
       integer ratios, so from the reset DTC_GAIN such words found no lock.
     - high
     - Training starts where the step trim ends (design notes 6.21).
     - Row ``frac_words_locked`` from the reset gain; logic case
       ``cold_start_17_0156``.
   * - C9
     - Below the last gear the loop's pull-in decided training signs, so
       training ended far off and near-integer words found no lock.
     - high
     - Count signs only where they differ from the plain sign before;
       DTC_GAIN resets to 1900 (6.22).
     - Row ``near_integer_lock``.
   * - C10
     - Near the half the step trim barely moved; at N = 9 the reset gain
       lay far off; starts locked late or never.
     - high
     - Gain follows the trimmed step, 800 x step / N.F (6.23).
     - Row ``near_half_lock``.

4. Review of the revised plan
=============================

The plan's sections on the loop, calibration, budgets and verification were
revised after the review of section 3 and read once more, for faults that
the revision itself brought in. Each finding was checked against the plan's
own numbers, and some against a rough discrete-time sum of the last gear or
an operating point of a switch's leakage. The findings that the logic and
the model as built answer are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The three-level dither suggested for C2 fails near even codes. Its
       windows always end at an even code, so a word near one overloads the
       modulator or carries as the proportional step crosses the edge. In
       a noiseless sum 32 of 128 words exceeded 32 ps at 6.2 MHz (worst
       64 ps). It also dithers two units with seven bits, not the one unit
       with six bits that the specification asks for.
     - high
     - Not taken. The product keeps one dithered unit with the
       second-order modulator of C2. The model takes the DAC's simulated
       level at each of the 64 codes and its dither unit at that code, and
       the low-bit sweep includes the fine words 2044 to 2051 next to the
       major carry.
     - The model's DAC code levels (``dac_level_v``, ``dac_dither_v``) and
       the carry words of the low-bit sweep at every corner (row
       ``model_tie``). The sweep's losses at ss and ff came from its own
       offset law across the carry and are gone with a continuous law;
       ``model_tie`` stays pending at 44.59, 34.19 and 58.92 ps (design
       notes, sections 7.9 and 7.10).
   * - P2
     - LMS training beside the gears could grant lock with an untrained
       gain. Training periods balance every window, so the gears shift
       blind, and with the preset 5 % off the loop sits about 29 ps from its
       trip point until training ends, under a lock already asserted.
     - high
     - Training starts on the balanced window of gear 4 that shifts the
       filter to gear 5. The signs of training periods stay out of the
       filter's windows and the lock detector's part sums, and lock waits
       for the trained flag (design notes 6.16).
     - Logic bench case lock_waits_for_training_near_integer (N.F = 17 +
       1/256, DTC gain 5 % high), which fails if lock comes before training
       ends; the lock detector's testbench (lock waits for training,
       training signs skipped); row ``cold_lock``.
   * - P3
     - The relock budget did not add up. The restart leaves up to one ring
       period, so the first 64-cycle part of the count cannot meet a +-16
       bound, and a held code that 1 % of drift pushes out of 4 to 59
       forces a band step and a second DAC search at wake. At cold start a
       neighbour chosen on two 32-cycle counts could land beyond the reach
       of codes 4 to 59.
     - high
     - The phase bound is judged from the entry into the last gear. A held
       code outside 8 to 55 is re-centred at standby entry by the band gap
       and DAC slope of the cold start. The neighbour is chosen on 64-cycle
       counts of both bands (design notes 6.14 and 6.17).
     - Logic bench cases wake_held_code_low and wake_held_code_high (held
       codes 6 and 58, ring 1 % further off at wake), which relock within
       1,000 cycles; the twin's re-centring tests; the shared case of
       ``tests/test_twin_rtl.py``; row ``relock``. A cold start with one
       band step in the DAC search is not run by the model bench; the twin
       puts it near 51 us at tt (design notes 6.18), above the 48.9 us of
       the budget and the row's 50.
   * - P4
     - Holding the slow reference node through standby by a switch droops:
       a minimum switch leaks 8 to 41 pA at 125 C, and a 10 mV droop
       recovers through 3 Mohm with 75 us. The plan had also named the wrong
       node.
     - high
     - Standby turns off only the ring, the LDO and the DTC. The bias and
       the DAC's reference keep running, so nothing slow is recharged at
       wake, and the wake wait is sized from the LDO's own start (0.26 to
       0.32 us in the model bench, wait 0.64 us).
     - The sequencer's standby enables (``rtl/sequencer.sv``, bias and DAC
       on); the start-up bench's wake figures and the model bench's wake
       transient on transistors at every corner; row ``relock``. A long
       standby at 125 C is not simulated, because no node is held by a
       switch through it.
   * - P5
     - The run on transistors alone cannot be steered into the model's
       worst window. In a sum of the last gear a 1 ps change of the
       decision point changed the decisions within 1 to 13 cycles, and the
       model's and the transistor's lock words differ by several LSB.
       Halving Kp each gear with the +-8 balance rule left no room for
       ripple, and at 5 MHz poles D reaches 4.2 cycles, where the Ki times
       D rule broke.
     - high
     - The row stays the transistor run's window, with the replay
       difference and the model's worst window beside it (C5). The balance
       rule is +-4 of 32. D is measured at each corner and the gains hold
       Ki times D at most Kp/4 up to 4.57 cycles. The last gear's Ki is
       4/64 = 1/16 LSB a cycle.
     - The replay difference of bench ``locked`` (row
       ``replay_difference``); row ``model_tie``; the model bench's printed
       ``loop_latency_cycles`` and ``ki_d_margin_min_lsb`` at every corner
       (tests ``test_latency_of_a_double_real_pole`` and
       ``test_gain_margins`` in ``tests/test_model.py``); the twin's tests
       ``test_balance_is_four_of_thirty_two`` and
       ``test_gain_table_is_damped_at_the_longest_latency``; the
       robustness sweep (row ``model_lock_failures``, 0 failures at every
       corner in the CI rehearsal of revision 9f7dbbe).
