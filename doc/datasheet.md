# sousplit datasheet

sousplit is a 24 GHz LC VCO hard macro for the LO chain of a 24 GHz ISM transceiver on IHP SG13G2. It runs
from a single 1.08 V to 1.32 V supply and a 0.9 V reference, covers 23.4 GHz to 24.6 GHz in two
overlapping ranges at every corner, and drives the switch gates of a mixer's LO port differentially.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | External supply |
| VSS | ground | 0 V | |
| VREF | input | 0.9 V | Reference for the regulator, the bias currents and the varactor bias. Gate load only, and filtered inside to about 11 kHz |
| VTUNE | input | 0.1 to 1.0 V | Analog tuning. Frequency rises with VTUNE |
| RANGE | input | CMOS, VDD levels | 0 selects range 0 (lower), 1 selects range 1 |
| EN | input | CMOS, VDD levels | 1 lets the core oscillate. The regulator and buffer stay biased while EN is 0 |
| OUTP, OUTN | output | AC, centred on VDD | Differential LO |

## Operation

The regulator gives the core 0.9 V (VREG) from VREF, and every gate that touches the tank swings between
VSS and VREG, so the external supply reaches the tank only through the regulator and the buffer. While EN is
low, a replica of the core draws about the oscillating core's current from VREG, so enabling the core does
not step the regulator's load. The core starts within 3 ns of EN at every corner.

RANGE switches a MIM capacitor bank onto the drain taps. Each range spans at least 1.38 GHz, and the two
ranges overlap by at least 617 MHz. Tuning is steepest between VTUNE 0.4 V and 0.7 V, where the varactors
pass from inversion to depletion (about 4.8 GHz/V in range 1 at tt). Outside that window Kvco is low, so you
should centre your PLL's VTUNE near 0.55 V and allow for the gain change in the loop filter.

![Tuning at tt](tuning.png)

![Start-up at tt](startup.png)

The split core's small-signal negative conductance stays flat from 10 GHz to 40 GHz, so the loop gain at the oscillation frequency follows the tank's loss (`make gm`, doc/gm.md).

![Negative Gm at the least loop gain](gm.png)

## Characteristics

All figures come from the whole sign-off run on the schematic (leaf cells with estimated wire loads). The
supply is the corner's own (1.2 V at tt, 1.08 V at ss, 1.32 V at ff) unless a line says otherwise.
Frequencies and swings are read over the last 5 ns of 15 ns runs.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Range 0, VTUNE 0.1 V to 1.0 V | 22.94 to 24.41 | 22.90 to 24.39 | 23.17 to 24.70 | 22.66 to 24.04 | 22.82 to 24.21 | GHz |
| Range 1, VTUNE 0.1 V to 1.0 V | 23.68 to 25.40 | 23.77 to 25.57 | 24.07 to 25.91 | 23.25 to 24.80 | 23.40 to 24.97 | GHz |
| Output, least of the four tuning ends | 476 | 287 | 330 | 622 | 650 | mV peak diff. |
| Output, most of the four tuning ends | 630 | 408 | 471 | 820 | 870 | mV peak diff. |
| Drain-tap swing | 284 to 313 | 188 to 218 | 207 to 247 | 369 to 394 | 380 to 405 | mV peak diff. |
| Start-up, 1.08 V, worst of 8 samples | 1.82 | 2.69 | 2.88 | 1.32 | 1.39 | ns |
| VREG at 1.08 V, oscillating | 0.904 | 0.901 | 0.905 | 0.902 | 0.908 | V |
| Regulator phase margin, 10% and 150% load | 55.7, 68.0 | 56.6, 69.2 | 64.8, 67.4 | 53.4, 68.5 | 60.4, 65.1 | deg |
| Pushing, 1.08 V to 1.32 V, mid-tune, worse range | 0.83 | 2.27 | 1.22 | 0.80 | 1.13 | MHz |

At tt and 1.2 V the whole macro draws 6.8 mA (8.21 mW), of which the core takes about 4 mA from VREG. The
gate ends of the coil peak at 1.24 V at tt and 1.38 V at ff_hot.

## Limitations

- The outputs are centred on VDD. With VDD at 1.32 V they peak at 1.77 V at ff_hot, so your LO port must be AC
  coupled. Inside the macro only the drain junctions see this, and every gate oxide and channel stays within
  1.5 V (at most 1.40 V, pushing bench at every corner, schematic).
- The phase-noise model is not built yet, so no phase noise is given here.
- The figures are from the schematic. The core has not been drawn or extracted yet.
