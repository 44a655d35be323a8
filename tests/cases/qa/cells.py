# QA deck case cells

from pathlib import Path

import klayout.db as db
import yaml

ROOT = Path(__file__).resolve().parents[3]
TEMPLATE = yaml.safe_load((ROOT / "layout" / "template.yaml").read_text())
HEIGHT = TEMPLATE["site"]["height"]

# Finger geometry of the pair cases
PITCH = 0.60
LENGTH = 0.13
WIDTH = 0.60
ROW_Y = 4.70
VIA = 0.19
VIA_STEP = 0.41
DIFFUSION_END = 0.30

# Metal2 tracks: diffusion nets above the row, gate nets below it
DIFFUSION_TRACKS = [6.00, 6.90, 7.80]
GATE_TRACKS = [3.90, 3.00]
DUMMY_GATE_Y = 2.30


def um(value):
    return int(round(value * 1000))


class Case:
    """One case cell drawn on the row template."""

    def __init__(self, name, width):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.width = width

    def layer(self, name):
        return self.layout.layer(*TEMPLATE["layers"][name])

    def box(self, name, left, bottom, right, top):
        self.cell.shapes(self.layer(name)).insert(db.Box(um(left), um(bottom), um(right), um(top)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(f"{name}.label")).insert(db.Text(text, db.Trans(um(x), um(y))))

    def cut(self, name, left, bottom, right, top):
        shapes = self.cell.shapes(self.layer(name))
        region = db.Region(shapes) - db.Region(db.Box(um(left), um(bottom), um(right), um(top)))
        shapes.clear()
        shapes.insert(region)

    # Draw the rails and ring bands
    def frame(self, activ_inset=None):
        rings = TEMPLATE["rings"]
        inset = rings["activ_inset"] if activ_inset is None else activ_inset
        contact = rings["contact"]
        self.box("prBoundary", 0, 0, self.width, HEIGHT)
        for net, rail in TEMPLATE["rails"].items():
            half = rail["width"] / 2
            self.box("Metal1", 0, rail["y"] - half, self.width, rail["y"] + half)
            self.label("Metal1", net, self.width / 2, rail["y"])
        sites = round(self.width / TEMPLATE["site"]["width"])
        for band in rings["bands"]:
            if "well" in band:
                self.box("NWell", 0, band["well"][0], self.width, band["well"][1])
            if "implant" in band:
                self.box("pSD", 0, band["implant"][0], self.width, band["implant"][1])
            bottom, top = band["activ"]
            self.box("Activ", inset, bottom, self.width - inset, top)
            for k in range(contact["skip_end_sites"], sites - contact["skip_end_sites"]):
                self.square("Cont", contact["offset"] + k * contact["pitch"], (bottom + top) / 2, contact["size"])
            self.box("Metal1", 0, band["metal1"][0], self.width, band["metal1"][1])
            self.label("Metal1", band["net"], self.width / 2, sum(band["metal1"]) / 2)

    def band(self, name):
        return next(band for band in TEMPLATE["rings"]["bands"] if band["name"] == name)

    # Join Metal1 to Metal2 with a column of vias
    def via_column(self, x, y, count=2):
        for k in range(count):
            self.square("Via1", x, y + (k - (count - 1) / 2) * VIA_STEP, VIA)

    def track(self, net, y, xs, label):
        self.box("Metal2", min(xs) - 0.15, y - 0.35, max(xs) + 0.15, y + 0.35)
        if label:
            self.label("Metal2", net, min(xs), y)

    # Draw a row of fingers on one diffusion and wire it
    # fingers holds (gate net, left net, right net, dx, dy) for each finger; VSUB goes to the ring bands.
    def finger_row(self, fingers, x0, ports):
        gates = [x0 + k * PITCH + dx for k, (_, _, _, dx, _) in enumerate(fingers)]
        spans = [(ROW_Y + dy, ROW_Y + dy + WIDTH) for _, _, _, _, dy in fingers]
        lower_sub = sum(self.band("inner_lower")["metal1"]) / 2

        # Draw gates and the diffusion between them
        edges = [gates[0] - LENGTH / 2 - DIFFUSION_END]
        edges += [(gates[k] + gates[k + 1]) / 2 for k in range(len(gates) - 1)]
        edges += [gates[-1] + LENGTH / 2 + DIFFUSION_END]
        columns = []
        for k, x in enumerate(gates):
            bottom, top = spans[k]
            self.box("Activ", x - LENGTH / 2, bottom, x + LENGTH / 2, top)
        for k in range(len(gates) + 1):
            left = edges[k] if k == 0 else gates[k - 1] + LENGTH / 2
            right = edges[k] if k == len(gates) else gates[k] - LENGTH / 2
            touching = [spans[j] for j in (k - 1, k) if 0 <= j < len(gates)]
            bottom, top = min(span[0] for span in touching), max(span[1] for span in touching)
            self.box("Activ", left, bottom, right, top)
            columns.append(((left + right) / 2, (bottom + top) / 2))

        # Name each column's net
        nets = [fingers[0][1]] + [finger[2] for finger in fingers]
        for k, finger in enumerate(fingers[1:], 1):
            assert finger[1] == fingers[k - 1][2], "touching diffusions of two fingers differ in net"
        self.columns = [(x, y, net) for (x, y), net in zip(columns, nets)]

        # Wire diffusion columns up to their tracks, VSUB down to the ring band
        diffusion_nets = [net for net in dict.fromkeys(nets) if net != "VSUB"]
        gate_nets = list(dict.fromkeys(finger[0] for finger in fingers if finger[0] != "VSUB"))
        assert len(diffusion_nets) <= len(DIFFUSION_TRACKS) and len(gate_nets) <= len(GATE_TRACKS), "too many nets"
        for (x, y), net in zip(columns, nets):
            self.square("Cont", x, y, 0.16)
            if net == "VSUB":
                self.box("Metal1", x - 0.105, lower_sub, x + 0.105, y + 0.105)
        for net, track_y in zip(diffusion_nets, DIFFUSION_TRACKS):
            xs = [x for (x, _), name in zip(columns, nets) if name == net]
            for x in xs:
                self.box("Metal1", x - 0.105, columns[0][1] - 0.105, x + 0.105, track_y + 0.35)
                self.via_column(x, track_y)
            self.track(net, track_y, xs, net in ports)

        # Contact gates below the row, VSUB gates down to the ring band
        for (net, _, _, _, _), x, (bottom, top) in zip(fingers, gates, spans):
            y = DUMMY_GATE_Y if net == "VSUB" else GATE_TRACKS[gate_nets.index(net)]
            self.box("GatPoly", x - LENGTH / 2, y - 0.15, x + LENGTH / 2, top + 0.18)
            self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            self.square("Cont", x, y, 0.16)
            if net == "VSUB":
                self.box("Metal1", x - 0.105, lower_sub, x + 0.105, y + 0.105)
            else:
                self.box("Metal1", x - 0.105, y - 0.35, x + 0.105, y + 0.35)
                self.via_column(x, y)
        for net, track_y in zip(gate_nets, GATE_TRACKS):
            xs = [x for (name, _, _, _, _), x in zip(fingers, gates) if name == net]
            self.track(net, track_y, xs, net in ports)
        return gates

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


# Fingers of a pair with dummies, D A B B A D
PAIR_PORTS = ("A", "AN", "Y", "YN", "VDD", "VSS", "VNW", "VSUB")


def pair_fingers(a_shift=(0.0, 0.0), b_shift=(0.0, 0.0), dummies=True):
    a = [("A", "YN", "TAIL"), ("AN", "TAIL", "Y"), ("AN", "Y", "TAIL"), ("A", "TAIL", "YN")]
    fingers = []
    for gate, left, right in a:
        dx, dy = a_shift if gate == "A" else b_shift
        fingers.append((gate, left, right, dx, dy))
    if dummies:
        fingers = [("VSUB", "VSUB", "YN", 0.0, 0.0)] + fingers + [("VSUB", "YN", "VSUB", 0.0, 0.0)]
    return fingers


def pair_cell(path, name="qa_pair", a_shift=(0.0, 0.0), b_shift=(0.0, 0.0), dummies=True, tail_to_ring=False):
    case = Case(name, 5.76)
    case.frame()
    gates = case.finger_row(pair_fingers(a_shift, b_shift, dummies), 1.20, PAIR_PORTS)

    # Short the lower ptap band to the unlabelled TAIL diffusion with a Metal1 bridge
    if tail_to_ring:
        x, y, _ = next(column for column in case.columns if column[2] == "TAIL")
        case.box("Metal1", x - 0.105, sum(case.band("inner_lower")["metal1"]) / 2, x + 0.105, y)
    case.write(path)
    return gates


# Where pair_cell's bridge leaves the lower ptap band's strip, from the gates that pair_cell gave
def tail_bridge(gates):
    band = next(band for band in TEMPLATE["rings"]["bands"] if band["name"] == "inner_lower")
    return (gates[1] + gates[2]) / 2, band["metal1"][1]


# Ring cases on an empty ten-site tile
# tie_to joins a band to a rail or to another band over Metal2; label puts another net's label on a band's strip.
def ring_cell(path, name="qa_ring", activ_gap=None, metal1_cut=None, activ_inset=None, tie_to=None, label=None):
    case = Case(name, 4.80)
    case.frame(activ_inset=activ_inset)
    if label:
        band, text = label
        case.label("Metal1", text, 1.20, sum(case.band(band)["metal1"]) / 2)
    if activ_gap:
        band, x, width = activ_gap
        bottom, top = case.band(band)["activ"]
        case.cut("Activ", x, bottom, x + width, top)
    if metal1_cut:
        band, x, width = metal1_cut
        bottom, top = case.band(band)["metal1"]
        case.cut("Metal1", x, bottom, x + width, top)
    if tie_to:
        band, target = tie_to
        band_y = sum(case.band(band)["metal1"]) / 2
        rail_y = TEMPLATE["rails"][target]["y"] if target in TEMPLATE["rails"] else sum(case.band(target)["metal1"]) / 2
        x = 2.40
        for y in (band_y, rail_y):
            case.box("Metal1", x - 0.105, y - 0.35, x + 0.105, y + 0.35)
            case.via_column(x, y)
        case.box("Metal2", x - 0.105, min(band_y, rail_y) - 0.35, x + 0.105, max(band_y, rail_y) + 0.35)
    case.write(path)


# Via joints between Metal1 and Metal2, and between Metal2 and Metal3
def via_cell(path, name="qa_via", via1=2, via2=2):
    case = Case(name, 4.80)
    case.frame()
    case.box("Metal1", 1.00, 4.00, 1.50, 5.50)
    case.box("Metal2", 1.00, 4.00, 3.50, 5.50)
    case.via_column(1.25, 4.75, via1)
    case.box("Metal3", 3.00, 4.00, 3.50, 5.50)
    for k in range(via2):
        case.square("Via2", 3.25, 4.75 + (k - (via2 - 1) / 2) * VIA_STEP, VIA)
    case.write(path)


# Two landings between one Metal1 shape and one Metal2 shape
# The Metal1 shape is a U whose legs the Metal2 bar crosses, so the metals overlap in two separate places.
def via_landings_cell(path, name="qa_via", cuts=(2, 2)):
    case = Case(name, 4.80)
    case.frame()
    case.box("Metal1", 1.00, 3.00, 1.50, 6.00)
    case.box("Metal1", 3.00, 3.00, 3.50, 6.00)
    case.box("Metal1", 1.00, 3.00, 3.50, 3.30)
    case.box("Metal2", 1.00, 4.50, 3.50, 5.50)
    for x, count in zip((1.25, 3.25), cuts):
        case.via_column(x, 5.00, count)
    case.write(path)


# Give the width of a layout's boundary in um
def boundary_width(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox_per_layer(layout.layer(*TEMPLATE["layers"]["prBoundary"]))
    return box.width() * layout.dbu


# A row of tiles abutted on their boundaries
# Each placed cell is named after its tile and its place, or after its tile alone with keep_names.
def row_cell(path, tiles, name="qa_row", keep_names=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    boundary = layout.layer(*TEMPLATE["layers"]["prBoundary"])
    cells = {}
    x = 0
    for k, tile in enumerate(tiles):
        source = db.Layout()
        source.read(str(tile))
        cell_name = source.top_cell().name if keep_names else f"{source.top_cell().name}_{k}"
        if cell_name not in cells:
            cells[cell_name] = layout.create_cell(cell_name)
            cells[cell_name].copy_tree(source.top_cell())
        cell = cells[cell_name]
        box = cell.bbox_per_layer(boundary)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width()
    layout.write(str(path))
