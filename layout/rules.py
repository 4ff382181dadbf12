"""Latch-up and wide-metal spacing rules on an SG13G2 GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)

METAL1 = (8, 0)
METALN = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 360

# Wide-metal rules as (rule, space, width above, parallel run above) in um
METAL1_RULES = [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)]
METALN_RULES = [("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.6, 10.0, 10.0)]
TOPMETAL2_RULE = ("TM2.bR", 5.0, 5.0, 50.0)


class RuleError(Exception):
    """A layout that the rules can't be measured on."""


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file to measure")
    parser.add_argument("--cell", help="top cell, needed when the file has several")
    parser.add_argument("--netlist", help="SPICE netlist of the same cell, whose ports the GDS labels must equal")
    return parser.parse_args()


def netlist_ports(path, name):
    """Ports of the subcircuit name in a SPICE netlist, continuation lines joined."""
    if not path.is_file():
        raise RuleError(f"no such netlist {path}")
    statements = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    for statement in statements:
        words = statement.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return set(words[2:])
    raise RuleError(f"{path} has no subcircuit {name}")


def label_names(cell):
    """Text labels drawn in the top cell itself."""
    layout = cell.layout()
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text_string)
    return names


def load_top(path, name):
    """Read the GDS and return its layout and the top cell to measure."""
    if not path.is_file():
        raise RuleError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {str(error).splitlines()[0]}") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


class FlatLayout:
    """Merged, flattened regions of one top cell, in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.extent = db.Region(cell.bbox())
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def units(self, microns):
        return int(round(microns / self.layout.dbu))


def circle(radius):
    """A polygon with its corners on a circle, so that its sides lie at most 0.8 nm inside."""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latch_up_violations(flat):
    """N+ active in the p-well farther than 20 um from every substrate tie (LU.b)."""
    progress("measuring LU.b")

    # Derive the p-well and the two active kinds as the kit does
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    digisub = flat.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = flat.extent - flat.region(PWELL_BLOCK) - flat.region(NWELL) - digisub_gap
    nactiv = activ - (psd + flat.region(NSD_BLOCK)).merged()
    nact_fet = nactiv & pwell
    ptap = (activ & psd) & pwell
    progress(f"LU.b: {nact_fet.count()} N+ areas in the p-well, {ptap.count()} substrate ties")

    # Grow the ties by a true 20 um radius, since the kit's stepped octagons reach 21.7 um
    reach = ptap.minkowski_sum(circle(flat.units(TIE_DISTANCE_UM))).merged()
    far = (nact_fet - reach).merged()
    progress(f"LU.b: {far.count()} violations")
    return far.count()


def spacing_violations(flat, metal, layer_name, rule, candidates=None):
    """Places where a line is too close beside a wide line over a long run."""
    name, space, width, run = rule
    progress(f"measuring {name} on {layer_name}")
    half = flat.units(width / 2)
    candidates = metal if candidates is None else candidates
    wide = candidates.sized(-half).sized(half)

    # Check without shielding, since the kit's shielded check misses two wide lines facing each
    # other. This may also flag two wide Metal1 lines 0.6 um apart across a narrow one between
    # them, a false alarm but never a miss.
    pairs = metal.separation_check(
        wide,
        flat.units(space),
        False,
        db.Metrics.Euclidian,
        None,
        flat.units(run) + 1,
        None,
        False,
    )
    count = pairs.polygons().merged().count()
    progress(f"{name} on {layer_name}: {count} violations")
    return count


def wide_metal_violations(flat):
    """Counts of each wide-metal rule group, summed over its layers."""
    counts = {}
    metal1 = flat.region(METAL1)
    for rule in METAL1_RULES:
        counts[rule[0]] = spacing_violations(flat, metal1, "Metal1", rule)

    for rule in METALN_RULES:
        counts[rule[0]] = 0
    for layer_name, layer in METALN.items():
        metal = flat.region(layer)
        for rule in METALN_RULES:
            counts[rule[0]] += spacing_violations(flat, metal, layer_name, rule)

    # Take no wide TopMetal2 line from inside an inductor, as the kit does
    topmetal2 = flat.region(TOPMETAL2)
    candidates = topmetal2 - flat.region(INDUCTOR)
    counts[TOPMETAL2_RULE[0]] = spacing_violations(
        flat, topmetal2, "TopMetal2", TOPMETAL2_RULE, candidates
    )
    return counts


def figure_name(rule):
    return rule.lower().replace(".", "_") + "_violations"


def measure(path, name, netlist=None):
    layout, cell = load_top(path, name)
    progress(f"measuring cell {cell.name} of {path}, database unit {layout.dbu} um")

    # Check that the GDS is the cell that the netlist describes
    if netlist is not None:
        ports, labels = netlist_ports(netlist, cell.name), label_names(cell)
        if ports != labels:
            raise RuleError(f"the labels of {cell.name} differ from the ports in {netlist}: "
                            f"unlabelled {sorted(ports - labels)}, not ports {sorted(labels - ports)}")
        progress(f"the {len(ports)} labels of {cell.name} equal the ports in {netlist}")
    flat = FlatLayout(layout, cell)

    # Refuse a layout with nothing on the measured layers
    measured = [ACTIV, METAL1, *METALN.values(), TOPMETAL2]
    shapes = sum(flat.region(layer).count() for layer in measured)
    if shapes == 0:
        raise RuleError(f"cell {cell.name} of {path} has no shapes on Activ or the metals")

    figures = {"lu_b_violations": latch_up_violations(flat)}
    counts = wide_metal_violations(flat)
    for rule, count in counts.items():
        figures[figure_name(rule)] = count
    figures["wide_metal_violations"] = sum(counts.values())
    return figures


def main():
    arguments = parse_arguments()
    try:
        netlist = Path(arguments.netlist) if arguments.netlist else None
        figures = measure(Path(arguments.gds), arguments.cell, netlist)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    # Print only once every rule has been measured
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
