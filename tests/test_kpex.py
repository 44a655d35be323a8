# klayout-pex wrapper tests

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat import kpex  # noqa: E402
from upclat.netlist import read_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kpex"
CDL = CASES / "kpex_case.cdl"
EXTRACTED = CASES / "kpex_case.spice"
CDL_PORTS = ["A", "Y", "VDD", "VSS", "VSUB"]


def variant(tmp_path, old, new, source=EXTRACTED):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def ports_of(ports):
    return kpex.Extracted(path=Path("case.spice"), ports=ports, body=[])


# Extracted netlist

def test_reads_continued_subckt_line():
    extracted = kpex.read_extracted(EXTRACTED, "kpex_case")
    assert extracted.ports == ["VSS", "Y", "VDD", "A", "sub!", "VSUB"]
    assert [statement[0].split()[0] for statement in extracted.body] == [
        "X$1", "X$2", "Cext_1", "Cext_2", "Cext_3", "Cext_4",
    ]
    assert extracted.body[0][1].startswith("+ ps=")


@pytest.mark.parametrize(
    "old, new, needle",
    [
        (".SUBCKT kpex_case", ".SUBCKT other_cell", "the .subckt is not kpex_case"),
        (".ENDS kpex_case", "", "has no .ends"),
        (".ENDS kpex_case", ".ENDS kpex_case\n.SUBCKT kpex_case A\n.ENDS", "a second .subckt"),
        (".ENDS kpex_case", ".ENDS kpex_case\nCext_9 A Y 1f", "a line outside the .subckt"),
        ("X$2 Y VDD", ".ENDS\nX$2 Y VDD", "a line outside the .subckt"),
    ],
    ids=["other cell", "no ends", "two subckts", "line after ends", "ends twice"],
)
def test_refuses_broken_netlist(tmp_path, old, new, needle):
    with pytest.raises(kpex.KpexError, match=needle):
        kpex.read_extracted(variant(tmp_path, old, new), "kpex_case")


def test_refuses_netlist_without_subckt(tmp_path):
    path = tmp_path / "comments.spice"
    path.write_text("* only a comment\n")
    with pytest.raises(kpex.KpexError, match="no .subckt kpex_case"):
        kpex.read_extracted(path, "kpex_case")


def test_refuses_missing_and_garbled_file(tmp_path):
    with pytest.raises(kpex.KpexError, match="cannot read the extracted netlist"):
        kpex.read_extracted(tmp_path / "missing.spice", "kpex_case")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b".SUBCKT kpex_case A\n\xff\xfe\n.ENDS\n")
    with pytest.raises(kpex.KpexError, match="cannot read the extracted netlist"):
        kpex.read_extracted(garbled, "kpex_case")


# Port order

def test_ports_follow_cdl_and_substrate_joins_vsub():
    ports, joined = kpex.order_ports(kpex.read_extracted(EXTRACTED, "kpex_case"), CDL_PORTS)
    assert ports == CDL_PORTS
    assert joined


def test_ports_without_substrate_are_not_joined():
    ports, joined = kpex.order_ports(ports_of(["VSUB", "VSS", "VDD", "Y", "A"]), CDL_PORTS)
    assert ports == CDL_PORTS
    assert not joined


def test_refuses_extra_port():
    with pytest.raises(kpex.KpexError, match=r"ports that the CDL lacks: VNW\$1"):
        kpex.order_ports(ports_of(["A", "Y", "VDD", "VSS", "VSUB", "VNW$1"]), CDL_PORTS)


def test_refuses_missing_port():
    with pytest.raises(kpex.KpexError, match="no port for VDD"):
        kpex.order_ports(ports_of(["A", "Y", "VSS", "VSUB"]), CDL_PORTS)


def test_refuses_substrate_without_vsub_in_cdl():
    with pytest.raises(kpex.KpexError, match="ports that the CDL lacks: VSUB"):
        kpex.order_ports(ports_of(["A", "Y", "VDD", "VSS", "sub!"]), ["A", "Y", "VDD", "VSS"])


def test_join_renames_substrate_and_drops_shorted_capacitor():
    body = kpex.join_substrate(kpex.read_extracted(EXTRACTED, "kpex_case").body)
    names = [statement[0].split()[0] for statement in body]
    assert names == ["X$1", "X$2", "Cext_1", "Cext_2", "Cext_4"]
    assert body[3] == ["Cext_2 A VSUB 0.5f"]
    assert not any("sub!" in line for statement in body for line in statement)


def test_total_capacitance():
    body = kpex.read_extracted(EXTRACTED, "kpex_case").body
    count, total = kpex.total_capacitance(body)
    assert count == 4
    assert total == pytest.approx(4.0e-15)


def test_refuses_garbled_capacitor(tmp_path):
    body = kpex.read_extracted(variant(tmp_path, "Cext_4 Y VDD 2e-15", "Cext_4 Y VDD 2x"), "kpex_case").body
    with pytest.raises(kpex.KpexError, match="cannot read the capacitor"):
        kpex.total_capacitance(body)


# LVS verdict

def test_match_with_devices_passes():
    assert kpex.judge_lvs("cell", "Match", 3, False) == "netlists match, 3 devices compared"
    assert kpex.judge_lvs("cell", "MatchWithWarning", 1, False).startswith("netlists match")


@pytest.mark.parametrize("listed_miss", [False, True])
def test_mismatch_fails_listed_or_not(listed_miss):
    with pytest.raises(kpex.KpexError, match="does not match the CDL"):
        kpex.judge_lvs("cell", "NoMatch", 3, listed_miss)


# A listed cell that holds only ties may miss its match, an unlisted one may not
def test_ties_only_mismatch_is_a_listed_miss():
    assert "a listed miss" in kpex.judge_lvs("cell", "NoMatch", 0, True, ties_only=True)
    with pytest.raises(kpex.KpexError):
        kpex.judge_lvs("cell", "NoMatch", 0, False, ties_only=True)


def test_empty_comparison_is_a_listed_miss_only():
    assert "a listed miss" in kpex.judge_lvs("cell", "Match", 0, True)
    with pytest.raises(kpex.KpexError, match="holds no device"):
        kpex.judge_lvs("cell", "Match", 0, False)


def test_listed_miss_that_compares_devices_fails():
    with pytest.raises(kpex.KpexError, match="take the cell off KPEX_MISSES"):
        kpex.judge_lvs("cell", "Match", 1, True)


def write_lvsdb(path, layout_device=True, schematic_width=1.0, schematic_device=True):
    """Write an LVS database of one NMOS drawn as diffusion under poly, against a schematic built here."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("LVS_CASE")
    diffusion, poly, metal = layout.layer(1, 0), layout.layer(2, 0), layout.layer(3, 0)
    if layout_device:
        top.shapes(diffusion).insert(kdb.Box(0, 0, 3000, 1000))
        top.shapes(poly).insert(kdb.Box(1400, -500, 1600, 1500))
    for box, name in ((kdb.Box(0, 0, 1000, 1000), "S"), (kdb.Box(2000, 0, 3000, 1000), "D"), (kdb.Box(1400, 1200, 1600, 1500), "G")):
        top.shapes(metal).insert(box)
        top.shapes(metal).insert(kdb.Text(name, box.center().x, box.center().y))

    # Extract the layout netlist
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(layout, top, []))
    diffusion_region = lvs.make_layer(diffusion, "diffusion")
    poly_region = lvs.make_layer(poly, "poly")
    metal_region = lvs.make_layer(metal, "metal")
    source_drain = diffusion_region - poly_region
    gate = diffusion_region & poly_region
    lvs.register(source_drain, "source_drain")
    lvs.register(gate, "gate")
    lvs.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": source_drain, "G": gate, "P": poly_region})
    for first, second in ((source_drain, source_drain), (poly_region, poly_region), (metal_region, metal_region),
                          (source_drain, metal_region), (poly_region, metal_region)):
        lvs.connect(first, second)
    lvs.extract_netlist()
    lvs.netlist().make_top_level_pins()

    # Build the schematic and compare
    schematic = kdb.Netlist()
    device_class = kdb.DeviceClassMOS3Transistor()
    device_class.name = "NMOS"
    schematic.add(device_class)
    circuit = kdb.Circuit()
    circuit.name = "LVS_CASE"
    schematic.add(circuit)
    nets = {}
    for name in "SGD":
        nets[name] = circuit.create_net(name)
        circuit.connect_pin(circuit.create_pin(name), nets[name])
    if schematic_device:
        device = circuit.create_device(device_class, "M1")
        for terminal in "SGD":
            device.connect_terminal(terminal, nets[terminal])
        device.set_parameter("L", 0.2)
        device.set_parameter("W", schematic_width)
    lvs.reference = schematic
    lvs.compare(kdb.NetlistComparer())
    lvs.write(str(path))
    return path


def test_lvs_database_that_matches(tmp_path):
    path = write_lvsdb(tmp_path / "match.lvsdb")
    assert kpex.lvs_result(path, "lvs_case")[:2] == ("Match", 1)


def test_lvs_database_that_does_not_match(tmp_path):
    path = write_lvsdb(tmp_path / "wide.lvsdb", schematic_width=2.0)
    status, _, _ = kpex.lvs_result(path, "lvs_case")
    assert status == "NoMatch"
    with pytest.raises(kpex.KpexError, match="does not match"):
        kpex.judge_lvs("lvs_case", status, 0, False)


def test_lvs_database_without_device(tmp_path):
    path = write_lvsdb(tmp_path / "empty.lvsdb", layout_device=False, schematic_device=False)
    assert kpex.lvs_result(path, "lvs_case")[:2] == ("Match", 0)


def test_lvs_database_without_the_cell(tmp_path):
    path = write_lvsdb(tmp_path / "match.lvsdb")
    with pytest.raises(kpex.KpexError, match="no comparison of the circuit other_cell"):
        kpex.lvs_result(path, "other_cell")


def test_missing_and_garbled_lvs_database(tmp_path):
    with pytest.raises(kpex.KpexError, match="the LVS database is missing"):
        kpex.lvs_result(tmp_path / "missing.lvsdb", "lvs_case")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nthis is not a database (\n")
    with pytest.raises(kpex.KpexError, match="cannot read the LVS database"):
        kpex.lvs_result(garbled, "lvs_case")


# Written netlist

def test_written_netlist(tmp_path):
    extracted = kpex.read_extracted(EXTRACTED, "kpex_case")
    ports, joined = kpex.order_ports(extracted, read_netlist(CDL).ports)
    text = kpex.netlist_text("kpex_case", ports, kpex.join_substrate(extracted.body), "0.0", "netlists match", joined)
    output = tmp_path / "kpex_case.spice"
    kpex.write_atomic(output, text)

    lines = output.read_text().splitlines()
    assert lines[0].startswith("* kpex_case, extracted by klayout-pex 0.0")
    assert "Generated by `make build/kpex/kpex_case.spice`" in lines[1]
    assert ".subckt kpex_case A Y VDD VSS VSUB" in lines
    assert lines[-1] == ".ends kpex_case"
    assert str(ROOT) not in output.read_text()
    assert kpex.read_extracted(output, "kpex_case").ports == CDL_PORTS
    assert [path.name for path in tmp_path.iterdir()] == ["kpex_case.spice"]


# Command line, up to the start of kpex

def run_main(capsys, tmp_path, cell="kpex_case", gds=None, cdl=CDL):
    if gds is None:
        gds = tmp_path / f"{cell}.gds"
        layout = kdb.Layout()
        layout.create_cell(cell)
        layout.write(str(gds))
    output = tmp_path / "out" / f"{cell}.spice"
    output.parent.mkdir()
    code = kpex.main([cell, "--gds", str(gds), "--cdl", str(cdl), "--run-dir", str(tmp_path / "run"), "--output", str(output)])
    captured = capsys.readouterr()
    assert code == 1
    assert not output.exists()
    assert not (tmp_path / "run").exists()
    return captured.err


def test_missing_layout_fails(capsys, tmp_path):
    err = run_main(capsys, tmp_path, gds=tmp_path / "missing.gds")
    assert "upclat.kpex: error: " in err and "the layout is missing" in err


def test_cdl_of_another_cell_fails(capsys, tmp_path):
    err = run_main(capsys, tmp_path, cell="other_cell")
    assert "the .subckt is kpex_case, not other_cell" in err


def test_garbled_cdl_fails(capsys, tmp_path):
    cdl = variant(tmp_path, "MM1 Y A VSS VSUB", "MM1 Y A VSS", source=CDL)
    err = run_main(capsys, tmp_path, cdl=cdl)
    assert "kpex_case.cdl, line 4" in err


# Combined transistors get their schematic finger count, under their schematic net names
def finger_schematic(tmp_path):
    cdl = tmp_path / "fingers.cdl"
    cdl.write_text(".subckt fingers IIN OUT VSS VSUB\n"
                   "MM1 IIN IIN VSS VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1\n"
                   "MM2 OUT IIN VSS VSUB sg13_lv_nmos w=16u l=0.5u ng=4 m=1\n"
                   "MM3 VSS VSUB VSUB VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1\n"
                   "MM4 VSS VSUB VSUB VSUB sg13_lv_nmos w=4u l=0.5u ng=1 m=1\n.ends\n")
    return read_netlist(cdl)


def test_fingers_follow_the_schematic(tmp_path):
    body = [["X$1 \\$4 IIN VSS VSUB sg13_lv_nmos w=1.6e-05 l=5e-07", "+ ps=2e-05 pd=2e-05"],
            ["X$2 VSUB VSUB VSS VSUB sg13_lv_nmos w=8e-06 l=5e-07"],
            ["Cext_1 \\$4 IIN 0.2f"]]
    nets = {"$4": "OUT"}
    out = kpex.with_fingers(kpex.renamed(body, nets), finger_schematic(tmp_path), nets)
    assert out[0] == ["X$1 OUT IIN VSS VSUB sg13_lv_nmos w=1.6e-05 l=5e-07", "+ ps=2e-05 pd=2e-05 ng=4"]
    assert out[1] == ["X$2 VSUB VSUB VSS VSUB sg13_lv_nmos w=8e-06 l=5e-07 ng=2"]
    assert out[2] == ["Cext_1 OUT IIN 0.2f"]


@pytest.mark.parametrize("line", [
    "X$1 OUT IIN VSS VSUB sg13_lv_nmos w=1.2e-05 l=5e-07",
    "X$1 OUT VSS VSS VSUB sg13_lv_nmos w=1.6e-05 l=5e-07",
    "X$1 OUT IIN VSS VSUB sg13_lv_nmos w=1.6e-05 l=5e-07 ng=4",
])
def test_fingers_refuse_a_device_they_cannot_place(tmp_path, line):
    with pytest.raises(kpex.KpexError):
        kpex.with_fingers([[line]], finger_schematic(tmp_path), {})

