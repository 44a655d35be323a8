# Datasheet tests

import dataclasses
import sys
from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat import datasheet, liberty  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"


@pytest.fixture(scope="module", autouse=True)
def at_root():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield


@pytest.fixture(scope="module")
def setup():
    return datasheet.read_setup(ROOT / "signoff" / "upclat.toml")


@pytest.fixture(scope="module")
def loaded(setup, tmp_path_factory):
    """Sources for the buffer's and latch's pages, read once: the committed Liberty, LEF and CDL and the kit's files."""
    print("reading the committed Liberty and the kit's Liberty")
    assets = tmp_path_factory.mktemp("assets")
    for name in ("upclat_buf_1", "upclat_latch_1"):
        (assets / f"{name}.png").write_bytes(b"")
        (assets / f"{name}.svg").write_text("<svg/>\n")
    figures = datasheet.read_figures(CASES / "figures.csv", setup)
    pending = datasheet.read_pending(CASES / "pending")
    return datasheet.load_sources(setup, pending, figures, ROOT / "lef", ROOT / "cdl", assets)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    return write(tmp_path, name or source.name, text.replace(old, new, 1))


def measured_row(page, figure):
    found = [line for line in page.splitlines() if f"(`{figure}`)" in line]
    assert len(found) == 1, f"{figure} has {len(found)} rows on the page"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# Figures of a run

def test_run_figures_are_read_and_written_back(setup, tmp_path):
    print("values.csv to the committed figures and back")
    values = datasheet.read_values(CASES / "values.csv", setup)
    assert values["buf.delay_ps", SLOW] == pytest.approx(39.6279)
    text = datasheet.figures_text(values, setup, "0123abc", "2026-01-31", "tests/cases/datasheet/values.csv")
    again = datasheet.read_figures(write(tmp_path, "figures.csv", text), setup)
    assert again.values == values
    assert (again.commit, again.date, again.run) == ("0123abc", "2026-01-31", "signoff run " + str(setup.path))


@pytest.mark.parametrize("first, second, chosen", [(35.0, 36.0, 36.0), (36.0, 35.0, 36.0)])
def test_unequal_rows_of_a_figure_give_the_greater_delay_in_either_order(setup, tmp_path, first, second, chosen):
    print(f"buf_delay {first} ps and buf_delay_stretch {second} ps: both bound from above")
    text = (CASES / "values.csv").read_text().replace("buf_delay,typ_1p20V_25C,35.7429", f"buf_delay,typ_1p20V_25C,{first}")
    text = text.replace("buf_delay_stretch,typ_1p20V_25C,35.7429", f"buf_delay_stretch,typ_1p20V_25C,{second}")
    values = datasheet.read_values(write(tmp_path, "values.csv", text), setup)
    assert values["buf.delay_ps", TYPICAL] == chosen


@pytest.mark.parametrize("first, second", [(310.0, 480.0), (480.0, 310.0)])
def test_two_values_of_a_bounded_figure_give_the_one_nearest_its_limits_in_either_order(setup, tmp_path, first, second):
    print(f"buf_swing {first} and {second} mV against 300 to 500 mV")
    text = (CASES / "values.csv").read_text() + f"buf_swing,{TYPICAL},{first},mV,layout\n"
    text = text.replace(f"buf_swing,{TYPICAL},380.721,mV,layout", f"buf_swing,{TYPICAL},{second},mV,layout")
    values = datasheet.read_values(write(tmp_path, "values.csv", text), setup)
    assert values["buf.swing_mv", TYPICAL] == 310.0


def test_unequal_values_of_a_figure_without_a_limit_fail(setup, tmp_path):
    print("two different supply currents of the divider, which no limit ranks")
    text = "row,where,value,unit,netlist\ndiv2_idd,typ_1p20V_25C,372.7,uA,layout\ndiv2_idd,typ_1p20V_25C,380.1,uA,layout\n"
    with pytest.raises(datasheet.DatasheetError, match="no limit to choose the worst by"):
        datasheet.read_values(write(tmp_path, "values.csv", text), setup)


@pytest.mark.parametrize("old, new, problem", [
    ("buf_swing,typ_1p20V_25C", "buf_swing,hot_1p20V_150C", "not a corner"),
    ("buf_swing,typ_1p20V_25C,380.721,mV", "buf_swing,typ_1p20V_25C,380.721,uV", "its \\[\\[spec\\]\\] in 'mV'"),
    ("buf_swing,typ_1p20V_25C,380.721", "buf_swing,typ_1p20V_25C,lots", "is not a number"),
    ("buf_swing,typ_1p20V_25C,380.721", "buf_swing,typ_1p20V_25C,nan", "is not finite"),
    ("buf_swing,typ_1p20V_25C", "buf_sway,typ_1p20V_25C", "in no \\[\\[spec\\]\\]"),
    (",layout\nbuf_swing,slow", ",schematic\nbuf_swing,slow", "schematic netlist"),
    ("buf_itail,slow_1p08V_125C,183.772,uA,layout", "buf_itail,slow_1p08V_125C,183.772,uA", "fields where"),
    ("row,where,value,unit,netlist", "row,corner,value,unit,netlist", "first line"),
])
def test_a_garbled_run_fails(setup, tmp_path, old, new, problem):
    print(f"values.csv with {new!r} in place of {old!r}")
    with pytest.raises(datasheet.DatasheetError, match=problem):
        datasheet.read_values(edited(tmp_path, CASES / "values.csv", old, new), setup)


# The committed figures file

@pytest.mark.parametrize("old, new, problem", [
    ("# Generated by `python -m upclat.datasheet figures`", "# Written by hand", "name its generator"),
    ("# commit: 0123abc", "# commit: main", "not an abbreviated or full hash"),
    ("# date: 2026-01-31", "# date: 31 January", "not a date"),
    ("# run: signoff run signoff/upclat.toml\n", "", "line 2 is not '# run"),
    ("figure,corner,value,unit", "figure,corner,value", "line 5"),
    ("buf.delay_ps,slow_1p08V_125C", "buf.delay_ps,hot_1p20V_150C", "not a corner"),
    ("buf.delay_ps,slow_1p08V_125C,39.6279,ps", "buf.delay_ps,slow_1p08V_125C,39.6279,ns", "its rows in 'ps'"),
    ("buf.delay_ps,slow_1p08V_125C,39.6279", "buf.delay_ps,slow_1p08V_125C,39..6", "is not a number"),
    ("buf.delay_ps,slow_1p08V_125C", "buf.delay_ps,typ_1p20V_25C", "given twice"),
    ("buf.delay_ps,slow", "buf.delay,slow", "figure of no"),
    ("buf.itail_ua,slow_1p08V_125C,183.772,uA", "buf.itail_ua,slow_1p08V_125C,183.772", "fields where"),
])
def test_a_garbled_figures_file_fails(setup, tmp_path, old, new, problem):
    print(f"figures.csv with {new!r} in place of {old!r}")
    with pytest.raises(datasheet.DatasheetError, match=problem):
        datasheet.read_figures(edited(tmp_path, CASES / "figures.csv", old, new), setup)


def test_a_missing_or_empty_figures_file_fails(setup, tmp_path):
    print("no figures file, then an empty one")
    with pytest.raises(datasheet.DatasheetError, match="cannot read it"):
        datasheet.read_figures(tmp_path / "figures.csv", setup)
    with pytest.raises(datasheet.DatasheetError, match="generator"):
        datasheet.read_figures(write(tmp_path, "figures.csv", ""), setup)


# Comparison with a fresh run

@pytest.mark.parametrize("unit, old, new, moves", [
    ("mV", 100.0, 101.01, True), ("mV", 100.0, 100.99, False), ("mV", 100.0, 98.99, True), ("mV", 100.0, 99.01, False),
    ("ps", 35.0, 35.51, True), ("ps", 35.0, 35.49, False), ("ps", 35.0, 34.49, True), ("ps", 35.0, 34.51, False),
    ("ps", 136.0, 137.37, True), ("ps", 136.0, 137.35, False), ("ps", 136.0, 134.63, True), ("ps", 136.0, 134.65, False),
])
def test_a_figure_moves_just_past_one_percent_or_half_a_picosecond(setup, unit, old, new, moves):
    figure = {"mV": "buf.swing_mv", "ps": "buf.delay_ps"}[unit]
    print(f"{figure}: {old} committed, {new} in the run")
    problems = datasheet.compare({(figure, TYPICAL): old}, {(figure, TYPICAL): new}, setup)
    assert bool(problems) == moves, problems


def test_a_figure_missing_on_either_side_fails(setup):
    print("a figure that the run lacks, and one that the committed file lacks")
    committed = {("buf.delay_ps", TYPICAL): 35.7, ("buf.swing_mv", TYPICAL): 380.7}
    fresh = {("buf.delay_ps", TYPICAL): 35.7, ("buf.itail_ua", TYPICAL): 196.4}
    problems = datasheet.compare(committed, fresh, setup)
    assert any("buf.swing_mv" in problem and "the run has no value" in problem for problem in problems)
    assert any("buf.itail_ua" in problem and "committed figures have none" in problem for problem in problems)
    assert len(problems) == 2


def run_check(tmp_path, values, figures, pages):
    return datasheet.main(["--figures", str(figures), "check", "--run", str(values), "--pages", str(pages)])


def test_check_passes_on_equal_figures_and_fails_on_a_leaf_without_a_page(setup, tmp_path):
    print("the check against the committed pages, then with one page taken away")
    values = datasheet.read_values(CASES / "values.csv", setup)
    figures = write(tmp_path, "figures.csv", datasheet.figures_text(values, setup, "0123abc", "2026-01-31", "a test"))
    pages = tmp_path / "pages"
    pages.mkdir()
    for name in setup.cells:
        (pages / f"{name}.md").write_text(f"# {name}\n")
    assert run_check(tmp_path, CASES / "values.csv", figures, pages) == 0
    (pages / "upclat_tail_1.md").unlink()
    assert run_check(tmp_path, CASES / "values.csv", figures, pages) == 1


def test_check_fails_on_a_moved_figure(setup, tmp_path, capsys):
    print("the run's buffer delay 2 % above the committed one")
    figures = edited(tmp_path, CASES / "figures.csv", "buf.delay_ps,slow_1p08V_125C,39.6279", "buf.delay_ps,slow_1p08V_125C,38.8")
    pages = tmp_path / "pages"
    pages.mkdir()
    for name in setup.cells:
        (pages / f"{name}.md").write_text(f"# {name}\n")
    assert run_check(tmp_path, CASES / "values.csv", figures, pages) == 1
    assert "buf.delay_ps at slow_1p08V_125C" in capsys.readouterr().err


def test_committed_figures_read_and_every_leaf_has_a_page(setup):
    print("doc/cells/figures.csv and a page for every leaf")
    committed = datasheet.read_figures(ROOT / "doc" / "cells" / "figures.csv", setup)
    assert committed.values
    assert datasheet.missing_pages(setup, ROOT / "doc" / "cells") == []


# Open items

def test_pending_rows_match_by_pattern_and_name(setup):
    print("pending keys with * in the name and the item, and one of another variant")
    pending = datasheet.read_pending(CASES / "pending")
    assert datasheet.pending_row(pending, setup, "latch_clk_q")[0] == "upclat:spec:latch_clk_q"
    assert datasheet.pending_row(pending, setup, "buf_itail")[0] == "upcla*t:spec:buf_itai*"
    assert datasheet.pending_row(pending, setup, "rx_swing")[0] == "upclat:spec:rx_*"
    assert datasheet.pending_row(pending, setup, "buf_swing") is None


@pytest.mark.parametrize("line, problem", [
    ("upclat_spec_buf_swing   three words here", "not NAME:CHECK"),
    ("upclat:spec:buf_swing   short", "three words"),
    ("upclat::buf_swing   a reason of words", "not NAME:CHECK"),
])
def test_a_garbled_pending_row_fails(tmp_path, line, problem):
    print(f"pending row {line!r}")
    with pytest.raises(datasheet.DatasheetError, match=problem):
        datasheet.read_pending(write(tmp_path, "pending", line + "\n"))


# Pages

def test_buffer_page_agrees_with_the_committed_liberty(loaded):
    print("the buffer's page against lib/, read again with the project's own Liberty reader")
    text = datasheet.page(datasheet.LEAVES["upclat_buf_1"], loaded)
    for corner in (TYPICAL, SLOW):
        library = liberty.read((ROOT / "lib" / corner / "upclat.lib").read_text())
        cell = library.one("cell", "upclat_buf_1")
        capacitance = float(cell.one("pin", "A").get("capacitance"))
        column = 3 + [TYPICAL, SLOW].index(corner)
        row = next(line for line in text.splitlines() if line.startswith("| A |"))
        assert row.strip("|").split("|")[column].strip() == f"{datasheet.decimal(capacitance, 3)} fF"

        # The slowest of A to Y at 100 ps and 8 fF, a point of the committed tables
        delays = []
        for timing in cell.one("pin", "Y").all("timing"):
            for kind in ("cell_rise", "cell_fall"):
                table = timing.one(kind)
                first, second, values = table.values("index_1"), table.values("index_2"), table.values("values")
                delays.append(values[first.index(100.0) * len(second) + second.index(8.0)])
        assert f"| Slowest delay, {corner} | {datasheet.decimal(max(delays), 3)} ps (A to Y" in text

        # The delay threshold as the file gives it, and below VDD in volts
        share, supply = float(library.get("output_threshold_pct_rise")), float(library.get("nom_voltage"))
        row = next(line for line in text.splitlines() if line.startswith("| `output_threshold_pct_rise` |"))
        shown = f"{datasheet.decimal(share)} % of VDD (VDD − {supply * (1 - share / 100):.3f} V)"
        assert row.strip("|").split("|")[1 + [TYPICAL, SLOW].index(corner)].strip() == shown
    assert measured_row(text, "buf.swing_mv")[2:4] == ["380.7 mV", "388.7 mV"]
    assert measured_row(text, "buf.delay_ps")[2] == "35.74 ps, misses its goal"
    assert "| Area, from the LEF | 135.48 um² | 7.2576 um² |" in text


def test_a_missing_figure_fails_the_page_unless_pending_lists_it(loaded, setup, tmp_path):
    print("the buffer's swing at the slow corner left out of the figures")
    figures = datasheet.read_figures(edited(tmp_path, CASES / "figures.csv", "buf.swing_mv,slow_1p08V_125C,388.688,mV\n", ""), setup)
    sources = dataclasses.replace(loaded, figures=figures)
    with pytest.raises(datasheet.DatasheetError, match="buf.swing_mv at slow_1p08V_125C .* lists none of its rows"):
        datasheet.page(datasheet.LEAVES["upclat_buf_1"], sources)

    print("the same with the row on the list of open items")
    reason = "the swing was not measured in this test case"
    pending = dict(loaded.pending, **{"upclat:spec:buf_swing": reason})
    text = datasheet.page(datasheet.LEAVES["upclat_buf_1"], dataclasses.replace(sources, pending=pending))
    cells = measured_row(text, "buf.swing_mv")
    assert cells[2] == "380.7 mV"
    assert cells[3].startswith("not measured (")
    assert f"`upclat:spec:buf_swing`: {reason}" in text


def test_a_missed_limit_is_marked_with_its_reason_or_fails(loaded, setup, tmp_path):
    print("the latch's clock to Q, which misses its limit, with and without its open item")
    text = datasheet.page(datasheet.LEAVES["upclat_latch_1"], loaded)
    cells = measured_row(text, "latch.clk_q_ps")
    assert cells[2] == "136.2 ps, misses its limit (1)"
    assert "1. `upclat:spec:latch_clk_q`: clock to Q misses its limit in this test case" in text
    pending = {key: reason for key, reason in loaded.pending.items() if key != "upclat:spec:latch_clk_q"}
    with pytest.raises(datasheet.DatasheetError, match="misses row latch_clk_q"):
        datasheet.page(datasheet.LEAVES["upclat_latch_1"], dataclasses.replace(loaded, pending=pending))


def test_a_page_never_leaves_a_figure_blank_or_zero(loaded):
    print("every figure cell of the latch's page, one of whose figures is open")
    text = datasheet.page(datasheet.LEAVES["upclat_latch_1"], loaded)
    rows = [line for line in text.splitlines() if "(`latch" in line]
    assert rows
    for row in rows:
        for cell in row.strip("|").split("|")[2:4]:
            assert cell.strip() and cell.strip() not in ("0", "0 ps", "0 mV"), row


def test_a_page_needs_its_picture(loaded, tmp_path):
    print("the buffer's page without its picture")
    with pytest.raises(datasheet.DatasheetError, match="no picture"):
        datasheet.page(datasheet.LEAVES["upclat_buf_1"], dataclasses.replace(loaded, assets=tmp_path))


# Liberty picks

def two_orders(tmp_path, old_first, old_second):
    """The test Liberty as it is and with two of its groups swapped."""
    text = (CASES / "timing.lib").read_text()
    first, second = text.index(old_first), text.index(old_second)
    assert first < second
    end = second + len(old_second)
    swapped = text[:first] + text[second:end] + text[first + len(old_first):second] + text[first:first + len(old_first)] + text[end:]
    return [datasheet.read_library(write(tmp_path, name, body)) for name, body in (("kept.lib", text), ("swapped.lib", swapped))]


def test_slowest_delay_is_picked_in_either_order_of_the_arcs(tmp_path):
    text = (CASES / "timing.lib").read_text()
    start = text.index("      timing () {\n        related_pin : \"A\";\n        cell_rise")
    middle = text.index("      timing () {\n        related_pin : \"B\";")
    end = text.index("    }\n  }\n}")
    for order, body in (("A then B", text), ("B then A", text[:start] + text[middle:end] + text[start:middle] + text[end:])):
        print(f"arcs {order}")
        library = datasheet.read_library(write(tmp_path, "timing.lib", body))
        assert datasheet.greatest_delay(library, library.cell("gate"), ("", "Y"), (50.0, 3.0)) == (12.0, "B", "rising")
        assert datasheet.greatest_delay(library, library.cell("gate"), ("A", "Y"), (50.0, 3.0)) == (11.0, "A", "falling")
        assert datasheet.greatest_delay(library, library.cell("gate"), ("", "Y"), (87.5, 6.0))[0] == pytest.approx(19.5)


def test_greatest_constraint_and_input_in_either_order(tmp_path):
    text = (CASES / "timing.lib").read_text()
    first = text.index('values ("10, 20", "30, 40");\n        }\n      }\n      timing')
    second = text.index('values ("15, 25", "35, 45");')
    one, other = 'values ("10, 20", "30, 40");', 'values ("15, 25", "35, 45");'
    swapped = text[:first] + other + text[first + len(one):second] + one + text[second + len(other):]
    for order, body in (("as written", text), ("swapped", swapped)):
        print(f"setup tables {order}")
        library = datasheet.read_library(write(tmp_path, "timing.lib", body))
        assert datasheet.constraints(library, library.cell("gate")) == {("D", "setup_rising", "A"): (45.0, 200.0, 200.0)}
    print("input capacitances in both orders")
    assert datasheet.greatest_input({"A": 7.0, "B": 9.0, "VBN": 80.0}) == ("B", 9.0)
    assert datasheet.greatest_input({"VBN": 80.0, "B": 9.0, "A": 7.0}) == ("B", 9.0)
    assert datasheet.greatest_input({"CK": 8.3, "CKN": 6.5, "D": 9.0}, "CK") == ("CK", 8.3)
    assert datasheet.greatest_input({"CKN": 8.3, "CK": 6.5, "D": 9.0}, "CK") == ("CKN", 8.3)


def test_a_point_outside_the_table_fails(tmp_path):
    print("a delay asked for at 300 ps, past the table's 200 ps")
    library = datasheet.read_library(CASES / "timing.lib")
    with pytest.raises(datasheet.DatasheetError, match="outside the table"):
        datasheet.greatest_delay(library, library.cell("gate"), ("", "Y"), (300.0, 3.0))


def test_a_garbled_liberty_fails(tmp_path):
    print("the test Liberty cut off in the middle of a group")
    text = (CASES / "timing.lib").read_text()
    with pytest.raises(datasheet.DatasheetError, match="cannot read it"):
        datasheet.read_library(write(tmp_path, "cut.lib", text[:len(text) // 2]))
    with pytest.raises(datasheet.DatasheetError, match="unit"):
        datasheet.read_library(write(tmp_path, "units.lib", text.replace('time_unit : "1ps";', 'time_unit : "1fortnight";')))


# Waveform plots

def test_waves_are_read_with_or_without_header_and_shared_scale():
    print("a wrdata file with its names and one scale, then one without either")
    named = datasheet.read_waves(CASES / "waves_header.txt", ["in_a", "v(y)"])
    assert named["v(y)"][2] == 1.2
    plain = datasheet.read_waves(CASES / "waves_plain.txt", ["input", "output"])
    assert plain["time"] == [0.0, 1e-9, 2e-9]
    assert plain["output"] == [-0.36, 0.36, -0.36]


@pytest.mark.parametrize("old, new, problem", [
    ("8.300000000000000e-01   1.200000000000000e+00\n 1.0", "8.3e-01 x\n 1.0", "not a row of numbers"),
    (" 2.000000000000000e-09   3.7", " 0.500000000000000e-09   3.7", "time does not increase"),
    ("v(yn)", "v(yq)", "no column v\\(yn\\)"),
])
def test_a_garbled_wave_file_fails(tmp_path, old, new, problem):
    print(f"wave file with {new!r}")
    with pytest.raises(datasheet.DatasheetError, match=problem):
        datasheet.read_waves(edited(tmp_path, CASES / "waves_header.txt", old, new), ["in_a", "in_b", "v(y)", "v(yn)"])


def test_a_plot_names_its_generator_and_run(setup, tmp_path):
    print("the AND2's plot from a short wave file in a run folder of its own")
    folder = tmp_path / "run" / "spec" / "and2" / TYPICAL
    folder.mkdir(parents=True)
    (folder / "and2_waves.txt").write_text((CASES / "waves_header.txt").read_text())
    and2 = dataclasses.replace(setup, cells=["upclat_and2_1"])
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(datasheet.LEAVES, "upclat_and2_1", dataclasses.replace(
            datasheet.LEAVES["upclat_and2_1"], plot=dataclasses.replace(datasheet.LEAVES["upclat_and2_1"].plot, window_ns=(0.0, 3.0))))
        datasheet.write_plots(and2, tmp_path / "run", "0123abc", "2026-01-31", tmp_path / "out")
    first, rest = (tmp_path / "out" / "upclat_and2_1.svg").read_text().split("\n", 1)
    assert first == "<!-- written by python -m upclat.datasheet plots -->"
    root = ElementTree.fromstring(rest)
    description = root.find("{http://www.w3.org/2000/svg}desc").text
    assert "commit 0123abc on 2026-01-31" in description and "and2_waves.txt" in description
    assert len(root.findall("{http://www.w3.org/2000/svg}polyline")) == 3


def test_a_plot_needs_its_wave_file_and_a_named_run(setup, tmp_path):
    print("a run folder without the AND2's waves, and a run without a commit")
    and2 = dataclasses.replace(setup, cells=["upclat_and2_1"])
    with pytest.raises(datasheet.DatasheetError, match="cannot read it"):
        datasheet.write_plots(and2, tmp_path, "0123abc", "2026-01-31", tmp_path / "out")
    with pytest.raises(datasheet.DatasheetError, match="hash"):
        datasheet.write_plots(and2, tmp_path, "", "2026-01-31", tmp_path / "out")


# The macros' pages

@pytest.fixture(scope="module")
def macro_inputs(tmp_path_factory):
    setup = datasheet.read_setup(ROOT / "signoff" / "upclat_macro.toml")
    assets = tmp_path_factory.mktemp("macro_assets")
    for name in datasheet.MACROS:
        (assets / f"{name}.png").write_bytes(b"")
        (assets / f"{name}.svg").write_text("<svg/>\n")
    figures = datasheet.read_figures(CASES / "macro_figures.csv", setup)
    leaf_figures = datasheet.read_figures(CASES / "figures.csv", datasheet.read_setup(ROOT / "signoff" / "upclat.toml"))
    return setup, figures, leaf_figures, assets


def macro_page(macro_inputs, name="upclat_clkdiv8", rates=None, assets=None):
    setup, figures, leaf_figures, default_assets = macro_inputs
    rates = datasheet.read_rates(ROOT / "macro" / "rates.csv") if rates is None else rates
    return datasheet.macro_page(datasheet.macro_leaf(name), setup, datasheet.read_pending(CASES / "pending"), figures,
                                leaf_figures, rates, ROOT / "lef", ROOT / "cdl", assets or default_assets)


def test_macro_page_gives_ports_rates_and_figures(macro_inputs):
    text = macro_page(macro_inputs)
    print(text)
    assert "| OUT | output | divided clock, retimed to CK, true half; drives two `upclat_buf_1` inputs placed beside " \
        "the macro, the load of its figures |" in text
    assert "| CK | input | input clock, true half. CML clock from 1 GHz to the stated rate, each pin between VDD − 0.37 V" in text
    assert "| IREF | input | 50 uA reference current, which the figures need." in text
    assert "Added wiring on OUT and OUTN" not in text
    assert "| slow_1p08V_125C | 1.25 GHz | setup |" in text
    assert "(`clkdiv8.max_rate_ghz`)" in text and "![Waveforms of the clkdiv8 bench](upclat_clkdiv8.svg)" in text
    assert "It is 377.76 um wide" in text


def test_the_divide_by_2_page_warns_of_added_output_wiring(macro_inputs):
    text = macro_page(macro_inputs, "upclat_clkdiv2")
    assert "\nAdded wiring on OUT and OUTN takes the swing under 300 mV at the stated rate.\n" in text


def test_macro_page_without_its_rate_fails(macro_inputs):
    rates = {key: value for key, value in datasheet.read_rates(ROOT / "macro" / "rates.csv").items() if key[0] != "upclat_clkdiv8"}
    with pytest.raises(datasheet.DatasheetError, match="no stated rate of upclat_clkdiv8"):
        macro_page(macro_inputs, rates=rates)


def test_garbled_rates_fail(tmp_path):
    text = (ROOT / "macro" / "rates.csv").read_text().replace(",3.15,", ",fast,", 1)
    with pytest.raises(datasheet.DatasheetError, match="stated_ghz 'fast' is not a number"):
        datasheet.read_rates(write(tmp_path, "rates.csv", text))
    with pytest.raises(datasheet.DatasheetError, match="cannot read it"):
        datasheet.read_rates(tmp_path / "none.csv")


def test_macro_page_needs_its_plot(macro_inputs, tmp_path):
    (tmp_path / "upclat_clkdiv8.png").write_bytes(b"")
    with pytest.raises(datasheet.DatasheetError, match="upclat_clkdiv8.svg: missing"):
        macro_page(macro_inputs, assets=tmp_path)
