# Edge figures of the divider and flip-flop benches

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "divider"
SCRIPT = ROOT / "benches" / "edges.py"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stand_in import samples, square, write_wave  # noqa: E402

spec = importlib.util.spec_from_file_location("edges", SCRIPT)
edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edges)

GHZ = 1e9
PS = 1e-12
NS = 1e-9
BUFFER = 45 * PS
LATENCY = 120 * PS
CHAIN_LATENCY = 420 * PS
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# Synthetic waveforms

def clock_edges(period, count, first=edges.FIRST_EDGE + BUFFER):
    rising = [first + k * period for k in range(count)]
    return rising, sorted(rising + [time + period / 2 for time in rising])


def alone_stop(rate):
    period = 1 / (rate * GHZ)
    return edges.FIRST_EDGE + (edges.SETTLE + edges.ALONE_WINDOW + 1) * period + 0.5 / (edges.RATES[0] * GHZ)


def chain_stop(rate):
    period = 1 / (rate * GHZ)
    return edges.FIRST_EDGE + (edges.SETTLE + edges.CHAIN_WINDOW + 1) * period + 0.5 / (edges.RATES[0] * GHZ)


def write_alone(folder, rate, mode="divides", latency=LATENCY, count=None):
    """A divider alone: it divides, stops toggling after 2 ns, or lags by a third of a period more; count
    keeps only the first output edges."""
    period = 1 / (rate * GHZ)
    stop = alone_stop(rate)
    times = samples(stop, period / 50)
    rising, clock = clock_edges(period, int(stop / period) + 2)
    lag = latency + (period / 3 if mode == "late" else 0)
    flips = [time + lag for time in rising if mode != "stuck" or time < 2 * NS][:count]
    write_wave(folder / f"div2_alone_{round(rate * 1000)}mhz.txt", times,
               {"clock": square(times, clock, 0.36), "output": square(times, flips, 0.37)})


def write_chain(folder, rate, case, latency=CHAIN_LATENCY, skip=None):
    """A chain from start states case: the first divider toggles on every active input edge, the second on
    every other one, on the even edges when the first starts low and on the odd ones when it starts high."""
    period = 1 / (rate * GHZ)
    stop = chain_stop(rate)
    times = samples(stop, period / 50)
    rising, clock = clock_edges(period, int(stop / period) + 2)
    first_high, last_high = case[0] == "1", case[1] == "1"
    output = [time + LATENCY for time in rising]
    last = [time + latency for k, time in enumerate(rising) if k % 2 == int(first_high) and k != skip]
    write_wave(folder / f"div2_chain_{round(rate * 1000)}mhz_{case}.txt", times,
               {"clock": square(times, clock, 0.36), "output": square(times, output, 0.37, first_high),
                "last": square(times, last, 0.37, last_high)})


# The decks' stopped clocks in ns: active edges, edges that turn the clock low, the stopping and the low edge
HOLD_CLOCK = {
    "div2": ((1, 2, 3, 13, 14), (1.5, 2.5, 8, 13.5), 3, 8),
    "dff": ((1, 2, 3, 4, 5, 15), (1.5, 2.5, 3.5, 4.5, 10, 15.5), 5, 10),
}


def write_hold(folder, bench, case, master=0.36, slave=0.33, flip=None, toggle=LATENCY):
    """A stopped clock: the divider toggles on every active edge, the flip-flop follows D (high from the
    edge at 2 ns, low at 3 ns, high from 4 ns and low again at the restart); the stored difference settles
    at master during the high stop and at slave during the low stop, and flip adds an output edge."""
    times = samples(edges.HOLD_STOP[bench], 10 * PS)
    rising, falling, stop, low = HOLD_CLOCK[bench]
    rising = [time * NS + BUFFER for time in rising]
    clock = sorted(rising + [time * NS + BUFFER for time in falling])
    if bench == "div2":
        flips = [time + (toggle if time == stop * NS + BUFFER else LATENCY) for time in rising]
    else:
        flips = [rising[k] + LATENCY for k in (1, 2, 3, 5)]
    if flip:
        flips.append(flip)
    stop, low = stop * NS + BUFFER, low * NS + BUFFER

    def amplitude(time):
        if stop + NS <= time < low:
            return master / 0.37
        if low <= time < low + 5 * NS:
            return slave / 0.37
        return 1.0

    write_wave(folder / f"{bench}_hold_{case}.txt", times,
               {"clock": square(times, clock, 0.36), "output": square(times, flips, 0.37, amplitude=amplitude)})


def write_idle(folder, rate=0.95, still=False, drift=0.0):
    times = samples(edges.IDLE_STOP, 10 * PS)
    if still:
        output = [0.2 + drift * time / edges.IDLE_STOP for time in times]
    else:
        output = square(times, [0.3 * NS + k / (2 * rate * GHZ) for k in range(40)], 0.37)
    write_wave(folder / "div2_idle.txt", times, {"clock": [0.0] * len(times), "output": output})


def div2_folder(folder, alone=None, hold_master=(0.36, 0.36), hold_slave=(0.33, 0.33)):
    """Every file that benches/div2.sp writes, for a divider that divides up to 3.5 GHz and stops toggling at 4 GHz."""
    alone = alone or {1: "divides", 1.5: "divides", 2: "divides", 2.5: "divides", 3: "divides", 3.5: "divides", 4: "stuck"}
    for rate, mode in alone.items():
        write_alone(folder, rate, mode)
    write_chain(folder, 1, "00")
    for case in ("00", "01", "10", "11"):
        write_chain(folder, 3, case)
    write_hold(folder, "div2", "buffer", hold_master[0], hold_slave[0])
    write_hold(folder, "div2", "swing030", hold_master[1], hold_slave[1])
    write_idle(folder)
    return folder


def clock_stop(rate):
    period = 1 / (rate * GHZ)
    return edges.FIRST_EDGE + (edges.CLOCK_SETTLE + edges.CLOCK_WINDOW + 1) * period + 0.5 / (edges.CLOCK_RATES[0] * GHZ)


def write_clock(folder, rate, mode="follows", latency=LATENCY):
    """A flip-flop's clock run: D changes half a period after each active edge, and Q takes D's level at the
    active edge, latency later. Q lags a third of a period more when late, is inverted, drops the output edge
    of the first judged period when skips, or stands still when stuck."""
    period = 1 / (rate * GHZ)
    stop = clock_stop(rate)
    times = samples(stop, period / 50)
    rising, clock = clock_edges(period, int(stop / period) + 2)
    data = [time + period / 2 for time in rising]
    lag = latency + (period / 3 if mode == "late" else 0)
    flips = [time + lag for time in rising[1:]] if mode != "stuck" else []
    if mode == "skips":
        del flips[edges.CLOCK_SETTLE - 1]
    write_wave(folder / f"dff_clock_{round(rate * 1000)}mhz.txt", times,
               {"clock": square(times, clock, 0.36), "data": square(times, data, 0.36),
                "output": square(times, flips, 0.37, start_high=mode == "inverted")})


def dff_folder(folder, clock=None):
    """Every file that benches/dff.sp writes, for a flip-flop that follows D up to 3.25 GHz and stops at 3.5 GHz."""
    clock = clock or {rate: "follows" for rate in edges.CLOCK_RATES if rate < 3.5} | {3.5: "stuck"}
    for rate, mode in clock.items():
        write_clock(folder, rate, mode)
    write_hold(folder, "dff", "buffer")
    write_hold(folder, "dff", "swing030")
    return folder


def run_script(bench, folder, capsys):
    code = edges.main([bench, str(folder)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, {name: float(value) for name, value in FIGURE.findall(captured.out)}, captured.err


# Edge following on edge lists

def regular(period, latency=LATENCY, count=20, step=1, first=0.3 * NS):
    inputs = [first + k * period for k in range(count)]
    outputs = [(inputs[k] + latency, (k // step) % 2 == 0) for k in range(0, count, step)]
    return inputs, outputs


def judge(inputs, outputs, period, latency=LATENCY, step=1, window=edges.ALONE_WINDOW):
    return edges.judge(inputs, outputs, period, latency, step, edges.SETTLE, window)


def test_division_by_two_passes():
    period = 1 / (3 * GHZ)
    assert judge(*regular(period), period) is None


def test_latency_longer_than_a_period_passes():
    # The chain's last output lags 1.26 periods at 3 GHz; the active edge nearest to it less the latency is its cause
    period = 1 / (3 * GHZ)
    inputs, outputs = regular(period, CHAIN_LATENCY, count=30, step=2)
    assert judge(inputs, outputs, period, CHAIN_LATENCY, step=2, window=edges.CHAIN_WINDOW) is None


@pytest.mark.parametrize("pattern", ["third duty", "half duty"])
def test_division_by_three_fails(pattern):
    period = 1 / (3 * GHZ)
    inputs = [0.3 * NS + k * period for k in range(30)]
    if pattern == "third duty":
        times = [inputs[k] + LATENCY for k in range(30) if k % 3 != 2]
    else:
        times = [inputs[0] + LATENCY + k * 1.5 * period for k in range(19)]
    outputs = [(time, k % 2 == 0) for k, time in enumerate(times)]
    reason = judge(inputs, outputs, period)
    print(reason)
    assert reason


def test_skipped_output_edge_fails():
    period = 1 / (3 * GHZ)
    inputs, outputs = regular(period)
    del outputs[10]
    reason = judge(inputs, outputs, period)
    print(reason)
    assert reason and "output edges where 8 belong" in reason


def test_output_following_the_falling_edge_fails():
    period = 1 / (3 * GHZ)
    inputs, outputs = regular(period, LATENCY + period / 2)
    reason = judge(inputs, outputs, period)
    print(reason)
    assert reason and "quarter period" in reason


def test_output_following_the_falling_edge_gives_no_reference():
    period = 1 / GHZ
    inputs, outputs = regular(period, LATENCY + period / 2)
    latency, reason = edges.reference_latency(inputs, outputs, period, 1, edges.SETTLE, edges.ALONE_WINDOW)
    print(reason)
    assert latency is None and "not under half an input period" in reason


@pytest.mark.parametrize("lag, passes", [(0.499, True), (0.501, False)])
def test_reference_latency_under_half_a_period(lag, passes):
    period = 1 / GHZ
    inputs, outputs = regular(period, lag * period)
    latency, reason = edges.reference_latency(inputs, outputs, period, 1, edges.SETTLE, edges.ALONE_WINDOW)
    assert (latency is not None) == passes, reason
    if passes:
        assert latency == pytest.approx(lag * period)


@pytest.mark.parametrize("offset, passes", [(0.25, True), (-0.25, True), (0.25, False), (-0.25, False)],
                         ids=["a quarter later less 1 fs", "a quarter earlier less 1 fs",
                              "a quarter later and 1 fs", "a quarter earlier and 1 fs"])
def test_lag_within_a_quarter_period(offset, passes):
    period = 1 / (3 * GHZ)
    epsilon = 1e-15 * (1 if offset > 0 else -1) * (-1 if passes else 1)
    inputs, outputs = regular(period)
    time, up = outputs[9]
    outputs[9] = (time + offset * period + epsilon, up)
    reason = judge(inputs, outputs, period)
    print(reason)
    assert (reason is None) == passes


def test_edges_an_input_edge_too_far_apart_fail():
    # The chain's last output moves one edge a whole input period later: every lag holds, the spacing does not
    period = 1 / (3 * GHZ)
    inputs, outputs = regular(period, CHAIN_LATENCY, count=30, step=2)
    time, up = outputs[6]
    outputs[6] = (time + period, up)
    reason = judge(inputs, outputs, period, CHAIN_LATENCY, step=2, window=edges.CHAIN_WINDOW)
    print(reason)
    assert reason and "input edges apart" in reason


def test_two_rising_edges_in_a_row_fail():
    period = 1 / (3 * GHZ)
    inputs, outputs = regular(period)
    time, up = outputs[9]
    outputs[9] = (time, not up)
    reason = judge(inputs, outputs, period)
    assert reason and "in a row" in reason


def test_too_few_input_edges_fail():
    period = 1 / (3 * GHZ)
    inputs, outputs = regular(period, count=edges.SETTLE + edges.ALONE_WINDOW)
    assert "active input edges" in judge(inputs, outputs, period)


# Rate search

@pytest.mark.parametrize("results, best", [
    ({1: True, 1.5: True, 2: True, 2.5: False, 3: True}, 2),
    ({3: True, 2.5: False, 2: True, 1.5: True, 1: True}, 2),
    ({1: True, 2: True, 3: True}, 3),
    ({3: True, 2: True, 1: True}, 3),
    ({1: False, 2: True}, None),
    ({2: True, 1: False}, None),
], ids=["ascending", "descending", "all ascending", "all descending", "lowest fails", "lowest fails, descending"])
def test_highest_rate_that_divides_with_every_lower_rate(results, best):
    assert edges.highest_rate(results) == best


# Stopped clock and idle clock on synthetic waveforms

def read_hold(folder, bench, case):
    waves = edges.read_waves(folder / f"{bench}_hold_{case}.txt", ["clock", "output"])
    return edges.hold(waves["time"], waves["clock"], waves["output"], 1 if bench == "div2" else 0)


@pytest.mark.parametrize("bench", ["dff", "div2"])
def test_hold_reads_the_stored_difference(tmp_path, bench):
    write_hold(tmp_path, bench, "buffer", master=0.31, slave=0.27)
    master, slave, reason = read_hold(tmp_path, bench, "buffer")
    print(bench, master, slave, reason)
    assert reason is None
    assert master == pytest.approx(0.31, abs=1e-6) and slave == pytest.approx(0.27, abs=1e-6)


@pytest.mark.parametrize("bench, at", [("dff", 6.5), ("dff", 12.0), ("div2", 4.5), ("div2", 10.0)],
                         ids=["flip-flop, clock high", "flip-flop, clock low", "divider, clock high", "divider, clock low"])
def test_output_edge_in_a_stopped_clock_fails(tmp_path, bench, at):
    write_hold(tmp_path, bench, "buffer", flip=at * NS)
    master, slave, reason = read_hold(tmp_path, bench, "buffer")
    print(reason)
    assert master is None and slave is None and "while the clock is stopped" in reason


def test_divider_that_does_not_toggle_on_the_stopping_edge_fails(tmp_path):
    # An edge 0.6 ns after the stopping edge is a flip, not the toggle
    write_hold(tmp_path, "dff", "buffer", flip=(5.045 + 0.6) * NS)
    waves = edges.read_waves(tmp_path / "dff_hold_buffer.txt", ["clock", "output"])
    master, slave, reason = edges.hold(waves["time"], waves["clock"], waves["output"], 1)
    print(reason)
    assert master is None and "where 1 belong" in reason


@pytest.mark.parametrize("toggle, passes", [(0.49, True), (0.51, False)])
def test_divider_toggles_within_half_a_nanosecond_of_the_stopping_edge(tmp_path, toggle, passes):
    write_hold(tmp_path, "div2", "buffer", toggle=toggle * NS)
    master, slave, reason = read_hold(tmp_path, "div2", "buffer")
    print(reason)
    assert (reason is None) == passes


@pytest.mark.parametrize("masters, slaves", [((0.36, 0.30), (0.33, 0.28)), ((0.30, 0.36), (0.28, 0.33))],
                         ids=["buffer higher", "0.30 V swing higher"])
@pytest.mark.parametrize("bench", ["dff", "div2"])
def test_hold_figures_are_the_lesser_clock_level(tmp_path, capsys, bench, masters, slaves):
    for case, master, slave in zip(("buffer", "swing030"), masters, slaves):
        write_hold(tmp_path, bench, case, master, slave)
    lines = []
    edges.hold_figures(tmp_path, bench, 1 if bench == "div2" else 0, lines)
    print("\n".join(lines))
    figures = {name: float(value) for name, value in FIGURE.findall("\n".join(lines))}
    assert figures == {"hold_master_mv": pytest.approx(300.0, abs=1e-3), "hold_slave_mv": pytest.approx(280.0, abs=1e-3)}


def test_dff_prints_no_hold_figure_when_one_clock_level_flips(tmp_path, capsys):
    dff_folder(tmp_path)
    write_hold(tmp_path, "dff", "swing030", flip=7 * NS)
    code, figures, _ = run_script("dff", tmp_path, capsys)
    assert code == 0 and figures == {"max_clock_ghz": 3.25}


def test_no_stopped_clock_fails(tmp_path, capsys):
    times = samples(edges.HOLD_STOP["dff"], 10 * PS)
    running = square(times, [0.5 * NS + k * NS / 2 for k in range(40)], 0.36)
    for case in ("buffer", "swing030"):
        write_wave(tmp_path / f"dff_hold_{case}.txt", times, {"clock": running, "output": running})
    code, figures, error = run_script("dff", tmp_path, capsys)
    assert code == 1 and figures == {} and "dff_hold_buffer.txt: no stop of the clock" in error


def test_self_oscillation_rate(tmp_path):
    write_idle(tmp_path, rate=0.95)
    waves = edges.read_waves(tmp_path / "div2_idle.txt", ["clock", "output"])
    rate, note = edges.self_oscillation(waves["time"], waves["output"], edges.IDLE_SETTLE)
    print(note)
    assert rate == pytest.approx(0.95, rel=1e-6)


# The drift runs over the whole 12 ns, of which the 8 ns after settling are judged
@pytest.mark.parametrize("drift, rate", [(0.0, 0.0), (0.00999 * 1.5, 0.0), (0.01001 * 1.5, None)],
                         ids=["still", "9.99 mV of drift", "10.01 mV of drift"])
def test_self_oscillation_of_an_output_that_does_not_cross(tmp_path, drift, rate):
    write_idle(tmp_path, still=True, drift=drift)
    waves = edges.read_waves(tmp_path / "div2_idle.txt", ["clock", "output"])
    found, note = edges.self_oscillation(waves["time"], waves["output"], edges.IDLE_SETTLE)
    print(note)
    assert found == rate


# Whole divider bench on synthetic waveforms

def test_divider_figures(tmp_path, capsys):
    code, figures, _ = run_script("div2", div2_folder(tmp_path), capsys)
    assert code == 0
    assert figures == {"max_toggle_ghz": 3.5, "divides": 1, "hold_master_mv": pytest.approx(360, abs=1e-3),
                       "hold_slave_mv": pytest.approx(330, abs=1e-3), "self_osc_ghz": pytest.approx(0.95, rel=1e-4)}


def test_a_failing_rate_in_the_middle_ends_the_search(tmp_path, capsys):
    # 2.5 GHz lags too far but toggles, so the deck runs on; 3 and 3.5 GHz divide again
    alone = {1: "divides", 1.5: "divides", 2: "divides", 2.5: "late", 3: "divides", 3.5: "divides", 4: "stuck"}
    code, figures, _ = run_script("div2", div2_folder(tmp_path, alone), capsys)
    assert code == 0 and figures["max_toggle_ghz"] == 2


def test_every_rate_divides(tmp_path, capsys):
    alone = {rate: "divides" for rate in edges.RATES}
    code, figures, _ = run_script("div2", div2_folder(tmp_path, alone), capsys)
    assert code == 0 and figures["max_toggle_ghz"] == edges.RATES[-1]


def test_lowest_rate_failing_prints_no_toggle_rate(tmp_path, capsys):
    code, figures, _ = run_script("div2", div2_folder(tmp_path, {1: "stuck"}), capsys)
    assert code == 0 and "max_toggle_ghz" not in figures and figures["divides"] == 1


@pytest.mark.parametrize("case", ["00", "01", "10", "11"])
def test_chain_skipping_an_edge_from_any_start_does_not_divide(tmp_path, capsys, case):
    div2_folder(tmp_path)
    write_chain(tmp_path, 3, case, skip=14 + int(case[0] == "1"))
    code, figures, _ = run_script("div2", tmp_path, capsys)
    assert code == 0 and figures["divides"] == 0


def test_chain_without_a_reference_prints_no_division(tmp_path, capsys):
    div2_folder(tmp_path)
    write_chain(tmp_path, 1, "00", latency=CHAIN_LATENCY + 0.5 * NS)
    code, figures, _ = run_script("div2", tmp_path, capsys)
    assert code == 0 and "divides" not in figures and figures["max_toggle_ghz"] == 3.5


def test_divider_hold_flip_prints_no_hold_figure(tmp_path, capsys):
    div2_folder(tmp_path)
    write_hold(tmp_path, "div2", "swing030", flip=6 * NS)
    code, figures, _ = run_script("div2", tmp_path, capsys)
    assert code == 0 and "hold_master_mv" not in figures and "hold_slave_mv" not in figures


# Flip-flop clock rate on synthetic waveforms

def up_to(rate, mode="follows"):
    return {each: mode for each in edges.CLOCK_RATES if each <= rate}


def test_flip_flop_clock_rate(tmp_path, capsys):
    code, figures, _ = run_script("dff", dff_folder(tmp_path), capsys)
    assert code == 0
    assert figures == {"max_clock_ghz": 3.25, "hold_master_mv": pytest.approx(360, abs=1e-3),
                       "hold_slave_mv": pytest.approx(330, abs=1e-3)}


@pytest.mark.parametrize("mode, stops", [("late", False), ("inverted", False), ("skips", True)],
                         ids=["Q a third of a period late", "Q inverted", "Q skipping an edge"])
def test_clock_rate_passes_just_below_a_rate_and_fails_just_above(tmp_path, capsys, mode, stops):
    """Q follows D up to 2.75 GHz and fails at 3 GHz; a run whose edge count holds lets the deck run on to a
    rate that stops it."""
    clock = up_to(2.75) | {3: mode}
    if not stops:
        clock |= {3.25: "follows", 3.5: "stuck"}
    code, figures, _ = run_script("dff", dff_folder(tmp_path, clock), capsys)
    assert code == 0 and figures["max_clock_ghz"] == 2.75


def test_clock_rate_reports_why_a_rate_fails(tmp_path, capsys):
    dff_folder(tmp_path, up_to(2.75) | {3: "inverted", 3.25: "late", 3.5: "skips"})
    lines = []
    results = edges.clock_results(tmp_path, lines)
    print("\n".join(lines))
    assert [rate for rate, follows in results.items() if not follows] == [3, 3.25, 3.5]
    text = "\n".join(lines)
    assert "dff: clock at 3 GHz: Q does not follow D: the output rises" in text and "while D was -360 mV" in text
    assert "dff: clock at 3.25 GHz: Q does not follow D: the edge at" in text and "quarter period" in text
    assert "dff: clock at 3.5 GHz: Q does not follow D: 3 output edges in the 4 periods after settling" in text


def test_every_clock_rate_passing_prints_the_top_and_says_so(tmp_path, capsys):
    dff_folder(tmp_path, up_to(edges.CLOCK_RATES[-1]))
    lines = edges.dff_figures(tmp_path)
    print("\n".join(lines))
    assert "max_clock_ghz = 7" in lines
    assert "dff: every listed clock rate passes up to the top of the list, 7 GHz, which is printed" in lines


def test_lowest_clock_rate_failing_prints_no_clock_rate(tmp_path, capsys):
    # Q standing still at 1 GHz gives no reference latency; the hold figures stand
    dff_folder(tmp_path, {1: "stuck"})
    code, figures, _ = run_script("dff", tmp_path, capsys)
    assert code == 0 and "max_clock_ghz" not in figures and "hold_master_mv" in figures


def test_clock_run_missing_in_the_middle_prints_no_figure(tmp_path, capsys):
    dff_folder(tmp_path)
    (tmp_path / "dff_clock_2000mhz.txt").unlink()
    code, figures, error = run_script("dff", tmp_path, capsys)
    assert code == 1 and figures == {} and "dff_clock_2000mhz.txt: missing, while 2.25 GHz was run" in error


def test_deck_stopping_after_a_clock_rate_that_counts_fails(tmp_path, capsys):
    # The deck stops only at a rate without one output edge a period, which 2.75 GHz has
    dff_folder(tmp_path, up_to(2.75))
    code, figures, error = run_script("dff", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "dff_clock_3000mhz.txt: missing, while 2.75 GHz gave 4 output edges in the 4 periods" in error


@pytest.mark.parametrize("name, replacement", [
    ("dff_clock_1000mhz.txt", None),
    ("dff_clock_2500mhz.txt", CASES / "garbled.txt"),
    ("dff_clock_1500mhz.txt", CASES / "empty.txt"),
], ids=["lowest rate missing", "garbled", "empty"])
def test_flip_flop_with_a_bad_clock_file_prints_no_figure(tmp_path, capsys, name, replacement):
    dff_folder(tmp_path)
    (tmp_path / name).unlink()
    if replacement:
        (tmp_path / name).write_text(replacement.read_text())
    code, figures, error = run_script("dff", tmp_path, capsys)
    assert code == 1 and figures == {} and name in error


def test_clock_file_without_the_data_column_fails(tmp_path, capsys):
    dff_folder(tmp_path)
    path = tmp_path / "dff_clock_1250mhz.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("data", "dat")] + lines[1:]) + "\n")
    code, figures, error = run_script("dff", tmp_path, capsys)
    assert code == 1 and figures == {} and "no column data" in error


def test_truncated_clock_file_fails(tmp_path, capsys):
    dff_folder(tmp_path)
    path = tmp_path / "dff_clock_3000mhz.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")
    code, figures, error = run_script("dff", tmp_path, capsys)
    assert code == 1 and figures == {} and "dff_clock_3000mhz.txt" in error and "truncated" in error


# Missing, empty, garbled and truncated waveforms

@pytest.mark.parametrize("case, message", [
    ("absent.txt", "cannot read it"),
    ("empty.txt", "empty"),
    ("garbled.txt", "line 3: '1.0000000000e-11 -3.6000000000e-01 -3.70000Error"),
    ("short_row.txt", "line 3: 2 numbers under 3 columns"),
    ("wrong_header.txt", "header"),
    ("backwards.txt", "time does not increase"),
    ("not_finite.txt", "line 3"),
])
def test_bad_waveform_file_fails(case, message):
    with pytest.raises(edges.WaveError) as caught:
        edges.read_waves(CASES / case, ["clock", "output"])
    print(caught.value)
    assert str(caught.value).startswith(str(CASES / case)) and message in str(caught.value)


@pytest.mark.parametrize("name, replacement", [
    ("div2_chain_3000mhz_10.txt", None),
    ("div2_alone_1000mhz.txt", None),
    ("div2_idle.txt", CASES / "empty.txt"),
    ("div2_hold_swing030.txt", CASES / "garbled.txt"),
    ("div2_alone_2000mhz.txt", None),
], ids=["chain run missing", "lowest rate missing", "idle empty", "hold garbled", "rate missing in the middle"])
def test_divider_with_a_bad_file_prints_no_figure(tmp_path, capsys, name, replacement):
    div2_folder(tmp_path)
    (tmp_path / name).unlink()
    if replacement:
        (tmp_path / name).write_text(replacement.read_text())
    code, figures, error = run_script("div2", tmp_path, capsys)
    assert code == 1 and figures == {} and name in error


@pytest.mark.parametrize("name", ["div2_alone_3000mhz.txt", "div2_chain_1000mhz_00.txt", "div2_hold_buffer.txt"])
def test_truncated_waveform_fails(tmp_path, capsys, name):
    div2_folder(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")
    code, figures, error = run_script("div2", tmp_path, capsys)
    assert code == 1 and figures == {} and name in error and "truncated" in error


def test_deck_stopping_after_a_rate_that_toggles_fails(tmp_path, capsys):
    div2_folder(tmp_path, {1: "divides", 1.5: "divides", 2: "late"})
    code, figures, error = run_script("div2", tmp_path, capsys)
    assert code == 1 and figures == {} and "div2_alone_2500mhz.txt: missing, while 2 GHz gave" in error


# 1.5 GHz: output edges 6 to 13 follow the settling periods, so 14 edges give the judged window's 8
@pytest.mark.parametrize("count, code", [(13, 0), (14, 1)], ids=["7 edges after settling", "8 edges after settling"])
def test_deck_stops_only_below_a_judged_window_of_edges(tmp_path, capsys, count, code):
    div2_folder(tmp_path, {1: "divides"})
    write_alone(tmp_path, 1.5, count=count)
    returned, figures, error = run_script("div2", tmp_path, capsys)
    assert returned == code
    assert figures.get("max_toggle_ghz") == (1 if code == 0 else None)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edges.main(["div2"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_script_run_as_the_bench_post_step(tmp_path):
    # signoff runs the post step from the project's root with SIGNOFF_DIR set
    div2_folder(tmp_path)
    broken = tmp_path / "broken"
    broken.mkdir()
    for folder, code in ((tmp_path, 0), (broken, 1)):
        result = subprocess.run([sys.executable, str(SCRIPT), "div2"], capture_output=True, text=True, cwd=ROOT,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)})
        print(result.stdout, result.stderr)
        assert result.returncode == code
        assert bool(FIGURE.search(result.stdout)) == (code == 0)


# The decks and the configuration agree with the script

def deck(name):
    return (ROOT / "benches" / name).read_text()


def test_divider_deck_plan_matches_the_script():
    text = deck("div2.sp")
    rates = re.search(r"^compose rates values (.+)$", text, re.M)[1].split()
    assert tuple(float(rate) for rate in rates) == edges.RATES
    for name, value in (("settle", edges.SETTLE), ("alone_window", edges.ALONE_WINDOW), ("chain_window", edges.CHAIN_WINDOW)):
        assert re.search(rf"^let {name} = {value}$", text, re.M), f"div2.sp has no 'let {name} = {value}'"
    chain = re.search(r"^compose chain_rates values (.+)$", text, re.M)[1].split()
    assert [float(rate) for rate in chain] == [edges.RATES[0]] + [edges.CHAIN_RATE] * 4
    assert re.findall(r"^compose chain_(a|b) values (.+)$", text, re.M) == [("a", "0 0 0 1 1"), ("b", "0 0 1 0 1")]
    assert text.count("PULSE({vdd-0.37} {vdd} 100p ") == 1 and edges.FIRST_EDGE == 100e-12
    assert text.count("(settle + alone_window + 1) * period + 0.5 / (rates[0] * 1e9)") == 1
    assert text.count("(settle + chain_window + 1) * period + 0.5 / (rates[0] * 1e9)") == 1
    assert "let settled = 100p + (settle - 0.5) * period" in text
    assert re.search(r"^tran 10p 14\.5n ", text, re.M) and edges.HOLD_STOP["div2"] == 14.5e-9
    assert re.search(r"^tran 10p 12n ", text, re.M) and edges.IDLE_STOP == 12e-9
    for name in ('"div2_alone_{$&mhz}mhz.txt"', '"div2_chain_{$&mhz}mhz_{$&a}{$&b}.txt"', "div2_hold_buffer.txt",
                 "div2_hold_swing030.txt", "div2_idle.txt"):
        assert name in text


def test_flip_flop_deck_plan_matches_the_script():
    text = deck("dff.sp")
    assert re.search(r"^tran \S+ 16n ", text, re.M) and edges.HOLD_STOP["dff"] == 16e-9
    assert "wrdata dff_hold_buffer.txt clock output" in text and "wrdata dff_hold_swing030.txt clock output" in text
    first, last = edges.CLOCK_RATES[0], edges.CLOCK_RATES[-1]
    assert edges.CLOCK_RATES == tuple(first + 0.25 * k for k in range(round((last - first) / 0.25) + 1))
    for name, value in (("first_ghz", first), ("last_ghz", last), ("settle", edges.CLOCK_SETTLE),
                        ("window", edges.CLOCK_WINDOW)):
        assert re.search(rf"^let {name} = {value:g}$", text, re.M), f"dff.sp has no 'let {name} = {value:g}'"
    assert "let ghz = ghz + 0.25" in text
    assert "let stop = 100p + (settle + window + 1) * period + 0.5 / (first_ghz * 1e9)" in text
    assert "let from = 100p + settle * period" in text and "let to = from + window * period" in text
    assert 'set file = "dff_clock_{$&mhz}mhz.txt"' in text and "wrdata $file clock data output" in text
    assert "if abs(edges - window) gt 0.5" in text


def test_configuration_runs_the_script_after_both_decks():
    text = (ROOT / "signoff" / "upclat.toml").read_text()
    for bench in ("dff", "div2"):
        assert f'name = "{bench}"\ndeck = "benches/{bench}.sp"\npost = "python3 benches/edges.py {bench}"\n' in text
