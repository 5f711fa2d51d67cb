# Characteristics

Made by `make characteristics` (scripts/characteristics.py) from the values.csv of whole sign-off runs
of signoff/sousplit.toml and signoff/sousplit_core.toml (build/signoff/sousplit/spec/values.csv, build/signoff/sousplit_core/spec/values.csv).
Each row gives the least and greatest value over every corner and mismatch sample that the run
judged, and the typical value at tt (at the corner's own supply where a row reads several).
The core is its extracted layout; the other blocks are schematics; rows of the model bench are model figures.

| Row | Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Runs |
|---|---|---|---|---|---|---|---|
| lo_typ | LO output, peak differential, typical corner | at least 250 | 789.6 | 789.6 | 789.6 | mV | 1 |
| buffer_swing | Buffer output into 60 fF per side plus the modelled mixer switch gates, peak differential, least of the four tuning ends | at least 250 | 385.2 | 629 | 789.2 | mV | 5 |
| startup | Start-up to 90% of final amplitude after enable, 1.08 V, LDO settled, 1 mV differential initial condition | at most 5 | 1.311 | 1.88 | 3.506 | ns | 40 |
| ldo_regulation | Regulated core supply in steady oscillation at 1.08 V, within 2% of 0.9 V | 0.882 to 0.918 | 0.9014 | 0.9018 | 0.9043 | V | 5 |
| ldo_stability | LDO loop phase margin, at its lightest and heaviest load | at least 45 | 50.59 | 53.91 | 83.07 | deg | 20 |
| bias_stability | Phase margin of the bias block's source-follower loop around its reference PMOS | at least 45 | 71.69 | 73.66 | 74.97 | deg | 5 |
| coverage_low | Lowest frequency of the union of both ranges | at most 23.4 | 22.81 | 23.02 | 23.02 | GHz | 5 |
| coverage_high | Highest frequency of the union of both ranges | at least 24.6 | 24.87 | 25.29 | 25.5 | GHz | 5 |
| coverage_overlap | Overlap of the two ranges, so that their union has no hole | at least 0 | 349.7 | 511.8 | 657.4 | MHz | 5 |
| span_range0 | Tuning span of range 0 over vtune_min to vtune_max | at least 1.1 | 1.288 | 1.359 | 1.407 | GHz | 5 |
| span_range1 | Tuning span of range 1 over vtune_min to vtune_max | at least 1.1 | 1.351 | 1.43 | 1.592 | GHz | 5 |
| pushing | Frequency change as the external supply moves from 1.08 V to 1.32 V | at most 12 | 1.729 | 1.729 | 3.284 | MHz | 5 |
| power | Total power at 1.2 V | at most 12 | 11.91 | 11.91 | 11.91 | mW | 1 |
| phase_noise | Phase noise at 1 MHz offset, model estimate from block simulations at the same corner | at most -95 | -100 | -98.92 | -96.54 | dBc/Hz | 5 |
| phase_noise_stretch | Phase noise at 1 MHz offset, stretch goal, model estimate | at most -100 | -100 | -98.92 | -96.54 | dBc/Hz | 5 |
| model_agreement | Model oscillation frequency against the transistors, magnitude of the difference | at most 1 | 0.313 | 0.686 | 0.999 | % | 5 |
| core_startup | Start-up of the core alone on its tank coil, from enable to 90% of final amplitude, 1.08 V, regulator replaced by a settled 0.9 V bench supply, 1 mV differential initial condition, at the least loop gain setting | at most 5 | 1.374 | 1.983 | 3.561 | ns | 5 |
| ldo_psrr | Rejection from VDD to VREG at 1 MHz, whole circuit enabled at its operating point | at least 30 | 30.35 | 35.89 | 38.47 | dB | 5 |
| tap_balance | Extracted wiring capacitance at DP against DN, difference as a share of the smaller | at most 1 | 0.5037 | 0.5037 | 0.5037 | % | 5 |
| gate_end_balance | Extracted wiring capacitance at GP against GN, difference as a share of the smaller | at most 1 | 0.1059 | 0.1059 | 0.1059 | % | 5 |
