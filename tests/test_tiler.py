# Macro tiler

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
TILER = ROOT / "macro" / "tiler.py"
CASES = ROOT / "tests" / "cases" / "tiler"
LEAF_GDS = ROOT / "build" / "gds"

sys.path.insert(0, str(ROOT / "macro"))
sys.path.insert(0, str(ROOT / "python"))

import tiler  # noqa: E402
from upclat import lef as abstracts  # noqa: E402
from upclat.template import load as load_template  # noqa: E402

LEAVES = ["upclat_endcap_tie", "upclat_bias_1", "upclat_rx_1", "upclat_buf_1", "upclat_div2_1", "upclat_dff_1", "upclat_endcap"]


@pytest.fixture(scope="module", autouse=True)
def leaves_built():
    missing = [name for name in LEAVES if not (LEAF_GDS / f"{name}.gds").is_file()]
    assert not missing, f"build the leaves first (make views): no GDS of {', '.join(missing)} in {LEAF_GDS}"


def run_tiler(tmp_path, name, slices="macro/slices.yaml"):
    command = [sys.executable, str(TILER), name, "--slices", str(slices), "--cdl", f"cdl/{name}.cdl",
               "--gds", str(tmp_path / f"{name}.gds"), "--lef", str(tmp_path / f"{name}.lef"),
               "--report", str(tmp_path / f"{name}.md")]
    print("running", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def lef_width(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    found = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert found, f"lef/{name}.lef has no SIZE"
    return round(float(found[1]) * 1000)


# Refusals: each names its problem and leaves the output folder empty
@pytest.mark.parametrize("case, name, says", [
    ("gap", "upclat_clkdiv4", "0.10 um after the end of upclat_div2_1 'divider' at 52.80 um (a gap)"),
    ("overlap", "upclat_clkdiv4", "0.48 um before the end of upclat_div2_1 'divider' at 52.80 um (an overlap)"),
    ("unknown_cell", "upclat_clkdiv4", "names cell upclat_div3_1, which is unknown"),
    ("dividers", "upclat_clkdiv1", "upclat_clkdiv1 asks for 0 divider slices; a macro takes 1 to 3"),
    ("dividers", "upclat_clkdiv16", "upclat_clkdiv16 asks for 4 divider slices; a macro takes 1 to 3"),
])
def test_refused(tmp_path, case, name, says):
    out = tmp_path / "out"
    out.mkdir()
    result = run_tiler(out, name, CASES / f"{case}.yaml")
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert says in result.stderr
    assert "nothing written" in result.stderr
    assert not list(out.iterdir()), f"the refused tiler left {sorted(path.name for path in out.iterdir())}"


def test_missing_slice_list(tmp_path):
    result = run_tiler(tmp_path, "upclat_clkdiv2", CASES / "no_such_list.yaml")
    assert result.returncode == 1
    assert "no such slice list" in result.stderr
    assert not list(tmp_path.iterdir())


def test_good_list_with_refused_macro_still_tiles(tmp_path):
    result = run_tiler(tmp_path, "upclat_clkdiv8", CASES / "dividers.yaml")
    assert result.returncode == 0, result.stderr


# A tiled row: every leaf abuts the one before it by its LEF width
@pytest.mark.parametrize("name, dividers", [("upclat_clkdiv2", 1), ("upclat_clkdiv4", 2)])
def test_row_abuts(tmp_path, name, dividers):
    result = run_tiler(tmp_path, name)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    top = layout.cell(name)
    placed = sorted((instance.trans.disp.x, instance.cell.name, instance.trans.disp.y) for instance in top.each_inst())

    expected = (["upclat_endcap_tie", "upclat_bias_1", "upclat_rx_1", "upclat_buf_1", "upclat_buf_1"]
                + ["upclat_div2_1", "upclat_buf_1"] * dividers
                + ["upclat_buf_1", "upclat_buf_1", "upclat_dff_1", "upclat_buf_1", "upclat_endcap"])
    assert [cell for _, cell, _ in placed] == expected
    x = 0
    for origin, cell, y in placed:
        assert origin == x, f"{cell} starts at {origin} nm, not at {x} nm where the leaf before it ends"
        assert y == 500, f"{cell} sits at y {y} nm, not half a supply band (500 nm) above the macro's origin"
        x += lef_width(cell)
    assert top.bbox_per_layer(layout.layer(189, 4)).width() == x

    # Slices begin where the report says, each after the widths of the slices before it
    report = (tmp_path / f"{name}.md").read_text()
    slices = re.findall(r"^\| (tie|bias|input|divider\d|retiming|cap) \| (\S+) \| (\S+) \|$", report, re.M)
    widths = {"tie": 1920, "bias": 31680, "input": 50400, "retiming": 93120, "cap": 1920}
    start = 0
    for slice_name, origin, width in slices:
        assert round(float(origin) * 1000) == start
        assert round(float(width) * 1000) == widths.get(slice_name, 66240)
        start += round(float(width) * 1000)
    assert start == x


def test_outputs_name_their_generator(tmp_path):
    assert run_tiler(tmp_path, "upclat_clkdiv2").returncode == 0
    lef = (tmp_path / "upclat_clkdiv2.lef").read_text()
    assert lef.startswith("# Generated by `python macro/tiler.py upclat_clkdiv2`")
    assert "CLASS BLOCK ;" in lef and "SITE" not in lef
    assert "Generated by `python macro/tiler.py upclat_clkdiv2`" in (tmp_path / "upclat_clkdiv2.md").read_text()
    for pin in ("CK", "CKN", "OUT", "OUTN", "IREF", "VDD", "VSS"):
        assert f"  PIN {pin}\n" in lef
    for pin in ("VNW", "VSUB", "VBN"):
        assert f"  PIN {pin}\n" not in lef


# The tiler's own width and space check, on either side of each limit
def drawing():
    template = load_template(ROOT / "layout" / "template.yaml", abstracts.CELL_KEYS)
    return tiler.Drawing("case", 0, abstracts.read_rules(template), template)


@pytest.mark.parametrize("layer, gap, fails", [
    ("Metal3", 210, False), ("Metal3", 209, True), ("Metal4", 210, False), ("Metal4", 209, True),
])
def test_space_check(layer, gap, fails):
    case = drawing()
    case.box(layer, 0, 0, 1000, 200)
    case.box(layer, 0, 200 + gap, 1000, 400 + gap)
    if fails:
        with pytest.raises(tiler.TilerError, match=f"{layer} space under 210 nm"):
            tiler.check_drawing(case)
    else:
        tiler.check_drawing(case)


@pytest.mark.parametrize("width, fails", [(200, False), (199, True)])
def test_width_check(width, fails):
    case = drawing()
    case.box("Metal3", 0, 0, 1000, width)
    if fails:
        with pytest.raises(tiler.TilerError, match="Metal3 width under 200 nm"):
            tiler.check_drawing(case)
    else:
        tiler.check_drawing(case)


@pytest.mark.parametrize("gap, fails", [(220, False), (219, True)])
def test_cut_space_check(gap, fails):
    case = drawing()
    case.cut("Via2", 1000, 1000)
    case.cut("Via2", 1000 + 190 + gap, 1000)
    if fails:
        with pytest.raises(tiler.TilerError, match="Via2 space under 220 nm"):
            tiler.check_drawing(case)
    else:
        tiler.check_drawing(case)


# Landing pads in neighbouring columns may not both be wide on overlapping tracks
@pytest.mark.parametrize("first, second, conflict", [
    (tiler.Pad(10, 7, True), tiler.Pad(11, 8, True), True),
    (tiler.Pad(11, 8, True), tiler.Pad(10, 7, True), True),
    (tiler.Pad(10, 7, True), tiler.Pad(11, 9, True), False),
    (tiler.Pad(10, 7, False), tiler.Pad(11, 8, True), False),
    (tiler.Pad(10, 7, True), tiler.Pad(12, 7, True), False),
])
def test_pad_conflicts(first, second, conflict):
    assert tiler.pads_conflict(first, second) == conflict
