# Device layout generator

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from upclat.files import own_temporary_folder
from upclat.kit import KIT
from upclat.netlist import NetlistError, read_netlist

REPO = Path(__file__).resolve().parents[2]
SCRIPT = REPO / "layout" / "pcells.py"


class GenerateError(Exception):
    pass


def klayout_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GenerateError(f"PDK_ROOT is not set; it must name the folder that holds the {KIT} kit")
    klayout_path = Path(pdk_root) / KIT / "libs.tech" / "klayout"
    if not klayout_path.is_dir():
        raise GenerateError(f"the kit's KLayout folder {klayout_path} does not exist (check PDK_ROOT)")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise GenerateError("klayout is not on PATH")
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path))
    return klayout, environment


def remove_output(output):
    output.unlink(missing_ok=True)
    for partial in output.parent.glob(f".{output.name}.*.partial"):
        partial.unlink(missing_ok=True)


def generate(netlist_path, output):
    netlist_path = Path(netlist_path)
    output = Path(output).resolve()

    # Check the arguments before KLayout starts
    if output.suffix.lower() != ".oas":
        raise GenerateError(f"{output}: the output must be an OASIS file ending in .oas")
    if not output.parent.is_dir():
        raise GenerateError(f"{output}: the output folder does not exist")
    if not SCRIPT.is_file():
        raise GenerateError(f"the placement script {SCRIPT} is missing")
    netlist = read_netlist(netlist_path)
    klayout, environment = klayout_environment()

    # A stale file would pass the existence check below, so it goes first.
    remove_output(output)

    print(f"upclat.generate: {netlist.name}, {len(netlist.devices)} devices, running KLayout", flush=True)
    command = [
        klayout, "-n", "sg13g2", "-zz", "-r", str(SCRIPT),
        "-rd", f"netlist={netlist_path.resolve()}",
        "-rd", f"output={output}",
    ]
    with own_temporary_folder(environment, prefix="upclat-generate-") as run_environment:
        result = subprocess.run(command, env=run_environment, stdin=subprocess.DEVNULL)

    # Accept only a clean exit with the file in place
    if result.returncode != 0:
        remove_output(output)
        raise GenerateError(f"klayout exited with status {result.returncode}; no layout was written")
    if not output.is_file():
        remove_output(output)
        raise GenerateError(f"klayout exited with status 0 but did not write {output}")
    return output


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m upclat.generate",
        description="Place one kit PCell per finger of every device in an LVS netlist.",
    )
    parser.add_argument("netlist", help="LVS netlist written by xschem (no spiceprefix, top level .subckt)")
    parser.add_argument("output", help="OASIS layout to write (.oas)")
    options = parser.parse_args(arguments)

    try:
        output = generate(options.netlist, options.output)
    except (NetlistError, GenerateError) as error:
        print(f"upclat.generate: {error}", file=sys.stderr)
        return 1
    print(f"upclat.generate: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
