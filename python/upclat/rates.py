# Stated input rates of the clock-divider macros

import argparse
import csv
import io
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from .files import write_atomic

COMMAND = "python -m upclat.rates"
CONFIG = Path("signoff/upclat.toml")
FIGURES = Path("doc/cells/figures.csv")
SLICES = Path("macro/slices.yaml")
OUTPUT = Path("macro/rates.csv")
MACRO_LIMITS = Path("signoff/upclat_macro.limits.toml")

# Reading points of the Liberty tables
# A table transition is read on the output scale and stands for an input ramp VDD/0.37 times slower, so the
# transition at an input is its driver's tabled output transition times 0.37/VDD. The sources' 30 ps edges are
# 15 ps on the input scale, under the tables' least point, so the receiver is read at that point.
INPUT_SWING = 0.37
SOURCE_TRANSITION_PS = 50.0
CLOCK_LOAD_FF = 30.0
DATA_LOAD_FF = 15.0

# Margin and rounding of the stated rate
MARGIN = 0.10
STEP_GHZ = 0.05

TERMS = ("setup", "div2.max_toggle_ghz", "dff.max_clock_ghz", "rx.max_toggle_ghz")
HEADER = ["macro", "corner", "stated_ghz", "limit", "setup_ghz", "div2_toggle_ghz", "dff_clock_ghz", "rx_toggle_ghz",
          "data_ps", "clock_ps", "setup_ps", "hold_ps", "hold_margin_ps"]
LEAVES = ("upclat_rx_1", "upclat_buf_1", "upclat_div2_1", "upclat_dff_1")
MOST_DIVIDERS = 3


class RateError(Exception):
    pass


# The rule

def least_term(terms):
    """(rate, name) of the least of the four terms; a term that is missing or no positive number fails."""
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise RateError(f"no {', '.join(missing)}, so the rate rule cannot take its least")
    extra = sorted(set(terms) - set(TERMS))
    if extra:
        raise RateError(f"unknown terms {', '.join(extra)}")
    for name in TERMS:
        value = terms[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RateError(f"term {name} is {value!r}, not a positive rate in GHz")
    name = min(TERMS, key=lambda term: (terms[term], TERMS.index(term)))
    return terms[name], name


def stated_rate(least):
    """The least term less the margin, rounded down to a multiple of the step, so that it is one listed rate."""
    steps = math.floor(least * (1 - MARGIN) / STEP_GHZ + 1e-9)
    if steps < 1:
        raise RateError(f"{least:g} GHz less {MARGIN:.0%} leaves no rate of {STEP_GHZ:g} GHz or more")
    return round(steps * STEP_GHZ, 2)


@dataclass
class MacroPath:
    data_ps: float
    clock_ps: float
    setup_ps: float
    hold_ps: float

    @property
    def setup_ghz(self):
        period = self.data_ps + self.setup_ps - self.clock_ps
        if period <= 0:
            raise RateError(f"the data path leaves {period:.1f} ps before the next clock edge, so the setup rule gives no rate")
        return 1e3 / period

    @property
    def hold_margin_ps(self):
        return self.data_ps - self.clock_ps - self.hold_ps


# Liberty reading

# The datasheet module needs liberty-parser, which the system python3 that runs the benches lacks, so it is imported
# where the Liberty is read, and the benches can still read the rates file.

class Timing:
    """Delays, output transitions and constraints of the macros' leaves at one corner."""

    def __init__(self, library, vdd):
        from . import datasheet

        self.sheet = datasheet
        self.library = library
        self.scale = INPUT_SWING / vdd

    def _timing(self, cell, pins, related, kinds):
        sheet, found = self.sheet, []
        try:
            for pin in pins:
                for timing in sheet.pin_of(self.library, self.library.cell(cell), pin).get_groups("timing"):
                    kind = sheet.plain(timing.get("timing_type")) or "combinational"
                    if str(sheet.plain(timing.get("related_pin"))) == related and kind in kinds:
                        found.append(timing)
        except sheet.DatasheetError as error:
            raise RateError(str(error)) from None
        if not found:
            raise RateError(f"{self.library.path}: {cell} has no {' or '.join(kinds)} timing of {' or '.join(pins)} from {related}")
        return found

    def _greatest(self, cell, pins, related, kinds, tables, read):
        values = []
        for timing in self._timing(cell, pins, related, kinds):
            for name in tables:
                for table in timing.get_groups(name):
                    try:
                        values.append(read(table))
                    except self.sheet.DatasheetError as error:
                        raise RateError(f"{cell}, {name} from {related}: {error}") from None
        if not values:
            raise RateError(f"{self.library.path}: {cell} has no {' or '.join(tables)} table from {related}")
        return max(values)

    def stage(self, cell, outputs, related, kinds, transition, load):
        """(delay, transition at the next input) of the slower edge of a stage."""
        transition = max(transition, SOURCE_TRANSITION_PS)

        def read(table):
            return self.sheet.table_at(self.library, table, transition, load) * self.library.time

        delay = self._greatest(cell, outputs, related, kinds, ("cell_rise", "cell_fall"), read)
        edge = self._greatest(cell, outputs, related, kinds, ("rise_transition", "fall_transition"), read)
        return delay, edge * self.scale

    def constraint(self, cell, pin, related, kind, related_transition, constrained_transition):
        """The greater of the rise and fall constraint of a pin, at both pins' transitions."""
        points = {"related_pin_transition": max(related_transition, SOURCE_TRANSITION_PS),
                  "constrained_pin_transition": max(constrained_transition, SOURCE_TRANSITION_PS)}

        def read(table):
            variables, indices, values = self.sheet.table_axes(self.library, table)
            if sorted(variables) != sorted(points):
                raise RateError(f"{self.library.path}: a {kind} table over {', '.join(variables)}, not both pins' transitions")
            (row, row_next, row_share), (column, column_next, column_share) = (
                self.sheet.between([value * self.library.time for value in index], points[variable],
                                   f"{self.library.path}: {cell} {kind}, {points[variable]:.1f} ps")
                for variable, index in zip(variables, indices))
            result = 0.0
            for r, r_share in ((row, 1 - row_share), (row_next, row_share)):
                for c, c_share in ((column, 1 - column_share), (column_next, column_share)):
                    result += r_share * c_share * float(values[r][c])
            return result * self.library.time

        return self._greatest(cell, (pin,), related, (kind,), ("rise_constraint", "fall_constraint"), read)


def macro_path(timing, dividers):
    """The clock and data paths from the first input buffer's output to the flip-flop, and its setup and hold."""
    buffer, divider = ("upclat_buf_1", ("Y", "YN"), "A", ("combinational",)), ("upclat_div2_1", ("Q", "QN"), "CK", ("rising_edge",))
    _, first_in = timing.stage("upclat_rx_1", ("Y", "YN"), "A", ("combinational",), SOURCE_TRANSITION_PS, DATA_LOAD_FF)
    _, line = timing.stage(*buffer, first_in, CLOCK_LOAD_FF)

    # clock: the two retiming buffers, the first driving one buffer input; data: the second input buffer, then each
    # slice's divider and buffer
    first, relay = timing.stage(*buffer, line, DATA_LOAD_FF)
    second, clock_in = timing.stage(*buffer, relay, CLOCK_LOAD_FF)
    clock = first + second
    data, transition = timing.stage(*buffer, line, CLOCK_LOAD_FF)
    for index in range(1, dividers + 1):
        delay, buffer_in = timing.stage(*divider, transition, DATA_LOAD_FF)
        load = CLOCK_LOAD_FF if index < dividers else DATA_LOAD_FF
        slice_delay, transition = timing.stage(*buffer, buffer_in, load)
        data += delay + slice_delay

    setup = timing.constraint("upclat_dff_1", "D", "CK", "setup_rising", clock_in, transition)
    hold = timing.constraint("upclat_dff_1", "D", "CK", "hold_rising", clock_in, transition)
    return MacroPath(data, clock, setup, hold)


# Inputs

def read_dividers(path=SLICES):
    """{macro: divider slices} of the slice list."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise RateError(f"{path}: cannot read it ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise RateError(f"{path}: cannot be read as YAML ({error})") from None
    macros = data.get("macros") if isinstance(data, dict) else None
    if not isinstance(macros, dict) or not macros:
        raise RateError(f"{path}: no mapping 'macros' of divider slices")
    for name, count in macros.items():
        if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MOST_DIVIDERS:
            raise RateError(f"{path}: {name} asks for {count!r} divider slices, not 1 to {MOST_DIVIDERS}")
    return dict(macros)


def bench_terms(figures, corner, source):
    """The three bench terms at a corner from the committed figures; a missing one fails."""
    terms = {}
    for name in TERMS[1:]:
        value = figures.get((name, corner))
        if value is None:
            raise RateError(f"{source}: no {name} at {corner}, a term of the rate rule")
        terms[name] = value
    return terms


def compute(config=CONFIG, figures_path=FIGURES, slices=SLICES):
    """One row of rates.csv for each macro and corner."""
    from .datasheet import DatasheetError, read_figures, read_library, read_setup

    try:
        setup = read_setup(config)
        figures = read_figures(figures_path, setup)
    except DatasheetError as error:
        raise RateError(str(error)) from None
    dividers = read_dividers(slices)
    rows = []
    for corner in setup.corners:
        if len(corner.libs) != 1:
            raise RateError(f"{config}: corner {corner.name} names {len(corner.libs)} Liberty files, not one")
        print(f"rates: {corner.name}, VDD {corner.vdd:g} V, from {corner.libs[0]}", flush=True)
        try:
            library = read_library(corner.libs[0], LEAVES)
        except DatasheetError as error:
            raise RateError(str(error)) from None
        timing = Timing(library, corner.vdd)
        terms = bench_terms(figures.values, corner.name, figures_path)
        for macro, count in sorted(dividers.items(), key=lambda item: item[1]):
            path = macro_path(timing, count)
            if path.hold_margin_ps <= 0:
                raise RateError(f"{macro} at {corner.name}: the data reaches the flip-flop {path.data_ps - path.clock_ps:.1f} ps "
                                f"after the clock, within its hold time of {path.hold_ps:.1f} ps")
            least, limit = least_term(dict(terms, setup=path.setup_ghz))
            stated = stated_rate(least)
            print(f"rates: {macro} at {corner.name}: setup {path.setup_ghz:.3f} GHz, least {least:.3f} GHz ({limit}), "
                  f"stated {stated:.2f} GHz", flush=True)
            rows.append({"macro": macro, "corner": corner.name, "stated_ghz": f"{stated:.2f}", "limit": limit,
                         "setup_ghz": f"{path.setup_ghz:.3f}", "div2_toggle_ghz": f"{terms[TERMS[1]]:g}",
                         "dff_clock_ghz": f"{terms[TERMS[2]]:g}", "rx_toggle_ghz": f"{terms[TERMS[3]]:g}",
                         "data_ps": f"{path.data_ps:.1f}", "clock_ps": f"{path.clock_ps:.1f}", "setup_ps": f"{path.setup_ps:.1f}",
                         "hold_ps": f"{path.hold_ps:.1f}", "hold_margin_ps": f"{path.hold_margin_ps:.1f}"})
    return rows, [corner.libs[0] for corner in setup.corners]


def rates_text(rows, sources, figures_path=FIGURES, slices=SLICES):
    lines = [f"# Generated by `{COMMAND}` from {', '.join(map(str, sources))}, {figures_path} and {slices}. Do not edit.",
             f"# stated_ghz: the least of the setup rate and the three bench rates, less {MARGIN:.0%}, rounded down to "
             f"{STEP_GHZ:g} GHz",
             f"# Liberty read at {CLOCK_LOAD_FF:g} fF on each buffer ({DATA_LOAD_FF:g} fF on the last divider slice's and the "
             f"first retiming buffer), "
             f"{DATA_LOAD_FF:g} fF on the receiver and each divider; each input transition is its driver's tabled one "
             f"times {INPUT_SWING:g}/VDD, and the receiver's {SOURCE_TRANSITION_PS:g} ps",
             ",".join(HEADER)]
    lines += [",".join(row[name] for name in HEADER) for row in rows]
    return "\n".join(lines) + "\n"


# The committed file

def read_rates(path=OUTPUT):
    """{(macro, corner): stated rate in GHz} of a rates file; anything unexpected fails."""
    return {key: rate for key, (rate, _) in read_table(path).items()}


def read_table(path=OUTPUT):
    """{(macro, corner): (stated rate in GHz, the term that limits it)} of a rates file; anything unexpected fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RateError(f"{path}: cannot read it ({error.strerror})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"# Generated by `{COMMAND}`"):
        raise RateError(f"{path}: line 1 does not name its generator, {COMMAND}")
    body = [line for line in lines if not line.startswith("#")]
    table = list(csv.reader(io.StringIO("\n".join(body))))
    if not table or table[0] != HEADER:
        raise RateError(f"{path}: the first line after the comments is not {','.join(HEADER)}")
    found = {}
    for number, fields in enumerate(table[1:], len(lines) - len(body) + 2):
        where = f"{path}: line {number}"
        if len(fields) != len(HEADER):
            raise RateError(f"{where}: {len(fields)} fields where {len(HEADER)} belong")
        row = dict(zip(HEADER, fields))
        try:
            rate = float(row["stated_ghz"])
        except ValueError:
            raise RateError(f"{where}: stated_ghz {row['stated_ghz']!r} is not a number") from None
        if not math.isfinite(rate) or rate <= 0:
            raise RateError(f"{where}: stated_ghz {row['stated_ghz']!r} is not a positive rate")
        if row["limit"] not in TERMS:
            raise RateError(f"{where}: limit {row['limit']!r} is none of {', '.join(TERMS)}")
        key = (row["macro"], row["corner"])
        if key in found:
            raise RateError(f"{where}: {key[0]} at {key[1]} is given twice")
        found[key] = (rate, row["limit"])
    if not found:
        raise RateError(f"{path}: no rate")
    return found


def stated(path, macro, corner):
    rates = read_rates(path)
    if (macro, corner) not in rates:
        raise RateError(f"{path}: no stated rate of {macro} at {corner}")
    return rates[macro, corner]


# Stated rate against the macro benches

def rate_rows(limits=MACRO_LIMITS):
    """{row name: macro} of the rows that bound each macro's max_rate_ghz."""
    try:
        with open(limits, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RateError(f"{limits}: cannot read it ({error})") from None
    found = {}
    for row in data.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if figure == "max_rate_ghz":
            found[row["name"]] = f"upclat_{bench}"
    if not found:
        raise RateError(f"{limits}: no row of a max_rate_ghz figure")
    return found


def read_max_rates(values, limits=MACRO_LIMITS):
    """{(macro, corner): max_rate_ghz} of a macro run's spec/values.csv."""
    rows = rate_rows(limits)
    values = Path(values)
    try:
        text = values.read_text()
    except OSError as error:
        raise RateError(f"{values}: cannot read it ({error.strerror})") from None
    table = list(csv.reader(io.StringIO(text)))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RateError(f"{values}: the first line is not row,where,value,unit,netlist")
    found = {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != 5:
            raise RateError(f"{values}: line {number}: {len(fields)} fields where 5 belong")
        if fields[0] in rows:
            try:
                value = float(fields[2])
            except ValueError:
                raise RateError(f"{values}: line {number}: {fields[2]!r} is not a number") from None
            found[rows[fields[0]], fields[1]] = value
    return found


def check(rates, maxima):
    """Problems where a stated rate exceeds the macro's max_rate_ghz or has none to hold it to."""
    problems = []
    for (macro, corner), rate in sorted(rates.items()):
        top = maxima.get((macro, corner))
        if top is None:
            problems.append(f"{macro} at {corner}: no max_rate_ghz to hold the stated {rate:g} GHz to")
        elif rate > top + 1e-9:
            problems.append(f"{macro} at {corner}: stated {rate:g} GHz above max_rate_ghz {top:g} GHz")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the stated input rates of the clock-divider macros.")
    parser.add_argument("--config", type=Path, default=CONFIG, help="leaf sign-off configuration (default: %(default)s)")
    parser.add_argument("--figures", type=Path, default=FIGURES, help="committed bench figures (default: %(default)s)")
    parser.add_argument("--slices", type=Path, default=SLICES, help="slice list (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="rates file to write (default: %(default)s)")
    options = parser.parse_args(argv)
    try:
        rows, sources = compute(options.config, options.figures, options.slices)
        write_atomic(options.out, rates_text(rows, sources, options.figures, options.slices))
    except RateError as error:
        print(f"rates: error: {error}", file=sys.stderr)
        print("rates: nothing written", file=sys.stderr)
        return 1
    print(f"rates: {len(rows)} stated rates written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
