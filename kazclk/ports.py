# =============================================================================
# ports.py  joins of the loop logic to the analog top
# =============================================================================
"""python3 -m kazclk.ports

Joins kazclk_logic to the analog top kazclk by their port lists alone and
prints the logic's analog-side port bits that find no port of the top, or a
port that nothing inside the top connects to (unjoined_bits). The loop
benches join the two by the same table.
"""
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "circuits" / "kazclk.sp"
TOP = "kazclk"
LOGIC = "kazclk_logic"


class PortError(Exception):
    pass


# -----------------------------------------------------------------------------
# Join table
# -----------------------------------------------------------------------------
# logic port: pins of the analog top, most significant bit first

ANALOG_INPUTS = {
    "clk_ref":  ["ref_clk"],
    "bbpd_q":   ["bbpd_sign"],
    "div_clk":  ["div_clk"],
}

ANALOG_OUTPUTS = {
    "div_p":    ["div_p4", "div_p3", "div_p2", "div_p1", "div_p0"],
    "div_rst":  ["div_rst"],
    "dtc_c":    ["dtc_c2", "dtc_c1", "dtc_c0"],
    "dtc_f":    ["dtc_f5", "dtc_f4", "dtc_f3", "dtc_f2", "dtc_f1", "dtc_f0"],
    "dac_d":    ["dac_d5", "dac_d4", "dac_d3", "dac_d2", "dac_d1", "dac_d0"],
    "dac_dith": ["dac_dith"],
    "band":     ["band3", "band2", "band1", "band0"],
    "en_bias":  ["en_bias"],
    "en_ldo":   ["en_ldo"],
    "en_dac":   ["en_dac"],
    "en_ring":  ["en_ring"],
    "en_dtc":   ["en_dtc"],
    "out_s":    ["out_s1", "out_s0"],
}

# ports that face the host, not the analog top
HOST_SIDE = ("rst_n", "reg_we", "reg_addr", "reg_wdata", "reg_rdata", "fine_word", "gear", "lock", "cal_fail")

INPUT_PINS = [pin for pins in ANALOG_INPUTS.values() for pin in pins]
OUTPUT_PINS = [pin for pins in ANALOG_OUTPUTS.values() for pin in pins]


# -----------------------------------------------------------------------------
# Port lists
# -----------------------------------------------------------------------------

def logic_ports(sources=None, top=LOGIC):
    """Direction and width of each port of the logic, from Yosys's read of the RTL."""
    sources = sources or sorted((ROOT / "rtl").glob("*.sv"))
    with tempfile.TemporaryDirectory(dir="/tmp") as scratch:
        output = Path(scratch) / "logic.json"
        script = f"read_slang {' '.join(str(path) for path in sources)} --top {top}; write_json {output}"
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                              env=dict(os.environ, TMPDIR="/tmp"))
        if done.returncode != 0 or not output.is_file():
            raise PortError(f"yosys could not read the logic: {(done.stderr or done.stdout).strip()[-400:]}")
        modules = json.loads(output.read_text())["modules"]
    if top not in modules:
        raise PortError(f"yosys read no module {top}")
    return {name: (port["direction"], len(port["bits"])) for name, port in modules[top]["ports"].items()}


def subckt_body(text, name):
    """Port list and element lines of one subckt of a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, body, inside = None, [], False
    for words in (line.lower().split() for line in lines):
        if words[0] == ".subckt" and words[1:2] == [name]:
            if ports is not None:
                raise PortError(f"subckt {name} is defined twice")
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise PortError(f"no subckt {name} in the netlist")
    if inside:
        raise PortError(f"subckt {name} has no .ends")
    if not ports:
        raise PortError(f"subckt {name} has no ports")
    return ports, body


def connected(node, body):
    """True where an element of the body has the node among its words."""
    return any(node in words[1:] for words in body if not words[0].startswith("."))


# -----------------------------------------------------------------------------
# Join
# -----------------------------------------------------------------------------

def unjoined(logic, text, top=TOP):
    """Pins of the analog top that the logic's analog-side ports need and do not find.

    logic maps each logic port to its direction and width. A port that is in
    neither the join table nor the host side, or whose width or direction
    differs from the table, fails, because its join is then unknown.
    """
    ports, body = subckt_body(text, top)
    known = set(ANALOG_INPUTS) | set(ANALOG_OUTPUTS) | set(HOST_SIDE)
    strange = sorted(set(logic) - known)
    if strange:
        raise PortError(f"logic ports in no join table: {', '.join(strange)}")
    missing = sorted(known - set(logic))
    if missing:
        raise PortError(f"join table names ports that the logic lacks: {', '.join(missing)}")
    lost = []
    for table, direction in ((ANALOG_INPUTS, "input"), (ANALOG_OUTPUTS, "output")):
        for port, pins in table.items():
            if logic[port] != (direction, len(pins)):
                raise PortError(f"logic port {port} is {logic[port][0]} [{logic[port][1]}], "
                                f"the table {direction} [{len(pins)}]")
            lost += [pin for pin in pins if pin not in ports or not connected(pin, body)]
    return lost


def main():
    lost = unjoined(logic_ports(), TOP_NETLIST.read_text())
    print(f"logic_analog_bits = {len(INPUT_PINS) + len(OUTPUT_PINS)}")
    for pin in lost:
        print(f"unjoined pin: {pin}")
    print(f"unjoined_bits = {len(lost)}")


if __name__ == "__main__":
    try:
        main()
    except (PortError, OSError) as failure:
        print(f"port check failed: {failure}", file=sys.stderr)
        sys.exit(1)
