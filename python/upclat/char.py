# Liberty characterisation of the CML cells

import argparse
import collections
import concurrent.futures
import itertools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, liberty
from .files import write_atomic
from .kit import KIT

COMMAND = "python -m upclat.char"
CONFIG = Path("signoff/upclat.toml")
NETLISTS = Path("build/extracted")
LEFS = Path("lef")
CDLS = Path("cdl")
WORK = Path("build/char")
OUTPUT = Path("build/lib")
LIBRARY = "upclat"
FIXTURE_CELL = "upclat_bias_1"

# Thresholds below VDD: delay at the nominal mid-swing, transitions inside the 300 mV swing floor
DELAY_DROP = 0.20
SLEW_LOWER_DROP = 0.24
SLEW_UPPER_DROP = 0.06
CLEARANCE = 0.020

# A settled output moves by no more than this over the span before each edge
SETTLE_SPAN = 0.2e-9
SETTLE_DRIFT = 0.002

# Table indices: transitions as written in the tables (seconds) and loads (farads)
SLEWS = (50e-12, 100e-12, 200e-12, 400e-12, 800e-12)
LOADS = (3e-15, 8e-15, 15e-15, 30e-15, 60e-15)
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[2], SLEWS[4])
BISECTION_STEPS = 6

# The edges that only lead up to a measurement, and the load of every run that is no delay table's
QUICK = 50e-12
LIGHT = LOADS[0]

# Run timing: settle before the first edge and after each one
LEAD = 1e-9
SETTLE = 2e-9
STEP = 1e-12
MAX_STEP = 10e-12

# A constraint run is judged only by where its outputs end, so its quiet stretches may take long steps, while its edges
# still take the short ones that the error control sets. The extracted latch's limits stay within one bisection step of
# those found with MAX_STEP.
RACE_STEP = 100e-12

# Energy is counted from this long before an edge's ramp
ENERGY_LEAD = 50e-12

# A bias step on VBN, for the track's pin capacitance
VBN_STEP = 0.02

# The stored value counts as taken when an output ends within 30% of the swing from its level,
# and a standing output may move by less than half the swing on the way.
TAKEN_SHARE = 0.3
GLITCH_SHARE = 0.5
JUDGED_BEFORE_STOP = 1e-12

# Analog cells: each input takes the reference into its diode-connected unit and is measured at this frequency
REFERENCE = 50e-6
SIGNAL = 1e6

OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
ERRORS = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such (vector|variable|command)|"
    r"can't find|unable to open|undefined parameter|too (few|many) parameters|failed!|is not a valid",
    re.I | re.M,
)


class CharError(Exception):
    pass


# Configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Setup:
    corners: list
    fixture: str
    bias: dict
    levels: dict
    starts: dict = field(default_factory=dict)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CharError(f"{path}: cannot read it: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def read_setup(path=CONFIG):
    """Corners, fixture, bias, levels and power-up states, as signoff reads them from its configuration and the included limits."""
    config = read_toml(path)
    included = config.get("include", [])
    corners = []
    for other in [included] if isinstance(included, str) else included:
        corners += read_toml(other).get("corner", [])
    corners += config.get("corner", [])
    found = {}
    for entry in corners:
        name = entry.get("name")
        if not name:
            raise CharError(f"{path}: a [[corner]] has no name")
        merged = found.setdefault(name, {})
        merged.update(entry)
    if not found:
        raise CharError(f"{path}: names no [[corner]], neither itself nor through its include")
    library = config.get("library", {})
    for key in ("fixture", "bias"):
        if key not in library:
            raise CharError(f"{path}: [library] has no {key}")
    result = []
    for name, entry in found.items():
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise CharError(f"{path}: corner {name} has no {key}")
        result.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ")))
    levels = {entry["name"]: entry.get("levels", {}) for entry in config.get("cell", []) if "name" in entry}
    starts = {entry["name"]: entry["start"] for entry in config.get("cell", []) if "name" in entry and "start" in entry}
    return Setup(result, library["fixture"], library["bias"], levels, starts)


def volts(text, vdd):
    """A level as signoff states it: a number, vdd, or vdd plus or minus a number."""
    words = str(text).replace(" ", "")
    match = re.fullmatch(r"(vdd)?([+-]?\d*\.?\d+(?:e[+-]?\d+)?)?", words, re.I)
    if not words or not match or (match[1] and match[2] and match[2][0] not in "+-"):
        raise CharError(f"level {text!r} is neither a number nor vdd plus or minus one")
    return (vdd if match[1] else 0.0) + (float(match[2]) if match[2] else 0.0)


# Thresholds

@dataclass(frozen=True)
class Thresholds:
    """Every threshold of one corner. Input shares are of the input's own levels, output shares of 0 to VDD."""

    vdd: float
    input_low: float
    input_high: float

    @property
    def input_swing(self):
        return self.input_high - self.input_low

    @property
    def delay_volts(self):
        return self.vdd - DELAY_DROP

    @property
    def lower_volts(self):
        return self.vdd - SLEW_LOWER_DROP

    @property
    def upper_volts(self):
        return self.vdd - SLEW_UPPER_DROP

    @property
    def input_share(self):
        return (self.delay_volts - self.input_low) / self.input_swing

    @property
    def input_pct(self):
        return 100 * self.input_share

    @property
    def output_pct(self):
        return 100 * self.delay_volts / self.vdd

    @property
    def lower_pct(self):
        return 100 * self.lower_volts / self.vdd

    @property
    def upper_pct(self):
        return 100 * self.upper_volts / self.vdd

    @property
    def derate(self):
        return self.input_swing / self.vdd

    @property
    def ramp_per_slew(self):
        """How long an input's straight ramp over its whole swing lasts, per second of table transition."""
        return self.derate / ((self.upper_volts - self.lower_volts) / self.vdd)

    def before(self, rising):
        """The share of an input ramp that lies before its threshold crossing."""
        return self.input_share if rising else 1 - self.input_share


def thresholds(corner, setup, cell):
    """The corner's thresholds, from the input levels of the cell, which every input must share."""
    levels = setup.levels.get(cell)
    if not levels:
        raise CharError(f"signoff/upclat.toml gives no levels for {cell}")
    found = set()
    for pin in CELLS[cell].inputs:
        if pin not in levels:
            raise CharError(f"signoff/upclat.toml gives no levels for {cell} {pin}")
        low, high = (volts(level, corner.vdd) for level in levels[pin])
        found.add((round(low, 9), round(high, 9)))
    if len(found) != 1:
        raise CharError(f"the inputs of {cell} have different levels; one threshold can't serve them all")
    low, high = found.pop()
    if not 0 < high - low <= corner.vdd or not low < corner.vdd - DELAY_DROP < high:
        raise CharError(f"{cell}: input levels {low:g} to {high:g} V do not straddle the delay threshold at {corner.name}")
    return Thresholds(corner.vdd, low, high)


def output_levels(corner, setup, cell, pin):
    """(the highest 0, the lowest 1) of an output."""
    pair = setup.levels.get(cell, {}).get(pin)
    if not pair:
        raise CharError(f"signoff/upclat.toml gives no levels for {cell} {pin}")
    return tuple(volts(level, corner.vdd) for level in pair)


# Cells

@dataclass(frozen=True)
class Cell:
    name: str
    kind: str         # gate, latch (transparent while CK is high), flop (rising edge) or divider (a flop with QN to D)
    ports: tuple
    pairs: tuple      # (true pin, complement) of each differential input
    outputs: tuple    # (true pin, complement) of each differential output
    supplies: tuple
    slews: tuple = SLEWS
    function: str = None   # a gate's true output as Liberty writes it, over the true pins of its pairs

    @property
    def inputs(self):
        return tuple(pin for pair in self.pairs for pin in pair)

    @property
    def constraint_slews(self):
        return self.slews[0], self.slews[2], self.slews[4]


SUPPLIES = ("VDD", "VSS", "VNW", "VSUB")
GATE_PORTS = ("A", "AN", "B", "BN", "Y", "YN", "VBN", *SUPPLIES)
GATE_PAIRS = (("A", "AN"), ("B", "BN"))
CELLS = {
    "upclat_buf_1": Cell("upclat_buf_1", "gate", ("A", "AN", "Y", "YN", "VBN", *SUPPLIES), (("A", "AN"),), (("Y", "YN"),), SUPPLIES,
                         function="A"),
    "upclat_and2_1": Cell("upclat_and2_1", "gate", GATE_PORTS, GATE_PAIRS, (("Y", "YN"),), SUPPLIES, function="A&B"),
    "upclat_xor2_1": Cell("upclat_xor2_1", "gate", GATE_PORTS, GATE_PAIRS, (("Y", "YN"),), SUPPLIES, function="A^B"),
    "upclat_mux2_1": Cell("upclat_mux2_1", "gate", ("A", "AN", "B", "BN", "S", "SN", "Y", "YN", "VBN", *SUPPLIES),
                          (*GATE_PAIRS, ("S", "SN")), (("Y", "YN"),), SUPPLIES, function="(S&B)|(!S&A)"),
    "upclat_latch_1": Cell("upclat_latch_1", "latch", ("D", "DN", "CK", "CKN", "Q", "QN", "VBN", *SUPPLIES),
                           (("D", "DN"), ("CK", "CKN")), (("Q", "QN"),), SUPPLIES),
    "upclat_dff_1": Cell("upclat_dff_1", "flop", ("D", "DN", "CK", "CKN", "Q", "QN", "VBN", *SUPPLIES),
                         (("D", "DN"), ("CK", "CKN")), (("Q", "QN"),), SUPPLIES),
    # The divider's clock slews end at 300 ps. A slower clock lingers near balance, where the divider oscillates by
    # itself: one edge toggles it twice from 600 ps (slow corner, 3 fF on each output), and at 400 ps pulses of 400
    # to 600 ps that turn back near balance fail while shorter and longer ones store, which bisection cannot follow.
    "upclat_div2_1": Cell("upclat_div2_1", "divider", ("CK", "CKN", "Q", "QN", "VBN", *SUPPLIES), (("CK", "CKN"),), (("Q", "QN"),),
                          SUPPLIES, (50e-12, 100e-12, 200e-12, 250e-12, 300e-12)),
    # The receiver's skewed pair only sets Y while A equals AN, which no legal input does, so it times as a buffer
    "upclat_rx_1": Cell("upclat_rx_1", "gate", ("A", "AN", "Y", "YN", "VBN", *SUPPLIES), (("A", "AN"),), (("Y", "YN"),), SUPPLIES,
                        function="A"),
}


# Behaviour

# The clock's level at power-up: a latch powers up transparent, and a flop or divider with its master transparent while
# .ic holds the output
POWER_UP_CLOCK = {"latch": 1, "flop": 0, "divider": 0}


def output_of(cell, levels):
    """A gate's true output at the levels of its inputs' true pins."""
    try:
        tree = liberty.parse_function(cell.function or "", f"{cell.name} {cell.outputs[0][0]}")
    except liberty.LibertyError as error:
        raise CharError(str(error)) from None
    if unknown := sorted(liberty.names_in(tree) - set(levels)):
        raise CharError(f"{cell.name}: the function {cell.function!r} names {', '.join(unknown)}, which is no input pair's true pin")
    return liberty.evaluate(tree, levels)


def settle(cell, levels, stored):
    """What the cell holds once its inputs stand at levels: out (the true output) and a flop's or divider's master.
    None is unknown."""
    out, master = stored.get("out"), stored.get("master")
    if cell.kind == "gate":
        out = output_of(cell, levels)
    elif cell.kind == "latch":
        out = levels["D"] if levels["CK"] else out
    elif levels["CK"]:
        out = master
    else:
        master = levels["D"] if cell.kind == "flop" else None if out is None else 1 - out
    return {"out": out, "master": master}


def walk(plan):
    """(input levels, what the cell holds) at power-up and after each event of a plan."""
    levels = dict(plan.start)
    stored = settle(plan.cell, levels, plan.stored)
    found = [(dict(levels), stored)]
    for event in plan.events:
        levels[event.pair[0]] = 1 - levels[event.pair[0]]
        stored = settle(plan.cell, levels, stored)
        found.append((dict(levels), stored))
    return found


# A gate's arcs: one timing group for each side state in which the output follows the related pin, with that state as
# its when and sdf_cond. Each table is then the delay of the one state that its when allows, as signoff's arcs check
# wants, and the XOR's sense, which turns with its side state, stays unate in each group. OpenSTA reads when and
# sdf_cond: with no case analysis it takes the slowest group, and with an SDF it annotates each group by its condition.

@dataclass(frozen=True)
class DelayArc:
    """An input whose edges the delay tables take, and where the other inputs stand meanwhile."""

    related: str
    side: tuple = ()      # (true pin, level) of each other input of a gate
    rises: bool = True    # whether the true output rises as the related pin rises

    @property
    def name(self):
        return "_".join([self.related, *(f"{pin}{level}" for pin, level in self.side)])


SEQUENTIAL_ARCS = {"latch": ("D", "CK"), "flop": ("CK",), "divider": ("CK",)}


def delay_arcs(cell):
    """Every delay arc of a cell, in the order of its input pairs and then of its side states."""
    if cell.kind != "gate":
        return [DelayArc(related) for related in SEQUENTIAL_ARCS[cell.kind]]
    names = [pair[0] for pair in cell.pairs]
    found = []
    for related in names:
        others = [name for name in names if name != related]
        arcs = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low, high = (output_of(cell, dict(side) | {related: level}) for level in (0, 1))
            if low != high:
                arcs.append(DelayArc(related, side, bool(high)))
        if not arcs:
            raise CharError(f"{cell.name}: the function {cell.function!r} does not depend on {related}, so {related} has no arc")
        found += arcs
    return found


def sdf_condition(side):
    """A side state as the Verilog model's specify condition writes it, which is what an SDF's COND must match."""
    return " & ".join(pin if level else f"~{pin}" for pin, level in side)


def lead_in(cell, wanted, held):
    """(power-up levels, the output that .ic holds, the pairs to turn over in order) that bring the cell to the wanted
    levels and output with the fewest edges. held lists the outputs that .ic may hold, or None where it holds none."""
    names = [pair[0] for pair in cell.pairs]
    queue = collections.deque()
    for values in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, values))
        if levels.get("CK", POWER_UP_CLOCK.get(cell.kind)) == POWER_UP_CLOCK.get(cell.kind):
            queue += [(levels, settle(cell, levels, {"out": out}), levels, out, ()) for out in held]
    seen = set()
    while queue:
        levels, stored, start, out, turns = queue.popleft()
        if all((stored["out"] if name == "out" else levels[name]) == level for name, level in wanted.items()):
            return start, out, turns
        key = (tuple(levels.values()), tuple(stored.values()))
        if key in seen:
            continue
        seen.add(key)
        for pair in cell.pairs:
            moved = levels | {pair[0]: 1 - levels[pair[0]]}
            queue.append((moved, settle(cell, moved, stored), start, out, turns + (pair,)))
    raise CharError(f"{cell.name}: no sequence of input edges leads to {when_text(wanted)}")


def start_level(cell, corner, setup):
    """The output level that the configuration's start holds at power-up, which must be Liberty's state 0."""
    start = setup.starts.get(cell.name)
    if not start:
        raise CharError(f"signoff/upclat.toml gives no start for {cell.name}, which has no reset")
    found = []
    for pin in cell.outputs[0]:
        if pin not in start:
            raise CharError(f"signoff/upclat.toml: the start of {cell.name} gives no level for {pin}")
        low, high = output_levels(corner, setup, cell.name, pin)
        given = volts(start[pin], corner.vdd)
        if low < given < high:
            raise CharError(f"signoff/upclat.toml: the start of {cell.name} puts {pin} at {given:.3f} V at {corner.name}, "
                            f"above its 0 ({low:.3f} V) and below its 1 ({high:.3f} V)")
        found.append(int(given >= high))
    true, complement = cell.outputs[0]
    if found[0] == found[1]:
        raise CharError(f"signoff/upclat.toml: the start of {cell.name} puts {true} and {complement} both at {found[0]}")
    # Check the state against Liberty, since signoff takes start as state 0 and the true output's function is IQ
    if found[0]:
        raise CharError(f"signoff/upclat.toml: the start of {cell.name} holds {true} at 1, and signoff takes start as state 0, "
                        f"where {true} (function IQ) is 0")
    return found[0]


def held_levels(cell, corner, setup):
    """The outputs that .ic may hold at power-up, start's first: none where the cell powers up transparent, and where
    start holds other nets than the outputs, start's alone."""
    if cell.kind in ("gate", "latch"):
        return (None,)
    if cell.kind == "divider" or cell.name in setup.starts:
        level = start_level(cell, corner, setup)
        return (level, 1 - level) if set(setup.starts[cell.name]) == set(cell.outputs[0]) else (level,)
    return (0, 1)


def held_nets(cell, corner, setup, out):
    """(net, volts) of the .ic that holds the output at power-up: start's nets, start with the output halves exchanged
    for the other state, or else each output half at the input levels, which are the swing that the output settles at."""
    if out is None:
        return []
    true, complement = cell.outputs[0]
    start = setup.starts.get(cell.name)
    if start and out == start_level(cell, corner, setup):
        return [(net, volts(level, corner.vdd)) for net, level in start.items()]
    if start:
        return [(true, volts(start[complement], corner.vdd)), (complement, volts(start[true], corner.vdd))]
    limits = thresholds(corner, setup, cell.name)
    levels = (limits.input_low, limits.input_high)
    return [(true, levels[out]), (complement, levels[1 - out])]


@dataclass(frozen=True)
class AnalogCell:
    """A cell with no logic: its Liberty entry holds area and pins, and each input's capacitance at its operating point."""

    name: str
    ports: tuple
    held: tuple       # (output, volts) held by a source while the inputs are measured
    about: str        # what the cell is, for its comment in the library
    remark: str       # what the comment adds after the figures


ANALOG = {
    "upclat_tail_1": AnalogCell("upclat_tail_1", ("IIN", "OUT", "VBN", "VDD", "VSS", "VNW", "VSUB"), (("OUT", 0.60),),
                                "A 1:4 NMOS current mirror.", "OUT is held where the tail bench reads its current, and VBN "
                                "only carries the bias track through the cell."),
    "upclat_bias_1": AnalogCell("upclat_bias_1", ("IREF", "VBN", "VDD", "VSS", "VNW", "VSUB"), (),
                                "The bias mirror.", "At 1 MHz this includes the decoupling capacitor on VBN in full, behind "
                                "the 2 kOhm filter resistor."),
}

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


def netlist_ports(path, cell):
    """The port order of the cell's .subckt line in an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharError(f"{path}: no extracted netlist; run `signoff extract signoff/upclat.toml {cell}`") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise CharError(f"{path}: holds no .subckt {cell}")
    return tuple(word for word in match[1].split() if "=" not in word)


def lef_area(path, cell):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharError(f"{path}: no LEF of {cell}") from None
    match = re.search(rf"(?s)MACRO\s+{re.escape(cell)}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text)
    if not match:
        raise CharError(f"{path}: no SIZE of MACRO {cell}")
    return float(match[1]) * float(match[2])


def pin_directions(path, cell):
    """{pin: input, output or inout} of the cell's signal pins, from its CDL's *.PININFO, and every port it names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise CharError(f"{path}: no CDL of {cell}") from None
    inside, found = False, {}
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper() == "*.PININFO":
            for word in words[1:]:
                pin, _, kind = word.partition(":")
                if not pin or kind.upper() not in DIRECTIONS:
                    raise CharError(f"{path}: line {line_number}: {word!r} is no PIN:I, PIN:O or PIN:B")
                found[pin] = DIRECTIONS[kind.upper()]
    if not found:
        raise CharError(f"{path}: .subckt {cell} has no *.PININFO")
    return {pin: kind for pin, kind in found.items() if pin not in SUPPLIES}, tuple(found)


# Decks

def model_lines(corner):
    """The kit's ngspice model sections for a corner, as signoff loads them."""
    root = kit.folder("libs.tech", "ngspice", "models")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
    return [f".lib {root}/corner{file}.lib {section}" for file, section in sections] + [f".include {root}/sg13g2_bondpad.lib"]


def node(port):
    return port.lower()


@dataclass
class Event:
    """The pair turns over so that its true pin crosses its threshold at time. time and ramp are numbers or deck expressions."""

    pair: tuple
    time: float
    ramp: object
    longest: float


@dataclass
class Measure:
    pin: str
    event: int
    rising: bool


@dataclass
class Plan:
    """One cell, corner and arc: the circuit around the cell and the runs of its deck."""

    cell: Cell
    corner: Corner
    arc: str
    start: dict                       # the true pin of each pair: 0 or 1 at power-up
    level: int = None                 # constraints: the level of the race
    stored: dict = field(default_factory=dict)   # the output held at power-up by .ic
    ic: list = field(default_factory=list)       # (net, volts) of that .ic
    events: list = field(default_factory=list)
    measures: list = field(default_factory=list)
    stop: float = 0.0
    control: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    runs: int = 0
    grid: tuple = ()
    vbn_step: bool = False
    steps: tuple = ()                 # pins: the times of the step on VBN, up and down
    first: float = 0.0                # constraints: the time of the first event of a race
    since: float = 0.0                # constraints: the start of the span in which a standing output is watched
    grid_slews: list = field(default_factory=list)
    rows: list = field(default_factory=list)     # delays: (events, stop) of the runs at each slew

    @property
    def name(self):
        return self.arc if self.level is None else f"{self.arc}_{self.level}"


def schedule(steps):
    """Event times for a sequence of (pair, ramp, longest ramp), each edge settled before the next one starts."""
    events, at = [], LEAD
    for pair, ramp, longest in steps:
        at += longest
        events.append(Event(pair, at, ramp, longest))
        at += longest + SETTLE
    return events, at


def pwl_lines(pair, levels, start, events, limits, prefix):
    """let lines and alter lines that set both sources of a pair to their edges, each pin crossing its threshold at the event."""
    low, high = levels
    lines, points = [], {}
    for side, pin in enumerate(pair):
        level = start if side == 0 else 1 - start
        points[pin] = [f"0 {number(high if level else low)}"]
        for at, event in enumerate(events):
            rising = not level
            ramp = event.ramp if isinstance(event.ramp, str) else number(event.ramp)
            time = event.time if isinstance(event.time, str) else number(event.time)
            begin, end = f"{prefix}{'tn'[side]}b{at}", f"{prefix}{'tn'[side]}e{at}"
            lines += [f"let {begin} = {time} - {number(limits.before(rising))} * {ramp}", f"let {end} = {begin} + {ramp}"]
            old, new = (low, high) if rising else (high, low)
            points[pin] += [f"$&{begin} {number(old)}", f"$&{end} {number(new)}"]
            level = 1 - level
        lines.append(f"alter @v{node(pin)}[pwl] = [ {' '.join(points[pin])} ]")
    return lines


def number(value):
    return f"{value:.10g}"


def vector_lines(name, values):
    """A deck vector, element by element: compose would join a value to a following negative one."""
    return [f"let {name} = vector({len(values)})"] + [f"let {name}[{at}] = {number(value)}" for at, value in enumerate(values)]


def source_lines(plan, limits, events):
    """Every pair's edges."""
    lines = []
    for pair in plan.cell.pairs:
        turns = [event for event in events if event.pair == pair]
        lines += pwl_lines(pair, (limits.input_low, limits.input_high), plan.start[pair[0]], turns, limits, f"{node(pair[0])}_")
    return lines


def circuit_lines(plan, setup, netlists, ports):
    """The cell with sense sources on its supply pins and VBN, its fixture and every source."""
    cell, corner = plan.cell, plan.corner
    nets = []
    for port in ports:
        nets.append(f"{node(port)}_pin" if port in cell.supplies or port == "VBN" else node(port))
    lines = [f'.include "{Path(netlists, cell.name + ".spice").resolve()}"']
    if cell.name != FIXTURE_CELL:
        lines.append(f'.include "{Path(netlists, FIXTURE_CELL + ".spice").resolve()}"')
    lines.append(f"xdut {' '.join(nets)} {cell.name}")
    for port in cell.supplies:
        lines += [f"v{node(port)} {node(port)} 0 {number(supply_volts(port, setup, corner))}",
                  f"vsense_{node(port)} {node(port)} {node(port)}_pin 0"]
    if str(setup.bias.get("VBN", "open")) != "open":
        raise CharError("signoff/upclat.toml biases VBN; the characteriser takes it from the fixture")
    lines.append("vsense_vbn vbn_pin vbn pwl(0 0 1 0)" if plan.vbn_step else "vsense_vbn vbn_pin vbn 0")
    lines.append(setup.fixture.strip())
    for pair in cell.pairs:
        for pin in pair:
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)")
    for pair in cell.outputs:
        for pin in pair:
            lines.append(f"cload_{node(pin)} {node(pin)} 0 {number(LIGHT)}")
    for net, level in plan.ic:
        lines.append(f".ic v({node(net) if net in cell.ports else 'xdut.' + node(net)})={number(level)}")
    return lines


def supply_volts(port, setup, corner):
    fixed = {"VDD": "vdd", "VSS": "0"} | {name: str(level) for name, level in setup.bias.items()}
    return volts(fixed.get(port, "vdd" if port in ("VDD", "VNW") else "0"), corner.vdd)


def check_control(lines):
    for line in lines:
        if re.search(r"[<>]", line):
            raise CharError(f"deck line {line!r} holds < or >, which ngspice's control language takes as a redirection")


def deck_text(plan, setup, netlists, ports, title):
    corner = plan.corner
    check_control(plan.control)
    return "\n".join([
        f"* {title}",
        *model_lines(corner),
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        *circuit_lines(plan, setup, netlists, ports),
        f".option {OPTIONS}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        *plan.control,
        'echo "deck done"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def probes(cell, extra=()):
    pins = [pin for pair in cell.pairs for pin in pair] + [pin for pair in cell.outputs for pin in pair]
    currents = [f"i(vsense_{node(port)})" for port in cell.supplies] + ["i(vsense_vbn)"]
    return [f"v({node(pin)})" for pin in pins] + currents + [f"i(v{node(pin)})" for pair in cell.pairs for pin in pair] + list(extra)


# Plans of each arc

# Each delay deck of a sequential cell: the power-up levels, and each pair's edges in turn, marked where the tables take
# the edge
TABLE, LEADING = True, False
DELAY_STEPS = {
    ("latch", "D"): ({"D": 0, "CK": 1}, [(("D", "DN"), TABLE), (("D", "DN"), TABLE)]),
    # Close, change D, open: Q follows the clock's rising edge, once each way
    ("latch", "CK"): ({"D": 0, "CK": 1}, [(("CK", "CKN"), LEADING), (("D", "DN"), LEADING), (("CK", "CKN"), TABLE),
                                          (("CK", "CKN"), LEADING), (("D", "DN"), LEADING), (("CK", "CKN"), TABLE)]),
    # Store the 1 that D holds from power-up, then a 0
    ("flop", "CK"): ({"D": 1, "CK": 0}, [(("CK", "CKN"), TABLE), (("CK", "CKN"), LEADING), (("D", "DN"), LEADING),
                                         (("CK", "CKN"), TABLE)]),
    ("divider", "CK"): ({"CK": 0}, [(("CK", "CKN"), TABLE), (("CK", "CKN"), LEADING), (("CK", "CKN"), TABLE)]),
}


def delay_steps(cell, arc):
    """(power-up levels, steps) of an arc's delay deck. A gate stands in the arc's side state and turns the related pair
    over and back."""
    if cell.kind != "gate":
        return DELAY_STEPS[cell.kind, arc.related]
    side = dict(arc.side)
    pair = next(pair for pair in cell.pairs if pair[0] == arc.related)
    return {name: side.get(name, 0) for name, _ in cell.pairs}, [(pair, TABLE), (pair, TABLE)]


def delay_plan(cell, corner, limits, setup, arc):
    """The sequence of edges whose delays and transitions fill the 5 by 5 tables of an arc. Each slew's runs space their
    edges by that slew's own ramp."""
    quick = limits.ramp_per_slew * QUICK
    start, steps = delay_steps(cell, arc)
    out = held_levels(cell, corner, setup)[0]
    plan = Plan(cell, corner, arc.name, dict(start), stored={"out": out}, ic=held_nets(cell, corner, setup, out))
    for slew in cell.slews:
        ramp = limits.ramp_per_slew * slew
        plan.rows.append(schedule([(pair, ramp, ramp) if table else (pair, quick, quick) for pair, table in steps]))
    plan.events, plan.stop = plan.rows[-1]
    plan.measures = switching(plan, [table for _, table in steps])
    plan.grid = (len(cell.slews), len(LOADS))
    plan.runs = len(cell.slews) * len(LOADS)
    plan.probes = probes(cell)
    outputs = [pin for pair in cell.outputs for pin in pair]
    plan.control = vector_lines("loads", LOADS)
    for at, (events, stop) in enumerate(plan.rows):
        plan.control += [
            *source_lines(plan, limits, events),
            "let j = 0",
            f"while j lt {len(LOADS)}",
            "  let load = loads[j]",
            *(f"  alter cload_{node(pin)} = $&load" for pin in outputs),
            f"  tran {number(STEP)} {number(stop)} 0 {number(MAX_STEP)}",
            f'  echo "point {at} $&j"',
            f"  wrdata waves.txt {' '.join(plan.probes)}",
            "  destroy all",
            "  let j = j + 1",
            "end",
        ]
    return plan


def switching(plan, tables):
    """The measures of a delay deck: both outputs at every edge that turns them over, each of which must be a table edge."""
    found = []
    states = walk(plan)
    for at, (event, table) in enumerate(zip(plan.events, tables)):
        before, after = states[at][1]["out"], states[at + 1][1]["out"]
        if before is None or after is None:
            raise CharError(f"{plan.cell.name} {plan.arc}: the output is unknown at edge {at}")
        if (before != after) != table:
            raise CharError(f"{plan.cell.name} {plan.arc}: edge {at} {'turns' if before != after else 'does not turn'} "
                            f"the output over, and it is {'no' if not table else 'a'} table edge")
        if before != after:
            true, complement = plan.cell.outputs[0]
            found += [Measure(true, at, bool(after)), Measure(complement, at, not after)]
    return found


# Each pins deck of a sequential cell: the power-up levels and the inputs turned over in turn, through every kind of
# input change and stored state
PINS_STEPS = {
    "latch": ({"D": 0, "CK": 1}, "D D CK D CK CK CK CK D CK"),
    "flop": ({"D": 0, "CK": 0}, "D CK D CK CK D CK CK CK D"),
    "divider": ({"CK": 0}, "CK CK CK CK"),
}


def tour(names):
    """The pins to turn over, from all low, so that each input rises once and falls once in every state of the others.
    Every state has as many edges out as in, so one closed walk takes them all (Hierholzer's construction)."""
    left = {state: list(range(len(names))) for state in range(2 ** len(names))}
    stack, states = [0], []
    while stack:
        if left[stack[-1]]:
            stack.append(stack[-1] ^ (1 << left[stack[-1]].pop(0)))
        else:
            states.append(stack.pop())
    states.reverse()
    return [names[(before ^ after).bit_length() - 1] for before, after in zip(states, states[1:])]


def pins_steps(cell):
    """(power-up levels, the inputs to turn over in order) of a cell's pins deck."""
    if cell.kind != "gate":
        start, order = PINS_STEPS[cell.kind]
        return start, order.split()
    names = [pair[0] for pair in cell.pairs]
    return dict.fromkeys(names, 0), tour(names)


def pins_plan(cell, corner, limits, setup):
    """Quick edges at the light load through every kind of input change and stored state, then a step on VBN."""
    quick = limits.ramp_per_slew * QUICK
    start, order = pins_steps(cell)
    out = held_levels(cell, corner, setup)[0]
    pairs = {pair[0]: pair for pair in cell.pairs}
    plan = Plan(cell, corner, "pins", dict(start), stored={"out": out}, ic=held_nets(cell, corner, setup, out), vbn_step=True)
    plan.events, settled = schedule([(pairs[pin], quick, quick) for pin in order])
    step_up, step_down = settled + quick, settled + 2 * quick + SETTLE
    plan.stop = step_down + quick + SETTLE
    plan.grid, plan.runs = (1,), 1
    plan.probes = probes(cell, ["v(vbn_pin)"])
    plan.steps = (step_up, step_down)
    plan.control = [
        *source_lines(plan, limits, plan.events),
        f"alter @vsense_vbn[pwl] = [ 0 0 {number(step_up)} 0 {number(step_up + quick)} {number(VBN_STEP)} "
        f"{number(step_down)} {number(VBN_STEP)} {number(step_down + quick)} 0 ]",
        f"tran {number(STEP)} {number(plan.stop)} 0 {number(MAX_STEP)}",
        'echo "point 0"',
        f"wrdata waves.txt {' '.join(plan.probes)}",
        "destroy all",
    ]
    return plan


# Analog cells: the inputs' small-signal capacitance at the operating point

@dataclass
class AnalogPlan:
    cell: AnalogCell
    corner: Corner
    directions: dict
    arc: str = "pins"
    runs: int = 0
    control: list = field(default_factory=list)

    @property
    def inputs(self):
        return [pin for pin, kind in self.directions.items() if kind == "input"]


def analog_plan(cell, corner, directions):
    """One operating point, then an AC run for each input with its own AC source alone."""
    plan = AnalogPlan(cell, corner, directions)
    if not plan.inputs:
        raise CharError(f"{cell.name}: no input pin to measure")
    plan.runs = len(plan.inputs)
    control = ["op"]
    for pin in plan.inputs:
        control += [f"let {node(pin)}_op = v({node(pin)})", f'echo "operating {pin} $&{node(pin)}_op"']
    for pin in plan.inputs:
        control += [
            f"alter @iac_{node(pin)}[acmag] = 1",
            f"ac lin 1 {number(SIGNAL)} {number(SIGNAL)}",
            f"let admittance = 1 / v({node(pin)})",
            "let conductance = real(admittance)",
            f"let capacitance = imag(admittance) / (2 * pi * {number(SIGNAL)})",
            f'echo "signal {pin} $&conductance $&capacitance"',
            "destroy all",
            f"alter @iac_{node(pin)}[acmag] = 0",
        ]
    plan.control = control
    return plan


def analog_deck(plan, setup, netlists, ports, title):
    """The cell with its supplies, the reference into each input with an AC source beside it, and the held outputs.

    VBN comes from the fixture, as in every other deck, unless the cell is the fixture's own bias mirror."""
    cell, corner = plan.cell, plan.corner
    check_control(plan.control)
    lines = [f"* {title}", *model_lines(corner), f".temp {number(corner.temp)}", f".param vdd={number(corner.vdd)}",
             f'.include "{Path(netlists, cell.name + ".spice").resolve()}"']
    fixture = cell.name != FIXTURE_CELL
    if fixture and re.search(rf"(?i)\b{FIXTURE_CELL}\b", setup.fixture):
        lines.append(f'.include "{Path(netlists, FIXTURE_CELL + ".spice").resolve()}"')
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    for port in ports:
        if port in SUPPLIES:
            lines.append(f"v{node(port)} {node(port)} 0 {number(supply_volts(port, setup, corner))}")
    if fixture:
        lines.append(setup.fixture.strip())
    for pin in plan.inputs:
        lines += [f"ireference_{node(pin)} vdd {node(pin)} {number(REFERENCE)}", f"iac_{node(pin)} 0 {node(pin)} dc 0 ac 0"]
    for pin, level in cell.held:
        lines.append(f"vheld_{node(pin)} {node(pin)} 0 {number(level)}")
    return "\n".join([*lines, f".option {OPTIONS}", ".control", *plan.control, 'echo "deck done"', "quit", ".endc", ".end", ""])


def analog_results(plan, folder, log):
    """{input: (volts, conductance, capacitance)} at the operating point, each read once from the deck's log."""
    where, vdd, found = folder / "run.log", plan.corner.vdd, {}
    for pin in plan.inputs:
        figures = []
        for kind, count in (("operating", 1), ("signal", 2)):
            lines = re.findall(rf"(?m)^{kind} {re.escape(pin)}\b(.*)$", log)
            if len(lines) != 1:
                raise CharError(f"{where}: {len(lines)} {kind} lines of {pin}, not one")
            words = lines[0].split()
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            if len(values) != count or not all(map(math.isfinite, values)):
                raise CharError(f"{where}: the {kind} line of {pin} reads {lines[0].strip()[:60]!r}, not {count} number{'s' * (count > 1)}")
            figures += values
        volts, conductance, capacitance = figures
        what = f"{plan.corner.name} {plan.cell.name} {pin}"
        if not 0 < volts < vdd:
            raise CharError(f"{what}: {volts:.4g} V with {REFERENCE * 1e6:g} uA into it, outside 0 to {vdd:g} V, so no diode takes the reference")
        if conductance <= 0:
            raise CharError(f"{what}: small-signal conductance {conductance:.4g} S, where a diode-connected unit gives a positive one")
        if capacitance <= 0:
            raise CharError(f"{what}: small-signal capacitance {capacitance:.4g} F at {SIGNAL / 1e6:g} MHz, not positive")
        found[pin] = (volts, conductance, capacitance)
    return found


# Constraints: setup and hold of D against the storing clock edge, and the clock's pulses

CONSTRAINTS = {"latch": ("setup", "hold", "high_pulse"), "flop": ("setup", "hold", "high_pulse", "low_pulse"),
               "divider": ("high_pulse", "low_pulse")}


@dataclass
class Race:
    kind: str
    level: int        # D's new level (setup, hold), or the level a pulse stores
    stake: int        # the level Q must end at when the race is won
    stands: bool      # whether Q must not move on the way
    before: dict      # the input levels and output before the race


def race_of(cell, kind, level):
    """The race of one constraint deck. The clock stands before its storing edge: the latch's falling one, the flop's rising one."""
    clock = int(cell.kind == "latch")
    if kind == "setup":
        return Race(kind, level, level, False, {"D": 1 - level, "CK": clock, "out": 1 - level})
    if kind == "hold" and cell.kind == "latch":
        return Race(kind, level, 1 - level, True, {"D": 1 - level, "CK": clock, "out": 1 - level})
    if kind == "hold":
        # The flop's output turns over to the old level at the clock, as in signoff's first hold race
        return Race(kind, level, 1 - level, False, {"D": 1 - level, "CK": clock, "out": level})
    data = {} if cell.kind == "divider" else {"D": level}
    return Race(kind, level, level, False, {"CK": int(kind == "low_pulse"), "out": 1 - level} | data)


def bracket(kind, related, constrained):
    """(a gap that fails, a gap that passes), from the ramps of clock and data. The deck checks both ends before it halves."""
    if kind == "setup":
        return -0.5 * related - 100e-12, 0.2 * constrained + 200e-12
    if kind == "hold":
        return -0.2 * constrained - 200e-12, 0.5 * related + 100e-12
    # A short pulse of slow edges lifts one clock half well before the other moves, and at the slow corner that alone
    # can flip the flop's slave (extracted, 800 ps slew, 339 ps pulse). A 10 ps pulse leaves both halves on their own
    # side of balance.
    return 10e-12, 0.7 * related + 200e-12


def lead_times(count, quick):
    """When the quick edges that lead the cell into its race cross their thresholds."""
    return [LEAD + quick + at * (2 * quick + SETTLE) for at in range(count)]


def constraint_plan(cell, corner, limits, setup, kind, level):
    """One deck that bisects every grid point of a constraint at one level, after the edges that lead into the race."""
    race = race_of(cell, kind, level)
    start, out, leads = lead_in(cell, race.before, held_levels(cell, corner, setup))
    plan = Plan(cell, corner, kind, start, level=level, stored={"out": out}, ic=held_nets(cell, corner, setup, out))
    ramp_of = limits.ramp_per_slew
    quick = ramp_of * QUICK
    slews = cell.constraint_slews
    longest = ramp_of * max(slews)
    pulse = kind.endswith("pulse")
    if pulse:
        grid = [(related, related) for related in slews]
    else:
        grid = [(related, constrained) for related in slews for constrained in slews]
    lows, highs = zip(*(bracket(kind, ramp_of * related, ramp_of * constrained) for related, constrained in grid))
    reach = max(-min(lows), max(highs), 0)
    times = lead_times(len(leads), quick)
    settled = times[-1] + SETTLE - quick if times else LEAD
    if pulse:
        first = settled + longest
        stop = first + max(highs) + longest + SETTLE
    else:
        first = settled + longest + reach
        stop = first + reach + longest + SETTLE
    plan.stop, plan.grid = stop, (len(grid),)
    plan.runs = len(grid) * (BISECTION_STEPS + 2)
    plan.probes = probes(cell)
    plan.first = first
    plan.since = settled
    low_q, high_q = output_levels(corner, setup, cell.name, "Q")
    low_qn, high_qn = output_levels(corner, setup, cell.name, "QN")
    body = race_sources(plan, race, limits, first, quick, list(zip(leads, times)))
    judge = judge_lines(race, (low_q, high_q), (low_qn, high_qn), plan.since, stop)
    # ngspice's let makes a vector in the current plot, which is the run's until destroy, so the bracket is set in const
    run = [*body, f"tran {number(STEP)} {number(stop)} 0 {number(RACE_STEP)}", *judge,
           f'echo "run {kind} $&k {level} $&n gap $&gap pass $&pass"', f"wrdata waves.txt {' '.join(plan.probes)}"]
    halve = ["if pass eq 1", "  setplot const", "  let hi = gap", "else", "  setplot const", "  let lo = gap", "end"]
    done = ["destroy all", "setplot const", "let n = n + 1"]
    plan.control = [
        *vector_lines("related", [ramp_of * pair[0] for pair in grid]),
        *vector_lines("constrained", [ramp_of * pair[1] for pair in grid]),
        *vector_lines("lows", lows),
        *vector_lines("highs", highs),
        "let k = 0",
        f"while k lt {len(grid)}",
        "  let rampr = related[k]",
        "  let rampc = constrained[k]",
        "  let lo = lows[k]",
        "  let hi = highs[k]",
        "  let n = 0",
        "  let gap = hi",
        *(f"  {line}" for line in run + done),
        "  let gap = lo",
        *(f"  {line}" for line in run + done),
        "  let halving = 0",
        f"  while halving lt {BISECTION_STEPS}",
        "    let gap = (lo + hi) / 2",
        *(f"    {line}" for line in run + halve + done),
        "    let halving = halving + 1",
        "  end",
        f'  echo "result {kind} $&k {level} lo $&lo hi $&hi"',
        "  let k = k + 1",
        "end",
    ]
    plan.grid_slews = grid
    return plan


def race_sources(plan, race, limits, first, quick, leads):
    """The sources of one run, as deck lines in the variables gap, rampr (clock) and rampc (data). leads: (pair, time)."""
    levels = (limits.input_low, limits.input_high)
    clock, data = ("CK", "CKN"), ("D", "DN")
    events = {pair: [Event(pair, time, quick, quick) for turned, time in leads if turned == pair] for pair in plan.cell.pairs}
    if race.kind == "setup":
        events[data].append(Event(data, first, "rampc", 0))
        events[clock].append(Event(clock, f"{number(first)} + gap", "rampr", 0))
    elif race.kind == "hold":
        events[clock].append(Event(clock, first, "rampr", 0))
        events[data].append(Event(data, f"{number(first)} + gap", "rampc", 0))
    lines = []
    for pair in plan.cell.pairs:
        if pair == clock and race.kind.endswith("pulse"):
            turns = [event.time for event in events[clock]]
            lines += pulse_lines("CK", plan.start["CK"], levels, turns, quick, first, limits)
            lines += pulse_lines("CKN", 1 - plan.start["CK"], levels, turns, quick, first, limits)
        else:
            lines += pwl_lines(pair, levels, plan.start[pair[0]], events[pair], limits, f"{node(pair[0])}_")
    return lines


def pulse_lines(pin, start, levels, turns, quick, first, limits):
    """A pin that powers up at start, turns over at each of turns, then pulses, crossing its threshold at first and at
    first + gap.

    Where the pulse is shorter than its ramps, the two edges add up as signoff's rig adds them: the pin stops short of
    its far level and turns back."""
    low, high = levels
    prefix = node(pin)
    level, lines, points = start, [], [f"0 {number(high if start else low)}"]
    for at, time in enumerate(turns):
        begin, end = f"{prefix}l{at}b", f"{prefix}l{at}e"
        lines += [f"let {begin} = {number(time)} - {number(limits.before(not level))} * {number(quick)}", f"let {end} = {begin} + {number(quick)}"]
        points += [f"$&{begin} {number(high if level else low)}", f"$&{end} {number(low if level else high)}"]
        level = 1 - level
    rest, far = (high, low) if level else (low, high)
    lines += [
        f"let {prefix}b1 = {number(first)} - {number(limits.before(not level))} * rampr",
        f"let {prefix}b2 = {number(first)} + gap - {number(limits.before(bool(level)))} * rampr",
        f"let {prefix}peak = ({prefix}b2 - {prefix}b1) / rampr",
        f"if {prefix}peak gt 1",
        f"  let {prefix}peak = 1",
        "end",
        f"let {prefix}e1 = {prefix}b1 + {prefix}peak * rampr",
        f"let {prefix}m = {prefix}b1 + rampr",
        f"if {prefix}m lt {prefix}b2",
        f"  let {prefix}m = {prefix}b2",
        "end",
        f"let {prefix}m = {prefix}m + 1e-15",
        f"let {prefix}e2 = {prefix}b2 + rampr",
        # A pin whose return starts before its own first edge stands still, as in signoff's rig, where the sum is clipped
        f"if {prefix}peak le 0",
        f"  let {prefix}peak = 0",
        f"  let {prefix}e1 = {prefix}b1 + 1e-15",
        f"  let {prefix}m = {prefix}b1 + 2e-15",
        f"  let {prefix}e2 = {prefix}b1 + 3e-15",
        "end",
        f"let {prefix}top = {number(rest)} + {prefix}peak * {number(far - rest)}",
    ]
    points += [f"$&{prefix}b1 {number(rest)}", f"$&{prefix}e1 $&{prefix}top", f"$&{prefix}m $&{prefix}top",
               f"$&{prefix}e2 {number(rest)}"]
    return lines + [f"alter @v{prefix}[pwl] = [ {' '.join(points)} ]"]


def judge_lines(race, q_levels, qn_levels, since, stop):
    """Deck lines that set pass to 1 when Q and QN end at the stake, and, where they must stand, never move half the swing."""
    q_low, q_high = q_levels
    qn_low, qn_high = qn_levels
    q_swing, qn_swing = q_high - q_low, qn_high - qn_low
    lines = [f"meas tran qend find v(q) at={number(stop - JUDGED_BEFORE_STOP)}", f"meas tran qnend find v(qn) at={number(stop - JUDGED_BEFORE_STOP)}"]
    if race.stake:
        wanted = [f"qend gt {number(q_high - TAKEN_SHARE * q_swing)}", f"qnend lt {number(qn_low + TAKEN_SHARE * qn_swing)}"]
    else:
        wanted = [f"qend lt {number(q_low + TAKEN_SHARE * q_swing)}", f"qnend gt {number(qn_high - TAKEN_SHARE * qn_swing)}"]
    if race.stands:
        if race.stake:
            lines += [f"meas tran qworst min v(q) from={number(since)} to={number(stop - JUDGED_BEFORE_STOP)}",
                      f"meas tran qnworst max v(qn) from={number(since)} to={number(stop - JUDGED_BEFORE_STOP)}"]
            wanted += [f"qworst gt {number(q_high - GLITCH_SHARE * q_swing)}", f"qnworst lt {number(qn_low + GLITCH_SHARE * qn_swing)}"]
        else:
            lines += [f"meas tran qworst max v(q) from={number(since)} to={number(stop - JUDGED_BEFORE_STOP)}",
                      f"meas tran qnworst min v(qn) from={number(since)} to={number(stop - JUDGED_BEFORE_STOP)}"]
            wanted += [f"qworst lt {number(q_low + GLITCH_SHARE * q_swing)}", f"qnworst gt {number(qn_high - GLITCH_SHARE * qn_swing)}"]
    lines += ["let pass = 0", f"if ({') and ('.join(wanted)})", "  let pass = 1", "end"]
    return lines


# Running ngspice

def spice_init(folder):
    """The start-up file with the kit's compiled device models, one thread."""
    root = kit.folder("libs.tech", "ngspice", "osdi")
    models = sorted(root.glob("*.osdi"))
    if not models:
        raise CharError(f"{root}: no compiled device models (.osdi)")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in models)]
    write_atomic(Path(folder, ".spiceinit"), "\n".join(lines) + "\n")
    return Path(folder)


def run_deck(folder, text, init):
    """Run one deck in its own folder. Returns (log text, seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("waves.txt", "run.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(Path(init).resolve()), "PDK": KIT}
    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    seconds = time.monotonic() - began
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or problems:
        first = problems[0] if problems else f"exit code {done.returncode}"
        raise CharError(f"{folder / 'run.log'}: ngspice failed: {first[:160]}")
    if not re.search(r"(?m)^deck done$", log):
        raise CharError(f"{folder / 'run.log'}: ngspice stopped before the end of the deck")
    return log, seconds


def read_waves(path, names, count):
    """The blocks that wrdata appended, each {name: values} with time, checked for names, numbers and count."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CharError(f"{path}: no waveforms; the deck wrote none") from None
    wanted = ["time", *names]
    blocks, rows = [], None
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            if words != wanted:
                raise CharError(f"{path}: line {line_number}: columns {' '.join(words)}, not {' '.join(wanted)}")
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise CharError(f"{path}: line {line_number}: numbers before the first header")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharError(f"{path}: line {line_number}: {line.strip()[:60]!r} is not a row of numbers") from None
        if len(values) != len(wanted) or not all(map(math.isfinite, values)):
            raise CharError(f"{path}: line {line_number}: {len(values)} numbers where {len(wanted)} belong, or one is not finite")
        rows.append(values)
    if len(blocks) != count:
        raise CharError(f"{path}: {len(blocks)} runs where the deck makes {count}")
    found = []
    for at, rows in enumerate(blocks):
        if len(rows) < 2:
            raise CharError(f"{path}: run {at} holds {len(rows)} time points")
        columns = list(zip(*rows))
        times = columns[0]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise CharError(f"{path}: run {at}: time runs backwards")
        found.append({name: list(column) for name, column in zip(wanted, columns)})
    return found


# Measures on waveforms

def value_at(times, values, at):
    slack = 1e-9 * (times[-1] - times[0])
    if times[-1] < at <= times[-1] + slack:
        return values[-1]
    if not times[0] <= at <= times[-1]:
        raise CharError(f"no value at {at * 1e9:.4g} ns; the run covers {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])


def crossings(times, values, level, rising, since=-math.inf, until=math.inf):
    """Times at which values cross level in the given sense, linearly interpolated."""
    found = []
    for at in range(len(times) - 1):
        if times[at + 1] < since or times[at] > until:
            continue
        before, after = values[at] - level, values[at + 1] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[at] + (times[at + 1] - times[at]) * before / (before - after))
    return found


def settled(times, values, at, high, limits, what):
    """The level of an output that must stand at a 1 (high) or 0 before at, clear of every output threshold."""
    level, earlier = value_at(times, values, at), value_at(times, values, at - SETTLE_SPAN)
    if abs(level - earlier) > SETTLE_DRIFT:
        raise CharError(f"{what} has not settled: it moves {abs(level - earlier) * 1e3:.3g} mV in the {SETTLE_SPAN * 1e12:.0f} ps before "
                        f"{at * 1e9:.4g} ns")
    if high and level < limits.upper_volts + CLEARANCE:
        raise CharError(f"{what} settles at {level:.4f} V, within {CLEARANCE * 1e3:.0f} mV of the threshold at "
                        f"{limits.upper_volts:.4f} V or short of it")
    if not high and level > limits.lower_volts - CLEARANCE:
        raise CharError(f"{what} settles at {level:.4f} V, within {CLEARANCE * 1e3:.0f} mV of the threshold at "
                        f"{limits.lower_volts:.4f} V or short of it")
    return level


def clearance(level, high, limits):
    """How far a settled output lies beyond the outermost threshold on its side."""
    return level - limits.upper_volts if high else limits.lower_volts - level


def edge(times, values, event, window, rising, limits, what):
    """(delay, table transition) of an output edge after an input event, by the library's thresholds."""
    since, until = event - window[0], event + window[1]
    marks = {}
    for name, level in (("delay", limits.delay_volts), ("lower", limits.lower_volts), ("upper", limits.upper_volts)):
        found = crossings(times, values, level, rising, since, until)
        if not found:
            raise CharError(f"{what} never crosses {level:.4f} V")
        if found[-1] - found[0] > 1e-12:
            raise CharError(f"{what} crosses {level:.4f} V {len(found)} times, {(found[-1] - found[0]) * 1e12:.3g} ps apart")
        marks[name] = found[-1]
    return marks["delay"] - event, abs(marks["upper"] - marks["lower"]) / limits.derate


def charge(times, currents, since, until):
    """What a source delivered between two times, less the current it carries at the end."""
    standing = value_at(times, currents, until)
    total, previous = 0.0, None
    for at in range(len(times) - 1):
        left, right = max(times[at], since), min(times[at + 1], until)
        if right <= left:
            continue
        total += ((value_at(times, currents, left) + value_at(times, currents, right)) / 2 - standing) * (right - left)
    return total


def worst(values, what):
    """The greatest of several values, each of which must be there."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise CharError(f"{what}: a value is missing")
    return max(values)


# Results of each deck

def delay_results(plan, folder, limits, log):
    outputs = [pin for pair in plan.cell.outputs for pin in pair]
    slews = plan.cell.slews
    points = re.findall(r"(?m)^point (\d+) (\d+)$", log)
    wanted = [(str(i), str(j)) for i in range(len(slews)) for j in range(len(LOADS))]
    if points != wanted:
        raise CharError(f"{folder / 'run.log'}: the deck ran points {points[:3]}..., not the grid of {len(wanted)}")
    blocks = read_waves(folder / "waves.txt", plan.probes, len(wanted))
    tables, least = {}, math.inf
    for (i, j), block in zip(((i, j) for i in range(len(slews)) for j in range(len(LOADS))), blocks):
        times = block["time"]
        ramp = limits.ramp_per_slew * slews[i]
        events, stop = plan.rows[i]
        where = f"{plan.corner.name} {plan.cell.name} {plan.arc}, slew {slews[i] * 1e12:g} ps, load {LOADS[j] * 1e15:g} fF"
        for pin in outputs:
            values = block[f"v({node(pin)})"]
            moments = [(event.time - event.longest, f"before edge {at}") for at, event in enumerate(events)] + [(stop, "at the end")]
            for at, (moment, when) in enumerate(moments):
                high = settled_level(plan, pin, at)
                level = settled(times, values, moment, high, limits, f"{pin} {when} ({where})")
                least = min(least, clearance(level, high, limits))
        energies = event_energies(plan, events, stop, block, LOADS[j])
        for measure in plan.measures:
            event = events[measure.event]
            what = f"{measure.pin} {'rise' if measure.rising else 'fall'} after edge {measure.event} ({where})"
            delay, slew = edge(times, block[f"v({node(measure.pin)})"], event.time, (ramp, ramp + SETTLE), measure.rising, limits, what)
            key = (measure.pin, measure.rising)
            tables.setdefault(key, {kind: [[None] * len(LOADS) for _ in slews] for kind in ("delay", "slew", "energy")})
            tables[key]["delay"][i][j] = delay
            tables[key]["slew"][i][j] = slew
            tables[key]["energy"][i][j] = energies[measure.event]
    return tables, least


def event_energies(plan, events, stop, block, load):
    """{event: what the supplies gave for it beyond their standing current, less the loads' C VDD^2 / 2, per switching output}.

    The loads' share is what a power tool adds for a rail-to-rail net, so that the sum comes out right for a CML edge too.
    The latch draws another standing current when closed, so the count starts just before the edge's own ramp."""
    times, vdd, found = block["time"], plan.corner.vdd, {}
    for at in sorted({measure.event for measure in plan.measures}):
        event = events[at]
        until = events[at + 1].time - events[at + 1].longest if at + 1 < len(events) else stop
        switching = sum(1 for measure in plan.measures if measure.event == at)
        since = event.time - event.ramp - ENERGY_LEAD
        drawn = sum(vdd * charge(times, block[f"i(vsense_{node(port)})"], since, until)
                    for port in plan.cell.supplies if port in ("VDD", "VNW"))
        found[at] = (drawn - switching * load * vdd ** 2 / 2) / switching
    return found


def settled_level(plan, pin, at):
    """An output's level just before event at, or at the end, from the cell's function."""
    out = walk(plan)[at][1]["out"]
    return out if pin == plan.cell.outputs[0][0] else 1 - out


def pins_results(plan, folder, limits, log):
    """Pin capacitances (charge over swing), VBN's, and the cell's own static power in each state."""
    if re.findall(r"(?m)^point (\d+)$", log) != ["0"]:
        raise CharError(f"{folder / 'run.log'}: the deck did not run its one point")
    block, = read_waves(folder / "waves.txt", plan.probes, 1)
    times = block["time"]
    where = f"{plan.corner.name} {plan.cell.name} pins"
    charges = {pin: [] for pin in plan.cell.inputs}
    for at, event in enumerate(plan.events):
        until = plan.events[at + 1].time - plan.events[at + 1].longest if at + 1 < len(plan.events) else plan.steps[0]
        for pin in event.pair:
            charges[pin].append(abs(charge(times, block[f"i(v{node(pin)})"], event.time - event.longest, until)) / limits.input_swing)
    up, down = plan.steps
    moved = value_at(times, block["v(vbn_pin)"], down) - value_at(times, block["v(vbn_pin)"], up)
    if abs(moved) < VBN_STEP / 2:
        raise CharError(f"{where}: VBN moved {moved * 1e3:.3g} mV on a {VBN_STEP * 1e3:g} mV step")
    vbn = abs(charge(times, block["i(vsense_vbn)"], up, down)) / abs(moved)
    states, least = [], math.inf
    moments = [event.time - event.longest for event in plan.events] + [plan.steps[0]]
    true, complement = plan.cell.outputs[0]
    for moment, (levels, stored) in zip(moments, walk(plan)):
        state, output = named_state(plan.cell, levels, stored)
        for pin, high in ((true, output), (complement, 1 - output)):
            level = settled(times, block[f"v({node(pin)})"], moment, high, limits, f"{pin} in state {when_text(state)} ({where})")
            least = min(least, clearance(level, high, limits))
        power = sum(plan.corner.vdd * value_at(times, block[f"i(vsense_{node(port)})"], moment)
                    for port in plan.cell.supplies if port in ("VDD", "VNW"))
        states.append((state, power))
    capacitance = {pin: worst(values, f"{where} {pin}") for pin, values in charges.items()}
    return {"capacitance": capacitance | {"VBN": vbn}, "states": states, "charges": charges}, least


def named_state(cell, levels, stored):
    """(the state as leakage's when names it, the true output's level)."""
    if stored["out"] is None:
        raise CharError(f"{cell.name}: the output is unknown in state {when_text(levels)}, since the deck powers up with a latch "
                        "closed and nothing holds it")
    if cell.kind == "gate":
        return dict(levels), stored["out"]
    return dict(levels) | {cell.outputs[0][0]: stored["out"]}, stored["out"]


def constraint_results(plan, folder, log, judge):
    """{(level, grid point): the least gap that passed}, after checking the deck's every verdict against the waveforms."""
    runs = re.findall(r"(?m)^run (\w+) (\d+) ([01]) (\d+) gap (\S+) pass ([01])$", log)
    results = re.findall(r"(?m)^result (\w+) (\d+) ([01]) lo (\S+) hi (\S+)$", log)
    count = len(plan.grid_slews)
    if len(runs) != count * (BISECTION_STEPS + 2) or len(results) != count:
        raise CharError(f"{folder / 'run.log'}: {len(runs)} runs and {len(results)} results, not {count * (BISECTION_STEPS + 2)} and {count}")
    if {int(run[2]) for run in runs} | {int(result[2]) for result in results} != {plan.level}:
        raise CharError(f"{folder / 'run.log'}: runs of another level than {plan.level}")
    blocks = read_waves(folder / "waves.txt", plan.probes, len(runs))
    verdicts = {}
    for (kind, point, level, step, gap, passed), block in zip(runs, blocks):
        key = (int(level), int(point))
        mine = judge(block, int(level))
        if mine != (passed == "1"):
            raise CharError(f"{folder / 'run.log'}: {kind} point {point}, level {level}, run {step} (gap {gap}): the deck says "
                            f"{'pass' if passed == '1' else 'fail'}, the waveforms say {'pass' if mine else 'fail'}")
        verdicts.setdefault(key, []).append((float(gap), mine))
    found = {}
    for kind, point, level, low, high in results:
        key = (int(level), int(point))
        seen = verdicts[key]
        if not seen[0][1] or seen[1][1]:
            raise CharError(f"{folder / 'run.log'}: {kind} point {point}, level {level}: the bracket {seen[1][0] * 1e12:.4g} to "
                            f"{seen[0][0] * 1e12:.4g} ps does not hold the limit")
        least = min(gap for gap, passed in seen if passed)
        if abs(least - float(high)) > 1e-15 + 1e-5 * abs(least):
            raise CharError(f"{folder / 'run.log'}: {kind} point {point}, level {level}: the deck ends at {high}, the least gap that passed is {least}")
        found[key] = least
    return found


def judge_block(block, race, q_levels, qn_levels, since, until):
    """The waveform's verdict on one race, as judge_lines makes it in the deck."""
    times, q, qn = block["time"], block["v(q)"], block["v(qn)"]
    q_low, q_high = q_levels
    qn_low, qn_high = qn_levels
    q_swing, qn_swing = q_high - q_low, qn_high - qn_low
    q_end, qn_end = value_at(times, q, until), value_at(times, qn, until)
    if race.stake:
        ok = q_end > q_high - TAKEN_SHARE * q_swing and qn_end < qn_low + TAKEN_SHARE * qn_swing
    else:
        ok = q_end < q_low + TAKEN_SHARE * q_swing and qn_end > qn_high - TAKEN_SHARE * qn_swing
    if race.stands:
        inside = [at for at, moment in enumerate(times) if since <= moment <= until]
        q_part = [q[at] for at in inside] + [value_at(times, q, since), q_end]
        qn_part = [qn[at] for at in inside] + [value_at(times, qn, since), qn_end]
        if race.stake:
            ok = ok and min(q_part) > q_high - GLITCH_SHARE * q_swing and max(qn_part) < qn_low + GLITCH_SHARE * qn_swing
        else:
            ok = ok and max(q_part) < q_low + GLITCH_SHARE * q_swing and min(qn_part) > qn_high - GLITCH_SHARE * qn_swing
    return ok


# The library

@dataclass
class Job:
    corner: Corner
    cell: Cell
    arc: str
    plan: Plan
    folder: Path
    limits: Thresholds


def when_text(levels):
    return " & ".join(name if level else f"!{name}" for name, level in levels.items())


def leakage(states, what):
    """{when: the mean static power of each distinct state}, and the cell's mean over them."""
    grouped = {}
    for levels, power in states:
        if not math.isfinite(power) or power <= 0:
            raise CharError(f"{what}: static power {power!r} W in state {when_text(levels)}")
        grouped.setdefault(when_text(levels), []).append(power)
    means = {when: sum(values) / len(values) for when, values in grouped.items()}
    return means, sum(means.values()) / len(means)


PS, FF, NW, FJ = 1e-12, 1e-15, 1e-9, 1e-15


def library_text(corner, limits, cells):
    """The Liberty text of one corner. cells: {name: results}."""
    vdd = liberty.number(corner.vdd)
    names = list(dict.fromkeys([*cells, FIXTURE_CELL]))
    lines = [
        f"/* Generated by `{COMMAND}` from the extracted netlists of {', '.join(names[:-1])} and {names[-1]}. Do not edit. */",
        f"library ({LIBRARY}_{corner.name}) {{",
        "  /* Inputs swing 0.37 V below VDD and their thresholds are shares of that swing. Output thresholds are",
        f"     shares of VDD: delay at VDD - {DELAY_DROP:.2f} V, transitions between VDD - {SLEW_LOWER_DROP:.2f} V and VDD - {SLEW_UPPER_DROP:.2f} V. A table",
        "     transition is the time between the transition thresholds over slew_derate_from_library (0.37/VDD),",
        "     and an input ramp for a table transition S lasts S * 0.37/0.18 over the whole input swing. An",
        "     output edge as steep as that ramp is tabled VDD/0.37 times longer, so tabled transitions grow",
        "     along a chain of cells where the circuit's do not. OpenSTA reads every threshold as a share of",
        "     VDD, which puts its input thresholds below the CML low level, so its figures are a reading of",
        "     these tables and not a timing of the circuit.",
        "     VBN comes from upclat_bias_1 fed with 50 uA in every figure. Static power is the cell's own, from",
        "     VDD and VNW, without the bias mirror and its reference. Internal energy is what the supplies give",
        "     beyond their standing current, less C VDD^2 / 2 for each switching output, so it is mostly",
        "     negative: a CML edge draws next to no net charge. */",
        "  delay_model : table_lookup;",
        '  time_unit : "1ps";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_temperature : {liberty.number(corner.temp)};",
        f"  nom_voltage : {vdd};",
        f"  voltage_map (VDD, {vdd});",
        "  voltage_map (VSS, 0);",
        f"  voltage_map (VNW, {vdd});",
        "  voltage_map (VSUB, 0);",
        *(f"  input_threshold_pct_{edge} : {liberty.number(limits.input_pct, 10)};" for edge in ("rise", "fall")),
        *(f"  output_threshold_pct_{edge} : {liberty.number(limits.output_pct, 10)};" for edge in ("rise", "fall")),
        *(f"  slew_lower_threshold_pct_{edge} : {liberty.number(limits.lower_pct, 10)};" for edge in ("rise", "fall")),
        *(f"  slew_upper_threshold_pct_{edge} : {liberty.number(limits.upper_pct, 10)};" for edge in ("rise", "fall")),
        f"  slew_derate_from_library : {liberty.number(limits.derate, 10)};",
        f"  default_operating_conditions : {corner.name};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {liberty.number(corner.temp)};",
        f"    voltage : {vdd};",
        "  }",
        "  lu_table_template (upclat_delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(liberty.number(value / PS) for value in SLEWS)}");',
        f'    index_2 ("{", ".join(liberty.number(value / FF) for value in LOADS)}");',
        "  }",
        "  lu_table_template (upclat_constraint_3x3) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{", ".join(liberty.number(value / PS) for value in CONSTRAINT_SLEWS)}");',
        f'    index_2 ("{", ".join(liberty.number(value / PS) for value in CONSTRAINT_SLEWS)}");',
        "  }",
        "  power_lut_template (upclat_energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(liberty.number(value / PS) for value in SLEWS)}");',
        f'    index_2 ("{", ".join(liberty.number(value / FF) for value in LOADS)}");',
        "  }",
        "  lu_table_template (upclat_pulse_3) {",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{", ".join(liberty.number(value / PS) for value in CONSTRAINT_SLEWS)}");',
        "  }",
    ]
    for name, results in cells.items():
        lines += analog_lines(name, results) if name in ANALOG else cell_lines(name, results)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(name, results):
    cell = CELLS[name]
    means, mean = results["leakage"]
    lines = [f"  cell ({name}) {{"]
    if results.get("start"):
        held = ", ".join(f"{net} at {level}" for net, level in results["start"].items())
        lines += comment_lines(f"No reset. The cell powers up with {held} (start in signoff/upclat.toml), which is state 0.", "    ")
    lines += [f"    area : {liberty.number(results['area'], 9)};", f"    cell_leakage_power : {liberty.number(mean / NW)};"]
    for when, power in means.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {liberty.number(power / NW)};", "    }"]
    for port, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VNW", "nwell"), ("VSUB", "pwell")):
        lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port};", f"      pg_type : {kind};", "    }"]
    if cell.kind == "latch":
        lines += ['    latch ("IQ", "IQN") {', '      enable : "CK";', '      data_in : "D";', "    }"]
    elif cell.kind in ("flop", "divider"):
        lines += ['    ff ("IQ", "IQN") {', '      clocked_on : "CK";', f'      next_state : "{"D" if cell.kind == "flop" else "IQN"}";', "    }"]
    arcs = delay_arcs(cell)
    if missing := [arc.name for arc in arcs if arc.name not in results["arcs"]]:
        raise CharError(f"{name}: no tables of the arc {missing[0]}")
    capacitance = results["capacitance"]
    for pin in [*cell.inputs, "VBN"]:
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {liberty.number(capacitance[pin] / FF, 5)};"]
        if pin != "VBN":
            lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if pin == "CK":
            lines += ["      clock : true;"]
        if pin != "VBN" and cell.slews[-1] < SLEWS[-1]:
            lines += [f"      max_transition : {liberty.number(cell.slews[-1] / PS)};"]
        lines += constraint_lines(cell, results, pin)
        lines += ["    }"]
    for true, complement in cell.outputs:
        for pin in (true, complement):
            lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{output_function(cell, pin)}";',
                      "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                      f"      max_capacitance : {liberty.number(LOADS[-1] / FF)};"]
            for arc in arcs:
                lines += timing_lines(cell, pin, arc, results["arcs"][arc.name], pin == true)
            for arc in arcs:
                lines += energy_lines(cell, pin, arc, results["arcs"][arc.name])
            lines += ["    }"]
    lines += ["  }"]
    return lines


def output_function(cell, pin):
    """An output's function: a gate's own or its inverse, a latch's or flop's state."""
    if cell.kind != "gate":
        return {"Q": "IQ", "QN": "IQN"}[pin]
    if pin == cell.outputs[0][0]:
        return cell.function
    return f"!{cell.function}" if liberty.IDENTIFIER.fullmatch(cell.function) else f"!({cell.function})"


def analog_lines(name, results):
    """A cell with no logic: area, supplies, and pins in the CDL's directions, with no function and no arc."""
    cell, inputs = ANALOG[name], results["inputs"]
    held = dict(cell.held)
    setting = [f"{REFERENCE * 1e6:g} uA into the diode-connected unit on {pin}" for pin in inputs]
    setting += [f"{pin} held at {held[pin]:.2f} V" if pin in held else f"{pin} open"
                for pin, direction in results["directions"].items() if direction == "output"]
    figures = [f"{pin} {liberty.number(capacitance / FF, 5)} fF (the pin at {volts:.3f} V, conductance {conductance * 1e3:.3g} mS)"
               for pin, (volts, conductance, capacitance) in inputs.items()]
    about = (f"{cell.about} It has no logic, so no pin has a function and the cell has no timing arc. An input's capacitance is "
             f"Im(Y) / (2 pi f) of the pin's small-signal admittance Y at {SIGNAL / 1e6:g} MHz, on the extracted netlist with "
             f"{' and '.join(setting)}: {', '.join(figures)}. {cell.remark}")
    lines = [f"  cell ({name}) {{", *comment_lines(about, "    "), f"    area : {liberty.number(results['area'], 9)};"]
    for port, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VNW", "nwell"), ("VSUB", "pwell")):
        lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port};", f"      pg_type : {kind};", "    }"]
    for pin, direction in results["directions"].items():
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};"]
        if pin in inputs:
            lines.append(f"      capacitance : {liberty.number(inputs[pin][2] / FF, 5)};")
        if pin != "VBN":
            lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        lines += ["    }"]
    return lines + ["  }"]


def comment_lines(text, pad, width=110):
    """A Liberty comment, wrapped, with no break between a number and its unit."""
    lines, line = [], ""
    for word in re.findall(r"\d[\d.]* [munpfkMG]?(?:V|F|A|S|Hz|Ohm)\b\S*|\S+", text):
        if line and len(pad) + len(line) + len(word) + 4 > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    lines[0] = f"/* {lines[0]}"
    lines[1:] = [f"   {line}" for line in lines[1:]]
    lines[-1] += " */"
    return [pad + line for line in lines]


def timing_lines(cell, pin, arc, tables, true):
    rise, fall = tables[(pin, True)], tables[(pin, False)]
    lines = ["      timing () {", f'        related_pin : "{arc.related}";']
    if arc.side:
        lines += [f'        when : "{when_text(dict(arc.side))}";', f'        sdf_cond : "{sdf_condition(arc.side)}";']
    if arc.related == "CK":
        lines += ["        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    else:
        lines += [f"        timing_sense : {'positive_unate' if true == arc.rises else 'negative_unate'};", "        timing_type : combinational;"]
    for kind, table in (("cell_rise", rise["delay"]), ("rise_transition", rise["slew"]), ("cell_fall", fall["delay"]), ("fall_transition", fall["slew"])):
        lines += liberty.table_text(kind, "upclat_delay_5x5", [[value / PS for value in cell.slews], [value / FF for value in LOADS]],
                                    [[value / PS for value in row] for row in table], 4)
    lines += ["      }"]
    return lines


def energy_lines(cell, pin, arc, tables):
    lines = ["      internal_power () {", f'        related_pin : "{arc.related}";']
    if arc.side:
        lines.append(f'        when : "{when_text(dict(arc.side))}";')
    for kind, rising in (("rise_power", True), ("fall_power", False)):
        lines += liberty.table_text(kind, "upclat_energy_5x5", [[value / PS for value in cell.slews], [value / FF for value in LOADS]],
                                    [[value / FJ for value in row] for row in tables[(pin, rising)]["energy"]], 4)
    return lines + ["      }"]


PULSES = (("high_pulse", "rise_constraint"), ("low_pulse", "fall_constraint"))


def constraint_lines(cell, results, pin):
    constraints = results.get("constraints", {})
    if pin == "D" and "setup" in constraints:
        edge = "falling" if cell.kind == "latch" else "rising"
        lines = []
        for kind in ("setup", "hold"):
            found = constraints[kind]
            if missing := [key for key in itertools.product((1, 0), range(9)) if found.get(key) is None]:
                raise CharError(f"{cell.name} {kind}: no value at level {missing[0][0]}, grid point {missing[0][1]}")
            lines += ["      timing () {", '        related_pin : "CK";', f"        timing_type : {kind}_{edge};"]
            for level, table in ((1, "rise_constraint"), (0, "fall_constraint")):
                rows = [[found[(level, 3 * i + j)] / PS for j in range(3)] for i in range(3)]
                lines += liberty.table_text(table, "upclat_constraint_3x3", [[value / PS for value in cell.constraint_slews]] * 2, rows, 4)
            lines += ["      }"]
        return lines
    if pin == "CK" and any(kind in constraints for kind, _ in PULSES):
        lines = ["      timing () {", '        related_pin : "CK";', "        timing_type : min_pulse_width;"]
        for kind, table in PULSES:
            if kind in constraints:
                found = constraints[kind]
                what = f"{kind.replace('_', ' ')} at slew"
                slews = cell.constraint_slews
                row = [worst([found.get((level, i)) for level in (0, 1)], f"{cell.name} {what} {slews[i] * 1e12:g} ps") / PS
                       for i in range(3)]
                lines += liberty.table_text(table, "upclat_pulse_3", [[value / PS for value in slews]], row, 4)
        return lines + ["      }"]
    return []


# Jobs

def plans(corner, setup, cell):
    limits = thresholds(corner, setup, cell.name)
    found = [delay_plan(cell, corner, limits, setup, arc) for arc in delay_arcs(cell)]
    found += [constraint_plan(cell, corner, limits, setup, kind, level) for kind in CONSTRAINTS.get(cell.kind, ()) for level in (1, 0)]
    return found + [pins_plan(cell, corner, limits, setup)], limits


def finish(job, log, setup):
    """The results of one deck."""
    plan, folder, limits = job.plan, job.folder, job.limits
    if isinstance(plan, AnalogPlan):
        found = analog_results(plan, folder, log)
        return found, ", ".join(f"{pin} {capacitance / FF:.4g} fF at {volts:.3f} V" for pin, (volts, _, capacitance) in found.items())
    if plan.arc == "pins":
        found, least = pins_results(plan, folder, limits, log)
        return found, f"settled outputs {least * 1e3:.0f} mV or more beyond the thresholds"
    if plan.level is not None:
        q_levels = output_levels(job.corner, setup, job.cell.name, "Q")
        qn_levels = output_levels(job.corner, setup, job.cell.name, "QN")

        def judge(block, level):
            race = race_of(plan.cell, plan.arc, level)
            return judge_block(block, race, q_levels, qn_levels, plan.since, plan.stop - JUDGED_BEFORE_STOP)

        found = constraint_results(plan, folder, log, judge)
        return found, f"from {min(found.values()) * 1e12:.4g} to {max(found.values()) * 1e12:.4g} ps"
    found, least = delay_results(plan, folder, limits, log)
    return found, f"settled outputs {least * 1e3:.0f} mV or more beyond the thresholds"


def run_job(job, setup, netlists, ports, init):
    title = f"{job.cell.name} {job.arc} at {job.corner.name}, generated by {COMMAND}"
    text = (analog_deck if isinstance(job.plan, AnalogPlan) else deck_text)(job.plan, setup, netlists, ports, title)
    log, seconds = run_deck(job.folder, text, init)
    found, note = finish(job, log, setup)
    return found, seconds, note


def assemble(cell, corner, setup, found, area):
    """One cell's results at one corner, from its decks."""
    pins = found["pins"]
    results = {"area": area, "capacitance": pins["capacitance"], "leakage": leakage(pins["states"], f"{corner.name} {cell.name}")}
    results["arcs"] = {arc.name: found[arc.name] for arc in delay_arcs(cell)}
    results["constraints"] = {kind: found[f"{kind}_1"] | found[f"{kind}_0"] for kind in CONSTRAINTS.get(cell.kind, ())}
    results["start"] = setup.starts.get(cell.name, {})
    return results


def check_text(text, source):
    """Read the library back and check every table's size."""
    top = liberty.read(text, source)
    sizes = {"upclat_delay_5x5": (len(SLEWS), len(LOADS)), "upclat_energy_5x5": (len(SLEWS), len(LOADS)),
             "upclat_constraint_3x3": (3, 3), "upclat_pulse_3": (3,)}
    for cell in top.all("cell"):
        for pin in cell.all("pin"):
            for timing in pin.all("timing") + pin.all("internal_power"):
                for table in timing.groups:
                    if liberty.table_shape(table) != sizes[table.name]:
                        raise CharError(f"{source}: {cell.name} {pin.name} {table.kind} is not {sizes[table.name]}")
    return top


def two_core_estimate(seconds):
    """The time that two workers would take, given each deck's time, longest first."""
    workers = [0.0, 0.0]
    for value in sorted(seconds, reverse=True):
        workers[workers.index(min(workers))] += value
    return max(workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Characterise the CML cells in ngspice and write Liberty for each corner.")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration that states corners, fixture, bias and levels")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted netlists (signoff extract)")
    parser.add_argument("--lef", default=str(LEFS), help="folder of the cells' LEF, for the area")
    parser.add_argument("--cdl", default=str(CDLS), help="folder of the cells' CDL, for the directions of the analog cells' pins")
    parser.add_argument("--work", default=str(WORK), help="folder of the decks and their runs")
    parser.add_argument("--output", default=str(OUTPUT), help="folder of the libraries, one subfolder per corner")
    parser.add_argument("--corner", action="append", help="characterise only this corner (repeatable)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (default: one per core)")
    args = parser.parse_args(argv)
    try:
        began = time.monotonic()
        setup = read_setup(args.config)
        corners = [corner for corner in setup.corners if not args.corner or corner.name in args.corner]
        if args.corner and len(corners) != len(set(args.corner)):
            raise CharError(f"{args.config}: no corner {', '.join(sorted(set(args.corner) - {corner.name for corner in corners}))}")
        ports, areas = {}, {}
        for name, cell in CELLS.items():
            ports[name] = netlist_ports(Path(args.netlists, f"{name}.spice"), name)
            if sorted(ports[name]) != sorted(cell.ports):
                raise CharError(f"{args.netlists}/{name}.spice: ports {' '.join(ports[name])}, not {' '.join(cell.ports)}")
            areas[name] = lef_area(Path(args.lef, f"{name}.lef"), name)
        directions = {}
        for name, cell in ANALOG.items():
            ports[name] = netlist_ports(Path(args.netlists, f"{name}.spice"), name)
            cdl = Path(args.cdl, f"{name}.cdl")
            directions[name], named = pin_directions(cdl, name)
            for what, found in ((f"{args.netlists}/{name}.spice", ports[name]), (f"{cdl}, its *.PININFO,", named)):
                if sorted(found) != sorted(cell.ports):
                    raise CharError(f"{what} names the ports {' '.join(found)}, not {' '.join(cell.ports)}")
            held = [pin for pin, _ in cell.held if directions[name].get(pin) != "output"]
            if held:
                raise CharError(f"{cdl}: {' '.join(held)} of {name} is no output, so the characteriser can't hold it")
            areas[name] = lef_area(Path(args.lef, f"{name}.lef"), name)
        netlist_ports(Path(args.netlists, f"{FIXTURE_CELL}.spice"), FIXTURE_CELL)
        init = spice_init(Path(args.work, "spice"))
        jobs, limits = [], {}
        for corner in corners:
            for name, cell in CELLS.items():
                found, limits[corner.name, name] = plans(corner, setup, cell)
                jobs += [Job(corner, cell, plan.name, plan, Path(args.work, corner.name, name, plan.name), limits[corner.name, name]) for plan in found]
            for name, cell in ANALOG.items():
                plan = analog_plan(cell, corner, directions[name])
                jobs.append(Job(corner, cell, plan.arc, plan, Path(args.work, corner.name, name, plan.arc), None))
        jobs.sort(key=lambda job: -job.plan.runs)
        total = sum(job.plan.runs for job in jobs)
        print(f"upclat.char: {len(jobs)} decks, {total} runs, {args.jobs} at once, in {args.work}", flush=True)
        results, seconds, done = {}, {}, 0
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {pool.submit(run_job, job, setup, args.netlists, ports[job.cell.name], init): job for job in jobs}
            failures = []
            for future in concurrent.futures.as_completed(futures):
                job = futures[future]
                done += job.plan.runs
                try:
                    results[job.corner.name, job.cell.name, job.arc], seconds[job.folder], note = future.result()
                except CharError as error:
                    failures.append(str(error))
                    print(f"upclat.char: [{done}/{total}] {job.corner.name} {job.cell.name} {job.arc}: failed", flush=True)
                    continue
                print(f"upclat.char: [{done}/{total}] {job.corner.name} {job.cell.name} {job.arc}: "
                      f"{job.plan.runs} runs in {seconds[job.folder]:.1f} s, {note}", flush=True)
            if failures:
                raise CharError("\n".join(failures))
        for corner in corners:
            cells = {}
            for name in CELLS:
                found = {arc: value for (corner_name, cell_name, arc), value in results.items() if (corner_name, cell_name) == (corner.name, name)}
                cells[name] = assemble(CELLS[name], corner, setup, found, areas[name])
            for name in ANALOG:
                cells[name] = {"area": areas[name], "directions": directions[name], "inputs": results[corner.name, name, "pins"]}
            corner_limits = limits[corner.name, next(iter(CELLS))]
            if any(limits[corner.name, name] != corner_limits for name in CELLS):
                raise CharError(f"the cells' input levels differ at {corner.name}, and one library holds one set of thresholds")
            text = library_text(corner, corner_limits, cells)
            path = Path(args.output, corner.name, f"{LIBRARY}.lib")
            check_text(text, str(path))
            write_atomic(path, text)
            print(f"upclat.char: wrote {path}", flush=True)
        elapsed = time.monotonic() - began
        print(f"upclat.char: {elapsed:.0f} s in all; the decks took {sum(seconds.values()):.0f} s of ngspice, "
              f"about {two_core_estimate(seconds.values()):.0f} s on two cores", flush=True)
    except (CharError, liberty.LibertyError) as error:
        for line in str(error).splitlines():
            print(f"upclat.char: error: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
