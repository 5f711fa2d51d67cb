# Start-up margin of the split core

The core, its tank coil and the LO buffer are run in .ac with an ideal 0.9 V regulator and an ideal
45 uA into the buffer's IB_BUF at every corner, once with
EN high and once with EN low. The pair, the varactors, the bank switch and the buffer's input devices
use the PDK's RF model (rfmode = 1) as single-finger instances.
The differential admittance at the drain taps gives the tank's own
conductance (EN low) and the pair's negative conductance Gm (the difference). The loop gain is
Gm over the tank conductance at the resonance, where the susceptance with EN high crosses zero.
It is a small-signal figure at the non-oscillating operating point.
The core is the drawn one, extracted by its own configuration (signoff/sousplit_core.toml) with
wire resistance, and the other blocks are schematics. The figures are made by `make gm`.

## Loop gain over the tuning range

| Corner | Range | VTUNE (V) | f0 (GHz) | Gm (mS) | Loop gain |
|---|---|---|---|---|---|
| tt | 0 | 0.100 | 22.60 | 14.2 | 1.34 |
| tt | 0 | 0.325 | 22.77 | 14.1 | 1.34 |
| tt | 0 | 0.550 | 23.35 | 13.9 | 1.40 |
| tt | 0 | 0.775 | 23.62 | 13.9 | 1.45 |
| tt | 0 | 1.000 | 23.85 | 14.0 | 1.50 |
| tt | 1 | 0.100 | 23.19 | 14.4 | 1.49 |
| tt | 1 | 0.325 | 23.38 | 14.3 | 1.50 |
| tt | 1 | 0.550 | 24.02 | 14.0 | 1.59 |
| tt | 1 | 0.775 | 24.31 | 14.1 | 1.65 |
| tt | 1 | 1.000 | 24.56 | 14.2 | 1.72 |
| ss_cold | 0 | 0.100 | 22.54 | 12.1 | 1.13 |
| ss_cold | 0 | 0.325 | 22.79 | 11.9 | 1.12 |
| ss_cold | 0 | 0.550 | 23.24 | 11.8 | 1.17 |
| ss_cold | 0 | 0.775 | 23.50 | 11.8 | 1.21 |
| ss_cold | 0 | 1.000 | 23.75 | 11.9 | 1.25 |
| ss_cold | 1 | 0.100 | 23.23 | 12.2 | 1.28 |
| ss_cold | 1 | 0.325 | 23.52 | 12.1 | 1.28 |
| ss_cold | 1 | 0.550 | 24.02 | 11.9 | 1.36 |
| ss_cold | 1 | 0.775 | 24.31 | 12.0 | 1.41 |
| ss_cold | 1 | 1.000 | 24.57 | 12.1 | 1.48 |
| ss_hot | 0 | 0.100 | 22.76 | 11.1 | 1.04 |
| ss_hot | 0 | 0.325 | 22.95 | 11.0 | 1.04 |
| ss_hot | 0 | 0.550 | 23.47 | 10.9 | 1.08 |
| ss_hot | 0 | 0.775 | 23.73 | 10.9 | 1.12 |
| ss_hot | 0 | 1.000 | 23.95 | 11.0 | 1.15 |
| ss_hot | 1 | 0.100 | 23.47 | 11.3 | 1.20 |
| ss_hot | 1 | 0.325 | 23.69 | 11.2 | 1.21 |
| ss_hot | 1 | 0.550 | 24.27 | 11.0 | 1.28 |
| ss_hot | 1 | 0.775 | 24.55 | 11.1 | 1.33 |
| ss_hot | 1 | 1.000 | 24.79 | 11.1 | 1.38 |
| ff_cold | 0 | 0.100 | 22.40 | 17.4 | 1.64 |
| ff_cold | 0 | 0.325 | 22.53 | 17.3 | 1.64 |
| ff_cold | 0 | 0.550 | 23.18 | 17.0 | 1.72 |
| ff_cold | 0 | 0.775 | 23.45 | 17.0 | 1.78 |
| ff_cold | 0 | 1.000 | 23.71 | 17.2 | 1.86 |
| ff_cold | 1 | 0.100 | 22.88 | 17.6 | 1.78 |
| ff_cold | 1 | 0.325 | 23.02 | 17.5 | 1.79 |
| ff_cold | 1 | 0.550 | 23.73 | 17.2 | 1.89 |
| ff_cold | 1 | 0.775 | 24.02 | 17.3 | 1.97 |
| ff_cold | 1 | 1.000 | 24.29 | 17.4 | 2.06 |
| ff_hot | 0 | 0.100 | 22.64 | 15.7 | 1.49 |
| ff_hot | 0 | 0.325 | 22.77 | 15.6 | 1.49 |
| ff_hot | 0 | 0.550 | 23.34 | 15.4 | 1.54 |
| ff_hot | 0 | 0.775 | 23.69 | 15.3 | 1.61 |
| ff_hot | 0 | 1.000 | 23.93 | 15.4 | 1.67 |
| ff_hot | 1 | 0.100 | 23.13 | 15.9 | 1.63 |
| ff_hot | 1 | 0.325 | 23.27 | 15.8 | 1.64 |
| ff_hot | 1 | 0.550 | 23.89 | 15.6 | 1.71 |
| ff_hot | 1 | 0.775 | 24.27 | 15.6 | 1.80 |
| ff_hot | 1 | 1.000 | 24.52 | 15.7 | 1.88 |

## Least loop gain at each corner

The design aims at a least loop gain of 1.5 at ss_hot.

| Corner | Range | VTUNE (V) | Loop gain |
|---|---|---|---|
| tt | 0 | 0.100 | 1.34 |
| ss_cold | 0 | 0.325 | 1.12 |
| ss_hot | 0 | 0.325 | 1.04 |
| ff_cold | 0 | 0.100 | 1.64 |
| ff_hot | 0 | 0.100 | 1.49 |

## Negative conductance against frequency at that setting

| Corner | 5 GHz | 10 GHz | 15 GHz | 20 GHz | 22 GHz | 24 GHz | 26 GHz | 30 GHz | 35 GHz | 40 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (mS) | 10.1 | 10.9 | 11.8 | 13.2 | 13.9 | 14.7 | 15.5 | 16.4 | 0.8 | -125.8 |
| ss_cold (mS) | 8.8 | 9.5 | 10.2 | 11.2 | 11.7 | 12.3 | 12.8 | 13.1 | 3.9 | -98.1 |
| ss_hot (mS) | 8.1 | 8.7 | 9.4 | 10.3 | 10.8 | 11.3 | 11.8 | 12.3 | 4.5 | -94.2 |
| ff_cold (mS) | 12.2 | 13.2 | 14.4 | 16.2 | 17.2 | 18.3 | 19.4 | 20.6 | -3.2 | -110.5 |
| ff_hot (mS) | 11.0 | 11.8 | 12.9 | 14.5 | 15.4 | 16.3 | 17.3 | 18.4 | -0.1 | -120.4 |
