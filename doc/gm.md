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
| tt | 0 | 0.100 | 22.65 | 14.3 | 1.36 |
| tt | 0 | 0.325 | 22.82 | 14.2 | 1.36 |
| tt | 0 | 0.550 | 23.41 | 14.0 | 1.42 |
| tt | 0 | 0.775 | 23.68 | 14.0 | 1.46 |
| tt | 0 | 1.000 | 23.91 | 14.1 | 1.52 |
| tt | 1 | 0.100 | 23.24 | 14.5 | 1.51 |
| tt | 1 | 0.325 | 23.43 | 14.4 | 1.51 |
| tt | 1 | 0.550 | 24.09 | 14.2 | 1.61 |
| tt | 1 | 0.775 | 24.37 | 14.2 | 1.67 |
| tt | 1 | 1.000 | 24.62 | 14.3 | 1.74 |
| ss_cold | 0 | 0.100 | 22.59 | 12.2 | 1.14 |
| ss_cold | 0 | 0.325 | 22.85 | 12.0 | 1.13 |
| ss_cold | 0 | 0.550 | 23.30 | 11.9 | 1.18 |
| ss_cold | 0 | 0.775 | 23.57 | 12.0 | 1.22 |
| ss_cold | 0 | 1.000 | 23.81 | 12.0 | 1.27 |
| ss_cold | 1 | 0.100 | 23.29 | 12.3 | 1.30 |
| ss_cold | 1 | 0.325 | 23.58 | 12.2 | 1.29 |
| ss_cold | 1 | 0.550 | 24.09 | 12.1 | 1.37 |
| ss_cold | 1 | 0.775 | 24.38 | 12.1 | 1.43 |
| ss_cold | 1 | 1.000 | 24.64 | 12.2 | 1.50 |
| ss_hot | 0 | 0.100 | 22.82 | 11.2 | 1.05 |
| ss_hot | 0 | 0.325 | 23.01 | 11.1 | 1.05 |
| ss_hot | 0 | 0.550 | 23.54 | 11.0 | 1.09 |
| ss_hot | 0 | 0.775 | 23.80 | 11.0 | 1.13 |
| ss_hot | 0 | 1.000 | 24.02 | 11.1 | 1.17 |
| ss_hot | 1 | 0.100 | 23.53 | 11.4 | 1.21 |
| ss_hot | 1 | 0.325 | 23.75 | 11.3 | 1.22 |
| ss_hot | 1 | 0.550 | 24.34 | 11.1 | 1.29 |
| ss_hot | 1 | 0.775 | 24.62 | 11.2 | 1.34 |
| ss_hot | 1 | 1.000 | 24.86 | 11.2 | 1.40 |
| ff_cold | 0 | 0.100 | 22.45 | 17.6 | 1.67 |
| ff_cold | 0 | 0.325 | 22.58 | 17.5 | 1.67 |
| ff_cold | 0 | 0.550 | 23.23 | 17.2 | 1.74 |
| ff_cold | 0 | 0.775 | 23.51 | 17.2 | 1.81 |
| ff_cold | 0 | 1.000 | 23.77 | 17.4 | 1.88 |
| ff_cold | 1 | 0.100 | 22.93 | 17.8 | 1.81 |
| ff_cold | 1 | 0.325 | 23.07 | 17.7 | 1.81 |
| ff_cold | 1 | 0.550 | 23.78 | 17.4 | 1.92 |
| ff_cold | 1 | 0.775 | 24.07 | 17.5 | 2.00 |
| ff_cold | 1 | 1.000 | 24.34 | 17.6 | 2.09 |
| ff_hot | 0 | 0.100 | 22.69 | 15.8 | 1.51 |
| ff_hot | 0 | 0.325 | 22.82 | 15.8 | 1.51 |
| ff_hot | 0 | 0.550 | 23.40 | 15.5 | 1.56 |
| ff_hot | 0 | 0.775 | 23.75 | 15.5 | 1.64 |
| ff_hot | 0 | 1.000 | 23.99 | 15.6 | 1.69 |
| ff_hot | 1 | 0.100 | 23.18 | 16.0 | 1.65 |
| ff_hot | 1 | 0.325 | 23.33 | 16.0 | 1.65 |
| ff_hot | 1 | 0.550 | 23.95 | 15.7 | 1.73 |
| ff_hot | 1 | 0.775 | 24.33 | 15.7 | 1.83 |
| ff_hot | 1 | 1.000 | 24.58 | 15.8 | 1.90 |

## Least loop gain at each corner

The design aims at a least loop gain of 1.5 at ss_hot.

| Corner | Range | VTUNE (V) | Loop gain |
|---|---|---|---|
| tt | 0 | 0.100 | 1.36 |
| ss_cold | 0 | 0.325 | 1.13 |
| ss_hot | 0 | 0.325 | 1.05 |
| ff_cold | 0 | 0.100 | 1.67 |
| ff_hot | 0 | 0.100 | 1.51 |

## Negative conductance against frequency at that setting

| Corner | 5 GHz | 10 GHz | 15 GHz | 20 GHz | 22 GHz | 24 GHz | 26 GHz | 30 GHz | 35 GHz | 40 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (mS) | 10.2 | 10.9 | 11.9 | 13.3 | 14.1 | 14.9 | 15.7 | 16.5 | 0.0 | -125.1 |
| ss_cold (mS) | 8.9 | 9.5 | 10.2 | 11.3 | 11.8 | 12.4 | 12.9 | 13.3 | 3.6 | -102.7 |
| ss_hot (mS) | 8.1 | 8.7 | 9.4 | 10.4 | 10.9 | 11.4 | 11.9 | 12.4 | 4.2 | -99.1 |
| ff_cold (mS) | 12.3 | 13.3 | 14.5 | 16.4 | 17.4 | 18.4 | 19.6 | 20.8 | -4.5 | -105.2 |
| ff_hot (mS) | 11.0 | 11.9 | 13.0 | 14.7 | 15.5 | 16.5 | 17.5 | 18.6 | -1.1 | -117.3 |
