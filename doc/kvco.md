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
| tt | 0 | 2.04 | 0.5 to 0.6 | 1.35 | pass |
| tt | 1 | 2.04 | 0.5 to 0.6 | 1.42 | pass |
| ss_cold | 0 | 2.20 | 0.4 to 0.5 | 1.41 | pass |
| ss_cold | 1 | 2.21 | 0.4 to 0.5 | 1.59 | pass |
| ss_hot | 0 | 2.20 | 0.4 to 0.5 | 1.37 | pass |
| ss_hot | 1 | 2.25 | 0.5 to 0.6 | 1.54 | pass |
| ff_cold | 0 | 1.88 | 0.6 to 0.7 | 1.28 | pass |
| ff_cold | 1 | 1.88 | 0.6 to 0.7 | 1.34 | pass |
| ff_hot | 0 | 1.88 | 0.6 to 0.7 | 1.29 | pass |
| ff_hot | 1 | 1.90 | 0.6 to 0.7 | 1.35 | pass |

## Frequency (GHz) against VTUNE

| Corner | Range | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 23.019 | 23.122 | 23.256 | 23.421 | 23.608 | 23.811 | 24.008 | 24.176 | 24.293 | 24.372 |
| tt | 1 | 23.863 | 23.980 | 24.119 | 24.284 | 24.471 | 24.675 | 24.878 | 25.061 | 25.198 | 25.283 |
| ss_cold | 0 | 22.814 | 22.930 | 23.114 | 23.333 | 23.553 | 23.740 | 23.871 | 24.005 | 24.126 | 24.220 |
| ss_cold | 1 | 23.851 | 24.006 | 24.202 | 24.413 | 24.634 | 24.855 | 25.048 | 25.204 | 25.340 | 25.440 |
| ss_hot | 0 | 22.936 | 23.027 | 23.182 | 23.384 | 23.605 | 23.814 | 23.983 | 24.115 | 24.225 | 24.307 |
| ss_hot | 1 | 23.958 | 24.086 | 24.259 | 24.462 | 24.682 | 24.907 | 25.116 | 25.288 | 25.411 | 25.498 |
| ff_cold | 0 | 22.868 | 22.958 | 23.069 | 23.206 | 23.368 | 23.551 | 23.738 | 23.913 | 24.058 | 24.150 |
| ff_cold | 1 | 23.513 | 23.609 | 23.725 | 23.866 | 24.032 | 24.218 | 24.407 | 24.590 | 24.746 | 24.857 |
| ff_hot | 0 | 22.903 | 22.988 | 23.099 | 23.239 | 23.401 | 23.578 | 23.766 | 23.942 | 24.089 | 24.190 |
| ff_hot | 1 | 23.536 | 23.630 | 23.750 | 23.895 | 24.064 | 24.248 | 24.439 | 24.620 | 24.774 | 24.890 |

## Output swing (mV peak differential) against VTUNE

| Corner | Range | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 638 | 657 | 686 | 725 | 770 | 814 | 854 | 881 | 894 | 901 |
| tt | 1 | 851 | 865 | 883 | 899 | 908 | 908 | 899 | 888 | 878 | 869 |
| ss_cold | 0 | 391 | 403 | 429 | 470 | 512 | 546 | 563 | 578 | 591 | 602 |
| ss_cold | 1 | 584 | 598 | 619 | 637 | 644 | 642 | 633 | 621 | 611 | 605 |
| ss_hot | 0 | 407 | 418 | 441 | 478 | 524 | 565 | 593 | 608 | 619 | 627 |
| ss_hot | 1 | 629 | 639 | 652 | 664 | 665 | 655 | 642 | 628 | 618 | 611 |
| ff_cold | 0 | 793 | 810 | 836 | 869 | 910 | 955 | 1000 | 1040 | 1069 | 1084 |
| ff_cold | 1 | 956 | 973 | 995 | 1021 | 1048 | 1071 | 1087 | 1094 | 1096 | 1094 |
| ff_hot | 0 | 780 | 797 | 823 | 859 | 904 | 955 | 1006 | 1051 | 1083 | 1102 |
| ff_hot | 1 | 968 | 984 | 1007 | 1036 | 1064 | 1088 | 1102 | 1107 | 1106 | 1101 |
