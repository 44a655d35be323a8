# Two-level gate study tests

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat import char, gate_study as study  # noqa: E402

spec = importlib.util.spec_from_file_location("test_gates_waves", ROOT / "tests" / "test_gates.py")
synthetic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synthetic)

GOOD = {"delay_ps": 45.0, "swing_mv": 340.0, "tail_node_mv": 200.0, "high_mv": 15.0, "low_mv": 340.0, "itail_ua": 300.0,
        "lower_pin_ff": 10.0, "upper_pin_ff": 10.0}
PORTS = {"and2": "A AN B BN Y YN", "xor2": "A AN B BN Y YN", "mux2": "A AN B BN S SN Y YN"}


def figures(**changes):
    return dict(GOOD, **changes)


def both(**changes):
    return {study.TYPICAL: figures(), study.SLOW: figures(**changes)}


def module():
    return study.post_module()


def write_waves(folder, name, **options):
    """The gate's synthetic waveforms with the study's column for the lowest tail node."""
    path = synthetic.write_waves(folder, name, **options)
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.tail)", "tail_low")
    path.write_text("\n".join(lines) + "\n")
    return path


# Netlists

@pytest.mark.parametrize("name", sorted(study.TOPOLOGIES))
def test_every_point_is_a_gate_with_the_bench_ports(name):
    topology = study.TOPOLOGIES[name]
    labels = [study.label(sizes) for sizes in topology.points]
    print(f"{name}: {len(labels)} points")
    assert len(set(labels)) == len(labels)
    for sizes in topology.points:
        for gate in study.GATES:
            netlist = topology.build(gate, sizes)
            text = study.subckt(gate, netlist, sizes.get("wire", 1.0))
            head = text.splitlines()[0]
            assert head == f".subckt {study.CELLS[gate]} {PORTS[gate]} VBN VDD VSS VNW VSUB"
            assert netlist.tails and all(f" {node} VBN VSS " in text for node in netlist.tails)


def test_scaled_point_follows_the_units():
    assert study.scaled(12) == {"upper": 12, "lower": 12, "units": 12, "load": 0.647}
    assert study.scaled(16, lower=20) == {"upper": 16, "lower": 20, "units": 16, "load": 0.485}


def test_fingers_share_their_diffusion_and_a_dummy_ends_the_row():
    pair = study.nmos("M1", "Y", "A", "cs1", 4)
    dummy = study.nmos("M2", "Y", "VSUB", "VSUB", 2, outer=True)
    tail = study.unit_tail("M3", "tail", 4)
    print(pair, dummy, tail, sep="\n")
    assert "w=2u l=0.13u ng=1 m=2 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0" in pair
    assert "ad=0.38p pd=2.38u as=0.68p ps=4.68u" in dummy
    assert "w=4u l=0.5u ng=1 m=4 ad=0.76p pd=4.38u as=0.76p ps=4.38u" in tail


def test_drawn_gate_takes_the_drawn_wiring():
    text = study.subckt("and2", study.stacked("and2", study.DRAWN))
    for line in ("Cwy Y VSUB 3.5e-15", "Cwx Y YN 2.3e-15", "Cwt0 tail VSUB 3.9e-15", "Cwi0 cs1 VSUB 4.6e-15",
                 "CwpB B VSUB 1.2e-15"):
        assert line in text
    assert "Cw" not in study.subckt("and2", study.stacked("and2", study.DRAWN), scale=0)


def test_follower_units_are_tail_nodes():
    netlist = study.stacked("mux2", dict(study.FOLLOWER, follower_units=2))
    print("\n".join(netlist.lines))
    assert netlist.tails == ["fs", "fsn", "tail"]
    assert any(line.startswith("XMLa cs1 fs tail") for line in netlist.lines)


def test_single_level_branches_each_have_a_tail_and_a_third_device():
    netlist = study.single("and2", study.SINGLE)
    print("\n".join(netlist.lines))
    assert netlist.tails == ["tail", "tail2"]
    assert any(line.startswith("XMS1 VDD BN tail ") for line in netlist.lines)
    assert any(line.startswith("XMB2 Y BN tail2 ") for line in netlist.lines)


def test_extracted_tails_are_the_drains_on_vbn():
    text = "X1 tail VBN VSS VSUB sg13_lv_nmos w=4u\nX2 VSS VBN t2 VSUB sg13_lv_nmos w=4u\nX3 y a cs1 VSUB sg13_lv_nmos w=2u\n"
    assert study.extracted_tails(text, "and2") == ("tail", "t2")
    with pytest.raises(study.StudyError, match="no device on VBN"):
        study.extracted_tails("X3 y a cs1 VSUB sg13_lv_nmos w=2u\n", "and2")


# The bench

@pytest.mark.parametrize("name", study.GATES)
def test_bench_body_keeps_the_walk_and_measures_the_pins(name):
    body = study.bench_body(name, (ROOT / "benches" / f"{name}.sp").read_text(), ("tail", "tail2"))
    text = "\n".join(body)
    pins = PORTS[name].split()[:-2]
    print(text[-600:])
    assert f"Xdut {' '.join(pin + '_pin' for pin in pins)} " in text
    assert all(f"Vpin{pin} {pin} {pin}_pin 0" in text for pin in pins)
    assert "let tail_low = tail_low + (v(xdut.tail2) - tail_low) * (v(xdut.tail2) lt tail_low)" in text
    assert re.search(rf"^wrdata {name}_waves.txt .* tail_low$", text, re.M)
    assert f"wrdata {name}_pins.txt v(a) i(vpina)" in text
    assert body[-2:] == ['echo "deck done"', ".endc"]
    assert "alterparam" not in text


@pytest.mark.parametrize("old, new", [(" v(xdut.tail)\n", " v(y)\n"), ('echo "itail_ua = ', 'echo "current = '),
                                      ("Xdut A AN B BN", "Xdut B BN A AN")],
                         ids=["no tail column", "no current", "pins in another order"])
def test_bench_without_its_anchors_fails(old, new):
    text = (ROOT / "benches" / "and2.sp").read_text()
    assert old in text
    with pytest.raises(study.StudyError, match="bench and2"):
        study.bench_body("and2", text.replace(old, new), ("tail",))


# Judging the waveforms

def test_waves_give_the_worst_case(tmp_path):
    number = synthetic.case_number("and2", "B", True, {"A": 1})
    write_waves(tmp_path, "and2", delays={number: 70e-12})
    found, worst, void = study.judge(module(), "and2", tmp_path, synthetic.HIGH)
    print(found, worst)
    assert not void
    assert found["delay_ps"] == pytest.approx(70.0, abs=0.1)
    assert "B rising with A at 1" in worst["delay_ps"]
    assert found["high_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["low_mv"] == pytest.approx(370.0, abs=0.01)


@pytest.mark.parametrize("levels, name, value", [
    ({(4, "Y"): synthetic.HIGH - 0.031}, "high_mv", 31.0),
    ({(5, "YN"): synthetic.HIGH - 0.033, (6, "Y"): synthetic.HIGH - 0.031}, "high_mv", 33.0),
    ({(6, "Y"): synthetic.HIGH - 0.031, (5, "YN"): synthetic.HIGH - 0.033}, "high_mv", 33.0),
], ids=["one", "worse later", "worse first"])
def test_levels_take_the_worst_settled_output(tmp_path, levels, name, value):
    write_waves(tmp_path, "and2", levels=levels)
    found, _, void = study.judge(module(), "and2", tmp_path, synthetic.HIGH)
    assert not void
    assert found[name] == pytest.approx(value, abs=0.01)


def test_a_failed_case_voids_the_point(tmp_path):
    write_waves(tmp_path, "and2", stuck={synthetic.case_number("and2", "A", True, {"B": 1})})
    found, _, void = study.judge(module(), "and2", tmp_path, synthetic.HIGH)
    print(void)
    assert found is None and "A rising with B at 1" in void


def test_cut_off_waves_fail(tmp_path):
    write_waves(tmp_path, "and2", stop=5e-9)
    with pytest.raises(study.StudyError, match="not the run's"):
        study.judge(module(), "and2", tmp_path, synthetic.HIGH)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read it"):
        study.judge(module(), "and2", tmp_path, synthetic.HIGH)


# Pin charge

def write_pins(folder, name, charges, swing=0.37, step=1e-12):
    """Each input's voltage steps 10 steps after its own edges; its current is a pulse of 20 steps that carries the
    charge given for (pin, case), else none."""
    gate = module().GATES[name]
    pins = PORTS[name].split()[:-2]
    cases = module().cases(gate)
    ticks = range(round(gate.stop * 1e-9 / step) + 1)
    times = [k * step for k in ticks]
    columns = {}
    for pin in pins:
        true = pin.rstrip("N") if pin.endswith("N") and pin != "N" else pin
        volts, amps = [], []
        for tick in ticks:
            level, current = 0, 0.0
            for case in cases:
                start = round(case.start / step)
                if case.input == true and tick >= start + 10:
                    level = case.rising
                if start + 5 <= tick < start + 25:
                    current += charges.get((pin, case.number), 0.0) / (20 * step)
            high = level if pin == true else 1 - level
            volts.append(1.2 - swing + swing * high)
            amps.append(current)
        columns[f"v({pin.lower()})"], columns[f"i(vpin{pin.lower()})"] = volts, amps
    names = list(columns)
    lines = [" time" + "".join(f"  {column}" for column in names)]
    for at, time in enumerate(times):
        lines.append(f" {time:.10e}" + "".join(f" {columns[column][at]: .10e}" for column in names))
    (Path(folder) / f"{name}_pins.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("charges, expected", [
    ({("B", 3): 3.7e-15, ("B", 5): -4.07e-15}, 11.0),
    ({("B", 3): 4.07e-15, ("B", 5): -3.7e-15}, 11.0),
], ids=["greater later", "greater first"])
def test_pin_capacitance_takes_the_greater_edge(tmp_path, charges, expected):
    write_pins(tmp_path, "and2", charges)
    found = study.pin_capacitance(module(), "and2", tmp_path)
    print({pin: value * 1e15 for pin, value in found.items()})
    assert found["B"] * 1e15 == pytest.approx(expected, rel=0.01)
    assert found["A"] == pytest.approx(0.0, abs=1e-18)


def test_a_pin_that_does_not_move_cannot_be_judged(tmp_path):
    write_pins(tmp_path, "and2", {}, swing=0.05)
    with pytest.raises(study.StudyError, match="too little"):
        study.pin_capacitance(module(), "and2", tmp_path)


def test_current_must_be_a_number():
    assert study.read_current("itail_ua = 190.5\n") == pytest.approx(190.5)
    for log in ("", "itail_ua = lots\n", "itail_ua = nan\n"):
        with pytest.raises(study.StudyError):
            study.read_current(log)


# Rows and the front

def test_good_point_meets_every_row():
    assert study.meets(both())


@pytest.mark.parametrize("name, value", [("delay_ps", 50.01), ("swing_mv", 299.9), ("swing_mv", 500.1),
                                         ("tail_node_mv", 179.9), ("high_mv", 30.1), ("low_mv", 299.9)])
def test_just_past_a_limit_fails(name, value):
    assert not study.meets(both(**{name: value}))


@pytest.mark.parametrize("name, value", [("delay_ps", 50.0), ("swing_mv", 300.0), ("swing_mv", 500.0),
                                         ("tail_node_mv", 180.0), ("high_mv", 30.0), ("low_mv", 300.0)])
def test_a_limit_itself_passes(name, value):
    assert study.meets(both(**{name: value}))


def test_delay_alone_leaves_the_point_eligible():
    points = {("drawn", "slow"): {gate: both(delay_ps=80.0) for gate in study.GATES}}
    assert study.eligible(points, study.GATES) == points
    points[("drawn", "slow")]["xor2"] = both(tail_node_mv=170.0)
    assert study.eligible(points, study.GATES) == {}


def gates_at(delay, current):
    return {gate: both(delay_ps=delay, itail_ua=current) for gate in study.GATES}


@pytest.mark.parametrize("order", [0, 1])
def test_front_is_picked_in_either_order(order):
    entries = [(("drawn", "fast"), gates_at(45.0, 700.0)), (("drawn", "slow"), gates_at(80.0, 175.0)),
               (("drawn", "beaten"), gates_at(81.0, 180.0))]
    candidates = dict(entries if order == 0 else entries[::-1])
    assert study.front(candidates) == [("drawn", "fast"), ("drawn", "slow")]


def test_equal_points_both_stay_on_the_front():
    candidates = {("drawn", "a"): gates_at(50.0, 300.0), ("drawn", "b"): gates_at(50.0, 300.0)}
    assert study.front(candidates) == [("drawn", "a"), ("drawn", "b")]


def test_worst_gate_sets_a_points_place():
    gates = gates_at(45.0, 300.0)
    gates["mux2"] = both(delay_ps=52.0, itail_ua=300.0)
    assert study.worst_gate(gates, study.SLOW) == 52.0


# Runs

def fake_run(tmp_path, monkeypatch, log, failure=None, waves=True):
    calls = []

    def run_deck(folder, text, init):
        calls.append(folder)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        if failure:
            raise char.CharError(f"{folder / 'run.log'}: ngspice failed: {failure}")
        if waves:
            write_waves(folder, "and2")
            write_pins(folder, "and2", {("B", 3): 3.7e-15})
        return log, 1.0
    monkeypatch.setattr(char, "run_deck", run_deck)
    monkeypatch.setattr(study, "WORK", tmp_path)
    return calls


def job():
    return study.Run("and2", "drawn", "point", study.SLOW, "* cell", ("tail",))


SLOW_CORNER = char.Corner(study.SLOW, "ss", synthetic.HIGH, 125, "wcs", "wcs")


def test_a_run_reads_its_figures_and_is_not_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "model_lines", lambda corner: ["* models"])
    calls = fake_run(tmp_path, monkeypatch, "itail_ua = 190\n")
    bench = (ROOT / "benches" / "and2.sp").read_text()
    run = study.simulate(job(), SLOW_CORNER, bench, "", None, module())
    print(run.figures)
    assert run.figures["itail_ua"] == 190 and run.figures["lower_pin_ff"] == pytest.approx(10.0, rel=0.01)
    again = study.simulate(job(), SLOW_CORNER, bench, "", None, module())
    assert again.figures == run.figures and len(calls) == 1


def test_a_failed_ngspice_run_stops_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "model_lines", lambda corner: ["* models"])
    fake_run(tmp_path, monkeypatch, "", failure="timestep too small")
    with pytest.raises(study.StudyError, match="timestep too small"):
        study.simulate(job(), SLOW_CORNER, (ROOT / "benches" / "and2.sp").read_text(), "", None, module())


def test_extracted_entry_needs_gate_name_and_path(capsys):
    with pytest.raises(SystemExit):
        study.main(["--extracted", "nand:x=y"])
    assert "GATE:NAME=PATH" in capsys.readouterr().err
