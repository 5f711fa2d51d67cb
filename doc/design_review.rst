Design review
=============

The plan of sousplit was reviewed before design by reviewers who had no part in it. They worked concrete
cases through the plan by hand, recomputed its budgets against the kit's model cards and reported only faults
that they could show. A second reading of the plan and specification added case R1. The table keeps each
finding, its fix and the run that covers it. "Schematic" means the run simulated the leaf cells' xschem
netlists with estimated wire loads. No layout has been drawn yet.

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
     - vco bench: gate ends peak at 1.25 V at tt. The model that prints signal power, Q and F is not built yet
       (pending).
   * - DR3
     - Varactor gate bias resistors of 10 kOhm add about -99 dBc/Hz of FM noise at 1.6 GHz/V.
     - breaks phase_noise
     - About 1 kOhm per gate (rppd, 1.05 kOhm at typ).
     - Model term not built yet (pending). Note that the measured Kvco is steeper than planned (design notes).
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
     - Row pushing. The model's k_vreg is not built yet (pending).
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

Changes to the plan made during design
--------------------------------------

These changes were made while the blocks were designed, each for a failure recorded in the design notes. They
have not yet had an independent review of their own.

- The LDO has a lead network that the plan did not list: a 204 pF MIM on the pass-device gate, returned to VDD
  through 580 Ohm of rppd, beside a 3.8 pF MIM from the gate to VDD. Without a lead network the phase margin
  was 32 degrees at light load, and the first one (returned to VSS) let a supply edge reach the pass device's
  Vsg (DR11).
- The bias block drives its reference PMOS gate from a source follower, which closes a local loop with its own
  compensation, because a plain PMOS diode leaves the reference NMOS in triode at 1.08 V.
- The LO buffer has no neutralizing capacitors (see DR7) and its load has a parallel rsil resistor on each
  output (see DR9).
- The pair's common source settles near 0.4 V rather than 0.25 V, so the pair runs at about 4 mA rather than
  5.5 mA. The small-signal loop gain still reaches 1.59 at its least (DR1).
