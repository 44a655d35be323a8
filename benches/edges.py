# Edge figures of the flip-flop and divider benches

import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

from waves import WaveError, crossings, read_columns as read_waves, value_at

# Run plan, the same as in benches/div2.sp and benches/dff.sp
FIRST_EDGE = 100e-12
RATES = (1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7, 8)
CHAIN_RATE = 3
SETTLE = 6
ALONE_WINDOW = 8
CHAIN_WINDOW = 16
HOLD_STOP = {"dff": 16e-9, "div2": 14.5e-9}
CLOCK_RATES = tuple(1 + 0.25 * k for k in range(25))
CLOCK_SETTLE = 4
CLOCK_WINDOW = 4
IDLE_SETTLE = 4e-9
IDLE_STOP = 12e-9

# Judging
# A stop is a clock level held 4 ns. A divider must toggle within 0.5 ns of the stopping edge, and the
# stored difference is read 50 ps before the clock crosses again, while the pins have barely moved. An
# idle output that spans less than 10 mV does not move.
STOPPED = 4e-9
TOGGLE_ALLOWANCE = 0.5e-9
READ_BEFORE = 50e-12
STILL = 0.01


def require_until(path, times, stop):
    if times[-1] < stop * (1 - 1e-6):
        raise WaveError(f"{path}: ends at {times[-1] * 1e9:.4g} ns, before the run's end at {stop * 1e9:.4g} ns (truncated)")


# Edges

def rising(edges):
    return [time for time, up in edges if up]


def edges_after(times, values, since):
    """Output edges after a time, counted as the deck counts them: changes of the sign between samples."""
    return sum(1 for at in range(1, len(times)) if times[at] > since and (values[at] > 0) != (values[at - 1] > 0))


def edges_within(times, values, start, end):
    """Output edges in [start, end), each placed between its two samples as the deck places it."""
    return len(crossings(times, values, start, end))


def nearest(inputs, target):
    """The index of the input edge nearest to a time."""
    index = bisect_left(inputs, target)
    return min((k for k in (index - 1, index) if 0 <= k < len(inputs)), key=lambda k: abs(inputs[k] - target))


# Edge following

def judge(inputs, outputs, period, latency, step, settle, window):
    """None when the output follows the input, else the reason.

    inputs are the active input edges; outputs are (time, rising). The judged output edges are those
    within a window of input periods starting settle periods in, shifted by the latency. Each must lie
    within a quarter period of latency after the active input edge nearest to it less the latency, the
    edges must alternate, and consecutive ones must be exactly step active input edges apart."""
    if len(inputs) <= settle + window:
        return f"{len(inputs)} active input edges where more than {settle + window} belong"
    start = inputs[settle] + latency - period / 2
    end = inputs[settle + window] + latency - period / 2
    judged = [(time, up) for time, up in outputs if start <= time < end]
    expected = window // step
    if len(judged) != expected:
        return f"{len(judged)} output edges where {expected} belong"

    # assign causes and check each lag
    causes = []
    for time, _ in judged:
        cause = nearest(inputs, time - latency)
        error = time - latency - inputs[cause]
        if abs(error) > period / 4:
            return (f"the edge at {time * 1e9:.4f} ns lags {(time - inputs[cause]) * 1e12:.1f} ps, "
                    f"not {latency * 1e12:.1f} ps within a quarter period ({period / 4 * 1e12:.1f} ps)")
        causes.append(cause)

    # check direction and spacing
    for (first, first_up), (second, second_up), cause, next_cause in zip(judged, judged[1:], causes, causes[1:]):
        if first_up == second_up:
            return f"two {'rising' if first_up else 'falling'} edges in a row at {first * 1e9:.4f} and {second * 1e9:.4f} ns"
        if next_cause - cause != step:
            return f"the edges at {first * 1e9:.4f} and {second * 1e9:.4f} ns are {next_cause - cause} input edges apart, not {step}"
    return None


def follows_data(times, data, inputs, outputs, period, latency, settle, window):
    """None when each judged output edge goes the way of the data at the active input edge that caused it,
    else the reason; the edges and their causes are those of judge."""
    start = inputs[settle] + latency - period / 2
    end = inputs[settle + window] + latency - period / 2
    for time, up in outputs:
        if start <= time < end:
            cause = inputs[nearest(inputs, time - latency)]
            level = value_at(times, data, cause)
            if (level > 0) != up:
                return (f"the output {'rises' if up else 'falls'} at {time * 1e9:.4f} ns, while D was "
                        f"{level * 1e3:+.0f} mV at the clock edge at {cause * 1e9:.4f} ns")
    return None


def reference_latency(inputs, outputs, period, step, settle, window):
    """(latency, None) from the lowest rate, where each output edge is taken to follow the latest active
    input edge before it, or (None, reason)."""
    if len(inputs) <= settle + window:
        return None, f"{len(inputs)} active input edges where more than {settle + window} belong"
    lags = []
    for time, _ in outputs:
        cause = bisect_right(inputs, time) - 1
        if settle <= cause < settle + window:
            lags.append(time - inputs[cause])
    if len(lags) != window // step:
        return None, f"{len(lags)} output edges where {window // step} belong"
    latency = sum(lags) / len(lags)
    if latency >= period / 2:
        return None, f"mean lag {latency * 1e12:.1f} ps is not under half an input period ({period / 2 * 1e12:.1f} ps)"
    reason = judge(inputs, outputs, period, latency, step, settle, window)
    if reason:
        return None, reason
    return latency, None


def highest_rate(results):
    """The highest rate that divides together with every lower rate, or None."""
    best = None
    for rate in sorted(results):
        if not results[rate]:
            break
        best = rate
    return best


# Stopped clock and idle clock

def stop_times(times, clock):
    """The active edge that stops the clock high, the edge that turns it low and the edge that restarts it."""
    edges = crossings(times, clock)
    for (first, first_up), (second, _), (third, _) in zip(edges, edges[1:], edges[2:]):
        if first_up and second - first >= STOPPED and third - second >= STOPPED:
            return first, second, third
    return None


def hold(times, clock, output, toggles):
    """(master, slave, None): the stored difference at the end of the clock's high and low stops, signed so
    that the expected state is positive, or (None, None, reason) when the output moves inside a stop.
    The expected state is the output's before the stopping edge, inverted when the cell toggles."""
    found = stop_times(times, clock)
    if not found:
        raise WaveError("no stop of the clock: an active edge held 4 ns high and then 4 ns low")
    stop, low, restart = found

    # expected state
    before = value_at(times, output, stop)
    if before == 0:
        return None, None, f"the output is at zero on the stopping edge at {stop * 1e9:.4f} ns"
    sign = (1 if before > 0 else -1) * (-1 if toggles else 1)

    # edges inside the stops
    edges = [time for time, _ in crossings(times, output) if stop < time <= restart]
    early = [time for time in edges if time <= stop + TOGGLE_ALLOWANCE]
    late = [time for time in edges if time > stop + TOGGLE_ALLOWANCE]
    if len(early) != toggles:
        return None, None, (f"{len(early)} output edges within {TOGGLE_ALLOWANCE * 1e9:g} ns of the stopping edge "
                            f"at {stop * 1e9:.4f} ns, where {toggles} belong")
    if late:
        return None, None, f"an output edge at {late[0] * 1e9:.4f} ns while the clock is stopped"

    master = sign * value_at(times, output, low - READ_BEFORE)
    slave = sign * value_at(times, output, restart - READ_BEFORE)
    return master, slave, None


def self_oscillation(times, output, since):
    """(rate in GHz, note) of a free-running output after a time, (0, note) for an output that does not
    move, or (None, reason)."""
    edges = [time for time, _ in crossings(times, output) if time > since]
    spread = max(value for time, value in zip(times, output) if time >= since) - \
        min(value for time, value in zip(times, output) if time >= since)
    if len(edges) >= 3:
        rate = (len(edges) - 1) / (2 * (edges[-1] - edges[0])) / 1e9
        return rate, f"{len(edges)} output edges from {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns"
    if not edges and spread < STILL:
        return 0.0, f"the output does not move: it spans {spread * 1e3:.2f} mV"
    return None, f"{len(edges)} output edges and a span of {spread * 1e3:.1f} mV give no rate"


# Benches

def hold_figures(folder, bench, toggles, lines):
    """hold_master_mv and hold_slave_mv, the lesser of the two clock levels."""
    results = {}
    for case in ("buffer", "swing030"):
        path = folder / f"{bench}_hold_{case}.txt"
        waves = read_waves(path, ["clock", "output"])
        require_until(path, waves["time"], HOLD_STOP[bench])
        try:
            results[case] = hold(waves["time"], waves["clock"], waves["output"], toggles)
        except WaveError as error:
            raise WaveError(f"{path}: {error}") from None
    for case, (master, slave, reason) in results.items():
        if reason:
            lines.append(f"{bench}: clock {case}: {reason}, so no hold figure is printed")
        else:
            lines.append(f"{bench}: clock {case}: master holds {master * 1e3:.1f} mV, slave {slave * 1e3:.1f} mV")
    if all(reason is None for _, _, reason in results.values()):
        lines.append(f"hold_master_mv = {1e3 * min(master for master, _, _ in results.values()):.2f}")
        lines.append(f"hold_slave_mv = {1e3 * min(slave for _, slave, _ in results.values()):.2f}")


def mhz(rate):
    return f"{round(rate * 1000)}"


def search_runs(folder, name, rates, columns, settle, window, keeps_going):
    """({rate: waves}, the rate after which the deck stopped or None) of a deck's rate search.

    name(rate) is a run's file name. Each run covers its judged window, one more period and half the lowest
    rate's period. A missing rate must follow the rate at which the deck stopped, which keeps_going(rate,
    waves), the deck's own rule, gives as (False, note)."""
    waves = {}
    for rate in rates:
        path = folder / name(rate)
        if not path.exists():
            break
        waves[rate] = read_waves(path, columns)
        require_until(path, waves[rate]["time"],
                      FIRST_EDGE + (settle + window + 1) / (rate * 1e9) + 0.5 / (rates[0] * 1e9))
    if not waves:
        raise WaveError(f"{folder / name(rates[0])}: missing")
    if len(waves) == len(rates):
        return waves, None
    missing = folder / name(rates[len(waves)])
    later = [rate for rate in rates[len(waves):] if (folder / name(rate)).exists()]
    if later:
        raise WaveError(f"{missing}: missing, while {later[0]} GHz was run")
    top = rates[len(waves) - 1]
    going, note = keeps_going(top, waves[top])
    if going:
        raise WaveError(f"{missing}: missing, while {top} GHz gave {note}")
    return waves, top


def alone_results(folder, lines):
    """{rate: divides} of the divider alone, from the waveforms that the deck wrote."""
    def keeps_going(rate, wave):
        count = edges_after(wave["time"], wave["output"], FIRST_EDGE + (SETTLE - 0.5) / (rate * 1e9))
        return count >= ALONE_WINDOW, f"{count} output edges after settling"

    waves, stopped = search_runs(folder, lambda rate: f"div2_alone_{mhz(rate)}mhz.txt", RATES, ["clock", "output"],
                                 SETTLE, ALONE_WINDOW, keeps_going)
    present = list(waves)

    # reference latency at the lowest rate
    lowest = waves[RATES[0]]
    period = 1 / (RATES[0] * 1e9)
    latency, reason = reference_latency(rising(crossings(lowest["time"], lowest["clock"])),
                                        crossings(lowest["time"], lowest["output"]), period, 1, SETTLE, ALONE_WINDOW)
    if reason:
        lines.append(f"div2: divider alone at {RATES[0]} GHz gives no reference latency: {reason}")
        return {rate: False for rate in present}
    lines.append(f"div2: divider alone, reference latency {latency * 1e12:.1f} ps at {RATES[0]} GHz")

    results = {}
    for rate in present:
        wave = waves[rate]
        reason = judge(rising(crossings(wave["time"], wave["clock"])), crossings(wave["time"], wave["output"]),
                       1 / (rate * 1e9), latency, 1, SETTLE, ALONE_WINDOW)
        results[rate] = reason is None
        lines.append(f"div2: divider alone at {rate} GHz " + (f"does not divide: {reason}" if reason else "divides"))
    if stopped and results[stopped]:
        raise WaveError(f"{folder / f'div2_alone_{mhz(stopped)}mhz.txt'}: divides, yet the deck ran no higher rate")
    return results


def chain_divides(folder, lines):
    """True or False for the chain at 3 GHz from every start, or None when the lowest rate gives no reference."""
    names = ["clock", "output", "last"]
    runs = [(RATES[0], "00")] + [(CHAIN_RATE, case) for case in ("00", "01", "10", "11")]
    waves = {}
    for rate, case in runs:
        path = folder / f"div2_chain_{mhz(rate)}mhz_{case}.txt"
        period = 1 / (rate * 1e9)
        waves[rate, case] = read_waves(path, names)
        require_until(path, waves[rate, case]["time"], FIRST_EDGE + (SETTLE + CHAIN_WINDOW + 1) * period + 0.5 / (RATES[0] * 1e9))

    # reference latency of the last output
    wave = waves[RATES[0], "00"]
    latency, reason = reference_latency(rising(crossings(wave["time"], wave["clock"])), crossings(wave["time"], wave["last"]),
                                        1 / (RATES[0] * 1e9), 2, SETTLE, CHAIN_WINDOW)
    if reason:
        lines.append(f"div2: chain at {RATES[0]} GHz gives no reference latency: {reason}")
        return None
    lines.append(f"div2: chain, reference latency {latency * 1e12:.1f} ps at {RATES[0]} GHz")

    divides = True
    for case in ("00", "01", "10", "11"):
        wave = waves[CHAIN_RATE, case]
        reason = judge(rising(crossings(wave["time"], wave["clock"])), crossings(wave["time"], wave["last"]),
                       1 / (CHAIN_RATE * 1e9), latency, 2, SETTLE, CHAIN_WINDOW)
        lines.append(f"div2: chain at {CHAIN_RATE} GHz from start states {case[0]} and {case[1]} "
                     + (f"does not divide by four: {reason}" if reason else "divides by four"))
        divides = divides and reason is None
    return divides


def div2_figures(folder):
    lines = []
    results = alone_results(folder, lines)
    divides = chain_divides(folder, lines)
    hold_figures(folder, "div2", 1, lines)

    path = folder / "div2_idle.txt"
    idle = read_waves(path, ["clock", "output"])
    require_until(path, idle["time"], IDLE_STOP)
    rate, note = self_oscillation(idle["time"], idle["output"], IDLE_SETTLE)

    best = highest_rate(results)
    if best is None:
        lines.append("div2: no rate divides, so max_toggle_ghz is not printed")
    else:
        lines.append(f"max_toggle_ghz = {best:g}")
    if divides is None:
        lines.append("div2: the chain has no reference, so divides is not printed")
    else:
        lines.append(f"divides = {int(divides)}")
    lines.append(f"div2: idle clock: {note}")
    if rate is not None:
        lines.append(f"self_osc_ghz = {rate:.4f}")
    return lines


def clock_results(folder, lines):
    """{rate: Q follows D} of the flip-flop's clock search, from the waveforms that the deck wrote."""
    def counted(rate, wave):
        start = FIRST_EDGE + CLOCK_SETTLE / (rate * 1e9)
        count = edges_within(wave["time"], wave["output"], start, start + CLOCK_WINDOW / (rate * 1e9))
        return count == CLOCK_WINDOW, f"{count} output edges in the {CLOCK_WINDOW} periods after settling"

    waves, _ = search_runs(folder, lambda rate: f"dff_clock_{mhz(rate)}mhz.txt", CLOCK_RATES,
                           ["clock", "data", "output"], CLOCK_SETTLE, CLOCK_WINDOW, counted)

    # reference latency at the lowest rate
    lowest = waves[CLOCK_RATES[0]]
    latency, reason = reference_latency(rising(crossings(lowest["time"], lowest["clock"])),
                                        crossings(lowest["time"], lowest["output"]), 1 / (CLOCK_RATES[0] * 1e9), 1,
                                        CLOCK_SETTLE, CLOCK_WINDOW)
    if reason:
        lines.append(f"dff: clock at {CLOCK_RATES[0]:g} GHz gives no reference latency: {reason}")
        return {rate: False for rate in waves}
    lines.append(f"dff: reference latency {latency * 1e12:.1f} ps at {CLOCK_RATES[0]:g} GHz")

    # the deck's count, the edges' timing and the data they carry
    results = {}
    for rate, wave in waves.items():
        period = 1 / (rate * 1e9)
        inputs = rising(crossings(wave["time"], wave["clock"]))
        outputs = crossings(wave["time"], wave["output"])
        counts, note = counted(rate, wave)
        reason = None if counts else f"{note} where {CLOCK_WINDOW} belong"
        reason = reason or judge(inputs, outputs, period, latency, 1, CLOCK_SETTLE, CLOCK_WINDOW)
        reason = reason or follows_data(wave["time"], wave["data"], inputs, outputs, period, latency,
                                        CLOCK_SETTLE, CLOCK_WINDOW)
        results[rate] = reason is None
        lines.append(f"dff: clock at {rate:g} GHz: " + (f"Q does not follow D: {reason}" if reason else "Q follows D"))
    return results


def dff_figures(folder):
    lines = []
    hold_figures(folder, "dff", 0, lines)
    results = clock_results(folder, lines)
    best = highest_rate(results)
    if best is None:
        lines.append("dff: the lowest listed clock rate fails, so max_clock_ghz is not printed")
        return lines
    if best == CLOCK_RATES[-1]:
        lines.append(f"dff: every listed clock rate passes up to the top of the list, {best:g} GHz, which is printed")
    lines.append(f"max_clock_ghz = {best:g}")
    return lines


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in ("dff", "div2"):
        print("usage: python3 benches/edges.py dff|div2 [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("edges.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"edges.py: reading the {arguments[0]} waveforms in {folder}")
    try:
        lines = (dff_figures if arguments[0] == "dff" else div2_figures)(Path(folder))
    except WaveError as error:
        print(f"edges.py: {error}; no figure is printed", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
