import pytest

from bsm import sweep
from bsm.ngspice import OSDI
from bsm.waveform import MeasurementError

DECK = "* pattern\n.param qload=10\n.param pav_dbm=-20\n.param vpk={sqrt(pav_dbm)}\n.end\n"


def row(pav_dbm, errors=0, low=0.75, high=0.76, vdd=1.2):
    return {"corner": "typical", "pav_dbm": pav_dbm, "ant_peak_v": 0.1 * (pav_dbm + 40),
            "bit_errors": errors, "split_deg": 170.0, "vq_min_v": low, "vq_max_v": high, "vdd_v": vdd}


def test_level_replaces_only_the_parameter_line():
    deck = sweep.deck_at_level(DECK, -5)
    assert ".param pav_dbm=-5\n" in deck
    assert "{sqrt(pav_dbm)}" in deck
    assert "-20" not in deck


@pytest.mark.parametrize("deck", ["* pattern\n.param vpk=1\n.end\n",
                                  DECK + ".param pav_dbm=0\n"])
def test_deck_without_a_single_level_line_fails(deck):
    with pytest.raises(MeasurementError, match="pav_dbm"):
        sweep.deck_at_level(deck, 0)


def test_summary_takes_the_rail_extremes_and_decoder_figures():
    rails = [0.751, 0.757, 0.749, 0.760, 0.752, 0.755, 0.758, 0.750]
    figures = {"vq_bit_v": rails, "vdd_min_v": 1.19}
    decoded = {"ant_peak_v": 0.21, "bit_errors": 0.0, "split_deg": 173.9}
    summary, kept = sweep.summarize("typical", -20, figures, decoded)
    assert summary["vq_min_v"] == 0.749
    assert summary["vq_max_v"] == 0.760
    assert summary["vdd_v"] == 1.19
    assert summary["ant_peak_v"] == 0.21
    assert summary["bit_errors"] == 0
    assert kept == rails


def test_summary_with_a_missing_bit_fails():
    figures = {"vq_bit_v": [0.75] * 7, "vdd_min_v": 1.2}
    decoded = {"ant_peak_v": 0.2, "bit_errors": 0, "split_deg": 170}
    with pytest.raises(MeasurementError, match="7 end-of-bit"):
        sweep.summarize("typical", 0, figures, decoded)


@pytest.mark.parametrize("case, ends", [(row(0), False), (row(0, errors=1), True),
                                        (row(0, low=0.59), True), (row(0, high=0.91), True),
                                        (row(0, low=0.60, high=0.90), False)])
def test_what_ends_the_sweep(case, ends):
    assert sweep.fails(case) is ends


def rails_shifted(shifts, base=0.75):
    return {pav: [base + shift] * 8 for pav, shift in shifts.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_accepted_peak_stops_at_the_first_shift_over_10_mv(order):
    rows = [row(-30), row(-25), row(-20), row(-15)][::order]
    rails = rails_shifted({-30: 0.0, -25: 0.004, -20: -0.012, -15: 0.003})
    assert sweep.accepted_peak(rows, rails)["pav_dbm"] == -25


@pytest.mark.parametrize("order", [1, -1])
def test_accepted_peak_stops_at_a_bit_error(order):
    rows = [row(-30), row(-25), row(-20, errors=2), row(-15)][::order]
    rails = rails_shifted({-30: 0.0, -25: 0.0, -20: 0.0, -15: 0.0})
    assert sweep.accepted_peak(rows, rails)["pav_dbm"] == -25


def test_accepted_peak_compares_bit_by_bit():
    rows = [row(-30), row(-25)]
    rails = {-30: [0.75, 0.73] * 4, -25: [0.73, 0.75] * 4}
    assert sweep.accepted_peak(rows, rails)["pav_dbm"] == -30


def test_accepted_peak_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no levels"):
        sweep.accepted_peak([], {})


def test_missing_pattern_run_fails(tmp_path, monkeypatch, capsys):
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    for name in OSDI:
        (models / f"{name}.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sweep.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 2
    assert "run signoff sim for typical first" in capsys.readouterr().err
