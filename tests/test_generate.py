# Netlist-to-PCell generator tests

import contextlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "python"))

from upclat.files import own_temporary_folder  # noqa: E402
from upclat.netlist import NetlistError, parse_number, read_netlist  # noqa: E402

CASES = REPO / "tests" / "cases" / "netlists"
SCRIPT = REPO / "layout" / "pcells.py"
KIT_KLAYOUT = Path("ihp-sg13g2") / "libs.tech" / "klayout"

# Generator runs whose TMPDIR is their own output folder, by PYTHONDONTWRITEBYTECODE
HOSTILE = {"tmpdir_bytecode": None, "tmpdir_no_bytecode": "1"}

# PCell, fingers, finger width and length in nm, in netlist order
BUFFER = {
    "M1": ("nmos", 2, 2000, 130),
    "M2": ("nmos", 2, 2000, 130),
    "M3": ("nmos", 1, 2000, 130),
    "M4": ("nmos", 1, 2000, 130),
    "M5": ("nmos", 4, 4000, 500),
    "M6": ("pmos", 2, 300, 130),
    "R1": ("rppd", 1, 500, 3500),
    "R2": ("rppd", 2, 500, 3500),
}


def environment(**changes):
    result = dict(os.environ)
    result["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO / "python"), result.get("PYTHONPATH")]))
    for name, value in changes.items():
        if value is None:
            result.pop(name, None)
        else:
            result[name] = value
    return result


def generate_command(netlist, output):
    return [sys.executable, "-m", "upclat.generate", str(netlist), str(output)]


def run_generate(netlist, output, env=None):
    return subprocess.run(
        generate_command(netlist, output),
        capture_output=True,
        text=True,
        env=env or environment(),
        stdin=subprocess.DEVNULL,
    )


def kit_environment():
    # A missing tool or kit fails the test instead of skipping it.
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT_KLAYOUT
    if not kit.is_dir():
        pytest.fail(f"{kit} does not exist")
    return environment(KLAYOUT_PATH=str(kit))


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    """Start the KLayout runs together, since each one loads the kit's PCells."""
    env = kit_environment()
    folders = {name: tmp_path_factory.mktemp(name) for name in ("good", "bad", "gds", *HOSTILE)}
    commands = {
        "good": generate_command(CASES / "upclat_buf_1.cdl", folders["good"] / "upclat_buf_1.oas"),
        "bad": [
            "klayout", "-n", "sg13g2", "-zz", "-r", str(SCRIPT),
            "-rd", f"netlist={CASES / 'bad_x_prefix.cdl'}",
            "-rd", f"output={folders['bad'] / 'upclat_small.oas'}",
        ],
        "gds": [
            "klayout", "-n", "sg13g2", "-zz", "-r", str(SCRIPT),
            "-rd", f"netlist={CASES / 'upclat_buf_1.cdl'}",
            "-rd", f"output={folders['gds'] / 'upclat_buf_1.gds'}",
        ],
    }
    for name in HOSTILE:
        commands[name] = generate_command(CASES / "upclat_buf_1.cdl", folders[name] / "upclat_buf_1.oas")

    with contextlib.ExitStack() as stack:
        # Give each run a temporary folder of its own, apart from its output folder
        environments = {name: stack.enter_context(own_temporary_folder(env)) for name in commands}

        # Point the generator's own temporary folder at its output folder, with and without bytecode
        for name, bytecode in HOSTILE.items():
            environments[name] = environment(
                KLAYOUT_PATH=env["KLAYOUT_PATH"], TMPDIR=str(folders[name]), PYTHONDONTWRITEBYTECODE=bytecode
            )

        print(f"starting {len(commands)} KLayout runs: {', '.join(commands)}")
        processes = {
            name: subprocess.Popen(
                command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True,
                env=environments[name],
            )
            for name, command in commands.items()
        }
        results = {}
        for name, process in processes.items():
            stdout, stderr = process.communicate()
            results[name] = (process.returncode, stdout, stderr, folders[name])
    return results


def read_layout(path):
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(path))
    return klayout.db, layout


def layer_box(database, layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"layer {layer}/{datatype} is missing"
    return database.Region(cell.begin_shapes_rec(index)).bbox()


# Generated layout

def test_good_netlist_writes_only_the_layout(kit_runs):
    returncode, stdout, stderr, folder = kit_runs["good"]
    assert returncode == 0, stderr
    assert sorted(path.name for path in folder.iterdir()) == ["upclat_buf_1.oas"]
    progress = [line.split(":")[0] for line in stdout.splitlines() if line.split(":")[0] in BUFFER]
    assert progress == list(BUFFER)


@pytest.mark.parametrize("name", HOSTILE)
def test_output_folder_as_tmpdir_keeps_only_the_layout(kit_runs, name):
    returncode, stdout, stderr, folder = kit_runs[name]
    assert returncode == 0, stderr
    assert sorted(path.name for path in folder.iterdir()) == ["upclat_buf_1.oas"]


def test_top_cell_is_named_after_the_subckt(kit_runs):
    database, layout = read_layout(kit_runs["good"][3] / "upclat_buf_1.oas")
    assert [cell.name for cell in layout.top_cells()] == ["upclat_buf_1"]
    assert layout.dbu == pytest.approx(0.001)
    assert "by layout/pcells.py" in layout.meta_info_value("upclat_generated")


def test_one_instance_per_finger_with_properties(kit_runs):
    database, layout = read_layout(kit_runs["good"][3] / "upclat_buf_1.oas")
    top = layout.top_cells()[0]
    fingers = {}
    for instance in top.each_inst():
        device = instance.property("device")
        finger = instance.property("finger")
        assert device in BUFFER
        assert isinstance(finger, int)
        fingers.setdefault(device, []).append(finger)

        pcell, _, width, length = BUFFER[device]
        cell = instance.cell
        assert cell.basic_name() == pcell
        if pcell == "rppd":
            assert layer_box(database, layout, cell, 5, 0).width() == width
        else:
            assert layer_box(database, layout, cell, 1, 0).height() == width
            assert layer_box(database, layout, cell, 5, 0).width() == length

    assert sum(len(found) for found in fingers.values()) == 15
    for device, (_, count, _, _) in BUFFER.items():
        assert sorted(fingers[device]) == list(range(count)), device


def test_instances_sit_in_a_row_in_netlist_order(kit_runs):
    database, layout = read_layout(kit_runs["good"][3] / "upclat_buf_1.oas")
    top = layout.top_cells()[0]
    order = list(BUFFER)
    instances = sorted(
        top.each_inst(), key=lambda instance: (order.index(instance.property("device")), instance.property("finger"))
    )
    assert all(instance.trans.disp.y == 0 for instance in instances)
    boxes = [instance.bbox() for instance in instances]
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right >= 1000


def test_klayout_script_refuses_a_bad_netlist(kit_runs):
    returncode, stdout, stderr, folder = kit_runs["bad"]
    assert returncode != 0
    assert "bad_x_prefix.cdl, line 4" in stderr
    assert "spiceprefix" in stderr
    assert list(folder.iterdir()) == []


def test_klayout_script_refuses_gds_output(kit_runs):
    returncode, stdout, stderr, folder = kit_runs["gds"]
    assert returncode != 0
    assert ".oas" in stderr
    assert list(folder.iterdir()) == []


# Bad netlists

BAD = [
    ("bad_x_prefix.cdl", "line 4", "spiceprefix"),
    ("bad_no_subckt.cdl", "line 2", "no .subckt"),
    ("bad_empty.cdl", "line 1", "without a .subckt"),
    ("bad_second_subckt.cdl", "line 7", "a second .subckt"),
    ("bad_unknown_model.cdl", "line 4", "unknown model 'sg13_hv_nmos'"),
    ("bad_unknown_resistor.cdl", "line 5", "unknown model 'rsil'"),
    ("bad_unknown_letter.cdl", "line 5", "device letter 'C'"),
    ("bad_garbled.cdl", "line 5", "device letter 't'"),
    ("bad_bad_number.cdl", "line 4", "cannot read w=4q"),
    ("bad_continued_error.cdl", "lines 4-5", "cannot read l=0.13z"),
    ("bad_missing_w.cdl", "line 4", "parameter w is missing"),
    ("bad_missing_l.cdl", "line 5", "parameter l is missing"),
    ("bad_ng_zero.cdl", "line 4", "ng=0 is not a positive whole number"),
    ("bad_ng_fraction.cdl", "line 4", "ng=1.5 is not a positive whole number"),
    ("bad_m_zero.cdl", "line 4", "m=0 is not a positive whole number"),
    ("bad_resistor_m_word.cdl", "line 5", "m=two is not a positive whole number"),
    ("bad_bends_negative.cdl", "line 5", "b=-1 is not a non-negative whole number"),
    ("bad_width_off_grid.cdl", "line 4", "w=0.31u split into ng=4 fingers is off"),
    ("bad_width_tiny.cdl", "line 4", "w=1f split into ng=1 fingers is off"),
    ("bad_length_off_grid.cdl", "line 4", "l=0.132u is not on the 5 nm grid"),
    ("bad_missing_ends.cdl", "line 2", "has no .ends"),
    ("bad_not_text.cdl", "line 3", "not UTF-8"),
    ("bad_tie_no_area.cdl", "line 3", "parameter A is missing"),
]


@pytest.mark.parametrize("name, line, problem", BAD)
def test_bad_netlist_fails_with_its_line(tmp_path, name, line, problem):
    result = run_generate(CASES / name, tmp_path / "out.oas")
    assert result.returncode != 0
    assert f"{name}, {line}:" in result.stderr
    assert problem in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_bad_netlist_message_quotes_the_line():
    with pytest.raises(NetlistError, match=r'"M1 Y A VSS VSUB sg13_lv_nmos w=4q l=0\.13u ng=2 m=1"'):
        read_netlist(CASES / "bad_bad_number.cdl")


def test_missing_netlist_fails(tmp_path):
    result = run_generate(CASES / "absent.cdl", tmp_path / "out.oas")
    assert result.returncode != 0
    assert "absent.cdl: cannot read the netlist" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_unreadable_netlist_fails(tmp_path):
    result = run_generate(tmp_path, tmp_path / "out.oas")
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_sizes_on_the_limits_are_accepted():
    netlist = read_netlist(CASES / "limits.cdl")
    first, second, resistor = netlist.devices
    assert (first.ng, first.parameters["w"], first.parameters["l"]) == (4, pytest.approx(0.3e-6), pytest.approx(0.135e-6))
    assert (second.ng, second.m) == (1, 1)
    assert resistor.parameters["w"] == pytest.approx(0.505e-6)
    assert resistor.bends == 0


def test_buffer_netlist_contents():
    netlist = read_netlist(CASES / "upclat_buf_1.cdl")
    assert netlist.name == "upclat_buf_1"
    assert netlist.ports == ["A", "AN", "Y", "YN", "VBN", "VDD", "VSS", "VNW", "VSUB"]
    assert netlist.pininfo["A"] == "input" and netlist.pininfo["YN"] == "output"
    assert netlist.pininfo["VSUB"] == "inout"
    tail = netlist.devices[4]
    assert (tail.name, tail.nets, tail.ng, tail.m) == ("M5", ("tail", "VBN", "VSS", "VSUB"), 4, 1)
    assert tail.parameters == {"w": pytest.approx(16e-6), "l": pytest.approx(0.5e-6)}
    load = netlist.devices[7]
    assert (load.kind, load.nets, load.m, load.bends) == ("rppd", ("VDD", "Y", "VSUB"), 2, 0)
    assert load.value == pytest.approx(1938.419)


# Tools and kit

def test_gds_output_is_refused_before_klayout(tmp_path):
    result = run_generate(CASES / "upclat_buf_1.cdl", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "must be an OASIS file ending in .oas" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_unset_pdk_root_fails(tmp_path):
    result = run_generate(CASES / "upclat_buf_1.cdl", tmp_path / "out.oas", environment(PDK_ROOT=None))
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_kit_fails(tmp_path):
    output = tmp_path / "out"
    output.mkdir()
    result = run_generate(CASES / "upclat_buf_1.cdl", output / "out.oas", environment(PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "does not exist (check PDK_ROOT)" in result.stderr
    assert list(output.iterdir()) == []


def fake_tools(tmp_path, klayout_body):
    pdk_root = tmp_path / "pdk"
    (pdk_root / KIT_KLAYOUT).mkdir(parents=True)
    tools = tmp_path / "bin"
    tools.mkdir()
    if klayout_body is not None:
        klayout = tools / "klayout"
        klayout.write_text("#!/bin/sh\n" + klayout_body)
        klayout.chmod(0o755)
    output = tmp_path / "out"
    output.mkdir()
    return environment(PDK_ROOT=str(pdk_root), PATH=str(tools)), output / "upclat_buf_1.oas"


def test_klayout_missing_from_path_fails(tmp_path):
    env, output = fake_tools(tmp_path, None)
    result = run_generate(CASES / "upclat_buf_1.cdl", output, env)
    assert result.returncode != 0
    assert "klayout is not on PATH" in result.stderr
    assert list(output.parent.iterdir()) == []


def test_klayout_without_output_fails(tmp_path):
    env, output = fake_tools(tmp_path, "exit 0\n")
    result = run_generate(CASES / "upclat_buf_1.cdl", output, env)
    assert result.returncode != 0
    assert "did not write" in result.stderr
    assert list(output.parent.iterdir()) == []


def test_klayout_failure_removes_partial_output(tmp_path):
    body = 'for word in "$@"; do case "$word" in output=*) echo partial > "${word#output=}";; esac; done\nexit 3\n'
    env, output = fake_tools(tmp_path, body)
    output.write_text("stale\n")
    result = run_generate(CASES / "upclat_buf_1.cdl", output, env)
    assert result.returncode != 0
    assert "status 3" in result.stderr
    assert list(output.parent.iterdir()) == []


# Numbers

@pytest.mark.parametrize(
    "text, value",
    [
        ("2f", 2e-15),
        ("3p", 3e-12),
        ("720n", 720e-9),
        ("0.13u", 0.13e-6),
        ("0.13U", 0.13e-6),
        ("1.5m", 1.5e-3),
        ("1.5M", 1.5e-3),
        ("4k", 4e3),
        ("2meg", 2e6),
        ("2MEG", 2e6),
        ("22.295e-6", 22.295e-6),
        ("1E3", 1e3),
        ("1e-6u", 1e-12),
        (".5u", 0.5e-6),
        ("-2", -2.0),
        ("1938.419", 1938.419),
    ],
)
def test_number_suffixes(text, value):
    assert parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4q", "u", "1..2", "", "1e", "2mega", "meg", "1,5u", "1e400"])
def test_bad_numbers_are_refused(text):
    with pytest.raises(ValueError):
        parse_number(text)


# Ties are read as connections with no PCell
def test_ties_are_read_as_connections():
    netlist = read_netlist(CASES / "ties.cdl")
    assert [(device.name, device.kind, device.nets, device.model) for device in netlist.devices] == [
        ("RR1", "tie", ("VNW", "VDD"), "ntap1"),
        ("RR2", "tie", ("VSUB", "VSS"), "ptap1"),
    ]

