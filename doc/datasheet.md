# sousplit datasheet

sousplit is a 24 GHz LC VCO hard macro for the LO chain of a 24 GHz ISM transceiver on IHP SG13G2. It runs
from a single 1.08 V to 1.32 V supply and a 0.9 V reference, tunes over two overlapping ranges that cover
23.4 GHz to 24.6 GHz at every sign-off corner on the core's capacitance-only extraction (with the core's wire
resistance the band's bottom fails at ss_hot, see Limitations), and drives the switch gates of a mixer's LO port
differentially. The oscillator core is drawn, and every figure of the tank comes from its extracted layout
with the kit's RF device models: capacitance only in the whole circuit's figures, with wire resistance in the
core's own (see Limitations for what the wire resistance changes). The phase noise is a model estimate,
because ngspice has no periodic noise analysis.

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

Apply VDD and VREF first and let the regulator settle, then raise EN. VREF reaches the regulator through its
noise filter, so after a cold start VREG takes about a hundred microseconds to settle, and EN must wait for
it: with VDD and VREF rising together from 0 V in 1 us and EN low, VREG was 0.847 V at tt and 1.2 V, 0.814 V
at ss_hot and 0.753 V at ss_cold 60 us later, and came within 10 mV of its settled value at 98 us, 118 us and
149 us (transients run by hand on the whole circuit, the core extracted with wire resistance and the other
blocks from their schematics, no mismatch; no bench of the project holds this run, and the fast corners were
not run). EN raised earlier starts the core on a low VREG. The output rises above 90% of the swing that it
holds with the regulator settled, and stays there, within 4.4 ns of EN's 50% point at every corner and
mismatch sample that sign-off ran (startup bench, core extracted c, at most 4.32 ns at ss_hot). With the
core's wire resistance it does so within 3.6 ns at tt and the fast corners over 4 mismatch samples each in the
CI run of commit 9b2d8e7 (startup_rc), and the slow corners do not start (see Limitations). Pick the range
with RANGE and steer within it with VTUNE from your PLL's loop filter. The two ranges overlap by at least 340
MHz at the sign-off corners, so a PLL that finds its channel near the edge of one range can always move to the
other. The outputs sit at VDD and swing by about 0.38 V to 0.8 V peak differential at the tuning ends on the
core's capacitance-only extraction (less with its wire resistance, see Limitations), so your LO port must be
AC coupled.

The regulator gives the core 0.9 V (VREG) from VREF, and every gate that touches the tank swings between VSS
and VREG, so the external supply reaches the tank only through the regulator and the buffer. While EN is low,
a replica of the core draws about the oscillating core's current from VREG, so enabling the core steps the
regulator's load by little: on the core extracted with wire resistance the step is -0.31 mA at tt and -0.24 to
+0.02 mA at the fast corners (enable_step, core alone from a 0.9 V source, range 0 at VTUNE 0.1 V, within the
0.5 mA that the design allows; at range 1 and VTUNE 1.0 V it is +0.03 mA at tt and +0.29 mA at ff_cold in
copies of the core_startup deck run by hand, outside CI), and in the whole circuit on that extraction VREG
moves by under 2 mV within 6 ns of EN (startup bench at tt and the fast corners, no mismatch, runs outside
CI). At the slow corners the core with its wire resistance does not oscillate steadily, so no step is read
there. The enable inverters on VREG switch the pair's common-source device within a few hundred picoseconds,
so the start-up kick meets a pair that already conducts.

The cross-coupled pair sits on a tapped coil, so each gate sees about twice the opposite drain's swing. Three
groups of MOS varactors tune the tank. The first group (7 fingers of 3 um per side) sits on the coil's gate
ends with its gates biased at VREG through the coil and its sources and drains on VTUNE. The other two
(6 fingers of 4.5 um per side each) are coupled to the drain taps by MIM capacitors, with their gates at
about 0.87 V and 0.70 V from a filtered resistor ladder on VREG. Their sources and drains sit on VTS, one
NMOS threshold below VTUNE, from a follower inside the core, so their steps from inversion to depletion fall
near VTUNE 0.6 V and 0.8 V, above the gate-end group's, at every corner. VTUNE drives that follower's gate
and the gate-end varactors' channels, so it draws no DC current. RANGE switches a MIM bank onto the drain
taps for range 0.

The core is drawn with the pair interdigitated on a common centroid between dummies, its drain and gate tracks
crossing over at the axis so that each net runs inner on one half and outer on the other, and the capacitor
wings mirrored about the axis. Each varactor group is one row on the axis whose P and N fingers alternate over
shared source-drain strips, so the tank's differential current through a group closes within the row. The bank
switch sits between its two plates, the pair's drains and gates reach their pins on TopMetal1 bars with via
arrays, and the pair's sources join on a metal2 band and a metal3 plate under the row. The lanes to VTS,
VTUNE, the ladder taps and the supply carry DC only. The replica, which carries about 6 mA with EN low,
reaches VREG, VSS and its middle node through metal5 sheets with a via on every strip, and its VREG rises to a
TopMetal1 band that carries the VREG pin at the left edge. The tap and gate-end pins sit on the top edge over
the pair, where the coil attaches. The picture is made by `make layout-png` from the GDS.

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
-20 C and 85 C with 1.32 V; passives with the transistors), with the start-up row of the whole circuit over 8
mismatch samples at each corner. The figures come from the whole sign-off run of CI on a clean clone of commit
9b2d8e7 (both configurations). In the whole circuit's rows the core is its extracted layout with capacitance
only and the other blocks are schematics. The core's own rows (start-up of the core alone, the load step at
enable, the whole circuit's start-up on the core as drawn, the tank-pin balance) use its extraction with wire
resistance. The phase noise and the model's frequency agreement are model figures. doc/characteristics.md
holds the same table with every row's full wording, made by `make characteristics`.

| Parameter | Limit | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|---|
| Lowest frequency of both ranges | at most 23.4 | 22.97 | 23.22 | 23.22 | GHz |
| Highest frequency of both ranges | at least 24.6 | 24.84 | 25.24 | 25.42 | GHz |
| Overlap of the ranges | at least 0 | 342 | 525 | 663 | MHz |
| Span of range 0 | at least 1.1 | 1.19 | 1.26 | 1.33 | GHz |
| Span of range 1 | at least 1.1 | 1.23 | 1.30 | 1.46 | GHz |
| LO output, least of the four tuning ends, peak differential | at least 250 | 382 | 637 | 805 | mV |
| LO output, range 0, mid-tune | at least 250 (tt) | | 700 | | mV |
| Frequency pushing, 1.08 V to 1.32 V | at most 12 | 2.2 | 2.2 | 3.4 | MHz |
| Start-up from EN, 1.08 V (typ: median of the 8 tt samples) | at most 5 | 1.40 | 2.16 | 4.32 | ns |
| Start-up from EN, 1.08 V, core with wire resistance, tt and fast corners, 4 samples each (typ: median of the 4 tt samples) | at most 5 | 1.98 | 3.56 | 3.60 | ns |
| Start-up from EN, 1.08 V, core with wire resistance, slow corners | at most 5 | failed | | failed | ns |
| Start-up of the core alone, 1.08 V (wire resistance; run logs) | at most 5 | 2.07 | 3.64 | failed at ss_hot | ns |
| Load step at enable, core alone with wire resistance, tt and fast corners | -0.5 to 0.5 | -0.31 | -0.31 | +0.02 | mA |
| VREG in steady oscillation, 1.08 V | 0.882 to 0.918 | 0.904 | 0.905 | 0.909 | V |
| Total power, 1.2 V, range 0 mid-tune | at most 12 (tt) | | 11.00 | | mW |
| Total power, 1.2 V, worst of the four tuning ends | at most 12 (tt) | | 11.59 | | mW |
| Regulator phase margin, every load | at least 45 | 50.6 | 53.9 | 83.1 | deg |
| Regulator rejection from VDD at 1 MHz | at least 30 | 30.4 | 35.9 | 38.5 | dB |
| Common noise of the buffer's input gates at 1 MHz | at most 3 | 1.95 | 2.14 | 2.40 | nV/sqrt(Hz) |
| Bias loop phase margin | at least 45 | 71.7 | 73.7 | 75.0 | deg |
| Phase noise at 1 MHz, worst point (model) | at most -95 | -99.38 | -98.73 | -96.37 | dBc/Hz |
| Model frequency against the transistors (model) | at most 1 | 0.28 | 0.69 | 0.89 | % |
| Extracted tap capacitance, DP against DN | at most 1 | | 0.066 | | % |
| Extracted gate-end capacitance, GP against GN | at most 1 | | 0.284 | | % |

The start-up of the core alone misses its limit at the slow corners: with its wire resistance the core does
not start within the bench's 10 ns at ss_hot and takes 9.50 ns at ss_cold, and the whole circuit on that
extraction does not start there (see Limitations). In that CI run signoff kept no core_startup figure, because
the ss_hot run gave none, so the core alone's figures here are read from the run logs. The phase noise misses
the -100 dBc/Hz stretch goal at every corner (best -99.38 dBc/Hz, at ss_cold). The power is read after the
supply current has settled: 0.41 mW under the limit at the worst tuning end.

## Tuning

The tuning curve of the extracted core (capacitance-only extraction) at every corner is recorded by
`make kvco` in doc/kvco.md, from 0.1 V steps of VTUNE in both ranges. The steepest Kvco is 1.91 and
1.98 GHz/V at tt, 1.90 to 2.11 GHz/V at the slow corners and 1.77 to 1.84 GHz/V at the fast corners, within
the 2.5 GHz/V that the design plan allows, and the curve rises over the whole of 0.1 V to 1.0 V at every
corner. The gate-end group carries the lower half of the range and the two tap groups, whose channels follow
VTUNE one threshold lower, the upper half. Kvco is least in the first and last 0.1 V (0.70 to 1.31 GHz/V),
which your loop's design should allow for. Those points are read 3 ns to 4 ns after EN, so they can differ
from the tuning bench by a few MHz. All of these slopes come from the capacitance-only extraction. With the
core's wire resistance the ranges are wider: in the rc-against-c record at tt (doc/rc_record.md) range 0 spans
1.413 GHz against 1.257 GHz (12% wider) and range 1 1.510 GHz against 1.296 GHz (17% wider) from VTUNE 0.1 V
to 1.0 V, so Kvco on the core as drawn is steeper by about as much, near 2.1 and 2.3 GHz/V at its steepest at
tt if every step widens alike (not simulated at 0.1 V steps). Your PLL's loop design must allow for it.

![Tuning curves at every corner (core extracted c, make kvco)](kvco.png)

## Phase noise

The phase noise comes from the model bench (doc/model.md), which runs .ac, .noise and three short transients
of the whole circuit with the extracted core (capacitance only) at each corner. It is an estimate, because
ngspice has no periodic noise analysis. In the CI run of commit b815e92 the worst point lies in range 1 near
VTUNE 0.775 V at every corner, where the tap groups step. The tank's own noise (Leeson term) is the largest
term at the slow corners and the noise of VREG through the core's sensitivity to it at tt and the fast
corners; the noise of the tuning follower's output VTS lies 1.7 to 8.0 dB below the largest term. VTUNE is
taken as noiseless, so add your loop filter's noise through Kvco.

![Phase noise at tt with its terms (model, make plots)](phase_noise.png)

## Start-up

![Start-up at tt and 1.08 V, range 0, VTUNE 0.1 V (core extracted c, make plots)](startup.png)

## Limitations

- The drawn core does not keep its loop gain once its wire resistance is extracted. On that extraction the
  core alone does not start within 10 ns at ss_hot and takes 9.50 ns at ss_cold, against 5 ns, while it
  starts in 2.07 ns to 3.64 ns at tt and the fast corners (core_startup bench, CI run of commit 9b2d8e7).
  The whole circuit on that extraction does not start at ss_cold and ss_hot: kicked from its enabled
  operating point it settles at only 208 mV and 159 mV peak at the output, and 1 mV at enable leaves 12 mV
  and 0.2 mV 6 ns later (startup bench, no mismatch, run logs of the CI run of commit 9b2d8e7).
  The whole circuit's figures in this datasheet use the capacitance-only extraction. At tt the wire
  resistance lowers the frequency by up to 0.90% and the output swing by 13% to 30% at the four tuning ends
  (`make rc-record`, doc/rc_record.md). Every whole-circuit figure above stands only until the core regains
  its loop gain, which needs a redesign of the pair; signoff/pending lists this.
- With the core's wire resistance the LO output fails the specification's 250 mV at the slow corners: in
  range 0 at VTUNE 0.1 V the tuning bench reads 181 mV at ss_hot and 222 mV at ss_cold, while the other
  three tuning ends hold 327 to 370 mV, and at mid-tune the vco bench reads 267 mV at ss_hot (whole circuit
  on that extraction, signoff/sousplit_rc.toml, no mismatch, runs outside CI on this layout). The least LO
  output of 382 mV in Characteristics holds on the capacitance-only extraction only.
- With the core's wire resistance the band's bottom fails at ss_hot. Range 0 does not start within 6 ns of EN
  from 1 mV across the taps at VTUNE 0.1 V, 0.45 V or 0.55 V (the startup bench of the core's configuration,
  its VTUNE set by hand in copies of its deck: 0.2 mV, 1.0 mV and 3.2 mV peak at the output near 6 ns), and
  once kicked it holds under 250 mV at the output up to VTUNE 0.45 V (194 mV at 22.92 GHz with VTUNE 0.3 V,
  239 mV at 23.35 GHz with 0.45 V, 255 mV at 23.47 GHz with 0.5 V; tuning bench, VTUNE set the same way).
  Range 1's bottom there is 23.75 GHz. So at ss_hot no frequency near 23.4 GHz both starts from EN within 5 ns
  and holds 250 mV at the output.
- The limit on total power applies at tt and 1.2 V, where the worst tuning end reads 11.59 mW. At the other
  corners the circuit draws more with fast transistors and 1.32 V: the tuning bench read up to 16.04 mW at
  ff_cold and 1.32 V (range 1, VTUNE 1.0 V, same CI run). At ss_hot, ff_cold and ff_hot the supply current
  still moved by up to 0.046 mW over the read window, more than the 0.03 mW that the bench allows, so the
  bench voided its power figure there; no power row applies at those corners.
- At the crossed corners, which sign-off does not run (`make crossings`, doc/crossings.md, core extracted
  c), the band is missed at both ends: the union's bottom is 23.49 GHz with ss transistors at -20 C and fast
  passives, and its top is 24.59 GHz with ff transistors at 85 C, 1.08 V and slow passives. Every other row
  that the record reads holds there.
- The lead inductance of the tank pins is an estimate lumped at the pins (27 pH at each tap, 21 pH at GP and
  19.5 pH at GN), because neither extraction holds inductance.
- The supply step has not been run on the redrawn core. On the previous drawn core the 1 ns step from
  1.08 V to 1.32 V moved VREG by 18.0 to 22.7 mV over the five corners against the design's 25 mV target,
  with the output above 521 mV (supply_step bench through `signoff sim`, outside CI). The 100 ns ramp was
  run to its end on the schematic core of the first design only.
- The outputs are centred on VDD. With VDD at 1.32 V they peak near 1.8 V, so your LO port must be AC
  coupled. Inside the macro only the drain junctions see this.
