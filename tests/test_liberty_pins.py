# Differential input capacitance in the Liberty

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from liberty.parser import parse_liberty  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
CONFIG = ROOT / "signoff" / "upclat.toml"
CASES = ROOT / "tests" / "cases" / "liberty_pins"

# Each half of a pair may differ from its partner by this share of the partner's capacitance
SHARE = 0.10

# Pairs of the committed Liberty that miss the share today, with the reason; each stays listed until its cell is
# redrawn and characterised again, and a listed pair that meets the share fails the test
MISSES = {
    ("upclat_latch_1", "CK"): "CK takes more charge than CKN (8.32 and 6.54 fF typical) with equal wiring on the two "
                              "pins (1.13 and 1.12 fF extracted), so the difference lies in the devices they drive",
}


class PinError(Exception):
    pass


def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise PinError(f"{path}: cannot read it: {error.strerror}") from None
    except Exception as error:
        raise PinError(f"{path}: not a Liberty file the parser reads: {error}") from None


def capacitance(pin, where):
    found = pin["capacitance"]
    if found is None:
        raise PinError(f"{where} has no capacitance")
    try:
        value = float(found)
    except (TypeError, ValueError):
        raise PinError(f"{where} has the capacitance {found!r}, which is no number") from None
    if not value > 0:
        raise PinError(f"{where} has the capacitance {value}, which is not positive")
    return value


def input_pairs(library, path):
    """{(cell, true pin): (its capacitance, the inverted pin's)} over every input pin P whose partner PN is an input."""
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
        inputs = {pin for pin, group in pins.items() if group["direction"] == "input"}
        for pin in sorted(inputs):
            if pin + "N" in inputs:
                found[name, pin] = tuple(capacitance(pins[half], f"{path}: {name}/{half}") for half in (pin, pin + "N"))
    return found


def apart(first, second):
    """How far the two halves stand apart, as a share of the smaller, which is the tighter of the two readings."""
    return abs(first - second) / min(first, second)


def declared_pairs(path=CONFIG):
    """{(cell, true pin)} of every pair that the configuration's legal expressions name as X ^ XN."""
    config = tomllib.loads(Path(path).read_text())
    pairs = set()
    for entry in config.get("cell", []):
        for true, inverted in re.findall(r"\b(\w+)\s*\^\s*(\w+)\b", entry.get("legal", "")):
            if inverted != true + "N":
                raise PinError(f"{path}: {entry['name']} pairs {true} with {inverted}, not {true}N")
            pairs.add((entry["name"], true))
    return pairs


# The check itself

def test_halves_within_the_share_pass():
    print("10.0 and 11.0 fF stand 10 % apart")
    assert apart(10.0, 11.0) <= SHARE + 1e-12


@pytest.mark.parametrize("pair", [(10.0, 11.01), (11.01, 10.0)], ids=["true smaller", "true larger"])
def test_just_past_the_share_fails_in_either_order(pair):
    print(f"{pair[0]} and {pair[1]} fF")
    assert apart(*pair) > SHARE


def test_the_smaller_half_sets_the_share():
    print("11.0 and 12.05 fF: 9.5 % of the larger, 9.5 % over the smaller")
    assert apart(11.0, 12.05) == pytest.approx(1.05 / 11.0)
    assert apart(12.05, 11.0) == apart(11.0, 12.05)


def test_pairs_are_read_from_a_library():
    found = input_pairs(read_library(CASES / "pairs.lib"), "pairs.lib")
    print("pairs in pairs.lib:", found)
    assert found == {("gate", "A"): (7.0, 7.6), ("gate", "B"): (8.0, 9.0), ("other", "D"): (5.0, 5.0)}


@pytest.mark.parametrize("name, message", [
    ("no_capacitance.lib", "gate/AN has no capacitance"),
    ("garbled_capacitance.lib", "which is no number"),
    ("zero_capacitance.lib", "not positive"),
])
def test_bad_pin_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(PinError, match=message):
        input_pairs(read_library(CASES / name), name)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PinError, match="cannot read it"):
        read_library(tmp_path / "none.lib")


def test_garbled_library_fails():
    with pytest.raises(PinError, match="not a Liberty file"):
        read_library(CASES / "garbled.lib")


def test_a_pair_not_named_x_and_xn_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[cell]]\nname = "gate"\nlegal = "A ^ B"\n')
    with pytest.raises(PinError, match="pairs A with B"):
        declared_pairs(path)


# The committed Liberty

def committed():
    cases = []
    declared = declared_pairs()
    for corner in CORNERS:
        path = ROOT / "lib" / corner / "upclat.lib"
        found = input_pairs(read_library(path), path.relative_to(ROOT))
        missing = sorted(declared - set(found))
        if missing:
            raise PinError(f"{path}: no capacitance for the pairs {missing} that the configuration declares")
        for (cell, pin), halves in sorted(found.items()):
            marks = [pytest.mark.xfail(reason=MISSES[cell, pin], strict=True)] if (cell, pin) in MISSES else []
            cases.append(pytest.param(corner, cell, pin, halves, marks=marks, id=f"{corner}-{cell}-{pin}"))
    return cases


@pytest.mark.parametrize("corner, cell, pin, halves", committed())
def test_committed_pair_halves_within_the_share(corner, cell, pin, halves):
    share = apart(*halves)
    print(f"{corner}: {cell} {pin} {halves[0]:.3f} fF and {pin}N {halves[1]:.3f} fF, {100 * share:.1f} % apart")
    assert share <= SHARE, f"{cell}: {pin} and {pin}N stand {100 * share:.1f} % apart, more than {100 * SHARE:g} %"


def test_every_declared_pair_is_in_the_committed_liberty():
    declared = declared_pairs()
    print(f"{len(declared)} pairs declared")
    assert declared
    for corner in CORNERS:
        path = ROOT / "lib" / corner / "upclat.lib"
        assert declared <= set(input_pairs(read_library(path), path))
