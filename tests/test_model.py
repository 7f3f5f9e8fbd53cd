import pytest

from taubuck import model


@pytest.mark.parametrize("text, value", [("6.5k", 6500.0), ("92u", 92e-6), ("2.0", 2.0), ("1meg", 1e6), ("3.3", 3.3)])
def test_number_reads_spice_suffixes(text, value):
    assert model.number(text) == pytest.approx(value)


def test_number_rejects_a_word():
    with pytest.raises(model.ModelError):
        model.number("typ")


def test_corner_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VLOGIC"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError, match="not run by sign-off"):
        model.corner()


def test_figures_fail_on_a_missing_one():
    with pytest.raises(model.ModelError, match="no figure t_ok_us"):
        model.figures("ivin_na = 3\n", ("ivin_na", "t_ok_us"), "bias.sp")


def test_figures_keep_every_value_in_order():
    found = model.figures("izcd_ua = 1.5\nother\nizcd_ua = -2\n", ("izcd_ua",), "model")
    assert found["izcd_ua"] == [1.5, -2.0]


def test_main_exits_non_zero_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "not run by sign-off" in capsys.readouterr().err


def test_figures_take_an_optional_one_only_if_printed():
    found = model.figures("model_tripped = 0\n", ("model_tripped",), "ontime.sp", ("model_izc_ua",))
    assert found == {"model_tripped": [0.0]}
    found = model.figures("model_izc_ua = 225\nmodel_tripped = 1\n", ("model_tripped",), "ontime.sp", ("model_izc_ua",))
    assert found["model_izc_ua"] == [225.0]


# BLOCK PARAMETERS
VIN = 2.0
VLOGIC = 1.2


def bench_figures(pulse=None, detector=None, comparator=None, bias=None):
    figures = {
        "pulse": {"model_ton_ns": 120.0, "model_done_ns": 5.0, "model_strobe_ns": 4.0, "model_rsw1_ohm": 18.0,
                  "model_rsw2_ohm": 10.0, "model_charge_a_nc": 0.1, "model_e_vin_pj": 300.0,
                  "model_e_vlogic_pj": 3.0, "model_window_ns": 600.0, "wait2_ns": 240.0,
                  "model_tripped": 1.0, "model_izc_ua": 225.0, "model_loop_ns": 9.0},
        "detector": {"th_static_mv_c0": -13.0, "th_static_mv_c16": -3.0, "th_static_mv_c31": 6.0},
        "comparator": {"t_fall_us": 1.1, "t_rise_us": 1.5, "center_mv": 3.0, "th_startup_mv": 100.0, "iq_na": 150.0},
        "bias": {"t_ok_us": 0.3, "ivin_na": 300.0, "i_cmp_na": 50.0, "i_seq_na": 100.0},
    }
    for name, changes in (("pulse", pulse), ("detector", detector), ("comparator", comparator), ("bias", bias)):
        figures[name].update(changes or {})
    return figures


def parameters(**changes):
    figures = bench_figures(**changes)
    return model.parameters(VIN, VLOGIC, figures["pulse"], figures["detector"], figures["comparator"], figures["bias"])


def test_quiescent_vin_takes_out_the_bias_bench_diode_and_adds_the_comparator():
    # 300 nA from the bias bench, less its 50 nA comparator diode, plus the comparator's 150 nA
    assert parameters()["quiescent_vin"] == pytest.approx(400e-9, rel=1e-9)
    assert parameters()["quiescent_vlogic"] == pytest.approx(100e-9, rel=1e-9)


def test_pulse_energy_vin_takes_out_the_phase_a_charge():
    # 300 pJ less 2.0 V times 0.1 nC, with no quiescent current
    found = parameters(comparator={"iq_na": 0.0}, bias={"i_cmp_na": 300.0})
    assert found["pulse_energy_vin"] == pytest.approx(100e-12, rel=1e-9)


def test_pulse_energy_vin_takes_out_the_quiescent_power():
    # 300 pJ less 2.0 V times 400 nA over 100 us, with no phase A charge
    found = parameters(pulse={"model_charge_a_nc": 0.0, "model_window_ns": 100e3})
    assert found["pulse_energy_vin"] == pytest.approx(220e-12, rel=1e-9)


def test_pulse_energy_vin_takes_out_both():
    # 300 pJ - 200 pJ - 2.0 V x 400 nA x 50 us
    found = parameters(pulse={"model_window_ns": 50e3})
    assert found["pulse_energy_vin"] == pytest.approx(60e-12, rel=1e-9)


def test_pulse_energy_vlogic_takes_out_the_quiescent_power():
    # 3 pJ less 1.2 V times 100 nA over 10 us
    found = parameters(pulse={"model_window_ns": 10e3})
    assert found["pulse_energy_vlogic"] == pytest.approx(1.8e-12, rel=1e-9)


@pytest.mark.parametrize("center_mv, rise_us, fall_us", [(3.0, 1.8, 0.8), (-3.0, 1.2, 1.4)])
def test_comparator_delays_move_the_offset_into_the_threshold(center_mv, rise_us, fall_us):
    # 1.5 us rise and 1.1 us fall from VREF, at 10 mV/us the offset is 0.3 us of each
    found = parameters(comparator={"center_mv": center_mv})
    assert found["comparator_delay_rise"] == pytest.approx(rise_us * 1e-6, rel=1e-9)
    assert found["comparator_delay_fall"] == pytest.approx(fall_us * 1e-6, rel=1e-9)
    assert found["comparator_offset"] == pytest.approx(center_mv * 1e-3, rel=1e-9)


def test_units_of_the_plain_figures():
    found = parameters()
    assert found["on_time"] == pytest.approx(120e-9)
    assert found["threshold_low"] == pytest.approx(-13e-3)
    assert found["threshold_mid"] == pytest.approx(-3e-3)
    assert found["threshold_high"] == pytest.approx(6e-3)
    assert found["startup_offset"] == pytest.approx(0.1)
    assert found["bias_delay"] == pytest.approx(0.3e-6)
    assert found["wait_time"] == pytest.approx(240e-9)


# DETECTOR TRIP
def test_a_trip_gives_its_current_and_loop_delay():
    found = parameters()
    assert found["detect_current_mid"] == pytest.approx(225e-6, rel=1e-9)
    assert found["loop_delay"] == pytest.approx(9e-9, rel=1e-9)


def test_no_trip_gives_a_detector_that_never_trips():
    figures = bench_figures(pulse={"model_tripped": 0.0})
    del figures["pulse"]["model_izc_ua"], figures["pulse"]["model_loop_ns"]
    found = model.parameters(3.3, VLOGIC, figures["pulse"], figures["detector"], figures["comparator"],
                             figures["bias"])
    # below the lowest current that phase B can approach, -VIN / DCR
    assert found["detect_current_mid"] < -3.3 / model.DCR


def test_a_trip_without_its_current_fails():
    figures = bench_figures()
    del figures["pulse"]["model_izc_ua"]
    with pytest.raises(model.ModelError, match="no figure model_izc_ua"):
        model.parameters(VIN, VLOGIC, figures["pulse"], figures["detector"], figures["comparator"], figures["bias"])


def test_a_garbled_trip_flag_fails():
    with pytest.raises(model.ModelError, match="model_tripped is 0.5"):
        parameters(pulse={"model_tripped": 0.5})


@pytest.mark.parametrize("bench, name", [("pulse", "model_e_vin_pj"), ("pulse", "model_tripped"),
                                         ("detector", "th_static_mv_c31"), ("comparator", "center_mv"),
                                         ("bias", "i_cmp_na")])
def test_a_missing_bench_figure_fails(bench, name):
    figures = bench_figures()
    del figures[bench][name]
    with pytest.raises(model.ModelError, match=f"no figure {name}"):
        model.parameters(VIN, VLOGIC, figures["pulse"], figures["detector"], figures["comparator"], figures["bias"])
