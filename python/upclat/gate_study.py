# Two-level gate study

import argparse
import concurrent.futures
import importlib.util
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import char
from .files import write_atomic
from .rx_sweep import rppd_length

COMMAND = "python -m upclat.gate_study"
CONFIG = Path("signoff/upclat.toml")
POST = Path("benches/gates.py")
EXTRACTED = Path("build/extracted")
WORK = Path("build/gate_study")
RUNS = 2
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
GATES = ("and2", "xor2", "mux2")

# Gate rows of the locked limits, and the output levels that the gates' Liberty states (drops below VDD)
LIMITS = {"delay_ps": (None, 50.0), "swing_mv": (300.0, 500.0), "tail_node_mv": (180.0, None)}
LEVELS = {"high_mv": (None, 30.0), "low_mv": (300.0, None)}

# Wiring of the drawn gates (Magic, slow corner): Y and YN 5.8 fF each, of which 2.3 fF couples them, 4.6 fF on each
# upper pair's common source, 3.9 fF on the tail node and 1.2 fF on each input pin. A node that the drawn gates do
# not have takes the figure of the node it stands in for: a tail node the tail's, any other inner node a common source's.
WIRE = {"output": 3.5e-15, "coupling": 2.3e-15, "inner": 4.6e-15, "tail": 3.9e-15, "input": 1.2e-15}

# Device units: switching fingers of 2 um, mirror units of W 4 um, L 0.5 um
FINGER = 2.0
UNIT = 4.0
UNIT_LENGTH = 0.5
SWITCH_LENGTH = 0.13
KICK_LENGTH = 1.0

# Diffusion beside a gate, in um from the gate edge: shared between two fingers, and at the end of a row
SHARED_DEPTH = 0.19
END_DEPTH = 0.34
TAIL_PREFIX = "tail"

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$", re.M)


class StudyError(Exception):
    pass


# Netlist pieces

def nmos(name, drain, gate, source, width, length=SWITCH_LENGTH, finger=FINGER, outer=False):
    """Fingers of one width as drawn: each diffusion shared with a neighbour, or, with outer, the source alone at the
    end of a row (an edge dummy's). The model's own estimate of the gate's fringe and overlap is left out, as in an
    extracted netlist, since the stated wire load takes its place."""
    fingers = max(1, round(width / finger))
    shared = f"{SHARED_DEPTH * finger:.4g}p", f"{2 * SHARED_DEPTH + finger:.4g}u"
    end = f"{END_DEPTH * finger:.4g}p", f"{2 * END_DEPTH + 2 * finger:.4g}u"
    source_side = end if outer else shared
    return (f"X{name} {drain} {gate} {source} VSUB sg13_lv_nmos w={finger:g}u l={length:g}u ng=1 m={fingers} "
            f"ad={shared[0]} pd={shared[1]} as={source_side[0]} ps={source_side[1]} pre_layout=0")


def rppd(name, top, bottom, ohms):
    return f"X{name} {top} {bottom} VSUB rppd w=0.5u l={rppd_length(ohms):g}u b=0"


def unit_tail(name, drain, units):
    return nmos(name, drain, "VBN", "VSS", units * UNIT, UNIT_LENGTH, UNIT)


def dummies(prefix, net):
    return [nmos(f"{prefix}{side}", net, "VSUB", "VSUB", FINGER, outer=True) for side in "ab"]


@dataclass
class Netlist:
    """A candidate gate's devices, with its tail nodes and inner nodes named for the wire load."""
    lines: list = field(default_factory=list)
    tails: list = field(default_factory=list)
    inner: list = field(default_factory=list)

    def pair(self, prefix, left, right, source, width, dummy=None):
        """A pair of devices (drain, gate) on one source, with an edge dummy at each end on the left device's drain or
        on the net given."""
        (left_drain, left_gate), (right_drain, right_gate) = left, right
        self.lines += [nmos(f"{prefix}a", left_drain, left_gate, source, width),
                       nmos(f"{prefix}b", right_drain, right_gate, source, width),
                       *dummies(f"{prefix}d", dummy or left_drain)]

    def tail(self, name, node, units):
        self.lines.append(unit_tail(name, node, units))
        self.tails.append(node)


PORTS = {"and2": "A AN B BN Y YN", "xor2": "A AN B BN Y YN", "mux2": "A AN B BN S SN Y YN"}
CELLS = {"and2": "upclat_and2_1", "xor2": "upclat_xor2_1", "mux2": "upclat_mux2_1"}

# The lower input and, for each half of the lower pair, the upper pair it feeds: (drain on YN, drain on Y) gates.
# VDD and VSUB are the AND2's held pair, one device on and one off.
STACKS = {
    "and2": ("B", (("A", "AN"), ("VSUB", "VDD"))),
    "xor2": ("B", (("AN", "A"), ("A", "AN"))),
    "mux2": ("S", (("B", "BN"), ("A", "AN"))),
}


def wire_load(name, netlist, scale=1.0):
    if scale == 0:
        return []
    value = {key: figure * scale for key, figure in WIRE.items()}
    lines = [f"Cwy Y VSUB {value['output']:g}", f"Cwyn YN VSUB {value['output']:g}", f"Cwx Y YN {value['coupling']:g}"]
    lines += [f"Cwp{pin} {pin} VSUB {value['input']:g}" for pin in PORTS[name].split()[:-2]]
    lines += [f"Cwt{index} {node} VSUB {value['tail']:g}" for index, node in enumerate(netlist.tails)]
    lines += [f"Cwi{index} {node} VSUB {value['inner']:g}" for index, node in enumerate(netlist.inner)]
    return lines


def loads(netlist, sizes):
    ohms = sizes["load"] * 1e3
    netlist.lines += [rppd("R1", "VDD", "YN", ohms), rppd("R2", "VDD", "Y", ohms)]


def shifted(netlist, sizes, pin):
    """The nets that the lower pair's gates take: the pins themselves; each pin through a source follower on mirror
    units of its own, whose output a divider of two rppd towards VDD may pull back up; or, as a bound that no circuit
    reaches, each pin less an ideal shift."""
    if sizes.get("shift"):
        nets = []
        for half in (pin, pin + "N"):
            out = f"l{half.lower()}"
            netlist.lines.append(f"E{half} {out} 0 {half} 0 1")
            netlist.lines.append(f"V{half} {out}s {out} {-sizes['shift']:g}")
            nets.append(f"{out}s")
        return tuple(nets)
    if not sizes.get("follower"):
        return pin, pin + "N"
    nets = []
    for half in (pin, pin + "N"):
        source, out = f"f{half.lower()}", f"l{half.lower()}"
        netlist.lines.append(nmos(f"MF{half}", "VDD", half, source, sizes["follower"]))
        netlist.tail(f"MU{half}", source, sizes["follower_units"])
        if sizes.get("divider"):
            lower, upper = sizes["divider"]
            netlist.lines += [rppd(f"RF{half}", source, out, lower * 1e3), rppd(f"RU{half}", "VDD", out, upper * 1e3)]
            netlist.inner.append(out)
        else:
            out = source
        netlist.inner.append(source)
        nets.append(out)
    return tuple(nets)


def stacked(name, sizes):
    """The drawn two-level gate: a lower pair on the tail steers the current into one of two upper pairs."""
    netlist = Netlist()
    loads(netlist, sizes)
    pin, uppers = STACKS[name]
    lower, lower_n = shifted(netlist, sizes, pin)
    for index, (gates, lower_gate) in enumerate(zip(uppers, (lower, lower_n)), 1):
        common = f"cs{index}"
        netlist.pair(f"MU{index}", ("YN", gates[0]), ("Y", gates[1]), common, sizes["upper"], ("YN", "Y")[index - 1])
        netlist.inner.append(common)
    netlist.pair("ML", ("cs1", lower), ("cs2", lower_n), TAIL_PREFIX, sizes["lower"])
    netlist.tail("MT", TAIL_PREFIX, sizes["units"])

    # Cross-coupled MOS capacitors: each lower input pushes the common source that it turns off up, and pulls the one
    # it turns on down
    if sizes.get("kick"):
        width = sizes["kick"]
        netlist.lines += [nmos("MK1", "cs1", pin + "N", "cs1", width, KICK_LENGTH, min(width, UNIT)),
                          nmos("MK2", "cs2", pin, "cs2", width, KICK_LENGTH, min(width, UNIT))]
    return netlist


# Branches of the single-level gate: (gate on YN, gate on Y) of a pair, or None for a device on Y alone, and the
# lower input's half that empties the branch's tail. The AND2's second branch pulls Y low while B is low.
BRANCHES = {
    "and2": ((("A", "AN"), "BN"), (("BN", None), "B")),
    "xor2": ((("A", "AN"), "B"), (("AN", "A"), "BN")),
    "mux2": ((("A", "AN"), "S"), (("B", "BN"), "SN")),
}


def single(name, sizes):
    """A single-level gate: each branch on a tail of its own, which a third device on the lower input empties into
    VDD, as in the triple-tail cell."""
    netlist = Netlist()
    loads(netlist, sizes)
    for index, ((on_yn, on_y), third) in enumerate(BRANCHES[name], 1):
        node = TAIL_PREFIX if index == 1 else f"{TAIL_PREFIX}{index}"
        if on_y is None:
            netlist.lines += [nmos(f"MB{index}", "Y", on_yn, node, sizes["branch"]), *dummies(f"MB{index}d", "Y")]
        else:
            netlist.pair(f"MP{index}", ("YN", on_yn), ("Y", on_y), node, sizes["upper"])
        netlist.lines += [nmos(f"MS{index}", "VDD", third, node, sizes["third"]), *dummies(f"MS{index}d", "VDD")]
        netlist.tail(f"MT{index}", node, sizes["units"])
    return netlist


def subckt(name, netlist, scale=1.0):
    return "\n".join([f".subckt {CELLS[name]} {PORTS[name]} VBN VDD VSS VNW VSUB", *netlist.lines,
                      *wire_load(name, netlist, scale), f".ends {CELLS[name]}"])


# Topologies and points

@dataclass
class Topology:
    name: str
    title: str
    build: object
    points: list


def grid(base, **axes):
    """Every combination of the axes over a base point."""
    points = [dict(base)]
    for key, values in axes.items():
        points = [dict(point, **{key: value}) for point in points for value in values]
    return points


def label(sizes):
    parts = []
    for key, value in sizes.items():
        if isinstance(value, (tuple, list)):
            value = "-".join(f"{part:g}" for part in value)
        elif isinstance(value, float) or isinstance(value, int):
            value = f"{value:g}"
        parts.append(f"{key}{value}")
    return "_".join(parts)


DRAWN = {"upper": 4, "lower": 4, "units": 4, "load": 1.94}
TOPOLOGIES = {}


def topology(name, title, build, points):
    TOPOLOGIES[name] = Topology(name, title, build, points)


def scaled(units, **changes):
    """The drawn gate with the tail, every pair and the load conductance scaled by units / 4."""
    share = units / DRAWN["units"]
    point = {"upper": 4 * share, "lower": 4 * share, "units": units, "load": round(DRAWN["load"] / share, 3)}
    point.update(changes)
    return {key: (int(value) if isinstance(value, float) and value.is_integer() else value) for key, value in point.items()}


topology("drawn", "the drawn two-level gate, with the tail, the pairs and the load conductance scaled together", stacked,
         [scaled(units) for units in (4, 6, 8, 12, 16, 20, 24)])

topology("widths", "upper and lower pairs of unequal width", stacked,
         grid(DRAWN, upper=[2, 8, 12], lower=[2, 4, 8])
         + [scaled(12, upper=9), scaled(12, upper=18), scaled(12, lower=9), scaled(12, lower=18)]
         + [scaled(16, upper=12), scaled(16, upper=24), scaled(16, lower=12), scaled(16, lower=20), scaled(16, lower=24)]
         + [scaled(20, lower=25), scaled(20, lower=30), scaled(24, lower=30)])

FOLLOWER = dict(DRAWN, follower=4, follower_units=1)
topology("follower", "the lower inputs shifted down by source followers on mirror units of their own", stacked,
         grid(FOLLOWER, follower=[4, 8], follower_units=[1, 2], lower=[4, 16, 32])
         + grid(dict(FOLLOWER, follower_units=2, lower=8), divider=[(2, 6), (6, 2)]))

SINGLE = {"upper": 4, "third": 12, "branch": 4, "units": 4, "load": 1.94}
topology("single", "a single-level gate, each branch on a tail of its own that a third device on the lower input empties",
         single, grid(SINGLE, upper=[2, 4], third=[12, 24, 48]) + [dict(SINGLE, upper=2, third=24, units=2, load=3.88)])

topology("kick", "MOS capacitors (L 1 um) from each lower input to the opposite common source", stacked,
         [scaled(4, kick=8), scaled(6, kick=8), scaled(6, kick=16), scaled(8, kick=8), scaled(8, kick=16)])

# Bounds that no circuit reaches: an ideal shift of the lower inputs, and a share of the stated wire load
topology("shift", "the drawn gate with the lower inputs shifted down by an ideal source (a bound)", stacked,
         [dict(DRAWN, shift=shift) for shift in (0.05, 0.1, 0.15, 0.2)] + [scaled(8, shift=0.1)])

topology("wiring", "the scaled gate with a share of the stated wire load (a bound on what layout can win)", stacked,
         [scaled(units, wire=wire) for units in (4, 8, 12, 16) for wire in (0.5, 0)]
         + [scaled(units, wire=1.5) for units in (16, 20)])


# Sweep

@dataclass
class Run:
    gate: str
    topology: str
    point: str
    corner: str
    cell: str
    tails: tuple
    figures: dict = None
    worst: dict = field(default_factory=dict)
    void: str = ""
    seconds: float = 0.0


def post_module():
    """benches/gates.py, loaded by path with the waveform reader beside it."""
    folder = str(POST.parent.resolve())
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec = importlib.util.spec_from_file_location("gates_post", POST)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise StudyError(f"{POST}: cannot read it: {error.strerror}") from None
    return module


def bench_body(name, text, tails):
    """The bench after its title, up to its walk over every case: the toggle search is left out, the waveform file
    takes the lowest of the candidate's tail nodes in place of the drawn gate's one, and each input pin of the gate
    takes its current through a source of 0 V, for the pins' charge."""
    lines = text.splitlines()[1:]
    written = next((k for k, line in enumerate(lines) if line.startswith(f"wrdata {name}_waves.txt ")), None)
    echo = next((k for k, line in enumerate(lines) if line.startswith('echo "itail_ua = ')), None)
    dut = next((k for k, line in enumerate(lines) if line.startswith("Xdut ")), None)
    if written is None or echo is None or not lines[written].endswith(" v(xdut.tail)"):
        raise StudyError(f"bench {name}: no wrdata line ending in v(xdut.tail), or no itail_ua echo")
    if echo < written:
        raise StudyError(f"bench {name}: itail_ua is printed before the waveforms are written")
    pins = PORTS[name].split()[:-2]
    words = lines[dut].split() if dut is not None else []
    if words[1:len(pins) + 1] != pins:
        raise StudyError(f"bench {name}: no Xdut line that takes {' '.join(pins)} first")
    lines[dut] = " ".join([words[0], *(f"{pin}_pin" for pin in pins), *words[len(pins) + 1:]])
    lines[dut + 1:dut + 1] = [f"Vpin{pin} {pin} {pin}_pin 0" for pin in pins]
    written, echo = written + len(pins), echo + len(pins)
    lowest = [f"let tail_low = v(xdut.{tails[0]})"]
    lowest += [f"let tail_low = tail_low + (v(xdut.{node}) - tail_low) * (v(xdut.{node}) lt tail_low)" for node in tails[1:]]
    wrdata = lines[written].rsplit(" ", 1)[0] + " tail_low"
    currents = f"wrdata {name}_pins.txt " + " ".join(f"v({pin.lower()}) i(vpin{pin.lower()})" for pin in pins)
    return lines[:written] + lowest + [wrdata, currents] + lines[written + 1:echo + 1] + ['echo "deck done"', ".endc"]


def pin_capacitance(module, name, folder):
    """{pin: its greatest charge over swing} over the edges of its own pair, the bench's sources ramping it."""
    gate = module.GATES[name]
    pins = PORTS[name].split()[:-2]
    path = Path(folder) / f"{name}_pins.txt"
    try:
        waves = module.read_columns(path, [column for pin in pins for column in (f"v({pin.lower()})", f"i(vpin{pin.lower()})")])
    except module.WaveError as error:
        raise StudyError(str(error)) from None
    times = waves["time"]
    found = {}
    for case in module.cases(gate):
        for pin in (case.input, case.input + "N"):
            volts, amps = waves[f"v({pin.lower()})"], waves[f"i(vpin{pin.lower()})"]
            points, currents = module.window(times, amps, case.start, case.end)
            charge = sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(points, points[1:], currents, currents[1:]))
            end = min(case.end, times[-1])
            swing = abs(module.value_at(times, volts, end) - module.value_at(times, volts, case.start))
            if swing < 0.1:
                raise StudyError(f"{path}: {pin} moves by {swing * 1e3:.0f} mV in {case.name()}, too little to take its charge")
            found[pin] = max(found.get(pin, 0.0), abs(charge) / swing)
    return found


def deck(run, corner, bench, support):
    lines = [f"* gate study: {run.gate} {run.topology} {run.point} at {corner.name}", *char.model_lines(corner),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", support, run.cell,
             *bench_body(run.gate, bench, run.tails), ".end"]
    return "\n".join(lines) + "\n"


def judge(module, name, folder, vdd):
    """The bench's figures and the output levels from the waveforms, judged case by case as benches/gates.py does.
    Returns (figures, worst case of each, void reason)."""
    gate = module.GATES[name]
    path = Path(folder) / f"{name}_waves.txt"
    try:
        waves = module.read_columns(path, [f"in_{pin.lower()}" for pin in gate.inputs] + ["v(y)", "v(yn)", "tail_low"])
    except module.WaveError as error:
        raise StudyError(str(error)) from None
    waves["v(xdut.tail)"] = waves.pop("tail_low")
    times = waves["time"]
    if times[0] > 0 or times[-1] < gate.stop * module.NS * (1 - 1e-6):
        raise StudyError(f"{path}: covers {times[0] / module.NS:.4g} to {times[-1] / module.NS:.4g} ns, not the run's "
                         f"0 to {gate.stop:g} ns")
    results, highs, lows = [], [], []
    for case in module.cases(gate):
        try:
            results.append(module.judge_case(case, waves, gate, case.number == 1))
            after = [module.settled(times, waves[wave], case.end, wave) for wave in ("v(y)", "v(yn)")]
        except module.WaveError as error:
            return None, {}, f"{case.name()}: {error}"
        highs.append((vdd - max(after), case))
        lows.append((vdd - min(after), case))
    switching = [result for result in results if result.case.sensitising]
    slowest = max(switching, key=lambda result: result.delay)
    narrowest = min(switching, key=lambda result: result.swing)
    lowest = min(switching, key=lambda result: result.tail)
    high = max(highs, key=lambda pair: pair[0])
    low = min(lows, key=lambda pair: pair[0])
    figures = {"delay_ps": slowest.delay * 1e12, "swing_mv": narrowest.swing * 1e3, "tail_node_mv": lowest.tail * 1e3,
               "high_mv": high[0] * 1e3, "low_mv": low[0] * 1e3}
    worst = {"delay_ps": f"{slowest.case.name()}, {slowest.case.edge()}",
             "swing_mv": narrowest.case.name(), "tail_node_mv": lowest.case.name(),
             "high_mv": high[1].name(), "low_mv": low[1].name()}
    return figures, worst, ""


def read_current(log):
    found = dict(FIGURE_LINE.findall(log))
    if "itail_ua" not in found:
        raise StudyError("the deck printed no itail_ua")
    try:
        value = float(found["itail_ua"])
    except ValueError:
        raise StudyError(f"itail_ua is not a number: {found['itail_ua']!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"itail_ua is not finite: {found['itail_ua']!r}")
    return value


def simulate(run, corner, bench, support, init, module):
    """Run one point of one gate at one corner. A case that the bench's script fails voids the point; any other
    failure stops the study."""
    folder = WORK / run.gate / run.topology / run.point / corner.name
    text = deck(run, corner, bench, support)
    saved = folder / "figures.json"
    if saved.exists() and (folder / "deck.sp").exists() and (folder / "deck.sp").read_text() == text:
        record = json.loads(saved.read_text())
        run.figures, run.worst, run.void, run.seconds = record["figures"], record["worst"], record["void"], record["seconds"]
        return run
    saved.unlink(missing_ok=True)
    for old in (f"{run.gate}_waves.txt", f"{run.gate}_pins.txt"):
        (folder / old).unlink(missing_ok=True)
    try:
        log, run.seconds = char.run_deck(folder, text, init)
    except char.CharError as error:
        raise StudyError(str(error)) from None
    figures, run.worst, run.void = judge(module, run.gate, folder, corner.vdd)
    if figures is not None:
        figures["itail_ua"] = read_current(log)
        capacitance = pin_capacitance(module, run.gate, folder)
        lower = STACKS[run.gate][0]
        figures["lower_pin_ff"] = 1e15 * max(capacitance[lower], capacitance[lower + "N"])
        figures["upper_pin_ff"] = 1e15 * max(value for pin, value in capacitance.items() if pin.rstrip("N") != lower)
        run.worst["pins"] = " ".join(f"{pin} {1e15 * value:.2f}" for pin, value in capacitance.items())
        run.figures = figures
    write_atomic(saved, json.dumps({"figures": run.figures, "worst": run.worst, "void": run.void,
                                    "seconds": run.seconds}) + "\n")
    return run


def plan(names, gates, extracted):
    runs = []
    for name in names:
        study = TOPOLOGIES[name]
        for sizes in study.points:
            for gate in gates:
                netlist = study.build(gate, sizes)
                runs.append((gate, study.name, label(sizes), subckt(gate, netlist, sizes.get("wire", 1.0)),
                             tuple(netlist.tails)))
    for gate, point, path in extracted:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise StudyError(f"{path}: cannot read it: {error.strerror}") from None
        runs.append((gate, "extracted", point, text, extracted_tails(text, gate)))
    return runs


def extracted_tails(text, gate):
    """The tail nodes of an extracted gate: the drains of its VBN devices other than the rails."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "Xx" and "sg13_lv_nmos" in words and words[2] == "VBN":
            for node in (words[1], words[3]):
                if node not in ("VSS", "VDD", "VSUB") and node not in found:
                    found.append(node)
    if not found:
        raise StudyError(f"the extracted {gate} netlist has no device on VBN")
    return tuple(found)


def cell_text(name, folder):
    path = Path(folder) / f"{name}.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read it: {error.strerror}") from None


def sweep(names, gates, extracted, corners, runs=RUNS, cells=EXTRACTED):
    setup = char.read_setup(CONFIG)
    chosen = {corner.name: corner for corner in setup.corners if corner.name in corners}
    benches = {gate: Path(f"benches/{gate}.sp").read_text() for gate in gates | {gate for gate, _, _ in extracted}}
    support = cell_text("upclat_buf_1", cells) + "\n" + cell_text("upclat_bias_1", cells)
    init = char.spice_init(WORK)
    module = post_module()
    jobs = [Run(gate, topology, point, corner, cell, tails)
            for gate, topology, point, cell, tails in plan(names, sorted(gates), extracted) for corner in chosen]
    print(f"gate study: {len(jobs)} runs, {runs} at a time, in {WORK}", flush=True)
    began = time.monotonic()
    done = []
    with concurrent.futures.ThreadPoolExecutor(runs) as pool:
        futures = [pool.submit(simulate, job, chosen[job.corner], benches[job.gate], support, init, module) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            done.append(run)
            print(f"[{len(done)}/{len(jobs)}] {describe_run(run)}", flush=True)
    print(f"gate study: {len(jobs)} runs in {time.monotonic() - began:.0f} s", flush=True)
    return done


def describe_run(run):
    head = f"{run.gate} {run.topology} {run.point} {run.corner}"
    if run.void:
        return f"{head}: void, {run.void}"
    figures = run.figures
    return (f"{head}: delay {figures['delay_ps']:.2f} ps ({run.worst['delay_ps']}), swing {figures['swing_mv']:.1f} mV, "
            f"tail node {figures['tail_node_mv']:.1f} mV, current {figures['itail_ua']:.0f} uA, "
            f"high {figures['high_mv']:.1f} and low {figures['low_mv']:.1f} mV below VDD, "
            f"inputs {figures['lower_pin_ff']:.1f} fF lower and {figures['upper_pin_ff']:.1f} fF upper")


# Judging

def passes(figures, name):
    low, high = (LIMITS | LEVELS)[name]
    value = figures[name]
    return (low is None or value >= low) and (high is None or value <= high)


def keeps_rows(corners):
    """Every row but the delay, and the output levels, at every corner."""
    names = [name for name in LIMITS | LEVELS if name != "delay_ps"]
    return all(passes(figures, name) for figures in corners.values() for name in names)


def meets(corners):
    return keeps_rows(corners) and all(passes(figures, "delay_ps") for figures in corners.values())


def gathered(runs):
    """{(topology, point): {gate: {corner: figures}}}, without the points that any run of voided."""
    found, voided = {}, set()
    for run in runs:
        key = (run.topology, run.point)
        if run.void or run.figures is None:
            voided.add(key)
            continue
        found.setdefault(key, {}).setdefault(run.gate, {})[run.corner] = run.figures
    return {key: value for key, value in found.items() if key not in voided}


def worst_gate(gates, corner, name="delay_ps"):
    return max(figures[corner][name] for figures in gates.values())


def front(candidates, corner=SLOW):
    """The points that no other beats in both the worst gate's delay and the greatest current at a corner, fastest
    first."""
    def score(key):
        gates = candidates[key]
        return worst_gate(gates, corner), worst_gate(gates, corner, "itail_ua")

    kept = []
    for key in candidates:
        mine = score(key)
        beaten = any(score(other)[0] <= mine[0] and score(other)[1] <= mine[1] and score(other) != mine
                     for other in candidates if other != key)
        if not beaten:
            kept.append(key)
    return sorted(kept, key=lambda key: (score(key), key))


def eligible(points, gates, corners=(TYPICAL, SLOW)):
    """The points that ran every gate at every corner and keep every row but the delay."""
    return {key: value for key, value in points.items()
            if set(value) >= set(gates) and all(set(value[gate]) >= set(corners) and keeps_rows(value[gate]) for gate in gates)}


# Report pieces

def table(points, keys, gates):
    head = "| Topology | Point | " + " | ".join(f"{gate.upper()} delay, typ / slow" for gate in gates)
    head += " | Least swing, typ / slow | Least tail node, slow | Current, slow | Highest 1, slow | Lower input, slow |"
    lines = [head, "|" + "---|" * (len(gates) + 7)]
    for key in keys:
        value = points[key]
        delays = [f"{value[gate][TYPICAL]['delay_ps']:.1f} / {value[gate][SLOW]['delay_ps']:.1f} ps" for gate in gates]
        least = lambda corner, name: min(value[gate][corner][name] for gate in gates)  # noqa: E731
        most = lambda corner, name: max(value[gate][corner][name] for gate in gates)  # noqa: E731
        lines.append(f"| {key[0]} | {key[1]} | " + " | ".join(delays) +
                     f" | {least(TYPICAL, 'swing_mv'):.0f} / {least(SLOW, 'swing_mv'):.0f} mV | "
                     f"{least(SLOW, 'tail_node_mv'):.0f} mV | {most(SLOW, 'itail_ua'):.0f} uA | "
                     f"VDD - {most(SLOW, 'high_mv'):.0f} mV | {most(SLOW, 'lower_pin_ff'):.1f} fF |")
    return "\n".join(lines)


def write_points(runs, path):
    names = ("delay_ps", "swing_mv", "tail_node_mv", "itail_ua", "high_mv", "low_mv", "lower_pin_ff", "upper_pin_ff")
    lines = [",".join(("gate", "topology", "point", "corner", *names, "worst_delay", "pins_ff", "void"))]
    for run in sorted(runs, key=lambda run: (run.gate, run.topology, run.point, run.corner)):
        values = [f"{run.figures[name]:.6g}" if run.figures and name in run.figures else "" for name in names]
        reason = run.void.replace(",", ";")
        lines.append(",".join((run.gate, run.topology, run.point, run.corner, *values,
                               run.worst.get("delay_ps", "").replace(",", ";"), run.worst.get("pins", ""), reason)))
    write_atomic(path, "\n".join(lines) + "\n")


def summary(runs, names, gates):
    points = gathered(runs)
    write_points(runs, WORK / "points.csv")
    print(f"wrote {WORK / 'points.csv'}")
    gates = [gate for gate in GATES if gate in gates]
    shown = []
    for name in names + (["extracted"] if any(key[0] == "extracted" for key in points) else []):
        mine = {key: value for key, value in points.items() if key[0] == name}
        candidates = eligible(mine, gates)
        keys = front(candidates)
        shown += keys
        title = TOPOLOGIES[name].title if name in TOPOLOGIES else "extracted gates"
        print(f"{name} ({title}): {len(mine)} points ran, {len(candidates)} keep every row but the delay, "
              f"front of {len(keys)}")
    winners = [key for key, value in eligible(points, gates).items() if all(meets(value[gate]) for gate in gates)]
    print("meets every gate row with 50 ps at both corners: " + (", ".join(f"{a} {b}" for a, b in winners) or "none"))
    print(table(points, shown, gates))
    return winners


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep two-level gate circuits on the gates' benches.")
    parser.add_argument("--only", action="append", choices=sorted(TOPOLOGIES) + ["extracted"],
                        help="one topology (repeatable); extracted runs only the netlists given with --extracted")
    parser.add_argument("--gate", action="append", choices=GATES, help="one gate (repeatable)")
    parser.add_argument("--extracted", action="append", default=[], metavar="GATE:NAME=PATH",
                        help="an extracted gate netlist to run as well (repeatable)")
    parser.add_argument("--corner", action="append", choices=[TYPICAL, SLOW], help="one corner (repeatable)")
    parser.add_argument("--cells", type=Path, default=EXTRACTED, help="folder of the extracted buffer and bias mirror")
    parser.add_argument("--runs", type=int, default=RUNS, help="ngspice runs at a time")
    options = parser.parse_args(argv)
    names = [name for name in options.only or list(TOPOLOGIES) if name != "extracted"]
    gates = set(options.gate or GATES)
    extracted = []
    for entry in options.extracted:
        gate, _, rest = entry.partition(":")
        point, _, path = rest.partition("=")
        if gate not in GATES or not point or not path:
            parser.error(f"--extracted {entry}: give GATE:NAME=PATH with GATE one of {', '.join(GATES)}")
        extracted.append((gate, point, path))
    try:
        runs = sweep(names, gates, extracted, options.corner or [TYPICAL, SLOW], options.runs, options.cells)
        summary(runs, names, gates | {gate for gate, _, _ in extracted})
    except (StudyError, char.CharError) as error:
        print(f"gate study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
