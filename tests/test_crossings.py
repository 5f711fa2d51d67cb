"""Crossed-corner runs and their record"""

import subprocess

import pytest

import crossings
import spicerun
from spicerun import CROSSINGS, RunError, add_probes, corner_deck, every_value, signoff_sim

SHARED = """* shared deck
.param vdd=1.2 vdd_min=1.08
vsup vdd 0 {vdd}
"""

BENCH = """* bench
.include shared.sp
.param kick=0
.control
tran 1p 1n
.endc
.end
"""

LOOP = """* loop
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.control
ac dec 10 1 1g
.endc
.end
"""


@pytest.fixture
def decks(tmp_path):
    (tmp_path / "shared.sp").write_text(SHARED)
    (tmp_path / "bench.sp").write_text(BENCH)
    (tmp_path / "loop.sp").write_text(LOOP)
    return tmp_path


def test_deck_without_models_gets_the_crossing(decks, monkeypatch):
    monkeypatch.setattr("spicerun.ROOT", decks)
    text = corner_deck(decks / "bench.sp", "ff_hot_low_wcs", {"vdd": 1.08, "kick": 1})
    lines = text.splitlines()
    assert lines[0] == "* bench"
    for line in (".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs", ".temp 85"):
        assert line in lines[:5]
    assert ".param kick=1" in lines
    assert lines[-2:] == [".param vdd=1.08", ".end"]


def test_deck_with_models_has_them_replaced(decks):
    text = corner_deck(decks / "loop.sp", "ss_cold_bcs", {"vdd": 1.08})
    assert ".lib cornerMOSlv.lib mos_ss" in text and "mos_tt" not in text
    assert ".lib cornerRES.lib res_bcs" in text and ".lib cornerCAP.lib cap_bcs" in text
    assert text.count(".temp") == 1 and ".temp -20" in text
    assert ".param vdd=1.08" in text and "vdd=1.2" not in text


def test_unknown_parameter_fails(decks, monkeypatch):
    monkeypatch.setattr("spicerun.ROOT", decks)
    with pytest.raises(RunError):
        corner_deck(decks / "bench.sp", "ss_cold_bcs", {"vtune": 0.5})


def test_crossings_sit_at_the_low_supply():
    assert {settings[4] for settings in CROSSINGS.values()} == {1.08}
    assert CROSSINGS["ss_cold_bcs"][:4] == ("mos_ss", "res_bcs", "cap_bcs", -20)
    assert CROSSINGS["ff_hot_low_wcs"][:4] == ("mos_ff", "res_wcs", "cap_wcs", 85)


def test_probes_go_into_the_last_control_block():
    text = add_probes(LOOP, ["op", 'echo "vreg_v = 1"'])
    assert text.index('echo "vreg_v = 1"') < text.index(".endc") < text.index(".end\n")
    with pytest.raises(RunError):
        add_probes("* no control\n.end\n", ["op"])


def test_every_value_keeps_order_and_fails_on_garble():
    assert every_value("pm_deg = 61.5\nx\npm_deg = 48.25\n", "pm_deg") == [61.5, 48.25]
    meas = "pm_deg              =  7.366073e+01\npeak                =  1.128396e+00 at=  2.465475e-08\n"
    assert every_value(meas, "pm_deg") == [73.66073]
    assert every_value(meas, "peak") == [1.128396]
    with pytest.raises(RunError):
        every_value("ugf_mhz = 3\n", "pm_deg")
    with pytest.raises(RunError):
        every_value("pm_deg = 61.5\npm_deg = failed\n", "pm_deg")


def test_worst_in_both_orders():
    assert crossings.worst([48.25, 61.5], min) == 48.25
    assert crossings.worst([61.5, 48.25], min) == 48.25
    assert crossings.worst([0.89, 0.93], max) == 0.93
    assert crossings.worst([0.93, 0.89], max) == 0.93
    with pytest.raises(RunError):
        crossings.worst([], min)


def test_judge_bounds():
    assert crossings.judge(23.33, None, 23.4)
    assert not crossings.judge(23.45, None, 23.4)
    assert not crossings.judge(44.9, 45, None)
    assert crossings.judge(0.9, 0.882, 0.918)
    assert not crossings.judge(0.92, 0.882, 0.918)


def test_table_reports_a_miss_and_a_failed_run():
    rows = crossings.locked_rows()
    good = {name: [1.0] for _, name, *_ in crossings.FIGURES}
    results = {(bench, crossing): good for bench in crossings.BENCHES for crossing in CROSSINGS}
    missed = dict(good, fmin_ghz=[23.45], pm_deg=[30.0, 70.0])
    results[("tuning", "ss_cold_bcs")] = missed
    results[("bias_loop", "ff_hot_low_bcs")] = missed
    results[("startup", "ff_hot_low_wcs")] = "ngspice exited with 1"
    lines, misses, _ = crossings.table(results, rows)
    assert any("23.45" in miss and "ss_cold_bcs" in miss for miss in misses)
    assert any("phase margin" in miss and "30" in miss and "ff_hot_low_bcs" in miss for miss in misses)
    assert sum("startup at ff_hot_low_wcs did not run" in miss for miss in misses) == 1
    assert any("run failed" in line for line in lines)


def fake_signoff(monkeypatch, code, stdout):
    """Stand in for the signoff command with a fixed exit code and output."""
    def run(command, **options):
        return subprocess.CompletedProcess(command, code, stdout=stdout, stderr="")
    monkeypatch.setattr(spicerun.subprocess, "run", run)


def run_folder(tmp_path):
    folder = tmp_path / "tuning_ss_cold_bcs"
    log = folder / "spec" / "tuning" / "ss_cold_bcs" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("fmin_ghz = 23.49\n")
    return folder


def test_missed_row_still_gives_its_figures(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 1, "row coverage_low, missed on the schematic: 23.49 GHz (at most 23.4)\n")
    log = signoff_sim("tuning", "ss_cold_bcs", run_folder(tmp_path))
    assert every_value(log, "fmin_ghz") == [23.49]


def test_exit_without_a_judged_row_fails(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 1, "error: the deck did not run\n")
    with pytest.raises(RunError):
        signoff_sim("tuning", "ss_cold_bcs", run_folder(tmp_path))


def test_configuration_error_fails_even_with_rows(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 2, "row coverage_low, missed on the schematic: 23.49 GHz (at most 23.4)\n")
    with pytest.raises(RunError):
        signoff_sim("tuning", "ss_cold_bcs", run_folder(tmp_path))
