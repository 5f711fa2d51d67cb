#!/usr/bin/env python3
"""Run time of each bench from the sign-off logs"""

import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.MULTILINE)


def run_seconds(log):
    """ngspice's own run time, printed by 'rusage totalcputime' at the end of each deck; None if absent."""
    found = TIME.findall(log)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def collect(folder):
    """{bench: ([seconds of each timed run], [runs with no time])} from folder/spec/BENCH/POINT/run.log."""
    benches = {}
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        bench = log.parent.parent.name
        timed, untimed = benches.setdefault(bench, ([], []))
        seconds = run_seconds(log.read_text(errors="replace"))
        if seconds is None:
            untimed.append(log.parent.name)
        else:
            timed.append(seconds)
    return benches


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sousplit")
    benches = collect(folder)
    if not benches:
        sys.exit(f"error: no bench run logs under {folder}")
    print(f"{'bench':<12} {'runs':>5} {'CPU minutes':>12} {'longest run (s)':>16}")
    for bench, (timed, untimed) in sorted(benches.items()):
        longest = max(timed, default=0.0)
        print(f"{bench:<12} {len(timed):>5} {sum(timed) / 60:>12.1f} {longest:>16.0f}")
        if untimed:
            print(f"  {bench}: no ngspice run time in {len(untimed)} logs ({', '.join(untimed[:4])}): a command bench, or a deck that ended early")
    total = sum(sum(timed) for timed, _ in benches.values())
    print(f"{'total':<12} {'':>5} {total / 60:>12.1f}")
    print("Times are ngspice's run time per deck, one thread each, which ngspice prints as elapsed time.")


if __name__ == "__main__":
    main()
