#!/usr/bin/env python3
"""Datasheet curves at the typical corner"""

import sys

import matplotlib
import numpy as np

from spicerun import ROOT, RunError, signoff_sim

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = ROOT / "build" / "plots"
TERMS = {
    "total_dbc": "total",
    "leeson_dbc": "Leeson",
    "fm_vreg_dbc": "VREG",
    "fm_tap1_dbc": "tap group T1",
    "fm_tap2_dbc": "tap group T2",
    "fm_shift_dbc": "follower (VTS)",
    "fm_vref_dbc": "reference",
}


def startup_plot():
    folder = RUNS / "startup"
    signoff_sim("plot_startup", "tt", folder)
    waves = sorted(folder.glob("spec/plot_startup/*/startup.txt"))
    if not waves:
        raise RunError(f"no startup.txt under {folder}")
    data = np.loadtxt(waves[0], ndmin=2)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, linewidth=0.5)
    axes.set_xlabel("time from EN edge (ns)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title("Start-up at tt, 1.08 V, range 0, VTUNE 0.1 V (extracted core)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png", dpi=80)


def phase_noise_plot():
    folder = RUNS / "model"
    signoff_sim("model", "tt", folder, config="signoff/sousplit.toml")
    curves = sorted(folder.glob("spec/model/*/pn_curve.txt"))
    if not curves:
        raise RunError(f"no pn_curve.txt under {folder}")
    names = curves[0].read_text().splitlines()[0].lstrip("# ").split()
    data = np.loadtxt(curves[0], ndmin=2)
    if names[0] != "offset_hz" or set(TERMS) - set(names):
        raise RunError(f"unexpected columns in {curves[0]}: {names}")
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for name, label in TERMS.items():
        style = {"linewidth": 2.0} if name == "total_dbc" else {"linewidth": 0.9, "linestyle": "--"}
        axes.semilogx(data[:, 0], data[:, names.index(name)], label=label, **style)
    axes.plot([1e6], [-95], "kv", label="limit at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise at tt, worst point, with its terms (model)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise.png", dpi=80)


def main():
    try:
        print("running the start-up waveform", flush=True)
        startup_plot()
        print("running the model for the phase-noise curve", flush=True)
        phase_noise_plot()
    except RunError as error:
        sys.exit(f"error: {error}")
    print("wrote doc/startup.png and doc/phase_noise.png")


if __name__ == "__main__":
    main()
