import json
from pathlib import Path

import numpy as np
import pytest

from bsm import model, varactor
from bsm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).resolve().parents[1]
CORE = (CASES / "core.spice").read_text()

PARAMS = {"c_dep": 100e-15, "c_knee": 500e-15, "v_inv": 0.27, "s_inv": 0.07,
          "c_inv": 680e-15, "v_tail": 0.52, "s_tail": 0.2,
          "c_acc": 650e-15, "v_acc": -1.3, "s_acc": 0.6}


def core():
    return model.subckt(CORE, "bsm_core")


# EXTRACTED NETLIST
def test_continuation_lines_are_joined_and_comments_dropped():
    lines = model.logical_lines("* title\nX1 a b\n+ w=1u\n\n  + l=2u\nR1 a 0 1k\n")
    assert lines == ["X1 a b w=1u l=2u", "R1 a 0 1k"]


def test_leading_continuation_fails():
    with pytest.raises(MeasurementError, match="continuation"):
        model.logical_lines("+ w=1u\n")


def test_subckt_is_cut_out_whole():
    lines = core()
    assert lines[0] == ".subckt bsm_core ANT DATA VQ IB_DRV VDD VSS"
    assert lines[-1] == ".ends bsm_core"
    assert len(lines) == 17


def test_missing_subckt_fails():
    with pytest.raises(MeasurementError, match="no subcircuit bsm_core"):
        model.subckt(CORE.replace("bsm_core", "other_core"), "bsm_core")


def test_subckt_without_ends_fails():
    with pytest.raises(MeasurementError, match="no .ends"):
        model.subckt(CORE.replace(".ends bsm_core", ""), "bsm_core")


@pytest.mark.parametrize("text, value", [("23u", 23e-6), ("1.02p", 1.02e-12), ("0.67279m", 6.7279e-4),
                                         ("3meg", 3e6), ("2.5", 2.5), ("1e-15", 1e-15),
                                         ("4.7kohm", 4.7e3)])
def test_si_numbers(text, value):
    assert model.si(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(MeasurementError, match="no number"):
        model.si("u23")


def test_mos_reads_nodes_and_model():
    assert model.mos("X4 drv VQ g VSS sg13_lv_nmos w=1u") == (["drv", "vq", "g", "vss"], "sg13_lv_nmos")
    assert model.mos("X3 g ANT cap_cmim l=23u w=23u") is None
    assert model.mos("Cw0 ANT VSS 7e-15") is None


def test_m1_is_every_nmos_on_g_with_the_rest_on_vss():
    devices = model.m1_devices(core())
    assert [line.split()[0] for line in devices] == ["X0", "X2"]
    assert devices[1].endswith("pre_layout=0 rfmode=1")


def test_netlist_without_m1_fails():
    text = CORE.replace("X0 VSS g VSS", "X0 VSS h VSS").replace("X2 VSS g VSS", "X2 drv g VSS")
    with pytest.raises(MeasurementError, match="no M1 device"):
        model.m1_devices(model.subckt(text, "bsm_core"))


def test_c_in_area_from_its_size():
    assert model.c_in_area(core()) == pytest.approx(529)
    doubled = CORE.replace("X3 g ANT cap_cmim l=23u w=23u",
                           "X3 g ANT cap_cmim l=23u w=23u\nX9 ANT g cap_cmim l=10u w=20u")
    assert model.c_in_area(model.subckt(doubled, "bsm_core")) == pytest.approx(729)


def test_netlist_without_c_in_fails():
    text = CORE.replace("X3 g ANT cap_cmim", "X3 g VSS cap_cmim")
    with pytest.raises(MeasurementError, match="no C_IN"):
        model.c_in_area(model.subckt(text, "bsm_core"))


def test_c_in_without_size_fails():
    text = CORE.replace("cap_cmim l=23u w=23u", "cap_cmim l=23u")
    with pytest.raises(MeasurementError, match="without w or l"):
        model.c_in_area(model.subckt(text, "bsm_core"))


def test_m2_is_the_pair_between_drv_and_feed():
    assert [line.split()[0] for line in model.m2_devices(core())] == ["X4", "X5"]


def test_feed_is_the_far_end_of_the_resistor_on_g():
    assert model.feed_resistor(core()) == ("feed", "X8 feed g VSS rhigh w=0.5e-6 l=60e-6 m=1 b=0")


@pytest.mark.parametrize("old, new, message", [
    ("X8 feed g VSS rhigh", "X8 feed h VSS rhigh", "0 poly resistors on g"),
    ("X8 feed g VSS rhigh", "X8 feed g VSS rhigh w=1u\nX10 g other VSS rppd", "2 poly resistors on g"),
    ("X8 feed g VSS rhigh", "X8 drv g VSS rhigh", "not to a node of its own"),
])
def test_feed_resistor_missing_doubled_or_misplaced_fails(old, new, message):
    with pytest.raises(MeasurementError, match=message):
        model.feed_resistor(model.subckt(CORE.replace(old, new), "bsm_core"))


def test_feed_devices_are_the_resistor_and_the_capacitors_to_vss():
    feed, lines = model.feed_devices(core())
    assert feed == "feed"
    assert [line.split()[0] for line in lines] == ["X8", "X9", "Cw3"]


def test_feed_deck_reads_the_resistor_at_g_and_the_capacitance_at_feed():
    text = model.feed_deck("/h.spice", *model.feed_devices(core()))
    lines = text.splitlines()
    assert ".subckt feed_network feed g vss" in lines
    assert "xfeed feed g 0 feed_network" in lines
    assert lines.index("let r = 1/real(i(vg))") < lines.index("ac lin 1 868e6 868e6")
    assert "let c = imag(-i(vf))/(2*pi*868e6)" in lines


def test_m2_on_another_net_fails():
    text = CORE.replace("X5 drv VSS feed VDD", "X5 drv bias_p feed VDD")
    with pytest.raises(MeasurementError, match="other than DRV"):
        model.m2_devices(model.subckt(text, "bsm_core"))


def test_netlist_without_m2_fails():
    text = CORE.replace("X4 drv VDD feed", "X4 drv VDD h").replace("X5 drv VSS feed", "X5 drv VSS h")
    with pytest.raises(MeasurementError, match="no M2"):
        model.m2_devices(model.subckt(text, "bsm_core"))


def test_mos_kind_from_the_model_name():
    assert model.mos_kind("X4 drv VDD g VSS sg13_hv_nmos w=0.3u") == "nmos"
    assert model.mos_kind("X5 drv VSS g VDD sg13_lv_pmos w=0.4u") == "pmos"
    with pytest.raises(MeasurementError, match="neither"):
        model.mos_kind("X9 a b c d sg13_lv_other w=1u")
    with pytest.raises(MeasurementError, match="no kit MOS"):
        model.mos_kind("R1 a b 1k")


def test_m2_halves_by_kind():
    halves = model.m2_halves(core())
    assert [line.split()[0] for line in halves["nmos"]] == ["X4"]
    assert [line.split()[0] for line in halves["pmos"]] == ["X5"]


@pytest.mark.parametrize("old, new, message", [
    ("X4 drv VDD feed VSS sg13_hv_nmos", "X4 drv VDD feed VDD sg13_hv_nmos", "nmos with its bulk on vdd"),
    ("X5 drv VSS feed VDD sg13_lv_pmos", "X5 drv VSS feed VQ sg13_lv_pmos", "pmos with its bulk on vq"),
    ("X5 drv VSS feed VDD sg13_lv_pmos", "X5 drv VSS feed VSS sg13_lv_nmos", "no pmos half"),
])
def test_m2_halves_on_the_wrong_bulk_or_missing_fail(old, new, message):
    with pytest.raises(MeasurementError, match=message):
        model.m2_halves(model.subckt(CORE.replace(old, new), "bsm_core"))


def test_with_bulk_moves_the_fourth_terminal():
    assert model.with_bulk("X4 drv VDD g VSS sg13_hv_nmos w=0.3u", "bulk") == "X4 drv VDD g bulk sg13_hv_nmos w=0.3u"


def test_driver_core_drops_m2_and_brings_out_drv_and_feed():
    lines = model.driver_core(core()).splitlines()
    assert lines[0] == ".subckt bsm_core_driver ANT DATA VQ IB_DRV VDD VSS drv feed"
    assert lines[-1] == ".ends bsm_core_driver"
    names = [line.split()[0] for line in lines[1:-1]]
    assert "X4" not in names and "X5" not in names
    assert {"X0", "X2", "X3", "X6"} <= set(names)


def test_driver_top_holds_the_core_rail_apart():
    lines = model.driver_top((ROOT / "spice" / "bsm_top.spice").read_text(), core()).splitlines()
    assert lines[0] == ".subckt bsm_top_driver ANT DATA VDD VSS DRV G VQ_CORE"
    assert "xcore ANT DATA VQ_CORE IB_DRV VDD VSS DRV G bsm_core_driver" in lines
    assert "xreg VDD VSS IB_REG VQ VQ bsm_regulator" in lines


def test_driver_top_with_a_core_of_other_ports_fails():
    other = model.subckt(CORE.replace("ANT DATA VQ IB_DRV VDD VSS", "ANT DATA VQ IB_DRV VDD VSS EXTRA"), "bsm_core")
    with pytest.raises(MeasurementError, match="does not match its ports"):
        model.driver_top((ROOT / "spice" / "bsm_top.spice").read_text(), other)


def test_fixed_core_drops_m1_and_brings_out_g():
    lines = model.fixed_core(core()).splitlines()
    assert lines[0] == ".subckt bsm_core_fixed ANT DATA VQ IB_DRV VDD VSS g"
    assert lines[-1] == ".ends bsm_core_fixed"
    names = [line.split()[0] for line in lines[1:-1]]
    assert "X0" not in names and "X2" not in names
    assert {"X3", "X4", "X5", "X6", "X7", "Cw1", "Cw2"} <= set(names)


def test_fixed_top_takes_the_fixed_core():
    lines = model.fixed_top((ROOT / "spice" / "bsm_top.spice").read_text()).splitlines()
    assert lines[0] == ".subckt bsm_top_fixed ANT DATA VDD VSS G"
    assert lines[-1] == ".ends bsm_top_fixed"
    cores = [line for line in lines if "bsm_core" in line]
    assert cores == ["xcore ANT DATA VQ IB_DRV VDD VSS G bsm_core_fixed"]


def test_top_without_core_fails():
    with pytest.raises(MeasurementError, match="0 instances of bsm_core"):
        model.fixed_top(".subckt bsm_top ANT DATA VDD VSS\nxref VDD VSS a b bsm_reference\n.ends\n")


# BENCH DECKS
def bench(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def test_stimulus_is_the_bench_up_to_bsm_top():
    lines = model.stimulus(bench("deltac"))
    words = [line.split()[0] for line in lines if line.strip() and not line.startswith("*")]
    assert {"vsup", "rsup", "vsrc", "lant", "cfront", "vsense", "vdin", "rdin", "xdrv"} <= set(words)
    assert "xdut" not in words and ".include" not in words and ".control" not in words


def test_bench_without_bsm_top_fails():
    with pytest.raises(MeasurementError, match="no instance of bsm_top"):
        model.stimulus("* title\nvsup vsup 0 dc 1\nxcore a b c d bsm_core\n")


def test_stimulus_stops_at_the_bench_own_copy_of_the_macro():
    lines = model.stimulus("* title\nvsup vsup 0 dc 1\nxdut a b c d sensed_top\n.subckt sensed_top a b c d\n")
    assert lines == ["vsup vsup 0 dc 1"]


def test_nodesets_of_a_bench():
    assert len(model.nodesets(bench("deltac"))) == 2
    with pytest.raises(MeasurementError, match="no .nodeset"):
        model.nodesets("* title\n.end\n")


def test_deltac_cut_down_to_one_supply():
    text = model.at_supply(bench("deltac"), 1.32)
    assert "foreach vs 1.32\n" in text
    assert "foreach vs 1.1 1.2 1.32" not in text


def test_deltac_without_its_supply_loop_fails():
    with pytest.raises(MeasurementError, match="foreach vs"):
        model.at_supply("* title\n.control\nop\n.endc\n", 1.2)


def test_transition_writes_its_waveform():
    vectors = ("v(xdut.xcore.g)", "v(xdut.vq)", "i(vsup)")
    lines = model.with_waveform(bench("transition"), vectors, "wave.txt").splitlines()
    assert lines.count(".save v(xdut.xcore.g) v(xdut.vq) i(v.xdut.vcore) i(vsup)") == 1
    index = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert lines[index + 3] == "wrdata wave.txt v(xdut.xcore.g) v(xdut.vq) i(vsup)"


def test_transition_without_tran_fails():
    with pytest.raises(MeasurementError, match="one .save line and one tran line"):
        model.with_waveform(".save v(a)\n.control\nop\n.endc\n", ("v(a)",), "wave.txt")


def test_cv_deck_sweeps_the_devices():
    devices = model.m1_devices(core())
    text = model.cv_deck("/run/header.spice", devices)
    assert ".include /run/header.spice" in text
    assert "\n".join([".subckt m1_array g vss", *devices, ".ends m1_array"]) in text
    levels = next(line for line in text.splitlines() if line.startswith("foreach")).split()[2:]
    assert len(levels) == 81 and float(levels[0]) == -0.7 and float(levels[-1]) == 1.3
    assert "ac lin 1 868e6 868e6" in text


def test_fixed_deck_drives_g_through_a_large_capacitor():
    text = model.fixed_deck("/h.spice", "/n.spice", "/f.spice", bench("deltac"), 1.1)
    assert "xdut ant data vdd 0 g bsm_top_fixed" in text
    assert "cport gp g 1" in text
    assert "foreach level 0 1.1" in text
    assert text.count(".nodeset") == 2


def test_m2_deck_at_both_levels():
    text = model.m2_deck("/h.spice", model.m2_halves(core()), 0.74, 1.2, ("low.txt", "high.txt"), "feed")
    lines = text.splitlines()
    assert "vq vq 0 dc 0.74" in lines
    assert ".subckt m2_nmos drv feed vq vdd vss bulk" in lines and ".subckt m2_pmos drv feed vq vdd vss bulk" in lines
    assert "X4 drv VDD feed bulk sg13_hv_nmos w=0.3u l=2u pre_layout=0" in lines
    assert "vwp bulk_pmos 0 dc {vdd}" in lines and "vbn bulk_nmos 0 dc 0" in lines
    assert lines.count("dc vg -1.2 2.2 0.025") == 2
    assert "alter vdn dc = 0.74" in lines and "alter vg dc = 0" in lines
    assert lines.index("wrdata low.txt i(vdn) i(vdp) i(vbn) i(vwp)") < lines.index("alter vdn dc = 0.74")
    assert lines.count('echo "m2_r_ohm = $&r"') == 2 and lines.count('echo "m2_c_drv_f = $&cdrv"') == 2


def test_driver_deck_in_both_states():
    tables = [("ac_low.txt", "dc_low.txt", "kick_low.txt"), ("ac_high.txt", "dc_high.txt", "kick_high.txt")]
    lines = model.driver_deck("/h.spice", "/n.spice", "/d.spice", bench("deltac"), 0.74, 1.32, tables).splitlines()
    assert "xdut ant data vdd 0 drv g vq_core bsm_top_driver" in lines
    assert "vq vq_core 0 dc 0.74" in lines
    def follows(block):
        return any(lines[index:index + len(block)] == block for index in range(len(lines)))

    assert follows(["alter vdin dc = 0", "alter vdrv dc = 0", "op"])
    assert follows(["alter vdin dc = 1.32", "alter vdrv dc = 0.74", "op"])
    assert "wrdata ac_high.txt y_re_high y_im_high" in lines and "wrdata dc_low.txt i_low" in lines
    assert lines.count("dc vdrv -0.8 1.6 0.02") == 2
    assert sum(line.startswith(".nodeset") for line in lines) == 2
    # the kick run steps DATA into each state with DRV held at VQ/2
    assert "alter @vdin[pwl] = [ 0 1.32 1e-06 1.32 1.001e-06 0 ]" in lines
    assert "alter @vdin[pwl] = [ 0 0 1e-06 0 1.001e-06 1.32 ]" in lines
    assert lines.count("alter vdrv dc = 0.37") == 2 and lines.count("tran 2e-09 1e-05 0 1e-08") == 2
    assert lines.index("wrdata kick_low.txt kick_low") < lines.index("wrdata ac_high.txt y_re_high y_im_high")


def test_model_card_names_every_parameter():
    card = model.model_card({"b": 2.0, "a": 1e-15}, ["a", "b"]).splitlines()
    assert card == [".model bsmmodel bsm868", "+ a=1e-15", "+ b=2"]


def test_model_card_with_a_missing_or_unknown_parameter_fails():
    with pytest.raises(MeasurementError, match="missing b"):
        model.model_card({"a": 1.0}, ["a", "b"])
    with pytest.raises(MeasurementError, match="unknown c"):
        model.model_card({"a": 1.0, "b": 1.0, "c": 1.0}, ["a", "b"])


def test_model_deck_keeps_the_bench_stimulus():
    text = model.model_deck("/h.spice", "/n.spice", bench("transition"), ".model bsmmodel bsm868",
                            model.model_edge_control("edge.txt"))
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "n1 ant data vdd 0 bsmmodel" in lines
    assert "xdrv data din_r vdd 0 sg13g2_buf_1" in lines
    assert "bsm_top" not in text
    assert lines[-3:] == ["wrdata edge.txt v(n1#g)", ".endc", ".end"]


def test_model_deck_on_another_supply_node():
    text = model.model_deck("/h.spice", "/n.spice", bench("power"), ".model bsmmodel bsm868", [],
                            supply="vdd_macro")
    assert "n1 ant data vdd_macro 0 bsmmodel" in text.splitlines()
    assert "vmacro vdd vdd_macro dc 0" in text.splitlines()


def test_power_control_is_the_power_bench_own():
    control = model.power_control(bench("power"))
    assert control == ["tran 10n 275u 0 50n", "let p = v(vdd_macro)*i(vmacro)",
                       "meas tran p_avg avg p from=75u to=275u", "let p_nw = p_avg*1e9",
                       'echo "avg_power_nw = $&p_nw"']


def test_power_control_without_its_average_fails():
    body = bench("power").replace("meas tran p_avg", "* meas tran p_avg")
    with pytest.raises(MeasurementError, match="0 lines starting 'meas tran p_avg'"):
        model.power_control(body)
    with pytest.raises(MeasurementError, match="no .control"):
        model.power_control("* title\n.end\n")


def test_model_deltac_control_runs_both_states():
    control = model.model_deltac_control(1.2)
    assert "foreach level 0 1.2" in control
    assert '  echo "model_c_ff = $&c"' in control


# MEASUREMENTS
def test_va_parameters_of_the_model():
    text = (ROOT / "model" / "bsm868.va").read_text()
    params = model.va_parameters(text)
    assert set(varactor.CV_PARAMETERS) <= set(params)
    assert set(model.FIXED) <= set(params)
    assert {"c_in", "c_g", "c_ant", "r_dep", "r_inv", "vq", "c_drv", "i_rise", "i_fall", "i_spec_rise",
            "i_spec_fall", "c_starve_rise", "c_starve_fall", "i_spec_switch_rise", "v_p_switch_fall",
            "i_spec_m2_nmos", "v_t0_m2_pmos", "theta_m2_nmos", "i_s_nplus", "r_pplus", "i_supply"} <= set(params)
    assert not {"r_m2_high", "r_m2_low", "v_sat"} & set(params)
    assert params["c_in"] == pytest.approx(800e-15)
    assert list(params)[0] == "c_in"


def test_every_va_parameter_has_units_and_desc():
    lines = (ROOT / "model" / "bsm868.va").read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().startswith("parameter"):
            assert "units =" in lines[index - 1] and "desc =" in lines[index - 1], line


def test_va_without_parameters_fails():
    with pytest.raises(MeasurementError, match="no parameter"):
        model.va_parameters("module x(a); endmodule")


def test_series_equivalent_of_a_known_branch():
    c, r = 650e-15, 10.0
    admittance = 1 / (r + 1 / (1j * model.OMEGA * c))
    c_series, r_series = model.series_equivalent(admittance.imag / model.OMEGA, admittance.real)
    assert c_series == pytest.approx(c, rel=1e-9)
    assert r_series == pytest.approx(r, rel=1e-9)


def test_inductive_admittance_fails():
    with pytest.raises(MeasurementError, match="not capacitive"):
        model.series_equivalent(-1e-13, 1e-5)


def test_weights_peak_at_the_levels():
    w = model.weights([0.0, 0.74, 0.4, -0.7], (0.0, 0.74))
    assert w[0] == pytest.approx(10, rel=1e-3) and w[1] == pytest.approx(10, rel=1e-3)
    assert w[2] == pytest.approx(1, abs=1e-3) and w[3] == pytest.approx(1, abs=1e-6)
    assert model.weights([0.3], ()) == pytest.approx([1])


def test_cv_fit_recovers_a_known_curve():
    c = varactor.capacitance(model.SWEEP, PARAMS)
    params, error = model.fit_cv(model.SWEEP, c, (0.0, 0.74))
    assert error < 0.002
    assert params["c_dep"] == pytest.approx(PARAMS["c_dep"], rel=0.05)
    assert params["c_inv"] == pytest.approx(PARAMS["c_inv"], rel=0.02)
    assert params["v_inv"] == pytest.approx(PARAMS["v_inv"], abs=0.01)
    assert varactor.capacitance([0.0, 0.74], params) == pytest.approx(
        varactor.capacitance([0.0, 0.74], PARAMS), rel=1e-3)


def test_cv_fit_holds_the_weighted_levels_closer():
    # a bump the model cannot follow, near VQ: the weighted fit keeps VQ closer
    c = varactor.capacitance(model.SWEEP, PARAMS) * (1 + 0.03 * np.sin(8 * model.SWEEP))
    plain, _ = model.fit_cv(model.SWEEP, c)
    weighted, _ = model.fit_cv(model.SWEEP, c, (0.0, 0.74))
    target = np.interp(0.74, model.SWEEP, c)
    assert abs(varactor.capacitance(0.74, weighted) / target - 1) < \
        abs(varactor.capacitance(0.74, plain) / target - 1)


def test_cv_fit_of_a_shape_it_cannot_follow_fails():
    c = 300e-15 * (1 + 0.5 * np.sin(12 * model.SWEEP))
    with pytest.raises(MeasurementError, match="C\\(V\\) fit is poor"):
        model.fit_cv(model.SWEEP, c)


def test_cv_fit_of_a_short_or_negative_sweep_fails():
    with pytest.raises(MeasurementError, match="too short"):
        model.fit_cv(model.SWEEP[:5], np.full(5, 1e-13))
    c = varactor.capacitance(model.SWEEP, PARAMS)
    c[3] = -1e-15
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit_cv(model.SWEEP, c)


def test_cv_fit_without_scipy_fails(monkeypatch):
    monkeypatch.setattr(model, "least_squares", None)
    with pytest.raises(MeasurementError, match="scipy is missing"):
        model.fit_cv(model.SWEEP, varactor.capacitance(model.SWEEP, PARAMS))


LOSS = {"r_dep": 50.0, "r_inv": 9.0, "r_peak": 40.0, "v_peak": 0.3, "s_peak": 0.15}


def test_series_resistance_peaks_where_the_channel_forms():
    params = dict(PARAMS, **LOSS)
    blend = varactor.inversion(0.3, PARAMS)
    assert model.series_resistance(0.3, params) == pytest.approx(50 + (9 - 50) * blend + 40)
    assert model.series_resistance(-0.7, params) == pytest.approx(50, rel=1e-3)
    assert model.series_resistance(1.3, params) == pytest.approx(9, rel=1e-3)


def test_loss_fit_recovers_known_resistances():
    params = dict(PARAMS, **LOSS)
    g = model.model_y(params, model.SWEEP)[1]
    found, error = model.fit_loss(model.SWEEP, g, PARAMS, (0.0, 0.74))
    assert error < 1e-3
    assert [found[name] for name in LOSS] == pytest.approx(list(LOSS.values()), rel=1e-3)


def test_loss_fit_of_a_negative_conductance_fails():
    g = np.full(model.SWEEP.size, 1e-5)
    g[0] = -1e-6
    with pytest.raises(MeasurementError, match="not positive"):
        model.fit_loss(model.SWEEP, g, PARAMS)


def test_loss_fit_of_a_shape_it_cannot_follow_fails():
    g = model.model_y(dict(PARAMS, **LOSS), model.SWEEP)[1] * np.exp(3 * np.sin(15 * model.SWEEP))
    with pytest.raises(MeasurementError, match="loss fit is poor"):
        model.fit_loss(model.SWEEP, g, PARAMS)


def test_crossing_interpolates_both_ways():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert model.crossing(time, value, 2.5, True, 0, 10) == pytest.approx(2.5)
    assert model.crossing(time, value, 2.5, False, 0, 10) == pytest.approx(7.5)
    assert model.crossing(time, value, 4.5, False, 0, 10) == pytest.approx(5.5)


def test_crossing_that_never_happens_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        model.crossing(time, np.zeros(11), 0.5, True, 0, 10)
    value = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    with pytest.raises(MeasurementError, match="no rising crossing of 2.5 between 6"):
        model.crossing(time, value, 2.5, True, 6, 10)


def gate(rise, fall, low=0.0, high=0.74, end=0.01):
    """G ramping up linearly from 1 us over rise seconds and down from 13 us over fall seconds."""
    time = np.linspace(0, 25e-6, 25001)
    up = np.clip((time - 1e-6) / rise, 0, 1)
    down = np.clip((time - 13e-6) / fall, 0, 1)
    return time, low + (high - low) * up - (high - end) * down


def test_edges_of_known_ramps():
    time, g = gate(2e-6, 3e-6)
    edge = model.edges(time, g)
    assert edge["t_rise"] == pytest.approx(1.6e-6, rel=1e-3)
    assert edge["t_fall"] == pytest.approx(2.4e-6, rel=1e-3)
    assert (edge["low"], edge["high"], edge["end"]) == pytest.approx((0.0, 0.74, 0.01))
    time, g = gate(3e-6, 2e-6)
    edge = model.edges(time, g)
    assert edge["t_rise"] == pytest.approx(2.4e-6, rel=1e-3)
    assert edge["t_fall"] == pytest.approx(1.6e-6, rel=1e-3)


def test_edges_of_a_short_record_fail():
    time, g = gate(2e-6, 3e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        model.edges(time[time < 20e-6], g[time < 20e-6])


def test_edges_of_a_gate_that_stays_put_fail():
    time = np.linspace(0, 25e-6, 101)
    with pytest.raises(MeasurementError, match="does not swing"):
        model.edges(time, np.full(101, 0.3))


def test_supply_current_while_data_rests_low():
    time = np.linspace(0, 25e-6, 25001)
    current = np.where(time < 0.5e-6, -100e-9, -140e-9)
    current[time > 1e-6] = -900e-9
    expected = (100e-9 * 0.4e-6 + 140e-9 * 0.45e-6) / 0.85e-6
    assert model.supply_current(time, current) == pytest.approx(expected, rel=2e-3)


def test_supply_current_without_samples_fails():
    with pytest.raises(MeasurementError, match="no samples"):
        model.supply_current(np.array([0.0, 25e-6]), np.array([-1e-7, -1e-7]))


# DRIVE EQUATIONS
U_T = model.thermal_voltage(27.0)
NMOS = {"i_spec": 4e-8, "v_t0": 1.2 - 1.3 * 0.48, "slope": 1.3, "theta": 0.12}
PMOS = {"i_spec": 1.2e-7, "v_t0": 1.2 - 1.3 * 0.73, "slope": 1.3, "theta": 0.1}


def test_thermal_voltage_at_room_temperature():
    assert U_T == pytest.approx(0.025865, rel=1e-4)
    assert model.thermal_voltage(70.0) / U_T == pytest.approx(343.15 / 300.15)


def test_channel_is_antisymmetric_and_zero_at_rest():
    forward = model.channel(0.3, 0.0, 0.5, 1e-7, 0.1, U_T)
    assert forward > 0
    assert model.channel(0.3, 0.5, 0.0, 1e-7, 0.1, U_T) == pytest.approx(-forward)
    assert model.channel(0.3, 0.2, 0.2, 1e-7, 0.1, U_T) == 0


def test_channel_in_weak_and_strong_inversion():
    # weak inversion: the drain current saturates as 1 - exp(-V_DS/U_T)
    saturated = model.channel(-0.3, 0.0, 1.0, 1e-7, 0, U_T)
    assert saturated == pytest.approx(1e-7 * np.exp(-0.3 / U_T), rel=0.01)
    assert model.channel(-0.3, 0.0, U_T, 1e-7, 0, U_T) == pytest.approx(saturated * (1 - np.exp(-1)), rel=0.01)
    # strong inversion: I_spec ((V_P - V_S)^2 - (V_P - V_D)^2) / (4 U_T^2)
    expected = 1e-7 * (0.8 ** 2 - 0.5 ** 2) / (4 * U_T ** 2)
    assert model.channel(0.8, 0.0, 0.3, 1e-7, 0, U_T) == pytest.approx(expected, rel=0.01)


def test_mobility_reduction_lowers_the_current():
    plain = model.channel(0.8, 0.0, 1.0, 1e-7, 0, U_T)
    q = 0.8 / (2 * U_T)
    assert model.channel(0.8, 0.0, 1.0, 1e-7, 0.5, U_T) == pytest.approx(plain / (1 + 0.5 * U_T * q), rel=1e-3)


def test_pinch_off_gives_the_saturated_current():
    for i_sat in (0.05e-6, 0.3e-6, 3e-6):
        v_p = model.pinch_off(i_sat, 0.6e-6, U_T)
        assert model.channel(v_p, 0.0, 2.0, 0.6e-6, 0, U_T) == pytest.approx(i_sat, rel=1e-9)


def test_junction_in_its_three_regions():
    i_s, n, r = 1e-19, 1.05, 5e4
    low = model.junction(0.4, i_s, n, r, U_T)
    assert low == pytest.approx(i_s * np.expm1(0.4 / (n * U_T)), rel=1e-6)
    # well above the knee the forward current rises by 1/r
    slope = (model.junction(1.4, i_s, n, r, U_T) - model.junction(1.3, i_s, n, r, U_T)) / 0.1
    assert slope == pytest.approx(1 / r, rel=0.02)
    assert model.junction(-0.5, i_s, n, r, U_T) == pytest.approx(-i_s, rel=1e-6)
    # the two forms of the forward current meet 30 n U_T above zero
    knee = 30 * n * U_T
    assert model.junction(knee - 1e-6, i_s, n, r, U_T) == pytest.approx(model.junction(knee + 1e-6, i_s, n, r, U_T), rel=1e-4)


def test_switch_spec_sets_the_conductance_at_rest():
    for v_p in (-0.05, 0.1, 0.4):
        i_spec = model.switch_spec(2e-4, v_p, U_T)
        step = 1e-5
        conductance = (model.channel(v_p, 0.0, step, i_spec, 0, U_T) - model.channel(v_p, 0.0, -step, i_spec, 0, U_T)) / (2 * step)
        assert conductance == pytest.approx(2e-4, rel=1e-4)


def test_half_driver_is_its_starve_device_behind_a_strong_switch():
    x = np.linspace(-0.8, 0.9, 35)
    strong = model.half_driver(x, 0.6e-6, 0.26e-6, 0.5, 1.0, U_T)
    alone = model.channel(model.pinch_off(0.26e-6, 0.6e-6, U_T), 0.0, x, 0.6e-6, 0, U_T)
    assert strong == pytest.approx(alone, rel=1e-3, abs=1e-12)
    # a weak switch limits the reverse current
    weak = model.half_driver(x, 0.6e-6, 0.26e-6, 0.0, 2e-7, U_T)
    assert np.all(np.abs(weak) <= np.abs(alone) + 1e-15)
    assert abs(weak[0]) < 0.5 * abs(alone[0])


def test_half_driver_follows_its_drain_shift():
    x = np.array([0.3, 0.6, 0.9])
    strong = model.half_driver(x, 0.6e-6, 0.26e-6, 1.5, 1.0, U_T, drain_shift=0.05)
    v_p = model.pinch_off(0.26e-6, 0.6e-6, U_T) + 0.05 * x
    assert strong == pytest.approx(model.channel(v_p, 0.0, x, 0.6e-6, 0, U_T), rel=1e-3)
    # saturated, a shift of 0.05 V per volt doubles the current from 0.3 to 0.9 V
    assert strong[2] / strong[0] == pytest.approx(2.09, rel=0.01)
    lower = model.half_driver(x, 0.6e-6, 0.26e-6, 1.5, 1.0, U_T, drain_shift=-0.05)
    assert np.all(np.diff(lower) < 0) and np.all(np.diff(strong) > 0)


def test_driver_dc_adds_the_junction_beyond_the_rail():
    half = dict(KNOWN_HALF)
    x = np.array([-0.8, -0.4, 0.0, 0.4])
    alone = model.half_driver(x, half["i_spec"], half["i_sat"], half["v_p_switch"], half["i_spec_switch"], U_T,
                              drain_shift=half["drain_shift"])
    added = model.driver_dc(x, dict(half, i_leak=1e-30), U_T) - alone
    assert added == pytest.approx(-model.junction(-x, half["i_s_drv"], 1.0, half["r_drv"], U_T), rel=1e-9)
    # forward only with DRV beyond the rail, where it takes current back to the rail
    assert added[0] < -1e-6 and abs(added[3]) < 1e-15


def test_leak_of_the_off_switch_grows_by_e_for_each_n_ut_beyond_the_far_rail():
    assert model.leak(0.0, 3e-10, 1.2, U_T) == pytest.approx(3e-10)
    assert model.leak(1.2 * U_T, 3e-10, 1.2, U_T) == pytest.approx(3e-10 * np.e)
    assert model.leak(-0.7, 3e-10, 1.2, U_T) < 1e-19


def test_driver_dc_adds_the_off_switch_beyond_the_far_rail():
    x = np.array([0.0, 0.4, 0.74, 0.9])
    added = model.driver_dc(x, KNOWN_HALF, U_T) - model.driver_dc(x, dict(KNOWN_HALF, i_leak=1e-30), U_T)
    assert added[2] == pytest.approx(3e-10, rel=1e-6)
    assert added[3] == pytest.approx(3e-10 * np.exp(0.16 / (1.2 * U_T)), rel=1e-6)
    assert abs(added[0]) < 1e-18 and added[3] > 0


def test_driver_dc_fit_recovers_the_off_switch():
    x = np.arange(-0.8, 0.9, 0.02)
    found, error = model.fit_driver_dc(x, model.driver_dc(x, KNOWN_HALF, U_T), 4.8e3, U_T, 0.74)
    assert error < 0.01
    assert found["n_leak"] == pytest.approx(1.2, abs=0.05)
    assert model.leak(0.14, found["i_leak"], found["n_leak"], U_T) == pytest.approx(
        model.leak(0.14, 3e-10, 1.2, U_T), rel=0.05)


def test_driver_dc_without_the_off_switch_misses_the_sweep():
    x = np.arange(-0.8, 0.9, 0.02)
    current = model.driver_dc(x, KNOWN_HALF, U_T)
    partial = model.driver_dc(x, dict(KNOWN_HALF, i_leak=1e-30), U_T)
    assert np.max(np.abs(partial - current) / (np.abs(current) + model.DRIVER_FLOOR)) > model.DRIVER_TOLERANCE


def test_driver_dc_without_its_junction_fails():
    half = {name: value for name, value in KNOWN_HALF.items() if name != "r_drv"}
    with pytest.raises(KeyError):
        model.driver_dc(0.3, half, U_T)


def test_m2_halves_conduct_each_way():
    # G below DRV: current from DRV to G; the PMOS conducts only with one end well above VSS
    assert model.m2_current("nmos", NMOS, -0.3, 0.0, 1.2, U_T) > 0
    assert model.m2_current("nmos", NMOS, 0.3, 0.0, 1.2, U_T) < 0
    assert model.m2_current("pmos", PMOS, 1.2, 0.74, 1.2, U_T) < 0
    assert abs(model.m2_current("pmos", PMOS, -0.3, 0.0, 1.2, U_T)) < 1e-12
    # the NMOS conducts more with G as its source
    assert model.m2_current("nmos", NMOS, -0.3, 0.0, 1.2, U_T) > -model.m2_current("nmos", NMOS, 0.3, 0.0, 1.2, U_T)


def m2_sweep(kind, params, vdd=1.2, vq=0.74):
    v_g = np.tile(np.arange(-1.0, vdd + 0.6, 0.025), 2)
    v_drv = np.repeat([0.0, vq], v_g.size // 2)
    return v_g, v_drv, model.m2_current(kind, params, v_g, v_drv, vdd, U_T)


@pytest.mark.parametrize("kind, params", [("nmos", NMOS), ("pmos", PMOS)])
def test_m2_fit_recovers_known_halves(kind, params):
    found, error = model.fit_m2_half(kind, *m2_sweep(kind, params), 1.2, 1.3, U_T)
    assert error < 1e-3
    assert found["i_spec"] == pytest.approx(params["i_spec"], rel=0.01)
    assert found["v_t0"] == pytest.approx(params["v_t0"], abs=2e-3)
    assert found["theta"] == pytest.approx(params["theta"], abs=0.01)


def test_m2_fit_of_a_shape_it_cannot_follow_fails():
    v_g, v_drv, current = m2_sweep("nmos", NMOS)
    current = current * (1 + 0.6 * np.sin(6 * v_g))
    with pytest.raises(MeasurementError, match="M2 nmos fit is poor"):
        model.fit_m2_half("nmos", v_g, v_drv, current, 1.2, 1.3, U_T)


def test_m2_rest_resistance_of_both_halves():
    halves = {"nmos": NMOS, "pmos": PMOS}
    step = 1e-4
    for level in (0.0, 0.74):
        conductance = sum((model.m2_current(k, p, level - step, level, 1.2, U_T)
                           - model.m2_current(k, p, level + step, level, 1.2, U_T)) / (2 * step) for k, p in halves.items())
        assert model.m2_rest_resistance(halves, level, 1.2, U_T) == pytest.approx(1 / conductance, rel=1e-6)
    # with G at 0 only the NMOS conducts, at VQ mostly the PMOS
    assert model.m2_rest_resistance({"nmos": NMOS, "pmos": PMOS}, 0.0, 1.2, U_T) == pytest.approx(
        model.m2_rest_resistance({"nmos": NMOS, "pmos": dict(PMOS, i_spec=1e-15)}, 0.0, 1.2, U_T), rel=1e-3)


def test_m2_that_does_not_conduct_fails():
    off = {"nmos": dict(NMOS, i_spec=0.0), "pmos": dict(PMOS, i_spec=0.0)}
    with pytest.raises(MeasurementError, match="does not conduct"):
        model.m2_rest_resistance(off, 0.0, 1.2, U_T)


def test_junction_fit_recovers_a_known_diode():
    v = np.arange(-0.2, 1.2, 0.025)
    found, error = model.fit_junction(v, model.junction(v, 5e-20, 1.03, 5e4, U_T), U_T)
    assert error < 1e-3
    assert found["n"] == pytest.approx(1.03, rel=1e-3)
    assert found["r"] == pytest.approx(5e4, rel=0.01)
    assert found["i_s"] == pytest.approx(5e-20, rel=0.05)


def test_junction_fit_without_forward_current_fails():
    v = np.arange(-0.5, 0.6, 0.025)
    with pytest.raises(MeasurementError, match="points of forward junction current"):
        model.fit_junction(v, model.junction(v, 5e-20, 1.03, 5e4, U_T), U_T)


def test_junction_fit_of_a_current_it_cannot_follow_fails():
    v = np.arange(0.5, 1.2, 0.025)
    current = 1e-9 * np.exp(3 * np.sin(8 * v)) + 1e-9
    with pytest.raises(MeasurementError, match="junction fit is poor"):
        model.fit_junction(v, current, U_T)


FREQUENCY = np.logspace(6, np.log10(4e9), 18)
KNOWN_HALF = {"i_spec": 0.68e-6, "i_sat": 0.26e-6, "v_p_switch": 0.07, "i_spec_switch": model.switch_spec(1 / 4.8e3, 0.07, U_T),
              "drain_shift": 0.02, "i_s_drv": 1e-17, "r_drv": 2e4, "i_leak": 3e-10, "n_leak": 1.2, "v_far": 0.74}


def driver_admittance(c_drv=0.9e-15, r=4.8e3, c_starve=69e-15, g=7.4e-6):
    omega = 2 * np.pi * FREQUENCY
    return 1j * omega * c_drv + 1 / (r + 1 / (g + 1j * omega * c_starve))


def test_driver_ac_fit_recovers_a_known_network():
    found, error = model.fit_driver_ac(FREQUENCY, driver_admittance())
    assert error < 1e-4
    assert found["c_drv"] == pytest.approx(0.9e-15, rel=0.01)
    assert found["r_switch"] == pytest.approx(4.8e3, rel=1e-3)
    assert found["c_starve"] == pytest.approx(69e-15, rel=1e-3)
    assert found["g_rest"] == pytest.approx(7.4e-6, rel=1e-3)


def test_driver_ac_fit_of_another_network_fails():
    admittance = driver_admittance() * (1 + 0.3 * np.sin(np.log(FREQUENCY)))
    with pytest.raises(MeasurementError, match="does not follow its R-C fit"):
        model.fit_driver_ac(FREQUENCY, admittance)


def test_driver_dc_fit_recovers_a_known_half():
    x = np.arange(-0.8, 0.9, 0.02)
    current = model.driver_dc(x, KNOWN_HALF, U_T)
    found, error = model.fit_driver_dc(x, current, 4.8e3, U_T, 0.74)
    assert error < 0.01
    assert found["i_sat"] == pytest.approx(0.26e-6, rel=0.01)
    assert found["i_spec"] == pytest.approx(0.68e-6, rel=0.05)
    assert found["i_spec_switch"] == pytest.approx(KNOWN_HALF["i_spec_switch"], rel=0.1)
    assert found["drain_shift"] == pytest.approx(0.02, abs=2e-3)
    end = model.junction(0.8, found["i_s_drv"], 1.0, found["r_drv"], U_T)
    assert end == pytest.approx(model.junction(0.8, 1e-17, 1.0, 2e4, U_T), rel=0.02)


def test_driver_dc_fit_of_a_falling_saturation_gives_a_negative_shift():
    x = np.arange(-0.8, 0.9, 0.02)
    half = dict(KNOWN_HALF, drain_shift=-0.02)
    found, error = model.fit_driver_dc(x, model.driver_dc(x, half, U_T), 4.8e3, U_T, 0.74)
    assert error < 0.01
    assert found["drain_shift"] == pytest.approx(-0.02, abs=2e-3)


@pytest.mark.parametrize("left_out", [{"drain_shift": 0.0}, {"i_s_drv": 1e-30}])
def test_driver_dc_without_the_junction_or_the_shift_misses_the_sweep(left_out):
    x = np.arange(-0.8, 0.9, 0.02)
    half = dict(KNOWN_HALF, drain_shift=0.04, i_s_drv=1e-14)
    current = model.driver_dc(x, half, U_T)
    partial = model.driver_dc(x, dict(half, **left_out), U_T)
    assert np.max(np.abs(partial - current) / (np.abs(current) + model.DRIVER_FLOOR)) > model.DRIVER_TOLERANCE


@pytest.mark.parametrize("x, current", [
    (np.arange(-0.8, 0.9, 0.02), np.full(85, np.nan)),
    (np.arange(-0.8, 0.9, 0.02), np.full(40, 0.26e-6)),
    (np.arange(0.0, 0.1, 0.02), np.full(5, 0.26e-6)),
    (np.arange(-0.8, 0.9, 0.02), np.full(85, -0.26e-6)),
])
def test_driver_dc_fit_of_a_garbled_sweep_fails(x, current):
    with pytest.raises(MeasurementError, match="driver sweep"):
        model.fit_driver_dc(x, current, 4.8e3, U_T, 0.74)


def test_driver_dc_fit_of_a_shape_it_cannot_follow_fails():
    x = np.arange(-0.8, 0.9, 0.02)
    current = 0.26e-6 * np.sign(np.sin(10 * x))
    with pytest.raises(MeasurementError, match="driver fit is poor"):
        model.fit_driver_dc(x, current, 4.8e3, U_T, 0.74)


def test_fixed_capacitance_of_none_and_of_a_negative_one():
    assert model.fixed_capacitance("c_ant", -4e-20) == 0.0
    assert model.fixed_capacitance("c_ant", 7.1e-15) == 7.1e-15
    with pytest.raises(MeasurementError, match="c_g of -2 fF is negative"):
        model.fixed_capacitance("c_g", -2e-15)


def test_error_in_both_orders():
    assert model.error_pct(105, 100) == pytest.approx(5)
    assert model.error_pct(95, 100) == pytest.approx(5)
    assert model.error_pct(100, 105) == pytest.approx(100 * 5 / 105)


def test_error_against_zero_fails():
    with pytest.raises(MeasurementError, match="figure is zero"):
        model.error_pct(1, 0)


def test_model_branch_without_loss_is_its_capacitance():
    params = dict(PARAMS, r_dep=1e-9, r_inv=1e-9, r_peak=0.0, v_peak=0.3, s_peak=0.1)
    c, g = model.model_y(params, model.SWEEP)
    assert c == pytest.approx(varactor.capacitance(model.SWEEP, PARAMS), rel=1e-9)
    assert np.all(g < 1e-12)


# BENCH RUNS
def test_run_reads_the_printed_figures(tmp_path):
    runner = model.Bench(tmp_path, "/h", "/n", 1.2)
    values = runner.run("echo", "* echo\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\n"
                        "echo \"x_v = 0.5\"\n.endc\n.end\n", ("x_v",))
    assert values == {"x_v": [0.5]}
    assert (tmp_path / "model_echo.sp").is_file()


def test_run_of_a_broken_deck_fails(tmp_path):
    runner = model.Bench(tmp_path, "/h", "/n", 1.2)
    with pytest.raises(MeasurementError, match="exited with|ngspice error|no figure"):
        runner.run("broken", "* broken\n.include /no/such/file.spice\n.end\n", ("x_v",))


def canned(values):
    return lambda self, name, text, names: values


def test_transistor_deltac_at_the_corner_supply(tmp_path, monkeypatch):
    texts = []

    def run(self, name, text, names):
        texts.append(text)
        return {"delta_c_ff": [220.3], "shunt_r_ohm": [6.1e4, 2.5e4], "vq_v": [0.74, 0.74]}

    monkeypatch.setattr(model.Bench, "run", run)
    delta, shunt = model.Bench(tmp_path, "/h", "/n", 1.1).transistor_deltac("rf", "/n")
    assert (delta, shunt) == (220.3, [6.1e4, 2.5e4])
    assert "foreach vs 1.1\n" in texts[0] and ".include /n" in texts[0]


def test_transistor_deltac_over_the_whole_supply_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned(
        {"delta_c_ff": [220.3, 221.0, 221.5], "shunt_r_ohm": [6.1e4, 2.5e4] * 3, "vq_v": [0.74]}))
    with pytest.raises(MeasurementError, match="once at one supply"):
        model.Bench(tmp_path, "/h", "/n", 1.2).transistor_deltac("rf", "/n")


def test_cv_with_too_few_points_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned(
        {"cv_v": [-0.7, 0.0], "cv_c_f": [1e-13, 1e-13], "cv_g_s": [1e-6, 1e-6]}))
    with pytest.raises(MeasurementError, match="2 gate levels"):
        model.Bench(tmp_path, "/h", "/n", 1.2).cv("rf", ["X0 VSS g VSS VSS sg13_lv_nmos"])


def test_cv_returns_the_sweep(tmp_path, monkeypatch):
    c = list(varactor.capacitance(model.SWEEP, PARAMS))
    monkeypatch.setattr(model.Bench, "run", canned(
        {"cv_v": list(model.SWEEP), "cv_c_f": c, "cv_g_s": [1e-6] * len(c)}))
    got_c, got_g = model.Bench(tmp_path, "/h", "/n", 1.2).cv("rf", [])
    assert got_c == pytest.approx(c) and got_g.shape == got_c.shape


def fixed_values(low_g=1e-5, high_g=0.7396):
    return {"fixed_vq_v": [0.7396, 0.7396], "fixed_g_v": [low_g, high_g],
            "fixed_c_in_f": [8e-13, 8e-13], "fixed_c_ant_f": [7e-15, 7e-15],
            "fixed_c_g_f": [96e-15, 94e-15]}


def test_fixed_writes_its_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned(fixed_values()))
    values = model.Bench(tmp_path, "/h", "/n", 1.2).fixed(core())
    assert values["fixed_c_g_f"] == [96e-15, 94e-15]
    text = (tmp_path / "model_fixed.spice").read_text()
    assert ".subckt bsm_core_fixed" in text and ".subckt bsm_top_fixed" in text


@pytest.mark.parametrize("low_g, high_g", [(0.3, 0.7396), (0.0, 0.5)])
def test_fixed_with_g_off_its_levels_fails(tmp_path, monkeypatch, low_g, high_g):
    monkeypatch.setattr(model.Bench, "run", canned(fixed_values(low_g, high_g)))
    with pytest.raises(MeasurementError, match="not at VSS and VQ"):
        model.Bench(tmp_path, "/h", "/n", 1.2).fixed(core())


def test_fixed_with_one_state_fails(tmp_path, monkeypatch):
    values = fixed_values()
    values["fixed_c_g_f"] = [96e-15]
    monkeypatch.setattr(model.Bench, "run", canned(values))
    with pytest.raises(MeasurementError, match="both DATA states"):
        model.Bench(tmp_path, "/h", "/n", 1.2).fixed(core())


def write_sweep(path, v_g, columns):
    with open(path, "w") as handle:
        handle.write("v-sweep " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([v_g] + list(columns.values())))


def m2_tables(folder, vdd=1.2, vq=0.74, count=None):
    v_g = np.arange(-1.2, vdd + 1.0 + 1e-9, 0.025)[:count]
    for name, level in (("low", 0.0), ("high", vq)):
        write_sweep(folder / f"model_m2_{name}.txt", v_g, {
            "i(vdn)": -model.m2_current("nmos", NMOS, v_g, level, vdd, U_T),
            "i(vdp)": -model.m2_current("pmos", PMOS, v_g, level, vdd, U_T),
            "i(vbn)": -model.junction(-v_g, 5e-20, 1.03, 5e4, U_T),
            "i(vwp)": model.junction(v_g - vdd, 2e-20, 1.0, 10.0, U_T)})
    return v_g


def test_m2_reads_its_sweeps(tmp_path, monkeypatch):
    v_g = m2_tables(tmp_path)
    monkeypatch.setattr(model.Bench, "run", canned({"m2_r_ohm": [7.5e4, 4.1e4], "m2_c_drv_f": [1.4e-15, 1.3e-15]}))
    found = model.Bench(tmp_path, "/h", "/n", 1.2).m2(model.m2_halves(core()), 0.74, "feed")
    assert found["r_rest"] == [7.5e4, 4.1e4]
    sweep = found["sweep"]
    assert sweep["v_g"].size == 2 * v_g.size
    assert np.all(sweep["v_drv"][:v_g.size] == 0) and np.all(sweep["v_drv"][v_g.size:] == 0.74)
    # the NMOS's current from DRV to G, with G below DRV, is positive
    assert sweep["nmos"][0] > 0 and sweep["nplus"][0] > 0 and sweep["pplus"][-1] > 0


def test_m2_with_a_short_sweep_fails(tmp_path, monkeypatch):
    m2_tables(tmp_path, count=40)
    monkeypatch.setattr(model.Bench, "run", canned({"m2_r_ohm": [7.5e4, 4.1e4], "m2_c_drv_f": [1.4e-15, 1.3e-15]}))
    with pytest.raises(MeasurementError, match="points of G"):
        model.Bench(tmp_path, "/h", "/n", 1.2).m2(model.m2_halves(core()), 0.74, "feed")


def test_m2_with_a_negative_resistance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned({"m2_r_ohm": [1.3e5, -4e4], "m2_c_drv_f": [1e-15, 1e-15]}))
    with pytest.raises(MeasurementError, match="two positive values"):
        model.Bench(tmp_path, "/h", "/n", 1.2).m2(model.m2_halves(core()), 0.74, "feed")


KICKS = {"low": (0.15, 1.1e-6), "high": (0.5, 0.95e-6)}
DRV_JUNCTIONS = {"low": {"drain_shift": 0.01, "i_s_drv": 1e-17, "r_drv": 2e4, "i_leak": 3e-10, "n_leak": 1.2,
                         "v_far": 0.74},
                 "high": {"drain_shift": -0.03, "i_s_drv": 4e-17, "r_drv": 5e4, "i_leak": 1.5e-10, "n_leak": 1.25,
                          "v_far": 0.74}}


def kick_current(x, half, kick, t_kick, time, drain_shift=0.0):
    """A half's current from the rail when DATA steps into its state at KICK_STEP with DRV held at x."""
    node = model.half_driver(x, *half, U_T, node=True, drain_shift=drain_shift)[1]
    shift = np.where(time >= model.KICK_STEP, kick * node * np.exp(-(time - model.KICK_STEP) / t_kick), 0.0)
    for _ in range(20):
        node = model.half_driver(x, *half, U_T, shift=shift[time >= model.KICK_STEP][0], node=True,
                                 drain_shift=drain_shift)[1]
        shift = np.where(time >= model.KICK_STEP, kick * node * np.exp(-(time - model.KICK_STEP) / t_kick), 0.0)
    return model.half_driver(x, *half, U_T, shift=shift, drain_shift=drain_shift)


def driver_tables(folder, vq=0.74):
    v = np.arange(-0.8, 1.6 + 1e-9, 0.02)
    time = np.linspace(0.9e-6, 10e-6, 2000)
    halves = {"low": (v, 0.68e-6, 0.26e-6, 0.07, 4.8e3, 1), "high": (vq - v, 0.18e-6, 0.24e-6, -0.02, 9.1e3, -1)}
    for state, (x, i_spec, i_sat, v_p, r, sign) in halves.items():
        half = (i_spec, i_sat, v_p, model.switch_spec(1 / r, v_p, U_T))
        junction = DRV_JUNCTIONS[state]
        known = dict(zip(("i_spec", "i_sat", "v_p_switch", "i_spec_switch"), half), **junction)
        write_sweep(folder / f"model_driver_dc_{state}.txt", v, {f"i_{state}": sign * model.driver_dc(x, known, U_T)})
        admittance = driver_admittance(r=r)
        with open(folder / f"model_driver_ac_{state}.txt", "w") as handle:
            handle.write(f"frequency y_re_{state} y_im_{state}\n")
            np.savetxt(handle, np.column_stack([FREQUENCY, admittance.real, admittance.imag]))
        kick = sign * kick_current(vq / 2, half, *KICKS[state], time, drain_shift=junction["drain_shift"])
        with open(folder / f"model_driver_kick_{state}.txt", "w") as handle:
            handle.write(f"time kick_{state}\n")
            np.savetxt(handle, np.column_stack([time, kick]))


def test_kick_fit_recovers_a_known_gate_line():
    half = (0.68e-6, 0.26e-6, 0.07, model.switch_spec(1 / 4.8e3, 0.07, U_T))
    time = np.linspace(0.9e-6, 10e-6, 2000)
    current = kick_current(0.37, half, 0.15, 1.1e-6, time, drain_shift=0.02)
    known = dict(zip(("i_spec", "i_sat", "v_p_switch", "i_spec_switch"), half), drain_shift=0.02)
    resting = model.half_driver(0.37, *half, U_T, drain_shift=0.02)
    found, error = model.fit_kick(time, current, 0.37, known, U_T, resting)
    assert error < 0.01
    assert found["kick"] == pytest.approx(0.15, rel=0.02)
    assert found["t_kick"] == pytest.approx(1.1e-6, rel=0.02)


def test_kick_fit_of_a_gate_line_still_recovering_at_the_run_end():
    half = (0.68e-6, 0.26e-6, 0.07, model.switch_spec(1 / 4.8e3, 0.07, U_T))
    time = np.linspace(0.9e-6, 10e-6, 2000)
    current = kick_current(0.37, half, 0.15, 4e-6, time)
    resting = model.half_driver(0.37, *half, U_T)
    assert current[-1] > 1.03 * resting
    known = dict(zip(("i_spec", "i_sat", "v_p_switch", "i_spec_switch"), half), drain_shift=0.0)
    found, error = model.fit_kick(time, current, 0.37, known, U_T, resting)
    assert error < 0.01
    assert found["kick"] == pytest.approx(0.15, rel=0.02)
    assert found["t_kick"] == pytest.approx(4e-6, rel=0.02)


@pytest.mark.parametrize("resting", [0.0, -0.26e-6, np.nan])
def test_kick_fit_without_a_resting_current_fails(resting):
    half = dict(zip(("i_spec", "i_sat", "v_p_switch", "i_spec_switch", "drain_shift"), (0.68e-6, 0.26e-6, 0.07, 4e-6, 0.0)))
    time = np.linspace(0.9e-6, 10e-6, 2000)
    with pytest.raises(MeasurementError, match="resting current"):
        model.fit_kick(time, np.full(2000, 0.26e-6), 0.37, half, U_T, resting)


def test_kick_fit_of_a_short_run_or_another_shape_fails():
    half = dict(zip(("i_spec", "i_sat", "v_p_switch", "i_spec_switch", "drain_shift"), (0.68e-6, 0.26e-6, 0.07, 4e-6, 0.0)))
    with pytest.raises(MeasurementError, match="too soon after the step"):
        model.fit_kick(np.linspace(0.9e-6, 3e-6, 500), np.full(500, 0.26e-6), 0.37, half, U_T, 0.26e-6)
    time = np.linspace(0.9e-6, 10e-6, 2000)
    ringing = 0.26e-6 * (1 + 0.3 * np.sin(2 * np.pi * time / 1e-6))
    with pytest.raises(MeasurementError, match="does not follow its kick fit"):
        model.fit_kick(time, ringing, 0.37, half, U_T, 0.26e-6)


def test_driver_reads_both_states(tmp_path, monkeypatch):
    driver_tables(tmp_path)
    monkeypatch.setattr(model, "simulate", lambda *args: ("", 0.0))
    found = model.Bench(tmp_path, "/h", "/n", 1.2).driver(core(), 0.74)
    assert set(found) == {"low", "high"}
    assert found["high"]["admittance"] == pytest.approx(driver_admittance(r=9.1e3))
    assert found["low"]["current"][-1] > 0 and found["high"]["current"][0] < 0
    assert found["low"]["time"][-1] == pytest.approx(10e-6) and found["low"]["kick"][-1] > 0
    text = (tmp_path / "model_driver.spice").read_text()
    assert ".subckt bsm_core_driver" in text and ".subckt bsm_top_driver" in text
    assert "vq vq_core 0 dc 0.74" in (tmp_path / "model_driver.sp").read_text()


def test_drive_fit_of_known_blocks(tmp_path, monkeypatch):
    m2_tables(tmp_path)
    driver_tables(tmp_path)
    halves = {"nmos": NMOS, "pmos": PMOS}
    rest = [model.m2_rest_resistance(halves, level, 1.2, U_T) for level in (0.0, 0.74)]
    monkeypatch.setattr(model.Bench, "run", canned({"m2_r_ohm": rest, "m2_c_drv_f": [1.4e-15, 1.2e-15]}))
    monkeypatch.setattr(model, "simulate", lambda *args: ("", 0.0))
    bench = model.Bench(tmp_path, "/h", "/n", 1.2)
    values, errors = model.fit_drive(bench.m2(model.m2_halves(core()), 0.74, "feed"), bench.driver(core(), 0.74),
                                     0.74, 1.2, U_T, DEFAULTS)
    assert values["i_spec_m2_nmos"] == pytest.approx(NMOS["i_spec"], rel=0.01)
    assert values["v_t0_m2_pmos"] == pytest.approx(PMOS["v_t0"], abs=2e-3)
    assert values["r_nplus"] == pytest.approx(5e4, rel=0.02)
    assert values["i_fall"] == pytest.approx(0.26e-6, rel=0.01) and values["i_rise"] == pytest.approx(0.24e-6, rel=0.01)
    assert values["c_starve_fall"] == pytest.approx(69e-15, rel=1e-3)
    assert values["c_drv"] == pytest.approx(0.9e-15 + 1.3e-15, rel=0.01)
    assert (values["kick_fall"], values["t_kick_fall"]) == pytest.approx(KICKS["low"], rel=0.02)
    assert (values["kick_rise"], values["t_kick_rise"]) == pytest.approx(KICKS["high"], rel=0.02)
    assert values["drain_shift_fall"] == pytest.approx(0.01, abs=2e-3)
    assert values["drain_shift_rise"] == pytest.approx(-0.03, abs=2e-3)
    for edge, state in (("fall", "low"), ("rise", "high")):
        known = DRV_JUNCTIONS[state]
        assert model.junction(0.8, values[f"i_s_drv_{edge}"], 1.0, values[f"r_drv_{edge}"], U_T) == pytest.approx(
            model.junction(0.8, known["i_s_drv"], 1.0, known["r_drv"], U_T), rel=0.03)
    assert set(values) | set(model.FIXED) | {"c_in", "c_ant", "c_g", "r_feed", "c_feed", "vq", "i_supply", *LOSS,
                                              *model.varactor.CV_PARAMETERS} == set(DEFAULTS)


def test_drive_fit_against_another_rest_resistance_fails(tmp_path, monkeypatch):
    m2_tables(tmp_path)
    driver_tables(tmp_path)
    monkeypatch.setattr(model.Bench, "run", canned({"m2_r_ohm": [1.2e5, 4e4], "m2_c_drv_f": [1e-15, 1e-15]}))
    monkeypatch.setattr(model, "simulate", lambda *args: ("", 0.0))
    bench = model.Bench(tmp_path, "/h", "/n", 1.2)
    with pytest.raises(MeasurementError, match="at rest at 0 V"):
        model.fit_drive(bench.m2(model.m2_halves(core()), 0.74, "feed"), bench.driver(core(), 0.74), 0.74, 1.2, U_T, DEFAULTS)


def test_power_of_both_sides(tmp_path, monkeypatch):
    texts = []

    def run(self, name, text, names):
        texts.append(text)
        return {"avg_power_nw": [146.6], "vq_v": [0.74]} if name == "power" else {"avg_power_nw": [144.0]}

    monkeypatch.setattr(model.Bench, "run", run)
    bench = model.Bench(tmp_path, "/h", "/n", 1.2)
    assert bench.transistor_power() == 146.6
    assert bench.model_power(".model bsmmodel bsm868") == 144.0
    assert "xdut ant data vdd_macro 0 bsm_top" in texts[0]
    assert "n1 ant data vdd_macro 0 bsmmodel" in texts[1] and "meas tran p_avg avg p from=75u to=275u" in texts[1]


def test_power_printed_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned({"avg_power_nw": [146.6, 150.0], "vq_v": [0.74]}))
    with pytest.raises(MeasurementError, match="one average power"):
        model.Bench(tmp_path, "/h", "/n", 1.2).transistor_power()


def test_model_deltac_is_high_minus_low(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned(
        {"model_c_ff": [172.5, 395.0], "model_shunt_r_ohm": [6e4, 2.8e4]}))
    delta, shunt = model.Bench(tmp_path, "/h", "/n", 1.2).model_deltac("rf", ".model x")
    assert delta == pytest.approx(222.5)
    assert shunt == [6e4, 2.8e4]


def test_model_deltac_with_one_state_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.Bench, "run", canned(
        {"model_c_ff": [172.5], "model_shunt_r_ohm": [6e4]}))
    with pytest.raises(MeasurementError, match="both DATA states"):
        model.Bench(tmp_path, "/h", "/n", 1.2).model_deltac("rf", ".model x")


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def test_transistor_edge_checks_itself_against_the_bench(tmp_path, monkeypatch):
    time, g = gate(2e-6, 3e-6)
    supply = np.full(time.size, -120e-9)
    write_table(tmp_path / "model_transition_rf.txt",
                {"time": time, "v(xdut.xcore.g)": g, "v(xdut.vq)": np.full(time.size, 0.74),
                 "i(vsup)": supply})
    monkeypatch.setattr(model.Bench, "run", canned({"t10_90_us": [1.6, 2.4], "rail_v": [0.74]}))
    edge = model.Bench(tmp_path, "/h", "/n", 1.2).transistor_edge("rf", "/n")
    assert edge["t_rise"] == pytest.approx(1.6e-6, rel=1e-3)
    assert edge["vq"] == 0.74 and edge["i_supply"] == pytest.approx(120e-9)

    # the bench's edges swapped
    monkeypatch.setattr(model.Bench, "run", canned({"t10_90_us": [2.4, 1.6], "rail_v": [0.74]}))
    with pytest.raises(MeasurementError, match="from the waveform"):
        model.Bench(tmp_path, "/h", "/n", 1.2).transistor_edge("rf", "/n")


def test_model_edge_reads_its_table(tmp_path, monkeypatch):
    time, g = gate(2e-6, 3e-6)
    write_table(tmp_path / "model_edge_rf.txt", {"time": time, "v(n1#g)": g})
    monkeypatch.setattr(model, "simulate", lambda *args: ("", 0.0))
    edge = model.Bench(tmp_path, "/h", "/n", 1.2).model_edge("rf", ".model x")
    assert edge["t_fall"] == pytest.approx(2.4e-6, rel=1e-3)
    assert (tmp_path / "model_edge_rf.sp").is_file()


class FakeBench:
    """Transistor figures from known parameters, and a model whose edge follows its current."""

    def __init__(self, edge_scale=1.0, shunt_scale=1.0):
        self.edge_scale = edge_scale
        self.shunt_scale = shunt_scale

    def transistor_edge(self, flavour, netlist):
        return {"t_rise": 2.6e-6, "t_fall": 2.7e-6, "low": 0.0, "high": 0.74, "end": 0.0,
                "vq": 0.74, "i_supply": 125e-9}

    def transistor_deltac(self, flavour, netlist):
        return 220.0, [6e4, 2.5e4]

    def cv(self, flavour, devices):
        c, g = model.model_y(dict(PARAMS, **LOSS), model.SWEEP)
        return c, g

    def model_edge(self, flavour, card):
        values = dict(line[2:].split("=") for line in card.splitlines()[1:])
        rise = 0.8 * 0.74 * 1.8e-12 / float(values["i_rise"]) * self.edge_scale
        fall = 0.8 * 0.74 * 1.8e-12 / float(values["i_fall"]) * self.edge_scale
        return {"t_rise": rise, "t_fall": fall}

    def model_deltac(self, flavour, card):
        return 222.0, [6e4 * self.shunt_scale, 2.5e4 * self.shunt_scale]


DEFAULTS = model.va_parameters((ROOT / "model" / "bsm868.va").read_text())
OWN = set(model.FIXED) | set(varactor.CV_PARAMETERS) | set(LOSS) | {"vq", "i_supply"}
SHARED = dict({name: value for name, value in DEFAULTS.items() if name not in OWN},
              c_in=8e-13, c_ant=7e-15, c_g=95e-15, i_rise=0.38e-6, i_fall=0.4e-6)


def test_flavour_fit_of_known_blocks():
    result = model.fit_flavour(FakeBench(), "rf", [], "/n", SHARED, DEFAULTS)
    values = result["values"]
    assert set(values) == set(DEFAULTS)
    assert values["c_inv"] == pytest.approx(PARAMS["c_inv"], rel=0.02)
    assert (values["r_dep"], values["r_inv"], values["r_peak"]) == pytest.approx((50, 9, 40), rel=0.01)
    assert values["i_rise"] == pytest.approx(0.8 * 0.74 * 1.8e-12 / 2.6e-6, rel=0.01)
    assert values["i_fall"] == pytest.approx(0.8 * 0.74 * 1.8e-12 / 2.7e-6, rel=0.01)
    assert result["trim"]["rise"] == pytest.approx(values["i_rise"] / 0.38e-6)
    assert values["vq"] == 0.74 and values["c_in"] == 8e-13
    assert values["v_data"] == DEFAULTS["v_data"] and values["i_spec_m2_nmos"] == DEFAULTS["i_spec_m2_nmos"]
    assert "v_data" not in result["fitted"] and "c_inv" in result["fitted"] and "i_spec_rise" in result["fitted"]
    assert result["model"]["delta_c_ff"] == 222.0


def test_flavour_fit_whose_edge_cannot_be_trimmed_fails(monkeypatch):
    bench = FakeBench()
    monkeypatch.setattr(bench, "model_edge", lambda flavour, card: {"t_rise": 3.5e-6,
                                                                    "t_fall": 2.7e-6})
    with pytest.raises(MeasurementError, match="rf: the model's rise of 3.5 us"):
        model.fit_flavour(bench, "rf", [], "/n", SHARED, DEFAULTS)


@pytest.mark.parametrize("i_fall, message", [(0.1e-6, r"fall needs 3.9\d times"), (0.9e-6, r"fall needs 0.4[34]\d times")])
def test_flavour_fit_far_from_the_dc_sweep_fails(i_fall, message):
    with pytest.raises(MeasurementError, match=message):
        model.fit_flavour(FakeBench(), "rf", [], "/n", dict(SHARED, i_fall=i_fall), DEFAULTS)


@pytest.mark.parametrize("scale", [0.4, 2.5])
def test_flavour_fit_with_a_poor_loss_fails(scale):
    with pytest.raises(MeasurementError, match="shunt resistance with DATA low"):
        model.fit_flavour(FakeBench(shunt_scale=scale), "rf", [], "/n", SHARED, DEFAULTS)


def results():
    found = {}
    for flavour, delta in (("rf", 222.0), ("plain", 197.0)):
        result = model.fit_flavour(FakeBench(), flavour, [], "/n", SHARED, DEFAULTS)
        result["model"]["delta_c_ff"] = delta
        result["transistor"]["delta_c_ff"] = 220.0 if flavour == "rf" else 195.0
        found[flavour] = result
    return found


POWER = {"transistor": 146.6, "model": 141.0}
DRIVE = {"m2_nmos": 0.11, "m2_rest": [7.7e4, 4.0e4], "g_rest_low": 7.4e-6, "driver_dc_low": 0.055}


def test_outputs_for_the_other_targets(tmp_path):
    model.write_outputs(tmp_path, "typical", 1.2, 27.0, results(), POWER)
    summary = json.loads((tmp_path / "model.json").read_text())
    assert (summary["corner"], summary["vdd"], summary["temp"]) == ("typical", 1.2, 27.0)
    assert set(summary["rf"]) == set(DEFAULTS) == set(summary["plain"])
    assert summary["transistor"]["delta_c_ff"] == 220.0
    assert summary["transistor"]["delta_c_plain_ff"] == 195.0
    assert summary["transistor"]["t_rise_us"] == pytest.approx(2.6)
    assert summary["transistor"]["t_fall_us"] == pytest.approx(2.7)
    assert summary["transistor"]["vq_v"] == 0.74
    assert (summary["transistor"]["power_nw"], summary["model"]["power_nw"]) == (146.6, 141.0)
    table = np.genfromtxt(tmp_path / "cv.csv", delimiter=",", names=True)
    assert table.shape == (81,)
    assert {"v_g", "c_rf_f", "c_plain_f", "g_rf_s", "r_rf_ohm", "c_rf_fit_f"} <= set(table.dtype.names)
    assert table["c_rf_fit_f"] == pytest.approx(table["c_rf_f"], rel=0.01)


def test_report_prints_the_rf_error_first_and_the_power():
    lines = model.report(results(), POWER, DRIVE).splitlines()
    figures = [line.split(" = ") for line in lines]
    assert figures[0] == ["delta_c_error_pct", f"{100 * 2 / 220:.6g}"]
    assert figures[1] == ["delta_c_error_pct", f"{100 * 2 / 195:.6g}"]
    names = [name for name, _ in figures]
    assert names.count("delta_c_ff") == 1 and names.count("delta_c_plain_ff") == 1
    assert "fit_c_inv" in names and "fit_plain_c_inv" in names and "fit_v_data" not in names
    values = dict(figures)
    assert values["delta_c_ff"] == "222"
    assert names.count("power_error_pct") == 1
    assert float(values["power_error_pct"]) == pytest.approx(100 * 5.6 / 146.6, rel=1e-5)
    assert values["m2_nmos_error_pct"] == "11" and values["model_r_m2_high_ohm"] == "40000"
    assert values["driver_g_rest_low_us"] == "7.4"


def test_main_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 2


def environment(monkeypatch, folder, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.chdir(folder)


def test_main_without_the_compiled_model_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, CASES / "core.spice")
    assert model.main() == 2
    assert "compiled model missing" in capsys.readouterr().err


def test_main_without_the_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "model").mkdir(parents=True)
    (tmp_path / "build" / "model" / "bsm868.osdi").write_text("")
    environment(monkeypatch, tmp_path, tmp_path / "missing.spice")
    assert model.main() == 2
    assert "netlist missing" in capsys.readouterr().err
