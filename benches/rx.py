# Figures of the receiver bench

import os
import sys
from pathlib import Path

from waves import WaveError, crossings, read_columns, value_at

# Run plan, the same as in benches/rx.sp
FIRST_EDGE = 100e-12
RATES = tuple(1 + 0.25 * k for k in range(29))
SETTLE = 6
WINDOW = 8
STOP = 3.6e-9
LEVEL = 20e-9
IDLE_END = 44e-9
PHASES = {1: "high", 0: "low"}

# Judging
# Every input edge of the judged window needs one output edge in its direction, lagging the reference delay of the
# lowest rate within a quarter period, and every period of the window a 300 mV swing on Y and on YN. Idle edges
# count from 2 ns after the stop. The idle levels must be those that the deck means to set.
SWING_FLOOR = 0.300
IDLE_ALLOWANCE = 2e-9
AT_VDD = 0.010
COMMON_MODE = (0.150, 0.230)
RUN_COLUMNS = ["input", "output", "v(y)", "v(yn)", "supply"]
IDLE_COLUMNS = ["input", "output", "common"]


def require_until(path, times, stop):
    if times[-1] < stop * (1 - 1e-6):
        raise WaveError(f"{path}: ends at {times[-1] * 1e9:.4g} ns, before the run's end at {stop * 1e9:.4g} ns (truncated)")


def mhz(rate):
    return f"{round(rate * 1000)}"


def run_stop(rate):
    return FIRST_EDGE + (SETTLE + WINDOW + 2) / (rate * 1e9)


# Running clock

def judged_edges(times, input_wave, rate):
    """The input edges of the judged window and the one after it, as (time, rising)."""
    period = 1 / (rate * 1e9)
    edges = crossings(times, input_wave, FIRST_EDGE + SETTLE * period)
    if len(edges) < 2 * WINDOW + 1:
        raise WaveError(f"{len(edges)} input edges after settling at {rate:g} GHz, where {2 * WINDOW + 1} belong")
    return edges[:2 * WINDOW + 1]


def delays(times, input_wave, output, rate):
    """The lag of each judged input edge's first output edge in its direction within half a period, or None
    for an edge that has none."""
    period = 1 / (rate * 1e9)
    found = []
    for time, rising in judged_edges(times, input_wave, rate)[:-1]:
        after = [at for at, up in crossings(times, output, time, time + period / 2) if up == rising]
        found.append((rising, after[0] - time if after else None))
    return found


def window_swing(times, values, start, end):
    inside = [value for time, value in zip(times, values) if start <= time < end]
    if len(inside) < 2:
        raise WaveError(f"{len(inside)} samples from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    return max(inside) - min(inside)


def judge_rate(wave, rate, reference):
    """None when every judged input edge gives its output edge at a full swing, else the reason."""
    times, period = wave["time"], 1 / (rate * 1e9)
    inputs = judged_edges(times, wave["input"], rate)
    start, end = inputs[0][0] + reference - period / 4, inputs[-1][0] + reference - period / 4
    outputs = crossings(times, wave["output"], start, end)
    if len(outputs) != 2 * WINDOW:
        return f"{len(outputs)} output edges where {2 * WINDOW} belong"
    for (time, rising), (at, up) in zip(inputs, outputs):
        if up != rising:
            return f"the output edge at {at * 1e9:.4f} ns goes the wrong way"
        if abs(at - time - reference) > period / 4:
            return (f"the output edge at {at * 1e9:.4f} ns lags {(at - time) * 1e12:.1f} ps, not {reference * 1e12:.1f} ps "
                    f"within a quarter period ({period / 4 * 1e12:.1f} ps)")
    for k in range(WINDOW):
        first, last = inputs[2 * k][0] + reference, inputs[2 * k + 2][0] + reference
        for name in ("v(y)", "v(yn)"):
            swing = window_swing(times, wave[name], first, last)
            if swing < SWING_FLOOR:
                return f"{name[2:-1].upper()} swings {swing * 1e3:.1f} mV in the period from {first * 1e9:.4f} ns"
    return None


def running_figures(folder, lines):
    """delay_ps, swing_mv and idd_ua at the lowest rate, and max_toggle_ghz, from the waveforms of the rates that
    the deck ran."""
    present, waves = [], {}
    for rate in RATES:
        path = folder / f"rx_run_{mhz(rate)}mhz.txt"
        if not path.exists():
            break
        waves[rate] = read_columns(path, RUN_COLUMNS)
        require_until(path, waves[rate]["time"], run_stop(rate))
        present.append(rate)
    if not present:
        raise WaveError(f"{folder / f'rx_run_{mhz(RATES[0])}mhz.txt'}: missing")
    if len(present) < len(RATES):
        later = [rate for rate in RATES[len(present):] if (folder / f"rx_run_{mhz(rate)}mhz.txt").exists()]
        if later:
            raise WaveError(f"{folder / f'rx_run_{mhz(RATES[len(present)])}mhz.txt'}: missing, while {later[0]:g} GHz was run")

    # delay, swing and supply current at the lowest rate
    figures = {}
    lowest, rate = waves[RATES[0]], RATES[0]
    times = lowest["time"]
    lags = delays(times, lowest["input"], lowest["output"], rate)
    missing = [k for k, (_, lag) in enumerate(lags) if lag is None]
    inputs = judged_edges(times, lowest["input"], rate)
    start, end = inputs[0][0], inputs[-1][0]
    if missing:
        lines.append(f"rx: input edge {missing[0] + 1} of the window at {rate:g} GHz has no output edge within half a period, "
                     "so neither delay_ps nor max_toggle_ghz is printed")
        reference = None
    else:
        rise = max(lag for up, lag in lags if up)
        fall = max(lag for up, lag in lags if not up)
        reference = max(rise, fall)
        lines.append(f"rx: delay at {rate:g} GHz {rise * 1e12:.2f} ps rising, {fall * 1e12:.2f} ps falling")
        figures["delay_ps"] = reference * 1e12
    swings = {name: window_swing(times, lowest[name], start, end) for name in ("v(y)", "v(yn)")}
    figures["swing_mv"] = 1e3 * min(swings.values())
    supply = [(time, current) for time, current in zip(times, lowest["supply"]) if start <= time <= end]
    charge = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(supply, supply[1:]))
    figures["idd_ua"] = 1e6 * charge / (supply[-1][0] - supply[0][0])

    # highest rate that passes together with every lower one
    if reference is not None:
        best = None
        for rate in present:
            reason = judge_rate(waves[rate], rate, reference)
            lines.append(f"rx: {rate:g} GHz " + (f"fails: {reason}" if reason else "gives full output edges"))
            if reason:
                break
            best = rate
        else:
            if len(present) < len(RATES):
                raise WaveError(f"{folder / f'rx_run_{mhz(present[-1])}mhz.txt'}: passes, yet the deck ran no higher rate")
        if best is None:
            lines.append(f"rx: the lowest rate, {RATES[0]:g} GHz, fails, so max_toggle_ghz is not printed")
        else:
            figures["max_toggle_ghz"] = best
    return figures


# Idle cases

def idle_edges(times, output, stop=STOP):
    """Output edges from the allowance after the stop to the end of the run."""
    return len(crossings(times, output, stop + IDLE_ALLOWANCE))


def idle_case(path, phase):
    """(held difference with the inputs at VDD, at the common mode, common-mode drop, edges) of one idle case."""
    wave = read_columns(path, IDLE_COLUMNS)
    times = wave["time"]
    require_until(path, times, IDLE_END)

    # check that the clock stopped in its phase and that the inputs reached their levels
    edges = crossings(times, wave["input"], FIRST_EDGE, STOP)
    if not edges or edges[-1][1] != bool(phase):
        raise WaveError(f"{path}: the input clock does not stop {PHASES[phase]} before {STOP * 1e9:g} ns")
    at_vdd = -value_at(times, wave["common"], STOP + LEVEL)
    common = -value_at(times, wave["common"], STOP + 2 * LEVEL)
    if abs(at_vdd) > AT_VDD:
        raise WaveError(f"{path}: the inputs sit {at_vdd * 1e3:.1f} mV below VDD, not at VDD, {LEVEL * 1e9:g} ns after the stop")
    if not COMMON_MODE[0] <= common <= COMMON_MODE[1]:
        raise WaveError(f"{path}: the inputs sit {common * 1e3:.1f} mV below VDD, outside the common mode "
                        f"({COMMON_MODE[0] * 1e3:g} to {COMMON_MODE[1] * 1e3:g} mV below VDD)")
    held = (value_at(times, wave["output"], STOP + LEVEL), value_at(times, wave["output"], STOP + 2 * LEVEL))
    return held[0], held[1], common, idle_edges(times, wave["output"])


def idle_figures(folder, lines):
    """hold_mv, the least held difference of both cases and levels with Y above YN positive, and idle_edges."""
    holds, count = [], 0
    for phase, name in PHASES.items():
        path = folder / f"rx_idle_{phase}.txt"
        at_vdd, at_common, common, edges = idle_case(path, phase)
        lines.append(f"rx: clock stopped {name}: {at_vdd * 1e3:.1f} mV held with the inputs at VDD, {at_common * 1e3:.1f} mV "
                     f"at the common mode ({common * 1e3:.1f} mV below VDD), {edges} output edges from "
                     f"{(STOP + IDLE_ALLOWANCE) * 1e9:g} ns")
        holds += [at_vdd, at_common]
        count += edges
    return {"hold_mv": 1e3 * min(holds), "idle_edges": count}


ORDER = ("swing_mv", "delay_ps", "max_toggle_ghz", "idd_ua", "hold_mv", "idle_edges")


def figures(folder):
    """Every figure and its note lines; a missing, garbled or cut-off waveform raises WaveError."""
    lines = []
    found = running_figures(folder, lines)
    found.update(idle_figures(folder, lines))
    return found, lines


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 benches/rx.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rx.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"rx.py: reading the rx waveforms in {folder}")
    try:
        found, lines = figures(Path(folder))
    except WaveError as error:
        print(f"rx.py: {error}; no figure is printed", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name in ORDER:
        if name in found:
            value = found[name]
            print(f"{name} = {value:g}" if name in ("max_toggle_ghz", "idle_edges") else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
