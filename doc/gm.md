# Start-up margin of the split core

The core, its tank coil and the LO buffer are run in .ac with an ideal 0.9 V regulator, once with
EN high and once with EN low. The differential admittance at the drain taps gives the tank's own
conductance (EN low) and the pair's negative conductance Gm (the difference). The loop gain is
Gm over the tank conductance at the resonance, where the susceptance with EN high crosses zero.
It is a small-signal figure at the non-oscillating operating point.
The figures come from the schematic, made by `make gm`.

## Loop gain over the tuning range

| Corner | Range | VTUNE (V) | f0 (GHz) | Gm (mS) | Loop gain |
|---|---|---|---|---|---|
| tt | 0 | 0.100 | 22.26 | 20.5 | 2.07 |
| tt | 0 | 0.325 | 22.37 | 20.5 | 2.10 |
| tt | 0 | 0.550 | 23.10 | 20.5 | 2.23 |
| tt | 0 | 0.775 | 23.74 | 20.5 | 2.34 |
| tt | 0 | 1.000 | 23.76 | 20.5 | 2.34 |
| tt | 1 | 0.100 | 22.92 | 20.5 | 2.37 |
| tt | 1 | 0.325 | 23.03 | 20.5 | 2.40 |
| tt | 1 | 0.550 | 23.82 | 20.5 | 2.59 |
| tt | 1 | 0.775 | 24.52 | 20.6 | 2.75 |
| tt | 1 | 1.000 | 24.54 | 20.6 | 2.75 |
| ss_cold | 0 | 0.100 | 22.28 | 17.6 | 1.74 |
| ss_cold | 0 | 0.325 | 22.42 | 17.6 | 1.76 |
| ss_cold | 0 | 0.550 | 23.69 | 17.6 | 1.94 |
| ss_cold | 0 | 0.775 | 23.79 | 17.6 | 1.95 |
| ss_cold | 0 | 1.000 | 23.80 | 17.6 | 1.95 |
| ss_cold | 1 | 0.100 | 23.02 | 17.6 | 2.06 |
| ss_cold | 1 | 0.325 | 23.18 | 17.6 | 2.09 |
| ss_cold | 1 | 0.550 | 24.57 | 17.7 | 2.37 |
| ss_cold | 1 | 0.775 | 24.67 | 17.7 | 2.39 |
| ss_cold | 1 | 1.000 | 24.68 | 17.7 | 2.39 |
| ss_hot | 0 | 0.100 | 22.64 | 16.2 | 1.63 |
| ss_hot | 0 | 0.325 | 22.77 | 16.3 | 1.65 |
| ss_hot | 0 | 0.550 | 23.60 | 16.3 | 1.76 |
| ss_hot | 0 | 0.775 | 24.19 | 16.3 | 1.83 |
| ss_hot | 0 | 1.000 | 24.20 | 16.3 | 1.83 |
| ss_hot | 1 | 0.100 | 23.41 | 16.3 | 1.96 |
| ss_hot | 1 | 0.325 | 23.56 | 16.3 | 1.99 |
| ss_hot | 1 | 0.550 | 24.47 | 16.3 | 2.17 |
| ss_hot | 1 | 0.775 | 25.11 | 16.3 | 2.29 |
| ss_hot | 1 | 1.000 | 25.13 | 16.3 | 2.29 |
| ff_cold | 0 | 0.100 | 21.87 | 25.4 | 2.57 |
| ff_cold | 0 | 0.325 | 21.95 | 25.4 | 2.59 |
| ff_cold | 0 | 0.550 | 22.49 | 25.5 | 2.72 |
| ff_cold | 0 | 0.775 | 23.27 | 25.5 | 2.89 |
| ff_cold | 0 | 1.000 | 23.28 | 25.5 | 2.89 |
| ff_cold | 1 | 0.100 | 22.41 | 25.5 | 2.84 |
| ff_cold | 1 | 0.325 | 22.49 | 25.5 | 2.86 |
| ff_cold | 1 | 0.550 | 23.07 | 25.5 | 3.03 |
| ff_cold | 1 | 0.775 | 23.90 | 25.6 | 3.25 |
| ff_cold | 1 | 1.000 | 23.91 | 25.6 | 3.25 |
| ff_hot | 0 | 0.100 | 22.21 | 23.0 | 2.37 |
| ff_hot | 0 | 0.325 | 22.29 | 23.0 | 2.39 |
| ff_hot | 0 | 0.550 | 22.61 | 23.1 | 2.46 |
| ff_hot | 0 | 0.775 | 23.63 | 23.1 | 2.66 |
| ff_hot | 0 | 1.000 | 23.66 | 23.1 | 2.67 |
| ff_hot | 1 | 0.100 | 22.77 | 23.1 | 2.65 |
| ff_hot | 1 | 0.325 | 22.85 | 23.1 | 2.67 |
| ff_hot | 1 | 0.550 | 23.19 | 23.1 | 2.76 |
| ff_hot | 1 | 0.775 | 24.29 | 23.2 | 3.03 |
| ff_hot | 1 | 1.000 | 24.33 | 23.2 | 3.04 |

## Least loop gain at each corner

| Corner | Range | VTUNE (V) | Loop gain |
|---|---|---|---|
| tt | 0 | 0.100 | 2.07 |
| ss_cold | 0 | 0.100 | 1.74 |
| ss_hot | 0 | 0.100 | 1.63 |
| ff_cold | 0 | 0.100 | 2.57 |
| ff_hot | 0 | 0.100 | 2.37 |

## Negative conductance against frequency at that setting

| Corner | 5 GHz | 10 GHz | 15 GHz | 20 GHz | 22 GHz | 24 GHz | 26 GHz | 30 GHz | 35 GHz | 40 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (mS) | 17.5 | 19.4 | 20.0 | 20.3 | 20.4 | 20.5 | 20.6 | 20.7 | 20.6 | 20.0 |
| ss_cold (mS) | 15.2 | 16.9 | 17.3 | 17.5 | 17.6 | 17.6 | 17.7 | 17.6 | 17.4 | 16.6 |
| ss_hot (mS) | 13.9 | 15.5 | 15.9 | 16.2 | 16.2 | 16.3 | 16.3 | 16.3 | 16.2 | 15.7 |
| ff_cold (mS) | 21.6 | 24.1 | 24.8 | 25.3 | 25.5 | 25.6 | 25.7 | 25.9 | 25.8 | 25.2 |
| ff_hot (mS) | 19.6 | 21.8 | 22.5 | 22.9 | 23.0 | 23.2 | 23.3 | 23.4 | 23.5 | 23.0 |
