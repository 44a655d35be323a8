# Rail-current budget of the clock-divider macros

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat.currents import greatest_currents  # noqa: E402
from upclat.files import write_atomic  # noqa: E402
from upclat.template import TemplateError, load as load_template  # noqa: E402

# Process limits from the kit's process specification (maximum current densities, 11 years at 105 C): Metal1
# 1 mA/um and Metal3 and Metal4 2 mA/um on lines wider than 0.36 and 0.3 um, 0.4 mA for one Via1 or Via3
METAL1_MA_PER_UM = 1.0
METAL3_MA_PER_UM = 2.0
METAL4_MA_PER_UM = 2.0
CUT_MA = 0.4

# The plan's bars for a stretch of rail and band between two feeds and for the 0.60 um Metal1 rail alone, in mA
STRETCH_LIMIT_MA = 2.0
RAIL_LIMIT_MA = 0.58

# The Metal1 rail and the Metal3 band are joined at every cell side, so they share a stretch's current by their
# conductance. The rail's share is taken at Metal1's least and Metal3's greatest sheet resistance (85 and
# 103 mOhm per square in the process specification), where it is largest.
METAL1_LEAST_OHM = 0.085
METAL3_GREATEST_OHM = 0.103

# Bench rows that give each leaf's supply current, and how many times the leaf draws it
CELL_ROWS = {
    "upclat_buf_1": ("buf_itail", 1),
    "upclat_div2_1": ("div2_idd", 1),
    "upclat_dff_1": ("latch_itail", 2),
    "upclat_rx_1": ("rx_idd", 1),
}
FIXED_UA = {"upclat_bias_1": 50.0, "upclat_endcap_tie": 0.0, "upclat_endcap": 0.0}

LAYERS = {"boundary": (189, 4), "Metal4": (50, 0), "Metal4.label": (50, 25), "Via3": (49, 0)}
NETS = ("VDD", "VSS")


class BudgetError(Exception):
    pass


@dataclass
class Placed:
    cell: str
    x: float
    width: float


@dataclass
class Feed:
    x: float
    cuts: int
    width: float


@dataclass
class Macro:
    name: str
    width: float
    cells: list
    feeds: dict


@dataclass
class Stretch:
    net: str
    left: float
    right: float
    current_ma: float
    cells: list
    fed: int


@dataclass
class Budget:
    macro: Macro
    stretches: list
    feeds: list = field(default_factory=list)
    rail_share: float = 0.0
    rail_width: float = 0.0
    band_width: float = 0.0
    total_ma: float = 0.0
    cell_ma: dict = field(default_factory=dict)


def read_currents(path):
    """Each leaf's current in uA, the greatest value of its bench row over the corners."""
    wanted = {row for row, _ in CELL_ROWS.values()}
    greatest = greatest_currents(path, wanted, BudgetError)
    currents = dict(FIXED_UA)
    for cell, (row, count) in CELL_ROWS.items():
        if row not in greatest:
            raise BudgetError(f"{path} has no row {row}, the current of {cell}")
        currents[cell] = count * greatest[row]
    return currents


def read_macro(path, bands):
    """The leaves of a macro's row and the Via3 feeds of its Metal4 straps onto each supply band."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BudgetError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu
    boundary = layout.layer(*LAYERS["boundary"])

    cells, rows = [], set()
    for instance in top.each_inst():
        box = instance.cell.bbox_per_layer(boundary)
        if box.empty():
            raise BudgetError(f"{path}: {instance.cell.name} has no boundary")
        cells.append(Placed(instance.cell.name, (instance.trans.disp.x + box.left) * dbu, box.width() * dbu))
        rows.add(instance.trans.disp.y)
    if len(rows) != 1:
        raise BudgetError(f"{path}: the leaves of {top.name} are not in one row")
    row_y = rows.pop() * dbu

    straps = kdb.Region(top.shapes(layout.layer(*LAYERS["Metal4"])))
    labels = [(shape.text.string, kdb.Point(shape.text.x, shape.text.y))
              for shape in top.shapes(layout.layer(*LAYERS["Metal4.label"])).each() if shape.is_text()]
    cuts = kdb.Region(top.shapes(layout.layer(*LAYERS["Via3"])))
    feeds = {net: [] for net in NETS}
    for strap in straps.merged().each():
        names = {name for name, point in labels if strap.inside(point)}
        if len(names) != 1 or not names <= set(NETS):
            continue
        net = names.pop()
        low, high = bands[net]
        band = kdb.Region(kdb.Box(strap.bbox().left, round((row_y + low) / dbu), strap.bbox().right, round((row_y + high) / dbu)))
        count = cuts.inside(band).count()
        if count:
            feeds[net].append(Feed(strap.bbox().center().x * dbu, count, strap.bbox().width() * dbu))
    for net in NETS:
        feeds[net].sort(key=lambda feed: feed.x)
    width = top.bbox_per_layer(boundary).width() * dbu
    return Macro(top.name, width, sorted(cells, key=lambda cell: cell.x), feeds)


def budget(macro, currents, rail_width, band_width):
    for cell in macro.cells:
        if cell.cell not in currents:
            raise BudgetError(f"{macro.name}: no current is known for {cell.cell}")
    stretches = []
    for net in NETS:
        xs = [feed.x for feed in macro.feeds[net]]
        edges = [0.0, *xs, macro.width]
        for left, right in zip(edges, edges[1:]):
            if right - left <= 1e-9:
                continue
            drawing = [cell for cell in macro.cells if cell.x < right - 1e-9 and cell.x + cell.width > left + 1e-9]
            current = sum(currents[cell.cell] for cell in drawing) / 1000
            fed = (left in xs) + (right in xs)
            stretches.append(Stretch(net, left, right, current, [cell.cell for cell in drawing if currents[cell.cell]], fed))

    # A feed carries at most the current of every leaf on the stretches beside it, each leaf counted once
    feeds = []
    for net in NETS:
        xs = [0.0] + [feed.x for feed in macro.feeds[net]] + [macro.width]
        for number, feed in enumerate(macro.feeds[net], start=1):
            left, right = xs[number - 1], xs[number + 1]
            reached = [cell for cell in macro.cells if cell.x < right - 1e-9 and cell.x + cell.width > left + 1e-9]
            feeds.append((net, feed, sum(currents[cell.cell] for cell in reached) / 1000))
    rail = rail_width / METAL1_LEAST_OHM
    share = rail / (rail + band_width / METAL3_GREATEST_OHM)
    total = sum(currents[cell.cell] for cell in macro.cells) / 1000
    cell_ma = {cell.cell: currents[cell.cell] / 1000 for cell in macro.cells}
    return Budget(macro, stretches, feeds, share, rail_width, band_width, total, cell_ma)


def check(found):
    name = found.macro.name
    band_limit = min(STRETCH_LIMIT_MA, found.band_width * METAL3_MA_PER_UM)
    rail_limit = min(RAIL_LIMIT_MA, found.rail_width * METAL1_MA_PER_UM)
    problems = []
    for one in found.stretches:
        where = f"{name}: the {one.net} stretch from {one.left:.2f} to {one.right:.2f} um"
        if one.current_ma > band_limit:
            problems.append(f"{where} carries {one.current_ma:.3f} mA, over {band_limit:.2f} mA")
        if one.current_ma * found.rail_share > rail_limit:
            problems.append(f"{where} puts {one.current_ma * found.rail_share:.3f} mA on its Metal1 rail, over {rail_limit:.2f} mA")
        if one.fed == 0 and one.current_ma > 0:
            problems.append(f"{where} draws {one.current_ma:.3f} mA and meets no strap")
    for net, feed, current in found.feeds:
        where = f"{name}: the {net} strap at x {feed.x:.2f} um"
        if current > feed.cuts * CUT_MA:
            problems.append(f"{where} feeds {current:.3f} mA through {feed.cuts} Via3, over {feed.cuts * CUT_MA:.1f} mA")
        if current > feed.width * METAL4_MA_PER_UM:
            problems.append(f"{where} carries {current:.3f} mA on {feed.width:.2f} um of Metal4, over {feed.width * METAL4_MA_PER_UM:.2f} mA")
    for net in NETS:
        if not found.macro.feeds[net]:
            problems.append(f"{name}: no {net} strap feeds its band")
    problems += [f"{name}: {cell} draws {current:.3f} mA, over the {CUT_MA} mA of one Via1"
                 for cell, current in sorted(found.cell_ma.items()) if current > CUT_MA]
    return problems


def report(found):
    macro = found.macro
    lines = [f"## {macro.name}", ""]
    lines += ["| Rail | Stretch (um) | Length (um) | Fed at | Leaves that draw current | Current (mA) | Metal1 share (mA) |",
              "|---|---|---|---|---|---|---|"]
    for one in found.stretches:
        fed = ("no end", "one end", "both ends")[one.fed]
        lines.append(f"| {one.net} | {one.left:.2f} to {one.right:.2f} | {one.right - one.left:.2f} | {fed} | "
                     f"{', '.join(one.cells) or 'none'} | {one.current_ma:.3f} | {one.current_ma * found.rail_share:.3f} |")
    lines += ["", "| Strap | x (um) | Width (um) | Via3 | Current of the leaves it reaches (mA) |", "|---|---|---|---|---|"]
    lines += [f"| {net} | {feed.x:.2f} | {feed.width:.2f} | {feed.cuts} | {current:.3f} |" for net, feed, current in found.feeds]
    worst = max(found.stretches, key=lambda one: one.current_ma)
    net, feed, current = max(found.feeds, key=lambda entry: entry[2])
    lines += [
        "",
        f"greatest stretch: {worst.current_ma:.3f} mA of {STRETCH_LIMIT_MA} mA, {worst.net} from {worst.left:.2f} to {worst.right:.2f} um; "
        f"its Metal1 rail takes {worst.current_ma * found.rail_share:.3f} mA of {found.rail_width * METAL1_MA_PER_UM:.2f} mA",
        f"greatest strap: {current:.3f} mA of {feed.width * METAL4_MA_PER_UM:.2f} mA on Metal4 and {feed.cuts * CUT_MA:.1f} mA "
        f"through {feed.cuts} Via3, {net} at x {feed.x:.2f} um",
        f"macro: {found.total_ma:.3f} mA in all",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python macro/rails.py",
                                     description="Rail-current budget of tiled macros from their GDS and the benches' supply currents.")
    parser.add_argument("gds", nargs="+", help="the macros' GDS")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run or sim")
    parser.add_argument("--template", default="layout/template.yaml", help="row template (default: %(default)s)")
    parser.add_argument("--output", help="write the budget here as well")
    arguments = parser.parse_args(argv)
    try:
        template = load_template(arguments.template)
        bands = {net: (template.um("supply_bands", net, "y") - template.um("supply_bands", net, "width") / 2,
                       template.um("supply_bands", net, "y") + template.um("supply_bands", net, "width") / 2) for net in NETS}
        rail_width = template.um("rails", "VSS", "width")
        band_width = template.um("supply_bands", "VSS", "width")
        currents = read_currents(arguments.values)
        found = []
        for path in arguments.gds:
            print(f"rails: reading {path}", file=sys.stderr)
            found.append(budget(read_macro(path, bands), currents, rail_width, band_width))
    except (BudgetError, TemplateError) as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1

    command = " ".join(["python macro/rails.py", *(sys.argv[1:] if argv is None else argv)])
    lines = [f"# Generated by `{command}`", "", "| Leaf | Current (mA) |", "|---|---|"]
    lines += [f"| {cell} | {current / 1000:.3f} |" for cell, current in sorted(currents.items()) if current]
    lines.append("")
    problems = []
    for one in found:
        lines += report(one) + [""]
        problems += check(one)
    lines += [f"FAIL {problem}" for problem in problems] or ["PASS every stretch, strap, feed and leaf within its limit"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.output:
        write_atomic(arguments.output, text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
