# DAWVA drawn core layout

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "dawva_amp.sp")
OUTPUT = globals().get("out") or os.path.join(ROOT, "build", "layout", "dawva_amp.gds")
TOP = "dawva_amp"

# Layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "metal5_pin": (67, 2),
    "topmetal1_pin": (126, 2), "boundary": (189, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# Wiring pitch and widths, in um
WIRE = 0.30
PITCH = 1.00
TRUNK_PITCH = 1.40
SPACE = PITCH - WIRE

VIA = 0.19
GAP = 0.80

# Supplies: wide tracks, Metal5 straps across the rows and TopMetal1 rails below them
SUPPLIES = ("VSS", "VDDA")
SUPPLY_WIRE = 1.60
STRAP = 3.0
STRAP_START = 20.0
STRAP_STEP = 40.0
VDDA_OFFSET = 10.0
RAIL = 5.0

# A TopMetal2 band over each strap, tied to it every TIE_STEP, carries the
# supply along the cell. Metal5 straps alone dropped 6 mV of VDDA at the loads
# in a resistance extraction, and the PMOS copies of I_REF read 6.6% low. The
# band stays under 5 um wide, below the wide-line spacing rule TM2.bR.
BAND = 4.8
TIE_STEP = 30.0

# Nets that carry a main branch current get supply-wide tracks and trunks.
# On 0.3 um wires the triode drains DP and DN spread over 33 mV at tt in a
# resistance extraction, against a VDS of about 90 mV.
WIDE = SUPPLIES + ("DP", "DN", "OUTP", "OUTN", "XGM_LP", "XGM_LN")


# Read the schematic


def spice_statements(path):
    """Statements of a SPICE file and the files that it includes, continuation lines joined."""
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    statements = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            statements += spice_statements(os.path.join(os.path.dirname(path), words[1]))
        else:
            statements.append(words)
    return statements


def read_subcircuits(path):
    """Each subcircuit as its ports and its instance lines."""
    cells, current = {}, None
    for words in spice_statements(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [word.upper() for word in words[2:]], "devices": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            cells[current]["devices"].append(words)
    return cells


def value(text):
    """A SPICE number in um, from a value such as 4.8u."""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}[match.group(2).lower()[:1]]
    return float(match.group(1)) * scale


def flatten(cells, name, nets, prefix, found):
    """Kit devices of a subcircuit, with their nets named at the top level."""
    cell = cells[name]
    for words in cell["devices"]:
        parameters = {key.lower(): val for key, val in (word.split("=") for word in words if "=" in word)}
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()

        # Name each net the way the extracted netlist names it
        def net(word):
            word = word.upper()
            return nets.get(word, f"{prefix}{word}")

        instance = prefix + plain[0].upper()
        if model in cells:
            inner = dict(zip(cells[model]["ports"], (net(word) for word in plain[1:-1])))
            flatten(cells, model, inner, instance + "_", found)
        else:
            found[instance] = {"model": model, "nets": [net(word) for word in plain[1:-1]],
                               "parameters": parameters}
    return found


CELLS = read_subcircuits(SCHEMATIC)
PORTS = CELLS[TOP]["ports"]
DEVICES = flatten(CELLS, TOP, {port: port for port in PORTS}, "", {})
TERMINALS = {}
for device in DEVICES.values():
    for net in device["nets"][:2] if device["model"] == "rppd" else device["nets"]:
        TERMINALS[net] = TERMINALS.get(net, 0) + 1


# Floorplan
#
# Each row lists its devices from left to right. A name with ":k" is one of k
# equal units of that device, so the units of two devices can alternate. "D"
# is a dummy input unit with every terminal on VSS.


PLACED_UNITS = {}


def units(pair, count, pattern):
    """Unit names for an interdigitated pair given as a pattern such as ABBA."""
    placed = []
    for letter in pattern:
        device = pair[0] if letter == "A" else pair[1]
        PLACED_UNITS[device] = PLACED_UNITS.get(device, 0) + 1
        placed.append(f"{device}:{count}:{PLACED_UNITS[device]}")
    return placed


# Nets sensed apart from the current that they carry: the triode drains at
# one unit's drain bar each, and the replica gates at the ends of Rref
SENSED = ("DP", "DN", "DA", "DB", "GA", "GB")
STUB = 0.9
SENSE_UNITS = {}


def sense_net(net):
    return f"{net}_SENSE"


def array_rows():
    """Input and replica units in one common-centroid array with a ring of dummies.

    Each side's drain is sensed at the unit nearest the array's centre, and
    each replica device at its own unit.
    """
    plan = ["PNPN..NPNP", "NPNPABPNPN", "NPNP..PNPN", "PNPN..NPNP"]
    rows, count, nearest = [], {"P": 0, "N": 0}, {}
    rows.append(["D"] * 12)
    for line_index, line in enumerate(plan):
        row = ["D"]
        for column, letter in enumerate(line):
            if letter in "PN":
                count[letter] += 1
                name = f"XGM_XT{letter}{count[letter]}"
                distance = (line_index - 1.5) ** 2 + (column - 4.5) ** 2
                if letter not in nearest or distance < nearest[letter][0]:
                    nearest[letter] = (distance, name)
                row.append(name)
            elif letter == "A":
                row.append("XREP_XTA")
            elif letter == "B":
                row.append("XREP_XTB")
            else:
                row.append("D")
        rows.append(row + ["D"])
    rows.append(["D"] * 12)
    SENSE_UNITS.update({nearest["P"][1]: "DP", nearest["N"][1]: "DN", "XREP_XTA": "DA", "XREP_XTB": "DB"})
    return rows


def main_aux_rows(aux):
    return [
        [f"{aux}_XR1", f"{aux}_XR2"],
        units((f"{aux}_XSP", f"{aux}_XSM"), 2, "ABBA") + [f"{aux}_XRB", f"{aux}_XTS"],
        [f"{aux}_XFT", f"{aux}_XKP", f"{aux}_XKM", f"{aux}_XCP", f"{aux}_XCM"],
        [f"{aux}_XTD", f"{aux}_XTL"] + units((f"{aux}_XIP", f"{aux}_XIM"), 8, "ABBAABBAABBAABBA")
        + [f"{aux}_XMD", f"{aux}_XMO"],
    ]


def replica_aux_rows(aux):
    return [
        units((f"{aux}_XSP", f"{aux}_XSM"), 4, "ABBA"),
        units((f"{aux}_XSM", f"{aux}_XSP"), 4, "ABBA"),
        [f"{aux}_XMD", f"{aux}_XMO"],
        units((f"{aux}_XIP", f"{aux}_XIM"), 5, "ABBAABBAAB") + [f"{aux}_XIR"],
        [f"{aux}_XRB", f"{aux}_XCP", f"{aux}_XCM"],
    ]


def floorplan():
    """Rows from the bottom of the cell to its top.

    The auxiliary amplifiers sit on both sides of the array and of the cascode
    row, so that the triode drains and the cascode gates stay short.
    """
    rows = main_aux_rows("XAP") + [("capacitors", ["XAP_XCC", "XAA_XCC"]), ["XAA_XRZ"]]
    rows += replica_aux_rows("XAA")
    array = len(rows)
    rows += array_rows()
    rows.append(["XGM_XCP", "XGM_XCN", "XREP_XKA", "XREP_XKB", "XREP_XIBC", "XREP_XIB", "XREP_XF"])
    rows += replica_aux_rows("XAB")[::-1] + [["XAB_XRZ"], ("capacitors", ["XAB_XCC", "XAN_XCC"])]
    rows += main_aux_rows("XAN")[::-1]
    rows.append(("capacitors", ["XGM_XCOP", "XGM_XCON"]))
    cascodes = units(("XGM_XKP", "XGM_XKN"), 32, "ABBA" * 16)
    loads = units(("XGM_XLP", "XGM_XLN"), 32, "ABBA" * 16)
    rows += [
        cascodes[:32] + ["XREP_XDLC"] + cascodes[32:],
        loads[:32] + ["XREP_XDL"] + loads[32:],
        ["XGM_XMCP", "XGM_XMP", "XCM_XN3C", "XCM_XN3", "XCM_XD1", "XCM_XT1", "XCM_XNB", "XCM_XT2", "XCM_XD2",
         "XGM_XMN", "XGM_XMCN", "XREP_XNTC", "XREP_XNT", "XREP_XNLC", "XREP_XNL"],
        ["XCM_XP3", "XCM_XP1", "XCM_XP2"] + units(("XREP_XPA", "XREP_XPX"), 2, "ABBA")
        + units(("XREP_XQA", "XREP_XQX"), 2, "ABBA") + ["XREP_XPT", "XREP_XQT"],
        ["XREP_XIT", "XREP_XITC", "XREP_XIX", "XREP_XIXC", "XREP_XIR1", "XREP_XIR2", "XREP_XIR3",
         "XREP_XIR4", "XREP_XIR5", "XREP_XIR6", "XREP_XIRC"],
        ["XREP_XRSP", "XREP_XRSN", "XREP_XCS"],
        [f"XREP_XRA{index}" for index in range(8, 0, -1)] + [f"XREP_XRB{index}" for index in range(8, 0, -1)]
        + ["XREP_XRF"],
    ]
    return rows, array


# Cint is too wide for a gap between the supply straps, so it sits above every row
CAPACITORS = ["XREP_XCI"]


# Drawing

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"
CELL = LAYOUT.create_cell(TOP)
LAYER_INDEX = {name: LAYOUT.layer(*number) for name, number in LAYERS.items()}


def grid(number):
    """A coordinate on the 5 nm grid."""
    return round(number / 0.005) * 0.005


# Rows are drawn at their own origin, which this offset lifts into place
OFFSET = [0.0]


def rectangle(layer, x1, y1, x2, y2):
    y1, y2 = y1 + OFFSET[0], y2 + OFFSET[0]
    CELL.shapes(LAYER_INDEX[layer]).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def place(cell, x, y, rotation=db.DTrans.R0):
    CELL.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, grid(x), grid(y + OFFSET[0]))))


def square(layer, x, y, size):
    rectangle(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, bottom, top):
    """Vias from metal index bottom to top (1 to 5) at one point, with pads that meet the minimum area."""
    for index in range(bottom, top):
        square(VIAS[index - 1], x, y, VIA)
    for index in range(bottom + 1, top):
        rectangle(METALS[index - 1], x - 0.25, y - WIRE / 2, x + 0.25, y + WIRE / 2)


def source_pad(x):
    """A two by two array of Via1 and Via2 under a source riser at x, reaching left into the gap.

    A unit's source lead is in series with its gate and its drain, so on the
    branch nets and the supplies it gets four vias a level. One via a level
    gave each triode unit about 35 ohm of source lead.
    """
    low, high = x - 0.41 - 0.25, x + 0.25
    for layer in ("metal1", "metal2", "metal3"):
        rectangle(layer, low, -0.98, high, -0.20)
    for via_x in (x - 0.41, x):
        for via_y in (-0.36, -0.80):
            square("via1", via_x, via_y, VIA)
            square("via2", via_x, via_y, VIA)


def pcell(name, **parameters):
    return LAYOUT.create_cell(name, "SG13_dev", {key: val for key, val in parameters.items()})


def shapes_of(cell, layer):
    """Boxes of one layer in a PCell variant, without repeats."""
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.dbox for shape in cell.shapes(LAYER_INDEX[layer]).each())}
    return [db.DBox(*corners) for corners in sorted(found)]


def um(number):
    return f"{number:.4g}u"


class Placed:
    """One drawn device: its terminals as (net, x, y, metal) and its extent."""

    def __init__(self, left, right, top, terminals):
        self.left, self.right, self.top, self.terminals = left, right, top, terminals


def draw_mos(device, x0, sense=None):
    """A MOS unit with its gate strap on top, its source bar below and its drain bar on Metal2.

    A sensed unit gets a second riser slot on its drain bar, left of the
    drain's own, for the sense wire. A gate on a sensed net takes the sense wire.
    """
    drain, gate, source, _ = device["nets"]
    if gate in SENSED:
        gate = sense_net(gate)
    parameters = device["parameters"]
    width, length, fingers = value(parameters["w"]), value(parameters["l"]), int(parameters.get("ng", "1"))
    finger = width / fingers
    cell = pcell("nmos" if device["model"] == "sg13_lv_nmos" else "pmos",
                 w=um(width), l=um(length), ng=str(fingers))
    active = max(shapes_of(cell, "activ"), key=lambda box: box.area())
    strips = [box for box in shapes_of(cell, "metal1") if box.bottom > -0.01 and box.top < finger + 0.01]
    strips = sorted({round(box.center().x, 3): box for box in strips}.values(), key=lambda box: box.left)
    left = x0 + 0.35 - active.left
    place(cell, left, 0)

    # Place the three riser slots
    start = x0 + 0.35
    end = max(x0 + 0.35 + active.width() + 0.35, x0 + 2.1)
    source_x, gate_x = start - 0.05, end - 0.3
    drains = [left + box.center().x for box in strips[1::2]]
    drain_x = min(max(sum(drains) / len(drains), source_x + 0.6), gate_x - 0.6)
    drain_x = grid(drain_x)

    # Strap the gates
    poly = [left + box.left for box in shapes_of(cell, "gatpoly")] + [left + box.right for box in shapes_of(cell, "gatpoly")]
    low, high = min(poly + [gate_x - 0.25]), max(poly + [gate_x + 0.25])
    rectangle("gatpoly", low, finger + 0.12, high, finger + 0.50)
    contact = low + 0.1
    while contact + 0.16 <= high - 0.1:
        rectangle("cont", contact, finger + 0.25, contact + 0.16, finger + 0.41)
        contact += 0.36
    rectangle("metal1", low, finger + 0.20, high, finger + 0.46)
    via_stack(gate_x, finger + 0.33, 1, 3)

    # Join the sources below
    sources = strips[0::2]
    for box in sources:
        rectangle("metal1", left + box.left, -0.46, left + box.right, 0)
    rectangle("metal1", min(left + sources[0].left, source_x - 0.25), -0.46, left + sources[-1].right, -0.20)
    if source in WIDE:
        source_pad(source_x)
    else:
        via_stack(source_x, -0.33, 1, 3)

    # Join the drains on Metal2
    middle = grid(finger / 2)
    for x in drains:
        rectangle("metal1", x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        square("via1", x, middle, VIA)
    low, high = min(drains + [drain_x]), max(drains + [drain_x])
    terminals = [(source, source_x, -0.33), (drain, drain_x, middle), (gate, gate_x, finger + 0.33)]
    if sense:
        sense_x = grid(drain_x - 0.6)
        if sense_x < source_x + 0.6:
            raise SystemExit(f"layout: no room for the sense slot of {sense}")
        low = min(low, sense_x)
        square("via2", sense_x, middle, VIA)
        terminals.append((sense_net(sense), sense_x, middle))
    rectangle("metal2", min(low, high - 0.2) - 0.15, middle - 0.15, high + 0.15, middle + 0.15)
    square("via2", drain_x, middle, VIA)
    return Placed(x0, end, finger, terminals)


def draw_resistor(device, x0, joined=()):
    """An rppd laid along x, with a riser slot at each head whose net is not joined head to head.

    A head on a sensed net keeps its own slot for the sense wire, and its
    current leaves by a Metal1 stub to a second slot outside the resistor.
    """
    first, second, _ = device["nets"]
    parameters = device["parameters"]
    width, length = value(parameters["w"]), value(parameters["l"])
    cell = pcell("rppd", w=um(width), l=um(length), b="0")
    bounds = cell.dbbox()
    lead, trail = (STUB if second in SENSED else 0.0), (STUB if first in SENSED else 0.0)
    shift = x0 + lead - (-bounds.top)
    place(cell, shift, -bounds.left, db.DTrans.R90)
    heads = sorted(shapes_of(cell, "metal1"), key=lambda box: box.bottom)
    terminals, extents = [], {}
    for net, head, outward in zip((first, second), heads, (1, -1)):
        x, y = grid(shift - head.center().y), grid(head.center().x - bounds.left)
        low, high = head.left - bounds.left, head.right - bounds.left
        extents[net] = (shift - head.top, low, shift - head.bottom, high)
        if net in joined:
            continue
        via_stack(x, y, 1, 3)
        if net not in SENSED:
            terminals.append((net, x, y))
            continue

        # Bring the current out beside a sensed head
        terminals.append((sense_net(net), x, y))
        current_x = grid(x + outward * STUB)
        rectangle("metal1", min(x, current_x) - 0.25, low, max(x, current_x) + 0.25, high)
        via_stack(current_x, y, 1, 3)
        terminals.append((net, current_x, y))
    placed = Placed(x0, x0 + lead + bounds.height() + trail, bounds.width(), terminals)
    placed.heads = extents
    return placed


def draw_device(name, x0, joined=()):
    """One device of the floorplan: a whole device, one of its units, or a dummy."""
    if name == "D":
        device = {"model": "sg13_lv_nmos", "nets": ["VSS"] * 4,
                  "parameters": {"w": "4.8u", "l": "3.6u"}}
    elif ":" in name:
        base, count, _ = name.split(":")
        device = dict(DEVICES[base])
        parameters = dict(device["parameters"])
        parameters["w"] = um(value(parameters["w"]) / int(count))
        parameters["ng"] = str(int(parameters.get("ng", "1")) // int(count))
        device["parameters"] = parameters
    else:
        device = DEVICES[name]
    if device["model"] == "rppd":
        return draw_resistor(device, x0, joined)
    return draw_mos(device, x0, SENSE_UNITS.get(name))


def row_kind(names):
    models = {"sg13_lv_nmos" if name == "D" else DEVICES[name.split(":")[0]]["model"] for name in names}
    if models <= {"sg13_lv_pmos"}:
        return "pmos"
    if models <= {"sg13_lv_nmos", "rppd"}:
        return "nmos"
    raise SystemExit(f"layout: a row mixes {sorted(models)}")


def head_to_head(names):
    """Nets that two neighbouring resistors of a row share at their facing heads.

    A resistor is laid with its first net on the right, so the second net of
    the right neighbour meets the first net of the left one. Joining those
    heads on Metal1 leaves no via stack in series with the string.
    """
    joined = set()
    for left, right in zip(names, names[1:]):
        if "D" in (left, right) or ":" in left + right:
            continue
        first, second = DEVICES[left], DEVICES[right]
        if first["model"] != "rppd" or second["model"] != "rppd":
            continue
        net = first["nets"][0]
        if net == second["nets"][1]:
            joined.add(net)
    return joined


def draw_row(names):
    """Devices and ties of one row; returns its risers, where its channel starts and its right edge."""
    kind = row_kind(names)
    joined = head_to_head(names)
    placed, x = [], 1.6
    for name in names:
        item = draw_device(name, x, {net for net in joined if TERMINALS[net] == 2})
        if any(not 0 < slot_x for _, slot_x, _ in item.terminals):
            raise SystemExit(f"layout: {name} has a slot outside the row")
        placed.append(item)
        x = item.right + GAP
    right = x - GAP + 0.5
    height = max(item.top for item in placed)

    # Join the facing heads of resistors in a string
    for left, right_item in zip(placed, placed[1:]):
        for net in joined & set(getattr(left, "heads", {})) & set(getattr(right_item, "heads", {})):
            x1, y1, _, y2 = left.heads[net]
            _, _, x2, _ = right_item.heads[net]
            low, high = sorted((x1, x2))
            rectangle("metal1", low, y1, high, y2)

    # Tie the substrate or the well on both sides
    tie, net = ("ptap1", "VSS") if kind == "nmos" else ("ntap1", "VDDA")
    tall = 0.6 if kind == "nmos" else 1.0
    ties = []
    for y, slot in ((-1.4 - tall, 0.5), (height + 1.4, 1.1)):
        cell = pcell(tie, w=um(right), l=um(tall))
        place(cell, 0, y)
        strip = max(shapes_of(cell, "metal1"), key=lambda box: box.area())
        center = grid(y + strip.center().y)
        via_stack(slot, center, 1, 3)
        ties.append((net, slot, center))
    if kind == "pmos":
        rectangle("nwell", -0.5, -1.4 - tall - 0.4, right + 0.5, height + 1.4 + tall + 0.4)

    risers = [(net, x, y + OFFSET[0]) for item in placed for net, x, y in item.terminals + ties]
    return risers, OFFSET[0] + height + 1.4 + tall + 1.2, right


def capacitor_nets(names):
    return sorted({net for name in names for net in DEVICES[name]["nets"]})


def draw_capacitor(name, x, y, side):
    """One MIM capacitor at (x, y), with both plates brought out past its top edge (side 1) or its bottom edge (side -1)."""
    device = DEVICES[name]
    plate, bottom = device["nets"]
    size_x, size_y = value(device["parameters"]["w"]), value(device["parameters"]["l"])
    place(pcell("cmim", w=um(size_x), l=um(size_y)), x, y)
    edge = y + size_y if side > 0 else y
    tap = edge + side * 2.2

    # Bring the top plate to Metal3 through TopVia1
    upper = x + 1.5
    rectangle("topmetal1", upper - 0.9, edge - side * 0.5, upper + 0.9, edge + side * 3.1)
    square("topvia1", upper, tap, 0.42)
    square("metal5", upper, tap, 1.0)
    via_stack(upper, tap, 3, 5)

    # Bring the bottom plate out on a Metal5 tab
    lower = x + size_x - 1.0
    rectangle("metal5", lower - 0.3, edge + side * 0.5, lower + 0.3, edge + side * 2.5)
    via_stack(lower, tap, 3, 5)
    return [(plate, upper, tap + OFFSET[0]), (bottom, lower, tap + OFFSET[0])], size_x, size_y


def draw_capacitors(names, lift):
    """The MIM capacitors in one row, lift above their channel; each plate comes down to a riser slot."""
    x, risers = 1.5, []
    for name in names:
        found, size_x, _ = draw_capacitor(name, x, lift, -1)
        risers += found
        x += size_x + 1.2 + GAP
    return risers, x - GAP


def track_widths(nets):
    return [SUPPLY_WIRE if net in WIDE else WIRE for net in nets]


def channel_tracks(nets, start):
    """Track centre of each net in a channel from start, and the channel's top."""
    track, y = {}, start
    for net, width in zip(nets, track_widths(nets)):
        track[net] = y + width / 2
        y += width + SPACE
    return track, y


VIA_SIZES = {"topvia1": 0.42, "topvia2": 0.9}


def via_array(layer, x, y, width, height, pitch=0.5):
    """Vias of one layer filling a width by height overlap, for the supply straps."""
    columns, lines = max(1, int((width - 0.3) / pitch) + 1), max(1, int((height - 0.3) / pitch) + 1)
    for column in range(columns):
        for line in range(lines):
            square(layer, x - (columns - 1) * pitch / 2 + column * pitch,
                   y - (lines - 1) * pitch / 2 + line * pitch, VIA_SIZES.get(layer, VIA))


def draw_capacitor_row(names):
    """Compensation capacitors between the supply straps, each plate brought up to a riser slot."""
    risers, blocked, top = [], [], 0.0
    for index, name in enumerate(names):
        x = STRAP_START + index * STRAP_STEP + VDDA_OFFSET + 6.0
        found, size_x, size_y = draw_capacitor(name, x, 0, 1)
        risers += found
        blocked.append((x - 2.0, x + size_x + 2.0))
        top = max(top, size_y)
    return risers, OFFSET[0] + top + 4.5, blocked


def build():
    """Draw every row and the capacitors, then wire each net to its trunk and the supplies to their straps."""
    base, rows, capacitor_areas = 3.0, [], []
    plan, array = floorplan()
    for names in plan:
        OFFSET[0] = base
        if isinstance(names, tuple):
            risers, channel, blocked = draw_capacitor_row(names[1])
            capacitor_areas += blocked
            right = max(high for _, high in blocked)
            names = names[1]
        else:
            risers, channel, right = draw_row(names)
        nets = sorted({net for net, _, _ in risers})
        track, top = channel_tracks(nets, channel)
        rows.append((risers, track))
        base = top + 3.0
        print(f"layout: row {len(rows)} with {len(names)} devices, {right:.1f} um wide", file=sys.stderr)
    OFFSET[0] = base
    nets = capacitor_nets(CAPACITORS)
    track, top = channel_tracks(nets, base)
    risers, _ = draw_capacitors(CAPACITORS, top - base + 4.0)
    rows.append((risers, track))
    cell_top = top + 4.0 + max(value(DEVICES[name]["parameters"]["l"]) for name in CAPACITORS) + 1.0
    OFFSET[0] = 0.0
    width = max(max(x for _, x, _ in risers) for risers, _ in rows)

    # Choose the nets that need a trunk
    used = {}
    for _, track in rows:
        for net in track:
            used[net] = used.get(net, 0) + 1
    trunked = sorted(net for net, count in used.items()
                     if (count > 1 or net in PORTS) and net not in SUPPLIES)
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise SystemExit(f"layout: ports {missing} reach no device")

    # Reserve the supply straps, a VSS and a VDDA strap side by side every STRAP_STEP
    straps = {net: [] for net in SUPPLIES}
    x = STRAP_START
    while x < width:
        straps["VSS"].append(x)
        straps["VDDA"].append(x + VDDA_OFFSET)
        x += STRAP_STEP
    blocked = {round(x / TRUNK_PITCH) + step for xs in straps.values() for x in xs
               for step in range(-3, 4)}
    blocked |= {slot for low, high in capacitor_areas
                for slot in range(int(low / TRUNK_PITCH), int(high / TRUNK_PITCH) + 2)}

    # Place each trunk on Metal5 over its own devices, on the free slot nearest
    # the middle of its risers, so that its tracks need no extension. Only the
    # capacitors use Metal5 otherwise, and they sit above every track.
    where = {}
    for risers, _ in rows:
        for net, x, _ in risers:
            where.setdefault(net, []).append(x)
    taken, trunk_x = set(blocked), {}

    def nearest_free(x, wide=False, pair=False):
        slot, reach = max(2, round(x / TRUNK_PITCH)), (1 if wide else 0)
        for step in range(10000):
            choice = slot + (step + 1) // 2 * (1 if step % 2 else -1)
            needed = set(range(choice - reach, choice + reach + 1 + (1 if pair else 0)))
            if choice >= 2 and not needed & taken:
                taken.update(needed)
                return choice * TRUNK_PITCH
        raise SystemExit("layout: no free trunk slot")

    # Place each loop's two trunks first, side by side, so the tie above is short
    loops = [port for port in PORTS if port.endswith("_LOOP")]
    for net in loops:
        driving = net[:-len("_LOOP")]
        trunk_x[driving] = nearest_free(sorted(where[driving])[len(where[driving]) // 2], pair=True)
        trunk_x[net] = trunk_x[driving] + TRUNK_PITCH
    for net in sorted(trunked, key=lambda net: (max(where[net]) - min(where[net]), net)):
        if net not in trunk_x:
            trunk_x[net] = nearest_free(sorted(where[net])[len(where[net]) // 2], net in WIDE)

    # Run risers to their tracks, and tracks to their trunks or straps
    spans = {}
    for risers, track in rows:
        for net, x, y in risers:
            rectangle("metal3", x - WIRE / 2, min(y, track[net]) - WIRE / 2, x + WIRE / 2, max(y, track[net]) + WIRE / 2)
            square("via3", x, track[net], VIA)

            # Land a wide net's riser on its track with three vias
            if net in WIDE:
                reach = SUPPLY_WIRE / 2 - 0.25
                rectangle("metal3", x - WIRE / 2, track[net] - reach - 0.15, x + WIRE / 2, track[net] + reach + 0.15)
                for offset in (-reach, reach):
                    square("via3", x, track[net] + offset, VIA)
        for net, wire in zip(track, track_widths(list(track))):
            xs = [x for name, x, _ in risers if name == net]
            low, high = min(xs), max(xs)
            if net in trunk_x:
                low, high = min(low, trunk_x[net] - wire / 2), max(high, trunk_x[net] + wire / 2)
                via_array("via4", trunk_x[net], track[net], wire, wire)
                spans.setdefault(net, []).append(track[net])
            if net in straps:
                reach = [x for x in straps[net] if low - STRAP_STEP <= x <= high + STRAP_STEP]
                low, high = min([low] + reach[:1]), max([high] + reach[-1:])
                crossed = [x for x in straps[net] if low <= x <= high]
                for x in crossed:
                    via_array("via4", x, track[net], STRAP, wire)
                low, high = min(low, crossed[0] - STRAP / 2), max(high, crossed[-1] + STRAP / 2)
                spans.setdefault(net, []).append(track[net])
            high = max(high, low + 1.0)
            rectangle("metal4", low - wire / 2, track[net] - wire / 2, high + wire / 2, track[net] + wire / 2)

    # Join each loop's two trunks at one height, where both are labelled
    pin_y = {}
    for net in loops:
        driving = net[:-len("_LOOP")]
        first, second = spans[driving], spans[net]
        if max(first) < min(second):
            height = min(second)
        elif max(second) < min(first):
            height = min(first)
            spans[net] = second + [height]
        else:
            height = max(min(first), min(second))
        spans[driving] = first + [height]
        pin_y[driving] = pin_y[net] = height

    # Draw the trunks and label the ports
    for net, x in trunk_x.items():
        low, high = min(spans[net]), max(max(spans[net]), min(spans[net]) + 1.0)
        wire = SUPPLY_WIRE if net in WIDE else WIRE
        rectangle("metal5", x - wire / 2, low - wire / 2, x + wire / 2, high + wire / 2)
        if net in PORTS:
            y = pin_y.get(net, high)
            rectangle("metal5_pin", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
            CELL.shapes(LAYER_INDEX["metal5_pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    # Draw the straps down to the TopMetal1 rails below the rows, and label the supplies there
    rails = {"VSS": -2.0 - RAIL / 2, "VDDA": -4.0 - 1.5 * RAIL}
    for net, xs in straps.items():
        for x in xs:
            rectangle("metal5", x - STRAP / 2, rails[net] - RAIL / 2, x + STRAP / 2, max(spans[net]) + SUPPLY_WIRE / 2)
            via_array("topvia1", x, rails[net], STRAP - 0.6, RAIL - 1.0, pitch=0.9)
        left, right = min(xs) - STRAP, max(xs) + STRAP
        rectangle("topmetal1", left, rails[net] - RAIL / 2, right, rails[net] + RAIL / 2)

        # Lay the TopMetal2 bands, tied to their rail and to their strap along it
        top = max(spans[net]) + SUPPLY_WIRE / 2
        for x in xs:
            rectangle("topmetal2", x - BAND / 2, rails[net] - RAIL / 2, x + BAND / 2, top)
            via_array("topvia2", x, rails[net], BAND - 1.0, RAIL - 1.0, pitch=1.96)
            y = TIE_STEP / 2
            while y + 3.0 < top:
                rectangle("topmetal1", x - STRAP / 2, y - 2.5, x + STRAP / 2, y + 2.5)
                via_array("topvia1", x, y - 1.2, 1.8, 1.5, pitch=0.9)
                square("topvia2", x, y + 1.2, 0.9)
                y += TIE_STEP
        rectangle("topmetal1_pin", left, rails[net] - RAIL / 2, right, rails[net] + RAIL / 2)
        CELL.shapes(LAYER_INDEX["topmetal1_pin"]).insert(db.DText(net, db.DTrans(db.DVector(left + 2.0, rails[net]))))

    right = max([max(trunk_x.values())] + [max(xs) for xs in straps.values()] + [width]) + 3.0
    CELL.shapes(LAYER_INDEX["boundary"]).insert(db.DBox(-1.0, rails["VDDA"] - RAIL, right, cell_top))
    print(f"layout: {len(trunked)} trunks, {sum(len(xs) for xs in straps.values())} supply straps, "
          f"cell {right + 1.0:.1f} by {cell_top - rails['VDDA'] + RAIL:.1f} um", file=sys.stderr)


# KLayout's script runner hides an exception, so report it and fail
try:
    build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    LAYOUT.write(OUTPUT)
    print(f"layout: wrote {OUTPUT}", file=sys.stderr)
except BaseException as problem:
    import traceback
    traceback.print_exc()
    print(f"layout: failed: {problem}", file=sys.stderr)
    os._exit(1)
