# Clock-divider macro tiler

import argparse
import heapq
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat import lef as abstracts  # noqa: E402
from upclat.template import TemplateError, load as load_template  # noqa: E402

ORDER = ("tie", "bias", "input", "divider", "retiming", "cap")
ROLES = {
    "tie": ("tie",),
    "bias": ("bias",),
    "input": ("receiver", "first", "second"),
    "divider": ("divider", "buffer"),
    "retiming": ("buffer", "second", "flop", "output"),
    "cap": ("cap",),
}
LEAST_DIVIDERS, MOST_DIVIDERS = 1, 3

# Ports and the leaf pins or nets they are drawn on
PORTS = {
    "CK": ("input.receiver", "A"),
    "CKN": ("input.receiver", "AN"),
    "OUT": ("retiming.output", "Y"),
    "OUTN": ("retiming.output", "YN"),
    "IREF": ("bias.bias", "IREF"),
}
SUPPLIES = ("VDD", "VSS")

# Kit rules for Metal3, Metal4, Via2 and Via3 in nm: Mn.a, Mn.b, Mn.e, Vn.a, Vn.b, and the end cap of M3.c1 and
# V2.c1; a 200 nm wire over a 190 nm cut gives the 5 nm side enclosure of Vn.c
WIRE = 200
SPACE = 210
WIDE_SPACE = 240
CUT = 190
CUT_SPACE = 220
END_CAP = 50

# A wide landing pad takes the end caps on its sides and is two wires tall; a narrow one is a wire wide and takes
# them at its ends, so it reaches 45 nm past the wires of its tracks and closes the tracks beside it at its column.
# A Metal2 pin takes the end caps of its Via2 at its ends too.
WIDE_HALF = CUT // 2 + END_CAP
NARROW_REACH = CUT // 2 + END_CAP
PIN_REACH = CUT // 2 + END_CAP

# Supply straps on Metal4, a pair at every slice boundary, VSS to the left and VDD to the right, each on a Metal4
# track and joined to its own band by three columns of two Via3
STRAP_WIDTH = 1400
STRAP_OFFSET = 960
STRAP_CUT_PITCH = CUT + CUT_SPACE

VIA2 = "Via2"
VIA3_LAYER = (49, 0)

# Router costs in nm of wire, and the orders of nets tried before a macro is refused
BEND_COST = 1000
HOP_COST = 20000
ROUTING_ATTEMPTS = 40


class TilerError(Exception):
    pass


class NoRoute(TilerError):
    def __init__(self, net, message):
        super().__init__(message)
        self.net = net


def to_nm(value, where):
    try:
        number = Decimal(str(value)) * 1000
    except InvalidOperation:
        raise TilerError(f"{where}: {value!r} is no length in um") from None
    if isinstance(value, bool) or number != number.to_integral_value():
        raise TilerError(f"{where}: {value!r} is no length in um on the 1 nm grid")
    return int(number)


def um(nm):
    return f"{nm / 1000:.2f}"


# Slice list

@dataclass
class Member:
    name: str
    cell: str
    x: int


def read_slices(path):
    path = Path(path)
    if not path.is_file():
        raise TilerError(f"{path}: no such slice list")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TilerError(f"{path}: cannot be read as YAML ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("slices"), dict) or not isinstance(data.get("macros"), dict):
        raise TilerError(f"{path}: the slice list needs a mapping 'slices' and a mapping 'macros'")

    slices = {}
    for kind in ORDER:
        entries = data["slices"].get(kind)
        if not isinstance(entries, list) or not entries:
            raise TilerError(f"{path}: slice '{kind}' is missing or lists no leaves")
        members = []
        for number, entry in enumerate(entries, start=1):
            where = f"{path}: slice '{kind}', leaf {number}"
            if not isinstance(entry, dict) or set(entry) != {"name", "cell", "x"}:
                raise TilerError(f"{where}: give exactly name, cell and x")
            if not isinstance(entry["name"], str) or not isinstance(entry["cell"], str):
                raise TilerError(f"{where}: name and cell must be names")
            members.append(Member(entry["name"], entry["cell"], to_nm(entry["x"], where)))
        names = [member.name for member in members]
        for role in ROLES[kind]:
            if role not in names:
                raise TilerError(f"{path}: slice '{kind}' has no leaf named '{role}', which the wiring needs")
        if len(set(names)) != len(names):
            raise TilerError(f"{path}: slice '{kind}' names a leaf twice")
        slices[kind] = members
    unknown = sorted(set(data["slices"]) - set(ORDER))
    if unknown:
        raise TilerError(f"{path}: unknown slices {', '.join(unknown)} (the row holds {', '.join(ORDER)})")
    return slices, data["macros"]


def divider_count(path, macros, name):
    if name not in macros:
        raise TilerError(f"{path}: no macro {name} (macros: {', '.join(sorted(macros)) or 'none'})")
    count = macros[name]
    if isinstance(count, bool) or not isinstance(count, int) or not LEAST_DIVIDERS <= count <= MOST_DIVIDERS:
        raise TilerError(f"{path}: {name} asks for {count!r} divider slices; a macro takes "
                         f"{LEAST_DIVIDERS} to {MOST_DIVIDERS}")
    return count


# Leaves

@dataclass
class LeafPin:
    box: kdb.Box
    gate_area: Decimal


@dataclass
class Leaf:
    name: str
    width: int
    height: int
    pins: dict
    layout: kdb.Layout = field(repr=False)
    bottom: int = 0
    top: int = 0


def read_lef_macro(path, name):
    text = path.read_text(errors="replace")
    body = re.search(rf"^MACRO {re.escape(name)}\n(.*?)^END {re.escape(name)}\b", text, re.M | re.S)
    if not body:
        raise TilerError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body[1], re.M)
    if not size:
        raise TilerError(f"{path}: MACRO {name} has no SIZE")
    width, height = (to_nm(value, f"{path}: SIZE of {name}") for value in size.groups())
    pins = {}
    for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\b", body[1], re.M | re.S):
        area = re.search(r"ANTENNAGATEAREA (\S+) LAYER", pin_body)
        layer, boxes = None, []
        for line in pin_body.splitlines():
            if found := re.match(r"\s*LAYER (\S+) ;", line):
                layer = found[1]
            elif (found := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line)) and layer == "Metal2":
                left, bottom, right, top = (to_nm(value, f"{path}: pin {pin}") for value in found.groups())
                boxes.append(kdb.Box(left, bottom, right, top))
        if len(boxes) == 1:
            pins[pin] = LeafPin(boxes[0], Decimal(area[1]) if area else Decimal(0))
    return width, height, pins


def read_leaves(cells, gds_folder, lef_folder, rules):
    leaves = {}
    for name, where in cells.items():
        lef_path, gds_path = Path(lef_folder) / f"{name}.lef", Path(gds_folder) / f"{name}.gds"
        if not lef_path.is_file():
            raise TilerError(f"{where} names cell {name}, which is unknown: there is no {lef_path}")
        if not gds_path.is_file():
            raise TilerError(f"{where} names cell {name}, which has no layout {gds_path}; build it with make {gds_path}")
        width, height, pins = read_lef_macro(lef_path, name)
        layout = kdb.Layout()
        layout.read(str(gds_path))
        if not layout.has_cell(name):
            raise TilerError(f"{gds_path} has no cell {name}")
        cell = layout.cell(name)

        # Hold the LEF to the GDS, which may have been rebuilt since the LEF was committed
        boundary = cell.bbox_per_layer(layout.layer(*rules.boundary))
        if boundary.width() != width or boundary.height() != height or boundary.left != 0 or boundary.bottom != 0:
            raise TilerError(f"{lef_path} gives {name} {um(width)} by {um(height)} um, but its boundary in {gds_path} "
                             f"is {boundary}; run make update after rebuilding the leaf")
        drawn = kdb.Region(cell.shapes(layout.layer(*rules.layers["Metal2"][1])))
        for pin, found in pins.items():
            if not kdb.Region(found.box).not_inside(drawn).is_empty():
                raise TilerError(f"{lef_path}: pin {pin} of {name} at {found.box} is no Metal2 pin in {gds_path}")
        leaves[name] = Leaf(name, width, height, pins, layout, cell.bbox().bottom, cell.bbox().top)
        print(f"tiler: {name}: {um(width)} um wide, {len(pins)} Metal2 pins")
    return leaves


# Row

@dataclass
class Placed:
    name: str
    cell: str
    slice: str
    x: int
    width: int


@dataclass
class Slice:
    name: str
    x: int
    width: int


def tile(slices, leaves, dividers):
    placed, row = [], []
    x = 0
    kinds = ["tie", "bias", "input"] + ["divider"] * dividers + ["retiming", "cap"]
    for number, kind in enumerate(kinds):
        name = f"divider{number - 2}" if kind == "divider" else kind
        end = 0
        previous = "the slice origin"
        for member in slices[kind]:
            leaf = leaves[member.cell]
            if member.x > end:
                raise TilerError(f"slice '{kind}': {member.cell} '{member.name}' starts at x {um(member.x)} um, "
                                 f"{um(member.x - end)} um after {previous} at {um(end)} um (a gap)")
            if member.x < end:
                raise TilerError(f"slice '{kind}': {member.cell} '{member.name}' starts at x {um(member.x)} um, "
                                 f"{um(end - member.x)} um before {previous} at {um(end)} um (an overlap)")
            placed.append(Placed(f"{name}.{member.name}", member.cell, name, x + member.x, leaf.width))
            end = member.x + leaf.width
            previous = f"the end of {member.cell} '{member.name}'"
        row.append(Slice(name, x, end))
        x += end
    return placed, row


# Nets

@dataclass
class Net:
    name: str
    terminals: list


def build_nets(dividers):
    nets = [
        Net("rx_p", [("input.receiver", "Y"), ("input.first", "A")]),
        Net("rx_n", [("input.receiver", "YN"), ("input.first", "AN")]),
        Net("line_p", [("input.first", "Y"), ("input.second", "A"), ("retiming.buffer", "A")]),
        Net("line_n", [("input.first", "YN"), ("input.second", "AN"), ("retiming.buffer", "AN")]),
        Net("ck1_p", [("input.second", "Y"), ("divider1.divider", "CK")]),
        Net("ck1_n", [("input.second", "YN"), ("divider1.divider", "CKN")]),
    ]
    for index in range(1, dividers + 1):
        here = f"divider{index}"
        nets += [
            Net(f"q{index}_p", [(f"{here}.divider", "Q"), (f"{here}.buffer", "A")]),
            Net(f"q{index}_n", [(f"{here}.divider", "QN"), (f"{here}.buffer", "AN")]),
        ]
        # The last buffer's Y drives the flop's DN, so that on each side of the bias track the clock line and the
        # data cross no other net; OUT is then the inverse of the last divider's Q
        if index < dividers:
            sinks = ((f"divider{index + 1}.divider", "CK"), (f"divider{index + 1}.divider", "CKN"))
        else:
            sinks = (("retiming.flop", "DN"), ("retiming.flop", "D"))
        nets += [
            Net(f"ck{index + 1}_p", [(f"{here}.buffer", "Y"), sinks[0]]),
            Net(f"ck{index + 1}_n", [(f"{here}.buffer", "YN"), sinks[1]]),
        ]
    nets += [
        Net("retime1_p", [("retiming.buffer", "Y"), ("retiming.second", "A")]),
        Net("retime1_n", [("retiming.buffer", "YN"), ("retiming.second", "AN")]),
        Net("retime_p", [("retiming.second", "Y"), ("retiming.flop", "CK")]),
        Net("retime_n", [("retiming.second", "YN"), ("retiming.flop", "CKN")]),
        Net("flop_p", [("retiming.flop", "Q"), ("retiming.output", "A")]),
        Net("flop_n", [("retiming.flop", "QN"), ("retiming.output", "AN")]),
    ]
    return nets


# Tracks and landings

@dataclass(frozen=True)
class Pad:
    column: int
    track: int
    wide: bool


@dataclass
class Terminal:
    net: str
    instance: str
    pin: str
    column: int
    low: int
    high: int
    candidates: list = field(default_factory=list)
    pad: Pad = None


class Grid:
    def __init__(self, width, template):
        self.pitch_x = template.nm("tracks", "vertical", "pitch")
        self.offset_x = template.nm("tracks", "vertical", "offset")
        self.pitch_y = template.nm("tracks", "horizontal", "pitch")
        self.offset_y = template.nm("tracks", "horizontal", "offset")
        self.columns = width // self.pitch_x
        vss, vdd = (template.nm("supply_bands", net, "y") for net in ("VSS", "VDD"))
        band = template.nm("supply_bands", "VSS", "width") // 2
        bias, bias_half = template.nm("bias_track", "y"), template.nm("bias_track", "width") // 2
        half = WIRE // 2
        tracks = range(0, (vdd - self.offset_y) // self.pitch_y + 1)
        self.low = [k for k in tracks if self.y(k) - half - WIDE_SPACE >= vss + band and self.y(k) + half + SPACE <= bias - bias_half]
        self.high = [k for k in tracks if self.y(k) - half - SPACE >= bias + bias_half and self.y(k) + half + WIDE_SPACE <= vdd - band]
        self.sides = (self.low, self.high)

    def x(self, column):
        return self.offset_x + column * self.pitch_x

    def y(self, track):
        return self.offset_y + track * self.pitch_y

    def column_of(self, x):
        steps, rest = divmod(x - self.offset_x, self.pitch_x)
        return None if rest else steps

    def side(self, track):
        return 0 if track in self.low else 1 if track in self.high else None

    def pads(self, terminal, side):
        tracks = self.sides[side]
        found = []
        for k in tracks:
            if k + 1 not in tracks:
                continue
            if self.y(k) - PIN_REACH < terminal.low or self.y(k + 1) + PIN_REACH > terminal.high:
                continue
            found.append(Pad(terminal.column, k, True))
            if k - 1 in tracks and k + 2 in tracks:
                found.append(Pad(terminal.column, k, False))
        return found


def pads_conflict(first, second):
    if first.column == second.column:
        return abs(first.track - second.track) <= 3
    if abs(first.column - second.column) == 1:
        return first.wide and second.wide and abs(first.track - second.track) <= 1
    return False


def choose_pads(terminals):
    """Give every terminal a landing pad, wide where a neighbour allows, by a search over their candidates."""
    order = sorted(terminals, key=lambda terminal: (len(terminal.candidates), terminal.column))

    def place(index, chosen):
        if index == len(order):
            return True
        terminal = order[index]
        for pad in terminal.candidates:
            if all(not pads_conflict(pad, other) for other in chosen):
                terminal.pad = pad
                if place(index + 1, chosen + [pad]):
                    return True
        terminal.pad = None
        return False

    if not place(0, []):
        raise TilerError("no set of landing pads keeps the Metal3 spacing between neighbouring pins")


# Router

BLOCKED = "#"


@dataclass
class Route:
    net: str
    edges: set = field(default_factory=set)
    hops: list = field(default_factory=list)
    pads: list = field(default_factory=list)


class Router:
    def __init__(self, grid, hop_columns):
        self.grid = grid
        self.owner = {}
        self.wide = []
        self.hop_columns = hop_columns
        self.hop_low = grid.low[-2:]
        self.hop_high = grid.high[:2]

    def valid(self, column, track):
        return 0 <= column < self.grid.columns and self.grid.side(track) is not None

    def free(self, node, net):
        return self.valid(*node) and self.owner.get(node) in (None, net)

    def claim_pad(self, pad, net):
        for track in (pad.track, pad.track + 1):
            self.owner[(pad.column, track)] = net
        if pad.wide:
            self.wide.append(pad)
        else:
            for track in (pad.track - 1, pad.track + 2):
                self.owner[(pad.column, track)] = BLOCKED

    def reserve(self, column, low, high):
        for tracks in self.grid.sides:
            for track in tracks:
                if low - self.grid.pitch_y <= self.grid.y(track) <= high + self.grid.pitch_y:
                    self.owner.setdefault((column, track), BLOCKED)

    def hop_possible(self, column, net):
        if column not in self.hop_columns:
            return False
        nodes = [(column, track) for track in self.hop_low + self.hop_high]
        if not all(self.free(node, net) for node in nodes):
            return False
        pads = (Pad(column, self.hop_low[0], True), Pad(column, self.hop_high[0], True))
        return all(not pads_conflict(pad, other) for pad in pads for other in self.wide if other.column != column)

    def neighbours(self, node, net, crossing):
        column, track = node
        for step in (-1, 1):
            beside = (column + step, track)
            if self.free(beside, net):
                yield beside, "H", self.grid.pitch_x
            above = (column, track + step)
            if self.free(above, net) and self.grid.side(track + step) == self.grid.side(track):
                yield above, "V", self.grid.pitch_y
        if crossing and (track in self.hop_low or track in self.hop_high):
            other = self.hop_high if track in self.hop_low else self.hop_low
            if self.hop_possible(column, net):
                for target in other:
                    yield (column, target), "M4", HOP_COST

    def search(self, net, sources, goals, crossing):
        goals = set(goals)
        goal_columns = [column for column, _ in goals]

        def estimate(node):
            return min(abs(node[0] - column) for column in goal_columns) * self.grid.pitch_x

        queue = []
        best, came = {}, {}
        order = 0
        for node in sources:
            state = (node, "")
            best[state], came[state] = 0, None
            heapq.heappush(queue, (estimate(node), 0, order, state))
            order += 1
        while queue:
            _, cost, _, state = heapq.heappop(queue)
            node, direction = state
            if cost > best[state]:
                continue
            if node in goals:
                path = []
                while state is not None:
                    path.append(state)
                    state = came[state]
                return list(reversed(path))
            for beside, kind, step in self.neighbours(node, net, crossing):
                turn = BEND_COST if direction and kind != direction and "M4" not in (kind, direction) else 0
                total = cost + step + turn
                next_state = (beside, kind)
                if total < best.get(next_state, float("inf")):
                    best[next_state] = total
                    came[next_state] = state
                    heapq.heappush(queue, (total + estimate(beside), total, order, next_state))
                    order += 1
        return None

    def route(self, net, terminals):
        """Route a net from its driver to each sink in turn; only a net whose pins lie on both sides of the bias
        track may cross it."""
        route = Route(net)
        crossing = len({self.grid.side(terminal.pad.track) for terminal in terminals}) > 1
        driver, *sinks = terminals
        tree = {(driver.pad.column, track) for track in (driver.pad.track, driver.pad.track + 1)}
        route.pads = [terminal.pad for terminal in terminals]
        sinks.sort(key=lambda terminal: abs(terminal.column - driver.column))
        for sink in sinks:
            goals = [(sink.pad.column, track) for track in (sink.pad.track, sink.pad.track + 1)]
            path = self.search(net, sorted(tree), goals, crossing)
            if path is None:
                raise NoRoute(net, f"no Metal3 route for net {net} from {driver.instance}.{driver.pin} to "
                                   f"{sink.instance}.{sink.pin}")
            for (first, _), (second, kind) in zip(path, path[1:]):
                if kind == "M4":
                    column = first[0]
                    route.hops.append(column)
                    for track in self.hop_low + self.hop_high:
                        self.owner[(column, track)] = net
                        tree.add((column, track))
                    self.wide += [Pad(column, self.hop_low[0], True), Pad(column, self.hop_high[0], True)]
                else:
                    route.edges.add(tuple(sorted((first, second))))
            for node, _ in path:
                self.owner[node] = net
                tree.add(node)
            tree.update(goals)
        return route


# Drawing

class Drawing:
    def __init__(self, name, shift, rules, template):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shift = shift
        self.layers = {name: self.layout.layer(*spec[0]) for name, spec in abstracts.block_layers(rules).items()}
        self.pin_layers = {name: self.layout.layer(*spec[1]) for name, spec in abstracts.block_layers(rules).items()}
        self.label_layers = {name: self.layout.layer(*spec[2]) for name, spec in abstracts.block_layers(rules).items()}
        self.layers[VIA2] = self.layout.layer(*template.layer(VIA2))
        self.layers["Via3"] = self.layout.layer(*VIA3_LAYER)
        self.boundary = self.layout.layer(*rules.boundary)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(kdb.Box(left, bottom + self.shift, right, top + self.shift))

    def cut(self, layer, x, y):
        half = CUT // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def pin(self, net, layer, box):
        moved = box.moved(0, self.shift)
        for index in (self.layers[layer], self.pin_layers[layer]):
            self.top.shapes(index).insert(moved)
        self.top.shapes(self.label_layers[layer]).insert(kdb.Text(net, kdb.Trans(moved.center().x, moved.center().y)))


def draw_route(drawing, grid, route, router):
    half = WIRE // 2

    # Draw the wires, one box for each straight run
    runs = {}
    for first, second in route.edges:
        kind = "H" if first[1] == second[1] else "V"
        runs.setdefault(kind, []).append((first, second))
    for kind, edges in runs.items():
        for first, second in merge_runs(edges, kind):
            drawing.box("Metal3", grid.x(first[0]) - half, grid.y(first[1]) - half,
                        grid.x(second[0]) + half, grid.y(second[1]) + half)

    # Land on the pins with two Via2 on each
    for pad in route.pads:
        draw_pad(drawing, grid, pad)
        for track in (pad.track, pad.track + 1):
            drawing.cut(VIA2, grid.x(pad.column), grid.y(track))

    # Cross the bias track on Metal4, with two Via3 at each end
    for column in route.hops:
        x = grid.x(column)
        for track in router.hop_low + router.hop_high:
            drawing.cut("Via3", x, grid.y(track))
        for track in (router.hop_low[0], router.hop_high[0]):
            draw_pad(drawing, grid, Pad(column, track, True))
        drawing.box("Metal4", x - half, grid.y(router.hop_low[0]) - NARROW_REACH,
                    x + half, grid.y(router.hop_high[-1]) + NARROW_REACH)


def draw_pad(drawing, grid, pad):
    x, bottom, top = grid.x(pad.column), grid.y(pad.track), grid.y(pad.track + 1)
    if pad.wide:
        drawing.box("Metal3", x - WIDE_HALF, bottom - WIRE // 2, x + WIDE_HALF, top + WIRE // 2)
    else:
        drawing.box("Metal3", x - WIRE // 2, bottom - NARROW_REACH, x + WIRE // 2, top + NARROW_REACH)


def merge_runs(edges, kind):
    along = 0 if kind == "H" else 1
    lines = {}
    for first, second in edges:
        lines.setdefault(first[1 - along], []).append((first[along], second[along]))
    merged = []
    for across, spans in lines.items():
        spans.sort()
        start, end = spans[0]
        for low, high in spans[1:]:
            if low <= end:
                end = max(end, high)
            else:
                merged.append((start, end, across))
                start, end = low, high
        merged.append((start, end, across))
    if kind == "H":
        return [((start, across), (end, across)) for start, end, across in merged]
    return [((across, start), (across, end)) for start, end, across in merged]


def draw_straps(drawing, row, height, shift, bands):
    """Draw a VSS and a VDD strap at every slice boundary, each joined to its own supply band by Via3 cuts."""
    boundaries = [piece.x for piece in row[1:]]
    straps = []
    half = STRAP_WIDTH // 2
    for boundary in boundaries:
        for net, centre in (("VSS", boundary - STRAP_OFFSET), ("VDD", boundary + STRAP_OFFSET)):
            box = kdb.Box(centre - half, -shift, centre + half, height - shift)
            drawing.pin(net, "Metal4", box)
            band = bands[net]
            for dx in (-STRAP_CUT_PITCH, 0, STRAP_CUT_PITCH):
                for dy in (-STRAP_CUT_PITCH // 2, STRAP_CUT_PITCH // 2):
                    drawing.cut("Via3", centre + dx, band + dy)
            straps.append((net, centre))
    return straps


def hop_columns(grid, row):
    """Columns where a Metal4 crossing keeps the wide-metal space from every strap."""
    keep = STRAP_OFFSET + STRAP_WIDTH // 2 + WIDE_SPACE + WIRE // 2
    boundaries = [piece.x for piece in row[1:]]
    return {column for column in range(grid.columns) if all(abs(grid.x(column) - boundary) >= keep for boundary in boundaries)}


def check_drawing(drawing):
    """Refuse a drawing whose Metal3, Metal4 or cuts break the kit's width or space, before anything is written."""
    top = drawing.top
    problems = []
    for layer in ("Metal3", "Metal4"):
        region = kdb.Region(top.begin_shapes_rec(drawing.layers[layer])).merged()
        for check, value in (("width", WIRE), ("space", SPACE)):
            pairs = region.width_check(value) if check == "width" else region.space_check(value)
            problems += [f"{layer} {check} under {value} nm at {pair.first.bbox()}" for pair in pairs.each()]
    for layer in (VIA2, "Via3"):
        region = kdb.Region(top.begin_shapes_rec(drawing.layers[layer]))
        problems += [f"{layer} space under {CUT_SPACE} nm at {pair.first.bbox()}" for pair in region.space_check(CUT_SPACE).each()]
    if problems:
        raise TilerError("the drawing breaks the kit's rules, so nothing is written:\n" + "\n".join(problems[:20]))


# Ports from the schematic's CDL

def read_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise TilerError(f"{path}: no CDL of {name}; build it with make {path}")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            info = lines[number + 1] if number + 1 < len(lines) else ""
            if not info.upper().startswith("*.PININFO"):
                raise TilerError(f"{path}: .subckt {name} has no *.PININFO line after it")
            directions = dict(item.split(":", 1) for item in info.split()[1:] if ":" in item)
            missing = [port for port in words[2:] if directions.get(port) not in ("I", "O", "B")]
            if missing:
                raise TilerError(f"{path}: *.PININFO of {name} gives no direction for {', '.join(missing)}")
            return [(port, directions[port]) for port in words[2:]]
    raise TilerError(f"{path}: no .subckt {name}")


# Tiler

@dataclass
class Macro:
    name: str
    dividers: int
    placed: list
    row: list
    routes: list
    straps: list
    drawing: Drawing
    lef: str
    width: int
    height: int
    shift: int


def build(name, slice_path, gds_folder, lef_folder, cdl_path, template_path):
    try:
        template = load_template(template_path, abstracts.CELL_KEYS)
        rules = abstracts.read_rules(template)
    except TemplateError as error:
        raise TilerError(str(error)) from None

    # Read and check the slice list
    slices, macros = read_slices(slice_path)
    dividers = divider_count(slice_path, macros, name)
    print(f"tiler: {name}: {dividers} divider slice{'s' if dividers > 1 else ''}, from {slice_path}")
    cells = {}
    for kind in ORDER:
        for member in slices[kind]:
            cells.setdefault(member.cell, f"{slice_path}: slice '{kind}', leaf '{member.name}'")
    leaves = read_leaves(cells, gds_folder, lef_folder, rules)
    heights = {leaf.height for leaf in leaves.values()}
    if heights != {rules.site.height}:
        raise TilerError(f"leaves of heights {', '.join(um(height) for height in sorted(heights))} um; a row takes {um(rules.site.height)} um")
    placed, row = tile(slices, leaves, dividers)
    width = row[-1].x + row[-1].width
    shift = max(-leaf.bottom for leaf in leaves.values())
    height = shift + max(leaf.top for leaf in leaves.values())
    print(f"tiler: {name}: {len(placed)} leaves in {len(row)} slices, {um(width)} by {um(height)} um")

    # Hold the ports to the schematic's
    ports = read_ports(cdl_path, name)
    wanted = set(PORTS) | set(SUPPLIES)
    if {port for port, _ in ports} != wanted:
        raise TilerError(f"{cdl_path}: {name} has the ports {' '.join(port for port, _ in ports)}, "
                         f"not {' '.join(sorted(wanted))}")

    # Find each pin's column, rows and landing pads
    grid = Grid(width, template)
    by_name = {piece.name: piece for piece in placed}

    def terminal(net, instance, pin):
        piece = by_name[instance]
        found = leaves[piece.cell].pins.get(pin)
        if found is None:
            raise TilerError(f"{piece.cell} has no Metal2 pin {pin} in its LEF")
        box = found.box.moved(piece.x, 0)
        column = grid.column_of(box.center().x)
        if column is None or box.width() != WIRE:
            raise TilerError(f"{instance}.{pin} at {box} is not a {WIRE} nm pin on a vertical track")
        return Terminal(net, instance, pin, column, box.bottom, box.top)

    nets = build_nets(dividers)
    plans = {}
    all_terminals = []
    for net in nets:
        terminals = [terminal(net.name, instance, pin) for instance, pin in net.terminals]
        sides = [{side for side in (0, 1) if grid.pads(one, side)} for one in terminals]
        for one, found in zip(terminals, sides):
            if not found:
                raise TilerError(f"{one.instance}.{one.pin} has no room for two Via2 under a free Metal3 track")
        # Land a driver as far from the bias track as its pin allows and a sink as near to it. A net then leaves
        # its driver outside the nets that end beneath that driver, which it would otherwise have to cross.
        common = set.intersection(*sides)
        for number, (one, found) in enumerate(zip(terminals, sides)):
            side = min(common) if common else (min(found) if len(found) == 1 else min(sides[0]))
            descending = (number == 0) == (side == 1)
            one.candidates = sorted(grid.pads(one, side), key=lambda pad: (not pad.wide, -pad.track if descending else pad.track))
        plans[net.name] = terminals
        all_terminals += terminals
    choose_pads(all_terminals)

    # Route the nets, the shortest first; a net that finds no route goes first in the next attempt
    span = {net: max(one.column for one in found) - min(one.column for one in found) for net, found in plans.items()}
    order = sorted(plans, key=lambda net: (span[net], net))
    for attempt in range(1, ROUTING_ATTEMPTS + 1):
        router = Router(grid, hop_columns(grid, row))
        for one in all_terminals:
            router.claim_pad(one.pad, one.net)
        for port, (instance, pin) in PORTS.items():
            piece = by_name[instance]
            found = leaves[piece.cell].pins[pin].box.moved(piece.x, 0)
            router.reserve(grid.column_of(found.center().x), found.bottom, found.top)
        try:
            routes = [router.route(net, plans[net]) for net in order]
            break
        except NoRoute as failure:
            print(f"tiler: {name}: attempt {attempt}: {failure}; routing it first")
            order.remove(failure.net)
            order.insert(0, failure.net)
    else:
        raise TilerError(f"{name}: no order of the nets routes them all in {ROUTING_ATTEMPTS} attempts")
    for route in routes:
        tracks = sorted({first[1] for first, second in route.edges if first[1] == second[1]})
        crossing = f", crossing the bias track at x {', '.join(um(grid.x(column)) for column in route.hops)} um" if route.hops else ""
        print(f"tiler: {name}: net {route.net} on Metal3 tracks {', '.join(map(str, tracks)) or 'of its pads'}{crossing}")

    # Draw the leaves, the wiring, the straps and the pins
    drawing = Drawing(name, shift, rules, template)
    targets = {}
    for leaf in leaves.values():
        target = drawing.layout.create_cell(leaf.name)
        target.copy_tree(leaf.layout.cell(leaf.name))
        targets[leaf.name] = target
    for piece in placed:
        drawing.top.insert(kdb.CellInstArray(targets[piece.cell].cell_index(), kdb.Trans(piece.x, shift)))
    drawing.top.shapes(drawing.boundary).insert(kdb.Box(0, 0, width, height))
    for route in routes:
        draw_route(drawing, grid, route, router)
    bands = {net: template.nm("supply_bands", net, "y") for net in SUPPLIES}
    straps = draw_straps(drawing, row, height, shift, bands)
    for port, (instance, pin) in PORTS.items():
        piece = by_name[instance]
        drawing.pin(port, "Metal2", leaves[piece.cell].pins[pin].box.moved(piece.x, 0))
    check_drawing(drawing)

    # Write the abstract from the drawing
    areas = {port: leaves[by_name[instance].cell].pins[pin].gate_area for port, (instance, pin) in PORTS.items()}
    directions = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
    block_ports = [abstracts.BlockPort(port, directions[direction], areas.get(port, Decimal(0)))
                   for port, direction in ports]
    try:
        abstract, size = abstracts.block_abstract(name, drawing.layout, drawing.top, block_ports, rules)
    except abstracts.LefError as error:
        raise TilerError(str(error)) from None
    header = (f"Generated by `python macro/tiler.py {name}` from {slice_path}, the leaves' GDS and LEF and the CDL "
              f"of {name}. Do not edit.")
    text = abstracts.block_lef(abstract, size, block_ports, header)
    return Macro(name, dividers, placed, row, routes, straps, drawing, text, width, height, shift)


def report(macro, grid):
    lines = [
        f"# {macro.name} placement",
        "",
        f"Generated by `python macro/tiler.py {macro.name}`. Do not edit.",
        "",
        f"The macro is {um(macro.width)} by {um(macro.height)} um with {macro.dividers} divider "
        f"slice{'s' if macro.dividers > 1 else ''}. The row's origin lies {um(macro.shift)} um above the macro's, so "
        "that the supply bands lie inside its boundary; x and y below are in the row's frame.",
        "",
        "| Instance | Cell | Slice | x (um) | Width (um) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {piece.name} | {piece.cell} | {piece.slice} | {um(piece.x)} | {um(piece.width)} |" for piece in macro.placed]
    lines += ["", "| Slice | x (um) | Width (um) |", "|---|---|---|"]
    lines += [f"| {piece.name} | {um(piece.x)} | {um(piece.width)} |" for piece in macro.row]
    lines += ["", "| Strap | Centre x (um) | Width (um) |", "|---|---|---|"]
    lines += [f"| {net} | {um(centre)} | {um(STRAP_WIDTH)} |" for net, centre in macro.straps]
    lines += ["", "| Net | Metal3 tracks (y in um) | Metal4 crossings of the bias track (x in um) |", "|---|---|---|"]
    for route in sorted(macro.routes, key=lambda route: route.net):
        tracks = sorted({first[1] for first, second in route.edges if first[1] == second[1]} |
                        {track for pad in route.pads for track in (pad.track, pad.track + 1)})
        hops = ", ".join(um(grid.x(column)) for column in route.hops) or "none"
        lines.append(f"| {route.net} | {', '.join(um(grid.y(track)) for track in tracks)} | {hops} |")
    return "\n".join(lines) + "\n"


def write_all(outputs):
    """Write every output through a temporary file beside it, and rename them only once all are written."""
    partials = []
    try:
        for path, writer in outputs:
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f".{path.name}.part")
            partials.append((partial, path))
            writer(partial)
        for partial, path in partials:
            os.replace(partial, path)
            print(f"tiler: wrote {path}")
    finally:
        for partial, _ in partials:
            partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python macro/tiler.py",
                                     description="Tile a clock-divider macro from the leaves and write its GDS, LEF and placement report.")
    parser.add_argument("name", help="the macro, as named in the slice list (upclat_clkdiv2, 4 or 8)")
    parser.add_argument("--slices", default="macro/slices.yaml", help="slice list (default: %(default)s)")
    parser.add_argument("--leaf-gds", default="build/gds", help="folder of the leaves' GDS (default: %(default)s)")
    parser.add_argument("--leaf-lef", default="lef", help="folder of the leaves' LEF (default: %(default)s)")
    parser.add_argument("--cdl", help="the macro's CDL, for its ports (default: build/cdl/NAME.cdl)")
    parser.add_argument("--template", default="layout/template.yaml", help="row template (default: %(default)s)")
    parser.add_argument("--gds", help="output GDS (default: build/gds/NAME.gds)")
    parser.add_argument("--lef", help="output LEF (default: build/lef/NAME.lef)")
    parser.add_argument("--report", help="placement report (default: build/macro/NAME.md)")
    args = parser.parse_args(argv)
    name = args.name
    gds = Path(args.gds or f"build/gds/{name}.gds")
    lef = Path(args.lef or f"build/lef/{name}.lef")
    placement = Path(args.report or f"build/macro/{name}.md")

    try:
        macro = build(name, args.slices, args.leaf_gds, args.leaf_lef, args.cdl or f"build/cdl/{name}.cdl", args.template)
        grid = Grid(macro.width, load_template(args.template, abstracts.CELL_KEYS))
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        write_all([
            (gds, lambda path: macro.drawing.layout.write(str(path), options)),
            (lef, lambda path: path.write_text(macro.lef)),
            (placement, lambda path: path.write_text(report(macro, grid))),
        ])
    except (TilerError, TemplateError) as error:
        for line in str(error).splitlines():
            print(f"tiler: error: {line}", file=sys.stderr)
        print("tiler: nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
