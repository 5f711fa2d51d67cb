# Crossed corners

The sign-off corners move the passives with the transistors and put the fast corners at the high supply.
The specification's ranges also allow the crossings below, so `make crossings` runs each block's shortest
bench once at each of them, outside CI. The runs use the schematic netlists (leaf cells with estimated
wire loads) with no mismatch, at the crossing's supply.

| Crossing | MOS | Resistors, capacitors | Temperature | Supply |
|---|---|---|---|---|
| ss_cold_bcs | mos_ss | res_bcs, cap_bcs | -20 C | 1.08 V |
| ff_hot_low_bcs | mos_ff | res_bcs, cap_bcs | 85 C | 1.08 V |
| ff_hot_low_wcs | mos_ff | res_wcs, cap_wcs | 85 C | 1.08 V |

## Results

Each figure is the worst that its bench printed, and a bold value misses its limit. A limit that names
a row is the specification's. A budget is the design's own target, so missing it fails no row. VREG is
read at the loop bench's operating point with ideal loads. Only the nominal load stands for the
ldo_regulation row, which the vco bench reads in steady oscillation.

| Block | Bench | Figure | Limit | ss_cold_bcs | ff_hot_low_bcs | ff_hot_low_wcs |
|---|---|---|---|---|---|---|
| LDO | ldo_loop | LDO phase margin, least of its loads | at least 45 deg (ldo_stability) | 61.02 | 64.77 | 63.2 |
| LDO | ldo_loop | LDO crossover, nominal load | at least 20 MHz (budget) | 36.48 | 24.33 | 26.82 |
| LDO | ldo_loop | VREG, nominal load (operating point) | 0.882 to 0.918 V (ldo_regulation) | 0.8974 | 0.9074 | 0.9073 |
| LDO | ldo_loop | VREG, 10% load (operating point) | none | 0.9057 | 0.9215 | 0.9215 |
| LDO | ldo_loop | VREG, 150% load (operating point) | none | 0.8946 | 0.904 | 0.904 |
| bias | bias_loop | Bias follower loop phase margin | at least 45 deg (bias_stability) | 69.29 | 72.01 | 74.73 |
| bias | bias_loop | Bias follower loop crossover | none | 4.191 | 3.58 | 2.638 |
| bias | bias_loop | IB_OTA into the LDO | none | 41.75 | 45.79 | 38.97 |
| bias | bias_loop | IB_BUF into the buffer | none | 51.79 | 57.07 | 48.58 |
| bias | bias_loop | Bias block supply current | at most 200 uA (budget) | 108.6 | 121.6 | 101.8 |
| core and buffer | tuning | Lowest frequency of both ranges | at most 23.4 GHz (coverage_low) | 23.33 | 22.82 | 22.44 |
| core and buffer | tuning | Highest frequency of both ranges | at least 24.6 GHz (coverage_high) | 25.68 | 24.97 | 24.87 |
| core and buffer | tuning | Overlap of the ranges | at least 0 MHz (coverage_overlap) | 763.2 | 813.3 | 685.6 |
| core and buffer | tuning | Span of range 0 | at least 1.1 GHz (span_range0) | 1.451 | 1.397 | 1.437 |
| core and buffer | tuning | Span of range 1 | at least 1.1 GHz (span_range1) | 1.665 | 1.569 | 1.678 |
| core and buffer | tuning | Least output swing of the four tuning ends | at least 250 mV (buffer_swing) | 321.4 | 649.8 | 558.1 |
| core and buffer | startup | Start-up from EN, no mismatch | at most 5 ns (startup) | 2.347 | 1.386 | 1.455 |

## Misses

Every row is met at every crossing.
