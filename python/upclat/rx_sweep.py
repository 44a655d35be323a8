# Receiver sizing sweep

import argparse
import concurrent.futures
import importlib.util
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import char
from .files import write_atomic

COMMAND = "python -m upclat.rx_sweep"
CONFIG = Path("signoff/upclat.toml")
BENCH = Path("benches/rx.sp")
POST = Path("benches/rx.py")
EXTRACTED = Path("build/extracted")
WORK = Path("build/rx_sweep")
RUNS = 3
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"

# Locked receiver rows, and the held difference that two buffers must deliver to stop a divider
LIMITS = {"swing_mv": (300.0, 500.0), "hold_mv": (50.0, None), "idle_edges": (None, 0), "max_toggle_ghz": (3.0, None)}
DIVIDER_STOP = 200.0

# Stated wiring, from the drawn receiver (signoff extract): each output to the substrate and to the other,
# each tail node, and the reference of an offset pair
WIRE = {"output": 4e-15, "coupling": 3e-15, "tail": 6e-15, "second_tail": 8e-15, "reference": 2e-15}

# Device units: switching fingers of 2 um, mirror units of W 4 um, L 0.5 um, rppd W 0.5 um
FINGER = 2.0
UNIT = 4.0
UNIT_LENGTH = 0.5
SWITCH_LENGTH = 0.13
UNIT_CURRENT = 50e-6
RPPD_WIDTH = 0.5e-6
RPPD_SHEET = 260.0
RPPD_HEADS = 70e-6

FIGURES = ("swing_mv", "delay_ps", "max_toggle_ghz", "idd_ua", "hold_mv", "idle_edges", "high_mv", "low_mv")

# Output levels that the cell's Liberty states, as drops below VDD: a 1 above VDD - 0.03 V, a 0 below VDD - 0.30 V
LEVELS = {"high_mv": (None, 30.0), "low_mv": (300.0, None)}


class SweepError(Exception):
    pass


# Netlist pieces

def rppd_length(ohms):
    """The rppd body length in um for a resistance, by the kit symbol's formula, on a 10 nm grid."""
    length = (ohms - RPPD_HEADS / RPPD_WIDTH) * (RPPD_WIDTH + 6e-9) / RPPD_SHEET
    return round(length * 1e8) / 100


def nmos(name, drain, gate, source, width, length=SWITCH_LENGTH, finger=FINGER):
    fingers = max(1, round(width / finger))
    return f"X{name} {drain} {gate} {source} VSUB sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers} m=1"


def rppd(name, top, bottom, length):
    return f"X{name} {top} {bottom} VSUB rppd w=0.5u l={length:g}u b=0"


def tail(name, drain, units):
    return nmos(name, drain, "VBN", "VSS", units * UNIT, UNIT_LENGTH, UNIT)


def candidate(sizes):
    """The receiver's subcircuit: a CML buffer and a second pair on its own tail, either an offset pair from A against
    a reference that an rppd from VDD makes from replica units, or a skewed pair on A and AN whose A device is ratio
    times the AN device's width; kind none leaves the second pair out."""
    load = rppd_length(sizes["load"] * 1e3)
    lines = [
        rppd("R1", "VDD", "YN", load), rppd("R2", "VDD", "Y", load),
        nmos("M1", "YN", "A", "TAIL", 4), nmos("M2", "Y", "AN", "TAIL", 4),
        tail("M5", "TAIL", 4),
        nmos("M7", "Y", "VSUB", "VSUB", FINGER), nmos("M8", "Y", "VSUB", "VSUB", FINGER),
        f"Cwy Y VSUB {WIRE['output']:g}", f"Cwyn YN VSUB {WIRE['output']:g}", f"Cwx Y YN {WIRE['coupling']:g}",
        f"Cwt TAIL VSUB {WIRE['tail']:g}",
    ]
    if sizes["kind"] == "none":
        pass
    elif sizes["kind"] == "reference":
        reference = rppd_length(sizes["drop"] / (sizes["replica"] * UNIT_CURRENT))
        lines += [
            nmos("M3", "YN", "A", "TAILO", sizes["width"]), nmos("M4", "Y", "VREF", "TAILO", sizes["width"]),
            tail("M6", "TAILO", sizes["units"]), tail("M11", "VREF", sizes["replica"]),
            rppd("R3", "VDD", "VREF", reference),
            f"Cwr VREF VSUB {WIRE['reference']:g}",
        ]
    elif sizes["kind"] == "skewed":
        lines += [
            nmos("M3", "YN", "A", "TAILO", sizes["width"] * sizes["ratio"]), nmos("M4", "Y", "AN", "TAILO", sizes["width"]),
            tail("M6", "TAILO", sizes["units"]),
        ]
    else:
        raise SweepError(f"no receiver kind {sizes['kind']!r}")
    if sizes["kind"] != "none":
        lines += [nmos("M9", "YN", "VSUB", "VSUB", FINGER), nmos("M10", "YN", "VSUB", "VSUB", FINGER),
                  f"Cwo TAILO VSUB {WIRE['second_tail']:g}"]
    return "\n".join([".subckt upclat_rx_1 A AN Y YN VBN VDD VSS VNW VSUB", *lines, ".ends upclat_rx_1"])


def label(sizes):
    if sizes["kind"] == "extracted":
        return f"extracted_{sizes['name']}"
    return "_".join(f"{key}{value:g}" if not isinstance(value, str) else value for key, value in sizes.items())


# Points: load in kOhm, second tail and replica in mirror units, widths in um, reference drop in V
PLANNED = {"kind": "reference", "load": 1.33, "units": 3, "width": 4, "drop": 0.26, "replica": 1}
SKEWED = {"kind": "skewed", "load": 1.33, "units": 2, "width": 4, "ratio": 3}


def grid(base, **axes):
    points = [dict(base)]
    for key, values in axes.items():
        points = [dict(point, **{key: value}) for point in points for value in values]
    return points


POINTS = (
    [{"kind": "none", "load": 1.33}]
    + grid(PLANNED, units=[2, 3, 4], load=[1.2, 1.33, 1.5])
    + grid(PLANNED, width=[8, 16])
    + grid(PLANNED, drop=[0.22, 0.30])
    + grid(PLANNED, replica=[2])
    + grid(SKEWED, ratio=[2, 3, 4], load=[1.33, 1.5])
    + grid(dict(SKEWED, units=4), ratio=[2, 3], load=[1.1, 1.2])
    + grid(dict(SKEWED, units=4, ratio=3), load=[1.0]) + grid(dict(SKEWED, units=4, ratio=4), load=[1.1])
    + grid(dict(SKEWED, width=2), ratio=[3, 4], load=[1.5])
)


# Decks

def post_module():
    """benches/rx.py, loaded by path with the waveform reader beside it."""
    folder = str(POST.parent.resolve())
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec = importlib.util.spec_from_file_location("rx_post", POST)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except OSError as error:
        raise SweepError(f"{POST}: cannot read it: {error.strerror}") from None
    return module


def bench_body(text):
    """The bench after its title, with two buffers after the first load and their output in the idle waveforms."""
    lines = text.splitlines()[1:]
    anchor = next((k for k, line in enumerate(lines) if line.startswith("Xload1 ")), None)
    idle = next((k for k, line in enumerate(lines) if line.strip() == "wrdata $file input output common"), None)
    end = max((k for k, line in enumerate(lines) if line.strip() == ".endc"), default=None)
    if anchor is None or idle is None or end is None:
        raise SweepError(f"{BENCH}: no Xload1 line, idle wrdata line or .endc")
    lines[end:end] = ['echo "deck done"']
    lines[idle] = "  let after = v(s2) - v(s2n)\n  wrdata $file input output common after"
    lines[anchor + 1:anchor + 1] = ["Xafter1 L1 L1N S1 S1N VBN VDD VSS VDD VSS upclat_buf_1",
                                    "Xafter2 S1 S1N S2 S2N VBN VDD VSS VDD VSS upclat_buf_1",
                                    "Xafter3 S2 S2N S3 S3N VBN VDD VSS VDD VSS upclat_buf_1",
                                    "Xafter4 S2 S2N S4 S4N VBN VDD VSS VDD VSS upclat_buf_1"]
    return [line for line in lines if line.strip() != ".end"]


def cell_text(name, folder):
    path = Path(folder) / f"{name}.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: cannot read it: {error.strerror}") from None


def deck(point, sizes, corner, body, support):
    cell = sizes["netlist"] if sizes["kind"] == "extracted" else candidate(sizes)
    lines = [f"* receiver sweep: {point} at {corner.name}", *char.model_lines(corner), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", support, cell, *body, ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    point: str
    corner: str
    sizes: dict
    figures: dict = None
    after: tuple = ()
    seconds: float = 0.0


def levels(module, folder, vdd):
    """The lower of the high levels and the higher of the low levels of Y and YN at the lowest rate, in mV below VDD,
    over the judged window."""
    rate = module.RATES[0]
    path = folder / f"rx_run_{module.mhz(rate)}mhz.txt"
    wave = module.read_columns(path, module.RUN_COLUMNS)
    edges = module.judged_edges(wave["time"], wave["input"], rate)
    start, end = edges[0][0], edges[-1][0]
    inside = {name: [value for time, value in zip(wave["time"], wave[name]) if start <= time < end] for name in ("v(y)", "v(yn)")}
    return {"high_mv": 1e3 * (vdd - min(max(values) for values in inside.values())),
            "low_mv": 1e3 * (vdd - max(min(values) for values in inside.values()))}


def after_buffers(module, folder):
    """The least held difference after two buffers over both idle cases and levels."""
    held = []
    for phase in module.PHASES:
        path = folder / f"rx_idle_{phase}.txt"
        wave = module.read_columns(path, ["after"])
        held += [module.value_at(wave["time"], wave["after"], module.STOP + k * module.LEVEL) for k in (1, 2)]
    return held


def simulate(run, corner, body, support, init, module):
    """Run one point at one corner and judge its waveforms with the bench's own script."""
    folder = WORK / run.point / corner.name
    text = deck(run.point, run.sizes, corner, body, support)
    saved = folder / "figures.json"
    if saved.exists() and (folder / "deck.sp").exists() and (folder / "deck.sp").read_text() == text:
        record = json.loads(saved.read_text())
        run.figures, run.after, run.seconds = record["figures"], tuple(record["after"]), record["seconds"]
        return run
    saved.unlink(missing_ok=True)
    for old in folder.glob("rx_*.txt"):
        old.unlink()
    log, run.seconds = char.run_deck(folder, text, init)
    try:
        found, lines = module.figures(folder)
        run.after = tuple(after_buffers(module, folder))
        found.update(levels(module, folder, corner.vdd))
    except module.WaveError as error:
        raise SweepError(f"{run.point} at {corner.name}: {error}") from None
    run.figures = found
    write_atomic(folder / "notes.txt", "\n".join(lines) + "\n")
    write_atomic(saved, json.dumps({"figures": run.figures, "after": run.after, "seconds": run.seconds}) + "\n")
    return run


def sweep(points, corners, runs=RUNS, cells=EXTRACTED):
    setup = char.read_setup(CONFIG)
    chosen = {corner.name: corner for corner in setup.corners if corner.name in corners}
    body = bench_body(BENCH.read_text())
    support = cell_text("upclat_buf_1", cells) + "\n" + cell_text("upclat_bias_1", cells)
    init = char.spice_init(WORK)
    module = post_module()
    jobs = [Run(label(sizes), name, sizes) for sizes in points for name in chosen]
    print(f"rx sweep: {len(jobs)} runs, {runs} at a time, in {WORK}", flush=True)
    began = time.monotonic()
    done = []
    with concurrent.futures.ThreadPoolExecutor(runs) as pool:
        futures = [pool.submit(simulate, job, chosen[job.corner], body, support, init, module) for job in jobs]
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            done.append(run)
            shown = " ".join(f"{name} {run.figures[name]:.4g}" for name in FIGURES if name in run.figures)
            print(f"[{len(done)}/{len(jobs)}] {run.point} {run.corner}: {shown}, after two buffers "
                  f"{min(run.after) * 1e3:.1f} mV ({run.seconds:.0f} s)", flush=True)
    print(f"rx sweep: {len(jobs)} runs in {time.monotonic() - began:.0f} s", flush=True)
    return done


# Judging and summary

def passes(figures):
    for name, (low, high) in (LIMITS | LEVELS).items():
        if name not in figures:
            return False
        if (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            return False
    return True


def describe(sizes):
    if sizes["kind"] == "extracted":
        return f"extracted {sizes['name']}"
    if sizes["kind"] == "none":
        return f"buffer alone, {sizes['load']:g} kOhm"
    if sizes["kind"] == "skewed":
        return (f"skewed, {sizes['units']} units, W {sizes['width'] * sizes['ratio']:g} / {sizes['width']:g} um, "
                f"{sizes['load']:g} kOhm")
    return (f"offset, {sizes['units']} units, W {sizes['width']:g} um, {sizes['load']:g} kOhm, "
            f"VDD - {sizes['drop']:g} V from {sizes['replica']} replica unit{'s' if sizes['replica'] > 1 else ''}")


def cell(figures, name, digits=0):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def table(runs):
    """One row a point: both corners' figures, and whether it meets every receiver row with 200 mV after two buffers."""
    gathered = {}
    for run in runs:
        gathered.setdefault(run.point, {"sizes": run.sizes})[run.corner] = run
    head = ("| Point | Swing, typ / slow | Delay, typ / slow | Toggle, typ / slow | Hold, typ / slow | "
            "After two buffers, typ / slow | Levels below VDD, slow | Current, typ / slow | Meets |")
    lines = [head, "|" + "---|" * 9]
    for point in sorted(gathered, key=lambda key: [runs.index(run) for run in runs if run.point == key][0]):
        entry = gathered[point]
        typical, slow = entry.get(TYPICAL), entry.get(SLOW)
        if not typical or not slow:
            continue
        a, b = typical.figures, slow.figures
        after = (min(typical.after) * 1e3, min(slow.after) * 1e3)
        meets = passes(a) and passes(b) and min(after) >= DIVIDER_STOP
        lines.append(f"| {describe(entry['sizes'])} | {cell(a, 'swing_mv')} / {cell(b, 'swing_mv')} mV | "
                     f"{cell(a, 'delay_ps', 1)} / {cell(b, 'delay_ps', 1)} ps | "
                     f"{cell(a, 'max_toggle_ghz', 2)} / {cell(b, 'max_toggle_ghz', 2)} GHz | "
                     f"{cell(a, 'hold_mv')} / {cell(b, 'hold_mv')} mV | {after[0]:.0f} / {after[1]:.0f} mV | "
                     f"{cell(b, 'high_mv')} and {cell(b, 'low_mv')} mV | "
                     f"{cell(a, 'idd_ua')} / {cell(b, 'idd_ua')} uA | {'yes' if meets else 'no'} |")
    return "\n".join(lines)


def write_points(runs, path):
    names = FIGURES + ("after_min_mv",)
    lines = [",".join(("point", "corner", *names))]
    for run in sorted(runs, key=lambda run: (run.point, run.corner)):
        values = [f"{run.figures[name]:.6g}" if name in run.figures else "" for name in FIGURES]
        lines.append(",".join((run.point, run.corner, *values, f"{min(run.after) * 1e3:.6g}")))
    write_atomic(path, "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep receiver sizes on the rx bench, on schematic netlists.")
    parser.add_argument("--corner", action="append", choices=[TYPICAL, SLOW], help="one corner (repeatable)")
    parser.add_argument("--cells", type=Path, default=EXTRACTED, help="folder of the extracted buffer and bias mirror")
    parser.add_argument("--runs", type=int, default=RUNS, help="ngspice runs at a time")
    parser.add_argument("--extracted", action="append", default=[], metavar="NAME=PATH",
                        help="an extracted receiver netlist to run after the points (repeatable)")
    options = parser.parse_args(argv)
    points = list(POINTS)
    for entry in options.extracted:
        name, _, path = entry.partition("=")
        if not name or not path:
            parser.error(f"--extracted {entry}: give NAME=PATH")
        try:
            points.append({"kind": "extracted", "name": name, "netlist": Path(path).read_text()})
        except OSError as error:
            parser.error(f"--extracted {entry}: cannot read {path}: {error.strerror}")
    try:
        runs = sweep(points, options.corner or [TYPICAL, SLOW], options.runs, options.cells)
        write_points(runs, WORK / "points.csv")
        print(f"wrote {WORK / 'points.csv'}")
        print(table(runs))
    except (SweepError, char.CharError) as error:
        print(f"rx sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
