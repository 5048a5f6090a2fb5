import numpy as np
import pytest

from bsm.waveform import MeasurementError, read_figures, read_values, read_wrdata


def write_table(path, rows, header="time v(a) v(b)"):
    lines = [" " + header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_columns_by_name(tmp_path):
    table = write_table(tmp_path / "w.txt", [(0, 1, 5), (1e-9, 2, 6), (2e-9, 3, 7)])
    wave = read_wrdata(table, ("v(b)", "v(a)"))
    assert list(wave["time"]) == [0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [1, 2, 3]
    assert list(wave["v(b)"]) == [5, 6, 7]


def test_repeated_time_keeps_the_last_row(tmp_path):
    rows = [(0, 1, 5), (1e-4, 2, 6), (1e-4, 2, 6), (1e-4, 2.5, 6.5), (2e-4, 3, 7)]
    wave = read_wrdata(write_table(tmp_path / "w.txt", rows), ("v(a)", "v(b)"))
    assert list(wave["time"]) == [0, 1e-4, 2e-4]
    assert list(wave["v(a)"]) == [1, 2.5, 3]
    assert list(wave["v(b)"]) == [5, 6.5, 7]


def test_repeat_at_the_end_keeps_the_last_row(tmp_path):
    rows = [(0, 1, 5), (1e-9, 2, 6), (1e-9, 4, 8)]
    wave = read_wrdata(write_table(tmp_path / "w.txt", rows), ("v(a)",))
    assert list(wave["time"]) == [0, 1e-9]
    assert list(wave["v(a)"]) == [1, 4]


def test_sub_picosecond_steps_after_100us_repeat_in_nine_digits(tmp_path):
    time = 150e-6 + np.arange(40) * 0.3e-12
    rows = np.column_stack((time, np.sin(time * 1e12), time * 0))
    wave = read_wrdata(write_table(tmp_path / "w.txt", rows), ("v(a)",))
    assert np.all(np.diff(wave["time"]) > 0)
    assert 2 <= wave["time"].size < time.size


def test_time_going_back_fails(tmp_path):
    rows = [(0, 1, 5), (2e-9, 2, 6), (1e-9, 3, 7)]
    with pytest.raises(MeasurementError, match="time goes back"):
        read_wrdata(write_table(tmp_path / "w.txt", rows), ("v(a)",))


def test_one_distinct_time_fails(tmp_path):
    rows = [(1e-9, 1, 5), (1e-9, 2, 6)]
    with pytest.raises(MeasurementError, match="distinct time"):
        read_wrdata(write_table(tmp_path / "w.txt", rows), ("v(a)",))


def test_missing_column_fails(tmp_path):
    table = write_table(tmp_path / "w.txt", [(0, 1, 5), (1e-9, 2, 6)])
    with pytest.raises(MeasurementError, match="no column v\\(c\\)"):
        read_wrdata(table, ("v(c)",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="waveform file missing"):
        read_wrdata(tmp_path / "none.txt", ("v(a)",))


def test_figures_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vq_v = 0.70\nnoise\nvq_v = 0.75\nvdd_v = 1.2\n")
    assert read_figures(log, ("vq_v", "vdd_v")) == {"vq_v": 0.75, "vdd_v": 1.2}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vq_v = 0.7x5\n")
    with pytest.raises(MeasurementError, match="no number"):
        read_figures(log, ("vq_v",))


# FIGURES PRINTED BY A RUN
def test_values_keep_every_value_in_order():
    text = "rail_v = 0.75\nt10_90_us = 2.5\nnoise\nt10_90_us = 2.7\nf_unity     =  1.2e+04\n"
    found = read_values(text, ("rail_v", "t10_90_us", "f_unity"), "run")
    assert found == {"rail_v": [0.75], "t10_90_us": [2.5, 2.7], "f_unity": [12000.0]}


def test_value_never_printed_fails():
    with pytest.raises(MeasurementError, match="no figure t10_90_us"):
        read_values("rail_v = 0.75\n", ("rail_v", "t10_90_us"), "run")


@pytest.mark.parametrize("value", ["0.7x5", "failed"])
def test_garbled_value_fails(value):
    with pytest.raises(MeasurementError, match="is no number"):
        read_values(f"rail_v = {value}\n", ("rail_v",), "run")


def test_value_that_is_not_finite_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        read_values("rail_v = nan\n", ("rail_v",), "run")


def test_ngspice_error_line_fails():
    text = "Error: measure  rise90  :  out of interval\nrail_v = 0.75\n"
    with pytest.raises(MeasurementError, match="ngspice error"):
        read_values(text, ("rail_v",), "run")
