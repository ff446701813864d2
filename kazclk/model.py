# =============================================================================
# model.py  phase-domain model of the analog loop blocks
# =============================================================================
import bisect
import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.linalg import expm

T_REF = 20e-9
STEPS = 20                              # integration steps a reference cycle
BANDS = 16
TAPS = 8
FINE_CODES = 64
WINDOW_CODES = (4, 59)
DAC_CODES = 64
TABLE_TOLERANCE = 0.5                   # fall allowed in a DTC table row, in mean fine steps
OPTIONAL = ("dtc_table_s", "dac_level_v", "dac_dither_v")   # fields a parameter file written before them may lack


class ParameterError(ValueError):
    pass


def interpolate(x, xp, fp, left=None, right=None):
    """np.interp of one point on lists, to the last bit.

    The model calls it a few hundred thousand times a run, where building
    arrays on every call took most of the run's time.
    """
    if x < xp[0]:
        return fp[0] if left is None else left
    if x > xp[-1]:
        return fp[-1] if right is None else right
    if x == xp[-1]:
        return fp[-1]
    j = bisect.bisect_right(xp, x) - 1
    if xp[j] == x:
        return fp[j]
    return (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j]) * (x - xp[j]) + fp[j]


def ring_curve(vreg, level, hertz):
    """Loaded ring frequency at VREG, linear between points and along the end slopes beyond."""
    if vreg < level[0]:
        return hertz[0] + (vreg - level[0]) * (hertz[1] - hertz[0]) / (level[1] - level[0])
    if vreg > level[-1]:
        return hertz[-1] + (vreg - level[-1]) * (hertz[-1] - hertz[-2]) / (level[-1] - level[-2])
    return interpolate(vreg, level, hertz)


# =============================================================================
# Parameters of one corner
# =============================================================================

@dataclass
class Parameters:
    corner: str

    # reference
    ref_period_s: float                 # specification, 50 MHz reference

    # DTC
    dtc_tap_s: list                     # model bench, dtc fit: delay from the buffered reference at each tap, fine 0
    dtc_fine_lsb_s: float               # model bench, dtc fit: fine code 63 against 0 at taps 3 and 4, over 63
    dtc_step: int                       # model bench, dtc fit: fine codes per coarse step (compared, not written)
    dtc_gain: int                       # model bench, dtc fit: codes per ring period at the target, 4 fraction bits
    dtc_offset: int                     # model bench, dtc fit: code that centres one ring period in the range

    # detector
    trip_s: float                       # model bench, trip fit behind the DTC in the core (trip_ps)
    detector_noise_s: float             # model bench, trip fit: half its last bisection step, the band left undecided

    # DAC, filter and LDO
    vreg_code4_v: float                 # model bench, dac window fit: VREG at code 4 with the fitted ring current
    vreg_code59_v: float                # model bench, dac window fit: VREG at code 59 with the fitted ring current
    dac_pole_hz: float                  # model bench, start-up deck ac: -90 degree point, probe into fb to vref
    dac_pole_q: float                   # model bench, start-up deck ac: gain at that point
    ldo_bandwidth_hz: float             # model bench, start-up deck ac: -3 dB of VREG over vref, ring load

    # start-up of bias, DAC and LDO
    startup_time_s: list                # model bench, start-up deck: time after en_dac and en_ldo
    startup_error_v: list               # model bench, start-up deck: VREG less its settled level
    startup_settle_s: float             # model bench, start-up deck: VREG within half a unit for good, ring start in
    wake_time_s: list                   # model bench, start-up deck: time after en_ldo at wake
    wake_error_v: list                  # model bench, start-up deck: VREG less its settled level
    wake_settle_s: float                # model bench, start-up deck: VREG within half a unit for good, ring start in

    # ring
    band_hz: list                       # model bench, band table: bare ring at vreg_band_v, times band_scale
    vreg_band_v: float                  # model bench, dac window fit: VREG at code 32 with the fitted ring current
    ring_band: int                      # model bench, loaded ring fit: band of the curve below
    ring_vreg_v: list                   # model bench, loaded ring fit: mean VREG of each level
    ring_hz: list                       # model bench, loaded ring fit: frequency at each level

    # divider
    divider_delay_s: float              # model bench, loaded ring fit: ring edge to divider output edge
    divider_high_s: float               # model bench, loaded ring fit: high time of the divider output at 17

    # DTC table, coarse tap by fine code; empty for the linear law of the fit above
    dtc_table_s: list = field(default_factory=list)

    # DAC levels with the ring's load; empty for the straight line through codes 4 and 59
    dac_level_v: list = field(default_factory=list)      # model bench, dac level deck: VREG at codes 0 to 63
    dac_dither_v: list = field(default_factory=list)     # model bench, dac level deck: step of the dither unit at each code

    def __post_init__(self):
        self.check()

    def check(self):
        lengths = {"dtc_tap_s": TAPS, "band_hz": BANDS}
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ParameterError("corner must be a name")
                continue
            if item.name == "dtc_table_s":
                self._check_table(value)
                continue
            if item.name in ("dac_level_v", "dac_dither_v"):
                continue
            values = value if isinstance(value, list) else [value]
            if isinstance(value, list) and (item.name in lengths and len(value) != lengths[item.name]):
                raise ParameterError(f"{item.name} holds {len(value)} values, not {lengths[item.name]}")
            for number in values:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ParameterError(f"{item.name} = {number!r} is not a finite number")
        for name in ("ref_period_s", "dtc_fine_lsb_s", "dac_pole_hz", "dac_pole_q", "ldo_bandwidth_hz",
                     "divider_delay_s", "divider_high_s", "vreg_band_v"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        if self.detector_noise_s < 0:
            raise ParameterError("detector_noise_s must not be negative")
        if np.any(np.diff(self.dtc_tap_s) <= 0):
            raise ParameterError("dtc_tap_s must rise with the tap")
        if min(self.band_hz) <= 0 or np.any(np.diff(self.band_hz) <= 0):
            raise ParameterError("band_hz must be positive and rise with the band")
        if not 0 <= self.ring_band < BANDS or not isinstance(self.ring_band, int):
            raise ParameterError(f"ring_band {self.ring_band} outside 0 to 15")
        if len(self.ring_vreg_v) < 2 or len(self.ring_vreg_v) != len(self.ring_hz):
            raise ParameterError("the ring curve needs two or more points of VREG and frequency")
        if np.any(np.diff(self.ring_vreg_v) <= 0) or np.any(np.diff(self.ring_hz) <= 0):
            raise ParameterError("the ring curve must rise with VREG")
        if self.vreg_code59_v <= self.vreg_code4_v:
            raise ParameterError("VREG must rise with the DAC code")
        for times, errors in (("startup_time_s", "startup_error_v"), ("wake_time_s", "wake_error_v")):
            time, error = getattr(self, times), getattr(self, errors)
            if len(time) < 2 or len(time) != len(error) or np.any(np.diff(time) <= 0):
                raise ParameterError(f"{times} and {errors} must be equal, rising tables")
        self._check_levels(self.dac_level_v, self.dac_dither_v)

    @staticmethod
    def _check_levels(levels, dither):
        for name, values in (("dac_level_v", levels), ("dac_dither_v", dither)):
            if not isinstance(values, list):
                raise ParameterError(f"{name} must be a list")
            for number in values:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ParameterError(f"{name} holds {number!r}, not a finite number")
        if not levels and not dither:
            return
        if len(levels) != DAC_CODES or len(dither) != DAC_CODES:
            raise ParameterError(f"dac_level_v and dac_dither_v must hold {DAC_CODES} values each, "
                                 f"not {len(levels)} and {len(dither)}")
        steps = np.diff(levels)
        if np.any(steps <= 0):
            code = int(np.argmin(steps))
            raise ParameterError(f"the DAC is not monotonic: VREG falls by {-steps[code] * 1e6:.1f} uV "
                                 f"from code {code} to {code + 1}")
        if min(dither) <= 0:
            raise ParameterError(f"the dither unit does not raise VREG at code {int(np.argmin(dither))}")

    @staticmethod
    def _check_table(table):
        if not isinstance(table, list):
            raise ParameterError("dtc_table_s must be a list of rows")
        if not table:
            return
        if len(table) != TAPS or any(not isinstance(row, list) or len(row) != FINE_CODES for row in table):
            raise ParameterError(f"dtc_table_s must hold {TAPS} rows of {FINE_CODES} delays")
        for row in table:
            for number in row:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ParameterError(f"dtc_table_s holds {number!r}, not a finite number")
        delays = np.array(table, dtype=float)

        # A binary-weighted fine bank under mismatch can step back slightly
        # at a major carry, so a fall of less than half the row's mean step
        # is accepted. A larger one means a broken bank.
        for tap, row in enumerate(delays):
            mean_step = (row[-1] - row[0]) / (FINE_CODES - 1)
            if mean_step <= 0:
                raise ParameterError(f"dtc_table_s row {tap} does not rise with the fine code")
            steps = np.diff(row)
            if np.any(steps < -TABLE_TOLERANCE * mean_step):
                code = int(np.argmin(steps))
                raise ParameterError(f"dtc_table_s row {tap} falls by {-steps[code] * 1e12:.2f} ps "
                                     f"from fine code {code} to {code + 1}")
        if np.any(np.diff(delays[:, 0]) <= 0):
            raise ParameterError("dtc_table_s must rise with the tap at fine code 0")

    # ------------------------------------------------------------------ files
    @classmethod
    def load(cls, path) -> "Parameters":
        try:
            document = json.loads(Path(path).read_text())
        except (OSError, ValueError) as failure:
            raise ParameterError(f"{path}: {failure}") from None
        if not isinstance(document, dict) or not isinstance(document.get("parameters"), dict):
            raise ParameterError(f"{path}: no parameters object")
        values = document["parameters"]
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in values and name not in OPTIONAL]
        unknown = [name for name in values if name not in names]
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**values)

    def save(self, path, header=None) -> None:
        document = {"header": dict(header or {}), "parameters": asdict(self)}
        Path(path).write_text(json.dumps(document, indent=1) + "\n")

    # ------------------------------------------------------------------ derived
    def right_gain(self, ratio):
        """DTC gain for one ring period at ratio N.F, 4 fraction bits: 16 x reference period / (N.F x fine LSB)."""
        return 16 * self.ref_period_s / (ratio * self.dtc_fine_lsb_s)

    @property
    def dtc_tap_loads(self):
        """Mean coarse tap of the DTC table at fine code 0, in fine loads: the step the trim should find."""
        if not self.dtc_table_s:
            raise ParameterError("the parameters hold no DTC table")
        starts = [row[0] for row in self.dtc_table_s]
        return float(np.mean(np.diff(starts)) / self.dtc_fine_lsb_s)

    @property
    def vreg_unit_v(self):
        return (self.vreg_code59_v - self.vreg_code4_v) / (WINDOW_CODES[1] - WINDOW_CODES[0])

    def vreg_static(self, units):
        """Settled VREG at a mean DAC level in units, a fine word over 64.

        With the measured levels, the fraction of a unit is the dither
        unit's duty at the code below. Below code 0 the line through the end
        codes carries on, and above code 63 the dither unit's step.
        """
        if not self.dac_level_v:
            return self.vreg_code4_v + (units - WINDOW_CODES[0]) * self.vreg_unit_v
        levels = self.dac_level_v
        if units < 0:
            return levels[0] + units * (levels[-1] - levels[0]) / (DAC_CODES - 1)
        code = min(math.floor(units), DAC_CODES - 1)
        return levels[code] + (units - code) * self.dac_dither_v[code]

    def dac_level(self, code, dither):
        """Settled VREG at a DAC code with the dither unit on or off."""
        if not self.dac_level_v:
            return self.vreg_static(code + dither)
        return self.dac_level_v[code] + dither * self.dac_dither_v[code]

    def ring_frequency(self, band, vreg):
        """Ring frequency at a band and VREG.

        The band table gives each band at vreg_band_v, and the loaded curve
        at ring_band scales it with VREG, since the relative gain is held
        nearly the same over the bands. Beyond the curve its end slopes
        carry on.
        """
        level = [float(value) for value in self.ring_vreg_v]
        hertz = [float(value) for value in self.ring_hz]
        ratio = ring_curve(vreg, level, hertz) / ring_curve(self.vreg_band_v, level, hertz)
        return self.band_hz[band] * max(ratio, 0.01)

    def dtc_delay(self, coarse, fine):
        if self.dtc_table_s:
            return self.dtc_table_s[coarse][fine]
        return self.dtc_tap_s[coarse] + fine * self.dtc_fine_lsb_s


# =============================================================================
# Loop latency
# =============================================================================

LOGIC_LATENCY = 1.0                     # cycles: sign taken on the falling edge, new code on the next rising edge


def loop_latency(pole_hz, pole_q, ldo_hz, ref_period, logic=LOGIC_LATENCY):
    """Latency D from the detector's decision to the ring's frequency, in reference cycles.

    The filter's pole pair and the LDO's pole add their group delay at DC,
    the first moment of their impulse response: 1/(Q w0) for the pair and
    1/wl for the LDO.
    """
    values = (pole_hz, pole_q, ldo_hz, ref_period, logic)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ParameterError("the latency needs finite poles, Q and period")
    if min(pole_hz, pole_q, ldo_hz, ref_period) <= 0 or logic < 0:
        raise ParameterError("the latency needs positive poles, Q and period")
    delay = 1 / (pole_q * 2 * math.pi * pole_hz) + 1 / (2 * math.pi * ldo_hz)
    return logic + delay / ref_period


def gain_margins(gains, latency):
    """Kp/4 less Ki D of every gear, in fine LSB, from gains as {gear: (Kp in LSB, Ki in 1/64 LSB a cycle)}."""
    if not gains or not math.isfinite(latency) or latency <= 0:
        raise ParameterError("the margins need a gain table and a positive latency")
    margins = {}
    for gear, pair in sorted(gains.items()):
        if len(pair) != 2 or min(pair) <= 0:
            raise ParameterError(f"gear {gear} has no positive Kp and Ki")
        kp, ki = pair
        margins[gear] = (kp / 4, ki / 64 * latency, kp / 4 - ki / 64 * latency)
    return margins


# =============================================================================
# One reference cycle of the analog side
# =============================================================================

@dataclass
class CycleResult:
    early: int
    divider_edges: list
    vreg: float
    ring_hz: float
    error_s: float
    ring_edges: list = field(default_factory=list)


@dataclass
class Divider:
    held: bool = False
    next_edge: float = math.nan         # ring edge index that launches the next output edge
    modulus: int = 17
    edges: list = field(default_factory=list)


class Analog:
    def __init__(self, parameters: Parameters, seed: int = 1):
        self.p = parameters
        self.random = np.random.default_rng(seed)
        self.cycle_count = 0
        self.offset = 0.0

        # filter poles and LDO as one linear system, VREG = state[2]
        w0 = 2 * math.pi * parameters.dac_pole_hz
        wl = 2 * math.pi * parameters.ldo_bandwidth_hz
        a = np.array([[0.0, 1.0, 0.0],
                      [-w0 * w0, -w0 / parameters.dac_pole_q, 0.0],
                      [wl, 0.0, -wl]])
        b = np.array([0.0, w0 * w0, 0.0])
        step = parameters.ref_period_s / STEPS
        block = np.zeros((4, 4))
        block[:3, :3] = a * step
        block[:3, 3] = b * step
        discrete = expm(block)
        self.a_step = discrete[:3, :3]
        self.b_step = discrete[:3, 3]
        self.state = np.zeros(3)

        # ring curve as lists, read at every step
        self.ring_level = [float(value) for value in parameters.ring_vreg_v]
        self.ring_hertz = [float(value) for value in parameters.ring_hz]
        self.ring_reference = ring_curve(parameters.vreg_band_v, self.ring_level, self.ring_hertz)

        self.phase = 0.0                # ring cycles since power-up
        self.divider = Divider()
        self.enabled = dict(bias=False, ldo=False, dac=False, ring=False, dtc=False)
        self.dac_on = math.nan
        self.ldo_on = math.nan
        self.cold = True
        self.dtc_code = None
        self.vreg = 0.0
        self.ring_hz = 0.0

    def ring_offset(self, ppm: float) -> None:
        """Ring frequency offset from now on, in ppm; each call replaces the last."""
        self.offset = ppm * 1e-6

    # ------------------------------------------------------------------ supply
    def _start_error(self, time):
        p = self.p
        if not self.enabled["ldo"]:
            return 0.0
        if self.cold:
            return float(interpolate(time - self.dac_on, p.startup_time_s, p.startup_error_v,
                                     left=p.startup_error_v[0], right=0.0))
        return float(interpolate(time - self.ldo_on, p.wake_time_s, p.wake_error_v,
                                 left=p.wake_error_v[0], right=0.0))

    def _enables(self, start, en_bias, en_ldo, en_dac, en_ring, en_dtc, level):
        rising = {name: new and not self.enabled[name]
                  for name, new in (("bias", en_bias), ("ldo", en_ldo), ("dac", en_dac),
                                    ("ring", en_ring), ("dtc", en_dtc))}
        if rising["dac"]:
            self.dac_on = start
        if rising["ldo"]:
            self.ldo_on = start
            self.cold = rising["dac"] or not self.enabled["dac"]
            self.state = np.array([level, 0.0, level])
        if rising["dac"] and not rising["ldo"]:
            self.state[:2] = [level, 0.0]
        self.enabled = dict(bias=en_bias, ldo=en_ldo, dac=en_dac, ring=en_ring, dtc=en_dtc)

    # ------------------------------------------------------------------ divider
    def _divider(self, modulus, ring_edges):
        """Advance the divider over the ring edges of one step, as (index, time)."""
        divider = self.divider
        launched = []
        for index, time in ring_edges:
            if divider.held:
                continue
            if math.isnan(divider.next_edge):
                divider.modulus = modulus
                divider.next_edge = index + modulus
                continue
            if index >= divider.next_edge:
                launched.append(time + self.p.divider_delay_s)
                divider.modulus = modulus
                divider.next_edge = index + modulus
        return launched

    # ------------------------------------------------------------------ cycle
    def cycle(self, *, band: int, dac_code: int, dither: int, dtc_coarse: int, dtc_fine: int,
              modulus: int, divider_reset: bool, en_bias: bool, en_ldo: bool, en_dac: bool,
              en_ring: bool, en_dtc: bool) -> CycleResult:
        p = self.p
        if not 0 <= band < BANDS or not 0 <= dac_code < 64 or dither not in (0, 1):
            raise ValueError(f"band {band}, DAC code {dac_code} or dither {dither} out of range")
        if not 0 <= dtc_coarse < TAPS or not 0 <= dtc_fine < 64 or not 1 <= modulus < 32:
            raise ValueError(f"DTC code {dtc_coarse}.{dtc_fine} or modulus {modulus} out of range")
        start = self.cycle_count * p.ref_period_s
        level = p.dac_level(dac_code, dither)
        self._enables(start, en_bias, en_ldo, en_dac, en_ring, en_dtc, level)

        # The divider's hold is released at this edge, and the first ring
        # edge after it restarts the count.
        if divider_reset or self.divider.held:
            self.divider.held = divider_reset
            self.divider.next_edge = math.nan

        running = en_bias and en_ldo and en_ring
        step = p.ref_period_s / STEPS
        frequency = self._ring_frequency(band, self._vreg(start)) * (1 + self.offset) if running else 0.0
        launched = []
        ring_edges = []
        for index in range(STEPS):
            self.state = self.a_step @ self.state + self.b_step * level
            time = start + (index + 1) * step
            vreg = self._vreg(time)
            following = self._ring_frequency(band, vreg) * (1 + self.offset) if running else 0.0
            before = self.phase
            self.phase += (frequency + following) / 2 * step
            edges = []
            for edge in range(math.floor(before) + 1, math.floor(self.phase) + 1):
                edges.append((edge, time - step + step * (edge - before) / (self.phase - before)))
            ring_edges += [moment for _, moment in edges]
            launched += self._divider(modulus, edges)
            frequency = following
        self.vreg = self._vreg(start + p.ref_period_s)
        self.ring_hz = frequency

        # divider output edges, kept a few cycles for the detector
        self.divider.edges = [edge for edge in self.divider.edges if edge > start - 3 * p.ref_period_s]
        self.divider.edges += launched
        stop = start + p.ref_period_s
        inside = [float(edge - start) for edge in self.divider.edges if start <= edge < stop]

        early, error = self._detect(start, en_dtc, dtc_coarse, dtc_fine)
        self.cycle_count += 1
        return CycleResult(early=early, divider_edges=inside, vreg=self.vreg, ring_hz=self.ring_hz,
                           error_s=error, ring_edges=ring_edges)

    def _ring_frequency(self, band, vreg):
        ratio = ring_curve(vreg, self.ring_level, self.ring_hertz) / self.ring_reference
        return self.p.band_hz[band] * max(ratio, 0.01)

    def _vreg(self, time):
        if not self.enabled["ldo"]:
            return 0.0
        return float(self.state[2]) + self._start_error(time)

    def _detect(self, start, en_dtc, coarse, fine):
        """Sign at this cycle's DTC edge, whose code the previous cycle set.

        The DTC takes its code in the middle of the cycle after the logic
        launches it, so a code acts on the next reference edge.
        """
        code = self.dtc_code if self.dtc_code is not None else (coarse, fine)
        self.dtc_code = (coarse, fine) if en_dtc else None
        if not en_dtc or code is None:
            return 0, math.nan
        p = self.p
        clock = start + p.dtc_delay(*code)
        edges = np.array(self.divider.edges)
        if edges.size == 0:
            return 0, math.nan
        errors = edges - clock - p.trip_s
        nearest = float(errors[np.argmin(np.abs(errors))])
        error = nearest if abs(nearest) < p.ref_period_s / 2 else math.nan
        sample = clock + p.trip_s + (self.random.normal(0.0, p.detector_noise_s) if p.detector_noise_s else 0.0)
        before = edges[edges <= sample]
        early = int(before.size > 0 and sample - before.max() < p.divider_high_s)
        return early, error
