# Kit divider bench logic

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "kit_div2.sp"
VDD = 1.2
PERIOD = 1e-9
EDGE = 20e-12

# A divider stand-in: Q toggles on every input period below the rate highest and away from the rate gap, and the
# supply current grows with the rate, so that power can only come from one run
STAND_IN = """* kit_div2 stand-in
.param freq=1e9 vdd=1.2 highest=3.5e9 gap=100e9
Vff VDDFF 0 {vdd}
Rff VDDFF 0 {24k * 1e9 / freq}
BQ Q 0 V = {vdd * (0.5 + 0.5 * tanh((highest - freq) / 1e6)) * (0.5 + 0.5 * tanh((abs(freq - gap) - 1e8) / 1e6))}
+ * (0.5 + 0.5 * tanh(20 * sin(3.14159265358979 * (time - 100p) * {freq})))
"""


def control():
    text = DECK.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"{DECK} has no .control section"
    return match.group()


def run(tmp_path, circuit, section):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "check.sp"
    deck.write_text(circuit + section + "\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert not re.search(r"^\s*(Error|ERROR)\b", result.stdout, re.M), result.stdout[-2000:]
    for line in result.stdout.splitlines():
        if line.startswith("kit_div2:"):
            print(line)
    return {name: float(value) for name, value in re.findall(r"^(max_toggle_ghz|power_uw) = (\S+)$", result.stdout, re.M)}


# Search over the rates

@pytest.mark.parametrize("highest, gap, expected", [
    (3.5e9, 100e9, 3.0),
    (9e9, 100e9, 8.0),
    (9e9, 2.5e9, 2.0),
], ids=["fails at 4 GHz", "divides at every rate", "fails at 2.5 GHz only"])
def test_search_stops_at_the_first_rate_that_fails(tmp_path, highest, gap, expected):
    circuit = STAND_IN.replace("highest=3.5e9", f"highest={highest:g}").replace("gap=100e9", f"gap={gap:g}")
    figures = run(tmp_path, circuit, control())
    assert figures["max_toggle_ghz"] == expected
    # 1.2 V over 24 kOhm at 1 GHz
    assert figures["power_uw"] == pytest.approx(60.0, rel=1e-3)


def test_no_figure_when_the_first_rate_fails(tmp_path):
    figures = run(tmp_path, STAND_IN.replace("highest=3.5e9", "highest=0.5e9"), control())
    assert figures == {}


# Division check on synthetic waveforms at 1 GHz

def waveform(toggles, high=None, low=None, extra=()):
    """PWL points of a Q that toggles at the given times (s), starting low, with 20 ps edges.

    high and low give the level (share of VDD) of the phase after a given toggle."""
    high, low = high or {}, low or {}
    points, level = [(0.0, 0.0)], 0.0
    for at, time in enumerate(toggles):
        rising = at % 2 == 0
        share = high.get(at, 1.0) if rising else low.get(at, 0.0)
        points += [(time - EDGE / 2, level), (time + EDGE / 2, share * VDD)]
        level = share * VDD
    points += list(extra)
    points.sort()
    return " ".join(f"{time:.5e} {volts:.5f}" for time, volts in points)


def synthetic(tmp_path, toggles, **levels):
    circuit = "\n".join([
        "* kit_div2 check on a synthetic Q",
        f"Vff VDDFF 0 {VDD}",
        f"Vq Q 0 PWL({waveform(toggles, **levels)})",
        "Rq Q 0 1meg",
        "",
    ])
    section = re.sub(r"compose rates values [\d. ]+", "compose rates values 1 1", control())
    section = re.sub(r"^\s*(alterparam|reset)\b.*$", "", section, flags=re.M)
    return run(tmp_path, circuit, section)


def regular(count=18, first=0.6e-9, period=PERIOD):
    return [first + k * period for k in range(count)]


def test_regular_division_passes(tmp_path):
    assert synthetic(tmp_path, regular()) == {"max_toggle_ghz": 1.0, "power_uw": pytest.approx(0.0, abs=1e-3)}


# The first toggle after the check starts is at 6.6 ns; a phase step at 9.6 ns changes two output periods
@pytest.mark.parametrize("shift, divides", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)],
                         ids=["0.09 later", "0.11 later", "0.09 earlier", "0.11 earlier"])
def test_output_period_within_a_tenth_of_an_input_period(tmp_path, shift, divides):
    toggles = [time + (shift * PERIOD if k >= 9 else 0) for k, time in enumerate(regular())]
    assert ("max_toggle_ghz" in synthetic(tmp_path, toggles)) == divides


@pytest.mark.parametrize("levels, divides", [
    ({"high": {8: 0.91}}, True), ({"high": {8: 0.89}}, False),
    ({"low": {9: 0.09}}, True), ({"low": {9: 0.11}}, False),
], ids=["high 0.91", "high 0.89", "low 0.09", "low 0.11"])
def test_swing_within_a_tenth_of_the_rails(tmp_path, levels, divides):
    assert ("max_toggle_ghz" in synthetic(tmp_path, regular(), **levels)) == divides


@pytest.mark.parametrize("toggles", [
    regular(count=11),
    regular(count=9, period=2 * PERIOD),
    [],
], ids=["stops toggling", "divides by four", "never toggles"])
def test_missing_toggles_fail(tmp_path, toggles):
    assert synthetic(tmp_path, toggles) == {}


def test_runt_inside_a_high_phase_fails(tmp_path):
    # Q dips through half the supply for 40 ps at 9 ns, inside the high phase from 8.6 to 9.6 ns
    runt = [(8.98e-9, VDD), (8.99e-9, 0.3 * VDD), (9.03e-9, 0.3 * VDD), (9.04e-9, VDD)]
    assert synthetic(tmp_path, regular(), extra=runt) == {}
