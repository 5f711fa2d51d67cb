# Tuning with wire resistance in the core

The whole circuit's configuration simulates the drawn core from its capacitance-only extraction (c),
for its run time. This record compares it with the same core extracted with wire resistance (rc,
signoff/sousplit_rc.toml), on the tuning bench (benches/tuning.sp) at tt with no mismatch. The
frequency is counted over 80 periods of OUTP - OUTN from 10 ns, and the swing is the peak
differential output between 10 ns and 14 ns. A difference is rc against c, as a share of c.
A frequency reads failed where its run counted no 80 periods, and any figure where its run gave none.
The core's layout is that of commit 8fc977a. You can make the record again with
`make rc-record`, which runs both variants side by side.

Over the 4 ends that oscillated in both runs, the frequencies differ by at most 1.06% (range 0, VTUNE 0.1 V).

In the rc run VREG still moved by up to 2.27 mV over a read window, more than the 1 mV that the tuning bench allows, so the bench voided that run's figures; they are given here as they stood at 10 ns to 14 ns.

| Range | VTUNE (V) | Frequency c (GHz) | Frequency rc (GHz) | Difference (%) | Swing c (mV) | Swing rc (mV) | Difference (%) |
|---|---|---|---|---|---|---|---|
| 0 | 0.1 | 23.215 | 22.969 | -1.06 | 636.7 | 351.6 | -44.78 |
| 0 | 1.0 | 24.472 | 24.415 | -0.23 | 698.9 | 484.4 | -30.70 |
| 1 | 0.1 | 23.946 | 23.760 | -0.78 | 739.8 | 483.6 | -34.64 |
| 1 | 1.0 | 25.243 | 25.338 | +0.38 | 642.7 | 471.8 | -26.58 |
