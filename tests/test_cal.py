"""Corner and seed handling of the one-seed calibration run."""

import pytest

from ticab import cal


@pytest.mark.parametrize("given, name", [("tt", "tt"), ("ss", "ss_cold"), ("ff", "ff_hot"), ("ss_cold", "ss_cold"),
                                         ("ff_hot", "ff_hot")])
def test_corner_names(given, name):
    assert cal.parse(given, "7") == (name, 7)


@pytest.mark.parametrize("corner", ["nokit", "SS", "", "ss_hot"])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(ValueError, match="unknown corner"):
        cal.parse(corner, "7")


@pytest.mark.parametrize("seed", ["0", "-3", "seven", "1.5", ""])
def test_unknown_seed_is_refused(seed):
    with pytest.raises(ValueError, match="unknown seed"):
        cal.parse("tt", seed)


def test_header_sets_corner_and_seed():
    text = cal.header("ss_cold", 7)
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".option seed=7" in text
    assert ".param MC_MM_SWITCH=1" in text
    assert ".temp -40" in text and ".param vdd=4.5" in text and ".param dvdd=1.62" in text


def test_header_takes_each_corner_resistors_and_capacitors():
    typical = cal.header("tt", 3)
    assert "parameters_res_nom.spice" in typical and "parameters_cap_nom.spice" in typical
    assert "res_typical__cap_typical.spice" in typical
    fast = cal.header("ff_hot", 3)
    assert "parameters_res_low.spice" in fast and "parameters_cap_low.spice" in fast
    assert "res_low__cap_low__lin.spice" in fast and "parameters_res_nom" not in fast


def test_leaves_in_level_order():
    body = "x1 a b ticab_analog\nxlogic c\n+ d ticab_logic\n"
    assert cal.leaves(body) == ["ticab_bias", "ticab_dvdd_ok", "ticab_ls", "ticab_insw", "ticab_trimdac",
                                "ticab_output", "ticab_sense", "ticab_input", "ticab_summing"]


def test_refused_input_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(cal, "ROOT", tmp_path)
    assert cal.main(["cal", "nokit", "7"]) == 2
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("alias, name", [("ss", "ss_cold"), ("ff", "ff_hot"), ("tt", "tt"), ("ss_cold", "ss_cold")])
def test_corner_name_for_make(alias, name, capsys):
    assert cal.main(["cal", "--corner", alias]) == 0
    assert capsys.readouterr().out.strip() == name


def test_unknown_corner_name_for_make_fails(capsys):
    assert cal.main(["cal", "--corner", "sf"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "unknown corner" in captured.err


def test_trim_refuses_to_run_outside_signoff(monkeypatch):
    from ticab import trim

    for name in trim.REQUIRED:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        trim.corner()
