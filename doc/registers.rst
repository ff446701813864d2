==========================
kazclk logic registers
==========================

1. Register map
===============

The loop logic holds eighteen 16-bit registers on a 5-bit address, 0x00 to
0x11. A write takes effect on the rising reference edge with reg_we asserted.
The read data (reg_rdata) follows reg_addr without a clock. Bits not listed,
and addresses above 0x11, read as 0, and writes to read-only registers are
ignored. Every register returns to its reset value on rst_n.

The reset is released through a two-flop synchroniser on the rising
reference edge. Writes in the first two reference cycles after rst_n rises
are dropped, so the first write must come on the third rising edge or later.

The registers and their fields are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 9 8 51

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CLOSE
     - 0
     - 0
     - RW
     - Closes the loop on the manual path. Ignored while START is set.
   * - 0x0
     - START
     - 1
     - 0
     - RW
     - Runs the start-up sequencer. Clearing it returns every control to the manual path.
   * - 0x0
     - STANDBY
     - 2
     - 0
     - RW
     - Enters standby while START is set. Clearing it wakes the loop.
   * - 0x1
     - N_INTEGER
     - 4:0
     - 17
     - RW
     - Integer part N of the division ratio.
   * - 0x2
     - FRACTION
     - 15:0
     - 0x4000
     - RW
     - Fraction F, so that the ratio is N + F/65536.
   * - 0x3
     - BAND
     - 3:0
     - 8
     - RW
     - Ring band on the manual path, and the forced band.
   * - 0x4
     - PRESET
     - 11:0
     - 2048
     - RW
     - Integrator preset on the manual path, in fine LSB.
   * - 0x5
     - DTC_GAIN
     - 12:0
     - 1900
     - RW
     - DTC gain with 4 fraction bits. Used on the manual path and as the forced gain. On the sequencer's
       path LMS holds it until the step trim first runs, and a user leaves it at its reset: while the trim
       runs the gain follows the trimmed step (section 3), and LMS trains from there. The right gain,
       16 x 20 ns / (N.F x fine LSB), is about 1,090, 1,590 and 2,450 at N.F = 17.25 at ss, tt and ff (the
       model bench's DTC fits on the schematic, design notes 6.21) and about twice that at N = 9, so no
       value written from N.F alone would serve every corner (design notes 6.23).
   * - 0x6
     - DTC_STEP
     - 6:0
     - 40
     - RW
     - Fine loads per coarse DTC tap on the manual path, and the start of the
       step trim while the sequencer runs (section 3). 0 and values above 64
       act as 64, and as the trim's start values below 8 act as 8. A user
       need not write it: the trim sets the step in each closed start where
       the coarse tap lies within about 12 loads of 40, which it does not at
       passives_slow_devices_fast (pending step_trim_range).
   * - 0x7
     - DTC_OFFSET
     - 8:0
     - 32
     - RW
     - DTC code at residue FFFF on the manual path. The sequencer ignores it and
       uses round((8 STEP_USED - GAIN_USED/16)/2), which centres one ring period
       in the eight taps at any N.F.
   * - 0x8
     - ENABLES
     - 4:0
     - 0
     - RW
     - Manual enables, from bit 4 down: DTC, ring, DAC, LDO, bias.
   * - 0x9
     - GEAR_START
     - 2:0
     - 0
     - RW
     - Closing gear on the manual path. 0 closes in gear 1, and values above 5 act as 5.
   * - 0xA
     - OUT_SELECT
     - 1:0
     - 0
     - RW
     - Output divider select (out_s): divide by 1, 2, 4 or 8.
   * - 0xB
     - LDO_WAIT
     - 7:0
     - 10
     - RW
     - Cold-start wait for VREG after the DAC and LDO enables, in units of 16
       reference cycles.
   * - 0xC
     - FORCE_BAND
     - 0
     - 0
     - RW
     - Forces the band to BAND (0x3).
   * - 0xC
     - FORCE_CODE
     - 1
     - 0
     - RW
     - Forces the DAC to FORCED_CODE with no dither.
   * - 0xC
     - FORCE_GAIN
     - 2
     - 0
     - RW
     - Forces the DTC gain to DTC_GAIN (0x5) and stops LMS.
   * - 0xC
     - FORCE_GEAR
     - 3
     - 0
     - RW
     - Holds the filter in FORCED_GEAR while the loop is closed. LMS then
       trains from the first balanced window in that gear.
   * - 0xC
     - FORCED_CODE
     - 9:4
     - 32
     - RW
     - Forced DAC code.
   * - 0xC
     - FORCED_GEAR
     - 14:12
     - 5
     - RW
     - Forced gear. 0 and values above 5 act as gear 5.
   * - 0xD
     - LOCK
     - 0
     - 0
     - RO
     - Lock, also on the lock pin.
   * - 0xD
     - CAL_FAIL
     - 1
     - 0
     - RO
     - Calibration failure, also on the cal_fail pin. The loop is parked open.
   * - 0xD
     - IN_STANDBY
     - 2
     - 0
     - RO
     - The sequencer is in standby (step 11 or 12).
   * - 0xD
     - TRAINED
     - 3
     - 0
     - RO
     - LMS training has finished since LMS was last restarted.
   * - 0xD
     - BAND_USED
     - 7:4
     - 8
     - RO
     - Band on the band pins.
   * - 0xD
     - CODE_USED
     - 13:8
     - 0
     - RO
     - DAC code. While the loop is closed, the integrator rounded to a DAC code.
   * - 0xE
     - GAIN_USED
     - 12:0
     - 1900
     - RO
     - DTC gain in use.
   * - 0xF
     - LOSS_COUNT
     - 7:0
     - 0
     - RO
     - Loss-of-lock events since START was set, saturating at 255.
   * - 0xF
     - STEP
     - 12:8
     - 0
     - RO
     - Sequencer step, as listed in section 3.
   * - 0xF
     - GEAR_USED
     - 15:13
     - 0
     - RO
     - Filter gear, 1 to 5. 0 means the loop is open.
   * - 0x10
     - WAKE_WAIT
     - 7:0
     - 2
     - RW
     - Wake wait for the LDO after its enable, in units of 16 reference
       cycles.
   * - 0x11
     - STEP_USED
     - 6:0
     - 40
     - RO
     - Fine loads per coarse DTC tap in use: the trimmed step while the
       sequencer runs, DTC_STEP on the manual path.
   * - 0x11
     - STEP_TRAINED
     - 7
     - 0
     - RO
     - The step trim has ended since LMS was last restarted.

2. Manual path
==============

While START is 0 the sequencer is idle and the loop is run from registers 0x0
to 0x9 alone. The loop benches on transistors drive this path. LMS and the
step trim are frozen, the DTC gain is DTC_GAIN and the step DTC_STEP. The
forcing bits of register 0xC reset to 0 and act on both paths.

3. Sequencer steps
==================

Setting START runs the steps below in order. All lengths are in reference
cycles. A search window counts divider edges with the divider at N.F, the
fraction included, and a count equal to the window length means the ring is
on target.

The sequencer steps are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - STEP
     - Name
     - Action
   * - 0
     - Idle
     - Manual path.
   * - 1
     - Bias
     - Bias on for 128 cycles.
   * - 2
     - LDO
     - DAC and LDO on at code 32 for LDO_WAIT x 16 cycles (160 at reset).
   * - 3
     - Band search
     - Binary search from band 8 at code 32. Each bit settles 16 cycles and
       counts 32, the last bit counts 64, and a bit is kept when the count is
       below the window length.
   * - 4
     - Neighbour
     - One 16 + 64 window on the other band of the pair: the band below when
       the last band counted was fast, the band above (band 14 at band 15)
       when it was slow. The band whose count lies nearer 64 is kept, and the
       difference of the two counts is kept as the band gap.
   * - 5, 6
     - DAC search
     - Codes 16 and 48, each settled 32 cycles and counted 256.
   * - 7
     - Interpolate
     - Word = 16 + 32 (256 - c16) / (c48 - c16) codes, computed in eighths of
       a code and rounded half away from zero. The code is the word rounded to
       a whole code.
   * - 8
     - Restart
     - The DAC holds the code and the divider is held for 16 cycles while
       VREG settles. The integrator is preset to the word in fine LSB.
   * - 9
     - Track
     - Loop closed in gear 1. LMS trains as described below, and lock is set
       as section 6 describes.
   * - 10
     - Park
     - Calibration failure. Everything is on, the loop is open at the nearest
       band and code 4 or 59.
   * - 11
     - Re-centre
     - Standby entered from step 9 with the held code outside 8 to 55. The
       band moves one step towards the code and the code by
       128 x gap / (c48 - c16), rounded, which takes 21 cycles. The move is
       kept only if the new code lies within 8 to 55.
   * - 12
     - Standby
     - Ring, LDO and DTC off, bias and DAC on. Band, DAC code, DTC gain and
       the LMS training state are held.
   * - 13 to 15
     - Wake
     - LDO on for WAKE_WAIT x 16 cycles (32 at reset), one 16 + 256 count at
       the held code, and a correction of (c256 - 256) x 32 / (c48 - c16)
       codes, in eighths as in step 7, before step 8. A wake from lock keeps
       the trained gain and step, so step 8 restarts neither LMS nor the step
       trim. This needs standby to have been entered from step 9 and no write
       to N_INTEGER or FRACTION since LMS was last restarted, otherwise both
       train again.

The step trim sets the fine loads per coarse tap (STEP_USED) from the first
closed cycle of step 9, starting from DTC_STEP. Its slots borrow codes: a
borrowed code is the same linear code one tap down with the step added to
its fine load, where the load stays within 63, so it differs from its own
code by the step less the true tap. A slot waits for a code that can be
borrowed, and three and four plain codes follow borrowed ones in turn, so
that a residue that repeats every four cycles comes back plain within eight
cycles. Where a borrowed
code and a plain code of the same own tap, up to eight cycles apart, got
different signs, the borrowed code's sign votes, down when early and up when
late, and each cycle moves the step by the sign of its votes: one load in
the trim's first 128 cycles, a quarter load up to cycle 256 and a sixteenth
up to cycle 384. The step is held in six bits below the load and used
rounded. The trim then ends, or at once with F = 0, and STEP_TRAINED rises.
The signs of borrowed codes are left out of the gear and lock sums, as those
of training periods are. The trim restarts from the step it holds wherever
LMS restarts.

While the step trim runs the gain follows it. The right gain is
16 x 20 ns / (N.F x fine LSB) and the trimmed step is the coarse tap in fine
LSB, so for a coarse tap of 400 ps the gain is 800 x STEP_USED / N.F. The
logic divides 102,400 by 16 N + FRACTION[15:12], N.F in sixteenths, again
every 20 cycles, and GAIN_USED is that quotient times STEP_USED over 8,
rounded, at most 8191: 1,855 at N.F = 17.25 with a step of 40. With the
step at the coarse tap of the model bench's DTC fits on the schematic (28.0,
35.4 and 47.1 loads, 478, 413 and 357 ps) this is 1.19, 1.03 and 0.89 times
the right gain at ss, tt and ff (design notes 6.23).

LMS training starts on the edge the step trim ends, from that gain, in
whatever gear the filter is, because a start gain far off the right one
leaves a sawtooth of phase near integer ratios that keeps the gear windows
from balancing. A training period on alternate cycles moves the DTC code and
the divider edge by one ring period where the code stays inside the taps,
and the sign of a training period steers the gain; a slot whose period
would leave the taps stays for the next cycle. Below the last gear a
training sign counts only where it differs from the plain sign before it,
because there the loop's own pull-in can move the phase more than the gain
error does. Training ends after a balanced
window of coarse steps (16 LSB), a balanced window of fine steps (2 LSB) and
no earlier than 512 cycles, and the pattern then stops. From then on each
cycle whose residue has moved steps the gain by 1/8 LSB, held in three bits
below the gain. These steps start on the first balanced window of gear 4,
after a cold start and after a wake that keeps the trained gain alike.

Standby entered from another step holds the code it finds. The wake then
runs through steps 13 to 15 if the calibration holds, as it does from step 8
on or during a wake, and otherwise from step 2 through a whole search.
STANDBY cleared during step 11 takes effect when the step ends.

A ratio with N below 8, or N = 31 with a non-zero fraction, cannot be
divided and parks at band 0 and code 4, or band 15 and code 59, when the LDO
wait ends. The modulus (div_p) is held to 8 to 31 in every case.

A code outside 4 to 59 after interpolation or wake moves the band one step
towards it and repeats the DAC search from step 5. After two such steps, or
at band 0 or 15, the sequencer parks in step 10.

Codes outside 8 to 55 are moved at standby entry because 1 % of drift during
standby, about 3.5 codes, would take them outside 4 to 59 at wake and force a
band step and a second DAC search there. Each count of the band gap can be
one edge off, about 5 codes of the move, so the move can be some 10 codes
off. The wake count measures the error at the moved code and corrects it.

The lengths of a cold start from START and of a wake from STANDBY cleared,
both at the reset waits, are listed in the following table. The step trim
takes 384 cycles; the gears, LMS training and the lock count vary with the
start. The totals are those of the model bench at tt, from DTC_GAIN and
DTC_STEP at their resets (CI rehearsal of revision bb4c6ef, model with its
twin of the logic), with the ring 1 % off at wake (design notes 6.19 to
6.21).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Cold start (cycles)
     - Wake (cycles)
   * - Bias
     - 1 + 128
     - none
   * - LDO wait
     - 160
     - 1 + 32
   * - Band search and neighbour
     - 3 x 49 + 2 x 81 = 309
     - none
   * - DAC search or wake count
     - 2 x 289 = 578
     - 273
   * - Division and restart
     - 21 + 16 = 37
     - 21 + 16 = 37
   * - Sum before the close
     - 1,213
     - 343
   * - Step trim, gears, LMS training and the lock count, model bench at tt
     - 911
     - 546
   * - Total, model bench at tt
     - 2,124 (42.48 us)
     - 889 (17.78 us)

4. Loop filter
==============

The filter closes in gear 1 and sums the detector signs over windows of 32
signs. A window with at most 18 signs of 32 alike (a sign sum within +/-4)
is balanced and moves the filter one gear on. The sequencer's loop also needs
three or more changes of sign in the window, because a phase ramp through
zero balances a window with a single change. On each shift the integrator is
loaded with the mean over that window of the whole fine word, integral and
proportional parts together, in 1/64 LSB and rounded down. Over a balanced
window that mean is the lock word.

The signs of training periods are left out of the windows, their sums, their
changes of sign and their mean, so a window spans about 64 cycles while LMS
trains. A training pattern balances every window whatever the phase, and its
signs would shift the gears blind. The filter itself still takes every
sign.

The gears are listed in the following table. Ki is in fine LSB a cycle.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 18 40

   * - Gear
     - Kp (LSB)
     - Ki (LSB)
     - Ki x 4.2 / (Kp/4)
     - Use
   * - 1
     - 32
     - 112/64
     - 0.92
     - acquisition from up to one DAC unit of error
   * - 2
     - 16
     - 56/64
     - 0.92
     - settling
   * - 3
     - 8
     - 28/64
     - 0.92
     - settling
   * - 4
     - 4
     - 14/64
     - 0.92
     - settling, and the return from the last gear
   * - 5
     - 2
     - 4/64
     - 0.53
     - tracking

The gains follow three rules.

- Ki times the loop latency stays at most Kp/4 in every gear, so acquisition
  is damped. The latency from a detector decision to the ring frequency is 3
  to 4.2 cycles over the poles of 5 to 8 MHz, and the table holds the rule up
  to 4.57 cycles in gears 1 to 4 (Ki = 7 Kp/128).
- A balanced window leaves at most 4/32 of the old Kp as frequency error,
  which is a quarter of the next gear's Kp since Kp halves each gear. The
  other quarter of the half that the next gear can hold is left for the
  integrator's ripple and the dither's wander. The entry at the window mean
  of the whole word removes most of the first term.
- The last gear's Kp of 2 LSB sets the bandwidth. Its Ki of 1/16 LSB a cycle
  follows the slow wander of the dither and the supply in 16 cycles an LSB.
  In the phase-domain model at tt the worst 20-cycle TIE over the low-bit
  sweep read 47.0 ps with Ki = 1/32, 45.3 ps with 1/16 and 44.0 ps with 1/8.
  1/16 is kept, because a larger Ki also raises the limit cycle at one more
  cycle of latency.

A run of 32 equal signs in the last gear steps the filter back to gear 4,
whether or not LOCK is set, and each further 16 equal signs of the same run
step it back one more gear, down to gear 1. The filter shifts up again on
each balanced window that follows.

5. Dither modulator
===================

The fine word is split into the 6-bit DAC code and six low bits, and the
low bits dither one extra DAC unit (dac_dith) at 50 MHz through a
second-order modulator. With L the low bits of the word, possibly offset, and
e1 and e2 the last two quantiser errors, the modulator computes the
following on every rising edge.

.. code-block:: text

   v    = L + floor((3 e1 - e2) / 2)
   unit = 1 when v >= 32, else 0
   e    = v - 64 unit

Its noise transfer is (1 - z^-1)(1 - z^-1/2) and its signal transfer 1, so
the unit takes the low bits in the same cycle as the code. Both errors stay
within one unit (64) at every word, and the 11-bit error registers are
clipped at +/-1023 only to keep a word held on a rail from wrapping them.

Near a unit edge the low bits alone would leave lone pulses of the unit, each
a 57 ps step of phase. While the integrator's low bits lie within 12 of an
edge (below 12 or above 51), the word is therefore offset by +24 and -24 LSB on
alternate cycles before the split, which keeps the pulse density of the unit
away from 0 and 1 and moves the DAC code by one on alternate cycles instead.
The offset is turned off when the low bits lie 20 or more from both edges.
Between the two it keeps its last state, and it changes only after the
second cycle of a pair, so the offsets always cancel.

6. Lock and loss of lock
========================

Count windows of 256 cycles run from the entry into gear 5, beside LMS
training, and start again whenever the filter leaves gear 5 before lock. A
window passes when its count of divider edges reads 256 +/- 1 and the sign
sum of each of its 64-cycle parts lies within +/-24, with the signs of
training periods left out of the sums. Lock is set at the end of a passing
window if LMS has trained, and otherwise on the edge after the trained flag
rises, provided the last window passed and the filter has stayed in gear 5.
Lock therefore comes no earlier than 256 cycles after the entry into gear 5
and never before training ends. In ordinary tracking the model's 64-cycle
sign sums have a standard deviation of 4.1 to 4.7 and never exceeded 14 over
the low-bit sweeps, and a cycle slip gives sums near +/-64.

Lock is lost, and the sequencer adds one to LOSS_COUNT and returns to step 3,
when a 256-cycle count in lock is off by 2 or more, when a run of equal signs
that dropped the last gear goes on for 64 more signs in gear 1, or when the
integrator is at its clamp. A loss also clears the calibration, so a standby
entered during the search that follows wakes through the LDO wait and a
whole search. A run that the gears of section 4 stop keeps LOCK, band and
code. In the model a step of the ring frequency of +/-1,500 ppm in lock (a
50 mV supply step) is ridden through in gears 1 to 4 at tt, ss and ff, with
the filter back in gear 5 after 300 to 400 cycles, and a step of 3,000 ppm or
1 % slips reference periods and is lost on the count (model runs of 22
December 2026 on the parameters of the CI rehearsal of revision 9f7dbbe,
design notes 6.12).
