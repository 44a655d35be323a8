# Figures of the receiver bench

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rx.py"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stand_in import samples, square, write_wave  # noqa: E402

spec = importlib.util.spec_from_file_location("rx_post", SCRIPT)
rx = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rx)

GHZ = 1e9
PS = 1e-12
NS = 1e-9
DRIVER = 40 * PS
DELAY = 45 * PS
RAMP = 60 * PS
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# Synthetic waveforms

def write_run(folder, rate, swing=0.40, delay=DELAY, fall_delay=None, stuck_after=None, current=380e-6, yn_swing=None):
    """A running clock: A - AN flips every half period, Y - YN follows delay later (fall_delay on falling edges),
    Y swings by swing and YN by yn_swing (or swing), and the output stops following after stuck_after."""
    period = 1 / (rate * GHZ)
    times = samples(rx.run_stop(rate), period / 50)
    edges = [rx.FIRST_EDGE + DRIVER + k * period / 2 for k in range(int(rx.run_stop(rate) / period * 2) + 2)]
    lags = [delay if k % 2 == 0 else (fall_delay or delay) for k in range(len(edges))]
    flips = [edge + lag for edge, lag in zip(edges, lags) if stuck_after is None or edge < stuck_after]
    state = square(times, flips, 1.0, width=RAMP)
    yn_swing = yn_swing or swing
    write_wave(folder / f"rx_run_{round(rate * 1000)}mhz.txt", times,
               {"input": square(times, edges, 0.37, width=RAMP), "output": [(swing + yn_swing) / 2 * value for value in state],
                "v(y)": [1.0 + swing / 2 * value for value in state], "v(yn)": [1.0 - yn_swing / 2 * value for value in state],
                "supply": [current] * len(times)})


def write_idle(folder, phase, at_vdd=0.10, at_common=0.09, flips=(), vdd_drop=0.0, common=0.19, garble=False):
    """An idle case: the clock runs at 1 GHz, makes its last edge at 3.14 ns into its phase and balances 0.2 ns after
    the stop, the inputs sit vdd_drop below VDD from the stop and common below VDD from 50 ps after the next move,
    and the output holds at_vdd and then, from 0.1 ns after that move, at_common, flipping at flips."""
    times = samples(rx.IDLE_END, 10 * PS)
    edges = [0.1 * NS + DRIVER + k * 0.5 * NS for k in range(7)]
    clock = square(times, edges, 0.37, start_high=not phase)
    clock = [value if time < rx.STOP + 0.2 * NS else 0.0 for time, value in zip(times, clock)]
    move = rx.STOP + rx.LEVEL
    level = [-vdd_drop if rx.STOP + 0.1 * NS <= time < move + 50 * PS else -common for time in times]

    def amplitude(time):
        return at_vdd if time < move + 0.1 * NS else at_common

    output = square(times, list(flips), 1.0, start_high=True, amplitude=amplitude)
    path = folder / f"rx_idle_{phase}.txt"
    write_wave(path, times, {"input": clock, "output": output, "common": level})
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = " 2.0e-08 0.1 nan-ish 0.0"
        path.write_text("\n".join(lines) + "\n")


def rx_folder(folder, passing=(1, 1.25, 1.5), failing=1.75, idle=None):
    """Every file that benches/rx.sp writes, for a receiver that passes up to the last rate of passing."""
    for rate in passing:
        write_run(folder, rate)
    if failing:
        write_run(folder, failing, swing=0.25)
    for phase in rx.PHASES:
        write_idle(folder, phase, **(idle or {}).get(phase, {}))
    return folder


def run_script(folder, capsys):
    code = rx.main([str(folder)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, {name: float(value) for name, value in FIGURE.findall(captured.out)}, captured.err


# Idle edges

def test_idle_edge_after_the_allowance_counts():
    times = samples(rx.IDLE_END, 10 * PS)
    edge = rx.STOP + rx.IDLE_ALLOWANCE + 15 * PS
    output = square(times, [edge], 0.1, start_high=True, width=4 * PS)
    assert rx.idle_edges(times, output) == 1


def test_idle_edge_before_the_allowance_does_not_count():
    times = samples(rx.IDLE_END, 10 * PS)
    edge = rx.STOP + rx.IDLE_ALLOWANCE - 15 * PS
    output = square(times, [edge], 0.1, start_high=True, width=4 * PS)
    assert rx.idle_edges(times, output) == 0


def test_idle_edges_on_both_sides_of_the_allowance(tmp_path, capsys):
    flips = (rx.STOP + rx.IDLE_ALLOWANCE - 15 * PS, rx.STOP + rx.IDLE_ALLOWANCE + 15 * PS)
    rx_folder(tmp_path, idle={1: {"flips": flips}})
    code, figures, _ = run_script(tmp_path, capsys)
    assert code == 0
    assert figures["idle_edges"] == 1


def test_garbled_idle_waveform_fails(tmp_path, capsys):
    rx_folder(tmp_path, idle={0: {"garble": True}})
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "rx_idle_0.txt" in error and "not a row of numbers" in error


def test_missing_idle_waveform_fails(tmp_path, capsys):
    rx_folder(tmp_path)
    (tmp_path / "rx_idle_1.txt").unlink()
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "rx_idle_1.txt" in error


def test_cut_off_idle_waveform_fails(tmp_path, capsys):
    rx_folder(tmp_path)
    path = tmp_path / "rx_idle_1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "truncated" in error


# Held difference

def test_clean_folder_gives_every_figure(tmp_path, capsys):
    code, figures, _ = run_script(rx_folder(tmp_path), capsys)
    assert code == 0
    assert figures["max_toggle_ghz"] == 1.5
    assert figures["idle_edges"] == 0
    assert figures["hold_mv"] == pytest.approx(90, abs=0.5)
    assert figures["swing_mv"] == pytest.approx(400, abs=1)
    assert figures["delay_ps"] == pytest.approx(45, abs=0.5)
    assert figures["idd_ua"] == pytest.approx(380, abs=0.1)


@pytest.mark.parametrize("low", [0, 1])
def test_hold_is_the_least_of_both_cases(tmp_path, capsys, low):
    idle = {low: {"at_vdd": 0.07, "at_common": 0.12}, 1 - low: {"at_vdd": 0.11, "at_common": 0.08}}
    code, figures, _ = run_script(rx_folder(tmp_path, idle=idle), capsys)
    assert code == 0
    assert figures["hold_mv"] == pytest.approx(70, abs=0.5)


def test_hold_of_the_wrong_sign_is_negative(tmp_path, capsys):
    code, figures, _ = run_script(rx_folder(tmp_path, idle={0: {"at_common": -0.09}}), capsys)
    assert code == 0
    assert figures["hold_mv"] == pytest.approx(-90, abs=0.5)


@pytest.mark.parametrize("drop, fails", [(0.009, False), (0.011, True)])
def test_inputs_at_vdd(tmp_path, capsys, drop, fails):
    rx_folder(tmp_path, idle={1: {"vdd_drop": drop}})
    code, figures, error = run_script(tmp_path, capsys)
    assert (code == 1) == fails
    if fails:
        assert figures == {} and "not at VDD" in error


@pytest.mark.parametrize("common, fails", [(0.149, True), (0.151, False), (0.229, False), (0.231, True)])
def test_common_mode_window(tmp_path, capsys, common, fails):
    rx_folder(tmp_path, idle={0: {"common": common}})
    code, figures, error = run_script(tmp_path, capsys)
    assert (code == 1) == fails
    if fails:
        assert "outside the common mode" in error


def test_clock_that_does_not_stop_in_its_phase_fails(tmp_path, capsys):
    rx_folder(tmp_path)
    write_idle(tmp_path, 1)
    (tmp_path / "rx_idle_0.txt").write_text((tmp_path / "rx_idle_1.txt").read_text())
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "does not stop low" in error


# Running clock

@pytest.mark.parametrize("swing, passes", [(0.301, True), (0.299, False)])
def test_swing_floor(tmp_path, swing, passes):
    write_run(tmp_path, 2.0, swing=swing)
    wave = rx.read_columns(tmp_path / "rx_run_2000mhz.txt", rx.RUN_COLUMNS)
    reason = rx.judge_rate(wave, 2.0, DELAY)
    assert (reason is None) == passes
    if not passes:
        assert "swings" in reason


def test_output_that_stops_following_fails_its_rate(tmp_path):
    write_run(tmp_path, 2.0, stuck_after=rx.FIRST_EDGE + 9 / (2.0 * GHZ))
    wave = rx.read_columns(tmp_path / "rx_run_2000mhz.txt", rx.RUN_COLUMNS)
    assert "output edges where" in rx.judge_rate(wave, 2.0, DELAY)


def test_late_output_fails_its_rate(tmp_path):
    period = 1 / (2.0 * GHZ)
    write_run(tmp_path, 2.0, delay=DELAY + period / 4 + 10 * PS)
    wave = rx.read_columns(tmp_path / "rx_run_2000mhz.txt", rx.RUN_COLUMNS)
    assert rx.judge_rate(wave, 2.0, DELAY)


def test_output_just_within_a_quarter_period_passes(tmp_path):
    period = 1 / (2.0 * GHZ)
    write_run(tmp_path, 2.0, delay=DELAY + period / 4 - 10 * PS)
    wave = rx.read_columns(tmp_path / "rx_run_2000mhz.txt", rx.RUN_COLUMNS)
    assert rx.judge_rate(wave, 2.0, DELAY) is None


@pytest.mark.parametrize("y, yn", [(0.38, 0.42), (0.42, 0.38)])
def test_swing_is_the_lesser_output(tmp_path, capsys, y, yn):
    rx_folder(tmp_path, passing=(1,), failing=1.25)
    write_run(tmp_path, 1, swing=y, yn_swing=yn)
    code, figures, _ = run_script(tmp_path, capsys)
    assert code == 0
    assert figures["swing_mv"] == pytest.approx(380, abs=1)


@pytest.mark.parametrize("rise, fall", [(35 * PS, 55 * PS), (55 * PS, 35 * PS)])
def test_delay_is_the_slower_edge(tmp_path, capsys, rise, fall):
    rx_folder(tmp_path, passing=(1,), failing=1.25)
    write_run(tmp_path, 1, delay=rise, fall_delay=fall)
    code, figures, _ = run_script(tmp_path, capsys)
    assert code == 0
    assert figures["delay_ps"] == pytest.approx(55, abs=0.5)


def test_first_failing_rate_ends_the_search(tmp_path, capsys):
    rx_folder(tmp_path, passing=(1, 1.25), failing=1.5)
    write_run(tmp_path, 1.75)
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 0
    assert figures["max_toggle_ghz"] == 1.25


def test_lowest_rate_failing_prints_no_toggle_rate(tmp_path, capsys):
    rx_folder(tmp_path, passing=(), failing=1)
    code, figures, _ = run_script(tmp_path, capsys)
    assert code == 0
    assert "max_toggle_ghz" not in figures
    assert figures["swing_mv"] == pytest.approx(250, abs=1)


def test_deck_that_stopped_at_a_passing_rate_fails(tmp_path, capsys):
    rx_folder(tmp_path, passing=(1, 1.25), failing=None)
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "ran no higher rate" in error


def test_gap_in_the_rates_fails(tmp_path, capsys):
    rx_folder(tmp_path, passing=(1, 1.5), failing=1.75)
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "missing, while 1.5 GHz was run" in error


def test_missing_run_waveform_fails(tmp_path, capsys):
    rx_folder(tmp_path, passing=(), failing=None)
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "rx_run_1000mhz.txt: missing" in error


def test_garbled_run_waveform_fails(tmp_path, capsys):
    rx_folder(tmp_path)
    path = tmp_path / "rx_run_1250mhz.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10] + " 7"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_script(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "rx_run_1250mhz.txt" in error


def test_deck_and_script_share_the_run_plan():
    deck = (ROOT / "benches" / "rx.sp").read_text()
    rates = re.search(r"^compose rates values (.*)$", deck, re.M).group(1).split()
    assert tuple(float(rate) for rate in rates) == rx.RATES
    assert re.search(rf"^let settle = {rx.SETTLE}$", deck, re.M)
    assert re.search(rf"^let window = {rx.WINDOW}$", deck, re.M)
    assert "let stop = 100p + (settle + window + 2) * period" in deck
    assert "Vsd VSSD 0 PWL(0 0 3.6n 0 3.7n {vdd} 23.6n {vdd} 23.7n 0)" in deck
    assert "tran 10p 44n 0 10p" in deck
