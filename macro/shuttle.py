# Shuttle checks of the clock-divider macros

import argparse
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat.files import own_temporary_folder, write_atomic  # noqa: E402
from upclat.kit import KIT, folder as kit_folder  # noqa: E402

# The shuttle variant of the configuration reads the filled copies from FOLDER/filled
CONFIG = "signoff/upclat_macro.toml"
VARIANT = "shuttle"
FOLDER = ROOT / "build" / "shuttle"
SIGNOFF_CHECKS = ("kit DRC", "density")
FILLER = "libs.tech/klayout/tech/scripts/filler.py"
DRC_RUNNER = "libs.tech/klayout/tech/drc/run_drc.py"

# The kit's filler fills only the hole of an EdgeSeal ring, so the copy gets a ring around its boundary for the
# filler's run, and the ring is taken off again before the filled copy is written.
SEAL = (39, 0)
SEAL_WIDTH_NM = 2000
FILL_DATATYPE = 22
FILL_LAYERS = {1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
               126: "TopMetal1", 134: "TopMetal2"}
FILLER_LINES = ("Start filling ActGatP", "Start filling Metal", "Start filling TopMetal",
                "Filling M1", "Filling M2", "Filling M3", "Filling M4", "Filling M5")

# Every rule of the kit's antenna deck, each of which leaves a category in its report
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ANTENNA_RULES = frozenset({"Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i"}
                          | {f"Ant.{kind}_{metal}" for kind in "be" for metal in METALS}
                          | {f"Ant.{kind}_{via}" for kind in "df" for via in VIAS})

# Checks that make shuttle leaves out, with the reason
NOT_RUN = [
    ("the kit's LVS (run_lvs.py) on the macros and their filled copies",
     "`signoff run signoff/upclat_macro.toml` matches the drawn macros against their CDL, and `make kit-lvs` runs the "
     "kit's deck on the leaves alone. The fill lies on the filler datatypes, and the kit's DRC on the filled copies "
     "holds it clear of the drawn shapes."),
    ("extraction and simulation of the filled copies",
     "signoff's pex and the macro benches take the drawn macros, so no simulation sees the fill's capacitance to the wiring."),
    ("antenna rules for the wires that the level above joins to the ports",
     "the deck sees the macro alone. The LEF gives each signal pin's ANTENNAGATEAREA for the level above."),
]


class ShuttleError(Exception):
    pass


@dataclass
class Check:
    macro: str
    name: str
    status: str
    result: str
    command: str

    @property
    def passed(self):
        return self.status == "pass"


def shown(path):
    try:
        return str(Path(os.path.abspath(path)).relative_to(ROOT))
    except ValueError:
        return str(path)


def kit_path(relative):
    return "$PDK_ROOT/" + KIT + "/" + relative


def tail(path, count=8):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return " / ".join(line.strip() for line in lines[-count:] if line.strip())


def run(argv, log, environment=None):
    """Run a tool from the project's root with its output in log, and return its exit status."""
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            return subprocess.run(argv, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT).returncode
        except OSError as error:
            print(f"{argv[0]} can't be started: {error}", file=stream)
            raise ShuttleError(f"{argv[0]} can't be started: {error}") from None


def kit_environment():
    return dict(os.environ, PDK_ROOT=str(kit_folder().parent), PDK=KIT,
                KLAYOUT_PATH=str(kit_folder("libs.tech", "klayout")))


def write_gds(layout, path):
    """Write a layout through a temporary file beside it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        layout.write(str(partial), options)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


# Fill

def read_top(path, macro):
    if not Path(path).is_file():
        raise ShuttleError(f"{shown(path)} is missing; run make macros")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ShuttleError(f"{shown(path)} can't be read: {error}") from None
    cell = layout.cell(macro)
    if cell is None:
        raise ShuttleError(f"{shown(path)} has no cell {macro}")
    return layout, cell


def add_seal(layout, cell):
    seal = layout.find_layer(*SEAL)
    if seal is not None and not kdb.Region(cell.begin_shapes_rec(seal)).is_empty():
        raise ShuttleError(f"{cell.name} has shapes on EdgeSeal {SEAL[0]}/{SEAL[1]} of its own")
    box = cell.bbox()
    ring = kdb.Region(box.enlarged(SEAL_WIDTH_NM, SEAL_WIDTH_NM)) - kdb.Region(box)
    cell.shapes(layout.layer(*SEAL)).insert(ring)


def fill_counts(layout, cell):
    counts = {}
    for number, name in FILL_LAYERS.items():
        index = layout.find_layer(number, FILL_DATATYPE)
        if index is not None:
            found = kdb.Region(cell.begin_shapes_rec(index)).count()
            if found:
                counts[name] = found
    return counts


def fill(macro, gds, folder, klayout="klayout"):
    filled = folder / "filled" / f"{macro}.gds"
    work = folder / "fill"
    log = work / f"{macro}.log"
    framed, raw = work / f"{macro}.framed.gds", work / f"{macro}.raw.gds"
    command = f"klayout -n sg13g2 -zz -r {kit_path(FILLER)} -rd output_file={shown(raw)} {shown(framed)}"
    print(f"shuttle: filling a copy of {macro} with the kit's filler")
    filled.unlink(missing_ok=True)
    try:
        # Frame a copy of the macro with a seal ring
        layout, cell = read_top(gds, macro)
        add_seal(layout, cell)
        work.mkdir(parents=True, exist_ok=True)
        write_gds(layout, framed)
        raw.unlink(missing_ok=True)

        # Run the kit's filler in a temporary folder of its own
        argv = [klayout, "-n", "sg13g2", "-zz", "-r", str(kit_folder(*FILLER.split("/"))), "-rd", f"output_file={raw}", str(framed)]
        with own_temporary_folder(kit_environment(), prefix=f"upclat-fill-{macro}-") as environment:
            status = run(argv, log, environment)
        text = log.read_text(errors="replace")
        if status != 0:
            raise ShuttleError(f"the filler ended with exit {status}: {tail(log, 3)}")
        missing = [line for line in FILLER_LINES if line not in text]
        if missing:
            raise ShuttleError(f"the filler's log {shown(log)} lacks {', '.join(repr(line) for line in missing)}")

        # Take the ring off and keep the copy
        if not raw.is_file():
            raise ShuttleError(f"the filler wrote no {shown(raw)}")
        layout, cell = read_top(raw, macro)
        seal = layout.find_layer(*SEAL)
        if seal is not None:
            layout.clear_layer(seal)
        counts = fill_counts(layout, cell)
        if not counts:
            raise ShuttleError("the filler added no shape")
        write_gds(layout, filled)
    except ShuttleError as error:
        print(f"shuttle: fill of {macro} failed: {error}")
        return Check(macro, "fill", "fail", str(error), command)
    finally:
        framed.unlink(missing_ok=True)
        raw.unlink(missing_ok=True)
    result = f"{sum(counts.values())} fill shapes ({', '.join(f'{name} {count}' for name, count in counts.items())}) in {shown(filled)}"
    print(f"shuttle: {macro}: {result}")
    return Check(macro, "fill", "pass", result, command)


# Kit DRC and density through signoff

def read_signoff(path, layouts):
    """Each macro's kit DRC and density results from signoff's report.json: {macro: [(check, state, text)]}, where
    state is pass, open (every failed item stands in signoff/pending) or fail.

    layouts gives each macro's filled copy, which the run must have read.
    """
    path = Path(path)
    if not path.is_file():
        raise ShuttleError(f"signoff left no report {shown(path)}")
    try:
        report = json.loads(path.read_text())
        inputs = set(report["inputs"])
        drc = report["checks"]["drc"]
        items = [(str(item["name"]), str(item["status"]), str(item.get("text", "")), item.get("pending"))
                 for item in drc["items"]]
    except (ValueError, KeyError, TypeError) as error:
        raise ShuttleError(f"{shown(path)} holds no inputs and drc check with items ({error.__class__.__name__}: {error})") from None

    found = {}
    for macro, layout in layouts.items():
        if layout not in inputs:
            found[macro] = [(name, "fail", f"signoff did not read {layout}") for name in SIGNOFF_CHECKS]
            continue
        density = [item for item in items if item[0] == f"{macro}/density"]
        rules = [item for item in items if item[0] == macro or (item[0].startswith(macro + "/") and item not in density)]
        found[macro] = []
        for name, chosen in zip(SIGNOFF_CHECKS, (rules, density)):
            if not chosen:
                notes = "; ".join(drc.get("notes") or [])
                found[macro].append((name, "fail", f"{shown(path)} has no {name} item for {macro} (drc {drc.get('status')}: {notes})"))
                continue
            failed = [item for item in chosen if item[1] != "pass"]
            texts = [f"{item[0]} {item[1]}: {item[2]}" + (f" (open in signoff/pending: {item[3]})" if item[3] else "")
                     for item in failed] or [item[2] for item in chosen]
            state = "pass" if not failed else "open" if all(item[3] for item in failed) else "fail"
            found[macro].append((name, state, "; ".join(texts)))
    return found


def signoff_drc(macros, folder, signoff="signoff"):
    out = folder / "signoff"
    log = folder / "signoff.log"
    argv = [signoff, "run", CONFIG, "-D", f"variant={VARIANT}", "--only", "drc", "--out", shown(out)]
    command = " ".join(["signoff", *argv[1:]])
    print(f"shuttle: {command}")
    (out / "report.json").unlink(missing_ok=True)
    try:
        status = run(argv, log)
    except ShuttleError as error:
        return [Check(macro, name, "fail", str(error), command) for macro in macros for name in SIGNOFF_CHECKS]
    print(f"shuttle: signoff ended with exit {status}: {tail(log, 1)}")
    try:
        found = read_signoff(out / "report.json", {macro: shown(folder / "filled" / f"{macro}.gds") for macro in macros})
    except ShuttleError as error:
        reason = f"{error}; exit {status}, see {shown(log)}"
        return [Check(macro, name, "fail", reason, command) for macro in macros for name in SIGNOFF_CHECKS]
    checks = []
    for macro in macros:
        for name, state, text in found[macro]:
            checks.append(Check(macro, name, state, text, command))
    return checks


def density_markers(path):
    """The density deck's markers in signoff's report on one filled copy: [(rule, density, limit)], in percent."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ShuttleError(f"{shown(path)} can't be read: {error}") from None
    if root.find("items") is None:
        raise ShuttleError(f"{shown(path)} is no report database with items")
    found = []
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'\"")
        fields = {}
        for value in item.iterfind("values/value"):
            key, _, text = (value.text or "").removeprefix("text:").strip(" '").partition(":")
            fields[key.strip()] = text.strip()
        found.append((rule, fields.get("ratio_percent", "not given"), fields.get("limit_percent", "not given")))
    return found


# Antenna deck

def count_markers(path, top):
    """The markers of the kit's antenna deck in its report database, by rule."""
    path = Path(path)
    if not path.is_file():
        raise ShuttleError(f"the antenna deck left no report {shown(path)}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ShuttleError(f"{shown(path)} is no report database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None or root.find("categories") is None:
        raise ShuttleError(f"{shown(path)} is no report database with categories and items")
    if root.findtext("top-cell") != top:
        raise ShuttleError(f"{shown(path)} reports on {root.findtext('top-cell')!r}, not on {top}")
    rules = {(category.findtext("name") or "").strip("'\"") for category in root.iterfind("categories/category")}
    missing = sorted(ANTENNA_RULES - rules)
    if missing:
        listed = ", ".join(missing[:4]) + (" and more" if len(missing) > 4 else "")
        raise ShuttleError(f"{shown(path)} lacks {len(missing)} of the deck's rules ({listed}), so the deck stopped early")
    counts = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'\"")
        if not rule:
            raise ShuttleError(f"{shown(path)} has a marker with no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def judge_antenna(macro, report, status, command):
    try:
        counts = count_markers(report, macro)
    except ShuttleError as error:
        return Check(macro, "antenna", "fail", f"{error} (exit {status})", command)
    if counts:
        listed = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        total = sum(counts.values())
        return Check(macro, "antenna", "fail", f"{total} marker{'s' if total > 1 else ''}: {listed}", command)
    if status != 0:
        return Check(macro, "antenna", "fail", f"the deck ended with exit {status} and no marker", command)
    return Check(macro, "antenna", "pass", f"no marker in {len(ANTENNA_RULES)} rules", command)


def antenna(macro, gds, folder, python=sys.executable):
    run_dir = folder / "antenna" / macro
    log = folder / "antenna" / f"{macro}.log"
    argv = [python, str(kit_folder(*DRC_RUNNER.split("/"))), f"--path={gds}", f"--topcell={macro}",
            f"--run_dir={run_dir}", "--antenna_only", "--mp=1"]
    command = f"{shown(python)} {kit_path(DRC_RUNNER)} --path={shown(gds)} --topcell={macro} --run_dir={shown(run_dir)} --antenna_only --mp=1"
    print(f"shuttle: running the kit's antenna deck on {macro}")
    if not Path(gds).is_file():
        return Check(macro, "antenna", "fail", f"{shown(gds)} is missing; run make macros", command)

    # Start from an empty run folder, so that no earlier report stands in for this run's
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    with own_temporary_folder(kit_environment(), prefix=f"upclat-antenna-{macro}-") as environment:
        try:
            status = run(argv, log, environment)
            check = judge_antenna(macro, run_dir / f"{Path(gds).stem}_{macro}_antenna.lyrdb", status, command)
        except ShuttleError as error:
            check = Check(macro, "antenna", "fail", str(error), command)
    print(f"shuttle: antenna deck on {macro}: {check.status}, {check.result}")
    return check


# Report

def render(checks, not_run, command, densities=None):
    """The report's text, and whether every check passed. densities gives the density markers of a macro, or why
    they can't be read."""
    lines = ["# Shuttle checks of the clock-divider macros", "", f"Generated by `{command}`.", "",
             "| Macro | Check | Result | Command |", "|---|---|---|---|"]
    for check in checks:
        result = check.result.replace("|", "/")
        lines.append(f"| `{check.macro}` | {check.name} | {check.status}: {result} | `{check.command}` |")
    if densities:
        lines += ["", "## Density markers", "", "| Macro | Rule | Density (%) | Limit (%) |", "|---|---|---|---|"]
        for macro, markers in densities.items():
            if isinstance(markers, str):
                lines.append(f"| `{macro}` | | {markers} | |")
            else:
                lines += [f"| `{macro}` | {rule} | {density} | {limit} |" for rule, density, limit in markers]
    lines += ["", "## Not run", ""]
    lines += [f"- {name}: {reason}" for name, reason in not_run] or ["- nothing"]
    failed = [check for check in checks if check.status not in ("pass", "open")]
    opened = [check for check in checks if check.status == "open"]
    passed = bool(checks) and not failed
    lines.append("")
    if passed and opened:
        lines.append(f"OPEN {len(checks) - len(opened)} checks pass, {len(opened)} open in signoff/pending: "
                     + ", ".join(f"{check.macro} {check.name}" for check in opened))
    elif passed:
        lines.append(f"PASS {len(checks)} checks")
    else:
        lines += [f"FAIL {check.macro} {check.name}: {check.status}" for check in failed] or ["FAIL no check ran"]
    return "\n".join(lines) + "\n", passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python macro/shuttle.py",
                                     description="Fill a copy of each macro with the kit's filler, run the kit's DRC with the "
                                                 "density rules on the copies through signoff and the kit's antenna deck on "
                                                 "the macros, and write a report.")
    parser.add_argument("macros", nargs="+", help="the macros (upclat_clkdiv2, 4 or 8)")
    parser.add_argument("--gds", default="build/gds", help="folder of the macros' GDS (default: %(default)s)")
    parser.add_argument("--signoff", default="signoff", help="signoff command (default: %(default)s)")
    parser.add_argument("--klayout", default="klayout", help="KLayout command (default: %(default)s)")
    args = parser.parse_args(argv)
    folder = FOLDER
    gds = Path(args.gds).resolve()
    report = folder / "report.md"
    command = " ".join(["python macro/shuttle.py", *(sys.argv[1:] if argv is None else argv)])

    # Take the last report away first, so that a run that stops leaves none
    report.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)

    fills = [fill(macro, gds / f"{macro}.gds", folder, args.klayout) for macro in args.macros]
    if all(check.passed for check in fills):
        judged = signoff_drc(args.macros, folder, args.signoff)
    else:
        reason = "not every macro was filled: " + ", ".join(check.macro for check in fills if not check.passed)
        print(f"shuttle: signoff drc not run, {reason}")
        judged = [Check(macro, name, "not run", reason, f"signoff run {CONFIG} -D variant={VARIANT} --only drc")
                  for macro in args.macros for name in SIGNOFF_CHECKS]
    antennas = [antenna(macro, gds / f"{macro}.gds", folder) for macro in args.macros]

    # Gather the densities behind each failed density check
    densities = {}
    for check in judged:
        if check.name == "density" and check.status in ("fail", "open"):
            try:
                densities[check.macro] = density_markers(folder / "signoff" / "drc" / check.macro / "density.lyrdb")
            except ShuttleError as error:
                densities[check.macro] = str(error)

    checks = [check for macro in args.macros for check in fills + judged + antennas if check.macro == macro]
    text, passed = render(checks, NOT_RUN, command, densities)
    write_atomic(report, text)
    print(text, end="")
    print(f"shuttle: wrote {shown(report)}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
