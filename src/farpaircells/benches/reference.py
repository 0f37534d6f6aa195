# ----------------------------------------------------------------------
# reference.py   Command bench of the cgm_bias reference alone
# ----------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from farpaircells.benches import startup
from farpaircells.benches.balance import NetlistError, logical_lines, net, value
from farpaircells.benches.values import BenchError, printed
from farpaircells.study import spice

CELL = "cgm_bias"
PORTS = ("ibn", "vcn", "vdd", "vss")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MOS = re.compile(r"^sg13_(?:lv|hv)_[np]mos$")

# Schematic devices: model, gate net, drain and source nets
DEVICES = {
    "XP1": (PMOS, "pg",  ("n1", "vdd")),
    "XP2": (PMOS, "pg",  ("pg", "vdd")),
    "XP3": (PMOS, "pg",  ("vcn", "vdd")),
    "XP4": (PMOS, "pg",  ("ibn", "vdd")),
    "XC1": (NMOS, "vcn", ("n1", "x1")),
    "XN1": (NMOS, "n1",  ("x1", "vss")),
    "XC2": (NMOS, "vcn", ("pg", "x2")),
    "XN2": (NMOS, "n1",  ("x2", "s2")),
    "XN3": (NMOS, "vcn", ("vcn", "r3")),
    "XS1": (NMOS, "st",  ("pg", "vss")),
    "XS2": (PMOS, "vss", ("st", "vdd")),
    "XS3": (NMOS, "vcn", ("st", "vss")),
}
KEYS = {(model, gate, frozenset(ends)): name for name, (model, gate, ends) in DEVICES.items()}

# Devices that the figures need; the others may be absent, as under a fault
REQUIRED = ("XP1", "XP2", "XP3", "XP4", "XN1", "XN2")

DIODE = "XP2"
OUTPUTS = {"n1": "XP1", "vcn": "XP3", "ibn": "XP4"}
CURRENTS = {"XP2": "iref_ua", "XP1": "in1_ua", "XP3": "ivcn_ua", "XP4": "ibn_ua"}

FLOOR   = 1e-6              # A; devices under it are off (start-up)
LOW     = 1.14              # V, ends of the supply range
HIGH    = 1.26
RAMP    = 1e-6              # s
STOP    = 10e-6
STEP    = 10e-9
QUANTITIES = ("ids", "vds", "vdss", "gm")

SUPPLIES = {"mid": "op_mid.txt", "low": "op_low.txt", "high": "op_high.txt"}

FAILURE = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                     r"Timestep too small|iteration limit|no such vector|IC on non-existent node|"
                     r"Unable to open|is not a valid", re.M)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Finger:
    name: str
    device: str
    model: str
    drain: str
    gate: str
    source: str
    width: float

    def vector(self, quantity):
        # The kit's subcircuit holds its PSP device as N<model>, so the
        # operating point is read through that inner name.
        return f"@n.xbias.{self.name}.n{self.model}[{quantity}]"

    def node(self, wanted):
        """The finger's drain or source node on the net wanted."""
        return self.drain if net(self.drain) == wanted else self.source


@dataclasses.dataclass
class Reference:
    ports: list
    fingers: dict
    nodes: list


def subcircuits(text):
    """Ports and element lines of every subcircuit, by name; a second
    definition is passed over, as ngspice keeps the first."""
    found, current, depth, opened = {}, None, 0, None
    for number, line in logical_lines(text):
        line = re.sub(r"\s+[$;].*", "", line)
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"line {number}: .subckt without a name")
            depth += 1
            if depth == 1:
                opened = words[1]
                if opened == CELL and opened in found:
                    raise BenchError(f"line {number}: {CELL} is defined twice")
                current = None if opened in found else opened
                if current:
                    ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                    found[current] = (ports, [])
            continue
        if words[0].startswith(".ends") and depth:
            depth -= 1
            current = current if depth else None
            continue
        if depth == 1 and current:
            found[current][1].append((number, re.sub(r"\s*=\s*", "=", line)))
    if depth:
        raise BenchError(f"{opened} has no .ends")
    return found


def ends(number, line):
    """Nodes and model of an element line; None for a line that joins no nodes."""
    kind = line[0].lower()
    if kind in "rcld":
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"line {number}: an element with {len(words) - 1} fields: '{line}'")
        return [node.lower() for node in words[1:3]], None
    if kind == "x":
        _, nodes, model, _ = element(number, line)
        return nodes, model
    return None


def internal(definitions, cell, prefix="", path=()):
    """Nodes of cell that are none of its ports, with those of the subcircuits that it holds."""
    if cell in path:
        raise BenchError(f"{cell} holds itself")
    ports, lines = definitions[cell]
    nodes = {}
    for number, line in lines:
        found = ends(number, line)
        if found is None:
            continue
        for node in found[0]:
            if net(node) not in ports and node != "0":
                nodes.setdefault(prefix + node, None)
        if found[1] in definitions:
            name = line.split()[0].lower()
            nodes.update(dict.fromkeys(internal(definitions, found[1], f"{prefix}{name}.", (*path, cell))))
    return list(nodes)


def element(number, line):
    """Name, nodes, model and parameters of an instance line."""
    words = [word for word in line.split() if word.lower() != "params:"]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[first:]):
        raise BenchError(f"line {number}: a node after the parameters: '{line}'")
    if first < 3:
        raise BenchError(f"line {number}: an instance without nodes or model: '{line}'")
    parameters = {}
    for word in words[first:]:
        key, _, text = word.partition("=")
        parameters[key.lower()] = text
    nodes = [node.lower() for node in words[1:first - 1]]
    return words[0].lower(), nodes, words[first - 1].lower(), parameters


def size(number, parameters, key, default=None):
    if key not in parameters:
        if default is None:
            raise BenchError(f"line {number}: no {key}=")
        return default
    try:
        found = value(parameters[key])
    except NetlistError as error:
        raise BenchError(f"line {number}: {key}: {error}") from None
    if found <= 0:
        raise BenchError(f"line {number}: {key}={parameters[key]} is not positive")
    return found


def classify(text):
    """Every MOS finger of cgm_bias by its schematic device, less dummies."""
    definitions = subcircuits(text)
    if CELL not in definitions:
        raise BenchError(f"no subcircuit {CELL}")
    ports, lines = definitions[CELL]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    fingers = {name: [] for name in DEVICES}
    for number, line in lines:
        if line[0].lower() == "m":
            raise BenchError(f"line {number}: an M device, where the kit's MOS models are "
                             f"subcircuits: '{line}'")
        if line[0].lower() != "x":
            continue
        name, nodes, model, parameters = element(number, line)
        if not MOS.match(model):
            continue
        if len(nodes) != 4:
            raise BenchError(f"line {number}: a MOS device with {len(nodes)} nodes: '{line}'")
        drain, gate, source = nodes[:3]
        if net(drain) == net(gate) == net(source):
            continue
        key = (model, net(gate), frozenset((net(drain), net(source))))
        if key not in KEYS:
            raise BenchError(f"line {number}: {name} ({model}, gate {net(gate)}, "
                             f"{net(drain)} and {net(source)}) is no device of the schematic")
        width = size(number, parameters, "w") * size(number, parameters, "m", 1.0)
        fingers[KEYS[key]].append(Finger(name, KEYS[key], model, drain, gate, source, width))
    missing = [name for name in REQUIRED if not fingers[name]]
    if missing:
        raise BenchError(f"{CELL} lacks {', '.join(missing)}")
    fingers = {name: found for name, found in fingers.items() if found}
    return Reference(ports, fingers, internal(definitions, CELL))


def read(path):
    if not path:
        raise BenchError("SIGNOFF_NETLIST is not set")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    try:
        return classify(path.read_text(errors="replace"))
    except NetlistError as error:
        raise BenchError(f"{path.name}: {error}") from None


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def prints(fingers, quantities, name):
    lines = []
    for finger in fingers:
        vectors = " ".join(finger.vector(quantity) for quantity in quantities)
        lines.append(f"print {vectors} {'>>' if lines else '>'} {name}")
    return lines


def deck(reference, header, netlist, lna, corner=""):
    every = [finger for fingers in reference.fingers.values() for finger in fingers]
    pmos = [finger for device in (DIODE, *OUTPUTS.values()) for finger in reference.fingers[device]]
    sources = [finger.node("s2") for finger in reference.fingers["XN2"]]
    wiring = {"ibn": "ibx", "vcn": "vcn", "vdd": "vdd", "vss": "0"}
    lines = [
        f"* cgm_bias reference bench {corner}".rstrip(),
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{lna}"',
        "",
        f"VDD   vdd 0 dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})",
        f"XBIAS {' '.join(wiring[port] for port in reference.ports)} {CELL}",
        "VIB   ibx ibn 0",
        "XLNA  inp inn outp outn ibn vcn vdd 0 lna",
        "",
        "* zero-current state",
        *(f".ic v(xbias.{node})=0" for node in reference.nodes),
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {STOP:g}",
        "let feed_ua = i(vib) * 1e6",
        "wrdata startup.txt feed_ua",
        "",
        "op",
        "let op_ua = i(vib) * 1e6",
        f"let ramp = {RAMP:g}",
        "print op_ua ramp > startup_op.txt",
        *prints(every, QUANTITIES, SUPPLIES["mid"]),
        f"print {' '.join(f'v(xbias.{node})' for node in dict.fromkeys(sources))} >> {SUPPLIES['mid']}",
        "",
        f"alter VDD dc = {LOW:g}",
        "op",
        *prints(pmos, ("ids",), SUPPLIES["low"]),
        "",
        f"alter VDD dc = {HIGH:g}",
        "op",
        *prints(pmos, ("ids",), SUPPLIES["high"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def readings(path):
    """name = value lines of print, by name."""
    return printed(path)


def reading(table, key, where):
    if key not in table:
        raise BenchError(f"{where}: no {key}")
    return table[key]


def simulate(folder, text):
    """Run the deck in folder through the studies' runner; the log's lines.
    Lines that the runner lets pass, such as a node that .ic misses, fail
    here too, because the figures would come from a different circuit."""
    outputs = ["startup.txt", "startup_op.txt", *SUPPLIES.values()]
    log = spice.run(text, folder, os.environ.get("SIGNOFF_CORNER", "the bench"), BenchError,
                    outputs)
    for line in log:
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}; see {Path(folder) / 'ngspice.log'}")
    return log


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def ratio(numerator, denominator):
    return numerator / denominator if denominator > 0 else math.nan


def widths(reference):
    return {device: sum(finger.width for finger in fingers) for device, fingers in reference.fingers.items()}


def currents(reference, table, chosen, where):
    return {device: sum(abs(reading(table, finger.vector("ids"), where))
                        for finger in reference.fingers[device]) for device in chosen}


def devices(reference, table, where=SUPPLIES["mid"]):
    """Current and gm summed over each device's fingers, and its least vds - vdss."""
    found = {}
    for device, fingers in reference.fingers.items():
        values = [{quantity: reading(table, finger.vector(quantity), where) for quantity in QUANTITIES}
                  for finger in fingers]
        found[device] = {
            "ids": sum(abs(finger["ids"]) for finger in values),
            "gm": sum(abs(finger["gm"]) for finger in values),
            "margin": min(abs(finger["vds"]) - abs(finger["vdss"]) for finger in values),
        }
    return found


def ratio_errors(current, width):
    """Each output's current against its drawn width ratio to XP2, in percent.
    An off reference gives nan, which fails the rows instead of voiding the run."""
    unit = ratio(current[DIODE], width[DIODE])
    return {f"err_{output}_pct": 100 * (ratio(ratio(current[device], width[device]), unit) - 1)
            for output, device in OUTPUTS.items()}


def headroom(table, floor=FLOOR):
    """Least margin over the devices that carry floor or more, and its device;
    nan when none does, which fails the row instead of voiding the run."""
    carrying = [(values["margin"], device) for device, values in table.items() if values["ids"] >= floor]
    return min(carrying, key=lambda pair: pair[0]) if carrying else (math.nan, "none")


def gm_r(reference, table, readout, width):
    """gm of XN1 times the resistance under XN2, and the square-law value."""
    pieces = [(abs(reading(readout, finger.vector("ids"), SUPPLIES["mid"])),
               reading(readout, f"v(xbias.{finger.node('s2')})", SUPPLIES["mid"]))
              for finger in reference.fingers["XN2"]]
    current = sum(piece for piece, _ in pieces)
    # the fingers' sources, weighted by their currents, for an rc-extracted s2
    source = ratio(sum(piece * volts for piece, volts in pieces), current)
    measured = table["XN1"]["gm"] * ratio(source, current)
    hand = 2 * (1 - 1 / math.sqrt(width["XN2"] / width["XN1"]))
    return {"gmr": measured, "gmr_hand": hand}


def sensitivity(middle, low, high):
    """Change from LOW to HIGH over the value at the corner's supply, in percent per volt."""
    return 100 * ratio(high - low, middle) / (HIGH - LOW)


def figures(reference, folder):
    folder = Path(folder)
    middle = readings(folder / SUPPLIES["mid"])
    low = readings(folder / SUPPLIES["low"])
    high = readings(folder / SUPPLIES["high"])
    width = widths(reference)
    table = devices(reference, middle)
    names = {DIODE: "iref", **{device: output for output, device in OUTPUTS.items()}}
    current = {device: table[device]["ids"] for device in names}

    result = {CURRENTS[device]: current[device] * 1e6 for device in names}
    result.update(ratio_errors(current, width))
    result.update(gm_r(reference, table, middle, width))
    margin, weakest = headroom(table)
    result["headroom_mv"] = margin * 1e3

    bottom = currents(reference, low, names, SUPPLIES["low"])
    top = currents(reference, high, names, SUPPLIES["high"])
    for device, name in names.items():
        result[f"sens_{name}_pct_v"] = sensitivity(current[device], bottom[device], top[device])

    start = startup.figures(folder)
    result["start_ratio"] = start["start_ratio"]
    result["settle_us"] = start["settle_us"]
    return result, weakest


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="reference", description="Figures of the cgm_bias reference.")
    parser.add_argument("--lna", default="cells/lna.spice", help="schematic of the load on ibn and vcn")
    options = parser.parse_args(argv)
    try:
        reference = read(os.environ.get("SIGNOFF_NETLIST"))
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        header = os.environ.get("SIGNOFF_HEADER")
        if not header or not Path(header).is_file():
            raise BenchError("SIGNOFF_HEADER is not set or names no file")
        lna = Path(options.lna).resolve()
        if not lna.is_file():
            raise BenchError(f"{lna}: no such file")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        text = deck(reference, Path(header).resolve(), netlist, lna, os.environ.get("SIGNOFF_CORNER", ""))
        simulate(folder, text)
        result, device = figures(reference, folder)
    except (BenchError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    absent = [name for name in DEVICES if name not in reference.fingers]
    if absent:
        print(f"absent from the netlist: {', '.join(absent)}")
    print(f"least headroom on {device}")
    for name, found in result.items():
        print(f"{name} = {found:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
