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
raises gm per milliampere. The gate ends now peak at 1.39 V at ff_cold.

**Band too low with the real buffer.** The tank was first tuned with 15 fF of buffer input per tap, but the
neutralized buffer presents about 50 fF and 0.33 mS per side. The band fell by about 0.7 GHz. The coil was
reduced from 0.19 nH to 0.184 nH per half.

**Ranges wider than needed.** The first whole run gave spans of 1.57 and 1.82 GHz at tt and a union from
22.67 to 25.22 GHz, while the union's top at ff_cold had only 30 MHz of margin. The corners move the band's top
by +2% (ss_hot) to -2.3% (ff_cold), more than its bottom, because the varactor's depletion capacitance follows
the threshold voltage. The varactors were narrowed from 52 um to 46 um, which raised the bottom of range 0 more
than the top of range 1.

**Steep tuning curve (open).** One group of inversion-mode varactors with its gates on VREF_F changes from
inversion to depletion over about 0.3 V of VTUNE (0.4 to 0.7 V). Kvco there reaches about 4.6 GHz/V in range 1
at tt (`make plots`), against the plan's 2 GHz/V at the steepest. The varactor bias resistors and VREF_F reach
the phase noise through Kvco, so this must be fixed before the phase-noise model is trusted. Splitting the
varactors into groups whose gates sit at different bias voltages would spread the transition.

## Regulator and bias

**OTA latched.** With 8 um mirror loads the LDO's operating point latched with VREG at 1.197 V, the mirror node
at 0.35 V and M1 in triode, because 0.9 V was at the OTA's upper input limit. The loads were widened to
100 um, which lifts the mirror node to VDD - 0.5 V.

**Phase margin 32 degrees at light load.** The output pole of 370 pF on VREG dominates, and the OTA's gain at
crossover was too high. A lead network (1.1 kOhm of rppd and a 480 um by 10 um NMOS capacitor from the pass
gate to VSS) sets the OTA's gain near crossover. The margin is now 53 to 69 degrees from 10% to 150% load.

**Regulation error at 1.08 V.** The input pair fell into triode because the pass gate and the mirror node sat
below VREF_F minus a threshold, leaving an OTA gain of 4 to 7. The pass device was widened from 960 um to
3000 um, so its gate sits near the mirror voltage at nominal load.

**LDO noise (open).** VREG carries 13.8 nV/sqrt(Hz) at 1 MHz at tt, against the plan's 5 nV/sqrt(Hz). The wide
mirror loads run in weak inversion with four to five times the input pair's gm, and a wider input pair breaks
line regulation at ss_cold. The model will show whether this term matters against -95 dBc/Hz.

**Varactor gate leakage moves VREF_F.** At VTUNE = 0.1 V the varactor gates draw about 2.7 nA through the
425 kOhm filter resistor, so VREF_F sits 1.2 mV below VREF. The start-up bench first compared VREF_F with VREF
and voided a correct run. It now compares VREF_F at t = 0 with its idle value in the companion run, and the
transient operating-point fallback is switched off, so the case the check was meant for fails the run.

**Plain bias mirror failed at 1.08 V.** Only 0.18 V separates VDD from VREF there. A PMOS diode from VDD left the
reference NMOS in triode, and the output currents moved by 40% over the supply range. The reference PMOS gate
is now driven by a wide NMOS source follower from the reference drain, which keeps both devices saturated.
The follower closes a local loop, which needed a 3.75 pF MIM capacitor with a 5 kOhm zero resistor (phase
margin 68 degrees at worst). A thin-oxide MOS capacitor there leaked 45 to 200 nA and was replaced by MIM.

## LO buffer

**Output above 1.5 V (open).** The tuned load centres OUTP and OUTN on VDD, so at 1.32 V any swing above
180 mV per side puts the cascode drain more than 1.5 V above its bulk. At ff_cold the outputs swing up to
500 mV per side. The 250 mV differential minimum at ss_hot and the band's width leave no room for a swing
that also stays under this ceiling at ff corners, so the ceiling stands as an open item.

## Testbenches

**Measures of an earlier run not found.** A `meas` result lives in the plot of its own transient, so the
start-up bench could not read the companion run's idle levels after the main run. They are carried in
control-language variables.

**Supply that did not follow the corner.** The harness picks vdd, vdd_min or vdd_max by number, and the sign-off
tool could not see {vdd} in a parameter expression. The supply source now carries the expression itself.
