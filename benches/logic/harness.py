# =============================================================================
# harness.py  kazclk_logic closed around the phase-domain model
# =============================================================================
import csv
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, Event, FallingEdge, ReadOnly, RisingEdge, Timer

from kazclk.logicbench import ring_started
from kazclk.model import Analog, CycleResult, Parameters
from kazclk.twin import LDO_WAIT, WAKE_WAIT, wait_units
from kazclk.twin import REGISTERS as TWIN_REGISTERS

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "kazclk" / "params_tt.json"

T_REF_NS = 20
SIGN_SETTLE_NS = 6                     # detector output valid after the rising edge
PULSE_NS = 2.0                         # divider output high time
LOCK_WINDOW = 50e-12                   # detector error about the trip point

# -----------------------------------------------------------------------------
# Ports of kazclk_logic
# -----------------------------------------------------------------------------
# Every RTL name the benches use is here, keyed by its role.
PORTS = {
    "clock":         "clk_ref",
    "reset_n":       "rst_n",
    "sign":          "bbpd_q",
    "divider":       "div_clk",
    "write_enable":  "reg_we",
    "address":       "reg_addr",
    "write_data":    "reg_wdata",
    "read_data":     "reg_rdata",
    "modulus":       "div_p",
    "divider_reset": "div_rst",
    "dtc_coarse":    "dtc_c",
    "dtc_fine":      "dtc_f",
    "dac_code":      "dac_d",
    "dither":        "dac_dith",
    "band":          "band",
    "en_bias":       "en_bias",
    "en_ldo":        "en_ldo",
    "en_dac":        "en_dac",
    "en_ring":       "en_ring",
    "en_dtc":        "en_dtc",
    "fine_word":     "fine_word",
    "gear":          "gear",
    "out_select":    "out_s",
    "lock":          "lock",
    "cal_fail":      "cal_fail",
}

INPUTS = ("reset_n", "sign", "divider", "write_enable", "address", "write_data")
OUTPUTS = ("modulus", "divider_reset", "dtc_coarse", "dtc_fine", "dac_code", "dither", "band",
           "en_bias", "en_ldo", "en_dac", "en_ring", "en_dtc", "fine_word", "gear", "out_select", "lock",
           "cal_fail", "read_data")
ENABLES = ("en_bias", "en_ldo", "en_dac", "en_ring", "en_dtc")

# -----------------------------------------------------------------------------
# Register map
# -----------------------------------------------------------------------------
# field: (address, low bit, width), the twin's map under the bench's names
RENAMED = {"band_manual": "band", "gain_manual": "dtc_gain", "out_select": "out_s"}
REGISTERS = {RENAMED.get(name, name): place for name, place in TWIN_REGISTERS.items()}

# read-only status: (address, low bit, width)
STATUS = {
    "lock":       (0xD, 0, 1),
    "cal_fail":   (0xD, 1, 1),
    "standby":    (0xD, 2, 1),
    "trained":    (0xD, 3, 1),
    "band":       (0xD, 4, 4),
    "code":       (0xD, 8, 6),
    "gain":       (0xE, 0, 13),
    "loss_count": (0xF, 0, 8),
    "step":       (0xF, 8, 5),
    "gear":       (0xF, 13, 3),
    "step_used":  (0x11, 0, 7),
    "step_trained": (0x11, 7, 1),
}


@dataclass
class Cycle:
    time_ns: float
    outputs: dict
    early: int
    error_s: float
    ring_hz: float
    vreg: float
    edges: list = field(default_factory=list)
    address: int = -1


class Harness:
    def __init__(self, dut, name, *, parameters=None, seed=1, folder=None):
        self.dut = dut
        self.name = name
        self.pins = {role: getattr(dut, rtl) for role, rtl in PORTS.items() if hasattr(dut, rtl)}
        missing = [PORTS[role] for role in INPUTS + OUTPUTS if role not in self.pins]
        if missing:
            raise RuntimeError(f"kazclk_logic has no port {', '.join(missing)}")
        self.parameters = parameters if parameters is not None else Parameters.load(PARAMETERS)

        # The cold wait is written to cover VREG's settling in the parameters,
        # which the reset value need not, and the wake wait keeps its reset value.
        self.ldo_wait = wait_units(self.parameters.startup_settle_s, self.parameters.ref_period_s, LDO_WAIT)
        self.wake_wait = WAKE_WAIT
        self.analog = Analog(ring_started(self.parameters, 16 * self.ldo_wait, 16 * self.wake_wait), seed=seed)
        self.folder = Path(folder or os.environ.get("KAZCLK_LOGIC_DIR", "."))
        self.cycles = []
        self.unknown = {role: 0 for role in OUTPUTS}
        self.modulus_changes = []
        self.divider_edges = []
        self.drop_edges = 0
        self.extra_edges = 0
        self.sign_override = None
        self.rejected = []
        self.watched = None
        self.running = False
        self.tick = Event()

    # -------------------------------------------------------------------------
    # Start and reset
    # -------------------------------------------------------------------------
    async def start(self, reset_cycles=4):
        for role in INPUTS:
            self.pins[role].value = 0
        Clock(self.pins["clock"], T_REF_NS, unit="ns").start()
        await self.reset(reset_cycles)
        self.running = True
        cocotb.start_soon(self._plant())
        cocotb.start_soon(self._modulus_monitor())

    async def reset(self, cycles=4):
        await FallingEdge(self.pins["clock"])
        self.pins["reset_n"].value = 0
        for _ in range(cycles):
            await FallingEdge(self.pins["clock"])
        self.pins["reset_n"].value = 1

        # the logic holds its own reset two more edges, and drops writes until then
        for _ in range(4):
            await FallingEdge(self.pins["clock"])

    # -------------------------------------------------------------------------
    # Register port
    # -------------------------------------------------------------------------
    async def write(self, address, value):
        clock = self.pins["clock"]
        await FallingEdge(clock)
        self.pins["address"].value = address
        self.pins["write_data"].value = value & 0xFFFF
        self.pins["write_enable"].value = 1
        await FallingEdge(clock)
        self.pins["write_enable"].value = 0
        if self.watched is not None:
            self.pins["address"].value = self.watched

    async def read(self, address):
        clock = self.pins["clock"]
        await FallingEdge(clock)
        self.pins["address"].value = address
        self.pins["write_enable"].value = 0
        # two edges cover a registered read port as well as a combinational one
        await RisingEdge(clock)
        await RisingEdge(clock)
        await ReadOnly()
        value = self.pins["read_data"].value
        if not value.is_resolvable:
            raise AssertionError(f"read of address {address:#x} returned {value}")
        if self.watched is not None:
            await FallingEdge(clock)
            self.pins["address"].value = self.watched
        return int(value)

    async def watch(self, name):
        """Leave the read port on a status field, so every cycle records it."""
        self.watched = STATUS[name][0]
        await FallingEdge(self.pins["clock"])
        self.pins["address"].value = self.watched

    def watched_field(self, cycle, name):
        address, low, width = STATUS[name]
        value = cycle.outputs["read_data"]
        if address != self.watched or cycle.address != address or value is None:
            return None
        return (value >> low) & ((1 << width) - 1)

    async def set_field(self, name, value):
        address, low, width = REGISTERS[name]
        mask = ((1 << width) - 1) << low
        others = [(key, spec) for key, spec in REGISTERS.items() if spec[0] == address and key != name]
        word = (value << low) & mask
        if others:
            word |= (await self.read(address)) & ~mask
        await self.write(address, word)

    async def get_field(self, name):
        address, low, width = REGISTERS[name] if name in REGISTERS else STATUS[name]
        return (await self.read(address) >> low) & ((1 << width) - 1)

    # -------------------------------------------------------------------------
    # Plant
    # -------------------------------------------------------------------------
    def _sample(self):
        outputs = {}
        for role in OUTPUTS:
            value = self.pins[role].value
            if value.is_resolvable:
                outputs[role] = int(value)
            else:
                self.unknown[role] += 1
                outputs[role] = None
        return outputs

    async def _plant(self):
        clock, sign = self.pins["clock"], self.pins["sign"]
        while self.running:
            await RisingEdge(clock)
            await ReadOnly()
            now = get_sim_time("ns")
            outputs = self._sample()
            known = {role: (value or 0) for role, value in outputs.items()}
            try:
                result = self.analog.cycle(
                band=known["band"], dac_code=known["dac_code"], dither=known["dither"],
                dtc_coarse=known["dtc_coarse"], dtc_fine=known["dtc_fine"], modulus=known["modulus"],
                divider_reset=bool(known["divider_reset"]), en_bias=bool(known["en_bias"]),
                en_ldo=bool(known["en_ldo"]), en_dac=bool(known["en_dac"]),
                en_ring=bool(known["en_ring"]), en_dtc=bool(known["en_dtc"]))
            except ValueError as failure:
                # the model refuses outputs it cannot take, such as a wrapped modulus
                self.rejected.append(f"{now:.0f} ns: {failure}")
                result = CycleResult(early=0, divider_edges=[], vreg=math.nan, ring_hz=math.nan, error_s=math.nan)
            edges = [now + 1e9 * t for t in result.divider_edges]
            address = self.pins["address"].value
            self.cycles.append(Cycle(now, outputs, result.early, result.error_s, result.ring_hz,
                                     result.vreg, edges, int(address) if address.is_resolvable else -1))
            if edges:
                cocotb.start_soon(self._pulses(edges, now))
            tick, self.tick = self.tick, Event()
            tick.set()
            await Timer(SIGN_SETTLE_NS, unit="ns")
            sign.value = result.early if self.sign_override is None else self.sign_override

    async def _pulses(self, edges, now):
        pin = self.pins["divider"]
        for edge in edges:
            if self.drop_edges > 0:
                self.drop_edges -= 1
                continue
            await Timer(max(round(1000 * (edge - now)), 1), unit="ps")
            pin.value = 1
            self.divider_edges.append(edge)
            await Timer(PULSE_NS, unit="ns")
            pin.value = 0
            now = edge + PULSE_NS
            while self.extra_edges > 0:
                self.extra_edges -= 1
                await Timer(PULSE_NS, unit="ns")
                pin.value = 1
                await Timer(PULSE_NS, unit="ns")
                pin.value = 0
                now += 2 * PULSE_NS

    async def _modulus_monitor(self):
        pin = self.pins["modulus"]
        while self.running:
            await Edge(pin)
            self.modulus_changes.append(get_sim_time("ns"))

    # -------------------------------------------------------------------------
    # Waiting
    # -------------------------------------------------------------------------
    async def cycles_pass(self, count):
        for _ in range(count):
            await self.tick.wait()

    async def wait_for(self, predicate, limit):
        """Cycles until predicate(outputs) holds, or None after limit cycles."""
        for waited in range(limit):
            await self.tick.wait()
            if predicate(self.cycles[-1].outputs):
                return waited + 1
        return None

    def now(self):
        return len(self.cycles)

    # -------------------------------------------------------------------------
    # Record
    # -------------------------------------------------------------------------
    def save(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{self.name}.cycles.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time_ns", *OUTPUTS, "early", "error_ps", "ring_hz", "vreg", "divider_edges_ns"])
            for cycle in self.cycles:
                writer.writerow([f"{cycle.time_ns:.3f}",
                                 *("x" if cycle.outputs[role] is None else cycle.outputs[role]
                                   for role in OUTPUTS),
                                 cycle.early, f"{cycle.error_s * 1e12:.3f}", f"{cycle.ring_hz:.1f}",
                                 f"{cycle.vreg:.5f}", " ".join(f"{edge:.3f}" for edge in cycle.edges)])


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
class Checks:
    def __init__(self, harness):
        self.harness = harness
        self.results = []

    def check(self, name, passed, detail=""):
        self.results.append({"check": name, "passed": bool(passed), "detail": detail})
        log = self.harness.dut._log
        (log.info if passed else log.warning)("%s  %s  %s", "pass" if passed else "MISS", name, detail)
        return bool(passed)

    def no_unknown(self):
        bad = {PORTS[role]: count for role, count in self.harness.unknown.items() if count}
        self.check("no unknown output", not bad,
                   ", ".join(f"{name} unknown in {count} cycles" for name, count in bad.items()))

    def model_accepted(self):
        rejected = self.harness.rejected
        self.check("model took every cycle's outputs", not rejected,
                   f"{len(rejected)} cycles refused, first {rejected[0]}" if rejected else "")

    def finish(self, cpu_seconds=None, extra=None):
        harness = self.harness
        harness.running = False
        harness.save()
        record = {"case": harness.name, "cycles": len(harness.cycles), "checks": self.results,
                  "failures": sum(not result["passed"] for result in self.results)}
        if cpu_seconds is not None:
            record["cpu_s"] = cpu_seconds
        if extra:
            record.update(extra)
        with open(harness.folder / f"{harness.name}.json", "w") as handle:
            json.dump(record, handle, indent=1)
        missed = [f"{result['check']} ({result['detail']})" for result in self.results if not result["passed"]]
        if missed:
            raise AssertionError(f"{harness.name}: " + "; ".join(missed))
