import numpy as np
import pytest

import runs
import terms
from terms import ModelError


def test_leeson_known_answer():
    print("Leeson term, Q 8, 0.6 mW, F 2.5, 24 GHz, 1 MHz, 85 C")
    value = terms.dbc(terms.leeson(8, 0.6e-3, 2.5, 24e9, 1e6, 85))
    assert value == pytest.approx(-100.33, abs=0.02)


def test_leeson_scales_with_power_and_q():
    base = terms.leeson(8, 0.6e-3, 2.5, 24e9, 1e6, 27)
    assert terms.dbc(terms.leeson(8, 1.2e-3, 2.5, 24e9, 1e6, 27) / base) == pytest.approx(-3.01, abs=0.01)
    assert terms.dbc(terms.leeson(16, 0.6e-3, 2.5, 24e9, 1e6, 27) / base) == pytest.approx(-6.02, abs=0.01)
    assert terms.dbc(terms.leeson(8, 0.6e-3, 5.0, 24e9, 1e6, 27) / base) == pytest.approx(3.01, abs=0.01)


def test_leeson_refuses_a_negative_q():
    with pytest.raises(ModelError):
        terms.leeson(-8, 0.6e-3, 2.5, 24e9, 1e6, 27)


def test_frequency_modulation_known_answer():
    print("FM term, 5 nV/sqrt(Hz) through 1 GHz/V at 1 MHz")
    assert terms.dbc(terms.frequency_modulation(5e-9, 1e9, 1e6)) == pytest.approx(-109.03, abs=0.02)
    assert terms.dbc(terms.frequency_modulation(10e-9, 1e9, 1e6)) == pytest.approx(-103.01, abs=0.02)
    assert terms.frequency_modulation(5e-9, -1e9, 1e6) == terms.frequency_modulation(5e-9, 1e9, 1e6)
    assert terms.dbc(terms.frequency_modulation(5e-9, 1e9, 2e6)) == pytest.approx(-115.05, abs=0.02)


def test_total_adds_power():
    assert terms.dbc(terms.total([1e-10, 1e-10])) == pytest.approx(-96.99, abs=0.01)
    curve = terms.total([np.array([1e-10, 4e-10]), np.array([3e-10, 4e-10])])
    assert list(terms.dbc(curve)) == pytest.approx([-93.98, -90.97], abs=0.01)


def test_dbc_refuses_zero():
    with pytest.raises(ModelError):
        terms.dbc(0.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_point_in_any_order(order):
    points = [{"name": "a", "pn": -101.0}, {"name": "b", "pn": -97.5}, {"name": "c", "pn": -99.0}]
    print("worst of", [points[index]["name"] for index in order])
    assert terms.worst([points[index] for index in order], "pn")["name"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        terms.worst([], "pn")


def susceptance(freq, capacitance, inductance):
    omega = 2 * np.pi * freq
    return omega * capacitance - 1 / (omega * inductance)


def test_resonance_capacitance_and_q_of_a_parallel_tank():
    capacitance, inductance, resistance = 0.5e-12, 90e-12, 120.0
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    freq = np.linspace(17e9, 32e9, 31)
    b = susceptance(freq, capacitance, inductance)
    found = terms.crossing(freq, b)
    print(f"resonance {found / 1e9:.4f} GHz against {f0 / 1e9:.4f} GHz")
    assert found / 1e9 == pytest.approx(f0 / 1e9, rel=2e-5)
    b_slope = terms.slope(freq, b, found)
    assert terms.tank_capacitance(b_slope) * 1e12 == pytest.approx(capacitance * 1e12, rel=2e-3)
    q = terms.loaded_q(found, b_slope, 1 / resistance)
    assert q == pytest.approx(resistance * 2 * np.pi * f0 * capacitance, rel=2e-3)


def test_crossing_needs_a_rising_zero():
    freq = np.linspace(17e9, 32e9, 31)
    with pytest.raises(ModelError):
        terms.crossing(freq, -np.ones_like(freq))
    with pytest.raises(ModelError):
        terms.crossing(freq, np.full_like(freq, np.nan))


def test_startup_margin_and_conductance_sign():
    assert terms.startup_margin(18e-3, 12e-3) == pytest.approx(1.5)
    with pytest.raises(ModelError):
        terms.startup_margin(18e-3, -12e-3)


def test_noise_factor_known_answer():
    conductance, temp = 8e-3, 27
    density = np.sqrt(2 * 4 * terms.BOLTZMANN * (temp + terms.KELVIN) * conductance)
    assert terms.noise_factor(density, conductance, temp) == pytest.approx(2.0, rel=1e-9)


def test_signal_power_known_answer():
    assert terms.signal_power(0.4, 10e-3) == pytest.approx(0.8e-3, rel=1e-9, abs=0)


def test_effective_capacitance_of_a_linear_capacitor_is_its_bias_value():
    volts = np.linspace(-1, 2, 301)
    caps = 3e-15 + 2e-15 * volts
    assert terms.effective_capacitance(volts, caps, 0.5, 0.4) * 1e15 == pytest.approx(4.0, rel=1e-6)


def test_effective_capacitance_of_a_step_is_the_mean():
    volts = np.linspace(-1, 2, 3001)
    caps = np.where(volts < 0.5, 3e-15, 7e-15)
    print("step from 3 fF to 7 fF at the bias")
    assert terms.effective_capacitance(volts, caps, 0.5, 0.4) * 1e15 == pytest.approx(5.0, rel=5e-3)
    assert terms.effective_slope(volts, caps, 0.5, 0.4) * 1e15 == pytest.approx(4.0 * 2 / (np.pi * 0.4), rel=0.05)


def test_effective_capacitance_refuses_a_swing_off_the_table():
    volts = np.linspace(0, 1, 101)
    with pytest.raises(ModelError):
        terms.effective_capacitance(volts, np.ones_like(volts), 0.5, 0.6)


def test_shares_and_frequency_shift():
    assert terms.differential_share(6, 1.0) == pytest.approx(12)
    assert terms.differential_share(3, 0.25 + 0.0j) == pytest.approx(0.375)
    assert terms.oscillation_frequency(24e9, 0.5e-12, 0.0) == pytest.approx(24e9, abs=0)
    assert terms.oscillation_frequency(24e9, 0.5e-12, 0.105e-12) == pytest.approx(24e9 / 1.1, rel=1e-9, abs=0)
    assert terms.gate_sensitivity(24e9, 0.5e-12, 12, 2e-15) == pytest.approx(-0.576e9)


def test_supply_sensitivity_known_answer_and_sign():
    assert terms.supply_sensitivity(23.41e9, 23.43e9, 0.91, 0.89) == pytest.approx(-1e9)
    assert terms.supply_sensitivity(23.43e9, 23.41e9, 0.91, 0.89) == pytest.approx(1e9)
    with pytest.raises(ModelError):
        terms.supply_sensitivity(23.43e9, 23.41e9, 0.9, 0.9)


def test_fundamental_of_a_known_sine():
    freq, amplitude = 23.4e9, 0.46
    time = np.arange(0, 2.5e-9, 1e-12)
    signal = amplitude * np.sin(2 * np.pi * freq * time + 0.3) + 0.02 * np.sin(6 * np.pi * freq * time)
    found, peak, _ = terms.fundamental(time, signal, 1e-9)
    print(f"{found / 1e9:.5f} GHz, {peak * 1e3:.2f} mV")
    assert found / 1e9 == pytest.approx(freq / 1e9, rel=1e-5)
    assert peak == pytest.approx(amplitude, rel=2e-3)


def test_fundamental_needs_cycles():
    time = np.arange(0, 2.5e-9, 1e-12)
    with pytest.raises(ModelError):
        terms.fundamental(time, np.ones_like(time), 1e-9)
    with pytest.raises(ModelError):
        terms.fundamental(time, np.full_like(time, np.nan), 1e-9)


def test_values_missing_or_garbled_fail():
    log = "tank_runs = 6\nvref_step_v = failed\n"
    assert runs.values(log, ["tank_runs"]) == {"tank_runs": 6.0}
    with pytest.raises(ModelError):
        runs.values(log, ["vref_step_v"])
    with pytest.raises(ModelError):
        runs.values(log, ["cv_points"])


def test_table_missing_short_or_garbled_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{f:e} {f * 2:e} {f:e} {f * 3:e}\n" for f in (1.0, 2.0, 3.0)))
    freq, data = runs.table(good, 2, rows=3)
    assert list(freq) == [1.0, 2.0, 3.0] and list(data[:, 1]) == [3.0, 6.0, 9.0]
    with pytest.raises(ModelError):
        runs.table(tmp_path / "absent.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ModelError):
        runs.table(empty, 2)
    with pytest.raises(ModelError):
        runs.table(good, 3)
    with pytest.raises(ModelError):
        runs.table(good, 2, rows=4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 1 nan\n2 3 2 4\n")
    with pytest.raises(ModelError):
        runs.table(garbled, 2)
    words = tmp_path / "words.txt"
    words.write_text("1 2 1 x\n2 3 2 4\n")
    with pytest.raises(ModelError):
        runs.table(words, 2)


def test_check_log_fails_on_errors(tmp_path):
    runs.check_log("tank_runs = 6\n", 0, tmp_path)
    with pytest.raises(ModelError):
        runs.check_log("Error: no such vector\n", 0, tmp_path)
    with pytest.raises(ModelError):
        runs.check_log("doAnalyses: Timestep too small\n", 0, tmp_path)
    with pytest.raises(ModelError):
        runs.check_log("", 1, tmp_path)


NETLIST = """* cells
.subckt sousplit_core VREG VSS DP DN GP GN EN RANGE VTUNE
X1 VTUNE GP VTUNE VSS sg13_lv_nmos w=3u l=0.15u rfmode=1
X2 VTUNE GP VTUNE VSS sg13_lv_nmos w=3u l=0.15u rfmode=1
X3 VTUNE GN VTUNE VSS sg13_lv_nmos w=6u l=0.15u ng=2 rfmode=1
X4 VTUNE vgp1 VTUNE VSS sg13_lv_nmos
+ w=4.5u l=0.15u rfmode=1
X5 DP GN cs VSS sg13_lv_nmos w=5u l=0.13u rfmode=1
.ends
"""


def test_varactor_groups_from_a_netlist():
    found = runs.varactors(NETLIST, ["GP", "GN", "vgp1"])
    assert found["gp"] == (2, pytest.approx(3e-6, abs=0), pytest.approx(0.15e-6, abs=0))
    assert found["gn"] == (2, pytest.approx(3e-6, abs=0), pytest.approx(0.15e-6, abs=0))
    assert found["vgp1"][0] == 1


def test_varactor_groups_missing_or_mixed_fail():
    with pytest.raises(ModelError):
        runs.varactors(NETLIST, ["vgp2"])
    mixed = NETLIST.replace("X2 VTUNE GP VTUNE VSS sg13_lv_nmos w=3u", "X2 VTUNE GP VTUNE VSS sg13_lv_nmos w=4u")
    with pytest.raises(ModelError):
        runs.varactors(mixed, ["GP"])
    with pytest.raises(ModelError):
        runs.varactors("* nothing\n", ["GP"])


def test_setting_needs_signoff_environment(tmp_path):
    with pytest.raises(ModelError):
        runs.Setting({"SIGNOFF_DIR": str(tmp_path)})


def test_pre_layout_flag_of_the_varactors():
    assert runs.pre_layout(NETLIST, ["GP", "GN", "vgp1"]) == 1
    extracted = NETLIST.replace("rfmode=1", "pre_layout=0 rfmode=1")
    assert runs.pre_layout(extracted, ["GP", "GN", "vgp1"]) == 0
    mixed = NETLIST.replace("X1 VTUNE GP VTUNE VSS sg13_lv_nmos w=3u l=0.15u rfmode=1",
                            "X1 VTUNE GP VTUNE VSS sg13_lv_nmos w=3u l=0.15u pre_layout=0 rfmode=1")
    with pytest.raises(ModelError):
        runs.pre_layout(mixed, ["GP"])
    with pytest.raises(ModelError):
        runs.pre_layout(NETLIST, ["vgp2"])
