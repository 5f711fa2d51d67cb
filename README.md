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

The figures below come from single-bench runs (`signoff sim`) on the extracted core, at the corner named in
each line, unless the line says otherwise; the whole sign-off run of CI judges every row at every corner and
its log is the record. "Extracted" means the core is simulated from its drawn layout, extracted for
capacitance only, with the lead inductance estimated at its pins; the other leaf cells are schematics with
estimated wire loads. The phase noise is a model estimate from .noise and small-signal runs (doc/model.md).

| Row | Limit | Figure | Corner | Bench | View |
|---|---|---|---|---|---|
| lo_typ, LO output | at least 250 mV | 764 mV | tt | vco | extracted |
| ldo_regulation, VREG at 1.08 V | 0.882 to 0.918 V | 0.900 V | ff_cold | vco | extracted |
| power at 1.2 V | at most 12 mW | 10.69 mW | tt | vco | extracted |
| startup, 1.08 V | at most 5 ns | 4.96 ns, no mismatch sample (open) | ss_hot | startup | extracted |
| core_startup, core alone, 1.08 V | at most 5 ns | 3.06 ns at tt, 2.10 to 5.68 ns (open at ss_hot), whole run of the core's configuration | every corner | core_startup | extracted |
| coverage_low, bottom of range 0 | at most 23.4 GHz | 22.72 GHz at tt, 22.52 GHz at ff_cold | tt, ff_cold | tuning | extracted |
| tap_balance, DP against DN | at most 1% | 0.50% | none needed | tank_caps | extracted |
| gate_end_balance, GP against GN | at most 1% | 0.11% | none needed | tank_caps | extracted |
| ldo_stability, every load | at least 45 deg | 50.6 deg worst | every corner | ldo_loop | schematic core |
| bias_stability | at least 45 deg | 71.7 deg worst | every corner | bias_loop | schematic core |
| ldo_psrr at 1 MHz | at least 30 dB | 31.6 dB worst | every corner | ldo_noise | schematic core |
| VREG after a 1 ns supply step (own target, not in CI) | at most 25 mV | 14.0 to 18.4 mV | every corner | supply_step | first circuit's core |
| VREG through a 100 ns supply ramp (own target, not in CI) | at most 10 mV | 4.2 to 5.3 mV | every corner | supply_step | first circuit's core |
| phase_noise at 1 MHz, worst point | at most -95 dBc/Hz | -96.57 dBc/Hz worst (ff_hot), -100.71 best (ss_cold) | every corner | model | model, extracted core |
| phase_noise_stretch | at most -100 dBc/Hz (stretch) | missed at every corner but ss_cold | every corner | model | model, extracted core |
| model_agreement | at most 1% | 0.76% worst (ss_cold) | every corner | model | model, extracted core |

The rows on the LDO and the bias block were run on the schematic while those blocks were designed, before
the core was drawn. The supply-step bench is not in the CI configuration, because one run of its two supply
edges takes over two CPU-hours with the extracted core in RF mode, as signoff/pending says. The coverage, span, overlap, buffer swing and pushing rows were met on the
schematic and are judged on the extracted core by the CI run only. The start-up rows miss at ss_hot on the extracted core
and stand in signoff/pending, with the three recorded attempts in doc/design_notes.md. Every item not met yet
is in signoff/pending, which CI prints. The datasheet (doc/datasheet.md) describes the macro and its figures.

sousplit has no clocked logic: the enable and range inverters are part of the analog core, so it owes no
logic bench, reset test or OpenROAD flow.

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
| `make plots` | the datasheet's start-up waveform (extracted core) and phase noise with its terms (model) at tt (doc/startup.png, doc/phase_noise.png) |
| `make crossings` | each block's shortest bench at the crossed corners, outside CI (doc/crossings.md) |

## Files

| Folder | Contents |
|---|---|
| xschem/ | the leaf cells: sousplit_core, sousplit_ldo, sousplit_buffer, sousplit_bias |
| layout/ | the core's Magic script, the resistor-layer step and the picture script |
| spice/ | the top level sousplit (and sousplit_open, its regulator loop opened), the tank coil with the core's pin leads and the buffer's load coil |
| benches/ | the sign-off decks (startup, vco, tuning, pushing, ldo_loop, bias_loop, ldo_noise, supply_step, core_startup), their shared harness, the model's decks (model_*.sp) and the record decks |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| model/ | the phase-noise and tuning model, run as the model bench (doc/model.md) |
| scripts/ | the record scripts (gm, kvco, buffer admittance, plots, crossings, tank-pin capacitance, bench run times) |
| tests/ | the Python tests and the planted faults |
| doc/ | the datasheet, the design review, the design notes and the records |
