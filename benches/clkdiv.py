# Clock-divider macro benches

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import rx
from edges import highest_rate, judge, nearest, reference_latency, rising
from waves import WaveError, crossings, read_columns

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from upclat.rates import RateError, stated  # noqa: E402

# Run plan
# Both start states run at 1 GHz, the stated rate and 0.25 GHz above it, and a sine of the same swing at the
# stated rate alone. Each run settles four input periods and is judged over three output periods, and runs on
# for one more period and half a period at 1 GHz, the longest latency that the judge accepts. The idle cases
# follow the receiver bench's plan, which benches/rx.py checks, from both start states: whether the flip-flop's
# D opposes its stored state at the stop depends on the dividers' states.
LOWEST_GHZ = 1.0
ABOVE_GHZ = 0.25
FIRST_EDGE = 100e-12
EDGE = 30e-12
SETTLE = 4
OUTPUT_PERIODS = 3
LATENCY_ALLOWANCE = 0.5e-9
STEPS_PER_PERIOD = 50
SWING = 0.37
COMMON_DROP = 0.18
IDLE_STEP = 20e-12
IDLE_CLOCK_EDGES = 7
LEAVES = ("upclat_buf_1", "upclat_bias_1")

RUN_COLUMNS = ["clock", "output", "v(out)", "v(outn)", "supply"]
LOG_ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open|Undefined parameter|IC on non-existent node|"
                        r"could not find a valid modelname|Too (few|many) parameters")


class BenchError(Exception):
    pass


def dividers_of(bench):
    match = re.fullmatch(r"clkdiv(2|4|8)", bench)
    if not match:
        raise BenchError(f"no macro bench {bench!r}: the benches are clkdiv2, clkdiv4 and clkdiv8")
    return {"2": 1, "4": 2, "8": 3}[match[1]]


def mhz(rate):
    return f"{round(rate * 1000)}"


def rate_list(stated_ghz):
    if stated_ghz <= LOWEST_GHZ:
        raise BenchError(f"the stated rate {stated_ghz:g} GHz is not above {LOWEST_GHZ:g} GHz")
    return (LOWEST_GHZ, stated_ghz, round(stated_ghz + ABOVE_GHZ, 2))


def window(dividers):
    """Input periods judged: three output periods."""
    return OUTPUT_PERIODS * 2 ** dividers


def step(dividers):
    """Input periods between successive output edges."""
    return 2 ** (dividers - 1)


def run_stop(rate, dividers):
    return FIRST_EDGE + (SETTLE + window(dividers) + 1) / (rate * 1e9) + LATENCY_ALLOWANCE


# Decks

def start_states(dividers, state):
    """.ic lines that put every divider and the flip-flop in one state with the input clock low.

    Divider 1's clock is low, so its master holds QN; divider k's clock is divider k - 1's Q, so its master holds Q
    when that is high and QN when it is low, which is high in both states. The flip-flop's master holds D, the
    last divider's QN, and its outputs (flop_p, flop_n in the extracted macro) drive OUT and OUTN through the output
    buffer."""
    high, low = "{vdd}", "{vdd-0.37}"

    def level(on):
        return high if on else low

    lines = []
    for index in range(1, dividers + 1):
        master = not state if index == 1 else True
        lines.append(f".ic v(xdut.q{index}_p)={level(state)} v(xdut.q{index}_n)={level(not state)} "
                     f"v(xdut.xdivider{index}_mq)={level(master)} v(xdut.xdivider{index}_mqn)={level(not master)}")
    lines.append(f".ic v(xdut.flop_p)={level(state)} v(xdut.flop_n)={level(not state)} v(out)={level(state)} "
                 f"v(outn)={level(not state)} v(xdut.xflop_mq)={level(not state)} v(xdut.xflop_mqn)={level(state)}")
    return lines


def pulse_clock(rate):
    period = 1 / (rate * 1e9)
    high = f"{period / 2 - EDGE:.6e}"
    return [f"Vck CK 0 PULSE({{vdd-{SWING}}} {{vdd}} {FIRST_EDGE:.6e} {EDGE:.6e} {EDGE:.6e} {high} {period:.6e})",
            f"Vckn CKN 0 PULSE({{vdd}} {{vdd-{SWING}}} {FIRST_EDGE:.6e} {EDGE:.6e} {EDGE:.6e} {high} {period:.6e})"]


def sine_clock(rate):
    # each pin starts at its own extreme, so the inputs are apart from time zero
    hz = f"{rate * 1e9:.6e}"
    return [f"Vck CK 0 SIN({{vdd-{SWING / 2}}} {SWING / 2} {hz} 0 0 -90)",
            f"Vckn CKN 0 SIN({{vdd-{SWING / 2}}} {SWING / 2} {hz} 0 0 90)"]


def idle_clock(phase):
    """A 1 GHz clock stopped high (phase 1) or low (0), both pins at VDD from rx.STOP and at the common mode
    rx.LEVEL later."""
    edges = [FIRST_EDGE + k * 0.5e-9 for k in range(IDLE_CLOCK_EDGES)][0 if phase else 1:]
    high = {"CK": False, "CKN": True}
    points = {pin: [(0.0, high[pin])] for pin in high}
    for time in edges:
        for pin in high:
            points[pin] += [(time, high[pin]), (time + EDGE, not high[pin])]
            high[pin] = not high[pin]
    levels = {True: "{vdd}", False: f"{{vdd-{SWING}}}"}
    lines = []
    for pin, source in (("CK", "Vck"), ("CKN", "Vckn")):
        text = [f"{time:.6e} {levels[level]}" for time, level in points[pin] + [(rx.STOP, high[pin]), (rx.STOP + EDGE, True),
                                                                                 (rx.STOP + rx.LEVEL, True)]]
        text.append(f"{rx.STOP + rx.LEVEL + EDGE:.6e} {{vdd-{COMMON_DROP}}}")
        lines.append(f"{source} {pin} 0 PWL({' '.join(text)})")
    return lines


def deck(title, macro, dividers, clock, state, stop, tmax, file, columns, header, netlist):
    lines = [f"* {title}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *(f'.include "{ROOT / "build" / "extracted" / leaf}.spice"' for leaf in LEAVES),
             "",
             "* supplies; the macro has its own, and the load buffers a bias mirror of their own",
             "Vdd VDD 0 {vdd}",
             "Vss VSS 0 0",
             "Vmacro VDDM 0 {vdd}",
             "Iref VDD IREF 50u",
             "Iload VDD IREFL 50u",
             "Xbias IREFL VBNL VDD VSS VDD VSS upclat_bias_1",
             "",
             "* input clock at the macro's pins",
             *clock,
             "",
             "* macro under test, each output loaded by two buffers",
             f"Xdut CK CKN OUT OUTN IREF VDDM VSS {macro}",
             "Xload1 OUT OUTN L1 L1N VBNL VDD VSS VDD VSS upclat_buf_1",
             "Xload2 OUT OUTN L2 L2N VBNL VDD VSS VDD VSS upclat_buf_1",
             "",
             "* start state",
             *start_states(dividers, state),
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {tmax:.6e} {stop:.6e} 0 {tmax:.6e}",
             "let clock = v(ck) - v(ckn)",
             "let input = v(ck) - v(ckn)",
             "let output = v(out) - v(outn)",
             "let supply = -i(vmacro)",
             "let common = (v(ck) + v(ckn)) / 2 - v(vdd)",
             f"wrdata {file} {' '.join(columns)}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def plan(bench, rates):
    """{run name: (title, clock lines, start state, stop, largest step, columns)} of a bench at its rates."""
    dividers = dividers_of(bench)
    runs = {}
    for rate in rates:
        for state in (0, 1):
            period = 1 / (rate * 1e9)
            runs[f"{bench}_run_{mhz(rate)}mhz_{state}"] = (f"{bench} at {rate:g} GHz from start state {state}", pulse_clock(rate), state,
                                                         run_stop(rate, dividers), period / STEPS_PER_PERIOD, RUN_COLUMNS)
    rate = rates[1]
    runs[f"{bench}_sine_{mhz(rate)}mhz"] = (f"{bench}, a sine at {rate:g} GHz", sine_clock(rate), 0, run_stop(rate, dividers),
                                            1 / (rate * 1e9) / STEPS_PER_PERIOD, RUN_COLUMNS)
    for phase, name in rx.PHASES.items():
        for state in (0, 1):
            runs[f"{bench}_idle_{phase}_{state}"] = (f"{bench}, clock stopped {name} from start state {state}, then idle",
                                                     idle_clock(phase), state, rx.IDLE_END, IDLE_STEP, rx.IDLE_COLUMNS)
    return runs


def simulate(folder, name):
    """None when ngspice ran the deck cleanly, else the reason."""
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        return f"{log}: {line[:160]}"
    if done.returncode:
        return f"{log}: ngspice exited with {done.returncode}"
    return None


def run_all(bench, folder, rates, jobs, header, netlist):
    macro = f"upclat_{bench}"
    dividers = dividers_of(bench)
    for leaf in LEAVES:
        path = ROOT / "build" / "extracted" / f"{leaf}.spice"
        if not path.is_file():
            raise BenchError(f"{path}: missing; make build/extracted/{leaf}.spice writes it")
    runs = plan(bench, rates)
    for name, (title, clock, state, stop, tmax, columns) in runs.items():
        (folder / f"{name}.sp").write_text(deck(title, macro, dividers, clock, state, stop, tmax, f"{name}.txt", columns,
                                                header, netlist))
    print(f"{bench}: {len(runs)} runs of {macro}, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(runs, pool.map(lambda name: simulate(folder, name), runs)))
    failed = [reason for reason in results.values() if reason]
    if failed:
        raise BenchError(f"{len(failed)} of {len(runs)} runs failed, first {failed[0]}")
    print(f"{bench}: every run ended cleanly", flush=True)


# Judging

def read_run(path, stop):
    wave = read_columns(path, RUN_COLUMNS)
    rx.require_until(path, wave["time"], stop)
    return wave


def window_edges(inputs, dividers):
    return inputs[SETTLE], inputs[SETTLE + window(dividers)]


def lags(inputs, outputs, period, latency, dividers):
    """Each judged output edge's lag behind the input edge that the judge takes as its cause."""
    start = inputs[SETTLE] + latency - period / 2
    end = inputs[SETTLE + window(dividers)] + latency - period / 2
    return [time - inputs[nearest(inputs, time - latency)] for time, _ in outputs if start <= time < end]


def level_figures(wave, inputs, dividers):
    """(swing in V, supply current in A) over the judged whole output periods."""
    start, end = window_edges(inputs, dividers)
    inside = [at for at, time in enumerate(wave["time"]) if start <= time <= end]
    if len(inside) < 2:
        raise WaveError(f"{len(inside)} samples in the judged window")
    swing = min(max(wave[name][at] for at in inside) - min(wave[name][at] for at in inside) for name in ("v(out)", "v(outn)"))
    times, supply = wave["time"], wave["supply"]
    charge = sum((times[b] - times[a]) * (supply[a] + supply[b]) / 2 for a, b in zip(inside, inside[1:]))
    return swing, charge / (times[inside[-1]] - times[inside[0]])


def figures(folder, bench, rates):
    """Every figure that the waveforms give, and the note lines. Unreadable waveforms raise WaveError."""
    dividers = dividers_of(bench)
    lowest, stated_ghz, _ = rates
    lines, found = [], {}

    waves = {}
    for rate in rates:
        for state in (0, 1):
            waves[rate, state] = read_run(folder / f"{bench}_run_{mhz(rate)}mhz_{state}.txt", run_stop(rate, dividers))
    sine = read_run(folder / f"{bench}_sine_{mhz(stated_ghz)}mhz.txt", run_stop(stated_ghz, dividers))

    # reference latency at the lowest rate from start state 0
    wave = waves[lowest, 0]
    latency, reason = reference_latency(rising(crossings(wave["time"], wave["clock"])), crossings(wave["time"], wave["output"]),
                                        1 / (lowest * 1e9), step(dividers), SETTLE, window(dividers))
    if reason:
        lines.append(f"{bench}: at {lowest:g} GHz from start state 0 the output follows no rising input edge: {reason}")
    else:
        lines.append(f"{bench}: reference latency {latency * 1e12:.1f} ps at {lowest:g} GHz")

    # every run against the reference
    verdicts = {}
    for (rate, state), wave in [*waves.items(), ((stated_ghz, "sine"), sine)]:
        if latency is None:
            verdicts[rate, state] = "no reference latency"
            continue
        verdicts[rate, state] = judge(rising(crossings(wave["time"], wave["clock"])), crossings(wave["time"], wave["output"]),
                                      1 / (rate * 1e9), latency, step(dividers), SETTLE, window(dividers))
        what = "a sine" if state == "sine" else f"start state {state}"
        lines.append(f"{bench}: {rate:g} GHz, {what}: " + (f"does not divide: {verdicts[rate, state]}" if verdicts[rate, state]
                                                            else "divides"))
    found["divides"] = int(all(verdicts[rate, state] is None for rate, state in verdicts if rate in (lowest, stated_ghz)))

    # highest listed rate that divides with every lower one
    passes = {rate: all(verdicts[key] is None for key in verdicts if key[0] == rate) for rate in rates}
    best = highest_rate(passes)
    if best is None:
        lines.append(f"{bench}: {lowest:g} GHz does not divide, so max_rate_ghz is not printed")
    else:
        found["max_rate_ghz"] = best

    # idle cases
    count = 0
    for phase, name in rx.PHASES.items():
        for state in (0, 1):
            _, _, common, edges = rx.idle_case(folder / f"{bench}_idle_{phase}_{state}.txt", phase)
            lines.append(f"{bench}: clock stopped {name} from start state {state}: {edges} output edges from "
                         f"{(rx.STOP + rx.IDLE_ALLOWANCE) * 1e9:g} ns, with the pins at VDD and then {common * 1e3:.1f} mV below it")
            count += edges
    found["idle_edges"] = count

    # swing, supply current and latency at the stated rate
    wave = waves[stated_ghz, 0]
    inputs = rising(crossings(wave["time"], wave["clock"]))
    if len(inputs) <= SETTLE + window(dividers):
        raise WaveError(f"{folder / f'{bench}_run_{mhz(stated_ghz)}mhz_0.txt'}: {len(inputs)} rising input edges, "
                        f"where more than {SETTLE + window(dividers)} belong")
    swing, current = level_figures(wave, inputs, dividers)
    found["swing_mv"] = 1e3 * swing
    found["idd_ua"] = 1e6 * current
    if latency is not None and all(verdicts[stated_ghz, state] is None for state in (0, 1)):
        period = 1 / (stated_ghz * 1e9)
        every = []
        for state in (0, 1):
            wave = waves[stated_ghz, state]
            every += lags(rising(crossings(wave["time"], wave["clock"])), crossings(wave["time"], wave["output"]), period,
                          latency, dividers)
        found["latency_ps"] = 1e12 * max(every)
    else:
        lines.append(f"{bench}: the stated rate does not divide from both start states, so latency_ps is not printed")
    return found, lines


ORDER = ("divides", "max_rate_ghz", "idle_edges", "swing_mv", "idd_ua", "latency_ps")


def printed(found):
    lines = []
    for name in ORDER:
        if name in found:
            value = found[name]
            lines.append(f"{name} = {value:g}" if name in ("divides", "max_rate_ghz", "idle_edges") else f"{name} = {value:.2f}")
    return lines


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 benches/clkdiv.py", description="Run and judge a clock-divider macro bench.")
    parser.add_argument("bench", help="clkdiv2, clkdiv4 or clkdiv8")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each (default: %(default)s)")
    parser.add_argument("--rates", type=Path, default=ROOT / "macro" / "rates.csv", help="stated rates (default: macro/rates.csv)")
    parser.add_argument("--judge", type=Path, metavar="FOLDER", help="judge the waveforms in a folder without running")
    parser.add_argument("--corner", help="corner of the stated rate with --judge (default: $SIGNOFF_CORNER)")
    options = parser.parse_args(arguments)
    try:
        if options.jobs < 1:
            raise BenchError(f"--jobs {options.jobs}: at least one run at a time")
        dividers_of(options.bench)
        corner = options.corner or environment("SIGNOFF_CORNER")
        rates = rate_list(stated(options.rates, f"upclat_{options.bench}", corner))
        print(f"{options.bench}: {corner}, rates {', '.join(f'{rate:g}' for rate in rates)} GHz", flush=True)
        if options.judge:
            folder = options.judge
        else:
            folder = Path(environment("SIGNOFF_DIR"))
            run_all(options.bench, folder, rates, options.jobs, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        found, lines = figures(folder, options.bench, rates)
    except (BenchError, RateError, WaveError) as failure:
        print(f"clkdiv.py: {failure}; no figure is printed", file=sys.stderr)
        return 1
    for line in lines + printed(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
