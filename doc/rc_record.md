# Tuning with wire resistance in the core

The whole circuit's configuration simulates the drawn core from its capacitance-only extraction (c),
for its run time. This record compares it with the same core extracted with wire resistance (rc,
signoff/sousplit_rc.toml), on the tuning bench (benches/tuning.sp) at tt with no mismatch. The
frequency is counted over 80 periods of OUTP - OUTN from 10 ns, and the swing is the peak
differential output between 10 ns and 14 ns. A difference is rc against c, as a share of c.
A frequency reads failed where its run counted no 80 periods, and any figure where its run gave none.
The core's layout is that of commit ced692e. You can make the record again with
`make rc-record`, which runs both variants side by side.

Over the 4 ends that oscillated in both runs, the frequencies differ by at most 0.90% (range 0, VTUNE 0.1 V).

| Range | VTUNE (V) | Frequency c (GHz) | Frequency rc (GHz) | Difference (%) | Swing c (mV) | Swing rc (mV) | Difference (%) |
|---|---|---|---|---|---|---|---|
| 0 | 0.1 | 23.215 | 23.005 | -0.90 | 636.9 | 448.3 | -29.62 |
| 0 | 1.0 | 24.472 | 24.418 | -0.22 | 699.0 | 581.8 | -16.77 |
| 1 | 0.1 | 23.947 | 23.785 | -0.68 | 739.9 | 587.3 | -20.62 |
| 1 | 1.0 | 25.243 | 25.295 | +0.21 | 642.6 | 556.3 | -13.44 |
