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
