#!/usr/bin/env python3
"""Datasheet curves from schematic runs at the typical corner"""

import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

from spicerun import ROOT, RunError, simulate

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = ROOT / "build" / "plots"
TUNE_VOLTS = (0.1, 0.25, 0.4, 0.55, 0.7, 0.85, 1.0)
WORKERS = 3


def tuning_point(job):
    range_pick, vtune = job
    folder = RUNS / f"tuning_range{range_pick}_{vtune:.2f}"
    figures = simulate(ROOT / "benches" / "plot_tuning.sp", "tt", folder, ["f_ghz", "vout_pk_mv"],
                       {"vtune_point": vtune, "range_pick": range_pick})
    print(f"  range {range_pick}, VTUNE {vtune:.2f} V: {figures['f_ghz']:.3f} GHz, {figures['vout_pk_mv']:.0f} mV", flush=True)
    return figures


def tuning_plot():
    jobs = [(range_pick, vtune) for range_pick in (0, 1) for vtune in TUNE_VOLTS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(tuning_point, jobs)))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for range_pick in (0, 1):
        volts = np.array(TUNE_VOLTS)
        top.plot(volts, [results[(range_pick, v)]["f_ghz"] for v in TUNE_VOLTS], "o-", label=f"range {range_pick}")
        bottom.plot(volts, [results[(range_pick, v)]["vout_pk_mv"] for v in TUNE_VOLTS], "o-", label=f"range {range_pick}")
    top.axhspan(23.4, 24.6, color="0.9", label="required band")
    top.set_ylabel("frequency (GHz)")
    bottom.set_ylabel("output (mV peak diff.)")
    bottom.set_xlabel("VTUNE (V)")
    top.legend()
    top.set_title("Tuning at tt, 1.2 V, 27 C (schematic)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning.png", dpi=80)


def startup_plot():
    folder = RUNS / "startup"
    simulate(ROOT / "benches" / "plot_startup.sp", "tt", folder, ["points"])
    data = np.loadtxt(folder / "startup.txt", ndmin=2)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, linewidth=0.5)
    axes.set_xlabel("time from EN edge (ns)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title("Start-up at tt, 1.08 V, range 0, VTUNE 0.1 V (schematic)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png", dpi=80)


def main():
    try:
        print("running the tuning curve", flush=True)
        tuning_plot()
        print("running the start-up waveform", flush=True)
        startup_plot()
    except RunError as error:
        sys.exit(f"error: {error}")
    print("wrote doc/tuning.png and doc/startup.png")


if __name__ == "__main__":
    main()
