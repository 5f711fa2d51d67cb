# sousplit

sousplit is a 24 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2 for the LO chain of a
24 GHz ISM radio transceiver. A voltage-biased cross-coupled NMOS pair drives a tapped tank coil. Each drain
sits on a tap and the opposite gate on the coil's end, so the gate sees twice the drain swing. This inductive
divider splits the pair's capacitance across the coil and balances the gate and drain impedances, so the pair
can be about half as wide for the same loop gain (see "A 60 GHz CMOS VCO using an inductive-division LC tank",
Sections III and IV). A low-noise LDO feeds the core 0.9 V from the bench reference. A switched MIM bank
selects one of two frequency ranges, three groups of MOS varactors at staggered levels tune within each
range (two of them on a follower of VTUNE, which lifts their steps by a threshold), and a cascode buffer with
a tuned load drives the mixer's LO port. Every device that carries the tank's current is an RF device, and the
core is drawn in Magic and simulated from its extracted layout. Each varactor group is drawn as one row whose
P and N fingers share diffusion, so the tank's differential currents close locally, and the core's own
sign-off extracts it with wire resistance to show that.

```
          VDD 1.08 to 1.32 V
   +---------+---------------------+------------------------------+
   |         |                     |                              |
 sousplit_bias   sousplit_ldo                               load coil (model)
 VREF -> IB_OTA, VREF -> RC filter -> VREF_F                      |
         IB_BUF     -> 5T OTA -> PMOS pass            sousplit_buffer -> OUTP, OUTN
   |                   | VREG 0.9 V                      ^  AC coupled from DP, DN,
   |                   v                                 |  cascode gates on VREG
   |            tank coil (model), center tap on VREG    |
   |            taps DP, DN ------------------------------+
   |            ends GP, GN
   |                   |
   +------------> sousplit_core (drawn): pair, enable and common-source bias, replica load,
                  gate-end varactors, two coupled varactor groups biased from a filtered
                  ladder on VREG with their channels on a follower of VTUNE, MIM range
                  bank and its switch, inverters on VREG.
                  Inputs EN, RANGE, VTUNE
```

## Results

The whole sign-off run of CI on a clean clone of commit 9b2d8e7 ends SIGNOFF PASS for the whole circuit
(signoff/sousplit.toml) and SIGNOFF OPEN for the drawn core (signoff/sousplit_core.toml). In the whole circuit
every row holds at every corner, the start-up row over 8 mismatch samples at each corner, and both planted
faults are caught. The core is simulated there from its extracted layout with capacitance only (the lead
inductance estimated at its pins), the other blocks from their schematics. The core's own configuration
extracts it with wire resistance: DRC, LVS, the planted layout fault and every RF path row pass; the whole
circuit around that extraction starts within 3.60 ns at tt and the fast corners (startup_rc, 4 mismatch
samples each), and the load step at enable stays within 0.31 mA there (enable_step). At the slow corners the
core on wire resistance does not start in time, so core_startup, startup_rc_slow and enable_step_slow miss
there, which signoff/pending lists. core_startup printed 3.64 ns at tt, 2.07 and 2.45 ns at the fast corners,
9.50 ns at ss_cold and failed at ss_hot; signoff keeps no core_startup figure in that run's values.csv,
because the ss_hot run gave none, so these are read from the run logs. The phase-noise rows are model figures
(doc/model.md). The table gives the least and greatest value over the corners from that run, and
doc/characteristics.md (`make characteristics`) gives every row.

| Row | Limit | Least | Greatest | Bench | View |
|---|---|---|---|---|---|
| coverage_low, union bottom | at most 23.4 GHz | 22.97 GHz | 23.22 GHz | tuning | extracted, c; met on c only, fails with rc at ss_hot |
| coverage_high, union top | at least 24.6 GHz | 24.84 GHz | 25.42 GHz | tuning | extracted, c |
| coverage_overlap | at least 0 MHz | 342 MHz | 663 MHz | tuning | extracted, c |
| span_range0, span_range1 | at least 1.1 GHz | 1.19 and 1.23 GHz | 1.33 and 1.46 GHz | tuning | extracted, c |
| buffer_swing | at least 250 mV | 382 mV | 805 mV | tuning | extracted, c; met on c only, fails with rc at ss_hot and ss_cold |
| lo_typ (tt) | at least 250 mV | 700 mV | | vco | extracted, c |
| power (tt, 1.2 V, range 0 mid-tune) | at most 12 mW | 11.00 mW | | vco | extracted, c |
| power_tuning_ends (tt, 1.2 V, worst of four ends) | at most 12 mW | 11.59 mW | | tuning | extracted, c |
| ldo_regulation (1.08 V) | 0.882 to 0.918 V | 0.904 V | 0.909 V | vco | extracted, c |
| pushing | at most 12 MHz | 2.2 MHz | 3.4 MHz | pushing | extracted, c |
| startup (1.08 V, 40 runs) | at most 5 ns | 1.40 ns | 4.32 ns | startup | extracted, c |
| core_startup (1.08 V) | at most 5 ns | 2.07 ns | failed at ss_hot, 9.50 ns at ss_cold (run logs) | core_startup | extracted, rc |
| startup_rc (1.08 V, tt and fast corners, 12 runs) | at most 5 ns | 1.98 ns | 3.60 ns | startup | extracted, rc |
| startup_rc_slow (1.08 V, ss corners) | at most 5 ns | failed at both | | startup | extracted, rc |
| enable_step (tt and fast corners) | -0.5 to 0.5 mA | -0.31 mA | +0.02 mA | core_startup | extracted, rc |
| enable_step_slow (ss corners) | -0.5 to 0.5 mA | failed at both | | core_startup | extracted, rc |
| tap_balance, gate_end_balance | at most 1% | 0.066% and 0.284% | | tank_caps | extracted, rc |
| rf_var1, rf_var2, rf_var_end (P to N channels) | at most 1 Ohm | 0 Ohm | | rc_paths | extracted, rc |
| rf_bank, rf_cs | at most 1 Ohm | 0.94 and 0.89 Ohm | | rc_paths | extracted, rc |
| rf_dp_drain, rf_dn_drain, rf_gp_gate, rf_gn_gate | at most 1 Ohm | 0.82, 0.92, 0.78 and 0.94 Ohm | | rc_paths | extracted, rc |
| rf_dp_mim, rf_dn_mim | at most 1 Ohm | 0.59 Ohm | | rc_paths | extracted, rc |
| ldo_stability | at least 45 deg | 50.6 deg | 83.1 deg | ldo_loop | extracted core (c) as load |
| bias_stability | at least 45 deg | 71.7 deg | 75.0 deg | bias_loop | schematic |
| ldo_psrr (1 MHz) | at least 30 dB | 30.4 dB | 38.5 dB | ldo_noise | extracted core (c) as load |
| buffer_gate_noise (1 MHz) | at most 3 nV/sqrt(Hz) | 1.95 nV/sqrt(Hz) | 2.40 nV/sqrt(Hz) | ldo_noise | extracted core (c) as load |
| phase_noise (1 MHz, worst point) | at most -95 dBc/Hz | -99.38 dBc/Hz | -96.37 dBc/Hz | model | model |
| phase_noise_stretch | at most -100 dBc/Hz (stretch) | met at no corner | | model | model |
| model_agreement | at most 1% | 0.28% | 0.89% | model | model |

On the capacitance-only extraction every corner keeps at least 180 MHz between the union's ends and the band's
edges (23.22 GHz at tt against 23.4 GHz, 24.84 GHz at ff_cold against 24.6 GHz). The steepest Kvco at 0.1 V
steps is 1.77 to 2.11 GHz/V over both ranges and every corner, within the design's 2.5 GHz/V (`make kvco`,
doc/kvco.md, extracted core, c, run outside CI); with the core's wire resistance the ranges span 12% and 17%
more at tt, so Kvco is steeper by about as much (doc/datasheet.md, Tuning).

These stand open in signoff/pending, which CI prints:

- core_startup: with its wire resistance the core alone does not start within 10 ns at ss_hot and takes
  9.50 ns at ss_cold; three recorded attempts did not restore its loop gain, which needs a redesign of the
  pair (doc/design_notes.md, "Loop gain lost to the wiring").
- startup_rc_slow and enable_step_slow: for the same reason the whole circuit on the core's wire resistance
  does not start at the slow corners, and the core alone does not oscillate steadily there, so the load step
  at enable cannot be read.
- whole_circuit_rc: at tt the core with wire resistance tunes up to 0.90% lower and swings 13% to 30% less
  than on its capacitance-only extraction (`make rc-record`, doc/rc_record.md), beyond the 0.5% and 5% within
  which the whole circuit may keep the capacitance-only extraction, so its figures above stand only until the
  core regains its loop gain and the whole circuit is extracted with wire resistance too. With the wire
  resistance the LO output and the band's bottom fail at the slow corners (doc/datasheet.md, Limitations).
- enable_step_ends: the load step at enable is read at range 0 and VTUNE 0.1 V only; by hand at range 1 and
  VTUNE 1.0 V it is +0.29 mA at ff_cold, within 0.5 mA but larger than at the row's setting.
- crossed_corner_coverage: at the crossed corners, which sign-off does not run, the union's bottom is 23.49
  GHz (ss transistors, -20 C, fast passives) and its top 24.59 GHz (ff transistors, 85 C, 1.08 V, slow
  passives) (`make crossings`, doc/crossings.md, extracted core, c).
- supply_step_rows: the supply-step bench runs outside CI, because each corner costs about 1.5 CPU-hours, and
  it has not been run on the redrawn core.
- model_per_point, model_vreg_at_offset, model_buffer_gate_term, model_pair_flicker_term: parts of the
  phase-noise model that are not built yet.
- ci_time: the clean-clone CI run took 82 minutes against the specification's aim of 30 (see Commands).

sousplit has no clocked logic: the enable and range inverters are part of the analog core, so it owes no
logic bench, reset test or OpenROAD flow.

## Commands

Build the netlists and the drawn core, and run the main bench (the steady-state vco bench) at the typical corner:

    make sim

Run the tests (this installs the Python packages that they use):

    make test

The whole sign-off is `make signoff` for the whole circuit and `signoff run signoff/sousplit_core.toml` for
the drawn core. CI (`.ci/run`) builds everything from source, runs both sign-off configurations side by side,
prints signoff/pending and each configuration's bench run times, and then runs `make test`. With the core in
RF mode and extracted, the run is long. On 8 cores the clean-clone run of commit 9b2d8e7 took 82 minutes from
start to end, against 29 minutes for commit b815e92, and the whole circuit's spec checks alone took 4233 s (71
minutes) of them. The startup bench gained a 2 ns run for its final amplitude, which the whole circuit's 40
start-ups each make, the core's configuration runs 14 whole-circuit start-ups on its wire-resistance
extraction (about 4.3 minutes each when run alone at tt) beside its 5 core start-ups, and the two
configurations side by side keep more ngspice runs going than there are cores. The ngspice times that CI
prints are each run's elapsed time, so they count the sharing too: 490 minutes for the whole circuit's decks
and 183 for the core's. The time is over the 30 minutes that the specification aims at, and signoff/pending
lists it as ci_time.

## Tools

sousplit needs `signoff`, the sign-off command installed on the machine. It runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. The other tools are ngspice 45, xschem, Magic
with the kit's technology files, a Python with the klayout module (named by PYTHON_EXE) for the layout's
resistor layers and picture, and the IHP SG13G2 PDK under PDK_ROOT, with Python 3, numpy, scipy, matplotlib
and pytest for the model, the scripts and the tests (versions pinned in requirements.txt).

| Target | What it does |
|---|---|
| `make` | netlists every leaf cell with xschem and draws the core into build/layout/ |
| `make layout` | the core's GDS from layout/sousplit_core.tcl, with the resistor layers that Magic leaves out |
| `make layout-png` | the picture of the drawn core in doc/core_layout.png |
| `make sim` | the vco bench at tt through `signoff sim` |
| `make signoff` | the whole-circuit sign-off run |
| `make test` | the Python tests |
| `make gm` | the split core's negative Gm from 5 to 40 GHz and its loop gain over tuning, at every corner, on the core as its own configuration extracts it (doc/gm.md, doc/gm.png) |
| `make kvco` | frequency against VTUNE at 0.1 V steps in both ranges at every corner on the extracted core, with the steepest Kvco, outside CI (doc/kvco.md, doc/kvco.png) |
| `make rc-record` | the tuning bench at tt with the core extracted with and without wire resistance, outside CI (doc/rc_record.md) |
| `make buffer-admittance` | the buffer's input capacitance at 1.08 V and 1.32 V at every corner (doc/buffer_admittance.md) |
| `make coil` | the tank coil model in .ac: gain from tap to gate end, inductance and Q (doc/coil.md) |
| `make plots` | the datasheet's start-up waveform (extracted core) and phase noise with its terms (model) at tt (doc/startup.png, doc/phase_noise.png) |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI (doc/crossings.md) |
| `make characteristics` | the datasheet's table of every row over every corner, from the last whole sign-off runs (doc/characteristics.md) |

## Files

| Folder | Contents |
|---|---|
| xschem/ | the leaf cells: sousplit_core, sousplit_ldo, sousplit_buffer, sousplit_bias |
| layout/ | the core's Magic script, the resistor-layer step and the picture script |
| spice/ | the top level sousplit (and sousplit_open, its regulator loop opened), the tank coil with the core's pin leads and the buffer's load coil |
| benches/ | the sign-off decks (startup, vco, tuning, pushing, ldo_loop, bias_loop, ldo_noise, supply_step, core_startup), their shared harness, the model's decks (model_*.sp) and the record decks |
| signoff/ | the two sign-off configurations, the locked limits, the pending list, records.toml, which adds the crossed corners and the record benches (kvco, supply_step, plot_startup), and sousplit_rc.toml, the whole circuit with the core extracted with wire resistance, both for runs outside CI |
| model/ | the phase-noise and tuning model, run as the model bench (doc/model.md) |
| scripts/ | the record scripts (gm, kvco, buffer admittance, plots, crossings, rc against c, bench run times) and the core's own benches (tank-pin capacitance, RF path resistance) |
| tests/ | the Python tests and the planted faults |
| doc/ | the datasheet, the design review, the design notes and the records |
