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
        self.markers = [(rule, text) for _, rule, _, _, text in MARKER.findall(result.stdout)]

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
    "pair_no_dummies": (cells.pair_cell, {"dummies": False}, CASES / "qa_pair_no_dummies.cdl"),
    "pair_cdl_without_pair": (cells.pair_cell, {}, CASES / "qa_no_pair.cdl"),
    "pair_garbled_cdl": (cells.pair_cell, {}, CASES / "qa_garbled.cdl"),
    "ring_gap_0.480": (cells.ring_cell, {"activ_gap": ("inner_lower", 2.00, 0.480)}, EMPTY),
    "ring_gap_0.481": (cells.ring_cell, {"activ_gap": ("inner_lower", 2.00, 0.481)}, EMPTY),
    "ring_short_of_side": (cells.ring_cell, {"activ_inset": 0.30}, EMPTY),
    "ring_metal1_cut": (cells.ring_cell, {"metal1_cut": ("outer_upper", 2.00, 0.20)}, EMPTY),
    "ring_inner_to_vdd": (cells.ring_cell, {"tie_to": ("inner_upper", "VDD")}, EMPTY),
    "ring_outer_to_vss": (cells.ring_cell, {"tie_to": ("outer_lower", "VSS")}, EMPTY),
    "via_two_and_two": (cells.via_cell, {"via1": 2, "via2": 2}, EMPTY),
    "via_one_via1": (cells.via_cell, {"via1": 1, "via2": 2}, EMPTY),
    "via_one_via2": (cells.via_cell, {"via1": 2, "via2": 1}, EMPTY),
})
CELL_NAMES = {cells.pair_cell: "qa_pair", cells.ring_cell: "qa_ring", cells.via_cell: "qa_via"}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Draw every case, run the deck on each, two at a time, and return {case: Run}."""
    folder = tmp_path_factory.mktemp("qa")
    jobs = {}
    for case, (draw, options, cdl) in DRAWN.items():
        gds = folder / f"{case}.gds"
        draw(gds, name=CELL_NAMES[draw], **options)
        jobs[case] = (gds, cdl, False)

    # Inputs that can't be read, and a row with no end caps
    jobs["no_cdl"] = (folder / "pair_x_4nm_b.gds", folder / "qa_pair.cdl", False)
    garbled = folder / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05" + bytes(range(256)) * 4)
    jobs["garbled_gds"] = (garbled, PAIR, False)
    row = folder / "row_without_caps.gds"
    cells.row_cell(row, [folder / "ring_gap_0.480.gds"] * 3)
    jobs["row_without_caps"] = (row, None, True)

    # The clean tail cell (design review T4)
    tail = ROOT / "build" / "gds" / "upclat_tail_1.gds"
    assert tail.exists(), "build the views first (make views)"
    jobs["tail"] = (tail, ROOT / "cdl" / "upclat_tail_1.cdl", False)

    # The AND gate, whose second upper pair has one device held off by its gate on VSUB
    and2 = ROOT / "build" / "gds" / "upclat_and2_1.gds"
    assert and2.exists(), "build the views first (make views)"
    jobs["and2"] = (and2, ROOT / "cdl" / "upclat_and2_1.cdl", False)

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
    assert any(text.startswith(f"the {band} ") and f"tied to {rail} outside upclat_endcap_tie" in text
               for _, text in run.markers)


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
