# Routed block: its logic, build refusals, GDS stream and rail budget

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
import tomllib

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import rails  # noqa: E402
import stream_gds  # noqa: E402

CASES = ROOT / "tests" / "cases" / "block"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_LEF = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
OUTPUTS = ["upclat_block.odb", "upclat_block.def", "upclat_block.gds"]
BLOCK_VERILOG = ROOT / "block" / "upclat_block.v"
MODELS = ROOT / "verilog"
PLACED_BY_THE_FLOW = {"upclat_spacer_1", "upclat_endcap_tie", "upclat_endcap"}

# The bench's periods after the first two, each with four comparisons
BENCH_CHECKS = 176


def route(output, environment=None, **settings):
    """Run block/route.tcl with its settings overridden, and return the finished process."""
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on the PATH, so the block's refusals cannot be shown")
    output.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (output / name).write_text("left from an earlier build\n")
    environment = os.environ | {"UPCLAT_BLOCK_OUTPUT": str(output), "UPCLAT_BLOCK_THREADS": "2"} | (environment or {})
    environment |= {f"UPCLAT_BLOCK_{key.upper()}": str(value) for key, value in settings.items()}
    print(f"running block/route.tcl with {settings}")
    return subprocess.run(["openroad", "-exit", "-no_splash", "block/route.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def assert_refused(finished, output, needle):
    # OpenROAD writes Tcl's stderr to its own stdout
    printed = finished.stdout + finished.stderr
    assert finished.returncode != 0, printed[-2000:]
    assert "block: FAILED: " in printed, printed[-2000:]
    assert needle in printed, printed[-2000:]
    assert not [name for name in OUTPUTS if (output / name).exists()], "a failed build left results behind"


# Logic

def instances(verilog):
    """Each instance of the block's Verilog as (cell, name, {pin: net})."""
    text = re.sub(r"//[^\n]*", "", Path(verilog).read_text())
    found = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        if cell in ("module", "input", "output", "wire"):
            continue
        found.append((cell, name, dict(re.findall(r"\.(\w+)\(\s*(\w*)\s*\)", body))))
    return found


def route_cells():
    text = (ROOT / "block" / "route.tcl").read_text()
    listed = re.search(r"^set cells \{([^}]*)\}", text, re.M)
    assert listed, "block/route.tcl has no cells list"
    return set(listed[1].split())


def test_block_uses_every_row_cell():
    library = tomllib.loads((ROOT / "signoff" / "upclat.toml").read_text())["library"]["cells"]
    assert route_cells() == set(library), "block/route.tcl must read the LEF of every cell of the library"
    used = {cell for cell, _, _ in instances(BLOCK_VERILOG)}
    print(f"the block uses {', '.join(sorted(used))}")
    assert set(library) - PLACED_BY_THE_FLOW - used == set()


def names_differing_in_case(text):
    """Port and net names of a block that differ only in case, which the LVS of the routed check takes as one."""
    keyword = r"(?:input|output|inout|wire)\b"
    names = set()
    for declared in re.findall(rf"\b{keyword}\s+(\w+(?:\s*,\s*(?!{keyword})\w+)*)", re.sub(r"//[^\n]*", "", text)):
        names |= {name.strip() for name in declared.split(",")}
    folded = {}
    for name in sorted(names):
        folded.setdefault(name.lower(), []).append(name)
    return sorted(tuple(group) for group in folded.values() if len(group) > 1)


def test_no_names_differ_in_case():
    text = BLOCK_VERILOG.read_text()
    assert names_differing_in_case(text) == []

    # The lock detect's output once had the output port's name in lower case, and LVS joined the two nets
    assert "wire mismatch, mismatch_n;" in text
    assert names_differing_in_case(text.replace("mismatch", "lock")) == [("LOCK", "lock")]


def test_every_cell_on_the_bias_track():
    for cell, name, pins in instances(BLOCK_VERILOG):
        assert pins.get("VBN") == "VBN", f"{name} ({cell}) has VBN on {pins.get('VBN')!r}"


def simulate(verilog, models, folder):
    """Run the block bench on a block's Verilog with the cells' models from a folder, and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on the PATH, so the block's logic cannot be simulated")

    # The bench holds the bias mirror's stand-in, since that cell has no model
    cells = sorted({cell for cell, _, _ in instances(verilog)} - {"upclat_bias_1"})
    sources = [Path(models) / f"{cell}.v" for cell in cells]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise AssertionError(f"no model of the block's cells: {', '.join(missing)}")
    print(f"simulating {verilog} with the models of {', '.join(cells)}")
    compiled = Path(folder) / "block_bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(CASES / "block_bench.v"),
                            str(verilog), *map(str, sources)], capture_output=True, text=True)
    if built.returncode != 0:
        raise AssertionError(f"iverilog failed: {built.stdout + built.stderr}")
    finished = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if finished.returncode != 0:
        raise AssertionError(f"vvp failed: {finished.stdout + finished.stderr}")
    return finished.stdout


def verdict(printed):
    """The bench's verdict: True on a pass with every check run, False on a failure; garbled output fails."""
    found = re.findall(r"^block bench: (PASS|FAIL), (?:\d+ of )?(\d+) checks$", printed, re.M)
    if len(found) != 1:
        raise AssertionError(f"the block bench gave {len(found)} verdicts: {printed[-2000:]}")
    result, checks = found[0]
    if int(checks) != BENCH_CHECKS:
        raise AssertionError(f"the block bench ran {checks} checks, not {BENCH_CHECKS}")
    return result == "PASS"


def test_block_function(tmp_path):
    printed = simulate(BLOCK_VERILOG, MODELS, tmp_path)
    print(printed)
    assert verdict(printed), printed


# Each miswiring must fail the bench
@pytest.mark.parametrize("old, new", [
    (".A(half_rate), .AN(half_rate_n), .B(quarter_rate), .BN(quarter_rate_n)",
     ".A(quarter_rate), .AN(quarter_rate_n), .B(half_rate), .BN(half_rate_n)"),
    (".CK(gated_clock_n), .CKN(gated_clock)", ".CK(gated_clock), .CKN(gated_clock_n)"),
    (".B(EN), .BN(ENN)", ".B(ENN), .BN(EN)"),
    (".A(retimed), .AN(retimed_n), .B(selected)", ".A(half_rate), .AN(half_rate_n), .B(selected)"),
    (".A(mismatch), .AN(mismatch_n)", ".A(mismatch), .AN(mismatch)"),
], ids=["select swapped", "latch on the other phase", "enable inverted", "lock from the divider", "one half of a pair"])
def test_bench_fails_miswired_block(tmp_path, old, new):
    text = BLOCK_VERILOG.read_text()
    assert text.count(old) == 1, f"the block no longer holds {old}"
    miswired = tmp_path / "miswired.v"
    miswired.write_text(text.replace(old, new))
    assert not verdict(simulate(miswired, MODELS, tmp_path))


def test_bench_refuses_missing_model(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    (models / "upclat_div2_1.v").unlink()
    with pytest.raises(AssertionError, match=f"no model of the block's cells: .*{models}/upclat_div2_1.v"):
        simulate(BLOCK_VERILOG, models, tmp_path)


def test_bench_refuses_garbled_model(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    (models / "upclat_buf_1.v").write_text("module upclat_buf_1 (A, AN\n")
    with pytest.raises(AssertionError, match="iverilog failed"):
        simulate(BLOCK_VERILOG, models, tmp_path)


@pytest.mark.parametrize("printed, needle", [
    ("block bench: 2 periods with EN 1 and SEL 0\n", "gave 0 verdicts"),
    ("block bench: PASS, 175 checks\n", "ran 175 checks, not 176"),
    ("block bench: PASS, 176 checks\nblock bench: PASS, 176 checks\n", "gave 2 verdicts"),
], ids=["cut off", "checks missing", "two verdicts"])
def test_verdict_refuses_garbled_output(printed, needle):
    with pytest.raises(AssertionError, match=needle):
        verdict(printed)


def test_verdict_reads_pass_and_fail():
    assert verdict("block bench: PASS, 176 checks\n")
    assert not verdict("block bench: FAIL, 3 of 176 checks\n")


# Build refusals

def test_refuses_missing_cell_lef(tmp_path):
    lefs = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", lefs)
    (lefs / "upclat_latch_1.lef").unlink()
    output = tmp_path / "block"
    assert_refused(route(output, lef=lefs), output, f"the LEF of upclat_latch_1 {lefs}/upclat_latch_1.lef is missing")


def test_refuses_missing_technology_lef(tmp_path):
    output = tmp_path / "block"
    kit = tmp_path / "nokit"
    kit.mkdir()
    assert_refused(route(output, environment={"PDK_ROOT": str(kit)}), output,
                   f"the kit's technology LEF {kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef is missing")


def test_refuses_cell_without_lef(tmp_path):
    output = tmp_path / "block"
    verilog = CASES / "unknown_cell.v"
    assert_refused(route(output, verilog=verilog), output,
                   f"{verilog} line 12: cell upclat_nocell_1 of instance gate has no LEF")


def test_refuses_router_violations(tmp_path):
    # Two layers and no repair iteration leave the router's first pass with violations
    output = tmp_path / "block"
    finished = route(output, top_layer="Metal3", route_iterations=0)
    assert_refused(finished, output, "the router left")
    assert "violations, listed in" in finished.stdout + finished.stderr


# GDS stream

def cell_gds(path, name, empty=False):
    layout = kdb.Layout()
    cell = layout.create_cell(name)
    if not empty:
        cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, -300, 480, 300))
    layout.write(str(path))
    return path


def stream(tmp_path, gds):
    lefs = [str(TECH_LEF), str(ROOT / "lef" / "CmlSite.lef"), str(ROOT / "lef" / "upclat_spacer_1.lef")]
    output = tmp_path / "out" / "stream_case.gds"
    code = stream_gds.main(["--def", str(CASES / "stream_case.def"), "--top", "stream_case", "--output", str(output),
                            "--tech-lef", lefs[0], "--lef", lefs[1], "--lef", lefs[2], "--gds", str(gds),
                            "--pdk-root", PDK_ROOT])
    return code, output


def test_streams_cells_from_their_gds(tmp_path):
    code, output = stream(tmp_path, cell_gds(tmp_path / "spacer.gds", "upclat_spacer_1"))
    assert code == 0
    layout = kdb.Layout()
    layout.read(str(output))
    assert [cell.name for cell in layout.top_cells()] == ["stream_case"]
    spacer = layout.cell("upclat_spacer_1")
    assert spacer.parent_cells() == 1
    assert len(list(layout.cell("stream_case").each_inst())) == 2
    assert spacer.bbox() == kdb.Box(0, -300, 480, 300)


def test_stream_refuses_cell_without_gds(tmp_path, capsys):
    code, output = stream(tmp_path, cell_gds(tmp_path / "other.gds", "other_cell"))
    assert code == 1
    assert "no GDS holds upclat_spacer_1" in capsys.readouterr().err
    assert not output.exists()


def test_stream_refuses_empty_cell(tmp_path, capsys):
    code, output = stream(tmp_path, cell_gds(tmp_path / "spacer.gds", "upclat_spacer_1", empty=True))
    assert code == 1
    assert "cells with no shapes in stream_case: upclat_spacer_1" in capsys.readouterr().err
    assert not output.exists()


def test_stream_refuses_missing_def(tmp_path, capsys):
    code = stream_gds.main(["--def", str(tmp_path / "none.def"), "--top", "none", "--output", str(tmp_path / "none.gds"),
                            "--tech-lef", str(TECH_LEF)])
    assert code == 1
    assert "none.def is missing" in capsys.readouterr().err


def test_stream_refuses_cut_off_def(tmp_path, capsys):
    cut = tmp_path / "cut.def"
    cut.write_text((CASES / "stream_case.def").read_text().split("NETS 1 ;")[0] + "NETS 1 ;\n    - VBN ( PIN")
    code = stream_gds.main(["--def", str(cut), "--top", "stream_case", "--output", str(tmp_path / "cut.gds"),
                            "--tech-lef", str(TECH_LEF), "--lef", str(ROOT / "lef" / "upclat_spacer_1.lef"),
                            "--gds", str(cell_gds(tmp_path / "spacer.gds", "upclat_spacer_1")), "--pdk-root", PDK_ROOT])
    assert code == 1
    assert capsys.readouterr().err.startswith("stream: ")
    assert not (tmp_path / "cut.gds").exists()


# Rail budget

def case_budget(values=CASES / "rails_values.csv", def_path=CASES / "rails_case.def"):
    return rails.budget(def_path, [CASES / "rails_case.lef"], values)


def test_budget_of_case():
    found = case_budget()
    assert found.currents["upclat_buf_1"] == pytest.approx(196.4)
    assert found.currents["upclat_latch_1"] == pytest.approx(192.8)
    assert found.currents["upclat_tail_1"] == pytest.approx(260.0)
    assert found.currents["upclat_bias_1"] == pytest.approx(50.0)
    assert found.currents["upclat_dff_1"] == pytest.approx(2 * 192.8)
    assert found.currents["upclat_div2_1"] == pytest.approx(380.0)
    stretches = {(one.rail.net, one.left, one.right): (one.ends_fed, round(one.current_ma, 4)) for one in found.stretches}
    assert stretches == {
        ("VDD", 0.0, 30.0): (1, 0.6492),
        ("VDD", 30.0, 40.0): (1, 0.0),
        ("VSS", 0.0, 10.0): (1, 0.3892),
        ("VSS", 10.0, 35.0): (2, 0.4528),
        ("VSS", 35.0, 40.0): (1, 0.0),
    }
    feeds = {(rail.net, x): (cuts, round(current, 4)) for rail, x, cuts, current in found.feeds}
    assert feeds == {("VDD", 30.0): (8, 0.6492), ("VSS", 10.0): (8, 0.842), ("VSS", 35.0): (8, 0.4528)}
    assert found.straps == {"VDD": 2.0, "VSS": 2.0}
    assert found.total_ma == pytest.approx(0.6492)
    assert found.rows == {0.0: (["buffer", "latch", "tail"], pytest.approx(0.6492))}
    assert rails.check(found) == []


# Each gate takes the greater of its corners, whichever comes first in the file
def test_gates_take_their_bench_rows():
    found = case_budget()
    assert found.currents["upclat_and2_1"] == pytest.approx(199.0)
    assert found.currents["upclat_xor2_1"] == pytest.approx(198.0)
    assert found.currents["upclat_mux2_1"] == pytest.approx(197.2)
    text = "\n".join(rails.report(found))
    assert "| upclat_mux2_1 | 0.197 |" in text
    assert "| upclat_buf_1 | 0.196 |" in text


def test_report_names_longest_stretches():
    text = "\n".join(rails.report(case_budget()))
    assert "longest stretch between two straps: 25.00 um, VSS at y = 0.00, 10.00 to 35.00, 0.453 mA" in text
    assert "longest stretch fed from one strap: 30.00 um, VDD at y = 10.08, 0.00 to 30.00, 0.649 mA" in text
    assert "greatest stretch current: 0.649 mA" in text
    assert "greatest feed current: 0.842 mA of 3.2 mA for 8 Via3, VSS at (10.00, 0.00)" in text


def stretch(length, current, net="VSS"):
    rail = rails.Rail(net, 0.0, 0.0, 100.0, {0.0: 8, length: 8})
    return rails.Stretch(rail, 0.0, length, current, [])


@pytest.mark.parametrize("order", [1, -1], ids=["longer first", "longer last"])
def test_longest_stretch_either_order(order):
    pair = [stretch(20.16, 0.1), stretch(14.88, 0.9)][::order]
    assert rails.longest(pair).length == 20.16


@pytest.mark.parametrize("order", [1, -1], ids=["greater first", "greater last"])
def test_greatest_corner_current_either_order(tmp_path, order):
    rows = ["buf_itail,typ,150,uA,layout", "buf_itail,slow,151,uA,layout"][::order]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(rows + [
        "latch_itail,typ,100,uA,layout", "and2_itail,typ,100,uA,layout", "xor2_itail,typ,100,uA,layout",
        "mux2_itail,typ,100,uA,layout", "tail_iout,typ,100,uA,layout", "div2_idd,typ,300,uA,layout",
        "rx_idd,typ,300,uA,layout"]) + "\n")
    assert rails.read_currents(values)["upclat_buf_1"] == 151


@pytest.mark.parametrize("order", [1, -1], ids=["greater first", "greater last"])
def test_report_names_greatest_stretch_and_feed_either_order(order):
    rail = rails.Rail("VDD", 10.08, 0.0, 40.0, {10.0: 8, 30.0: 8})
    stretches = [rails.Stretch(rail, 10.0, 30.0, 0.7, []), rails.Stretch(rail, 30.0, 40.0, 0.2, [])][::order]
    feeds = [(rail, 10.0, 8, 1.1), (rail, 30.0, 8, 0.9)][::order]
    text = "\n".join(rails.report(budget_with(stretches=stretches, feeds=feeds)))
    assert "greatest stretch current: 0.700 mA of 2.0 mA, VDD at y = 10.08, 10.00 to 30.00" in text
    assert "greatest feed current: 1.100 mA of 3.2 mA for 8 Via3, VDD at (10.00, 10.08)" in text


def budget_with(stretches=(), feeds=(), straps=None, total=0.0, currents=None):
    return rails.Budget(currents or {"upclat_buf_1": 100.0}, {}, list(stretches), list(feeds),
                        {"VDD": 2.0} if straps is None else straps, total)


@pytest.mark.parametrize("current, problems", [(2.0, 0), (2.001, 1)], ids=["at limit", "just past"])
def test_stretch_limit(current, problems):
    assert len(rails.check(budget_with(stretches=[stretch(20.0, current)]))) == problems


@pytest.mark.parametrize("current, problems", [(3.2, 0), (3.201, 1)], ids=["at limit", "just past"])
def test_feed_limit(current, problems):
    rail = rails.Rail("VDD", 10.08, 0.0, 40.0, {20.0: 8})
    assert len(rails.check(budget_with(feeds=[(rail, 20.0, 8, current)]))) == problems


@pytest.mark.parametrize("total, problems", [(4.0, 0), (4.001, 1)], ids=["at limit", "just past"])
def test_strap_limit(total, problems):
    assert len(rails.check(budget_with(total=total))) == problems


@pytest.mark.parametrize("current, problems", [(400.0, 0), (401.0, 1)], ids=["at limit", "just past"])
def test_via1_limit(current, problems):
    assert len(rails.check(budget_with(currents={"upclat_tail_1": current}))) == problems


def test_unfed_band_with_current_fails():
    rail = rails.Rail("VDD", 10.08, 0.0, 40.0, {})
    unfed = rails.Stretch(rail, 0.0, 40.0, 0.2, ["buffer"])
    assert rails.check(budget_with(stretches=[unfed])) == [
        "the VDD band at y = 10.08 um draws 0.200 mA from 0.00 to 40.00 um and meets no strap"]


def test_no_strap_fails():
    assert "the block has no Metal4 strap" in rails.check(budget_with(straps={}))


def test_band_without_via_has_no_feed(tmp_path):
    case = tmp_path / "no_via.def"
    case.write_text((CASES / "rails_case.def").read_text().replace(
        "      NEW Metal3 0 + SHAPE STRIPE ( 30000 10080 ) via3_case ;", "      ;"))
    problems = rails.check(case_budget(def_path=case))
    assert problems == ["the VDD band at y = 10.08 um draws 0.649 mA from 0.00 to 40.00 um and meets no strap"]


@pytest.mark.parametrize("old, new, needle", [
    ("latch_itail,slow_1p08V_125C,192.8", "latch_itail,slow_1p08V_125C,fast", "line 6: latch_itail has no number but 'fast'"),
    ("tail_iout,slow_1p08V_125C,206.6,uA", "tail_iout,slow_1p08V_125C,206.6,mA", "line 8: tail_iout is in 'mA', not uA"),
    ("row,where,value,unit", "name,corner,value,unit", "the header must name row, where, value and unit"),
    ("buf_itail", "buf_itail_old", "has no row buf_itail, the current of upclat_buf_1"),
], ids=["garbled value", "wrong unit", "no header", "missing row"])
def test_refuses_bad_values(tmp_path, old, new, needle):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "rails_values.csv").read_text().replace(old, new))
    with pytest.raises(rails.BudgetError, match=needle):
        case_budget(values=values)


@pytest.mark.parametrize("old, new, needle", [
    ("END DESIGN", "", "is cut off or is not DEF"),
    ("upclat_tail_1 + PLACED", "upclat_mux2_1 + PLACED", "tail is a upclat_mux2_1, which no LEF defines"),
    ("+ PLACED ( 20000 0 ) N", "+ UNPLACED", "the component entry '- tail upclat_tail_1' is not placed"),
    ("SPECIALNETS 2 ;", "SPECIALS 2 ;", "has no SPECIALNETS section"),
    ("SHAPE FOLLOWPIN", "SHAPE RING", "has no Metal3 followpin"),
], ids=["cut off", "unknown cell", "unplaced", "no special nets", "no followpin"])
def test_refuses_bad_def(tmp_path, old, new, needle):
    case = tmp_path / "case.def"
    case.write_text((CASES / "rails_case.def").read_text().replace(old, new))
    with pytest.raises(rails.BudgetError, match=needle):
        case_budget(def_path=case)


def test_refuses_missing_inputs(tmp_path):
    with pytest.raises(rails.BudgetError, match="none.csv is missing"):
        case_budget(values=tmp_path / "none.csv")
    with pytest.raises(rails.BudgetError, match="none.def is missing"):
        case_budget(def_path=tmp_path / "none.def")
    with pytest.raises(rails.BudgetError, match="none.lef is missing"):
        rails.budget(CASES / "rails_case.def", [tmp_path / "none.lef"], CASES / "rails_values.csv")


def test_command_fails_past_a_limit(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "rails_values.csv").read_text().replace("tail_iout,typ_1p20V_25C,210.0", "tail_iout,typ_1p20V_25C,351.0"))
    output = tmp_path / "rails.md"
    code = rails.main([str(CASES / "rails_case.def"), "--lef", str(CASES / "rails_case.lef"), "--values", str(values),
                       "--output", str(output)])
    assert code == 1
    assert "FAIL upclat_tail_1 draws 0.401 mA, over the 0.4 mA of one Via1" in output.read_text()
    assert "FAIL" in capsys.readouterr().out
