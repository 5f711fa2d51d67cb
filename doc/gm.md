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
| tt | 0 | 0.100 | 21.33 | 15.2 | 1.34 |
| tt | 0 | 0.325 | 21.50 | 15.1 | 1.35 |
| tt | 0 | 0.550 | 22.08 | 14.9 | 1.43 |
| tt | 0 | 0.775 | 22.32 | 14.9 | 1.48 |
| tt | 0 | 1.000 | 22.52 | 15.0 | 1.53 |
| tt | 1 | 0.100 | 21.83 | 15.3 | 1.46 |
| tt | 1 | 0.325 | 22.02 | 15.2 | 1.48 |
| tt | 1 | 0.550 | 22.66 | 15.1 | 1.59 |
| tt | 1 | 0.775 | 22.91 | 15.1 | 1.65 |
| tt | 1 | 1.000 | 23.12 | 15.2 | 1.72 |
| ss_cold | 0 | 0.100 | 21.30 | 12.9 | 1.13 |
| ss_cold | 0 | 0.325 | 21.56 | 12.8 | 1.14 |
| ss_cold | 0 | 0.550 | 22.01 | 12.7 | 1.20 |
| ss_cold | 0 | 0.775 | 22.25 | 12.7 | 1.24 |
| ss_cold | 0 | 1.000 | 22.46 | 12.8 | 1.28 |
| ss_cold | 1 | 0.100 | 21.90 | 13.0 | 1.26 |
| ss_cold | 1 | 0.325 | 22.19 | 12.9 | 1.27 |
| ss_cold | 1 | 0.550 | 22.70 | 12.8 | 1.36 |
| ss_cold | 1 | 0.775 | 22.94 | 12.8 | 1.42 |
| ss_cold | 1 | 1.000 | 23.17 | 12.9 | 1.48 |
| ss_hot | 0 | 0.100 | 21.52 | 11.9 | 1.05 |
| ss_hot | 0 | 0.325 | 21.72 | 11.8 | 1.06 |
| ss_hot | 0 | 0.550 | 22.24 | 11.7 | 1.12 |
| ss_hot | 0 | 0.775 | 22.47 | 11.7 | 1.15 |
| ss_hot | 0 | 1.000 | 22.66 | 11.8 | 1.19 |
| ss_hot | 1 | 0.100 | 22.13 | 12.0 | 1.18 |
| ss_hot | 1 | 0.325 | 22.35 | 11.9 | 1.19 |
| ss_hot | 1 | 0.550 | 22.94 | 11.8 | 1.28 |
| ss_hot | 1 | 0.775 | 23.17 | 11.8 | 1.33 |
| ss_hot | 1 | 1.000 | 23.38 | 11.9 | 1.38 |
| ff_cold | 0 | 0.100 | 21.10 | 18.6 | 1.63 |
| ff_cold | 0 | 0.325 | 21.23 | 18.5 | 1.64 |
| ff_cold | 0 | 0.550 | 21.88 | 18.2 | 1.75 |
| ff_cold | 0 | 0.775 | 22.12 | 18.3 | 1.81 |
| ff_cold | 0 | 1.000 | 22.34 | 18.4 | 1.88 |
| ff_cold | 1 | 0.100 | 21.50 | 18.8 | 1.74 |
| ff_cold | 1 | 0.325 | 21.65 | 18.7 | 1.75 |
| ff_cold | 1 | 0.550 | 22.35 | 18.5 | 1.89 |
| ff_cold | 1 | 0.775 | 22.60 | 18.5 | 1.97 |
| ff_cold | 1 | 1.000 | 22.83 | 18.6 | 2.05 |
| ff_hot | 0 | 0.100 | 21.33 | 16.8 | 1.48 |
| ff_hot | 0 | 0.325 | 21.46 | 16.7 | 1.49 |
| ff_hot | 0 | 0.550 | 22.03 | 16.5 | 1.57 |
| ff_hot | 0 | 0.775 | 22.36 | 16.5 | 1.64 |
| ff_hot | 0 | 1.000 | 22.56 | 16.6 | 1.70 |
| ff_hot | 1 | 0.100 | 21.75 | 16.9 | 1.59 |
| ff_hot | 1 | 0.325 | 21.89 | 16.9 | 1.61 |
| ff_hot | 1 | 0.550 | 22.50 | 16.7 | 1.71 |
| ff_hot | 1 | 0.775 | 22.85 | 16.7 | 1.80 |
| ff_hot | 1 | 1.000 | 23.06 | 16.8 | 1.87 |

## Least loop gain at each corner

The design aims at a least loop gain of 1.5 at ss_hot.

| Corner | Range | VTUNE (V) | Loop gain |
|---|---|---|---|
| tt | 0 | 0.100 | 1.34 |
| ss_cold | 0 | 0.100 | 1.13 |
| ss_hot | 0 | 0.100 | 1.05 |
| ff_cold | 0 | 0.100 | 1.63 |
| ff_hot | 0 | 0.100 | 1.48 |

## Negative conductance against frequency at that setting

| Corner | 5 GHz | 10 GHz | 15 GHz | 20 GHz | 22 GHz | 24 GHz | 26 GHz | 30 GHz | 35 GHz | 40 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (mS) | 10.8 | 11.8 | 12.9 | 14.6 | 15.4 | 16.2 | 16.7 | 12.7 | -64.8 | 55.7 |
| ss_cold (mS) | 9.4 | 10.3 | 11.2 | 12.5 | 13.1 | 13.6 | 13.7 | 9.4 | -60.5 | 48.9 |
| ss_hot (mS) | 8.7 | 9.4 | 10.3 | 11.5 | 12.0 | 12.5 | 12.7 | 9.4 | -48.6 | 33.5 |
| ff_cold (mS) | 13.1 | 14.3 | 15.8 | 18.0 | 19.1 | 20.2 | 20.8 | 15.1 | -84.7 | 63.5 |
| ff_hot (mS) | 11.7 | 12.8 | 14.2 | 16.1 | 17.1 | 18.0 | 18.6 | 14.2 | -73.5 | 60.1 |
