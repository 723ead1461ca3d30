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


def drive(code, transfers, buffer_p=rect(0.36, 0.0), buffer_n=rect(0.36, 180.0), scale=1.0, turn=0.0):
    """A drive run whose pin fundamentals are the AC transfers' times scale, Q turned by turn deg."""
    a_i, a_q = transfers[("a", code)]
    b_i, b_q = transfers[("b", code)]
    q_scale = scale * rect(1.0, turn)
    pins = {"ip": (1.9, [scale * buffer_p * a_i]), "in": (1.9, [scale * buffer_n * b_i]),
            "qp": (1.9, [q_scale * buffer_p * a_q]), "qn": (1.9, [q_scale * buffer_n * b_q])}
    return model.LoDrive(code=code, buffer_p=buffer_p, buffer_n=buffer_n, pins=pins)


def cores(code, offset=0.0, gain_i=16.0, gain_q=16.0):
    """Cores that add offset deg to the LO quadrature at their pins."""
    return model.Cores(code=code, lo_i=rect(0.35, -100.0), lo_q=rect(0.35, -10.0),
                       gain_i_db=gain_i, gain_q_db=gain_q, if_quadrature_deg=90.0 + offset)


def blocks(errors_a, errors_b=None, offsets=(0.0, 0.0, 0.0), gains=(16.0, 16.0), levels=None, front=None):
    """Blocks with antiphase buffer outputs at every drive code."""
    transfers = hybrid(errors_a, errors_b)
    return model.Blocks(hybrid=transfers,
                        drives={code: drive(code, transfers) for code in model.DRIVE_CODES},
                        cores={code: cores(code, offset, *gains) for code, offset in zip(model.DRIVE_CODES, offsets)},
                        levels=levels, front_end=front)


FLAT = [0.0] * 8


# EQUATIONS

def test_known_hybrid_error_comes_back():
    errors = [-4.0 + 1.2 * code for code in model.CODES]
    for code in model.CODES:
        assert model.quadrature(blocks(errors), code, code) == pytest.approx(90.0 + errors[code])


def test_each_hybrid_moves_half_of_the_quadrature():
    errors_a = [2.0 * code for code in model.CODES]
    # equal magnitudes, so the LO phasors average the two hybrids' phases
    assert model.quadrature(blocks(errors_a, FLAT), 3, 0) == pytest.approx(93.0, abs=0.05)
    assert model.quadrature(blocks(errors_a, FLAT), 0, 3) == pytest.approx(90.0, abs=0.05)


def test_core_offset_adds_with_its_sign():
    assert cores(4, -3.8).offset_deg == pytest.approx(-3.8)
    assert model.quadrature(blocks(FLAT, offsets=(-3.8, -3.8, -3.8)), 4, 4) == pytest.approx(86.2)
    assert model.quadrature(blocks(FLAT, offsets=(1.9, 1.9, 1.9)), 4, 4) == pytest.approx(91.9)


def test_core_offset_follows_the_half_steps_between_the_drive_codes():
    # +3.0 at code 0, +1.0 at code 4 and -0.5 at code 7, so A + B = 0, 8 and 14
    rising = blocks(FLAT, offsets=(3.0, 1.0, -0.5))
    assert model.core_offset(rising, 0, 0) == pytest.approx(3.0)
    assert model.core_offset(rising, 2, 2) == pytest.approx(2.0)
    assert model.core_offset(rising, 3, 2) == pytest.approx(1.75)
    assert model.core_offset(rising, 6, 5) == pytest.approx(0.25)
    assert model.core_offset(rising, 7, 7) == pytest.approx(-0.5)
    assert model.quadrature(rising, 3, 2) == pytest.approx(91.75)
    falling = blocks(FLAT, offsets=(-0.5, 1.0, 3.0))
    assert model.core_offset(falling, 6, 5) == pytest.approx(2.0)


def test_interpolate_in_either_order_and_past_the_ends():
    points = [(0, 3.0), (8, 1.0), (14, -0.5)]
    for order in (points, points[::-1]):
        assert model.interpolate(order, 4) == pytest.approx(2.0)
        assert model.interpolate(order, 11) == pytest.approx(0.25)
        assert model.interpolate(order, -2) == pytest.approx(3.5)
        assert model.interpolate(order, 16) == pytest.approx(-1.0)
    assert model.interpolate([(0, 1 + 1j), (4, 3 - 1j)], 2) == pytest.approx(2 + 0j)
    with pytest.raises(model.ModelError):
        model.interpolate([(4, 1.0)], 4)


def test_buffer_outputs_follow_their_own_hybrid_code():
    data = blocks(FLAT)
    data.drives[0] = drive(0, data.hybrid, buffer_p=rect(0.30, 10.0), buffer_n=rect(0.40, 170.0))
    buffer_p, buffer_n = model.buffer_outputs(data.drives, 0, 4)
    assert buffer_p == pytest.approx(rect(0.30, 10.0))
    assert buffer_n == pytest.approx(rect(0.36, 180.0))
    buffer_p, buffer_n = model.buffer_outputs(data.drives, 4, 0)
    assert buffer_p == pytest.approx(rect(0.36, 0.0))
    assert buffer_n == pytest.approx(rect(0.40, 170.0))
    buffer_p, _ = model.buffer_outputs(data.drives, 2, 2)
    assert buffer_p == pytest.approx((rect(0.30, 10.0) + rect(0.36, 0.0)) / 2)


def test_lo_at_cores_takes_the_difference_of_the_two_hybrids():
    lo_i, lo_q = model.lo_at_cores(blocks(FLAT), 4, 4)
    assert abs(lo_i) == pytest.approx(2 * 0.36 * 0.49)
    assert math.degrees(cmath.phase(lo_q / lo_i)) == pytest.approx(90.0)


def test_lo_at_cores_takes_the_drive_runs_pins_at_the_drive_codes():
    errors = [-4.0 + 1.2 * code for code in model.CODES]
    data = blocks(errors)
    # full drive reads 0.4, 0.6 and 0.8 deg below the AC transfers, and 3 % more level
    for code, turn in zip(model.DRIVE_CODES, (-0.4, -0.6, -0.8)):
        data.drives[code] = drive(code, data.hybrid, scale=1.03, turn=turn)
    assert model.quadrature(data, 0, 0) == pytest.approx(90.0 + errors[0] - 0.4)
    assert model.quadrature(data, 7, 7) == pytest.approx(90.0 + errors[7] - 0.8)
    assert model.quadrature(data, 2, 2) == pytest.approx(90.0 + errors[2] - 0.5, abs=1e-3)
    assert model.quadrature(data, 6, 5) == pytest.approx(90.0 + (errors[6] + errors[5]) / 2 - 0.7, abs=0.01)
    lo_i, _ = model.lo_at_cores(data, 4, 4)
    assert abs(lo_i) == pytest.approx(1.03 * 2 * 0.36 * 0.49)
    # a turn the other way moves the quadrature the other way
    for code in model.DRIVE_CODES:
        data.drives[code] = drive(code, data.hybrid, turn=0.6)
    assert model.quadrature(data, 3, 3) == pytest.approx(90.0 + errors[3] + 0.6, abs=1e-3)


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
    assert model.choose(blocks(rising)) == (3, 2)
    falling = [-value for value in rising]
    assert model.choose(blocks(falling)) == (3, 2)
    shifted = [value + 0.5 for value in rising]         # (2, 2) now at 0, (3, 2) at 0.6
    assert model.choose(blocks(shifted)) == (2, 2)
    assert model.choose(blocks([-value for value in shifted])) == (2, 2)


def test_choose_follows_the_offset_of_the_cores():
    rising = [-3.0 + 1.2 * code for code in model.CODES]
    assert model.choose(blocks(rising)) == (3, 2)
    assert model.choose(blocks(rising, offsets=(-3.6, -3.6, -3.6))) == (6, 5)      # (4.2 + 3.0)/2 = 3.6
    # +2 deg at code 0 and 0 at code 4: (2, 1) reads -1.2 + 1.25 deg
    assert model.choose(blocks(rising, offsets=(2.0, 0.0, -2.0))) == (2, 1)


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


def test_gains_add_the_if_response_to_the_cores_run_at_code_4():
    levels = [model.MixerLevel(0.3, 15.0, 15.0), model.MixerLevel(0.4, 16.0, 16.0)]
    data = blocks(FLAT, gains=(16.2, 16.0), levels=levels, front=front_end())
    data.cores[0] = cores(0, gain_i=10.0, gain_q=11.0)
    gain_i, gain_q = model.gains(data, 4, 4)
    assert gain_i == pytest.approx(16.2 + 6.0206, abs=1e-3)
    assert gain_q == pytest.approx(16.0 + 6.0206, abs=1e-3)


def test_gains_follow_the_lo_level_along_the_slope():
    levels = [model.MixerLevel(0.3, 15.0, 15.0), model.MixerLevel(0.6, 15.0 + 6.0206, 15.0)]
    data = blocks(FLAT, levels=levels, front=front_end())
    data.hybrid[("a", 2)] = (2 * data.hybrid[("a", 4)][0], data.hybrid[("a", 4)][1])
    data.hybrid[("b", 2)] = (2 * data.hybrid[("b", 4)][0], data.hybrid[("b", 4)][1])
    gain_i, gain_q = model.gains(data, 2, 2)
    reset_i, reset_q = model.gains(data, 4, 4)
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


def write_record(path, columns, stop=model.BLOCK_STOP, step=0.25e-12):
    """An ngspice wrdata table of the given functions of time."""
    time = np.arange(0, stop + step / 2, step)
    table = np.column_stack([value for column in columns for value in (time, column(time))])
    np.savetxt(path, table)


def cosine(amplitude, freq, degrees=0.0, level=0.0):
    return lambda time: level + amplitude * np.cos(2 * math.pi * freq * (time - 1e-9) + math.radians(degrees))


def lo_drive_record(path, stop=model.DRIVE_STOP):
    """Buffer outputs in antiphase, and pins with known DC, fundamentals and a 2nd harmonic."""
    def pin(dc, amplitude, degrees, second):
        return lambda time: (cosine(amplitude, 30e9, degrees, dc)(time)
                             + cosine(second, 60e9, 2 * degrees + 30.0)(time))
    write_record(path, [cosine(0.36, 30e9), cosine(0.36, 30e9, 180.0),
                        pin(1.70, 0.15, -100.0, 0.010), pin(1.70, 0.15, 80.0, 0.010),
                        pin(1.72, 0.16, -5.0, 0.004), pin(1.72, 0.16, 175.0, 0.004)], stop)


def test_read_lo_drive_known_record(tmp_path):
    lo_drive_record(tmp_path / "model_lo.txt")
    drive = model.read_lo_drive(tmp_path / "model_lo.txt", 7)
    assert drive.code == 7
    assert abs(drive.buffer_p) == pytest.approx(0.36, rel=1e-3)
    assert abs(math.degrees(cmath.phase(drive.buffer_n / drive.buffer_p))) == pytest.approx(180.0, abs=0.05)
    level, harmonics = drive.pins["qp"]
    assert level == pytest.approx(1.72, abs=1e-3)
    assert abs(harmonics[0]) == pytest.approx(0.16, rel=1e-3)
    assert math.degrees(cmath.phase(harmonics[0])) == pytest.approx(-5.0, abs=0.05)
    assert abs(harmonics[1]) == pytest.approx(0.004, rel=1e-2)
    assert math.degrees(cmath.phase(harmonics[1])) == pytest.approx(20.0, abs=0.2)
    assert abs(harmonics[2]) < 1e-5
    # the Q pins lead the I pins by 95 deg
    lo_i = drive.pins["ip"][1][0] - drive.pins["in"][1][0]
    lo_q = drive.pins["qp"][1][0] - drive.pins["qn"][1][0]
    assert math.degrees(cmath.phase(lo_q / lo_i)) == pytest.approx(95.0, abs=0.05)


def test_pins_include_replays_every_pin_and_harmonic(tmp_path):
    lo_drive_record(tmp_path / "model_lo.txt")
    text = model.pins_include(model.read_lo_drive(tmp_path / "model_lo.txt", 4))
    values = {}
    for line in text.splitlines():
        words = line.split()
        assert words[0] == ".param"
        values.update(word.split("=") for word in words[1:])
    assert len(values) == 4 * (1 + 2 * model.HARMONICS)
    assert float(values["in_dc"]) == pytest.approx(1.70, abs=1e-3)
    assert float(values["in_1"]) == pytest.approx(0.15, rel=1e-3)
    assert float(values["in_1_ph"]) == pytest.approx(80.0, abs=0.05)
    assert float(values["ip_2"]) == pytest.approx(0.010, rel=1e-2)


def test_read_lo_drive_refuses_a_short_or_missing_record(tmp_path):
    lo_drive_record(tmp_path / "model_lo.txt", stop=1.5e-9)
    with pytest.raises(phase.RecordError):
        model.read_lo_drive(tmp_path / "model_lo.txt", 4)
    with pytest.raises(phase.RecordError):
        model.read_lo_drive(tmp_path / "missing.txt", 4)


def cores_record(path, offset_deg, stop=model.BLOCK_STOP):
    """A cores record with a known LO quadrature (95 deg) and IF quadrature (95 + offset)."""
    write_record(path, [cosine(0.35, 30e9), cosine(0.35, 30e9, 95.0),
                        cosine(0.20, model.BLOCK_IF_FREQ), cosine(0.10, model.BLOCK_IF_FREQ, -95.0 - offset_deg),
                        cosine(0.02, model.BLOCK_RF_FREQ)], stop)


def test_read_cores_known_record(tmp_path):
    cores_record(tmp_path / "model_cores.txt", -3.8)
    result = model.read_cores(tmp_path / "model_cores.txt", 0)
    assert result.code == 0
    assert result.offset_deg == pytest.approx(-3.8, abs=0.05)
    # IF 0.2 and 0.1 V against 0.01 V available from a 0.02 V EMF
    assert result.gain_i_db == pytest.approx(20 * math.log10(20), abs=0.01)
    assert result.gain_q_db == pytest.approx(20 * math.log10(10), abs=0.01)
    cores_record(tmp_path / "model_cores.txt", 2.5)
    assert model.read_cores(tmp_path / "model_cores.txt", 0).offset_deg == pytest.approx(2.5, abs=0.05)


def test_read_cores_refuses_a_short_or_missing_record(tmp_path):
    cores_record(tmp_path / "model_cores.txt", 0.0, stop=3e-9)
    with pytest.raises(phase.RecordError):
        model.read_cores(tmp_path / "model_cores.txt", 4)
    with pytest.raises(phase.RecordError):
        model.read_cores(tmp_path / "missing.txt", 4)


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

    def fake_blocks(pool, folder, used_header, netlist, corner=True):
        if corner:
            assert used_header == header
            data = blocks(corner_errors, offsets=(0.4, 0.0, -0.3), levels=levels, front=front_end())
            data.drives[7] = drive(7, data.hybrid, turn=-0.8)
        else:
            assert used_header.name == "nominal_header.spice"
            assert ".temp 27" in used_header.read_text()
            data = blocks(nominal_errors)
        return lambda: data

    monkeypatch.setattr(model, "submit_blocks", fake_blocks)
    assert model.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["code_a"], printed["code_b"]) == ("3", "2")
    # (3, 2) sits at 0 deg at nominal, drifts by 1 deg at the corner and
    # takes 0.1 deg of offset at A + B = 5
    assert float(printed["quadrature_deg"]) == pytest.approx(91.15, abs=0.05)
    assert float(printed["core_offset_deg"]) == pytest.approx(0.15, abs=1e-3)
    assert float(printed["core_offset_deg_c7"]) == pytest.approx(-0.3, abs=1e-3)
    assert float(printed["image_rejection_db"]) == pytest.approx(
        model.image_rejection_db(1.15, 0.0), abs=0.2)
    assert float(printed["quad_deg_c0"]) == pytest.approx(88.4, abs=0.05)
    # full drive at code 7 reads 0.8 deg below the AC transfers
    assert float(printed["ac_lo_error_deg_c7"]) == pytest.approx(0.8, abs=1e-3)
    assert float(printed["ac_lo_error_deg_c0"]) == pytest.approx(0.0, abs=1e-3)


def test_main_fails_on_a_failed_block(header, monkeypatch, capsys):
    def broken(pool, folder, used_header, netlist, corner=True):
        def collect():
            raise model.ModelError("hybrid transfers missing for [('a', 3)]")
        return collect

    monkeypatch.setattr(model, "submit_blocks", broken)
    assert model.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
