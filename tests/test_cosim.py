# =============================================================================
# test_cosim.py  checks of the loop benches' co-simulation plumbing
# =============================================================================
import math

import numpy as np
import pytest

from kazclk import cosim
from kazclk.cosim import BenchError, frequency, held_pins

VDD = 1.8


def clock(frequency_hz, stop, duty=0.5, step=2e-12):
    time = np.arange(0, stop, step)
    phase = (time * frequency_hz) % 1.0
    return time, np.where(phase < duty, VDD, 0.0)


# -----------------------------------------------------------------------------
# Ring frequency
# -----------------------------------------------------------------------------

def test_frequency_known_clock():
    time, value = clock(862.5e6, 60e-9)
    assert frequency(time, value, 10e-9, 50e-9, VDD) == pytest.approx(862.5e6, rel=1e-4)


def test_frequency_not_doubled_by_duty_cycle():
    time, value = clock(450e6, 80e-9, duty=0.3)
    assert frequency(time, value, 5e-9, 75e-9, VDD) == pytest.approx(450e6, rel=1e-4)


def test_frequency_window_only():
    slow_time, slow = clock(500e6, 40e-9)
    fast_time, fast = clock(900e6, 40e-9)
    time = np.concatenate([slow_time, fast_time[1:] + 40e-9])
    value = np.concatenate([slow, fast[1:]])
    assert frequency(time, value, 45e-9, 75e-9, VDD) == pytest.approx(900e6, rel=1e-3)
    assert frequency(time, value, 5e-9, 35e-9, VDD) == pytest.approx(500e6, rel=1e-3)


def test_frequency_stopped_ring_fails():
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(BenchError):
        frequency(time, np.full_like(time, VDD), 5e-9, 35e-9, VDD)


# -----------------------------------------------------------------------------
# Preset pins
# -----------------------------------------------------------------------------

def pin(value, name):
    index = cosim.PINS.index(name)
    return value >> (len(cosim.PINS) - 1 - index) & 1


def test_held_pins_fields():
    preset = dict(band=10, offset=85, step=38)
    value = held_pins(preset, 1966)
    assert value < 1 << len(cosim.PINS)

    modulus = sum(pin(value, f"div_p{bit}") << bit for bit in range(5))
    assert modulus == cosim.N_INTEGER + 1
    assert pin(value, "div_rst") == 0
    assert sum(pin(value, f"dtc_c{bit}") << bit for bit in range(3)) == 2
    assert sum(pin(value, f"dtc_f{bit}") << bit for bit in range(6)) == 9
    assert sum(pin(value, f"dac_d{bit}") << bit for bit in range(6)) == 1966 >> 6
    assert sum(pin(value, f"band{bit}") << bit for bit in range(4)) == 10
    assert [pin(value, name) for name in ("en_bias", "en_ldo", "en_dac", "en_ring", "en_dtc")] == [1, 1, 1, 0, 1]
    assert pin(value, "out_s1") == pin(value, "out_s0") == 0


def test_held_pins_band_and_code_not_swapped():
    low = held_pins(dict(band=1, offset=0, step=38), 63 << 6)
    high = held_pins(dict(band=14, offset=0, step=38), 2 << 6)
    assert sum(pin(low, f"band{bit}") << bit for bit in range(4)) == 1
    assert sum(pin(high, f"band{bit}") << bit for bit in range(4)) == 14
    assert sum(pin(low, f"dac_d{bit}") << bit for bit in range(6)) == 63
    assert sum(pin(high, f"dac_d{bit}") << bit for bit in range(6)) == 2


# -----------------------------------------------------------------------------
# Co-simulation log
# -----------------------------------------------------------------------------

def test_reversal_pattern_reads_interval():
    text = "Error: time reversal (1.5606531e-08->1.559171165e-08) in Icarus Shim VPI!\n"
    found = [float(a) - float(b) for a, b in __import__("re").findall(cosim.REVERSAL, text)]
    assert found == [pytest.approx(1.481935e-11, rel=1e-6)]


def test_read_log_empty_fails(tmp_path):
    (tmp_path / "logic.log").write_text("")
    with pytest.raises(BenchError):
        cosim.read_log(tmp_path)


def test_read_log_garbled_fails(tmp_path):
    (tmp_path / "logic.log").write_text("0 5.43 2048 0 32 x 1 18 1 1 22\n")
    with pytest.raises(ValueError):
        cosim.read_log(tmp_path)


# -----------------------------------------------------------------------------
# Binary raw files
# -----------------------------------------------------------------------------

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_read_raw_known_columns(tmp_path):
    rows = [[k * 1e-12, 0.1 * k, 1.8 - 0.1 * k] for k in range(5)]
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], rows)
    time, values = cosim.read_raw(tmp_path / "a.raw", ["v(b)", "v(a)"])
    np.testing.assert_allclose(time, [0, 1e-12, 2e-12, 3e-12, 4e-12])
    np.testing.assert_allclose(values["v(a)"], [0, 0.1, 0.2, 0.3, 0.4])
    np.testing.assert_allclose(values["v(b)"], [1.8, 1.7, 1.6, 1.5, 1.4])


def test_read_raw_still_streaming_uses_the_size(tmp_path):
    rows = [[k * 1e-12, k] for k in range(4)]
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], rows, points=0)
    with (tmp_path / "a.raw").open("ab") as stream:
        stream.write(b"\0" * 8)
    time, values = cosim.read_raw(tmp_path / "a.raw", ["v(a)"])
    assert time.size == 4 and list(values["v(a)"]) == [0, 1, 2, 3]


def test_read_raw_missing_vector_or_file_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 0], [1e-12, 1]])
    with pytest.raises(BenchError):
        cosim.read_raw(tmp_path / "a.raw", ["v(b)"])
    with pytest.raises(BenchError):
        cosim.read_raw(tmp_path / "none.raw", ["v(a)"])


def test_read_raw_garbled_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nNo. Variables: 2\nValues:\n0 0\n")
    with pytest.raises(BenchError):
        cosim.read_raw(tmp_path / "a.raw", ["v(a)"])
    write_raw(tmp_path / "b.raw", ["time", "v(a)"], [[0, 0], [0, 1], [1e-12, 2]])
    with pytest.raises(BenchError):
        cosim.read_raw(tmp_path / "b.raw", ["v(a)"])
    write_raw(tmp_path / "c.raw", ["time", "v(a)"], [[0, 0]])
    with pytest.raises(BenchError):
        cosim.read_raw(tmp_path / "c.raw", ["v(a)"])
