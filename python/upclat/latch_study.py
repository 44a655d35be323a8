# Latch study sweep

import argparse
import concurrent.futures
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import char, svgplot
from .files import write_atomic

COMMAND = "python -m upclat.latch_study"
CONFIG = Path("signoff/upclat.toml")
BENCH = Path("benches/latch.sp")
EXTRACTED = Path("build/extracted")
WORK = Path("build/latch_study")
RUNS = 3

FIGURES = ("clk_q_ps", "loop_gain", "swing_mv", "tail_node_mv", "hold_mv", "itail_ua")
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"

# Latch rows of the locked limits, and the project's loop gain row
LIMITS = {
    "swing_mv": (300.0, 500.0),
    "itail_ua": (150.0, 230.0),
    "tail_node_mv": (180.0, None),
    "hold_mv": (250.0, None),
    "loop_gain": (2.0, None),
    "clk_q_ps": (None, 55.0),
}

# Wiring of the drawn latch (Magic, slow corner): Q and QN about 10 fF each, of which 4.6 fF couples them,
# 7.0 fF on the hold pair's source node and 4.2 fF on the data pair's
WIRE = {"output": 5.4e-15, "coupling": 4.6e-15, "hold_source": 7.0e-15, "data_source": 4.2e-15}

# Device units: switching fingers of 2 um, mirror units of W 4 um, L 0.5 um
FINGER = 2.0
UNIT = 4.0
UNIT_LENGTH = 0.5
SWITCH_LENGTH = 0.13

MEASURE_FAILED = re.compile(r"^\s*(error:?\s*)?(measure|meas)\b.*(fail|out of interval|not found)|^.*\bmeasure\b.*\bfailed\b",
                            re.I | re.M)
# Output waveforms for the time-constant check: the fall of Q at 7 ns, fitted up to the next edge at 8 ns
WAVES = "waves.txt"
WAVE_NAMES = ("v(q)", "v(qn)")
FALL_EDGE = 7.0e-9
SETTLE_END = 8.0e-9
FIT_SPAN = (0.5, 0.2)
LEAST_STEP = 1e-3

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$", re.M)


class StudyError(Exception):
    pass


# Netlist pieces

def nmos(name, drain, gate, source, width, length=SWITCH_LENGTH, finger=FINGER):
    fingers = max(1, round(width / finger))
    return f"X{name} {drain} {gate} {source} VSUB sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers} m=1"


def pmos(name, drain, gate, source, width, length=SWITCH_LENGTH, finger=FINGER):
    fingers = max(1, round(width / finger))
    return f"X{name} {drain} {gate} {source} VDD sg13_lv_pmos w={width:g}u l={length:g}u ng={fingers} m=1"


def rppd(name, top, bottom, length):
    return f"X{name} {top} {bottom} VSUB rppd w=0.5u l={length:g}u b=0"


def tail(name, drain, units):
    return nmos(name, drain, "VBN", "VSS", units * UNIT, UNIT_LENGTH, UNIT)


def dummies(prefix, nets):
    return [nmos(f"{prefix}{index}", net, "VSUB", "VSUB", FINGER) for index, net in enumerate(nets)]


def wire_load(nodes, scale=1.0):
    """Capacitors standing for the drawn latch's wiring, on the outputs and the pairs' source nodes."""
    if scale == 0:
        return []
    wire = {key: value * scale for key, value in WIRE.items()}
    lines = [f"Cwq Q VSUB {wire['output']:g}", f"Cwqn QN VSUB {wire['output']:g}", f"Cwx Q QN {wire['coupling']:g}"]
    lines += [f"Cwh{index} {node} VSUB {wire['hold_source']:g}" for index, node in enumerate(nodes.get("hold", []))]
    lines += [f"Cwd{index} {node} VSUB {wire['data_source']:g}" for index, node in enumerate(nodes.get("data", []))]
    return lines


def subckt(body):
    return "\n".join([".subckt upclat_latch_1 D DN CK CKN Q QN VBN VDD VSS VNW VSUB", *body, ".ends upclat_latch_1"])


# Topologies

@dataclass
class Topology:
    name: str
    title: str
    build: object                 # sizes -> (device lines, wire nodes)
    tails: tuple = ("tail",)
    points: list = field(default_factory=list)

    def netlist(self, sizes):
        devices, nodes = self.build(sizes)
        return subckt(devices + wire_load(nodes, sizes.get("wire", 1.0)))


def core(sizes):
    """Data, hold and clock pairs on one tail: the drawn latch's core, loads left to the topology."""
    lines = [
        nmos("M1", "QN", "D", "DP", sizes["data"]),
        nmos("M2", "Q", "DN", "DP", sizes["data"]),
        nmos("M3", "QN", "Q", "HP", sizes["hold"]),
        nmos("M4", "Q", "QN", "HP", sizes["hold"]),
        nmos("M5", "DP", "CK", "tail", sizes["clock"]),
        nmos("M6", "HP", "CKN", "tail", sizes["clock"]),
        tail("M7", "tail", sizes["units"]),
        *dummies("MD", ["QN", "QN", "Q", "Q", "DP", "DP"]),
    ]
    return lines, {"hold": ["HP"], "data": ["DP"]}


def resistive(sizes):
    lines, nodes = core(sizes)
    return [rppd("R1", "VDD", "QN", sizes["load"]), rppd("R2", "VDD", "Q", sizes["load"]), *lines], nodes


def clamped(sizes):
    """rppd loads, each with a diode-connected PMOS across it that sets the low level."""
    lines, nodes = resistive(sizes)
    return lines + [pmos("M8", "QN", "QN", "VDD", sizes["clamp"]), pmos("M9", "Q", "Q", "VDD", sizes["clamp"])], nodes


def triode(sizes):
    """PMOS loads in triode, gates on VSS: a resistance that grows with the drop across it."""
    lines, nodes = core(sizes)
    length = sizes["pload_l"]
    return [pmos("M8", "QN", "VSS", "VDD", sizes["pload"], length, sizes["pload"]),
            pmos("M9", "Q", "VSS", "VDD", sizes["pload"], length, sizes["pload"]), *lines], nodes


def dynamic(sizes):
    """rppd loads, each shunted by a PMOS whose gate is the data pair's source node: low while transparent, high while holding."""
    lines, nodes = resistive(sizes)
    return lines + [pmos("M8", "QN", "DP", "VDD", sizes["shunt"], sizes["shunt_l"], sizes["shunt"]),
                    pmos("M9", "Q", "DP", "VDD", sizes["shunt"], sizes["shunt_l"], sizes["shunt"])], nodes


def triple(sizes):
    """Data and hold pairs on tails of their own, each with a third device that the clock turns on to take its current."""
    half = sizes["units"] / 2
    lines = [
        rppd("R1", "VDD", "QN", sizes["load"]), rppd("R2", "VDD", "Q", sizes["load"]),
        nmos("M1", "QN", "D", "tail", sizes["data"]),
        nmos("M2", "Q", "DN", "tail", sizes["data"]),
        nmos("M5", "VDD", "CKN", "tail", sizes["clock"]),
        tail("M7", "tail", half),
        nmos("M3", "QN", "Q", "tailh", sizes["hold"]),
        nmos("M4", "Q", "QN", "tailh", sizes["hold"]),
        nmos("M6", "VDD", "CK", "tailh", sizes["clock"]),
        tail("M8", "tailh", half),
        *dummies("MD", ["QN", "QN", "Q", "Q", "tail", "tail"]),
    ]
    return lines, {"hold": ["tailh"], "data": ["tail"]}


def grid(base, **axes):
    """Every combination of the axes over a base point."""
    points = [dict(base)]
    for key, values in axes.items():
        points = [dict(point, **{key: value}) for point in points for value in values]
    return points


DRAWN = {"data": 4, "hold": 12, "clock": 4, "units": 4, "load": 4.0}


def label(sizes):
    return "_".join(f"{key}{value:g}" for key, value in sizes.items())


TOPOLOGIES = {}


def topology(name, title, build, points, tails=("tail",)):
    TOPOLOGIES[name] = Topology(name, title, build, tails, points)


topology("drawn", "rppd loads, data and hold pairs on one clocked tail", resistive,
         [DRAWN]
         + grid(DRAWN, hold=[4, 6, 8], load=[4.4, 4.8, 5.2, 5.6])
         + grid(dict(DRAWN, hold=4, load=5.2), clock=[3, 5, 6, 8])
         + grid(dict(DRAWN, hold=4, load=5.2), data=[3])
         + grid(dict(DRAWN, hold=4, load=5.2), units=[3, 5]))

# The drawn circuit under less wiring than the stated load, as a bound on what layout can win
topology("wiring", "the drawn circuit with a share of the stated wire load", resistive,
         grid(dict(DRAWN, hold=4, load=5.2), wire=[0.5, 0]) + grid(dict(DRAWN, hold=6, load=4.4), wire=[0.5, 0]))

CLAMPED = dict(DRAWN, hold=3, clock=5, load=6.0, clamp=4)
topology("clamp", "rppd loads with a diode-connected PMOS across each", clamped,
         [CLAMPED]
         + grid(CLAMPED, load=[5.5, 6.5])
         + grid(CLAMPED, clamp=[3, 6])
         + grid(dict(CLAMPED, load=6.5), clock=[4, 6])
         + grid(dict(CLAMPED, hold=4), load=[5.5, 6.0, 6.5])
         + [dict(CLAMPED, hold=4, clock=4, clamp=6), dict(CLAMPED, hold=2, load=8.0, clamp=8)])

TRIODE = dict(DRAWN, hold=6, pload=2.0, pload_l=0.13)
TRIODE.pop("load")
topology("triode", "PMOS loads in triode, gates on VSS", triode,
         grid(TRIODE, hold=[4, 6, 8, 10], pload=[1.8, 2.0]) + [dict(TRIODE, hold=4, pload=1.6), dict(TRIODE, hold=8, pload=1.6)])

DYNAMIC = dict(DRAWN, hold=4, load=6.5, shunt=1.0, shunt_l=0.13)
topology("dynamic", "rppd loads shunted by PMOS gated from the data pair's source node", dynamic,
         [DYNAMIC, dict(DYNAMIC, shunt=2.0), dict(DYNAMIC, shunt=0.5, load=5.6), dict(DYNAMIC, hold=3, clock=5, load=6.0),
          dict(DYNAMIC, hold=6, load=5.6)])

TRIPLE = dict(DRAWN, hold=4, clock=8, load=8.0)
topology("triple", "data and hold pairs on tails of their own, each emptied by a clocked third device", triple,
         [TRIPLE] + grid(TRIPLE, clock=[4, 12]) + [dict(TRIPLE, hold=8, load=7.0)], tails=("tail", "tailh"))


# Sweep

@dataclass
class Run:
    topology: str
    point: str
    corner: str
    sizes: dict
    cell: str                     # latch netlist text
    tails: tuple
    figures: dict = None
    void: str = ""
    seconds: float = 0.0
    waves: bool = False


def cell_text(name, folder=EXTRACTED):
    path = Path(folder) / f"{name}.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read it: {error.strerror}") from None


def bench_body(text, tails, waves=False):
    """The latch bench after its title, with a measure for every extra tail node and an end marker, and the outputs'
    waveforms when asked."""
    lines = text.splitlines()[1:]
    anchor = next((index for index, line in enumerate(lines) if line.startswith("meas tran tail_low MIN v(xdut.tail)")), None)
    if anchor is None:
        raise StudyError(f"{BENCH}: no tail_low measure on v(xdut.tail)")
    extra = []
    for index, node in enumerate(tails[1:], 1):
        extra += [lines[anchor].replace("tail_low", f"tail_low{index}").replace("xdut.tail", f"xdut.{node}"),
                  f"let tail_low = min(tail_low, tail_low{index})"]
    lines[anchor + 1:anchor + 1] = extra
    end = max((index for index, line in enumerate(lines) if line.strip() == ".endc"), default=None)
    if end is None:
        raise StudyError(f"{BENCH}: no .endc")
    lines.insert(end, 'echo "deck done"')
    if waves:
        ran = next((index for index, line in enumerate(lines) if line.startswith("tran ")), None)
        if ran is None:
            raise StudyError(f"{BENCH}: no tran line")
        lines[ran + 1:ran + 1] = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(WAVE_NAMES)}"]
    return lines


def deck(run, corner, bench, support):
    """A whole deck: models and corner, the bench's cells and the latch under study, then the bench."""
    lines = [f"* latch study: {run.topology} {run.point} at {corner.name}", *char.model_lines(corner),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", support, run.cell, *bench_body(bench, run.tails, run.waves),
             ".end"]
    return "\n".join(lines) + "\n"


def read_figures(log):
    """The bench's figures from a deck's output; a missing or garbled figure fails."""
    found = {}
    for name, text in FIGURE_LINE.findall(log):
        if name in FIGURES:
            try:
                value = float(text)
            except ValueError:
                raise StudyError(f"figure {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"figure {name} is not finite: {text!r}")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StudyError(f"the deck printed no {', '.join(missing)}")
    return found


def simulate(run, corner, bench, support, init):
    """Run one point at one corner. A failed measure voids the point; any other failure stops the study."""
    folder = WORK / run.topology / run.point / (corner.name + ("_waves" if run.waves else ""))
    text = deck(run, corner, bench, support)
    saved = folder / "figures.json"
    if saved.exists() and (folder / "deck.sp").exists() and (folder / "deck.sp").read_text() == text:
        record = json.loads(saved.read_text())
        run.figures, run.void, run.seconds = record["figures"], record["void"], record["seconds"]
        return run
    saved.unlink(missing_ok=True)
    try:
        log, run.seconds = char.run_deck(folder, text, init)
        run.figures = read_figures(log)
        if run.waves:
            wave = char.read_waves(folder / WAVES, WAVE_NAMES, 1)[0]
            output = [q - qn for q, qn in zip(wave["v(q)"], wave["v(qn)"])]
            run.figures["tau_ps"] = 1e12 * time_constant(wave["time"], output)
    except char.CharError as error:
        log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
        failed = MEASURE_FAILED.search(log)
        if not failed:
            raise StudyError(str(error)) from None
        run.void = failed.group(0).strip()
    write_atomic(saved, json.dumps({"figures": run.figures, "void": run.void, "seconds": run.seconds}) + "\n")
    return run


def plan(names, extracted):
    runs = []
    for name in names:
        study = TOPOLOGIES[name]
        for sizes in study.points:
            runs.append((study.name, label(sizes), sizes, study.netlist(sizes), study.tails))
    for name, path in extracted:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise StudyError(f"{path}: cannot read it: {error.strerror}") from None
        runs.append(("extracted", name, {}, text, ("tail",)))
    return runs


def sweep(names, extracted, corners, runs=RUNS, cells=EXTRACTED, waves=False):
    setup = char.read_setup(CONFIG)
    chosen = [corner for corner in setup.corners if corner.name in corners]
    bench = BENCH.read_text()
    support = cell_text("upclat_buf_1", cells) + "\n" + cell_text("upclat_bias_1", cells)
    init = char.spice_init(WORK)
    jobs = [Run(topology, point, corner.name, sizes, cell, tails, waves=waves and topology == "extracted")
            for topology, point, sizes, cell, tails in plan(names, extracted) for corner in chosen]
    by_name = {corner.name: corner for corner in chosen}
    print(f"latch study: {len(jobs)} runs, {runs} at a time", flush=True)
    began = time.monotonic()
    done = []
    with concurrent.futures.ThreadPoolExecutor(runs) as pool:
        futures = [pool.submit(simulate, job, by_name[job.corner], bench, support, init) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            done.append(run)
            shown = run.void and f"void: {run.void}" or " ".join(f"{key} {value:.4g}" for key, value in run.figures.items())
            print(f"[{len(done)}/{len(jobs)}] {run.topology} {run.point} {run.corner}: {shown}", flush=True)
    print(f"latch study: {len(jobs)} runs in {time.monotonic() - began:.0f} s", flush=True)
    return done


def time_constant(times, output, edge=FALL_EDGE, end=SETTLE_END, span=FIT_SPAN):
    """The output's time constant after the edge, from a straight-line fit of its slope against its value over the part
    of the step between the two shares of span, where the hold pair has let go. The settled level need not be reached."""
    start = next((value for moment, value in zip(times, output) if moment >= edge), None)
    last = [value for moment, value in zip(times, output) if moment <= end][-1]
    if start is None or abs(start - last) < LEAST_STEP:
        raise StudyError("the output does not step after the edge")
    step = abs(start - last)
    chosen = [index for index in range(1, len(times) - 1)
              if edge <= times[index] <= end and span[1] * step <= abs(output[index] - last) <= span[0] * step]
    if len(chosen) < 5:
        raise StudyError(f"{len(chosen)} samples between {span[0]:.0%} and {span[1]:.0%} of the step, too few to fit")
    values = [output[index] for index in chosen]
    slopes = [(output[index + 1] - output[index - 1]) / (times[index + 1] - times[index - 1]) for index in chosen]
    mean_value, mean_slope = sum(values) / len(values), sum(slopes) / len(slopes)
    spread = sum((value - mean_value) ** 2 for value in values)
    if spread == 0:
        raise StudyError("the output stands still where it should settle")
    gain = sum((value - mean_value) * (slope - mean_slope) for value, slope in zip(values, slopes)) / spread
    if gain >= 0:
        raise StudyError("the output moves away from its settled level")
    return -1 / gain


# Judging

def passes(figures, name):
    low, high = LIMITS[name]
    value = figures[name]
    return (low is None or value >= low) and (high is None or value <= high)


def points(runs):
    """Runs gathered by topology and point: {(topology, point): {corner: figures}}, with voided points left out."""
    gathered, voided = {}, set()
    for run in runs:
        key = (run.topology, run.point)
        if run.void or run.figures is None:
            voided.add(key)
            continue
        gathered.setdefault(key, {})[run.corner] = run.figures
    return {key: value for key, value in gathered.items() if key not in voided}


def keeps_rows(corners):
    """Every latch row but clock-to-Q, at every corner of the point."""
    rows = [name for name in LIMITS if name != "clk_q_ps"]
    return all(passes(figures, name) for figures in corners.values() for name in rows)


def meets(corners):
    return keeps_rows(corners) and all(passes(figures, "clk_q_ps") for figures in corners.values())


def front(candidates, corner=SLOW):
    """The points that no other beats in both loop gain and clock-to-Q at a corner, fastest first."""
    kept = []
    for key, corners in candidates.items():
        mine = corners[corner]
        beaten = any(other[corner]["clk_q_ps"] <= mine["clk_q_ps"] and other[corner]["loop_gain"] >= mine["loop_gain"]
                     and (other[corner]["clk_q_ps"], other[corner]["loop_gain"]) != (mine["clk_q_ps"], mine["loop_gain"])
                     for name, other in candidates.items() if name != key)
        if not beaten:
            kept.append(key)
    return sorted(kept, key=lambda key: (candidates[key][corner]["clk_q_ps"], key))


def eligible(gathered, topology, corner=SLOW):
    """A topology's points that keep every latch row except loop gain and clock-to-Q, at both corners."""
    rows = [name for name in LIMITS if name not in ("clk_q_ps", "loop_gain")]
    return {key: corners for key, corners in gathered.items() if key[0] == topology and len(corners) == 2
            and all(passes(figures, name) for figures in corners.values() for name in rows)}


# Report pieces

def table(gathered, keys):
    head = "| Topology | Point | Loop gain, slow | Clock to Q, slow | Clock to Q, typical | Swing, typical / slow | Tail node, slow | Hold, slow |"
    lines = [head, "|" + "---|" * 8]
    for key in keys:
        slow, typical = gathered[key][SLOW], gathered[key][TYPICAL]
        lines.append(f"| {key[0]} | {key[1]} | {slow['loop_gain']:.2f} | {slow['clk_q_ps']:.0f} ps | {typical['clk_q_ps']:.0f} ps | "
                     f"{typical['swing_mv']:.0f} / {slow['swing_mv']:.0f} mV | {slow['tail_node_mv']:.0f} mV | {slow['hold_mv']:.0f} mV |")
    return "\n".join(lines)


def svg(fronts, caption, run="", width=640, height=420):
    """A plot of loop gain against clock-to-Q at the slow corner, one marked line for each topology's front."""
    left, right, top, bottom = 60, 170, 20, 60
    values = [point for line in fronts.values() for point in line]
    speeds = [x for x, _ in values] + [55.0]
    gains = [y for _, y in values] + [2.0]
    x_low, x_high = 10 * math.floor(min(speeds) / 10), 10 * math.ceil(max(speeds) / 10)
    y_low, y_high = math.floor(min(gains) * 2) / 2, math.ceil(max(gains) * 2) / 2
    step = 10 if x_high - x_low <= 120 else 20
    y_ticks, tick = [], y_low
    while tick <= y_high + 1e-9:
        y_ticks.append((tick, f"{tick:.1f}"))
        tick += 0.5
    panel = svgplot.Panel(
        left, top, width - left - right, height - top - bottom, (x_low, x_high), (y_low, y_high),
        [(tick, f"{tick}") for tick in range(int(x_low), int(x_high) + 1, step)], y_ticks,
        "clock to Q at the slow corner (ps)", "loop gain at the slow corner",
        [svgplot.Line(name, sorted(line)) for name, line in fronts.items()],
        [svgplot.Guide("x", 55, "55 ps"), svgplot.Guide("y", 2, "loop gain 2")])
    return svgplot.chart([panel], width, height, COMMAND, caption, run)


def write_points(runs, path):
    """Every run's figures, one line a run, with the reason of each voided one."""
    names = FIGURES + ("tau_ps",)
    lines = [",".join(("topology", "point", "corner", *names, "void"))]
    for run in sorted(runs, key=lambda run: (run.topology, run.point, run.corner)):
        values = [f"{run.figures[name]:.6g}" if run.figures and name in run.figures else "" for name in names]
        lines.append(",".join((run.topology, run.point, run.corner, *values, run.void.replace(",", ";"))))
    write_atomic(path, "\n".join(lines) + "\n")


def summary(runs, figure_path, names, command=COMMAND):
    gathered = points(runs)
    write_points(runs, WORK / "points.csv")
    print(f"wrote {WORK / 'points.csv'}")
    fronts, rows = {}, []
    for name in names + (["extracted"] if any(key[0] == "extracted" for key in gathered) else []):
        candidates = eligible(gathered, name)
        keys = front(candidates)
        fronts[name] = [(candidates[key][SLOW]["clk_q_ps"], candidates[key][SLOW]["loop_gain"]) for key in keys]
        rows += keys
        passing = [key for key in candidates if keeps_rows(candidates[key])]
        best = min(passing, key=lambda key: max(corner["clk_q_ps"] for corner in candidates[key].values()), default=None)
        shown = best and f"{best[1]}, {candidates[best][SLOW]['clk_q_ps']:.0f} ps slow, loop gain {candidates[best][SLOW]['loop_gain']:.2f}"
        title = TOPOLOGIES[name].title if name in TOPOLOGIES else "extracted latches"
        print(f"{name} ({title}): {len(candidates)} points keep the rows, front of {len(keys)}, "
              f"fastest at a loop gain of 2: {shown or 'none'}")
    winners = [key for key, corners in gathered.items() if len(corners) == 2 and meets(corners)]
    print("meets every latch row with 55 ps: " + (", ".join(f"{a} {b}" for a, b in winners) or "none"))
    print(table(gathered, rows))
    if figure_path:
        write_atomic(figure_path, svg({name: line for name, line in fronts.items() if line},
                                      f"{COMMAND}: front of each topology, slow corner", command))
        print(f"wrote {figure_path}")
    return winners


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep latch topologies and sizes on the latch bench.")
    parser.add_argument("--only", action="append", choices=sorted(TOPOLOGIES) + ["extracted"],
                        help="one topology (repeatable); extracted runs only the netlists given with --extracted")
    parser.add_argument("--extracted", action="append", default=[], metavar="NAME=PATH",
                        help="an extracted latch netlist to run as well (repeatable)")
    parser.add_argument("--corner", action="append", choices=[TYPICAL, SLOW], help="one corner (repeatable)")
    parser.add_argument("--cells", type=Path, default=EXTRACTED, help="folder of the extracted buffer and bias mirror")
    parser.add_argument("--runs", type=int, default=RUNS, help="ngspice runs at a time")
    parser.add_argument("--figure", type=Path, help="write the plot of the fronts here")
    parser.add_argument("--waves", action="store_true", help="also fit the output time constant of each extracted latch")
    options = parser.parse_args(argv)
    names = [name for name in options.only or list(TOPOLOGIES) if name != "extracted"]
    extracted = []
    for entry in options.extracted:
        name, _, path = entry.partition("=")
        if not name or not path:
            parser.error(f"--extracted {entry}: give NAME=PATH")
        extracted.append((name, path))
    try:
        runs = sweep(names, extracted, options.corner or [TYPICAL, SLOW], options.runs, options.cells, options.waves)
        summary(runs, options.figure, names, " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)]))
    except (StudyError, char.CharError) as error:
        print(f"latch study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
