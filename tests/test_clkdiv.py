# Macro benches: judging the clock dividers' waveforms

import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "clkdiv.py"
RATES = ROOT / "tests" / "cases" / "rates" / "good.csv"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stand_in import samples, square, write_wave  # noqa: E402

spec = importlib.util.spec_from_file_location("clkdiv", SCRIPT)
clkdiv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clkdiv)
edges = clkdiv.judge.__globals__

GHZ = 1e9
PS = 1e-12
NS = 1e-9
BENCH = "clkdiv4"
DIVIDERS = 2
CORNER = "slow_1p08V_125C"
LIST = (1.0, 1.7, 1.95)
LATENCY = 280 * PS
CURRENT = 2.8e-3
HALF_SWING = 0.2
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# Stand-in waveforms

def output_columns(times, flips, start_high):
    output = square(times, flips, 2 * HALF_SWING, start_high)
    return {"output": output, "v(out)": [1.0 + value / 2 for value in output], "v(outn)": [1.0 - value / 2 for value in output],
            "supply": [CURRENT] * len(times)}


def judged(flips, rising, period):
    """The output edges inside the judge's window."""
    start = rising[clkdiv.SETTLE] + LATENCY - period / 2
    end = rising[clkdiv.SETTLE + clkdiv.window(DIVIDERS)] + LATENCY - period / 2
    return [time for time in flips if start <= time < end]


def spoil(flips, rising, period, mode):
    """Flips with one judged edge following the falling input edge, or missing."""
    inside = judged(flips, rising, period)
    target = inside[len(inside) // 2]
    if mode == "falling":
        return sorted(time + period / 2 if time == target else time for time in flips)
    if mode == "missing":
        return [time for time in flips if time != target]
    raise ValueError(mode)


def write_run(folder, rate, state, mode="divides"):
    period = 1 / (rate * GHZ)
    stop = clkdiv.run_stop(rate, DIVIDERS)
    times = samples(stop, period / 50)
    first = clkdiv.FIRST_EDGE + clkdiv.EDGE / 2
    rising = [first + k * period for k in range(int(stop / period) + 2) if first + k * period < stop]
    clock = square(times, sorted(rising + [time + period / 2 for time in rising]), 0.37)
    step = clkdiv.step(DIVIDERS)
    flips = [time + LATENCY for k, time in enumerate(rising) if k % step == state % step and time + LATENCY < stop]
    if mode != "divides":
        flips = spoil(flips, rising, period, mode)
    write_wave(folder / f"{BENCH}_run_{clkdiv.mhz(rate)}mhz_{state}.txt", times,
               {"clock": clock, **output_columns(times, flips, bool(state))})


def write_sine(folder, rate, mode="divides"):
    period = 1 / (rate * GHZ)
    stop = clkdiv.run_stop(rate, DIVIDERS)
    times = samples(stop, period / 50)
    clock = [-0.37 * math.cos(2 * math.pi * rate * GHZ * time) for time in times]
    rising = [period / 4 + k * period for k in range(int(stop / period) + 1) if period / 4 + k * period < stop]
    flips = [time + LATENCY for k, time in enumerate(rising) if k % clkdiv.step(DIVIDERS) == 0 and time + LATENCY < stop]
    if mode != "divides":
        flips = spoil(flips, rising, period, mode)
    write_wave(folder / f"{BENCH}_sine_{clkdiv.mhz(rate)}mhz.txt", times, {"clock": clock, **output_columns(times, flips, False)})


def write_idle(folder, phase, state, wakes=0):
    """The clock stops in its phase, both pins go to VDD and then to the common mode; the output wakes that many
    times from 10 ns on."""
    rx = clkdiv.rx
    times = samples(rx.IDLE_END, 20 * PS)
    edges_at = [clkdiv.FIRST_EDGE + clkdiv.EDGE / 2 + k * 0.5 * NS for k in range(clkdiv.IDLE_CLOCK_EDGES)][0 if phase else 1:]
    running = square(times, edges_at, 0.37)
    common = []
    for time in times:
        if time > rx.STOP + rx.LEVEL:
            common.append(-0.18)
        elif time > rx.STOP:
            common.append(0.0)
        else:
            common.append(-0.185)
    clock = [value if time < rx.STOP else 0.0 for time, value in zip(times, running)]
    outputs = [LATENCY + time for time in edges_at[::2]] + [10 * NS + k * 0.5 * NS for k in range(wakes)]
    write_wave(folder / f"{BENCH}_idle_{phase}_{state}.txt", times,
               {"input": clock, "output": square(times, outputs, 2 * HALF_SWING), "common": common})


def write_bench(folder, modes=None, sine="divides", wakes=0):
    modes = modes or {}
    for rate in LIST:
        for state in (0, 1):
            write_run(folder, rate, state, modes.get((rate, state), "divides"))
    write_sine(folder, LIST[1], sine)
    for phase in (0, 1):
        for state in (0, 1):
            write_idle(folder, phase, state, wakes if phase and state else 0)


def judge_folder(folder):
    found, lines = clkdiv.figures(folder, BENCH, LIST)
    return found, "\n".join(lines)


# Judging

def test_clean_macro(tmp_path):
    write_bench(tmp_path)
    found, notes = judge_folder(tmp_path)
    assert found["divides"] == 1
    assert found["max_rate_ghz"] == 1.95
    assert found["idle_edges"] == 0
    assert found["swing_mv"] == pytest.approx(2e3 * HALF_SWING, rel=1e-3)
    assert found["idd_ua"] == pytest.approx(1e6 * CURRENT, rel=1e-6)
    assert found["latency_ps"] == pytest.approx(LATENCY / PS, abs=1)
    assert f"reference latency {LATENCY / PS:.1f} ps" in notes


@pytest.mark.parametrize("mode", ["falling", "missing"])
@pytest.mark.parametrize("run", [(LIST[1], 0), (LIST[1], 1), (LIST[0], 1)], ids=["stated, start 0", "stated, start 1", "1 GHz, start 1"])
def test_wrong_or_missing_edge_does_not_divide(tmp_path, mode, run):
    write_bench(tmp_path, {run: mode})
    found, notes = judge_folder(tmp_path)
    assert found["divides"] == 0
    assert "does not divide" in notes
    assert found.get("max_rate_ghz") == (LIST[0] if run[0] == LIST[1] else None)


@pytest.mark.parametrize("mode", ["falling", "missing"])
def test_wrong_edge_in_the_reference_run_does_not_divide(tmp_path, mode):
    write_bench(tmp_path, {(LIST[0], 0): mode})
    found, notes = judge_folder(tmp_path)
    assert found["divides"] == 0
    assert "max_rate_ghz" not in found and "latency_ps" not in found
    assert "follows no rising input edge" in notes


@pytest.mark.parametrize("mode", ["falling", "missing"])
def test_sine_that_does_not_divide(tmp_path, mode):
    write_bench(tmp_path, sine=mode)
    found, _ = judge_folder(tmp_path)
    assert found["divides"] == 0
    assert found["max_rate_ghz"] == LIST[0]


@pytest.mark.parametrize("state", [0, 1])
def test_failing_last_rate_gives_the_one_before(tmp_path, state):
    write_bench(tmp_path, {(LIST[2], state): "falling"})
    found, _ = judge_folder(tmp_path)
    assert found["divides"] == 1
    assert found["max_rate_ghz"] == LIST[1]


def test_rate_picker():
    assert edges["highest_rate"]({1.0: True, 1.7: True, 1.95: False}) == 1.7
    assert edges["highest_rate"]({1.95: False, 1.0: True, 1.7: True}) == 1.7
    assert edges["highest_rate"]({1.0: True, 1.7: False, 1.95: True}) == 1.0
    assert edges["highest_rate"]({1.0: False, 1.7: True, 1.95: True}) is None


def test_idle_edges_are_counted(tmp_path):
    write_bench(tmp_path, wakes=3)
    found, _ = judge_folder(tmp_path)
    assert found["idle_edges"] == 3


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_unreadable_waveform_prints_no_figure(tmp_path, capsys, damage):
    write_bench(tmp_path)
    path = tmp_path / f"{BENCH}_run_{clkdiv.mhz(LIST[1])}mhz_1.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n")
    else:
        lines = path.read_text().splitlines()
        lines[300] = " 1.0e-9 fast"
        path.write_text("\n".join(lines) + "\n")
    assert clkdiv.main([BENCH, "--judge", str(tmp_path), "--corner", CORNER, "--rates", str(RATES)]) == 1
    captured = capsys.readouterr()
    assert not FIGURE.search(captured.out)
    assert "no figure is printed" in captured.err


def test_main_prints_every_figure(tmp_path, capsys):
    write_bench(tmp_path)
    assert clkdiv.main([BENCH, "--judge", str(tmp_path), "--corner", CORNER, "--rates", str(RATES)]) == 0
    printed = dict(FIGURE.findall(capsys.readouterr().out))
    assert list(printed) == list(clkdiv.ORDER)
    assert printed["divides"] == "1" and printed["max_rate_ghz"] == "1.95" and printed["idle_edges"] == "0"


@pytest.mark.parametrize("arguments, says", [
    (["--corner", "typ_1p20V_25C"], "no stated rate"),
    (["--corner", CORNER, "--rates", "tests/cases/rates/no_generator.csv"], "generator"),
    (["--corner", CORNER, "--rates", "tests/cases/rates/no_such.csv"], "cannot read"),
], ids=["corner not in the file", "garbled rates", "missing rates"])
def test_bad_rates_print_no_figure(tmp_path, capsys, arguments, says):
    write_bench(tmp_path)
    rates = [] if "--rates" in arguments else ["--rates", str(RATES)]
    bench = "clkdiv8" if arguments[1] == "typ_1p20V_25C" else BENCH
    assert clkdiv.main([bench, "--judge", str(tmp_path), *arguments, *rates]) == 1
    captured = capsys.readouterr()
    assert not FIGURE.search(captured.out)
    assert says in captured.err


# Run plan and decks

def test_rate_list():
    assert clkdiv.rate_list(1.7) == (1.0, 1.7, 1.95)
    with pytest.raises(clkdiv.BenchError, match="not above"):
        clkdiv.rate_list(1.0)


def test_unknown_bench_fails():
    with pytest.raises(clkdiv.BenchError, match="no macro bench"):
        clkdiv.dividers_of("clkdiv16")


@pytest.mark.parametrize("dividers", [1, 2, 3])
def test_start_states_set_every_latch(dividers):
    for state in (0, 1):
        lines = clkdiv.start_states(dividers, state)
        text = " ".join(lines)
        assert len(lines) == dividers + 1
        for index in range(1, dividers + 1):
            for node in (f"q{index}_p", f"q{index}_n", f"xdivider{index}_mq", f"xdivider{index}_mqn"):
                assert f"v(xdut.{node})=" in text
        high, low = "{vdd}", "{vdd-0.37}"
        assert f"v(out)={high if state else low}" in text
        # the flip-flop's outputs are inner nets, named as in the extracted macro
        assert f"v(xdut.flop_p)={high if state else low}" in text and f"v(xdut.flop_n)={low if state else high}" in text
        # the flip-flop's master holds D, the last divider's QN
        assert f"v(xdut.xflop_mq)={low if state else high}" in text
        assert f"v(xdut.xdivider1_mq)={low if state else high}" in text


def test_plan_runs_each_start_rate_sine_and_idle():
    runs = clkdiv.plan(BENCH, LIST)
    assert sorted(runs) == sorted([f"{BENCH}_run_{clkdiv.mhz(rate)}mhz_{state}" for rate in LIST for state in (0, 1)]
                                  + [f"{BENCH}_sine_1700mhz"]
                                  + [f"{BENCH}_idle_{phase}_{state}" for phase in (0, 1) for state in (0, 1)])
    text = clkdiv.deck(*runs[f"{BENCH}_run_1700mhz_1"][:1], "upclat_clkdiv4", DIVIDERS, *runs[f"{BENCH}_run_1700mhz_1"][1:5],
                       "out.txt", clkdiv.RUN_COLUMNS, "header.spice", "cells.spice")
    assert "set num_threads=1" in text
    assert text.count("upclat_buf_1\n") == 2 and "Xdut CK CKN OUT OUTN IREF VDDM VSS upclat_clkdiv4" in text


@pytest.mark.parametrize("phase", [0, 1])
def test_idle_clock_stops_in_its_phase(phase):
    ck, ckn = clkdiv.idle_clock(phase)
    levels = {}
    for line in (ck, ckn):
        points = re.findall(r"(\S+) (\{[^}]*\})", line[line.index("(") + 1:-1])
        levels[line.split()[1]] = [(float(time), value) for time, value in points]
    before = {pin: [value for time, value in points if time <= clkdiv.rx.STOP][-1] for pin, points in levels.items()}
    assert before == ({"CK": "{vdd}", "CKN": "{vdd-0.37}"} if phase else {"CK": "{vdd-0.37}", "CKN": "{vdd}"})
    for points in levels.values():
        assert points[-1][1] == "{vdd-0.18}"
        assert [value for time, value in points if clkdiv.rx.STOP < time <= clkdiv.rx.STOP + clkdiv.rx.LEVEL] == ["{vdd}"] * 2


@pytest.mark.parametrize("line, fails", [
    ("Warning : IC on non-existent node - xdut.q1_p, ignored", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node \"out\"", True),
    ("Error: no such vector clock", True),
    ("Note: Simulation executed from .control section", False),
])
def test_log_errors(line, fails):
    assert bool(clkdiv.LOG_ERRORS.search(f"Circuit: * clkdiv4\n{line}\n")) == fails


def test_missing_load_buffer_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(clkdiv, "ROOT", tmp_path)
    with pytest.raises(clkdiv.BenchError, match="upclat_buf_1.spice: missing"):
        clkdiv.run_all(BENCH, tmp_path, LIST, 1, "header.spice", "cells.spice")
    assert not list(tmp_path.glob("*.sp"))
