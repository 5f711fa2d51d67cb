# sousplit

sousplit is a 24 GHz LC voltage-controlled oscillator hard macro on IHP SG13G2 for the LO chain of a
24 GHz ISM radio transceiver. A voltage-biased cross-coupled NMOS pair drives a tapped tank coil. Each drain
sits on a tap and the opposite gate on the coil's end, so the gate sees twice the drain swing. This inductive
divider splits the pair's capacitance across the coil and balances the gate and drain impedances, so the pair
can be about half as wide for the same loop gain (see "A 60 GHz CMOS VCO using an inductive-division LC tank",
Sections III and IV). A low-noise LDO feeds the core 0.9 V from the bench reference. A switched MIM bank
selects one of two frequency ranges, MOS varactors tune within each range, and a cascode buffer with a tuned
load drives the mixer's LO port.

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
   +------------> sousplit_core: pair, enable and common-source bias, replica dummy load,
                  varactors biased from VREF_F, MIM range bank and its switches,
                  inverters on VREG.  Inputs EN, RANGE, VTUNE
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

Build the netlists and run the main bench (the steady-state vco bench) at the typical corner:

    make sim

Run the tests (this installs the Python packages that they use):

    make test

The whole sign-off is `make signoff` and takes about 7 minutes on 8 cores. CI (`.ci/run`) builds everything
from source, runs the whole sign-off, prints signoff/pending and each bench's run time, and then runs
`make test`.

## Tools

sousplit needs `signoff`, the sign-off command installed on the machine. It runs the benches at every corner
and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. The other tools are ngspice 45, xschem and
the IHP SG13G2 PDK under PDK_ROOT, with Python 3, numpy, matplotlib and pytest. The specification names
scipy for measurement scripts, but no script needs it yet.

| Target | What it does |
|---|---|
| `make` | netlists every leaf cell with xschem into build/ |
| `make sim` | the vco bench at tt through `signoff sim` |
| `make signoff` | the whole sign-off run |
| `make test` | the Python tests |
| `make gm` | the split core's negative Gm from 5 to 40 GHz and its loop gain over tuning, at every corner (doc/gm.md, doc/gm.png) |
| `make buffer-admittance` | the buffer's input capacitance at 1.08 V and 1.32 V at every corner (doc/buffer_admittance.md) |
| `make coil` | the tank coil alone in .ac: gain from tap to gate end, inductance and Q |
| `make plots` | the datasheet's tuning curve and start-up waveform at tt (doc/tuning.png, doc/startup.png) |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI (doc/crossings.md) |

## Files

| Folder | Contents |
|---|---|
| xschem/ | the leaf cells: sousplit_core, sousplit_ldo, sousplit_buffer, sousplit_bias |
| spice/ | the top level sousplit, the tank coil and the buffer's load coil |
| benches/ | the sign-off decks (startup, vco, tuning, pushing, ldo_loop, bias_loop), their shared harness and the record decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | the record scripts (gm, buffer admittance, plots, crossings, bench run times) |
| tests/ | the Python tests and the planted faults |
| doc/ | the datasheet, the design review, the design notes and the records |
