import pytest

from nereid import trim


def channel(curve):
    """Channel quadrature error of a pair: the mean of the two hybrids' errors."""
    calls = []

    def measure(code_a, code_b):
        calls.append((code_a, code_b))
        return (curve[code_a] + curve[code_b]) / 2
    return measure, calls


def best(curve):
    pairs = [trim.pair(step) for step in range(trim.LAST_STEP + 1)]
    return min(pairs, key=lambda p: abs(curve[p[0]] + curve[p[1]]) / 2)


def test_linear_two_degree_steps_takes_the_lower_half_step():
    curve = [0.9 + 2.0 * (code - 3) for code in range(8)]
    measure, calls = channel(curve)
    chosen, predicted, _ = trim.search(measure)
    assert chosen == (3, 2)
    assert predicted == pytest.approx(-0.1)
    assert len(calls) <= 3


def test_linear_falling_curve():
    curve = [4.2 - 1.1 * code for code in range(8)]
    measure, calls = channel(curve)
    chosen, _, _ = trim.search(measure)
    assert chosen == best(curve)
    assert len(calls) <= 3


def test_bowed_curve_stays_within_half_the_largest_step():
    steps = [2.6, 2.2, 1.8, 1.6, 1.8, 2.1, 2.4]
    curve = [-3.3]
    for step in steps:
        curve.append(curve[-1] + step)
    measure, calls = channel(curve)
    chosen, _, runs = trim.search(measure)
    error = (curve[chosen[0]] + curve[chosen[1]]) / 2
    assert abs(error) <= max(steps) / 4 + 1e-9
    assert len(runs) <= 3


def test_bowed_curve_both_directions():
    steps = [1.6, 1.8, 2.1, 2.6, 2.2, 1.8, 1.6]
    rising = [-6.0]
    for step in steps:
        rising.append(rising[-1] + step)
    falling = [-value for value in rising]
    for curve in (rising, falling):
        measure, _ = channel(curve)
        chosen, _, _ = trim.search(measure)
        error = (curve[chosen[0]] + curve[chosen[1]]) / 2
        assert abs(error) <= max(steps) / 4 + 1e-9


def test_out_of_span_takes_the_end():
    curve = [5.0 + 0.5 * code for code in range(8)]
    measure, _ = channel(curve)
    chosen, _, _ = trim.search(measure)
    assert chosen == (0, 0)
    measure, _ = channel([-value for value in curve])
    assert trim.search(measure)[0] == (0, 0)


def test_flat_bank_fails():
    measure, _ = channel([1.0] * 8)
    with pytest.raises(trim.TrimError, match="authority"):
        trim.search(measure)


def test_pair_order_and_range():
    assert trim.pair(0) == (0, 0)
    assert trim.pair(5) == (3, 2)
    assert trim.pair(14) == (7, 7)
    with pytest.raises(trim.TrimError):
        trim.pair(15)


def test_nominal_header_drops_mismatch_and_moves_conditions():
    header = "\n".join([
        "* tt sample 2",
        ".lib /kit/cornerHBT.lib hbt_wcs_mismatch",
        ".lib /kit/cornerRES.lib res_wcs",
        ".option seed=2",
        ".temp 125",
        ".param vdd=2.375",
        ".param vddd=1.08",
    ])
    text = trim.nominal_header(header)
    assert ".lib /kit/cornerHBT.lib hbt_wcs\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert ".temp 27\n" in text and ".param vdd=2.5\n" in text and ".param vddd=1.2\n" in text
    assert "125" not in text and "2.375" not in text
