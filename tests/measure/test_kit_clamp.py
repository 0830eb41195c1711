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


def control_lines(bench):
    text = (kit_clamp.ROOT / "benches" / f"{bench}.sp").read_text().lower()
    block = text.partition(".control")[2].partition(".endc")[0]
    lines = (line.strip() for line in block.splitlines())
    return [line for line in lines if line and not line.startswith("*")]


@pytest.mark.parametrize("bench", kit_clamp.BENCHES)
def test_every_bench_prints_its_figures(bench):
    printed = {name for line in control_lines(bench) if line.startswith("print ") for name in line.split()[1:]}
    assert set(kit_clamp.BENCHES[bench]) <= printed


@pytest.mark.parametrize("bench", kit_clamp.BENCHES)
def test_every_transient_is_bounded_by_a_step_count(bench):
    lines = control_lines(bench)
    assert "set num_threads=1" in lines
    if any(line.startswith("tran ") for line in lines):
        assert any(line.startswith("stop after ") for line in lines)
        assert f'echo "error: {bench} stopped at the step limit"' in lines


HBM_LOG = """rail_10ns_v = 7.54
rail_50ns_v = 6.77
rail_100ns_v = 6.36
note: the gate drive is still above 0.7 V at 4 us, so release_ns is a lower bound
release_ns = 4.000000e+03
rail_end_v = 6.39
gate_max_v = 6.25
"""

LOGS = {
    "kit_clamp_steady": "leak_na = 0.08\nngate_v = 1e-7\n",
    "kit_clamp_ramp": "gate_min_v = 1.94\non_ns = 300\ntrigger_v = 1.39\n",
    "kit_clamp_powerup": "peak_ma = 2.05e-3\n",
    "kit_clamp_recovery": "gate_max_v = 0.607\ngate_end_v = -9.8e-08\npeak_ma = 36.7\n"
                          "inv_n_gate_max_v = 3.82\ninv_p_gate_max_v = 2.44\n",
    "kit_clamp_hbm": HBM_LOG,
}


@pytest.fixture
def offline(tmp_path, monkeypatch):
    monkeypatch.setattr(kit_clamp, "kit_root", lambda: tmp_path / "ihp-sg13g2")
    monkeypatch.setattr(kit_clamp, "ramp_tool", lambda raw: ({"gate_min_v": 1.94, "on_ns": 300.0, "trigger_v": 1.39}, []))
    logs = dict(LOGS)
    monkeypatch.setattr(kit_clamp, "run_ngspice", lambda deck, kit: logs[deck.stem])
    return logs


def test_run_prints_the_recovery_and_hbm_figures_with_their_notes(offline, tmp_path, capsys):
    assert kit_clamp.main(["--corner", "tt", "--out", str(tmp_path / "out")]) == 0
    out = capsys.readouterr().out
    assert "kit_clamp_recovery.inv_p_gate_max_v = 2.44" in out
    assert "kit_clamp_hbm.release_ns = 4000" in out
    assert "kit_clamp_hbm: note: the gate drive is still above 0.7 V at 4 us" in out
    assert (tmp_path / "out" / "kit_clamp_hbm.sp").is_file()


def test_hbm_without_its_release_fails_the_run(offline, tmp_path, capsys):
    offline["kit_clamp_hbm"] = HBM_LOG.replace("release_ns = 4.000000e+03\n", "")
    assert kit_clamp.main(["--corner", "ss", "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "kit_clamp_hbm printed no release_ns" in captured.err
    assert "kit_clamp_recovery.gate_max_v = 0.607" in captured.out
