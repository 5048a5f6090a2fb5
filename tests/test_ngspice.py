import sys

import pytest

from bsm.ngspice import OSDI, simulate, spiceinit
from bsm.waveform import MeasurementError


def kit(root, missing=()):
    models = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models.mkdir(parents=True)
    for name in OSDI:
        if name not in missing:
            (models / f"{name}.osdi").write_text("")
    return root


def test_spiceinit_loads_every_model_on_one_thread(tmp_path):
    lines = spiceinit(kit(tmp_path)).splitlines()
    assert lines[0] == "set num_threads=1"
    assert [line.split("/")[-1] for line in lines[1:]] == [f"{name}.osdi'" for name in OSDI]


def test_spiceinit_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="OSDI model missing"):
        spiceinit(tmp_path / "nokit")


def test_spiceinit_without_one_model_fails(tmp_path):
    with pytest.raises(MeasurementError, match="mosvar.osdi: OSDI model missing"):
        spiceinit(kit(tmp_path, missing=("mosvar",)))


def test_simulation_log_is_returned(tmp_path):
    log, cpu = simulate(tmp_path, (sys.executable, "-c", "print('rail_v = 0.75')"), "bench.log")
    assert log == "rail_v = 0.75\n"
    assert (tmp_path / "bench.log").read_text() == log
    assert cpu >= 0


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(MeasurementError, match="exited with 3, see run.log"):
        simulate(tmp_path, (sys.executable, "-c", "import sys; sys.exit(3)"))
