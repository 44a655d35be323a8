# Shuttle checks of the macros

import importlib.util
import json
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "shuttle"

SPEC = importlib.util.spec_from_file_location("shuttle", ROOT / "macro" / "shuttle.py")
shuttle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shuttle)

MACROS = ("case_macro", "other_case")
FILLED = {macro: f"build/shuttle/filled/{macro}.gds" for macro in MACROS}


# Antenna markers
def judged(name, status=0):
    return shuttle.judge_antenna("case_macro", CASES / name, status, "run_drc.py --antenna_only")


def test_clean_antenna_report():
    assert shuttle.count_markers(CASES / "antenna_clean.lyrdb", "case_macro") == {}
    check = judged("antenna_clean.lyrdb")
    assert check.passed, check.result
    assert check.result == "no marker in 31 rules"


def test_one_marker_fails():
    assert shuttle.count_markers(CASES / "antenna_marker.lyrdb", "case_macro") == {"Ant.b_Metal2": 1}
    check = judged("antenna_marker.lyrdb", status=1)
    assert not check.passed
    assert check.result == "1 marker: Ant.b_Metal2 1"


def test_markers_counted_by_rule():
    assert shuttle.count_markers(CASES / "antenna_two_rules.lyrdb", "case_macro") == {"Ant.a": 1, "Ant.b_Metal2": 2}
    assert judged("antenna_two_rules.lyrdb", status=1).result == "3 markers: Ant.a 1, Ant.b_Metal2 2"


def test_marker_fails_whatever_the_exit():
    assert not judged("antenna_marker.lyrdb", status=0).passed


@pytest.mark.parametrize("name, says", [
    ("missing.lyrdb", "left no report"),
    ("antenna_garbled.lyrdb", "is no report database"),
    ("antenna_early.lyrdb", "lacks 15 of the deck's rules (Ant.d_TopVia1, Ant.d_TopVia2, Ant.d_Via1, Ant.d_Via2 and more)"),
    ("antenna_other_top.lyrdb", "reports on 'other_macro', not on case_macro"),
])
def test_unusable_antenna_report_fails(name, says):
    with pytest.raises(shuttle.ShuttleError, match=re.escape(says)):
        shuttle.count_markers(CASES / name, "case_macro")
    check = judged(name, status=1)
    assert not check.passed
    assert says in check.result and "(exit 1)" in check.result


def test_crash_with_clean_report_fails():
    check = judged("antenna_clean.lyrdb", status=2)
    assert not check.passed
    assert check.result == "the deck ended with exit 2 and no marker"


def test_marker_without_rule_fails(tmp_path):
    text = (CASES / "antenna_marker.lyrdb").read_text().replace("<category>'Ant.b_Metal2'</category>", "<category></category>")
    (tmp_path / "no_rule.lyrdb").write_text(text)
    with pytest.raises(shuttle.ShuttleError, match="a marker with no rule"):
        shuttle.count_markers(tmp_path / "no_rule.lyrdb", "case_macro")



def test_antenna_of_a_missing_layout_fails(tmp_path):
    found = shuttle.antenna("case_macro", tmp_path / "case_macro.gds", tmp_path)
    assert not found.passed
    assert "case_macro.gds is missing; run make macros" in found.result


def test_antenna_deck_that_cannot_start_fails(tmp_path):
    found = shuttle.antenna("case_macro", small_macro(tmp_path / "case_macro.gds"), tmp_path, python=str(tmp_path / "no_python"))
    assert not found.passed
    assert "no_python can't be started" in found.result
    assert "can't be started" in (tmp_path / "antenna" / "case_macro.log").read_text()

# Signoff's report of the filled copies
def signoff_report(tmp_path, items, inputs=tuple(FILLED.values()), drc=True):
    report = {"name": "upclat_macro-shuttle", "verdict": "PARTIAL", "inputs": {path: "0" for path in inputs}, "checks": {}}
    if drc:
        report["checks"]["drc"] = {"status": "pass", "items": [dict(zip(("name", "status", "text"), item)) for item in items],
                                   "notes": ["antenna rules are not run"]}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


CLEAN = [(macro + suffix, "pass", text) for macro in MACROS
         for suffix, text in (("", "no violation"), ("/density", "no density rule missed"))]


def test_clean_signoff_report(tmp_path):
    found = shuttle.read_signoff(signoff_report(tmp_path, CLEAN), FILLED)
    assert found == {macro: [("kit DRC", "pass", "no violation"), ("density", "pass", "no density rule missed")] for macro in MACROS}


@pytest.mark.parametrize("failing", MACROS)
def test_density_miss_fails_its_macro_alone(tmp_path, failing):
    items = [(name, "fail", "2 density rules missed: M2.j, TM1.c") if name == f"{failing}/density" else (name, status, text)
             for name, status, text in CLEAN]
    found = shuttle.read_signoff(signoff_report(tmp_path, items), FILLED)
    for macro in MACROS:
        assert found[macro][0] == ("kit DRC", "pass", "no violation")
        assert found[macro][1][1] == ("pass" if macro != failing else "fail")
    assert found[failing][1][2] == f"{failing}/density fail: 2 density rules missed: M2.j, TM1.c"


def test_rule_violation_fails_kit_drc(tmp_path):
    items = [item for item in CLEAN if item[0] != "case_macro"] + [("case_macro/M1.b", "fail", "klayout: 2 of 'M1.b' at (1, 2)")]
    found = shuttle.read_signoff(signoff_report(tmp_path, items), FILLED)
    assert found["case_macro"][0] == ("kit DRC", "fail", "case_macro/M1.b fail: klayout: 2 of 'M1.b' at (1, 2)")
    assert found["case_macro"][1][1] == "pass"


def test_pending_reason_is_shown(tmp_path):
    path = signoff_report(tmp_path, CLEAN)
    report = json.loads(path.read_text())
    report["checks"]["drc"]["items"][1].update(status="fail", text="M2.j missed", pending="the reason")
    path.write_text(json.dumps(report))
    found = shuttle.read_signoff(path, FILLED)
    assert found["case_macro"][1] == ("density", "open", "case_macro/density fail: M2.j missed (open in signoff/pending: the reason)")


def test_failure_beside_a_pending_one_fails(tmp_path):
    path = signoff_report(tmp_path, CLEAN)
    report = json.loads(path.read_text())
    items = report["checks"]["drc"]["items"]
    items[1].update(status="fail", text="M2.j missed", pending="the reason")
    items.append({"name": "case_macro/density", "status": "fail", "text": "TM1.c missed"})
    path.write_text(json.dumps(report))
    assert shuttle.read_signoff(path, FILLED)["case_macro"][1][1] == "fail"


def test_missing_density_item_fails(tmp_path):
    items = [item for item in CLEAN if not item[0].endswith("/density")]
    found = shuttle.read_signoff(signoff_report(tmp_path, items), FILLED)
    for macro in MACROS:
        assert found[macro][1][1] == "fail"
        assert f"has no density item for {macro}" in found[macro][1][2]


def test_unfilled_layout_fails(tmp_path):
    found = shuttle.read_signoff(signoff_report(tmp_path, CLEAN, inputs=[f"build/gds/{macro}.gds" for macro in MACROS]), FILLED)
    assert found["case_macro"] == [(name, "fail", "signoff did not read build/shuttle/filled/case_macro.gds") for name in ("kit DRC", "density")]


def test_missing_or_garbled_signoff_report(tmp_path):
    with pytest.raises(shuttle.ShuttleError, match="signoff left no report"):
        shuttle.read_signoff(tmp_path / "report.json", FILLED)
    (tmp_path / "report.json").write_text('{"checks": {"drc": ')
    with pytest.raises(shuttle.ShuttleError, match="holds no inputs and drc check"):
        shuttle.read_signoff(tmp_path / "report.json", FILLED)
    with pytest.raises(shuttle.ShuttleError, match="holds no inputs and drc check"):
        shuttle.read_signoff(signoff_report(tmp_path, CLEAN, drc=False), FILLED)


# Density markers behind a failed density check
def test_density_markers():
    assert shuttle.density_markers(CASES / "density_two_rules.lyrdb") == [("M2.j", "8.589", "35.000 (min)"),
                                                                          ("TM1.c", "0.000", "25.000 (min)")]


def test_garbled_density_markers():
    with pytest.raises(shuttle.ShuttleError, match="can't be read"):
        shuttle.density_markers(CASES / "antenna_garbled.lyrdb")


# Report
def check(macro="case_macro", name="antenna", status="pass", result="no marker in 31 rules"):
    return shuttle.Check(macro, name, status, result, "run it")


def test_report_of_passing_checks():
    text, passed = shuttle.render([check(), check(name="fill", result="12 fill shapes")], [], "python macro/shuttle.py case_macro")
    assert passed
    assert text.startswith("# Shuttle checks of the clock-divider macros\n\nGenerated by `python macro/shuttle.py case_macro`.")
    assert "| `case_macro` | fill | pass: 12 fill shapes | `run it` |" in text
    assert "## Not run\n\n- nothing\n" in text
    assert text.endswith("PASS 2 checks\n")


def test_check_that_did_not_run_is_named_and_fails():
    checks = [check(), check(name="density", status="not run", result="not every macro was filled: other_case")]
    text, passed = shuttle.render(checks, [("the kit's LVS on the filled copies", "signoff's lvs stands")], "command")
    assert not passed
    assert "| `case_macro` | density | not run: not every macro was filled: other_case | `run it` |" in text
    assert "- the kit's LVS on the filled copies: signoff's lvs stands\n" in text
    assert text.endswith("FAIL case_macro density: not run\n")


def test_failed_check_and_density_markers():
    checks = [check(name="density", status="fail", result="a | b"), check(macro="other_case")]
    text, passed = shuttle.render(checks, [], "command", {"case_macro": [("M2.j", "8.589", "35.000 (min)")],
                                                          "other_case": "build/x.lyrdb can't be read"})
    assert not passed
    assert "| `case_macro` | density | fail: a / b | `run it` |" in text
    assert "| `case_macro` | M2.j | 8.589 | 35.000 (min) |" in text
    assert "| `other_case` | | build/x.lyrdb can't be read | |" in text
    assert text.endswith("FAIL case_macro density: fail\n")


def test_open_check_is_named_and_does_not_fail():
    checks = [check(), check(name="density", status="open", result="case_macro/density fail: M2.j (open in signoff/pending: why)")]
    text, passed = shuttle.render(checks, [], "command")
    assert passed
    assert "| `case_macro` | density | open: case_macro/density fail: M2.j (open in signoff/pending: why) |" in text
    assert text.endswith("OPEN 1 checks pass, 1 open in signoff/pending: case_macro density\n")


def test_report_with_no_check_fails():
    text, passed = shuttle.render([], [], "command")
    assert not passed
    assert text.endswith("FAIL no check ran\n")


# Fill with the kit's filler, on a small layout
def small_macro(path, seal=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case_macro")
    cell.shapes(layout.layer(189, 4)).insert(kdb.Box(0, 0, 40000, 20000))
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 40000, 1000))
    if seal:
        cell.shapes(layout.layer(39, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


@pytest.fixture
def kit_tools():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def test_fill_of_a_small_layout(tmp_path, kit_tools):
    found = shuttle.fill("case_macro", small_macro(tmp_path / "case_macro.gds"), tmp_path)
    assert found.passed, found.result
    layout = kdb.Layout()
    layout.read(str(tmp_path / "filled" / "case_macro.gds"))
    top = layout.cell("case_macro")
    assert top.dbbox() == kdb.DBox(0, 0, 40, 20)
    seal = layout.find_layer(39, 0)
    assert seal is None or kdb.Region(top.begin_shapes_rec(seal)).is_empty()
    assert shuttle.fill_counts(layout, top)["Metal2"] > 0
    assert sorted(path.name for path in (tmp_path / "fill").iterdir()) == ["case_macro.log"]


@pytest.mark.parametrize("case, says", [
    ("missing", "is missing; run make macros"),
    ("sealed", "has shapes on EdgeSeal 39/0 of its own"),
    ("other_top", "has no cell case_macro"),
])
def test_fill_refuses(tmp_path, case, says):
    gds = tmp_path / "case_macro.gds"
    if case == "sealed":
        small_macro(gds, seal=True)
    elif case == "other_top":
        small_macro(gds)
        gds.write_bytes(gds.read_bytes().replace(b"case_macro", b"case_other"))
    found = shuttle.fill("case_macro", gds, tmp_path)
    assert not found.passed
    assert says in found.result
    assert not (tmp_path / "filled" / "case_macro.gds").exists()
