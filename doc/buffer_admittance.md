# Buffer input capacitance

The LO buffer sits on the oscillator's drain taps, so its input capacitance is part of the tank.
The cascode, with its gates on VREG, keeps the input devices' drains still as the external supply moves,
so this capacitance should barely move with it.
Its change from 1.08 V to 1.32 V must stay within 0.2 fF per side,
which is about 3 MHz of pushing.

The table gives the capacitance per side seen at INP at 24 GHz under a differential drive at 0.9 V DC,
with the load coil and the mixer-gate load on both outputs, VREG at an ideal 0.9 V and an ideal 50 uA
into IB_BUF at every corner (the bias block gives 44 uA at ss and 59 uA at ff).
The figures come from the schematic with its estimated wire loads, made by `make buffer-admittance`.

| Corner | Cin at 1.08 V (fF) | Cin at 1.32 V (fF) | Change (fF) |
|---|---|---|---|
| tt | 53.10 | 53.07 | -0.035 |
| ss_cold | 55.29 | 55.26 | -0.030 |
| ss_hot | 52.92 | 52.89 | -0.030 |
| ff_cold | 53.18 | 53.15 | -0.031 |
| ff_hot | 50.93 | 50.91 | -0.013 |

The largest change is 0.035 fF, within the 0.2 fF limit.
