# =============================================================================
# twin.py  cycle model of the loop logic
# =============================================================================
import math
from dataclasses import dataclass

# -----------------------------------------------------------------------------
# Sequencer lengths, in reference cycles
# -----------------------------------------------------------------------------
WAIT_BIAS      = 128                    # en_bias to en_dac and en_ldo
LDO_WAIT       = 10                     # reset value of the register, units of 16 cycles
WAIT_LDO       = 16 * LDO_WAIT          # cold start, en_dac and en_ldo to the band search
WAKE_WAIT      = 2                      # reset value of the register, units of 16 cycles
WAIT_WAKE      = 16 * WAKE_WAIT         # wake, en_ldo to the counting pass
SETTLE_BAND    = 16
COUNT_BAND     = 32                     # binary steps
COUNT_PAIR     = 64                     # last binary step and neighbour
SETTLE_DAC     = 32
COUNT_DAC      = 256
SETTLE_CODE    = 16                     # new code before the divider restarts
SETTLE_WAKE    = 16
COUNT_WAKE     = 256
DIVIDE_BITS    = 19
CODE_FIRST     = 16
CODE_SECOND    = 48
CODE_MID       = 32
CODE_MIN       = 4
CODE_MAX       = 59
CENTRE_MIN     = 8                      # held codes outside these move band at standby entry
CENTRE_MAX     = 55
BAND_STEPS     = 2
FIRST_BAND     = 8

# -----------------------------------------------------------------------------
# Lock detector
# -----------------------------------------------------------------------------
COUNT_LOCK     = 256
LOCK_TOLERANCE = 1
LOCK_PART      = 64                     # sign sums of the count window
LOCK_BALANCE   = 24                     # largest sign sum of a part for lock
SIGN_RUN       = 32                     # equal signs that drop the last gear
LADDER_RUN     = 16                     # further equal signs that drop each gear below it
LOSS_RUN       = 64                     # further equal signs in gear 1 that lose lock

# -----------------------------------------------------------------------------
# LMS
# -----------------------------------------------------------------------------
LMS_TRACK_BITS = 3                      # gain bits below the LSB while tracking
LMS_COARSE     = 16
LMS_FINE       = 2
LMS_IDLE       = 16
LMS_WINDOW     = 32
LMS_BALANCE    = 8
LMS_MINIMUM    = 512
GAIN_RESET     = 1900                   # reset of DTC_GAIN, the start of LMS where the step trim does not run
# While the step trim runs the gain follows it as 16 x 20 ns / (N.F x fine LSB)
# for a coarse tap of 400 ps: GAIN_SEED x step / N.F. N.F enters in 1/16.
GAIN_SEED      = 800
SEED_SHIFT     = 3                      # quotient bits below the gain's LSB
SEED_NUMERATOR = GAIN_SEED << (SEED_SHIFT + 4)

# -----------------------------------------------------------------------------
# Step trim: fine loads per coarse tap, with STEP_BITS below the load
# -----------------------------------------------------------------------------
STEP_BITS      = 6
STEP_STAGES    = ((128, 64), (256, 16), (384, 4))   # cycles of the trim before which a vote moves it so far
STEP_CYCLES    = STEP_STAGES[-1][0]
STEP_RESET     = 40                     # reset of DTC_STEP, the start of the trim
STEP_REACH     = 8                      # cycles a plain code may lie from a borrowed one
STEP_LOWEST    = 8 << STEP_BITS         # the DTC fit's own range, 8 to 64 loads
STEP_HIGHEST   = (64 << STEP_BITS) - 1

# -----------------------------------------------------------------------------
# PI filter and modulator
# -----------------------------------------------------------------------------
INTEGRAL_LOW  = 16 << 6
INTEGRAL_HIGH = 4079 << 6
WINDOW        = 32
BALANCE       = 4
CROSSINGS     = 3
MODULUS_RANGE = (8, 31)

# Kp in fine LSB and Ki in 1/64 fine LSB a cycle, by gear
GAINS = {
    1: (32, 112),
    2: (16, 56),
    3: (8,  28),
    4: (4,  14),
    5: (2,  4),
}
LAST_GEAR   = max(GAINS)
LATENCY_MAX = 4.2                       # loop latency in cycles the gains are set for

# dither modulator, in fine LSB
ALTERNATION   = 24                      # offset of alternate cycles before the split
SPREAD_ON     = 12                      # integrator low bits this near a unit edge turn it on
SPREAD_OFF    = 20                      # and this far from both edges turn it off
ERROR_LIMIT   = 1023                    # clip of the error registers, never reached
ERROR_BOUND   = 64                      # largest error over every word

# -----------------------------------------------------------------------------
# Sequencer steps, numbered as the status register reads them
# -----------------------------------------------------------------------------
STEPS = ("idle", "bias", "ldo", "band search", "neighbour", "dac first", "dac second", "interpolate",
         "restart", "track", "park", "recentre", "standby", "wake ldo", "wake count", "wake correct")
(IDLE, BIAS, LDO, BAND_SEARCH, NEIGHBOUR, DAC_FIRST, DAC_SECOND, INTERPOLATE, RESTART, TRACK, PARK,
 RECENTRE, STANDBY, WAKE_LDO, WAKE_COUNT, WAKE_CORRECT) = range(len(STEPS))

# register fields: address, low bit, width
REGISTERS = {
    "close":       (0x0, 0, 1),
    "start":       (0x0, 1, 1),
    "standby":     (0x0, 2, 1),
    "n_integer":   (0x1, 0, 5),
    "fraction":    (0x2, 0, 16),
    "band_manual": (0x3, 0, 4),
    "preset":      (0x4, 0, 12),
    "gain_manual": (0x5, 0, 13),
    "dtc_step":    (0x6, 0, 7),
    "dtc_offset":  (0x7, 0, 9),
    "enables":     (0x8, 0, 5),
    "gear_start":  (0x9, 0, 3),
    "out_select":  (0xA, 0, 2),
    "ldo_wait":    (0xB, 0, 8),
    "wake_wait":   (0x10, 0, 8),
    "force_band":  (0xC, 0, 1),
    "force_code":  (0xC, 1, 1),
    "force_gain":  (0xC, 2, 1),
    "force_gear":  (0xC, 3, 1),
    "forced_code": (0xC, 4, 6),
    "forced_gear": (0xC, 12, 3),
}


def wrap(value, bits):
    return value & ((1 << bits) - 1)


def signed(value, bits):
    value = wrap(value, bits)
    return value - (1 << bits) if value >> (bits - 1) else value


def round_half_away(numerator, denominator):
    """Integer ratio rounded half away from zero, as the logic's divider does."""
    if denominator <= 0:
        raise ZeroDivisionError("the ratio needs a positive denominator")
    magnitude = (2 * abs(numerator) + denominator) // (2 * denominator)
    return -magnitude if numerator < 0 else magnitude


def wait_units(seconds, period, least):
    """A wait register value, in units of 16 cycles, that covers seconds and is at least least."""
    return max(least, math.ceil(round(seconds / period / 16, 6)))


# =============================================================================
# Datapath blocks
# =============================================================================

def divisor_of(step):
    return 64 if step == 0 or step > 64 else step


def dtc_code(run, residue, gain, step, offset, slot=False, borrow=False):
    """Coarse tap, fine load, training period and borrow for a residue, as dtc_map computes them.

    A training slot with borrow set takes the same linear code one tap down
    with the fine load raised by the step, where the fine bank reaches it.
    """
    divisor = divisor_of(step)
    complement = (~residue & 0xFFFF) if run else 0
    product = gain * complement
    linear = wrap(offset + wrap((product + 0x80000) >> 20, 10), 11)
    later = signed(offset + signed((signed(product + (gain << 16), 31) + 0x80000) >> 20, 12), 12)
    earlier = signed(offset + signed((signed(product - (gain << 16), 31) + 0x80000) >> 20, 12), 12)
    period = 0
    if slot and run and not borrow and residue >> 15 and wrap(later, 12) < 8 * divisor:
        period, linear = 1, wrap(later, 11)
    elif slot and run and not borrow and not residue >> 15 and earlier >= 0:
        period, linear = -1, wrap(earlier, 11)
    if linear >= 8 * divisor:
        return 7, divisor - 1, period, False
    tap, load = linear // divisor, wrap(linear % divisor, 6)
    if slot and run and borrow and tap >= 1 and load + divisor <= 63:
        return tap - 1, load + divisor, period, True
    return tap, load, period, False


def step_start(step):
    """Trim at the start, from DTC_STEP: 0 and values above 64 act as 64, and those below 8 as 8."""
    return min(max(divisor_of(step), 8) << STEP_BITS, STEP_HIGHEST)


def centred_offset(gain, step):
    """DTC offset that centres one ring period, in the 14-bit arithmetic of the top level."""
    twice = signed(16 + signed(divisor_of(step) << 7, 14) - gain, 14)
    return 0 if twice < 0 else wrap(twice >> 5, 9)


class PiFilter:
    """Gear-shifted bang-bang PI filter, one rising edge a step."""

    def __init__(self):
        self.integral = 2048 << 6
        self.gear = 0
        self.window_count = 0
        self.sign_sum = 0
        self.window_sum = 0
        self.early_last = 0
        self.crossings = 0

    def gains(self):
        return GAINS.get(self.gear, GAINS[LAST_GEAR])

    def candidates(self, active, preset):
        kp, ki = self.gains()
        up = INTEGRAL_HIGH if self.integral > INTEGRAL_HIGH - ki else self.integral + ki
        down = INTEGRAL_LOW if self.integral < INTEGRAL_LOW + ki else self.integral - ki
        if not active:
            return preset, preset, up, down
        word_up = 4095 if (up >> 6) + kp > 4095 else (up >> 6) + kp
        word_down = 0 if (down >> 6) - kp < 0 else (down >> 6) - kp
        return word_up, word_down, up, down

    @property
    def clamped(self):
        return self.integral in (INTEGRAL_LOW, INTEGRAL_HIGH)

    def _balanced(self, early, strict, skip=False):
        sign_next = self.sign_sum - 1 if early else self.sign_sum + 1
        crossing = int(not skip and self.window_count != 0 and early != self.early_last)
        balanced = -BALANCE <= sign_next <= BALANCE and (
            not strict or wrap(self.crossings + crossing, 5) >= CROSSINGS)
        return sign_next, crossing, balanced

    def settled(self, run, active, early, strict, skip=False):
        return bool(run and active and not skip and self.window_count == WINDOW - 1
                    and self._balanced(early, strict, skip)[2])

    def step(self, run, active, early, preset, gear_start=0, gear_hold=0, gear_drop=False, strict=False,
             skip=False):
        """One edge. A skipped sign, that of a training period, moves the integrator but not the window."""
        kp, _ = self.gains()
        _, _, up, down = self.candidates(active, preset)
        sign_next, crossing, balanced = self._balanced(early, strict, skip)
        last = self.window_count == WINDOW - 1 and not skip
        shift = run and last and balanced and self.gear < LAST_GEAR and gear_hold == 0 and not gear_drop
        chosen = down if early else up

        # whole fine word, integral and proportional, summed over the window
        whole = chosen - (kp << 6) if early else chosen + (kp << 6)
        total = self.window_sum + whole
        if not run or not active or gear_drop or last:
            window_sum = 0
        elif skip:
            window_sum = self.window_sum
        else:
            window_sum = total
        if not active:
            integral = preset << 6
        elif shift:
            integral = min(max(total >> 5, INTEGRAL_LOW), INTEGRAL_HIGH)
        else:
            integral = chosen

        if not run or not active or gear_drop or last:
            crossings = 0
        elif crossing and self.crossings != 31:
            crossings = self.crossings + 1
        else:
            crossings = self.crossings

        gear, count, sign_sum = self.gear, self.window_count, self.sign_sum
        if not run:
            gear, count, sign_sum = 0, 0, 0
        elif not active:
            gear = gear_hold if gear_hold else (1 if gear_start == 0 else min(gear_start, LAST_GEAR))
            count, sign_sum = 0, 0
        elif gear_drop and gear_hold == 0:
            gear, count, sign_sum = max(self.gear - 1, 1), 0, 0
        elif skip:
            if gear_hold:
                gear = gear_hold
        elif last:
            if gear_hold:
                gear = gear_hold
            elif balanced and self.gear < LAST_GEAR:
                gear = self.gear + 1
            count, sign_sum = 0, 0
        else:
            if gear_hold:
                gear = gear_hold
            count, sign_sum = self.window_count + 1, sign_next
        self.integral, self.window_sum, self.crossings = integral, window_sum, crossings
        if not skip:
            self.early_last = early
        self.gear, self.window_count, self.sign_sum = gear, count, sign_sum


class Modulator:
    """Fine word split and second-order dither of one DAC unit.

    The low six bits and the last two quantiser errors set the unit, for a
    noise transfer of (1 - z^-1)(1 - z^-1/2). Both errors stay within one
    unit at every word, so the unit follows the modulator everywhere. Near a
    unit edge the word is offset by +/- ALTERNATION on alternate cycles, which
    keeps the unit's pulses from thinning out there; the choice follows the
    integrator's low bits with hysteresis and changes only between the two
    cycles of a pair, so the offsets always cancel.
    """

    def __init__(self):
        self.alternate = 0
        self.spread = 0
        self.error_1 = 0
        self.error_2 = 0
        self.code = 0
        self.dither = 0

    def feedback(self):
        # halved by an arithmetic shift, so floored
        return (3 * self.error_1 - self.error_2) >> 1

    def split(self, word, plus):
        offset = (ALTERNATION if plus else -ALTERNATION) if self.spread else 0
        shifted = min(max(word + offset, 0), 4095)
        level = (shifted & 63) + self.feedback()
        unit = int(level >= 32)
        error = level - 64 if unit else level
        return shifted >> 6, unit, min(max(error, -ERROR_LIMIT), ERROR_LIMIT)

    def step(self, word_up, word_down, select_down, integral_word=0):
        code, unit, error = self.split(word_down if select_down else word_up, self.alternate)
        if self.alternate:
            low = integral_word & 63
            if low < SPREAD_ON or low >= 64 - SPREAD_ON:
                self.spread = 1
            elif SPREAD_OFF <= low < 64 - SPREAD_OFF:
                self.spread = 0
        self.alternate ^= 1
        self.error_2, self.error_1 = self.error_1, error
        self.code, self.dither = code, unit


class Ratio:
    """Bit-serial signed division, rounded half away from zero, BITS + 1 cycles from start."""

    def __init__(self):
        self.dividend = self.result = self.divisor = self.remainder = self.bit_count = 0
        self.negative = self.busy = self.done = False
        self.quotient = 0

    def step(self, start, numerator, denominator):
        self.done = False
        if start:
            magnitude = wrap(-numerator, 18) if numerator < 0 else numerator
            self.dividend = wrap((magnitude << 1) + denominator, DIVIDE_BITS)
            self.divisor = wrap(denominator << 1, 14)
            self.negative = numerator < 0
            self.remainder = self.result = 0
            self.bit_count = DIVIDE_BITS
            self.busy = True
        elif self.busy:
            trial = wrap((wrap(self.remainder, 14) << 1) | (self.dividend >> (DIVIDE_BITS - 1)), 15)
            fits = trial >= self.divisor
            final = wrap((self.result << 1) | fits, DIVIDE_BITS)
            self.remainder = trial - self.divisor if fits else trial
            self.result = final
            self.dividend = wrap(self.dividend << 1, DIVIDE_BITS)
            self.bit_count -= 1
            if self.bit_count == 0:
                limited = min(final, 2047)
                self.busy, self.done = False, True
                self.quotient = -limited if self.negative else limited


# =============================================================================
# Loop logic
# =============================================================================

@dataclass
class Outputs:
    band: int
    dac_code: int
    dither: int
    dtc_coarse: int
    dtc_fine: int
    modulus: int
    divider_reset: bool
    en_bias: bool
    en_ldo: bool
    en_dac: bool
    en_ring: bool
    en_dtc: bool

    def as_arguments(self):
        return dict(self.__dict__)


class Twin:
    """Loop logic one reference cycle at a time, register for register.

    The state after construction is the one after the internal reset lets
    go. outputs() gives the pins as they stand after a rising edge, and
    step(early, edges) runs the falling edge with the detector sign, the
    divider edges of the cycle, and the next rising edge. Register fields
    set as attributes hold from the next edge on.
    """

    def __init__(self, n_integer=17, fraction=0x4000, dtc_gain=GAIN_RESET, dtc_step=STEP_RESET, dtc_offset=32,
                 ldo_wait=LDO_WAIT, wake_wait=WAKE_WAIT):
        # registers
        self.close = 0
        self.start = 0
        self.standby = 0
        self.n_integer = n_integer
        self.fraction = fraction
        self.band_manual = FIRST_BAND
        self.preset = 2048
        self.gain_manual = dtc_gain
        self.dtc_step = dtc_step
        self.dtc_offset = dtc_offset
        self.enables = 0
        self.gear_start = 0
        self.out_select = 0
        self.ldo_wait = ldo_wait
        self.wake_wait = wake_wait
        self.force_band = self.force_code = self.force_gain = self.force_gear = 0
        self.forced_code = 32
        self.forced_gear = LAST_GEAR
        self.staged = []

        # sequencer
        self.state = IDLE
        self.timer = 0
        self.snapshot = 0
        self.band = FIRST_BAND
        self.code = 0
        self.bit_index = 3
        self.pair_band = self.pair_count = 0
        self.band_gap = 0
        self.trim = 0                   # hand-over word less the rounded code times 64
        self.c16 = self.c48 = 0
        self.steps = 0
        self.calibrated = False
        self.resume = False
        self.retrain = False
        self.loss_count = 0
        self.divide_start = False
        self.numerator = 0
        self.denominator = 1
        self.ratio = Ratio()
        self.gain_ratio = Ratio()       # 8 x GAIN_SEED / N.F, run again each time it ends
        self.gain_ratio_kick = True

        # edge counter
        self.binary = self.meta = self.synced = self.edges = 0

        # datapath
        self.accumulator = 0xFFFF
        self.carry_held = 0
        self.period_last = 0
        self.div_p = 17
        self.coarse = self.fine = 0
        # step trim: the own tap and borrow of the code on the pins, those of
        # the aligned cycle and the STEP_REACH cycles before it, and the signs
        # of those cycles
        self.tap_delay, self.borrow_delay = 0, False
        self.taps = [0] * (STEP_REACH + 1)
        self.borrows = [False] * (STEP_REACH + 1)
        self.early_before = [0] * STEP_REACH
        self.slot = False
        self.long_gap = False           # the next step slot waits a fourth plain code
        self.residue_delay = self.residue_aligned = 0
        self.period_delay = self.period_aligned = 0
        self.div_rst = True
        self.active = False
        self.early = 0
        self.fine_word = 2048
        self.filter = PiFilter()
        self.modulator = Modulator()

        # LMS
        self.gain = GAIN_RESET
        self.gain_low = 0
        self.residue_last = 0
        self.still = 0
        self.lms_count = 0
        self.lms_sum = 0
        self.fine_stage = False
        self.train_count = 0
        self.trained = False
        self.acquired = False

        # step trim
        self.step_track = step_start(dtc_step)
        self.step_cycles = 0
        self.step_trained = False

        # lock detector
        self.lock_timer = 0
        self.lock_snapshot = 0
        self.counting = False
        self.lock = False
        self.loss = False
        self.part_sum = 0
        self.bounded = False
        self.passed = False
        self.last_early = 0
        self.same = 0
        self.dropped = False
        self.drop = False

        self.cycle = 0
        self.events = []

    # ------------------------------------------------------------------ registers
    def write(self, address, data):
        """A register write that lands on the next rising edge; writes to read-only addresses are dropped."""
        self.staged.append((address, data))

    def _commit_writes(self):
        for address, data in self.staged:
            for name, (where, low, width) in REGISTERS.items():
                if where == address:
                    setattr(self, name, (data >> low) & ((1 << width) - 1))
        self.staged = []

    # ------------------------------------------------------------------ views
    @property
    def automatic(self):
        return self.state != IDLE

    @property
    def calibration_failed(self):
        return self.state == PARK

    @property
    def step_name(self):
        return STEPS[self.state]

    @property
    def training(self):
        return self._adapt() and not self.trained and self.fraction != 0

    @property
    def step_training(self):
        """The step trim runs in the sequencer's track step until it has trained."""
        return self.automatic and self.state == TRACK and not self.step_trained and self.fraction != 0

    @property
    def step_used(self):
        """Trained fine loads per coarse tap, the trim rounded to a whole load."""
        return (self.step_track + (1 << (STEP_BITS - 1))) >> STEP_BITS

    def _sequence_outputs(self):
        """enables, hold_dac, divider_run, fraction_run, close of the sequencer."""
        state = self.state
        enables, hold, divider, fraction_run, close = 0b11111, True, False, False, False
        if state == IDLE:
            enables = 0
        elif state == BIAS:
            enables = 0b00001
        elif state in (LDO, WAKE_LDO):
            enables = 0b00111
        elif state in (RECENTRE, STANDBY):
            enables = 0b00101
        elif state in (BAND_SEARCH, NEIGHBOUR, DAC_FIRST, DAC_SECOND, INTERPOLATE, WAKE_COUNT, WAKE_CORRECT):
            divider, fraction_run = True, True
        elif state == TRACK:
            hold, close = False, True
        return enables, hold, divider, fraction_run, close

    def _close(self):
        return self._sequence_outputs()[4] if self.automatic else bool(self.close)

    def _dtc_gain(self):
        return self.gain if self.automatic and not self.force_gain else self.gain_manual

    def _dtc_step(self):
        return self.step_used if self.automatic else self.dtc_step

    def _offset(self):
        return centred_offset(self._dtc_gain(), self._dtc_step()) if self.automatic else self.dtc_offset

    def _preset(self):
        if not self.automatic:
            return self.preset
        return (self.code << 6) + (self.trim if self.state in (RESTART, TRACK) else 0)

    def _map(self):
        return dtc_code(self._close(), self.accumulator, self._dtc_gain(), self._dtc_step(), self._offset(),
                        self.slot, self.step_training)

    def _acquire(self):
        """LMS restart: a hand-over after a search, or after a ratio written since the last restart."""
        return self.state == RESTART and not (self.resume and not self.retrain)

    def _adapt(self):
        """Training from the end of the step trim in any gear, tracking from gear 4's settled window on."""
        return (self.state == TRACK and not self.force_gain and self.step_trained
                and (self.acquired or not self.trained))

    def _gain_seed(self):
        """The gain the trimmed step gives at this N.F, as the logic computes it."""
        product = self.gain_ratio.quotient * divisor_of(self._dtc_step())
        return min((product + (1 << (SEED_SHIFT - 1))) >> SEED_SHIFT, 8191)

    def _gear_hold(self):
        if self.force_gear:
            return LAST_GEAR if self.forced_gear == 0 else min(self.forced_gear, LAST_GEAR)
        return 0

    def outputs(self) -> Outputs:
        enables = self._sequence_outputs()[0] if self.automatic else self.enables
        held = self.automatic and self._sequence_outputs()[1]
        if self.force_code:
            dac, dither = self.forced_code, 0
        elif held:
            dac, dither = self.code, 0
        else:
            dac, dither = self.modulator.code, self.modulator.dither
        return Outputs(band=self.band if self.automatic else self.band_manual, dac_code=dac, dither=dither,
                       dtc_coarse=self.coarse, dtc_fine=self.fine, modulus=self.div_p,
                       divider_reset=bool(self.div_rst), en_bias=bool(enables & 1), en_ldo=bool(enables & 2),
                       en_dac=bool(enables & 4), en_ring=bool(enables & 8), en_dtc=bool(enables & 16))

    # ------------------------------------------------------------------ one cycle
    def step(self, early: int, edges: int) -> None:
        self._fall(early)
        self.binary = wrap(self.binary + edges, 12)
        self._rise()
        self.cycle += 1

    def _fall(self, sign):
        period = self._map()[2]
        modulus = self.n_integer + self.carry_held + period - self.period_last
        self.div_p = min(max(modulus, MODULUS_RANGE[0]), MODULUS_RANGE[1])
        self.early = int(sign)

    def _rise(self):
        early = self.early
        automatic = self.automatic
        _, _, divider_run, fraction_run, _ = self._sequence_outputs()
        close = self._close()
        track = self.state == TRACK
        coarse, fine, period, borrowed = self._map()
        preset = self._preset()
        word_up, word_down, _, _ = self.filter.candidates(self.active, preset)
        skip = self.period_aligned != 0 or self.borrows[0]
        settled = self.filter.settled(close, self.active, early, automatic, skip)
        gear_hold = self._gear_hold()
        integral_word = self.filter.integral >> 6
        clamped = self.filter.clamped

        # LMS
        load = not automatic or self.force_gain
        adapt = self._adapt()
        fraction_zero = self.fraction == 0
        residue = self.residue_aligned
        moved = residue != self.residue_last
        frozen = fraction_zero or self.still >= LMS_IDLE
        training = adapt and not self.trained and not fraction_zero
        # Below the last gear the loop's own pull-in can move the phase by more
        # than the gain error does, so a training sign counts there only where
        # it differs from the plain sign before it.
        informative = training and self.period_aligned != 0 and (
            self.filter.gear == LAST_GEAR or early != self.last_early)
        update = informative or (adapt and self.trained and moved and not frozen)
        step = LMS_FINE if self.fine_stage else LMS_COARSE
        upper = (residue >> 15) if self.period_aligned == 0 else self.period_aligned == -1
        up = early == int(upper)
        gain, gain_low = self.gain, self.gain_low
        if load:
            gain, gain_low = self.gain_manual, 0
        elif self.step_training:
            gain, gain_low = self._gain_seed(), 0
        elif update and training:
            gain = (8191 if gain > 8191 - step else gain + step) if up else (0 if gain < step else gain - step)
            gain_low = 0
        elif update:
            total = (gain << LMS_TRACK_BITS) + gain_low + (1 if up else -1)
            total = min(max(total, 0), (8192 << LMS_TRACK_BITS) - 1)
            gain, gain_low = total >> LMS_TRACK_BITS, total & ((1 << LMS_TRACK_BITS) - 1)
        still = 0 if moved else min(self.still + 1, LMS_IDLE) if self.still < LMS_IDLE else self.still

        lms_count, lms_sum, fine_stage = self.lms_count, self.lms_sum, self.fine_stage
        train_count, trained = self.train_count, self.trained
        acquire = self._acquire()
        if acquire or load:
            lms_count, lms_sum, fine_stage, train_count, trained = 0, 0, False, 0, False
        elif adapt and not self.trained:
            if self.train_count < LMS_MINIMUM - 1:
                train_count += 1
            sum_next = self.lms_sum + (1 if up else -1)
            if fraction_zero:
                if self.train_count == LMS_MINIMUM - 1:
                    trained = True
            elif informative:
                if self.lms_count == LMS_WINDOW - 1:
                    lms_count, lms_sum = 0, 0
                    if -LMS_BALANCE <= sum_next <= LMS_BALANCE:
                        fine_stage = True
                        if self.fine_stage and self.train_count == LMS_MINIMUM - 1:
                            trained = True
                else:
                    lms_count, lms_sum = self.lms_count + 1, sum_next

        # step trim: a borrowed code differs from its own code by the step
        # less the true tap in fine loads. Where a borrowed and a plain code
        # of the same own tap, up to STEP_REACH cycles apart, got different
        # signs, the borrowed one's sign votes: early, too large a step
        step_track, step_cycles, step_trained = self.step_track, self.step_cycles, self.step_trained
        step_training = self.step_training
        vote = 0
        for back in range(1, STEP_REACH + 1):
            sign_back = self.early_before[back - 1]
            if self.borrows[0] != self.borrows[back] and self.taps[0] == self.taps[back] and early != sign_back:
                vote += -1 if (early if self.borrows[0] else sign_back) else 1
        pair = step_training and vote != 0
        step_up = vote > 0
        if not automatic:
            step_track = step_start(self.dtc_step)
            step_cycles, step_trained = 0, False
        elif acquire:
            step_cycles, step_trained = 0, False
        elif track and fraction_zero:
            step_trained = True
        elif step_training:
            step_cycles += 1
            if self.step_cycles == STEP_CYCLES - 1:
                step_trained = True
            if pair:
                amount = next(size for end, size in STEP_STAGES if self.step_cycles < end)
                step_track = step_track + amount if step_up else step_track - amount
                step_track = min(max(step_track, STEP_LOWEST), STEP_HIGHEST)

        # lock detector
        count = wrap(self.edges - self.lock_snapshot, 12)
        good = COUNT_LOCK - LOCK_TOLERANCE <= count <= COUNT_LOCK + LOCK_TOLERANCE
        gear = self.filter.gear
        last_gear = gear == LAST_GEAR
        repeated = track and early == self.last_early
        persists = repeated and self.dropped and gear <= 1 and self.same == LOSS_RUN - 1
        part_next = self.part_sum if skip else self.part_sum - 1 if early else self.part_sum + 1
        part_bounded = abs(part_next) <= LOCK_BALANCE
        lock_timer, lock_snapshot, counting, lock, loss = (self.lock_timer, self.lock_snapshot, self.counting,
                                                           self.lock, False)
        part_sum, bounded, passed = self.part_sum, self.bounded, self.passed
        if not track:
            lock_timer, counting, lock, passed = 0, False, False, False
        elif clamped or persists:
            lock, loss, counting, passed = False, True, False, False
        elif not self.counting:
            if last_gear:
                lock_snapshot, lock_timer, counting = self.edges, 1, True
                part_sum, bounded = 0, True
        elif not self.lock and not last_gear:
            counting, passed = False, False
        elif self.lock_timer == COUNT_LOCK:
            lock_snapshot, lock_timer = self.edges, 1
            part_sum, bounded = 0, True
            if self.lock and not good:
                lock, loss, counting, passed = False, True, False, False
            elif not self.lock:
                passed = good and self.bounded and part_bounded
                if passed and self.trained:
                    lock = True
        else:
            lock_timer = self.lock_timer + 1
            if self.lock_timer % LOCK_PART == 0:
                part_sum, bounded = 0, self.bounded and part_bounded
            else:
                part_sum = part_next
            if self.passed and self.trained:
                lock = True

        # equal signs: SIGN_RUN drop the last gear, each further LADDER_RUN one
        # more gear, and a run that goes on for LOSS_RUN in gear 1 loses lock
        drop, dropped = False, self.dropped
        if not repeated:
            same, dropped = 1, False
        elif gear > 1 and ((last_gear and self.same == SIGN_RUN - 1) or
                           (self.dropped and self.same == LADDER_RUN - 1)):
            same, drop, dropped = 0, True, True
        elif persists:
            same, dropped = self.same, False
        elif self.same < LOSS_RUN - 1:
            same = self.same + 1
        else:
            same = self.same

        # sequencer
        self._sequence(integral_word)

        # datapath registers
        run_accumulator = close or fraction_run
        fraction = self.fraction
        total = (self.accumulator if run_accumulator else 0xFFFF) + fraction
        # Gain training periods alternate with plain cycles; a slot whose
        # period did not fit the taps stays for the next cycle. A step slot
        # waits for a code that can be borrowed, and three and four plain
        # codes follow borrowed ones in turn.
        step_slot = (not borrowed and not self.borrow_delay and not self.borrows[0]
                     and not (self.long_gap and self.borrows[1]))
        slot = (training and not (self.slot and period != 0)) or (step_training and step_slot)
        long_gap = self.long_gap != borrowed
        acquired = False if not track else (
            True if settled and (gear == LAST_GEAR - 1 or self.force_gear) else self.acquired)
        self.filter.step(close, self.active, early, preset, 0 if automatic else self.gear_start, gear_hold,
                         self.drop, automatic, skip)
        self.modulator.step(word_up, word_down, early, integral_word)

        self.meta, self.synced, self.edges = self.binary, self.meta, self.synced
        self.residue_delay, self.residue_aligned = self.accumulator, self.residue_delay
        self.period_delay, self.period_aligned = period, self.period_delay
        self.carry_held, self.accumulator, self.period_last = total >> 16, total & 0xFFFF, period
        self.taps = [self.tap_delay] + self.taps[:-1]
        self.borrows = [bool(self.borrow_delay)] + self.borrows[:-1]
        self.early_before = [early] + self.early_before[:-1]
        self.tap_delay, self.borrow_delay = coarse + int(borrowed), borrowed
        self.coarse, self.fine, self.slot, self.acquired = coarse, fine, slot, acquired
        self.long_gap = long_gap
        self.gain_ratio.step(self.gain_ratio_kick or self.gain_ratio.done, SEED_NUMERATOR,
                             (self.n_integer << 4) + (self.fraction >> 12))
        self.gain_ratio_kick = False
        self.step_track, self.step_cycles, self.step_trained = step_track, step_cycles, step_trained
        self.div_rst, self.active = not (close or divider_run), close
        self.fine_word = word_down if early else word_up
        self.gain, self.gain_low, self.residue_last, self.still = gain, gain_low, residue, still
        self.lms_count, self.lms_sum, self.fine_stage = lms_count, lms_sum, fine_stage
        self.train_count = train_count
        self.lock_timer, self.lock_snapshot, self.counting, self.loss = lock_timer, lock_snapshot, counting, loss
        self.part_sum, self.bounded, self.passed = part_sum, bounded, passed
        self.last_early, self.same, self.dropped, self.drop = early, same, dropped, drop
        if any(address in (0x1, 0x2) for address, _ in self.staged):
            self.retrain = True
        elif acquire:
            self.retrain = False
        self._commit_writes()

        # events
        cycle = self.cycle + 1
        if trained and not self.trained:
            self.events.append((cycle, "trained"))
        if lock and not self.lock:
            self.events.append((cycle, "lock"))
        if loss:
            self.events.append((cycle, "loss"))
        self.trained, self.lock = trained, lock

    # ------------------------------------------------------------------ sequencer
    def _sequence(self, integral_word):
        """Next state of the sequencer, from the registers as they stand before the edge."""
        state, timer = self.state, self.timer
        if state == BAND_SEARCH:
            settle, window = SETTLE_BAND, COUNT_PAIR if self.bit_index == 0 else COUNT_BAND
        elif state == NEIGHBOUR:
            settle, window = SETTLE_BAND, COUNT_PAIR
        elif state == WAKE_COUNT:
            settle, window = SETTLE_WAKE, COUNT_WAKE
        else:
            settle, window = SETTLE_DAC, COUNT_DAC
        window_end = timer == settle + window
        measured = wrap(self.edges - self.snapshot, 12)
        slope = self.c48 - self.c16
        error_count = 256 - self.c16 if state == DAC_SECOND else measured - COUNT_WAKE
        error_held = min(max(error_count, -511), 511)
        quotient = self.ratio.quotient

        # interpolation and wake correction in eighths of a code, re-centring in codes
        rounded = (quotient + 4) >> 3
        remainder = quotient - 8 * rounded
        upward = self.code > CENTRE_MAX
        if state == INTERPOLATE:
            code_next = CODE_FIRST + rounded
        elif state == RECENTRE:
            code_next = self.code - quotient if upward else self.code + quotient
        else:
            code_next = self.code - rounded
        code_next = signed(code_next, 13)

        # band search: the last binary step counts an odd band, and the
        # neighbour the other band of its pair
        keep = measured < window
        bit = 1 << self.bit_index
        band_after = self.band if keep else self.band & ~bit & 15
        if not keep:
            neighbour = self.band - 1
        else:
            neighbour = 14 if self.band == 15 else self.band + 1

        new = dict(state=state, timer=wrap(timer + 1, 12), divide_start=False)
        if timer == settle:
            new["snapshot"] = self.edges

        def go(next_state, **more):
            new.update(state=next_state, timer=0, **more)

        def fail(park_code):
            go(PARK, code=park_code)

        def begin_search():
            go(BAND_SEARCH, band=FIRST_BAND, bit_index=3, code=CODE_MID, steps=0, resume=False)

        def begin_dac():
            go(DAC_FIRST, code=CODE_FIRST)

        def check_code():
            faster = code_next > CODE_MAX
            if faster or code_next < CODE_MIN:
                if self.steps == BAND_STEPS or (faster and self.band == 15) or (not faster and self.band == 0):
                    fail(CODE_MAX if faster else CODE_MIN)
                else:
                    new.update(steps=self.steps + 1, band=self.band + 1 if faster else self.band - 1)
                    begin_dac()
            else:
                trim = 8 * remainder if state == INTERPOLATE else -8 * remainder
                go(RESTART, code=wrap(code_next, 6), calibrated=True, trim=trim)

        def divide(numerator, denominator):
            new.update(numerator=signed(numerator, 18), denominator=wrap(denominator, 13), divide_start=True)

        ldo_done = timer >= wrap((self.ldo_wait << 4) - 1, 12) or self.ldo_wait == 0
        wake_done = timer >= wrap((self.wake_wait << 4) - 1, 12) or self.wake_wait == 0

        if not self.start:
            new.update(state=IDLE, timer=0, calibrated=False, resume=False)
        elif self.standby and state not in (STANDBY, RECENTRE, IDLE):
            go(STANDBY)
            if state == TRACK:
                held = 63 if integral_word > 4063 else wrap((integral_word + 32) >> 6, 6)
                new.update(code=held, resume=True)
                if (held > CENTRE_MAX and self.band != 15) or (held < CENTRE_MIN and self.band != 0):
                    new["state"] = RECENTRE
                    divide(self.band_gap << 7, slope)
        elif state == IDLE:
            go(BIAS, loss_count=0, code=CODE_MID)
        elif state == BIAS:
            if timer == WAIT_BIAS - 1:
                go(LDO, code=CODE_MID)
        elif state == LDO:
            if ldo_done:
                if self.n_integer < 8:
                    new["band"] = 0
                    fail(CODE_MIN)
                elif self.n_integer == 31 and self.fraction != 0:
                    new["band"] = 15
                    fail(CODE_MAX)
                else:
                    begin_search()
        elif state == BAND_SEARCH:
            if window_end:
                new["timer"] = 0
                if self.bit_index != 0:
                    new.update(band=band_after | (bit >> 1), bit_index=self.bit_index - 1)
                else:
                    new.update(state=NEIGHBOUR, band=neighbour, pair_band=self.band, pair_count=measured)
        elif state == NEIGHBOUR:
            if window_end:
                new["band_gap"] = wrap(abs(measured - self.pair_count), 8)
                if abs(measured - COUNT_PAIR) >= abs(self.pair_count - COUNT_PAIR):
                    new["band"] = self.pair_band
                begin_dac()
        elif state == DAC_FIRST:
            if window_end:
                go(DAC_SECOND, c16=measured, code=CODE_SECOND)
        elif state == DAC_SECOND:
            if window_end:
                go(INTERPOLATE, c48=measured)
                if measured > self.c16:
                    divide(error_held << 8, measured - self.c16)
        elif state == INTERPOLATE:
            if slope <= 0:
                fail(CODE_MID)
            elif self.ratio.done:
                check_code()
        elif state == RESTART:
            if timer == SETTLE_CODE - 1:
                go(TRACK, resume=False)
        elif state == TRACK:
            if self.loss:
                new["loss_count"] = min(self.loss_count + 1, 255)
                new["calibrated"] = False
                begin_search()
        elif state == RECENTRE:
            if self.ratio.done:
                go(STANDBY)
                if CENTRE_MIN <= code_next <= CENTRE_MAX:
                    new.update(band=self.band + 1 if upward else self.band - 1, code=wrap(code_next, 6))
        elif state == STANDBY:
            if not self.standby:
                go(WAKE_LDO if self.calibrated else LDO)
        elif state == WAKE_LDO:
            if wake_done:
                go(WAKE_COUNT, steps=0)
        elif state == WAKE_COUNT:
            if window_end:
                go(WAKE_CORRECT)
                divide(error_held << 8, slope)
        elif state == WAKE_CORRECT:
            if self.ratio.done:
                check_code()

        if self.force_band:
            new["band"] = self.band_manual
        if self.force_code:
            new["code"] = self.forced_code

        self.ratio.step(self.divide_start, self.numerator, self.denominator)
        if new["state"] != state:
            self.events.append((self.cycle + 1, STEPS[new["state"]]))
        for name, value in new.items():
            setattr(self, name, value)
