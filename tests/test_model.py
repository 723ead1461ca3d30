import cmath
import math

import numpy as np
import pytest

from nereid import model, phase


def rect(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def hybrid(errors_a, errors_b=None):
    """Transfers whose Q port leads the I port by 90 deg plus the code's error."""
    errors_b = errors_a if errors_b is None else errors_b
    transfers = {}
    for side, errors in (("a", errors_a), ("b", errors_b)):
        for code in model.CODES:
            transfers[(side, code)] = (rect(0.49, -100.0), rect(0.49, -10.0 + errors[code]))
    return transfers


def lo_path(offset=0.0, gain_i=16.0, gain_q=16.0):
    """Buffer outputs in antiphase, and cores that add offset deg to the LO quadrature."""
    return model.LoPath(buffer_p=rect(0.36, 0.0), buffer_n=rect(0.36, 180.0),
                        lo_i=rect(0.35, -100.0), lo_q=rect(0.35, -10.0),
                        gain_i_db=gain_i, gain_q_db=gain_q, if_quadrature_deg=90.0 + offset)


# EQUATIONS

def test_known_hybrid_error_comes_back():
    errors = [-4.0 + 1.2 * code for code in model.CODES]
    transfers = hybrid(errors)
    for code in model.CODES:
        assert model.quadrature(transfers, lo_path(), code, code) == pytest.approx(90.0 + errors[code])


def test_each_hybrid_moves_half_of_the_quadrature():
    errors_a = [2.0 * code for code in model.CODES]
    errors_b = [0.0] * 8
    transfers = hybrid(errors_a, errors_b)
    # equal magnitudes, so the LO phasors average the two hybrids' phases
    assert model.quadrature(transfers, lo_path(), 3, 0) == pytest.approx(93.0, abs=0.05)
    assert model.quadrature(transfers, lo_path(), 0, 3) == pytest.approx(90.0, abs=0.05)


def test_mixer_offset_adds_with_its_sign():
    transfers = hybrid([0.0] * 8)
    assert lo_path(-3.8).mixer_offset_deg == pytest.approx(-3.8)
    assert model.quadrature(transfers, lo_path(-3.8), 4, 4) == pytest.approx(86.2)
    assert model.quadrature(transfers, lo_path(1.9), 4, 4) == pytest.approx(91.9)


def test_lo_at_cores_takes_the_difference_of_the_two_hybrids():
    lo_i, lo_q = model.lo_at_cores(hybrid([0.0] * 8), lo_path(), 4, 4)
    assert abs(lo_i) == pytest.approx(2 * 0.36 * 0.49)
    assert math.degrees(cmath.phase(lo_q / lo_i)) == pytest.approx(90.0)


def test_image_rejection_known_values():
    assert model.image_rejection_db(3.0, 0.0) == pytest.approx(31.6, abs=0.05)
    assert model.image_rejection_db(0.0, 1.0) == pytest.approx(24.8, abs=0.05)
    assert model.image_rejection_db(6.0, 0.0) == pytest.approx(25.6, abs=0.05)
    assert model.image_rejection_db(0.0, 0.0) == math.inf
    # worse with either error, and symmetric in the sign of the imbalance
    assert model.image_rejection_db(3.0, 1.0) < model.image_rejection_db(3.0, 0.5)
    assert model.image_rejection_db(3.0, 1.0) == pytest.approx(model.image_rejection_db(3.0, -1.0))


def test_choose_takes_the_least_error_in_either_order():
    rising = [-3.0, -1.8, -0.5, 0.7, 1.9, 3.1, 4.2, 5.4]
    assert model.choose(hybrid(rising), lo_path()) == (3, 2)
    falling = [-value for value in rising]
    assert model.choose(hybrid(falling), lo_path()) == (3, 2)
    shifted = [value + 0.5 for value in rising]         # (2, 2) now at 0, (3, 2) at 0.6
    assert model.choose(hybrid(shifted), lo_path()) == (2, 2)
    assert model.choose(hybrid([-value for value in shifted]), lo_path()) == (2, 2)


def test_choose_follows_the_offset_of_the_cores():
    rising = [-3.0 + 1.2 * code for code in model.CODES]
    assert model.choose(hybrid(rising), lo_path(0.0)) == (3, 2)
    assert model.choose(hybrid(rising), lo_path(-3.6)) == (6, 5)      # (4.2 + 3.0)/2 = 3.6


def test_slopes_in_either_order_and_too_close_fails():
    low = model.MixerLevel(lo_v=0.3, gain_i_db=15.0, gain_q_db=14.9)
    high = model.MixerLevel(lo_v=0.4, gain_i_db=15.5, gain_q_db=15.3)
    span = 20 * math.log10(0.4 / 0.3)
    for levels in ([low, high], [high, low]):
        slope_i, slope_q = model.lo_slopes(levels)
        assert slope_i == pytest.approx(0.5 / span)
        assert slope_q == pytest.approx(0.4 / span)
    with pytest.raises(model.ModelError):
        model.lo_slopes([low, model.MixerLevel(lo_v=0.301, gain_i_db=15.0, gain_q_db=14.9)])


def front_end(**changes):
    values = dict(lna_gain_db=10.8, lna_nf_db=2.7, if_noise_v2_per_hz=2e-16,
                  if_load_100_ohm=600.0, if_load_500_ohm=300.0)
    values.update(changes)
    return model.FrontEnd(**values)


def test_gains_add_the_if_response_to_the_lo_path_run():
    levels = [model.MixerLevel(0.3, 15.0, 15.0), model.MixerLevel(0.4, 16.0, 16.0)]
    transfers = hybrid([0.0] * 8)
    gain_i, gain_q = model.gains(transfers, lo_path(gain_i=16.2, gain_q=16.0), levels, front_end(), 4, 4)
    assert gain_i == pytest.approx(16.2 + 6.0206, abs=1e-3)
    assert gain_q == pytest.approx(16.0 + 6.0206, abs=1e-3)


def test_gains_follow_the_lo_level_along_the_slope():
    levels = [model.MixerLevel(0.3, 15.0, 15.0), model.MixerLevel(0.6, 15.0 + 6.0206, 15.0)]
    transfers = hybrid([0.0] * 8)
    transfers[("a", 2)] = (2 * transfers[("a", 4)][0], transfers[("a", 4)][1])
    transfers[("b", 2)] = (2 * transfers[("b", 4)][0], transfers[("b", 4)][1])
    gain_i, gain_q = model.gains(transfers, lo_path(), levels, front_end(), 2, 2)
    reset_i, reset_q = model.gains(transfers, lo_path(), levels, front_end(), 4, 4)
    assert gain_i - reset_i == pytest.approx(6.0206, abs=1e-3)     # slope 1 dB/dB, LO up 6 dB
    assert gain_q == pytest.approx(reset_q)


def test_noise_figure_estimate():
    assert model.noise_figure_db(front_end(if_noise_v2_per_hz=0.0), 27.0) == pytest.approx(2.7)
    gain_db = 27.0
    emf_gain = 10 ** (gain_db / 20) / 2
    matched = 4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHM * emf_gain ** 2
    expected = 10 * math.log10(10 ** 0.27 + 1)
    assert model.noise_figure_db(front_end(if_noise_v2_per_hz=matched), gain_db) == pytest.approx(expected)


# BLOCK DATA

def hybrid_log(skip=None, garble=None):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for side in "ab":
        for code in model.CODES:
            if (side, code) == skip:
                continue
            line = f"hybrid {side} {code} -0.08 -0.48 0.49 -0.05"
            if (side, code) == garble:
                line = f"hybrid {side} {code} -0.08 -0.48 0.49"
            lines.append(line)
    return "\n".join(lines)


def test_read_hybrid():
    transfers = model.read_hybrid(hybrid_log())
    assert transfers[("b", 7)] == (complex(-0.08, -0.48), complex(0.49, -0.05))
    assert len(transfers) == 16


@pytest.mark.parametrize("log", [hybrid_log(skip=("b", 3)), hybrid_log(garble=("a", 0)), "",
                                 hybrid_log().replace("0.49 -0.05", "nan -0.05", 1),
                                 hybrid_log() + "\nhybrid c 1 0 0 0 0"])
def test_read_hybrid_refuses_missing_or_garbled(log):
    with pytest.raises(model.ModelError):
        model.read_hybrid(log)


def front_end_log():
    return "\n".join(["lna_nf_db = 2.70647", "lna_gain_db = 10.8166", "if_noise_v2_per_hz = 1.97996E-16",
                      "if_load_100_ohm = 602.53", "if_load_500_ohm = 535.524"])


def test_read_front_end():
    values = model.read_front_end(front_end_log())
    assert values.lna_gain_db == pytest.approx(10.8166)
    assert values.if_noise_v2_per_hz == pytest.approx(1.97996e-16)


@pytest.mark.parametrize("log", [front_end_log().replace("lna_nf_db = 2.70647\n", ""),
                                 front_end_log() + "\nlna_gain_db = 11",
                                 front_end_log().replace("602.53", "six"),
                                 front_end_log().replace("602.53", "-602.53")])
def test_read_front_end_refuses_missing_or_garbled(log):
    with pytest.raises(model.ModelError):
        model.read_front_end(log)


def lo_record(path, offset_deg, stop=model.BLOCK_STOP):
    """A block record with a known LO quadrature (95 deg) and IF quadrature (95 + offset)."""
    step = 0.5e-12
    time = np.arange(0, stop + step / 2, step)
    w_lo = 2 * math.pi * 30e9
    w_if = 2 * math.pi * model.BLOCK_IF_FREQ
    w_rf = 2 * math.pi * model.BLOCK_RF_FREQ
    start = 1e-9
    columns = [
        0.36 * np.cos(w_lo * (time - start)),
        -0.36 * np.cos(w_lo * (time - start)),
        0.35 * np.cos(w_lo * (time - start)),
        0.35 * np.cos(w_lo * (time - start) + math.radians(95.0)),
        0.20 * np.cos(w_if * (time - start)),
        0.10 * np.cos(w_if * (time - start) - math.radians(95.0 + offset_deg)),
        0.02 * np.cos(w_rf * (time - start)),
    ]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)


def test_read_lo_path_known_record(tmp_path):
    lo_record(tmp_path / "model_lo.txt", -3.8)
    path = model.read_lo_path(tmp_path / "model_lo.txt")
    assert path.mixer_offset_deg == pytest.approx(-3.8, abs=0.05)
    # IF 0.2 and 0.1 V against 0.01 V available from a 0.02 V EMF
    assert path.gain_i_db == pytest.approx(20 * math.log10(20), abs=0.01)
    assert path.gain_q_db == pytest.approx(20 * math.log10(10), abs=0.01)
    assert abs(path.buffer_p) == pytest.approx(0.36, rel=1e-3)
    assert abs(math.degrees(cmath.phase(path.buffer_n / path.buffer_p))) == pytest.approx(180.0, abs=0.05)


def test_read_lo_path_refuses_a_short_record(tmp_path):
    lo_record(tmp_path / "model_lo.txt", 0.0, stop=3e-9)
    with pytest.raises(phase.RecordError):
        model.read_lo_path(tmp_path / "model_lo.txt")
    with pytest.raises(phase.RecordError):
        model.read_lo_path(tmp_path / "missing.txt")


# THE BENCH

@pytest.fixture
def header(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(".temp 125\n.param vdd=2.375\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    return path


def test_main_chooses_at_nominal_and_evaluates_at_the_corner(header, monkeypatch, capsys):
    nominal_errors = [-3.0 + 1.2 * code for code in model.CODES]      # (3, 2) nearest
    corner_errors = [value + 1.0 for value in nominal_errors]          # drift at the corner
    levels = [model.MixerLevel(0.3, 15.0, 15.0), model.MixerLevel(0.4, 16.0, 16.0)]

    def fake_blocks(folder, used_header, netlist, corner=True):
        if corner:
            assert used_header == header
            return {"hybrid": hybrid(corner_errors), "lo_path": lo_path(), "levels": levels,
                    "front_end": front_end()}
        assert used_header.name == "nominal_header.spice"
        assert ".temp 27" in used_header.read_text()
        return {"hybrid": hybrid(nominal_errors), "lo_path": lo_path()}

    monkeypatch.setattr(model, "block_runs", fake_blocks)
    assert model.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["code_a"], printed["code_b"]) == ("3", "2")
    # (3, 2) sits at 0 deg at nominal and drifts by 1 deg at the corner
    assert float(printed["quadrature_deg"]) == pytest.approx(91.0, abs=0.05)
    assert float(printed["image_rejection_db"]) == pytest.approx(
        model.image_rejection_db(1.0, 0.0), abs=0.2)
    assert float(printed["quad_deg_c0"]) == pytest.approx(88.0, abs=0.05)


def test_main_fails_on_a_failed_block(header, monkeypatch, capsys):
    def broken(folder, used_header, netlist, corner=True):
        raise model.ModelError("hybrid transfers missing for [('a', 3)]")

    monkeypatch.setattr(model, "block_runs", broken)
    assert model.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
