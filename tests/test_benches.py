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

