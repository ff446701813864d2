# =============================================================================
# twin.py  cycle model of the loop logic
# =============================================================================
from dataclasses import dataclass

# -----------------------------------------------------------------------------
# Sequencer constants, in reference cycles
# -----------------------------------------------------------------------------
WAIT_BIAS      = 128
WAIT_LDO       = 640                    # reset value of the register field, units of 16
SETTLE_BAND    = 16
COUNT_BAND     = 64
FIRST_BAND     = 8
SETTLE_DAC     = 32
COUNT_DAC      = 256
COUNT_FINAL    = 512
CODE_LOW       = 16
CODE_HIGH      = 48
CODE_MIN       = 4
CODE_MAX       = 59
BAND_STEPS     = 2
COUNT_LOCK     = 256
LOCK_TOLERANCE = 1
LOSS_TOLERANCE = 2
SIGN_RUN       = 32
COUNT_WAKE     = 256

LMS_STEP       = 1
LMS_IDLE       = 16
LMS_HISTORY    = 64
LMS_TURNS      = 8
LMS_MINIMUM    = 512

# -----------------------------------------------------------------------------
# PI filter and modulator constants, as in the RTL
# -----------------------------------------------------------------------------
INTEGRAL_LOW  = 16 << 6
INTEGRAL_HIGH = 4079 << 6
WINDOW        = 32
BALANCE       = 8
GAINS         = {1: (32, 128), 2: (8, 32), 3: (2, 1)}
ERROR_LIMIT   = 1023


def round_half_away(numerator, denominator):
    """Integer ratio rounded half away from zero, as the logic's divider does."""
    if denominator <= 0:
        raise ZeroDivisionError("the ratio needs a positive denominator")
    magnitude = (2 * abs(numerator) + denominator) // (2 * denominator)
    return -magnitude if numerator < 0 else magnitude


# =============================================================================
# Datapath blocks
# =============================================================================

def dtc_code(run, residue, gain, step, offset):
    """Coarse tap and fine load for a residue, as dtc_map computes them."""
    complement = (~residue & 0xFFFF) if run else 0
    scaled = ((gain * complement + 0x80000) >> 20) & 0x3FF
    linear = offset + scaled
    divisor = 64 if step == 0 or step > 64 else step
    if linear >= 8 * divisor:
        return 7, divisor - 1
    return linear // divisor, linear % divisor


class PiFilter:
    def __init__(self):
        self.integral = 2048 << 6
        self.gear = 0
        self.window_count = 0
        self.sign_sum = 0
        self.window_sum = 0

    def candidates(self, active, preset):
        kp, ki = GAINS.get(self.gear, GAINS[3])
        up = INTEGRAL_HIGH if self.integral > INTEGRAL_HIGH - ki else self.integral + ki
        down = INTEGRAL_LOW if self.integral < INTEGRAL_LOW + ki else self.integral - ki
        if not active:
            return preset, preset, up, down
        word_up = min((up >> 6) + kp, 4095)
        word_down = max((down >> 6) - kp, 0)
        return word_up, word_down, up, down

    def step(self, run, active, early, preset, gear_start=0):
        _, _, up, down = self.candidates(active, preset)
        sign_next = self.sign_sum - 1 if early else self.sign_sum + 1
        balanced = -BALANCE <= sign_next <= BALANCE
        last = self.window_count == WINDOW - 1
        enter_gear3 = run and last and balanced and self.gear == 2
        chosen = down if early else up

        if not run or not active or last:
            window_sum = 0
        else:
            window_sum = self.window_sum + chosen
        if not active:
            integral = preset << 6
        elif enter_gear3:
            integral = (self.window_sum + chosen) >> 5
        else:
            integral = chosen

        if not run:
            gear, count, total = 0, 0, 0
        elif not active:
            gear, count, total = (1 if gear_start == 0 else gear_start), 0, 0
        elif last:
            gear = self.gear + 1 if balanced and self.gear != 3 else self.gear
            count, total = 0, 0
        else:
            gear, count, total = self.gear, self.window_count + 1, sign_next
        self.integral, self.window_sum = integral, window_sum
        self.gear, self.window_count, self.sign_sum = gear, count, total


class Modulator:
    def __init__(self):
        self.alternate = 0
        self.error_1 = 0
        self.error_2 = 0
        self.code = 0
        self.dither = 0

    def _modulate(self, word, plus, shaped):
        shifted = min(max(word + (16 if plus else -16), 0), 4095)
        level = (shifted & 63) + shaped
        unit = int(level >= 32)
        remainder = level - 64 if unit else level
        return shifted >> 6, unit, min(max(remainder, -ERROR_LIMIT), ERROR_LIMIT)

    def step(self, word_up, word_down, select_down):
        feedback = 2 * self.error_1 - self.error_2
        code, unit, error = self._modulate(word_down if select_down else word_up, self.alternate, feedback)
        self.alternate ^= 1
        self.error_2, self.error_1 = self.error_1, error
        self.code, self.dither = code, unit


class Accumulator:
    def __init__(self):
        self.residue = 0xFFFF
        self.carry = 0

    def step(self, run, fraction):
        total = (self.residue if run else 0xFFFF) + fraction
        self.carry, self.residue = total >> 16, total & 0xFFFF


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
    """Loop logic one reference cycle at a time.

    outputs() gives the pins as they stand after a rising edge, and
    step(early, edges) moves to the next edge with the sign that the
    falling edge captured and the divider edges of the cycle just run.
    """

    def __init__(self, n_integer=17, fraction=0x4000, dtc_gain=2650, dtc_step=64, dtc_offset=32,
                 ldo_wait=WAIT_LDO):
        self.n_integer = n_integer
        self.fraction = fraction
        self.gain = dtc_gain
        self.dtc_step = dtc_step
        self.dtc_offset = dtc_offset
        self.ldo_wait = ldo_wait
        self.start = False
        self.standby = False

        self.filter = PiFilter()
        self.modulator = Modulator()
        self.accumulator = Accumulator()
        self.coarse, self.fine = dtc_code(False, 0, dtc_gain, dtc_step, dtc_offset)
        self.modulus = n_integer
        self.fine_word = 2048

        self.band = FIRST_BAND
        self.code = 32
        self.enables = dict(bias=False, ldo=False, dac=False, ring=False, dtc=False)
        self.divider_reset = True
        self.close = False
        self.active = False
        self.counting = False
        self.preset = 2048
        self.c16 = self.c48 = None

        self.lock = False
        self.calibration_failed = False
        self.losses = 0
        self.training = False
        self.trained = False
        self.state = "idle"
        self.cycle = 0
        self.edges = 0
        self.early = 0
        self.events = []

        self.lms_history = []
        self.lms_idle = 0
        self.lms_last_residue = None
        self.dtc_residues = [0xFFFF, 0xFFFF]
        self.signs_alike = 0
        self.last_sign = None
        self._sequence = self._run()
        next(self._sequence)

    # ------------------------------------------------------------------ pins
    def outputs(self) -> Outputs:
        open_loop = not self.close
        return Outputs(band=self.band,
                       dac_code=self.code if open_loop or self.state == "standby" else self.modulator.code,
                       dither=0 if open_loop or self.state == "standby" else self.modulator.dither,
                       dtc_coarse=self.coarse, dtc_fine=self.fine, modulus=self.modulus,
                       divider_reset=self.divider_reset,
                       en_bias=self.enables["bias"], en_ldo=self.enables["ldo"], en_dac=self.enables["dac"],
                       en_ring=self.enables["ring"], en_dtc=self.enables["dtc"])

    # ------------------------------------------------------------------ one edge
    def step(self, early: int, edges: int) -> None:
        self.cycle += 1
        self.edges = edges
        if self.state != "standby":
            self._datapath(early)
        self.early = early
        self._sequence.send(None)

    def _datapath(self, early):
        run = self.close
        word_up, word_down, _, _ = self.filter.candidates(self.active, self.preset)
        old_carry = self.accumulator.carry
        residue_before = self.accumulator.residue
        self._lms(early, residue_before)
        self.accumulator.step(run or self.counting, self.fraction)
        self.coarse, self.fine = dtc_code(run, residue_before, self.gain, self.dtc_step, self.dtc_offset)
        self.dtc_residues = [self.dtc_residues[1], residue_before if run else 0xFFFF]
        self.filter.step(run, self.active, early, self.preset)
        self.modulator.step(word_up, word_down, early)
        self.fine_word = word_down if early else word_up
        # Modulus launched on the falling edge from the carry of the last rising edge.
        searching = self.state == "band"
        self.modulus = self.n_integer + (0 if searching else old_carry)
        self.active = self.close
        self._signs(early)

    # ------------------------------------------------------------------ LMS
    def _lms(self, early, residue):
        """Sign-sign update of the DTC gain from the sign of this edge.

        The sign at an edge belongs to the DTC code that the residue of two
        edges before set, because the map registers it and the DTC takes it
        in the middle of the next cycle.
        """
        if not (self.training and self.close and self.active):
            return
        acting = self.dtc_residues[0]
        if self.fraction == 0:
            return
        if self.lms_last_residue is not None and acting == self.lms_last_residue:
            self.lms_idle += 1
        else:
            self.lms_idle = 0
        moved = self.lms_last_residue is not None and acting != self.lms_last_residue
        self.lms_last_residue = acting
        if not moved or self.lms_idle >= LMS_IDLE:
            return
        error_sign = -1 if early else 1
        residue_sign = 1 if acting >= 0x8000 else -1
        # A late divider edge on a low residue means the DTC swing is short,
        # so the gain grows.
        direction = -error_sign * residue_sign
        self.gain = min(max(self.gain + LMS_STEP * direction, 0), 8191)
        self.lms_history = (self.lms_history + [direction])[-LMS_HISTORY:]

    def _lms_turns(self):
        return sum(1 for a, b in zip(self.lms_history, self.lms_history[1:]) if a != b)

    def _signs(self, early):
        if self.last_sign == early:
            self.signs_alike += 1
        else:
            self.signs_alike = 1
        self.last_sign = early

    # ------------------------------------------------------------------ sequencer
    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    def _count(self, cycles):
        total = 0
        for _ in range(cycles):
            yield
            total += self.edges
        return total

    def _mark(self, name):
        self.events.append((self.cycle, name))

    def _run(self):
        yield
        while not self.start:
            yield
        self._mark("start")
        self.state = "bias"
        self.enables["bias"] = True
        yield from self._wait(WAIT_BIAS)
        self._mark("ldo")
        self.state = "ldo"
        self.enables.update(dac=True, ldo=True)
        self.code = 32
        yield from self._wait(self.ldo_wait)
        while True:
            yield from self._calibrate()
            if self.calibration_failed:
                while True:
                    yield
            restart = yield from self._acquire_and_hold()
            if restart == "search":
                continue

    def _calibrate(self):
        self._mark("band search")
        self.close = False
        self.counting = False
        self.code = 32
        self.enables.update(ring=True, dtc=True)
        self.divider_reset = False
        self.state = "band"
        band = 0
        count = None
        trial = None
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            self.band = trial
            yield from self._wait(SETTLE_BAND)
            count = yield from self._count(COUNT_BAND)
            if count < COUNT_BAND:
                band = trial
        neighbour = trial + 1 if count < COUNT_BAND else trial - 1
        if 0 <= neighbour <= 15:
            self.band = neighbour
            yield from self._wait(SETTLE_BAND)
            other = yield from self._count(COUNT_BAND)
            band = neighbour if abs(other - COUNT_BAND) < abs(count - COUNT_BAND) else trial
        self.band = band
        self._mark("DAC search")
        self.state = "dac"
        self.counting = True
        steps = 0
        while True:
            code = yield from self._dac_search()
            if CODE_MIN <= code <= CODE_MAX:
                self.code = code
                return
            step = 1 if code > CODE_MAX else -1
            if steps >= BAND_STEPS or not 0 <= self.band + step <= 15:
                break
            steps += 1
            self.band += step
        self.calibration_failed = True
        self.code = min(max(code, CODE_MIN), CODE_MAX)
        self._mark("calibration failed")

    def _dac_search(self):
        self.code = CODE_LOW
        yield from self._wait(SETTLE_DAC)
        self.c16 = yield from self._count(COUNT_DAC)
        self.code = CODE_HIGH
        yield from self._wait(SETTLE_DAC)
        self.c48 = yield from self._count(COUNT_DAC)
        slope = self.c48 - self.c16
        if slope <= 0:
            return -1
        code = CODE_LOW + round_half_away((CODE_HIGH - CODE_LOW) * (COUNT_DAC - self.c16), slope)
        if not 0 <= code <= 63:
            return code
        self.code = code
        yield from self._wait(SETTLE_DAC)
        final = yield from self._count(COUNT_FINAL)
        return code - round_half_away((final - COUNT_FINAL) * (CODE_HIGH - CODE_LOW), 2 * slope)

    def _acquire_and_hold(self):
        while True:
            self._mark("acquire")
            self.state = "acquire"
            self.counting = False
            self.preset = self.code * 64
            self.close = False
            self.divider_reset = True
            yield
            self.divider_reset = False
            self.close = True
            self.training = self.fraction != 0
            self.lms_history = []
            self.lms_last_residue = None
            started = self.cycle
            result = yield from self._lock(started)
            if result == "standby":
                result = yield from self._sleep()
            if result == "search":
                return "search"

    def _lock(self, started):
        while True:
            if self.training and self._lms_turns() >= LMS_TURNS and self.cycle - started >= LMS_MINIMUM:
                self.training = False
                self.trained = True
                self._mark("trained")
            if self.standby:
                return "standby"
            if self.filter.gear == 3 and not self.training:
                count = yield from self._count(COUNT_LOCK)
                if self.filter.gear == 3 and abs(count - COUNT_LOCK) <= LOCK_TOLERANCE:
                    break
                continue
            yield
        self.lock = True
        self.state = "lock"
        self._mark("lock")
        while True:
            count = 0
            for _ in range(COUNT_LOCK):
                yield
                count += self.edges
                if self.standby:
                    return "standby"
                if self.filter.integral in (INTEGRAL_LOW, INTEGRAL_HIGH):
                    return self._lose("clamp")
                if self.signs_alike >= SIGN_RUN and self.filter.gear == 3:
                    self.filter.gear = 2
                    self.filter.window_count = 0
                    self.filter.sign_sum = 0
                    self._mark("gear 2")
            if abs(count - COUNT_LOCK) >= LOSS_TOLERANCE:
                return self._lose("count")

    def _lose(self, reason):
        self.lock = False
        self.losses += 1
        self.close = False
        self._mark(f"loss of lock ({reason})")
        return "search"

    def _sleep(self):
        self._mark("standby")
        self.lock = False
        self.state = "standby"
        self.code = self.filter.integral >> 12
        self.enables.update(ring=False, ldo=False, dtc=False)
        self.divider_reset = True
        while self.standby:
            yield
        self._mark("wake")
        self.enables["ldo"] = True
        yield from self._wait(self.ldo_wait)
        self.enables.update(ring=True, dtc=True)
        self.divider_reset = False
        self.close = False
        self.state = "wake"
        self.counting = True
        count = yield from self._count(COUNT_WAKE)
        code = self.code - round_half_away((count - COUNT_WAKE) * (CODE_HIGH - CODE_LOW), self.c48 - self.c16)
        if code > CODE_MAX and self.band < 15:
            self.band += 1
            code = 32
        elif code < CODE_MIN and self.band > 0:
            self.band -= 1
            code = 32
        self.code = min(max(code, CODE_MIN), CODE_MAX)
        return "acquire"
