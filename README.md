# sousplit

sousplit is a 24 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2 for the LO chain of a
24 GHz ISM radio transceiver. A voltage-biased cross-coupled NMOS pair drives a tapped tank coil. Each drain
sits on a tap and the opposite gate on the coil's end, so the gate sees twice the drain swing. This inductive
divider splits the pair's capacitance across the coil and balances the gate and drain impedances, so the pair
can be about half as wide for the same loop gain (see "A 60 GHz CMOS VCO using an inductive-division LC tank",
Sections III and IV). A low-noise LDO feeds the core 0.9 V from the bench reference. A switched MIM bank
selects one of two frequency ranges, three groups of MOS varactors at staggered gate levels tune within each
range, and a cascode buffer with a tuned load drives the mixer's LO port. Every device that carries the tank's
current is an RF device, and the core is drawn in Magic and simulated from its extracted layout.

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
                  ladder on VREG, MIM range bank and its switch, inverters on VREG.
                  Inputs EN, RANGE, VTUNE
```

## Results

Every figure below comes from the last whole sign-off run, `signoff run signoff/sousplit.toml`, through
the bench named in its line, on the schematic (the leaf cells' xschem netlists with estimated wire loads).
No block is drawn yet, so no figure is extracted, and the Python model is not built yet, so the model rows
have no figure. The typical corner is
1.2 V and 27 C unless the row sets the supply.

| Row | Limit | tt | Worst corner | Bench | View |
|---|---|---|---|---|---|
| lo_typ, LO output | at least 250 mV | 595 mV | tt only | vco | schematic |
| buffer_swing, least of the four tuning ends | at least 250 mV | 476 mV | 287 mV (ss_cold) | tuning | schematic |
| startup, 1.08 V, 8 mismatch samples | at most 5 ns | 1.82 ns | 2.88 ns (ss_hot, sample 8) | startup | schematic |
| ldo_regulation, VREG at 1.08 V | 0.882 to 0.918 V | 0.904 V | 0.908 V (ff_hot) | vco | schematic |
| ldo_stability, phase margin at 10% and 150% load | at least 45 deg | 55.7 deg | 53.4 deg (ff_cold) | ldo_loop | schematic |
| coverage_low, bottom of the union | at most 23.4 GHz | 22.94 GHz | 23.17 GHz (ss_hot) | tuning | schematic |
| coverage_high, top of the union | at least 24.6 GHz | 25.40 GHz | 24.80 GHz (ff_cold) | tuning | schematic |
| coverage_overlap | at least 0 MHz | 723 MHz | 617 MHz (ss_cold) | tuning | schematic |
| span_range0 | at least 1.1 GHz | 1.47 GHz | 1.38 GHz (ff_cold) | tuning | schematic |
| span_range1 | at least 1.1 GHz | 1.72 GHz | 1.54 GHz (ff_cold) | tuning | schematic |
| pushing, 1.08 V to 1.32 V | at most 12 MHz | 0.83 MHz | 2.27 MHz (ss_cold) | pushing | schematic |
| power at 1.2 V | at most 12 mW | 8.21 mW | tt only | vco | schematic |
| phase_noise at 1 MHz | at most -95 dBc/Hz | not built | | model (not built) | model |
| phase_noise_stretch | at most -100 dBc/Hz | not built | | model (not built) | model |
| model_agreement | at most 1% | not built | | model (not built) | model |

The coverage and span rows are meant for the extracted core. They are met here on the schematic only, and
signoff/pending lists the drawn core as open. Every item not met yet is in signoff/pending, which CI prints.
The datasheet (doc/datasheet.md) gives the figures at every corner.

## Commands

Build the netlists and the drawn core, and run the main bench (the steady-state vco bench) at the typical corner:

    make sim

Run the tests (this installs the Python packages that they use):

    make test

The whole sign-off is `make signoff` for the whole circuit and `signoff run signoff/sousplit_core.toml` for
the drawn core. CI (`.ci/run`) builds everything from source, runs both sign-off configurations side by side,
prints signoff/pending and each bench's run time, and then runs `make test`. With the core in RF mode and
extracted, the whole-circuit run takes several hundred CPU-minutes, so it needs most of an hour on 8 cores.

## Tools

sousplit needs `signoff`, the sign-off command installed on the machine. It runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. The other tools are ngspice 45, xschem, Magic
with the kit's technology files, a Python with the klayout module (named by PYTHON_EXE) for the layout's
resistor layers and picture, and the IHP SG13G2 PDK under PDK_ROOT, with Python 3, numpy, matplotlib and
pytest for the scripts and tests. The specification names scipy for measurement scripts, but no script needs
it yet.

| Target | What it does |
|---|---|
| `make` | netlists every leaf cell with xschem and draws the core into build/layout/ |
| `make layout` | the core's GDS from layout/sousplit_core.tcl, with the resistor layers that Magic leaves out |
| `make layout-png` | the picture of the drawn core in doc/core_layout.png |
| `make sim` | the vco bench at tt through `signoff sim` |
| `make signoff` | the whole-circuit sign-off run |
| `make test` | the Python tests |
| `make gm` | the split core's negative Gm from 5 to 40 GHz and its loop gain over tuning, at every corner (doc/gm.md, doc/gm.png) |
| `make kvco` | frequency against VTUNE at 0.1 V steps in both ranges at every corner, with the steepest Kvco (doc/kvco.md) |
| `make buffer-admittance` | the buffer's input capacitance at 1.08 V and 1.32 V at every corner (doc/buffer_admittance.md) |
| `make coil` | the tank coil model in .ac: gain from tap to gate end, inductance and Q (doc/coil.md) |
| `make plots` | the datasheet's tuning curve and start-up waveform at tt (doc/tuning.png, doc/startup.png) |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI (doc/crossings.md) |

## Files

| Folder | Contents |
|---|---|
| xschem/ | the leaf cells: sousplit_core, sousplit_ldo, sousplit_buffer, sousplit_bias |
| layout/ | the core's Magic script, the resistor-layer step and the picture script |
| spice/ | the top level sousplit (and sousplit_open, its regulator loop opened), the tank coil with the core's pin leads and the buffer's load coil |
| benches/ | the sign-off decks (startup, vco, tuning, pushing, ldo_loop, bias_loop, ldo_noise, supply_step, core_startup), their shared harness and the record decks |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| model/ | the record scripts (gm, kvco, buffer admittance, plots, crossings, tank-pin capacitance, bench run times) |
| tests/ | the Python tests and the planted faults |
| doc/ | the datasheet, the design review, the design notes and the records |
