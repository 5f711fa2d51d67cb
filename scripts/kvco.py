#!/usr/bin/env python3
"""Tuning curve and Kvco at every corner"""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

from spicerun import CORNERS, NUMBER, ROOT, RunError, signoff_sim

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^range (\d) vtune (\S+): f_ghz_point = (\S+), vout_pk_mv_point = (\S+)", re.MULTILINE)
RUNS = ROOT / "build" / "kvco"
RECORD = ROOT / "doc" / "kvco.md"
PLOT = ROOT / "doc" / "kvco.png"
TUNE_VOLTS = tuple(round(0.1 * step, 1) for step in range(1, 11))
RANGES = (0, 1)
KVCO_LIMIT = 2.5
WORKERS = 5


def sweep(corner):
    """Frequency (GHz) and output swing (mV) at every range and tuning voltage of one corner."""
    folder = RUNS / corner
    start = time.monotonic()
    try:
        log = signoff_sim("kvco", corner, folder)
    except RunError as error:
        print(f"  {corner}: failed, {error}", flush=True)
        return {}, str(error)
    points = {}
    for range_pick, vtune, freq, swing in POINT.findall(log):
        if re.fullmatch(NUMBER, freq) and re.fullmatch(NUMBER, swing):
            points[(int(range_pick), round(float(vtune), 1))] = (float(freq), float(swing))
    missing = [f"range {r} VTUNE {v:.1f} V" for r in RANGES for v in TUNE_VOLTS if (r, v) not in points]
    print(f"  {corner}: {len(points)} points ({time.monotonic() - start:.0f} s)", flush=True)
    return points, (f"no figure at {', '.join(missing)}" if missing else None)


def steepest(volts, freqs):
    """Largest slope (GHz/V) between neighbouring points and the interval where it occurs."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if len(volts) < 2 or len(volts) != len(freqs) or not np.all(np.isfinite(freqs)):
        raise RunError("a tuning curve needs at least two finite points")
    slopes = np.diff(freqs) / np.diff(volts)
    k = int(np.argmax(np.abs(slopes)))
    return slopes[k], volts[k], volts[k + 1]


def curves(results):
    """Per corner and range: the points that ran, and whether every point ran."""
    table = {}
    for corner in CORNERS:
        for range_pick in RANGES:
            runs = [results[(corner, range_pick, vtune)] for vtune in TUNE_VOLTS]
            table[(corner, range_pick)] = (runs, all(run is not None for run in runs))
    return table


def write_record(table, failures):
    lines = [
        "# Tuning curve",
        "",
        "The frequency is read from the whole circuit with the extracted core (bench kvco of",
        "signoff/records.toml) at each VTUNE from 0.1 V to 1.0 V in 0.1 V steps, in both ranges, at every",
        "corner and the corner's supply. Each point is its own transient. EN rises at the start, a kick at 400 ps puts the taps near their final swing, and the frequency",
        "is taken from 20 periods of OUTP - OUTN between 3 ns and 4 ns, so VREG has not fully settled and",
        "the figures can differ from the tuning bench by a few MHz.",
        f"Kvco is the slope between neighbouring points, and its steepest value must stay at or below {KVCO_LIMIT} GHz/V.",
        "The figures come from the extracted core, made by `make kvco`.",
        "",
        "## Steepest Kvco",
        "",
        "| Corner | Range | Steepest Kvco (GHz/V) | Between VTUNE (V) | Frequency span (GHz) | Result |",
        "|---|---|---|---|---|---|",
    ]
    for (corner, range_pick), (runs, complete) in table.items():
        if not complete:
            lines.append(f"| {corner} | {range_pick} | failed | | | fail |")
            continue
        freqs = [run[0] for run in runs]
        slope, low, high = steepest(TUNE_VOLTS, freqs)
        verdict = "pass" if abs(slope) <= KVCO_LIMIT else "fail"
        lines.append(f"| {corner} | {range_pick} | {slope:.2f} | {low:.1f} to {high:.1f} | "
                     f"{freqs[-1] - freqs[0]:.2f} | {verdict} |")
    lines += against_vtune(table, "Frequency (GHz)", lambda run: f"{run[0]:.3f}")
    lines += against_vtune(table, "Output swing (mV peak differential)", lambda run: f"{run[1]:.0f}")
    lines.append("")
    if failures:
        lines += ["These points failed and have no figure:", ""] + [f"- {failure}" for failure in failures] + [""]
    RECORD.write_text("\n".join(lines))


def against_vtune(table, title, cell):
    """One section of the record: a figure of every run against VTUNE, per corner and range."""
    lines = ["", f"## {title} against VTUNE", "",
             "| Corner | Range | " + " | ".join(f"{vtune:.1f} V" for vtune in TUNE_VOLTS) + " |",
             "|---|---|" + "---|" * len(TUNE_VOLTS)]
    for (corner, range_pick), (runs, _) in table.items():
        cells = [cell(run) if run else "failed" for run in runs]
        lines.append(f"| {corner} | {range_pick} | " + " | ".join(cells) + " |")
    return lines


def write_plot(table):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    styles = {0: "-", 1: "--"}
    colors = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for (corner, range_pick), (runs, _) in table.items():
        volts = [vtune for vtune, run in zip(TUNE_VOLTS, runs) if run]
        freqs = [run[0] for run in runs if run]
        if volts:
            axes.plot(volts, freqs, styles[range_pick], marker="o", markersize=3, color=colors[corner],
                      label=f"{corner}" if range_pick == 0 else None)
    axes.axhspan(23.4, 24.6, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning, range 0 solid, range 1 dashed (extracted)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)


def main():
    print(f"running the kvco bench at {len(CORNERS)} corners, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = dict(zip(CORNERS, pool.map(sweep, CORNERS)))
    results = {(corner, range_pick, vtune): outcomes[corner][0].get((range_pick, vtune))
               for corner in CORNERS for range_pick in RANGES for vtune in TUNE_VOLTS}
    failures = [f"{corner}: {outcome[1]}" for corner, outcome in outcomes.items() if outcome[1]]
    table = curves(results)
    write_record(table, failures)
    write_plot(table)
    print(f"wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    if failures:
        sys.exit(f"error: {len(failures)} corners had points that failed")


if __name__ == "__main__":
    main()
