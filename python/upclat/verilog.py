# Verilog models from Liberty

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .files import write_atomic
from .liberty import IDENTIFIER, Group, LibertyError, names_in, parse_function, read

COMMAND = "python -m upclat.verilog"
DEFAULT_LOAD = "upclat_buf_1/A"
DEFAULT_FANOUT = 2

TIME_PREFIXES = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}

SLEW_AXES = {"input_net_transition": "input slew", "related_pin_transition": "related pin slew",
             "constrained_pin_transition": "constrained pin slew"}
LOAD_AXIS = "total_output_net_capacitance"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
DELAY_TYPES = {"combinational": "", "combinational_rise": "", "combinational_fall": "",
               "rising_edge": "posedge", "falling_edge": "negedge"}
CHECK_TYPES = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
               "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}
POLARITIES = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}


# Liberty file

def read_liberty(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise LibertyError(f"{path}, line {line}: the file is not UTF-8 text") from None
    return read(text, path)


# Boolean functions

def substitute(tree, values):
    if tree[0] == "name":
        return values.get(tree[1], tree)
    if tree[0] == "const":
        return tree
    return (tree[0], *(substitute(part, values) for part in tree[1:]))


def verilog_expression(tree, outer=True):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + verilog_expression(tree[1], False)
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    # Write a chain of one operator, which the parser nests to the left, without brackets, as a condition of a side state
    text = f"{verilog_expression(tree[1], tree[1][0] == kind)} {operator} {verilog_expression(tree[2], False)}"
    return text if outer else f"({text})"


# Units and tables

def time_scale(library, path):
    """Nanoseconds per Liberty time unit."""
    found = library.attribute("time_unit")
    if found is None:
        raise LibertyError(f"{path}, line {library.line}: the library has no time_unit")
    match = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns|us)\s*", str(found.value))
    if not match:
        raise LibertyError(f'{path}, line {found.line}: time_unit "{found.value}" is none of 1, 10 or 100 ps, ns or us')
    return int(match[1]) * TIME_PREFIXES[match[2]]


def capacitance_scale(library, path):
    """Farads per Liberty capacitance unit."""
    found = library.attribute("capacitive_load_unit")
    if found is None:
        raise LibertyError(f"{path}, line {library.line}: the library has no capacitive_load_unit")
    args = found.value if isinstance(found.value, list) else []
    if len(args) != 2 or args[1].lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path}, line {found.line}: capacitive_load_unit must be (number, ff|pf|nf)")
    try:
        count = float(args[0])
    except ValueError:
        raise LibertyError(f"{path}, line {found.line}: capacitive_load_unit must be (number, ff|pf|nf)") from None
    return count * CAPACITANCE_UNITS[args[1].lower()]


def numbers(text, where, what):
    found = []
    for word in re.split(r"[\s,]+", text.strip()):
        if not word:
            continue
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {what} holds {word!r}, which is not a number")
        found.append(value)
    return found


def listed(attribute, path):
    """The numbers of a complex attribute such as index_1 ("1, 2, 4")."""
    where = f"{path}, line {attribute.line}"
    if not isinstance(attribute.value, list):
        raise LibertyError(f'{where}: {attribute.name} must be written {attribute.name} ("...")')
    return numbers(" ".join(attribute.value), where, attribute.name)


@dataclass
class Template:
    name: str
    variables: list
    indexes: dict


@dataclass
class Table:
    kind: str
    axes: list          # [(variable, index values)]
    values: list        # one row per index_1 entry, or one row
    line: int

    def value(self, point):
        row = self.values[point[0]] if len(self.axes) == 2 else self.values[0]
        return row[point[-1]] if self.axes else row[0]


def read_templates(library, path):
    found = {}
    for group in library.groups:
        if group.kind not in ("lu_table_template", "power_lut_template"):
            continue
        variables = [str(group.get(f"variable_{number}")).strip() for number in (1, 2, 3)
                     if group.get(f"variable_{number}") is not None]
        indexes = {number: listed(group.attribute(f"index_{number}"), path) for number in (1, 2, 3)
                   if group.attribute(f"index_{number}") is not None}
        found[group.name] = Template(group.name, variables, indexes)
    return found


def read_table(group, templates, path):
    where = f"{path}, line {group.line}"
    name = group.name
    if name == "scalar":
        template = Template("scalar", [], {})
    elif name in templates:
        template = templates[name]
    else:
        raise LibertyError(f"{where}: {group.kind} uses the template {name!r}, which the library does not define")
    if len(template.variables) > 2:
        raise LibertyError(f"{where}: {group.kind} has three indexes, which are not read")
    axes = []
    for number, variable in enumerate(template.variables, 1):
        index = group.attribute(f"index_{number}")
        values = listed(index, path) if index else template.indexes.get(number)
        if not values:
            raise LibertyError(f"{where}: {group.kind} has no index_{number} for {variable}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise LibertyError(f"{where}: index_{number} of {group.kind} does not increase")
        axes.append((variable, values))
    found = group.attribute("values")
    if found is None:
        raise LibertyError(f"{where}: {group.kind} has no values")
    listed(found, path)
    rows = [numbers(row, f"{path}, line {found.line}", "values") for row in found.value]
    sizes = [len(values) for _, values in axes]
    if len(axes) == 2:
        shape_ok = len(rows) == sizes[0] and all(len(row) == sizes[1] for row in rows)
        wanted = f"{sizes[0]} rows of {sizes[1]}"
    else:
        rows = [[value for row in rows for value in row]]
        shape_ok = len(rows[0]) == (sizes[0] if axes else 1)
        wanted = f"{sizes[0] if axes else 1} values"
    if not shape_ok:
        given = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{path}, line {found.line}: {group.kind} holds rows of {given} values, and its index needs {wanted}")
    return Table(group.kind, axes, rows, group.line)


def middle(index):
    return (len(index) - 1) // 2


def nearest(index, target):
    """The index entry nearest the target; of two as near, the smaller."""
    return min(range(len(index)), key=lambda at: (abs(index[at] - target), at))


# Cells

@dataclass
class Pin:
    name: str
    direction: str
    group: Group


@dataclass
class State:
    kind: str
    names: list
    clock: tuple
    data: tuple
    line: int


class Options:
    """Units, templates and the delays' reference load of a library, each read when a model first needs it."""

    def __init__(self, library, path, load, fanout):
        self.library = library
        self.path = path
        self.load_pin = load
        self.fanout = fanout
        self.load_text = f"{fanout} x {load}"

    @cached_property
    def time_scale(self):
        return time_scale(self.library, self.path)

    @cached_property
    def capacitance_scale(self):
        return capacitance_scale(self.library, self.path)

    @cached_property
    def templates(self):
        return read_templates(self.library, self.path)

    @cached_property
    def load(self):
        return load_capacitance(self.library, self.path, self.load_pin, self.fanout)


def number_text(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


class Cell:
    def __init__(self, group, path, options):
        self.group = group
        self.name = group.name
        self.path = path
        self.options = options
        if not IDENTIFIER.fullmatch(self.name):
            self.fail(group.line, f"cell name {self.name!r} is no Verilog identifier")
        for kind in ("bus", "bundle", "statetable", "ff_bank", "latch_bank"):
            if group.children(kind):
                self.fail(group.children(kind)[0].line, f"cell {self.name} has a {kind} group, which is not modelled")
        self.pins = self.read_pins()
        self.pairs = self.read_pairs()
        self.states = [self.read_state(state) for state in group.groups if state.kind in ("ff", "latch")]
        made = {f"{true}_differs" for true, _ in self.pairs.values()} | {"START"}
        made |= {f"{state.names[0]}_{part}" for state in self.states for part in ("enable", "data", "clock", "level", "balanced")}
        if clash := sorted(made & ({*self.pins} | {name for state in self.states for name in state.names})):
            self.fail(group.line, f"{self.name} has a pin or state named {clash[0]}, a name that the model needs for itself")
        self.functions = self.read_functions()

    def fail(self, line, problem):
        raise LibertyError(f"{self.path}, line {line}: {problem}")

    def read_pins(self):
        pins = {}
        for group in self.group.children("pin"):
            if len(group.names) != 1 or not IDENTIFIER.fullmatch(group.name):
                self.fail(group.line, f"pin ({', '.join(group.names)}) of {self.name} is no single Verilog identifier")
            direction = group.get("direction")
            if direction not in ("input", "output", "inout"):
                self.fail(group.line, f"pin {group.name} of {self.name} has direction {direction!r}, not input, output or inout")
            if group.get("three_state"):
                self.fail(group.line, f"pin {group.name} of {self.name} is a three-state output, which is not modelled")
            if group.name in pins:
                self.fail(group.line, f"pin {group.name} of {self.name} is declared twice")
            pins[group.name] = Pin(group.name, direction, group)
        return pins

    def read_pairs(self):
        """{pin: (true half, inverted half)} for every differential input."""
        pairs = {}
        for pin in self.pins.values():
            if pin.direction != "input" or pin.name in pairs:
                continue
            other = pin.group.get("complementary_pin")
            if other is not None:
                if other not in self.pins or self.pins[other].direction != "input":
                    self.fail(pin.group.attribute("complementary_pin").line,
                              f"complementary_pin of {pin.name} names {other}, which is no input of {self.name}")
            elif (pin.name + "N") in self.pins and self.pins[pin.name + "N"].direction == "input":
                other = pin.name + "N"
            if other:
                pairs[pin.name] = pairs[other] = (pin.name, other)
        return pairs

    def expression(self, group, name, allowed):
        found = group.attribute(name)
        if found is None:
            self.fail(group.line, f"{group.kind} of {self.name} has no {name}")
        where = f"{self.path}, line {found.line}"
        tree = parse_function(str(found.value), where)
        if unknown := sorted(names_in(tree) - set(allowed)):
            raise LibertyError(f'{where}: {name} "{found.value}" of {self.name} names {", ".join(unknown)}, '
                               f"which is no input or state of the cell")
        return tree

    def read_state(self, group):
        names = [name for name in group.names if name]
        if not 1 <= len(names) <= 2 or not all(IDENTIFIER.fullmatch(name) for name in names):
            self.fail(group.line, f"{group.kind} of {self.name} needs one or two state names")
        if clash := [name for name in names if name in self.pins]:
            self.fail(group.line, f"state {clash[0]} of {self.name} has the name of a pin")
        for key in ("clear", "preset", "clocked_on_also"):
            if group.attribute(key) is not None:
                self.fail(group.attribute(key).line, f"{group.kind} of {self.name} has {key}, which is not modelled")
        inputs = [pin.name for pin in self.pins.values() if pin.direction != "output"]
        clock, data = ("clocked_on", "next_state") if group.kind == "ff" else ("enable", "data_in")
        return State(group.kind, names, self.expression(group, clock, inputs),
                     self.expression(group, data, inputs + names), group.line)

    def read_functions(self):
        """{output: its function over inputs and states}, with outputs named in a function put in."""
        states = [name for state in self.states for name in state.names]
        inputs = [pin.name for pin in self.pins.values() if pin.direction != "output"]
        outputs = [pin.name for pin in self.pins.values() if pin.direction != "input"]
        raw = {pin.name: self.expression(pin.group, "function", inputs + states + outputs)
               for pin in self.pins.values() if pin.direction != "input" and pin.group.attribute("function") is not None}
        done = {}

        def resolve(name, chain):
            if name in done:
                return done[name]
            if name in chain:
                self.fail(self.pins[name].group.line, f"the functions of {self.name} refer to each other: {' -> '.join(chain + [name])}")
            if name not in raw:
                self.fail(self.pins[name].group.line, f"a function of {self.name} names the output {name}, which has no function")
            inner = {other: resolve(other, chain + [name]) for other in names_in(raw[name]) if other in outputs and other not in inputs}
            done[name] = substitute(raw[name], inner)
            return done[name]

        return {name: resolve(name, []) for name in raw}

    # Verilog text

    def differs(self, names):
        pairs = sorted({self.pairs[name] for name in names if name in self.pairs})
        return [f"{true}_differs" for true, _ in pairs]

    def guarded(self, tree):
        checks = self.differs(names_in(tree))
        text = verilog_expression(tree)
        return f"{' && '.join(checks)} ? {text} : 1'bx" if checks else text

    def needs_start(self, state):
        return bool(names_in(state.data) & set(state.names))

    def ports(self):
        lines, order = [], [pin.name for pin in self.pins.values()]
        for direction in ("input", "output", "inout"):
            names = [name for name in order if self.pins[name].direction == direction]
            if names:
                lines.append(f"  {direction} {', '.join(names)};")
        return order, lines

    def body(self):
        lines = []
        used = {name for tree in self.functions.values() for name in names_in(tree)}
        pairs = sorted({self.pairs[name] for name in used if name in self.pairs})
        if pairs:
            lines.append("  // A pair whose halves do not differ sits at mid-swing, so what it drives is unknown")
            lines += [f"  wire {true}_differs = ({true} ^ {inverted}) === 1'b1;" for true, inverted in pairs]
            lines.append("")
        for state in self.states:
            lines += self.state_lines(state) + [""]
        for pin in self.pins.values():
            if pin.name in self.functions:
                lines.append(f"  assign {pin.name} = {self.guarded(self.functions[pin.name])};")
            elif pin.direction == "output":
                lines.append(f"  // {pin.name} has no logic function")
        while lines and not lines[-1]:
            lines.pop()
        return lines

    def sampled(self, tree):
        """The expression with its pairs checked in place, for procedural code that must not see net glitches."""
        pairs = sorted({self.pairs[name] for name in names_in(tree) if name in self.pairs})
        text = verilog_expression(tree)
        checks = " && ".join(f"({true} ^ {inverted}) === 1'b1" for true, inverted in pairs)
        return f"{checks} ? {text} : 1'bx" if checks else text

    def sensitivity(self, *trees):
        names = set().union(*(names_in(tree) for tree in trees))
        pins = {pin for name in names if name in self.pins for pin in self.pairs.get(name, (name,))}
        return " or ".join(name for name in self.pins if name in pins)

    def state_lines(self, state):
        held, *inverse = state.names
        lines = []
        if self.needs_start(state):
            lines += ["  // START is the state at power-up (0 or 1), since no input sets it",
                      f"  reg {held} = START;",
                      "  initial",
                      "    if (START !== 0 && START !== 1)",
                      '      $fatal(1, "%m: START must be 0 or 1, not %0d", START);']
        else:
            lines.append(f"  reg {held};")
        if inverse:
            lines.append(f"  wire {inverse[0]} = ~{held};")
        if state.kind == "latch":
            lines += [f"  reg {held}_enable, {held}_data;",
                      "",
                      "  // Transparent while enabled; with the enable pair at balance only a state that the data agrees with is kept",
                      f"  always @({self.sensitivity(state.clock, state.data)}) begin",
                      f"    {held}_enable = {self.sampled(state.clock)};",
                      f"    {held}_data = {self.sampled(state.data)};",
                      f"    if ({held}_enable === 1'b1)",
                      f"      {held} <= {held}_data;",
                      f"    else if ({held}_enable !== 1'b0 && {held}_data !== {held})",
                      f"      {held} <= 1'bx;",
                      "  end"]
            return lines
        lines += [f"  reg {held}_clock;",
                  f"  reg {held}_level = 1'bx;",
                  f"  reg {held}_balanced = 1'b0;",
                  "",
                  "  // Take the clock's level at power-up once time 0 has settled, since a clock set where it is declared",
                  "  // makes no event, and the first edge would otherwise count as one from an unknown level",
                  f"  initial #0 {held}_level = {self.sampled(state.clock)};",
                  "",
                  "  // Sample on a rising clock edge, which may pass through balance; a clock that returns through",
                  "  // balance to the level it left leaves the state unknown",
                  f"  always @({self.sensitivity(state.clock)}) begin",
                  f"    {held}_clock = {self.sampled(state.clock)};",
                  f"    if ({held}_clock === 1'bx)",
                  f"      {held}_balanced = {held}_level !== 1'bx;",
                  "    else begin",
                  f"      if ({held}_level === 1'b0 && {held}_clock === 1'b1)",
                  f"        {held} <= {self.sampled(state.data)};",
                  f"      else if ({held}_balanced && {held}_level === {held}_clock)",
                  f"        {held} <= 1'bx;",
                  f"      {held}_level = {held}_clock;",
                  f"      {held}_balanced = 1'b0;",
                  "    end",
                  "  end"]
        return lines

    # Timing

    def timing_groups(self):
        for pin in self.pins.values():
            for group in pin.group.children("timing"):
                kind = group.get("timing_type", "combinational")
                related = str(group.get("related_pin", "")).split()
                if not related:
                    self.fail(group.line, f"a timing group of {self.name}/{pin.name} has no related_pin")
                for name in related:
                    if name not in self.pins:
                        self.fail(group.attribute("related_pin").line, f"related_pin {name} of {self.name}/{pin.name} is no pin of the cell")
                tables = {table.kind: read_table(table, self.options.templates, self.path)
                          for table in group.groups if table.kind in TABLES}
                yield pin, group, kind, related, tables

    def point(self, table):
        """The index entry that a model takes, and its description."""
        point, words = [], []
        for variable, index in table.axes:
            if variable in SLEW_AXES:
                at = middle(index)
                words.append(f"{SLEW_AXES[variable]} {number_text(index[at] * self.options.time_scale)} ns (the middle entry)")
            elif variable == LOAD_AXIS:
                at = nearest(index, self.options.load)
                farads = index[at] * self.options.capacitance_scale
                target = self.options.load * self.options.capacitance_scale
                words.append(f"load {number_text(farads * 1e15)} fF (the entry nearest {self.options.load_text}, "
                             f"{number_text(target * 1e15)} fF)")
            else:
                self.fail(table.line, f"{table.kind} of {self.name} has the index {variable}, which is not read")
            point.append(at)
        return point, "at " + " and ".join(words) if words else "from the scalar table"

    def delay(self, table):
        point, words = self.point(table)
        return table.value(point) * self.options.time_scale, words

    def condition(self, group):
        """The Verilog condition of an arc's when, or ''."""
        found = group.attribute("when")
        if found is None:
            return ""
        where = f"{self.path}, line {found.line}"
        tree = parse_function(str(found.value), where)
        inputs = {pin.name for pin in self.pins.values() if pin.direction != "output"}
        if unknown := sorted(names_in(tree) - inputs):
            raise LibertyError(f'{where}: when "{found.value}" of {self.name} names {", ".join(unknown)}, which is no input of the cell')
        return verilog_expression(tree)

    def polarity(self, group, entry, source, target, condition):
        """Give a path the polarity of its timing group's sense; the groups of one path must agree."""
        found = group.attribute("timing_sense")
        if found is None:
            return
        if str(found.value) not in POLARITIES:
            self.fail(found.line, f"timing_sense {found.value} of {self.name}/{target} is none of {', '.join(POLARITIES)}")
        polarity = POLARITIES[str(found.value)]
        if entry.setdefault("polarity", polarity) != polarity:
            when = f" when {condition}" if condition else ""
            self.fail(found.line, f"the arcs from {source} to {target}{when} in {self.name} differ in timing_sense")

    def specify(self):
        delays, checks, widths = {}, {}, {}
        for pin, group, kind, related, tables in self.timing_groups():
            condition = self.condition(group)
            if kind in DELAY_TYPES:
                if pin.direction == "input":
                    self.fail(group.line, f"{kind} arc to the input {self.name}/{pin.name}")
                for source in related:
                    if self.pins[source].direction == "output":
                        self.fail(group.line, f"the arc from the output {source} to {pin.name} of {self.name} is not modelled")
                    entry = delays.setdefault((condition, DELAY_TYPES[kind], source, pin.name), {})
                    if not DELAY_TYPES[kind]:
                        self.polarity(group, entry, source, pin.name, condition)
                    for table, transition in (("cell_rise", "rise"), ("cell_fall", "fall")):
                        if table not in tables:
                            continue
                        if transition in entry:
                            when = f" when {condition}" if condition else ""
                            self.fail(group.line, f"a second {transition} delay from {source} to {pin.name}{when} in {self.name}")
                        entry[transition] = self.delay(tables[table])
            elif kind in CHECK_TYPES or kind == "min_pulse_width":
                if condition:
                    self.fail(group.line, f"the {kind} check of {self.name}/{pin.name} has a when, which is not modelled")
                for source in related if kind != "min_pulse_width" else [pin.name]:
                    for data_edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                        if table not in tables:
                            continue
                        if kind == "min_pulse_width":
                            key, entry = (data_edge, pin.name), widths
                        else:
                            check, edge = CHECK_TYPES[kind]
                            key, entry = check, checks.setdefault((edge, source, data_edge, pin.name), {})
                        if key in entry:
                            self.fail(group.line, f"a second {kind} {table} of {self.name}/{pin.name}")
                        entry[key] = self.delay(tables[table])
            else:
                self.fail(group.line, f"timing_type {kind} of {self.name}/{pin.name} is not modelled")

        # A differential output switches where its two halves cross, so both halves take the mean of their delays;
        # halves timed apart would stand at one level in between, which a CML input reads as no value
        joined = False
        for (condition, edge, source, target), entry in delays.items():
            inverted = delays.get((condition, edge, source, target + "N"))
            if inverted is None or self.pins[target + "N"].direction != "output":
                continue
            for mine, theirs in (("rise", "fall"), ("fall", "rise")):
                if mine in entry and theirs in inverted:
                    mean = (entry[mine][0] + inverted[theirs][0]) / 2
                    entry[mine] = (mean, entry[mine][1])
                    inverted[theirs] = (mean, inverted[theirs][1])
                    joined = True

        paths = []
        for (condition, edge, source, target), entry in delays.items():
            found = [entry[transition] for transition in ("rise", "fall") if transition in entry]
            if not found:
                continue
            if edge:
                state = next((state for state in self.states
                              if names_in(self.functions.get(target, ("const", 0))) & set(state.names)), None)
                data = verilog_expression(state.data) if state else source
                path = f"({edge} {source} => ({target} : {data}))"
            else:
                path = f"({source} {entry.get('polarity', '')}=> {target})"
            prefix = f"if ({condition}) " if condition else ""
            values = ", ".join(number_text(value) for value, _ in found)
            paths.append((f"{prefix}{path} = ({values});", "; ".join(dict.fromkeys(words for _, words in found))))
        for pin in self.pins.values():
            for edge, key in (("posedge", "min_pulse_width_high"), ("negedge", "min_pulse_width_low")):
                found = pin.group.attribute(key)
                if found is None or (edge, pin.name) in widths:
                    continue
                value = numbers(str(found.value), f"{self.path}, line {found.line}", key)
                if len(value) != 1:
                    self.fail(found.line, f"{key} of {self.name}/{pin.name} must be one number")
                widths[edge, pin.name] = (value[0] * self.options.time_scale, "from the pin's min_pulse_width attributes")
        widths = [(f"$width({edge} {name}, {number_text(value)});", words) for (edge, name), (value, words) in widths.items()]
        holds = []
        for (edge, clock, data_edge, data), entry in checks.items():
            setup, hold = entry.get("setup", (0.0, "")), entry.get("hold", (0.0, ""))
            words = "; ".join(dict.fromkeys(words for _, words in (setup, hold) if words))
            holds.append((f"$setuphold({edge} {clock}, {data_edge} {data}, {number_text(setup[0])}, {number_text(hold[0])});", words))
        if not (paths or holds or widths):
            return []
        lines = ["", "  specify"]
        if joined:
            lines.append("    // Both halves of a differential output switch together, at the mean of their own delays")
        for title, entries in (("Delays", paths), ("Setup and hold", holds), ("Pulse widths", widths)):
            if not entries:
                continue
            points = set(words for _, words in entries)
            if len(points) == 1:
                lines.append(f"    // {title} {points.pop()}")
                lines += [f"    {text}" for text, _ in entries]
            else:
                lines += [f"    {text}  // {words}" for text, words in entries]
        lines.append("  endspecify")
        return lines

    def verilog(self, source):
        order, ports = self.ports()
        start = any(self.needs_start(state) for state in self.states)
        lines = [f"// {self.name} behavioural model",
                 f"// Generated by `{COMMAND}` from {source}. Do not edit.",
                 "`timescale 1ns/10ps",
                 "`celldefine",
                 f"module {self.name} ({', '.join(order)});"]
        if start:
            lines.append("  parameter START = 0;")
        lines += ports
        body = self.body()
        if body:
            lines += [""] + body
        lines += self.specify()
        lines += ["endmodule", "`endcelldefine", ""]
        return "\n".join(lines)


# Library

def load_capacitance(library, path, load, fanout):
    """The load of the delay tables' reference point, in Liberty units."""
    cell_name, _, pin_name = load.partition("/")
    cell = next((group for group in library.children("cell") if group.name == cell_name), None)
    if cell is None:
        raise LibertyError(f"{path}: the load cell {cell_name} is not in the library; name another with --load CELL/PIN")
    pin = next((group for group in cell.children("pin") if group.name == pin_name), None)
    if pin is None:
        raise LibertyError(f"{path}, line {cell.line}: {cell_name} has no pin {pin_name!r}; name another with --load CELL/PIN")
    values = []
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        found = pin.attribute(key)
        if found is not None:
            value = numbers(str(found.value), f"{path}, line {found.line}", key)
            if len(value) != 1:
                raise LibertyError(f"{path}, line {found.line}: {key} of {cell_name}/{pin_name} must be one number")
            values.append((key, value[0]))
    if not values:
        raise LibertyError(f"{path}, line {pin.line}: {cell_name}/{pin_name} has no capacitance")
    # Take the stated capacitance, else the greater of the edges
    single = dict(values).get("capacitance")
    return fanout * (single if single is not None else max(value for _, value in values))


def source_name(path):
    """The Liberty's path as given where it lies below the working folder, else its file name."""
    path = Path(path)
    try:
        relative = Path(os.path.relpath(path.resolve(), Path.cwd().resolve()))
    except ValueError:
        return path.name
    return relative.as_posix() if not relative.as_posix().startswith("..") else path.name


def models(liberty, names=None, load=DEFAULT_LOAD, fanout=DEFAULT_FANOUT):
    """{cell: Verilog text} for the named cells of a Liberty file, or for all of them."""
    library = read_liberty(liberty)
    cells = library.children("cell")
    if not cells:
        raise LibertyError(f"{liberty}, line {library.line}: the library holds no cell")
    known = [cell.name for cell in cells]
    if twice := sorted({name for name in known if known.count(name) > 1}):
        raise LibertyError(f"{liberty}: the library holds {', '.join(twice)} twice")
    if names:
        if missing := [name for name in names if name not in known]:
            raise LibertyError(f"{liberty}: the library has no cell {', '.join(missing)}")
        cells = [cell for cell in cells if cell.name in names]
    options = Options(library, liberty, load, fanout)
    source = source_name(liberty)
    return {cell.name: Cell(cell, liberty, options).verilog(source) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Write a behavioural Verilog model, with specify delays, for every cell of a Liberty file.",
    )
    parser.add_argument("liberty", metavar="LIBERTY", help="Liberty file, normally the typical corner's")
    parser.add_argument("outdir", metavar="OUTDIR", help="folder for the CELL.v files")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="only these cells")
    parser.add_argument("--load", default=DEFAULT_LOAD, metavar="CELL/PIN",
                        help="input whose capacitance sets the delays' load (default: %(default)s)")
    parser.add_argument("--fanout", type=int, default=DEFAULT_FANOUT, help="how many such inputs (default: %(default)s)")
    args = parser.parse_args(argv)
    if args.fanout < 1:
        parser.error("--fanout must be 1 or more")

    try:
        texts = models(args.liberty, args.cells, args.load, args.fanout)
        for name, text in texts.items():
            path = Path(args.outdir) / f"{name}.v"
            write_atomic(path, text)
            print(f"upclat.verilog: {name} written to {path}")
    except LibertyError as error:
        print(f"upclat.verilog: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"upclat.verilog: error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
