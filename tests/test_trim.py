import pytest

from nereid import bench, trim
from nereid.channel import LO_FREQ, RECORD_START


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
    text = bench.nominal_header(header)
    assert ".lib /kit/cornerHBT.lib hbt_wcs\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert ".temp 27\n" in text and ".param vdd=2.5\n" in text and ".param vddd=1.2\n" in text
    assert "125" not in text and "2.375" not in text


# SEARCH DECKS

def transient(deck):
    lines = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return lines[0].split()


def line_starting(deck, start):
    lines = [line for line in deck.splitlines() if line.startswith(start)]
    assert len(lines) == 1
    return lines[0].split()


def test_search_runs_are_short_and_coarse_and_the_held_run_is_the_bench():
    held = trim.channel_deck("header.spice", "netlist.spice", 5, 4)
    search = trim.channel_deck("header.spice", "netlist.spice", 5, 4, search=True)
    assert transient(search)[4] == "1p" and transient(held)[4] == "0.4p"
    assert transient(search)[2] == transient(held)[2] == "$record_stop"
    assert line_starting(held, "set record_stop")[-1] == "21n"
    assert float(line_starting(search, "set record_stop")[-1]) == trim.SEARCH_STOP == 5e-9
    assert line_starting(held, ".param rf_freq")[1] == "rf_freq=30.1e9"
    assert line_starting(search, ".param rf_freq")[1] == "rf_freq=30.5e9"


def test_search_record_holds_two_whole_if_cycles():
    rf = float(trim.SEARCH_RF_FREQ)
    assert rf - LO_FREQ == pytest.approx(trim.SEARCH_IF_FREQ)
    cycles = (trim.SEARCH_STOP - RECORD_START) * trim.SEARCH_IF_FREQ
    assert cycles == pytest.approx(2.0)


@pytest.mark.parametrize("missing", ["tran 0.1p $record_stop 0 0.4p", "set record_stop = 21n",
                                     ".param rf_freq=30.1e9"])
def test_search_deck_needs_each_line_once(tmp_path, monkeypatch, missing):
    lines = ["title", ".param code_a=4 code_b=4", ".param rf_freq=30.1e9", ".control",
             "set record_stop = 21n", "tran 0.1p $record_stop 0 0.4p", ".endc"]
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "benches" / "channel.sp").write_text("\n".join(lines) + "\n")
    assert len(trim.channel_deck("h", "n", 1, 1, search=True).splitlines()) == len(lines) + 2
    (tmp_path / "benches" / "channel.sp").write_text(
        "\n".join(line for line in lines if line != missing) + "\n")
    with pytest.raises(trim.TrimError):
        trim.channel_deck("h", "n", 1, 1, search=True)
    (tmp_path / "benches" / "channel.sp").write_text("\n".join(lines + [missing]) + "\n")
    with pytest.raises(trim.TrimError):
        trim.channel_deck("h", "n", 1, 1, search=True)


def fake_main_runs(tmp_path, monkeypatch, register=lambda a, b: (a, b), model_quadrature=90.6,
                   model_offset=0.0, header_text=".temp 125\n.param vdd=2.375\n"):
    """A search on a known curve, and a model that reads model_quadrature at every pair
    at the corner and the channel's own curve plus model_offset at 2.5 V and 27 C."""
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    curve = [-4.0, -2.9, -1.6, -0.4, 0.9, 2.0, 3.2, 4.5]
    calls = []

    def fake_run(folder, used_header, netlist, code_a, code_b, search=False):
        calls.append((folder.name, code_a, code_b, search, used_header.name))
        error = (curve[code_a] + curve[code_b]) / 2
        return {"quadrature_deg": 90.0 + error, "phase_error_deg": abs(error), "imbalance_db": 0.2}

    def fake_blocks(pool, folder, used_header, netlist, corner=True):
        calls.append((folder.name, used_header.name, corner))
        return lambda: folder.name

    def fake_quadrature(blocks, code_a, code_b):
        if blocks == "model":
            return model_quadrature
        return 90.0 + (curve[code_a] + curve[code_b]) / 2 + model_offset

    monkeypatch.setattr(trim, "run_channel", fake_run)
    monkeypatch.setattr(trim.logic, "shift", lambda a, b, folder: register(a, b))
    monkeypatch.setattr(trim.model, "submit_blocks", fake_blocks)
    monkeypatch.setattr(trim.model, "quadrature", fake_quadrature)
    monkeypatch.setattr(trim.model, "pair_figures", lambda blocks, a, b: {
        "quadrature_deg": fake_quadrature(blocks, a, b), "image_rejection_db": 41.0})
    return calls


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_main_runs_the_search_then_holds_the_pair(tmp_path, monkeypatch, capsys):
    calls = fake_main_runs(tmp_path, monkeypatch)
    assert trim.main() == 0
    printed = printed_figures(capsys)
    assert (printed["code_a"], printed["code_b"]) == ("4", "3")    # 0.25 deg against -0.4 at (3, 3)
    searches = [call for call in calls if call[0].startswith("search")]
    assert {call[1:3] for call in searches[:2]} == {(0, 0), (7, 7)}
    assert all(call[3] and call[4] == "nominal_header.spice" for call in searches)
    assert ("held", 4, 3, False, "header.spice") in calls
    assert ("model", "header.spice", True) in calls
    assert ("model_nominal", "nominal_header.spice", False) in calls
    # held at 90.25 deg, model at 90.6 deg
    assert printed["model_error_deg"] == "0.3500"
    assert printed["model_image_rejection_db"] == "41.0000"


def test_main_judges_the_model_at_the_searchs_own_runs(tmp_path, monkeypatch, capsys):
    fake_main_runs(tmp_path, monkeypatch, model_offset=-0.7)
    assert trim.main() == 0
    printed = printed_figures(capsys)
    assert float(printed["search_low_deg"]) == pytest.approx(86.0)
    assert float(printed["model_low_deg"]) == pytest.approx(85.3)
    assert float(printed["search_high_deg"]) == pytest.approx(94.5)
    # codes 0 and 7 put the zero at half step 6.8, so the third run is (4, 3)
    assert printed["search_mid_step"] == "7"
    assert float(printed["model_mid_deg"]) == pytest.approx(89.55)
    assert float(printed["model_search_error_deg"]) == pytest.approx(0.7)
    # the model's own choice moves with its error: 89.55 at (4, 3), 90.2 at (4, 4)
    assert (printed["model_code_a"], printed["model_code_b"]) == ("4", "4")


def test_main_takes_the_worst_search_run_of_either_sign(tmp_path, monkeypatch, capsys):
    fake_main_runs(tmp_path, monkeypatch, model_offset=0.45)
    assert trim.main() == 0
    assert float(printed_figures(capsys)["model_search_error_deg"]) == pytest.approx(0.45)


def test_main_holds_the_codes_that_the_register_loads(tmp_path, monkeypatch, capsys):
    calls = fake_main_runs(tmp_path, monkeypatch, register=lambda a, b: (b, a), model_quadrature=89.0)
    assert trim.main() == 0
    printed = printed_figures(capsys)
    assert (printed["code_a"], printed["code_b"]) == ("3", "4")
    assert ("held", 3, 4, False, "header.spice") in calls
    assert printed["model_error_deg"] == "1.2500"


def test_main_fails_when_the_register_fails(tmp_path, monkeypatch, capsys):
    def broken(a, b):
        raise trim.logic.LogicError("trim_a reads x1x, with unknown bits")
    fake_main_runs(tmp_path, monkeypatch, register=broken)
    assert trim.main() == 1
    assert "unknown bits" in capsys.readouterr().err


def test_main_fails_when_a_model_block_fails(tmp_path, monkeypatch, capsys):
    fake_main_runs(tmp_path, monkeypatch)

    def broken(pool, folder, used_header, netlist, corner=True):
        def collect():
            raise trim.model.ModelError("model_cores.txt has 8 columns, 10 expected")
        return collect

    monkeypatch.setattr(trim.model, "submit_blocks", broken)
    assert trim.main() == 1
    assert "10 expected" in capsys.readouterr().err


def test_main_leaves_the_model_out_of_a_mismatch_sample(tmp_path, monkeypatch, capsys):
    sample = "* tt sample 3\n.lib /kit/cornerHBT.lib hbt_typ_mismatch\n.temp 27\n"
    calls = fake_main_runs(tmp_path, monkeypatch, header_text=sample)
    assert trim.main() == 0
    printed = printed_figures(capsys)
    assert printed["phase_error_deg"] == "0.2500"
    assert not [name for name in printed if name.startswith("model")]
    assert ("held", 4, 3, False, "header.spice") in calls
    assert not [call for call in calls if call[0].startswith("model")]


def test_mismatch_sample_is_told_by_its_libraries():
    assert bench.is_mismatch_sample(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 27")
    assert not bench.is_mismatch_sample(".lib /kit/cornerMOSlv.lib mos_tt\n* mos_tt_mismatch is not loaded")
