import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from nereid.hybrid import Design, ladder

ROOT = Path(__file__).resolve().parent.parent
TABLE = tomllib.loads((ROOT / "tests/fixtures/trd_coupler_table1.toml").read_text())
PLAN = tomllib.loads((ROOT / "tests/cases/hybrid_design_z50.toml").read_text())

# The paper's "-3 dB" coupler splits power exactly in half, and its Table 1
# follows from k = 1/sqrt(2). The plan's 50 ohm figures follow from k = 10^(-3/20).
HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))
KEYS = {"Ze": "ze_ohm", "Zo": "zo_ohm", "Ce": "ce_ff", "Cs": "cs_ff"}


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "nereid.hybrid", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def calculate(case, coupling_db=None):
    result = run(case["cells"], case["coupling_db"] if coupling_db is None else coupling_db,
                 case["theta_deg"], case["frequency_hz"], case["z0_ohm"])
    assert result.returncode == 0, result.stderr
    values = {}
    for name, unit in (("Ze", "ohm"), ("Zo", "ohm"), ("Ce", "fF"), ("Cs", "fF")):
        found = re.search(rf"^{name} = ([-0-9.]+) {unit}$", result.stdout, re.M)
        assert found, f"{name} missing from:\n{result.stdout}"
        values[name] = float(found.group(1))
    return values


def as_design(values):
    return Design(values["Ze"], values["Zo"], values["Ce"] * 1e-15, values["Cs"] * 1e-15)


def meets_limits(response):
    return (abs(response.coupling_db + 3) <= 0.3 and abs(response.through_db + 3) <= 0.3
            and abs(response.phase_deg - 90) <= 2)


def centre_loaded(case, values):
    return ladder(as_design(values), case["cells"], case["theta_deg"], case["frequency_hz"], case["z0_ohm"])


# TABLES

def rounding(figure):
    """Half a unit in the last printed digit, plus half of the calculator's own 0.1."""
    digit = 1.0 if isinstance(figure, int) else 10.0 ** -len(repr(figure).split(".")[1])
    return digit / 2 + 0.05


@pytest.mark.parametrize("case, coupling_db", [(TABLE, HALF_POWER_DB), (PLAN, None)], ids=["table1", "plan_z50"])
def test_printed_values_match(case, coupling_db):
    values = calculate(case, coupling_db)
    for name, key in KEYS.items():
        assert values[name] == pytest.approx(case[key], abs=rounding(case[key])), name


# LADDER

@pytest.mark.parametrize("case", [TABLE, PLAN], ids=["paper_z27", "design_z50"])
def test_centre_loaded_ladder_splits_in_quadrature(case):
    response = centre_loaded(case, calculate(case))
    assert meets_limits(response), response


@pytest.mark.parametrize("case", [TABLE, PLAN], ids=["paper_z27", "design_z50"])
def test_end_loaded_ladder_fails(case):
    values = calculate(case)
    response = ladder(as_design(values), case["cells"], case["theta_deg"], case["frequency_hz"],
                      case["z0_ohm"], centre=False)
    assert not meets_limits(response)
    assert response.coupling_db == pytest.approx(-4.42, abs=0.05)
    assert response.through_db == pytest.approx(-2.11, abs=0.05)


@pytest.mark.parametrize("name", ["Ze", "Zo", "Ce", "Cs"])
@pytest.mark.parametrize("factor", [2, 0.5])
def test_factor_of_two_slip_is_caught(name, factor):
    values = calculate(PLAN)
    values[name] *= factor
    assert not meets_limits(centre_loaded(PLAN, values))
    assert values[name] != pytest.approx(PLAN[KEYS[name]], abs=rounding(PLAN[KEYS[name]]))


# ARGUMENTS

@pytest.mark.parametrize("arguments", [
    (0, -3, 66, 30e9, 50),
    (-4, -3, 66, 30e9, 50),
    (2.5, -3, 66, 30e9, 50),
    (4, 0, 66, 30e9, 50),
    (4, 1, 66, 30e9, 50),
    (4, -3, "sixty", 30e9, 50),
    (4, -3, 66, 30e9),
], ids=["n_zero", "n_negative", "n_fraction", "k_zero", "k_positive", "not_a_number", "too_few"])
def test_bad_arguments(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("hybrid: ")
