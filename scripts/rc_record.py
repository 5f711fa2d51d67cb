#!/usr/bin/env python3
"""Tuning ends with the core extracted rc and c, written to doc/rc_record.md"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from spicerun import NUMBER, ROOT

RUNS = ROOT / "build" / "rc_record"
RECORD = ROOT / "doc" / "rc_record.md"
CONFIGS = {"c": "signoff/sousplit.toml", "rc": "signoff/sousplit_rc.toml"}
ENDS = ((0, 0), (0, 1), (1, 0), (1, 1))
# the tuning ends of the tt corner, vtune_min and vtune_max
VTUNE = ("0.1", "1.0")
POINT = re.compile(r"^range (\d) tune (\d): (.*)$", re.MULTILINE)
PERIODS = re.compile(rf"^period80\s*=\s*{NUMBER}", re.MULTILINE)


def field(text, name):
    """A 'name = number' field of a point's line, or None."""
    match = re.search(rf"\b{name} = (\S+?),?(?:\s|$)", text)
    if not match or not re.fullmatch(NUMBER, match.group(1)):
        return None
    return float(match.group(1))


def read_points(log):
    """Frequency (GHz) and output swing (mV) at each tuning end, None where the run gave no figure.

    A point's frequency stands only when its own 80 periods were counted, because the deck still prints a
    line after the period measure fails.
    """
    points = {end: (None, None) for end in ENDS}
    start = 0
    for match in POINT.finditer(log):
        end = (int(match.group(1)), int(match.group(2)))
        counted = PERIODS.search(log, start, match.start()) is not None
        start = match.end()
        if end not in points:
            continue
        freq = field(match.group(3), "f_ghz_end")
        swing = field(match.group(3), "vout_pk_mv_end")
        if not counted or freq is None or freq <= 0:
            freq = None
        points[end] = (freq, swing)
    return points


def run(variant):
    """One tuning run at tt through signoff: its points and the largest VREG drift that it printed."""
    folder = RUNS / variant
    command = ["signoff", "sim", CONFIGS[variant], "tuning", "--corner", "tt", "--samples", "0", "--out", str(folder)]
    print(f"  {variant}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RUNS / f"{variant}.log").write_text(result.stdout + result.stderr)
    log = run_log(folder)
    points = read_points(log)
    counted = sum(freq is not None for freq, _ in points.values())
    print(f"  {variant}: signoff exited with {result.returncode}, {counted} of 4 frequencies", flush=True)
    return points, largest_drift(log)


def largest_drift(log):
    """The largest VREG drift over a read window that the tuning bench printed (mV), or None with none."""
    drifts = [field(match.group(3), "vreg_drift_mv") for match in POINT.finditer(log)]
    drifts = [drift for drift in drifts if drift is not None]
    return max(drifts) if drifts else None


def settling(drifts):
    """A sentence for each run whose VREG moved by more than the bench's 1 mV over a read window."""
    lines = []
    for variant, drift in drifts.items():
        if drift is not None and drift > 1:
            lines.append(f"In the {variant} run VREG still moved by up to {drift:.2f} mV over a read window, more than "
                         "the 1 mV that the tuning bench allows, so the bench voided that run's figures; they are "
                         "given here as they stood at 10 ns to 14 ns.")
    return lines


def run_log(folder):
    """The tuning bench's run log under a run folder, or nothing, in which every figure reads failed."""
    logs = sorted(folder.glob("spec/tuning/*/run.log"))
    return logs[0].read_text() if logs else ""


def layout_commit():
    """The last commit of the core's layout script, and whether the worktree changes it."""
    command = ["git", "log", "-1", "--format=%h", "--", "layout/sousplit_core.tcl"]
    commit = subprocess.run(command, cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "layout"], cwd=ROOT).returncode != 0
    return f"{commit} with uncommitted changes" if changed else commit


def shown(value, digits):
    if value is None:
        return "failed"
    if value != 0 and abs(value) < 0.1:
        return f"{value:.2g}"
    return f"{value:.{digits}f}"


def summary(results):
    """One sentence on the frequencies: where rc ran at all, and the largest difference."""
    both = [(end, results["c"][end][0], results["rc"][end][0]) for end in ENDS]
    compared = [(abs(rc - c) / c, end) for end, c, rc in both if c and rc]
    if all(rc is None for _, _, rc in both):
        return "With wire resistance the core did not oscillate at any tuning end in this run."
    if not compared:
        return "No tuning end gave a frequency in both runs."
    share, (range_pick, tune) = max(compared)
    return (f"Over the {len(compared)} ends that oscillated in both runs, the frequencies differ by at most "
            f"{100 * share:.2f}% (range {range_pick}, VTUNE {VTUNE[tune]} V).")


def difference(rc, c):
    """rc against c in %, or failed where either run gave no figure."""
    if rc is None or c is None or c == 0:
        return "failed"
    return f"{100 * (rc - c) / c:+.2f}"


def write_record(results, commit, drifts=None):
    lines = [
        "# Tuning with wire resistance in the core",
        "",
        "The whole circuit's configuration simulates the drawn core from its capacitance-only extraction (c),",
        "for its run time. This record compares it with the same core extracted with wire resistance (rc,",
        "signoff/sousplit_rc.toml), on the tuning bench (benches/tuning.sp) at tt with no mismatch. The",
        "frequency is counted over 80 periods of OUTP - OUTN from 10 ns, and the swing is the peak",
        "differential output between 10 ns and 14 ns. A difference is rc against c, as a share of c.",
        "A frequency reads failed where its run counted no 80 periods, and any figure where its run gave none.",
        f"The core's layout is that of commit {commit}. You can make the record again with",
        "`make rc-record`, which runs both variants side by side.",
        "",
        summary(results),
        "",
        *[line for sentence in settling(drifts or {}) for line in (sentence, "")],
        "| Range | VTUNE (V) | Frequency c (GHz) | Frequency rc (GHz) | Difference (%) | Swing c (mV) | Swing rc (mV) "
        "| Difference (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for end in ENDS:
        range_pick, tune = end
        c_freq, c_swing = results["c"][end]
        rc_freq, rc_swing = results["rc"][end]
        lines.append(
            f"| {range_pick} | {VTUNE[tune]} | {shown(c_freq, 3)} | {shown(rc_freq, 3)} | {difference(rc_freq, c_freq)} "
            f"| {shown(c_swing, 1)} | {shown(rc_swing, 1)} | {difference(rc_swing, c_swing)} |"
        )
    lines.append("")
    RECORD.write_text("\n".join(lines))


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    print("running the tuning bench at tt with the core extracted c and rc, side by side", flush=True)
    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(CONFIGS, pool.map(run, CONFIGS)))
    results = {variant: points for variant, (points, _) in runs.items()}
    drifts = {variant: drift for variant, (_, drift) in runs.items()}
    write_record(results, layout_commit(), drifts)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    failed = sum(value is None for points in results.values() for point in points.values() for value in point)
    if failed:
        sys.exit(f"error: {failed} figures failed")


if __name__ == "__main__":
    main()
