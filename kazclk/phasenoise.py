# =============================================================================
# phasenoise.py  closed-loop phase noise and random jitter estimate
# =============================================================================
"""Linear estimate of the locked loop's phase noise and random jitter.

Edge times are in seconds. With s = j 2 pi f, z = exp(s T) and T the
reference period, the open-loop gain from the detector's time error to the
ring's edge time is

    A(f) = K_bb * D(z) * z^-L * (1 - z^-1) / (s T) * v_lsb * H_rc(s) * H_ldo(s) * (K_vreg / f_N) / s

    D(z)     = Kp + Ki / (1 - z^-1)                  fine LSB per sign
    H_rc(s)  = w0^2 / (s^2 + s w0 / Q + w0^2)        DAC filter poles
    H_ldo(s) = wl / (s + wl)                         LDO loop
    K_bb     = sqrt(2 / pi) / sigma_e                per second of error

where L is the pure latency in reference cycles (sign capture, filter and
modulator, with the poles modelled apart), v_lsb the VREG step of one fine
LSB and f_N = N / T the locked carrier. The free-running ring and every
VREG source reach the ring output through 1 / (1 + A), a high-pass. Timing
noise of the reference buffer, DTC, detector and divider enters at the
detector and reaches the output through A / (1 + A), a low-pass. A VREG density S_v becomes the edge-time density
(K_vreg / f_N)^2 S_v / (2 pi f)^2, and ring phase noise S_phi, taken at
the ring's own frequency f_ring, becomes S_phi / (2 pi f_ring)^2.

The detector's rms error sigma_e is the root sum of its random part, the
integral of (S_free + S_timing) / |1 + A|^2, and the deterministic rms error
of the locked model run. K_bb and sigma_e are solved together. The free
part above half the reference rate is taken to fall as 1/f^2, which adds
S_free(F/2) F/2. Timing densities are those of the sampled edge sequence,
one-sided from 0 to F/2. Aliasing of the ring noise by the sampling is left
out. Every figure is an estimate from the block densities it is given.
"""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kazclk.cosim import BenchError

BAND_HZ       = (10e3, 25e6)            # random jitter band
RING_SPAN     = 0.05                    # ring noise taken this close to N / T
POINTS_DECADE = 200
GAIN_RANGE    = (1e6, 1e16)             # K_bb search, 1/s
GAIN_SCAN     = 400
BB_SLOPE      = math.sqrt(2 / math.pi)


# =============================================================================
# Loop
# =============================================================================

@dataclass
class Loop:
    ref_period_s: float
    lsb_v: float                        # VREG per fine LSB
    kp_lsb: float                       # proportional step of the locked gear
    ki_lsb: float                       # integral step a cycle of the locked gear
    pole_hz: float
    pole_q: float
    ldo_hz: float
    latency_cycles: float
    n: int

    def __post_init__(self):
        for name in ("ref_period_s", "lsb_v", "kp_lsb", "pole_hz", "pole_q", "ldo_hz", "n"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"loop: {name} = {value!r} must be a positive number")
        for name in ("ki_lsb", "latency_cycles"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise BenchError(f"loop: {name} = {value!r} must be a number of at least 0")

    @classmethod
    def from_parameters(cls, parameters, kp_lsb=2, ki_lsb=1 / 64, latency_cycles=1.0, n=18):
        """Locked gear of the logic (gear 3) on the model's fitted blocks.

        The fine word carries 64 LSB a DAC unit. latency_cycles is the pure
        delay from the detector's decision to the DAC code, half a cycle to
        capture the sign and half in the filter and modulator (the twin's
        modulator registers the code on the next rising edge).
        """
        return cls(ref_period_s=parameters.ref_period_s, lsb_v=parameters.vreg_unit_v / 64,
                   kp_lsb=kp_lsb, ki_lsb=ki_lsb, pole_hz=parameters.dac_pole_hz,
                   pole_q=parameters.dac_pole_q, ldo_hz=parameters.ldo_bandwidth_hz,
                   latency_cycles=latency_cycles, n=n)

    @property
    def carrier_hz(self):
        return self.n / self.ref_period_s

    def open_loop(self, frequency, gain, k_vreg_hz_v):
        """A(f) at K_bb = gain, about the locked carrier N / T."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        period = self.ref_period_s
        z_inverse = np.exp(-s * period)
        filter_ = self.kp_lsb + self.ki_lsb / (1 - z_inverse)
        hold = (1 - z_inverse) / (s * period)
        w0 = 2 * math.pi * self.pole_hz
        poles = w0 ** 2 / (s ** 2 + s * w0 / self.pole_q + w0 ** 2)
        ldo = 1 / (1 + s / (2 * math.pi * self.ldo_hz))
        delay = np.exp(-s * self.latency_cycles * period)
        ring = k_vreg_hz_v / self.carrier_hz / s
        return gain * filter_ * delay * hold * self.lsb_v * poles * ldo * ring


# =============================================================================
# Results
# =============================================================================

@dataclass
class PhaseNoiseEstimate:
    frequency_hz: np.ndarray
    carrier_hz: float                   # N / T
    phase_noise: dict                   # source -> one-sided S_phi at the ring output, rad^2/Hz at N / T
    rj_s: dict                          # source -> rms jitter in the band
    rj_total_s: float
    k_bb: float                         # 1/s
    sigma_e_s: float                    # detector rms error used, random and deterministic
    sigma_random_s: float
    deterministic_s: float
    bandwidth_hz: float                 # |A| = 1
    phase_margin_deg: float
    solutions: int                      # self-consistent gains found on the scan
    notes: list = field(default_factory=list)

    def save(self, path, header=None):
        """JSON of the estimate; header says which run made it."""
        document = {"header": dict(header or {}), "frequency_hz": self.frequency_hz.tolist(),
                    "carrier_hz": self.carrier_hz,
                    "phase_noise": {name: values.tolist() for name, values in self.phase_noise.items()},
                    "rj_s": self.rj_s, "rj_total_s": self.rj_total_s, "k_bb": self.k_bb,
                    "sigma_e_s": self.sigma_e_s, "sigma_random_s": self.sigma_random_s,
                    "deterministic_s": self.deterministic_s, "bandwidth_hz": self.bandwidth_hz,
                    "phase_margin_deg": self.phase_margin_deg, "solutions": self.solutions, "notes": self.notes}
        Path(path).write_text(json.dumps(document, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        """(estimate, header) from a file written by save."""
        try:
            document = json.loads(Path(path).read_text())
            header = document.pop("header")
            frequency = np.asarray(document.pop("frequency_hz"), dtype=float)
            phase_noise = {name: np.asarray(values, dtype=float)
                           for name, values in document.pop("phase_noise").items()}
            estimate = cls(frequency_hz=frequency, phase_noise=phase_noise, **document)
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as failure:
            raise BenchError(f"phase noise: {path}: {failure}") from None
        if not phase_noise or any(values.shape != frequency.shape or not np.all(np.isfinite(values))
                                  for values in phase_noise.values()):
            raise BenchError(f"phase noise: {path}: garbled spectra")
        return estimate, header


# =============================================================================
# Inputs
# =============================================================================

def _spectrum(name, pair, band):
    """(frequency, density) checked and on rising frequency; must cover the band."""
    try:
        frequency, density = (np.asarray(item, dtype=float) for item in pair)
    except (TypeError, ValueError):
        raise BenchError(f"phase noise: {name} is not a (frequency, density) pair") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BenchError(f"phase noise: {name} needs equal 1-D frequency and density arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BenchError(f"phase noise: {name} holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"phase noise: {name} frequencies must be positive and rising")
    if np.any(density < 0):
        raise BenchError(f"phase noise: {name} has a negative density")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise BenchError(f"phase noise: {name} covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {band[0]:.3g} to {band[1]:.3g} Hz")
    return frequency, density


def _on_grid(frequency, density, grid):
    """Log-log interpolation; a zero density stays zero."""
    floor = 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    return np.where(values <= floor * 10, 0.0, values)


def _integrate(frequency, density):
    return float(np.trapezoid(density, frequency))


# =============================================================================
# Estimate
# =============================================================================

def estimate(ring, vreg_noise, timing_noise, k_vreg_hz_v, loop, deterministic_s, band=BAND_HZ):
    """Closed-loop phase noise by source and random jitter in band, an estimate.

    ring is (frequency, one-sided S_phi in rad^2/Hz, ring frequency) of the
    free-running ring; vreg_noise maps a source to (frequency, S_v in V^2/Hz)
    at the ring's VREG; timing_noise maps a source to (frequency, S_t in
    s^2/Hz) of the edge time at the detector. Phase noise is returned at
    the locked carrier N / T, 900 MHz at N = 18.
    """
    if not isinstance(loop, Loop):
        raise BenchError("phase noise: loop must be a Loop")
    for name, value in (("K_vreg", k_vreg_hz_v), ("deterministic error", deterministic_s)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"phase noise: {name} = {value!r} is not a finite number of at least 0")
    if k_vreg_hz_v <= 0:
        raise BenchError("phase noise: K_vreg must be positive")
    if not (0 < band[0] < band[1] <= 0.5 / loop.ref_period_s * (1 + 1e-9)):
        raise BenchError(f"phase noise: band {band} must lie inside half the reference rate")
    try:
        ring_frequency, ring_psd, ring_hz = ring
    except (TypeError, ValueError):
        raise BenchError("phase noise: ring must be (frequency, psd, ring frequency)") from None
    if not isinstance(ring_hz, (int, float)) or not math.isfinite(ring_hz) or ring_hz <= 0:
        raise BenchError(f"phase noise: ring frequency {ring_hz!r} is not positive")
    if abs(ring_hz / loop.carrier_hz - 1) > RING_SPAN:
        raise BenchError(f"phase noise: the ring noise is taken at {ring_hz / 1e6:.2f} MHz, not near "
                         f"N / T = {loop.carrier_hz / 1e6:.2f} MHz")
    if not isinstance(vreg_noise, dict) or not isinstance(timing_noise, dict):
        raise BenchError("phase noise: VREG and timing noise must be dicts of source to spectrum")
    names = ["ring"] + list(vreg_noise) + list(timing_noise)
    if len(set(names)) != len(names):
        raise BenchError(f"phase noise: a source name is used twice in {names}")

    # common grid, edge-time densities of the free and detector sources
    half = 0.5 / loop.ref_period_s
    decades = math.log10(band[1] / band[0])
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), int(POINTS_DECADE * decades) + 1)
    omega2 = (2 * math.pi * grid) ** 2
    free, detector = {}, {}
    frequency, density = _spectrum("ring", (ring_frequency, ring_psd), band)
    free["ring"] = _on_grid(frequency, density, grid) / (2 * math.pi * ring_hz) ** 2
    for name, pair in vreg_noise.items():
        frequency, density = _spectrum(f"VREG source {name}", pair, band)
        free[name] = (k_vreg_hz_v / loop.carrier_hz) ** 2 * _on_grid(frequency, density, grid) / omega2
    for name, pair in timing_noise.items():
        frequency, density = _spectrum(f"timing source {name}", pair, band)
        detector[name] = _on_grid(frequency, density, grid)

    free_total = sum(free.values())
    detector_total = sum(detector.values()) if detector else np.zeros_like(grid)
    tail = free_total[-1] * grid[-1] if grid[-1] >= half * (1 - 1e-9) else 0.0

    def random_error(gain):
        sensitivity = 1 / np.abs(1 + loop.open_loop(grid, gain, k_vreg_hz_v)) ** 2
        return math.sqrt(_integrate(grid, (free_total + detector_total) * sensitivity) + tail)

    def mismatch(gain):
        sigma = math.sqrt(random_error(gain) ** 2 + deterministic_s ** 2)
        return math.log(gain * sigma / BB_SLOPE)

    # self-consistent gain: scan, then bisect each sign change
    gains = np.logspace(math.log10(GAIN_RANGE[0]), math.log10(GAIN_RANGE[1]), GAIN_SCAN)
    values = np.array([mismatch(gain) for gain in gains])
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    if changes.size == 0:
        raise BenchError("phase noise: no self-consistent bang-bang gain in "
                         f"{GAIN_RANGE[0]:.0e} to {GAIN_RANGE[1]:.0e} 1/s")
    roots = []
    for index in changes:
        low, high = math.log(gains[index]), math.log(gains[index + 1])
        sign_low = np.sign(values[index])
        for _ in range(60):
            middle = (low + high) / 2
            if np.sign(mismatch(math.exp(middle))) == sign_low:
                low = middle
            else:
                high = middle
        roots.append(math.exp((low + high) / 2))

    # closed loop about the carrier
    carrier = loop.carrier_hz
    to_phase = (2 * math.pi * carrier) ** 2
    inside = (grid >= band[0] * (1 - 1e-9)) & (grid <= band[1] * (1 + 1e-9))

    def closed(gain):
        open_loop = loop.open_loop(grid, gain, k_vreg_hz_v)
        high_pass = 1 / np.abs(1 + open_loop) ** 2
        low_pass = np.abs(open_loop / (1 + open_loop)) ** 2
        phase_noise = {name: to_phase * values * high_pass for name, values in free.items()}
        phase_noise.update({name: to_phase * values * low_pass for name, values in detector.items()})
        rj = {name: math.sqrt(_integrate(grid[inside], values[inside])) / (2 * math.pi * carrier)
              for name, values in phase_noise.items()}
        return open_loop, phase_noise, rj, math.sqrt(sum(value ** 2 for value in rj.values()))

    # Where several gains solve it, the one with the most jitter is kept.
    gain = max(roots, key=lambda root: closed(root)[3])
    open_loop, phase_noise, rj, total = closed(gain)
    sigma_random = random_error(gain)
    sigma = math.sqrt(sigma_random ** 2 + deterministic_s ** 2)

    # unity gain and margin
    magnitude = np.abs(open_loop)
    crossing = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    notes = []
    if crossing.size:
        index = crossing[0]
        bandwidth = float(np.exp(np.interp(0.0, [-math.log(magnitude[index]), -math.log(magnitude[index + 1])],
                                           np.log(grid[index:index + 2]))))
        margin = 180 + math.degrees(np.angle(loop.open_loop(bandwidth, gain, k_vreg_hz_v)))
        margin = (margin + 180) % 360 - 180
    else:
        bandwidth, margin = math.nan, math.nan
        notes.append("the open-loop gain does not cross unity inside the band")
    if math.isfinite(margin) and margin <= 0:
        raise BenchError(f"phase noise: the linearised loop has {margin:.1f} degrees of phase margin "
                         f"at K_bb = {gain:.3g} 1/s, so the estimate does not hold")
    if len(roots) > 1:
        notes.append(f"{len(roots)} self-consistent gains; the one with the most jitter is used")
    return PhaseNoiseEstimate(frequency_hz=grid, carrier_hz=carrier, phase_noise=phase_noise, rj_s=rj,
                              rj_total_s=total,
                              k_bb=gain, sigma_e_s=sigma, sigma_random_s=sigma_random,
                              deterministic_s=float(deterministic_s), bandwidth_hz=bandwidth,
                              phase_margin_deg=margin, solutions=len(roots), notes=notes)


def worst(estimates):
    """The estimate with the largest total random jitter, as (key, estimate)."""
    if not estimates:
        raise BenchError("phase noise: no estimates to compare")
    for key, item in estimates.items():
        if not isinstance(item, PhaseNoiseEstimate) or not math.isfinite(item.rj_total_s):
            raise BenchError(f"phase noise: estimate {key} is missing or not finite")
    key = max(estimates, key=lambda name: estimates[name].rj_total_s)
    return key, estimates[key]
