# Device placement from an LVS netlist

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from upclat.netlist import NetlistError, read_netlist, to_nanometres  # noqa: E402

LIBRARY = "SG13_dev"
GAP_NM = 2000


class PlacementError(Exception):
    pass


def micrometres(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def finger_parameters(device):
    width = to_nanometres(device.parameters["w"])
    length = to_nanometres(device.parameters["l"])
    if device.kind in ("nmos", "pmos"):
        return device.ng * device.m, {
            "model": device.model,
            "w": micrometres(width // device.ng),
            "l": micrometres(length),
            "ng": "1",
            "m": "1",
        }
    return device.m, {
        "w": micrometres(width),
        "l": micrometres(length),
        "b": str(device.bends),
    }


def build(netlist):
    if pya.Library.library_by_name(LIBRARY) is None:
        raise PlacementError(
            f"the PCell library {LIBRARY} is not loaded; run KLayout with -n sg13g2 and "
            "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"
        )

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    layout.add_meta_info(
        pya.LayoutMetaInfo(
            "upclat_generated",
            f"generated from {os.path.basename(netlist.path)} by layout/pcells.py (python -m upclat.generate)",
            "generated file",
            True,
        )
    )
    top = layout.create_cell(netlist.name)

    variants = {}
    cursor = 0
    for device in netlist.devices:
        # Ties are drawn by the guard ring macros, not placed as PCells
        if device.kind == "tie":
            print(f"{device.name}: {device.model} tie, drawn with the rings", flush=True)
            continue
        count, parameters = finger_parameters(device)

        # Reuse one PCell variant per parameter set
        key = (device.kind, tuple(sorted(parameters.items())))
        if key not in variants:
            cell = layout.create_cell(device.kind, LIBRARY, parameters)
            if cell is None or cell.bbox().empty():
                raise PlacementError(
                    f"{netlist.path}: the PCell {device.kind} gave no geometry for {device.name} "
                    f"({' '.join(f'{name}={value}' for name, value in parameters.items())})"
                )
            variants[key] = cell
        cell = variants[key]

        # Place the fingers left to right
        box = cell.bbox()
        for finger in range(count):
            instance = top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(cursor - box.left, 0)))
            instance.set_property("device", device.name)
            instance.set_property("finger", finger)
            cursor += box.width() + GAP_NM

        sizes = " ".join(f"{name}={parameters[name]}" for name in ("w", "l", "b") if name in parameters)
        print(f"{device.name}: {count} x {device.kind} {sizes}", flush=True)

    return layout


def write(layout, output):
    folder = os.path.dirname(os.path.abspath(output))
    partial = os.path.join(folder, f".{os.path.basename(output)}.{os.getpid()}.partial")
    try:
        options = pya.SaveLayoutOptions()
        options.format = "OASIS"
        layout.write(partial, options)
        os.replace(partial, output)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def main():
    netlist_path = globals().get("netlist")
    output = globals().get("output")
    if not netlist_path or not output:
        raise PlacementError("usage: klayout -n sg13g2 -zz -r pcells.py -rd netlist=NETLIST -rd output=OUTPUT.oas")

    # GDS drops string-named properties, so device and finger survive only in OASIS.
    if not output.lower().endswith(".oas"):
        raise PlacementError(f"{output}: the output must be an OASIS file ending in .oas")
    if not os.path.isdir(os.path.dirname(os.path.abspath(output))):
        raise PlacementError(f"{output}: the output folder does not exist")

    parsed = read_netlist(netlist_path)
    print(f"{parsed.name}: {len(parsed.devices)} devices from {netlist_path}", flush=True)
    layout = build(parsed)
    write(layout, output)
    print(f"{parsed.name}: wrote {output}", flush=True)


try:
    main()
except (NetlistError, PlacementError, OSError) as error:
    sys.stderr.write(f"pcells.py: {error}\n")
    sys.exit(1)
