# Characteristics

Made by `make characteristics` (scripts/characteristics.py) from the values.csv of whole sign-off runs
of signoff/sousplit.toml and signoff/sousplit_core.toml (build/signoff/sousplit/spec/values.csv, build/signoff/sousplit_core/spec/values.csv).
Each row gives the least and greatest value over every corner and mismatch sample that the run
judged, and the typical value at tt (at the corner's own supply where a row reads several).
The core is its extracted layout, with capacitance only in the whole circuit's run and with wire resistance in
the core's own run (core_startup, enable_step, the whole circuit's startup_rc rows and the rows read from its
netlist); the other blocks are schematics; rows of the model bench are model figures. A row with no figure had
a run that gave none, and signoff/pending says why.

| Row | Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Runs |
|---|---|---|---|---|---|---|---|
| lo_typ | LO output, peak differential, typical corner | at least 250 | 700.1 | 700.1 | 700.1 | mV | 1 |
| buffer_swing | Buffer output into 60 fF per side plus the modelled mixer switch gates, peak differential, least of the four tuning ends | at least 250 | 382.2 | 636.9 | 804.9 | mV | 5 |
| startup | Start-up to 90% of final amplitude after enable, 1.08 V, LDO settled, 1 mV differential initial condition | at most 5 | 1.395 | 2.07 | 4.32 | ns | 40 |
| ldo_regulation | Regulated core supply in steady oscillation at 1.08 V, within 2% of 0.9 V | 0.882 to 0.918 | 0.9042 | 0.9054 | 0.9092 | V | 5 |
| ldo_stability | LDO loop phase margin, at its lightest and heaviest load | at least 45 | 50.59 | 53.91 | 83.06 | deg | 20 |
| bias_stability | Phase margin of the bias block's source-follower loop around its reference PMOS | at least 45 | 71.69 | 73.66 | 74.97 | deg | 5 |
| coverage_low | Lowest frequency of the union of both ranges | at most 23.4 | 22.97 | 23.22 | 23.22 | GHz | 5 |
| coverage_high | Highest frequency of the union of both ranges | at least 24.6 | 24.84 | 25.24 | 25.42 | GHz | 5 |
| coverage_overlap | Overlap of the two ranges, so that their union has no hole | at least 0 | 342 | 524.9 | 663 | MHz | 5 |
| span_range0 | Tuning span of range 0 over vtune_min to vtune_max | at least 1.1 | 1.189 | 1.257 | 1.327 | GHz | 5 |
| span_range1 | Tuning span of range 1 over vtune_min to vtune_max | at least 1.1 | 1.233 | 1.296 | 1.456 | GHz | 5 |
| pushing | Frequency change as the external supply moves from 1.08 V to 1.32 V | at most 12 | 2.17 | 2.17 | 3.352 | MHz | 5 |
| power | Total power at 1.2 V | at most 12 | 11 | 11 | 11 | mW | 1 |
| phase_noise | Phase noise at 1 MHz offset, model estimate from block simulations at the same corner | at most -95 | -99.38 | -98.73 | -96.37 | dBc/Hz | 5 |
| phase_noise_stretch | Phase noise at 1 MHz offset, stretch goal, model estimate | at most -100 | -99.38 | -98.73 | -96.37 | dBc/Hz | 5 |
| model_agreement | Model oscillation frequency against the transistors, magnitude of the difference | at most 1 | 0.281 | 0.689 | 0.893 | % | 5 |
| core_startup | Start-up of the core alone on its tank coil, from enable to 90% of final amplitude, 1.08 V, regulator replaced by a settled 0.9 V bench supply, 1 mV differential initial condition, at the least loop gain setting | at most 5 | no figure | | | ns | 0 |
| ldo_psrr | Rejection from VDD to VREG at 1 MHz, whole circuit enabled at its operating point | at least 30 | 30.37 | 35.89 | 38.48 | dB | 5 |
| power_tuning_ends | Total power at 1.2 V, worst of the four tuning ends, supply current settled over the read window | at most 12 | 11.59 | 11.59 | 11.59 | mW | 1 |
| buffer_gate_noise | Common noise of the buffer's two input gates at 1 MHz, whole circuit enabled at its operating point | at most 3 | 1.951 | 2.141 | 2.396 | nV/sqrt(Hz) | 5 |
| enable_step | Core alone from a settled 0.9 V supply: the oscillating core's mean current from VREG less the current with EN low, which the replica carries; the regulator's load step at enable, budgeted at 0.5 mA by the architecture | -0.5 to 0.5 | -0.3094 | -0.3094 | 0.02486 | mA | 3 |
| enable_step_slow | As enable_step, at the slow corners | -0.5 to 0.5 | no figure | | | mA | 0 |
| startup_rc | Whole circuit with the core extracted with wire resistance: start-up from enable, 1.08 V, to 90% of the amplitude that the circuit reaches from its settled enabled operating point, staying above it to the run's end | at most 5 | 1.98 | 3.375 | 3.6 | ns | 12 |
| startup_rc_slow | As startup_rc, at the slow corners, without mismatch | at most 5 | no figure | | | ns | 0 |
| tap_balance | Extracted wiring capacitance at DP against DN, difference as a share of the smaller | at most 1 | 0.066 | 0.066 | 0.066 | % | 5 |
| gate_end_balance | Extracted wiring capacitance at GP against GN, difference as a share of the smaller | at most 1 | 0.284 | 0.284 | 0.284 | % | 5 |
| rf_var1 | Wire resistance from the P to the N channels of the first tap varactor group | at most 1 | 0 | 0 | 0 | Ohm | 5 |
| rf_var2 | Wire resistance from the P to the N channels of the second tap varactor group | at most 1 | 0 | 0 | 0 | Ohm | 5 |
| rf_var_end | Wire resistance from the P to the N channels of the gate-end varactor group | at most 1 | 0 | 0 | 0 | Ohm | 5 |
| rf_bank | Wire resistance from each bank plate to the range switch, both sides added | at most 1 | 0.9443 | 0.9443 | 0.9443 | Ohm | 5 |
| rf_dp_drain | Wire resistance from the DP pin to the pair's drains | at most 1 | 0.8211 | 0.8211 | 0.8211 | Ohm | 5 |
| rf_dn_drain | Wire resistance from the DN pin to the pair's drains | at most 1 | 0.9185 | 0.9185 | 0.9185 | Ohm | 5 |
| rf_gp_gate | Wire resistance from the GP pin to the pair's gates | at most 1 | 0.7829 | 0.7829 | 0.7829 | Ohm | 5 |
| rf_gn_gate | Wire resistance from the GN pin to the pair's gates | at most 1 | 0.9392 | 0.9392 | 0.9392 | Ohm | 5 |
| rf_cs | Wire resistance of the common source between the two halves of the pair | at most 1 | 0.8906 | 0.8906 | 0.8906 | Ohm | 5 |
| rf_dp_mim | Wire resistance from the DP pin to the plates of the MIM capacitors on DP | at most 1 | 0.5864 | 0.5864 | 0.5864 | Ohm | 5 |
| rf_dn_mim | Wire resistance from the DN pin to the plates of the MIM capacitors on DN | at most 1 | 0.5864 | 0.5864 | 0.5864 | Ohm | 5 |
