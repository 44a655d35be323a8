# Buffer bench figures

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "buf.sp"
FIGURES = ("delay_ps", "swing_mv", "itail_ua")
MEASURES = ("delay_rise", "delay_fall", "y_high", "y_low", "yn_high", "yn_low", "tail")


def figure_lines():
    """The bench's own lines that turn its measures into figures."""
    control = BENCH.read_text().split(".control", 1)[1].split(".endc", 1)[0]
    lines = [line.strip() for line in control.splitlines()]
    found = [line for line in lines if re.match(rf"(let|echo \")\s*({'|'.join(FIGURES)})\b", line)]
    assert len(found) == 2 * len(FIGURES), f"{BENCH} has no let and echo line for some of {FIGURES}"
    return found


def run_figures(tmp_path, measures):
    """Run the bench's figure lines in ngspice on given measures and return what it prints."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assigned = [f"let {name} = {value}" for name, value in measures.items()]
    deck = tmp_path / "figures.sp"
    deck.write_text("\n".join(["* buffer bench figures", ".control", *assigned, *figure_lines(), ".endc", ".end", ""]))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S*)", line.strip())
        if match and match[1] in FIGURES:
            printed[match[1]] = float(match[2]) if match[2] else None
    return printed


def measures(**changes):
    values = dict(delay_rise=30e-12, delay_fall=30e-12, y_high=1.2, y_low=0.8, yn_high=1.2, yn_low=0.8, tail=200e-6)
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
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    line = next((line for line in result.stdout.splitlines() if line.startswith("buf typ_1p20V_25C:")), None)
    assert line, f"the bench printed no figures:\n{result.stdout}\n{result.stderr}"
    values = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.e]+)", line)}

    # The load is the schematic's rppd value; its end resistance is in that value
    load = float(re.search(r"^RR1 \S+ \S+ (\S+)", (ROOT / "cdl" / "upclat_buf_1.cdl").read_text(), re.M)[1])
    expected = values["itail_ua"] * 1e-6 * load * 1e3
    print(f"swing {values['swing_mv']:.1f} mV, tail {values['itail_ua']:.1f} uA x {load:.0f} Ohm = {expected:.1f} mV")
    assert values["swing_mv"] == pytest.approx(expected, rel=0.05)
