# Phase-noise and tuning model

The model is the `model` bench of signoff/sousplit.toml (`python3 model/vco_model.py`). It runs at every
corner on the netlist that signoff hands it, which holds the extracted core and the schematics of the LDO,
bias block and buffer, and it uses the same RF-mode devices and whole-circuit testbench as the other benches.
Its phase noise is an estimate from .noise and small-signal .ac runs, because ngspice has no periodic noise
analysis, and the bench prints a note that says so.

To run it at one corner while you work on the circuit:

    signoff sim signoff/sousplit.toml model --corner tt --out build/signoff/model_tt

Each run writes its decks and logs under $SIGNOFF_DIR, with the phase noise of the worst point against offset
in pn_curve.txt and the tuning curve in tuning.txt.

## Runs

| Run | Deck | Setting | Gives |
|---|---|---|---|
| Transient, 2 ns, kicked to full swing | benches/model_tran.sp | range 0, mid-tune, VREF at 0.9 V and at 0.9 V ± 10 mV | frequency, tap swing, average of the pair's common source (CS), VREG |
| Operating point and .noise, 100 kHz to 10 MHz | benches/model_shift.sp | whole circuit enabled, range 0, at each of the five VTUNE points | level of VTS, the tap groups' sources and drains, and its noise |
| Varactor C-V, .ac at 24 GHz | benches/model_varactor.sp | one finger of each group, gate from -0.4 V to 2.0 V, five VTUNE levels, the tap groups' channels at that point's VTS | capacitance against gate voltage |
| .noise, 100 kHz to 10 MHz | benches/model_noise.sp | whole circuit enabled, range 0, mid-tune | noise at VREG, VREF_F, T1, T2, VB1, VB2 and each varactor gate, and the bias levels |
| .ac and .noise, 17 to 32 GHz | benches/model_tank.sp | both ranges, five VTUNE points from vtune_min to vtune_max | differential admittance at the taps with CS held at its oscillating average, with the pair quiescent and with EN low, node ratios, and the tank's input noise current |

The varactor sizes are read from the netlist, so the C-V run follows the drawn core. No result is shared
with another bench and nothing is cached.

## Terms

At each point the model evaluates these terms. G is the tank's conductance at the taps with EN low, C the
differential tank capacitance from the susceptance slope, A the peak differential tap swing and fm the offset.

| Term | Formula | Inputs |
|---|---|---|
| Small-signal resonance | B(f0) = 0 | .ac with CS at its oscillating average |
| Loaded Q | Q = (f0 / 2G) dB/df | the same .ac, and G |
| Start-up margin | Gm / G, Gm = G - Re(Y) with the pair quiescent | .ac with the pair quiescent and with EN low |
| Noise factor | F = in² / (4kTG) | .noise of the tank's input current |
| Signal power | P = A² G / 2 | A from the transient |
| Large-signal varactor capacitance | Ceff = (1/π) ∫ C(V0 + a cos θ) sin²θ dθ | C-V table, the group's bias V0 and its swing a = A · abs(v_gate / v_diff) |
| Oscillation frequency | f = f0 / sqrt(1 + ΔC / C), ΔC = Σ 2N abs(v_gate / v_diff)² (Ceff - C(V0)) | the above, N fingers a side |
| Gate sensitivity | df/dVg = -(f / 2C) · 2N abs(v_gate / v_diff)² dCeff/dV0 | the above |
| VREG sensitivity | k = (f+ - f-) / (VREG+ - VREG-), moved to the other points by the varactor biases that follow VREG | transients at VREF ± 10 mV |
| Kvco | df/dVTUNE along the model's curve | the five points of each range |
| Leeson | L = (2FkT / P)(1 + (f / 2Q fm)²) | Q, F, P |
| FM, each noise source | L = (K vn)² / (2 fm²) | tap group gates (vn at one gate, taken as common to both sides), VTS (its noise at the point, against the sum of both tap groups' gate sensitivities, since it moves their channels together), VREG (its own noise), reference (50 nV/√Hz carried to VREG) |

The phase noise at 1 MHz is the sum of the terms, and pn_1mhz_dbc is the worst point, which the bench names.
freq_error_pct compares the model's frequency with the transient's at range 0 and mid-tune.

The .ac resonance at the quiescent bias lies 1.7% below the oscillating frequency at tt, because the pair's
common source rises by about 0.12 V while the circuit oscillates and the pair's capacitance falls with its
bias. The tank runs therefore hold CS at the transient's average, where the tank's residual conductance is
close to zero, and the varactor average is applied on top. The transient's swing and CS are used at every
point, which assumes that the swing is limited by the pair's voltage range rather than by the tank.

## Figures

Made by the model bench at each corner in the whole sign-off run of CI on a clean clone (commit b815e92), on
the redrawn core extracted with capacitance only, with the tap groups on the follower of VTUNE (view: model).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase noise at 1 MHz, worst point (dBc/Hz) | -98.75 | -99.38 | -98.22 | -97.44 | -96.37 |
| Leeson term (dBc/Hz) | -105.09 | -102.19 | -100.59 | -107.61 | -105.24 |
| VREG term (dBc/Hz) | -102.19 | -118.32 | -113.54 | -98.89 | -98.02 |
| Follower term, through VTS (dBc/Hz) | -105.30 | -103.89 | -103.67 | -106.82 | -106.05 |
| Varactor bias and ladder term (dBc/Hz) | -109.27 | -108.99 | -108.03 | -110.23 | -108.56 |
| Reference term, through VREF_F (dBc/Hz) | -122.06 | -141.48 | -136.92 | -114.55 | -113.96 |
| Loaded Q | 8.75 | 8.88 | 9.01 | 8.57 | 8.73 |
| Noise factor | 1.81 | 1.89 | 1.99 | 1.85 | 2.10 |
| Signal power (mW) | 0.97 | 0.42 | 0.43 | 1.52 | 1.37 |
| VREG noise at 1 MHz (nV/√Hz) | 3.69 | 3.47 | 4.58 | 3.04 | 4.04 |
| VREG sensitivity, transient pair (GHz/V) | -3.05 | 0.54 | -0.93 | -5.10 | -4.23 |
| Least start-up margin Gm·Rp | 1.71 | 1.43 | 1.33 | 2.10 | 1.89 |
| Transient frequency, range 0, mid-tune (GHz) | 23.819 | 23.689 | 23.747 | 23.592 | 23.628 |
| Model frequency there (GHz) | 23.655 | 23.477 | 23.616 | 23.513 | 23.562 |
| Model against transient (%) | 0.69 | 0.89 | 0.55 | 0.33 | 0.28 |
| CPU time of the run (s) | 163 | 154 | 139 | 194 | 174 |

The worst point is range 1 at VTUNE 0.775 V at every corner, where the tap groups step. The Leeson term is
the largest at the slow corners and the VREG term at tt and the fast corners; the follower's term through
VTS lies 1.7 to 8.0 dB below the largest. The -100 dBc/Hz stretch goal is met at no corner (best
-99.38 dBc/Hz, at ss_cold). The model's frequency agreement is at most 0.89%, at ss_cold. The model has no
term yet for the buffer's input gate bias or the pair's own low-frequency noise, and reads its swing at one
setting (signoff/pending, model items).

## Planted fault

The fault ldo_vref_filter_cap_missing leaves the LDO's VREF filter capacitor out of its schematic. On a patched
copy at tt, on an earlier core, the model gave 43.7 nV/√Hz at VREG and -76.5 dBc/Hz at the worst point (VREG
term -77.8 dBc/Hz, reference term -82.4 dBc/Hz), so the phase_noise row fails, while the frequency agreement
stayed at 0.20%. In the CI run of commit b815e92 the patched copy gave -74.24 to -88.35 dBc/Hz over the five
corners, and signoff counted the fault as caught by phase_noise.
