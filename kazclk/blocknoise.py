# =============================================================================
# blocknoise.py  VREG and edge-time noise by source
# =============================================================================
"""VREG and edge-time noise by source, from ngspice's .noise on transistors.

One value is substituted. At ff (-40 C) the kit's channel thermal noise
(tnoimod 1) divides by Id/Vds, which is 0/0 for an nfet_01v8 switch that is
fully on with no current through it, such as an on switch of the DTC's fine
bank whose drain is held only by MIM capacitors. ngspice then writes NaN for
that device's channel generator (.id) and leaves it out of its total without
a word. Where a channel generator is NaN at every frequency and the device
sits on, in its linear region, with |vds| below 1 mV, the generator is
replaced by the channel thermal noise at vds = 0, 4kT gds, with gds from
ngspice at the same operating point and T from the corner's .temp. It is
carried to the output by an AC run at the same point (see refill), added to
the device's total and to ngspice's total, and counted in the returned
Spectra (substituted, substituted_share). Any other NaN, flicker included,
still fails. Where the kit gives a number for the same switch (a test deck
at the ff models with the drain on a MIM capacitor), its channel noise is
about 0.11 of 4kT gds, so the substitute errs high.
"""
import fnmatch
import math
import os
import re
from pathlib import Path

import numpy as np

from kazclk import measure
from kazclk.cosim import F_REF, ROOT, BenchError
from kazclk.fits import Deck, figure

# -----------------------------------------------------------------------------
# Sweeps and bands
# -----------------------------------------------------------------------------
VREG_SPAN      = (1e3, 100e6)
VREG_DECADE    = 20
EDGE_SPAN      = (1e3, 200e9)           # past every block's bandwidth, for the fold
EDGE_DECADE    = 10
JITTER_BAND    = (10e3, 25e6)
SUM_TOLERANCE  = 1e-6                   # groups against ngspice's own total
CODES          = 65                     # 0 to 63, and 64 for 63 plus the dither unit

LOAD_WIDTH     = 8.0                    # um, res_high_po standing in for the ring
LOAD_LENGTH    = 10.0                   # um, first guess, about 500 ohm
LOAD_STEPS     = 3
LOAD_TOLERANCE = 0.01

RUSAGE = re.compile(r"Accepted timepoints\s*=\s*([0-9]+)")


class Spectra(dict):
    """Spectra by source, with the CPU seconds and transient time points that made them.

    substituted lists each refilled channel as (noise run, device, share of
    that run's output noise over its sweep). substituted_share gives, by
    source, the part of its variance (10 kHz to 25 MHz for edge time, the
    whole sweep for VREG) that the refills make up.
    """

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.seconds = 0.0
        self.time_points = 0
        self.substituted = []
        self.substituted_share = {}

    @property
    def substituted_devices(self):
        return sorted({device for _, device, _ in self.substituted})

    def charge(self, deck):
        self.seconds += deck.seconds
        text = (deck.folder / f"{deck.name}.log").read_text()
        self.time_points += sum(int(count) for count in RUSAGE.findall(text))


# =============================================================================
# ngspice noise files
# =============================================================================

# Each device writes its own total and one vector per generator. A MOS device
# ends in its model leaf (msky130_...) with generators after a dot, a kit
# resistor in rbody or rhead with generators after an underscore, a plain
# element in its name with generators after an underscore.
PARTS = re.compile(r"(\.(id|1overf|rd|rs|rg|rbps|rbpd|rbpb|rbdb|rbsb|igs|igd|igb)"
                   r"|_(thermal|1overf|shot))$")
DEVICE = re.compile(r"^onoise(?:\.([a-z])\.|_([a-z])\.)([a-z0-9_#.]+)$|^onoise_([a-z][a-z0-9_#]*)$")
SUMMARIES = ("frequency", "onoise_spectrum", "inoise_spectrum")
CHANNEL = re.compile(r"onoise\.m\.([a-z0-9_#.]+)\.id")


def read_noise(path, open_channels=False):
    """Frequency and every vector of an ngspice ASCII raw file of a noise spectrum, in V/rtHz.

    With open_channels, a MOS channel generator (.id) that is NaN at every
    frequency is passed on for fill_channels; any other bad value fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise BenchError(f"{path}: no values")
    if not re.search(r"(?m)^Plotname:\s*Noise Spectral Density Curves\s*$", head):
        raise BenchError(f"{path}: not a noise spectrum")
    if not re.search(r"(?m)^Flags:\s*real\s*$", head):
        raise BenchError(f"{path}: not real data")
    counts = [re.search(rf"(?m)^No\. {key}:\s*([0-9]+)\s*$", head) for key in ("Variables", "Points")]
    if None in counts:
        raise BenchError(f"{path}: no variable or point count")
    variables, points = (int(count.group(1)) for count in counts)
    listing = head.partition("Variables:\n")[2]
    names = re.findall(r"(?m)^\s+[0-9]+\s+(\S+)\s+\S+.*$", listing)
    if len(names) != variables or variables < 2 or names[0] != "frequency":
        raise BenchError(f"{path}: garbled variable list")
    tokens = body.split()
    if len(tokens) != points * (variables + 1):
        raise BenchError(f"{path}: {len(tokens)} values where {points} points of {variables} were promised")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path}: garbled point index")
    values = table[:, 1:]
    broken = [name for index, name in enumerate(names)
              if (not np.all(np.isfinite(values[:, index])) or np.any(values[:, index] < 0))
              and not (open_channels and CHANNEL.fullmatch(name) and np.all(np.isnan(values[:, index])))]
    if broken:
        raise BenchError(f"{path}: the density of {', '.join(broken[:3])} is negative, NaN or infinite")
    frequency = values[:, 0]
    if points < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path}: frequencies are not rising")
    vectors = {name: values[:, index] for index, name in enumerate(names)}
    if len(vectors) != variables:
        raise BenchError(f"{path}: a vector name repeats")
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{path}: no total output noise")
    return frequency, vectors


def device_path(name):
    """Instance path of a device's total noise vector, or None for one of its generators."""
    if PARTS.search(name):
        return None
    found = DEVICE.match(name)
    if not found:
        raise BenchError(f"noise vector {name!r} is not a device of ngspice's noise listing")
    return found.group(3) or found.group(4)


def group_noise(vectors, rules):
    """Output noise PSD in V^2/Hz by source, from the densities of one noise run.

    rules is a list of (source, patterns), matched in order against the
    instance path (xdac.xra.rbody, rdrive_en); the first match wins. A device
    that no rule names fails, and so does a sum of the groups that differs
    from ngspice's total.
    """
    if "onoise_spectrum" not in vectors:
        raise BenchError("no total output noise")
    unfilled = [name for name, density in vectors.items() if not np.all(np.isfinite(density))]
    if unfilled:
        raise BenchError(f"the density of {', '.join(unfilled[:3])} is NaN or infinite")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    groups = {source: np.zeros_like(total) for source, _ in rules}
    for name, density in vectors.items():
        if name in SUMMARIES:
            continue
        path = device_path(name)
        if path is None:
            continue
        for source, patterns in rules:
            if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
                groups[source] += np.asarray(density, dtype=float) ** 2
                break
        else:
            raise BenchError(f"noise of {path} belongs to no source")
    found = sum(groups.values())
    if np.any(np.abs(found - total) > SUM_TOLERANCE * total + 1e-40):
        worst = float(np.max(np.abs(found / np.maximum(total, 1e-300) - 1)))
        raise BenchError(f"noise by source sums to {worst:.2e} off ngspice's total")
    groups["total"] = total
    return groups


# =============================================================================
# Open channels
# =============================================================================

# At -40 C the kit's channel noise (tnoimod 1) divides by Id/Vds, which is
# 0/0 for an on switch carrying no current, and ngspice leaves the NaN out of
# its total without a word. Such a generator is refilled with 4kT gds.
VDS_BOUND      = 1e-3                   # V, an on switch with no current through it
BOLTZMANN      = 1.380649e-23
OPERATING      = ("gds", "vds", "vgs", "vth", "vdsat")
SERIES_PROBE   = 1e3                    # Hz, the replica's drain-to-source resistance


def open_channels(vectors):
    """Instance paths of the MOS devices whose channel generator is NaN throughout."""
    found = []
    for name, density in vectors.items():
        density = np.asarray(density, dtype=float)
        if np.all(np.isfinite(density)):
            continue
        match = CHANNEL.fullmatch(name)
        if not match or not np.all(np.isnan(density)):
            raise BenchError(f"the density of {name} is NaN or infinite")
        found.append(match.group(1))
    return found


def corner_temperature():
    """Kelvin of the corner, from the .temp line of the signoff header and SIGNOFF_TEMP, which must agree."""
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if not header.is_file():
        raise BenchError(f"no signoff header at {header}")
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", header.read_text())
    if len(found) != 1:
        raise BenchError(f"{header}: no single .temp line")
    celsius = float(found[0])
    given = os.environ.get("SIGNOFF_TEMP")
    if given is not None:
        try:
            agrees = abs(float(given) - celsius) <= 1e-9
        except ValueError:
            agrees = False
        if not agrees:
            raise BenchError(f"SIGNOFF_TEMP {given!r} disagrees with the header's .temp {celsius:g}")
    return celsius + 273.15


def channel_psd(gds, temperature):
    """Current PSD in A^2/Hz of a MOS channel at vds = 0."""
    if not (math.isfinite(gds) and gds > 0):
        raise BenchError(f"channel conductance {gds!r} S is no channel")
    if not (math.isfinite(temperature) and temperature > 0):
        raise BenchError(f"temperature {temperature!r} K is not absolute")
    return 4 * BOLTZMANN * temperature * gds


def check_switch(path, point):
    """Fails unless the device at path sits on, in its linear region, with |vds| below VDS_BOUND.

    point holds the device's OPERATING values from ngspice. The polarity
    comes from the model name, and the threshold is compared by magnitude
    because the kit reports it with either sign for a pfet.
    """
    missing = [key for key in OPERATING if key not in point or not math.isfinite(point[key])]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} at the operating point")
    leaf = path.rsplit(".", 1)[-1]
    polarity = 1 if "nfet" in leaf else -1 if "pfet" in leaf else 0
    if not polarity:
        raise BenchError(f"{path}: channel noise is NaN on something that is not a kit MOS device")
    vds, overdrive = point["vds"], polarity * point["vgs"] - abs(point["vth"])
    if abs(vds) >= VDS_BOUND or overdrive <= 0 or abs(vds) >= abs(point["vdsat"]) or point["gds"] <= 0:
        raise BenchError(f"{path}: channel noise is NaN at vds {vds * 1e3:.3g} mV, overdrive "
                         f"{overdrive * 1e3:.0f} mV, which is no on switch at vds = 0")


def fill_channels(vectors, fills):
    """The vectors with each NaN channel generator set to fills[path], in V^2/Hz at the output.

    The device's own total and ngspice's total are raised by the same
    amount, so that the groups still add up to the total.
    """
    vectors = dict(vectors)
    left = set(open_channels(vectors))
    if set(fills) != left:
        raise BenchError(f"channels to fill {sorted(fills)} differ from the open ones {sorted(left)}")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    for path, fill in fills.items():
        fill = np.asarray(fill, dtype=float)
        if fill.shape != total.shape or not np.all(np.isfinite(fill)) or np.any(fill < 0):
            raise BenchError(f"{path}: the fill is not one finite density a frequency")
        device = f"onoise.m.{path}"
        if device not in vectors:
            raise BenchError(f"{path}: no device total to add the fill to")
        vectors[f"{device}.id"] = np.sqrt(fill)
        vectors[device] = np.sqrt(np.asarray(vectors[device], dtype=float) ** 2 + fill)
        total = total + fill
    vectors["onoise_spectrum"] = np.sqrt(total)
    return vectors


def fill_share(frequency, vectors, fills):
    """Each fill's share of the output noise power over the whole sweep, the fills included."""
    whole = integrate(frequency, np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2,
                      frequency[0], frequency[-1])
    if not whole > 0:
        raise BenchError("no output noise to share")
    return {path: integrate(frequency, fill, frequency[0], frequency[-1]) / whole for path, fill in fills.items()}


def group_fills(fills, rules):
    """Fills in V^2/Hz by source, matched as group_noise matches devices."""
    groups = {}
    for path, fill in fills.items():
        for source, patterns in rules:
            if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
                groups[source] = groups.get(source, 0) + np.asarray(fill, dtype=float)
                break
        else:
            raise BenchError(f"noise of {path} belongs to no source")
    return groups


# -----------------------------------------------------------------------------
# Hierarchy of a deck
# -----------------------------------------------------------------------------

GROUND = ("0", "gnd")


def netlist(text):
    """Top-level lines and subcircuits (ports, lines) of a netlist text, lower case, control blocks left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())
    top, cells, current, skip = [], {}, None, False
    for line in lines:
        word = line.split()[0]
        if word == ".control":
            skip = True
        elif word == ".endc":
            skip = False
        elif skip:
            continue
        elif word == ".subckt":
            tokens = line.split()
            current = tokens[1]
            cells[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
        else:
            top.append(line)
    return top, cells


def terminals(path, texts):
    """Flat drain, gate, source and body nodes, kit cell and parameters of the kit MOS device at path."""
    top, cells = [], {}
    for text in texts:
        lines, found = netlist(text)
        top += lines
        cells.update(found)
    parts = path.lower().split(".")
    lines, wiring, prefix = top, {}, ""
    for depth, name in enumerate(parts[:-1]):
        matches = [line for line in lines if line.split()[0] == name]
        if len(matches) != 1:
            raise BenchError(f"{path}: no single instance {prefix}{name}")
        tokens = matches[0].split()
        plain = [token for token in tokens if "=" not in token]
        nodes = [wiring.get(node, node if node in GROUND else prefix + node) for node in plain[1:-1]]
        cell = plain[-1]
        if cell in cells:
            ports, lines = cells[cell]
            if len(ports) != len(nodes):
                raise BenchError(f"{path}: {prefix}{name} wires {len(nodes)} nodes to {cell}'s {len(ports)} ports")
            wiring, prefix = dict(zip(ports, nodes)), f"{prefix}{name}."
        elif depth == len(parts) - 2 and len(nodes) == 4 and name.startswith("x"):
            return nodes, cell, [token for token in tokens if "=" in token]
        else:
            raise BenchError(f"{path}: {prefix}{name} is neither a subcircuit here nor a kit MOS cell")
    raise BenchError(f"{path}: no kit MOS cell on the path")


# -----------------------------------------------------------------------------
# Refill runs
# -----------------------------------------------------------------------------

def channel_deck(circuit, setup, source, output, devices, nodes, sweep, name):
    """The circuit as frozen by setup, its devices' operating points, and the gain from a current across each.

    A current source with no DC value is placed from source to drain of
    every device, so the operating point is untouched. The input source
    is silenced and each current source is driven alone in turn.
    """
    lines = [circuit]
    lines += [f"iopen{index} {nodes[path][2]} {nodes[path][0]} dc 0 ac 0" for index, path in enumerate(devices)]
    steps = list(setup)
    for index, path in enumerate(devices):
        for key in OPERATING:
            steps += [f"let {key}_{index} = @m.{path}[{key}]", f'echo "{key}_{index} = $&{key}_{index}"']
        for terminal, node in zip("dgsb", nodes[path]):
            value = "0" if node in GROUND else f"v({node})"
            steps += [f"let level_{terminal}{index} = {value}",
                      f'echo "level_{terminal}{index} = $&level_{terminal}{index}"']
    steps.append(f"alter {source} acmag = 0")
    expression = re.sub(r"^v\(([^,()]+),([^,()]+)\)$", r"v(\1)-v(\2)", output)
    for index, _ in enumerate(devices):
        steps += [f"alter iopen{index} acmag = 1", f"ac {sweep}", f"let gain_{index} = mag({expression})",
                  f"wrdata {name}_{index}.data gain_{index}", f"alter iopen{index} acmag = 0", "rusage all"]
    return "\n".join(lines + control(steps))


def replica_deck(cases):
    """Each device alone at its terminal levels, its drain driven, for its series drain-to-source resistance.

    cases are (cell, parameters, levels d g s b, model leaf). The drain
    source carries the AC test, and the device draws from it only through
    its channel and its drain and source resistances.
    """
    lines = []
    steps = ["op"]
    for index, (cell, parameters, levels, leaf) in enumerate(cases):
        for terminal, level in zip("dgsb", levels):
            ac = " ac 1" if terminal == "d" else ""
            lines.append(f"v{terminal}{index} {terminal}{index} 0 dc {level:.15g}{ac}")
        lines.append(f"xreplica{index} d{index} g{index} s{index} b{index} {cell} {' '.join(parameters)}")
        steps += [f"let gds_{index} = @m.xreplica{index}.{leaf}[gds]", f'echo "gds_{index} = $&gds_{index}"']
    steps.append(f"ac lin 1 {SERIES_PROBE:g} {SERIES_PROBE:g}")
    for index, _ in enumerate(cases):
        steps += [f"let series_{index} = real(-1/i(vd{index}))", f'echo "series_{index} = $&series_{index}"',
                  f"let phase_{index} = imag(-1/i(vd{index}))", f'echo "phase_{index} = $&phase_{index}"']
    return "\n".join(lines + control(steps + ["rusage all"]))


def read_data(path, names, singlescale=True):
    """An ngspice wrdata file, a missing or garbled one failing as the bench does."""
    try:
        return measure.read_wrdata(path, names, singlescale=singlescale)
    except ValueError as error:
        raise BenchError(str(error)) from None


def transfer(path, name, frequency):
    """Gain of an AC run at the noise run's frequencies, interpolated on log scales.

    ngspice steps .ac and .noise a little differently over the same
    decades (0.24 % apart at the top of 1 kHz to 200 GHz), so the gain is
    interpolated, and it must span the noise run and be finite and positive.
    """
    grid, values = read_data(path, [name], singlescale=True)
    gain = values[name]
    if (grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] > frequency[0] * (1 + 1e-9)
            or grid[-1] < frequency[-1] * (1 - 1e-9)):
        raise BenchError(f"{path}: the gain run does not span the noise run")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise BenchError(f"{path}: a gain is zero, negative or not finite")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(gain)))


def refill(folder, name, circuit, setup, source, output, sweep, frequency, vectors, spectra, expect=None):
    """Vectors with every open channel filled with 4kT gds through the transfer ngspice applies to it.

    Nothing is run when no channel is open. Otherwise two decks are run:
    the circuit at the same point, with a current across the terminals of
    each device, and each device alone, for the series resistance between
    its terminals. The channel generator sits between the device's inner
    drain and source, behind its drain and source resistances, so the
    current across the terminals is scaled by 1/(gds R) to the same
    generator, R being the device's whole drain-to-source resistance. The
    scale is exact while the inner nodes carry no other current. In the ff
    run of the DTC's fine-bank switch the fill stays at 4.67 times the
    device's own drain-resistance generator, the ratio this series picture
    gives, within 0.4 % up to 10 GHz, and falls 11 % below it at 100 GHz.
    expect holds figures that the setup must reproduce, to 0.1 mV.
    """
    devices = open_channels(vectors)
    if not devices:
        return vectors, {}
    cells = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not cells.is_file():
        raise BenchError(f"no signoff netlist at {cells}")
    texts = [circuit, cells.read_text()]
    found = {path: terminals(path, texts) for path in devices}
    nodes = {path: entry[0] for path, entry in found.items()}
    deck = Deck(folder, f"{name}_open", channel_deck(circuit, setup, source, output, devices, nodes, sweep, name))
    figures = deck.finish()
    spectra.charge(deck)
    for key, value in (expect or {}).items():
        if abs(figure(figures, key, deck.name) - value) > 1e-4:
            raise BenchError(f"{deck.name}: {key} came back at {figures[key][-1]:.6g}, not {value:.6g}")
    points = []
    for index, path in enumerate(devices):
        point = {key: figure(figures, f"{key}_{index}", deck.name) for key in OPERATING}
        check_switch(path, point)
        levels = [figure(figures, f"level_{terminal}{index}", deck.name) for terminal in "dgsb"]
        points.append((point, levels))
    cases = [(found[path][1], found[path][2], levels, path.rsplit(".", 1)[-1])
             for path, (_, levels) in zip(devices, points)]
    replica = Deck(folder, f"{name}_replica", replica_deck(cases))
    alone = replica.finish()
    spectra.charge(replica)
    temperature = corner_temperature()
    fills = {}
    for index, (path, (point, _)) in enumerate(zip(devices, points)):
        gds = point["gds"]
        if abs(figure(alone, f"gds_{index}", replica.name) / gds - 1) > 1e-3:
            raise BenchError(f"{path}: the replica does not sit at the device's operating point")
        series = figure(alone, f"series_{index}", replica.name)
        if not series * gds >= 1 - 1e-6 or abs(figure(alone, f"phase_{index}", replica.name)) > 1e-3 * series:
            raise BenchError(f"{path}: drain-to-source resistance {series:.4g} ohm against 1/gds {1 / gds:.4g} ohm")
        gain = transfer(folder / f"{name}_{index}.data", f"gain_{index}", frequency)
        fills[path] = channel_psd(gds, temperature) * (gain / (gds * series)) ** 2
    filled = fill_channels(vectors, fills)
    shares = fill_share(frequency, filled, fills)
    spectra.substituted += [(name, path, shares[path]) for path in devices]
    return filled, fills


# =============================================================================
# VREG noise
# =============================================================================

VREG_RULES = [
    ("bias",    ["xbias.*"]),
    ("filter",  ["xdac.xra.*", "xdac.xrf.*"]),
    ("dac",     ["xdac.*"]),
    ("ldo",     ["xldo.*"]),
    ("load",    ["xload.*"]),
    ("drivers", ["xdrive_*", "rdrive_*", "xdtcbias.*"]),
]


def code_bits(code):
    """DAC bit levels d5..d0 and the dither unit for a code of 0 to 64."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise BenchError(f"DAC code {code!r} is outside 0 to {CODES - 1}")
    word = min(int(code), 63)
    return [word >> bit & 1 for bit in range(5, -1, -1)], int(code > 63)


def driven(name, node, level, cell="sky130_fd_sc_hd__buf_2", ac=False):
    """A logic level through 50 ohm into a kit buffer."""
    value = f"dc {level} ac 1" if ac else f"{level}"
    return [f"vdrive_{name} sdrive_{name} 0 {value}",
            f"rdrive_{name} sdrive_{name} idrive_{name} 50",
            f"xdrive_{name} idrive_{name} 0 0 vdd vdd {node} {cell}"]


def vreg_deck(vdd, code, ring_current):
    """Bias, DAC, filter and LDO at one code, the ring replaced by a kit resistor drawing ring_current."""
    lines = [vreg_circuit(vdd, code, ring_current), ".control", "set num_threads=1", "set filetype=ascii",
             "option sparse"]
    lines += vreg_setup(ring_current)
    lines += ["reset",
              f"noise v(vreg) vdrive_en dec {VREG_DECADE} {VREG_SPAN[0]:g} {VREG_SPAN[1]:g} 1",
              "setplot previous",
              "write vreg_noise.raw all",
              "rusage all",
              ".endc"]
    return "\n".join(lines)


def vreg_circuit(vdd, code, ring_current):
    bits, dither = code_bits(code)
    if not (math.isfinite(ring_current) and 1e-4 <= ring_current <= 0.05):
        raise BenchError(f"ring current {ring_current!r} A is outside 0.1 to 50 mA")
    lines = [f".param lload={LOAD_LENGTH:g}", "vdd vdd 0 {vdd}"]
    lines += driven("en", "en", "{vdd}", ac=True)
    for index, bit in enumerate(bits):
        lines += driven(f"d{5 - index}", f"d{5 - index}", f"{vdd * bit:g}")
    lines += driven("dith", "dith", f"{vdd * dither:g}")
    lines += ["xbias en idtc ildo idac vdd 0 bias",
              "xdac d5 d4 d3 d2 d1 d0 dith en idac vref vdd 0 dac",
              "xldo vref vreg en ildo vdd 0 ldo",
              "xdtcbias idtc idtc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "cwire vref 0 3f",
              f"xload vreg load 0 sky130_fd_pr__res_high_po w={LOAD_WIDTH:g} l={{lload}}",
              "vload load 0 0"]
    return "\n".join(lines)


def vreg_setup(ring_current):
    """Control lines that fit the load to ring_current and leave the deck at that operating point."""
    return [f"let length = {LOAD_LENGTH:g}",
            "let step = 0",
            f"while step < {LOAD_STEPS}",
            "  op",
            "  let level = v(vreg)",
            "  let current = i(vload)",
            f"  let length = length*current/{ring_current:.6e}",
            "  alterparam lload = $&length",
            "  reset",
            "  let step = step + 1",
            "end",
            "op",
            "let vreg_v = v(vreg)",
            "let vref_v = v(vref)",
            "let load_a = i(vload)",
            'echo "vreg_v = $&vreg_v"',
            'echo "vref_v = $&vref_v"',
            'echo "load_a = $&load_a"']


def vreg_noise(folder, vdd, code, ring_current):
    """VREG noise PSD in V^2/Hz by source: ldo, dac, filter, bias, and the rest.

    .noise without KLU of bias, DAC, filter and LDO on transistors, at the
    DAC code given, with the ring replaced by a kit resistor (res_high_po)
    whose length is fitted in three operating points so that it draws
    ring_current at VREG. The resistor stands in for the ring's mean current
    and gives about half the ring's incremental conductance, so the LDO's
    output pole sits a little low. filter holds the resistors of the two
    filter sections (ra, rf); the string rb and the level amplifier count as
    dac. load is the stand-in's own noise and drivers that of the logic
    buffers on the code and enable pins and of the DTC's bias diode; neither
    belongs to the VREG path, and both are kept so that the sum matches
    ngspice's total, returned as total.
    """
    folder = Path(folder) / "blocknoise"
    deck = Deck(folder, "vreg", vreg_deck(vdd, code, ring_current))
    figures = deck.finish()
    level = figure(figures, "vreg_v", "vreg")
    drawn = figure(figures, "load_a", "vreg")
    if abs(drawn / ring_current - 1) > LOAD_TOLERANCE:
        raise BenchError(f"vreg noise: the load draws {drawn * 1e3:.3f} mA, not {ring_current * 1e3:.3f} mA")
    if not 0.3 * vdd < level < 0.95 * vdd:
        raise BenchError(f"vreg noise: VREG sits at {level:.3f} V, out of regulation")
    spectra = Spectra()
    spectra.charge(deck)
    frequency, vectors = read_noise(folder / "vreg_noise.raw", open_channels=True)
    sweep = f"dec {VREG_DECADE} {VREG_SPAN[0]:g} {VREG_SPAN[1]:g}"
    vectors, fills = refill(folder, "vreg", vreg_circuit(vdd, code, ring_current), vreg_setup(ring_current),
                            "vdrive_en", "v(vreg)", sweep, frequency, vectors, spectra, {"vreg_v": level})
    spectra.update((source, (frequency, psd)) for source, psd in group_noise(vectors, VREG_RULES).items())
    added = group_fills(fills, VREG_RULES)
    added["total"] = sum(added.values()) if added else np.zeros_like(frequency)
    for source, (_, psd) in spectra.items():
        whole = integrate(frequency, psd, *VREG_SPAN)
        part = integrate(frequency, added.get(source, np.zeros_like(frequency)), *VREG_SPAN)
        spectra.substituted_share[source] = part / whole if whole > 0 else 0.0
    return spectra


# =============================================================================
# Edge-time noise
# =============================================================================

DTC_TAP        = 3                      # middle of the range, as in the reference buffer's bench
DTC_FINE       = 32
EDGE_WINDOW    = 6.5e-9                 # slews deck: saved from here, before the measured rising edge
EDGE_STEP      = 2e-12
RAMP_COARSE    = 20e-6                  # rail to rail
RAMP_FINE      = 200e-6                 # across the crossings found, RAMP_MARGIN beyond each side
RAMP_POINTS    = 500                    # most steps of a ramp
RAMP_DELAY     = 1e-9
RAMP_MARGIN    = 2e-3
FROZEN_SPAN    = (0.3, 0.7)             # a frozen node must sit this far up the supply
TRANSITION     = 0.6                    # 20 to 80 % of the supply
SENSE_START    = 0.8                    # of the supply, the detector's sense nodes at the start of each solve
TAIL_SLOPE     = 1.05                   # least fall of the spectrum's top decade, beyond which it is extended


def netlist_lines(path, subckt):
    """Ports and instance lines of subckt in path, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt]]
    if len(starts) != 1:
        raise BenchError(f"{path}: no single subcircuit {subckt}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return [token.lower() for token in lines[starts[0]].split()[2:]], body
        body.append(line)
    raise BenchError(f"{path}: subcircuit {subckt} has no end")


def line_nodes(line):
    plain = [token.lower() for token in line.split() if "=" not in token]
    return plain[1:3] if plain[0].startswith("c") else plain[1:-1]


def is_capacitor(line):
    return line[0] in "cC" or "cap_mim" in line.lower()


def extract(path, subckt, keep, name, supplies=("vdd", "vss"), drop=()):
    """A subcircuit cut from subckt in path, and its ports in order.

    keep lists the instances taken (glob patterns, each of which must match),
    or is None for every instance but those matching drop. Every capacitor
    whose nodes all lie in the cut comes along, wire estimates and MIM loads
    alike. The ports are the cut's nodes that the rest of subckt or its own
    ports also reach, in order of first use, and then the supplies.
    """
    ports, body = netlist_lines(path, subckt)
    names = [line.split()[0].lower() for line in body]
    patterns = [pattern.lower() for pattern in (keep or drop)]
    unused = [pattern for pattern in patterns if not any(fnmatch.fnmatchcase(item, pattern) for item in names)]
    if unused:
        raise BenchError(f"{path}: {subckt} has no {', '.join(unused)}")
    chosen = lambda item: any(fnmatch.fnmatchcase(item, pattern) for pattern in patterns)
    kept = [line for line, item in zip(body, names)
            if not is_capacitor(line) and (chosen(item) if keep is not None else not chosen(item))]
    nodes = []
    for line in kept:
        nodes += [node for node in line_nodes(line) if node not in nodes]
    inside = set(nodes) | set(supplies)
    loads = [line for line in body if is_capacitor(line) and set(line_nodes(line)) <= inside]
    outside = set(ports)
    for line in body:
        if line not in kept and line not in loads:
            outside.update(line_nodes(line))
    reach = [node for node in nodes if node in outside and node not in supplies]
    text = "\n".join([f".subckt {name} {' '.join(reach + list(supplies))}"] + kept + loads + [f".ends {name}"])
    return text, reach


def instance(name, cell, ports, wiring):
    """An instance of a cut with its ports wired by name, the ones not named left on nodes of their own."""
    nodes = [wiring.get(port, f"{name}_{port}") for port in ports]
    return f"{name} {' '.join(nodes)} vdd 0 {cell}"


def stage_rules(stages):
    """Rules of one block's stages, each node owned by its devices, the rest of the deck last."""
    return [(node, patterns) for node, patterns in stages] + [("elsewhere", ["*"])]


def ramp_source(name, plus, prefix, vdd):
    """A source at {prefix}l plus {prefix}e at a DC point, ramping from {prefix}a to {prefix}b above {prefix}l.

    Levels are split into a base and an offset, because ngspice passes
    numbers to its commands with six digits, and a frozen point deep in a
    chain of gates needs about nine.
    """
    return [f".param {prefix}l=0 {prefix}e=0 {prefix}a=0 {prefix}b={vdd:g} {prefix}t={RAMP_COARSE:g}",
            f"{name} {plus} 0 dc {{{prefix}l+{prefix}e}} ac 1 pwl(0 {{{prefix}l+{prefix}a}} {RAMP_DELAY:g} "
            f"{{{prefix}l+{prefix}a}} {{{RAMP_DELAY:g}+{prefix}t}} {{{prefix}l+{prefix}b}})"]


def ramp(prefix, base, low, high, span):
    step = span / RAMP_POINTS
    return [f"alterparam {prefix}l = {base}", f"alterparam {prefix}e = 0", f"alterparam {prefix}a = {low}",
            f"alterparam {prefix}b = {high}", f"alterparam {prefix}t = {span:g}", "reset",
            f"tran {step:g} {RAMP_DELAY + span:g} 0 {step:g}", "rusage all"]


def crossing(label, expression, level, low, high, span):
    """Lines that leave the ramp offset at which expression crosses level in the vector offset_{label}."""
    return [f"let probe_{label} = {expression}",
            f"meas tran time_{label} when probe_{label}={level:g} cross=1",
            f"let offset_{label} = {low} + ({high} - {low})*(time_{label} - {RAMP_DELAY:g})/{span:g}"]


def freeze(prefix, targets, vdd):
    """Control lines that find the input level at which each target crosses its level.

    targets are (label, expression, level). A rail-to-rail ramp of the
    block's input finds every crossing roughly, a slower ramp across them
    finds them again, and a third ramp around each one settles it, because
    a chain of gates has a DC gain of thousands. Every ramp is slow enough
    to be DC at the block's speed. The level is left as $low plus the
    variable offset_{label}, as text.
    """
    lines = ramp(prefix, 0, 0, f"{vdd:g}", RAMP_COARSE)
    for index, (label, expression, level) in enumerate(targets):
        lines += crossing(label, expression, level, 0, f"{vdd:g}", RAMP_COARSE)
        if index == 0:
            lines += [f"let low = offset_{label}", f"let high = offset_{label}"]
        else:
            lines += [f"let low = low + (offset_{label} - low)*(offset_{label} lt low)",
                      f"let high = high + (offset_{label} - high)*(offset_{label} gt high)"]
    lines += [f"let low = low - {RAMP_MARGIN:g}", f"let width = high - low + {RAMP_MARGIN:g}",
              'set low = "$&low"', 'set width = "$&width"']
    lines += ramp(prefix, "$low", 0, "$width", RAMP_FINE)
    for label, expression, level in targets:
        lines += crossing(label, expression, level, 0, "$width", RAMP_FINE)
        lines += [f"let start_{label} = offset_{label} - 2*$width/{RAMP_POINTS}",
                  f"let stop_{label} = offset_{label} + 2*$width/{RAMP_POINTS}",
                  f'set start_{label} = "$&start_{label}"', f'set stop_{label} = "$&stop_{label}"']
    for label, expression, level in targets:
        lines += ramp(prefix, "$low", f"$start_{label}", f"$stop_{label}", RAMP_FINE)
        lines += crossing(label, expression, level, f"$start_{label}", f"$stop_{label}", RAMP_FINE)
        lines += [f'set offset_{label} = "$&offset_{label}"']
    return lines


def frozen_noise(prefix, source, label, expression, output, extra=()):
    """Operating point at $low plus offset_{label}, its check echoed, then .noise of output there."""
    lines = [f"alterparam {prefix}l = $low", f"alterparam {prefix}e = $offset_{label}", "reset", "op",
             f"echo \"base_{label} = $low\"", f"echo \"offset_{label} = $offset_{label}\"",
             f"let frozen_{label} = {expression}",
             f"echo \"frozen_{label} = $&frozen_{label}\""]
    for name, value in extra:
        lines += [f"let {name} = {value}", f"echo \"{name} = $&{name}\""]
    return lines + ["reset"] + noise_lines(source, output, label)


def noise_lines(source, output, label):
    return [f"noise {output} {source} dec {EDGE_DECADE} {EDGE_SPAN[0]:g} {EDGE_SPAN[1]:g} 1",
            "setplot previous",
            f"write {label}.raw all",
            "destroy all"]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def dtc_levels(vdd):
    """Code pins c2..c0 and f5..f0 at DTC_TAP and DTC_FINE."""
    levels = {f"c{bit}": vdd * (DTC_TAP >> bit & 1) for bit in range(3)}
    levels.update({f"f{bit}": vdd * (DTC_FINE >> bit & 1) for bit in range(6)})
    return levels


def latch_nodesets(instance, vdd):
    """Nodesets that start the DTC's code latches in the state of the code, which DC alone leaves open."""
    levels = dtc_levels(vdd)
    pairs = [(f"s{bit}", f"sb{bit}", levels[f"c{bit}"]) for bit in range(3)]
    pairs += [(f"g{bit}", f"gb{bit}", levels[f"f{bit}"]) for bit in range(6)]
    latches = [f"xr{index}" for index in range(9)]
    values = []
    for latch, (true, false, level) in zip(latches, pairs):
        values += [f"v({instance}.{true})={level:g}", f"v({instance}.{false})={vdd - level:g}",
                   f"v({instance}.{latch}.n)={level:g}"]
    return [".nodeset " + " ".join(values)]


def parked(vdd):
    """The detector's data inputs held low and high by kit buffers."""
    return driven("pdd", "pdd", 0, LOGIC) + driven("pddb", "pddb", f"{vdd:g}", LOGIC)


def detector_load(suffix, clock):
    """The detector with its data inputs parked, and the sign buffer after it."""
    return [f"xpd{suffix} {clock} pdd pddb q{suffix} vdd 0 bbpd",
            f"xsign{suffix} q{suffix} 0 0 vdd vdd sign{suffix} sky130_fd_sc_hd__buf_2",
            f"csign{suffix} sign{suffix} 0 10f"]


LOGIC = "sky130_fd_sc_hd__buf_1"
FRONT_KEEP = ["xmbs", "xmbd", "xip1", "xip2", "xin1", "xin2", "xiip", "xiin", "xs0", "xs1", "xb0p", "xb0n"]
BACK_DROP  = ["xip*", "xin*", "xiip", "xiin", "xmb*", "xs*", "xr*", "xdp", "xdn", "xpp*", "xpn*", "xpb*"]
OUTPUTS    = ["busy", "vbn", "tb0", "tap1"]          # ports of a cut that it drives itself


def slews_deck(vdd):
    """Reference buffer into the DTC into the detector, for one rising reference edge in place."""
    lines = ["vdd vdd 0 {vdd}",
             f"vsource source 0 pulse({vdd:g} 0 0.2n 1n 1n 6n 20n)",
             "rsource source pad 50", "cpad pad 0 2p",
             "xref pad ref vdd 0 refbuf", "cwref ref 0 4f",
             "xclk ref 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_4", "clogic logic_clock 0 20f",
             "xbias ben ibias ildo idac vdd 0 bias", "rldo ildo 0 50k", "rdac idac 0 50k",
             "xdtc ref out c2 c1 c0 f5 f4 f3 f2 f1 f0 en ibias vdd 0 dtc", "cwout out 0 2f"]
    lines += detector_load("", "out")
    lines += parked(vdd)
    for pin, level in dtc_levels(vdd).items():
        lines += driven(pin, pin, f"{level:g}", LOGIC)
    lines += driven("en", "en", f"{vdd:g}", LOGIC) + driven("ben", "ben", f"{vdd:g}", LOGIC)
    return lines + latch_nodesets("xdtc", vdd)


def front_deck(vdd):
    """Reference buffer on its pad, and the DTC's front end on its own input.

    The front end is cut from dtc.sp (input gate, bias diode, first two
    starved stages and the first tap buffer). It loads ref as the whole DTC
    does and has no code latch to upset the ramps. One copy is the buffer's
    load, the other is driven directly.
    """
    cut, ports = extract(ROOT / "circuits/dtc.sp", "dtc", FRONT_KEEP, "dtc_front")
    lines = [cut, "vdd vdd 0 {vdd}"]
    lines += ramp_source("vsource", "source", "r", vdd) + ramp_source("vfront", "sfront", "f", vdd)
    lines += ["rsource source pad 50", "cpad pad 0 2p",
              "xref pad ref vdd 0 refbuf", "cwref ref 0 4f",
              "xclk ref 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_4", "clogic logic_clock 0 20f",
              "xbias ben ibias ildo idac vdd 0 bias", "rldo ildo 0 50k", "rdac idac 0 50k",
              instance("xrefload", "dtc_front", ports, dict(zip(("in", "en", "ibias"), ("ref", "en", "ibias")))),
              "rfront sfront front 50", "cwfront front 0 4f",
              "xclkf front 0 0 vdd vdd clockf sky130_fd_sc_hd__clkbuf_4", "cclockf clockf 0 20f",
              "xbiasf ben ibiasf ildof idacf vdd 0 bias", "rldof ildof 0 50k", "rdacf idacf 0 50k",
              instance("xfront", "dtc_front", ports, dict(zip(("in", "en", "ibias"), ("front", "en", "ibiasf"))))]
    return lines + driven("en", "en", f"{vdd:g}", LOGIC) + driven("ben", "ben", f"{vdd:g}", LOGIC)


REFERENCE_STAGES = [("xref.n1", ["xref.xmp1.*", "xref.xmn1.*"]),
                    ("xref.n2", ["xref.xmp2.*", "xref.xmn2.*"]),
                    ("xref.n3", ["xref.xmp3.*", "xref.xmn3.*"]),
                    ("ref",     ["xref.xmp4.*", "xref.xmn4.*"])]
FRONT_STAGES = [("xfront.ing",    ["xfront.xip1.*", "xfront.xip2.*", "xfront.xin1.*", "xfront.xin2.*"]),
                ("xfront.tap_in", ["xfront.xiip.*", "xfront.xiin.*"])]
STARVED_STAGES = [("xfront.xs0.s", ["xfront.xs0.xmp.*", "xfront.xs0.xmn.*", "xfront.xs0.xms.*"]),
                  ("xfront.tap0",  ["xfront.xs0.xrp.*", "xfront.xs0.xrn.*"])]
DTC_BIAS = ["xfront.xmbs.*", "xfront.xmbd.*", "xbiasf.*", "rldof", "rdacf"]
BACK_STAGES = [("xback.muxb", [f"xback.xb{DTC_TAP}p.*", f"xback.xb{DTC_TAP}n.*", "xback.xm*"]),
               ("xback.fine", ["xback.xfp.*", "xback.xfn.*", "xback.xw*"]),
               ("xback.outb", ["xback.xop.*", "xback.xon.*"]),
               ("dtcout",     ["xback.xodp.*", "xback.xodn.*"])]
DIVIDER_STAGES = [("xdivout.outb", ["xdivout.xmb1.*", "xdivout.xmb2.*"]),
                  ("div_out",      ["xdivout.xmb3.*", "xdivout.xmb4.*"])]
DETECTOR = [("detector", ["xpd.*"]), ("elsewhere", ["*"])]

def back_deck(vdd):
    """The DTC from its selected tap to its output, cut from dtc.sp, on a kit inverter, into the detector."""
    cut, ports = extract(ROOT / "circuits/dtc.sp", "dtc", None, "dtc_back", drop=BACK_DROP)
    levels = dtc_levels(vdd)
    wiring = {"out": "dtcout"}
    for port in ports:
        found = re.fullmatch(r"tap([0-9]+)", port)
        if found:
            wiring[port] = "tapsel" if int(found.group(1)) == DTC_TAP else "taplow"
    lines = [cut, "vdd vdd 0 {vdd}"] + ramp_source("vback", "sback", "b", vdd)
    for bit in range(3):
        level = levels[f"c{bit}"]
        wiring.update({f"s{bit}": f"s{bit}", f"sb{bit}": f"sb{bit}"})
        lines += driven(f"s{bit}", f"s{bit}", f"{level:g}", LOGIC)
        lines += driven(f"sb{bit}", f"sb{bit}", f"{vdd - level:g}", LOGIC)
    for bit in range(6):
        wiring[f"g{bit}"] = f"g{bit}"
        lines += driven(f"g{bit}", f"g{bit}", f"{levels[f'f{bit}']:g}", LOGIC)
    loose = [port for port in ports if port not in wiring and port not in OUTPUTS]
    if loose or "tapsel" not in wiring.values():
        raise BenchError(f"the cut of the DTC's back end leaves {', '.join(loose) or 'its tap'} unwired")
    lines += ["rback sback iback 50",
              "xtap iback 0 0 vdd vdd tapsel sky130_fd_sc_hd__inv_1",
              instance("xback", "dtc_back", ports, wiring),
              "cwout dtcout 0 2f"]
    return lines + detector_load("", "dtcout") + parked(vdd) + driven("taplow", "taplow", 0, LOGIC)


def divider_deck(vdd):
    """The divider's output stage, cut from div.sp, on a kit inverter, into the detector with its clock half way.

    The detector's clock is held at half the supply through 50 ohm, the
    instant at which the tail opens while the precharge still holds the
    latch, so that the frozen point has a single solution. The detector is
    cut from bbpd.sp without its hold devices, which a delayed clock turns
    on only after the sample. At ff the latch has a latched DC solution
    beside the balanced one at this clock level, and the solver lands on it
    (sense nodes 0.95 V apart), so both sense nodes are given the same
    nodeset, from which it finds the balanced point.
    """
    cut, ports = extract(ROOT / "circuits/div.sp", "div", ["xmb1", "xmb2", "xmb3", "xmb4"], "div_output")
    sample, inputs = extract(ROOT / "circuits/bbpd.sp", "bbpd", None, "bbpd_sample", drop=["xmh1", "xmh2"])
    lines = [cut, sample, "vdd vdd 0 {vdd}"] + ramp_source("vfire", "sfire", "d", vdd)
    lines += ["rfire sfire ifire 50",
              "xfire ifire 0 0 vdd vdd fire sky130_fd_sc_hd__inv_1",
              instance("xdivout", "div_output", ports, {"fire": "fire", "out": "div_out"}),
              "xdivinv div_out 0 0 vdd vdd div_outb sky130_fd_sc_hd__inv_2",
              "cwdivout div_out 0 3f",
              "xdivclk div_out 0 0 vdd vdd div_clk sky130_fd_sc_hd__clkbuf_2", "cdivclk div_clk 0 10f",
              instance("xpd", "bbpd_sample", inputs, {"clk": "clk", "d": "div_out", "db": "div_outb", "q": "q"}),
              "xsign q 0 0 vdd vdd sign sky130_fd_sc_hd__buf_2", "csign sign 0 10f"]
    return lines + [f"vclk sclk 0 {vdd / 2:g}", "rclk sclk clk 50",
                    f".nodeset v(xpd.od)={SENSE_START * vdd:g} v(xpd.ob)={SENSE_START * vdd:g}"]


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------

def timing_psd(psd_v2, slew):
    """Edge-time PSD in s^2/Hz of a node's voltage noise at a crossing of slew V/s."""
    if not (math.isfinite(slew) and slew != 0):
        raise BenchError(f"slew {slew!r} V/s is no edge")
    return np.asarray(psd_v2, dtype=float) / slew ** 2


def _checked(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if (frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2
            or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0):
        raise BenchError("a spectrum needs rising positive frequencies, one density each")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BenchError("a spectrum holds a negative, NaN or infinite density")
    return frequency, psd


def integrate(frequency, psd, low, high):
    """Integral of a one-sided PSD from low to high, each segment taken as a power law."""
    frequency, psd = _checked(frequency, psd)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise BenchError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[_at(frequency, psd, low)], psd[inside], [_at(frequency, psd, high)]])
    total = 0.0
    for f0, f1, s0, s1 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def _at(frequency, psd, point):
    if np.any(psd <= 0):
        return float(np.interp(point, frequency, psd))
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(psd))))


def tail(frequency, psd):
    """Integral above the last frequency, the top decade's power law carried on; a spectrum still flat fails."""
    frequency, psd = _checked(frequency, psd)
    top = frequency >= frequency[-1] / 10
    if np.count_nonzero(top) < 2 or psd[-1] <= 0:
        return 0.0
    slope = math.log(psd[-1] / psd[top][0]) / math.log(frequency[-1] / frequency[top][0])
    if slope > -TAIL_SLOPE:
        raise BenchError(f"the spectrum falls as f^{slope:.2f} at {frequency[-1]:.3g} Hz, too slowly to end there")
    return psd[-1] * frequency[-1] / (-slope - 1)


def fold(frequency, psd, rate=F_REF):
    """One-sided PSD of the spectrum sampled at rate, from its first frequency to rate/2.

    The part below rate/2 is kept as it is. Everything above rate/2, the
    extended tail included, aliases into the first Nyquist band, and a smooth
    broadband spectrum lands there evenly, so its integral is added as a
    flat density over 0 to rate/2. The variance is kept.
    """
    frequency, psd = _checked(frequency, psd)
    half = rate / 2
    if not frequency[0] < half < frequency[-1]:
        raise BenchError("the spectrum does not span half the sampling rate")
    above = integrate(frequency, psd, half, frequency[-1]) + tail(frequency, psd)
    below = frequency < half
    points = np.concatenate([frequency[below], [half]])
    values = np.concatenate([psd[below], [_at(frequency, psd, half)]])
    return points, values + above / half


def aperture(frequency, psd, window):
    """A density seen through a window of window seconds, as a first-order low-pass of equal noise bandwidth."""
    if not (math.isfinite(window) and window > 0):
        raise BenchError(f"aperture {window!r} s is no window")
    corner = 1 / (math.pi * window)
    return np.asarray(psd, dtype=float) / (1 + (np.asarray(frequency, dtype=float) / corner) ** 2)


def slew_at(time, value, level, start):
    """Slope in V/s at the first crossing of level after start, either way."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = np.flatnonzero((time[:-1] >= start) & (np.sign(value[:-1] - level) != np.sign(value[1:] - level))
                           & (value[:-1] != level))
    if after.size == 0:
        raise BenchError(f"no crossing of {level:.3f} V after {start * 1e9:.2f} ns")
    index = after[0]
    return float((value[index + 1] - value[index]) / (time[index + 1] - time[index]))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def label(node):
    return node.replace(".", "_")


def control(lines):
    return [".control", "set num_threads=1", "set filetype=ascii", "set wr_singlescale", "set numdgt=15",
            "option sparse", *lines, ".endc"]


def frozen_stages(stages, source, prefix, vdd, freezes, deck):
    """Freeze and noise lines of each stage, each stage's run entered in freezes under its label."""
    targets = [(label(node), f"v({node})", vdd / 2) for node, _ in stages]
    lines = freeze(prefix, targets, vdd)
    for node, _ in stages:
        lines += frozen_noise(prefix, source, label(node), f"v({node})", f"v({node})")
        freezes[label(node)] = (deck, prefix, source, f"v({node})", f"v({node})")
    return lines


def reference_nodes():
    nodes = ["xref.n1", "xref.n2", "xref.n3", "ref", "xdtc.ing", "xdtc.tap_in"]
    for stage in range(DTC_TAP + 1):
        nodes += [f"xdtc.xs{stage}.s", f"xdtc.tap{stage}"]
    return nodes + [f"xdtc.tb{DTC_TAP}", "xdtc.muxb", "xdtc.fine", "xdtc.outb", "out"]


def edge_decks(vdd):
    """Transient nodes, decks as (name, circuit, control) and each noise run's (deck, prefix, source, node, output)."""
    nodes = reference_nodes()
    freezes = {}
    slews = control([f"tran 1p 12n {EDGE_WINDOW:g} {EDGE_STEP:g}",
                     "wrdata reference.data " + " ".join(f"v({node})" for node in nodes),
                     "rusage all"])
    front = control(frozen_stages(REFERENCE_STAGES, "vsource", "r", vdd, freezes, "front")
                    + frozen_stages(FRONT_STAGES + STARVED_STAGES, "vfront", "f", vdd, freezes, "front"))
    back = control(frozen_stages(BACK_STAGES, "vback", "b", vdd, freezes, "back"))
    targets = [(label(node), f"v({node})", vdd / 2) for node, _ in DIVIDER_STAGES]
    targets.append(("detector", "v(div_out)-v(div_outb)", 0.0))
    divider = [f"alterparam dl = {vdd:g}", "alterparam da = 0", f"alterparam db = {-vdd:g}", "alterparam dt = 100p",
               "reset", f"tran 1p 3n 0 {EDGE_STEP:g}",
               "wrdata divider.data v(xdivout.outb) v(div_out) v(div_outb)", "rusage all"]
    divider += freeze("d", targets, vdd)
    for node, _ in DIVIDER_STAGES:
        divider += frozen_noise("d", "vfire", label(node), f"v({node})", f"v({node})")
        freezes[label(node)] = ("divider", "d", "vfire", f"v({node})", f"v({node})")
    divider += frozen_noise("d", "vfire", "detector", "v(div_out)-v(div_outb)", "v(xpd.od,xpd.ob)",
                            extra=[("split_detector", "v(xpd.od)-v(xpd.ob)")])
    freezes["detector"] = ("divider", "d", "vfire", "v(div_out)-v(div_outb)", "v(xpd.od,xpd.ob)")
    divider += [f"ac dec {EDGE_DECADE} {EDGE_SPAN[0]:g} {EDGE_SPAN[1]:g}",
                "let hin = mag(v(div_out)-v(div_outb))",
                "let hout = mag(v(xpd.od)-v(xpd.ob))",
                "wrdata detector_gain.data hin hout"]
    decks = [("slews", slews_deck(vdd), slews), ("front", front_deck(vdd), front),
             ("back", back_deck(vdd), back), ("divider", divider_deck(vdd), control(divider))]
    return nodes, decks, freezes


def frozen_setup(prefix, name, expression, figures, deck):
    """Control lines that put a deck back at the frozen point of the noise run name."""
    base = figure(figures, f"base_{name}", deck)
    offset = figure(figures, f"offset_{name}", deck)
    return [f"alterparam {prefix}l = {base!r}", f"alterparam {prefix}e = {offset!r}", "reset", "op",
            f"let frozen_{name} = {expression}", f'echo "frozen_{name} = $&frozen_{name}"']


def stage_noise(folder, stages, figures, vdd, groups=None, refilled=None):
    """Voltage PSD of each stage at its own node from its own devices, checked at its frozen point.

    Each entry is (frequency, groups, fills by group), the fills being the
    part of the groups that refilled channels make up.
    """
    found = {}
    for node, patterns in stages:
        name = label(node)
        level = figure(figures, f"frozen_{name}", name)
        if not FROZEN_SPAN[0] * vdd <= level <= FROZEN_SPAN[1] * vdd:
            raise BenchError(f"{node} froze at {level:.3f} V, not inside its switching range")
        frequency, vectors = read_noise(folder / f"{name}.raw", open_channels=True)
        vectors, fills = refilled(name, frequency, vectors) if refilled else (vectors, {})
        rules = groups(node, patterns) if groups else stage_rules([(node, patterns)])
        found[node] = frequency, group_noise(vectors, rules), group_fills(fills, rules)
    return found


def timing_noise(folder, vdd):
    """One-sided PSD in s^2/Hz of the edge time at the detector, by source, sampled once a reference cycle.

    Each stage of a block is frozen at the DC point at which its own output
    node sits at half the supply, found by slow ramps of the block's input
    through a real source impedance, and ngspice's .noise (no KLU) gives
    that node's voltage noise from the stage's own devices, white and
    flicker. Divided by the slope of the node at the same level in a
    transient of the blocks in place, and seen through a window as long as
    the node's own 20 to 80 % transition, it is the stage's edge-time noise.
    Stages add in power. The method approximates a switching gate by the
    same gate held at its crossing: it keeps the noise the gate would show
    if it sat there, with the gain and bandwidth of that point, and the
    window stands in for the short time a real edge integrates it. Slow
    noise, flicker included, is a threshold shift and is kept whole.

    refbuf is the reference buffer's four gates on the 50 ohm, 2 pF pad,
    loaded by the logic clock buffer and the DTC's front end. dtc is the
    DTC at code (DTC_TAP, DTC_FINE): its input gate and first starved stage
    cut from dtc.sp and driven on their own, every later starved stage with
    the first one's noise and its own slope, the noise of the DTC's bias
    (its diode and the bias block) added in amplitude over the stages
    because it moves them all at once, and the tap buffer, mux, fine driver
    and output cut from dtc.sp on a kit inverter into the detector. divider
    is the divider's output stage cut from div.sp on a kit inverter, into
    the detector and div_outb's kit inverter. detector is the detector's own
    noise referred to its differential input, with its clock at half the
    supply and its inputs balanced, seen through a window as long as the
    DTC output's 20 to 80 % rise, and divided by the slope of div_out less
    div_outb.

    Each spectrum is folded into 0 to 25 MHz by sampling at the reference
    rate: what lies above 25 MHz, mostly white noise out to each stage's
    window, lands there as a flat density of the same variance.
    """
    folder = Path(folder) / "blocknoise"
    nodes, decks, freezes = edge_decks(vdd)
    figures, circuits = {}, {}
    spectra = Spectra()
    for name, circuit, lines in decks:
        circuits[name] = "\n".join(circuit)
        deck = Deck(folder, name, "\n".join(circuit + lines))
        figures[name] = deck.finish()
        spectra.charge(deck)
    half = vdd / 2

    def refilled(name, frequency, vectors):
        deck, prefix, source, expression, output = freezes[name]
        setup = frozen_setup(prefix, name, expression, figures[deck], deck)
        expect = {f"frozen_{name}": figure(figures[deck], f"frozen_{name}", deck)}
        sweep = f"dec {EDGE_DECADE} {EDGE_SPAN[0]:g} {EDGE_SPAN[1]:g}"
        return refill(folder, name, circuits[deck], setup, source, output, sweep, frequency, vectors, spectra,
                      expect)

    # slopes in place
    time, values = read_data(folder / "reference.data", [f"v({node})" for node in nodes], singlescale=True)
    slew = {node: slew_at(time, values[f"v({node})"], half, EDGE_WINDOW) for node in nodes}
    rise = measure.crossings(time, values["v(out)"], 0.8 * vdd, "rise")
    start = measure.crossings(time, values["v(out)"], 0.2 * vdd, "rise")
    if rise.size < 1 or start.size < 1 or rise[0] <= start[0]:
        raise BenchError("no rising DTC output edge in the reference deck")
    window = float(rise[0] - start[0])
    if not 0 < window < 1e-9:
        raise BenchError(f"the DTC output rises in {window * 1e12:.0f} ps")
    time, values = read_data(folder / "divider.data", ["v(xdivout.outb)", "v(div_out)", "v(div_outb)"],
                                       singlescale=True)
    slew["xdivout.outb"] = slew_at(time, values["v(xdivout.outb)"], half, 0.0)
    slew["div_out"] = slew_at(time, values["v(div_out)"], half, 0.0)
    difference = slew_at(time, values["v(div_out)"] - values["v(div_outb)"], 0.0, 0.0)

    # stage noise
    reference = stage_noise(folder, REFERENCE_STAGES, figures["front"], vdd, refilled=refilled)
    front = stage_noise(folder, FRONT_STAGES, figures["front"], vdd, refilled=refilled)
    shared = lambda node, patterns: [(node, patterns), ("shared", DTC_BIAS), ("elsewhere", ["*"])]
    starved = stage_noise(folder, STARVED_STAGES[:1], figures["front"], vdd, shared, refilled)
    inner = stage_noise(folder, STARVED_STAGES[1:], figures["front"], vdd, refilled=refilled)
    back = stage_noise(folder, BACK_STAGES, figures["back"], vdd, refilled=refilled)
    divider = stage_noise(folder, DIVIDER_STAGES, figures["divider"], vdd, refilled=refilled)
    frequency = next(iter(reference.values()))[0]

    # detector, referred to its input
    balance = figure(figures["divider"], "frozen_detector", "divider")
    split = figure(figures["divider"], "split_detector", "divider")
    if abs(balance) > 0.05 * vdd or abs(split) > 0.1 * vdd:
        raise BenchError(f"the detector froze unbalanced: inputs {balance * 1e3:.1f} mV, "
                         f"latch {split * 1e3:.1f} mV apart")
    detected, vectors = read_noise(folder / "detector.raw", open_channels=True)
    vectors, fills = refilled("detector", detected, vectors)
    detector = (detected, group_noise(vectors, DETECTOR), group_fills(fills, DETECTOR))
    gain_frequency, gains = read_data(folder / "detector_gain.data", ["hin", "hout"], singlescale=True)
    if (gain_frequency.size < 2 or np.any(np.diff(gain_frequency) <= 0)
            or gain_frequency[0] > detected[0] * 1.001 or gain_frequency[-1] < detected[-1] * 0.999):
        raise BenchError("the detector's gain run does not span its noise run")
    if np.any(gains["hout"] <= 0) or np.any(gains["hin"] <= 0):
        raise BenchError("the detector has no gain at its frozen point")
    ratio = np.interp(np.log(detected), np.log(gain_frequency), np.log(gains["hin"] / gains["hout"]))

    def edge(points, psd, slope):
        """Edge-time PSD of a stage, seen through a window as long as its own 20 to 80 % transition."""
        return aperture(points, timing_psd(psd, slope), TRANSITION * vdd / abs(slope))

    def sources(pick):
        # reference buffer
        refbuf = sum(edge(frequency, pick(entry, node), slew[node]) for node, entry in reference.items())

        # DTC input gate and starved stages
        dtc = sum(edge(frequency, pick(entry, node), slew[node.replace("xfront.", "xdtc.")])
                  for node, entry in front.items())
        node_s, node_tap = STARVED_STAGES[0][0], STARVED_STAGES[1][0]
        own_s, own_tap = pick(starved[node_s], node_s), pick(inner[node_tap], node_tap)
        common = pick(starved[node_s], "shared")
        amplitude = np.zeros_like(common)
        for stage in range(DTC_TAP + 1):
            slope_s, slope_tap = slew[f"xdtc.xs{stage}.s"], slew[f"xdtc.tap{stage}"]
            dtc = dtc + edge(frequency, own_s, slope_s) + edge(frequency, own_tap, slope_tap)
            amplitude = amplitude + np.sqrt(edge(frequency, common, slope_s))
        dtc = dtc + amplitude ** 2

        # DTC tap to output
        in_place = {"xback.muxb": "xdtc.muxb", "xback.fine": "xdtc.fine", "xback.outb": "xdtc.outb", "dtcout": "out"}
        dtc = dtc + sum(edge(frequency, pick(entry, node), slew[in_place[node]]) for node, entry in back.items())

        # divider output stage and detector
        output = sum(edge(frequency, pick(entry, node), slew[node]) for node, entry in divider.items())
        referred = pick(detector, "detector") * np.exp(2 * ratio)
        own = timing_psd(aperture(detected, referred, window), difference)
        return {"refbuf": fold(frequency, refbuf), "dtc": fold(frequency, dtc),
                "divider": fold(frequency, output), "detector": fold(detected, own)}

    whole = lambda entry, key: entry[1][key]
    spectra.update(sources(whole))
    without = lambda entry, key: np.maximum(entry[1][key] - entry[2].get(key, 0), 0)
    bare = sources(without) if spectra.substituted else spectra
    for source, (points, psd) in spectra.items():
        variance = integrate(points, psd, *JITTER_BAND)
        spectra.substituted_share[source] = 1 - integrate(*bare[source], *JITTER_BAND) / variance
    return spectra
