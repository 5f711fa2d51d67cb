# Crossed corners

The sign-off corners move the passives with the transistors and put the fast corners at the high supply.
The specification's ranges also allow the crossings below, so `make crossings` runs each block's shortest
bench once at each of them, outside CI, through `signoff sim` on signoff/records.toml, which holds the
crossings as corners. The core is the extracted layout (capacitance only) and the other blocks are
schematics, with no mismatch, at the crossing's supply.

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
| LDO | ldo_loop | LDO phase margin, least of its loads | at least 45 deg (ldo_stability) | 55.91 | 53.8 | 59.24 |
| LDO | ldo_loop | LDO crossover, nominal load | at least 20 MHz (budget) | **19.05 missed** | **13.17 missed** | **15.11 missed** |
| LDO | ldo_loop | VREG, nominal load (operating point) | 0.882 to 0.918 V (ldo_regulation) | 0.9035 | 0.9074 | 0.9074 |
| LDO | ldo_loop | VREG, 10% load (operating point) | none | 0.9058 | 0.9136 | 0.9136 |
| LDO | ldo_loop | VREG, 150% load (operating point) | none | 0.9029 | 0.9065 | 0.9065 |
| bias | bias_loop | Bias follower loop phase margin | at least 45 deg (bias_stability) | 69.29 | 72 | 74.73 |
| bias | bias_loop | Bias follower loop crossover | none | 4.191 | 3.58 | 2.638 |
| bias | bias_loop | IB_OTA into the LDO | none | 41.86 | 45.9 | 39.07 |
| bias | bias_loop | IB_BUF into the buffer | none | 46.78 | 51.47 | 43.81 |
| bias | bias_loop | Bias block supply current | at most 200 uA (budget) | 103.7 | 116.2 | 97.17 |
| core and buffer | tuning | Lowest frequency of both ranges | at most 23.4 GHz (coverage_low) | **23.49 missed** | 23.1 | 22.64 |
| core and buffer | tuning | Highest frequency of both ranges | at least 24.6 GHz (coverage_high) | 25.7 | 24.88 | **24.59 missed** |
| core and buffer | tuning | Overlap of the ranges | at least 0 MHz (coverage_overlap) | 677.1 | 661.4 | 434.2 |
| core and buffer | tuning | Span of range 0 | at least 1.1 GHz (span_range0) | 1.392 | 1.197 | 1.162 |
| core and buffer | tuning | Span of range 1 | at least 1.1 GHz (span_range1) | 1.49 | 1.24 | 1.218 |
| core and buffer | tuning | Least output swing of the four tuning ends | at least 250 mV (buffer_swing) | 410.5 | 769.9 | 731.7 |
| core and buffer | startup | Start-up from EN, no mismatch | at most 5 ns (startup) | 3.181 | 1.691 | 1.769 |

## Misses

- Lowest frequency of both ranges is 23.49 at ss_cold_bcs, against at most 23.4 GHz (coverage_low).
- Highest frequency of both ranges is 24.59 at ff_hot_low_wcs, against at least 24.6 GHz (coverage_high).

Budgets missed:

- LDO crossover, nominal load is 19.05 at ss_cold_bcs, against at least 20 MHz (budget).
- LDO crossover, nominal load is 13.17 at ff_hot_low_bcs, against at least 20 MHz (budget).
- LDO crossover, nominal load is 15.11 at ff_hot_low_wcs, against at least 20 MHz (budget).
