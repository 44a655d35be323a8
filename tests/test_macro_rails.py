# Rail-current budget of the macros

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "macro_rails"
VALUES = CASES / "values.csv"
GDS = ROOT / "build" / "gds"

# Load the script under a name of its own, since the routed block's rails.py is a module named rails too
SPEC = importlib.util.spec_from_file_location("macro_rails", ROOT / "macro" / "rails.py")
rails = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rails)

HEADER = "row,where,value,unit,netlist\n"
ROWS = ["buf_itail", "latch_itail", "div2_idd", "rx_idd"]
BANDS = {"VSS": (-0.5, 0.5), "VDD": (9.58, 10.58)}
SHARE = (0.6 / 0.085) / (0.6 / 0.085 + 1.0 / 0.103)


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def complete(first="100", second="120"):
    return [f"{row},typ_1p20V_25C,{first},uA,layout" for row in ROWS] + [f"{row},slow_1p08V_125C,{second},uA,layout" for row in ROWS]


# Currents: the greatest over the corners, whichever comes first
@pytest.mark.parametrize("first, second", [("100", "120"), ("120", "100")])
def test_greatest_current(tmp_path, first, second):
    currents = rails.read_currents(values(tmp_path, complete(first, second)))
    assert currents["upclat_buf_1"] == 120
    assert currents["upclat_dff_1"] == 240
    assert currents["upclat_bias_1"] == 50


@pytest.mark.parametrize("lines, says", [
    ([line for line in complete() if not line.startswith("latch_itail")], "no row latch_itail"),
    (complete() + ["buf_itail,typ_1p20V_25C,lots,uA,layout"], "has no number"),
    (complete() + ["buf_itail,typ_1p20V_25C,0.2,mA,layout"], "not uA"),
])
def test_bad_currents(tmp_path, lines, says):
    with pytest.raises(rails.BudgetError, match=says):
        rails.read_currents(values(tmp_path, lines))


def test_missing_or_garbled_values(tmp_path):
    with pytest.raises(rails.BudgetError, match="is missing"):
        rails.read_currents(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("this is no table\n")
    with pytest.raises(rails.BudgetError, match="header must name"):
        rails.read_currents(garbled)


# Limits, each just met and just passed
def one_stretch(cuts=6, strap=1.4, cell_ua=100.0):
    feeds = {net: [rails.Feed(0.0, cuts, strap), rails.Feed(10.0, cuts, strap)] for net in ("VDD", "VSS")}
    macro = rails.Macro("case", 10.0, [rails.Placed("upclat_buf_1", 0.0, 10.0)], feeds)
    return rails.budget(macro, {"upclat_buf_1": cell_ua}, 0.6, 1.0)


def with_current(current_ma, **options):
    found = one_stretch(**options)
    for stretch in found.stretches:
        stretch.current_ma = current_ma
    found.feeds = [(net, feed, current_ma) for net, feed, _ in found.feeds]
    return found


def test_share_of_the_rail():
    found = one_stretch()
    assert found.rail_share == pytest.approx(SHARE)


# The rail is held to the plan's 0.58 mA, below the 0.60 mA of its width at 1 mA/um
@pytest.mark.parametrize("current, fails", [(0.58 / SHARE - 0.001, False), (0.58 / SHARE + 0.001, True)])
def test_metal1_share(current, fails):
    found = with_current(current, cuts=20, strap=5.0)
    problems = rails.check(found)
    assert any("Metal1 rail" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("current, fails", [(2.0, False), (2.001, True)])
def test_stretch_limit(current, fails):
    found = with_current(current, cuts=20, strap=5.0)
    found.rail_share = 0.0
    problems = rails.check(found)
    assert any("carries" in problem and "stretch" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("current, fails", [(2.4, False), (2.401, True)])
def test_via3_limit(current, fails):
    found = with_current(current, cuts=6, strap=5.0)
    found.stretches = []
    problems = rails.check(found)
    assert any("Via3" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("current, fails", [(2.8, False), (2.801, True)])
def test_metal4_limit(current, fails):
    found = with_current(current, cuts=20, strap=1.4)
    found.stretches = []
    problems = rails.check(found)
    assert any("Metal4" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("cell_ua, fails", [(400.0, False), (401.0, True)])
def test_via1_limit(cell_ua, fails):
    found = one_stretch(cell_ua=cell_ua)
    problems = rails.check(found)
    assert any("one Via1" in problem for problem in problems) == fails, problems


def test_stretch_without_strap():
    macro = rails.Macro("case", 10.0, [rails.Placed("upclat_buf_1", 0.0, 10.0)], {"VDD": [], "VSS": []})
    problems = rails.check(rails.budget(macro, {"upclat_buf_1": 100.0}, 0.6, 1.0))
    assert any("meets no strap" in problem for problem in problems)
    assert any("no VDD strap" in problem for problem in problems)


def test_unknown_leaf():
    macro = rails.Macro("case", 10.0, [rails.Placed("upclat_xor2_1", 0.0, 10.0)], {"VDD": [], "VSS": []})
    with pytest.raises(rails.BudgetError, match="no current is known for upclat_xor2_1"):
        rails.budget(macro, {}, 0.6, 1.0)


# The built macro: a strap pair at each slice boundary, each with six Via3 on its own band
def test_built_macro():
    path = GDS / "upclat_clkdiv2.gds"
    assert path.is_file(), f"build the macros first (make macros): no {path}"
    macro = rails.read_macro(path, BANDS)
    assert [len(macro.feeds[net]) for net in ("VDD", "VSS")] == [5, 5]
    assert {feed.cuts for net in ("VDD", "VSS") for feed in macro.feeds[net]} == {6}
    assert len(macro.cells) == 12


def test_command(tmp_path):
    output = tmp_path / "rails.md"
    command = [sys.executable, str(ROOT / "macro" / "rails.py"), str(GDS / "upclat_clkdiv8.gds"), "--values", str(VALUES),
               "--output", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert output.read_text().endswith("PASS every stretch, strap, feed and leaf within its limit\n")


def test_missing_macro(tmp_path):
    command = [sys.executable, str(ROOT / "macro" / "rails.py"), str(tmp_path / "none.gds"), "--values", str(VALUES)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
