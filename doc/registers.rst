==========================
kazclk logic registers
==========================

1. Register map
===============

The loop logic holds sixteen 16-bit registers on a 4-bit address. A write
takes effect on the rising reference edge with reg_we asserted. The read data
(reg_rdata) follows reg_addr without a clock. Bits not listed read as 0, and
writes to read-only registers are ignored. Every register returns to its reset
value on rst_n.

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
     - 2650
     - RW
     - DTC gain with 4 fraction bits. Used on the manual path, as the LMS start value and as the forced gain.
   * - 0x6
     - DTC_STEP
     - 6:0
     - 64
     - RW
     - Fine loads per coarse DTC tap. 0 and values above 64 act as 64.
   * - 0x7
     - DTC_OFFSET
     - 8:0
     - 32
     - RW
     - DTC code at residue FFFF on the manual path. The sequencer ignores it and
       uses round((8 DTC_STEP - GAIN_USED/16)/2), which centres one ring period
       in the eight taps at any N.F.
   * - 0x8
     - ENABLES
     - 4:0
     - 0
     - RW
     - Manual enables, from bit 4 down: DTC, ring, DAC, LDO, bias.
   * - 0x9
     - GEAR_START
     - 1:0
     - 0
     - RW
     - Closing gear on the manual path. 0 closes in gear 1.
   * - 0xA
     - OUT_SELECT
     - 1:0
     - 0
     - RW
     - Output divider select (out_s): divide by 1, 2, 4 or 8.
   * - 0xA
     - DOUBLE_ZERO
     - 4
     - 0
     - RW
     - Selects the dither modulator's (1 - z^-1)^2 transfer instead of the
       damped one, on both paths. Test use only (section 3).
   * - 0xB
     - LDO_WAIT
     - 7:0
     - 40
     - RW
     - LDO settling wait in units of 16 reference cycles.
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
     - Holds the filter in FORCED_GEAR while the loop is closed.
   * - 0xC
     - FORCED_CODE
     - 9:4
     - 32
     - RW
     - Forced DAC code.
   * - 0xC
     - FORCED_GEAR
     - 13:12
     - 3
     - RW
     - Forced gear. 0 acts as gear 3.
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
     - The sequencer is in standby.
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
   * - 0xD
     - GEAR_USED
     - 15:14
     - 0
     - RO
     - Filter gear. 0 means the loop is open.
   * - 0xE
     - GAIN_USED
     - 12:0
     - 2650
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

2. Manual path
==============

While START is 0 the sequencer is idle and the loop is run from registers 0x0
to 0x9 alone. The loop benches on transistors drive this path. LMS is frozen
and the DTC gain is DTC_GAIN. The forcing bits of register 0xC reset to 0 and act on
both paths.

3. Sequencer steps
==================

Setting START runs the steps below in order. All lengths are in reference
cycles. A search window counts divider edges, and a count equal to the window
length means the ring is on target.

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
     - DAC and LDO on at code 32 for LDO_WAIT x 16 cycles.
   * - 3
     - Band search
     - Binary search from band 8 at code 32 with the divider at N. Each bit
       settles 16 cycles and counts 64, and is kept when the count is below 64.
   * - 4
     - Neighbour
     - One more 16 + 64 window on the band across the target, and the band
       whose count lies nearer 64 is kept.
   * - 5, 6
     - DAC search
     - Codes 16 and 48, each settled 32 cycles and counted 256, with the
       divider at N.F.
   * - 7
     - Interpolate
     - Code = 16 + 32 (256 - c16) / (c48 - c16), rounded half away from zero.
   * - 8, 9
     - Final count
     - 32 + 512 cycles at that code, then the code is lowered by
       (c512 - 512) x 32 / (2 (c48 - c16)), rounded.
   * - 10
     - Restart
     - The integrator is preset to code x 64 and the divider is held for one cycle.
   * - 11
     - Track
     - Loop closed in gear 1. After the first settled window, LMS trains with
       a training period on alternate cycles, which moves the DTC code and the
       divider edge by one ring period where the code stays inside the taps.
       The filter is held in gear 1 until training ends. Training ends after
       a balanced window of coarse steps (16 LSB), a balanced window of fine
       steps (2 LSB) and no earlier than 512 cycles. The pattern then stops
       and the gears shift. Lock is set in gear 3 when a 256-cycle count is
       256 +/- 1 and no 16 signs in a row of that window were alike.
   * - 12
     - Park
     - Calibration failure. Everything is on, the loop is open at the nearest
       band and code 4 or 59.
   * - 13
     - Standby
     - Ring, LDO and DTC off. Band, DAC code, DTC gain and the LMS training
       state are held.
   * - 14 to 16
     - Wake
     - LDO wait, one 32 + 256 count at the held code, and a correction of
       (c256 - 256) x 32 / (c48 - c16), rounded, before step 10. A wake from
       lock keeps the trained gain, so step 10 does not restart LMS and the
       gears shift without the training hold. This needs standby to have been
       entered from step 11 and no write to N_INTEGER or FRACTION since LMS
       was last restarted, otherwise LMS trains again.

A gear shift of the sequencer's loop needs a balanced window with three or
more changes of sign. A ratio with N below 8, or N = 31 with a non-zero
fraction, cannot be divided and parks at band 0 and code 4, or band 15 and
code 59, when the LDO wait ends. The modulus (div_p) is held to 8 to 31 in
every case.

The dither modulator feeds back (3 e1 - e2) / 2, rounded down, a noise
transfer of (1 - z^-1)(1 - z^-1/2), on both paths. A single dither unit
cannot follow the swings of (1 - z^-1)^2, whose error then grows to several
units at low bits near 16 and 48. DOUBLE_ZERO selects (1 - z^-1)^2 for the
settling run on transistors, which locks through the gears only with it.

A code outside 4 to 59 after interpolation, final count or wake moves the band
one step towards it and repeats the DAC search. After two such steps, or at
band 0 or 15, the sequencer parks in step 12. A 256-cycle count off by 2 or
more in lock, or the integrator at its clamp, clears LOCK, adds one to
LOSS_COUNT and returns to step 3. A run of 32 equal signs in lock returns the
filter to gear 2 and keeps LOCK, band and code.
