#!/usr/bin/env python3
"""sousplit tuning and phase-noise model"""

import resource
import sys

import numpy as np

import terms
from runs import Setting, pre_layout, run_deck, table, values, varactors
from terms import ModelError

RANGES = (0, 1)
TUNE_POINTS = 5
OFFSET = 1e6
REFERENCE_NOISE = 50e-9
READ_FROM = 0.8e-9
VREF_STEP = 0.01
GATES = {"end": ("gp", "gn"), "tap1": ("vgp1", "vgn1"), "tap2": ("vgp2", "vgn2")}
NOISE_NODES = ("vreg", "vref_f", "t1", "t2", "vb1", "vb2", "vgp1", "vgn1", "vgp2", "vgn2")
NOTE = ("note: the phase noise is an estimate from .noise and small-signal .ac runs at the oscillating bias, "
        "because ngspice has no periodic noise analysis")


def say(text):
    print(text, flush=True)


def figure(name, value, digits=4):
    say(f"{name} = {value:.{digits}f}")


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def group_sizes(netlist):
    """Fingers on each side, finger width and length of each varactor group, from the simulated netlist."""
    found = varactors(netlist, [gate for pair in GATES.values() for gate in pair])
    groups = {}
    for name, (positive, negative) in GATES.items():
        if found[positive] != found[negative]:
            raise ModelError(f"varactors on {positive} and {negative} differ: {found[positive]} against {found[negative]}")
        groups[name] = found[positive]
    return groups


def oscillation(setting, name, vref_offset=0.0):
    """Swing, frequency, VREG and the pair's common source in a short whole-circuit transient, range 0, mid-tune."""
    vtune = (setting.vtune_min + setting.vtune_max) / 2
    folder, log = run_deck(setting, "model_tran.sp", name,
                           {"vtune_set": f"{vtune:.4f}", "range_set": "0", "vref_set": f"{0.9 + vref_offset:.4f}"})
    values(log, ["tran_end_ns"])
    time, columns = table(folder / "tran.txt", 3, rows=1000)
    freq, amplitude, (start, end) = terms.fundamental(time, columns[:, 0], READ_FROM)
    window = (time >= start) & (time <= end)
    common_source = terms.cycle_average(time[window], columns[window, 1])
    vreg = terms.cycle_average(time[window], columns[window, 2])
    say(f"{name}: {freq / 1e9:.4f} GHz, tap swing {amplitude * 1e3:.1f} mV peak differential, "
        f"common source {common_source:.4f} V, VREG {vreg:.4f} V ({cpu_seconds():.0f} CPU-s so far)")
    return {"vtune": vtune, "freq": freq, "amplitude": amplitude, "cs": common_source, "vreg": vreg}


def shift_points(setting, tunes):
    """Level and noise density of VTS, the tap groups' source and drain, at each tuning point."""
    levels, densities, grid = [], [], None
    for index, vtune in enumerate(tunes):
        folder, log = run_deck(setting, "model_shift.sp", f"shift_{index}",
                               {"vtune_set": f"{vtune:.4f}", "range_set": "0"})
        levels.append(values(log, ["vts_op_v", "shift_runs"])["vts_op_v"])
        freq, data = table(folder / "noise_vts.txt", 1, rows=21)
        if grid is not None and not np.allclose(freq, grid):
            raise ModelError("noise at VTS is on another frequency grid")
        grid = freq
        densities.append(data[:, 0])
    return levels, grid, densities


def capacitance_table(setting, groups, shift_levels, layout_flag):
    """Capacitance of one finger of each group against gate voltage at each tuning point."""
    params = {f"vts{index}": f"{level:.5f}" for index, level in enumerate(shift_levels)}
    params["pre_layout_set"] = str(layout_flag)
    for name, (_, width, length) in groups.items():
        params[f"w_{name}"] = f"{width * 1e6:.4f}u"
        params[f"l_{name}"] = f"{length * 1e6:.4f}u"
    folder, log = run_deck(setting, "model_varactor.sp", "varactor", params)
    count = int(values(log, ["cv_points"])["cv_points"])
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("cv ")]
    if len(rows) != count:
        raise ModelError(f"varactor run printed {len(rows)} of {count} points")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError("varactor run printed a garbled point") from None
    if data.shape[1] != 1 + 3 * TUNE_POINTS or np.any(data[:, 1:] <= 0):
        raise ModelError("varactor run gave a missing or non-positive capacitance")
    volts = data[:, 0]
    caps = {name: [data[:, 1 + 3 * point + index] for point in range(TUNE_POINTS)]
            for index, name in enumerate(GATES)}
    return volts, caps


def node_noise(setting):
    """Noise density at the supply and bias nodes, their bias levels and the reference's gain to VREG."""
    folder, log = run_deck(setting, "model_noise.sp", "noise",
                           {"vtune_set": f"{(setting.vtune_min + setting.vtune_max) / 2:.4f}", "range_set": "0"})
    levels = values(log, ["vreg_op_v", "t1_op_v", "t2_op_v", "cs_op_v", "noise_runs"])
    freq, vreg = table(folder / "noise_vreg.txt", 2, rows=21)
    densities = {"vreg": vreg[:, 0]}
    gains = {"vreg": vreg[:, 0] / vreg[:, 1]}
    for node in NOISE_NODES[1:]:
        node_freq, data = table(folder / f"noise_{node}.txt", 2 if node == "vref_f" else 1, rows=21)
        if not np.allclose(node_freq, freq):
            raise ModelError(f"noise at {node} is on another frequency grid")
        densities[node] = data[:, 0]
        if node == "vref_f":
            gains["vref_f"] = data[:, 0] / data[:, 1]

    # add the reference's own noise at VREF_F, for the record
    densities["vref_f"] = np.hypot(densities["vref_f"], REFERENCE_NOISE * gains["vref_f"])
    return freq, densities, gains["vreg"], levels


def tank_point(setting, range_pick, vtune, common_source):
    """Admittance and noise of the tank at one setting, from the model_tank deck."""
    folder, log = run_deck(setting, "model_tank.sp", f"tank_range{range_pick}_{vtune:.3f}",
                           {"vtune_set": f"{vtune:.4f}", "range_set": "{vdd}" if range_pick else "0",
                            "cs_osc": f"{common_source:.5f}"})
    values(log, ["tank_runs"])
    freq, osc = table(folder / "tank_osc.txt", 8, rows=10)
    runs = {"osc": osc}
    for key in ("on", "off"):
        other, data = table(folder / f"tank_{key}.txt", 2, rows=10)
        if not np.allclose(other, freq):
            raise ModelError(f"tank_{key}.txt is on another frequency grid")
        runs[key] = data
    noise_freq, noise = table(folder / "tank_noise.txt", 1, rows=10)
    if not np.allclose(noise_freq, freq):
        raise ModelError("tank_noise.txt is on another frequency grid")
    runs["noise"] = noise[:, 0]
    return freq, runs


def at(freq, sweep, where):
    """A swept value at one frequency, real or complex."""
    return np.interp(where, freq, np.real(sweep)) + 1j * np.interp(where, freq, np.imag(sweep))


def evaluate(point, freq, runs, swing, volts, caps, groups, levels, temp):
    """Tank figures, large-signal frequency and gate sensitivities at one point."""
    osc, on, off = runs["osc"], runs["on"], runs["off"]

    # small-signal resonance and tank at the oscillating bias
    f_small = terms.crossing(freq, osc[:, 1])
    b_slope = terms.slope(freq, osc[:, 1], f_small)
    capacitance = terms.tank_capacitance(b_slope)
    g_tank = at(freq, off[:, 0], f_small).real
    point["f_small"] = f_small
    point["g_tank"] = g_tank
    point["g_residual"] = at(freq, osc[:, 0], f_small).real
    point["q"] = terms.loaded_q(f_small, b_slope, g_tank)
    point["factor"] = terms.noise_factor(at(freq, runs["noise"], f_small).real, g_tank, temp)
    point["power"] = terms.signal_power(swing["amplitude"], g_tank)

    # start-up margin at the quiescent bias
    f_on = terms.crossing(freq, on[:, 1])
    gm = at(freq, off[:, 0] - on[:, 0], f_on).real
    point["gm"] = gm
    point["margin"] = terms.startup_margin(gm, at(freq, off[:, 0], f_on).real)

    # varactors averaged over the swing
    ratios = {"end": osc[:, 2] + 1j * osc[:, 3], "tap1": osc[:, 4] + 1j * osc[:, 5], "tap2": osc[:, 6] + 1j * osc[:, 7]}
    bias = {"end": levels["vreg_op_v"], "tap1": levels["t1_op_v"], "tap2": levels["t2_op_v"]}
    added, shares, slopes = 0.0, {}, {}
    for name, (fingers, _, _) in groups.items():
        ratio = at(freq, ratios[name], f_small)
        amplitude = abs(ratio) * swing["amplitude"]
        group_caps = caps[name][point["index"]]
        small = np.interp(bias[name], volts, group_caps)
        large = terms.effective_capacitance(volts, group_caps, bias[name], amplitude)
        shares[name] = terms.differential_share(fingers, ratio)
        slopes[name] = terms.effective_slope(volts, group_caps, bias[name], amplitude)
        added += shares[name] * (large - small)
        point[f"swing_{name}"] = amplitude
    point["added_c"] = added
    point["f_osc"] = terms.oscillation_frequency(f_small, capacitance, added)

    # each group's gates, both sides together, and the share of VREG that reaches them
    for name in groups:
        point[f"k_{name}"] = terms.gate_sensitivity(point["f_osc"], capacitance + added, shares[name], slopes[name])
    point["k_bias"] = (point["k_end"] + point["k_tap1"] * levels["t1_op_v"] / levels["vreg_op_v"]
                       + point["k_tap2"] * levels["t2_op_v"] / levels["vreg_op_v"])
    return point


def spectrum(point, noise_freq, densities, vreg_gain, temp):
    """Each term and the total against offset, linear, per hertz."""
    curves = {
        "leeson": terms.leeson(point["q"], point["power"], point["factor"], point["f_osc"], noise_freq, temp),
        "fm_tap1": terms.frequency_modulation(np.maximum(densities["vgp1"], densities["vgn1"]), point["k_tap1"], noise_freq),
        "fm_tap2": terms.frequency_modulation(np.maximum(densities["vgp2"], densities["vgn2"]), point["k_tap2"], noise_freq),
        "fm_vreg": terms.frequency_modulation(densities["vreg"], point["k_vreg"], noise_freq),
        # VTS moves both tap groups' gate-to-channel voltage at once, against their gate sensitivities
        "fm_shift": terms.frequency_modulation(point["vn_vts"], point["k_tap1"] + point["k_tap2"], noise_freq),
        "fm_vref": terms.frequency_modulation(REFERENCE_NOISE * vreg_gain, point["k_vreg"], noise_freq),
    }
    curves["total"] = terms.total(curves.values())
    return curves


def transient_point(points, swing):
    match = [point for point in points if point["range"] == 0 and abs(point["vtune"] - swing["vtune"]) < 1e-6]
    if len(match) != 1:
        raise ModelError("the transient's setting is not one of the model's points")
    return match[0]


def offset_index(freq, offset):
    index = int(np.argmin(abs(freq - offset)))
    if abs(freq[index] / offset - 1) > 1e-3:
        raise ModelError(f"the noise grid has no point at {offset / 1e6:g} MHz")
    return index


def main():
    setting = Setting()
    temp = setting.temp
    say(f"model at {setting.corner or 'the given corner'}, {temp:g} C")
    say(NOTE)
    groups = group_sizes(setting.netlist.read_text())
    for name, (fingers, width, length) in groups.items():
        say(f"varactor group {name}: {fingers} fingers a side, {width * 1e6:.2f} um by {length * 1e6:.2f} um")

    # swing, bias and frequency of the oscillating circuit, and again with VREG 10 mV up and down
    swing = oscillation(setting, "transient")
    plus = oscillation(setting, "transient_up", VREF_STEP)
    minus = oscillation(setting, "transient_down", -VREF_STEP)
    k_measured = terms.supply_sensitivity(plus["freq"], minus["freq"], plus["vreg"], minus["vreg"])

    # the tap groups' shifted tuning level, varactor C-V and node noise
    tunes = np.linspace(setting.vtune_min, setting.vtune_max, TUNE_POINTS)
    shift_levels, shift_freq, shift_noise = shift_points(setting, tunes)
    layout_flag = pre_layout(setting.netlist.read_text(), [gate for pair in GATES.values() for gate in pair])
    say(f"varactors simulated with pre_layout = {layout_flag}, as in the netlist")
    volts, caps = capacitance_table(setting, groups, shift_levels, layout_flag)
    noise_freq, densities, vreg_gain, levels = node_noise(setting)
    if not np.allclose(shift_freq, noise_freq):
        raise ModelError("noise at VTS and at the other nodes are on different frequency grids")
    say(f"C-V and node noise done ({cpu_seconds():.0f} CPU-s so far)")
    index_1m = offset_index(noise_freq, OFFSET)
    for node in NOISE_NODES:
        figure(f"vn_{node}_1m_nv", densities[node][index_1m] * 1e9, 3)

    for index, level in enumerate(shift_levels):
        figure(f"vts_t{index}_v", level, 4)
        figure(f"vn_vts_t{index}_1m_nv", shift_noise[index][index_1m] * 1e9, 3)

    # tank at every point
    points = []
    for range_pick in RANGES:
        for index, vtune in enumerate(tunes):
            freq, runs = tank_point(setting, range_pick, vtune, swing["cs"])
            point = {"range": range_pick, "index": index, "vtune": vtune, "vn_vts": shift_noise[index]}
            points.append(evaluate(point, freq, runs, swing, volts, caps, groups, levels, temp))
            say(f"range {range_pick}, VTUNE {vtune:.3f} V: small-signal {point['f_small'] / 1e9:.3f} GHz, "
                f"model {point['f_osc'] / 1e9:.3f} GHz, Q {point['q']:.2f}, F {point['factor']:.2f}, "
                f"margin {point['margin']:.2f} ({cpu_seconds():.0f} CPU-s so far)")

    # VREG sensitivity: the transients' figure, moved at each point by the varactors' bias from VREG
    reference = transient_point(points, swing)
    k_rest = k_measured - reference["k_bias"]
    figure("k_vreg_tran_ghz_per_v", k_measured / 1e9, 3)
    for point in points:
        point["k_vreg"] = k_rest + point["k_bias"]
        point["curves"] = spectrum(point, noise_freq, densities, vreg_gain, temp)
        point["pn"] = float(terms.dbc(point["curves"]["total"][index_1m]))

    # Kvco along each range
    for range_pick in RANGES:
        line = [point for point in points if point["range"] == range_pick]
        kvco = np.gradient([point["f_osc"] for point in line], tunes)
        for point, value in zip(line, kvco):
            point["kvco"] = value

    report(points, tunes, swing, noise_freq, index_1m, setting)
    figure("model_cpu_s", cpu_seconds(), 0)


def report(points, tunes, swing, noise_freq, index_1m, setting):
    for index, vtune in enumerate(tunes):
        figure(f"vtune_t{index}_v", vtune, 3)
    for point in points:
        tag = f"r{point['range']}_t{point['index']}"
        figure(f"f_{tag}_ghz", point["f_osc"] / 1e9)
        figure(f"f_small_{tag}_ghz", point["f_small"] / 1e9)
        figure(f"kvco_{tag}_ghz_per_v", point["kvco"] / 1e9, 3)
        figure(f"q_loaded_{tag}", point["q"], 2)
        figure(f"noise_factor_{tag}", point["factor"], 2)
        figure(f"startup_margin_{tag}", point["margin"], 3)
        figure(f"g_residual_{tag}_ms", point["g_residual"] * 1e3, 2)
        figure(f"k_vreg_{tag}_ghz_per_v", point["k_vreg"] / 1e9, 3)
        figure(f"pn_{tag}_dbc", point["pn"], 2)
        figure(f"k_end_{tag}_ghz_per_v", point["k_end"] / 1e9, 3)
    figure("startup_margin_least", min(point["margin"] for point in points), 3)

    # terms at the noisiest point
    worst = terms.worst(points, "pn")
    curves = worst["curves"]
    say(f"worst point: range {worst['range']}, VTUNE {worst['vtune']:.3f} V")
    figure("worst_range", worst["range"], 0)
    figure("worst_vtune_v", worst["vtune"], 3)
    figure("signal_power_mw", worst["power"] * 1e3, 3)
    figure("q_loaded", worst["q"], 2)
    figure("noise_factor", worst["factor"], 2)
    figure("k_vreg_ghz_per_v", worst["k_vreg"] / 1e9, 3)
    figure("k_tap1_ghz_per_v", worst["k_tap1"] / 1e9, 3)
    figure("k_tap2_ghz_per_v", worst["k_tap2"] / 1e9, 3)
    for name in ("leeson", "fm_tap1", "fm_tap2", "fm_shift", "fm_vreg", "fm_vref"):
        figure(f"{name}_dbc", float(terms.dbc(curves[name][index_1m])), 2)
    figure("fm_varactor_bias_dbc", float(terms.dbc(curves["fm_tap1"][index_1m] + curves["fm_tap2"][index_1m])), 2)
    figure("pn_1mhz_dbc", worst["pn"], 2)

    # phase-noise curve at the noisiest point
    names = ("total", "leeson", "fm_tap1", "fm_tap2", "fm_shift", "fm_vreg", "fm_vref")
    rows = np.column_stack([noise_freq] + [terms.dbc(curves[name]) for name in names])
    np.savetxt(setting.folder / "pn_curve.txt", rows, fmt="%.6g",
               header="offset_hz " + " ".join(f"{name}_dbc" for name in names))
    for offset, label in ((1e5, "100k"), (1e7, "10m")):
        figure(f"pn_{label}_dbc", float(terms.dbc(curves["total"][offset_index(noise_freq, offset)])), 2)
    np.savetxt(setting.folder / "tuning.txt",
               [[point["range"], point["vtune"], point["f_osc"] / 1e9, point["f_small"] / 1e9, point["kvco"] / 1e9]
                for point in points],
               fmt="%.6g", header="range vtune_v f_ghz f_small_ghz kvco_ghz_per_v")

    # agreement with the transient at its own setting
    reference = transient_point(points, swing)
    figure("f_tran_ghz", swing["freq"] / 1e9)
    figure("f_model_tran_ghz", reference["f_osc"] / 1e9)
    figure("freq_error_pct", abs(reference["f_osc"] / swing["freq"] - 1) * 100, 3)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
