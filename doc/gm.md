# Start-up margin of the split core

The core, its tank coil and the LO buffer are run in .ac with an ideal 0.9 V regulator and an ideal
50 uA into the buffer's IB_BUF at every corner, once with
EN high and once with EN low. The differential admittance at the drain taps gives the tank's own
conductance (EN low) and the pair's negative conductance Gm (the difference). The loop gain is
Gm over the tank conductance at the resonance, where the susceptance with EN high crosses zero.
It is a small-signal figure at the non-oscillating operating point.
The figures come from the schematic, made by `make gm`.

## Loop gain over the tuning range

| Corner | Range | VTUNE (V) | f0 (GHz) | Gm (mS) | Loop gain |
|---|---|---|---|---|---|
| tt | 0 | 0.100 | 22.54 | 20.5 | 2.02 |
| tt | 0 | 0.325 | 22.64 | 20.5 | 2.04 |
| tt | 0 | 0.550 | 23.34 | 20.5 | 2.15 |
| tt | 0 | 0.775 | 23.93 | 20.5 | 2.23 |
| tt | 0 | 1.000 | 23.94 | 20.5 | 2.23 |
| tt | 1 | 0.100 | 23.21 | 20.5 | 2.30 |
| tt | 1 | 0.325 | 23.32 | 20.5 | 2.32 |
| tt | 1 | 0.550 | 24.07 | 20.5 | 2.48 |
| tt | 1 | 0.775 | 24.72 | 20.6 | 2.60 |
| tt | 1 | 1.000 | 24.73 | 20.6 | 2.60 |
| ss_cold | 0 | 0.100 | 22.57 | 17.6 | 1.70 |
| ss_cold | 0 | 0.325 | 22.70 | 17.6 | 1.71 |
| ss_cold | 0 | 0.550 | 23.88 | 17.6 | 1.86 |
| ss_cold | 0 | 0.775 | 23.97 | 17.6 | 1.87 |
| ss_cold | 0 | 1.000 | 23.98 | 17.6 | 1.87 |
| ss_cold | 1 | 0.100 | 23.33 | 17.6 | 2.00 |
| ss_cold | 1 | 0.325 | 23.48 | 17.6 | 2.03 |
| ss_cold | 1 | 0.550 | 24.77 | 17.7 | 2.25 |
| ss_cold | 1 | 0.775 | 24.87 | 17.7 | 2.27 |
| ss_cold | 1 | 1.000 | 24.88 | 17.7 | 2.27 |
| ss_hot | 0 | 0.100 | 22.94 | 16.2 | 1.59 |
| ss_hot | 0 | 0.325 | 23.07 | 16.3 | 1.61 |
| ss_hot | 0 | 0.550 | 23.85 | 16.3 | 1.70 |
| ss_hot | 0 | 0.775 | 24.39 | 16.3 | 1.75 |
| ss_hot | 0 | 1.000 | 24.40 | 16.3 | 1.75 |
| ss_hot | 1 | 0.100 | 23.73 | 16.3 | 1.90 |
| ss_hot | 1 | 0.325 | 23.87 | 16.3 | 1.92 |
| ss_hot | 1 | 0.550 | 24.74 | 16.3 | 2.07 |
| ss_hot | 1 | 0.775 | 25.34 | 16.3 | 2.16 |
| ss_hot | 1 | 1.000 | 25.35 | 16.3 | 2.16 |
| ff_cold | 0 | 0.100 | 22.13 | 25.4 | 2.50 |
| ff_cold | 0 | 0.325 | 22.20 | 25.5 | 2.51 |
| ff_cold | 0 | 0.550 | 22.72 | 25.5 | 2.63 |
| ff_cold | 0 | 0.775 | 23.44 | 25.5 | 2.76 |
| ff_cold | 0 | 1.000 | 23.45 | 25.5 | 2.76 |
| ff_cold | 1 | 0.100 | 22.67 | 25.5 | 2.75 |
| ff_cold | 1 | 0.325 | 22.75 | 25.5 | 2.77 |
| ff_cold | 1 | 0.550 | 23.31 | 25.5 | 2.91 |
| ff_cold | 1 | 0.775 | 24.08 | 25.6 | 3.08 |
| ff_cold | 1 | 1.000 | 24.09 | 25.6 | 3.09 |
| ff_hot | 0 | 0.100 | 22.48 | 23.0 | 2.30 |
| ff_hot | 0 | 0.325 | 22.55 | 23.0 | 2.32 |
| ff_hot | 0 | 0.550 | 22.86 | 23.1 | 2.38 |
| ff_hot | 0 | 0.775 | 23.81 | 23.1 | 2.54 |
| ff_hot | 0 | 1.000 | 23.84 | 23.1 | 2.54 |
| ff_hot | 1 | 0.100 | 23.05 | 23.1 | 2.56 |
| ff_hot | 1 | 0.325 | 23.13 | 23.1 | 2.58 |
| ff_hot | 1 | 0.550 | 23.46 | 23.1 | 2.65 |
| ff_hot | 1 | 0.775 | 24.48 | 23.2 | 2.87 |
| ff_hot | 1 | 1.000 | 24.52 | 23.2 | 2.87 |

## Least loop gain at each corner

| Corner | Range | VTUNE (V) | Loop gain |
|---|---|---|---|
| tt | 0 | 0.100 | 2.02 |
| ss_cold | 0 | 0.100 | 1.70 |
| ss_hot | 0 | 0.100 | 1.59 |
| ff_cold | 0 | 0.100 | 2.50 |
| ff_hot | 0 | 0.100 | 2.30 |

## Negative conductance against frequency at that setting

| Corner | 5 GHz | 10 GHz | 15 GHz | 20 GHz | 22 GHz | 24 GHz | 26 GHz | 30 GHz | 35 GHz | 40 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (mS) | 17.5 | 19.4 | 20.0 | 20.3 | 20.4 | 20.5 | 20.6 | 20.7 | 20.6 | 20.1 |
| ss_cold (mS) | 15.1 | 16.8 | 17.3 | 17.5 | 17.6 | 17.6 | 17.7 | 17.6 | 17.4 | 16.6 |
| ss_hot (mS) | 13.9 | 15.5 | 15.9 | 16.2 | 16.2 | 16.3 | 16.3 | 16.3 | 16.2 | 15.7 |
| ff_cold (mS) | 21.6 | 24.1 | 24.8 | 25.3 | 25.4 | 25.6 | 25.7 | 25.9 | 25.8 | 25.2 |
| ff_hot (mS) | 19.6 | 21.8 | 22.5 | 22.9 | 23.0 | 23.1 | 23.3 | 23.4 | 23.4 | 23.0 |
