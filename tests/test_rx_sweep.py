# Receiver sweep tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stand_in import write_wave  # noqa: E402
from upclat import rx_sweep as sweep  # noqa: E402

GOOD = {"swing_mv": 430.0, "hold_mv": 95.0, "idle_edges": 0, "max_toggle_ghz": 3.5, "high_mv": 2.0, "low_mv": 430.0}


# Netlists

def test_rppd_length_follows_the_kit_formula():
    assert sweep.rppd_length(1100) == pytest.approx(1.87)
    assert sweep.rppd_length(1330) == pytest.approx(2.32)


def test_skewed_candidate():
    text = sweep.candidate(dict(sweep.SKEWED, units=4, load=1.1))
    print(text)
    assert "XM3 YN A TAILO VSUB sg13_lv_nmos w=12u l=0.13u ng=6 m=1" in text
    assert "XM4 Y AN TAILO VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1" in text
    assert "XM6 TAILO VBN VSS VSUB sg13_lv_nmos w=16u l=0.5u ng=4 m=1" in text
    assert "XR1 VDD YN VSUB rppd w=0.5u l=1.87u b=0" in text
    assert "VREF" not in text


def test_offset_candidate_makes_its_reference():
    text = sweep.candidate(sweep.PLANNED)
    print(text)
    assert "XM4 Y VREF TAILO VSUB sg13_lv_nmos w=4u l=0.13u ng=2 m=1" in text
    assert "XM11 VREF VBN VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1" in text
    assert f"XR3 VDD VREF VSUB rppd w=0.5u l={sweep.rppd_length(0.26 / 50e-6):g}u b=0" in text


def test_buffer_alone_has_no_second_pair():
    text = sweep.candidate({"kind": "none", "load": 1.33})
    assert "TAILO" not in text and "XM3 " not in text


def test_unknown_kind_fails():
    with pytest.raises(sweep.SweepError, match="no receiver kind 'crossed'"):
        sweep.candidate(dict(sweep.SKEWED, kind="crossed"))


def test_points_have_unique_labels():
    labels = [sweep.label(point) for point in sweep.POINTS]
    assert len(labels) == len(set(labels))


# Bench

def test_bench_body_adds_two_buffers_and_their_output():
    body = sweep.bench_body((ROOT / "benches" / "rx.sp").read_text())
    text = "\n".join(body)
    assert "Xafter1 L1 L1N S1 S1N VBN VDD VSS VDD VSS upclat_buf_1" in text
    assert "Xafter2 S1 S1N S2 S2N VBN VDD VSS VDD VSS upclat_buf_1" in text
    assert "wrdata $file input output common after" in text
    assert body.index('echo "deck done"') == body.index(".endc") - 1
    assert ".end" not in [line.strip() for line in body]


@pytest.mark.parametrize("missing", ["Xload1 ", "wrdata $file input output common", ".endc"])
def test_bench_without_its_anchors_fails(missing):
    text = (ROOT / "benches" / "rx.sp").read_text()
    broken = "\n".join(line for line in text.splitlines() if missing not in line)
    with pytest.raises(sweep.SweepError, match="no Xload1 line, idle wrdata line or .endc"):
        sweep.bench_body(broken)


# Judging

def test_good_figures_pass():
    assert sweep.passes(GOOD)


@pytest.mark.parametrize("name, value", [("swing_mv", 299.9), ("swing_mv", 500.1), ("hold_mv", 49.9), ("hold_mv", -95.0),
                                         ("idle_edges", 1), ("max_toggle_ghz", 2.75), ("high_mv", 30.1),
                                         ("low_mv", 299.9)])
def test_figure_just_past_its_limit_fails(name, value):
    assert not sweep.passes(dict(GOOD, **{name: value}))


@pytest.mark.parametrize("name, value", [("swing_mv", 300.0), ("swing_mv", 500.0), ("hold_mv", 50.0), ("max_toggle_ghz", 3.0),
                                         ("high_mv", 30.0), ("low_mv", 300.0)])
def test_figure_at_its_limit_passes(name, value):
    assert sweep.passes(dict(GOOD, **{name: value}))


def test_missing_figure_fails():
    figures = dict(GOOD)
    del figures["max_toggle_ghz"]
    assert not sweep.passes(figures)


def test_levels_take_the_worse_output(tmp_path):
    module = sweep.post_module()
    period = 1e-9
    times = [k * period / 50 for k in range(int(module.run_stop(1) / period * 50) + 1)]
    edges = [module.FIRST_EDGE + 40e-12 + k * period / 2 for k in range(40)]
    state = [(-1) ** sum(1 for edge in edges if edge <= time) * -1 for time in times]
    columns = {"input": [0.37 * value for value in state], "output": [0.4 * value for value in state],
               "v(y)": [1.08 - 0.20 + 0.19 * value for value in state], "v(yn)": [1.08 - 0.22 - 0.20 * value for value in state],
               "supply": [370e-6] * len(times)}
    write_wave(tmp_path / "rx_run_1000mhz.txt", times, columns)
    found = sweep.levels(module, tmp_path, 1.08)
    assert found["high_mv"] == pytest.approx(20.0, abs=0.01)
    assert found["low_mv"] == pytest.approx(390.0, abs=0.01)


def test_held_difference_after_two_buffers(tmp_path):
    module = sweep.post_module()
    times = [k * 10e-12 for k in range(4401)]
    for phase, held in ((1, 0.30), (0, 0.25)):
        write_wave(tmp_path / f"rx_idle_{phase}.txt", times,
                   {"input": [0.0] * len(times), "output": [0.1] * len(times), "common": [0.0] * len(times),
                    "after": [held if time < 30e-9 else held - 0.01 for time in times]})
    assert sweep.after_buffers(module, tmp_path) == pytest.approx([0.30, 0.29, 0.25, 0.24])


def test_missing_after_column_fails(tmp_path):
    module = sweep.post_module()
    times = [k * 10e-12 for k in range(4401)]
    for phase in (1, 0):
        write_wave(tmp_path / f"rx_idle_{phase}.txt", times, {"input": [0.0] * len(times), "output": [0.1] * len(times)})
    with pytest.raises(module.WaveError, match="no column after"):
        sweep.after_buffers(module, tmp_path)


# Command line

def test_extracted_needs_name_and_path(capsys):
    with pytest.raises(SystemExit) as stopped:
        sweep.main(["--extracted", "drawn"])
    assert stopped.value.code == 2
    assert "give NAME=PATH" in capsys.readouterr().err


def test_unreadable_extracted_netlist_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        sweep.main(["--extracted", f"drawn={tmp_path / 'none.spice'}"])
    assert stopped.value.code == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_support_cells_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "WORK", tmp_path / "work")
    monkeypatch.chdir(ROOT)
    code = sweep.main(["--cells", str(tmp_path), "--corner", sweep.SLOW])
    assert code == 1
    assert "upclat_buf_1.spice: cannot read it" in capsys.readouterr().err
