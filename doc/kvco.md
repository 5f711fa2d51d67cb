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
| tt | 0 | 1.91 | 0.6 to 0.7 | 1.26 | pass |
| tt | 1 | 1.98 | 0.6 to 0.7 | 1.30 | pass |
| ss_cold | 0 | 1.90 | 0.4 to 0.5 | 1.33 | pass |
| ss_cold | 1 | 2.07 | 0.5 to 0.6 | 1.46 | pass |
| ss_hot | 0 | 1.97 | 0.4 to 0.5 | 1.29 | pass |
| ss_hot | 1 | 2.11 | 0.5 to 0.6 | 1.41 | pass |
| ff_cold | 0 | 1.77 | 0.6 to 0.7 | 1.19 | pass |
| ff_cold | 1 | 1.84 | 0.6 to 0.7 | 1.23 | pass |
| ff_hot | 0 | 1.78 | 0.6 to 0.7 | 1.20 | pass |
| ff_hot | 1 | 1.82 | 0.6 to 0.7 | 1.25 | pass |

## Frequency (GHz) against VTUNE

| Corner | Range | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 23.215 | 23.304 | 23.417 | 23.558 | 23.725 | 23.912 | 24.104 | 24.267 | 24.388 | 24.473 |
| tt | 1 | 23.948 | 24.038 | 24.150 | 24.292 | 24.461 | 24.654 | 24.853 | 25.027 | 25.159 | 25.245 |
| ss_cold | 0 | 22.965 | 23.065 | 23.227 | 23.410 | 23.599 | 23.768 | 23.899 | 24.051 | 24.190 | 24.294 |
| ss_cold | 1 | 23.934 | 24.065 | 24.224 | 24.395 | 24.591 | 24.799 | 24.984 | 25.145 | 25.289 | 25.393 |
| ss_hot | 0 | 23.061 | 23.135 | 23.272 | 23.451 | 23.648 | 23.840 | 24.000 | 24.140 | 24.264 | 24.356 |
| ss_hot | 1 | 24.013 | 24.117 | 24.260 | 24.432 | 24.629 | 24.840 | 25.042 | 25.206 | 25.332 | 25.424 |
| ff_cold | 0 | 23.076 | 23.149 | 23.241 | 23.361 | 23.507 | 23.676 | 23.854 | 24.027 | 24.167 | 24.265 |
| ff_cold | 1 | 23.611 | 23.687 | 23.781 | 23.906 | 24.056 | 24.229 | 24.413 | 24.586 | 24.736 | 24.845 |
| ff_hot | 0 | 23.107 | 23.177 | 23.273 | 23.396 | 23.543 | 23.709 | 23.888 | 24.059 | 24.204 | 24.307 |
| ff_hot | 1 | 23.642 | 23.717 | 23.817 | 23.945 | 24.095 | 24.267 | 24.449 | 24.622 | 24.772 | 24.888 |

## Output swing (mV peak differential) against VTUNE

| Corner | Range | 0.1 V | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 633 | 646 | 662 | 679 | 692 | 703 | 707 | 705 | 700 | 696 |
| tt | 1 | 738 | 735 | 731 | 723 | 710 | 693 | 676 | 662 | 651 | 641 |
| ss_cold | 0 | 376 | 387 | 407 | 430 | 449 | 461 | 463 | 463 | 464 | 465 |
| ss_cold | 1 | 503 | 504 | 505 | 501 | 493 | 481 | 468 | 455 | 446 | 441 |
| ss_hot | 0 | 373 | 381 | 397 | 419 | 438 | 450 | 454 | 453 | 452 | 451 |
| ss_hot | 1 | 508 | 507 | 503 | 495 | 482 | 467 | 452 | 440 | 430 | 426 |
| ff_cold | 0 | 804 | 814 | 828 | 844 | 862 | 879 | 894 | 905 | 909 | 907 |
| ff_cold | 1 | 890 | 891 | 894 | 895 | 894 | 888 | 881 | 873 | 865 | 855 |
| ff_hot | 0 | 780 | 790 | 804 | 820 | 838 | 855 | 867 | 873 | 875 | 872 |
| ff_hot | 1 | 879 | 877 | 878 | 875 | 869 | 858 | 845 | 831 | 819 | 808 |
