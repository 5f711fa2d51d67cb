# sousplit datasheet

sousplit is a 24 GHz LC VCO hard macro for the LO chain of a 24 GHz ISM transceiver on IHP SG13G2. It runs
from a single 1.08 V to 1.32 V supply and a 0.9 V reference, tunes over two overlapping ranges around
23.4 GHz to 24.6 GHz, and drives the switch gates of a mixer's LO port differentially. The oscillator core is
drawn, and every figure of the tank comes from its extracted layout with the kit's RF device models.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | External supply |
| VSS | ground | 0 V | |
| VREF | input | 0.9 V | Reference for the regulator and the bias currents. Gate load only, filtered inside |
| VTUNE | input | 0.1 to 1.0 V | Analog tuning. Frequency rises with VTUNE |
| RANGE | input | CMOS, VDD levels | 0 selects range 0 (lower), 1 selects range 1 |
| EN | input | CMOS, VDD levels | 1 lets the core oscillate. The regulator and buffer stay biased while EN is 0 |
| OUTP, OUTN | output | AC, centred on VDD | Differential LO |

## Operation

The regulator gives the core 0.9 V (VREG) from VREF, and every gate that touches the tank swings between VSS
and VREG, so the external supply reaches the tank only through the regulator and the buffer. While EN is low,
a replica of the core draws about the oscillating core's current from VREG, so enabling the core does not
step the regulator's load.

The cross-coupled pair sits on a tapped coil, so each gate sees about twice the opposite drain's swing. Three
groups of MOS varactors tune the tank. The first group sits on the coil's gate ends with its gates biased at
VREG through the coil. The other two are coupled to the drain taps by MIM capacitors, with their gates at
about 0.72 V and 0.52 V from a filtered resistor ladder on VREG, so their steps from inversion to depletion
fall at different VTUNE and the tuning curve has no single steep step. RANGE switches a MIM bank onto the
drain taps for range 0.

The core is drawn with the pair interdigitated on a common centroid between dummies, its drain and gate
tracks crossing over at the axis so that each net runs inner on one half and outer on the other, and the
varactor and capacitor wings mirrored about the axis. The tap and gate-end pins sit on the top edge over the
pair, where the coil attaches. The extracted wiring capacitance at DP and DN agrees within 0.5%, and at GP
and GN within 0.11% (tank_caps bench). The picture is made by `make layout-png` from the GDS.

![Drawn core](core_layout.png)

![Negative Gm at the least loop gain (schematic, make gm)](gm.png)

## Characteristics

Figures are from single-bench runs on the extracted core at the named corner unless a line says otherwise.
The supply is the corner's own (1.2 V at tt, 1.08 V at ss, 1.32 V at ff) unless a line says otherwise. The
whole sign-off run of CI judges every row at every corner.

| Parameter | Value | Condition | Run | View |
|---|---|---|---|---|
| Range 0 at VTUNE 0.1 V | 22.72 GHz | tt | tuning | extracted |
| Range 0 at VTUNE 0.1 V | 22.52 GHz | ff_cold | tuning | extracted |
| LO output | 764 mV peak diff. | tt, mid-tune, range 0 | vco | extracted |
| VREG, oscillating | 0.900 V | ff_cold, 1.08 V | vco | extracted |
| Total power | 10.69 mW | tt, 1.2 V | vco | extracted |
| Start-up, no mismatch sample | 4.96 ns | ss_hot, 1.08 V | startup | extracted |
| Start-up of the core alone | 3.06 ns at tt, 2.10 (ff_cold) to 5.68 ns (ss_hot) | every corner, 1.08 V | core_startup | extracted |
| Least small-signal loop gain | 1.59 | ss_hot, range 0, 0.1 V, with the earlier 52 um enable device | `make gm` | schematic |
| Regulator phase margin | 50.6 deg worst | every corner and load | ldo_loop | schematic core |
| Regulator noise at 1 MHz | 3.89 nV/sqrt(Hz) | tt | ldo_noise | schematic core |
| Supply rejection at 1 MHz | 31.6 dB worst | every corner | ldo_noise | schematic core |
| VREG after a 1 ns, 0.24 V supply step | 14.0 to 18.4 mV | every corner | supply_step | first circuit's core |
| Bias loop phase margin | 71.7 deg worst | every corner | bias_loop | schematic core |

The tuning curve and start-up waveform plots of this datasheet (`make plots`) are not renewed for the drawn
core yet, so they are left out here.

## Phase noise

The phase noise below comes from the model bench (doc/model.md), which runs .ac, .noise and three short
transients of the whole circuit with the extracted core at each corner. It is an estimate, because ngspice
has no periodic noise analysis. The worst point of both ranges lies at VTUNE 0.325 V in range 1, where the
varactor groups' steps make the core most sensitive to VREG, and the noise of VREG is the largest term at
every corner but ss_cold. The -100 dBc/Hz stretch goal is reached only at ss_cold.

| Figure at 1 MHz offset | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase noise, worst point (dBc/Hz) | -98.4 | -100.7 | -98.1 | -97.6 | -96.6 |
| Leeson term, tank and core (dBc/Hz) | -105.9 | -103.4 | -102.0 | -108.5 | -106.3 |
| VREG noise through the core's sensitivity (dBc/Hz) | -99.3 | -104.2 | -100.4 | -98.1 | -97.3 |
| Varactor bias resistors and ladder (dBc/Hz) | -117.4 | -121.7 | -117.1 | -117.3 | -114.8 |
| Reference, 50 nV/sqrt(Hz), through VREF_F (dBc/Hz) | -119.2 | -127.4 | -123.9 | -113.8 | -113.2 |
| Model frequency against transistors | 0.20% | 0.76% | 0.54% | 0.41% | 0.30% |

The curve from 100 kHz to 10 MHz falls at 20 dB a decade (-70.6, -98.4 and -118.9 dBc/Hz at tt). VTUNE is
taken as noiseless. Add your loop filter's noise through Kvco, which the model prints at each point (0.3 to
1.8 GHz/V at tt at its five points per range).

## Limitations

- Start-up at ss_hot misses 5 ns on the extracted core (4.96 ns for the whole circuit with no mismatch
  sample, 5.68 ns for the core alone). At the slow, hot corner you should allow about 6 ns from EN.
- The lead inductance of the tank pins is an estimate lumped at the pins (16 pH at each tap, 19 pH at each
  gate end), because the extraction holds capacitance only.
- The outputs are centred on VDD. With VDD at 1.32 V they peak near 1.77 V at ff_hot, so your LO port must be
  AC coupled. Inside the macro only the drain junctions see this, and every gate oxide and channel stays
  within 1.5 V (at most 1.40 V, pushing bench at every corner, schematic core).
- The phase noise is a model estimate from .noise and small-signal runs, because ngspice has no periodic
  noise analysis. It has not been measured on transistors.
