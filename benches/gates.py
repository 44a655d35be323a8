# Case figures of the two-level gate benches

import os
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from waves import WaveError, crossings, read_columns, value_at

NS = 1e-9

# Judging
# The settled levels are the mean over the 200 ps before the next edge's ramp starts (or before the run's end),
# and Y or YN may move by no more than 2 mV over that window. A settled output is a logic level when Y - YN is at
# least 100 mV on the side that the gate's function gives; a non-sensitising case must keep it there throughout
# its slot, and a sensitising case must cross zero once, in the direction that the function gives.
SETTLE_WINDOW = 200e-12
SETTLE_DRIFT = 0.002
LEVEL_MARGIN = 0.100

# Deck conventions: every input pair is driven from 0 (true pin at VDD - 0.37 V), each source ramps over 20 ps
# from its edge time, and the deck writes these columns to NAME_waves.txt
RAMP = 20e-12
OUTPUT_COLUMNS = ("v(y)", "v(yn)", "v(xdut.tail)")


@dataclass(frozen=True)
class Gate:
    cell: str
    inputs: tuple       # the true pin of each input pair, in the order of the deck's columns
    function: object    # Y from {input: 0 or 1}
    edges: tuple        # (time in ns, input): the pair turns over, its sources ramping from that time
    stop: float         # the run's end in ns


# The run plan, the same as in the decks: all inputs start at 0 and each edge has a slot of 1 ns to settle.
# Each order is a walk over every state that turns each input over once in each direction in each state of
# the others, so every input, both output edges and every sensitising state are met, and so is every state
# in which the input must leave the output alone.
GATES = {
    "and2": Gate("upclat_and2_1", ("A", "B"), lambda x: x["A"] & x["B"],
                 ((1, "A"), (2, "A"), (3, "B"), (4, "A"), (5, "B"), (6, "B"), (7, "A"), (8, "B")), 9),
    "xor2": Gate("upclat_xor2_1", ("A", "B"), lambda x: x["A"] ^ x["B"],
                 ((1, "A"), (2, "A"), (3, "B"), (4, "A"), (5, "B"), (6, "B"), (7, "A"), (8, "B")), 9),
    "mux2": Gate("upclat_mux2_1", ("A", "B", "S"), lambda x: x["B"] if x["S"] else x["A"],
                 ((1, "A"), (2, "A"), (3, "B"), (4, "A"), (5, "A"), (6, "B"), (7, "S"), (8, "A"), (9, "A"),
                  (10, "B"), (11, "A"), (12, "B"), (13, "B"), (14, "S"), (15, "B"), (16, "S"), (17, "S"),
                  (18, "B"), (19, "S"), (20, "A"), (21, "S"), (22, "S"), (23, "B"), (24, "S")), 25),
}


@dataclass(frozen=True)
class Case:
    number: int
    input: str
    rising: bool        # the input's direction
    state: tuple        # (input, level) of the other inputs
    start: float        # the slot, in seconds: from this edge to the next one (or the run's end)
    end: float
    before: int         # Y before and after the edge
    after: int

    @property
    def sensitising(self):
        return self.before != self.after

    def name(self):
        others = " and ".join(f"{pin} at {level}" for pin, level in self.state)
        return f"case {self.number} ({self.start / NS:g} ns): {self.input} {'rising' if self.rising else 'falling'} with {others}"

    def edge(self):
        return f"Y {'rising' if self.after else 'falling'}" if self.sensitising else f"Y stays {'high' if self.after else 'low'}"


def cases(gate):
    levels = {pin: 0 for pin in gate.inputs}
    found = []
    times = [time for time, _ in gate.edges] + [gate.stop]
    for number, ((time, pin), end) in enumerate(zip(gate.edges, times[1:]), 1):
        before = gate.function(levels)
        state = tuple((other, levels[other]) for other in gate.inputs if other != pin)
        levels[pin] = 1 - levels[pin]
        found.append(Case(number, pin, bool(levels[pin]), state, time * NS, end * NS, before, gate.function(levels)))
    return found


def columns(gate):
    return [f"in_{pin.lower()}" for pin in gate.inputs] + list(OUTPUT_COLUMNS)


def pwl_points(gate, pin):
    """The logic level of an input's true pin as (time in seconds, 0 or 1) corners of its source."""
    level, points = 0, [(0.0, 0)]
    for time, turned in gate.edges:
        if turned == pin:
            points += [(time * NS, level), (time * NS + RAMP, 1 - level)]
            level = 1 - level
    return points


def source_lines(name, width=110):
    """The deck's PWL sources of every input pair as the run plan gives them, in lines of about width characters."""
    gate = GATES[name]
    lines = []
    for pin in gate.inputs:
        for suffix, node, invert in (("", "P", 0), ("n", "M", 1)):
            line = f"V{pin.lower()}{suffix} {pin}{node} 0 PWL("
            for time, level in pwl_points(gate, pin):
                point = f"{f'{time / NS:g}n' if time else '0'} {{{'vdd' if level != invert else 'vdd-0.37'}}}"
                if len(line) + len(point) + 2 > width:
                    lines.append(line.rstrip())
                    line = "+ "
                line += point + " "
            lines.append(line.rstrip() + ")")
    return lines


# Measures on one slot

def window(times, values, start, end):
    """The points of a wave from start to end: those sampled within and both ends interpolated. The run may stop a
    hair short of its last slot's end, which then ends with the run."""
    end = min(end, times[-1])
    inside = range(bisect_right(times, start), bisect_left(times, end))
    return ([start] + [times[k] for k in inside] + [end],
            [value_at(times, values, start)] + [values[k] for k in inside] + [value_at(times, values, end)])


def settled(times, values, end, what):
    """The mean level over the settling window that ends at end, or WaveError when it still moves."""
    start = end - SETTLE_WINDOW
    points, levels = window(times, values, start, end)
    drift = max(levels) - min(levels)
    if drift > SETTLE_DRIFT:
        raise WaveError(f"{what} moves by {drift * 1e3:.1f} mV over the {SETTLE_WINDOW * 1e12:g} ps before "
                        f"{end / NS:g} ns, more than {SETTLE_DRIFT * 1e3:g} mV, so it has not settled")
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(points, points[1:], levels, levels[1:]))
    return area / (points[-1] - points[0])


# Judging

@dataclass
class Result:
    case: Case
    delay: float = None     # seconds, sensitising cases only
    swing: float = None     # volts, the lesser of Y and YN, sensitising cases only
    tail: float = None      # volts, the lowest tail node over the slot

    def line(self, name):
        parts = [f"{self.case.edge()}"]
        if self.delay is not None:
            parts += [f"delay {self.delay * 1e12:.2f} ps", f"swing {self.swing * 1e3:.1f} mV"]
        parts.append(f"tail node {self.tail * 1e3:.1f} mV")
        return f"{name}: {self.case.name()}: " + ", ".join(parts)


def judge_level(case, difference, logic, where):
    """None when a settled Y - YN is the logic level, else the reason."""
    signed = difference if logic else -difference
    if signed < LEVEL_MARGIN:
        return (f"Y - YN is {difference * 1e3:.1f} mV {where}, where logic {logic} needs "
                f"{'+' if logic else '-'}{LEVEL_MARGIN * 1e3:g} mV or beyond")
    return None


def judge_case(case, waves, gate, first):
    """The case's Result, or WaveError naming what failed."""
    times = waves["time"]
    y, yn = waves["v(y)"], waves["v(yn)"]
    output = [high - low for high, low in zip(y, yn)]

    # input edges: the case's input turns over once, the others stand
    turned = None
    for pin in gate.inputs:
        found = crossings(times, waves[f"in_{pin.lower()}"], case.start, case.end)
        if pin == case.input:
            if len(found) != 1 or found[0][1] != case.rising:
                raise WaveError(f"the input pair {pin} crosses zero {len(found)} times "
                                f"({', '.join('up' if up else 'down' for _, up in found) or 'none'}), "
                                f"not once {'up' if case.rising else 'down'}, so the case cannot be judged")
            turned = found[0][0]
        elif found:
            raise WaveError(f"the input pair {pin}, which should stand, crosses zero at {found[0][0] / NS:.4f} ns")

    # output edges: none where the function leaves Y alone, else one, the function's way, after the input's
    edges = crossings(times, output, case.start, case.end)
    if not case.sensitising:
        if edges:
            raise WaveError(f"{case.edge()} in this state, yet Y - YN crosses zero at {edges[0][0] / NS:.4f} ns")
        signed = [value if case.after else -value for value in window(times, output, case.start, case.end)[1]]
        if min(signed) < LEVEL_MARGIN:
            raise WaveError(f"{case.edge()} in this state, yet Y - YN comes within {min(signed) * 1e3:.1f} mV "
                            f"of switching, inside the {LEVEL_MARGIN * 1e3:g} mV that a logic level keeps")
    elif not edges:
        raise WaveError(f"the output does not switch: Y - YN never crosses zero, where {case.edge()} belongs")
    elif len(edges) != 1 or edges[0][1] != bool(case.after):
        raise WaveError(f"Y - YN crosses zero {len(edges)} times "
                        f"({', '.join('up' if up else 'down' for _, up in edges)}), where {case.edge()} belongs once")
    elif edges[0][0] <= turned:
        raise WaveError(f"Y - YN crosses zero at {edges[0][0] / NS:.4f} ns, before its input at {turned / NS:.4f} ns")

    # settled levels on either side of the edge, each a logic level (the one before only for the first case,
    # since each later one is the case before's level after)
    levels = {}
    for when, end in (("before", case.start), ("after", case.end)):
        levels[when] = [settled(times, wave, end, f"{pin} {when} the edge") for pin, wave in (("Y", y), ("YN", yn))]
    logic = {"before": case.before, "after": case.after}
    for when in (("before", "after") if first else ("after",)):
        reason = judge_level(case, levels[when][0] - levels[when][1], logic[when], f"{when} the edge")
        if reason:
            raise WaveError(reason)

    result = Result(case, tail=min(window(times, waves["v(xdut.tail)"], case.start, case.end)[1]))
    if case.sensitising:
        result.delay = edges[0][0] - turned
        sign = 1 if case.after else -1
        result.swing = min(sign * (levels["after"][0] - levels["before"][0]),
                           sign * (levels["before"][1] - levels["after"][1]))
    return result


def measure(name, folder):
    """(results, failures) of every case of a gate, from the waveform file in folder."""
    gate = GATES[name]
    path = Path(folder) / f"{name}_waves.txt"
    waves = read_columns(path, columns(gate))
    times = waves["time"]
    if times[0] > 0 or times[-1] < gate.stop * NS * (1 - 1e-6):
        raise WaveError(f"{path}: covers {times[0] / NS:.4g} to {times[-1] / NS:.4g} ns, not the run's 0 to "
                        f"{gate.stop:g} ns (truncated)")
    results, failures = [], []
    for case in cases(gate):
        try:
            results.append(judge_case(case, waves, gate, case.number == 1))
        except WaveError as error:
            failures.append(f"{name}: {case.name()}: {error}")
    return results, failures


def figures(name, results):
    """The figure lines, each followed by the case that gave it."""
    switching = [result for result in results if result.case.sensitising]
    slowest = max(switching, key=lambda result: result.delay)
    narrowest = min(switching, key=lambda result: result.swing)
    lowest = min(switching, key=lambda result: result.tail)
    quiet = min((result for result in results if not result.case.sensitising), key=lambda result: result.tail, default=None)
    return [
        f"delay_ps = {slowest.delay * 1e12:.2f}",
        f"{name}: the greatest delay is {slowest.case.name()}, {slowest.case.edge()}",
        f"swing_mv = {narrowest.swing * 1e3:.1f}",
        f"{name}: the least swing is {narrowest.case.name()}, {narrowest.case.edge()}",
        f"tail_node_mv = {lowest.tail * 1e3:.1f}",
        f"{name}: the lowest tail node is {lowest.case.name()}, {lowest.case.edge()}",
    ] + ([f"{name}: in the states that leave Y alone the tail node falls to {quiet.tail * 1e3:.1f} mV at the lowest, in "
          f"{quiet.case.name()} (no figure)"] if quiet else [])


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--sources" and arguments[1] in GATES:
        print("\n".join(source_lines(arguments[1])))
        return 0
    if len(arguments) not in (1, 2) or arguments[0] not in GATES:
        print(f"usage: python3 benches/gates.py {'|'.join(GATES)} [FOLDER]\n"
              f"       python3 benches/gates.py --sources {'|'.join(GATES)}   (the deck's PWL lines)", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gates.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"gates.py: reading the {name} waveforms in {folder}")
    try:
        results, failures = measure(name, folder)
    except WaveError as error:
        print(f"gates.py: {error}; no figure is printed", file=sys.stderr)
        return 1
    for result in results:
        print(result.line(name))
    if failures:
        for failure in failures:
            print(f"gates.py: {failure}", file=sys.stderr)
        print(f"gates.py: {len(failures)} of {len(failures) + len(results)} cases failed, the first {failures[0]}; "
              "no figure is printed", file=sys.stderr)
        return 1
    for line in figures(name, results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
