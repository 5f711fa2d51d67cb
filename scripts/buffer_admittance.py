#!/usr/bin/env python3
"""Buffer input capacitance against supply"""

import sys

from spicerun import CORNERS, ROOT, RunError, simulate

DECK = ROOT / "benches" / "buffer_admittance.sp"
NETLIST = ROOT / "build" / "sousplit_buffer.spice"
RUNS = ROOT / "build" / "buffer_admittance"
RECORD = ROOT / "doc" / "buffer_admittance.md"

VDD_MIN = 1.08
VDD_MAX = 1.32
LIMIT_FF = 0.2


def write_record(rows, failures):
    lines = [
        "# Buffer input capacitance",
        "",
        "The LO buffer sits on the oscillator's drain taps, so its input capacitance is part of the tank.",
        "The cascode, with its gates on VREG, keeps the input devices' drains still as the external supply moves,",
        "so this capacitance should barely move with it.",
        f"Its change from {VDD_MIN} V to {VDD_MAX} V must stay within {LIMIT_FF} fF per side,",
        "which is about 3 MHz of pushing.",
        "",
        "The table gives the capacitance per side seen at INP at 24 GHz under a differential drive at 0.9 V DC,",
        "with the load coil and the mixer-gate load on both outputs, VREG at an ideal 0.9 V and an ideal 45 uA",
        "into IB_BUF at every corner (the bias block gives 44 uA at ss and 59 uA at ff).",
        "The figures come from the schematic with its estimated wire loads, made by `make buffer-admittance`.",
        "",
        f"| Corner | Cin at {VDD_MIN} V (fF) | Cin at {VDD_MAX} V (fF) | Change (fF) |",
        "|---|---|---|---|",
    ]
    for corner, low, high in rows:
        lines.append(f"| {corner} | {low:.2f} | {high:.2f} | {high - low:+.3f} |")
    lines.append("")
    if failures:
        lines += ["These runs failed and have no figure:", ""] + [f"- {failure}" for failure in failures] + [""]
    if rows:
        worst = max(abs(high - low) for _, low, high in rows)
        verdict = "within" if worst <= LIMIT_FF else "over"
        lines += [f"The largest change is {worst:.3f} fF, {verdict} the {LIMIT_FF} fF limit.", ""]
    RECORD.write_text("\n".join(lines))


def main():
    if not NETLIST.exists():
        sys.exit(f"error: {NETLIST} is missing, run make build/sousplit_buffer.spice first")
    rows, failures = [], []
    for corner in CORNERS:
        try:
            low, high = (simulate(DECK, corner, RUNS / f"{corner}_{vdd:.2f}", ["cin_ff"], {"vdd": vdd})["cin_ff"]
                         for vdd in (VDD_MIN, VDD_MAX))
        except RunError as error:
            print(f"  {corner}: failed, {error}", flush=True)
            failures.append(f"{corner}: {error}")
            continue
        print(f"  {corner}: {low:.3f} fF, {high:.3f} fF, change {high - low:+.3f} fF", flush=True)
        rows.append((corner, low, high))

    write_record(rows, failures)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    worst = max((abs(high - low) for _, low, high in rows), default=None)
    if failures:
        sys.exit(f"error: {len(failures)} corner runs failed")
    if worst > LIMIT_FF:
        sys.exit(f"error: input capacitance moves by {worst:.3f} fF, limit {LIMIT_FF} fF")


if __name__ == "__main__":
    main()
