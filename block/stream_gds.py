# Routed DEF to GDS

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def kit_options(pdk_root, lefs):
    tech_folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    for path in (tech_folder / "sg13g2.lyt", tech_folder / "sg13g2.map", *map(Path, lefs)):
        if not path.is_file():
            raise StreamError(f"{path} is missing")
    technology = db.Technology()
    technology.load(str(tech_folder / "sg13g2.lyt"))
    options = technology.load_layout_options
    config = options.lefdef_config
    config.map_file = str(tech_folder / "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    options.lefdef_config = config
    return options


def stream(def_path, top, lefs, gds_files, output, pdk_root):
    def_path, output = Path(def_path), Path(output)
    if not def_path.is_file():
        raise StreamError(f"{def_path} is missing")

    # Read the routed DEF over the LEF views
    print(f"stream: reading {def_path}")
    layout = db.Layout()
    layout.read(str(def_path), kit_options(pdk_root, lefs))
    if not layout.has_cell(top):
        raise StreamError(f"{def_path} has no design {top}")
    top_index = layout.cell(top).cell_index()

    # Empty each placed cell, then fill it from its own GDS
    placed = {layout.cell(index).name for index in layout.cell(top).each_child_cell()}
    for cell in layout.each_cell():
        if cell.cell_index() != top_index and not cell.name.startswith("VIA_"):
            cell.clear()
    drawn = set()
    for path in map(Path, gds_files):
        if not path.is_file():
            raise StreamError(f"{path} is missing")
        print(f"stream: merging {path}")
        cells = db.Layout()
        cells.read(str(path))
        drawn |= {cell.name for cell in cells.each_cell()}
        layout.read(str(path))
    if missing := sorted(name for name in placed if name not in drawn and not name.startswith("VIA_")):
        raise StreamError(f"no GDS holds {', '.join(missing)}")

    # Keep the design's own tree, under the design's name
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(layout.cell(top))
    if empty := sorted(cell.name for cell in result.each_cell() if cell.is_empty()):
        raise StreamError(f"cells with no shapes in {top}: {', '.join(empty)}")

    # Write through a temporary name
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(f".{output.name}.part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        result.write(str(partial), options)
        os.replace(partial, output)
    finally:
        partial.unlink(missing_ok=True)
    print(f"stream: wrote {output} with top cell {top}, {result.cells()} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Stream a routed DEF to GDS, with the cells' own GDS in place of their LEF views.")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--gds", action="append", default=[])
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args(argv)
    try:
        stream(arguments.def_path, arguments.top, [arguments.tech_lef, *arguments.lef], arguments.gds,
               arguments.output, arguments.pdk_root)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
