# Case figures of the two-level gate benches (benches/gates.py)

import importlib.util
import itertools
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gates.py"
sys.path.insert(0, str(ROOT / "python"))

from upclat import char  # noqa: E402
from upclat.netlist import read_netlist  # noqa: E402

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("gates", SCRIPT)
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

PS = 1e-12
NS = 1e-9
STEP = 5 * PS
BUFFER = 45 * PS
RAMP = 20 * PS
DELAY = 40 * PS
HIGH, LOW = 1.20, 0.83
TAIL = 0.35
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
INPUT_PORTS = ("A", "AN", "B", "BN", "S", "SN")


# Synthetic waveforms

def ramp(time, centre, old, new, width=RAMP):
    """old before centre - width / 2, new after centre + width / 2, a straight line between."""
    share = min(max((time - centre + width / 2) / width, 0.0), 1.0)
    return old + (new - old) * share


def write_waves(folder, name, delays=None, levels=None, tails=None, moves=(), stuck=(), columns=None, stop=None,
                input_shift=None):
    """A gate's waveform file as its deck writes it, from the gate's own schedule.

    Each input pair crosses zero BUFFER after its edge; Y and YN take the levels of the gate's function, and
    turn over centred DELAY (or delays[case]) after the input's crossing. levels[(slot, pin)] replaces a settled
    level, slot 0 being the one before the first edge and slot k the one after case k; tails[case] is the
    depth the tail node dips to in that case's slot; moves are (pin, centre, width, volts) triangles added to Y or
    YN; stuck cases leave the outputs where they were; input_shift[case] moves that input's crossing."""
    gate = gates.GATES[name]
    delays, levels, tails = delays or {}, levels or {}, tails or {}
    cases = gates.cases(gate)
    stop = gate.stop * NS if stop is None else stop
    times = [k * STEP for k in range(round(stop / STEP) + 1)]

    # settled levels of each slot
    slots = [gate.function({pin: 0 for pin in gate.inputs})] + [case.after for case in cases]
    held = slots[0]
    settled = []
    for slot, logic in enumerate(slots):
        if slot and slot in stuck:
            logic = held
        held = logic
        settled.append({"Y": levels.get((slot, "Y"), HIGH if logic else LOW),
                        "YN": levels.get((slot, "YN"), LOW if logic else HIGH)})

    columns = columns or gates.columns(gate)
    waves = {column: [] for column in columns}
    for time in times:
        state = {pin: 0 for pin in gate.inputs}
        values = {f"in_{pin.lower()}": -0.37 for pin in gate.inputs}
        y, yn = settled[0]["Y"], settled[0]["YN"]
        tail = TAIL
        for case in cases:
            crossing = case.start + BUFFER
            column = f"in_{case.input.lower()}"
            old = 0.37 if state[case.input] else -0.37
            state[case.input] = 1 - state[case.input]
            centre = crossing + delays.get(case.number, DELAY)
            before, after = settled[case.number - 1], settled[case.number]
            if time >= case.start - RAMP:
                values[column] = ramp(time, crossing + (input_shift or {}).get(case.number, 0.0), old, -old)
                y, yn = ramp(time, centre, before["Y"], after["Y"]), ramp(time, centre, before["YN"], after["YN"])
            if case.number in tails:
                tail -= (TAIL - tails[case.number]) * max(0.0, 1 - abs(time - crossing - 20 * PS) / (20 * PS))
        for pin, centre, width, volts in moves:
            bump = max(0.0, 1 - abs(time - centre) / (width / 2))
            if pin == "Y":
                y += volts * bump
            else:
                yn += volts * bump
        values.update({"v(y)": y, "v(yn)": yn, "v(xdut.tail)": tail})
        for column in columns:
            waves[column].append(values.get(column, 0.0))
    lines = [" time" + "".join(f"  {column}" for column in columns)]
    for at, time in enumerate(times):
        lines.append(f" {time:.10e}" + "".join(f" {waves[column][at]: .10e}" for column in columns))
    path = Path(folder) / f"{name}_waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(name, folder, capsys):
    code = gates.main([name, str(folder)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, {key: float(value) for key, value in FIGURE.findall(captured.out)}, captured.out, captured.err


def case_number(name, pin, rising, state):
    """The number of the case in which pin turns over in the given direction with the others at state."""
    for case in gates.cases(gates.GATES[name]):
        if case.input == pin and case.rising == rising and dict(case.state) == state:
            return case.number
    raise AssertionError(f"{name} has no case {pin} {'rising' if rising else 'falling'} with {state}")


# The schedule

@pytest.mark.parametrize("name", list(gates.GATES))
def test_every_input_turns_both_ways_in_every_state(name):
    gate = gates.GATES[name]
    met = [(case.input, case.rising, case.state) for case in gates.cases(gate)]
    wanted = [(pin, rising, tuple(zip(others, levels)))
              for pin in gate.inputs for rising in (True, False)
              for others in [tuple(other for other in gate.inputs if other != pin)]
              for levels in itertools.product((0, 1), repeat=len(others))]
    assert sorted(met) == sorted(wanted)
    times = [time for time, _ in gate.edges] + [gate.stop]
    assert all(later - earlier >= 1 for earlier, later in zip(times, times[1:])), "each edge has 1 ns to settle"


SENSITISING = {
    "and2": {("A", (("B", 1),)), ("B", (("A", 1),))},
    "xor2": {("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))},
    "mux2": {("A", (("B", 0), ("S", 0))), ("A", (("B", 1), ("S", 0))), ("B", (("A", 0), ("S", 1))),
             ("B", (("A", 1), ("S", 1))), ("S", (("A", 0), ("B", 1))), ("S", (("A", 1), ("B", 0)))},
}


@pytest.mark.parametrize("name", list(gates.GATES))
def test_sensitising_states_are_the_planned_ones(name):
    """Each input's sensitising states, from the cell's function in the brief, rising and falling both."""
    found = [(case.input, case.state) for case in gates.cases(gates.GATES[name]) if case.sensitising]
    assert sorted(found) == sorted(list(SENSITISING[name]) * 2)


def spice_seconds(text):
    match = re.fullmatch(r"([0-9.]+)([fpnum]?)", text.lower())
    assert match, f"cannot read {text!r} as a time"
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match[2]]


def deck_statements(path):
    """The deck's lines with continuations joined."""
    statements = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def deck_edges(path, ports):
    """{port: [(time, level)]} of each input pair of the gate in a deck, followed from the PWL sources through
    the driving buffers to the pins of Xdut; level is 1 where the true pin is at {vdd}."""
    statements = deck_statements(path)
    dut = next(words for words in map(str.split, statements) if words and words[0].lower() == "xdut")
    nets = dict(zip(ports, dut[1:]))
    sources = {}
    for statement in statements:
        match = re.match(r"(V\S+)\s+(\S+)\s+0\s+PWL\((.*)\)\s*$", statement, re.I)
        if match:
            words = match[3].split()
            sources[match[2].lower()] = [(spice_seconds(time), {"{vdd}": 1, "{vdd-0.37}": 0}[value])
                                         for time, value in zip(words[::2], words[1::2])]
    found = {}
    for port, net in nets.items():
        if port not in INPUT_PORTS:
            continue
        buffer = next(words for words in map(str.split, statements)
                      if len(words) == 11 and words[-1] == "upclat_buf_1" and net in words[3:5])
        source = buffer[1 + buffer[3:5].index(net)]
        found[port] = sources[source.lower()]
    return found


@pytest.mark.parametrize("name", list(gates.GATES))
def test_deck_and_table_agree(name):
    """The deck's PWL corners through its buffers to each pin of the gate, its run's end and the columns it
    writes are the ones that benches/gates.py judges."""
    gate = gates.GATES[name]
    path = ROOT / "benches" / f"{name}.sp"
    ports = read_netlist(ROOT / "cdl" / f"{gate.cell}.cdl").ports
    found = deck_edges(path, ports)
    assert sorted(found) == sorted(pin + suffix for pin in gate.inputs for suffix in ("", "N"))
    for pin in gate.inputs:
        planned = gates.pwl_points(gate, pin)
        assert found[pin] == [(pytest.approx(time, abs=1e-15), level) for time, level in planned], pin
        assert found[pin + "N"] == [(pytest.approx(time, abs=1e-15), 1 - level) for time, level in planned], pin + "N"
    statements = deck_statements(path)
    tran = next(words for words in map(str.split, statements) if words and words[0] == "tran")
    assert spice_seconds(tran[2]) == pytest.approx(gate.stop * NS)
    wrdata = next(words for words in map(str.split, statements) if words and words[0] == "wrdata")
    assert wrdata[1:] == [f"{name}_waves.txt", *gates.columns(gate)]
    dut = next(words for words in map(str.split, statements) if words and words[0].lower() == "xdut")
    assert dut[-1] == gate.cell and len(dut) == len(ports) + 2


@pytest.mark.parametrize("name", list(gates.GATES))
def test_printed_sources_follow_the_table(name, tmp_path):
    """python3 benches/gates.py --sources NAME prints PWL lines whose corners are the table's."""
    gate = gates.GATES[name]
    path = tmp_path / "sources.sp"
    path.write_text("\n".join(gates.source_lines(name)) + "\n")
    sources = {}
    for statement in deck_statements(path):
        match = re.match(r"V\S+\s+(\S+)\s+0\s+PWL\((.*)\)$", statement)
        words = match[2].split()
        sources[match[1]] = [(spice_seconds(time), {"{vdd}": 1, "{vdd-0.37}": 0}[value])
                             for time, value in zip(words[::2], words[1::2])]
    for pin in gate.inputs:
        planned = gates.pwl_points(gate, pin)
        assert sources[f"{pin}P"] == [(pytest.approx(time, abs=1e-15), level) for time, level in planned]
        assert sources[f"{pin}M"] == [(pytest.approx(time, abs=1e-15), 1 - level) for time, level in planned]


# Figures

def test_clean_waves_give_every_figure(tmp_path, capsys):
    write_waves(tmp_path, "mux2")
    code, figures, out, _ = run_script("mux2", tmp_path, capsys)
    assert code == 0
    assert figures == {"delay_ps": pytest.approx(40.0, abs=0.01), "swing_mv": pytest.approx(370.0, abs=0.01),
                       "tail_node_mv": pytest.approx(350.0, abs=0.01)}
    assert out.count("Y stays") == 12 and out.count(", delay ") == 12


@pytest.mark.parametrize("first, second", [(44 * PS, 51 * PS), (51 * PS, 44 * PS)])
def test_delay_is_the_greatest_either_way(tmp_path, capsys, first, second):
    upper = case_number("and2", "A", True, {"B": 1})
    lower = case_number("and2", "B", False, {"A": 1})
    write_waves(tmp_path, "and2", delays={upper: first, lower: second})
    code, figures, out, _ = run_script("and2", tmp_path, capsys)
    assert code == 0 and figures["delay_ps"] == pytest.approx(51.0, abs=0.01)
    slowest = upper if first > second else lower
    assert f"the greatest delay is case {slowest} " in out


@pytest.mark.parametrize("pin", ["Y", "YN"])
@pytest.mark.parametrize("first, second", [(0.030, 0.020), (0.020, 0.030)])
def test_swing_is_the_least_either_way(tmp_path, capsys, pin, first, second):
    """In the AND2 the slot before case 4 and the slot after case 7 are the low sides of one sensitising case
    each, so narrowing them narrows that case alone."""
    rising, falling = case_number("and2", "A", True, {"B": 1}), case_number("and2", "A", False, {"B": 1})
    assert (rising, falling) == (4, 7)
    low = {"Y": LOW, "YN": HIGH}[pin]
    sign = 1 if pin == "Y" else -1
    write_waves(tmp_path, "and2", levels={(3, pin): low + sign * first, (7, pin): low + sign * second})
    code, figures, out, _ = run_script("and2", tmp_path, capsys)
    assert code == 0 and figures["swing_mv"] == pytest.approx(370 - 30, abs=0.01)
    narrowest = rising if first > second else falling
    assert f"the least swing is case {narrowest} " in out


@pytest.mark.parametrize("first, second", [(0.205, 0.190), (0.190, 0.205)])
def test_tail_node_is_the_least_either_way(tmp_path, capsys, first, second):
    one, other = case_number("xor2", "A", True, {"B": 0}), case_number("xor2", "B", False, {"A": 0})
    write_waves(tmp_path, "xor2", tails={one: first, other: second})
    code, figures, out, _ = run_script("xor2", tmp_path, capsys)
    assert code == 0 and figures["tail_node_mv"] == pytest.approx(190.0, abs=0.01)
    lowest = one if first < second else other
    assert f"the lowest tail node is case {lowest} " in out


def test_tail_node_of_a_quiet_state_is_stated_but_no_figure(tmp_path, capsys):
    quiet = case_number("and2", "B", True, {"A": 0})
    write_waves(tmp_path, "and2", tails={quiet: 0.150})
    code, figures, out, _ = run_script("and2", tmp_path, capsys)
    assert code == 0 and figures["tail_node_mv"] == pytest.approx(350.0, abs=0.01)
    assert f"falls to 150.0 mV at the lowest, in case {quiet} " in out


# Failing cases

def assert_fails(capsys, name, folder, *messages):
    code, figures, out, err = run_script(name, folder, capsys)
    assert code == 1 and not figures
    assert " = " not in out
    for message in messages:
        assert message in err
    assert "no figure is printed" in err.splitlines()[-1]
    return err


@pytest.mark.parametrize("name, pin, state", [("xor2", "B", {"A": 0}), ("and2", "A", {"B": 1})])
def test_sensitising_case_that_does_not_switch_fails(tmp_path, capsys, name, pin, state):
    """The case is neither read as a delay nor skipped: the run prints no figure and names it."""
    number = case_number(name, pin, False, state)
    write_waves(tmp_path, name, stuck={number})
    err = assert_fails(capsys, name, tmp_path, f"case {number} (", "the output does not switch")
    assert f"the first {name}: case {number} (" in err.splitlines()[-1]


def test_output_late_by_a_slot_fails(tmp_path, capsys):
    number = case_number("xor2", "B", False, {"A": 0})
    write_waves(tmp_path, "xor2", delays={number: 1.2 * NS}, stop=9.5 * NS)
    assert_fails(capsys, "xor2", tmp_path, f"case {number} (", "the output does not switch")


@pytest.mark.parametrize("name, pin, rising, state", [("and2", "A", True, {"B": 0}), ("mux2", "S", False, {"A": 1, "B": 1})])
def test_non_sensitising_case_that_switches_fails(tmp_path, capsys, name, pin, rising, state):
    """A full pulse of the wrong output inside the case's slot."""
    number = case_number(name, pin, rising, state)
    case = gates.cases(gates.GATES[name])[number - 1]
    sign = 1 if case.after else -1
    moves = [("Y", case.start + 0.3 * NS, 0.3 * NS, -sign * 0.6), ("YN", case.start + 0.3 * NS, 0.3 * NS, sign * 0.6)]
    write_waves(tmp_path, name, moves=moves)
    assert_fails(capsys, name, tmp_path, f"{name}: case {number} (", "yet Y - YN crosses zero")


@pytest.mark.parametrize("within, passes", [(0.101, True), (0.099, False)])
def test_glitch_in_a_quiet_state_just_within_the_level(tmp_path, capsys, within, passes):
    """Y - YN dips towards zero from -370 mV in a state that leaves Y low, to within 101 or 99 mV."""
    number = case_number("and2", "A", False, {"B": 0})
    case = gates.cases(gates.GATES["and2"])[number - 1]
    write_waves(tmp_path, "and2", moves=[("Y", case.start + 0.3 * NS, 0.2 * NS, (HIGH - LOW) - within)])
    code, figures, _, err = run_script("and2", tmp_path, capsys)
    assert (code == 0) == passes
    if not passes:
        assert f"case {number} (" in err and "of switching" in err and not figures


@pytest.mark.parametrize("difference, passes", [(0.101, True), (0.099, False)])
def test_settled_level_just_within_the_margin(tmp_path, capsys, difference, passes):
    """The settled Y - YN after case 1 of the XOR2 (Y rises) ends 101 or 99 mV above zero."""
    write_waves(tmp_path, "xor2", levels={(1, "YN"): HIGH - difference})
    code, figures, _, err = run_script("xor2", tmp_path, capsys)
    assert (code == 0) == passes
    if passes:
        assert figures["swing_mv"] == pytest.approx(1e3 * (HIGH - LOW - (HIGH - difference - LOW)), abs=0.01)
    else:
        assert "case 1 (" in err and "after the edge, where logic 1 needs +100 mV" in err and not figures
        assert "case 2 (" not in err


@pytest.mark.parametrize("drift, passes", [(0.0019, True), (0.0021, False)])
def test_settling_drift_just_within_the_limit(tmp_path, capsys, drift, passes):
    """YN rises by 1.9 or 2.1 mV over the settling window before the edge of case 5 of the XOR2."""
    case = gates.cases(gates.GATES["xor2"])[4]
    window = gates.SETTLE_WINDOW
    moves = [("YN", case.start, 2 * window, drift)]
    write_waves(tmp_path, "xor2", moves=moves)
    code, figures, _, err = run_script("xor2", tmp_path, capsys)
    assert (code == 0) == passes
    if not passes:
        assert "case 4 (" in err and "has not settled" in err and not figures


def test_output_before_its_input_fails(tmp_path, capsys):
    number = case_number("mux2", "S", True, {"A": 0, "B": 1})
    write_waves(tmp_path, "mux2", input_shift={number: DELAY + 1 * PS})
    assert_fails(capsys, "mux2", tmp_path, f"case {number} (", "before its input")


def test_input_that_does_not_turn_fails(tmp_path, capsys):
    number = case_number("and2", "B", True, {"A": 0})
    write_waves(tmp_path, "and2", input_shift={number: 1.5 * NS})
    err = assert_fails(capsys, "and2", tmp_path, f"case {number} (", "crosses zero 0 times")
    assert f"case {number + 1} (" in err and "which should stand, crosses zero" in err


# Files

def test_missing_file_fails(tmp_path, capsys):
    assert_fails(capsys, "and2", tmp_path, "and2_waves.txt: cannot read it")


def test_garbled_line_fails(tmp_path, capsys):
    path = write_waves(tmp_path, "and2")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(capsys, "and2", tmp_path, "line 501:", "is not a row of numbers")


def test_short_row_fails(tmp_path, capsys):
    path = write_waves(tmp_path, "and2")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(capsys, "and2", tmp_path, "line 41:", "5 numbers under 6 columns")


def test_missing_column_fails(tmp_path, capsys):
    columns = [column for column in gates.columns(gates.GATES["mux2"]) if column != "v(xdut.tail)"]
    write_waves(tmp_path, "mux2", columns=columns)
    assert_fails(capsys, "mux2", tmp_path, "no column v(xdut.tail)")


def test_truncated_file_fails(tmp_path, capsys):
    write_waves(tmp_path, "xor2", stop=8.5 * NS)
    assert_fails(capsys, "xor2", tmp_path, "not the run's 0 to 9 ns (truncated)")


def test_time_going_backwards_fails(tmp_path, capsys):
    path = write_waves(tmp_path, "and2")
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(capsys, "and2", tmp_path, "time does not increase")


def test_no_folder_is_a_usage_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gates.main(["and2"]) == 2
    assert gates.main(["nand2", "."]) == 2


# A second measurement of one delay

def cell_lines(path):
    """A committed CDL as an ngspice subcircuit of the kit's device subcircuits."""
    netlist = read_netlist(path)
    lines = [f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        width, length = device.parameters["w"], device.parameters["l"]
        if device.kind == "nmos":
            lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} w={width:.6g} l={length:.6g} "
                         f"ng={device.ng} m={device.m}")
        else:
            assert device.kind == "rppd", f"{path}: {device.name} is a {device.kind}"
            lines.append(f"X{device.name} {' '.join(device.nets)} rppd w={width:.6g} l={length:.6g} b={device.bends} m={device.m}")
    return lines + [f".ends {netlist.name}"]


def test_delay_agrees_with_ngspice_measure(tmp_path, capsys):
    """The walk of benches/and2.sp on the schematic netlists (cdl/) at the typical corner, with two lines added: an
    ngspice .meas TRIG/TARG of the case A rising with B at 1, from the rising zero crossing of v(a) - v(an) to
    the rising zero crossing of v(y) - v(yn), each the first after the case's edge. benches/gates.py reads the
    same run's waveforms; its delay for that case (input A, A rising, B at 1, Y rising) must lie within 1 % of
    the measure, so a delay off by a factor, taken from another edge or another case fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    gate = gates.GATES["and2"]
    number = case_number("and2", "A", True, {"B": 1})
    case = gates.cases(gate)[number - 1]
    assert case.edge() == "Y rising"
    corner = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    deck = (ROOT / "benches" / "and2.sp").read_text().splitlines()
    head = [deck[0], *char.model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for cell in (gate.cell, "upclat_buf_1", "upclat_bias_1"):
        head += cell_lines(ROOT / "cdl" / f"{cell}.cdl")
    # the walk alone: the deck's toggle search, which follows it, is left out
    end = next(number for number, line in enumerate(deck) if line.startswith("* toggle rate"))
    measure = ["let ref_in = v(a) - v(an)", "let ref_out = v(y) - v(yn)",
               f"meas tran ref_delay TRIG ref_in VAL=0 RISE=1 TD={case.start:.6g} TARG ref_out VAL=0 RISE=1 TD={case.start:.6g}",
               'echo "deck done"']
    with capsys.disabled():
        print("\ngates: ngspice and2 bench on the schematic netlists at the typical corner", flush=True)
        log, _ = char.run_deck(tmp_path, "\n".join(head + deck[1:end] + measure + [".endc", ".end"]),
                               char.spice_init(tmp_path / "init"))
    found = re.search(r"^ref_delay\s*=\s*(\S+)", log, re.M)
    assert found, f"no ref_delay in {tmp_path / 'run.log'}"
    reference = float(found[1])

    results, failures = gates.measure("and2", tmp_path)
    assert not failures
    result = next(result for result in results if result.case.number == number)
    print(f"A rising with B at 1: ngspice {reference / PS:.3f} ps, gates.py {result.delay / PS:.3f} ps")
    assert 20 * PS < reference < 200 * PS
    assert result.delay == pytest.approx(reference, rel=0.01)
