import pytest

from bsm import steps
from bsm.ngspice import OSDI
from bsm.waveform import MeasurementError

DECK = ("* pattern\n.param pav_dbm=-20\n.param vpk={sqrt(pav_dbm)}\n"
        ".param npace={max(4, 4 + 8*(pav_dbm + 20)/15)}\nbpace pace 0 v = v(env)*sin({npace*omega}*time)\n.end\n")


def row(error, corner="typical", pav_dbm=-20.0):
    return {"corner": corner, "pav_dbm": pav_dbm, "depth_ff": 200 + 2 * error, "reference_depth_ff": 200.0,
            "error_pct": error, "bit_errors": 0, "reference_bit_errors": 0, "cpu_s": 100.0,
            "reference_cpu_s": 900.0}


# DECKS
def test_bench_deck_keeps_its_own_pacer():
    deck = steps.deck_at(DECK, -5)
    assert ".param pav_dbm=-5\n" in deck
    assert ".param npace={max(4, 4 + 8*(pav_dbm + 20)/15)}\n" in deck
    assert "-20\n" not in deck


def test_reference_deck_paces_at_the_given_multiple():
    deck = steps.deck_at(DECK, -5, steps.REFERENCE_PACE)
    assert ".param npace=40\n" in deck
    assert ".param pav_dbm=-5\n" in deck
    assert "{npace*omega}" in deck


@pytest.mark.parametrize("deck, missing", [
    (DECK.replace(".param pav_dbm=-20\n", ""), "pav_dbm"),
    (DECK + ".param pav_dbm=0\n", "pav_dbm"),
    (DECK.replace(".param npace={max(4, 4 + 8*(pav_dbm + 20)/15)}\n", ""), "npace"),
    (DECK + ".param npace=8\n", "npace"),
])
def test_deck_without_single_lines_fails(deck, missing):
    with pytest.raises(MeasurementError, match=missing):
        steps.deck_at(deck, -5, steps.REFERENCE_PACE)


# DECODER OUTPUT
def test_decoded_figures_read():
    text = "bits_read = 10110010\ndepth_ff = 72.617\nbit_errors = 0\n"
    assert steps.decoded_figures(text, "post.log") == {"depth_ff": 72.617, "bit_errors": 0}


@pytest.mark.parametrize("text, message", [
    ("bit_errors = 0\n", "depth_ff"),
    ("depth_ff = 72.6x\nbit_errors = 0\n", "is no number"),
    ("depth_ff = nan\nbit_errors = 0\n", "not finite"),
])
def test_garbled_decoder_output_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        steps.decoded_figures(text, "post.log")


# COMPARISON
def test_error_of_known_depths():
    assert steps.error_pct(201.0, 200.0) == pytest.approx(0.5)
    assert steps.error_pct(199.0, 200.0) == pytest.approx(-0.5)
    assert steps.error_pct(200.0, 201.0) == pytest.approx(-0.4975, abs=1e-4)


def test_reference_without_depth_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        steps.error_pct(10.0, 0.0)


def test_compare_takes_the_bench_against_the_reference():
    bench = {"depth_ff": 72.6, "bit_errors": 0, "cpu_s": 303.0}
    reference = {"depth_ff": 72.3, "bit_errors": 1, "cpu_s": 900.0}
    result = steps.compare("typical", -5.0, bench, reference)
    assert result["error_pct"] == pytest.approx(0.415, abs=1e-3)
    assert result["bit_errors"] == 0 and result["reference_bit_errors"] == 1


@pytest.mark.parametrize("errors", [[0.3, -0.6], [-0.6, 0.3]])
def test_worst_is_the_largest_either_way(errors):
    rows = [row(error, pav_dbm=level) for error, level in zip(errors, (-20.0, -5.0))]
    assert steps.worst(rows)["error_pct"] == -0.6


def test_nothing_compared_fails():
    with pytest.raises(MeasurementError, match="no level"):
        steps.worst([])


@pytest.mark.parametrize("error, verdict", [(0.5, "within"), (-0.51, "outside"), (0.51, "outside")])
def test_summary_verdict(error, verdict):
    lines = steps.summary_lines([row(0.1), row(error, pav_dbm=-5.0)], "abc1234")
    assert "commit abc1234" in lines[0]
    assert lines[-1].endswith(f"{verdict} 0.5 %.")
    assert f"({'typical'} -5 dBm)" in lines[-1]


# COMMAND
def fake_kit(root):
    folder = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True)
    for name in OSDI:
        (folder / f"{name}.osdi").write_text("")


def test_missing_run_folder_fails(tmp_path, capsys, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "run.sp").write_text(DECK)
    assert steps.main(["--runs", str(tmp_path), "--commit", "abc1234", "--corners", "typical"]) == 2
    assert "cells.spice missing: run signoff sim for typical first" in capsys.readouterr().err


def test_run_deck_without_level_line_fails(tmp_path, capsys, monkeypatch):
    fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "typical").mkdir()
    (tmp_path / "typical" / "run.sp").write_text(DECK.replace(".param pav_dbm=-20\n", ""))
    (tmp_path / "typical" / "cells.spice").write_text("")
    assert steps.main(["--runs", str(tmp_path), "--commit", "abc1234", "--corners", "typical"]) == 2
    assert "pav_dbm" in capsys.readouterr().err


def test_no_jobs_fail(tmp_path, capsys):
    assert steps.main(["--runs", str(tmp_path), "--commit", "abc1234", "--jobs", "0"]) == 2
    assert "--jobs 0" in capsys.readouterr().err
