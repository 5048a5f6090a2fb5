import pytest

from bsm import flavour
from bsm.waveform import MeasurementError

NETLIST = """.subckt bsm_core ANT DATA VQ IB_DRV VSS
X0 VSS g VSS VSS sg13_lv_nmos w=3u l=1u pre_layout=0 rfmode=1
X1 VSS g VSS VSS sg13_lv_nmos w=3u l=1u rfmode=1 pre_layout=0
X2 drv VQ g VSS sg13_lv_nmos w=0.15u l=4u
X3 a b c d sg13_lv_nmos w=1u l=1u rfmode=10
.ends
"""


def test_every_rf_device_becomes_plain():
    plain, count = flavour.plain_netlist(NETLIST)
    assert count == 2
    assert "rfmode=1 " not in plain and not plain.rstrip().endswith("rfmode=1")
    assert plain.count("rfmode=0") == 2
    assert "rfmode=10" in plain


def test_netlist_without_rf_device_fails():
    with pytest.raises(MeasurementError, match="no device with rfmode=1"):
        flavour.plain_netlist(NETLIST.replace("rfmode=1", "rfmode=0"))


def test_deck_takes_header_and_netlist_in_place_of_its_include():
    body = "* deltac: title\n.include spice/bsm_top.spice\nvsup vsup 0 dc 1\n.end\n"
    text = flavour.deck("/run/header.spice", "/run/plain.spice", body).splitlines()
    assert text[0] == "* deltac: title"
    assert text[1:3] == [".include /run/header.spice", ".include /run/plain.spice"]
    assert text[3].endswith("spice/bsm_top.spice") and text[3].startswith(".include /")
    assert "vsup vsup 0 dc 1" in text
    assert sum(line.startswith(".include") for line in text) == 3


def test_crashed_simulation_fails(tmp_path):
    with pytest.raises(MeasurementError, match="exited with|ngspice error"):
        flavour.run(tmp_path, "broken", "* broken\nr1 a 0 1k\n.include /no/such/file.spice\n.end\n")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert flavour.main() == 2
