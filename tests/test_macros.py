# Layout macros

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from upclat.files import own_temporary_folder  # noqa: E402

SCRIPT = ROOT / "tests" / "cases" / "macros" / "cases.rb"

EXPECTED = {
    "pin_on_track": "ok",
    "pin_5nm_right": "off the vertical tracks",
    "pin_5nm_left": "off the vertical tracks",
    "pin_1.25_long": "shorter than 1.26 um",
    "pin_below_zone": "outside the pin zone",
    "pin_above_zone": "outside the pin zone",
    "template_one_site": "ok",
    "template_off_site": "no whole number of CmlSite sites",
    "rail_drop_1.35": "ok [1.2]",
    "rail_drop_1.45": "ok [1.68]",
    "islands_one_site": "ok 4 0.1242",
    "via1_stack": "ok 2 0.29 4.085 4.695",
    "via1_under_bus": "ok 2 3.73",
    "abba_good": "ok 6",
    "abba_unequal_fingers": "differ in finger count",
    "abba_one_dummy": "needs two dummies",
    "row_mixed_sizes": "differ in size",
    "row_missing_finger": "has no finger 7 of MM1",
    "mirror_good": "ok R 4.08 T 4.08",
    "mirror_odd_output": "multiple of four output fingers",
    "mirror_one_dummy": "needs two dummies",
    "mirror_no_reference": "no reference finger of MM9",
    "gate_and2_frame": "ok 22.56 19.44",
    "latch_compact_frame": "ok 26.4 23.28",
    "gate_below_vsub": "lower row goes to a pin or VDD",
    "gate_above_vdd": "upper row goes to a pin, VSUB or :cross",
    "gate_join_with_pin": "has no pin of its own",
    "gate_join_to_tie": "needs a pin on the second pair's lower row",
    "gate_cross_without_pin": "needs a pin on the first pair's lower row",
}


@pytest.fixture(scope="module")
def outcomes():
    """Run every macro case once in KLayout and return {case: what it printed}."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    for cell in ("upclat_buf_1", "upclat_tail_1", "upclat_latch_1", "upclat_and2_1"):
        assert (ROOT / "build" / "devices" / f"{cell}.oas").exists(), "build the views first (make views)"
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    with own_temporary_folder(environment, prefix="upclat-macros-") as environment:
        result = subprocess.run([klayout, "-n", "sg13g2", "-zz", "-r", str(SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(re.findall(r"^(\S+): (.*)$", result.stdout, re.M))


# Each case passes or is refused with its reason
@pytest.mark.parametrize("case", EXPECTED)
def test_macro_case(outcomes, case):
    assert case in outcomes, f"the script printed nothing for {case}"
    expected = EXPECTED[case]
    if expected.startswith("ok"):
        assert outcomes[case].startswith(expected)
    else:
        assert outcomes[case].startswith("refused:") and expected in outcomes[case]
