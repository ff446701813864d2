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
last column of each table names the test or run that covers each finding, or
says that none covers it yet.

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
       most Kp/4. The divider restarts from the DTC output at hand-over.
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
     - The fine word is offset by +16 and -16 LSB on alternate cycles, the DAC
       code is delayed to match, and the integrator is clamped 16 LSB inside
       its rails.
     - RTL loop testbench checks the clamps and dither activity. Bench
       ``model`` prints the peak-to-peak TIE at each of the 64 low-bit values
       of the fine word at every corner.
   * - 5
     - Deterministic-jitter budget does not close at four cycles of latency.
     - high
     - The sign is captured on the falling edge, which brings the latency to
       about three cycles.
     - Transistor loop at tt (TIE figure).
   * - 6
     - Divider modulus races the rising-edge logic at ff, so N+1 is lost.
     - high
     - The modulus is launched on the falling reference edge one cycle ahead
       and retimed on the divider's own output edge.
     - RTL loop testbench (modulus never changes within 3 ns of a divider
       edge); divider bench; transistor loop at tt. The ff loop is not
       designed yet.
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
     - DTC block bench at tt, ss and ff. The DTC bench in signoff is not built
       yet.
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
     - 32 equal signs return the filter to gear 2 and keep band and code. The
       search restarts only on repeated count errors or a clamped integrator.
     - Logic bench cases sign_run_returns_gear_2 and supply_step_locked
       (a 1,500 ppm step while locked keeps band and code).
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
       modulator (design notes, section 5.5) and is met at every corner with
       the damped one (section 6.7).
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
     - Not covered yet. The model is not built (row ``model_agreement``
       pending).
   * - R11
     - A tuning bench with ideal supplies for the LDO, ring or bias cannot
       fail on their paths, and the pushing target was set at tt's gain.
     - medium
     - The tuning bench steps the one vdd of bias, DAC, LDO, ring and level
       shifter, and the target is set at ff.
     - Tuning bench at ff (row ``supply_pushing``).

