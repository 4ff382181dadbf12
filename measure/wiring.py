"""Wiring resistance at the triode units of the drawn core."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.waveform import SPICE_ERROR, MeasureError, print_figure, report, run

PROGRAM = "measure.wiring"
ROOT = Path(__file__).resolve().parent.parent
CELL = "dawva_amp"
INSTANCE = "xdut.xamp"
GAIN_CODE = 3
UNIT_MODEL = "sg13_lv_nmos"
SENSE_MODEL = "sg13_lv_pmos"
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
DECK = "wiring.sp"

# Differential input step for the second operating point, in V. It moves each
# side's current by about 3%, well inside the triode range.
STEP = 0.005
LOG = "wiring.log"
UNIT_TABLE = "wiring_units.txt"

# dawva_amp's VSS pin is the bench's ground, since dawva_core and the fixture
# tie it to node 0. Its voltage is zero and ngspice has no vector for it.
GROUND_PIN = "VSS"

# Suffixes of SPICE numbers
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Group:
    """The triode units of one main side or one replica device."""

    label: str
    gate: str
    drain: str
    schematic: str
    cell: str


# Triode units by side and replica device
# dawva_amp connects these cells' ports to nets of the same names, so the
# schematic cell gives each group's unit count and size.
GROUPS = (
    Group("p", "INP", "DP", "circuits/dawva_gm.sp", "dawva_gm"),
    Group("n", "INN", "DN", "circuits/dawva_gm.sp", "dawva_gm"),
    Group("a", "GA", "DA", "circuits/dawva_replica.sp", "dawva_replica"),
    Group("b", "GB", "DB", "circuits/dawva_replica.sp", "dawva_replica"),
)
REPLICA = "a"
MAIN_SIDES = ("p", "n")


@dataclass(frozen=True)
class Device:
    """One kit MOS instance of a netlist cell."""

    name: str
    model: str
    nodes: tuple
    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class Unit:
    """One triode unit of the extracted cell, with the nodes on its drain and source nets."""

    name: str
    drain: str
    source: str


@dataclass
class Wiring:
    """Units and sense points of every group in the extracted cell."""

    ports: list
    units: dict
    senses: dict

    def nodes(self):
        """Every node whose voltage the figures need, each once, pins left out."""
        found = []
        for group in GROUPS:
            for unit in self.units[group.label]:
                found += [unit.drain, unit.source]
            found += self.senses[group.label]
        return [node for node in dict.fromkeys(found) if not self.is_pin(node)]

    def is_pin(self, node):
        return node.upper() in self.ports


# Netlist reading

def spice_number(text, place):
    """The value of a SPICE number such as 4.8u or 1.63p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"{place}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(path, text):
    """Statements of a SPICE file as lists of words, continuations joined and comments left out."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise MeasureError(f"{path}:{number}: continuation line before any statement")
            found[-1][1].extend(stripped[1:].split())
        else:
            found.append((number, stripped.split()))
    return found


def read_cell(path, text, cell):
    """Ports and kit MOS devices of one .subckt of a SPICE file."""
    ports = None
    devices = []
    inside = False
    for number, words in statements(path, text):
        keyword = words[0].lower()
        place = f"{path}:{number}"

        # Find the cell
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if ports is not None:
                raise MeasureError(f"{place}: .subckt {cell} appears a second time")
            ports = [word.upper() for word in words[2:] if "=" not in word]
            inside = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue

        # Read one kit MOS device
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model not in KIT_MOS:
            continue
        if len(positional) != 6:
            raise MeasureError(f"{place}: {words[0]} has {len(positional) - 2} nodes, expected 4")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        for key in ("w", "l"):
            if key not in parameters:
                raise MeasureError(f"{place}: {words[0]} has no {key}=")
        fingers = spice_number(parameters.get("ng", "1"), place)
        if fingers != int(fingers) or fingers < 1:
            raise MeasureError(f"{place}: {words[0]} has ng={parameters['ng']}")
        devices.append(Device(
            name=words[0],
            model=model,
            nodes=tuple(positional[1:5]),
            width=spice_number(parameters["w"], place),
            length=spice_number(parameters["l"], place),
            fingers=int(fingers),
        ))
    if ports is None:
        raise MeasureError(f"{path}: no .subckt {cell}")
    if inside:
        raise MeasureError(f"{path}: .subckt {cell} has no .ends")
    return ports, devices


def net_of(node):
    """The net that an extracted node belongs to, from its NET__piece name."""
    return node.split("__", 1)[0].upper()


def same_size(first, second):
    return math.isclose(first, second, rel_tol=1e-6)


def schematic_units(root, group):
    """Finger count, finger width and length of a group's units in its schematic cell."""
    path = Path(root) / group.schematic
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    _, devices = read_cell(group.schematic, text, group.cell)
    units = [device for device in devices
             if device.model == UNIT_MODEL and device.nodes[1].upper() == group.gate
             and device.nodes[0].upper() == group.drain]
    if not units:
        raise MeasureError(f"{group.schematic}: {group.cell} has no {UNIT_MODEL} with gate "
                           f"{group.gate} and drain {group.drain}")
    sizes = {(device.width / device.fingers, device.length) for device in units}
    if len(sizes) != 1:
        raise MeasureError(f"{group.schematic}: the units on {group.gate} differ in size")
    width, length = sizes.pop()
    return sum(device.fingers for device in units), width, length


def find_units(devices, group, expected, width, length, path):
    """The group's units in the extracted cell, each with its drain and source node."""
    units = []
    for device in devices:
        if device.model != UNIT_MODEL or net_of(device.nodes[1]) != group.gate:
            continue

        # Take the drain as the terminal on the drain net, whichever way it was written
        first, second = device.nodes[0], device.nodes[2]
        if (net_of(first), net_of(second)) == (group.drain, GROUND_PIN):
            units.append(Unit(device.name, first, second))
        elif (net_of(first), net_of(second)) == (GROUND_PIN, group.drain):
            units.append(Unit(device.name, second, first))
        else:
            raise MeasureError(f"{path}: {device.name} has gate {group.gate} but joins "
                               f"{net_of(first)} and {net_of(second)}, not {group.drain} and {GROUND_PIN}")
        if device.fingers != 1 or not same_size(device.width, width) or not same_size(device.length, length):
            raise MeasureError(f"{path}: {device.name} on {group.gate} is not one finger of "
                               f"{width * 1e6:g} by {length * 1e6:g} um")
    if len(units) != expected:
        raise MeasureError(f"{path}: {len(units)} units with gate {group.gate} in {CELL}, "
                           f"the schematic has {expected}")
    return units


def find_senses(devices, group, path):
    """Gate nodes of the auxiliary amplifier's input device that senses the group's drain net."""
    sensing = [device for device in devices if net_of(device.nodes[1]) == group.drain]
    if not sensing:
        raise MeasureError(f"{path}: no device in {CELL} has its gate on {group.drain}")
    others = sorted({device.model for device in sensing} - {SENSE_MODEL})
    if others:
        raise MeasureError(f"{path}: a {' '.join(others)} has its gate on {group.drain}, "
                           f"where only the {SENSE_MODEL} input of an auxiliary amplifier was expected")
    return list(dict.fromkeys(device.nodes[1] for device in sensing))


def find_wiring(netlist, root=ROOT):
    """Units and sense points of every group in the extracted cell of a netlist file."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    ports, devices = read_cell(path, text, CELL)
    if GROUND_PIN not in ports:
        raise MeasureError(f"{path}: {CELL} has no {GROUND_PIN} pin")
    units = {}
    senses = {}
    for group in GROUPS:
        expected, width, length = schematic_units(root, group)
        units[group.label] = find_units(devices, group, expected, width, length, path)
        senses[group.label] = find_senses(devices, group, path)
    wiring = Wiring(ports, units, senses)

    # Check that no measured node is a pin other than the ground pin
    for group in GROUPS:
        nodes = [unit.drain for unit in units[group.label]] + senses[group.label]
        nodes += [unit.source for unit in units[group.label] if unit.source.upper() != GROUND_PIN]
        pins = sorted({node for node in nodes if wiring.is_pin(node)})
        if pins:
            raise MeasureError(f"{path}: the units on {group.gate} reach the pins {' '.join(pins)} "
                               "directly, whose voltage the bench does not read")
    return wiring


# Deck

def deck_text(header, netlist, wiring, corner):
    """An operating-point deck of the macro as the ac bench sets it up, printing the wiring's nodes.

    The netlist holds the extracted dawva_amp alone, so the deck reads the
    bias block and the load string from their schematics, as the ac bench
    does.
    """
    lines = [
        f"DAWVA wiring bench at {corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'dawva_bias.sp'}",
        f".include {ROOT / 'circuits' / 'dawva_load.sp'}",
        f".include {ROOT / 'circuits' / 'dawva_core.sp'}",
        f".include {ROOT / 'benches' / 'parts.sp'}",
        f".param gain_code={GAIN_CODE}",
        "",
        "* Supplies, reference, macro and ADC load, as in the ac bench",
        f".include {ROOT / 'benches' / 'model' / 'fixture.sp'}",
        "",
        "* Input at 0.65 V common mode through 200 ohm",
        "vcm cm 0 0.65",
        "vip sp cm dc 0",
        "vin sn cm dc 0",
        "rsp sp inp 200",
        "rsn sn inn 200",
        "",
        "* Control pins through 50 ohm",
        "xpins enb rst s0 s1 s2 0 bench_static_pins code={gain_code} supply={vdd}",
        "",
        ".control",
        "set num_threads=1",
    ]

    # Print each node voltage and unit current, then again after a differential input step
    for prefix, step in (("wiring", 0.0), ("step", STEP)):
        lines += [f"alter vip dc={step / 2:g}", f"alter vin dc={-step / 2:g}", "op"]
        for node in wiring.nodes():
            lines.append(f'echo "{prefix}_node {node.lower()} = $&v({INSTANCE}.{node.lower()})"')
        for group in GROUPS:
            for unit in wiring.units[group.label]:
                name = unit.name.lower()
                lines.append(f'echo "{prefix}_current {name} = $&@n.{INSTANCE}.{name}.n{UNIT_MODEL}[ids]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(path, text, wiring, prefix="wiring"):
    """Node voltages and unit currents that the deck printed under a prefix, every one present once and finite."""
    printed = {"node": {}, "current": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(rf"^{prefix}_(node|current) (\S+) = ?(.*)$", line.strip())
        if not match:
            continue
        kind, name, value = match.groups()
        name = name.lower()
        if name in printed[kind]:
            raise MeasureError(f"{path}:{number}: {kind} {name} printed twice")
        try:
            printed[kind][name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {kind} {name} reads '{value}', not a number") from None
        if not math.isfinite(printed[kind][name]):
            raise MeasureError(f"{path}:{number}: {kind} {name} is not finite")

    # Check that everything asked for came back
    wanted = {
        "node": [node.lower() for node in wiring.nodes()],
        "current": [unit.name.lower() for group in GROUPS for unit in wiring.units[group.label]],
    }
    for kind, names in wanted.items():
        missing = [name for name in names if name not in printed[kind]]
        if missing:
            raise MeasureError(f"{path}: no {kind} printed for {' '.join(missing[:5])}"
                               + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return printed["node"], printed["current"]


# Figures

def figure_names():
    """Names of the figures that the bench prints, in their order."""
    names = []
    for group in GROUPS:
        names += [f"drain_current_{group.label}_ua", f"source_rise_{group.label}_mv",
                  f"source_resistance_{group.label}_ohm", f"drain_drop_{group.label}_mv"]
    return names + [f"source_resistance_ratio_{REPLICA}_{side}" for side in MAIN_SIDES] + list(DIFFERENTIAL_NAMES)


def figures(wiring, voltages, currents):
    """Source rise, source resistance, drain current and drain drop of every group."""

    # Read a node, the ground pin at zero
    def voltage(node):
        return 0.0 if node.upper() == GROUND_PIN else voltages[node.lower()]

    found = {}
    resistance = {}
    for group in GROUPS:
        units = wiring.units[group.label]

        # Check that every unit conducts from its drain net into VSS
        for unit in units:
            if currents[unit.name.lower()] <= 0 or voltage(unit.drain) <= voltage(unit.source):
                raise MeasureError(
                    f"{unit.name} on {group.gate} carries {currents[unit.name.lower()]:.6g} A with its "
                    f"drain at {voltage(unit.drain):.6g} V and its source at {voltage(unit.source):.6g} V")

        # Average the units and the sense points
        source = sum(voltage(unit.source) for unit in units) / len(units)
        drain = sum(voltage(unit.drain) for unit in units) / len(units)
        current = sum(currents[unit.name.lower()] for unit in units)
        sense = sum(voltage(node) for node in wiring.senses[group.label]) / len(wiring.senses[group.label])
        resistance[group.label] = source / current

        found[f"drain_current_{group.label}_ua"] = current * 1e6
        found[f"source_rise_{group.label}_mv"] = source * 1e3
        found[f"source_resistance_{group.label}_ohm"] = resistance[group.label]
        found[f"drain_drop_{group.label}_mv"] = (drain - sense) * 1e3

    # Compare the replica's source resistance with each side's
    for side in MAIN_SIDES:
        if resistance[side] <= 0:
            raise MeasureError(f"side {side} has a source resistance of {resistance[side]:.6g} ohm, "
                               "so no ratio can be formed")
        found[f"source_resistance_ratio_{REPLICA}_{side}"] = resistance[REPLICA] / resistance[side]
    return found


DIFFERENTIAL_NAMES = ("differential_source_resistance_ohm", "replica_lead_resistance_ohm", "replica_lead_ratio")


def differential_figures(wiring, before, after):
    """Source resistance that a differential current sees on a side, and the replica's own lead.

    before and after are (voltages, currents) at the operating point and after
    the input step. A side's differential source resistance is the change of
    the two sides' mean source difference over the change of their current
    difference. Replica A and B share their surroundings, so the difference of
    their source rises over the difference of their currents is one unit's own
    lead. The plan asks for the former under about 2 ohm or the latter at 16
    times it.
    """

    # Sum a group's current and average its sources
    def state(pair, label):
        voltages, currents = pair
        units = wiring.units[label]
        source = sum(0.0 if unit.source.upper() == GROUND_PIN else voltages[unit.source.lower()]
                     for unit in units) / len(units)
        return source, sum(currents[unit.name.lower()] for unit in units)

    # Take the sides' response to the step
    (p0, ip0), (n0, in0) = state(before, "p"), state(before, "n")
    (p1, ip1), (n1, in1) = state(after, "p"), state(after, "n")
    current_change = (ip1 - in1) - (ip0 - in0)
    if abs(current_change) < 1e-7:
        raise MeasureError(f"the input step moved the sides' current difference by only {current_change:.3g} A")
    side = ((p1 - n1) - (p0 - n0)) / current_change

    # Take the replica's lead from its two devices
    (a0, ia0), (b0, ib0) = state(before, "a"), state(before, "b")
    lead = (b0 - a0) / (ib0 - ia0)
    if side <= 0 or lead <= 0:
        raise MeasureError(f"differential source resistance {side:.4g} ohm and replica lead {lead:.4g} ohm "
                           "are not both positive")
    return dict(zip(DIFFERENTIAL_NAMES, (side, lead, lead / side)))


def unit_table(wiring, voltages, currents):
    """One line for each unit with its nets' voltages and its current."""
    lines = [f"{'group':<6} {'unit':<8} {'drain node':<32} {'drain mV':>10} "
             f"{'source node':<32} {'source mV':>10} {'current uA':>11}"]
    for group in GROUPS:
        for unit in wiring.units[group.label]:
            drain = 0.0 if unit.drain.upper() == GROUND_PIN else voltages[unit.drain.lower()]
            source = 0.0 if unit.source.upper() == GROUND_PIN else voltages[unit.source.lower()]
            lines.append(f"{group.label:<6} {unit.name:<8} {unit.drain:<32} {drain * 1e3:>10.3f} "
                         f"{unit.source:<32} {source * 1e3:>10.3f} "
                         f"{currents[unit.name.lower()] * 1e6:>11.3f}")
    return "\n".join(lines) + "\n"


def required(name):
    """An environment variable that the run needs."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv):
    if argv:
        raise MeasureError(f"takes no arguments, got {' '.join(argv)}")
    folder = Path(required("SIGNOFF_DIR"))
    netlist = required("SIGNOFF_NETLIST")
    header = required("SIGNOFF_HEADER")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")

    # Find the units and their sense points
    wiring = find_wiring(netlist)
    for group in GROUPS:
        report(PROGRAM, f"{group.gate} into {group.drain}: units {len(wiring.units[group.label])}, "
                        f"sense gate pieces {len(wiring.senses[group.label])}")

    # Write and run the deck on one thread
    deck = folder / DECK
    deck.write_text(deck_text(header, netlist, wiring, corner))
    report(PROGRAM, f"running the operating point of {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    errors = [match.group(0).strip() for match in SPICE_ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed: {reason}; see {folder / LOG}")

    # Read the results and print the figures
    voltages, currents = read_log(folder / LOG, log, wiring)
    stepped = read_log(folder / LOG, log, wiring, prefix="step")
    (folder / UNIT_TABLE).write_text(unit_table(wiring, voltages, currents))
    found = figures(wiring, voltages, currents)
    found.update(differential_figures(wiring, (voltages, currents), stepped))
    for name, value in found.items():
        print_figure(name, value)


if __name__ == "__main__":
    sys.exit(run(PROGRAM, main, sys.argv[1:]))
