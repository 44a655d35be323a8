# Stated input rates of the macros

import csv
import itertools
from pathlib import Path

import pytest

from upclat import rates

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rates"
TERMS = rates.TERMS
UNEQUAL = (2.9, 3.2, 3.6, 4.1)
RUN_VALUES = ROOT / "build" / "signoff" / "upclat_macro" / "spec" / "values.csv"


# The least of four terms

def orders_with_each_last():
    for last in TERMS:
        rest = [term for term in TERMS if term != last]
        for order in itertools.permutations(rest):
            yield (*order, last)


@pytest.mark.parametrize("least", TERMS)
def test_least_term_in_every_order(least):
    for order in orders_with_each_last():
        others = iter(UNEQUAL[1:])
        values = {term: UNEQUAL[0] if term == least else next(others) for term in order}
        terms = {term: values[term] for term in order}
        assert rates.least_term(terms) == (UNEQUAL[0], least), f"order {order}"


@pytest.mark.parametrize("missing", TERMS)
def test_missing_term_fails(missing):
    terms = {term: value for term, value in zip(TERMS, UNEQUAL) if term != missing}
    with pytest.raises(rates.RateError, match=missing.replace(".", r"\.")):
        rates.least_term(terms)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -3.0, 0.0, "3", True, None])
def test_garbled_term_fails(value):
    terms = dict(zip(TERMS, UNEQUAL))
    terms[TERMS[2]] = value
    with pytest.raises(rates.RateError, match="not a positive rate"):
        rates.least_term(terms)


def test_unknown_term_fails():
    with pytest.raises(rates.RateError, match="unknown"):
        rates.least_term(dict(zip(TERMS, UNEQUAL), guess=1.0))


# Margin and rounding

@pytest.mark.parametrize("least, stated", [(3.0, 2.70), (2.0, 1.80), (1.9131, 1.70), (1.3119, 1.15), (3.8, 3.40),
                                           (1.9445, 1.75), (1.9444, 1.70)])
def test_stated_rate_is_rounded_down(least, stated):
    assert rates.stated_rate(least) == pytest.approx(stated, abs=1e-12)


def test_stated_rate_under_the_step_fails():
    with pytest.raises(rates.RateError, match="leaves no rate"):
        rates.stated_rate(0.05)


def test_setup_rate_and_hold_margin():
    path = rates.MacroPath(data_ps=500.0, clock_ps=70.0, setup_ps=70.0, hold_ps=-40.0)
    assert path.setup_ghz == pytest.approx(2.0)
    assert path.hold_margin_ps == pytest.approx(470.0)


def test_no_setup_rate_without_a_positive_period():
    with pytest.raises(rates.RateError, match="no rate"):
        _ = rates.MacroPath(data_ps=60.0, clock_ps=140.0, setup_ps=70.0, hold_ps=-40.0).setup_ghz


# The committed Liberty and figures

@pytest.fixture(scope="module")
def computed():
    return rates.compute(ROOT / rates.CONFIG, ROOT / rates.FIGURES, ROOT / rates.SLICES)


def test_rule_on_the_committed_liberty(computed):
    rows, sources = computed
    assert sources == ["lib/typ_1p20V_25C/upclat.lib", "lib/slow_1p08V_125C/upclat.lib"]
    assert len(rows) == 6
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        mine = {row["macro"]: row for row in rows if row["corner"] == corner}
        setups = [float(mine[f"upclat_clkdiv{n}"]["setup_ghz"]) for n in (2, 4, 8)]
        assert setups == sorted(setups, reverse=True), f"the setup rate must fall with each divider slice at {corner}"
        for row in mine.values():
            terms = {"setup": float(row["setup_ghz"]), TERMS[1]: float(row["div2_toggle_ghz"]),
                     TERMS[2]: float(row["dff_clock_ghz"]), TERMS[3]: float(row["rx_toggle_ghz"])}
            least, limit = rates.least_term(terms)
            assert row["limit"] == limit
            assert float(row["stated_ghz"]) == rates.stated_rate(least)
            assert float(row["hold_margin_ps"]) > 0


def test_written_file_reads_back(computed, tmp_path):
    rows, sources = computed
    path = tmp_path / "rates.csv"
    path.write_text(rates.rates_text(rows, sources))
    read = rates.read_rates(path)
    assert read == {(row["macro"], row["corner"]): float(row["stated_ghz"]) for row in rows}


def test_figures_without_a_term_fail():
    with pytest.raises(rates.RateError, match=r"no rx\.max_toggle_ghz at typ_1p20V_25C"):
        rates.compute(ROOT / rates.CONFIG, CASES / "figures_no_rx.csv", ROOT / rates.SLICES)


@pytest.mark.parametrize("name, says", [("figures_garbled.csv", "not a number"), ("no_such_figures.csv", "cannot read")])
def test_garbled_or_missing_figures_fail(name, says):
    with pytest.raises(rates.RateError, match=says):
        rates.compute(ROOT / rates.CONFIG, CASES / name, ROOT / rates.SLICES)


def test_main_writes_nothing_on_a_failure(tmp_path, capsys):
    out = tmp_path / "rates.csv"
    assert rates.main(["--config", str(ROOT / rates.CONFIG), "--figures", str(CASES / "figures_no_rx.csv"),
                       "--slices", str(ROOT / rates.SLICES), "--out", str(out)]) == 1
    assert not out.exists()
    assert "nothing written" in capsys.readouterr().err


# The rates file

def test_good_rates_file():
    assert rates.read_rates(CASES / "good.csv") == {("upclat_clkdiv4", "typ_1p20V_25C"): 1.85,
                                                    ("upclat_clkdiv4", "slow_1p08V_125C"): 1.70}
    assert rates.stated(CASES / "good.csv", "upclat_clkdiv4", "slow_1p08V_125C") == 1.70


@pytest.mark.parametrize("name, says", [
    ("empty.csv", "does not name its generator"),
    ("no_generator.csv", "does not name its generator"),
    ("wrong_columns.csv", "is not macro,corner"),
    ("rate_not_number.csv", "is not a number"),
    ("rate_negative.csv", "not a positive rate"),
    ("short_row.csv", "12 fields where 13 belong"),
    ("twice.csv", "given twice"),
    ("unknown_limit.csv", "is none of"),
    ("no_rate.csv", "no rate"),
    ("no_such_file.csv", "cannot read"),
])
def test_garbled_or_missing_rates_file_fails(name, says):
    with pytest.raises(rates.RateError, match=says):
        rates.read_rates(CASES / name)


def test_rates_file_without_the_macro_fails():
    with pytest.raises(rates.RateError, match="no stated rate of upclat_clkdiv8"):
        rates.stated(CASES / "good.csv", "upclat_clkdiv8", "slow_1p08V_125C")


# Stated rate against max_rate_ghz

def test_check_passes_at_and_under_max_rate():
    maxima = rates.read_max_rates(CASES / "run_values.csv", ROOT / rates.MACRO_LIMITS)
    assert maxima == {("upclat_clkdiv4", "typ_1p20V_25C"): 2.1, ("upclat_clkdiv4", "slow_1p08V_125C"): 1.7}
    assert rates.check(rates.read_rates(CASES / "good.csv"), maxima) == []


@pytest.mark.parametrize("above", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_check_finds_the_corner_above_max_rate(above):
    stated = {("upclat_clkdiv4", "typ_1p20V_25C"): 2.0, ("upclat_clkdiv4", "slow_1p08V_125C"): 1.7}
    maxima = {("upclat_clkdiv4", "typ_1p20V_25C"): 2.1, ("upclat_clkdiv4", "slow_1p08V_125C"): 1.7}
    stated[("upclat_clkdiv4", above)] = maxima[("upclat_clkdiv4", above)] + 0.05
    problems = rates.check(stated, maxima)
    assert len(problems) == 1 and above in problems[0] and "above max_rate_ghz" in problems[0]


def test_check_without_max_rate_fails():
    problems = rates.check({("upclat_clkdiv8", "slow_1p08V_125C"): 1.15}, {})
    assert problems == ["upclat_clkdiv8 at slow_1p08V_125C: no max_rate_ghz to hold the stated 1.15 GHz to"]


def test_garbled_run_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nclkdiv4_rate,typ_1p20V_25C,fast,GHz,layout\n")
    with pytest.raises(rates.RateError, match="is not a number"):
        rates.read_max_rates(path, ROOT / rates.MACRO_LIMITS)


# Project: the committed rates against the macro run (make test runs this after the run)

def test_stated_rate_within_max_rate():
    assert RUN_VALUES.is_file(), f"{RUN_VALUES} is missing: run signoff run signoff/upclat_macro.toml first"
    stated = rates.read_rates(ROOT / rates.OUTPUT)
    with open(RUN_VALUES) as stream:
        print(f"test_rates: {sum(1 for _ in csv.reader(stream)) - 1} values in {RUN_VALUES}")
    problems = rates.check(stated, rates.read_max_rates(RUN_VALUES, ROOT / rates.MACRO_LIMITS))
    assert not problems, "\n".join(problems)
