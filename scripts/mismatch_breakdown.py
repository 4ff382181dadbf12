#!/usr/bin/env python3
"""Mismatch breakdown of the 12 dB gain error by device group."""

import argparse
import csv
import fnmatch
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

# Device groups
# A selector is "CELL INSTANCE_PATTERN" or "CELL INSTANCE_PATTERN MODEL", with
# shell wildcards in the pattern. Every selector must name at least one device,
# and no device may sit in two groups. The group "other" takes the rest.
GROUPS = {
    "replica_devices": ["dawva_replica XTA*", "dawva_replica XTB*"],
    "replica_aux": ["dawva_aux_replica *"],
    "comparison_mirror": [
        "dawva_replica XPA", "dawva_replica XQA", "dawva_replica XPX", "dawva_replica XQX",
    ],
    "reference_copies": [
        "dawva_replica XIT", "dawva_replica XITC", "dawva_replica XIBC", "dawva_replica XIB",
        "dawva_replica XIX", "dawva_replica XIXC",
        "dawva_bias XN0", "dawva_bias XNC0", "dawva_bias XN2", "dawva_bias XNC2",
        "dawva_bias XP0", "dawva_bias XP0C", "dawva_bias XP1", "dawva_bias XNCD", "dawva_bias XN3",
        "dawva_bias XNC3", "dawva_bias XPC",
    ],
    "main_aux": ["dawva_aux *"],
    "input_devices": ["dawva_gm XTP*", "dawva_gm XTN*"],
    "rref_and_load": [
        "dawva_replica XRA*", "dawva_replica XRB*", "dawva_replica XRSP", "dawva_replica XRSN",
        "dawva_load * rppd",
    ],
    "cmfb": [
        "dawva_cmfb *",
        "dawva_gm XMP", "dawva_gm XMN", "dawva_gm XMCP", "dawva_gm XMCN",
    ],
}
OTHER = "other"
ALL = "all"

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dawva.toml"
OUT = "build/mismatch"
BENCH = "ac"
ROW = "gain_error_mismatch"
CORNER = "ss_cold"
SAMPLES = 30
COMMON_MODE = "output_common_mode_v"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class BreakdownError(Exception):
    """An input that the breakdown cannot follow."""


class Device:
    """One kit device instance inside a cell's netlist."""

    def __init__(self, cell, name, model, last_line):
        self.cell = cell
        self.name = name
        self.model = model
        self.last_line = last_line

    @property
    def key(self):
        return (self.cell, self.name.upper())


class Netlist:
    """A hand-written cell file, as lines, its kit devices and the files it includes."""

    def __init__(self, path, lines, devices, cells=(), includes=()):
        self.path = path
        self.lines = lines
        self.devices = devices
        self.cells = list(cells)
        self.includes = list(includes)

    def reached(self):
        """Subcircuit names that this file defines or includes, through every level."""
        names = set(self.cells)
        for include in self.includes:
            names |= include.netlist.reached()
        return names


class Include:
    """One .include line, with the path as written and the file it reads."""

    def __init__(self, line, target, netlist):
        self.line = line
        self.target = target
        self.netlist = netlist


def comment_start(line):
    """Index where an inline comment begins, or the line's length."""
    match = re.search(r";|\s\$", line)
    return match.start() if match else len(line)


def statements(path, lines):
    """Group physical lines into statements as (first, last) line indices."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            # Refuse a continuation after a blank or comment line, since what it continues is unclear
            if not found or found[-1][1] != index - 1:
                raise BreakdownError(
                    f"{path}:{index + 1}: continuation line does not follow a statement line"
                )
            found[-1][1] = index
        elif stripped and not stripped.startswith("*"):
            found.append([index, index])
    return found


def statement_words(lines, first, last):
    """Words of one statement, without continuation marks and inline comments."""
    words = []
    for index in range(first, last + 1):
        text = lines[index][:comment_start(lines[index])].strip()
        if index > first:
            text = text[1:]
        words += text.split()
    return words


def read_netlist(path, text, include=None):
    """Find every kit device of a cell file, and fail on what cannot be followed.

    include(target, where) reads the file that a .include line names and gives its
    Netlist. Without it, a file that includes another cannot be read.
    """
    lines = text.splitlines()
    devices = []
    cells = []
    includes = []
    instances = []
    cell = None
    seen = set()
    for first, last in statements(path, lines):
        words = statement_words(lines, first, last)
        where = f"{path}:{first + 1}"
        keyword = words[0].lower()

        # Track the subcircuit
        if keyword == ".subckt":
            if cell is not None or len(words) < 2:
                raise BreakdownError(f"{where}: .subckt inside {cell} or without a name")
            cell = words[1].lower()
            cells.append(cell)
            continue
        if keyword == ".ends":
            cell = None
            continue

        # Follow an included file
        if keyword in (".include", ".inc"):
            if cell is not None:
                raise BreakdownError(f"{where}: {words[0]} inside .subckt {cell}, where its devices "
                                     "would not sit in their own subcircuits")
            if len(words) != 2 or first != last:
                raise BreakdownError(f"{where}: {words[0]} is not one line of the form '.include FILE'")
            if include is None:
                raise BreakdownError(f"{where}: {words[0]} cannot be followed without the file's place "
                                     "in the project")
            target = words[1].strip("'\"")
            includes.append(Include(first, target, include(target, where)))
            continue
        if keyword == ".lib":
            raise BreakdownError(f"{where}: {words[0]} brings in devices that the breakdown cannot see")
        if keyword.startswith("."):
            continue

        # Read one kit device or subcircuit instance
        if not keyword.startswith("x"):
            raise BreakdownError(
                f"{where}: '{words[0]}' is not a kit device instance (a line starting with X)"
            )
        if cell is None:
            raise BreakdownError(f"{where}: {words[0]} sits outside any .subckt")
        position = next((i for i, word in enumerate(words) if "=" in word), len(words))
        model = words[position - 1].lower() if position > 1 else ""
        if model not in KIT_DEVICES:
            instances.append((where, words[0], model))
            continue
        if any(word.lower().startswith("mm_ok") for word in words):
            raise BreakdownError(f"{where}: {words[0]} already sets mm_ok")
        device = Device(cell, words[0], model, last)
        if device.key in seen:
            raise BreakdownError(f"{where}: {words[0]} appears twice in {cell}")
        seen.add(device.key)
        devices.append(device)
    if cell is not None:
        raise BreakdownError(f"{path}: .subckt {cell} has no .ends")
    netlist = Netlist(path, lines, devices, cells, includes)

    # Check that every other instance is of a subcircuit that the file reaches
    known = netlist.reached()
    for where, name, model in instances:
        if model not in known:
            raise BreakdownError(
                f"{where}: {name} has model '{model}', not one of {', '.join(sorted(KIT_DEVICES))} "
                "nor a subcircuit that the file defines or includes"
            )
    return netlist


def read_cells(root, schematics):
    """Every file that the cell schematics are or include, each once, includes first.

    The schematics are paths relative to root, and an included file is found
    relative to the file that includes it. An include that leaves root, a missing
    file, and one file reached under two paths fail.
    """
    root = Path(root).resolve()
    paths = {}
    netlists = {}
    open_files = []

    # Read one file and what it includes
    def load(path, where):
        place = Path(os.path.normpath(root / path))
        if not place.is_relative_to(root) or not place.resolve().is_relative_to(root):
            raise BreakdownError(f"{where}: {path} lies outside the project")
        if not place.is_file():
            raise BreakdownError(f"{where}: {path}: no such file")
        name = place.relative_to(root).as_posix()
        real = place.resolve()
        if paths.setdefault(real, name) != name:
            raise BreakdownError(f"{where}: {name} is the file {paths[real]} under a second path")
        if real in open_files:
            raise BreakdownError(f"{where}: {name} includes itself")
        if real not in netlists:
            open_files.append(real)
            netlists[real] = read_netlist(
                name, place.read_text(),
                lambda target, line: load(
                    Path(name).parent / os.path.expandvars(target), line))
            open_files.pop()
        return netlists[real]

    for schematic in schematics:
        load(Path(schematic), f"cell schematic {schematic}")

    # Check that the copies can sit in one folder
    owners = {}
    files = {}
    for netlist in netlists.values():
        for cell in netlist.cells:
            if owners.setdefault(cell, netlist.path) != netlist.path:
                raise BreakdownError(f"subcircuit {cell} is defined in {owners[cell]} and {netlist.path}")
        file_name = Path(netlist.path).name
        if files.setdefault(file_name, netlist.path) != netlist.path:
            raise BreakdownError(f"{files[file_name]} and {netlist.path} share the file name {file_name}")
    return list(netlists.values())


def parse_selector(group, selector):
    """Split a selector into cell, instance pattern and model."""
    words = selector.split()
    if len(words) not in (2, 3):
        raise BreakdownError(f"group {group}: selector '{selector}' is not 'CELL PATTERN [MODEL]'")
    cell, pattern = words[0].lower(), words[1].upper()
    model = words[2].lower() if len(words) == 3 else None
    return cell, pattern, model


def assign_groups(netlists, groups):
    """Map every device key to its group, with the rest in "other"."""
    devices = [device for netlist in netlists for device in netlist.devices]
    owner = {}
    for group, selectors in groups.items():
        for selector in selectors:
            cell, pattern, model = parse_selector(group, selector)
            matched = [
                device for device in devices
                if device.cell == cell
                and fnmatch.fnmatchcase(device.name.upper(), pattern)
                and (model is None or device.model == model)
            ]
            if not matched:
                raise BreakdownError(f"group {group}: selector '{selector}' matches no device")
            for device in matched:
                if owner.get(device.key, group) != group:
                    raise BreakdownError(
                        f"{device.cell} {device.name} is in both {owner[device.key]} and {group}"
                    )
                owner[device.key] = group
    for device in devices:
        owner.setdefault(device.key, OTHER)
    return owner


def rewrite(netlist, keep):
    """Text of the netlist with mm_ok=0 on every device whose key is not in keep.

    Each .include names the bare file name of what it reads, since the copies
    sit in one folder.
    """
    lines = list(netlist.lines)
    for device in netlist.devices:
        if device.key in keep:
            continue
        line = lines[device.last_line]
        cut = comment_start(line)
        comment = " " + line[cut:].lstrip() if cut < len(line) else ""
        lines[device.last_line] = line[:cut].rstrip() + " mm_ok=0" + comment

    # Point each include at the copy beside
    for include in netlist.includes:
        line = lines[include.line]
        start = line.index(include.target, len(line) - len(line.lstrip()) + len(line.split()[0]))
        name = Path(include.netlist.path).name
        lines[include.line] = line[:start] + name + line[start + len(include.target):]
    return "\n".join(lines) + "\n"


def copy_cells(netlists, keep, folder, group):
    """Write each file's rewrite into folder, and give the copy of each by path."""
    copies = {}
    for netlist in netlists:
        copy = Path(folder) / Path(netlist.path).name
        copy.write_text(f"* Written by scripts/mismatch_breakdown.py for group {group}\n"
                        + rewrite(netlist, keep))
        copies[netlist.path] = copy
    return copies


def cell_schematics(config_path):
    """Schematic path of every [[cell]] of a configuration."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    schematics = {}
    for cell in config.get("cell", []):
        if "schematic" not in cell:
            raise BreakdownError(f"{config_path}: cell {cell.get('name')} has no schematic")
        schematics[cell["name"]] = cell["schematic"]
    if not schematics:
        raise BreakdownError(f"{config_path}: no [[cell]] entries")
    return config, schematics


def rewrite_config(config_path, moved):
    """Text of the configuration with each cell schematic path replaced from moved."""
    text = Path(config_path).read_text()
    config, _ = cell_schematics(config_path)

    # Replace the schematic lines
    def replace(match):
        path = match.group(2)
        if path not in moved:
            raise BreakdownError(f"{config_path}: schematic '{path}' is not a cell being copied")
        return f'{match.group(1)}"{moved[path]}"{match.group(3)}'

    copy = re.sub(r'^(\s*schematic\s*=\s*)"([^"]*)"(.*)$', replace, text, flags=re.MULTILINE)

    # Check that nothing else changed
    expected = dict(config)
    expected["cell"] = [dict(cell, schematic=moved[cell["schematic"]]) for cell in config["cell"]]
    if tomllib.loads(copy) != expected:
        raise BreakdownError(f"{config_path}: the copy differs in more than the cell schematic paths")
    return copy


def read_values(path, row=ROW, corner=CORNER, samples=SAMPLES):
    """Per-sample values of one row from spec/values.csv, in sample order."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"{path}: no such file")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEADER:
        raise BreakdownError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise BreakdownError(f"{path}:{number}: {len(fields)} fields, the header {len(VALUES_HEADER)}")
        if fields[0] != row:
            continue
        match = re.fullmatch(rf"{re.escape(corner)} .*sample (\d+)", fields[1])
        if not match:
            raise BreakdownError(f"{path}:{number}: '{fields[1]}' is not a sample at {corner}")
        value = finite_number(fields[2], f"{path}:{number}: value")
        sample = int(match.group(1))
        if sample in values:
            raise BreakdownError(f"{path}:{number}: sample {sample} appears twice")
        values[sample] = value
    if sorted(values) != list(range(1, samples + 1)):
        raise BreakdownError(
            f"{path}: {row} has {len(values)} samples, expected samples 1 to {samples}"
        )
    return [values[sample] for sample in range(1, samples + 1)]


def finite_number(text, where):
    """The finite number that text spells, or an error that names where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise BreakdownError(f"{where} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BreakdownError(f"{where} '{text}' is not finite")
    return value


def sample_folder(run, sample):
    """The one run folder of a sample under spec/BENCH."""
    folders = sorted((Path(run) / "spec" / BENCH).glob(f"{CORNER}_*sample_{sample}"))
    if len(folders) != 1:
        raise BreakdownError(f"{run}: {len(folders)} folders for sample {sample}, expected one")
    return folders[0]


def read_echo(log, name=COMMON_MODE):
    """The one value that a run log prints as 'name = number'."""
    log = Path(log)
    if not log.is_file():
        raise BreakdownError(f"{log}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise BreakdownError(f"{log}: {len(found)} lines print {name}, expected one")
    return finite_number(found[0], f"{log}: {name}")


def count_switched_off(cells_spice):
    """Count of mm_ok=0 in each subcircuit of a simulated cells file."""
    counts = {}
    cell = None
    for line in Path(cells_spice).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
            counts[cell] = 0
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell is not None:
            counts[cell] += len(re.findall(r"\bmm_ok=0\b", line, re.IGNORECASE))
    return counts


AGAUSS_DECK = """agauss draws with mm_ok on the first of three devices
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.option seed=7
XM1 d1 g 0 0 sg13_lv_nmos w=1u l=1u mm_ok={first}
XM2 d2 g 0 0 sg13_lv_nmos w=1u l=1u
XM3 d3 g 0 0 sg13_lv_nmos w=1u l=1u
VG g 0 0.6
VD1 d1 0 0.6
VD2 d2 0 0.6
VD3 d3 0 0.6
.control
op
let current1 = -i(VD1)
let current2 = -i(VD2)
let current3 = -i(VD3)
echo "current1 = $&current1"
echo "current2 = $&current2"
echo "current3 = $&current3"
.endc
.end
"""


def check_agauss(folder):
    """Run three kit devices with mm_ok 1 and 0 on the first, and describe how the draws moved."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or shutil.which("ngspice") is None:
        raise BreakdownError("the agauss check needs ngspice and PDK_ROOT")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {kit / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi"))
    )
    currents = {}
    for first in (1, 0):
        deck = folder / f"agauss_first_{first}.sp"
        deck.write_text(AGAUSS_DECK.format(models=kit / "models", first=first))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        log = folder / f"agauss_first_{first}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BreakdownError(f"{log}: ngspice exited with {result.returncode}")
        currents[first] = [read_echo(log, f"current{index}") for index in (1, 2, 3)]
    on, off = currents[1], currents[0]
    place = os.path.relpath(folder, ROOT)

    # Compare the draws of the second and third devices
    def same(a, b):
        return math.isclose(a, b, rel_tol=1e-6)

    if same(off[1], on[0]) and same(off[2], on[1]) and not same(off[1], on[1]):
        return [
            "ngspice's agauss draws no random number at zero sigma, so the devices that keep their "
            "mismatch take other draws than in the all run.",
            "Each group's sigma is its own estimate, not a share of the all run's realisation.",
            f"(Checked in {place}: with mm_ok=0 on the first of three kit devices, "
            "the second takes the first one's draw.)",
        ]
    if same(off[1], on[1]) and same(off[2], on[2]):
        return [
            f"With mm_ok=0 on one kit device the others keep their draws (checked in "
            f"{place}), so each group shares the all run's realisation.",
        ]
    raise BreakdownError(f"{folder}: agauss check is undecided, currents {on} and {off}")


def simulate(config, out, jobs, log):
    """Run the row's bench at its corner and samples into out."""
    command = ["signoff", "sim", str(config), BENCH, "--schematic", "--corner", CORNER,
               "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # signoff sim exits 1 when a row is missed, which this row is; values are checked below
    if result.returncode not in (0, 1):
        raise BreakdownError(f"{log}: signoff sim exited with {result.returncode}")


def collect(run, expected_off):
    """Gain errors and output common modes of every sample of one run."""
    gains = read_values(Path(run) / "spec" / "values.csv")
    modes = [read_echo(sample_folder(run, sample) / "run.log") for sample in range(1, SAMPLES + 1)]

    # Check that the simulated cells carry the rewrite
    counts = count_switched_off(sample_folder(run, 1) / "cells.spice")
    for cell, count in counts.items():
        if cell in expected_off and count != expected_off[cell]:
            raise BreakdownError(
                f"{run}: {cell} was simulated with {count} devices at mm_ok=0, expected {expected_off[cell]}"
            )
    if not set(counts) & set(expected_off):
        raise BreakdownError(f"{run}: none of the cells appear in the simulated netlist")
    return gains, modes


def format_row(name, devices, gains, modes):
    return (f"{name:<18} {devices:>7} {len(gains):>7} {statistics.mean(gains):>12.3f} "
            f"{statistics.stdev(gains):>13.3f} {statistics.mean(modes):>12.4f} "
            f"{1e3 * statistics.stdev(modes):>13.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", "-j", type=int, default=4)
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    config_path = ROOT / arguments.config

    # Read the cells and assign their devices
    _, schematics = cell_schematics(config_path)
    for cell, schematic in schematics.items():
        if not (ROOT / schematic).is_file():
            raise BreakdownError(f"{schematic}: no such file (cell {cell})")
    netlists = read_cells(ROOT, schematics.values())
    owner = assign_groups(netlists, GROUPS)
    print(f"read {len(netlists)} files: " + ", ".join(netlist.path for netlist in netlists), flush=True)

    # Check how agauss draws
    agauss = check_agauss(out / "agauss")

    header = [
        f"Mismatch breakdown of {ROW} ({BENCH}.gain_error_db, gain code 3) at {CORNER}, "
        f"{SAMPLES} fixed seeds",
        "Each group runs with mm_ok=0 on every device outside it.",
        *agauss,
        "The testbench's own devices (the ADC load's cap_cmim) keep their mismatch in every run.",
        "Sigma is the sample standard deviation (n - 1).",
        "",
        f"{'group':<18} {'devices':>7} {'samples':>7} {'gain mean':>12} {'gain sigma':>13} "
        f"{'vcm mean':>12} {'vcm sigma':>13}",
        f"{'':<18} {'':>7} {'':>7} {'dB':>12} {'dB':>13} {'V':>12} {'mV':>13}",
    ]
    print("\n".join(header), flush=True)

    # Run the unmodified netlist and each group
    rows = {}
    sigmas = {}
    failures = []
    total = sum(len(netlist.devices) for netlist in netlists)
    for group in [ALL, *GROUPS, OTHER]:
        folder = out / group
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        cells = {cell for netlist in netlists for cell in netlist.cells}
        expected_off = dict.fromkeys(cells, 0)
        if group == ALL:
            config, devices = config_path, total
        else:
            keep = {key for key, name in owner.items() if name == group}
            copies = copy_cells(netlists, keep, folder, group)
            moved = {schematic: str(copies[Path(os.path.normpath(schematic)).as_posix()].relative_to(ROOT))
                     for schematic in schematics.values()}
            for netlist in netlists:
                for device in netlist.devices:
                    expected_off[device.cell] += device.key not in keep
            config = folder / Path(config_path).name
            config.write_text(f"# Written by scripts/mismatch_breakdown.py for group {group}\n"
                              + rewrite_config(config_path, moved))
            devices = len(keep)
        print(f"running {group} ({devices} devices with mismatch)", flush=True)
        started = time.monotonic()
        try:
            simulate(config.relative_to(ROOT), (folder / "run").relative_to(ROOT), arguments.jobs,
                     folder / "sim.log")
            gains, modes = collect(folder / "run", expected_off)
        except BreakdownError as error:
            failures.append(f"{group}: {error}")
            print(f"  failed after {time.monotonic() - started:.0f} s: {error}", flush=True)
            continue
        rows[group] = format_row(group, devices, gains, modes)
        sigmas[group] = (statistics.stdev(gains), statistics.stdev(modes))
        print(f"  done in {time.monotonic() - started:.0f} s", flush=True)

    # Print the table
    lines = header + [rows[group] for group in [ALL, *GROUPS, OTHER] if group in rows]
    parts = [*GROUPS, OTHER]
    if ALL in sigmas and all(group in sigmas for group in parts):
        gain_rss = math.sqrt(sum(sigmas[group][0] ** 2 for group in parts))
        mode_rss = math.sqrt(sum(sigmas[group][1] ** 2 for group in parts))
        lines += [
            "",
            f"Root-sum-square of the groups' sigmas: gain {gain_rss:.3f} dB against "
            f"{sigmas[ALL][0]:.3f} dB for all, output common mode {1e3 * mode_rss:.1f} mV "
            f"against {1e3 * sigmas[ALL][1]:.1f} mV for all",
        ]
    else:
        lines += ["", "Root-sum-square not formed, since some runs failed"]
    print("\n" + "\n".join(lines[len(header) - 2:]))
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    print(f"table written to {(out / 'table.txt').relative_to(ROOT)}")
    if failures:
        raise BreakdownError("some runs failed:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except BreakdownError as error:
        print(f"mismatch_breakdown: {error}", file=sys.stderr)
        sys.exit(1)
