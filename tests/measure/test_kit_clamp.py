import pytest

from iris import spice
from iris.measure import kit_clamp
from iris.measure.kit_clamp import RunError
from iris.spice import NgspiceError


def test_header_takes_the_corner_of_the_locked_limits(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    lines = kit_clamp.header(kit, kit_clamp.corner("ss"))
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in lines)
    assert ".temp 125" in lines and ".param vdd=1.08" in lines and ".param vddio=3.3" in lines


def test_typical_header_is_not_the_slow_one(tmp_path):
    lines = kit_clamp.header(tmp_path / "ihp-sg13g2", kit_clamp.corner("tt"))
    assert any(line.endswith("cornerMOShv.lib mos_tt") for line in lines)
    assert ".temp 25" in lines and not any("wcs" in line for line in lines)


def test_unknown_corner_fails():
    with pytest.raises(RunError, match="no corner nokit"):
        kit_clamp.corner("nokit")


def test_figures_are_read_by_name():
    text = "Doing analysis\nleak_na = 8.158e+00\nngate_v              =  1.2e-07\n"
    assert kit_clamp.figures(text, ("leak_na", "ngate_v"), "steady") == {"leak_na": 8.158, "ngate_v": 1.2e-7}


def test_missing_figure_fails():
    with pytest.raises(RunError, match="printed no trigger_v"):
        kit_clamp.figures("gate_min_v = 1.9\non_ns = 300\n", ("gate_min_v", "on_ns", "trigger_v"), "ramp")


def test_garbled_figure_fails():
    with pytest.raises(RunError, match="printed no peak_ma"):
        kit_clamp.figures("peak_ma = nan\n", ("peak_ma",), "powerup")


def test_error_line_in_the_log_fails(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech/ngspice").mkdir(parents=True)
    (kit / "libs.tech/ngspice/.spiceinit").write_text("")
    deck = tmp_path / "kit_clamp_ramp.sp"
    deck.write_text("* ramp\n.end\n")

    class Done:
        returncode = 0
        stdout = "error: kit_clamp_ramp stopped at the step limit\n"
        stderr = ""

    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(NgspiceError, match="stopped at the step limit"):
        spice.run_ngspice(deck, kit)


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech/ngspice").mkdir(parents=True)
    (kit / "libs.tech/ngspice/.spiceinit").write_text("")
    deck = tmp_path / "kit_clamp_steady.sp"
    deck.write_text("* steady\n.end\n")

    class Done:
        returncode = 1
        stdout = "leak_na = 8.2\n"
        stderr = ""

    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(NgspiceError, match="ended with code 1, see kit_clamp_steady.log"):
        spice.run_ngspice(deck, kit)
    assert (tmp_path / "kit_clamp_steady.log").read_text() == "leak_na = 8.2\n"
