Design review
=============

The plan of sousplit was reviewed before design by reviewers who had no part in it. They worked concrete
cases through the plan by hand, recomputed its budgets against the kit's model cards and reported only faults
that they could show. A second reading of the plan and specification added case R1. After the first circuit
landed, a reviewer who had no part in it read the amended plan and the first circuit's netlists and found DR11
to DR15, and running the circuit as a user would found cases C1 to C6. A review of the drawn core and
the model found DR16 to DR22. The table keeps each finding, its
fix and the run that covers it. "Schematic" means the run simulated the leaf cells' xschem netlists with
estimated wire loads; "extracted" means the core came from its drawn layout, extracted for capacitance only
(c) or with wire resistance as well (rc).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and where it stands
   * - DR1
     - With the pair's gates and center tap both on VREG, Vgs is 0.9 V and gm/Id at most 4.4 per volt, so the
       loop gain at ss_hot is near 1 at 4.5 mA.
     - breaks startup or power
     - The pair's common source sits on the enable NMOS in triode (gate on VREG), bypassed by 1 pF. It settles
       near 0.4 V in oscillation, so the pair runs near Vgs = 0.5 V in moderate inversion at 4 mA.
     - ``make gm``: least small-signal loop gain 1.63 (ss_hot, range 0, VTUNE 0.1 V). Row startup met on the
       schematic, 2.83 ns worst of 40 runs.
   * - DR2
     - The tank holds about 0.5 mW once the divider drives the pair into triode, not 2 mW, so the Leeson term
       is about -98.7 dBc/Hz. Forcing more swing takes the gate ends to 1.6 V.
     - breaks the budget, risks phase_noise
     - Signal power budgeted from the triode-limited swing. A 1.5 V ceiling on every device, and the vco bench
       prints the highest gate-end voltage.
     - vco bench: gate ends peak at 1.25 V at tt. The model bench prints signal power, Q and F at each corner
       (0.92 mW, 9.06 and 1.65 at tt, worst point, extracted core).
   * - DR3
     - Varactor gate bias resistors of 10 kOhm add about -99 dBc/Hz of FM noise at 1.6 GHz/V.
     - breaks phase_noise
     - About 1 kOhm per gate (rppd, 1.05 kOhm at typ).
     - Model bench: the varactor bias and ladder term is -117.4 dBc/Hz at tt (worst point). Note that the
       measured Kvco is steeper than planned (design notes).
   * - DR4
     - A thin-oxide MOS capacitor in the 20 kHz VREF filter leaks, moving VREF_F and VREG by 0.1 to 0.25 V.
     - breaks ldo_regulation
     - The filter capacitor is cap_cmim (34 pF with 425 kOhm of rhigh).
     - Row ldo_regulation met on the schematic at every corner (0.9005 to 0.9074 V). The vco bench prints
       VREF_F (0.8998 V at tt).
   * - DR5
     - VREG had not settled when a 12 ns bench read it, which moved the pushing frequencies by about 18 MHz.
     - breaks ldo_regulation and pushing
     - Replica dummy load sized to the oscillating current (4.0 mA at tt), 370 pF on VREG, loop crossover 28 to
       47 MHz at nominal load. Steady-state figures are void when VREG moves by more than 1 mV in the read
       window.
     - vco, tuning and pushing benches. VREG moved by at most 0.33 mV in any read window of the whole run.
   * - DR6
     - An .ic released at t = 0 rings the tank at Q times the forced voltage, and a failed operating point falls
       back to a 10 us transient in which the VREF filter reaches only 71%.
     - start-up row unverifiable
     - EN's edge starts at t = 0 and time runs from its 50% point. The 1 mV condition is a differential current
       kick sized by a companion run with EN held low. The transient fallback is switched off in every bench,
       so an unconverged operating point fails the run, and the start-up figure is void when VREF_F or VREG at
       t = 0 differ by more than 1 mV from the idle state.
     - startup bench prints kick_mv (1.000) and both settling offsets (below 0.001 mV at tt).
   * - DR7
     - The buffer couples VDD into the tank through its bias mirror, the Miller path and a mixer-gate model whose
       Vgs crossed Vth.
     - likely breaks pushing
     - The buffer sits on DP and DN with its cascode gates on VREG, and the mixer-gate model is AC coupled and
       biased at 0.6 V. The planned cross-coupled neutralizing capacitors were built and then left out: the
       cascode alone holds the input capacitance within 0.035 fF over the supply range, and the neutralizers
       cost 10 to 16% of the buffer's gain at the band's top edge.
     - ``make buffer-admittance``: input capacitance moves by at most 0.035 fF per side. Row pushing.
   * - DR8
     - The core's sensitivity to VREG is 0.7 to 1.4 GHz/V, so 5 mV of line regulation gives 10 MHz of pushing.
     - margin risk on pushing and phase_noise
     - Line regulation of at most 3 mV (2.6 mV worst with the bias current 25% off).
     - Row pushing. The model bench measures -2.1 to -5.4 GHz/V in the oscillating circuit (transients at
       VREF +/- 10 mV, ss_hot to ff_cold), larger than planned, and its VREG term dominates the phase noise.
   * - DR9
     - A Q = 15 tuned load gives only 0.4 to 0.51 of its mid-band swing at the band edges.
     - breaks buffer_swing
     - A 1.08 kOhm rsil resistor from each output to VDD lowers the load's Q. Its corner spread works against
       the buffer's gm spread. The load is centred near 24.5 GHz, the middle of the band over all corners.
     - Row buffer_swing on the tuning bench, which reads the least swing of the four tuning ends.
   * - DR10
     - Honest run lengths made CI 490 to 560 CPU-minutes.
     - breaks CI
     - Mismatch samples run only on the short start-up bench. Long runs are limited to the steady-state and
       pushing benches.
     - CI prints each bench's run time. The first whole run took 45 CPU-minutes.
   * - R1
     - The start-up bench did not fix RANGE and VTUNE. The tank's parallel resistance falls with frequency, so a
       mismatch sample that starts in time at the top of the band can miss 5 ns at the bottom.
     - breaks startup at one setting
     - The start-up bench runs range 0 at vtune_min. ``make gm`` sweeps both ranges at five VTUNE points at every
       corner and finds the least loop gain there at every corner.
     - Row startup (8 samples at each corner) and ``make gm``.

   * - DR11
     - A lead capacitor returned to VDD through 1.1 kOhm still lets a 1 ns supply edge reach the pass device's
       Vsg, which gives 30 to 45 mV on VREG against 25 mV, and 8 to 10 mV against 10 mV for the 100 ns ramp.
     - breaks the supply_step rows
     - The pass-device gate carries 238 pF of MIM returned to VDD through 390 Ohm, the OTA has a thick-oxide
       NMOS input pair and strong-inversion mirror loads, and VREG carries about 1 nF of MOS decoupling.
     - supply_step bench, ldo_loop. Schematic, second LDO design: 14.0 to 18.4 mV for the step and 4.2 to 5.3 mV
       for the ramp at every corner. Extracted core with the follower of VTUNE: 18.0 to 22.7 mV for the step at
       every corner; the ramp was not run to its end. The bench is outside CI with the extracted core (too long),
       as signoff/pending says.
   * - DR12
     - A varactor bias ladder on VREF_F pulls VREG down through the VREF filter resistor (0.794 V with a 1 MOhm
       ladder).
     - breaks ldo_regulation
     - The ladder runs from VREG with an RC filter at each tap (1 MOhm of rhigh and 3.7 pF of MIM), and the core
       has no VREF_F port any more. The gate-end group is biased by the coil's center tap.
     - Row ldo_regulation; vco prints VREF_F.
   * - DR13
     - No gate level at or below 0.9 V moves a group's step above 0.8 V, so spans of 1.5 and 1.7 GHz need more
       than a 2 GHz/V ceiling allows.
     - the Kvco ceiling and the span targets conflict
     - Three varactor groups spread the steps over the tuning range, with the ceiling at 2.5 GHz/V: the gate-end
       group at VREG (0.9 V) on VTUNE, and two tap groups at 0.87 V and 0.70 V whose channels sit on VTS, the
       output of an NMOS follower of VTUNE inside the core. The follower lifts their steps by about one
       threshold, which no gate level at or below 0.9 V could do, and its threshold tracks the varactors' over
       the corners. Without it the slow corners reached 2.65 to 3.05 GHz/V on the drawn core.
     - ``make kvco`` (0.1 V steps, every corner, extracted core), rows span_range0 and span_range1. On the drawn
       core the wiring diluted the varactors and the spans fell to 1.0 GHz, so every group grew by a third; the
       follower came after that (design notes, "Tuning reach too short at the slow corners").
   * - DR14
     - The kit's MOS model runs quasi-static without rfmode, so the tank's device losses were invisible and the
       whole circuit did not oscillate with the pair in RF mode.
     - breaks startup, core_startup and phase_noise in silicon
     - Every tank device (pair, varactors, bank switch, buffer inputs) is an RF device drawn and simulated as
       single-finger instances, because sign-off simulates extracted RF devices finger by finger. The core was
       resized on those models (pair of 12 fingers of 5 um per side, varactors at 0.15 um).
     - ``make gm`` (least loop gain 1.59 at ss_hot, schematic, run with the earlier 52 um enable device), rows
       startup and core_startup on the extracted core: 3.26 ns and 3.40 ns at ss_hot with no mismatch sample
       (``signoff sim``), after the enable inverters were widened so that the pair conducts before the kick dies.
   * - DR15
     - Capacitance-only extraction misses the lead inductance at the tank pins.
     - margin risk on the coverage rows
     - The tap and gate-end pins sit on the core's top edge over the pair. Each lead's inductance is estimated
       from its drawn length and width (27 pH at each tap, 21 pH at GP and 19.5 pH at GN on the redrawn core)
       and added to the coil model at the pin, and the coil was scaled to re-centre the band on the extracted
       core.
     - tuning bench on the extracted core.
   * - DR16
     - The tank's RF currents returned through the core's thin DC lanes: 96, 86 and 72 Ohm across the varactor
       groups, 89 Ohm from the bank plates to the switch, 19 to 29 Ohm from the pins to the pair, on the core
       extracted with wire resistance, where the whole circuit did not oscillate.
     - breaks every tank row in silicon while sign-off passes
     - Each varactor group is one row on the axis whose P and N fingers share diffusion, the bank switch sits
       between its plates, the pair reaches its pins on TopMetal1 through via arrays, and its sources join on
       a metal2 band under the drains. The core's own configuration extracts with wire resistance
       (parasitics = "rc"), and the rc_paths bench holds eleven paths at 1 Ohm each.
     - rc_paths rows: every path within 1 Ohm (common source 0.89 Ohm). The lost loop gain leaves
       core_startup unmet at the slow corners on the rc extraction (signoff/pending, design notes).
   * - DR17
     - The model's frequency agreement is read at one setting, with one operating point for every point.
     - the model misses the 1% agreement away from mid-tune
     - Not built yet: the model runs at one point. It is the next step of the model.
     - model bench; stands in signoff/pending as not built.
   * - DR18
     - The power was read at range 0 mid-tune only; range 1 at VTUNE 1.0 V read 12.51 mW at tt.
     - risks the power row at another setting
     - The buffer's mirror is 12.6:1, which halves its idle current, and the tuning bench prints the power at the
       four tuning ends with a test that the supply current has settled over the read window. The replica
       matches the oscillating current and is released after the enable device conducts, so the supply
       current settles within the window.
     - Own row power_tuning_ends (tuning bench, tt, at most 12 mW).
   * - DR19
     - The buffer's input gates were biased from IB_BUF with no filter, 27.6 nV/sqrt(Hz) at 1 MHz at tt.
     - likely breaks phase_noise
     - A 2.19 MOhm and 17 pF filter between IB_BUF and 0.53 kOhm gate resistors. The model's own term for this
       node is not built yet.
     - Own row buffer_gate_noise (ldo_noise bench, every corner, at most 3 nV/sqrt(Hz)).
   * - DR20
     - The model's VREG term uses the DC sensitivity at 1 MHz, where the ladder taps sit behind their filters.
     - the worst point and the largest term are misplaced
     - Not built yet.
     - model bench; stands in signoff/pending as not built.
   * - DR21
     - Both start-up benches called a dead oscillator met: with no floor, a core that never starts reported about
       0 ns (core_startup printed -0.02 ns with 0.2 nV at the taps on the rc extraction).
     - the start-up rows could not fail
     - The figure is void unless the final amplitude clears 100 mV across the taps (core_startup) or 250 mV at
       the output (startup) and the 90% point comes after EN's 50% point.
     - The first drawn core on its rc extraction now prints failed at every corner (design notes).
   * - DR22
     - The model has no term for the pair's and enable device's own low-frequency noise through the common
       source.
     - margin risk on phase_noise
     - Not built yet.
     - model bench; stands in signoff/pending as not built.
   * - C1
     - VDD ramped 1.08 to 1.32 V in 100 ns raised VREG by 84 mV on the first circuit.
     - breaks the supply_step rows
     - As DR11.
     - supply_step bench.
   * - C2
     - VDD stepped in 1 ns raised VREG by 158 mV, still 138 mV high 15 ns later, and the output swing doubled.
     - breaks the supply_step rows
     - As DR11.
     - supply_step bench, which also holds the least output swing through both edges.
   * - C3
     - The steepest Kvco at 0.1 V steps was 6.3 GHz/V (range 1) and 5.5 GHz/V (range 0) at tt.
     - breaks the Kvco ceiling and the phase-noise budget
     - As DR12 and DR13.
     - ``make kvco``.
   * - C4
     - With the whole circuit as its load the LDO loop had only 32 dB of gain at 10 kHz.
     - loose regulation and pushing
     - The ldo_loop bench loads the LDO with the whole circuit at EN high and EN low as well as with 10% and
       150% ideal loads, and prints every margin under pm_deg.
     - Row ldo_stability.
   * - C5
     - With wire resistance the replica reached VREG, VSS and REP through 40 Ohm lanes, drew 2.0 mA against
       5.5 mA, and VREG sagged after enable.
     - breaks startup in silicon
     - Sheets and via arrays on all three.
     - Rows enable_step and startup_rc.
   * - C6
     - The datasheet gave capacitance-only swing, band and Kvco as the drawn core's, without the power-up wait;
       with wire resistance range 0 holds 181 mV at ss_hot.
     - misleads the LO chain's design
     - The datasheet says so.
     - Pending row whole_circuit_rc.

Changes to the plan made during design
--------------------------------------

These changes were made while the blocks were designed, each for a failure recorded in the design notes. They
have not yet had an independent review of their own.

- The LDO has a lead network that the plan did not list: 238 pF of MIM on the pass-device gate, returned to
  VDD through 390 Ohm of rppd. Without a lead network the phase margin was 32 degrees at light load, and the
  first one (returned to VSS) let a supply edge reach the pass device's Vsg (DR11).
- The LDO's OTA input pair is a thick-oxide NMOS pair (sg13_hv_nmos, 800 um by 0.45 um). Its higher threshold
  keeps the OTA's tail in saturation at ss_cold and 1.08 V, where the thin-oxide pair could not be both quiet
  and low enough.
- The varactors' first group sits on the gate ends (GP, GN) with no coupling capacitor, biased at VREG
  through the coil. The two other groups are coupled to the taps by MIM and biased at about 0.72 V and 0.52 V from
  the filtered ladder on VREG.
- The bias block drives its reference PMOS gate from a source follower, which closes a local loop with its own
  compensation, because a plain PMOS diode leaves the reference NMOS in triode at 1.08 V.
- The LO buffer has no neutralizing capacitors (see DR7) and its load has a parallel rsil resistor on each
  output (see DR9).
- The pair's common source settles near 0.4 V rather than 0.25 V, so the pair runs at about 4 mA rather than
  5.5 mA. The small-signal loop gain still reaches 1.59 at its least (DR1).

Logic
-----

sousplit has no clocked logic. The enable and range inverters run on VREG inside the analog core and are
simulated with it, so the macro owes no logic testbench, reset test or OpenROAD flow.
