import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import pytest

from nereid.hybrid import Design, ladder, line_capacitance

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


# TRIM BANK
# The bank of the hybrid deck, typed in. A MIM is the kit's cap_cmim at the deck's
# w = l (1.5 fF/um^2 and 40 aF/um of edge). Coff is the drain-to-source capacitance
# of the off switch at tt and 30 GHz, from one ngspice run of the kit's sg13_lv_nmos
# with the deck's junction areas and its 10 kohm rppd on gate, drain and source.

class Bit(NamedTuple):
    side_um: float
    width_um: float
    fingers: int
    coff_ff: float


CELL1_BANK = (
    Bit(1.91, 5.5, 3, 0.796),
    Bit(2.62, 10.0, 5, 1.446),
    Bit(3.83, 27.2, 11, 3.942),
)
CELL2_BANK = (
    Bit(2.62, 10.3, 5, 1.495),
    Bit(3.58, 18.7, 7, 2.750),
    Bit(5.23, 50.9, 21, 7.320),
)
CELL3_BANK = (                                        # cell 2's switches, smaller MIMs
    Bit(2.472, 10.3, 5, 1.495),
    Bit(3.378, 18.7, 7, 2.750),
    Bit(4.937, 50.9, 21, 7.320),
)
CELL4_BANK = (                                        # cell 1's switches, smaller MIMs
    Bit(1.703, 5.5, 3, 0.796),
    Bit(2.338, 10.0, 5, 1.446),
    Bit(3.420, 27.2, 11, 3.942),
)
BANKS = (CELL1_BANK, CELL2_BANK, CELL3_BANK, CELL4_BANK)
FIXED_SIDE_UM = (5.681, 6.048, 5.087, 6.639)             # XCSA and XCSB of each cell
DECK = ROOT / "spice/trd_hybrid.sp"


def cmim(side_um):
    return 1.5 * side_um ** 2 + 0.16 * side_um


def between(bit, on, scale=1.0):
    """Capacitance between the lines of one bit in fF: an on bit is its MIM pair in
    series, an off bit is MIM, Coff and MIM in series."""
    mim = scale * cmim(bit.side_um)
    return mim / 2 if on else 1 / (2 / mim + 1 / bit.coff_ff)


def bank_cs(code, symmetric=False, slip=None):
    """Cs of each cell at a code, in F. Cells 1 and 3 take the bits and cells 2 and 4
    the complements, unless symmetric. slip = (cells, bit, factor) scales that bit's
    MIMs in the cells given."""
    _, coupling = line_capacitance(PLAN["ze_ohm"], PLAN["zo_ohm"], PLAN["cells"],
                                   PLAN["theta_deg"], PLAN["frequency_hz"])
    values = []
    for cell, bank in enumerate(BANKS, start=1):
        total = 2 * cmim(FIXED_SIDE_UM[cell - 1])
        for index, bit in enumerate(bank):
            on = bool(code >> index & 1)
            if cell in (2, 4) and not symmetric:
                on = not on
            scale = slip[2] if slip and index == slip[1] and cell in slip[0] else 1.0
            total += between(bit, on, scale)
        values.append(total * 1e-15 - coupling)       # the deck's capacitors include the line coupling
    return values


def code_curve(symmetric=False, slip=None):
    design = Design(PLAN["ze_ohm"], PLAN["zo_ohm"], PLAN["ce_ff"] * 1e-15, PLAN["cs_ff"] * 1e-15)
    return [ladder(design, PLAN["cells"], PLAN["theta_deg"], PLAN["frequency_hz"], PLAN["z0_ohm"],
                   cs_cells=bank_cs(code, symmetric, slip)) for code in range(8)]


def steps(curve):
    phases = [response.phase_deg for response in curve]
    return [b - a for a, b in zip(phases, phases[1:])]


def even_steps(curve):
    rises = steps(curve)
    return min(rises) > 0 and max(rises) <= 1.2 * min(rises)


def span(curve):
    return curve[7].phase_deg - curve[0].phase_deg


REAL_PORTS = ("listed miss: the fixed Cs are set for the channel's own terminations, the 122 ohm "
              "isolation termination and 34 fF at the near-end port of line 2, which the lossless "
              "ladder with ideal 50 ohm ports does not carry")


def test_bank_follows_the_deck():
    deck = DECK.read_text()

    def value(pattern, name):
        found = re.search(pattern, deck, re.M)
        assert found, name
        return found.groups()

    def side(name):
        w, l = value(rf"^{name} \S+ \S+ cap_cmim w=([0-9.]+)u l=([0-9.]+)u", name)
        assert w == l, name
        return float(w)

    for cell, bank in enumerate(BANKS, start=1):
        assert side(f"XCSA{cell}") == side(f"XCSB{cell}") == FIXED_SIDE_UM[cell - 1]
        for index, bit in enumerate(bank):
            name = f"{cell}{index}"
            assert side(f"XCTA{name}") == side(f"XCTB{name}") == bit.side_um
            width, fingers = value(rf"^XMT{name} .* sg13_lv_nmos w=([0-9.]+)u l=0.13u ng=(\d+) ", name)
            assert (float(width), int(fingers)) == (bit.width_um, bit.fingers)


@pytest.mark.xfail(strict=True, reason="listed miss: the fixed Cs of cells 2 and 3 are re-centred for the "
                   "channel's real port loads and the cores' own offset, so code 4 reads 87.3 deg in the "
                   "lossless ladder with ideal ports")
def test_bank_reset_code_splits_in_quadrature():
    assert meets_limits(code_curve()[4])


@pytest.mark.xfail(strict=True, reason=REAL_PORTS)
def test_bank_span_of_codes_1_to_6_holds_quadrature():
    curve = code_curve()
    assert curve[1].phase_deg < 90 < curve[6].phase_deg
    assert any(meets_limits(response) for response in curve[1:7])


def test_bank_steps_are_even():
    curve = code_curve()
    assert even_steps(curve), steps(curve)
    assert 8 < span(curve) < 12


@pytest.mark.xfail(strict=True, reason=REAL_PORTS)
def test_symmetric_bank_hardly_moves_the_phase():
    assert abs(span(code_curve(symmetric=True))) < 0.15 * span(code_curve())


@pytest.mark.parametrize("bit", [0, 1, 2])
@pytest.mark.parametrize("factor", [2, 0.5])
def test_bank_slip_is_caught(bit, factor):
    curve = code_curve(slip=((1, 2, 3, 4), bit, factor))
    assert not (even_steps(curve) and meets_limits(curve[4]))


# Halving the LSB of one end cell alone keeps the steps within 20 %, so slips in a
# single cell are checked with the MIM doubled.
@pytest.mark.parametrize("cell", [1, 2, 3, 4])
@pytest.mark.parametrize("bit", [0, 1, 2])
def test_bank_slip_in_one_cell_is_caught(cell, bit):
    curve = code_curve(slip=((cell,), bit, 2))
    assert not (even_steps(curve) and meets_limits(curve[4]))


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
