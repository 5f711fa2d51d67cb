#!/usr/bin/env python3
"""Negative conductance of the split core and its start-up margin"""

import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

from spicerun import CORNERS, ROOT, RunError, simulate

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DECK = ROOT / "benches" / "gm.sp"
RUNS = ROOT / "build" / "gm"
RECORD = ROOT / "doc" / "gm.md"
TUNE_POINTS = (0.1, 0.325, 0.55, 0.775, 1.0)
CURVE_GHZ = (5, 10, 15, 20, 22, 24, 26, 30, 35, 40)
WORKERS = 2
GAIN_AIM = 1.5


def read_table(path):
    """Frequency and the on and off admittance columns (mS) from ngspice's wrdata file."""
    if not path.exists() or not path.read_text().strip():
        raise RunError(f"{path.name} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path.name} unreadable: {error}") from None
    if data.shape[1] != 6 or len(data) < 2:
        raise RunError(f"{path.name} has {data.shape} entries, expected rows of 6")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def resonance(freq, susceptance):
    """First frequency where the susceptance rises through zero, linearly interpolated."""
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if not len(rising):
        raise RunError("no resonance in the swept band")
    k = rising[0]
    return freq[k] - susceptance[k] * (freq[k + 1] - freq[k]) / (susceptance[k + 1] - susceptance[k])


def margin(freq, g_on, b_on, g_off):
    """Resonance, negative conductance and loop gain Gm/Gtank at resonance."""
    f0 = resonance(freq, b_on)
    gm = np.interp(f0, freq, g_off - g_on)
    g_tank = np.interp(f0, freq, g_off)
    if g_tank <= 0:
        raise RunError(f"tank conductance {g_tank:.3g} mS is not positive")
    return f0, gm, gm / g_tank


def least(settings):
    """The setting with the least loop gain, each given as (gain, ...)."""
    if not settings:
        raise RunError("no setting to compare")
    return min(settings, key=lambda setting: setting[0])


def setting(job):
    """One range and tuning voltage at a corner: the row and the curve."""
    corner, range_level, range_name, vtune = job
    folder = RUNS / corner / f"range{range_name}_{vtune:.3f}"
    levels = {"range_level": range_level, "vtune_level": vtune, "vdd": CORNERS[corner][4]}
    simulate(DECK, corner, folder, ["gm_points"], levels)
    freq, g_on, b_on, g_off = read_table(folder / "gm.txt")
    f0, gm, gain = margin(freq, g_on, b_on, g_off)
    return (range_name, vtune, f0 / 1e9, gm, gain), (gain, range_name, vtune, freq, g_off - g_on)


def sweep(corner):
    jobs = [(corner, range_level, range_name, vtune)
            for range_level, range_name in ((0.0, 0), (1.2, 1)) for vtune in TUNE_POINTS]
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(setting, jobs))
    rows = [outcome[0] for outcome in outcomes]
    return rows, least([outcome[1] for outcome in outcomes])


def write_record(results, failures):
    lines = [
        "# Start-up margin of the split core",
        "",
        "The core, its tank coil and the LO buffer are run in .ac with an ideal 0.9 V regulator and an ideal",
        "45 uA into the buffer's IB_BUF at every corner, once with",
        "EN high and once with EN low. The pair, the varactors, the bank switch and the buffer's input devices",
        "use the PDK's RF model (rfmode = 1) as single-finger instances.",
        "The differential admittance at the drain taps gives the tank's own",
        "conductance (EN low) and the pair's negative conductance Gm (the difference). The loop gain is",
        "Gm over the tank conductance at the resonance, where the susceptance with EN high crosses zero.",
        "It is a small-signal figure at the non-oscillating operating point.",
        "The core is the drawn one, extracted by its own configuration (signoff/sousplit_core.toml) with",
        "wire resistance, and the other blocks are schematics. The figures are made by `make gm`.",
        "",
        "## Loop gain over the tuning range",
        "",
        "| Corner | Range | VTUNE (V) | f0 (GHz) | Gm (mS) | Loop gain |",
        "|---|---|---|---|---|---|",
    ]
    for corner, (rows, _) in results.items():
        for range_name, vtune, f0, gm, gain in rows:
            lines.append(f"| {corner} | {range_name} | {vtune:.3f} | {f0:.2f} | {gm:.1f} | {gain:.2f} |")
    lines += ["", "## Least loop gain at each corner", "",
              f"The design aims at a least loop gain of {GAIN_AIM} at ss_hot.", "",
              "| Corner | Range | VTUNE (V) | Loop gain |", "|---|---|---|---|"]
    for corner, (rows, curve) in results.items():
        lines.append(f"| {corner} | {curve[1]} | {curve[2]:.3f} | {curve[0]:.2f} |")
    lines += ["", "## Negative conductance against frequency at that setting", "",
              "| Corner | " + " | ".join(f"{ghz} GHz" for ghz in CURVE_GHZ) + " |",
              "|---|" + "---|" * len(CURVE_GHZ)]
    for corner, (_, curve) in results.items():
        freq, gm = curve[3], curve[4]
        cells = [f"{np.interp(ghz * 1e9, freq, gm):.1f}" for ghz in CURVE_GHZ]
        lines.append(f"| {corner} (mS) | " + " | ".join(cells) + " |")
    lines.append("")
    if failures:
        lines += ["These corners failed and have no figure:", ""] + [f"- {failure}" for failure in failures] + [""]
    RECORD.write_text("\n".join(lines))


def write_plot(results):
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for corner, (_, curve) in results.items():
        axes.plot(curve[3] / 1e9, curve[4], label=f"{corner} (range {curve[1]}, {curve[2]:.2f} V)")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("negative Gm (mS, differential)")
    axes.set_title("Split core at its least loop gain (extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gm.png", dpi=80)


def main():
    results, failures = {}, []
    for corner in CORNERS:
        print(f"running {corner}", flush=True)
        try:
            results[corner] = sweep(corner)
        except RunError as error:
            print(f"  {corner}: failed, {error}", flush=True)
            failures.append(f"{corner}: {error}")
            continue
        gain, range_name, vtune = results[corner][1][:3]
        print(f"  {corner}: least loop gain {gain:.2f} in range {range_name} at VTUNE {vtune} V", flush=True)
    write_record(results, failures)
    write_plot(results)
    print(f"wrote {RECORD.relative_to(ROOT)} and doc/gm.png")
    if failures:
        sys.exit(f"error: {len(failures)} corners failed")


if __name__ == "__main__":
    main()
