# LEF writer tests

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat import lef  # noqa: E402
from upclat.template import TemplateError, load, to_nm  # noqa: E402

TEMPLATE = ROOT / "layout" / "template.yaml"
CASES = ROOT / "tests" / "cases" / "lef"
CDL = CASES / "lef_case.cdl"

DRAWING = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
BOUNDARY = (189, 4)

GOOD_PINS = [
    {"name": "VSS", "metal": "Metal1", "box": (0, -300, 1920, 300)},
    {"name": "VDD", "metal": "Metal1", "box": (0, 9780, 1920, 10380)},
    {"name": "VNW", "metal": "Metal1", "box": (0, 600, 1920, 900)},
    {"name": "VNW", "metal": "Metal1", "box": (0, 9180, 1920, 9480)},
    {"name": "VSUB", "metal": "Metal1", "box": (0, 1440, 1920, 1740)},
    {"name": "VSUB", "metal": "Metal1", "box": (0, 8340, 1920, 8640)},
    {"name": "VSS", "metal": "Metal3", "box": (0, -500, 1920, 500)},
    {"name": "VDD", "metal": "Metal3", "box": (0, 9580, 1920, 10580)},
    {"name": "VBN", "metal": "Metal3", "box": (0, 4940, 1920, 5140)},
    {"name": "A", "metal": "Metal2", "box": (620, 2520, 820, 6300)},
    {"name": "Y", "metal": "Metal2", "box": (1100, 3360, 1300, 7560)},
]
GOOD_WIRES = [
    ("Metal2", (620, 2300, 820, 6800)),
    ("Metal2", (0, -200, 480, 200)),
    ("Metal2", (1440, -200, 1920, 200)),
    ("Metal1", (1500, 200, 1700, 1200)),
]
DEVICE_POLYGON = [(300, 2200), (1000, 2200), (1000, 2500), (600, 2500), (600, 3000), (300, 3000)]


def good_cell():
    return {
        "name": "lef_case",
        "width": 1920,
        "height": 10080,
        "pins": copy.deepcopy(GOOD_PINS),
        "wires": list(GOOD_WIRES),
        "labels": [],
    }


def pin_named(cell, name):
    return next(pin for pin in cell["pins"] if pin["name"] == name)


def write_gds(path, cell):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell["name"])

    def layer(spec):
        return layout.layer(*spec)

    top.shapes(layer(BOUNDARY)).insert(kdb.Box(0, 0, cell["width"], cell["height"]))
    for pin in cell["pins"]:
        box = kdb.Box(*pin["box"])
        if pin.get("drawn", True):
            top.shapes(layer(DRAWING[pin["metal"]])).insert(box)
        top.shapes(layer(PIN[pin["metal"]])).insert(box)
        label = pin.get("label", pin["name"])
        if label:
            top.shapes(layer(LABEL[pin["metal"]])).insert(kdb.Text(label, kdb.Trans(box.center())))
    for metal, box in cell["wires"]:
        top.shapes(layer(DRAWING[metal])).insert(kdb.Box(*box))
    for metal, name, point in cell["labels"]:
        top.shapes(layer(LABEL[metal])).insert(kdb.Text(name, kdb.Trans(kdb.Point(*point))))

    # Add a device cell that carries an unlabelled Metal1 pin, as the kit's PCells do
    device = layout.create_cell("device")
    device.shapes(layer(DRAWING["Metal1"])).insert(kdb.Polygon([kdb.Point(*point) for point in DEVICE_POLYGON]))
    device.shapes(layer(PIN["Metal1"])).insert(kdb.Box(300, 2200, 600, 2500))
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    layout.write(str(path))
    return path


def run_writer(tmp_path, capsys, cell=None, cdl=CDL, template=TEMPLATE, gds=None):
    if gds is None:
        gds = write_gds(tmp_path / f"{cell['name']}.gds", cell)
    output = tmp_path / "out" / "cell.lef"
    code = lef.main(["--template", str(template), "--cdl", str(cdl), str(gds), str(output)])
    captured = capsys.readouterr()
    return code, output, captured.out, captured.err


def expect_pass(tmp_path, capsys, cell, **options):
    code, output, out, err = run_writer(tmp_path, capsys, cell, **options)
    assert code == 0, err
    assert out.splitlines()[-1].startswith(f"upclat.lef: {cell['name']}: ")
    return output.read_text()


def expect_failure(tmp_path, capsys, cell=None, *needles, **options):
    code, output, out, err = run_writer(tmp_path, capsys, cell, **options)
    assert code == 1
    assert "upclat.lef: error: " in err
    for needle in needles:
        assert needle in err, err
    assert not output.exists()
    assert not output.parent.exists() or not list(output.parent.iterdir())
    return err


def write_cdl(path, name, ports, devices):
    pininfo = " ".join(f"{port}:{'B' if port.startswith('V') else 'I'}" for port in ports)
    text = f"* test netlist\n.subckt {name} {' '.join(ports)}\n*.PININFO {pininfo}\n{devices}.ends\n.end\n"
    path.write_text(text)
    return path


def parse_lef(text):
    """Return the pin order and, for each pin and for OBS, a region per layer."""
    order = []
    shapes = {}
    section = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = words[1]
            order.append(section)
        elif words[:1] == ["OBS"]:
            section = "OBS"
        elif words[:1] == ["LAYER"] and section:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            left, bottom, right, top = (to_nm(float(word)) for word in words[1:5])
            region = shapes.setdefault(section, {}).setdefault(layer, kdb.Region())
            region.insert(kdb.Box(left, bottom, right, top))
    return order, shapes


# Good cell

def test_good_cell_matches_expected_lef(tmp_path, capsys):
    print("good cell against the expected LEF")
    text = expect_pass(tmp_path, capsys, good_cell())
    assert text == (CASES / "lef_case.lef").read_text()
    assert str(tmp_path) not in text


def test_good_cell_pins_and_obstructions(tmp_path, capsys):
    print("good cell: size, port order, pins and obstructions")
    cell = good_cell()
    text = expect_pass(tmp_path, capsys, cell)
    assert "  SIZE 1.92 BY 10.08 ;" in text
    order, shapes = parse_lef(text)
    assert order == ["Y", "A", "VBN", "VDD", "VSS", "VNW", "VSUB"]

    layout = kdb.Layout()
    layout.read(str(tmp_path / "lef_case.gds"))
    top = layout.cell("lef_case")
    for metal in ("Metal1", "Metal2", "Metal3"):
        expected_pins = kdb.Region()
        for pin in cell["pins"]:
            if pin["metal"] == metal:
                expected_pins.insert(kdb.Box(*pin["box"]))
        written_pins = kdb.Region()
        for name in order:
            written_pins += shapes[name].get(metal, kdb.Region())
        obstruction = shapes["OBS"].get(metal, kdb.Region())
        drawing = kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[metal])))

        assert (written_pins ^ expected_pins).is_empty(), metal
        assert (obstruction & written_pins).is_empty(), metal
        assert ((obstruction + written_pins) ^ drawing).is_empty(), metal
    assert not shapes["OBS"]["Metal1"].is_empty()
    assert not shapes["OBS"]["Metal2"].is_empty()


def test_antenna_gate_area_per_net(tmp_path, capsys):
    print("gate area summed over fingers and multipliers, only on gate nets")
    text = expect_pass(tmp_path, capsys, good_cell())
    blocks = dict(re.findall(r"  PIN (\w+)\n(.*?)  END \1\n", text, re.S))
    assert "ANTENNAGATEAREA 1.04 LAYER Metal2 ;" in blocks["A"]
    assert "ANTENNAGATEAREA 8 LAYER Metal3 ;" in blocks["VBN"]
    assert "ANTENNAGATEAREA 0.13 LAYER Metal1 ;" in blocks["VSUB"]
    for name in ("Y", "VDD", "VSS", "VNW"):
        assert "ANTENNA" not in blocks[name]


def test_output_does_not_depend_on_folder(tmp_path, capsys):
    print("same cell written from two folders")
    texts = []
    for folder in ("one", "two/deeper"):
        place = tmp_path / folder
        place.mkdir(parents=True)
        texts.append(expect_pass(place, capsys, good_cell()))
    assert texts[0] == texts[1]


# Signal pins

@pytest.mark.parametrize("shift", [-5, 0, 5])
def test_signal_pin_on_vertical_track(tmp_path, capsys, shift):
    print(f"pin A moved {shift} nm from its track")
    cell = good_cell()
    left, bottom, right, top = pin_named(cell, "A")["box"]
    pin_named(cell, "A")["box"] = (left + shift, bottom, right + shift, top)
    cell["wires"] = [wire for wire in cell["wires"] if wire[1][0] != 620]
    if shift:
        expect_failure(tmp_path, capsys, cell, "pin A on Metal2", "5 nm off the vertical track at x 0.72")
    else:
        expect_pass(tmp_path, capsys, cell)


@pytest.mark.parametrize("width", [190, 210])
def test_signal_pin_width(tmp_path, capsys, width):
    print(f"pin Y {width} nm wide")
    cell = good_cell()
    left, bottom, right, top = pin_named(cell, "Y")["box"]
    half = width // 2
    pin_named(cell, "Y")["box"] = (1200 - half, bottom, 1200 + half, top)
    expect_failure(tmp_path, capsys, cell, "pin Y on Metal2", f"is {width / 1000:g} um wide, not 0.2 um")


@pytest.mark.parametrize("length, passes", [(1250, False), (1260, True)])
def test_signal_pin_length(tmp_path, capsys, length, passes):
    print(f"pin Y {length} nm long")
    cell = good_cell()
    pin_named(cell, "Y")["box"] = (1100, 3360, 1300, 3360 + length)
    if passes:
        expect_pass(tmp_path, capsys, cell)
    else:
        expect_failure(tmp_path, capsys, cell, "pin Y on Metal2", "is 1.25 um long, shorter than 1.26 um")


@pytest.mark.parametrize(
    "box, passes",
    [
        ((1100, 2100, 1300, 7980), True),
        ((1100, 2095, 1300, 7980), False),
        ((1100, 2100, 1300, 7985), False),
    ],
)
def test_signal_pin_zone(tmp_path, capsys, box, passes):
    print(f"pin Y from y {box[1]} to {box[3]} nm")
    cell = good_cell()
    pin_named(cell, "Y")["box"] = box
    if passes:
        expect_pass(tmp_path, capsys, cell)
    else:
        expect_failure(tmp_path, capsys, cell, "pin Y on Metal2", "leaves the pin zone y 2.1 to 7.98")


@pytest.mark.parametrize("shift", [-5, 5])
def test_metal3_pin_on_horizontal_track(tmp_path, capsys, shift):
    print(f"bias track moved {shift} nm from y 5.04")
    cell = good_cell()
    left, bottom, right, top = pin_named(cell, "VBN")["box"]
    pin_named(cell, "VBN")["box"] = (left, bottom + shift, right, top + shift)
    expect_failure(tmp_path, capsys, cell, "pin VBN on Metal3", "5 nm off the horizontal track at y 5.04")


def test_pin_without_drawing_fails(tmp_path, capsys):
    print("pin Y with no Metal2 drawing under it")
    cell = good_cell()
    pin_named(cell, "Y")["drawn"] = False
    expect_failure(tmp_path, capsys, cell, "pin Y on Metal2", "does not lie on Metal2 drawing")


def test_pins_of_two_nets_touching_fail(tmp_path, capsys):
    print("pins A and Y touching on Metal2")
    cell = good_cell()
    cell["pins"].append({"name": "Y", "metal": "Metal2", "box": (820, 2520, 1020, 4000)})
    expect_failure(tmp_path, capsys, cell, "pins A and Y touch on Metal2")


# Boundary

@pytest.mark.parametrize("width", [2000, 1900])
def test_width_not_whole_sites_fails(tmp_path, capsys, width):
    print(f"boundary {width} nm wide")
    cell = good_cell()
    cell["width"] = width
    expect_failure(tmp_path, capsys, cell, f"is {width / 1000:g} um wide, not a whole number of 0.48 um sites")


def test_wrong_height_fails(tmp_path, capsys):
    print("boundary 10.00 um high")
    cell = good_cell()
    cell["height"] = 10000
    expect_failure(tmp_path, capsys, cell, "is 10 um high, not 10.08 um")


# Ports and labels

def test_port_without_pin_fails(tmp_path, capsys):
    print("port A with no pin")
    cell = good_cell()
    cell["pins"] = [pin for pin in cell["pins"] if pin["name"] != "A"]
    expect_failure(tmp_path, capsys, cell, "port A of lef_case has no pin rectangle")


def test_label_that_is_no_port_fails(tmp_path, capsys):
    print("pin labelled Z, which is no port")
    cell = good_cell()
    cell["pins"].append({"name": "Z", "metal": "Metal2", "box": (140, 2520, 340, 6300)})
    expect_failure(tmp_path, capsys, cell, "label Z at (0.24, 4.41) on Metal2.label is not a port of lef_case")


def test_label_off_every_pin_fails(tmp_path, capsys):
    print("label A outside every pin rectangle")
    cell = good_cell()
    cell["labels"].append(("Metal2", "A", (1700, 5000)))
    expect_failure(tmp_path, capsys, cell, "label A at (1.7, 5) on Metal2.label lies on no Metal2.pin rectangle")


def test_pin_without_label_fails(tmp_path, capsys):
    print("Metal2 pin rectangle with no label")
    cell = good_cell()
    cell["pins"].append({"name": "A", "metal": "Metal2", "box": (140, 2520, 340, 6300), "label": None})
    expect_failure(tmp_path, capsys, cell, "Metal2.pin rectangle at x 0.14 to 0.34, y 2.52 to 6.3 has no label")


# Cell classes

@pytest.mark.parametrize(
    "name, devices, expected",
    [
        ("upclat_spacer_1", "", "CORE SPACER"),
        ("upclat_spacer_1", "RR1 VDD VSS 1k $SUB=VSUB $[rppd] w=1u l=1u\n", "CORE"),
        ("upclat_endcap_tie", "", "ENDCAP PRE"),
        ("upclat_endcap", "", "ENDCAP POST"),
    ],
)
def test_macro_class(tmp_path, capsys, name, devices, expected):
    print(f"{name} with {'no ' if not devices else ''}devices")
    ports = ["VBN", "VDD", "VSS", "VNW", "VSUB"]
    cell = good_cell()
    cell["name"] = name
    cell["pins"] = [pin for pin in cell["pins"] if pin["name"] in ports]
    cdl = write_cdl(tmp_path / f"{name}.cdl", name, ports, devices)
    text = expect_pass(tmp_path, capsys, cell, cdl=cdl)
    assert f"  CLASS {expected} ;" in text


# Missing and garbled input

def test_missing_gds_fails(tmp_path, capsys):
    print("missing GDS")
    expect_failure(tmp_path, capsys, None, "nothing.gds: no such GDS file", gds=tmp_path / "nothing.gds")


def test_garbled_gds_fails(tmp_path, capsys):
    print("GDS that is text")
    gds = tmp_path / "lef_case.gds"
    gds.write_text("not a layout\n")
    expect_failure(tmp_path, capsys, None, "lef_case.gds: cannot be read as GDS", gds=gds)


def test_missing_top_cell_fails(tmp_path, capsys):
    print("GDS whose top cell has another name")
    cell = good_cell()
    cell["name"] = "other_cell"
    gds = write_gds(tmp_path / "lef_case.gds", cell)
    expect_failure(tmp_path, capsys, None, "no top cell named lef_case (top cells: other_cell)", gds=gds)


def test_missing_cdl_fails(tmp_path, capsys):
    print("missing CDL")
    expect_failure(tmp_path, capsys, good_cell(), "none.cdl: cannot read the netlist", cdl=tmp_path / "none.cdl")


def test_cdl_without_subckt_fails(tmp_path, capsys):
    print("CDL with no .subckt")
    cdl = tmp_path / "empty.cdl"
    cdl.write_text("* nothing here\n.end\n")
    expect_failure(tmp_path, capsys, good_cell(), "empty.cdl, line 2: no .subckt before .end", cdl=cdl)


def test_cdl_mos_without_length_fails(tmp_path, capsys):
    print("CDL with a MOS line that has no l=")
    cdl = tmp_path / "lef_case.cdl"
    cdl.write_text(CDL.read_text().replace("w=16.0u l=0.50u", "w=16.0u"))
    expect_failure(tmp_path, capsys, good_cell(), "lef_case.cdl, line 7: the parameter l is missing", cdl=cdl)


def test_binary_cdl_fails(tmp_path, capsys):
    print("CDL that is not text")
    cdl = tmp_path / "lef_case.cdl"
    cdl.write_bytes(bytes(range(256)))
    expect_failure(tmp_path, capsys, good_cell(), "the line is not UTF-8 text", cdl=cdl)


def test_cdl_port_without_direction_fails(tmp_path, capsys):
    print("CDL whose *.PININFO leaves out VBN")
    cdl = tmp_path / "lef_case.cdl"
    cdl.write_text(CDL.read_text().replace(" VBN:I", ""))
    expect_failure(tmp_path, capsys, good_cell(), "gives no direction for VBN", cdl=cdl)


def test_missing_template_fails(tmp_path, capsys):
    print("missing template")
    template = tmp_path / "template.yaml"
    expect_failure(tmp_path, capsys, good_cell(), "template.yaml: no such template file", template=template)


@pytest.mark.parametrize("keys", [("pins", "min_length"), ("tracks", "vertical", "offset"), ("layers", "Metal2.pin")])
def test_missing_template_key_fails(tmp_path, capsys, keys):
    name = ".".join(keys)
    print(f"template without {name}")
    data = yaml.safe_load(TEMPLATE.read_text())
    node = data
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    template = tmp_path / "template.yaml"
    template.write_text(yaml.safe_dump(data))
    expect_failure(tmp_path, capsys, good_cell(), f"missing key {name}", template=template)


def test_garbled_template_fails(tmp_path, capsys):
    print("template that is no YAML mapping")
    template = tmp_path / "template.yaml"
    template.write_text("site: [unclosed\n")
    expect_failure(tmp_path, capsys, good_cell(), "cannot be read as YAML", template=template)


# Template reader

def test_template_values_in_um_and_nm():
    print("template values as um floats and nm integers")
    template = load(TEMPLATE)
    assert template.um("site", "height") == pytest.approx(10.08)
    assert template.nm("site", "height") == 10080
    assert template.nm_range("pins", "zone") == (2100, 7980)
    assert template.layer("Metal3.label") == (30, 25)
    assert to_nm(0.24) == 240
    with pytest.raises(TemplateError, match="not on the 1 nm grid"):
        to_nm(0.2405)
    with pytest.raises(TemplateError, match="missing key pins.length"):
        template.um("pins", "length")


# Site and command line

def test_site_lef(tmp_path, capsys):
    print("site LEF")
    output = tmp_path / "lef" / "CmlSite.lef"
    assert lef.main(["--template", str(TEMPLATE), "--site", str(output)]) == 0
    assert "site CmlSite" in capsys.readouterr().out
    text = output.read_text()
    assert text.startswith("# Generated by `python -m upclat.lef --site` from the row template.")
    assert "SITE CmlSite\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 10.08 ;\nEND CmlSite\n" in text
    assert text.endswith("END LIBRARY\n")


def test_command_line(tmp_path):
    print("python -m upclat.lef in a subprocess")
    gds = write_gds(tmp_path / "lef_case.gds", good_cell())
    output = tmp_path / "lef_case.lef"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    command = [sys.executable, "-m", "upclat.lef", "--template", str(TEMPLATE), "--cdl", str(CDL), str(gds), str(output)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("upclat.lef: lef_case: 4 sites, 7 pins,")
    assert output.read_text() == (CASES / "lef_case.lef").read_text()

    result = subprocess.run(command[:-2] + [str(tmp_path / "none.gds"), str(output) + ".new"],
                            env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "no such GDS file" in result.stderr
    assert not Path(str(output) + ".new").exists()
