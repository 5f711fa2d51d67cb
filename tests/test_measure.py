"""Measurement code against signals with known answers"""

import numpy as np
import pytest

import gm
import kvco
from spicerun import RunError, values


def tank(freq, g_tank, g_m, capacitance, inductance):
    """Parallel RLC admittance in mS with a negative conductance that is on or off."""
    omega = 2 * np.pi * freq
    susceptance = 1000 * (omega * capacitance - 1 / (omega * inductance))
    g_off = np.full_like(freq, 1000 * g_tank)
    return g_off - 1000 * g_m, susceptance, g_off


def test_margin_finds_resonance_and_loop_gain():
    freq = np.linspace(5e9, 40e9, 351)
    capacitance, inductance = 880e-15, 50e-12
    g_on, b_on, g_off = tank(freq, 10e-3, 16e-3, capacitance, inductance)
    f0, gm_ms, gain = gm.margin(freq, g_on, b_on, g_off)
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert f0 == pytest.approx(expected, rel=1e-3)
    assert gm_ms == pytest.approx(16.0, rel=1e-6)
    assert gain == pytest.approx(1.6, rel=1e-6)


def test_margin_sign_follows_the_pair():
    freq = np.linspace(5e9, 40e9, 351)
    g_on, b_on, g_off = tank(freq, 10e-3, -4e-3, 880e-15, 50e-12)
    assert gm.margin(freq, g_on, b_on, g_off)[2] == pytest.approx(-0.4, rel=1e-6)


def test_margin_without_resonance_fails():
    freq = np.linspace(5e9, 40e9, 351)
    g_on, b_on, g_off = tank(freq, 10e-3, 16e-3, 1e-15, 50e-12)
    with pytest.raises(RunError):
        gm.margin(freq, g_on, b_on, g_off)


def test_least_in_both_orders():
    low, high = (1.6, 0, 0.1), (2.1, 1, 1.0)
    assert gm.least([low, high]) == low
    assert gm.least([high, low]) == low
    with pytest.raises(RunError):
        gm.least([])


def test_read_table_rejects_garbled_file(tmp_path):
    path = tmp_path / "gm.txt"
    path.write_text("1e9 2.0 1e9 nonsense\n")
    with pytest.raises(RunError):
        gm.read_table(path)
    path.write_text("")
    with pytest.raises(RunError):
        gm.read_table(path)


def test_values_reads_named_figures():
    log = "noise\ncin_ff = 5.0348e+01\ngin_us = 3.3e2\n"
    assert values(log, ["cin_ff", "gin_us"]) == {"cin_ff": 50.348, "gin_us": 330.0}


def test_values_missing_or_garbled_fails():
    with pytest.raises(RunError):
        values("gin_us = 1\n", ["cin_ff"])
    with pytest.raises(RunError):
        values("cin_ff = failed\n", ["cin_ff"])


def test_bench_times_reads_each_run(tmp_path):
    import bench_times

    for point, text in (("tt", "x\nTotal elapsed time (seconds) = 12.5 \n"), ("ss_hot", "Total elapsed time (seconds) = 30.0\n"),
                        ("ff_cold", "Error: run stopped\n")):
        folder = tmp_path / "spec" / "vco" / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    timed, untimed = bench_times.collect(tmp_path)["vco"]
    assert sorted(timed) == [12.5, 30.0]
    assert untimed == ["ff_cold"]
    assert bench_times.run_seconds("Total elapsed time (seconds) = nan?") is None


def test_steepest_kvco_known_slope():
    volts = [0.1, 0.2, 0.3, 0.4]
    slope, low, high = kvco.steepest(volts, [23.0, 23.1, 23.35, 23.45])
    assert slope == pytest.approx(2.5, rel=1e-6)
    assert (low, high) == (0.2, 0.3)


def test_steepest_kvco_in_both_orders():
    volts = [0.1, 0.2, 0.3]
    assert kvco.steepest(volts, [23.0, 23.3, 23.4])[0] == pytest.approx(3.0, rel=1e-6)
    assert kvco.steepest(volts, [23.0, 23.1, 23.4])[0] == pytest.approx(3.0, rel=1e-6)


def test_steepest_kvco_rejects_missing_points():
    with pytest.raises(RunError):
        kvco.steepest([0.1, 0.2], [23.0, float("nan")])
    with pytest.raises(RunError):
        kvco.steepest([0.1], [23.0])
