# Cell datasheets

import argparse
import csv
import datetime
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
from liberty.parser import LibertyParser

from . import kit, svgplot
from . import rates as rate_rule
from .files import write_atomic
from .netlist import NetlistError, read_netlist

COMMAND = "python -m upclat.datasheet"
CONFIG = Path("signoff/upclat.toml")
PENDING = Path("signoff/pending")
FIGURES = Path("doc/cells/figures.csv")
PAGES = Path("doc/cells")
HEADER = ["figure", "corner", "value", "unit"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Committed figures move when they differ from a fresh run by more than 1 % of the committed value, or for a time
# in ps by more than 0.5 ps where that is looser
SHARE = 0.01
HALF_PS = 0.5

# Delays and energies beside the kit are read at one input transition and load, a point of UPCLAT's own tables
TRANSITION_PS = 100.0
LOAD_FF = 8.0

PLOT_CORNER = "typ_1p20V_25C"
PLOT_WIDTH = 760
PANEL_HEIGHT = 130


class DatasheetError(Exception):
    pass


# What each leaf is

@dataclass
class Trace:
    name: str
    column: str
    minus: str = ""


@dataclass
class Plot:
    bench: str
    file: str
    window_ns: tuple
    panels: list                  # (y label, [Trace])
    title: str
    awaiting: str = ""            # why the bench writes no waveform yet
    columns: tuple = ()           # the vectors in wrdata's order, for a file written without their names


@dataclass
class Leaf:
    name: str
    function: str
    benches: tuple = ()
    kit_cell: str = ""
    no_kit: str = ""
    arc: tuple = ()               # (input or "", output) of UPCLAT's cell, then of the kit's
    kit_arc: tuple = ()
    plot: Plot = None
    no_plot: str = ""
    no_bench: str = ""
    kit_bench: str = ""


GATE_PANELS = [("input (V)", [Trace("A − AN", "in_a"), Trace("B − BN", "in_b")]),
               ("output (V)", [Trace("Y − YN", "v(y)", "v(yn)")])]

LEAVES = {leaf.name: leaf for leaf in [
    Leaf("upclat_buf_1", "CML buffer. Y follows A, and YN is its inverse.", ("buf",),
         "sg13g2_buf_1", arc=("A", "Y"), kit_arc=("A", "X"),
         plot=Plot("buf", "buf_waves.txt", (0.9, 2.3), [("differential (V)", [Trace("A − AN", "input"), Trace("Y − YN", "output")])],
                   "input and output of the buffer under test, fan-out of two buffers",
                   columns=("input", "output"))),
    Leaf("upclat_rx_1", "CML receiver, the macros' input stage. Y follows A, and while A and AN stand at one level, at VDD "
         "or at the common mode, Y stays above YN.", ("rx",),
         "sg13g2_buf_1", arc=("A", "Y"), kit_arc=("A", "X"),
         plot=Plot("rx", "rx_idle_1.txt", (0.0, 44.0),
                   [("input (V)", [Trace("A − AN", "input"), Trace("common mode − VDD", "common")]),
                    ("output (V)", [Trace("Y − YN", "output")])],
                   "the input clock stopped high, then both inputs at VDD and at the common mode",
                   columns=("input", "output", "common"))),
    Leaf("upclat_latch_1", "CML D-latch, transparent while CK is high. Q follows D while CK is high and holds while it is low.",
         ("latch", "latch_offset"), "sg13g2_dlhq_1", arc=("CK", "Q"), kit_arc=("GATE", "Q"),
         plot=Plot("latch", "latch_waves.txt", (0.0, 11.0),
                   [("input (V)", [Trace("CK − CKN", "clock"), Trace("D − DN", "v(d)", "v(dn)")]),
                    ("output (V)", [Trace("Q − QN", "output")])],
                   "clock, data and output of the latch under test, fan-out of two buffers",
                   columns=("clock", "output", "v(d)", "v(dn)"))),
    Leaf("upclat_and2_1", "CML AND2, Y = A & B, with NAND2 on YN.", ("and2",), "sg13g2_and2_1", arc=("", "Y"), kit_arc=("", "X"),
         plot=Plot("and2", "and2_waves.txt", (0.0, 9.0), GATE_PANELS, "every input edge in every state of the other input")),
    Leaf("upclat_xor2_1", "CML XOR2, Y = A ^ B.", ("xor2",), "sg13g2_xor2_1", arc=("", "Y"), kit_arc=("", "X"),
         plot=Plot("xor2", "xor2_waves.txt", (0.0, 9.0), GATE_PANELS, "every input edge in every state of the other input")),
    Leaf("upclat_mux2_1", "CML MUX2, Y = S ? B : A.", ("mux2",), "sg13g2_mux2_1", arc=("", "Y"), kit_arc=("", "X"),
         plot=Plot("mux2", "mux2_waves.txt", (0.0, 25.0),
                   [("input (V)", [Trace("A − AN", "in_a"), Trace("B − BN", "in_b"), Trace("S − SN", "in_s")]),
                    ("output (V)", [Trace("Y − YN", "v(y)", "v(yn)")])],
                   "every input edge in every state of the other inputs")),
    Leaf("upclat_dff_1", "Master-slave D flip-flop. Q takes D at the rising edge of CK.", ("dff",), "sg13g2_dfrbp_1",
         arc=("CK", "Q"), kit_arc=("CLK", "Q"),
         plot=Plot("dff", "dff_hold_buffer.txt", (0.0, 16.0),
                   [("clock (V)", [Trace("CK − CKN", "clock")]), ("output (V)", [Trace("Q − QN", "output")])],
                   "a running clock, then the clock stopped high and low against opposing data")),
    Leaf("upclat_div2_1", "Divide-by-2: the flip-flop with QN fed back to D. It has no reset and powers up with Q low.",
         ("div2",), "sg13g2_dfrbp_1", arc=("CK", "Q"), kit_arc=("CLK", "Q"), kit_bench="kit_div2",
         plot=Plot("div2", "div2_chain_3000mhz_00.txt", (3.0, 5.0),
                   [("clock (V)", [Trace("CK − CKN", "clock")]),
                    ("output (V)", [Trace("Q − QN, first", "output"), Trace("Q − QN, second", "last")])],
                   "two dividers and a buffer in a chain, 3 GHz input, both started with Q low")),
    Leaf("upclat_tail_1", "Tail current cell: a 1:4 common-centroid NMOS mirror for a block with its own reference. "
         "OUT sinks four times the current into IIN.", ("tail",),
         no_kit="The kit's standard cells hold no current mirror, so none is a counterpart.",
         no_plot="The tail bench finds DC operating points, so it writes no waveform."),
    Leaf("upclat_bias_1", "Bias mirror. IREF sets the bias track VBN, which has 1.2 pF of MOS decoupling.", ("bias",),
         no_kit="The kit's standard cells hold no bias mirror, so none is a counterpart.",
         no_plot="The bias bench finds a DC operating point, so it writes no waveform."),
    Leaf("upclat_spacer_1", "One-site spacer that continues the rails, bands, rings and bias track.",
         no_kit="The kit's `sg13g2_fill_1` is one 0.48 um site as well, but of the kit's 3.78 um row, which has no guard "
                "rings or bias track, so it is no counterpart.",
         no_bench="The spacer holds no transistor, so no bench measures it."),
    Leaf("upclat_endcap_tie", "Left end of a row. It closes both rings and ties VSUB to VSS and VNW to VDD.",
         no_kit="The kit has no end cap cell, so there is no counterpart.",
         no_bench="The end cap holds only its ring taps, so no bench measures it."),
    Leaf("upclat_endcap", "Right end of a row. It closes both rings.",
         no_kit="The kit has no end cap cell, so there is no counterpart.",
         no_bench="The end cap holds only its ring taps, so no bench measures it."),
]}

PORT_USES = {
    "A": "data input, true half", "AN": "data input, inverted half",
    "B": "data input, true half", "BN": "data input, inverted half",
    "D": "data input, true half", "DN": "data input, inverted half",
    "S": "select, true half (B when S is high)", "SN": "select, inverted half",
    "CK": "clock, true half", "CKN": "clock, inverted half",
    "Y": "output, true half", "YN": "output, inverted half",
    "Q": "output, true half", "QN": "output, inverted half",
    "IIN": "reference current into the mirror", "OUT": "mirror output, four times IIN",
    "IREF": "50 uA reference current", "VBN": "bias track, drives every tail gate",
    "VDD": "supply", "VSS": "ground", "VNW": "outer guard ring (NWell band)",
    "VSUB": "inner guard ring (ptap band) and every NMOS body",
}

MACRO_FIGURE_NAMES = {
    "divides": "Divides, every output edge after its intended input edge", "max_rate_ghz": "Highest listed rate",
    "idle_edges": "Output edges without a clock", "swing_mv": "Output swing", "idd_ua": "Supply current",
    "latency_ps": "Latency, CK rising to OUT",
}

FIGURE_NAMES = {
    "swing_mv": "Output swing", "delay_ps": "Delay", "itail_ua": "Tail current", "clk_q_ps": "Clock to Q",
    "tail_node_mv": "Lowest tail node", "hold_mv": "Hold", "loop_gain": "Loop gain", "iout_ua": "Output current",
    "iout_low_ua": "Output current, OUT at 0.20 V", "ratio_error_pct": "Ratio error", "vbn_mv": "Bias track VBN",
    "divides": "Divides by four in a chain", "max_toggle_ghz": "Highest toggle rate", "hold_master_mv": "Master hold",
    "hold_slave_mv": "Slave hold", "self_osc_ghz": "Free-running rate", "idd_ua": "Supply current",
    "power_uw": "Power", "max_clock_ghz": "Highest clock rate", "offset_mv": "Input offset",
}

CONSTRAINTS = {"setup_rising": "Setup of {pin} before {clock} rises", "hold_rising": "Hold of {pin} after {clock} rises",
               "setup_falling": "Setup of {pin} before {clock} falls", "hold_falling": "Hold of {pin} after {clock} falls"}


# Configuration

@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    about: str = ""
    corners: list = None
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    libs: list = field(default_factory=list)


@dataclass
class Setup:
    path: Path
    name: str
    cells: list
    corners: list
    rows: dict

    def figures(self):
        found = {}
        for row in self.rows.values():
            found.setdefault(row.figure, []).append(row)
        return found

    def corner_names(self):
        return [corner.name for corner in self.corners]


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_setup(path=CONFIG):
    """Corners, rows and cells of the sign-off configuration and the files it includes."""
    path = Path(path)
    main = read_toml(path)

    # Fill the configuration's variables, with their default values, into the files it includes and its name
    def filled(text):
        for key, value in main.get("vars", {}).items():
            text = text.replace(f"${key}", str(value))
        return text

    included = main.get("include", [])
    parts = [(Path(filled(name)), read_toml(filled(name))) for name in ([included] if isinstance(included, str) else included)]
    parts.append((path, main))
    name = filled(main.get("name", path.stem))

    corners, rows = {}, {}
    for source, data in parts:
        for entry in data.get("corner", []):
            corner = corners.setdefault(entry["name"], Corner(entry["name"], "", 0.0))
            corner.process = entry.get("process", corner.process)
            corner.vdd = float(entry.get("vdd", corner.vdd))
            corner.libs += entry.get("lib", [])
        for entry in data.get("spec", []):
            if entry["name"] in rows:
                raise DatasheetError(f"{source}: row {entry['name']} is given twice")
            rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                                      bool(entry.get("stretch", False)), entry.get("about", ""), entry.get("corners"),
                                      int(entry.get("samples", 0)))
    cells = main.get("library", {}).get("cells", [])
    if not corners or not rows or not cells:
        raise DatasheetError(f"{path}: needs corners, [[spec]] rows and library cells")
    setup = Setup(path, name, cells, list(corners.values()), rows)
    for figure, found in setup.figures().items():
        if len({row.unit for row in found}) > 1:
            raise DatasheetError(f"{path}: the rows of {figure} give it different units")
    return setup


# Open items

def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def read_pending(path=PENDING):
    """{key: reason} of every row of the list of open items."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        reason = reason.strip(" \t\r|#")
        if len(key.split(":")) not in (2, 3) or not all(key.split(":")):
            raise DatasheetError(f"{path}: line {number}: {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path}: line {number}: {key} has no reason of three words or more")
        found[key] = reason
    return found


def pending_row(pending, setup, row):
    """The key and reason of the open item that covers a spec row, or None."""
    for key, reason in pending.items():
        name, check, item = (key.split(":", 2) + [""])[:3]
        if check == "spec" and (matches(name, setup.name) or name == setup.path.stem) and matches(item or "*", row):
            return key, reason
    return None


# Figures of a run

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def margin(value, rows):
    """How far a value lies inside the limits of its rows, the least over every bound; negative outside."""
    bounds = [value - row.low for row in rows if row.low is not None]
    bounds += [row.high - value for row in rows if row.high is not None]
    return min(bounds) if bounds else None


def worst(values, rows, what):
    """The value nearest to or farthest outside the rows' limits; equal values need no limit to choose by."""
    if len(set(values)) == 1:
        return values[0]
    if margin(values[0], rows) is None:
        raise DatasheetError(f"{what} has {len(values)} different values and no limit to choose the worst by")
    return min(values, key=lambda value: margin(value, rows))


def read_values(path, setup):
    """{(figure, corner): value} of a run's spec/values.csv, each the worst of the values of the figure's rows."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})") from None
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    corners, gathered = setup.corner_names(), {}
    for number_of_line, fields in enumerate(lines[1:], 2):
        where = f"{path}: line {number_of_line}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields where {len(VALUES_HEADER)} belong")
        name, corner, value, unit, netlist = fields
        row = setup.rows.get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name} is in no [[spec]] of {setup.path}")
        if corner not in corners:
            raise DatasheetError(f"{where}: {corner} is not a corner of {setup.path} ({', '.join(corners)})")
        if unit != row.unit:
            raise DatasheetError(f"{where}: row {name} is in {unit!r}, its [[spec]] in {row.unit!r}")
        if netlist != "layout":
            raise DatasheetError(f"{where}: row {name} was simulated on the {netlist} netlist, not the extracted layout")
        gathered.setdefault((row.figure, corner), []).append(number(value, where))
    rows = setup.figures()
    return {key: worst(values, rows[key[0]], f"{path}: {key[0]} at {key[1]}") for key, values in gathered.items()}


@dataclass
class Figures:
    values: dict
    commit: str
    date: str
    run: str
    path: Path = None


def figures_text(values, setup, commit, date, source):
    lines = [f"# Generated by `{COMMAND} figures` from {source}. Do not edit.",
             f"# run: signoff run {setup.path}",
             f"# commit: {commit}",
             f"# date: {date}",
             ",".join(HEADER)]
    rows = setup.figures()
    order = {corner: index for index, corner in enumerate(setup.corner_names())}
    for figure, corner in sorted(values, key=lambda key: (key[0], order[key[1]])):
        lines.append(f"{figure},{corner},{values[figure, corner]:.10g},{rows[figure][0].unit}")
    return "\n".join(lines) + "\n"


def check_run_stamp(commit, date):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise DatasheetError(f"commit {commit!r} is not an abbreviated or full hash")
    try:
        datetime.date.fromisoformat(date or "")
    except ValueError:
        raise DatasheetError(f"date {date!r} is not a date as YYYY-MM-DD") from None


def read_figures(path, setup):
    """The committed figures with the commit and date of their run. Anything unexpected in the file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})") from None
    lines = text.splitlines()
    stamp = {}
    for index, key in enumerate(("generated", "run", "commit", "date")):
        line = lines[index] if index < len(lines) else ""
        if key == "generated":
            if not line.startswith(f"# Generated by `{COMMAND} figures`"):
                raise DatasheetError(f"{path}: line 1 does not name its generator, {COMMAND} figures")
            continue
        if not line.startswith(f"# {key}: ") or not line[len(key) + 4:].strip():
            raise DatasheetError(f"{path}: line {index + 1} is not '# {key}: ...'")
        stamp[key] = line[len(key) + 4:].strip()
    try:
        check_run_stamp(stamp["commit"], stamp["date"])
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    table = list(csv.reader(io.StringIO("\n".join(lines[4:]))))
    if not table or table[0] != HEADER:
        raise DatasheetError(f"{path}: line 5 is not {','.join(HEADER)}")
    rows, corners, values = setup.figures(), setup.corner_names(), {}
    for index, fields in enumerate(table[1:], 6):
        where = f"{path}: line {index}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields where {len(HEADER)} belong")
        figure, corner, value, unit = fields
        if figure not in rows:
            raise DatasheetError(f"{where}: {figure} is the figure of no [[spec]] row of {setup.path}")
        if corner not in corners:
            raise DatasheetError(f"{where}: {corner} is not a corner of {setup.path} ({', '.join(corners)})")
        if unit != rows[figure][0].unit:
            raise DatasheetError(f"{where}: {figure} is in {unit!r}, its rows in {rows[figure][0].unit!r}")
        if (figure, corner) in values:
            raise DatasheetError(f"{where}: {figure} at {corner} is given twice")
        values[figure, corner] = number(value, where)
    return Figures(values, stamp["commit"], stamp["date"], stamp["run"], path)


# Comparison of a run with the committed figures

def allowed(old, unit):
    share = SHARE * abs(old)
    return max(share, HALF_PS) if unit == "ps" else share


def moved(old, new, unit):
    return abs(new - old) > allowed(old, unit) * (1 + 1e-9)


def compare(committed, fresh, setup):
    """Every figure that moved, or that one side has and the other lacks."""
    units = {figure: rows[0].unit for figure, rows in setup.figures().items()}
    problems = []
    for figure, corner in sorted(set(committed) | set(fresh)):
        unit = units[figure]
        shown = f"{figure} at {corner}"
        if (figure, corner) not in fresh:
            problems.append(f"{shown}: {committed[figure, corner]:g} {unit} is committed, and the run has no value")
        elif (figure, corner) not in committed:
            problems.append(f"{shown}: the run gives {fresh[figure, corner]:g} {unit}, and the committed figures have none")
        elif moved(committed[figure, corner], fresh[figure, corner], unit):
            old, new = committed[figure, corner], fresh[figure, corner]
            problems.append(f"{shown}: {new:g} {unit} in the run against {old:g} {unit} committed, "
                            f"more than {allowed(old, unit):.3g} {unit} apart")
    return problems


# Liberty

def plain(value):
    value = getattr(value, "value", value)
    return value.strip('"') if isinstance(value, str) else value


TIME_UNITS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1e3}
CAP_UNITS = {"ff": 1.0, "pf": 1e3}
POWER_UNITS = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3, "1w": 1.0}
TRANSITIONS = ("input_net_transition", "input_transition_time")
LOADS = ("total_output_net_capacitance",)


@dataclass
class Library:
    path: Path
    group: object
    time: float                   # ps per time unit
    cap: float                    # fF per capacitance unit
    leakage: float                # W per leakage unit
    templates: dict

    def cell(self, name):
        found = self.group.get_groups("cell", name)
        if len(found) != 1:
            raise DatasheetError(f"{self.path}: {len(found)} cells named {name}, not one")
        return found[0]

    def attribute(self, name):
        value = plain(self.group.get(name))
        if value is None:
            raise DatasheetError(f"{self.path}: no {name}")
        return value


def read_library(path, cells=None):
    """A Liberty file through liberty-parser, with its units; only the named cells are kept when given."""
    path = Path(path)
    print(f"datasheet: reading {path}", flush=True)
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        group = parser.parse_liberty(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})") from None
    except Exception as error:
        raise DatasheetError(f"{path}: liberty-parser cannot read it: {error}") from None
    try:
        time = TIME_UNITS[str(plain(group.get("time_unit"))).replace(" ", "").lower()]
        load = group.get_attributes("capacitive_load_unit")
        cap = float(load[0][0]) * CAP_UNITS[str(plain(load[0][1])).lower()]
        leakage = POWER_UNITS[str(plain(group.get("leakage_power_unit"))).replace(" ", "").lower()]
    except (KeyError, IndexError, TypeError, ValueError):
        raise DatasheetError(f"{path}: time_unit, capacitive_load_unit or leakage_power_unit is missing or unknown") from None
    if str(plain(group.get("voltage_unit", "1V"))).replace(" ", "") != "1V":
        raise DatasheetError(f"{path}: voltage_unit is not 1V, which the energies are read in")
    templates = {str(plain(template.args[0])): template for kind in ("lu_table_template", "power_lut_template")
                 for template in group.get_groups(kind)}
    return Library(path, group, time, cap, leakage, templates)


def table_axes(library, table):
    """(variables, indices, values) of a table, the indices from the table or else its template."""
    name = str(plain(table.args[0])) if table.args else ""
    template = library.templates.get(name)
    if template is None:
        raise DatasheetError(f"{library.path}: table {table.group_name} uses no known template ({name!r})")
    variables, indices = [], []
    try:
        for at in (1, 2):
            variable = plain(template.get(f"variable_{at}"))
            if variable is None:
                break
            variables.append(variable)
            source = table if f"index_{at}" in table else template
            indices.append([float(value) for value in source.get_array(f"index_{at}").flatten()])
        values = table.get_array("values")
    except (AttributeError, IndexError, KeyError, TypeError, ValueError):
        raise DatasheetError(f"{library.path}: table {table.group_name} ({name}) has an index or values that are no numbers") from None
    if values.size != math.prod(len(index) for index in indices):
        raise DatasheetError(f"{library.path}: table {table.group_name} has {values.size} values for its indices")
    return variables, indices, values.reshape([len(index) for index in indices])


def between(index, value, what):
    """The two neighbouring points of an index around a value and the share of the way from the first to the second."""
    if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
        raise DatasheetError(f"{what} lies outside the table ({index[0]:g} to {index[-1]:g})")
    if len(index) == 1:
        return 0, 0, 0.0
    high = next(at for at in range(1, len(index)) if value <= index[at] + 1e-12)
    low = high - 1
    return low, high, (value - index[low]) / (index[high] - index[low])


def table_at(library, table, transition_ps, load_ff):
    """A delay or energy table at an input transition and a load, between table points where it falls between them."""
    variables, indices, values = table_axes(library, table)
    if len(variables) != 2 or variables[0] not in TRANSITIONS or variables[1] not in LOADS:
        raise DatasheetError(f"{library.path}: table {table.group_name} is over {', '.join(variables)}, "
                             "not input transition and output load")
    row = between([value * library.time for value in indices[0]], transition_ps, f"{library.path}: {transition_ps:g} ps")
    column = between([value * library.cap for value in indices[1]], load_ff, f"{library.path}: {load_ff:g} fF")
    result = 0.0
    for r, r_share in ((row[0], 1 - row[2]), (row[1], row[2])):
        for c, c_share in ((column[0], 1 - column[2]), (column[1], column[2])):
            result += r_share * c_share * float(values[r][c])
    return result


def pin_of(library, cell, name):
    found = cell.get_groups("pin", name)
    if len(found) != 1:
        raise DatasheetError(f"{library.path}: cell {plain(cell.args[0])} has {len(found)} pins named {name}")
    return found[0]


def input_capacitances(library, cell):
    """{pin: capacitance in fF} of every input pin, the greatest of its capacitance attributes."""
    found = {}
    for pin in cell.get_groups("pin"):
        if plain(pin.get("direction")) != "input":
            continue
        numbers = [float(plain(pin.get(key))) for key in ("capacitance", "rise_capacitance", "fall_capacitance")
                   if pin.get(key) is not None]
        if not numbers:
            raise DatasheetError(f"{library.path}: input {plain(pin.args[0])} of {plain(cell.args[0])} has no capacitance")
        found[plain(pin.args[0])] = max(numbers) * library.cap
    return found


def greatest_input(capacitances, source=""):
    """(pin, capacitance) of the greatest input: of the source and its inverted half if one is named, else of every
    input but the bias track."""
    chosen = {pin: value for pin, value in capacitances.items()
              if (pin in (source, source + "N") if source else pin != "VBN")}
    if not chosen:
        raise DatasheetError(f"no input {source or 'but VBN'} has a capacitance")
    pin = max(chosen, key=lambda name: (chosen[name], name))
    return pin, chosen[pin]


DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")


def greatest_delay(library, cell, arc, point=(TRANSITION_PS, LOAD_FF)):
    """(delay in ps, input, edge) of the slowest timing group and edge from the input (any, if empty) to the output."""
    source, output = arc
    best = None
    for timing in pin_of(library, cell, output).get_groups("timing"):
        related = str(plain(timing.get("related_pin")))
        kind = plain(timing.get("timing_type")) or "combinational"
        if kind not in DELAY_TYPES or source and related != source:
            continue
        for edge in ("cell_rise", "cell_fall"):
            for table in timing.get_groups(edge):
                delay = table_at(library, table, *point) * library.time
                if best is None or delay > best[0]:
                    best = (delay, related, "rising" if edge == "cell_rise" else "falling")
    if best is None:
        raise DatasheetError(f"{library.path}: {plain(cell.args[0])} has no delay from {source or 'any input'} to {output}")
    return best


def greatest_energy(library, cell, arc, point=(TRANSITION_PS, LOAD_FF)):
    """The greatest internal energy in fJ of an output edge caused by the input (any, if empty), or None without one."""
    source, output = arc
    energies = []
    for power in pin_of(library, cell, output).get_groups("internal_power"):
        related = str(plain(power.get("related_pin")))
        if source and related != source:
            continue
        for edge in ("rise_power", "fall_power"):
            energies += [table_at(library, table, *point) * library.cap for table in power.get_groups(edge)]
    return max(energies) if energies else None


def greatest_constraint(library, table):
    """(value in ps, related transition, constrained transition) at the table's greatest entry."""
    variables, indices, values = table_axes(library, table)
    if len(variables) != 2:
        raise DatasheetError(f"{library.path}: constraint table {table.group_name} is not two-dimensional")
    best = None
    for row, first in enumerate(indices[0]):
        for column, second in enumerate(indices[1]):
            value = float(values[row][column]) * library.time
            if best is None or value > best[0]:
                points = dict(zip(variables, (first * library.time, second * library.time)))
                best = (value, points.get("related_pin_transition"), points.get("constrained_pin_transition"))
    return best


def constraints(library, cell):
    """{(pin, timing type, clock): greatest} of every setup and hold group of the cell."""
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = plain(timing.get("timing_type"))
            if kind not in CONSTRAINTS:
                continue
            tables = [greatest_constraint(library, table) for edge in ("rise_constraint", "fall_constraint")
                      for table in timing.get_groups(edge)]
            if tables:
                key = (plain(pin.args[0]), kind, str(plain(timing.get("related_pin"))))
                found[key] = max(tables + ([found[key]] if key in found else []), key=lambda entry: entry[0])
    return found


def static_power(library, cell):
    value = cell.get("cell_leakage_power")
    if value is None:
        raise DatasheetError(f"{library.path}: {plain(cell.args[0])} has no cell_leakage_power")
    return float(plain(value)) * library.leakage


THRESHOLDS = ("output_threshold_pct_rise", "output_threshold_pct_fall", "input_threshold_pct_rise", "input_threshold_pct_fall")


def threshold(library, corner, name):
    """A delay threshold as the library writes it; an output's also as its distance below the corner's VDD."""
    share = float(library.attribute(name))
    text = f"{decimal(share)} %"
    if name.startswith("output"):
        text += f" of VDD (VDD − {corner.vdd * (1 - share / 100):.3f} V)"
    return text


# Layout and schematic

def lef_size(path, macro):
    """(width, height) in um of a macro's outline, through KLayout's LEF reader."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such LEF file")
    options = kdb.LoadLayoutOptions()
    options.lefdef_config.produce_cell_outlines = True
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except Exception as error:
        raise DatasheetError(f"{path}: KLayout cannot read it as LEF ({str(error).strip()})") from None
    cell = layout.cell(macro)
    layer = layout.find_layer(kdb.LayerInfo(options.lefdef_config.cell_outline_layer))
    if cell is None or layer is None or cell.dbbox_per_layer(layer).empty():
        raise DatasheetError(f"{path}: no macro {macro} with an outline")
    box = cell.dbbox_per_layer(layer)
    return box.width(), box.height()


def ports(path):
    try:
        netlist = read_netlist(path)
    except (NetlistError, OSError) as error:
        raise DatasheetError(str(error)) from None
    missing = [port for port in netlist.ports if port not in netlist.pininfo]
    if missing:
        raise DatasheetError(f"{path}: *.PININFO gives no direction for {', '.join(missing)}")
    return [(port, netlist.pininfo[port]) for port in netlist.ports]


# Text

def decimal(value, digits=4):
    """A number with about the given significant digits, never in exponent form."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{places}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text.strip("-0.") == "" else text


def quantity(value, unit):
    return f"{decimal(value)} {unit}".strip()


def power_text(watts):
    for scale, prefix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(watts) >= scale:
            return f"{decimal(watts / scale, 3)} {prefix}W"
    return f"{decimal(watts / 1e-15, 3)} fW"


def limit_text(rows):
    bound = [row for row in rows if not row.stretch]
    goal = [row for row in rows if row.stretch and (row.low is not None or row.high is not None)]

    def words(row):
        parts = ([f"at least {row.low:g}"] if row.low is not None else []) + ([f"at most {row.high:g}"] if row.high is not None else [])
        return f"{', '.join(parts)} {row.unit}".strip() if parts else ""

    texts = [words(row) for row in bound if words(row)]
    texts += [f"goal {words(row)}" for row in goal]
    return "; ".join(texts) or "no limit"


def outside(value, row):
    return row.low is not None and value < row.low or row.high is not None and value > row.high


def expected(row, corner):
    if row.corners:
        return corner.name in row.corners or corner.process in row.corners
    if row.samples:
        return corner.process == "tt"
    return True


class Notes:
    def __init__(self):
        self.keys = []
        self.texts = []

    def mark(self, key, text):
        if key not in self.keys:
            self.keys.append(key)
            self.texts.append(text)
        return self.keys.index(key) + 1

    def lines(self):
        return [f"{at}. {text}" for at, text in enumerate(self.texts, 1)]


def figure_cell(setup, pending, figures, notes, figure, rows, corner):
    """The text of one figure at one corner: its value with any miss marked, or why there is none."""
    if (figure, corner.name) not in figures.values:
        if not any(expected(row, corner) for row in rows):
            return "not run at this corner"
        for row in rows:
            found = pending_row(pending, setup, row.name)
            if found:
                key, reason = found
                return f"not measured ({notes.mark(key, f'`{key}`: {reason}')})"
        raise DatasheetError(f"{figure} at {corner.name} is not in {figures.path}, and signoff/pending lists none of its rows "
                             f"({', '.join(row.name for row in rows)})")
    value = figures.values[figure, corner.name]
    text = quantity(value, rows[0].unit)
    for row in rows:
        if not outside(value, row):
            continue
        if row.stretch:
            text += ", misses its goal"
            continue
        found = pending_row(pending, setup, row.name)
        if not found:
            raise DatasheetError(f"{figure} at {corner.name} misses row {row.name} ({limit_text([row])}), "
                                 "and signoff/pending does not list the row")
        key, reason = found
        text += f", misses its limit ({notes.mark(key, f'`{key}`: {reason}')})"
    return text


def figure_name(figure):
    bench, name = figure.split(".", 1)
    if bench.startswith("clkdiv"):
        return MACRO_FIGURE_NAMES.get(name, name)
    return FIGURE_NAMES.get(name, name)


# How each bench lists the rates of its toggle and clock searches
RATE_FIGURES = (".max_toggle_ghz", ".max_clock_ghz")
RATE_NOTE = {
    "": "A toggle or clock rate is the highest rate of the bench's list, 0.25 GHz apart, at which that rate and every "
        "lower one pass; the search stops at the first rate that fails.",
    "upclat_div2_1": "The divider's toggle rate is the highest of the list 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7 "
                     "and 8 GHz at which that rate and every lower one divide.",
}


def measured_section(leaf, setup, pending, figures):
    rows = setup.figures()
    names = [figure for figure in rows if rows[figure][0].bench in leaf.benches]
    if not names:
        if not leaf.no_bench:
            raise DatasheetError(f"no [[spec]] row of {setup.path} names a figure of {', '.join(leaf.benches)}")
        return ["## Measured", "", leaf.no_bench, ""]
    notes = Notes()
    head = "| Figure | Conditions | " + " | ".join(setup.corner_names()) + " | Limit |"
    lines = ["## Measured", "",
             f"The figures come from `{figures.run}` of commit {figures.commit} on {figures.date}, on the extracted cells "
             "with VBN from `upclat_bias_1` fed with 50 uA. Each is the worst value of its rows at that corner.", "",
             head, "|" + "---|" * (len(setup.corners) + 3)]
    for figure in names:
        about = next((row.about for row in rows[figure] if row.about), f"the `{rows[figure][0].bench}` bench")
        cells = [figure_cell(setup, pending, figures, notes, figure, rows[figure], corner) for corner in setup.corners]
        lines.append(f"| {figure_name(figure)} (`{figure}`) | {about} | " + " | ".join(cells) + f" | {limit_text(rows[figure])} |")
    rates = [figure for figure in names if figure.endswith(RATE_FIGURES)]
    if rates:
        lines += ["", RATE_NOTE.get(leaf.name, RATE_NOTE[""])]
    if notes.texts:
        lines += ["", "Open items from `signoff/pending`:", "", *notes.lines()]
    return lines + [""]


@dataclass
class Sources:
    setup: Setup
    pending: dict
    figures: Figures
    libraries: dict               # corner: Library
    kit_libraries: dict           # corner: Library
    kit_lef: Path
    lef: Path = Path("lef")
    cdl: Path = Path("cdl")
    assets: Path = PAGES


def in_library(library, name):
    return len(library.group.get_groups("cell", name)) == 1


def liberty_section(leaf, sources):
    corners = sources.setup.corners
    libraries = sources.libraries
    if not all(in_library(libraries[corner.name], leaf.name) for corner in corners):
        return []
    cell = libraries[corners[0].name].cell(leaf.name)
    if not any(pin.get_groups("timing") for pin in cell.get_groups("pin")):
        return []
    lines = ["## Liberty", "",
             "The input capacitances in the port table and the figures here come from the committed Liberty, whose "
             "delays are timed between these thresholds.", "",
             "| Attribute | " + " | ".join(corner.name for corner in corners) + " |", "|" + "---|" * (len(corners) + 1)]
    lines += [f"| `{name}` | " + " | ".join(threshold(libraries[corner.name], corner, name) for corner in corners) + " |"
              for name in THRESHOLDS]
    lines.append("")
    found = {corner.name: constraints(libraries[corner.name], libraries[corner.name].cell(leaf.name)) for corner in corners}
    keys = sorted({key for table in found.values() for key in table}, key=lambda key: (key[0], not key[1].startswith("setup"), key[1]))
    if keys:
        lines += ["| Constraint, greatest over the table | " + " | ".join(corner.name for corner in corners) + " |",
                  "|" + "---|" * (len(corners) + 1)]
        for pin, kind, clock in keys:
            texts = []
            for corner in corners:
                entry = found[corner.name].get((pin, kind, clock))
                if entry is None:
                    raise DatasheetError(f"{libraries[corner.name].path}: {leaf.name} has no {kind} of {pin} to {clock}")
                value, related, constrained = entry
                texts.append(f"{decimal(value)} ps ({clock} {related:g} ps, {pin} {constrained:g} ps)")
            lines.append(f"| {CONSTRAINTS[kind].format(pin=pin, clock=clock)} | " + " | ".join(texts) + " |")
        lines.append("")
    return lines


def kit_section(leaf, sources):
    if not leaf.kit_cell:
        return ["## Beside the kit", "", leaf.no_kit, ""]
    corners = sources.setup.corners
    own_width, own_height = lef_size(sources.lef / f"{leaf.name}.lef", leaf.name)
    kit_width, kit_height = lef_size(sources.kit_lef, leaf.kit_cell)
    rows = [("Area, from the LEF", f"{decimal(own_width * own_height, 5)} um²", f"{decimal(kit_width * kit_height, 5)} um²")]
    for corner in corners:
        own, other = sources.libraries[corner.name], sources.kit_libraries[corner.name]
        own_cell, kit_cell = own.cell(leaf.name), other.cell(leaf.kit_cell)
        pins = [greatest_input(input_capacitances(library, cell), arc[0])
                for library, cell, arc in ((own, own_cell, leaf.arc), (other, kit_cell, leaf.kit_arc))]
        rows.append((f"Input capacitance, {corner.name}", *(f"{decimal(value, 3)} fF ({pin})" for pin, value in pins)))
        delays = [greatest_delay(own, own_cell, leaf.arc), greatest_delay(other, kit_cell, leaf.kit_arc)]
        rows.append((f"Slowest delay, {corner.name}",
                     *(f"{decimal(delay, 3)} ps ({pin} to {arc[1]}, {arc[1]} {edge})"
                       for arc, (delay, pin, edge) in zip((leaf.arc, leaf.kit_arc), delays))))
        rows.append((f"Static power, {corner.name}", power_text(static_power(own, own_cell)), power_text(static_power(other, kit_cell))))
        energies = [greatest_energy(own, own_cell, leaf.arc), greatest_energy(other, kit_cell, leaf.kit_arc)]
        rows.append((f"Greatest internal energy of an output edge, {corner.name}",
                     *(f"{decimal(energy, 3)} fJ" if energy is not None else "not in its Liberty" for energy in energies)))
    source, kit_source = leaf.arc[0], leaf.kit_arc[0]
    arcs = f", from {source} of `{leaf.name}` and {kit_source} of `{leaf.kit_cell}`" if source else ""
    inputs = f"{source} and {source}N against {kit_source}" if source else "every input but VBN"
    lines = ["## Beside the kit", "",
             f"The nearest cell of the kit is `{leaf.kit_cell}`, read from the kit's LEF and from its Liberty at the same "
             f"corner. Delays and energies are read at an input transition of {TRANSITION_PS:g} ps and a load of "
             f"{LOAD_FF:g} fF, between table points where the point is not one of them, and each library times its edges "
             "by its own thresholds (the kit's at 50 % of VDD). The slowest delay is the greatest over every arc to the "
             f"output and both edges{arcs}. The input capacitance is the greatest of {inputs}. UPCLAT's Liberty gives a "
             "CML cell's standing current as its static power and counts only the energy beyond it as internal energy, "
             "which can make that negative.", "",
             f"| | `{leaf.name}` | `{leaf.kit_cell}` |", "|---|---|---|"]
    lines += [f"| {name} | {own} | {other} |" for name, own, other in rows]
    if leaf.kit_bench:
        lines += ["", f"The `{leaf.kit_bench}` bench runs `{leaf.kit_cell}` as a divide-by-2 in the same run, with QN fed "
                  "back to D, so its figures stand beside the divider's own.", "",
                  "| Figure | Corner | `" + leaf.name + "` | `" + leaf.kit_cell + "` |", "|---|---|---|---|"]
        notes, table = Notes(), sources.setup.figures()
        for name in ("max_toggle_ghz", "power_uw"):
            own_figure, kit_figure = f"{leaf.benches[0]}.{name}", f"{leaf.kit_bench}.{name}"
            for corner in corners:
                texts = [figure_cell(sources.setup, sources.pending, sources.figures, notes, figure, table[figure], corner)
                         for figure in (own_figure, kit_figure)]
                lines.append(f"| {figure_name(own_figure)} | {corner.name} | " + " | ".join(texts) + " |")
        if notes.texts:
            lines += ["", *notes.lines()]
    return lines + [""]


def port_section(leaf, sources):
    listed = ports(sources.cdl / f"{leaf.name}.cdl")
    corners = sources.setup.corners
    libraries = [sources.libraries[corner.name] for corner in corners]
    if all(in_library(library, leaf.name) for library in libraries):
        capacitances = [input_capacitances(library, library.cell(leaf.name)) for library in libraries]
        head = "| Port | Direction | Use | " + " | ".join(f"Capacitance, {corner.name}" for corner in corners) + " |"
        lines = [head, "|" + "---|" * (3 + len(corners))]
        for port, direction in listed:
            values = [f"{decimal(found[port], 3)} fF" if port in found else "not an input in Liberty" for found in capacitances]
            if direction == "inout" and port in ("VDD", "VSS", "VNW", "VSUB"):
                values = ["supply pin" for _ in values]
            lines.append(f"| {port} | {direction} | {PORT_USES.get(port, '')} | " + " | ".join(values) + " |")
    else:
        lines = ["| Port | Direction | Use |", "|---|---|---|"]
        lines += [f"| {port} | {direction} | {PORT_USES.get(port, '')} |" for port, direction in listed]
        lines += ["", "The cell has no Liberty view: it holds no logic or input that a block would time."]
    return ["## Ports", "", *lines, ""]


def page(leaf, sources):
    """The Markdown datasheet of one leaf."""
    width, height = lef_size(sources.lef / f"{leaf.name}.lef", leaf.name)
    picture = sources.assets / f"{leaf.name}.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no picture of {leaf.name}; make pictures draws it")
    inputs = [str(sources.figures.path), *(str(lib) for corner in sources.setup.corners for lib in corner.libs),
              str(sources.lef / f"{leaf.name}.lef"), str(sources.cdl / f"{leaf.name}.cdl"), "signoff/pending"]
    lines = [f"<!-- Generated by `{COMMAND} pages` from {', '.join(inputs)} and the kit's LEF and Liberty. Do not edit. -->",
             f"# {leaf.name}", "",
             f"{leaf.function} The cell is {decimal(width, 4)} um wide and {decimal(height, 4)} um high "
             f"({decimal(width * height, 5)} um²).", "",
             f"![Layout of {leaf.name}]({leaf.name}.png)", "",
             f"Layout of `{leaf.name}` in the kit's layer colours, drawn from `build/gds/{leaf.name}.gds` by "
             "`layout/picture.lym` (`make pictures`).", ""]
    lines += port_section(leaf, sources)
    lines += measured_section(leaf, sources.setup, sources.pending, sources.figures)
    lines += liberty_section(leaf, sources)
    lines += kit_section(leaf, sources)
    lines += ["## Waveform", ""]
    if leaf.plot and not leaf.plot.awaiting:
        plot = sources.assets / f"{leaf.name}.svg"
        if not plot.is_file():
            raise DatasheetError(f"{plot}: no waveform plot of {leaf.name}; make plots draws it from a signoff run")
        lines += [f"![Waveforms of the {leaf.plot.bench} bench]({leaf.name}.svg)", "",
                  f"The `{leaf.plot.bench}` bench at {PLOT_CORNER}: {leaf.plot.title}. `{COMMAND} plots` draws it from the "
                  f"bench's `{leaf.plot.file}`, and the picture's header names the run.", ""]
    elif leaf.plot:
        lines += [f"No waveform is plotted yet, because {leaf.plot.awaiting}.", ""]
    else:
        lines += [leaf.no_plot or "No bench measures the cell, so there is no waveform.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def index(setup, sources):
    lines = [f"<!-- Generated by `{COMMAND} pages` from {sources.figures.path}, the committed Liberty, LEF and CDL, and "
             "signoff/pending. Do not edit. -->",
             "# Cell datasheets", "",
             f"Each leaf of UPCLAT has a page with its ports, the figures of `{sources.figures.run}` of commit "
             f"{sources.figures.commit} on {sources.figures.date}, its Liberty and the nearest cell of the kit. "
             "`make` writes the pages from the committed figures, and `make test` compares those figures with its own run.", "",
             "| Cell | Function | Size |", "|---|---|---|"]
    for name in setup.cells:
        width, height = lef_size(sources.lef / f"{name}.lef", name)
        lines.append(f"| [`{name}`]({name}.md) | {LEAVES[name].function} | {decimal(width, 4)} by {decimal(height, 4)} um |")
    return "\n".join(lines) + "\n"


def kit_liberty(corner):
    return kit.folder("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{corner}.lib")


def load_sources(setup, pending, figures, lef=Path("lef"), cdl=Path("cdl"), assets=PAGES, kit_lef=None, kit_libs=None):
    unknown = [name for name in setup.cells if name not in LEAVES]
    if unknown:
        raise DatasheetError(f"{', '.join(unknown)} of {setup.path} has no entry in {COMMAND}'s list of leaves")
    libraries = {}
    for corner in setup.corners:
        if len(corner.libs) != 1:
            raise DatasheetError(f"{setup.path}: corner {corner.name} names {len(corner.libs)} Liberty files, not one")
        libraries[corner.name] = read_library(corner.libs[0])
    wanted = sorted({LEAVES[name].kit_cell for name in setup.cells if LEAVES[name].kit_cell})
    kit_libraries = {corner.name: read_library((kit_libs or kit_liberty)(corner.name), wanted) for corner in setup.corners}
    return Sources(setup, pending, figures, libraries, kit_libraries,
                   Path(kit_lef or kit.folder("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")),
                   Path(lef), Path(cdl), Path(assets))


def write_pages(sources, out):
    out = Path(out)
    texts = {f"{name}.md": page(LEAVES[name], sources) for name in sources.setup.cells}
    texts["README.md"] = index(sources.setup, sources)
    for name, text in texts.items():
        write_atomic(out / name, text)
        print(f"datasheet: wrote {out / name}", flush=True)


# The clock-divider macros

MACROS = {
    "upclat_clkdiv2": (2, 1),
    "upclat_clkdiv4": (4, 2),
    "upclat_clkdiv8": (8, 3),
}
MACRO_CLOCK = ("CML clock from 1 GHz to the stated rate, each pin between VDD − 0.37 V and VDD, with 30 ps edges or, at "
               "the stated rate, a sine of that swing. A clearly smaller swing fails to divide at the stated rate. A slow "
               "sine fails to divide, because the first divider toggles several times on each slow crossing.")
MACRO_LOAD = "drives two `upclat_buf_1` inputs placed beside the macro, the load of its figures"
MACRO_PORT_USES = {
    "CK": f"input clock, true half. {MACRO_CLOCK}", "CKN": f"input clock, inverted half. {MACRO_CLOCK}",
    "OUT": f"divided clock, retimed to CK, true half; {MACRO_LOAD}",
    "OUTN": f"divided clock, inverted half; {MACRO_LOAD}",
    "IREF": "50 uA reference current, which the figures need. A lower current takes the swing under its floor at the "
            "slow corner, and further down stops division at the stated rate.",
    "VDD": "supply, the Metal4 straps", "VSS": "ground, the Metal4 straps",
}
# Words under a macro's port table, for the macro whose output swing has the least margin
MACRO_PORT_NOTES = {"upclat_clkdiv2": "Added wiring on OUT and OUTN takes the swing under 300 mV at the stated rate."}
MACRO_PLOT_FILE = "{macro}_run_1000mhz_0.txt"
MACRO_PLOT_WINDOW_NS = {"upclat_clkdiv2": (0.0, 12.0), "upclat_clkdiv4": (0.0, 20.0), "upclat_clkdiv8": (0.0, 30.0)}
RATES = Path("macro/rates.csv")


def macro_leaf(name):
    """A macro as the pages and plots see it: its bench, and a plot of its 1 GHz run from start state 0."""
    if name not in MACROS:
        raise DatasheetError(f"{name} is no clock-divider macro of {COMMAND}")
    bench = name.removeprefix("upclat_")
    plot = Plot(bench, MACRO_PLOT_FILE.format(macro=bench), MACRO_PLOT_WINDOW_NS[name],
                [("input (V)", [Trace("CK − CKN", "clock")]), ("output (V)", [Trace("OUT − OUTN", "output")])],
                f"the input clock at 1 GHz and the output of {name} from start state 0",
                columns=("clock", "output", "v(out)", "v(outn)", "supply"))
    return Leaf(name, f"Divides a CML clock by {MACROS[name][0]} and retimes it to the input clock.", (bench,), plot=plot)


def subckt_ports(path, name):
    """[(port, direction)] of a subcircuit of a CDL file, from its .subckt line and *.PININFO."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})") from None
    at = next((index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name.lower()} ")), None)
    if at is None or at + 1 >= len(lines) or not lines[at + 1].startswith("*.PININFO"):
        raise DatasheetError(f"{path}: no .subckt {name} with a *.PININFO line after it")
    words = lines[at].split()[2:]
    directions = dict(word.split(":", 1) for word in lines[at + 1].split()[1:] if ":" in word)
    kinds = {"I": "input", "O": "output", "B": "inout"}
    if missing := [port for port in words if directions.get(port) not in kinds]:
        raise DatasheetError(f"{path}: *.PININFO of {name} gives no direction for {', '.join(missing)}")
    return [(port, kinds[directions[port]]) for port in words]


def read_rates(path=RATES):
    """{(macro, corner): (stated rate in GHz, the term that limits it)} from the rate rule's table."""
    try:
        return rate_rule.read_table(path)
    except rate_rule.RateError as error:
        raise DatasheetError(str(error)) from None


def macro_page(leaf, setup, pending, figures, leaf_figures, rates, lef=Path("lef"), cdl=Path("cdl"), assets=PAGES):
    """The Markdown datasheet of one clock-divider macro."""
    ratio, slices = MACROS[leaf.name]
    width, height = lef_size(Path(lef) / f"{leaf.name}.lef", leaf.name)
    for asset in (f"{leaf.name}.png", f"{leaf.name}.svg"):
        if not (Path(assets) / asset).is_file():
            raise DatasheetError(f"{Path(assets) / asset}: missing; make pictures and make plots draw it")
    inputs = [str(figures.path), str(leaf_figures.path), str(RATES), str(Path(lef) / f"{leaf.name}.lef"),
              str(Path(cdl) / f"{leaf.name}.cdl"), "signoff/pending"]
    lines = [f"<!-- Generated by `{COMMAND} pages` from {', '.join(inputs)}. Do not edit. -->", f"# {leaf.name}", "",
             f"{leaf.function} The macro is one row of leaves, abutted by `macro/tiler.py` from `macro/slices.yaml`: "
             f"`upclat_endcap_tie`, the bias slice, the input slice, {slices} divider slice{'s' if slices > 1 else ''}, "
             f"the retiming slice and `upclat_endcap`. It is {decimal(width, 5)} um wide and {decimal(height, 4)} um high "
             f"({decimal(width * height, 5)} um²). OUT is the inverse of the last divider's output, retimed on the rising "
             "edge of CK, and the macro has no reset, so it starts in either phase.", "",
             f"![Layout of {leaf.name}]({leaf.name}.png)", "",
             f"Layout of `{leaf.name}` in the kit's layer colours, drawn from `build/gds/{leaf.name}.gds` by "
             "`layout/picture.lym` (`make pictures`).", "",
             "## Ports", "", "| Port | Direction | Use |", "|---|---|---|"]
    lines += [f"| {port} | {direction} | {MACRO_PORT_USES.get(port, '')} |"
              for port, direction in subckt_ports(Path(cdl) / f"{leaf.name}.cdl", leaf.name)]
    if leaf.name in MACRO_PORT_NOTES:
        lines += ["", MACRO_PORT_NOTES[leaf.name]]
    lines += ["", "## Stated rate", "",
              "The stated rate is the least of the rate that the retimer's setup allows, the divider's and the receiver's "
              "toggle rates and the flip-flop's clock rate, less 10 %, from the committed Liberty and leaf figures "
              f"(`python -m upclat.rates`, `{RATES}`). The bench runs 1 GHz, the stated rate and 0.25 GHz above it.", "",
              "| Corner | Stated rate | Limited by |", "|---|---|---|"]
    for corner in setup.corners:
        if (leaf.name, corner.name) not in rates:
            raise DatasheetError(f"{RATES}: no stated rate of {leaf.name} at {corner.name}")
        rate, limit = rates[leaf.name, corner.name]
        lines.append(f"| {corner.name} | {decimal(rate, 3)} GHz | {limit} |")
    lines += [""]
    lines += measured_section(leaf, setup, pending, figures)

    # The kit's flip-flop as a divide-by-2, from the leaves' run
    lines += ["## Beside the kit", "",
              f"The kit's nearest circuit is its `sg13g2_dfrbp_1` with QN fed back to D, a divide-by-2 (the `kit_div2` bench "
              f"of the leaves' run of commit {leaf_figures.commit}), against the macro's highest listed rate and supply.", "",
              "| Corner | Macro's highest listed rate | Kit flip-flop's highest toggle rate | Macro's supply power | "
              "Kit flip-flop's power at 1 GHz |", "|---|---|---|---|---|"]
    for corner in setup.corners:
        texts = []
        for values, figure, scale, unit in ((figures, f"{leaf.plot.bench}.max_rate_ghz", 1.0, "GHz"),
                                            (leaf_figures, "kit_div2.max_toggle_ghz", 1.0, "GHz"),
                                            (figures, f"{leaf.plot.bench}.idd_ua", corner.vdd * 1e-3, "mW"),
                                            (leaf_figures, "kit_div2.power_uw", 1.0, "uW")):
            value = values.values.get((figure, corner.name))
            texts.append("not measured" if value is None else f"{decimal(value * scale, 4)} {unit}")
        lines.append(f"| {corner.name} | " + " | ".join(texts) + " |")
    lines += ["", "## Waveform", "", f"![Waveforms of the {leaf.plot.bench} bench]({leaf.name}.svg)", "",
              f"The `{leaf.plot.bench}` bench at {PLOT_CORNER}: {leaf.plot.title}. `{COMMAND} plots` draws it from the "
              f"bench's `{leaf.plot.file}`, and the picture's header names the run.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write_macro_pages(setup, pending, figures, leaf_figures, rates, out, lef=Path("lef"), cdl=Path("cdl"), assets=PAGES):
    out = Path(out)
    texts = {f"{name}.md": macro_page(macro_leaf(name), setup, pending, figures, leaf_figures, rates, lef, cdl, assets)
             for name in setup.cells}
    for name, text in texts.items():
        write_atomic(out / name, text)
        print(f"datasheet: wrote {out / name}", flush=True)


def missing_pages(setup, folder):
    return [name for name in setup.cells if not (Path(folder) / f"{name}.md").is_file()]


# Waveform plots

def read_waves(path, names):
    """{name: values} of time and the named columns of a wrdata file, with or without its header and shared scale."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read it ({error.__class__.__name__})") from None
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header, lines = lines[0], lines[1:]
    rows = []
    for at, words in enumerate(lines, 2 if header else 1):
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DatasheetError(f"{path}: line {at} is not a row of numbers") from None
        if len(rows[-1]) != len(rows[0]) or not all(map(math.isfinite, rows[-1])):
            raise DatasheetError(f"{path}: line {at} has {len(rows[-1])} numbers where {len(rows[0])} belong, or one is not finite")
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} time points")
    columns = [list(column) for column in zip(*rows)]

    # Without a shared scale every vector comes with a time column of its own
    if header:
        if header.count("time") > 1:
            header, columns = [header[0]] + header[1::2], [columns[0]] + columns[1::2]
        if len(header) != len(columns):
            raise DatasheetError(f"{path}: {len(header)} names over {len(columns)} columns")
        table = dict(zip(header, columns))
    elif len(columns) == len(names) + 1:
        table = dict(zip(["time", *names], columns))
    elif len(columns) == 2 * len(names):
        table = dict(zip(["time", *names], [columns[0]] + columns[1::2]))
    else:
        raise DatasheetError(f"{path}: {len(columns)} columns without a header, for {', '.join(names)}")
    missing = [name for name in ["time", *names] if name not in table]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{path}: time does not increase")
    return table


def step(span, ticks=8):
    """A round tick step that gives at most about the given number of ticks over the span."""
    for decade in (1e-3, 1e-2, 1e-1, 1, 10, 100):
        for base in (1, 2, 5):
            if span / (base * decade) <= ticks:
                return base * decade
    return span


def ticks(low, high, size):
    """Every multiple of the step from low to high, each written with the places that the step needs."""
    places = max(0, -math.floor(math.log10(size) + 1e-9))
    found, at = [], math.ceil(low / size - 1e-9)
    while at * size <= high + 1e-9:
        value = at * size
        found.append((value, f"{0.0 if abs(value) < size / 2 else value:.{places}f}"))
        at += 1
    return found


def thin(points, panel):
    """Keep the first, lowest, highest and last sample of each pixel column, which the eye can't tell from all."""
    kept, column = [], []

    def flush():
        if column:
            chosen = {0, len(column) - 1, min(range(len(column)), key=lambda at: column[at][1]),
                      max(range(len(column)), key=lambda at: column[at][1])}
            kept.extend(column[at] for at in sorted(chosen))

    last = None
    for point in points:
        pixel = math.floor(panel.x(point[0]))
        if pixel != last:
            flush()
            column, last = [], pixel
        column.append(point)
    flush()
    return kept


def wave_plot(leaf, table, run):
    plot = leaf.plot
    start, end = plot.window_ns
    times = [value * 1e9 for value in table["time"]]
    chosen = [at for at, moment in enumerate(times) if start <= moment <= end]
    if len(chosen) < 2:
        raise DatasheetError(f"{plot.file}: fewer than two time points between {start:g} and {end:g} ns")
    left, right, top, gap, bottom = 60, 130, 20, 30, 60
    width = PLOT_WIDTH - left - right
    panels = []
    for number_of_panel, (label, traces) in enumerate(plot.panels):
        series = []
        for trace in traces:
            values = [table[trace.column][at] - (table[trace.minus][at] if trace.minus else 0.0) for at in chosen]
            series.append((trace.name, [(times[at], value) for at, value in zip(chosen, values)]))
        low = min(value for _, points in series for _, value in points)
        high = max(value for _, points in series for _, value in points)
        size = step(max(high - low, 0.1), 5)
        low, high = math.floor(low / size) * size, math.ceil(high / size) * size
        last = number_of_panel == len(plot.panels) - 1
        panel = svgplot.Panel(left, top + number_of_panel * (PANEL_HEIGHT + gap), width, PANEL_HEIGHT, (start, end), (low, high),
                              ticks(start, end, step(end - start)) if last else [], ticks(low, high, size),
                              "time (ns)" if last else "", label, guides=[svgplot.Guide("y", 0.0)] if low < 0 < high else [])
        panel.lines = [svgplot.Line(name, thin(points, panel), markers=False) for name, points in series]
        panels.append(panel)
    height = top + len(panels) * PANEL_HEIGHT + (len(panels) - 1) * gap + bottom
    caption = f"{leaf.name}, {plot.bench} bench at {PLOT_CORNER}: {plot.title}"
    return svgplot.chart(panels, PLOT_WIDTH, height, f"{COMMAND} plots", caption, run)


def write_plots(setup, folder, commit, date, out, corner=PLOT_CORNER):
    check_run_stamp(commit, date)
    folder, out = Path(folder), Path(out)
    for name in setup.cells:
        leaf = macro_leaf(name) if name in MACROS else LEAVES[name]
        if not leaf.plot:
            continue
        if leaf.plot.awaiting:
            print(f"datasheet: no plot of {name}, because {leaf.plot.awaiting}", flush=True)
            continue
        source = folder / "spec" / leaf.plot.bench / corner / leaf.plot.file
        columns = leaf.plot.columns or sorted({name for _, traces in leaf.plot.panels for trace in traces
                                               for name in (trace.column, trace.minus) if name})
        table = read_waves(source, list(columns))
        run = f"signoff run {setup.path} of commit {commit} on {date}, {source}"
        write_atomic(out / f"{name}.svg", wave_plot(leaf, table, run))
        print(f"datasheet: wrote {out / f'{name}.svg'} from {source}", flush=True)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write and check the cell datasheets.")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration (default: %(default)s)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="list of open items (default: %(default)s)")
    parser.add_argument("--figures", type=Path, default=FIGURES, help="committed figures (default: %(default)s)")
    steps = parser.add_subparsers(dest="step", required=True)

    figures = steps.add_parser("figures", help="copy the figures of a signoff run into the committed figures file")
    figures.add_argument("--from-run", type=Path, required=True, metavar="VALUES", help="the run's spec/values.csv")
    figures.add_argument("--commit", required=True, help="hash of the commit that the run was made from")
    figures.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")

    pages = steps.add_parser("pages", help="write every leaf's page and the index from the committed figures")
    pages.add_argument("--out", type=Path, required=True, help="folder of the pages")
    pages.add_argument("--assets", type=Path, default=PAGES, help="folder of the pictures and plots (default: %(default)s)")
    pages.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the cells' LEF (default: %(default)s)")
    pages.add_argument("--cdl", type=Path, default=Path("cdl"), help="folder of the cells' CDL (default: %(default)s)")
    pages.add_argument("--rates", type=Path, default=RATES, help="the macros' stated rates (default: %(default)s)")
    pages.add_argument("--leaf-config", type=Path, default=CONFIG,
                       help="the leaves' configuration, for a macro page's kit comparison (default: %(default)s)")
    pages.add_argument("--leaf-figures", type=Path, default=FIGURES,
                       help="the leaves' committed figures, for a macro page's kit comparison (default: %(default)s)")

    check = steps.add_parser("check", help="compare a run's figures with the committed ones and look for every page")
    check.add_argument("--run", type=Path, required=True, metavar="VALUES", help="the run's spec/values.csv")
    check.add_argument("--pages", type=Path, default=PAGES, help="folder of the committed pages (default: %(default)s)")

    plots = steps.add_parser("plots", help="draw each leaf's waveform plot from the benches of a signoff run")
    plots.add_argument("--run", type=Path, required=True, metavar="FOLDER", help="the run's folder, such as build/signoff/upclat")
    plots.add_argument("--commit", required=True, help="hash of the commit that the run was made from")
    plots.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    plots.add_argument("--out", type=Path, default=PAGES, help="folder of the plots (default: %(default)s)")
    options = parser.parse_args(argv)

    try:
        setup = read_setup(options.config)
        if options.step == "figures":
            check_run_stamp(options.commit, options.date)
            values = read_values(options.from_run, setup)
            write_atomic(options.figures, figures_text(values, setup, options.commit, options.date, options.from_run))
            print(f"datasheet: {len(values)} figures of {options.from_run} written to {options.figures}")
        elif options.step == "pages" and all(name in MACROS for name in setup.cells):
            write_macro_pages(setup, read_pending(options.pending), read_figures(options.figures, setup),
                              read_figures(options.leaf_figures, read_setup(options.leaf_config)), read_rates(options.rates),
                              options.out, options.lef, options.cdl, options.assets)
        elif options.step == "pages":
            sources = load_sources(setup, read_pending(options.pending), read_figures(options.figures, setup),
                                   options.lef, options.cdl, options.assets)
            write_pages(sources, options.out)
        elif options.step == "check":
            committed = read_figures(options.figures, setup)
            fresh = read_values(options.run, setup)
            problems = compare(committed.values, fresh, setup)
            problems += [f"{name} has no page {options.pages / (name + '.md')}" for name in missing_pages(setup, options.pages)]
            for problem in problems:
                print(f"datasheet: {problem}", file=sys.stderr)
            if problems:
                print(f"datasheet: FAIL, {len(problems)} problems; after a change that moves a figure, copy the run's figures "
                      f"with {COMMAND} figures and rebuild the pages", file=sys.stderr)
                return 1
            print(f"datasheet: the {len(fresh)} figures of {options.run} agree with {options.figures}, "
                  f"and each of the {len(setup.cells)} leaves has its page")
        else:
            write_plots(setup, options.run, options.commit, options.date, options.out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
