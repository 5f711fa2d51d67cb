#!/usr/bin/env python3
"""Block benches at the crossed corners"""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from spicerun import CROSSINGS, ROOT, RunError, every_value, signoff_sim

RUNS = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"
LIMITS = ROOT / "signoff" / "sousplit.limits.toml"
WORKERS = 2

# bench: block
BENCHES = {
    "tuning": "core and buffer",
    "startup": "core and buffer",
    "ldo_loop": "LDO",
    "bias_loop": "bias",
}

# bench, printed name, worst of several (min or max), what it is, locked row, or design budget (min, max, unit)
FIGURES = [
    ("ldo_loop", "pm_deg", min, "LDO phase margin, least of its loads", "ldo_stability", None),
    ("ldo_loop", "ugf_nominal_mhz", min, "LDO crossover, nominal load", None, (20, None, "MHz")),
    ("ldo_loop", "vreg_nominal_v", min, "VREG, nominal load (operating point)", "ldo_regulation", None),
    ("ldo_loop", "vreg_light_v", min, "VREG, 10% load (operating point)", None, None),
    ("ldo_loop", "vreg_heavy_v", min, "VREG, 150% load (operating point)", None, None),
    ("bias_loop", "pm_deg", min, "Bias follower loop phase margin", "bias_stability", None),
    ("bias_loop", "ugf_mhz", min, "Bias follower loop crossover", None, None),
    ("bias_loop", "ib_ota_ua", min, "IB_OTA into the LDO", None, None),
    ("bias_loop", "ib_buf_ua", min, "IB_BUF into the buffer", None, None),
    ("bias_loop", "supply_ua", max, "Bias block supply current", None, (None, 200, "uA")),
    ("tuning", "fmin_ghz", min, "Lowest frequency of both ranges", "coverage_low", None),
    ("tuning", "fmax_ghz", max, "Highest frequency of both ranges", "coverage_high", None),
    ("tuning", "overlap_mhz", min, "Overlap of the ranges", "coverage_overlap", None),
    ("tuning", "span0_ghz", min, "Span of range 0", "span_range0", None),
    ("tuning", "span1_ghz", min, "Span of range 1", "span_range1", None),
    ("tuning", "vout_min_mv", min, "Least output swing of the four tuning ends", "buffer_swing", None),
    ("startup", "startup_ns", max, "Start-up from EN, no mismatch", "startup", None),
]


def locked_rows():
    """Each locked row's name with its min, max and unit."""
    with open(LIMITS, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    return {row["name"]: (row.get("min"), row.get("max"), row.get("unit", "")) for row in rows}


def worst(numbers, pick):
    """The worst of several printed values, where pick is min or max."""
    if not numbers:
        raise RunError("no value to pick from")
    return pick(numbers)


def judge(value, low, high):
    """True when the value meets both bounds that are given."""
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return "none"


def run(job):
    bench, crossing = job
    names = sorted({name for figure_bench, name, *_ in FIGURES if figure_bench == bench})
    folder = RUNS / f"{bench}_{crossing}"
    print(f"  {bench} at {crossing}: started", flush=True)
    try:
        log = signoff_sim(bench, crossing, folder)
        printed = {name: every_value(log, name) for name in names}
    except RunError as error:
        print(f"  {bench} at {crossing}: FAILED, {error}", flush=True)
        return str(error)
    print(f"  {bench} at {crossing}: done", flush=True)
    return printed


def table(results, rows):
    """The record's result lines and the list of misses."""
    lines = ["| Block | Bench | Figure | Limit | " + " | ".join(CROSSINGS) + " |",
             "|---" * (4 + len(CROSSINGS)) + "|"]
    misses = []
    budget_misses = []
    for bench, name, pick, about, row, budget in FIGURES:
        if row:
            low, high, unit = rows[row]
            limit = f"{limit_text(low, high, unit)} ({row})"
        elif budget:
            low, high, unit = budget
            limit = f"{limit_text(low, high, unit)} (budget)"
        else:
            low = high = None
            limit = "none"
        cells = []
        for crossing in CROSSINGS:
            printed = results[(bench, crossing)]
            if isinstance(printed, str):
                cells.append("run failed")
                failure = f"{bench} at {crossing} did not run: {printed}"
                if failure not in misses:
                    misses.append(failure)
                continue
            value = worst(printed[name], pick)
            if judge(value, low, high):
                cells.append(f"{value:.4g}")
            else:
                cells.append(f"**{value:.4g} missed**")
                (misses if row else budget_misses).append(f"{about} is {value:.4g} at {crossing}, against {limit}")
        lines.append(f"| {BENCHES[bench]} | {bench} | {about} | {limit} | " + " | ".join(cells) + " |")
    return lines, misses, budget_misses


def record(lines, misses, budget_misses):
    crossings = ["| Crossing | MOS | Resistors, capacitors | Temperature | Supply |", "|---|---|---|---|---|"]
    for crossing, (mos, res, cap, temp, vdd) in CROSSINGS.items():
        crossings.append(f"| {crossing} | {mos} | {res}, {cap} | {temp} C | {vdd} V |")
    text = [
        "# Crossed corners",
        "",
        "The sign-off corners move the passives with the transistors and put the fast corners at the high supply.",
        "The specification's ranges also allow the crossings below, so `make crossings` runs each block's shortest",
        "bench once at each of them, outside CI, through `signoff sim` on signoff/records.toml, which holds the",
        "crossings as corners. The core is the extracted layout (capacitance only) and the other blocks are",
        "schematics, with no mismatch, at the crossing's supply.",
        "",
        *crossings,
        "",
        "## Results",
        "",
        "Each figure is the worst that its bench printed, and a bold value misses its limit. A limit that names",
        "a row is the specification's. A budget is the design's own target, so missing it fails no row. VREG is",
        "read at the loop bench's operating point with ideal loads. Only the nominal load stands for the",
        "ldo_regulation row, which the vco bench reads in steady oscillation.",
        "",
        *lines,
        "",
        "## Misses",
        "",
    ]
    text += [f"- {miss}." for miss in misses] if misses else ["Every row is met at every crossing."]
    if budget_misses:
        text += ["", "Budgets missed:", ""] + [f"- {miss}." for miss in budget_misses]
    RECORD.write_text("\n".join(text) + "\n")


def main():
    rows = locked_rows()
    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    print(f"crossings: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    lines, misses, budget_misses = table(results, rows)
    record(lines, misses, budget_misses)
    print(f"crossings: wrote {RECORD.relative_to(ROOT)}", flush=True)
    for miss in misses:
        print(f"  missed: {miss}", flush=True)
    for miss in budget_misses:
        print(f"  budget missed: {miss}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
