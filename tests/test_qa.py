# QA deck

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "qa" / "upclat_qa.lydrc"
CASES = ROOT / "tests" / "cases" / "qa"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "python"))

import cells  # noqa: E402
from upclat.files import own_temporary_folder  # noqa: E402

MARKER = re.compile(r"^qa: (\S+): (\S+) at \(([-\d.]+), ([-\d.]+)\) um: (.*)$", re.M)
CENTROIDS = re.compile(r"^qa: \S+: (pair|mirror) (\S+): centroids \(([-\d.]+), ([-\d.]+)\) and \(([-\d.]+), ([-\d.]+)\) um, "
                       r"apart by ([-\d.]+) nm in x and ([-\d.]+) nm in y$", re.M)


class Run:
    def __init__(self, result, report):
        self.status = result.returncode
        self.output = result.stdout + result.stderr
        self.report = report
        self.places = [(rule, float(x), float(y), text) for _, rule, x, y, text in MARKER.findall(result.stdout)]
        self.markers = [(rule, text) for rule, _, _, text in self.places]
        self.stdout = result.stdout

    def rules(self):
        return sorted({rule for rule, _ in self.markers})

    def centroids(self):
        return {name: tuple(float(value) for value in values) for _, name, *values in CENTROIDS.findall(self.output)}


def run_deck(folder, gds, cdl=None, cell=None, row=False):
    """Run the deck in batch and collect what it printed."""
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert klayout, "klayout is not on PATH"
    report = Path(folder) / f"{Path(gds).stem}.lyrdb"
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"gds={gds}", "-rd", f"report={report}",
               "-rd", f"template={ROOT / 'layout' / 'template.yaml'}"]
    if cdl:
        command += ["-rd", f"cdl={cdl}"]
    if cell:
        command += ["-rd", f"cell={cell}"]
    if row:
        command += ["-rd", "row=1"]
    with own_temporary_folder(prefix="upclat-qa-") as environment:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    run = Run(result, report)
    print(f"qa deck on {Path(gds).name}: exit {run.status}, markers {run.rules() or 'none'}")
    return run


# Case cells: how each is drawn and which CDL goes with it
PAIR = CASES / "qa_pair.cdl"
EMPTY = CASES / "qa_empty.cdl"
SHIFTS = {
    "x_4nm_b": {"b_shift": (0.004, 0.0)},
    "x_6nm_b": {"b_shift": (0.006, 0.0)},
    "x_6nm_a": {"a_shift": (0.006, 0.0)},
    "y_4nm_b": {"b_shift": (0.0, 0.004)},
    "y_6nm_b": {"b_shift": (0.0, 0.006)},
    "y_6nm_a": {"a_shift": (0.0, 0.006)},
    "x_10nm_a": {"a_shift": (0.010, 0.0)},
}
DRAWN = {f"pair_{case}": (cells.pair_cell, shifts, PAIR) for case, shifts in SHIFTS.items()}
DRAWN.update({
    "pair_clean": (cells.pair_cell, {}, PAIR),
    "pair_tail_on_ring": (cells.pair_cell, {"tail_to_ring": True, "name": "qa_pair_short"}, CASES / "qa_pair_tail_on_ring.cdl"),
    "pair_no_dummies": (cells.pair_cell, {"dummies": False}, CASES / "qa_pair_no_dummies.cdl"),
    "pair_cdl_without_pair": (cells.pair_cell, {}, CASES / "qa_no_pair.cdl"),
    "pair_garbled_cdl": (cells.pair_cell, {}, CASES / "qa_garbled.cdl"),
    "ring_gap_0.480": (cells.ring_cell, {"activ_gap": ("inner_lower", 2.00, 0.480)}, EMPTY),
    "ring_gap_0.481": (cells.ring_cell, {"activ_gap": ("inner_lower", 2.00, 0.481)}, EMPTY),
    "ring_short_of_side": (cells.ring_cell, {"activ_inset": 0.30}, EMPTY),
    "ring_metal1_cut": (cells.ring_cell, {"metal1_cut": ("outer_upper", 2.00, 0.20)}, EMPTY),
    "ring_inner_to_vdd": (cells.ring_cell, {"tie_to": ("inner_upper", "VDD")}, EMPTY),
    "ring_outer_to_vss": (cells.ring_cell, {"tie_to": ("outer_lower", "VSS")}, EMPTY),
    "ring_inner_to_outer": (cells.ring_cell, {"tie_to": ("inner_lower", "outer_lower")}, EMPTY),
    "ring_vdd_label": (cells.ring_cell, {"label": ("inner_upper", "VDD")}, EMPTY),
    "via_two_and_two": (cells.via_cell, {"via1": 2, "via2": 2}, EMPTY),
    "via_one_via1": (cells.via_cell, {"via1": 1, "via2": 2}, EMPTY),
    "via_one_via2": (cells.via_cell, {"via1": 2, "via2": 1}, EMPTY),
    "via_landings_2_2": (cells.via_landings_cell, {"cuts": (2, 2)}, EMPTY),
    "via_landings_1_2": (cells.via_landings_cell, {"cuts": (1, 2)}, EMPTY),
    "via_landings_2_1": (cells.via_landings_cell, {"cuts": (2, 1)}, EMPTY),
})
CELL_NAMES = {cells.pair_cell: "qa_pair", cells.ring_cell: "qa_ring", cells.via_cell: "qa_via", cells.via_landings_cell: "qa_via"}
GDS = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Draw every case, run the deck on each, two at a time, and return {case: Run}."""
    folder = tmp_path_factory.mktemp("qa")
    jobs = {}
    for case, (draw, options, cdl) in DRAWN.items():
        gds = folder / f"{case}.gds"
        draw(gds, **{"name": CELL_NAMES[draw], **options})
        jobs[case] = (gds, cdl, False)

    # Inputs that can't be read, and a row with no end caps
    jobs["no_cdl"] = (folder / "pair_x_4nm_b.gds", folder / "qa_pair.cdl", False)
    garbled = folder / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05" + bytes(range(256)) * 4)
    jobs["garbled_gds"] = (garbled, PAIR, False)
    row = folder / "row_without_caps.gds"
    cells.row_cell(row, [folder / "ring_gap_0.480.gds"] * 3)
    jobs["row_without_caps"] = (row, None, True)

    # Built leaves: the clean tail cell (design review T4), the AND gate, whose second upper pair has one device held
    # off by its gate on VSUB, the divider and the tie cap
    for case, cell in [("tail", "upclat_tail_1"), ("and2", "upclat_and2_1"), ("div2", "upclat_div2_1"),
                       ("endcap_tie", "upclat_endcap_tie")]:
        assert (GDS / f"{cell}.gds").exists(), "build the views first (make views)"
        jobs[case] = (GDS / f"{cell}.gds", ROOT / "cdl" / f"{cell}.cdl", False)

    # Rows of a clean pair and of the pair whose tail is shorted to the ring, between the built end caps
    caps = [GDS / "upclat_endcap_tie.gds", GDS / "upclat_endcap.gds"]
    assert all(cap.exists() for cap in caps), "build the views first (make views)"
    for case, middle in [("row_clean", ["pair_clean", "pair_clean"]), ("row_tail_on_ring", ["pair_clean", "pair_tail_on_ring"])]:
        row = folder / f"{case}.gds"
        cells.row_cell(row, [caps[0]] + [folder / f"{tile}.gds" for tile in middle] + [caps[1]], keep_names=True)
        jobs[case] = (row, None, True)

    for case in jobs:
        (folder / case).mkdir()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_deck, folder / case, gds, cdl, None, row) for case, (gds, cdl, row) in jobs.items()}
        return {case: future.result() for case, future in futures.items()}


# Centroids 4 nm apart pass and 6 nm apart fail, in x and in y, whichever half moves
@pytest.mark.parametrize("case, axis, apart", [
    ("x_4nm_b", "x", 4.0),
    ("x_6nm_b", "x", 6.0),
    ("x_6nm_a", "x", -6.0),
    ("y_4nm_b", "y", 4.0),
    ("y_6nm_b", "y", 6.0),
    ("y_6nm_a", "y", -6.0),
])
def test_centroid_limit(runs, case, axis, apart):
    run = runs[f"pair_{case}"]
    dx, dy = run.centroids()["MM1/MM2"][-2:]
    assert (dx, dy) == ((apart, 0.0) if axis == "x" else (0.0, apart))
    if abs(apart) <= 5.0:
        assert run.status == 0, run.output
        assert run.markers == []
        assert "qa: qa_pair: pass" in run.output
    else:
        assert run.status == 1, run.output
        assert [rule for rule, _ in run.markers] == ["pair.centroid"]
        assert f"{apart:.1f} nm in {axis}" in run.markers[0][1]


# One centroid against a hand calculation from the finger positions
def test_centroid_by_hand(runs):
    run = runs["pair_x_10nm_a"]

    # Gates of D A B B A D stand 0.60 um apart from x = 1.20, and both A fingers moved 10 nm right
    a_x, a_y, b_x, b_y, dx, dy = run.centroids()["MM1/MM2"]
    assert a_x == pytest.approx((1.810 + 3.610) / 2, abs=1e-4)
    assert b_x == pytest.approx((2.400 + 3.000) / 2, abs=1e-4)
    assert a_y == b_y == pytest.approx(4.70 + 0.60 / 2, abs=1e-4)
    assert (dx, dy) == (-10.0, 0.0)
    assert run.status == 1 and run.rules() == ["pair.centroid"]


# A pair without dummies fails at both edges
def test_pair_without_dummies(runs):
    run = runs["pair_no_dummies"]
    assert run.status == 1, run.output
    texts = [text for rule, text in run.markers if rule == "pair.dummy"]
    assert len(texts) == 2
    assert any("left edge" in text for text in texts) and any("right edge" in text for text in texts)


# An Activ gap of 0.48 um passes and one just wider fails
def test_activ_gap(runs):
    assert runs["ring_gap_0.480"].status == 0, runs["ring_gap_0.480"].output
    run = runs["ring_gap_0.481"]
    assert run.status == 1, run.output
    assert run.markers == [("ring.broken", "the inner_lower band's Activ has a gap of 0.481 um (limit 0.48 um)")]


# Ring Activ that stops more than 0.24 um short of a side would leave a wide gap in a row
def test_activ_short_of_side(runs):
    run = runs["ring_short_of_side"]
    assert run.status == 1, run.output
    assert run.rules() == ["ring.broken"]
    assert len(run.markers) == 8
    assert all("stops 0.300 um short of the cell's side" in text for _, text in run.markers)


# A cut in a band's Metal1 strip fails
def test_metal1_cut(runs):
    run = runs["ring_metal1_cut"]
    assert run.status == 1, run.output
    assert ("ring.broken", "the outer_upper band's Metal1 is interrupted from x 2.000 to 2.200 um") in run.markers


# A ring tied to a rail outside the tie cap fails
@pytest.mark.parametrize("case, band, rail", [("ring_inner_to_vdd", "inner_upper", "VDD"),
                                              ("ring_outer_to_vss", "outer_lower", "VSS")])
def test_ring_tied_to_rail(runs, case, band, rail):
    run = runs[case]
    assert run.status == 1, run.output
    assert run.rules() == ["ring.net"]
    assert len(run.places) == 1
    _, x, y, text = run.places[0]
    assert text.startswith(f"the {band} ") and f"tied to {rail} outside upclat_endcap_tie" in text

    # The marker sits on the strap's cuts, not on the whole band
    band_y = sum(next(entry for entry in cells.TEMPLATE["rings"]["bands"] if entry["name"] == band)["metal1"]) / 2
    assert abs(x - 2.40) < 0.3 and abs(y - band_y) < 0.3


# A Metal1 bridge from the ptap band to the pair's unlabelled tail fails at the bridge, alone and in a row
def test_tail_on_ring(runs, tmp_path):
    gates = cells.pair_cell(tmp_path / "pair.gds")
    bridge_x, bridge_y = cells.tail_bridge(gates)
    run = runs["pair_tail_on_ring"]
    assert run.status == 1, run.output
    assert run.rules() == ["ring.net"]
    [(_, x, y, text)] = run.places
    assert text.startswith("the inner_lower ptap band (VSUB) is tied to an unlabelled net with the source/drain of a transistor")
    assert abs(x - bridge_x) < 0.3 and abs(y - bridge_y) < 0.3
    assert "qa: qa_pair_short: ring.net at" in run.stdout

    # In the row the marker names the shorted cell, which follows the tie cap and a clean pair
    row = runs["row_tail_on_ring"]
    assert row.status == 1, row.output
    ring_places = [(x, y, text) for rule, x, y, text in row.places if rule.startswith("ring.")]
    assert len(ring_places) == 1, row.output
    x, y, text = ring_places[0]
    offset = cells.boundary_width(GDS / "upclat_endcap_tie.gds") + cells.boundary_width(tmp_path / "pair.gds")
    assert text.startswith("in qa_pair_short: the inner_lower ptap band (VSUB) is tied to an unlabelled net")
    assert abs(x - (offset + bridge_x)) < 0.3 and abs(y - bridge_y) < 0.3


# The same pair without the bridge passes, alone and in a row
def test_clean_pair(runs):
    run = runs["pair_clean"]
    assert run.status == 0, run.output
    assert not run.markers
    row = runs["row_clean"]
    assert not [rule for rule in row.rules() if rule.startswith(("ring.", "pair."))], row.output


# A strap between the two rings fails on both, each at its own band
def test_rings_joined(runs):
    run = runs["ring_inner_to_outer"]
    assert run.status == 1, run.output
    assert sorted(text for _, _, _, text in run.places) == [
        "the inner_lower ptap band (VSUB) is tied to the outer ring (VNW)",
        "the outer_lower NWell band (VNW) is tied to the inner ring (VSUB)"]
    assert all(abs(x - 2.40) < 0.3 for _, x, _, _ in run.places)


# Another net's label on a band's own strip fails
def test_label_on_strip(runs):
    run = runs["ring_vdd_label"]
    assert run.status == 1, run.output
    assert run.markers == [("ring.net", "the inner_upper ptap band (VSUB) carries the label VDD on its own strip")]


# A row without end caps is not closed
def test_row_without_end_caps(runs):
    run = runs["row_without_caps"]
    assert run.status == 1, run.output
    assert run.rules() == ["ring.broken"]
    texts = [text for _, text in run.markers]
    assert any("not from upclat_endcap_tie to upclat_endcap" in text for text in texts)
    for end in ("left", "right"):
        for ring, layer in [("inner ring (VSUB)", "pSD"), ("outer ring (VNW)", "NWell"), ("inner ring (VSUB)", "Metal1")]:
            assert any(f"the {ring} is not closed by {layer} at the {end} end" in text for text in texts)


# Two vias at a joint pass and one fails, between Metal1 and Metal2 and between Metal2 and Metal3
@pytest.mark.parametrize("case, single", [("via_two_and_two", []), ("via_one_via1", ["Via1"]), ("via_one_via2", ["Via2"])])
def test_via_single(runs, case, single):
    run = runs[case]
    assert [text.split()[0] for rule, text in run.markers if rule == "via.single"] == single
    assert run.status == (1 if single else 0), run.output
    if single:
        categories = {item.findtext("category").strip("'") for item in ElementTree.parse(run.report).getroot().iter("item")}
        assert categories == {"via.single"}


# Each landing needs two cuts, even where two landings join the same two shapes
@pytest.mark.parametrize("case, single_x", [("via_landings_2_2", None), ("via_landings_1_2", 1.25), ("via_landings_2_1", 3.25)])
def test_via_landings(runs, case, single_x):
    run = runs[case]
    if single_x is None:
        assert run.status == 0, run.output
        assert not run.markers
    else:
        assert run.status == 1, run.output
        assert [(rule, round(x, 3)) for rule, x, _, _ in run.places] == [("via.single", single_x)]


# Missing or unreadable inputs fail with a clear message
def test_no_cdl(runs):
    run = runs["no_cdl"]
    assert run.status == 2
    assert re.search(r"no CDL \S+/qa_pair\.cdl for qa_pair", run.output)


def test_cdl_without_pair(runs):
    run = runs["pair_cdl_without_pair"]
    assert run.status == 2
    assert "4 transistor fingers of the layout match no device of" in run.output
    assert "pair.dummy and pair.centroid can't run" in run.output


def test_garbled_cdl(runs):
    run = runs["pair_garbled_cdl"]
    assert run.status == 2
    assert 'qa_garbled.cdl line 4: "fast" is not a number' in run.output


def test_garbled_gds(runs):
    run = runs["garbled_gds"]
    assert run.status == 2
    assert re.search(r"garbled\.gds cannot be read as a layout", run.output)


# The clean tail cell's mirror is common-centroid (design review T4)
def test_tail_cell_centroids(runs):
    run = runs["tail"]
    assert run.centroids()["MM1/MM2"][-2:] == (0.0, 0.0)
    assert not [rule for rule, _ in run.markers if rule.startswith("pair.")]


def test_device_held_off_by_its_gate_is_in_a_pair(runs):
    run = runs["and2"]
    assert run.status == 0, run.output
    assert "3 pairs and 0 mirrors" in run.output
    assert run.centroids()["MM3/MM4"][-2:] == (0.0, 0.0)
    assert not run.markers


# Built leaves: the divider passes, and the tie cap's rings pass alone with VSUB on VSS and VNW on VDD
def test_divider_passes(runs):
    run = runs["div2"]
    assert run.status == 0, run.output
    assert "qa: upclat_div2_1: pass" in run.output


def test_tie_cap_rings(runs):
    run = runs["endcap_tie"]
    assert not [rule for rule in run.rules() if rule.startswith("ring.")], run.output


# The tie cap once joined its VSUB strap to the ring at two landings of one Via1 each; one Metal2 plate now covers both
@pytest.mark.parametrize("case", ["endcap_tie", "row_clean"])
def test_tie_cap_passes(runs, case):
    run = runs[case]
    assert run.status == 0, run.output


# The console summary keeps markers, verdicts and every reason a check could not run
SUMMARY = ROOT / "qa" / "summary.sh"
LOGS = CASES / "logs"


def summarise(*logs):
    result = subprocess.run(["sh", str(SUMMARY), *map(str, logs)], cwd=ROOT, capture_output=True, text=True)
    print(f"qa summary of {len(logs)} logs: exit {result.returncode}")
    return result


def test_summary_of_a_pass():
    result = summarise(LOGS / "qa_pass.log")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "qa: all 1 layouts pass\n"


def test_summary_of_failures():
    result = summarise(*sorted(LOGS.glob("*.log")), LOGS / "qa_missing.log")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    text = (LOGS / "qa_cant_run.log").read_text().splitlines()
    assert text[-2] in lines and text[-2].endswith("so its pairs and mirrors can't be judged")
    assert text[-1] in lines
    markers = (LOGS / "qa_markers.log").read_text().splitlines()
    assert markers[-3:] == [line for line in lines if line.startswith("qa: qa_markers: ")]
    stopped = (LOGS / "qa_stopped.log").read_text().splitlines()
    assert all(line in lines for line in stopped[1:])
    late = (LOGS / "qa_no_verdict.log").read_text().splitlines()
    assert all(line in lines for line in late[-20:]) and late[-21] not in lines
    assert "qa: qa_other: pass" in lines
    assert f"qa: qa_missing: FAIL, no log {LOGS / 'qa_missing.log'}" in lines
    failed = lines[-1]
    assert failed.startswith("qa: FAIL in ")
    assert sorted(failed.split(" (")[0].split()[3:]) == sorted(
        ["qa_cant_run", "qa_empty", "qa_markers", "qa_missing", "qa_no_verdict", "qa_stopped", "qa_wrong_name"])


def test_summary_of_no_logs():
    assert summarise().returncode == 2


# A reason that the deck itself gives reaches the console
def test_summary_shows_why_a_check_could_not_run(runs, tmp_path):
    log = tmp_path / "qa_pair.log"
    log.write_text(runs["pair_cdl_without_pair"].stdout)
    result = summarise(log)
    assert result.returncode == 1
    assert re.search(r"^qa: qa_pair: pair\.dummy and pair\.centroid can't run: .* so its pairs and mirrors can't be judged$",
                     result.stdout, re.M), result.stdout
    assert "qa: qa_pair: FAIL, 1 check could not run" in result.stdout
