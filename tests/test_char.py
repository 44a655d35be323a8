# Characteriser tests

import dataclasses
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from liberty.parser import parse_liberty  # noqa: E402
from upclat import char, datasheet, liberty  # noqa: E402

CASES = ROOT / "tests" / "cases" / "char"
TYP = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = char.Corner("slow_1p08V_125C", "ss", 1.08, 125, "wcs", "wcs")


def limits(corner):
    return char.Thresholds(corner.vdd, corner.vdd - 0.37, corner.vdd)


def project_setup():
    return char.read_setup(ROOT / "signoff" / "upclat.toml")


def ramp_to(final, start=None, vdd=1.2, edge_at=1e-9, duration=100e-12, stop=3e-9, points=301):
    """An output that moves in a straight line from start to final and then stands."""
    start = vdd - 0.38 if start is None else start
    times = [stop * at / (points - 1) for at in range(points)]
    values = [start + (final - start) * min(max((moment - edge_at) / duration, 0), 1) for moment in times]
    return times, values


# Thresholds

@pytest.mark.parametrize("corner, output, lower, upper", [
    (TYP, 100 * 1.00 / 1.2, 80.0, 95.0),
    (SLOW, 100 * 0.88 / 1.08, 100 * 0.84 / 1.08, 100 * 1.02 / 1.08),
])
def test_threshold_percentages(corner, output, lower, upper):
    found = limits(corner)
    assert found.output_pct == pytest.approx(output, abs=1e-9)
    assert found.lower_pct == pytest.approx(lower, abs=1e-9)
    assert found.upper_pct == pytest.approx(upper, abs=1e-9)
    assert found.input_pct == pytest.approx(100 * 0.17 / 0.37, abs=1e-9)
    assert found.derate == pytest.approx(0.37 / corner.vdd, abs=1e-12)
    assert found.ramp_per_slew == pytest.approx(0.37 / 0.18, abs=1e-12)


def test_slow_percentages_are_written_with_enough_digits():
    text = char.library_text(SLOW, limits(SLOW), synthetic_cells())
    top = liberty.read(text)
    assert float(top.attributes["output_threshold_pct_rise"]) * 1.08 / 100 == pytest.approx(0.88, abs=1e-9)
    assert float(top.attributes["slew_lower_threshold_pct_fall"]) * 1.08 / 100 == pytest.approx(0.84, abs=1e-9)
    assert float(top.attributes["slew_upper_threshold_pct_rise"]) * 1.08 / 100 == pytest.approx(1.02, abs=1e-9)
    assert float(top.attributes["input_threshold_pct_fall"]) * 0.37 / 100 == pytest.approx(0.17, abs=1e-9)


# Each committed Liberty file, read as signoff reads it: inputs as shares of their 0.37 V swing below VDD,
# outputs as shares of VDD (design review M5)
SIGNOFF_READING = {
    "input_threshold_pct": ("input", 0.20),
    "output_threshold_pct": ("output", 0.20),
    "slew_lower_threshold_pct": ("output", 0.24),
    "slew_upper_threshold_pct": ("output", 0.06),
}


def threshold_volts(library, vdd):
    """Every threshold attribute of a library, in volts under signoff's reading."""
    found = {}
    for stem, (kind, _) in SIGNOFF_READING.items():
        for edge in ("rise", "fall"):
            text = library[f"{stem}_{edge}"]
            if text is None:
                raise LookupError(f"the library has no {stem}_{edge}")
            share = float(text) / 100
            found[f"{stem}_{edge}"] = vdd - 0.37 + share * 0.37 if kind == "input" else share * vdd
    return found


@pytest.mark.parametrize("corner", [TYP, SLOW], ids=lambda corner: corner.name)
def test_written_library_under_signoffs_reading(corner):
    path = ROOT / "lib" / corner.name / "upclat.lib"
    library = parse_liberty(path.read_text())
    assert float(library["nom_voltage"]) == pytest.approx(corner.vdd)
    found = threshold_volts(library, corner.vdd)
    for name, volts in found.items():
        drop = SIGNOFF_READING[name.rsplit("_", 1)[0]][1]
        print(f"{path.relative_to(ROOT)}: {name} at VDD - {corner.vdd - volts:.4f} V")
        assert volts == pytest.approx(corner.vdd - drop, abs=1e-3), name


def test_reading_a_threshold_off_by_2_mv_fails():
    library = parse_liberty((ROOT / "lib" / "typ_1p20V_25C" / "upclat.lib").read_text())
    library["output_threshold_pct_rise"] = 100 * (1.2 - 0.198) / 1.2
    found = threshold_volts(library, 1.2)
    assert found["output_threshold_pct_rise"] != pytest.approx(1.0, abs=1e-3)
    assert found["output_threshold_pct_fall"] == pytest.approx(1.0, abs=1e-3)


def test_reading_a_library_without_a_threshold_fails():
    library = parse_liberty((ROOT / "tests" / "cases" / "char" / "no_threshold.lib").read_text())
    with pytest.raises(LookupError, match="no slew_lower_threshold_pct_rise"):
        threshold_volts(library, 1.2)


def test_input_edge_crosses_its_threshold_at_the_event():
    found = limits(TYP)
    ramp = found.ramp_per_slew * 100e-12
    for rising in (True, False):
        start = 1e-9 - found.before(rising) * ramp
        share = (1e-9 - start) / ramp
        volts = found.input_low + found.input_swing * (share if rising else 1 - share)
        assert volts == pytest.approx(found.delay_volts, abs=1e-12)


def test_levels():
    assert char.volts("vdd - 0.37", 1.2) == pytest.approx(0.83)
    assert char.volts("vdd", 1.08) == pytest.approx(1.08)
    assert char.volts("0", 1.2) == 0
    assert char.volts("vdd + 0.1", 1.0) == pytest.approx(1.1)
    for text in ("nokit", "vdd 0.3", "", "vdd - - 1"):
        with pytest.raises(char.CharError):
            char.volts(text, 1.2)


# Settled outputs and edges (design review V1)

def test_output_10_mv_short_of_upper_threshold_fails():
    found = limits(TYP)
    times, values = ramp_to(found.upper_volts - 0.010)
    with pytest.raises(char.CharError, match="within 20 mV"):
        char.settled(times, values, times[-1], True, found, "Y")
    with pytest.raises(char.CharError, match="never crosses"):
        char.edge(times, values, 1e-9, (0.5e-9, 1.5e-9), True, found, "Y")


def test_output_clearing_upper_threshold_by_25_mv_passes():
    found = limits(TYP)
    times, values = ramp_to(found.upper_volts + 0.025)
    assert char.settled(times, values, times[-1], True, found, "Y") == pytest.approx(found.upper_volts + 0.025)
    char.edge(times, values, 1e-9, (0.5e-9, 1.5e-9), True, found, "Y")


def test_output_10_mv_beyond_a_threshold_fails():
    found = limits(TYP)
    times, values = ramp_to(found.upper_volts + 0.010)
    with pytest.raises(char.CharError, match="within 20 mV"):
        char.settled(times, values, times[-1], True, found, "Y")


def test_falling_output_short_of_lower_threshold_fails_and_clear_one_passes():
    found = limits(SLOW)
    times, values = ramp_to(found.lower_volts + 0.010, start=found.vdd, vdd=found.vdd)
    with pytest.raises(char.CharError, match="within 20 mV"):
        char.settled(times, values, times[-1], False, found, "YN")
    times, values = ramp_to(found.lower_volts - 0.025, start=found.vdd, vdd=found.vdd)
    assert char.settled(times, values, times[-1], False, found, "YN") == pytest.approx(found.lower_volts - 0.025)


def test_output_still_moving_fails():
    found = limits(TYP)
    times, values = ramp_to(1.2, duration=2.2e-9, stop=3e-9)
    with pytest.raises(char.CharError, match="not settled"):
        char.settled(times, values, 2.9e-9, True, found, "Y")


def test_edge_by_hand():
    """A straight 0.38 V output edge of 100 ps: the delay and slew thresholds fall at known times."""
    found = limits(TYP)
    times, values = ramp_to(1.2, start=0.82, edge_at=1e-9, duration=100e-12, points=3001)
    delay, slew = char.edge(times, values, 0.98e-9, (0.5e-9, 1.5e-9), True, found, "Y")
    # 0.82 V to 1.00 V is 0.18 of 0.38 V, so the delay threshold is crossed 47.37 ps into the edge
    assert delay == pytest.approx(20e-12 + 100e-12 * 0.18 / 0.38, abs=0.05e-12)
    # 0.96 V to 1.14 V is 0.18 V of the 0.38 V edge, over the derate 0.37/1.2
    assert slew == pytest.approx(100e-12 * 0.18 / 0.38 / (0.37 / 1.2), abs=0.05e-12)


def test_edge_that_crosses_twice_fails():
    found = limits(TYP)
    times = [at * 1e-12 for at in range(3001)]
    values = [0.82 + 0.38 * min(max((moment - 1e-9) / 100e-12, 0), 1) for moment in times]
    values = [value - (0.2 if 1.3e-9 < moment < 1.4e-9 else 0) for moment, value in zip(times, values)]
    with pytest.raises(char.CharError, match="times"):
        char.edge(times, values, 1e-9, (0.5e-9, 1.5e-9), True, found, "Y")


def test_value_outside_the_run_fails():
    with pytest.raises(char.CharError, match="no value"):
        char.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


# Deck output

def test_waves_read_back():
    blocks = char.read_waves(CASES / "waves_good.txt", ["v(q)", "v(qn)"], 2)
    assert [block["v(q)"][-1] for block in blocks] == [1.2, 0.82]


@pytest.mark.parametrize("name, runs, message", [
    ("missing.txt", 1, "no waveforms"),
    ("waves_garbled.txt", 2, "not a row of numbers"),
    ("waves_short_row.txt", 1, "numbers where"),
    ("waves_wrong_columns.txt", 1, "columns"),
    ("waves_backwards.txt", 1, "backwards"),
])
def test_missing_or_garbled_waves_fail(name, runs, message):
    with pytest.raises(char.CharError, match=message):
        char.read_waves(CASES / name, ["v(q)", "v(qn)"], runs)


def test_waves_with_a_run_missing_fail():
    with pytest.raises(char.CharError, match="2 runs where the deck makes 3"):
        char.read_waves(CASES / "waves_good.txt", ["v(q)", "v(qn)"], 3)


def ngspice_folder(tmp_path, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path / "run", init, (CASES / deck).read_text()


def test_deck_runs_to_its_end(tmp_path):
    folder, init, text = ngspice_folder(tmp_path, "deck_good.sp")
    log, _ = char.run_deck(folder, text, init)
    block, = char.read_waves(folder / "waves.txt", ["v(b)"], 1)
    assert block["v(b)"][-1] > 0.9


@pytest.mark.parametrize("deck, message", [("deck_error.sp", "ngspice failed"), ("deck_stops.sp", "stopped before the end")])
def test_failing_deck_fails(tmp_path, deck, message):
    folder, init, text = ngspice_folder(tmp_path, deck)
    with pytest.raises(char.CharError, match=message):
        char.run_deck(folder, text, init)


def test_delay_deck_with_points_missing_fails(tmp_path):
    plan = char.delay_plan(char.CELLS["upclat_buf_1"], TYP, limits(TYP), project_setup(), char.DelayArc("A"))
    log = "\n".join(f"point {i} {j}" for i in range(5) for j in range(5) if (i, j) != (4, 4))
    with pytest.raises(char.CharError, match="not the grid"):
        char.delay_results(plan, tmp_path, limits(TYP), log)


def test_deck_refuses_a_redirection():
    plan = char.pins_plan(char.CELLS["upclat_buf_1"], TYP, limits(TYP), project_setup())
    plan.control.append("let x = (a > 1)")
    setup = char.Setup([TYP], "Iref VDD IREF 50u", {"VBN": "open"}, {})
    with pytest.raises(char.CharError, match="redirection"):
        char.deck_text(plan, setup, CASES, char.CELLS["upclat_buf_1"].ports, "test")


@pytest.mark.parametrize("gap, late_moves", [(120e-12, False), (150e-12, True)])
def test_short_pulse_leaves_the_late_clock_half_standing(tmp_path, gap, late_moves):
    """Each half crosses its threshold at first and first + gap. The delay threshold lies below mid-swing, so with
    800 ps edges the falling half leads by 8 % of its ramp (133 ps), and the rising half stands still until the pulse
    is longer than that lead."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = limits(TYP)
    ramp = found.ramp_per_slew * 800e-12
    levels = (found.input_low, found.input_high)
    lines = ["* characteriser test: a short clock pulse", "vck ck 0 pwl(0 0 1 0)", "vckn ckn 0 pwl(0 0 1 0)", "rck ck 0 1k",
             "rckn ckn 0 1k", ".control", "set wr_singlescale", "set wr_vecnames", f"let rampr = {ramp}", f"let gap = {gap}",
             *char.pulse_lines("CK", 0, levels, [], 0, 3e-9, found), *char.pulse_lines("CKN", 1, levels, [], 0, 3e-9, found),
             "tran 1e-12 7e-9 0 1e-11", "wrdata waves.txt v(ck) v(ckn)", 'echo "deck done"', "quit", ".endc", ".end", ""]
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    char.run_deck(tmp_path / "run", "\n".join(lines), init)
    block, = char.read_waves(tmp_path / "run" / "waves.txt", ["v(ck)", "v(ckn)"], 1)
    lead = found.before(False) - found.before(True)
    assert lead * ramp == pytest.approx(133.4e-12, abs=0.1e-12)
    assert block["v(ck)"][-1] == pytest.approx(found.input_low) and block["v(ckn)"][-1] == pytest.approx(found.input_high)
    dip = found.input_high - min(block["v(ckn)"])
    assert dip == pytest.approx((gap / ramp + lead) * found.input_swing, abs=1e-3)
    rise = max(block["v(ck)"]) - found.input_low
    assert rise == (pytest.approx((gap / ramp - lead) * found.input_swing, abs=1e-3) if late_moves else 0)


# Worst, least and mean of several values

@pytest.mark.parametrize("values", [(5e-15, 8e-15, 6e-15), (8e-15, 5e-15, 6e-15)])
def test_worst_takes_the_greatest_in_either_order(values):
    assert char.worst(values, "A") == 8e-15


def test_worst_with_a_value_missing_fails():
    with pytest.raises(char.CharError, match="missing"):
        char.worst([5e-15, None], "A")


@pytest.mark.parametrize("levels", [(90e-12, 120e-12), (120e-12, 90e-12)])
def test_pulse_width_serves_either_level(levels):
    high = {(level, at): levels[level] + at * 1e-12 for level in (0, 1) for at in range(3)}
    low = {(level, at): levels[1 - level] + 10e-12 + at * 1e-12 for level in (0, 1) for at in range(3)}
    results = {"constraints": {"high_pulse": high}}
    text = "\n".join(char.constraint_lines(char.CELLS["upclat_latch_1"], results, "CK"))
    assert '"120, 121, 122"' in text and "fall_constraint" not in text
    results["constraints"]["low_pulse"] = low
    group = liberty.read("library (x) { pin (CK) {\n" + "\n".join(char.constraint_lines(char.CELLS["upclat_dff_1"], results, "CK")) + "\n} }")
    timing = group.one("pin", "CK").one("timing")
    assert timing.attributes["timing_type"] == "min_pulse_width"
    assert timing.one("rise_constraint").values("values") == [120, 121, 122]
    assert timing.one("fall_constraint").values("values") == [130, 131, 132]


def test_constraints_with_a_level_missing_fail():
    results = {"constraints": {"high_pulse": {(1, at): 90e-12 for at in range(3)}}}
    with pytest.raises(char.CharError, match="high pulse at slew 50 ps: a value is missing"):
        char.constraint_lines(char.CELLS["upclat_latch_1"], results, "CK")
    results = {"constraints": {"setup": {(1, at): 10e-12 for at in range(9)}, "hold": {}}}
    with pytest.raises(char.CharError, match="setup: no value at level 0, grid point 0"):
        char.constraint_lines(char.CELLS["upclat_dff_1"], results, "D")


@pytest.mark.parametrize("name, edge", [("upclat_latch_1", "falling"), ("upclat_dff_1", "rising")])
def test_setup_and_hold_are_against_the_storing_edge(name, edge):
    constraint = {(level, at): 10e-12 for level in (0, 1) for at in range(9)}
    results = {"constraints": {"setup": constraint, "hold": constraint}}
    text = "\n".join(char.constraint_lines(char.CELLS[name], results, "D"))
    assert f"timing_type : setup_{edge};" in text and f"timing_type : hold_{edge};" in text
    assert char.constraint_lines(char.CELLS[name], results, "DN") == []


def write_runs(folder, runs, level=1):
    """A constraint log and waves for one grid point at one level: each run (gap, passes)."""
    lines, blocks = [], []
    for count, (gap, passed) in enumerate(runs):
        lines.append(f"run setup 0 {level} {count} gap {gap:g} pass {int(passed)}")
        blocks.append(f" time v(q) v(qn)\n 0 0.8 1.2\n 1e-09 {1.2 if passed else 0.8} 1.2\n")
    least = min(gap for gap, passed in runs if passed)
    most = max(gap for gap, passed in runs if not passed)
    lines.append(f"result setup 0 {level} lo {most:g} hi {least:g}")
    (folder / "waves.txt").write_text("".join(blocks))
    return "\n".join(lines)


def constraint_plan(level=1):
    plan = char.Plan(char.CELLS["upclat_latch_1"], TYP, "setup", {}, level=level)
    plan.probes, plan.grid_slews = ["v(q)", "v(qn)"], [(50e-12, 50e-12)]
    return plan


def constraint_case(runs, tmp_path):
    log = write_runs(tmp_path, runs)
    return char.constraint_results(constraint_plan(), tmp_path, log, lambda block, level: block["v(q)"][-1] > 1.0)


BISECTION = [(300e-12, True), (-300e-12, False), (0.0, False), (150e-12, True), (75e-12, True),
             (37.5e-12, False), (56.25e-12, True), (46.875e-12, False)]


def test_constraint_takes_the_least_gap_that_passed(tmp_path):
    assert constraint_case(BISECTION, tmp_path) == {(1, 0): 56.25e-12}


def test_constraint_takes_the_least_gap_in_another_order(tmp_path):
    runs = BISECTION[:2] + BISECTION[2:][::-1]
    assert constraint_case(runs, tmp_path) == {(1, 0): 56.25e-12}


def test_constraint_log_of_another_level_fails(tmp_path):
    log = write_runs(tmp_path, BISECTION, level=0)
    with pytest.raises(char.CharError, match="another level than 1"):
        char.constraint_results(constraint_plan(1), tmp_path, log, lambda block, level: block["v(q)"][-1] > 1.0)


def test_constraint_with_a_bracket_that_fails_at_its_passing_end_fails(tmp_path):
    runs = [(300e-12, False)] + BISECTION[1:]
    runs[3] = (150e-12, True)
    with pytest.raises(char.CharError, match="bracket"):
        constraint_case([(gap, passed) for gap, passed in runs], tmp_path)


def test_constraint_verdict_against_the_waves_fails(tmp_path):
    log = write_runs(tmp_path, BISECTION).replace("run setup 0 1 4 gap 7.5e-11 pass 1", "run setup 0 1 4 gap 7.5e-11 pass 0")
    with pytest.raises(char.CharError, match="the deck says fail, the waveforms say pass"):
        char.constraint_results(constraint_plan(), tmp_path, log, lambda block, level: block["v(q)"][-1] > 1.0)


def test_leakage_is_the_mean_of_its_states():
    states = [({"A": 0}, 2.0e-4), ({"A": 1}, 2.2e-4), ({"A": 0}, 2.0e-4)]
    means, mean = char.leakage(states, "buf")
    assert means == {"!A": 2.0e-4, "A": 2.2e-4}
    assert mean == pytest.approx(2.1e-4)


def test_leakage_without_power_fails():
    with pytest.raises(char.CharError, match="static power"):
        char.leakage([({"A": 0}, 0.0)], "buf")


# Liberty

def synthetic_tables(pins):
    grid = [[(1 + at) * 1e-12 * (1 + other) for other in range(5)] for at in range(5)]
    return {(pin, rising): {"delay": grid, "slew": grid, "energy": [[-1e-15] * 5] * 5} for pin in pins for rising in (True, False)}


def synthetic_cells():
    constraint = {(level, at): 10e-12 for level in (0, 1) for at in range(9)}
    pulse = {(level, at): 90e-12 for level in (0, 1) for at in range(3)}
    flop = {"capacitance": {"D": 8e-15, "DN": 8e-15, "CK": 15e-15, "CKN": 15e-15, "VBN": 150e-15},
            "arcs": {"CK": synthetic_tables(("Q", "QN"))}}
    return {
        "upclat_buf_1": {"area": 135.4752, "capacitance": {"A": 7e-15, "AN": 7e-15, "VBN": 70e-15},
                         "leakage": ({"!A": 2.4e-4, "A": 2.4e-4}, 2.4e-4), "arcs": {"A": synthetic_tables(("Y", "YN"))}},
        "upclat_latch_1": {"area": 266.112, "capacitance": {"D": 8e-15, "DN": 8e-15, "CK": 8e-15, "CKN": 6e-15, "VBN": 80e-15},
                           "leakage": ({"D & CK & Q": 2.3e-4}, 2.3e-4),
                           "arcs": {"D": synthetic_tables(("Q", "QN")), "CK": synthetic_tables(("Q", "QN"))},
                           "constraints": {"setup": constraint, "hold": constraint, "high_pulse": pulse}},
        "upclat_dff_1": flop | {"area": 532.224, "leakage": ({"D & !CK & Q": 4.6e-4}, 4.6e-4),
                                "constraints": {"setup": constraint, "hold": constraint, "high_pulse": pulse, "low_pulse": pulse}},
        "upclat_div2_1": flop | {"area": 503.3, "leakage": ({"CK & Q": 4.6e-4}, 4.6e-4), "start": {"Q": "vdd - 0.37", "QN": "vdd"},
                                 "capacitance": {"CK": 15e-15, "CKN": 15e-15, "VBN": 150e-15},
                                 "constraints": {"high_pulse": pulse, "low_pulse": pulse}},
    }


def test_library_reads_back_with_its_table_sizes():
    text = char.library_text(TYP, limits(TYP), synthetic_cells())
    top = char.check_text(text, "typ")
    assert top.kind == "library" and top.name == "upclat_typ_1p20V_25C"
    latch = top.one("cell", "upclat_latch_1")
    shapes = {}
    for pin in latch.all("pin"):
        for group in pin.all("timing") + pin.all("internal_power"):
            for table in group.groups:
                shapes.setdefault(table.name, set()).add(liberty.table_shape(table))
    assert shapes == {"upclat_delay_5x5": {(5, 5)}, "upclat_energy_5x5": {(5, 5)}, "upclat_constraint_3x3": {(3, 3)}, "upclat_pulse_3": {(3,)}}
    assert latch.one("latch").attributes == {"enable": "CK", "data_in": "D"}
    buffer = top.one("cell", "upclat_buf_1")
    assert float(buffer.attributes["area"]) == pytest.approx(135.4752)
    assert buffer.one("pin", "YN").attributes["function"] == "!A"
    assert {pin.name: pin.attributes["pg_type"] for pin in buffer.all("pg_pin")} == {
        "VDD": "primary_power", "VSS": "primary_ground", "VNW": "nwell", "VSUB": "pwell"}
    assert "timing" not in [group.kind for group in buffer.one("pin", "VBN").groups]


def test_flop_and_divider_in_the_library():
    top = char.check_text(char.library_text(SLOW, limits(SLOW), synthetic_cells()), "slow")
    flop, divider = top.one("cell", "upclat_dff_1"), top.one("cell", "upclat_div2_1")
    assert flop.one("ff").names == ["IQ", "IQN"] and flop.one("ff").attributes == {"clocked_on": "CK", "next_state": "D"}
    assert divider.one("ff").attributes == {"clocked_on": "CK", "next_state": "IQN"}
    assert [group.attributes["timing_type"] for group in flop.one("pin", "D").all("timing")] == ["setup_rising", "hold_rising"]
    assert [group.kind for group in flop.one("pin", "CK").one("timing").groups] == ["rise_constraint", "fall_constraint"]
    assert divider.one("pin", "CK").one("timing").one("fall_constraint").values("index_1") == [50, 200, 300]
    for pin in ("Q", "QN"):
        timing = divider.one("pin", pin).one("timing")
        assert timing.attributes["timing_type"] == "rising_edge" and timing.attributes["related_pin"] == "CK"
        assert timing.one("cell_rise").values("index_1") == [50, 100, 200, 250, 300]
        assert flop.one("pin", pin).one("timing").one("cell_rise").values("index_1") == [50, 100, 200, 400, 800]
    assert {pin.name: pin.attributes.get("max_transition") for pin in divider.all("pin")} == {
        "CK": "300", "CKN": "300", "VBN": None, "Q": None, "QN": None}
    assert "max_transition" not in flop.one("pin", "CK").attributes
    assert divider.one("leakage_power").attributes["when"] == "CK & Q"
    text = char.library_text(SLOW, limits(SLOW), synthetic_cells())
    assert "powers up with Q at vdd - 0.37, QN at vdd (start in signoff/upclat.toml), which is state 0" in " ".join(text.split())


def test_garbled_liberty_fails_with_its_line():
    with pytest.raises(liberty.LibertyError, match="line"):
        liberty.read((CASES / "garbled.lib").read_text(), "garbled.lib")


def test_table_with_values_missing_fails():
    text = char.library_text(TYP, limits(TYP), synthetic_cells()).replace('"1, 2, 3, 4, 5"', '"1, 2, 3, 4"', 1)
    with pytest.raises(liberty.LibertyError, match="values for a table of 25"):
        char.check_text(text, "typ")


# Configuration and views

def test_setup_from_the_project_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    setup = char.read_setup()
    corners = {corner.name: corner for corner in setup.corners}
    assert corners["typ_1p20V_25C"].vdd == 1.2 and corners["typ_1p20V_25C"].process == "tt"
    assert (corners["slow_1p08V_125C"].vdd, corners["slow_1p08V_125C"].res, corners["slow_1p08V_125C"].cap) == (1.08, "wcs", "wcs")
    assert setup.levels["upclat_buf_1"]["A"] == ["vdd - 0.37", "vdd"]


@pytest.mark.parametrize("name, message", [("no_corner.toml", "no \\[\\[corner\\]\\]"), ("garbled.toml", "garbled.toml"), ("missing.toml", "cannot read")])
def test_bad_configuration_fails(name, message):
    with pytest.raises(char.CharError, match=message):
        char.read_setup(CASES / name)


def test_netlist_ports_follow_continued_lines():
    assert char.netlist_ports(CASES / "netlist.spice", "upclat_buf_1") == char.CELLS["upclat_buf_1"].ports
    with pytest.raises(char.CharError, match="no .subckt"):
        char.netlist_ports(CASES / "netlist.spice", "upclat_latch_1")


def test_netlists_come_from_the_folder_named(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    shutil.copy(CASES / "netlist.spice", tmp_path / "upclat_buf_1.spice")
    arguments = ["--netlists", str(tmp_path), "--work", str(tmp_path / "work"), "--output", str(tmp_path / "lib")]
    assert char.main(arguments) == 1
    assert f"{tmp_path}/upclat_and2_1.spice: no extracted netlist" in capsys.readouterr().err
    shutil.copy(CASES / "upclat_xor2_1.spice", tmp_path / "upclat_and2_1.spice")
    assert char.main(arguments) == 1
    assert f"{tmp_path}/upclat_and2_1.spice: holds no .subckt upclat_and2_1" in capsys.readouterr().err
    assert not (tmp_path / "work").exists() and not (tmp_path / "lib").exists()


def test_area_from_the_committed_lef():
    assert char.lef_area(ROOT / "lef" / "upclat_buf_1.lef", "upclat_buf_1") == pytest.approx(13.44 * 10.08)


# Behaviour of the cells, power-up and the edges that lead into a race

def states(name, start, order, out=None):
    """The output after power-up and after each input turned over in order."""
    cell = char.CELLS[name]
    plan = char.Plan(cell, TYP, "test", dict(start), stored={"out": out})
    pairs = {pair[0]: pair for pair in cell.pairs}
    plan.events = [char.Event(pairs[pin], 0, 0, 0) for pin in order.split()]
    return [stored["out"] for _, stored in char.walk(plan)]


def test_latch_follows_d_while_the_clock_is_high():
    assert states("upclat_latch_1", {"D": 1, "CK": 1}, "CK D CK D") == [1, 1, 1, 0, 1]


def test_flop_takes_d_at_the_rising_clock_only():
    assert states("upclat_dff_1", {"D": 1, "CK": 0}, "CK D CK CK", out=0) == [0, 1, 1, 1, 0]


def test_divider_turns_over_at_each_rising_clock():
    assert states("upclat_div2_1", {"CK": 0}, "CK CK CK CK", out=0) == [0, 1, 1, 0, 0]
    assert states("upclat_div2_1", {"CK": 0}, "CK CK", out=1) == [1, 0, 0]


def test_output_unknown_after_a_closed_power_up_fails():
    latch = char.CELLS["upclat_latch_1"]
    stored = char.settle(latch, {"D": 0, "CK": 0}, {})
    with pytest.raises(char.CharError, match="closed"):
        char.named_state(latch, {"D": 0, "CK": 0}, stored)
    assert char.named_state(latch, {"D": 1, "CK": 1}, char.settle(latch, {"D": 1, "CK": 1}, {})) == ({"D": 1, "CK": 1, "Q": 1}, 1)


@pytest.mark.parametrize("name, kind, level, start, out, count", [
    ("upclat_latch_1", "setup", 1, {"D": 0, "CK": 1}, None, 0),
    ("upclat_latch_1", "high_pulse", 0, {"D": 1, "CK": 1}, None, 2),
    ("upclat_dff_1", "setup", 0, {"D": 1, "CK": 0}, 1, 0),
    ("upclat_dff_1", "hold", 1, {"D": 0, "CK": 0}, 1, 0),
    ("upclat_dff_1", "high_pulse", 1, {"D": 1, "CK": 0}, 0, 0),
    ("upclat_dff_1", "low_pulse", 1, {"D": 0, "CK": 0}, 0, 2),
    ("upclat_div2_1", "high_pulse", 1, {"CK": 0}, 0, 0),
    ("upclat_div2_1", "high_pulse", 0, {"CK": 0}, 1, 0),
    ("upclat_div2_1", "low_pulse", 0, {"CK": 0}, 0, 1),
    ("upclat_div2_1", "low_pulse", 1, {"CK": 0}, 1, 1),
])
def test_lead_in_takes_the_fewest_edges(name, kind, level, start, out, count):
    cell = char.CELLS[name]
    held = char.held_levels(cell, TYP, project_setup())
    race = char.race_of(cell, kind, level)
    found = char.lead_in(cell, race.before, held)
    assert found[:2] == (start, out) and len(found[2]) == count
    # The same count with the pairs taken in the other order
    turned = char.Cell(cell.name, cell.kind, cell.ports, cell.pairs[::-1], cell.outputs, cell.supplies, cell.slews)
    assert len(char.lead_in(turned, race.before, held)[2]) == count


def test_divider_with_start_on_another_net_has_only_its_own_state():
    divider = char.CELLS["upclat_div2_1"]
    setup = start_setup(Q="vdd - 0.37", QN="vdd", MQ="vdd")
    assert char.held_levels(divider, TYP, setup) == (0,)
    assert ("MQ", pytest.approx(1.2)) in char.held_nets(divider, TYP, setup, 0)
    race = char.race_of(divider, "low_pulse", 1)
    assert char.lead_in(divider, race.before, char.held_levels(divider, TYP, setup))[1:] == (0, (("CK", "CKN"),) * 3)


def test_lead_in_to_a_state_out_of_reach_fails():
    divider = char.CELLS["upclat_div2_1"]
    with pytest.raises(char.CharError, match="no sequence of input edges"):
        char.lead_in(divider, {"CK": 0, "out": 2}, (0,))


def start_setup(**start):
    setup = project_setup()
    setup.starts["upclat_div2_1"] = start
    return setup


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_divider_start_is_state_0(corner):
    divider = char.CELLS["upclat_div2_1"]
    assert char.start_level(divider, corner, project_setup()) == 0
    nets = char.held_nets(divider, corner, project_setup(), 0)
    assert nets == [("Q", pytest.approx(corner.vdd - 0.37)), ("QN", pytest.approx(corner.vdd))]
    # The other state exchanges the halves
    nets = char.held_nets(divider, corner, project_setup(), 1)
    assert nets == [("Q", pytest.approx(corner.vdd)), ("QN", pytest.approx(corner.vdd - 0.37))]
    # Just at the levels of a 0 and a 1
    assert char.start_level(divider, corner, start_setup(Q="vdd - 0.30", QN="vdd - 0.03")) == 0


@pytest.mark.parametrize("start, message", [
    ({"Q": "vdd - 0.299", "QN": "vdd"}, "puts Q at .* V .*above its 0"),
    ({"Q": "vdd - 0.37", "QN": "vdd - 0.031"}, "puts QN at .* V .*below its 1"),
    ({"Q": "vdd", "QN": "vdd - 0.37"}, "holds Q at 1, and signoff takes start as state 0"),
    ({"Q": "vdd", "QN": "vdd"}, "puts Q and QN both at 1"),
    ({"Q": "vdd - 0.37"}, "gives no level for QN"),
    ({"Q": "vdd minus 0.37", "QN": "vdd"}, "neither a number"),
])
def test_bad_divider_start_fails(start, message):
    with pytest.raises(char.CharError, match=message):
        char.start_level(char.CELLS["upclat_div2_1"], TYP, start_setup(**start))


def test_divider_without_start_fails():
    setup = project_setup()
    del setup.starts["upclat_div2_1"]
    with pytest.raises(char.CharError, match="gives no start for upclat_div2_1, which has no reset"):
        char.held_levels(char.CELLS["upclat_div2_1"], TYP, setup)


def test_flop_holds_its_output_at_the_input_levels():
    flop = char.CELLS["upclat_dff_1"]
    assert char.held_levels(flop, SLOW, project_setup()) == (0, 1)
    assert char.held_nets(flop, SLOW, project_setup(), 1) == [("Q", pytest.approx(1.08)), ("QN", pytest.approx(0.71))]
    assert char.held_nets(char.CELLS["upclat_latch_1"], SLOW, project_setup(), None) == []


def test_delay_deck_measures_the_edges_that_turn_the_output_over():
    setup = project_setup()
    plan = char.delay_plan(char.CELLS["upclat_div2_1"], TYP, limits(TYP), setup, char.DelayArc("CK"))
    assert [(measure.pin, measure.event, measure.rising) for measure in plan.measures] == [
        ("Q", 0, True), ("QN", 0, False), ("Q", 2, False), ("QN", 2, True)]
    plan = char.delay_plan(char.CELLS["upclat_dff_1"], TYP, limits(TYP), setup, char.DelayArc("CK"))
    assert [measure.event for measure in plan.measures] == [0, 0, 3, 3]
    with pytest.raises(char.CharError, match="edge 0 turns the output over, and it is no table edge"):
        char.switching(plan, [False, False, False, True])
    with pytest.raises(char.CharError, match="edge 1 does not turn the output over, and it is a table edge"):
        char.switching(plan, [True, True, False, True])


def test_divider_deck_holds_its_start():
    setup = project_setup()
    plan = char.pins_plan(char.CELLS["upclat_div2_1"], TYP, limits(TYP), setup)
    text = char.deck_text(plan, setup, CASES, char.CELLS["upclat_div2_1"].ports, "test")
    assert ".ic v(q)=0.83" in text and ".ic v(qn)=1.2" in text


def test_divider_pins_deck_toggles_from_its_start(tmp_path, capsys):
    """The pins deck on the divider's schematic netlist: it powers up as start holds it and toggles at each rising clock."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    setup = project_setup()
    cell = char.CELLS["upclat_div2_1"]
    plan = char.pins_plan(cell, TYP, limits(TYP), setup)
    with capsys.disabled():
        print("\nchar: ngspice pins deck of upclat_div2_1 (schematic) at the typical corner", flush=True)
        text = char.deck_text(plan, setup, CASES, cell.ports, "upclat_div2_1 pins, test")
        log, _ = char.run_deck(tmp_path / "run", text, char.spice_init(tmp_path / "init"))
        found, least = char.pins_results(plan, tmp_path / "run", limits(TYP), log)
        print(f"char: CK {found['capacitance']['CK'] / 1e-15:.1f} fF, outputs {least * 1e3:.0f} mV clear of the thresholds", flush=True)
    assert [state for state, _ in found["states"]] == [{"CK": 0, "Q": 0}, {"CK": 1, "Q": 1}, {"CK": 0, "Q": 1},
                                                       {"CK": 1, "Q": 0}, {"CK": 0, "Q": 0}]
    assert least > char.CLEARANCE


# Gates: functions, side states, the pins deck's tour and their Liberty

AND2, XOR2, MUX2 = (char.CELLS[name] for name in ("upclat_and2_1", "upclat_xor2_1", "upclat_mux2_1"))


@pytest.mark.parametrize("cell, outputs", [
    (AND2, {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    (XOR2, {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
])
def test_two_input_gate_functions(cell, outputs):
    assert {(a, b): char.output_of(cell, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)} == outputs


def test_mux_takes_b_while_s_is_high():
    for a, b, s in itertools.product((0, 1), repeat=3):
        assert char.output_of(MUX2, {"A": a, "B": b, "S": s}) == (b if s else a)


@pytest.mark.parametrize("cell, arcs", [
    (char.CELLS["upclat_buf_1"], [("A", True)]),
    (AND2, [("A_B1", True), ("B_A1", True)]),
    (XOR2, [("A_B0", True), ("A_B1", False), ("B_A0", True), ("B_A1", False)]),
    (MUX2, [("A_B0_S0", True), ("A_B1_S0", True), ("B_A0_S1", True), ("B_A1_S1", True), ("S_A0_B1", True), ("S_A1_B0", False)]),
])
def test_gate_arcs_are_its_sensitising_side_states(cell, arcs):
    assert [(arc.name, arc.rises) for arc in char.delay_arcs(cell)] == arcs


@pytest.mark.parametrize("function, message", [
    ("A", "does not depend on B, so B has no arc"),
    ("A&C", "names C, which is no input pair's true pin"),
    ("A&", "a missing operand"),
    (None, "nothing"),
])
def test_gate_with_a_bad_function_fails(function, message):
    cell = dataclasses.replace(AND2, function=function)
    with pytest.raises(char.CharError, match=message):
        char.delay_arcs(cell)


@pytest.mark.parametrize("names", [["A"], ["A", "B"], ["A", "B", "S"], ["S", "A", "B"]])
def test_tour_turns_each_input_once_each_way_in_every_side_state(names):
    levels, seen = dict.fromkeys(names, 0), []
    for pin in char.tour(names):
        seen.append((pin, levels[pin], tuple(sorted((name, level) for name, level in levels.items() if name != pin))))
        levels[pin] = 1 - levels[pin]
    assert levels == dict.fromkeys(names, 0)
    assert len(seen) == len(set(seen)) == len(names) * 2 ** len(names)


def test_buffer_decks_are_those_it_always_had():
    buffer = char.CELLS["upclat_buf_1"]
    assert char.pins_steps(buffer) == ({"A": 0}, ["A", "A"])
    assert char.delay_steps(buffer, char.DelayArc("A")) == ({"A": 0}, [(("A", "AN"), char.TABLE), (("A", "AN"), char.TABLE)])


@pytest.mark.parametrize("cell, arc, start, rises", [
    (XOR2, "A_B1", {"A": 0, "B": 1}, [False, True]),
    (XOR2, "B_A0", {"A": 0, "B": 0}, [True, False]),
    (MUX2, "S_A1_B0", {"A": 1, "B": 0, "S": 0}, [False, True]),
])
def test_gate_delay_deck_stands_in_its_side_state(cell, arc, start, rises):
    found = next(found for found in char.delay_arcs(cell) if found.name == arc)
    plan = char.delay_plan(cell, TYP, limits(TYP), project_setup(), found)
    assert plan.start == start and plan.name == arc and plan.ic == []
    assert [(measure.pin, measure.event, measure.rising) for measure in plan.measures] == [
        ("Y", 0, rises[0]), ("YN", 0, not rises[0]), ("Y", 1, rises[1]), ("YN", 1, not rises[1])]


def test_gate_pins_deck_visits_every_state():
    plan = char.pins_plan(MUX2, TYP, limits(TYP), project_setup())
    states = {tuple(levels.values()) for levels, _ in char.walk(plan)}
    assert len(plan.events) == 24 and states == set(itertools.product((0, 1), repeat=3))


def gate_cells():
    cells = synthetic_cells()
    for name, cell in (("upclat_and2_1", AND2), ("upclat_xor2_1", XOR2), ("upclat_mux2_1", MUX2)):
        inputs = {pin: 8e-15 for pin in cell.inputs}
        states = {char.when_text(dict(zip((pair[0] for pair in cell.pairs), levels))): 2.4e-4
                  for levels in itertools.product((0, 1), repeat=len(cell.pairs))}
        cells[name] = {"area": 200.0, "capacitance": inputs | {"VBN": 70e-15}, "leakage": (states, 2.4e-4),
                       "arcs": {arc.name: synthetic_tables(("Y", "YN")) for arc in char.delay_arcs(cell)}}
    return cells


def timing_of(cell, pin):
    """{(related pin, when): (timing_sense, sdf_cond)} of an output in a library read back."""
    return {(group.attributes["related_pin"], group.attributes.get("when")): (group.attributes["timing_sense"], group.attributes.get("sdf_cond"))
            for group in cell.one("pin", pin).all("timing")}


def test_gates_in_the_library():
    top = char.check_text(char.library_text(TYP, limits(TYP), gate_cells()), "typ")
    gate = top.one("cell", "upclat_and2_1")
    assert [(pin.name, pin.attributes.get("function")) for pin in gate.all("pin")] == [
        ("A", None), ("AN", None), ("B", None), ("BN", None), ("VBN", None), ("Y", "A&B"), ("YN", "!(A&B)")]
    assert timing_of(gate, "Y") == {("A", "B"): ("positive_unate", "B"), ("B", "A"): ("positive_unate", "A")}
    assert timing_of(gate, "YN") == {("A", "B"): ("negative_unate", "B"), ("B", "A"): ("negative_unate", "A")}
    assert [group.attributes["when"] for group in gate.one("pin", "Y").all("internal_power")] == ["B", "A"]
    assert {group.attributes["when"] for group in gate.all("leakage_power")} == {"!A & !B", "!A & B", "A & !B", "A & B"}
    assert timing_of(top.one("cell", "upclat_xor2_1"), "Y") == {
        ("A", "!B"): ("positive_unate", "~B"), ("A", "B"): ("negative_unate", "B"),
        ("B", "!A"): ("positive_unate", "~A"), ("B", "A"): ("negative_unate", "A")}
    mux = top.one("cell", "upclat_mux2_1")
    assert mux.one("pin", "YN").attributes["function"] == "!((S&B)|(!S&A))"
    assert timing_of(mux, "Y") == {
        ("A", "!B & !S"): ("positive_unate", "~B & ~S"), ("A", "B & !S"): ("positive_unate", "B & ~S"),
        ("B", "!A & S"): ("positive_unate", "~A & S"), ("B", "A & S"): ("positive_unate", "A & S"),
        ("S", "!A & B"): ("positive_unate", "~A & B"), ("S", "A & !B"): ("negative_unate", "A & ~B")}
    buffer = top.one("cell", "upclat_buf_1")
    assert timing_of(buffer, "Y") == {("A", None): ("positive_unate", None)} and buffer.one("pin", "YN").attributes["function"] == "!A"


def test_gate_with_an_arc_missing_fails():
    cells = gate_cells()
    del cells["upclat_xor2_1"]["arcs"]["B_A1"]
    with pytest.raises(char.CharError, match="upclat_xor2_1: no tables of the arc B_A1"):
        char.library_text(TYP, limits(TYP), cells)


def opensta_reads(tmp_path, text):
    """What OpenSTA prints as it reads a library, with the count of its cells."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    library = tmp_path / "upclat.lib"
    library.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    return run.stdout + run.stderr


def test_opensta_reads_the_gates_with_no_warning(tmp_path):
    said = opensta_reads(tmp_path, char.library_text(TYP, limits(TYP), gate_cells()))
    assert "cells 7" in said and not re.search(r"(?i)warning|error", said)


def test_opensta_warns_of_a_when_on_no_pin(tmp_path):
    text = char.library_text(TYP, limits(TYP), gate_cells()).replace('when : "B";', 'when : "C";', 1)
    assert "when references unknown port C" in opensta_reads(tmp_path, text)


def gate_setup():
    setup = project_setup()
    gate = {pin: ["vdd - 0.37", "vdd"] for pin in XOR2.inputs} | {pin: ["vdd - 0.30", "vdd - 0.03"] for pin in ("Y", "YN")}
    setup.levels["upclat_xor2_1"] = gate
    return setup


def run_gate_pins(tmp_path, cell):
    """The pins deck of a gate on the XOR's schematic netlist at the typical corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    setup = gate_setup()
    found = char.thresholds(TYP, setup, "upclat_xor2_1")
    plan = char.pins_plan(cell, TYP, found, setup)
    text = char.deck_text(plan, setup, CASES, XOR2.ports, "upclat_xor2_1 pins, test")
    log, _ = char.run_deck(tmp_path / "run", text, char.spice_init(tmp_path / "init"))
    return char.pins_results(plan, tmp_path / "run", found, log)


def test_xor_pins_deck_settles_in_every_state(tmp_path, capsys):
    with capsys.disabled():
        print("\nchar: ngspice pins deck of upclat_xor2_1 (schematic) at the typical corner", flush=True)
        found, least = run_gate_pins(tmp_path, XOR2)
        figures = ", ".join(f"{pin} {value / 1e-15:.1f} fF" for pin, value in found["capacitance"].items())
        print(f"char: {figures}, outputs {least * 1e3:.0f} mV clear of the thresholds", flush=True)
    states = [state for state, _ in found["states"]]
    assert len(states) == 9 and {tuple(state.values()) for state in states} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(len(found["charges"][pin]) == 4 for pin in XOR2.inputs)
    assert least > char.CLEARANCE


def test_xor_netlist_read_as_an_and_fails(tmp_path, capsys):
    with capsys.disabled():
        print("\nchar: ngspice pins deck of upclat_xor2_1 (schematic) with the function A&B, which must fail", flush=True)
        with pytest.raises(char.CharError, match="Y in state A & !B .*settles at"):
            run_gate_pins(tmp_path, dataclasses.replace(XOR2, function="A&B"))


# Cells with no logic: pins from the CDL, inputs at their operating point

TAIL = char.ANALOG["upclat_tail_1"]
TAIL_DIRECTIONS = {"IIN": "input", "OUT": "output", "VBN": "inout"}


def test_directions_from_the_committed_cdl():
    assert char.pin_directions(ROOT / "cdl" / "upclat_tail_1.cdl", "upclat_tail_1") == (TAIL_DIRECTIONS, TAIL.ports)
    directions, _ = char.pin_directions(ROOT / "cdl" / "upclat_bias_1.cdl", "upclat_bias_1")
    assert directions == {"IREF": "input", "VBN": "output"}


@pytest.mark.parametrize("name, message", [
    ("no_pininfo.cdl", "has no \\*.PININFO"),
    ("garbled_pininfo.cdl", "line 3: 'OUT:X' is no PIN:I"),
    ("missing.cdl", "no CDL of upclat_tail_1"),
])
def test_missing_or_garbled_pininfo_fails(name, message):
    with pytest.raises(char.CharError, match=message):
        char.pin_directions(CASES / name, "upclat_tail_1")


def tail_plan(corner=TYP):
    return char.analog_plan(TAIL, corner, TAIL_DIRECTIONS)


def test_analog_log_reads_back(tmp_path):
    found = char.analog_results(tail_plan(), tmp_path, (CASES / "analog_good.log").read_text())
    assert found == {"IIN": (0.467871, 0.000477477, 7.75817e-14)}


@pytest.mark.parametrize("name, message", [
    ("analog_no_signal.log", "0 signal lines of IIN"),
    ("analog_garbled.log", "the signal line of IIN reads"),
    ("analog_twice.log", "2 operating lines of IIN"),
])
def test_missing_or_garbled_analog_log_fails(tmp_path, name, message):
    with pytest.raises(char.CharError, match=message):
        char.analog_results(tail_plan(), tmp_path, (CASES / name).read_text())


def analog_log(volts=0.47, conductance=4.8e-4, capacitance=7.8e-14):
    return f"operating IIN {volts:g}\nsignal IIN {conductance:g} {capacitance:g}\ndeck done\n"


@pytest.mark.parametrize("corner, figures, message", [
    (TYP, {"volts": -0.001}, "outside 0 to 1.2 V"),
    (TYP, {"volts": 1.201}, "outside 0 to 1.2 V"),
    (SLOW, {"volts": 1.081}, "outside 0 to 1.08 V"),
    (TYP, {"conductance": -1e-9}, "conductance"),
    (TYP, {"capacitance": -1e-18}, "capacitance"),
    (TYP, {"capacitance": float("nan")}, "not 2 numbers"),
])
def test_operating_point_just_past_a_limit_fails(tmp_path, corner, figures, message):
    with pytest.raises(char.CharError, match=message):
        char.analog_results(tail_plan(corner), tmp_path, analog_log(**figures))


@pytest.mark.parametrize("corner, figures", [
    (TYP, {"volts": 0.001}), (TYP, {"volts": 1.199}), (SLOW, {"volts": 1.079}),
    (TYP, {"conductance": 1e-9}), (TYP, {"capacitance": 1e-18}),
])
def test_operating_point_just_inside_its_limits_passes(tmp_path, corner, figures):
    assert set(char.analog_results(tail_plan(corner), tmp_path, analog_log(**figures))) == {"IIN"}


def test_bias_mirror_deck_has_no_fixture_and_the_tail_deck_has():
    setup = char.Setup([TYP], "Iref VDD IREF 50u\nXbias IREF VBN VDD VSS VDD VSS upclat_bias_1", {"VBN": "open"}, {})
    tail = char.analog_deck(tail_plan(), setup, CASES, TAIL.ports, "test")
    assert "Xbias IREF VBN" in tail and "upclat_bias_1.spice" in tail
    assert "vheld_out out 0 0.6" in tail and "ireference_iin vdd iin 5e-05" in tail
    bias = char.ANALOG["upclat_bias_1"]
    plan = char.analog_plan(bias, TYP, {"IREF": "input", "VBN": "output"})
    text = char.analog_deck(plan, setup, CASES, bias.ports, "test")
    assert "Xbias" not in text and text.count(".include \"") == 1
    assert "ireference_iref vdd iref 5e-05" in text


def run_tail(tmp_path, case):
    """The characteriser's deck on a tail netlist from the cases, at the typical corner, VBN from a plain source."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(CASES / case, netlists / "upclat_tail_1.spice")
    setup = char.Setup([TYP], "Vbias VBN 0 0.5", {"VBN": "open", "VNW": "vdd", "VSUB": "0"}, {})
    plan = tail_plan()
    text = char.analog_deck(plan, setup, netlists, TAIL.ports, f"upclat_tail_1 pins, {case}")
    log, _ = char.run_deck(tmp_path / "run", text, char.spice_init(tmp_path / "init"))
    return char.analog_results(plan, tmp_path / "run", log)


def test_input_capacitance_against_a_hand_figure(tmp_path, capsys):
    # Hand figure: five units of W 4 um, L 0.5 um have their gates on IIN, each saturated (2/3 of the oxide
    # capacitance). sg13g2_lv_nmos has an oxide of 2.2404 nm at relative permittivity 3.9, 15.4 fF/um2.
    oxide = 3.9 * 8.8541878128e-12 / 2.2404e-9
    hand = 2 / 3 * oxide * 5 * 4e-6 * 0.5e-6
    with capsys.disabled():
        print(f"\nchar: ngspice AC at 1 MHz on tail_plain.spice, hand figure {hand * 1e15:.1f} fF", flush=True)
        found = run_tail(tmp_path, "tail_plain.spice")
        volts, conductance, capacitance = found["IIN"]
        print(f"char: IIN {capacitance * 1e15:.1f} fF at {volts:.3f} V, {conductance * 1e3:.3g} mS", flush=True)
    assert hand / 2 < capacitance < hand * 2
    assert 0.3 < volts < 0.7


def test_tail_without_its_diode_fails(tmp_path):
    with pytest.raises(char.CharError, match="V with 50 uA into it, outside 0 to 1.2 V, so no diode takes the reference"):
        run_tail(tmp_path, "tail_no_diode.spice")


def analog_cells():
    return {
        "upclat_tail_1": {"area": 82.2528, "directions": TAIL_DIRECTIONS, "inputs": {"IIN": (0.468, 4.77e-4, 77.5817e-15)}},
        "upclat_bias_1": {"area": 319.3344, "directions": {"IREF": "input", "VBN": "output"},
                          "inputs": {"IREF": (0.468, 4.78e-4, 1.27018e-12)}},
    }


def test_analog_cells_in_the_library():
    text = char.library_text(TYP, limits(TYP), synthetic_cells() | analog_cells())
    top = char.check_text(text, "typ")
    assert text.splitlines()[0].count("upclat_bias_1") == 1
    tail = top.one("cell", "upclat_tail_1")
    assert float(tail.attributes["area"]) == pytest.approx(82.2528)
    assert {pin.name: pin.attributes["pg_type"] for pin in tail.all("pg_pin")} == {
        "VDD": "primary_power", "VSS": "primary_ground", "VNW": "nwell", "VSUB": "pwell"}
    assert {pin.name: pin.attributes["direction"] for pin in tail.all("pin")} == TAIL_DIRECTIONS
    assert float(tail.one("pin", "IIN").attributes["capacitance"]) == pytest.approx(77.582)
    for pin in tail.all("pin"):
        assert "function" not in pin.attributes and not pin.groups
        assert ("capacitance" in pin.attributes) == (pin.name == "IIN")
    bias = top.one("cell", "upclat_bias_1")
    assert float(bias.one("pin", "IREF").attributes["capacitance"]) == pytest.approx(1270.2)
    assert bias.one("pin", "VBN").attributes["direction"] == "output"
    words = " ".join(text.split())
    assert "IIN 77.582 fF (the pin at 0.468 V, conductance 0.477 mS)" in words and "VBN open" in words


def test_comment_keeps_a_number_with_its_unit():
    lines = char.comment_lines("word " * 20 + "at 0.468 V, then 2 kOhm", "  ", width=60)
    assert all(len(line) <= 60 for line in lines)
    assert any("0.468 V," in line for line in lines) and any("2 kOhm" in line for line in lines)


# A Liberty delay against a second simulation: the latch's CK to Q from its Liberty at the bench's clock transition and
# load, against the latch bench's clk_q_ps of the run that the datasheets hold

@pytest.mark.parametrize("corner", [TYP, SLOW], ids=lambda corner: corner.name)
def test_latch_clock_to_q_against_its_bench(corner):
    setup = datasheet.read_setup()
    figures = datasheet.read_figures(ROOT / "doc" / "cells" / "figures.csv", setup)
    library = datasheet.read_library(ROOT / "lib" / corner.name / "upclat.lib", ["upclat_buf_1", "upclat_latch_1"])
    buffer, latch = library.cell("upclat_buf_1"), library.cell("upclat_latch_1")
    buffer_inputs = datasheet.input_capacitances(library, buffer)
    latch_inputs = datasheet.input_capacitances(library, latch)

    # The clock buffer sees 20 ps source edges, steeper than any table point, so its smallest input transition is read.
    # Its tabled output transition is on the output scale; the same edge read as an input lasts 0.37/VDD of it.
    clock_load = latch_inputs["CK"]
    tabled = max(
        datasheet.table_at(library, table, 50, clock_load) * library.time
        for timing in datasheet.pin_of(library, buffer, "Y").get_groups("timing")
        for kind in ("rise_transition", "fall_transition") for table in timing.get_groups(kind)
    )
    transition = tabled * limits(corner).derate

    # Q drives the A inputs of two buffers
    load = 2 * buffer_inputs["A"]
    delay, related, edge = datasheet.greatest_delay(library, latch, ("CK", "Q"), (transition, load))
    bench = figures.values["latch.clk_q_ps", corner.name]
    print(f"{corner.name}: Liberty CK to Q {delay:.1f} ps ({edge} Q, CK transition {transition:.1f} ps, "
          f"load {load:.2f} fF; the buffer tables {tabled:.1f} ps) against the bench's {bench:.1f} ps")
    assert delay == pytest.approx(bench, rel=0.10)
