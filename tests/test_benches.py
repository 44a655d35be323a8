# Bench figures

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURES = {
    "buf": ("delay_ps", "swing_mv", "itail_ua"),
    "latch": ("hold_mv", "clk_q_ps", "swing_mv", "tail_node_mv", "itail_ua"),
    "tail": ("iout_ua", "iout_low_ua", "ratio_error_pct"),
    "bias": ("vbn_mv", "itail_ua"),
}
BENCH = BENCHES / "buf.sp"
MEASURES = ("delay_rise", "delay_fall", "y_high", "y_low", "yn_high", "yn_low", "tail")


def figure_lines(bench="buf"):
    """The bench's own lines that turn its measures into figures."""
    path, names = BENCHES / f"{bench}.sp", FIGURES[bench]
    control = path.read_text().split(".control", 1)[1].split(".endc", 1)[0]
    lines = [line.strip() for line in control.splitlines()]
    found = [line for line in lines if re.match(rf"(let|echo \")\s*({'|'.join(names)})\b", line)]
    assert len(found) == 2 * len(names), f"{path} has no let and echo line for some of {names}"
    return found


def run_figures(tmp_path, measures, bench="buf"):
    """Run a bench's figure lines in ngspice on given measures and return what it prints."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assigned = [f"let {name} = {value}" for name, value in measures.items()]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join([f"* {bench} bench figures", ".control", *assigned, *figure_lines(bench), ".endc", ".end", ""]))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S*)", line.strip())
        if match and match[1] in FIGURES[bench]:
            printed[match[1]] = float(match[2]) if match[2] else None
    return printed


def measures(**changes):
    values = dict(delay_rise=30e-12, delay_fall=30e-12, y_high=1.2, y_low=0.8, yn_high=1.2, yn_low=0.8, tail=200e-6)
    values.update(changes)
    return values


def latch_measures(**changes):
    values = dict(held=0.36, clk_q_fall=100e-12, clk_q_rise=100e-12, q_high=1.19, q_low=0.83, qn_high=1.19,
                  qn_low=0.83, tail_low=0.2, tail=190e-6)
    values.update(changes)
    return values


# Delay is the slower edge, in either order
@pytest.mark.parametrize("rise, fall", [(31e-12, 37e-12), (37e-12, 31e-12)])
def test_delay_is_the_slower_edge(tmp_path, rise, fall):
    printed = run_figures(tmp_path, measures(delay_rise=rise, delay_fall=fall))
    assert printed["delay_ps"] == pytest.approx(37.0)


# Swing is the smaller of the two outputs, in either order
@pytest.mark.parametrize("y_low, yn_low", [(0.82, 0.85), (0.85, 0.82)])
def test_swing_is_the_smaller_output(tmp_path, y_low, yn_low):
    printed = run_figures(tmp_path, measures(y_low=y_low, yn_low=yn_low))
    assert printed["swing_mv"] == pytest.approx(350.0)


def test_tail_current_in_microamperes(tmp_path):
    printed = run_figures(tmp_path, measures(tail=196.5e-6))
    assert printed["itail_ua"] == pytest.approx(196.5)


# A measure that failed leaves its figure without a number
@pytest.mark.parametrize("missing", ["delay_fall", "yn_low", "tail"])
def test_missing_measure_prints_no_number(tmp_path, missing):
    values = measures()
    del values[missing]
    printed = run_figures(tmp_path, values)
    figure = {"delay_fall": "delay_ps", "yn_low": "swing_mv", "tail": "itail_ua"}[missing]
    assert printed.get(figure) is None


def test_bench_measures_every_name_it_uses():
    text = BENCH.read_text()
    for name in MEASURES:
        assert re.search(rf"^meas tran {name}\b", text, re.M), f"{BENCH} does not measure {name}"


# Swing against tail current times load resistance, from one run of the extracted buffer
def test_swing_matches_tail_current_times_load(tmp_path):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert (ROOT / "build" / "gds" / "upclat_buf_1.gds").exists(), "build the views first (make views)"
    result = subprocess.run([signoff, "sim", "signoff/upclat.toml", "buf", "--corner", "typ_1p20V_25C"],
                            capture_output=True, text=True, cwd=ROOT)
    line = next((line for line in result.stdout.splitlines() if line.startswith("buf typ_1p20V_25C:")), None)
    assert line, f"the bench printed no figures:\n{result.stdout}\n{result.stderr}"
    values = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", line)}

    # The load is the schematic's rppd value; its end resistance is in that value
    load = float(re.search(r"^RR1 \S+ \S+ (\S+)", (ROOT / "cdl" / "upclat_buf_1.cdl").read_text(), re.M)[1])
    expected = values["itail_ua"] * 1e-6 * load * 1e3
    print(f"swing {values['swing_mv']:.1f} mV, tail {values['itail_ua']:.1f} uA x {load:.0f} Ohm = {expected:.1f} mV")
    assert values["swing_mv"] == pytest.approx(expected, rel=0.05)


# Latch: clock-to-Q is the slower edge and swing the smaller output, in either order
@pytest.mark.parametrize("fall, rise", [(101e-12, 113e-12), (113e-12, 101e-12)])
def test_latch_clock_to_q_is_the_slower_edge(tmp_path, fall, rise):
    printed = run_figures(tmp_path, latch_measures(clk_q_fall=fall, clk_q_rise=rise), "latch")
    assert printed["clk_q_ps"] == pytest.approx(113.0)


@pytest.mark.parametrize("q_low, qn_low", [(0.83, 0.85), (0.85, 0.83)])
def test_latch_swing_is_the_smaller_output(tmp_path, q_low, qn_low):
    printed = run_figures(tmp_path, latch_measures(q_low=q_low, qn_low=qn_low), "latch")
    assert printed["swing_mv"] == pytest.approx(340.0)


def test_latch_units(tmp_path):
    printed = run_figures(tmp_path, latch_measures(held=-0.12, tail_low=0.205, tail=178.5e-6), "latch")
    assert printed["hold_mv"] == pytest.approx(-120.0)
    assert printed["tail_node_mv"] == pytest.approx(205.0)
    assert printed["itail_ua"] == pytest.approx(178.5)


@pytest.mark.parametrize("missing, figure", [("clk_q_rise", "clk_q_ps"), ("held", "hold_mv"), ("qn_high", "swing_mv")])
def test_latch_missing_measure_prints_no_number(tmp_path, missing, figure):
    values = latch_measures()
    del values[missing]
    assert run_figures(tmp_path, values, "latch").get(figure) is None


# Tail cell: the ratio error counts a current above or below four times IIN alike
@pytest.mark.parametrize("current, error", [("-212e-6", 6.0), ("-188e-6", 6.0), ("-200e-6", 0.0)])
def test_tail_ratio_error_either_side(tmp_path, current, error):
    printed = run_figures(tmp_path, {"i(vout)": current, "i(vlow)": "-170e-6"}, "tail")
    assert printed["ratio_error_pct"] == pytest.approx(error, abs=1e-9)
    assert printed["iout_ua"] == pytest.approx(-1e6 * float(current))
    assert printed["iout_low_ua"] == pytest.approx(170.0)


def test_bias_units(tmp_path):
    printed = run_figures(tmp_path, {"v(vbn)": "0.4987", "i(vdrain)": "-206.5e-6"}, "bias")
    assert printed["vbn_mv"] == pytest.approx(498.7)
    assert printed["itail_ua"] == pytest.approx(206.5)



# Toggle searches of the buffer, latch and gate decks, run on stand-in outputs

OUTPUTS = {"buf": ("Y", "YN"), "latch": ("Q", "QN"), "and2": ("Y", "YN"), "xor2": ("Y", "YN"), "mux2": ("Y", "YN")}
GHZ = 1e9


def search_block(bench):
    """The deck's toggle search: its control section from the search's first comment on."""
    control = (BENCHES / f"{bench}.sp").read_text().split(".control", 1)[1].split(".endc", 1)[0]
    start = control.index("\n* toggle rate")
    return control[start + 1:]


def run_search(tmp_path, bench, limits, halve=None, outputs=None, block=None):
    """Run a deck's toggle search on ideal outputs that swing 301 mV below limits[part] (in Hz) and 299 mV
    above it, and toggle at half the input rate above halve; returns (figures, log lines)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    positive, negative = OUTPUTS[bench]
    if not isinstance(limits, dict):
        limits = {1: limits}
    limit = str(limits[max(limits)])
    for part in sorted(limits, reverse=True)[1:]:
        limit = f"(part == {part} ? {limits[part]} : {limit})"
    halve = halve or 1e15
    sources = [f"Vp {positive} 0 PULSE({{vdd-0.03}} {{vdd-0.03-amp}} 150p 10p 10p {{per/2-10p}} {{per}})",
               f"Vn {negative} 0 PULSE({{vdd-0.03-amp}} {{vdd-0.03}} 150p 10p 10p {{per/2-10p}} {{per}})",
               f"Rp {positive} 0 1meg", f"Rn {negative} 0 1meg"]
    if outputs is not None:
        sources = [line for line in sources if line.split()[1] in outputs]
    deck = tmp_path / f"{bench}_search.sp"
    deck.write_text("\n".join([
        f"* stand-in outputs for the {bench} toggle search",
        ".param vdd=1.2 rate=1e9 part=1",
        f".param amp = {{rate < {limit} ? 0.301 : 0.299}}",
        f".param per = {{rate < {halve} ? 1/rate : 2/rate}}",
        *sources, ".control", "set num_threads=1", block or search_block(bench), ".endc", ".end", ""]))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    lines = [line.strip() for line in result.stdout.splitlines()]
    print("\n".join(line for line in lines if line.startswith(f"{bench}:") or " = " in line))
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match and match[1] == "max_toggle_ghz":
            assert match[1] not in figures, "max_toggle_ghz printed twice"
            figures[match[1]] = float(match[2])
    return figures, [line for line in lines if line.startswith(f"{bench}:")]


@pytest.mark.parametrize("bench, below", [("buf", 3.25), ("latch", 1.5), ("and2", 2.0), ("mux2", 1.75)])
def test_swing_just_above_300_mv_passes_and_just_below_fails(tmp_path, bench, below):
    """301 mV up to a listed rate and 299 mV from the next one on give that rate."""
    figures, lines = run_search(tmp_path, bench, (below + 0.125) * GHZ)
    assert figures == {"max_toggle_ghz": below}
    assert any(line.startswith(f"{bench}: {below + 0.25:g} GHz fails: swing 299") for line in lines)
    assert f"{bench}: {below + 0.5:g} GHz" not in " ".join(lines), "the search runs on after the first failing rate"


@pytest.mark.parametrize("bench", ["buf", "latch"])
def test_output_that_skips_edges_fails(tmp_path, bench):
    """An output at half the input rate from 3 GHz on keeps its swing, yet fails there."""
    figures, lines = run_search(tmp_path, bench, 100 * GHZ, halve=2.9 * GHZ)
    assert figures == {"max_toggle_ghz": 2.75}
    assert any(line.startswith(f"{bench}: 3 GHz fails:") and "2 output edges against 4" in line for line in lines)


@pytest.mark.parametrize("bench, top", [("buf", 8), ("latch", 7), ("xor2", 7)])
def test_every_listed_rate_passing_prints_the_top_and_says_so(tmp_path, bench, top):
    figures, lines = run_search(tmp_path, bench, 100 * GHZ)
    assert figures == {"max_toggle_ghz": top}
    assert any(f"up to the top of the list, {top} GHz" in line for line in lines)


@pytest.mark.parametrize("bench, lowest", [("buf", 2), ("latch", 1), ("and2", 1)])
def test_lowest_rate_failing_prints_no_figure(tmp_path, bench, lowest):
    figures, lines = run_search(tmp_path, bench, (lowest - 0.1) * GHZ)
    assert figures == {}
    assert f"{bench}: the lowest listed rate fails, so max_toggle_ghz is not printed" in lines


@pytest.mark.parametrize("bench", ["buf", "latch", "mux2"])
def test_missing_output_prints_no_figure(tmp_path, bench):
    """A run without the second output cannot be judged, so it ends the search with no figure."""
    figures, lines = run_search(tmp_path, bench, 100 * GHZ, outputs=OUTPUTS[bench][:1])
    assert figures == {}
    assert any("cannot be judged, so max_toggle_ghz is not printed" in line for line in lines)


@pytest.mark.parametrize("bench", ["buf", "and2"])
def test_run_cut_off_before_the_window_ends_prints_no_figure(tmp_path, bench):
    """The search's own tran line, ended 50 ps early in a copy, stands for a run that stops short."""
    block = search_block(bench)
    assert block.count("tran $&tmax $&stop 0 $&tmax") == 1
    block = block.replace("tran $&tmax $&stop 0 $&tmax", "let short = to - 50p\n    tran $&tmax $&short 0 $&tmax")
    figures, lines = run_search(tmp_path, bench, 100 * GHZ, block=block)
    assert figures == {}
    assert any("cannot be judged" in line for line in lines)


# The gates print the least rate over their inputs and the input that gave it
@pytest.mark.parametrize("bench, limits, least, pin", [
    ("and2", {1: 2.4, 2: 3.1}, 2.25, "B"),
    ("and2", {1: 3.1, 2: 2.4}, 2.25, "A"),
    ("xor2", {1: 2.9, 2: 2.6}, 2.5, "A"),
    ("mux2", {1: 3.4, 2: 2.1, 3: 2.9}, 2, "A"),
    ("mux2", {1: 3.4, 2: 2.9, 3: 2.1}, 2, "B"),
    ("mux2", {1: 2.1, 2: 2.9, 3: 3.4}, 2, "S"),
], ids=["and2 B lower", "and2 A lower", "xor2 A lower", "mux2 A lowest", "mux2 B lowest", "mux2 S lowest"])
def test_gate_prints_the_least_rate_over_its_inputs(tmp_path, bench, limits, least, pin):
    figures, lines = run_search(tmp_path, bench, {part: limit * GHZ for part, limit in limits.items()})
    assert figures == {"max_toggle_ghz": least}
    assert any(line.startswith(f"{bench}: the least rate is input {pin}'s") for line in lines)


def test_gate_input_failing_at_the_lowest_rate_prints_no_figure(tmp_path):
    """The first input searched passes up to 3 GHz; the second fails at 1 GHz."""
    figures, lines = run_search(tmp_path, "and2", {1: 3.1 * GHZ, 2: 0.9 * GHZ})
    assert figures == {}
    assert "and2: the lowest listed rate fails, so max_toggle_ghz is not printed" in lines


def test_toggle_judge_is_the_same_in_every_deck():
    """The lines that judge a rate, with the bench's name and output nets made common."""
    judged = {}
    for bench, (positive, negative) in OUTPUTS.items():
        block = search_block(bench)
        start = block.index("tran $&tmax $&stop 0 $&tmax")
        end = block.index("let passed = ghz", start)
        lines = [line.strip() for line in block[start:end].splitlines()]
        text = "\n".join(lines).replace(f"{bench}:", "BENCH:")
        judged[bench] = text.replace(f"v({positive.lower()})", "v(P)").replace(f"v({negative.lower()})", "v(N)")
    assert len(set(judged.values())) == 1, judged


@pytest.mark.parametrize("bench, first, last", [("buf", 2, 8), ("latch", 1, 7), ("and2", 1, 7), ("xor2", 1, 7),
                                                ("mux2", 1, 7)])
def test_search_plan(bench, first, last):
    block = search_block(bench)
    for line in (f"let first_ghz = {first}", f"let last_ghz = {last}", "let settle = 2", "let window = 2"):
        assert re.search(rf"^{re.escape(line)}$", block, re.M), f"{bench}.sp has no '{line}'"
    assert "let ghz = ghz + 0.25" in block
