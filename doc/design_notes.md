# Design notes

Each note gives a failure met while designing sousplit, its cause and its fix. Figures come from the
schematic runs named in each note.

## Oscillator core and tank

**Repeated transients gave wrong frequencies.** A sweep that changed RANGE and VTUNE with `alter` between
`tran` runs in one deck reported 27.3 GHz at ss_hot where a single run gave 25.6 GHz. The later runs did not
start from their own operating point. Every bench now changes its setting with `alterparam` and `reset`, and
the design sweeps ran each point in its own ngspice process.

**Gate ends above 1.5 V.** With 0.5 coupling between the two segments of each coil half and a 100 um pair, the
gate ends peaked at 1.62 V at ff_cold. The loosely coupled gate segment resonated with the gate capacitance,
so the loaded tap-to-gate gain rose to 2.7 against 2.0 unloaded. The coupling within a half was raised to 0.7,
and the pair was widened to 110 um while the enable device shrank to 28 um, which lowers the current and
raises gm per milliampere. In the whole circuit the gate ends now peak at 1.38 V (ff_hot).

**Band too low with the real buffer.** The tank was first tuned with 15 fF of buffer input per tap, but the
neutralized buffer presents about 50 fF and 0.33 mS per side. The band fell by about 0.7 GHz. The coil was
reduced from 0.19 nH to 0.184 nH per half.

**Ranges wider than needed.** The first whole run gave spans of 1.57 and 1.82 GHz at tt and a union from
22.67 to 25.22 GHz, while the union's top at ff_cold had only 30 MHz of margin. The corners move the band's top
by +2% (ss_hot) to -2.3% (ff_cold), more than its bottom, because the varactor's depletion capacitance follows
the threshold voltage. The varactors were narrowed from 52 um to 46 um, which raised the bottom of range 0 more
than the top of range 1.

**RF device models.** The PDK's MOS model runs quasi-static unless rfmode = 1 is set, and the quasi-static model
has no gate or channel resistance at 24 GHz. Single devices run in .ac at 24 GHz and tt gave these figures.

| Device | Quasi-static | RF mode |
|---|---|---|
| Pair device, 110 um by 0.13 um, ng = 55, one instance | gm 15.9 mS, gate conductance 0.34 mS | gm 4.4 mS, gate conductance 11 mS |
| The same as 55 single-finger instances | | gm 15.0 mS, gate conductance 2.3 mS |
| Varactor, 23 fingers of 2 um by 0.5 um, 0.6 V across | Q 45 | Q 2.5 (single-finger instances) |
| The same at 0.25 um and at 0.13 um | | Q 6.1 and 11.4 |

`signoff sim` passes the schematic netlist through unchanged, so an RF device with many fingers stays one
instance, while extracted RF transistors are simulated finger by finger. So that the schematic and the
extracted core are simulated the same way, every device that carries the tank's current is drawn as repeated
single-finger instances of the sg13_lv_rf_nmos symbol with rfmode = 1: the pair, the varactors, the bank switch
and the buffer's input devices. An xschem vector instance name does the repeating (M1[11:0] netlists as
XM1[11] to XM1[0], which ngspice accepts). `make gm` uses the same netlists.

The finger width trades gate loss against simulation time. Hand .ac runs of 60 um of pair device at
Vgs = Vds = 0.65 V (tt, 24 GHz) gave these figures.

| Finger width (um) | 0.5 | 1 | 2 | 3 | 4 | 6 |
|---|---|---|---|---|---|---|
| Gate conductance (mS) | 2.53 | 1.55 | 1.28 | 1.32 | 1.43 | 1.75 |
| gm (mS) | 13.6 | 15.2 | 17.0 | 18.0 | 18.7 | 19.7 |

Fingers narrower than 2 um lose, because the model adds a fixed fringe capacitance to every finger. For the
varactors (ten 1 um fingers, gate at 0.9 V, tt, 24 GHz) the channel length sets the swing and the Q.

| Channel length (um) | 0.13 | 0.15 | 0.18 | 0.25 | 0.5 |
|---|---|---|---|---|---|
| C at VTUNE 0.1 V and 1.0 V (fF) | 28, 14 | 31, 15 | 37, 15 | 50, 16 | 84, 19 |
| Q at VTUNE 0.1 V | 14 | 13 | 11 | 8 | 3 |

The varactors use 0.15 um, which gives 15% more swing per finger than 0.13 um at about the same Q.

**Simulation time with single-finger RF instances.** An RF-mode instance adds 40 equations to the circuit
matrix, against 4 for a quasi-static one. The first sizing used 2 um and 3 um fingers everywhere, 244 RF
instances in all, and gave 12,608 equations and about 50 ms per time point, so one 15 ns tuning point ran for
more than 6 minutes (hand-run harness, 0.1 ns transient with `rusage`). The fingers were widened where their
gate resistance matters least: the bank switch to 22 um (the middle of its channel is a differential ground),
the varactors to 3 um and 4.5 um, the pair to 5 um and the buffer's input devices to 4.5 um. The whole circuit
then had about 84 RF instances, and a 3 ns point of `make kvco` runs in 40 to 140 s. Every whole-circuit bench is
still several times slower than on the first circuit. The vco bench took 980 s per run at tt (`signoff sim`,
against about 3 minutes planned), and one 15 ns point of the tuning bench 7 to 12 minutes.

**No margin in the first RF loop gain.** With a 72 um pair at 3.5 mA, three varactor groups and the first
bank switch (20 fingers of 3 um), the small-signal loop gain was 1.16 at tt (.ac of the split core, range 0,
VTUNE 0.1 V). Removing parts one at a time at ss_hot showed where the tank's 13.4 mS of differential loss
goes: about 4.9 mS in the coil, 3 mS in the varactors and their bias resistors, 1.3 mS in the buffer's input
and about 4 mS in the pair, the bank and the wiring. At a given current a narrower pair at higher current
density gave the most loop gain, because the pair's gate capacitance is most of the tank's. The pair is
now 60 um at Vgs near 0.7 V (common source near 0.2 V, not the plan's 0.25 V), and the bank switch has 12
fingers of 22 um.

**Oscillating current above the budget.** With a 64 um enable device the core drew 6.9 mA at its operating
point and 7.6 mA while oscillating at tt (hand run with ammeters in the core's VREG pin and the coil's center
tap, range 0, VTUNE 0.1 V), which would have put the macro near 12.8 mW. Note that the pair's current flows
through the coil's center tap, not the core's VREG pin. At 52 um the vco bench at tt gave 11.92 mW against the
12 mW limit. The drawn core's enable device is 48 um (11.5 mW on the schematic). A 50 um device drew 6.4 mA
while oscillating (vco deck with the same ammeters, tt, range 0, VTUNE 0.55 V), 11.6 mW for the macro. At 40 um
the current was 5.1 mA, but the loop gain at ss_hot fell to 1.07.

**Start-up at ss_hot on the schematic.** The pair is voltage biased, so its current falls by about a fifth from tt to
ss_hot. With a 48 um enable device, 5 um pair fingers and a 12-finger bank switch, the start-up bench gave
6.38 ns at ss_hot (`signoff sim ... startup --corner ss_hot --samples 0`, schematic). A trial with narrower
pair fingers (4 um, 15 per side), a 16-finger switch and a 50 um enable device brought it to 5.21 ns on the
schematic, against the 5 ns limit. That trial was not drawn, because 15 fingers per side do not split into a
common centroid, and the drawn core keeps the 48 um enable device and 5 um fingers. The least
small-signal loop gain at ss_hot is in doc/gm.md, below the plan's 1.5. More current would break the 12 mW
power limit at tt, so the remaining margin must come from the tank's loss: the buffer's input, the
varactors' channel and the bias resistors of the two tap groups.

**Replica short of the oscillating current.** The 60 um replica drew 4.8 mA with EN low against 6.5 mA while
oscillating, and VREG fell by 10 mV within 3 ns of EN (same hand run). The drawn core's 76 um replica drew
5.9 mA against 6.4 mA (vco deck with ammeters, tt). The load step with this replica has not been measured
again.

**Tuning compressed below VTUNE 0.5 V.** Three groups on the taps, with gates at 0.9 V, 0.75 V and 0.6 V, gave
3.8 GHz/V between VTUNE 0.1 V and 0.3 V in range 1 at tt and 0.65 GHz/V above 0.7 V (`benches/kvco.sp` points).
No level above 0.9 V is quiet, so the top group's step cannot move up. The top group now sits on the gate
ends, with its gates at VREG through the coil and no coupling capacitor or bias resistor. Twice the tap
swing spreads its step over about 0.2 V to 0.8 V. Two smaller groups on the taps, at 0.72 V and 0.52 V from
the ladder, fill in below. A larger gate-end group made the curve steeper, not flatter, because its step
is centred near 0.45 V.

**Small-signal frequency below the oscillating one.** The .ac resonance of the split core sits 0.5 to 0.9 GHz
below the oscillation frequency (range 1 at VTUNE 0.1 V: 23.14 GHz in .ac, 23.73 GHz in the whole circuit),
because the pair is off for part of each cycle and the varactors average their capacitance over the swing.
The frequency plan is set on the transient runs.

## Drawn core

**DC devices in RF mode.** The core's DC devices (enable, replica, inverters) were first drawn with the kit's
RF generator too, so the extraction put 115 more devices in RF mode. A 3 ns whole-circuit transient took 65 s
with the core in RF mode against 21 s with RF mode off. They are now drawn with the plain generator and its
guard and gate rings, and KLU runs the transient benches, which cut the 3 ns run to 45 s (hand runs of the
tuning deck at tt).

**Stronger enable device from wider fingers.** Drawing the enable device as 8 fingers of 6.5 um instead of 26
of 2 um made it stronger at the same total width, and the whole circuit drew 13.9 mW at tt (vco bench,
extracted). Plain devices are not split into fingers by the extraction, so the DC devices keep the schematic's
2 um fingers.

**Shorts found by LVS while drawing.** The bank switch first overlapped the bypass capacitor, whose bottom plate
shorted RANGE_B to VSS. A floor stack for VSS touched the VTUNE bus. A one-segment resistor chain put both of
its drops on one column. A chain's drop shared a column with a lane join. Each was found by `signoff extract`
and moved. Magic's capacitor generator stops at 30 um, so the 3.7 pF tap filters are three 29 um units each,
in the schematic too.

**Lead inductance at the pins.** The capacitance-only extraction has no inductance. The leads from the pins to
the capacitors (16 pH) and to the gate ends (19 pH) are estimated from the drawn bars and lumped at the pins in
the coil model. They lower the tap-to-gate gain seen from the pins from 2.0 to 1.4 (`make coil`), and with the
extracted wiring (52 fF at each tap, 43 fF at each gate end) they moved the bottom of range 0 from 22.77 GHz
(schematic) to 21.73 GHz at tt. The coil was scaled by 0.905 to bring it back to 22.72 GHz (tuning bench, tt,
extracted). Lumping the Metal4 tracks' resistance at the pins as well dropped the coil's Q at the pins from 15
to 11.5, although that resistance is in series with the pair's own branches, so only the top-metal part is
lumped.

**Start-up at ss_hot on the extracted core.** The start-up rows were met on the quasi-static first
circuit (2.88 ns worst) but miss at ss_hot on RF models, on the schematic (note above) and on the extracted
core. Three attempts are recorded, each at ss_hot
and 1.08 V with no mismatch sample (startup bench, whole circuit) and on the core alone (core_startup bench):

| Attempt | Enable and replica | Lead resistance at the pins | startup | core_startup |
|---|---|---|---|---|
| 1 | 52 um, 8 fingers of 6.5 um | 0.3 and 0.8 Ohm | 4.41 ns | 4.57 ns, but 13.9 mW at tt |
| 2 | 48 um, 2 um fingers | 0.1 Ohm | 4.96 ns | 5.68 ns |
| 3 | 52 um, 2 um fingers | 0.1 Ohm | 4.68 ns | 5.07 ns |

The extracted wiring adds about 95 fF per side to the tank, and the pair's current is held by the 12 mW power
limit, so the growth rate at ss_hot falls short. The narrower enable device of attempt 2 keeps the power
within its limit, and the start-up rows stand in signoff/pending with these figures. A core with more
transconductance per milliampere (a wider pair in weak inversion) or less wiring at the gate ends was the
first idea for the next step, but a probed hand run on the schematic found a simpler cause. The 1 um and
2 um enable inverters are slow, so the common source took 753 ps to fall at ss_cold and the 1 mV kick had died
before the pair conducted. Inverters of 4/8 um and a driver of 8/24 um bring the fall to 337 ps, and with a
15-finger pair of 4 um and a 50 um enable device the startup bench gave 3.47 ns at ss_hot on the schematic.

The inverters alone were then drawn, with the pair, enable device, replica and bank switch unchanged, because
they cost no static power and touch only the logic row of the layout. On the extracted core the startup
bench gave 2.82 ns at ss_hot with no mismatch sample and 2.73 to 2.86 ns over the mismatch samples, and the
core alone 2.93 ns (core_startup). With the larger varactor groups of the next note the figures at ss_hot are
3.26 ns (startup, no mismatch sample) and 3.40 ns (core_startup), both from `signoff sim` on the extracted core.

**Power at the limit.** The total power at tt and 1.2 V is 11.99 mW against 12 mW (vco bench, extracted
core, trapezoidal rule; 11.98 mW under gear before the change). With the wider inverters on the previous
tank it read 12.08 mW, and a 44 um enable device brought it to 11.42 mW with start-up at ss_hot at 3.13 ns
(both `signoff sim`, extracted core). With the larger varactor groups the 48 um device reads 11.99 mW again,
so the enable device stays at 48 um and the power meets its limit with almost no margin. The 44 um device is
the first step if the power must come down.

**Power read before it settled.** A 45 ns hand run of the vco deck at tt (extracted core) showed the supply
current still rising after 20 ns: the power was 11.57 mW at 8 to 10 ns, 11.99 mW in the deck's 15 to 20 ns
window and 12.07 mW from 25 ns on, over the limit. The buffer's gate bias (IB_BUF and the gates behind their
bias resistors) and VREG settle with a tail of about 10 ns after start-up, and the buffer's current follows
it. The buffer's bias now comes from 4.5 units (45 uA) instead of 5, and its gate-bias resistors are 2 um
long instead of 8 um (6.5 kOhm, 13 kOhm across the taps, far above the taps' own resistance). In the same
45 ns run the supply current then settles at 9.88 mA by 20 ns (11.86 mW), the peak single-ended output at OUTP
at 40 to 45 ns falls from 425 mV to 410 mV and the frequency moves up by about 10 MHz. The vco deck now runs 30 ns and reads 25 to
30 ns. The shorter bias resistors did not shorten the tail much: IB_BUF itself still moves 1.4 mV over
20 ns.

**Kick sized on the models' first picoseconds.** With a mismatch sample the RF models move off their operating
point for the first few picoseconds of a run, which alone put 1.07 mV across the taps in the kick-sizing run,
so one sample's kick came out at 0.93 mV and the bench voided its figure. Both start-up benches now read the
taps' peak from 10 ps on.

**Ranges too narrow on the extracted core.** The first complete tuning runs on the extracted core found
span_range0 at 1.01 GHz at tt (22.71 to 23.72 GHz, tuning-curve deck, 3 ns runs) and 1.00 GHz at ss_cold
(tuning bench, 20 ns runs), span_range1 at 1.07 GHz at tt, and an overlap of -63 MHz at ss_cold and -50 MHz
at ss_hot. The same deck on the schematic core gave 1.43 GHz for range 0 at tt. The drawn wiring (52 fF at each
tap, 44 fF at each gate end) and the shorter coil that re-centred the band dilute the varactors' share of the
tank. Every varactor group grew by a third (8 fingers per side on the gate ends, 4 in each coupled group)
and the coil winding was scaled by a further 0.909 to bring the band back. Range 0 then runs from 22.99 to
24.38 GHz and range 1 from 23.86 to 25.33 GHz at tt (tuning-curve deck, 3 ns runs, extracted). The pins
still balance within 0.50% at the taps and 0.10% at the gate ends (tank_caps), and DRC and LVS pass.

**Kvco over the ceiling at the slow corners.** With the larger groups the steepest Kvco at 0.1 V steps was 2.28
and 2.38 GHz/V at tt and 1.95 to 2.11 GHz/V at the fast corners, but 2.65 to 3.05 GHz/V at ss_hot and ss_cold
(`make kvco`, extracted core, before the follower below). The groups' steps sharpen as the threshold rises, and every step lies below
VTUNE 0.7 V, so the top of each range is flat and the middle carries the span. The first tuning-curve record
read its window from 2 ns to 3 ns with the kick before the pair conducted, and at ss_cold it caught the core
still starting (range 1 topped out at 24.41 GHz against 25.48 GHz from the tuning bench). The record now
kicks at 400 ps and reads from 3 ns to 4 ns, and agrees with the tuning bench within 10 MHz at ss_cold.

**Tuning reach too short at the slow corners.** At ss_cold the curve rose from VTUNE 0.1 V to 0.7 V and was
flat above, so a span of 1.54 GHz in range 1 needed 2.45 GHz/V on average over that reach, and the steepest
step could not come under 2.5 GHz/V by re-sizing the groups on the same levels. No gate level above VREG is
quiet, so the tap groups' step was moved up from the other side: their sources and drains now sit on VTS, the
output of an NMOS follower whose gate is VTUNE (16 um in 8 fingers, 11 kOhm of rhigh to VSS, 1.7 pF of MIM on
VTS, all inside the core). A tap group steps where its gate level less its threshold equals VTS, that is near
VTUNE = level + the follower's overdrive, since the follower's threshold rises and falls with the varactors'
over the corners. The gate-end group stays on VTUNE. The attempts, each the kvco points as their own 4 ns
transients on the extracted netlist of the earlier core with its lines edited (range 1, steepest Kvco at
ss_cold and span at ff_hot):

| Gate-end fingers | Tap fingers | Tap levels (V) | Follower | Steepest at ss_cold (GHz/V) | Span at ff_hot (GHz) |
|---|---|---|---|---|---|
| 8 | 4 | 0.72, 0.52 (the drawn core then) | none | 3.06 | 1.41 (make kvco record) |
| 8 | 4 | 0.72, 0.52 | 2 um | 2.89 | 1.39 |
| 5 | 6 | 0.85, 0.68 | 2 um | 1.94 | 1.13 |
| 6 | 5 | 0.82, 0.62 | 2 um | 2.18 | 1.20 |
| 6 | 6 | 0.80, 0.60 | 2 um | 2.35 | 1.26 |
| 7 | 6 | 0.85, 0.66 | 2 um | 2.38 | 1.37 |
| 7 | 7 | 0.85, 0.66 | 2 um | 2.43 | 1.41 |
| 7 | 6 | 0.87, 0.70 | 2 um | 2.28 | 1.36 |
| 7 | 6 | 0.89, 0.75 | 2 um, 0.13 um | 2.16 | 1.33 |
| 7 | 6 | 0.87, 0.70 | 16 um, 0.13 um | 2.24 | 1.36 |

The 2 um follower had 0.15 um channels unless noted. Higher levels gave flatter curves at ss_cold for the same
span at ff_hot, and more tap fingers gave span at both at the cost of the steepest slope. The last row is the
drawn core's choice; at all five corners it gave 1.89 to 2.27 GHz/V with spans of 1.29 to 1.59 GHz on the
edited netlist, before the core was drawn again. One point of the 6-and-6 attempt (ss_cold, range 1,
VTUNE 0.3 V) stopped at 1.1 ns with "timestep too small" at the bias block's node GO, and has no figure.

**Follower noise.** The 2 um follower put 14 nV/sqrt(Hz) at 1 MHz on VTS (hand .noise runs of the follower
alone at VTUNE 0.6 V, ss_cold, tt and ff_hot), mostly flicker; 16 um in 8 fingers brought it to 5.8 nV. The
core's tap groups turn that into frequency through their own gate sensitivity, so the model now runs the whole
circuit's .noise at VTS at each tuning point (model_shift) and adds the term fm_shift. A filter between the
follower and VTS would have put a pole into your PLL's tuning path, so there is none.

**Filter columns overlapped.** With the follower's 3.4 um load resistor as the last chain, the VTS capacitor's
column was centred under its short chain and overlapped the VB2 column, and LVS found VB1, VB2 and VTS as one
net. Each column now starts clear of the one before it.

**Tank currents returned through the DC lanes.** Extracted with wire resistance (parasitics = "rc"), the
first drawn core put 96 and 86 Ohm between the P and N channels of the two tap varactor groups (through VTS),
72 Ohm across the gate-end group (through VTUNE), 89 Ohm from the bank plates to the switch, 19 to 20 Ohm from
DP and DN to the pair's drains and 29 Ohm from GP and GN to its gates (rc_paths bench). The P and N halves sat
in mirrored wings and met only through thin lanes under the floor, which a capacitance-only extraction cannot
see, and on the rc netlist the whole circuit did not oscillate. Every varactor group is now one row on the
axis whose P and N fingers alternate over shared diffusion, so the channel current of one half returns
through the other with no wire at all. The bank switch sits between its two plates on Metal4 bars, and the
pair's drains and gates reach TopMetal1 bars through via arrays. The paths on the rc extraction of the
redrawn core, from the rc_paths bench:

| Path | First drawn core (Ohm) | Redrawn (Ohm) |
|---|---|---|
| Tap groups 1 and 2, P to N | 96.5, 85.6 | 0, 0 |
| Gate-end group, P to N | 72.1 | 0 |
| Bank plates to the switch | 88.8 | 0.94 |
| DP, DN to the pair's drains | 18.7, 20.2 | 0.83, 0.92 |
| GP, GN to the pair's gates | 29.1, 28.7 | 0.78, 0.94 |
| Common source, P to N | 8.0 | 1.38 |
| DP, DN to their MIM plates | 1.20 | 0.59 |
| MIM plate to the gates of each tap varactor half | 34 to 35 | 2.54 |
| GP, GN to the gate-end varactor gates | 34 to 35 | 5.15, 4.37 |

**No oscillation with ideal tank wiring.** The first redraw did not oscillate on the rc netlist even with the
pair's and the varactors' wiring made ideal. The enable device's sources reached the VSS pin through about
55 Ohm of lane and Metal2 rail (41 Ohm on the first drawn core), and its 6 mA lifted the common source. The
return now runs on Metal4 and TopMetal1 to a TopMetal1 VSS pin at 2.4 Ohm.

**Interleaved groups against the metal rules.** With the gates kept apart, the kit's generator draws a head on
both ends of every finger, 0.1 um apart on Metal1 (M1.b, M2.d). Each group is flattened, the unused head of
each finger is cut back to poly, and the used heads' Metal2 is lengthened to the area rule. At first the
gate-end group's GP and GN bars crossed and the floating heads sat between the used ones, about 6 fF of
coupling between GP and GN. GN's heads now join on a bar above the group and GP's on one below.

**Contacts per gate head.** The generator gives each finger one poly contact and one via1 per head, 15 and
9 Ohm. The pair's and varactors' rings are set 0.88 um further out and every head holds three rows of
contacts and vias, which brought the pair's gates from 2.3 to 0.78 and 0.94 Ohm and the varactor heads to the
figures in the table. Widening a via stack beside the drain strips costs 2 to 5 fF at the gate ends per
0.5 Ohm, so the stacks were widened only as far as the rows need. Full-length via2 columns on the pair's drains
and sources added about 7 fF at DP and DN, so each column covers two thirds of its strip.

**Common source above its budget.** The common source first read 1.38 Ohm against the 1 Ohm row. Each source
strip held 14 diffusion contacts, 11 via1 and 8 via2 in series, about 3.2 Ohm, and six strips per half gave
about 1.05 Ohm before any wiring, so the vias cost more than the contacts. The sources now also join on a
metal2 band across the lower part of the strips and the gap between the A and B units, so the current from
one half to the other passes contacts and via1 only. The drain strips are cut back to metal1 under the band
(seven via1 and seven via2 each), and their metal3 fills up over the top gate heads to the comb. Metal3 and
metal4 over the band are joined to it by a short via column on every strip, because Magic's extraction
lumps a via array at its centre and one large array ties the band to metal3 at a single point. The common
source now reads 0.89 Ohm (rc_paths). Contacts and via1 leave a floor near 0.79 Ohm. The attempts (rc_paths,
core extracted rc):

| Attempt | Common source (Ohm) | Why not kept |
|---|---|---|
| Metal4 strap between the halves | 1.37 | the plate wiring is not where the resistance is |
| Metal3 join carried across the A-B gaps, metal4 over it | 1.33 | as above |
| Source via2 over the whole strip | 1.23 | needs the drain join moved, more drain-to-source coupling |
| Metal2 columns through the lower gate heads to a plate under the row | 1.13 | gates rose to 1.04 and 1.24 Ohm |
| Metal2 band, one via2 array over it | 1.00 to 1.04 | the array is lumped at its centre |
| Metal2 band to -0.66 um, a via column a strip | 0.89 | kept |
| Band to -0.45 um | 0.87 | DN drains 0.97 to 1.01 Ohm |

Each tap lost about 4.7 fF of wiring capacitance with the band (tank_caps, 59.9 fF at DP and DN against
64.6 and 64.8 fF), mostly drain-to-source coupling, and the balance rows read 0.07% and 0.28%.

**Band lowered by the redraw.** The redrawn core carries 64.6 and 64.8 fF at DP and DN (52.5 and 52.2 before)
and 49.9 and 50.1 fF at GP and GN (43.6 and 43.7), and its tap leads are longer (27 pH against 16 pH). The
tuning bench at tt found range 0 at 22.12 to 23.31 GHz and range 1 at 22.80 to 24.04 GHz (whole circuit, core
extracted c), about 5% low. The coil's winding is now 0.895 of its former length with its Q kept, which gave
23.15 to 24.39 GHz and 23.87 to 25.16 GHz at tt, spans of 1.24 and 1.28 GHz and 11.59 mW at the worst end.

**Loop gain lost to the wiring.** On the rc extraction the least small-signal loop gain at ss_hot (range 0,
VTUNE 0.1 V) is far below the c extraction's, and the core alone does not start there within the
core_startup window. Loop gain at ss_hot, range 0, VTUNE 0.1 V (gm deck, ideal 0.9 V supply, hand runs on
the extracted netlists, the coil before its re-centring):

| Attempt | Loop gain | Gm (mS) |
|---|---|---|
| First redraw, rc | 1.05 | 11.9 |
| Same, c (no wire resistance) | 1.38 | 13.2 |
| First redraw, rc, with the resistors of GP and GN, of DP, DN, BA and BB, of VSS, of CS or of the varactor gate nets scaled to 1% | 1.17, 1.15, 1.09, 1.08, 1.07 | |
| Gate heads and varactor heads refilled, rc | 1.12 | 12.2 |
| With the replica and its release drawn, rc | 1.10 | 11.6 |
| First redraw, rc, enable device 28, 32 and 36 fingers instead of 24 (netlist edited) | 1.14, 1.21, 1.27 | 12.8, 13.6, 14.3 |

The gate ends and the taps carry most of the loss, and even 1 Ohm of wire there costs several percent of loop
gain, because the tank's whole current passes through it. A wider enable device buys loop gain at about
0.5 mA for every four fingers (core_startup deck at ss_hot, 4.05 against 4.55 mA), and the worst tuning end
already reads 11.59 mW at tt, so the power limit leaves no room for it. The core_startup row stands in
signoff/pending with these attempts. The next step is more transconductance per milliampere (a wider pair,
nearer weak inversion) together with less gate-end capacitance, which is a redesign of the core.

The coil's re-centring took a further share. A winding 0.895 as long with the same Q lowers the tank's
parallel resistance by about the square root of 0.895, and `make gm` on the core's own rc extraction now
gave a least loop gain of 1.04 at ss_hot (range 0, VTUNE 0.1 V and 0.325 V), 1.12 at ss_cold, 1.34 at tt,
1.49 at ff_hot and 1.64 at ff_cold, against 1.10 at ss_hot before. With the common source on its metal2
band (note "Common source above its budget") it gives 1.05, 1.13, 1.36, 1.51 and 1.67 (doc/gm.md). The rc_paths bench also
prints the feed from each pin to its varactor gates, which no row holds: 2.54 Ohm from each coupling
capacitor's plate to its tap group's gates, and 5.15 and 4.37 Ohm from GP and GN to the gate-end group's
gates. Every finger head of a varactor group holds two poly contacts and two via1, and the gate-end feeds
are the largest series wire of the tank. A redesign of the core should give them more cuts per head and
wider risers, and restore the winding's length by taking capacitance out of the tank instead.

**Replica released before the core conducted.** The supply current still rose by 0.10 to 0.14 mW between the
halves of the tuning bench's read window at tt, so its power figure was void. The core's current was flat by
10 ns, but VREG was still sliding by about 0.2 mV/ns, and the 1 nF of decoupling passed that slide through the
pass device. The 76 um replica drew 5.98 mA against 6.37 to 6.65 mA for the oscillating core, and its switch
M5, on EN_B, let go one inverter before the enable device conducted, so the core drew 1.1 mA for 0.25 ns and
5.65 mA until its oscillation built, about 2.3 pC short. The regulator alone with a 32 mS load gave 0.15 mW of
drift per mA of step and 0.019 mW per pC of gap. The tail is the loop's mid-band closed-loop pole near 7 ns,
not the lead network: ten times the lead capacitor moved the drift by 5%. The replica is now 84 um (42
fingers) over a 76 um switch (38 fingers), and M5 takes its gate from REP_ON, driven from EN_ON by M12 (2 um
by 0.3 um) and M13 (4 um), so it lets go about 0.13 ns after the enable device turns on. The attempts, drift
between the halves in mW at tt (hand runs of the tuning deck on the extracted netlist with the change added):

| Attempt | Replica and switch | Switch gate | Range 0, 0.1 V | Range 0, 1.0 V | Range 1, 0.1 V | Range 1, 1.0 V |
|---|---|---|---|---|---|---|
| First drawn | 76 and 68 um | EN_B | 0.101 | 0.115 | 0.120 | 0.138 |
| 1 | 82 and 74 um | EN_B | 0.044 | | | 0.078 |
| 2 | 82 and 74 um | REP_ON, M12 0.13 um | 0.009 | | | 0.043 |
| 3 | 84 and 76 um | REP_ON, M12 0.13 um | 0.011 | 0.002 | 0.006 | 0.021 |
| 4 | 84 and 76 um | REP_ON, M12 0.3 um | 0.011 | 0.002 | 0.007 | 0.021 |

Attempt 3 read 0.0300 mW at ss_cold against the bench's 0.03 mW, and the longer M12 channel of attempt 4 gave
0.0285 mW there. The schematic core draws about 0.28 mA less while oscillating, so on the schematic the same
replica reads 0.029 to 0.054 mW and voids the figure. The replica is set on the drawn core, which is what
signs off. Each 2 um finger pair on M4 and M5 moves it by about 0.08 mA and the drift by about 0.012 mW. On the
drawn core with the replica drawn, the tuning bench at tt read 0.0003 to 0.010 mW.

**A metal5 notch in the logic row.** With the replica's four more fingers, the replica switch's supply drop
landed 0.06 um from a metal5 drop beside it (M5.b). The logic row now starts 0.6 um further right.

**Replica starved by its lanes.** The replica was set on the capacitance-only extraction, where its wiring
has no resistance. On the core extracted with wire resistance, M4 and M5 reached VREG, VSS and their shared
node REP through 0.4 um tracks and lanes and a single via on each strip: 39 Ohm from the VREG pin to M4's
drains, 48 Ohm from M4's sources to M5's drains and 42 Ohm from M5's sources to the VSS pin (effective
resistance with each group of strips joined, from the extracted netlist). With EN low the replica drew
2.03 mA against 5.48 mA for the oscillating core (core_startup bench at tt and 1.08 V, VREG from a 0.9 V
source: enable_step_ma = 3.453), so enabling the core stepped the regulator's load by about 3.5 mA. In the
whole circuit on that extraction VREG sagged by 15 mV within 6 ns of enable, and the output stood at 87.8% of
its settled amplitude at 5.5 to 6 ns (startup bench at tt and 1.08 V, no mismatch, in the core's
configuration: failed). The capacitance-only runs could not see it, and the start-up bench read
its target from the same sagging amplitude. Each of the three connections is now a metal5 sheet over the
devices' halves, with via2 and via3 along every strip onto a metal4 plate and via4 over the track and the
guard ring; M4's sheet rises to a TopMetal1 band that carries the VREG pin at the left edge, and M5's to a
TopMetal1 sheet that joins the VSS strap. The three paths read 1.28, 2.63 and 1.52 Ohm, about half of it in
the devices' own terminal resistance, which the extraction gives as 14.5 Ohm per strip. The replica now draws
5.79 mA against 5.48 mA (enable_step_ma = -0.309 at tt). With the pair's own wiring the oscillating core draws
0.74 mA less on the rc extraction than on the c one (5.48 against 6.22 mA at tt, core alone, hand runs of the
core_startup deck), and the replica loses a similar 0.63 mA to its own terminals and sheets, so its size is
kept: on the capacitance-only extraction it still draws 6.42 mA against 6.22 mA, and the whole circuit's
power rows there keep their settling test. On the same hand runs the step reads +0.02 mA at ff_cold and
-0.24 mA at ff_hot. At ss_cold the core alone on wire resistance has grown only to 37 mV across the taps
5 ns after a 5 mV kick, and at ss_hot the kick decays, so there is no steady oscillating current to match
there (the loss of loop gain that core_startup lists).

**Filter capacitor plates too close for wide metal5.** The tap filter and VTS capacitor units stood 1.6 um
apart in their columns and between columns. Each unit's metal5 bottom plate is 30.2 um wide, so neighbouring
plates were 0.4 um apart along runs of 30 um: ten places under the 0.6 um that metal5 needs beside a line
wider than 10 um over a run of more than 10 um (M5.f). The sign-off's DRC passed, and so did the kit's KLayout
deck run by hand on the GDS with every table but density, in deep and in flat mode. A metal5 space check by hand
in KLayout, with a projection over 10 um and one side on a part wider than 10 um, found the same ten places.
The units now stand 1.8 um apart, which leaves at least 0.6 um between plates; that check finds none, and
DRC, LVS and extraction pass (core configuration, `--only drc,lvs,pex`).

## Regulator and bias

**OTA latched.** With 8 um mirror loads the LDO's operating point latched with VREG at 1.197 V, the mirror node
at 0.35 V and M1 in triode, because 0.9 V was at the OTA's upper input limit. The loads were widened to
100 um, which lifts the mirror node to VDD - 0.5 V.

**Phase margin 32 degrees at light load.** The output pole of 370 pF on VREG dominates, and the OTA's gain at
crossover was too high. A lead network (1.1 kOhm of rppd and a 480 um by 10 um NMOS capacitor from the pass
gate to VSS) sets the OTA's gain near crossover. The margin was then 53 to 69 degrees from 10% to 150% load.

**Regulation error at 1.08 V.** The input pair fell into triode because the pass gate and the mirror node sat
below VREF_F minus a threshold, leaving an OTA gain of 4 to 7. The pass device was widened from 960 um to
3000 um, so its gate sits near the mirror voltage at nominal load.

**VREG rose with a supply edge.** With the whole circuit oscillating at tt in range 0, a supply step from
1.08 V to 1.32 V in 1 ns lifted VREG by 158 mV, and a 100 ns ramp lifted it by 84 mV. The lead capacitor went
to VSS through 1.1 kOhm, so it held the pass-device gate still while the source moved with VDD. The lead
capacitor is now a 204 pF MIM placed directly on the gate and returned to VDD through 580 Ohm of rppd, a
3.8 pF MIM joins the gate to VDD, and the VREG decoupling grew from 370 pF to about 1 nF. The 1 ns step now
gives 30.3 mV at tt (supply_step bench), against 25 mV. What is left is the pass device's gate-drain
capacitance, which drags the gate toward VREG at the edge until the lead resistor recharges it.

**LDO noise.** VREG carried 14.0 nV/sqrt(Hz) at 1 MHz at tt with the whole circuit as its load,
most of it flicker noise of the 12 um by 0.5 um input pair and the mirror loads. The pair is now 96 um by
2 um, the mirror 400 um by 1 um and the VREF filter capacitor 51 pF, which gives 7.1 nV/sqrt(Hz) at tt
(ldo_noise bench). The mirror loads' thermal noise is now the largest term (3.3 nV/sqrt(Hz) each), since
they run in weak inversion at the pair's current. A wider pair in deeper weak inversion lowered the noise
further but lost regulation at 1.08 V (next note). The second attempt below brought it to 3.9 nV/sqrt(Hz).

**OTA out of regulation at 1.08 V.** A 192 um by 1 um input pair lifted the tail to 0.56 V, and with
200 um mirror loads M1's drain sat only 40 mV above it at tt and 1.08 V, so VREG rose to 0.928 V (hand DC
sweep of the LDO at 5.5 mA). The mirror loads were widened to 400 um to lower their Vsg, the pair was held
at 96 um by 2 um, and the pass device was widened from 3000 um to 6000 um so that its gate stays above the
OTA's output floor at ss_cold, 1.08 V and 8.25 mA.

**Mirror pole cost phase margin.** Mirror loads of 800 um by 2 um put a pole-zero pair near the crossover,
and the margin at 150% load fell to 49 degrees at tt (hand loop run). At 400 um by 1 um it is 58 degrees.

**Supply rejection at 1.08 V.** The rejection at 1 MHz is 29.1 dB at tt but 19.2 dB at ss_cold
(ldo_noise bench). At 1.08 V the OTA's output device M2 runs close to triode, so the gate follows the tail
rather than VDD. The second attempt below lowered the tail.

**OTA floor at ss_cold and 150% load.** The quieter input pair lifts the tail to 0.44 V at ss_cold
and 1.08 V, and at 8.25 mA the pass-device gate sits at 0.52 V, so M2 is at the edge of saturation. VREG is
15 mV low there and moves by 13 mV between 1.08 V and 1.32 V (hand operating point of the LDO alone). At the
nominal load the vco bench reads 0.898 V at ss_cold and 1.08 V. The second attempt below fixed this.

**Second attempt on the LDO's open figures.** The thin-oxide input pair could not be both quiet and low. At
96 um by 2 um it ran at a gm/Id of only 12 V^-1 (1.97 mS at 161 uA, tt) and still put the tail at 0.44 V at
ss_cold, while the mirror loads had more gm (2.54 mS) than the pair. The pair is now a thick-oxide sg13_hv_nmos
of 800 um by 0.45 um. Its threshold near 0.65 V holds the tail at 0.16 V at ss_cold and 1.08 V, and at that width
it runs near weak inversion with 4.1 mS at tt. The low tail leaves room for mirror loads of 100 um by 2 um in strong
inversion, with about 0.3 of the pair's gm. The pass device is 4500 um by 0.2 um, whose gm/gds raises the supply
rejection and whose smaller gate-drain capacitance halves the 1 ns step. The lead resistor is 390 Ohm and the lead
capacitor 238 pF, and the 3.8 pF direct gate capacitor was removed. The tail is 9 times IB_OTA, so the LDO draws
0.4 mA. All figures are schematic, with the whole circuit as the load.

| Figure | Bench | First attempt | Second attempt |
|---|---|---|---|
| VREG rise, 1 ns supply step | supply_step, tt | 30.3 mV | 16.2 mV |
| VREG rise, 100 ns supply ramp | supply_step, tt | 9.62 mV | 4.75 mV |
| Supply rejection at 1 MHz, worst corner | ldo_noise | 19.2 dB (ss_cold) | 31.6 dB (ss_hot) |
| Supply rejection at 1 MHz, tt | ldo_noise | 29.1 dB | 36.4 dB |
| VREG noise at 1 MHz, tt | ldo_noise | 7.10 nV/sqrt(Hz) | 3.89 nV/sqrt(Hz) |
| Phase margin, every load and corner | ldo_loop | 51.1 to 90.4 deg | 50.6 to 81.3 deg |
| VREG at 1.08 V, ss_cold | vco | 0.898 V | 0.905 V |
| Pass gate less tail, ss_cold, 1.08 V, 150% load | hand operating point of the LDO alone | 0.08 V | 0.37 V |

The rejection is 33.5, 31.6, 38.8 and 37.6 dB at ss_cold, ss_hot, ff_cold and ff_hot. Over the five corners the
1 ns step gives 14.0 to 18.4 mV (ff_cold worst), the 100 ns ramp 4.2 to 5.3 mV, and the least output swing
through either edge is 372 mV (supply_step bench). VREG moves by less than 1 mV from 1.08 V to 1.32 V at ss_cold
and 150% load (hand operating point). Note that VREG now sits 4 to 7.6 mV above 0.9 V (vco and ldo_noise
benches, 0.905 V at tt and 0.907 V at ff_hot), because the mirror node runs 0.1 to 0.25 V below the pass gate
and the loads' channel-length modulation no longer cancels. The supply current at ff_hot rose by 0.18 mA (vco
bench, power 11.81 mW against 11.57 mW), from the larger tail and the higher VREG. The planted lead-capacitor
fault gives 20 to 39 degrees of margin at tt, ss_cold and ff_hot (ldo_loop bench).

**First thick-oxide pair starved the tail.** A 96 um by 1 um sg13_hv_nmos pair needed so much gate voltage that
the tail sat at 0.11 V at tt, the tail device fell into triode at 110 uA per side, and the noise rose to
10.4 nV/sqrt(Hz) (hand .noise run of the LDO alone at 5.5 mA). The pair was widened to 800 um by 0.45 um and the
tail mirror to 16 um and 144 um. At ss_cold, 1.08 V and 150% load the tail device then sits 25 mV above its
saturation voltage and carries 305 uA against 338 uA at tt (hand operating point).

**Phase margin 31 degrees at heavy load.** Doubling the pair's gm doubled the OTA's gain near crossover, which
moved the heavy-load crossover to 30 MHz, onto the pole of the lead resistor and the pass gate. Halving the lead
resistor restored it but moved the lead zero up, so the light-load margin fell to 45 degrees at ff_cold. A larger
lead capacitor recovers the light load but lowers the OTA's impedance at 1 MHz, and 272 pF cost 1.6 dB of
rejection at ss_hot. These came from hand runs of the LDO alone with an ideal load. The 390 Ohm and 238 pF pair,
with the direct gate capacitor removed to raise the gate pole, gives at least 50.6 degrees (ldo_loop bench,
ss_cold, 150% load).

**Supply rejection limited by the pass device.** With the new pair and the 0.13 um pass device, the rejection at
ss_hot was 27.7 dB in a hand run of the LDO alone at 5.5 mA, because the pass device's gm/gds is only about 18.
A 0.2 um channel raised the rejection by 2.5 to 3.3 dB at every corner of that run. At 9000 um its gate
capacitance cost heavy-load margin (46 degrees at ss_cold in the same run), and 4500 um is enough now that the
OTA has headroom. With the whole circuit as the load the rejection at ss_hot was then 30.1 dB (ldo_noise bench),
and the larger tail and the removed gate capacitor took it to 31.6 dB.

**Loop phase read on the wrong branch.** With the whole circuit as the load, the ldo_loop bench read
-275 degrees of margin at ss_cold and ss_hot, because the unwrapped phase started on the other branch.
The bench now reads the principal value of the phase.

**Varactor gate leakage moves VREF_F.** At VTUNE = 0.1 V the varactor gates draw about 2.7 nA through the
425 kOhm filter resistor, so VREF_F sits 1.2 mV below VREF. The start-up bench first compared VREF_F with VREF
and voided a correct run. It now compares VREF_F at t = 0 with its idle value in the companion run, and the
transient operating-point fallback is switched off, so the case the check was meant for fails the run.

**Plain bias mirror failed at 1.08 V.** Only 0.18 V separates VDD from VREF there. A PMOS diode from VDD left the
reference NMOS in triode, and the output currents moved by 40% over the supply range. The reference PMOS gate
is now driven by a wide NMOS source follower from the reference drain, which keeps both devices saturated.
The follower closes a local loop, which needed a 3.75 pF MIM capacitor with a 5 kOhm zero resistor (phase
margin 68 degrees at worst). A thin-oxide MOS capacitor there leaked 45 to 200 nA and was replaced by MIM.

**Bias loop with no place to break it.** The follower loop closed inside the cell, so its margin could only be
read by hand. The follower's gate now comes out as NFB beside the reference drain NREF, and the top level joins
the two. The bias_loop bench breaks the loop there, because NREF is driven by two long-channel drains and the
follower's gate loads it only lightly. With the LDO's and the buffer's own bias inputs as loads the margin is
71.7 degrees at worst (ss_cold), with crossover between 2.4 and 5.2 MHz (bias_loop at every corner, schematic).
Slow transistors with fast passives lower it to 69.3 degrees (ss_cold_bcs, `make crossings`, schematic).

## LO buffer

**Swing too low at the band's top.** The first buffer gave 212 mV at ss_hot at 25.7 GHz in the whole circuit,
because its load was centred near 23.9 GHz and the band over all corners runs from 22.7 to 25.9 GHz. Its gain
was capped by about 50 fF of input capacitance and about 120 fF per side of output load, most of it the mixer
model. The input devices were given denser fingers and a 21:1 mirror, the coupling capacitors grew from 150 fF
to 408 fF so that the gate keeps 0.87 of the tap swing, the cascode was narrowed, and the load was re-centred
near 24.5 GHz.

**Neutralizers cost gain.** The cross-coupled MOS neutralizers cost 10 to 16% of the gain through their gate and
junction capacitance. The cascode alone holds the input capacitance within 0.035 fF from 1.08 V to 1.32 V, so
they were left out. The input conductance rose from 0.33 mS to 1.15 mS per side at tt, which loads the tank
about 5% more.

**Q-lowering resistor spread the wrong way.** An rppd resistor across the load barely tracks temperature, while
the buffer's gm falls when hot. An rsil resistor (1.08 kOhm from each output to VDD) was used instead, whose
corner spread and temperature coefficient work against the gm spread. At 1 um width its area capacitance
added up to 36 fF and bent the response, so it is 0.5 um wide.

**Mirror error after resizing the cascode.** The reference cascode no longer matched the main cascode's current
density, so the input devices got about 4% less current than the mirror ratio. The reference cascode is now
scaled by the same 21:1 ratio.

**Supply current at fast corners.** The buffer draws 2.4 mA at tt, within the 2.5 mA budget, but up to 3.0 mA at
ff corners, where the bias block delivers 19% more current. Only the tt figure is a row.

**Output above 1.5 V.** The tuned load centres OUTP and OUTN on VDD, so with VDD at 1.32 V the outputs reach
1.74 V at ff_cold and 1.77 V at ff_hot (pushing bench, output_peak_v). That voltage lies across the drain
junction to the substrate, which stays reverse-biased and is not held to 1.5 V. The pushing bench now prints
each device's own peaks as node differences over its read windows, at both supplies and in both ranges. Every
gate oxide and channel stays within 1.5 V at every corner (pushing, schematic):

| Device | Peak | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Buffer cascode (M3, M4) | Vds | 1.31 | 1.28 | 1.25 | 1.35 | 1.32 |
| | Vgd | 0.74 | 0.62 | 0.63 | 0.84 | 0.86 |
| | Vgs | 0.74 | 0.76 | 0.73 | 0.75 | 0.72 |
| Buffer input (M1, M2) | Vds | 0.35 | 0.26 | 0.31 | 0.39 | 0.44 |
| | Vgd | 0.64 | 0.69 | 0.61 | 0.67 | 0.59 |
| | Vgs, Vgb | 0.82 | 0.84 | 0.81 | 0.84 | 0.80 |
| Core pair (M1, M2) | Vds | 0.64 | 0.68 | 0.65 | 0.62 | 0.61 |
| | Vgd | 0.53 | 0.37 | 0.41 | 0.66 | 0.68 |
| | Vgs | 0.83 | 0.80 | 0.79 | 0.87 | 0.87 |
| | Vgb | 1.25 | 1.13 | 1.16 | 1.36 | 1.40 |

The figures are in volts. Supply steps are not part of this bench.

**Power over the limit at the top of the band.** The power was read only at range 0 mid-tune, while the
buffer's input devices run class AB and draw most at the largest tap swing. At range 1 and VTUNE 1.0 V the
whole circuit settled at 12.50 mW at tt (40 ns hand run, extracted core, c), and the buffer drew 3.19 mA
against 2.39 mA idle. The buffer's mirror is now 12.6:1 (M7 2.5 um, M8 2.86 um), which halves its idle current,
and the load coil's halves are 0.239 nH, so the load is centred lower and the band's bottom keeps its swing.
The tuning bench at tt then read 10.25 to 11.01 mW at the four ends in its 10 to 14 ns window, buffer_swing at
ss_cold was 310 mV (hand run of the sign-off deck) and the vco bench read 10.66 mW and lo_typ 599 mV (all on
the landed core, extracted c). The tuning bench now prints the power at each end and holds the worst at 12 mW
at tt (own row power_tuning_ends).

**Buffer gate bias noise.** IB_BUF carried the reference device's flicker noise straight to the buffer's input
gates, 26.6 nV/sqrt(Hz) of common noise at 1 MHz at tt (ldo_noise bench, whole circuit enabled). The gate
resistors were rhigh of about 6.8 kOhm and added 7.5 nV/sqrt(Hz) of their own. A 2.19 MOhm rhigh and 17 pF
MIM filter (pole near 4.3 kHz) now sits between IB_BUF and the gate resistors, and the gate resistors are
0.53 kOhm of rppd, because a gate resistor's thermal noise reaches the gate unfiltered at 1 MHz. Both resistor
kinds make their thermal noise in .noise (hand runs). The common noise is 1.95 to 2.40 nV/sqrt(Hz) over the
corners (own row buffer_gate_noise, at most 3). Start-up at ss_hot with no mismatch sample rose from 3.26 ns
to 3.85 ns, from the lower resistors' load on the taps.

**Supply current still moving away from tt.** In the CI run of commit b815e92 the tuning bench voided
its power figure at ss_hot, ff_cold and ff_hot, because the supply current moved by up to 0.046 mW over a
read window against the 0.03 mW it allows (0.018 to 0.046 mW at ss_hot, 0.020 to 0.039 mW at ff_cold and
0.027 to 0.037 mW at ff_hot), while at tt it moved by at most 0.011 mW and the worst end read 11.58 mW. The
power rows apply at tt only, so no row fails; ff_cold draws up to 16.04 mW at 1.32 V (range 1, VTUNE 1.0 V).
The cause of the slow drift has not been looked into. The vco bench read its power with no test of the supply current,
so it now voids power_mw on the tuning bench's 0.03 mW test too: at tt the current moved by 0.0020 mW
over its 25 to 30 ns window and the power row read 11.00 mW as before (`signoff sim signoff/sousplit.toml vco
--corner tt`; the bench was not rerun at the other corners, where no power row applies).

## Testbenches

**Measures of an earlier run not found.** A `meas` result lives in the plot of its own transient, so the
start-up bench could not read the companion run's idle levels after the main run. They are carried in
control-language variables.

**Supply that did not follow the corner.** The harness picks vdd, vdd_min or vdd_max by number, and the sign-off
tool could not see {vdd} in a parameter expression. The supply source now carries the expression itself.

**Operating point lost at ss_cold.** With the extracted core the tuning bench's operating point failed at
ss_cold (Newton's method, dynamic and true gmin stepping and source stepping all failed), so the run had no
data. The same netlist converged in a shorter hand deck, so the point was marginal. A 1 TOhm shunt from every
node to ground (rshunt in the sign-off options) made it converge in the bench's own deck (hand run of the
sign-off deck at ss_cold); 1 pA per volt is far below every bias current in the macro.

**CI time with the extracted core in RF mode.** A 20 ns whole-circuit transient costs about 10 to 15
CPU-minutes (tuning point at ss_hot in a CI run on 8 cores), and the first whole run projected about two CPU-hours
for one supply-step run alone. The supply-step bench left the CI configuration, the vco and pushing benches
read 15 to 20 ns of 20 ns runs, and the start-up benches size their kick in 0.5 ns runs (the tap's peak
comes within the first 50 ps after the kick).

**Shorter read windows for CI.** A whole-circuit transient of the extracted core costs about 7 CPU-seconds per
simulated nanosecond at every corner when run alone (3 ns decks at tt, ss_hot, ss_cold and ff_hot, and 8
copies at once at tt took the same time each), so the 105 minutes of the clean-clone CI run of commit 0c1d40c
came mostly from two record runs sharing the machine. The tuning and pushing decks now run 14 ns and read 10
to 14 ns: in the 45 ns run at tt the frequency read there was 24.0316 GHz against 24.0318 GHz at 15 to 20 ns
and 24.0268 GHz at 40 to 45 ns. The start-up deck's last run is 7 ns and reads the final amplitude at 6 to
7 ns; the amplitude still sags by about 1% to 10 ns, so the 90% point is read against a slightly larger
amplitude and comes a little later.

**Model bench without its packages.** The first clean-clone CI run with the shorter windows (commit 2590169, a
fresh machine) failed phase_noise and model_agreement at every corner: the model bench's Python found no scipy,
because CI installed requirements.txt only for the tests, after the sign-off. `make pydeps` now installs them,
and CI and `make signoff` run it before the sign-off. That run took 22 minutes on 8 cores with the model bench
failing at once; its transient benches' ngspice times added up to 137 CPU-minutes.

**CI time doubled with the follower.** The clean-clone CI run of commit 729c488 (the follower of VTUNE and the
model's C-V with pre_layout) took 65 minutes on 8 cores, and its transient benches' ngspice times added up to
380 CPU-minutes (pushing 85, startup 127, tuning 98, vco 60), against 28 minutes and 154 CPU-minutes for
commit 00437f5. One 4 ns tuning point at ss_cold, run by hand on each core's extracted netlist, took 46 s on
the new core against 43 s on the previous one, so the six added varactor fingers and the follower explain
about 7%. The vco bench at tt, run afterwards through `signoff sim` for both cores side by side on the idle
machine, took 372 and 380 s a deck on the previous core (commit 0e92c89) against 395 and 394 s on the new one,
about 5% more. The previous core's deck took about 225 s in the CI run of 00437f5 (22.5 CPU-minutes over six
decks), so this machine ran the same deck about 1.65 times slower, which accounts for most of the rest. The
CI run was not repeated, and the item stands in signoff/pending.

**Transient method.** Gear integration with reltol 1e-4 took about 40 CPU-seconds per simulated nanosecond of
the whole circuit with the extracted core (12 ns vco deck at tt, hand run, 48,500 time points), so the first
clean-clone CI run overran its two hours. The transient decks now integrate with the trapezoidal rule at the
default reltol. On the same 12 ns deck this took 13 CPU-seconds per nanosecond, and the frequency read at
10 to 12 ns moved from 23.438 GHz to 23.426 GHz (0.05%) and the peak differential output from 775 mV to 777 mV.
Gear at reltol 1e-3 took 20 CPU-seconds per nanosecond and read 23.411 GHz. The start-up bench at ss_hot with no
mismatch sample gave 4.94 ns with the trapezoidal rule against 4.96 ns with gear (`signoff sim`, extracted core).
The small-signal and noise benches keep gear at reltol 1e-4 for their operating points.

**CI still long after the method change.** The clean-clone CI run with the trapezoidal rule took 105 minutes
on 8 cores, with two record runs of the tuning curve beside it. The start-up bench's 40 runs, and the tuning
and pushing decks' four 20 ns transients in a row at each corner, take most of it. The transients cannot be
shorter as they stand, because VREG moves by about 4 mV when the core starts to oscillate and the regulator
settles with a time constant near 8 ns (vco deck, tt, 12 ns hand run), and each deck reads only once VREG has
settled to within 1 mV.

**Crossing runs read no loop margin.** The first `make crossings` found no pm_deg in the LDO and bias loop
logs, because ngspice pads a measure's name with spaces before the equals sign and the reader expected the
single spaces of an echo line. The reader now takes both forms, and a test holds it to a measure line.

**LDO crossover read at the wrong load.** The crossing record first held the least crossover of the LDO's
loads to the 20 MHz budget and reported 4.8 MHz at ff_hot_low_bcs. That is the 10% load, where the crossover
is meant to be low. The record now reads the crossover at the nominal load (24.3 MHz there). VREG at the 10%
load sits at 0.921 V at ff_hot_low_bcs and at ff_hot (ldo_loop operating point, schematic), above the window
that ldo_regulation sets at the nominal load. No row reads it there, so it is recorded only.

**Start-up benches that called a dead oscillator met.** Both start-up benches read the 90% point against
the amplitude of their last nanosecond, with no floor. A core that never starts has a target near zero, which
the kick crosses at once, so the figure came out near 0 ns and the row read met: on the landed core extracted
with wire resistance, core_startup at tt printed startup_ns = -0.02 ns with 0.2 nV across the taps. The figure
is now void (startup_ns = failed) unless the final amplitude is at least 100 mV peak differential across the
taps (core_startup) or 250 mV at the output (startup), and the 90% point comes after EN's 50% point. Both benches
print the final amplitude (tap_pk_mv, out_pk_mv). On that same extraction `signoff sim
signoff/sousplit_core.toml core_startup --corner tt` now prints failed with 0.39 nV across the taps (its
crossing lay at 0.0002 ps, before EN's 50% point at 21 ps), and a whole run of the core's configuration gave
failed at every corner with 0.34 to 0.50 nV. On the capacitance-only extraction the same bench printed 1.98 ns
with 407 mV at tt and 1.08 V. The whole circuit's startup bench at tt and 1.2 V with no mismatch sample printed
1.84 ns with 635 mV on the capacitance-only core, and failed with 5.6 nV at the output with wire resistance.

**Start-up read against its own sagging amplitude.** The startup bench took its 90% target from the output
of its own last nanosecond, 6 to 7 ns after EN, and read the first rise through it. When the regulator sagged
after enable, the amplitude sagged with it, lowered its own target and still counted as started. The bench now
reads the final amplitude from a second run that starts enabled, from the operating point with EN high and
the regulator settled there, kicked by about 150 mV across the taps so that the last nanosecond of 2 ns reads
a steady amplitude (within 2% between its halves, else void). The 90% point is the end of the last 45 ps
window after EN whose half peak to peak is below 90% of that amplitude, so a start that falls back below it
counts from its recovery, and the figure is void unless the output has stayed above it for the last 0.5 ns of
the 6 ns run. On the landed core extracted with wire resistance (the core's configuration, tt, 1.08 V, no
mismatch) the bench printed failed, with 442.1 mV final and 87.8% of it at the end; after the replica's
repair it printed 3.465 ns with 437.3 mV final and 102.1% of it at the end. On the capacitance-only
extraction it printed 2.16 ns at tt and 4.185 ns at ss_hot (whole circuit's configuration, no mismatch,
with earlier read windows of this bench: a 7 ns run, and a 3 ns final run at tt). The core's configuration
now runs this bench as the rows startup_rc (tt and the fast corners, 4 mismatch samples each) and
startup_rc_slow (the slow corners, no mismatch), and core_startup prints the load step at enable as
enable_step_ma.

**CI time with the whole circuit on the core's wire resistance.** The clean-clone CI run of commit 720a314
took 84 minutes on 8 cores, against 29 minutes for commit b815e92. The core's configuration ran 14
whole-circuit start-ups on its rc extraction (about 4.3 minutes each when run alone at tt, against about 3
minutes for the same bench on the capacitance-only extraction) and 5 core start-ups, side by side with the
whole circuit's configuration, so more ngspice runs were going than there are cores, and the whole circuit's
pushing bench, whose runs are long, started late. The ngspice elapsed times added up to 521 minutes for the
whole circuit's decks and 198 for the core's. Cutting startup_rc to 2 mismatch samples at each of its corners
(8 rc start-ups in all) did not shorten the run: the clean-clone run of commit 8554e1d took 84 minutes as
well, and the whole circuit's spec checks alone took 4479 s of it, so the time lies mostly in the whole
circuit's configuration (its 40 start-ups, each with the 2 ns run, its tuning and its pushing). A cut that
buys no time only thins the row's mismatch cover, so startup_rc runs 4 samples again; the clean-clone run of
commit 06f57b0, with 14 rc start-ups, took 77 minutes. The time stays listed as ci_time.

**Record runs that called a miss a failed run.** `make crossings` on the redrawn core wrote "run failed" for
the tuning bench at every crossing, because `signoff sim` exits with 1 when a row misses and the record's
runner took any exit but 0 as a run that gave nothing. The runner now reads the figures when the exit is 1
and signoff judged rows, and still fails a run that judged none or exited otherwise (tests in
test_crossings.py).

**Crossed corners outside the band.** On the redrawn core the crossings miss coverage at both ends
(`make crossings`, doc/crossings.md, core extracted c). With ss transistors at -20 C and fast passives the
union's bottom is 23.49 GHz, and with ff transistors at 85 C, 1.08 V and slow passives its top is 24.59 GHz.
The two crossings move the band by about 0.85 GHz, and the union spans only 1.95 GHz at the second, so no
re-centring can meet both. The previous drawn core met both with 90 to 120 MHz to spare. The redraw added
tank capacitance, the shorter winding took it back, and the common-source band then moved the band up by a
further 0.3% (tuning bench at tt, 23.215 against 23.145 GHz at the bottom). A wider union needs a larger bank step with less overlap (434 to 677 MHz at the crossings), and a
shorter winding would cost loop gain, so the item stands in signoff/pending with the core's redesign.

**Tank-pin capacitance lost on the rc extraction.** With the core's configuration extracted with wire
resistance, tank_caps stopped with "no capacitance at a pin", because that extraction splits each net into
pieces named NET__label and the script read only the node named after the pin. It now sums every capacitor
on any piece of the net, and gives 0.5037% (DP against DN) and 0.1059% (GP against GN) on both extractions of
the landed core.

## Schematic drawings

The four leaf schematics are drawn as circuits. The tank signal path, the OTA and the bias loop are wired, and
the differential halves are mirrored about a vertical axis. Supplies, bias levels, VTUNE, the enable and range
controls and the wire-estimate capacitors are joined by net labels. Each size keeps its reason beside the device.

The drawings changed no netlist. You can check this by netlisting each cell as it stood before the drawings
(commit 4cf4598) and comparing the sorted netlist with the one that `make netlists` writes:

```
mkdir -p /tmp/before
for c in sousplit_ldo sousplit_buffer sousplit_bias sousplit_core; do
  git show 4cf4598:xschem/$c.sch > /tmp/before/$c.sch
  xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl 'set top_is_subckt 1; set undo_type memory' -o /tmp/before /tmp/before/$c.sch
  diff <(grep -v '^\*\* sch_path' /tmp/before/$c.spice | sort) \
       <(grep -v '^\*\* sch_path' build/$c.spice | sort) && echo "$c: no difference"
done
```

The sorted files include the `.subckt` and `*.PININFO` lines, so the port order is compared too. No netlist
holds an auto-named net (net1 and so on), because every wired net carries a label.

| Cell | Device lines | Result |
|---|---|---|
| sousplit_ldo | 18 | no difference |
| sousplit_buffer | 34 | no difference |
| sousplit_bias | 12 | no difference |
| sousplit_core | 93 | no difference |

The kit's resistor symbols print their value as an unevaluated expression, and the MIM symbol does the same
for sizes given with a unit suffix. These long lines cross some wires in the drawings and do not affect the
netlist.

## Phase-noise model

**Poly resistors in .noise.** The kit's rhigh and rppd are OSDI r3_cmc devices, so their noise was checked
before the FM terms were made to rest on it. Each resistor alone on a grounded source, with its noise read at
its open end at 1 MHz (hand run, default solver), gave exactly sqrt(4kTR) for its own resistance.

| Device | R at 27 C | Noise at 27 C | R at 85 C | Noise at 85 C |
|---|---|---|---|---|
| rhigh, 0.5 um by 32 um | 103.9 kOhm | 41.51 nV/sqrt(Hz) | 90.8 kOhm | 42.38 nV/sqrt(Hz) |
| rppd, 0.5 um by 1.8 um | 1.054 kOhm | 4.180 nV/sqrt(Hz) | 1.057 kOhm | 4.572 nV/sqrt(Hz) |
| rsil, 0.5 um by 5 um | 85.3 Ohm | 1.189 nV/sqrt(Hz) | 100.7 Ohm | 1.412 nV/sqrt(Hz) |

With `.option klu` ngspice refuses the analysis ("Noise simulation is not (yet) supported with 'option KLU'"),
so every noise deck of the model leaves KLU off. Only the model's transient uses it.

**Resonance below the oscillating frequency.** At tt, range 0 and VTUNE 0.55 V the .ac resonance at the
quiescent bias was 23.01 GHz against 23.42 GHz in the whole-circuit transient. Averaging the varactors over
the swing made it worse, because the gate-end group's effective capacitance rises over its 0.46 V swing
(+1.1% in capacitance, -0.7% in frequency). The transient showed the cause: the pair's common source rises
from 0.215 V to 0.338 V while oscillating, so the pair's capacitance falls. An .ac run with CS held at
0.338 V gave 23.61 GHz with a residual conductance of +1.45 mS against the pair's 18.8 mS, which shows that
this is the oscillating bias. With the varactor average on top the model gives 23.37 GHz (-0.2%). A pair finger
driven with the measured waveforms in a transient of its own was tried first. It overstated the fall in the
pair's capacitance threefold and its conductance did not balance the tank's loss, so it was dropped.

**VREG sensitivity with the common source held.** The first model took the sensitivity from .ac runs at VREF
± 10 mV with CS held, which gave -6.3 GHz/V at tt, because the pair's Vgs then moves by the whole step. It
also divided by the gain from VREF to VREG at 100 kHz (0.076, above the reference filter's corner) instead
of the DC gain, which gave about -80 GHz/V. The model now runs the whole-circuit transient at VREF ± 10 mV and
reads VREG from the runs. At tt this gives -3.6 GHz/V, with the swing rising by 4.6% for 10 mV.

**Capacitance table that did not change.** The first C-V deck stored each point with `let` after a `destroy`
of the analysis plot, and wrote the same value for every gate voltage (hand run). Each point is now printed
with `echo` before the plot is dropped.

**Tests that passed on any capacitance.** `pytest.approx` adds an absolute tolerance of 1e-12, so a
comparison of femtofarads passed whatever the value, and a factor of two in the tank capacitance went through
(test_model_terms.py). The tests now compare in fF or pF, or set the absolute tolerance to zero.

**Model frequency 1% low at ss_cold.** With the tap groups on the follower, the model's frequency at range 0
and mid-tune came out 1.038% below the whole-circuit transient at ss_cold, over the 1% limit, and 0.846% at
tt, 0.77% at ss_hot and 0.53% at ff_cold (model bench through `signoff sim`, extracted core); on the earlier
core it was 0.82% at ss_cold. At ss_cold the .ac resonance with CS held was 23.468 GHz against the
transient's 23.653 GHz, and the varactor average moved it a further 60 MHz down. Hand runs on the model's own
ss_cold decks looked for the cause. VTS in the transient stayed within 3 mV of its operating point and VB1
within 0.3 mV of T1, and VTUNE swung by 12 mV either way while the core oscillated. With every tap finger
replaced by a fixed capacitor of its C-V value (10.07 fF and 9.15 fF) the .ac resonance fell to 23.177 GHz,
so a finger added less in the tank than the C-V run said. A single finger in .ac at 23.5 GHz showed why:
10.08 fF as the C-V deck placed it, 7.39 fF as the extraction writes it. The extracted devices carry the kit's
pre_layout = 0, which drops the overlap and fringe capacitance that the schematic device estimates for its
wiring, and the C-V deck used the kit's default of 1. The model now reads the flag from the netlist's varactors
and runs the C-V deck with it. Its frequency then agreed within 0.999% at ss_cold and 0.686% at tt (model
bench, extracted core): the row is met, with no margin at ss_cold, and the rest of the gap lies in the .ac at
the oscillating bias, which the fixed-capacitor run also showed (23.177 GHz against 23.415 GHz in its own
transient).
