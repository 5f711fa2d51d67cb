#!/usr/bin/env python3
"""Tuning curve and Kvco at every corner"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

from spicerun import CORNERS, ROOT, RunError, simulate

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DECK = ROOT / "benches" / "kvco.sp"
RUNS = ROOT / "build" / "kvco"
RECORD = ROOT / "doc" / "kvco.md"
PLOT = ROOT / "doc" / "kvco.png"
TUNE_VOLTS = tuple(round(0.1 * step, 1) for step in range(1, 11))
RANGES = (0, 1)
KVCO_LIMIT = 2.5
WORKERS = 2


def point(job):
    """Frequency (GHz) and output swing (mV) at one corner, range and tuning voltage, or the error."""
    corner, range_pick, vtune = job
    folder = RUNS / corner / f"range{range_pick}_{vtune:.1f}"
    levels = {"vtune_point": vtune, "range_pick": range_pick, "vdd": CORNERS[corner][4]}
    start = time.monotonic()
    try:
        figures = simulate(DECK, corner, folder, ["f_ghz", "vout_pk_mv"], levels)
    except RunError as error:
        print(f"  {corner} range {range_pick} VTUNE {vtune:.1f} V: failed, {error}", flush=True)
        return None, str(error)
    print(f"  {corner} range {range_pick} VTUNE {vtune:.1f} V: {figures['f_ghz']:.3f} GHz, "
          f"{figures['vout_pk_mv']:.0f} mV ({time.monotonic() - start:.0f} s)", flush=True)
    return (figures["f_ghz"], figures["vout_pk_mv"]), None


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
        "The frequency is read from the whole circuit (benches/kvco.sp on the testbench harness) at each",
        "VTUNE from 0.1 V to 1.0 V in 0.1 V steps, in both ranges, at every corner and the corner's supply.",
        "Each point is its own run. EN rises at the start, a kick starts the oscillation, and the frequency",
        "is taken from 20 periods of OUTP - OUTN between 2 ns and 3 ns, so VREG has not fully settled and",
        "the figures can differ from the tuning bench by a few MHz.",
        f"Kvco is the slope between neighbouring points, and its steepest value must stay at or below {KVCO_LIMIT} GHz/V.",
        "The figures come from the schematic, made by `make kvco`.",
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
    axes.set_title("Tuning, range 0 solid, range 1 dashed (schematic)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)


def main():
    jobs = [(corner, range_pick, vtune) for corner in CORNERS for range_pick in RANGES for vtune in TUNE_VOLTS]
    print(f"running {len(jobs)} points, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = dict(zip(jobs, pool.map(point, jobs)))
    results = {job: outcome[0] for job, outcome in outcomes.items()}
    failures = [f"{corner} range {range_pick} VTUNE {vtune:.1f} V: {outcome[1]}"
                for (corner, range_pick, vtune), outcome in outcomes.items() if outcome[1]]
    table = curves(results)
    write_record(table, failures)
    write_plot(table)
    print(f"wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    if failures:
        sys.exit(f"error: {len(failures)} points failed")


if __name__ == "__main__":
    main()
