# Tuning with wire resistance in the core

The whole circuit's configuration simulates the drawn core from its capacitance-only extraction (c),
for its run time. This record compares it with the same core extracted with wire resistance (rc,
signoff/sousplit_rc.toml), on the tuning bench (benches/tuning.sp) at tt with no mismatch. The
frequency is counted over 80 periods of OUTP - OUTN from 10 ns, and the swing is the peak
differential output between 10 ns and 14 ns. A difference is rc against c, as a share of c.
A frequency reads failed where its run counted no 80 periods, and any figure where its run gave none.
The core's layout is that of commit bad3e3c. You can make the record again with
`make rc-record`, which runs both variants side by side.

With wire resistance the core did not oscillate at any tuning end in this run.

| Range | VTUNE (V) | Frequency c (GHz) | Frequency rc (GHz) | Difference (%) | Swing c (mV) | Swing rc (mV) | Difference (%) |
|---|---|---|---|---|---|---|---|
| 0 | 0.1 | 23.017 | failed | failed | 629.0 | 4.2e-06 | -100.00 |
| 0 | 1.0 | 24.377 | failed | failed | 888.1 | 4.2e-06 | -100.00 |
| 1 | 0.1 | 23.865 | failed | failed | 838.3 | 4.2e-06 | -100.00 |
| 1 | 1.0 | 25.295 | failed | failed | 856.0 | 4.2e-06 | -100.00 |
