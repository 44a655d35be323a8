# Rail-current budget

import argparse
import dataclasses
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from upclat.currents import greatest_currents  # noqa: E402
from upclat.files import write_atomic  # noqa: E402

# Limits in mA: a stretch of rail and band between two feeds, one Via1 or Via3 cut, and Metal4 per um of width
STRETCH_LIMIT_MA = 2.0
VIA_LIMIT_MA = 0.4
METAL4_MA_PER_UM = 2.0

# Reference current of the bias mirror and of the tail current cell, in uA
REFERENCE_UA = 50.0

# Bench rows that give each cell's current, how many times the cell draws it, and the reference it takes besides
# The flip-flop is two latches, each with its own tail.
CELL_ROWS = {
    "upclat_buf_1": ("buf_itail", 1, 0.0),
    "upclat_rx_1": ("rx_idd", 1, 0.0),
    "upclat_latch_1": ("latch_itail", 1, 0.0),
    "upclat_and2_1": ("and2_itail", 1, 0.0),
    "upclat_xor2_1": ("xor2_itail", 1, 0.0),
    "upclat_mux2_1": ("mux2_itail", 1, 0.0),
    "upclat_dff_1": ("latch_itail", 2, 0.0),
    "upclat_div2_1": ("div2_idd", 1, 0.0),
    "upclat_tail_1": ("tail_iout", 1, REFERENCE_UA),
}
FIXED_CURRENTS = {"upclat_bias_1": REFERENCE_UA}
NO_CURRENT = {"upclat_spacer_1", "upclat_endcap_tie", "upclat_endcap"}


class BudgetError(Exception):
    pass


@dataclasses.dataclass
class Component:
    name: str
    master: str
    x: float
    y: float
    width: float
    height: float


@dataclasses.dataclass
class Rail:
    net: str
    y: float
    left: float
    right: float
    feeds: dict  # x: Via3 cuts


@dataclasses.dataclass
class Stretch:
    rail: Rail
    left: float
    right: float
    current_ma: float
    cells: list

    @property
    def length(self):
        return self.right - self.left

    @property
    def ends_fed(self):
        return (self.left in self.rail.feeds) + (self.right in self.rail.feeds)


@dataclasses.dataclass
class Budget:
    currents: dict  # cell: uA
    rows: dict  # row bottom: (cells that draw current, mA)
    stretches: list
    feeds: list  # (Rail, x, cuts, mA)
    straps: dict  # net: narrowest strap width in um
    total_ma: float


def read_sizes(lef_paths):
    sizes = {}
    for path in map(Path, lef_paths):
        if not path.is_file():
            raise BudgetError(f"{path} is missing")
        text = path.read_text(errors="replace")
        for macro, body in re.findall(r"^\s*MACRO (\S+)(.*?)^\s*END \1\b", text, re.M | re.S):
            size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
            if not size:
                raise BudgetError(f"{path}: MACRO {macro} has no SIZE")
            sizes[macro] = (float(size[1]), float(size[2]))
    return sizes


def read_currents(path):
    """Each cell's current in uA, from the greatest value of its bench row over the corners."""
    wanted = {row for row, _, _ in CELL_ROWS.values()}
    greatest = greatest_currents(path, wanted, BudgetError)
    currents = dict(FIXED_CURRENTS) | {cell: 0.0 for cell in NO_CURRENT}
    for cell, (row, count, extra) in CELL_ROWS.items():
        if row not in greatest:
            raise BudgetError(f"{path} has no row {row}, the current of {cell}")
        currents[cell] = count * greatest[row] + extra
    return currents


def read_def(path, sizes):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    text = path.read_text(errors="replace")
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not units or not re.search(r"^\s*END DESIGN", text, re.M):
        raise BudgetError(f"{path} is cut off or is not DEF")
    scale = float(units[1])

    def section(name, needed=True):
        body = re.search(rf"^\s*{name} \d+ ;(.*?)^\s*END {name}", text, re.M | re.S)
        if not body and needed:
            raise BudgetError(f"{path} has no {name} section")
        return [entry.strip() for entry in (body[1] if body else "").split(";") if entry.strip()]

    components = []
    for entry in section("COMPONENTS"):
        found = re.match(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", entry, re.S)
        if not found:
            raise BudgetError(f"{path}: the component entry {' '.join(entry.split()[:3])!r} is not placed")
        name, master, x, y = found.groups()
        if master not in sizes:
            raise BudgetError(f"{path}: {name} is a {master}, which no LEF defines")
        components.append(Component(name, master, int(x) / scale, int(y) / scale, *sizes[master]))

    # Cuts of each generated Via3 array
    cuts = {}
    for entry in section("VIAS", needed=False):
        name = entry.split()[1]
        rows = re.search(r"\+ ROWCOL (\d+) (\d+)", entry)
        if "Via3" in entry.split("+ LAYERS")[-1].split("+")[0]:
            cuts[name] = int(rows[1]) * int(rows[2]) if rows else 1

    bands, straps, vias = defaultdict(list), defaultdict(list), defaultdict(list)
    for entry in section("SPECIALNETS"):
        net = entry.split()[1]
        for layer, width, shape, points, via in re.findall(
                r"(?:ROUTED|NEW) (\w+) (\d+) \+ SHAPE (\w+) ((?:\( [^)]*\) ?){1,2})(\w*)", entry):
            corners = re.findall(r"\( (\S+) (\S+) \)", points)
            x0, y0 = (int(value) / scale for value in corners[0])
            if via:
                vias[net].append((x0, y0, via))
                continue
            if len(corners) < 2:
                continue
            x1 = x0 if corners[1][0] == "*" else int(corners[1][0]) / scale
            y1 = y0 if corners[1][1] == "*" else int(corners[1][1]) / scale
            if shape == "FOLLOWPIN" and layer == "Metal3" and y0 == y1:
                bands[net].append((y0, min(x0, x1), max(x0, x1)))
            elif shape == "STRIPE" and layer == "Metal4" and x0 == x1:
                straps[net].append((x0, min(y0, y1), max(y0, y1), int(width) / scale))

    rails = []
    for net, found in sorted(bands.items()):
        for y, left, right in sorted(found):
            feeds = {}
            for x, via_y, via in vias[net]:
                on_strap = any(bottom <= y <= top and abs(x - strap_x) <= width / 2 for strap_x, bottom, top, width in straps[net])
                if via_y == y and left <= x <= right and via in cuts and on_strap:
                    feeds[x] = cuts[via]
            rails.append(Rail(net, y, left, right, dict(sorted(feeds.items()))))
    if not rails:
        raise BudgetError(f"{path} has no Metal3 followpin")
    widths = {net: min(width for *_, width in found) for net, found in straps.items()}
    return components, rails, widths


def stretches_of(rail, components, currents):
    """Each stretch of a band between feeds, with the current of every cell on either side that overlaps it."""
    edges = [rail.left, *rail.feeds, rail.right]
    found = []
    for left, right in zip(edges, edges[1:]):
        if right <= left:
            continue
        drawing = [one for one in components if rail.y in (one.y, one.y + one.height) and one.x < right and one.x + one.width > left]
        for one in drawing:
            if one.master not in currents:
                raise BudgetError(f"no current is known for {one.master} ({one.name})")
        current = sum(currents[one.master] for one in drawing) / 1000
        found.append(Stretch(rail, left, right, current, sorted(one.name for one in drawing if currents[one.master])))
    return found


def budget(def_path, lef_paths, values_path):
    currents = read_currents(values_path)
    components, rails, straps = read_def(def_path, read_sizes(lef_paths))
    for one in components:
        if one.master not in currents:
            raise BudgetError(f"no current is known for {one.master} ({one.name})")
    stretches = [stretch for rail in rails for stretch in stretches_of(rail, components, currents)]

    # A feed carries at most the stretches on both of its sides
    feeds = []
    for rail in rails:
        for x, count in rail.feeds.items():
            beside = [one for one in stretches if one.rail is rail and x in (one.left, one.right)]
            feeds.append((rail, x, count, sum(one.current_ma for one in beside)))

    rows = defaultdict(list)
    for one in components:
        rows[one.y].append(one)
    rows = {y: (sorted(one.name for one in members if currents[one.master]), sum(currents[one.master] for one in members) / 1000)
            for y, members in sorted(rows.items())}
    total = sum(currents[one.master] for one in components) / 1000
    return Budget(currents, rows, stretches, feeds, straps, total)


def longest(stretches):
    return max(stretches, key=lambda one: (one.length, one.current_ma), default=None)


def report(found):
    lines = ["| Cell | Current (mA) |", "|---|---|"]
    lines += [f"| {cell} | {current / 1000:.3f} |" for cell, current in sorted(found.currents.items()) if current]
    lines += ["", "| Row bottom (um) | Cells that draw current | Current (mA) |", "|---|---|---|"]
    lines += [f"| {y:.2f} | {', '.join(names)} | {current:.3f} |" for y, (names, current) in found.rows.items()]
    lines += ["", "| Band | y (um) | Stretch (um) | Length (um) | Fed at | Current (mA) |", "|---|---|---|---|---|---|"]
    for one in found.stretches:
        fed = ("no end", "one end", "both ends")[one.ends_fed]
        lines.append(f"| {one.rail.net} | {one.rail.y:.2f} | {one.left:.2f} to {one.right:.2f} | {one.length:.2f} | {fed} | {one.current_ma:.3f} |")
    lines.append("")
    for words, ends in (("between two straps", 2), ("fed from one strap", 1)):
        if one := longest([stretch for stretch in found.stretches if stretch.ends_fed == ends]):
            lines.append(f"longest stretch {words}: {one.length:.2f} um, {one.rail.net} at y = {one.rail.y:.2f}, "
                         f"{one.left:.2f} to {one.right:.2f}, {one.current_ma:.3f} mA")
    worst = max(found.stretches, key=lambda one: one.current_ma)
    lines.append(f"greatest stretch current: {worst.current_ma:.3f} mA of {STRETCH_LIMIT_MA} mA, {worst.rail.net} at y = "
                 f"{worst.rail.y:.2f}, {worst.left:.2f} to {worst.right:.2f}")
    if found.feeds:
        rail, x, count, current = max(found.feeds, key=lambda feed: feed[3] / feed[2])
        lines.append(f"greatest feed current: {current:.3f} mA of {count * VIA_LIMIT_MA:.1f} mA for {count} Via3, "
                     f"{rail.net} at ({x:.2f}, {rail.y:.2f})")
    for net, width in sorted(found.straps.items()):
        lines.append(f"{net} straps: {width:.2f} um of Metal4 for {width * METAL4_MA_PER_UM:.2f} mA, "
                     f"against the block's {found.total_ma:.3f} mA")
    cell = max((name for name, current in found.currents.items() if current), key=lambda name: found.currents[name])
    lines.append(f"greatest cell current: {found.currents[cell] / 1000:.3f} mA of {VIA_LIMIT_MA} mA for one Via1, {cell}")
    return lines


def check(found):
    problems = [f"the {one.rail.net} band at y = {one.rail.y:.2f} um carries {one.current_ma:.3f} mA from {one.left:.2f} "
                f"to {one.right:.2f} um, over {STRETCH_LIMIT_MA} mA" for one in found.stretches if one.current_ma > STRETCH_LIMIT_MA]
    problems += [f"the {one.rail.net} band at y = {one.rail.y:.2f} um draws {one.current_ma:.3f} mA from {one.left:.2f} "
                 f"to {one.right:.2f} um and meets no strap" for one in found.stretches if one.ends_fed == 0 and one.current_ma > 0]
    problems += [f"the {rail.net} feed at ({x:.2f}, {rail.y:.2f}) carries up to {current:.3f} mA through {count} Via3, "
                 f"over {count * VIA_LIMIT_MA:.1f} mA" for rail, x, count, current in found.feeds if current > count * VIA_LIMIT_MA]
    problems += [f"the {net} straps are {width:.2f} um of Metal4, {width * METAL4_MA_PER_UM:.2f} mA, under the block's "
                 f"{found.total_ma:.3f} mA" for net, width in sorted(found.straps.items()) if found.total_ma > width * METAL4_MA_PER_UM]
    if not found.straps:
        problems.append("the block has no Metal4 strap")
    problems += [f"{cell} draws {current / 1000:.3f} mA, over the {VIA_LIMIT_MA} mA of one Via1"
                 for cell, current in sorted(found.currents.items()) if current / 1000 > VIA_LIMIT_MA]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Rail-current budget of a routed block, from its DEF and the benches' tail currents.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--values", required=True, help="values.csv of a signoff sim run")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)
    try:
        found = budget(arguments.def_path, arguments.lef, arguments.values)
    except BudgetError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    problems = check(found)
    command = " ".join(["python3 block/rails.py", *(sys.argv[1:] if argv is None else argv)])
    lines = [f"# Generated by `{command}`", ""]
    lines += report(found) + [""]
    lines += [f"FAIL {problem}" for problem in problems] or ["PASS every stretch, feed, strap and cell within its limit"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.output:
        write_atomic(arguments.output, text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
