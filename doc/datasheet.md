# sousplit datasheet

sousplit is a 24 GHz LC VCO hard macro for the LO chain of a 24 GHz ISM transceiver on IHP SG13G2. It runs
from a single 1.08 V to 1.32 V supply and a 0.9 V reference, tunes over two overlapping ranges that cover
23.4 GHz to 24.6 GHz at every corner, and drives the switch gates of a mixer's LO port differentially. The
oscillator core is drawn, and every figure of the tank comes from its extracted layout with the kit's RF
device models. The phase noise is a model estimate, because ngspice has no periodic noise analysis.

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

Apply VDD and VREF first and let the regulator settle, then raise EN. The core reaches 90% of its final
swing within about 3.5 ns of EN's 50% point at every corner and mismatch sample that sign-off ran. Pick the
range with RANGE and steer within it with VTUNE from your PLL's loop filter. The two ranges overlap by at
least 300 MHz, so a PLL that finds its channel near the edge of one range can always move to the other.
The outputs sit at VDD and swing by about 0.4 V to 1 V peak differential, so your LO port must be AC coupled.

The regulator gives the core 0.9 V (VREG) from VREF, and every gate that touches the tank swings between VSS
and VREG, so the external supply reaches the tank only through the regulator and the buffer. While EN is low,
a replica of the core draws about the oscillating core's current from VREG, so enabling the core does not
step the regulator's load. The enable inverters on VREG switch the pair's common-source device within a
few hundred picoseconds, so the start-up kick meets a pair that already conducts.

The cross-coupled pair sits on a tapped coil, so each gate sees about twice the opposite drain's swing. Three
groups of MOS varactors tune the tank. The first group (7 fingers of 3 um per side) sits on the coil's gate
ends with its gates biased at VREG through the coil and its sources and drains on VTUNE. The other two
(6 fingers of 4.5 um per side each) are coupled to the drain taps by MIM capacitors, with their gates at
about 0.87 V and 0.70 V from a filtered resistor ladder on VREG. Their sources and drains sit on VTS, one
NMOS threshold below VTUNE, from a follower inside the core, so their steps from inversion to depletion fall
near VTUNE 0.6 V and 0.8 V, above the gate-end group's, at every corner. VTUNE drives that follower's gate
and the gate-end varactors' channels, so it draws no DC current. RANGE switches a MIM bank onto the drain
taps for range 0.

The core is drawn with the pair interdigitated on a common centroid between dummies, its drain and gate
tracks crossing over at the axis so that each net runs inner on one half and outer on the other, and the
capacitor wings mirrored about the axis. Each varactor group is one row on the axis whose P and N fingers
alternate over shared source-drain strips, so the tank's differential current through a group closes within
the row. The bank switch sits between its two plates, the pair's drains and gates reach their pins on
TopMetal1 bars with via arrays, and the pair's sources join on a metal2 band and a metal3 plate under the
row. The lanes to VTS, VTUNE, the ladder taps and the supply carry DC only. The tap and gate-end pins sit on
the top edge over the pair, where the coil attaches. The picture is made by `make layout-png` from the GDS.

The core's own sign-off (signoff/sousplit_core.toml) extracts it with wire resistance, and its rc_paths
bench holds each RF current path to 1 Ohm of wire. Those figures are in the table below.

| Path | Wire resistance (Ohm) |
|---|---|
| P to N channels of each varactor group | 0 |
| Bank plates through the switch wiring | 0.94 |
| DP and DN to the pair's drains | 0.82 and 0.92 |
| GP and GN to the pair's gates | 0.78 and 0.94 |
| Common source, P half to N half | 0.89 |
| DP and DN to their coupling capacitors' plates | 0.59 |
| Coupling capacitor plates to the tap groups' gates (no row) | 2.54 |
| GP and GN to the gate-end group's gates (no row) | 5.15 and 4.37 |

![Drawn core](core_layout.png)

## Characteristics

The table gives each row of the specification over every corner (tt; ss at -20 C and 85 C with 1.08 V; ff at
-20 C and 85 C with 1.32 V; passives with the transistors), with the start-up rows over 8 mismatch samples at
each corner. The figures come from the whole sign-off run of CI on a clean clone (both configurations,
commit 729c488). The core is its extracted layout and the other blocks are schematics; the phase noise and
the model's frequency agreement are model figures. doc/characteristics.md holds the same table with every
row's full wording, made by `make characteristics`.

| Parameter | Limit | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|---|
| Lowest frequency of both ranges | at most 23.4 | 22.81 | 23.02 | 23.02 | GHz |
| Highest frequency of both ranges | at least 24.6 | 24.87 | 25.29 | 25.50 | GHz |
| Overlap of the ranges | at least 0 | 350 | 512 | 657 | MHz |
| Span of range 0 | at least 1.1 | 1.29 | 1.36 | 1.41 | GHz |
| Span of range 1 | at least 1.1 | 1.35 | 1.43 | 1.59 | GHz |
| LO output, least of the four tuning ends, peak differential | at least 250 | 385 | 629 | 789 | mV |
| LO output, range 0, mid-tune | at least 250 (tt) | | 790 | | mV |
| Frequency pushing, 1.08 V to 1.32 V | at most 12 | 1.7 | 1.7 | 3.3 | MHz |
| Start-up from EN, 1.08 V (typ: median of the 8 tt samples) | at most 5 | 1.31 | 1.88 | 3.51 | ns |
| Start-up of the core alone, 1.08 V | at most 5 | 1.37 | 1.98 | 3.56 | ns |
| VREG in steady oscillation, 1.08 V | 0.882 to 0.918 | 0.901 | 0.902 | 0.904 | V |
| Total power, 1.2 V | at most 12 (tt) | | 11.91 | | mW |
| Regulator phase margin, every load | at least 45 | 50.6 | 53.9 | 83.1 | deg |
| Regulator rejection from VDD at 1 MHz | at least 30 | 30.4 | 35.9 | 38.5 | dB |
| Bias loop phase margin | at least 45 | 71.7 | 73.7 | 75.0 | deg |
| Phase noise at 1 MHz, worst point (model) | at most -95 | -100.05 | -98.92 | -96.54 | dBc/Hz |
| Model frequency against the transistors (model) | at most 1 | 0.31 | 0.69 | 0.999 | % |
| Extracted tap capacitance, DP against DN | at most 1 | | 0.50 | | % |
| Extracted gate-end capacitance, GP against GN | at most 1 | | 0.11 | | % |

The phase noise meets the -100 dBc/Hz stretch goal at ss_cold only (-100.05 dBc/Hz) and misses it at the
other corners. The total power meets its limit by 0.09 mW (see Limitations).

## Tuning

The tuning curve of the extracted core (capacitance-only extraction) at every corner is recorded by
`make kvco` in doc/kvco.md, from 0.1 V steps of VTUNE in both ranges. The steepest Kvco is 1.91 and
1.98 GHz/V at tt, 1.90 to 2.11 GHz/V at the slow corners and 1.77 to 1.84 GHz/V at the fast corners, within
the 2.5 GHz/V that the design plan allows, and the curve rises over the whole of 0.1 V to 1.0 V at every
corner. The gate-end group carries the lower half of the range and the two tap groups, whose channels follow
VTUNE one threshold lower, the upper half. Kvco is least in the first and last 0.1 V (0.70 to 1.31 GHz/V),
which your loop's design should allow for. Those points are read 3 ns to 4 ns after EN, so they can differ
from the tuning bench by a few MHz.

![Tuning curves at every corner (extracted core, make kvco)](kvco.png)

## Phase noise

The phase noise comes from the model bench (doc/model.md), which runs .ac, .noise and three short transients
of the whole circuit with the extracted core at each corner. It is an estimate, because ngspice has no
periodic noise analysis. The worst point lies in range 1 near VTUNE 0.775 V at every corner, where the tap
groups step. The tank's own noise (Leeson term) is the largest term at the slow corners and the noise of
VREG through the core's sensitivity to it at tt and the fast corners; the noise of the tuning follower's
output VTS lies 2 to 9 dB below the largest term. VTUNE is taken as noiseless, so add your loop filter's noise through Kvco.

![Phase noise at tt with its terms (model, make plots)](phase_noise.png)

## Start-up

![Start-up at tt and 1.08 V, range 0, VTUNE 0.1 V (extracted core, make plots)](startup.png)

## Limitations

- Total power at tt and 1.2 V is 11.91 mW against the 12 mW limit, read at 25 to 30 ns of the vco run,
  after the buffer's bias settles; the margin is under 1%. A 44 um enable device measured 11.42 mW on the
  previous tank (vco bench, tt, extracted core) and is the next step if the power must come down.
- At the crossed corners, which sign-off does not run (`make crossings`, doc/crossings.md, extracted core),
  every row holds, but with less margin: the bottom of range 0 sits at 23.28 GHz with ss transistors at
  -20 C and fast passives (120 MHz inside the limit), and the top of range 1 at 24.69 GHz with ff
  transistors at 85 C, 1.08 V and slow passives (90 MHz inside).
- The lead inductance of the tank pins is an estimate lumped at the pins (16 pH at each tap, 19 pH at each
  gate end), because the extraction holds capacitance only.
- The supply-step figures on the extracted core cover only the 1 ns step from 1.08 V to 1.32 V: VREG
  moves by 18.0 to 22.7 mV over the five corners against the design's 25 mV target, and the output stays
  above 521 mV (supply_step bench through `signoff sim`, outside CI). The 100 ns ramp was run to its end on
  the schematic core of the first design only.
- The outputs are centred on VDD. With VDD at 1.32 V they peak near 1.8 V, so your LO port must be AC
  coupled. Inside the macro only the drain junctions see this.
