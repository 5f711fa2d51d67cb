# Tuning curve

The frequency is read from the whole circuit with the extracted core (bench kvco of
signoff/records.toml) at each VTUNE from 0.1 V to 1.0 V in 0.1 V steps, in both ranges, at every
corner and the corner's supply. Each point is its own transient. EN rises at the start, a kick at 400 ps puts the taps near their final swing, and the frequency
is taken from 20 periods of OUTP - OUTN between 3 ns and 4 ns, so VREG has not fully settled and
the figures can differ from the tuning bench by a few MHz.
Kvco is the slope between neighbouring points, and its steepest value must stay at or below 2.5 GHz/V.
The figures come from the extracted core, made by `make kvco`.

## Steepest Kvco

| Corner | Range | Steepest Kvco (GHz/V) | Between VTUNE (V) | Frequency span (GHz) | Result |
|---|---|---|---|---|---|
| tt | 0 | 2.28 | 0.3 to 0.4 | 1.36 | pass |
| tt | 1 | 2.38 | 0.2 to 0.3 | 1.45 | pass |
| ss_cold | 0 | 2.86 | 0.3 to 0.4 | 1.31 | fail |
| ss_cold | 1 | 3.05 | 0.2 to 0.3 | 1.54 | fail |
| ss_hot | 0 | 2.65 | 0.3 to 0.4 | 1.31 | fail |
| ss_hot | 1 | 2.81 | 0.3 to 0.4 | 1.51 | fail |
| ff_cold | 0 | 1.99 | 0.3 to 0.4 | 1.33 | pass |
| ff_cold | 1 | 2.11 | 0.2 to 0.3 | 1.41 | pass |
| ff_hot | 0 | 1.95 | 0.3 to 0.4 | 1.33 | pass |
| ff_hot | 1 | 2.07 | 0.3 to 0.4 | 1.41 | pass |

## Frequency (GHz) against VTUNE

| Corner | Range | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 23.055 | 23.248 | 23.466 | 23.695 | 23.911 | 24.105 | 24.258 | 24.356 | 24.395 | 24.411 |
| tt | 1 | 23.898 | 24.117 | 24.354 | 24.592 | 24.808 | 24.994 | 25.148 | 25.261 | 25.325 | 25.352 |
| ss_cold | 0 | 22.939 | 23.147 | 23.419 | 23.705 | 23.967 | 24.146 | 24.207 | 24.222 | 24.235 | 24.249 |
| ss_cold | 1 | 23.944 | 24.201 | 24.506 | 24.810 | 25.078 | 25.287 | 25.412 | 25.451 | 25.467 | 25.484 |
| ss_hot | 0 | 23.052 | 23.236 | 23.476 | 23.741 | 23.987 | 24.183 | 24.295 | 24.330 | 24.344 | 24.358 |
| ss_hot | 1 | 24.048 | 24.276 | 24.548 | 24.829 | 25.079 | 25.286 | 25.437 | 25.517 | 25.543 | 25.561 |
| ff_cold | 0 | 22.863 | 23.037 | 23.232 | 23.431 | 23.620 | 23.792 | 23.942 | 24.065 | 24.152 | 24.193 |
| ff_cold | 1 | 23.515 | 23.707 | 23.917 | 24.126 | 24.321 | 24.493 | 24.646 | 24.770 | 24.864 | 24.921 |
| ff_hot | 0 | 22.910 | 23.064 | 23.251 | 23.446 | 23.638 | 23.812 | 23.966 | 24.093 | 24.187 | 24.242 |
| ff_hot | 1 | 23.545 | 23.717 | 23.919 | 24.126 | 24.325 | 24.503 | 24.658 | 24.786 | 24.886 | 24.956 |

## Output swing (mV peak differential) against VTUNE

| Corner | Range | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 655 | 689 | 731 | 780 | 829 | 870 | 902 | 920 | 925 | 925 |
| tt | 1 | 845 | 861 | 875 | 880 | 882 | 880 | 878 | 876 | 874 | 871 |
| ss_cold | 0 | 413 | 437 | 473 | 522 | 571 | 604 | 615 | 615 | 616 | 616 |
| ss_cold | 1 | 581 | 594 | 605 | 610 | 612 | 610 | 610 | 609 | 606 | 604 |
| ss_hot | 0 | 435 | 461 | 496 | 543 | 590 | 626 | 644 | 648 | 649 | 649 |
| ss_hot | 1 | 631 | 639 | 639 | 635 | 628 | 621 | 618 | 616 | 613 | 611 |
| ff_cold | 0 | 802 | 834 | 873 | 916 | 964 | 1010 | 1051 | 1084 | 1104 | 1112 |
| ff_cold | 1 | 951 | 977 | 1004 | 1029 | 1051 | 1070 | 1085 | 1095 | 1100 | 1102 |
| ff_hot | 0 | 801 | 833 | 875 | 922 | 973 | 1023 | 1068 | 1105 | 1129 | 1142 |
| ff_hot | 1 | 974 | 1001 | 1030 | 1056 | 1076 | 1092 | 1103 | 1110 | 1114 | 1114 |
