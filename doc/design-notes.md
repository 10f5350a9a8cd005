# Javlo design notes

Each design failure met while building Javlo: what failed, its cause, and the fix. The runs named are block
runs of the first cut (ngspice on the leaf with ideal stand-ins for its neighbours) unless a bench is named.

## csa

- **Op-amp gain too low (A0 ~1600).** Cause: the NMOS load's cascode had gm*ro ~30, M3 sat near triode and M1's
  ro was low at 0.13 V of V_SD. Fix: a regulated cascode (booster MGB, MGP) on the load, a longer cascode and a
  bleed resistor RB from n1 (A0 ~8900 at typ).
- **pA mirrors built of NMOS failed at fast_hot.** Cause: sg13_lv NMOS of a few um conduct 0.3-2.5 nA at
  V_GS = 0 at fast_hot, more than a pA tail. Fix: pA currents only from PMOS dividers; NMOS only at nA levels or
  narrow and long (0.3u/20u).
- **A diode-connected NMOS could not carry pA.** Cause: its V_DS equals V_GS, deep in weak inversion. Fix (first
  cut): a follower-driven diode; later removed with the pA integrator (below).
- **The first integrator latched with csa_out high.** Cause: an NMOS-pair output cannot fall below its tail
  node. Fix: outputs taken through dividers (first cut), then a folded (symmetrical) OTA output.
- **Load and bias noise dominated (ENC 1350 e).** Cause: the load's gate filter sat mid-band and vcasp was
  unfiltered. Fix: CF raised to 20 pF on the load's gate, an RC on the cascode gate.
- **The .op failed or fell back to the transient op** (channel benches pulse and idle, slow_cold railed with
  csa_out 366 mV above vrefc; typ, slow_hot and fast_cold needed gmin or source stepping). Cause: a pA
  integrator and pA mirrors inside a DC loop with a gain of ~1e4 left Newton a tiny basin; exact nodesets did
  not help. Fix: nA-level paths: the reset is an NMOS pair at ~12-20 nA divided ~1:100 by a PMOS mirror into
  `in` (~75 pA at balance); the leakage path is an integrating OTA at ~2 nA into a 20 pF cmim, a degenerated
  PMOS V-I converter and a 50:1 NMOS sink mirror. Only MA4 runs below 1 nA. The .op now converges at every
  corner (slow corners through dynamic gmin stepping, which completes).
- **A slow 27 % tail on csa_out** (pulse bench at typ: 73 % of the step in 0.5 us, the rest over ~5 us; gain
  84 mV/fC). Cause: the cascode M2 (320u/4u) had ~9 pF of gate-source capacitance on a 5 pF, 500 kOhm gate
  filter, so the gate followed n1 and recovered over microseconds (a pole-zero doublet). Fix: M2 128u/2u and a
  local 500 kOhm / 20 pF filter, with C well above M2's Cgs.
- **The integrator's output railed at slow_hot** (csa_out 24 mV below vrefc). Cause: an NMOS-pair OTA output
  cannot go below its tail plus ~0.1 V, where the PMOS V-I converter needed it. Fix: folded OTA output.
- **A false operating point at fast_hot** (csa_out 294 mV high). Cause: the folded mirror's NMOS 2u/4u leaked
  4.3 nA at V_GS = 0, as much as the tail. Fix: 0.3u/20u devices.
- **Tail currents at a fifth of design.** Cause: narrow, long sg13_lv NMOS carry far less than W/L predicts in
  deep weak inversion. Fix: sizes set by simulation from one reference diode.
- **The csa's DC loop had 29-42 degrees of phase margin** (stability bench, first run on the csa above: 41.6 at typ,
  30.8 at fast_cold, 29.2 at fast_hot; hand estimate 31 at fast_hot). Cause: the loop's zero gm_i g_s / (CINT g_r)
  sat at 1.5-3x the reset loop's crossover g_r / Cf1: gm_i 23-70 nS, and the sink's gain ran from 3.6 nS at
  slow_cold to 40 nS at fast_hot because its 15u/2u diode sat at V_GS = 38 mV at fast_hot, out of saturation (1:31
  there, 1:372 at slow_cold). Fix: a 7:5 cross-coupled integrator pair (gm_i = gm/6, 4-8 nS at nA branch
  currents), a sink mirror of matched 0.3u/8u units (1:50) behind a 1.9 MOhm V-I (g_s 8.4-11.6 nS): the zero at
  0.11-0.16 of the crossover, 80-82 degrees at every corner.
- **A 100 fC hit wound the DC loop up** (saturation, R4: csa_out overshot to 1.0 V at typ and rang for over 1.5 ms).
  Cause: while csa_out sat at 0.2 V the integrator drove its full tail current into CINT, so the sink was far past
  the gate current when csa_out came back. Fix: the integrator's tail is a copy of the reset pair's out-side
  current (zero ~0.1 V below vrefc) plus a 60-100 pA floor: 100 fC now settles within 20 mV in 0.94-1.88 ms with
  3-9 mV of overshoot (26 mV at fast_hot, below).
- **The first power-up never settled** (whole channel from zero at slow_cold, csa as before R4: csa_out swung rail
  to rail every ~18 ms and the run stopped at 33 ms with 'timestep too small' at `in`). Cause: once csa_out rails,
  the DC loop is a relay driving a double integrator (CINT and the 41 pF at `in`): the sink slews by nA while the
  reset, its only damping, is worth ~100 pA, so each cycle shrinks by only 4x the reset's balance current. Fix: a
  clamp from `in` to csa_out (MCL) that conducts only with csa_out near ground, holding `in` while the sink is
  short, and its twin MCS into the integrator's tail, so the sink catches up in proportion to the clamp's current.
- **With its tail gated, the integrator took > 60 ms to catch up at power-up** (slow_cold). Cause: the sink starts
  off (CINT to vdd holds vint at VDD) and vint had ~0.34 V to travel on a ~0.1 nA drive. Fix: MCS at 6x the clamp
  (and the clamp at 8-12 nA with csa_out at 0): slow_cold now reaches vrefc 33 ms after the ramp (powerup bench).
- **The gated integrator still drifted during a hit at fast_hot** (the tail kept 0.3-0.8 nA with its gate at 0; the
  pull mirror then gave 33 % more than it was fed). Cause: sg13_lv NMOS leak 0.1-1.5 nA at V_GS = 0 at fast_hot
  (0.3u/20u: 0.36 nA, 1u/16u: ~0.8 nA with 0.85 V across), and a weak-inversion mirror whose diode sits at ~1 U_T
  follows its V_DS. Fix: a 3-stack tail of 0.3u/20u, a cascoded pull mirror (its V_DS matched), a long floor device
  instead of a mirrored one. Left: the pull cascode's own leakage still adds ~0.1 nA at fast_hot, so 100 fC
  overshoots by 26 mV there (9 mV at typ); CINT 30 pF took it to 19 mV, not taken for its area.
- **Longer pull-mirror devices (0.3u/40u, 0.3u/80u) or a 3-stack cascode lost the slow corners' .op** (Newton,
  gmin and source stepping failed, the transient fallback left the bias off). Cause: the DC loop's gain rose with the
  mirror's output resistance and its nodes sat far from any nodeset at slow_cold. Fix: kept the 0.3u/20u cascode.

- **The csa's DC loop had a latched state** (clean-clone CI run, threshold bench: 4 of 64 mismatch samples at typ,
  seeds 2, 41, 59, 63, gave no threshold). The .op converged to csa_out 1.185 V (near VDD), `in` 0.489 V, vint
  0.074 V; a 3 ms transient from it did not move and 700 fC changed nothing. Cause: with csa_out near VDD the
  integrator's NMOS pairs are blind (their tail 4 mV under the PMOS-diode loads, both halves in triode with equal
  currents), so vint holds with the 50:1 sink at its maximum (8.06 nA), which balances M1's gate current at that
  low `in` (7.87 nA in strong inversion): csa_out stays railed. Power-up drives csa_out to the top rail, so a
  channel could also power up into it. Fix: MCH, a PMOS 1u/16u from csa_out to vint with its gate on vbp: off at
  the operating point (csa_out ~vbp + |Vtp| below its threshold), it conducts once csa_out nears VDD and pulls vint
  to the sink-off side; all 64 samples then give a threshold (samples 2, 41, 59, 63: codes 21, 0, 12, 0),
  csa_stability 79.8-80.1 deg and csa_level 0.96-7.27 mV at typ and fast_hot (signoff sim).

- **A dead channel at slow_cold: the integrator's mismatch exceeded its output range** (threshold bench, `signoff sim
  signoff/javlo.toml threshold --corner slow_cold --samples 16 -j 3`, run thr_sc16_nodeset: sample 2 gave 65238 e at
  code 16 and 48501 e at code 0, gain 11 mV/fC; its .op, converged, had csa_out 225 mV above vrefc, `in` 0.431 V,
  vint 0.660 V). Not a latch: the sample's .op from the level budget's nodesets and from 12 other starts (vint 0.3-1.0 V
  with csa_out 0.5-1.05 V), and its power-up from zero (powerup.sp with the sample's header, seed 2, 60 ms) all end in
  the same state (224.7-225.0 mV, `in` 0.4312 V). The range end is the integrator's: with the loop cut (csa_out and
  vint held by sources, a .dc of csa_out from 0.55 to 1.08 V) its pull exceeded its push at every csa_out, by 0.10 nA
  even with the pair fully steered (push MB4 1.93 nA, pull MB8 2.04 nA of a 3.4 nA tail). Only MCH, at V_SG =
  csa_out - vbp = 0.33 V, makes up the 0.10 nA, and that is where csa_out rests: the reset pair is at its end (all of
  its 10.3 nA in MA1, 132 pA into `in`), the sink is mid-range (0.58 nA), MCL is off, M2 is near triode (38 mV).
  Cause: the 7:5 pair gives push:pull 1.37:1 at full input at slow_cold (ln 0.31), and the pair and its three
  weak-inversion 1:1 mirrors (MB3/MB4, MB5/MB6, MB7/MB8) mismatch by a sigma of about 16 % of that ratio at -20 C
  (ln push/pull at csa_out = vrefc + 0.15 V over the 16 samples: mean 0.25, sigma 0.16, so ~6 % of channels below
  1). Sample 2 drew MB1B -5.2 mV (3 sigma), MB5/MB6 4.0 mV apart and MB7 +3.3 mV: pair 1.15 (1.37 nominal), MB6/MB5
  1.17, MB8/MB7 1.10, push/pull 0.95. Neither headroom nor vrefc: the bias's -67 mV on vrefc and the 1.08 V supply
  play no part (the pair is saturated near vrefc; pull wins at every csa_out); with MB1B's draw set to zero (alter)
  the same sample rests at vrefc + 38 mV. Seed 2 was also one of MCH's four latched samples at typ; weak-inversion
  ratios go as exp(dV/(n U_T)), so the same draw is worse cold.
  Fix: the pair 8:4 (MB1A, MB2A 8 units of 0.5u/2u; MB1B, MB2B 4) with the tail at MA1/10 (MA5 2u/2u): gm_i =
  4/12 of half the tail, as 7:5 gave, the same full-scale current, push:pull 2:1 (ln 0.69), and half the mirrors'
  offset current at balance. Runs on this csa (signoff sim; stability's csa copy updated): csa_stability 79.1, 80.8,
  81.1, 79.4, 78.4 deg (typ, slow_cold, slow_hot, fast_cold, fast_hot; 7:5: 79.9-81.7), blr_stability unchanged
  (47.9-54.7); threshold at slow_cold, 16 samples: every sample gives a threshold, no transient fallback, trimmed
  8946-10339 e (sigma 351), 4 pinned (2 at code 31; 5, 6, 14 at code 0, as with 7:5); at typ and slow_cold enc
  1144 and 974 e, gain 102.0 and 98.2 mV/fC, peaking 1.09 and 1.39 us, power 92.3 and 66.0 uW (unchanged), csa_level
  0.78 and 0.17 mV (7:5: 0.96, 0.33), at slow_hot, fast_cold, fast_hot 0.84, 0.61 and 7.86 mV (7:5 at fast_hot: 7.27);
  make powerup: csa_out within 20 mV 20.7 ms after the ramp (7:5: 36.9), sh_out 5.0 ms, a monotonic approach. The
  floor (MBF) and MCS drive the integrator through 4/12, not 2/12: power-up is faster, and 100 fC (saturation, typ,
  slow_cold, fast_hot) settles within 20 mV in 1107, 1802, 919 us with 12.8, 5.9, 30.9 mV of overshoot (7:5 in the
  same runs: 1151, 1875, 936 us; 9.0, 3.1, 26.2 mV), still one damped overshoot; a 2-stack floor would take it back.
  The kit drew new mismatch for the four pair devices when their finger counts changed parity (every other device
  kept its draw), so the threshold run's sample 2 is a new pair draw (threshold 8946 e at code 31: its sh_out rests
  25 mV over vref, as in the dead run, a shaper or blr draw, not the csa). With the 7:5 run's pair draws
  rescaled to the 8:4 areas (alter): sample 2 rests at vrefc + 31 mV, push/pull 1.30 at vrefc + 0.15 V (0.95 with
  7:5), and from zero it powers up to that level (within 2 mV 16.3 ms after the ramp); over the 16 samples so
  rescaled ln push/pull has mean 0.60 and sigma 0.16, 3.8 sigma from dead (1.6 with 7:5). Threshold at typ, 64
  samples (new pair draws): every sample gives a threshold, no transient fallback, sigma 77 e after trim, 1153 e
  untrimmed, 1 of 64 pinned (sample 41 at code 0).

## bias

- **vrefc spread too far over corners.** Cause: a purely PTAT vrefc (I*R) moved against the VDD-referenced
  headroom of the csa's PMOS side. Fix: vrefc = V_GS + I*R, target 0.72 V.

## shaper and blr

- **The blr loop rang** (a 1 fC pulse undershot by 45 mV). Cause: blr mirror units of 1u/4u at 2-5 nA put poles
  near 0.5-1 us, inside the loop. Fix: 1u/1u units, a faster output mirror, and the shaper's integration pole
  kept under about tau_d/2.
- **Systematic baseline offset of ~24 mV.** Cause: weak-inversion NMOS in this kit have a strong output
  conductance, and the two output paths' drains sat at different voltages. Fix: the Mps level follower puts the
  other path's drain at fb, so the ratio error is common to both paths.
- **fast_hot offset of 0.36 nA.** Cause: at ff and 60 C, NMOS carrying nA have V_GS of ~20 mV, so cascoded NMOS
  diodes went into triode. Fix: no cascodes; drains matched by the level follower.
- **A blr pole near 30 kHz.** Cause: a 40-unit series stack for the 40:1 division has a long channel transit.
  Fix: parallel units (ng=40) with drain matching.
- **A 40:1 ratio that came out 18:1.** Cause: one long output device against short units (reverse short-channel
  effect). Fix: the same unit geometry on both sides.
- **The first planted blr fault was not clean.** Cause: a tail 16x wider also starved the level follower's bias
  and gave a -5.7 nA offset. Fix: tail 4x, pair 4x longer (g_b kept), Mib 2x; the blr then still differentiates
  but its limit moves above the saturated swing.

- **Gain 83 mV/fC at typ with the real csa** (pulse bench; 109 with an ideal csa of 0.3 us rise). Cause: at a
  fixed ToT slope and blr knee (V_on) the gain goes as 1/tau_d, and the fast corners' peaking floor (0.87 us
  against the row's 0.8) held tau_d at ~0.6 us with a well-damped blr loop; the real csa also loses 8-11 % to
  its output impedance into Cc and ~6 % to finite A0. Fix: Cf2 from 21 to 10.6 fF (one unit) and Cx from 490 to
  387 fF (gain 118 at typ, 118 at fast_hot, 135 at fast_cold, 117 at slow_cold), accepting an underdamped blr
  loop (about a third of the peak as undershoot after a 1 fC pulse).
- **Gain 61 mV/fC at slow_hot** (pulse bench; 86 after the Cf2 change). Cause: vrefc rises from 0.663 V at
  slow_cold to 0.749 V at slow_hot (V_GS + PTAT I*R), leaving 0.326 V for the csa's input device and cascode at
  1.08 V; the cascode sits near triode, A0 falls to ~1200 and ~25 % of the charge stays on the strip (nodes
  frozen one at a time: reset path, leakage loop and sh_in changed nothing; vrefc forced to 0.70 V gave
  99 mV/fC). Fix: vrefc now hangs from VDD by a PTAT drop, vrefc = VDD - I_u*RX (bias), which is what the
  csa's PMOS side needs; the input device's V_SD is set by RCP (160k) against the cascode's replica, and the
  cascode is 256u/2u (slow_hot 104 mV/fC, pulse bench; 20 fC still leaves csa_out 0.53 V at slow_hot and
  0.62 V at slow_cold against the load's ~0.41 V).
- **Widening the cascode alone did nothing** (512u: 84.4 mV/fC at slow_hot). Cause: with the cascode's gate
  made from a replica at matched density, the input device's V_SD is I_u*RCP, so raising RCP only handed the
  headroom to the input device. Fix: balance the two through RCP and give the extra room by lowering vrefc.
- **A 512u cascode lost about 5 % of the gain.** Cause: its ~4 pF Cgs coupled the signal onto vcs through the
  20 pF filter capacitor. Fix: 256u/2u.
- **A tot run stopped with 'timestep too small' at fast_hot** (10 fC, as the comparator's hysteresis switched;
  9 and 11 fC ran). Cause: the default absolute current tolerance (1 pA) against a csa reset path of ~75 pA and
  gear at reltol 1e-4. Fix: abstol 0.1 pA in the sign-off configuration's simulator options.

- **The blr loop rang with 31-38 deg of phase margin** (R3; loop gain broken between sh_out and the blr's sense
  gate, ac at the .op, the five corners: 30.7 slow_cold to 38.3 fast_hot; after 1 fC sh_out undershot by 28-34 %
  of its peak). Cause: with Cf2 one 10.6 fF unit the loop's crossover g_b A_sf / Cf2 sat just above the shaper's
  integration pole (47 deg of lag at the crossover) and the blr's mirrors added 7-12 deg. Fix, after the attempts
  below: Cf2 two units of a smaller cmim (2.25 um, 8.1 fF; Cc 66 of the same unit), Cx 316 fF, the blr's mirror
  units halved (0.5u/1u) and its pair 0.5u/2.6u: 47.9-54.2 deg with the wire loads, gain 93.7-115.4 mV/fC,
  peaking 0.87-1.35 us; 1 fC now undershoots by 14-18 % of its peak and 4 fC by 42-78 mV, with one swing back
  (shape runs at the five corners with the wire loads, against 28-34 % and 77-113 mV before).
- **Cx alone could not buy the margin** (attempt 1 of R3). Cause: the peaking at the fast corners follows the
  integration pole: Cx 387 to 255 fF took the margin from 33 to 39 deg but the fast corners' peaking from 0.85
  to 0.73 us (row >= 0.8). Fix: the crossover lowered by Cf2 instead, with Cx near its old value.
- **A series rppd ahead of Cc cost gain without holding the peaking** (attempt 2 of R3: 156-830 kOhm, a pole
  R Cc of 0.08-0.4 us outside the loop). It raised the margin by 4 deg for 300 um (fb sees less of Cc at high
  frequency) but cost 7 % of the gain and added under 0.03 us of peaking. Not used.
- **The blr pair made longer (lower g_b) ran into the knee and slope rows** (attempt 3 of R3). Cause: at a fixed
  I_rec a lower g_b raises V_on = I_rec/g_b (155-165 mV at fast_hot against the own row's 160), and a lower
  I_rec raises the ToT slope (2.05 us/fC at slow_cold against 2.0). The gain identity G = K(zeta) S V_on / t_p
  (S V_on / t_p was 133-140 mV/fC at every corner) leaves only the damping to trade: Cf2 two units.
- **The ToT slope spread 2.2x over corners while the blr bench's recovery current spread 1.3x.** Cause: the blr
  bench feeds the blr from an ideal 1 uA reference; in the channel the tail follows the beta multiplier's
  I_u ~ T/R (2.3 nA of recovery at slow_cold, 5 nA at fast_hot in a 12 fC hit), and the tail's single narrow
  0.5 um PMOS mirrored the 4 um reference with a further +-13 % over process. Fix: the tail is a stack of seven
  4u/2u PMOS (the reference's own width, as the trimdac's units), +-4 % over process on the ideal reference;
  ToT slope 0.90-1.84 us/fC (design runs). The T/R part stays: it is the bias cell's.
- **tot stopped with 'timestep too small' at 10 fC at slow_cold** (node in, 0.6 us after the charge, on the
  repaired shaper; the same charges alone ran). Cause: a step history that the gear integrator could not
  continue at the 50 ns maximum step. Fix: the tot transients start at 10 ns with a 40 ns maximum step.

- **R12: thin margins of gain (92.2 mV/fC at slow_hot, 2 % inside 90), ToT slope (1.92 us/fC at slow_cold, 4 %)
  and blr phase margin (47.9 deg at slow_cold, 6 % over 45).** Aims: gain 99-144 at every corner and crossing,
  slope <= 1.8, blr margin >= 49.5, every row held. Before (drawn shaper and blr, `signoff sim signoff/javlo.toml
  pulse stability blr --corner typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2`, commit 64bd083): gain 92.2-113.3,
  peaking 0.911-1.391 us, blr margin 47.9-54.7 deg, V_on 120-152.5 mV. The attempts were run on the drawn cells'
  extraction with the changed devices edited into it (`--schematic` with that netlist as the cell's, base commit
  64bd083); the slope in them is a 5-charge least squares (4, 6, 8, 10, 12 fC) of the tot deck, which read 1.917
  and 1.295 us/fC at slow_cold and typ where the tot bench reads 1.917 and 1.292. Measured one lever at a time:
  mirrors 36:1 (below); Cx 14.5 -> 13 um +3.2 deg, -0.06 to -0.1 us of peaking, +1 % gain; Mld 4u -> 6u (1.5 uA)
  +4.6 deg, -0.10 to -0.16 us, +4 %; pair L 2.6 -> 3.0 um +1 deg, +1 % gain, V_on +5 mV (157.5 at slow_hot);
  Cf2 units 2.25 -> 2.1 um +7 % gain, -3.5 deg.
  - *Attempt 1, the slope by I_rec: the blr mirrors 36:1* (M3, M4 36 fingers; I_rec +10 %, V_on unchanged).
    Slope 1.751 at slow_cold, but gain 89.6 at slow_hot (below the row), margin 45.9 deg at slow_cold, peaking
    0.871. Cause: g_b/N and I_rec/N move together, so the crossover g_b A_sf/Cf2 rises with I_rec: tau_d
    shortens and the damping falls (G = K S V_on / t_p with S lower and V_on fixed).
  - *Attempt 2, gain and slope together: 36:1, Cf2 2.1 um units, pair L 3.0 um, and Mld 5u or Cx 13.5 um.*
    Gain 98.4 / 98.8 at slow_hot (120.8 / 121.3 at fast_cold), slope as attempt 1, margin 45.4 / 44.8 deg at
    slow_cold (the row's 45), peaking 0.831 / 0.851. Cause: with S and V_on held, G / (S V_on) = F / tau_d =
    F omega_c, so the gain at slow_hot and the slope at slow_cold together (+14 % on 92.2 / 1.917) need the
    crossover 14 % higher, the integration pole with it for the margin, and both shorten the fast corners'
    peaking (0.911 us against the row's 0.8): the three aims and the peaking row meet at one corner each
    (gain slow_hot, slope slow_cold, peaking fast_cold and fast_hot, V_on slow_hot) that the bias's T/R
    spreads apart.
  - *Attempt 3, attempt 1 with the margin bought back: 36:1, Mld 6u, pair L 3.0 um, Cf2 2.1 um units.* Gain
    100.1-123.0, slope as attempt 1, but margin 47.6 deg at slow_cold and peaking 0.791 us at fast_cold and
    fast_hot (below the row). Cause: as attempt 2; Mld's gm shortens the integration pole, the peaking with it.
  - *Kept: gain and blr margin; the slope stays at 1.92 us/fC at slow_cold (row 2.0).* Cf2 two 2.15 um units
    (14.9 fF; Cc keeps its 66 of 2.25 um), Mld 5u/2u (1.25 uA from the 4u/2u reference: the gain stage's gm
    +20 %), Cx 13.5 um (275 fF); blr, csa and bias unchanged. The gain is the figure that drawing the csa lowers
    (capacitance at `in`, n1 and csa_out) and was 2 % from its row; the slope is not lowered by it (Cf1's
    parasitic only lowers Cc/Cf1) and the blr margin must hold for the gain to be bought. Runs on the drawn
    cells (commit 489a943): `signoff sim signoff/javlo.toml pulse stability blr --corner
    typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2`: gain 111.8, 108.6, 101.0, 124.5, 112.9 mV/fC (typ,
    slow_cold, slow_hot, fast_cold, fast_hot), peaking 0.991, 1.231, 1.191, 0.811, 0.811 us, blr margin 50.84,
    49.98, 51.41, 50.16, 57.15 deg, csa margin 78.4-81.1 deg, V_on 120-152.5 mV, flat 1.0008-1.0067; `noise
    --corner fast_hot,typ`: ENC 1294.9 and 1177.8 e (1257 and 1144 before: the shorter shaping); `tot --corner
    slow_cold`: slope 1.896 us/fC (1.917 before), monotonic, 20 fC in 197 counts; `signoff sim
    signoff/crossings.toml pulse --corner ff_wcs_hot,ff_lowv_hot,ss_bcs_cold,ss_highv_cold -j 1`: gain 102.1,
    106.2, 119.2, 116.0 mV/fC, peaking 1.111, 0.851, 0.911, 1.171 us. sh_out after 1 and 4 fC at fast_cold and
    slow_hot (the peaking's and the gain's worst corners, the pulse deck's stimulus written out): one peak,
    an undershoot of 15-18 % of it after 1 fC (16-19 % before) and one small swing back, as before. The cost is
    the fast corners' peaking: 0.811 us against the row's 0.8 (0.911 before). The slope's aim needs more
    recovery current at slow_cold than at slow_hot, i.e. a blr tail that leans less on the bias's T/R, or a
    smaller Cc with Cf2 smaller still; left open.

- **20 fC overflowed the code on mismatched channels at slow_cold** (bench tot_mismatch, the whole extraction
  with the kit's mismatch, `signoff sim signoff/javlo.toml tot_mismatch --corner slow_cold --samples 32` at
  a60b72b: 4 of 28 working samples over 254 periods, 255-277, mean 206, sigma 18 %; the nominal channel 195;
  the finished bench and row on a worktree of a60b72b, 16 samples: missed, 264 counts, 3 of 16 over 254).
  Cause: past the knee ToT ~ (Q Cc/Cf1)/I_rec, and I_rec = I_tail/40 came through single small weak-inversion
  devices, M6 (one 0.5u/1u NMOS unit against M4's 40) and M7/M8 (1u/1u PMOS): on the blr bench's stimulus with
  mismatch (32 samples, slow_cold) I_rec's sigma was 19 %. Scaling a pair's area 25x in side runs of a first
  repair showed the NMOS and the PMOS step as its two shares. Fix: the I2 path divides in two steps whose single
  side is several units, M4:M6 = 40:16 (M6 sixteen of M4's units) and M7:M8 = 16:1 (M7 eight 1u/2u units, M8
  two of them in series), common-centroid in the drawing: I_rec sigma 7.1 % (64 samples, slow_cold), nominal
  I_rec, g_b and V_on within 2 % of before at five corners. On the whole extraction (`signoff sim
  signoff/javlo.toml tot_mismatch --corner slow_cold --samples 32` on this change, before the fixture's disc
  load): 160-232 counts, sigma 9 %; no sample over 254. What is left is the tail against its reference, the bias cell's own mismatch (each sample draws its own bias; the worst sample's vref sits
  10.5 mV low) and the two steps' remaining 5-6 % each; more needs more current in the mirrors (the d2 and d7
  poles are gm/C, so halving the sigma at the same poles takes four times the current), which was not done.
- **A first split (M6 ten units, M7:M8 10:1) put 41 deg of lag in the blr at 300 kHz** (blr bench's stimulus,
  ac of the current into fb, slow_cold; 13 deg before). Cause: Mib (0.15u/2u, 40 nA) starved the level follower
  once M7 carried I2 x 10/40 and not I2/40: the vs node slowed. Fix: Mib 1.5u/2u (0.41 uA at typ).
- **Twenty units of M6 put 8 deg more lag at 300 kHz into the blr than ten** (side runs at slow_cold, M7:M8
  20:1 against 10:1, the same follower). Cause: d2 is the pair's output and its pole is in the blr loop: M6's
  gates load it as M4's do. Fix: sixteen units; with the follower below, the lag at 300 kHz is 1.3-5.7 deg
  less than the one-unit design's at every corner.
- **With Mps 16u/1u at Mib's new current d7 sat 46 mV above fb** (I_off 0.10-0.14 nA, I_rec +2-5 %; on the whole
  extraction, `signoff sim signoff/javlo.toml pulse idle blr` at five corners: baseline 3.9 mV at fast_hot
  against 1.4 before, gain 96.9 mV/fC at slow_hot). Cause: Mps ran at about 2.5x M7's current density, so its
  V_SG was larger and M6's and M8's drains no longer matched M5's; weak-inversion devices here have a strong
  output conductance. Fix: Mps 24u/0.5u as six 4u fingers: d7 within 16 mV of fb, I_off 0.02-0.05 nA, baseline
  0.76-1.18 mV (same benches), and L 0.5u keeps its gate-source capacitance, the vs node's load, small.
- **One wide finger simulates another V_SG than the drawn fingers** (side netlist: Mps as one 32u finger raised
  vs by 80 mV and I_off to 0.27 nA, eight 4u fingers lowered both). Fix: the schematic's Mps is ng=6, as drawn.
- **The gain at slow_hot fell from 99.7 to 96.2 mV/fC with the matched recovery path** (whole extraction, `signoff
  sim signoff/javlo.toml pulse idle blr stability` at five corners on this change, before the fixture's disc
  load, against run F: slow_cold 107.4 to 103.6, typ 110.5 to 108.3, fast corners within 0.4 %; blr margin
  50.6-57.3 deg, csa 78.1-81.7 deg, now measured at all five corners). Cause: the identity G = K(zeta) S V_on / t_p at a fixed knee V_on: the recovery current in the channel is 2-3 % higher at the slow
  corners (the blr bench with fb 0.2 V below its level: 3.19 against 3.13 nA at slow_cold), which lowers the
  ToT slope S with the gain, and the blr loop's margin at typ and the slow corners rose 1.6-3 deg (less lag in
  the I2 path), which raises the damping. Not repaired: the row holds (7 % from 90), the slope at slow_cold is
  lower, and the third review's gain aim (99 mV/fC) is now missed at slow_hot; see the README.

## trimdac and comparator

- **The LSB ranged 2.8-5.3 mV over corners.** Cause: single narrow PMOS units (0.16u/2u) mirrored from a 4u
  reference suffer the narrow-width effect differently over corners. Fix: each unit is three 0.5u/2u PMOS in
  series (LSB 3.32-3.41 mV over corners, trimdac bench).
- **Code 16 was 1.6 LSB off.** Cause: the fixed sink in weak inversion (2u/4u): the kit's NMOS current rises
  ~25 % from 0.1 to 0.5 V of V_DS even at long L, and the diode sat at 0.17 V against out at 0.29 V. Fix:
  moderate-inversion 0.3u/8u units, so the diode node sits near out (code-16 error <= 0.39 LSB).
- **The trimdac bench's sweep ran into gmin stepping.** Cause: trim bits decoded with floor() behavioural
  sources inside a DC sweep. Fix: the code is a parameter, one operating point per code (alterparam, reset).
- **A fixed vbp nodeset caused gmin stepping at slow_cold.** Cause: vbp is 0.76 V at typ, 0.58 V at slow_cold.
  Fix: nodesets written from {vdd}.
- **With the bias cell's vbp the trim range missed +-40 mV at slow_cold** (R13; `signoff sim signoff/javlo.toml
  trimdac --corner typ,slow_cold,slow_hot,fast_cold,fast_hot -j 2` at cfae2db, code 0 / 16 / 31 in mV: typ -47.4 /
  -0.44 / +43.6, slow_cold -32.8 / +0.32 / +31.3, slow_hot -45.7 / -0.08 / +42.6, fast_cold -48.6 / -0.75 / +44.1,
  fast_hot -63.2 / -1.30 / +56.8). Cause: I_lsb mirrors the bias's I_u, 0.64x typ's at slow_cold and 1.46x at
  fast_hot (n U_T ln 8 / RS and process), and R_t (rppd, as RS) cancels only the resistor part: the LSB ran
  2.07-3.87 mV. Code 16 was the sink's: the 0.3u/8u diode sat at nd 0.21 V (fast_hot) to 0.32 V (slow_cold)
  against out at 0.29 V, and the kit's NMOS there gains ~27 %/V of drain voltage (0.3u/8u at fast_hot, 66.4 to
  67.3 nA from 0.25 to 0.30 V); the feed's PMOS units add 0.02 mV (sink replaced by an ideal 4x copy of the diode's
  current). Scaling R_t alone by 1.4 would have taken fast_hot's code 16 to -1.85 mV. A low-voltage cascode on the
  sink was tried and dropped: with out at 0.29 V and V_GS 0.21-0.34 V its node x sat 30 mV apart from the diode's
  (cascode drain conductance), code 16 -0.8 to -1.4 mV. Fix: R_t 184.8 um (three 61.6 um bars), sized for code 31
  >= +44 mV at slow_cold, no longer (the LSB sets the dispersion after trim); sink and diode units two 0.3u/8u in
  series: V_GS rises so nd sits 0.27-0.35 V, around out, and the drain conductance halves (a single 0.3u/16u does the
  same but is 98 um wide in the drawn rows). After (same command, e924bd9, extracted trimdac and bias): typ -66.8 /
  +0.17 / +63.0, slow_cold -46.7 / +0.54 / +44.8, slow_hot -64.6 / +0.43 / +61.4, fast_cold -68.4 / -0.06 / +64.0,
  fast_hot -88.3 / -0.21 / +82.7; LSB 2.95 (slow_cold) / 4.19 (typ) / 5.51 mV (fast_hot), DNL within 0.01 LSB at
  slow_cold and fast_hot (the codes looked at one by one), supply current unchanged (1.57 uA typ). Threshold at typ,
  `signoff sim signoff/javlo.toml threshold --corner typ --samples 16 -j 2`: before (cfae2db) sigma 43.5 e after
  trim, 828 e untrimmed, codes 6-26, 0 pinned; after (e924bd9 with threshold.py's LSB_MV 4.19) 63.9 e, 723 e,
  codes 10-21, 0 pinned (the sink units are new devices with new mismatch draws and twice the area). The larger
  LSB costs ~20 e of dispersion (LSB/sqrt(12): 54 to 75 e at ~100 mV/fC).
- **signoff/trimdac.toml could not run its bench** (spec: 'unknown subckt ... bias', since 4441384 put the bias
  cell into benches/trimdac.sp, which this configuration, listing the trim DAC alone, shared). Fix: its own block
  bench benches/trimdac_block.sp with the 1 uA stand-in of the other block benches; row code16 and its +-1.7 mV
  kept (half of the old 3.3 mV LSB, now stricter than half an LSB). `signoff run signoff/trimdac.toml`: SIGNOFF PASS
  (code 16 -0.33 typ, +1.14 slow_cold, +0.30 fast_hot mV on the stand-in).
- **The comparator's falling edge stopped the transient.** Cause: unfiltered ideal vbp and vbn stand-ins took the
  full-rail kick of the second stage. Fix: 1 pF on each stand-in, as the bias cell's filter capacitors do in the
  channel.

## Drawn cells (Magic Tcl, layout/)

- **The comparator's block bench ran out of its 2 minutes** (signoff sim signoff/comparator.toml
  comparator_block, typ, first run). Cause: one 112 us transient printed every 2 ns and a rerun at 0.1 ns for the
  delay; ngspice caps its internal step at the print step, so both ran ~10^6 PSP steps. Fix: two runs, a 100 us
  triangle at 20 ns for the trip points and, after alterparam, a 1.5 us step run at 0.2 ns for the delay (6 s).
- **The mirror load M3/M4 (one 2u/2u finger each) has no common-centroid order on shared diffusion.** Cause:
  with one finger a device, A B B A puts M3's drains on the outer strips, so the end dummies would have to sit
  on n1a. Fix: four 0.5u/2u fingers a device, dummy A A B B B B A A dummy with vss on every outer strip (LVS
  merges the parallel fingers; the same split on both sides keeps the ratio).
- **A dummy strapped by its gate to a signal net moves no row.** (planted fault, left dummy's gate on inp and
  its strap to tail left out: slow_cold hysteresis 65.0 against 64.6 mV, delay 13.4 against 12.1 ns, on
  Magic's extraction of the faulty GDS). Cause: its source, drain and body are one net, so it only loads inp.
  Fix: none needed in the design; the fault is aimed at the match (netgen drops only a dummy whose every pin is
  one net, so this one is an extra device), `fails = "lvs"`.
- **The trim DAC's R_t was no device** (signoff extract signoff/trimdac.toml trimdac, first run: "the resistor
  has no EXTBlock (111/0)", rppd 0 in the layout against 1). Cause: Magic's GDS leaves EXTBlock out, and the
  cell property MASKHINTS_EXTBLOCK wrote one fixed 111/0 box whatever coordinates it was given. Fix:
  layout/extblock.py (KLayout, run by make layout after Magic) draws EXTBlock over the pSD of each cell that
  holds PolyRes, which Magic writes as the resistor's poly grown by 0.18 um; DRC and the match then pass.
- **R_t as two 65 um bars in series** (the 130 um bar is longer than the whole cell): LVS adds series lengths;
  the second pair of heads raises R_t by ~0.2 % (LSB 3.325 mV extracted against 3.318 mV on the schematic,
  trimdac bench at typ).
- **trimdac: ten sink rows of series units** (R13 fix): unit A is fingers 1-2 and unit B fingers 3-4 of a row, each
  joined by its own inner strip; Magic DRC flagged those strips' metal1 (M1.d, 20 places) until each got a short
  stub. Everything above the sink moved up 17 um, R_t is three bars (area 6260 um2, signoff run
  signoff/trimdac.toml at e924bd9).
- **Tool facts met.** The kit's Magic startup file is libs.tech/magic/ihp-sg13g2.magicrc. magic::gencell
  places a device's lower left at the box; `getcell DEF child 0 0 parent X Y` then puts its centre where the
  script says. ngspice outside signoff (to look at a bench's waveforms) needs the kit's .spiceinit (its OSDI
  models) in the run folder.
- **shaper: Magic DRC flagged two metal1 risers beside gate contacts** (first drawing, M1.b). Cause: Mld's gate
  contact is below it (botc), where the generator moves the active area 0.095 um up, so the gate riser missed
  the bar; Msf's drain strip ran up past its own gate contact 0.08 um away. Fix: the riser ends on the bar, and
  Msf's drain jogs right before it rises to vdd.
- **shaper: the extraction put 24.4 fF from in to fb and 1.1 fF from shx to fb** (signoff run
  signoff/shaper.toml, pex, first drawing with TopMetal1 straps; 4.6 % on Cc, 6.7 % on Cf2). Moving fb's
  Metal5 tabs out from under the straps changed nothing (24.9 fF). Cause: Magic counts 0.19 fF from a unit's
  TopMetal1 pad to its Metal5 plate through the MIM (one unit extracted alone), which the MIM's own top plate
  shields in silicon (66 units: about 12 fF), and 0.14 fF for each TopMetal1 strap that crosses the 0.6 um
  Metal5 margins between two units (70 crossings). Fix: Cc's top plates go up through TopVia2 onto TopMetal2
  straps, 19.6 fF; the pad count stays (the sign-off simulates Magic's netlist). With both cells drawn the
  channel's ToT slope rose 3.9 % at typ and 3.6 % at slow_cold (tot), mostly from this Cc excess.
- **blr: a one-finger pair has no common-centroid order.** Cause: M1 and M2 are one 0.5u/2.6u finger each, and
  on shared diffusion each device's fingers come in pairs around its drain. Fix: each is two 0.25u fingers in
  parallel, M1 M2 M2 M1 on the strips d1 tail d2 tail d1, with dummy islands at the ends (an end strip is d1,
  so a dummy cannot share it). Cost: g_b +2.0 to +3.2 %, I_rec -0.5 to -0.8 % (blr_block, extracted against
  schematic, typ, slow_cold, fast_hot); V_on -2.5 mV (blr bench on the schematic with the pair so split).
- **blr: M5 (M6) cannot sit among M3's (M4's) fingers on shared diffusion.** Cause: its drain strip would be
  shared with an M3 finger or with a dummy, and a dummy whose pins are not all on one net is an extra device
  to LVS. Fix: M5 in its own island between two islands of twenty M3 fingers, each ending in a vss dummy.
- **blr: the extraction cost the blr loop 4.0 to 4.8 deg of phase margin** (first drawing; loop broken at the
  blr's sense gate, ac at the .op of the pulse bench's run, blr extracted alone, slow_hot and fast_cold).
  Cause: the wiring on d7 (removing its 3 fF in the extracted netlist gave back 2.7 deg at fast_cold), with
  1.0 fF of d2-d7 from d7's metal2 run along row 2 over M4's drains, and 1.3 fF of d1-fb from fb's run over
  M3's drains. Fix: d7 up a metal3 column and along metal3 over no device, fb's metal2 below M3's drains
  (d2-d7 0.45 fF, d1-fb 0.64 fF): with both cells drawn the margin is 48.0-54.8 deg at the five corners against
  47.9-56.4 on the schematic (side runs of that ac deck on the pulse bench's runs; the project has no loop
  bench yet, blr_stability is pending).
- **blr: Magic DRC notches** (M1.b 0.15 um between a dummy's gate tie and a via pad on the same strip; M3.b
  0.2 um between a metal3 run and the via pad it joins). Fix: the tie stops below the via, the run joins the
  pad.
- **blr, the matched recovery path: M6's drain bar over its island's gates coupled 3.6 fF of d2-d7** (first
  drawing of the sixteen-unit M6: metal2 across the island's middle, over the gates' poly; signoff extract).
  Fix: the bar below the gates, over the vss strips only: 2.25 fF, most of it M6's own gate-drain overlap. The
  M8 pair's fb end also made a metal2 notch with its via2 pad (M2.b, Magic DRC); the strap is the pads' height.
- **blr_block printed no g_b** (first run). Cause: `print` of a vector with a scalar prints a table, which signoff
  does not read as a figure. Fix: the scalar printed alone.
- **doc/layout_shaper.png shows no capacitor.** Cause: scripts/layout_png.py draws layers up to Metal3 only,
  and the array is MIM, Metal5 and TopMetal1-2. Open: the script needs those layers (outside the drawing
  change).

### bias (layout/bias.tcl)

- **Floorplan.** 202.0 um x 114.7 um (23,180 um2, signoff's bias.area_um2 23179), set by the capacitor array,
  which lies over the rest (nothing in the kit's deck keeps devices or wiring from under a MIM): 7 x 4 units of
  one 25.82 um cap_cmim at a 29 um pitch; every bottom (Metal5) plate is on a supply, vss in rows 0-1 (tops
  vbn: CFN, vref: CRF, vcasn: CCN), vdd in rows 2-3 (tops vbp: CFP, vcasp: CCP, vrefc: CRC) since 8234e93 (before
  it rows 2-3 had vdd on top and vbp, vcasp and vrefc on the Metal5 plates, facing field B). Under it, from
  the bottom: the vss tap bar, the NMOS row, a metal3 channel, the PMOS row in the vdd well, its tap, MS1 lying
  along the row, a channel, field A (the level-setting resistors), a channel, field B (RFP, RFN). Horizontal
  runs are metal3 tracks, vertical ones metal2; vss, pg and ng go up the left edge, and the capacitor nets rise
  under the array's right columns to TopVia1 and Metal5 tabs in the corridors.
- **Matching.** MN1:MN2: MN2 alone between two islands of four MN1 fingers, dummy islands (all on vss) at both
  ends, so MN1's centroid is MN2's. MP1:MP2 (since 3bd3959): one 4u/2u finger each, as in the
  schematic, side by side on one island sharing their vdd source strip (strips pg vdd ng), a dummy island of the
  same 4u/2u finger off each outer strip (all on vdd), so the pair is mirror-symmetric about its centre line;
  MPV and MPA one 4u/2u finger each, mirrored about the same line. It is not a common centroid, which needs two
  fingers a device and so brings back the width error of the next entry but one; a mirror error e of MP1:MP2
  moves I_u = n U_T ln(8 (1+e))/RS only by e/ln 8 (under 0.5 % for the gradients a common centroid would cancel
  over this 5 um pair; the random mismatch is set by the same 8 um2 of gate either way). (At f7d57be: each as
  two 2u fingers, MP1 MP2 MP2 MP1 on strips pg vdd ng vdd pg, MPV and MPA in the same 2u fingers.) Resistors (since 7af4aed): every rppd
  one snake, or two joined by metal3, of vertical 0.5 um fingers at a 1.4 um pitch, all centred on the field's
  centre line, each snake's fingers of one length (22.74 to 25.18 um), so that Magic's l (the fingers plus
  0.9 um a bend) is the schematic's l to the 0.01 um grid; netgen adds the two halves' lengths. (Before:
  meanders of separate 23.49-25.93 um bars joined by metal1; see the entry on the extraction's cost.) Field A holds RX, RB, RCL, RCP, RREF and RS in two mirror
  halves about the field's centre (D D RX RB RCL RCP RREF RS | RS RREF RCP RCL RB RX D D, a metal3 track joining
  each resistor's halves, RS one snake across the middle), so every level-setting resistor has RS's centroid and a linear gradient in x cancels
  in each ratio (vrefc: RX/RS, vcasp: RCP/RS, vref and vcl: RREF/RS and RCL/RS, vcasn: RB/RS). MS1 (0.15u/150u)
  is drawn in one piece by the generator (Magic and the kit's deck pass it), so the schematic keeps it.
- **The 81.65 um and 36.51 um cmims cannot be drawn as one device.** Cause: one MIM may hold 5625 um2 (MIM.g)
  and the kit's cmim generator draws 30 um at most. Fix: every capacitor as units of 25.82 um, CFP and CFN
  m=10, CRF, CCN, CRC and CCP m=2 in xschem/bias.sch (the same area; netgen compares the units' summed area
  and perimeter, so the schematic had to change with the drawing).
- **A TopMetal1 landing pad between two units failed TM1.b** (Magic DRC, first drawing: 37 places). Cause: the
  corridor between two units' top plates is 3.58 um, and a 1.64 um pad needs 1.64 um to each plate of another
  net. Fix: each top plate leaves through a TopVia1 under its own vertical strap where that crosses a
  horizontal corridor (only the same net's plates are near), the bottom plates' Metal5 tabs moved 6 um aside.
- **The port vcasn was open** (signoff extract, first run: 16 nets against 15). Cause: its label sat above the
  end of its riser. Fix: the label on the riser.
- **LU.a in the kit's deck** (signoff run signoff/bias.toml, first run: P+ at (116.6, 16.2) more than 20 um from
  an n-well tie). Cause: the vdd tap ran under the PMOS row only, and MS1 lies 150 um along the well. Fix: the
  tap runs the well's whole length.
- **vbp sets 5-7 % less current in a 4u/2u load once drawn** (bias_block, ibp_ua extracted against
  schematic: 0.844 against 0.900 uA at typ, 0.595 against 0.629 at slow_cold, 1.108 against 1.196 at
  fast_hot; ibn_ua, the vbn load, moved -1 %). Cause: MP1, the vbp reference, is now two 2u fingers (for the
  common centroid), and the kit's PMOS carries 5.2 % more a um at 2u than at 4u: the same bench with the load
  as two 2u fingers gives 0.890 uA at typ (build/scratch run, not kept); the -1 % is I_u, the extra bar heads on
  RS (seven more pairs, ~0.9 % of 100k). Every vbp mirror in the channel (the shaper's Mld, the blr's
  tail, the trimdac's units, the comparator's tail) is a 4u/2u unit chosen to match the reference's width, so
  the loss reached them all, and the ToT slope at slow_cold (1.84 us/fC on the schematic, limit 2.0) goes as
  1/I of the blr's recovery current. Fix (3bd3959): MP1, MP2, MPV and MPA one 4u/2u finger each (see
  Matching), MP1:MP2 a mirror-symmetric pair instead of a common centroid, whose gain (under 0.5 % of I_u) is
  the smaller error. bias_ibp is then 1.1-1.3 % under the schematic at the three corners (the RS heads' share
  of I_u above), against 5.4-7.4 % before; ibn_ua did not move (0.05 %).
- **Runs** (commit f7d57be, extracted bias against --schematic; csa still on its schematic):
  `signoff run signoff/bias.toml`: SIGNOFF PASS (DRC 0, LVS match, extraction 1.11 pF of wiring in all, row
  bias_ibp 0.844 / 0.595 / 1.108 uA at typ / slow_cold / fast_hot, limits 0.58-1.32).
  `signoff sim signoff/javlo.toml startup --corner typ,slow_cold`: ibias_10us_ua 5.832 and 4.033 (schematic
  5.894, 4.074), ibias_ratio 1.000 at both (1.000); vrefc at 10 ms 0.7916 and 0.7688 V (0.7919, 0.7690).
  `signoff sim signoff/javlo.toml idle trimdac --corner typ`: power 89.16 uW (92.30), baseline error 0.48 mV
  (0.76), csa_level 0.83 mV (0.78); trimdac LSB 3.325 mV (3.318), code 16 -0.365 mV (-0.364) (the trimdac
  bench feeds its own vbp, so only the drawn trimdac moves it).
  The start-up fault re-aimed at the drawing (tests/faults/bias_no_startup.patch now patches layout/bias.tcl:
  MS3's gate strapped to the vss bar; the old patch edited the schematic, which the channel no longer
  simulates): applied by hand, `make layout`, `signoff sim signoff/javlo.toml startup --corner typ` gave
  ibias_10us_ua 0.0077 uA (row startup_fast_ramp missed, at least 2.5) and the bias's LVS fails; reverted.
  Not run: the fault check inside `signoff run signoff/javlo.toml`, and tot (the ToT slope at slow_cold, 1.84
  us/fC on the schematic against 2.0, will rise by about the vbp loss above).
- **Runs after the redraw of MP1, MP2, MPV, MPA** (commit 3bd3959, the same commands; csa still on its
  schematic). `signoff run signoff/bias.toml`: SIGNOFF PASS (DRC 0, LVS match, 1110 fF of wiring, area 23179
  um2 unchanged). Block bench bias_block, uA, schematic (`signoff sim signoff/bias.toml bias_block
  --schematic`) / drawn at f7d57be / drawn at 3bd3959:

  | corner | ibp_ua schematic | ibp_ua f7d57be | ibp_ua 3bd3959 | ibn_ua schematic | ibn_ua f7d57be | ibn_ua 3bd3959 |
  |---|---|---|---|---|---|---|
  | typ | 0.900 | 0.844 (-6.2 %) | 0.890 (-1.2 %) | 1.079 | 1.068 (-1.0 %) | 1.068 (-1.1 %) |
  | slow_cold | 0.629 | 0.595 (-5.4 %) | 0.622 (-1.1 %) | 0.726 | 0.719 (-1.0 %) | 0.718 (-1.0 %) |
  | fast_hot | 1.196 | 1.108 (-7.4 %) | 1.181 (-1.3 %) | 1.467 | 1.451 (-1.1 %) | 1.450 (-1.2 %) |

  The cell's own supply current 5.829 / 4.032 / 7.798 uA (5.832 / 4.034 / 7.803 at f7d57be); the levels moved
  by 0.3 mV at most (vref 130.18, vrefc 791.72 mV at typ).
  `signoff sim signoff/javlo.toml startup idle --corner typ`: ibias_10us_ua 5.829 (5.832 at f7d57be, 5.894 on
  the schematic), ibias_ratio 1.000, vrefc at 10 ms 0.7917 V; power 91.70 uW (89.16, 92.30), baseline error
  0.49 mV (0.48, 0.76), csa_level 0.79 mV (0.83, 0.78). `signoff sim signoff/javlo.toml startup --corner
  slow_cold`: ibias_10us_ua 4.031 (4.033, 4.074), ibias_ratio 1.000, vrefc at 10 ms 0.7689 V. Its waveforms (a side run
  of that run's deck with wrdata added, outside signoff): on the 10 us ramp the core starts at ~25 us and the
  supply current settles by ~60 us without overshoot; on the 10 ms ramp the core starts at 4.9 ms (vdd 0.53 V)
  and vbp, vbn, vref and vrefc follow the supply from there.
  Not measured: the ToT slope. `signoff sim signoff/javlo.toml tot --corner slow_cold` (3bd3959, one ngspice
  thread, with all five leaves drawn but the csa) had not finished after the bench's 15 minutes: 5 of its 22
  charges done, no figure. Open: the bench's length on the extracted leaves, and so the slope on this drawing.
- **The drawn bias simulated 10x slower than its schematic** (finding on the tot bench's deck at slow_cold,
  main at 9df3cf3, ngspice rusage: the .op 17.1 s against 1.7 s with the schematic bias, 282 transient points
  10 s against 1 s; every bench of the sign-off grows the same way). Cause: every resistor was a meander of
  23-26 um bars joined by metal1, so the extraction held 188 rppd instances (each an OSDI r3_cmc with its own
  internal nodes), a node for every junction, a floating node for every bar's body, and 2096 parasitic
  capacitors, most of them 10 aF-1 fF from those nodes to vbp, vbn, vss and vdd; the cost was in the matrix,
  not the models (load time 2.5-2.9 s of the 13.8-14.7 s .op below). Magic's generator does not serve: gencell
  sg13g2::rppd with snake 1 leaves 0.13 um of bare poly between the last finger and its head (the back head
  is painted after a popbox that undoes its position), so the device opens (both ends extract on one node, w
  negative, Magic DRC Gat.b and Sal.c there) at every nx tried (2, 3, 4, 5, 8). Fix (7af4aed): layout/bias.tcl
  paints each snake itself, one rppd device in a cell of its own (fingers and bends of ppolyres, the
  generator's heads), so layout/extblock.py puts EXTBlock over its pSD as over the generator's bars; Magic
  extracts one device with l = n fingers + 0.9 um a bend (checked on test snakes of 1-8 fingers before
  drawing), and the finger length is set from that so every l is the schematic's exactly. The floorplan, the
  positions and the common centroid of field A stay: RX, RB, RCL, RCP and RREF two mirrored snakes each, RS
  one snake of 8 fingers across the centre, RFP and RFN one 40-finger snake each, the four dummy pairs one
  two-finger snake each: 17 rppd in place of 188, 262 capacitors in place of 2096. Then (8234e93) the
  filtered outputs were taken off the resistors: the bodies of RFP and RFN lay under vbp's Metal5 plate (4.4 fF
  each to vbp) and vbn's exit ran 26 um of metal4 along a gap of field A, so rows 2-3 of the array now have vdd
  on their Metal5 plates and vbp, vcasp and vrefc on TopMetal1 (xschem/bias.sch: CFP, CRC and CCP turned so
  the top plate comes first; the cmim model is symmetric), vbp comes down at column 4 right of field B, and
  vbn goes down a gap to below field A's heads and round its end. The bodies' coupling to vbp fell to 0.33 and
  0.39 fF; vbp to vss 68 to 22 fF; vbn and vbp now face each other across the corridor between rows 1 and 2
  (7.3 fF, 0.1 % of either filter cap, where vbn faced vdd with 5.7 fF before).
- **Runs after the snakes** (commit 8234e93; csa on its schematic). `signoff run signoff/bias.toml`: SIGNOFF
  PASS (DRC 0, LVS match, area 23179 um2 unchanged). Block bench, `signoff sim signoff/bias.toml bias_block
  --corner typ,slow_cold,fast_hot` against the same with `--schematic`: ibp_ua 0.89998 / 0.62935 / 1.1963
  (schematic 0.89998 / 0.62935 / 1.1964; 3bd3959 gave 0.890 / 0.622 / 1.181, 1.1-1.3 % under), ibn_ua 1.0791 /
  0.72594 / 1.4669 (1.0791 / 0.72593 / 1.4669), ibias 5.895 / 4.075 / 7.893 uA; vref 130.44 mV, vrefc 791.71
  mV, vcasp 600.4 mV at typ (130.32, 791.86, 598.6 on the schematic): the 1 % that the bar heads took from
  I_u is gone with them. `signoff sim signoff/javlo.toml startup idle --corner typ`: ibias_10us_ua 5.8947
  (schematic 5.894), ibias_ratio 1.000, vrefc at 10 ms 0.7917 V; power 92.35 uW, baseline error 0.49 mV,
  csa_level 0.78 mV. startup at slow_cold: ibias_10us_ua 4.0743 (schematic 4.074), vrefc at 10 ms 0.7689 V;
  its waveforms (that run's deck with wrdata added, outside signoff): on the 10 us ramp the core starts at ~27
  us and the supply current is within 1 % of its final 4.075 uA from 69 us, no overshoot; on the 10 ms ramp
  the core starts at 4.9 ms (vdd 0.53 V). The start-up fault (tests/faults/bias_no_startup.patch, its hunk
  moved to the script's new line) applied by hand: startup at typ gave ibias_10us_ua 0.0077 (row
  startup_fast_ramp missed) and the bias's LVS fails; reverted.
  Cost: `signoff sim signoff/javlo.toml idle --corner slow_cold --out /tmp/b_ext` and the same with
  `--schematic --out /tmp/b_sch` (both idle rows met; baseline error 0.23 against 0.06 mV, power 66.04
  against 66.02 uW), and the tot deck's header (the finding's deck: op twice, `tran 5n 5u 0 20n`, `tran ... uic`,
  rusage) on four cells.spice: the run folder's (all drawn leaves but the csa), the same with the bias's
  schematic in place of its extraction, all schematics (from /tmp/b_sch), and the 9df3cf3 bias's extraction
  with the rest as now; least of three runs each on the shared machine, one thread:

  | cells.spice | .op s | .op iterations | load ms/iteration | tran incl. its .op s | tran uic, 282 points s |
  |---|---|---|---|---|---|
  | bias drawn (8234e93), rest drawn | 1.75 | 925 | 1.76 | 2.90 | 1.67 |
  | bias schematic, rest drawn | 1.35 | 735 | 1.74 | 2.45 | 1.64 |
  | all schematics (--schematic) | 0.75 | 817 | 0.85 | 1.28 | 0.86 |
  | bias drawn at 9df3cf3, rest drawn | 13.8 | 760 | 3.3 | 23.9 | 2.32 |

  Against its schematic the drawn bias now costs 1.0x an iteration, 1.3x on the .op (925 against 735
  iterations: the path to convergence, not the load) and 1.0-1.2x on the transient; against the full
  --schematic run the channel is still 2.3x on the .op and 2-2.3x on the transient, and that is the other
  leaves: the same deck with one leaf's schematic in place of its extraction took 1.42 ms an iteration with
  the blr's, 1.35 with the trimdac's, 1.65 with the comparator's and 1.74 with the shaper's (1.76 with none).

### csa (layout/csa.tcl)

Floorplan (438.0 x 174.0 um, 76,219 um2, the signoff figure csa.area_um2 of `signoff run signoff/csa.toml`): at the left M1 (20 vertical fingers of 100u/0.5u, gate contacted at both ends) with RB (one rppd snake of
three 2 um fingers) beside it, the cascode M2 (16 x 16u/2u) directly above, n1 one metal2 plate between the two, and above M2
the Cf1/Cinj array: one row of three 5.77 um cmim units, Cf1 Cinj Cf1 (Cinj one unit, Cf1 two: common centroid;
`in` is their bottom plate), with a free row of three unit sites above it for the range mode's three Cf1 units.
The filter caps CCS, CF and CINT (4 x 4 units of 28.87 um each) fill the rest of the width; under them, at poly
level, RCS, RF and RVI, each one rppd snake of vertical 0.5 um fingers (since a57155a; see the entry on the
extraction's cost), far from `in`. The DC loop is three
rows above the caps: NMOS row NB (the MBQ/MBT stacks as one six-finger strip, MB7C/MB7/MB8/MB8C as one four-finger
strip, the integrator pairs), NMOS row NA (M4, MGB, M3, M3D, MCL, MCD, MCS, MA1/MA2, MAT), PMOS row P; MTD and MA3
stand apart at the right. MBF (four 200u pieces) and MND/MNO (50 + 1 fingers of 0.3u/8u) run along the bottom.
Matching: the integrator pairs are twelve two-finger units in the mirror-symmetric order 1A 2A 1B 2B 1A 2A | 2A
1A 2B 1B 2A 1A (each device's centroid at the row's centre) between two vss dummies; MA1/MA2 are two 2u fingers
each, A B B A, between dummies; MB3/MB4 and MB5/MB6 each share one strip of diffusion; MNO sits at MND's end.

- **The kit's cmim generator stops at 30 um** (a 115.47 um filter cap is no one device). Fix: 16 units of
  28.87 um each, the schematic's CCS, CF, CINT as w = l = 28.87u, m = 16 (20.08 pF with the perimeter, not less
  than before), since netgen compares a MIM's area and perimeter after merging.
- **Cf1 and Cinj from one unit**: Cf1 is two 5.77 um units (m = 2 in xschem/csa.sch), Cinj one (5.774 um snaps
  to 5.77 on the grid); Cf1 101.7 fF against 101.3 fF for the old 8.165 um square.
- **MBF (0.3u/800u) is longer than the cell.** Fix: four 0.3u/200u pieces in series (MBF1-MBF4 in the schematic,
  nets mf1-mf3), two strips of two sharing their inner diffusion.
- **The drawn csa's DC loop sat 38 mV off in nt** (stability bench on the first drawing, copy check: nt 146 mV
  against 108 mV, vint, xv, nd 11-52 mV off). Cause: MTD was drawn as five 8u fingers; the kit's PSP gives a 40u
  finger 110.6 mV and five 8u fingers 149.3 mV of V_GS at 1 uA (a side deck at typ), so the reference diode's
  ratios moved. Fix: MTD one 40u finger and MA3 one 20u finger, as in the schematic, drawn apart at the right; M4
  (16 fingers of 8u) and MA1/MA2 (two 2u fingers) changed in the schematic to what is drawn (ng).
- **The idle bench lost its gate-current figure** (ngspice: no such device n.xch.xcsa.xm1...). Cause: the
  extraction renames devices (M1 is 20 devices of 100u). Fix: the figure is read on a replica of M1 held at M1's
  gate and drain levels, from a supply of its own (power unchanged: 92.217 uW).
- **M1's gate current is 30 % lower on the extracted csa** (idle, typ: 1.003 nA against 1.440 nA). Cause: the
  kit's MOS cards shorten the gate overlap (lov) for pre_layout = 0, the form Magic's extraction writes, and
  overlap tunnelling is most of M1's gate current. The sink then settles 28 % lower (vint 52 mV higher).
- **The stability bench's copy check fails on the drawn csa** (copy_ac_err 1.12 with the schematic copy; 0.16
  with a copy in post-layout form carrying the extraction's capacitances: operating points agree to 0.14 mV,
  responses to 2-5 % below 100 kHz and 10-16 % at 1-100 MHz). Cause: the extracted leaf splits every finger into
  its own device with drawn junction areas and has floating resistor-body nodes; a hand copy with four split
  nodes cannot follow it to 1 %. Open: the copy must be made from the extracted netlist with the break nodes
  split (a command bench reading $SIGNOFF_NETLIST). A side run with the check bypassed (typ, the run.sp of
  `signoff sim signoff/javlo.toml stability --corner typ` at the commit of this note, `let ok = 1`): csa_pm
  79.7 deg at 1.79 kHz (dc), sig 109.8 deg at 995 kHz, bst 93.7 deg, blr 48.8 deg; before (csa schematic, other
  leaves drawn, 64bd083): 79.1, 113.1, 94.2, 48.8.
- **The csa's charge gain at csa_out is 7.6-7.9 mV/fC, not 1/Cf1 = 9.8** (csa_block, `signoff run
  signoff/csa.toml` at the commit of this note: 7.98 typ, 7.65 slow_cold, 7.96 fast_hot; schematic 8.03, 7.71,
  8.00). Cause: the
  bench's charge balance gives C_T ~77 pF at `in` (38 pF strip and ~39 pF of M1) with a0 2,000-4,500, so
  C_T/A0 is 17-38 fF beside Cf1's 102 fF. Not a drawing matter; the row's limits (6.6-10.9) are written from it.
- **The extraction slowed the csa by 27 %** (first full drawing: csa_block rise 263 ns against 207 ns with
  `--schematic`, typ; channel gain 100.46 against 101.95 mV/fC at typ, 90.78 against 92.22 at slow_hot, 0.9 % over
  the row). Cause: csa_out carried 130 fF (the schematic's Cw_out 30 fF): metal2 tracks from the out column at
  M4 across row NA to MCS (123 um) and to MA1's gates (142 um, beside nt's track: 16 fF to nt); n1 carries
  172 fF (in-n1 42 fF, the plate over M1's sources 111 fF). Fix: MCL/MCS and MA1's gates fed by short columns up
  from the out track under row NB: csa_out 95 fF (out-nt 1 fF), rise 246 ns, gain 100.99 at typ and 91.20 at
  slow_hot. Left: 17 fF from out to nbc (the two gate tracks under row NB run side by side for 110 um).

- **The drawn csa simulated ~3x slower than its schematic** (finding on the tot bench's deck at slow_cold after
  the merge of the drawn bias, /work/runs/exp/c: a 5 us transient of 282 points 3.3 s on the whole extraction
  against 1.2 s with the csa's schematic in its place, the .op 4.5 against 3.6 s; every channel bench grows the
  same way, against CI's 100 CPU-minutes). Cause: the bias's fault again. RCS, RF, RVI and RB were straight rppd
  bars joined in series by metal1 (8, 32, 35 and 3 bars): 78 rppd instances, each an OSDI r3_cmc, a node at
  every junction and a floating body node a bar, and 1071 parasitic capacitors in the extraction. Fix (a57155a):
  each one snake, one rppd device in a cell of its own, drawn as in layout/bias.tcl (fingers and bends of
  ppolyres, the generator's heads, finger lengths from l = n fingers + ext + the gap a bend crosses): RCS 10
  fingers of 96.47 um under CCS, RF 34 of 113.59 um (+0.24 um on the last) under CF, RVI 86 of 42.10 um (+0.30)
  under CINT, all 0.5 um at a 1.4 um pitch; RB three 2 um fingers of 99.41 um at 3.2 um beside M1 (a bend adds
  its 1.2 um gap: checked on the extraction). Every first head sits on top at y 130 beside its column as
  before; the far ends of RCS (vcasp) and RF (nbd) come back on metal2 at y 131.4, above the top bends, and
  RVI spans CINT's width so that its ends (vdd, xv) meet their columns: no signal track runs over a body. The
  extraction holds 4 rppd (l 972.8, 3892, 3697.4, 300.63 um: the schematic's exactly) and 290 capacitors; the
  bodies' coupling to their terminals is under 0.5 fF (RF's body to nbd 0.34, nbf 0.30 fF). The unit array,
  M1, M2 and the pairs are as they were; the area stays 76,219 um2.
- **Runs after the snakes** (commit a57155a). `signoff run signoff/csa.toml`: SIGNOFF PASS (DRC 0, LVS match,
  2699 fF of wiring, csa_gain 7.979 / 7.646 / 7.956 mV/fC at typ / slow_cold / fast_hot, area 76219 um2; the
  planted fault tests/faults/csa_cinj_unit.patch, its hunk moved to line 343, applies with `patch -p1
  --dry-run` and is caught by the match).
  Cost: /work/runs/exp/c's op.sp (op twice, `tran 5n 5u 0 20n`, the same with uic, rusage) on four
  cells.spice: the run folder's of `signoff sim signoff/javlo.toml pulse --corner slow_cold` at a57155a (all
  leaves drawn), the same with the csa's schematic subcircuit in place of its extraction, the finding's
  (bars), and the finding's with the csa's schematic; least of two or three runs each, two ngspice at a time
  on the shared machine, one thread each (the transient's 282 points: its analysis time less its .op):

  | cells.spice | .op s | tran 282 points s | tran uic s |
  |---|---|---|---|
  | csa snakes (a57155a), rest drawn | 3.18 | 1.77 | 2.46 |
  | csa schematic, rest as a57155a | 2.11 | 1.29 | 1.80 |
  | csa bars (the finding's), rest drawn | 4.10 | 2.54 | 2.81 |
  | csa schematic, rest as the finding's | 2.15 | 1.16 | 1.82 |

  Against its schematic the drawn csa now costs 1.5x on the .op (1.9x with the bars; 2.93 s, 1.4x, in a
  later session), 1.4x on the 282
  transient points (2.2x) and 1.4x on the uic transient (1.5x): the aim of 1.3x is not reached. The rest is
  the devices, not the wiring: the same deck with the csa's 290 parasitic capacitors deleted took the same
  time (.op 3.11-3.24 s against 2.93-3.32 s in the same session), and the extracted csa holds 189 MOS (one a
  finger: M1's 20, M2's 16, MND's 50, ...) and 51 cmim units where the schematic has 46 MOS and 5 cmim.
  Channel, `signoff sim signoff/javlo.toml pulse noise idle --corner slow_hot,typ,fast_hot -j 2` at a57155a
  (snakes) and at c9d9279 (bars, main merged) and the b633297 figures of the table below:

  | corner | figure | b633297 | c9d9279 (bars) | a57155a (snakes) |
  |---|---|---|---|---|
  | typ | ENC (e) | 1131.7 | 1165.9 | 1164.7 |
  | typ | gain (mV/fC) | 100.99 | 110.70 | 110.48 |
  | typ | peaking (us) | 1.111 | 0.991 | 0.991 |
  | typ | csa_level (mV) | 0.82 | 0.820 | 0.823 |
  | slow_hot | ENC, gain, peaking | 1196.1, 91.20, 1.371 | 1234.9, 99.86, 1.211 | 1233.7, 99.69, 1.211 |
  | slow_hot | csa_level (mV) | not run | 1.097 | 1.100 |
  | fast_hot | ENC, gain, peaking | 1238.1, 103.03, 0.931 | 1276.2, 111.56, 0.831 | 1275.0, 111.33, 0.831 |
  | fast_hot | csa_level (mV) | not run | 8.497 | 8.502 |

  The snakes move no figure by more than 0.2 %; the shift from b633297 came with the merge of main (c9d9279,
  with the bars, gives the same figures; which merged leaf moves them was not separated). Waveforms not looked
  at in these runs (no row moved). Left open: the peaking at fast_hot is 0.831 us against the 0.8 us floor,
  and csa_level at fast_hot 8.5 mV (0.8-1.1 mV at the other two corners), both already so at c9d9279.

Channel runs (`signoff sim signoff/javlo.toml noise pulse idle [stability] --corner typ -j 2`, then noise pulse
at slow_hot and fast_hot). Before: 64bd083, the csa's schematic with its wire loads, the other leaves extracted
(a), and all leaves on their schematics with `--schematic` (b). After: the commit of this note, the csa extracted.

| corner | figure | before (a) | before (b) | after |
|---|---|---|---|---|
| typ | ENC (e) | 1144.2 | 1161.1 | 1131.7 |
| typ | gain (mV/fC) | 101.95 | 103.26 | 100.99 |
| typ | peaking (us) | 1.091 | 1.031 | 1.111 |
| typ | csa_stability (deg) | 79.1 | 79.1 | no figure (copy check); 79.7 side run |
| typ | csa_level (mV), power (uW) | 0.78, 92.30 | 0.78, 92.30 | 0.82, 92.22 |
| slow_hot | ENC, gain, peaking | 1206.2, 92.22, 1.351 | 1222.8, 93.27, 1.271 | 1196.1, 91.20, 1.371 |
| fast_hot | ENC, gain, peaking | 1257.1, 104.28, 0.911 | 1278.9, 106.73, 0.851 | 1238.1, 103.03, 0.931 |

The gain at slow_hot keeps 1.3 % over the 90 mV/fC row (the waveform: one clean step at csa_out, no ringing,
csa_block slow_cold). ENC falls 1-2 %; likely the post-layout M1 (a shorter overlap, so less gate capacitance and
30 % less gate current and its shot noise), not separated by a run.

## Schematics

- **xschem exited with an error on the trim DAC** (make netlists). Cause: two labels of the same net on the same
  point where stacked devices share a pin ("overlapped instance"). Fix: the device-table writer
  (scripts/schgen/schgen.py) places each device on its own grid point. (The writer is gone since R1: the
  leaves are drawn by hand.)
- **xschem exited with code 10 and an empty log on the drawn csa** (make netlists, first drawing). Cause: MBT's
  body stub ended on no pin and no label, a net with one pin, which xschem rejects without a message. Fix: the
  stub ends on a vss label.
- **An inner net of the drawn csa came out as net1** (device-by-device comparison with the generated netlist:
  M2's gate and RCS, CCS on net1 instead of vcs). Cause: a wire with no label is named netN; the lab= on an N
  line does not name a net. Fix: a lab_wire on every inner net that has a name, since the benches probe them
  (xcsa.vcs, xcsa.n1, xsh.shx, xblr.d7 ...); the comparison is run after every redraw.
- **The planted faults no longer applied** (patch --dry-run of tests/faults/bias_no_startup.patch and
  blr_no_recovery_limit.patch on the drawn leaves: every hunk failed). Cause: both patches edit lines of the
  generated bias.sch and blr.sch. Fix, still open (tests/faults is outside the redrawing change): rewrite both
  patches against the drawn files with the same faults (MS3's gate on vss; Mt 2u wide, M1 and M2 8u long, Mib
  0.3u wide); until then signoff's fault checks cannot plant them.
- **The stability bench gave no figure once the csa's repair (R4) was drawn** (`signoff sim signoff/javlo.toml
  stability idle pulse --corner typ`: operating points equal to 0.008 mV, but ac responses 8.5 % apart at csa_out
  and sh_out). Cause: the bench's copy csa_loops was written from the generated netlist, which has no wire loads,
  while the drawn leaf keeps R6's Cw_* (15 with the new nets nq, nbc, nbo, vcb). Fix: the copy carries the same
  Cw_* on the same nets (Cw_out on out, the driving side of the dc break): 0.018 % at typ, 0.002 % at fast_hot.

## Benches, scripts and CI

- **The noise bench found no noise vector for the ENC.** Cause: after the 1 fC transient the current plot is the
  transient's, where the .noise result vector does not exist. Fix: the integrated noise is kept in a control
  variable before the transient.
- **The noise bench gave no ENC again** (`signoff sim signoff/javlo.toml noise --corner typ`, at 689c228 and
  after: 'RHS "1000*onoise_total" invalid'; the same on the generated and on the drawn leaves). Cause: since
  the threshold pin is set from the first .op (R2), the deck runs .op twice, so ngspice names the noise plots
  noise2 (spectral densities) and noise3 (integrated); `setplot noise2` selects the spectra, where onoise_total
  does not exist. Fix, still open (benches/ is outside the redrawing change): select the integrated plot
  (noise3, or the plot the noise analysis leaves current). A side run of the deck with that one line changed
  gave 1253 e at typ on the drawn leaves before the wire loads.
- **tot and saturation found no disc vector.** Cause: disc is a port of the channel, so its net is the bench's
  top-level `disc`, not `xch.disc`. Fix: v(disc).
- **tot wrote no waveform files.** Cause: ngspice read `$qq.data` as a variable named `qq.data`. Fix: files named
  tot_<charge> with no extension, parsed by scripts/javlo_meas.py.
- **One threshold sample stopped with 'timestep too small'** (sample 21 of 64, at 1.63 fC and code 16, 4.03 us
  into the run, node in). Cause: an unlucky step of the PSP models in a long transient with a 20 ns maximum
  step. Fix: a trial that stops so is run again, unchanged, with a finer maximum step (5 ns, then 2 ns); the
  number of such reruns is printed. With a 1 ns initial step that sample ran without a rerun.
- **`make` stopped at the first missed row.** Cause: `signoff sim` exits non-zero on a miss, under pipefail.
  Fix: make's channel run reports a miss and goes on to the table and plots; the table shows the figures.
- **The first clean-clone CI run failed on SIGNOFF OPEN.** Cause: make signoff compared the verdict line with
  the exact text 'SIGNOFF OPEN', but signoff writes the design's name and a summary after it. Fix: the verdict is
  matched by its first two words.
- **The noise bench fails on this machine** (`signoff sim signoff/javlo.toml noise` at typ and fast_hot, the
  corners tried, on the csa before and after R4: 'RHS "1000*onoise_total" invalid'). Cause: after two .op runs
  ngspice names the noise plots noise2 (spectrum) and noise3 (integrated), so `setplot noise2` selects the
  spectrum. Fix (benches/noise.sp, not applied in the R4 work): drop the setplot line, as `noise` leaves the
  integrated plot current.
- **The stability bench lost its scalars** (first runs). Cause: each ac run opens a new plot and `let` vectors stay
  in theirs. Fix: scalars kept as control variables (`set x = "$&v"`), vectors of an earlier run read as
  `{$plot}.name`.
- **The power-up run stopped with 'timestep too small' at `in`** (slow_cold, 50 us maximum step, as csa_out left its
  rail at ~15 ms). Fix: a 10 us maximum step; 100 ms of the whole channel take ~25 s.
- **signoff sim measured nothing in a fresh worktree** ('schematic of trimdac: there is no file
  build/lvs/trimdac.spice' for every bench). Cause: the drawn cells' LVS references come from `make layout`,
  which `make netlists` does not run. Fix: `make layout` before `signoff sim` (`make sim` runs both).

- **The noise bench gave no ENC after the threshold pin's change** (R2). Cause: the extra .op moved the plot
  numbers, and `setplot noise2` then chose the spectral plot, without onoise_total. Fix: the integrated noise is
  read from the current plot right after .noise.
- **The threshold search's first guess of the code was 2-5 codes high** (R10, 4 samples at typ). Cause: the
  margin of sh_out's peak over vth_ch leaves out the comparator's overdrive (the code-16 threshold sat at
  1.48 fC where the margin said 1.35 fC). Fix: the untrimmed threshold is bisected first and the code guessed
  from it (guess right or one off), then confirmed at 1.5 fC.

- **The .op does not converge at ss transistors with bcs passives** (make crossings, ss_bcs_cold: 1.08 V,
  -20 C). gmin stepping and source stepping fail; ngspice's short transient fallback leaves the csa railed
  (csa_out 715 mV under vrefc, `in` at 0.18 V), and idle, pulse and channel read that false state. The channel
  powered up from zero with 0.5 us steps does reach its operating point there (26 ms after the ramp), so the
  circuit works; with 4-10 us steps the power-up stops with 'timestep too small' at node `in` where csa_out
  leaves a rail. Tried: a nodeset of `in` at its real level (no change). Open: it stands on signoff/pending.
- **tot stopped with 'timestep too small' at typ** (clean-clone CI run after MCH: node in, 5.7 us into one charge).
  Cause: the step history again. Fix: tot's transients at a 5 ns first step and 20 ns maximum (all five corners
  ran; trap at 10 ns/40 ns stopped at slow_hot).
- **saturation stopped with 'timestep too small' at slow_cold** (clean-clone CI run, the 20 fC transient, node
  in, 0.17 us after the charge; it had run in the design runs before the csa's repair merged). Cause: the same
  step history at a 20 ns first step. Fix: 10 ns first step, 40 ns maximum (5 ns/20 ns passed as well).
- **The power-up run stopped with 'timestep too small' on the drawn core** (make powerup, slow_cold: node in at
  14.7 ms with 10 us steps, at 5.3 ms with 1 us steps, where csa_out leaves a rail; reltol 1e-3 did not help).
  Cause: gear's step control at that node. Fix: the power-up run alone integrates with trap, at 2 us steps since
  MCH (trap at 10 us stalled at 14.6 ms then); a gear run at 0.5 us steps gave the same times (36.93 ms for
  csa_out, 4.94 ms for sh_out, at slow_cold).
- **pulse stopped with 'timestep too small' at ff, 1.08 V, 60 C** (crossing ff_lowv_hot, the 20 fC transient,
  node in, 0.13 us after the charge). Cause: as in tot, a step history that gear could not continue at the
  20 ns maximum step with 10 ns first step. Fix: 10 ns first step, 40 ns maximum (also 2 ns/10 ns passed).

- **tot ran at 92-100 % of its 15-minute time-out** (R11: a clean clone of 64bd083 on a second machine, tot 827-899 s
  a corner, SIGNOFF FAIL at fast_hot). Cause: every one of the 22 charges ran 75 us at a 20 ns maximum step,
  eight of them charges that never fire, the rest 2-50 times longer than their ToT. Fix ("tot's cost (R11)"):
  each transient ends once disc is low and sh_out is back within 20 mV of its .op level; a charge runs 4 us
  after the pulse until one has fired (a charge that does not fire needs only its peak), then to its ToT
  extrapolated from the last two that fired, x 1.2, plus 4 us, and is run again 5 us plus a quarter longer if
  it ends early. The steps stay 5 ns / 20 ns. Tried and not kept: a 100 ns or 50 ns maximum step (table) moved
  each ToT near threshold by up to 0.09 or 0.05 us (the crossing of a flat-topped sh_out is sensitive to the
  integration error), the slope by 0.6 or 0.25 %, and 50 ns stopped at slow_cold with 'timestep too small'
  (20 fC, node in, 0.17 us after the pulse), which voids a run: signoff fails any run whose log holds an
  ngspice error, so a deck cannot recover by running the transient again with a finer step. A x 1.05 margin
  on the extrapolation made 3-4 runs a corner miss their end and run again, and cost more than it saved.
  A 10 mV settling test waits out the csa's reset: after 12-20 fC, sh_out sits 10-11 mV under its .op level
  for ~10 us per fC (Cf1 discharged at ~100 pA), hence 20 mV (past the undershoot, 4 us after disc falls).

- **tot and model stopped with 'timestep too small' at node in, at the comparator's fall** (on the margins'
  shaper: 8 fC at typ, 11.67 us; on the whole extraction, c9d9279: 18 fC at typ, 24.77 us, trouble with node
  `in`, timestep 2.5e-20 s). Cause: at the comparator's regenerative edge the step collapses, and `in` (38 pF
  of strip, pA currents, abstol 0.1 pA) cannot meet the 1 uV voltage test with a companion conductance of C/h
  that large; which charge stops depends on the step history. Side runs of the 18 fC transient alone (the run
  folder's netlist, one option changed each): itl4 = 30 or 100 and maxord 2 stopped at the same point; abstol
  1 pA, vntol 10 uV, chgtol 1e-16, trtol 1 and rshunt 1e15 each ran through. Fix: vntol = 10 uV in [spice]
  options for every bench (the convergence test on node voltages, 100x under the smallest level a row reads:
  the trimdac's 0.1 mV, the baseline's 0.1 mV), abstol kept at 0.1 pA for the reset path. tot's deck also stops
  re-running a transient that stopped short (the run is void anyway): the first run at c9d9279 ran the 18 fC
  transient five times.

- **tot and the channel bench stopped with 'timestep too small' at node in again** (after the blr's matched
  recovery path; tot at slow_cold, 18 fC, 34.905 us, as sh_out reached the comparator's lower trip point).
  Side runs of the 18 fC transient alone (the run folder's netlist): itl4 = 30 or 100, abstol 1 pA, and
  `option` lines in the deck's control block (they did not take) stopped at the same point; vntol 20 or 30 uV,
  chgtol 1e-16, trtol 1 in the netlist's .option line, a 15 or 10 ns maximum step, and 25 fF on disc each ran
  through. vntol 20 uV in [spice] options then moved the failure (clean-clone CI of 5bda809: tot at fast_hot,
  6 fC, 1.19 us, the comparator's rising edge; the channel bench at slow_cold, 169.6 us). Cause: disc was
  unloaded, so the comparator's regenerative edge was as fast as its own nodes allow and ngspice cut its step
  until node in failed the voltage test. The fixture now loads disc with 25 fF, the logic's inputs and the
  wire to the logic block, as the chip does: the three cases, rerun from their run folders' netlists, ran
  through with vntol 10 or 20 uV. But the next clean-clone CI (83ddfd8, vntol 10 uV) stopped in saturation at
  slow_cold (the 100 fC run, 353 us) and at slow_hot (20 fC's fall, 28.4 us): single edges, each moved by any
  change. Side runs of both: trtol 1, trtol 3 and chgtol 1e-16 each ran through. Fix: trtol = 1 in [spice]
  options (ngspice's default 7): the truncation-error test follows the comparator's edges in smaller steps,
  so the step does not collapse; about 3 % more time points in the tot run at 18 fC; vntol stays 10 uV.
- **The stability bench gave no csa figure on the drawn csa** (its hand-written loop-broken copy of the csa could
  not match the extraction within the 1 % copy check: 17 % at MHz). Fix: scripts/stability.py makes the copy
  csa_loops from the csa that is simulated (1571e04; its own note below if any). Then, on the whole extraction
  (3ecb16b, `signoff sim signoff/javlo.toml stability`, run stab4): the two channels' .op passes only through
  source stepping with a singular-matrix warning on the way (typ), which the script refused in its seed run:
  the seed run now accepts that warning and ngspice's transient fallback, the measuring run stays strict
  (12ab69a). Measured: csa 79.3 / 78.8 / 78.1 deg, blr 50.7 / 50.1 / 57.0 deg at typ / fast_cold / fast_hot,
  copy check 0.008-0.026 mV and under 0.04 %. Open: slow_cold (the measuring run's .op falls back to the
  transient op: gmin and source stepping fail) and slow_hot (the .op search ran past the bench's 4 minutes);
  both rows stand on signoff/pending with these figures.

- **CI over its budget on the whole extraction** (run F, `.ci/run` on a clean clone of 12ab69a, 8 cores: 1546 s,
  137.1 CPU-min against 100; tot's longest run 398 s against 300, stability 236 s against 80, channel 135 s
  against 100, in that loaded run). Cause: every channel bench now simulates all six leaves' extraction, which
  costs 1.4-2x the schematics a point even after the bias and csa resistors were drawn as snakes (the drawn
  cells extract one device a finger: 189 MOS in the csa against 46, the cmim arrays as units; the csa helper's
  runs), and the threshold bench's 64 samples carry it 64 times (65.7 min of run wall time). tot's early stop
  (about 2.5x) was measured on the csa and bias schematics. Open (signoff/pending, ci_budget, bench_third):
  fewer, wider fingers where matching allows, and a cheaper threshold search per sample.

Waveforms looked at after run F (its run folders, plotted for the review): tot at slow_cold, the slope's worst
corner, 1.25-20 fC: each transient ends 4-11 us after disc's fall with sh_out past its undershoot (at most ~40 mV
under its .op level, 1-2 us after the fall) and back within 20 mV; disc one clean pulse a charge, none at
1.25 fC. The stability bench's loop gains at fast_cold (the least blr margin measured, 50.1 deg): one crossover
each, sig near 1 MHz, dc near 2 kHz, bst near 10 MHz, blr near 300 kHz.

**tot's cost (R11).** Old: the 75 us deck of 64bd083; new: benches/tot.sp as committed. Both with `signoff sim
signoff/javlo.toml tot` on this machine (8 cores, three helpers and a model-records run beside it, load 3-6).
ToT in us; slope (4-12 fC) in us/fC; counts of 20 fC at 5 MHz. The new deck at 20 ns gives every ToT of the old
to the last printed digit, at every corner:

| charge (fC) | typ old | typ new | typ new, 50 ns | typ new, 100 ns | fast_hot old | fast_hot new | fast_hot new, 50 ns | fast_hot new, 100 ns |
|---|---|---|---|---|---|---|---|---|
| 1.5 | no hit | no hit | no hit | no hit | 1.668 | 1.668 | 1.652 | 1.725 |
| 1.75 | 2.287 | 2.287 | 2.290 | 2.373 | 2.214 | 2.214 | 2.247 | 2.200 |
| 2 | 2.763 | 2.763 | 2.802 | 2.811 | 2.551 | 2.551 | 2.579 | 2.529 |
| 2.25 | 3.172 | 3.172 | 3.190 | 3.248 | 2.852 | 2.852 | 2.864 | 2.882 |
| 2.5 | 3.550 | 3.550 | 3.555 | 3.507 | 3.134 | 3.134 | 3.153 | 3.127 |
| 2.75 | 3.909 | 3.909 | 3.954 | 4.008 | 3.405 | 3.405 | 3.376 | 3.456 |
| 3 | 4.256 | 4.256 | 4.256 | 4.331 | 3.668 | 3.668 | 3.668 | 3.625 |
| 4 | 5.575 | 5.575 | 5.578 | 5.598 | 4.675 | 4.675 | 4.671 | 4.592 |
| 5 | 6.853 | 6.853 | 6.891 | 6.854 | 5.652 | 5.652 | 5.650 | 5.694 |
| 6 | 8.135 | 8.135 | 8.137 | 8.125 | 6.622 | 6.622 | 6.623 | 6.541 |
| 8 | 10.678 | 10.678 | 10.677 | 10.677 | 8.563 | 8.563 | 8.582 | 8.501 |
| 10 | 13.277 | 13.277 | 13.275 | 13.275 | 10.530 | 10.530 | 10.507 | 10.459 |
| 12 | 15.934 | 15.934 | 15.933 | 15.933 | 12.538 | 12.538 | 12.518 | 12.455 |
| 14 | 18.654 | 18.654 | 18.652 | 18.552 | 14.593 | 14.593 | 14.599 | 14.518 |
| 16 | 21.434 | 21.434 | 21.396 | 21.352 | 16.694 | 16.694 | 16.701 | 16.602 |
| 18 | 24.274 | 24.274 | 24.248 | 24.271 | 18.845 | 18.845 | 18.852 | 18.776 |
| 20 | 27.171 | 27.171 | 27.131 | 27.148 | 21.051 | 21.051 | 21.059 | 21.037 |
| slope | 1.2923 | 1.2923 | 1.2898 | 1.2907 | 0.9811 | 0.9811 | 0.9786 | 0.9753 |
| counts at 20 fC | 136 | 136 | 136 | 136 | 106 | 106 | 106 | 106 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The five corners with the new deck (`--corner slow_cold,slow_hot,fast_cold,typ,fast_hot -j 5`, load ~4.5):
slopes 1.9167, 1.3756, 1.2743, 1.2923, 0.9811 us/fC and counts 199, 145, 134, 136, 106, as in run D; 1-3 runs a
corner made longer; 173-260 s a corner (wall, from the run folder's files), 16.4 CPU-minutes for the five,
against 7.5 CPU-minutes a corner for the old deck in the same conditions (15.0 for typ and fast_hot).

- **tot_mismatch: a mismatch sample's transient started from a false state** (first version, the 20 fC
  transient straight from the nominal nodesets, 32 samples at slow_cold at a60b72b: 3 samples with vref 13 mV
  and csa_out 0.81-0.85 V under vrefc, one with csa_out 96 mV over vrefc and moving 97 mV in 100 us). Cause: the
  transient's own .op, from the nominal node voltages, settled in a state that is no working point (a
  transient leaves it, the csa's slow loop only after tens of ms). Fix: an .op first (at those samples gmin
  and source stepping fail and ngspice falls back to its transient op), then a quiet 100 us transient, whose
  .op starts from that point: every sample's first point is then the working one and drifts under 0.14 mV in
  100 us; the bench prints the levels and the drift and voids a run whose point is off or moves, and checks
  that the 20 fC run starts from the quiet run's last point within 1 mV.
- **tot_mismatch stopped with 'timestep too small' at node in** (one sample of 32 with the blr's schematic,
  37 us, the comparator's fall). Fix: the same transient again with a 10 ns, then a 5 ns maximum step, as the
  threshold bench does (a command bench can; a deck cannot, as signoff voids a run whose log holds the error).
- **tot_mismatch's worst sample, looked at** (run G, slow_cold sample 5, 232 counts; the run again from its
  folder's header and netlist with the vectors kept): one disc pulse; sh_out flat at 0.64 V, then falling as the
  blr removes the charge and through vth_ch at 46.5 us, one undershoot and back; csa_out 0.15 V down at the
  charge and recovering slowly. That sample's vref sits 10.5 mV under the nominal one: its own bias cell runs
  low, and with it its tail and I_rec.
- **tot and saturation with the disc load and trtol 1, looked at** (run G, slow_cold, their run folders'
  waveforms): tot at 4, 12 and 20 fC one disc pulse each, sh_out saturated at 0.63 V and falling through the
  threshold at 8, 23 and 39 us; saturation 20 fC then 4 fC, two pulses; 100 fC, one pulse of 0.35 ms and csa_out
  back at vrefc in about 2 ms without overshoot.
- **The power-up run did not start from zero, and on the whole channel drawn it stopped** (make powerup's deck at
  f399f9e, slow_cold: 'timestep too small' at node in at 5.29 ms; with trtol 7, at 4.65 ms; gear at 0.5 us steps
  not done in 6 minutes). Cause: ngspice takes .nodeset values as a uic transient's initial conditions, so the
  run began at the level budget's levels (in at 0.41 V, csa_out at 0.82 V, the supply at 0), and the datasheet's
  earlier power-up times were not from zero; trap at 1 us steps ran through from there (26.62 ms, 6.03 ms). Fix:
  an .ic of every nodeset node at 0 (the .op before the run does not read .ic). From zero, trap at 2 us (3.7
  CPU-min), trap at 1 us and gear at 0.5 us (13.2 CPU-min) each gave 26.89-26.90 ms for csa_out and 6.31 ms for
  sh_out; the waveforms (trap at 1 us) start at 0 V, csa_out rails high at the ramp's end, falls to its low rail
  at 16 ms and climbs to vrefc at 37 ms without overshoot; sh_out is within 10 mV of vref from 16 ms on.

## Logic: tot_counter

- **A reset in the middle of a hit converted the rest of the hit** (counter bench, case reset_mid, first run).
  Cause: the synchroniser's flops reset to 0, so for the two cycles after reset the synchronised disc looked low;
  WAIT_LOW took that for a real low, armed the counter, and the hit's remainder was converted as a rise. Fix: the
  synchroniser and the rise detector reset to 1 (disc taken as high), so only a real low sample of disc arms the
  counter after reset.

## Logic: javlo_ctrl, javlo_digital, the reset test and the counter bench

- **Icarus would not compile tot_counter** (reset test, first run: 'This assignment requires an explicit cast').
  Cause: `state <= disc_s ? WAIT_LOW : IDLE`, a ?: of two enum values, which Icarus types as a plain vector
  (Verilator and Yosys take it). Fix: an if/else in DONE's ack branch.
- **javlo_digital's bench expected busy to drop at the edge that writes the mask** (case mask, first run).
  Cause: the bench; the mask register takes the write at that edge and tot_counter sees en low one edge later.
  Fix: the check waits one edge.
- **The counter bench's first sequence starved the preamplifier** (24 hits in 1.4 ms, around the model's first
  card: 4 disc pulses, csa_out at its lower clamp from the second hit on). Cause: the hits' charge came at about
  320 pA on average, against the DC reset's ~100 pA, so csa_out drifted down by Q/Cf1 a hit and never recovered
  (the transistor channel does the same: its rate limit is about I_r/Q). Fix: scripts/counter_sequence.py waits
  15 us/fC of an episode's charge before the next (6.7 ms in all).
- **d_cosim's outputs cut ngspice's steps at the disc edges** (counter bench, first run, outputs with d_cosim's
  default-like 1 ns delay: three 'XSPICE time is behind vtime' warnings around the 100 fC hit). Cause: fastor
  follows disc at once, so each comparator edge gave an output change in mid-step; d_cosim then truncated the
  step, ngspice rejected the shortened one at the fast edge and went back behind the Verilated model's time,
  which cannot be rolled back (the channel bench met the same with its reader's outputs). Fix: d_cosim's delay
  300 ns, longer than the transient's largest step (100 ns): every output goes out at once at the logic's time
  plus 300 ns, no step is cut, and the bench takes the 300 ns off the outputs' record. No warning since; the
  bench exits non-zero on one.
- **A pile-up's second hit of 2.4 fC gave no disc pulse** around the model's first card (episode 15): the
  case was not exercised there. Fix: the sequence's pile-up-before hits B are 3 to 6 fC; the bench counts a
  case of the sequence that is not exercised as a failure (cover).
- **The synchroniser's second flop left out passed the counter bench** (mutation runs of the bench before the
  planted fault was chosen: fastor not gated, the hit flag not cleared by ack, the mask gating the counter's
  disc, missed not set, the mask not reset were caught; the one-flop synchroniser gave the same codes). Cause:
  in simulation a synchroniser only delays; the bench did not check when a word comes. Fix: the bench checks
  the latency (busy on the third edge after disc rises, the word on the third edge after it falls, or on the
  second after the 255th high sample); the one-flop synchroniser then gave 24 latency failures.

## Channel bench (tot_counter in d_cosim)

- **vlnggen wrote a hidden `.so`** (make cosim, first try). Cause: vlnggen names the library after the first
  source ending in `.v`; with only `.sv` sources the name was empty. Fix: make cosim links the wrapper into
  build/cosim as tot_counter_cosim.v, so the library is tot_counter_cosim.so.
- **d_osc stopped with 'frequency 0 is not positive'.** Cause: a freq_array point of 0 Hz (a constant-rate clock
  written as 0 to 5 MHz). Fix: freq_array = [5e6 5e6].
- **A clock stopped while the counter was idle lost counts** (code deck at fast_hot: 2 fC gave 10 for 11.52
  periods, and the 8 and 20 fC codes were one short of the clock edges recorded with disc high). Cause: d_osc reads its
  control only at analog time points, so it restarted up to one step late (0.4 us with a 1 us maximum step),
  and the restart's first edges came at a d_cosim time step boundary, where d_cosim drops an input event that
  arrives at the very time it has advanced to ('simulated event is in the past'). Fix: the clock runs all the
  time. It costs no time step: its edges reach only the logic and are events between the analog steps. The
  sequence deck at typ took 4446 time points with the 5 MHz clock and 4446 with the oscillator at 1 Hz (no
  edge in 2.42 ms), 12.9 s against 11.8 s of CPU; the code deck at fast_hot 1663 with the free clock and 1711
  with the stopped one.
- **The reader's acknowledge went missing and the counter saw a clock edge twice** (sequence at typ, the 4 fC
  hit: valid high for one period, no ack in the record, the code unread). Cause: the wrapper's outputs (code,
  valid, ack) went out through d_cosim; each output change cuts ngspice's time step, ngspice then rejected some
  of those steps ('XSPICE time is behind vtime'), and the Verilated model cannot be rolled back with them. Fix:
  the wrapper has no output; the reader prints each code with its count of clock edges since reset, the bench
  takes the time of that edge from its record of the clock, and it checks every code against the clock edges
  with disc_d high in that record (a difference voids the run). No d_cosim warning since, at any corner.
- **signoff took a printed line starting with 'ERROR' for the command's failure.** Cause: the bench's own
  per-hit lines marked the errors they counted so. Fix: they are marked '[counted: ...]'.

## Flow (ORFS on ihp-sg13g2, flow/ and scripts/flow_bench.py)

- **The synchroniser's first flop was left untimed** (make flow on tot_counter alone, first run: check_setup
  found sync[0]/D unconstrained). Cause: set_max_delay -from an input that has no input delay starts no path in
  OpenSTA, so the bound on disc constrained nothing. Fix: the asynchronous inputs (disc, rst_n) get an input delay
  of 0 on clk only to start their paths; set_max_delay -ignore_clock_latency 10 ns replaces the clock's check and
  set_false_path -hold removes the hold check. The bench fails on any check_setup complaint.
- **Hold margin thin after routing** (tot_counter alone, HOLD_SLACK_MARGIN 0.1 ns: 0.094 ns at the fast corner
  after routing; met, but the routed wires had taken the repair's margin). Fix: HOLD_SLACK_MARGIN 0.2 ns
  (javlo_digital: 0.21 ns after routing).
- **A DRC marker would have voided the bench instead of being counted** (a Metal1 square of 0.1 um planted into
  the routed GDS: run_drc.py exits 1 when it finds violations, which the script took for a crash). Fix: exit 1
  is accepted when its log reports violations, and the markers counted in its report must agree with its
  verdict (the planted square gave drc_violations = 3: M1.a twice, M1.d once).

## Channel model (Verilog-A) and its bench

Runs: `signoff sim signoff/javlo.toml model --corner C` (scripts/model_bench.py), and side runs of its fits on
the same run folders.

- **The first model's ToT was 7-12 % short** (typ: 9.89 against 10.68 us at 8 fC, 24.3 against 27.2 us at 20 fC).
  Cause: the model's DC reset acted at once after a hit, while the transistor csa's recovery starts late: after
  20 fC its csa_out stays flat for ~10 us and reaches its full slope (~0.7 mV/us at typ) after ~40 us (csa alone
  with the bias cell), so in the model csa_out gave back part of the step during the ToT and the blr had less to
  restore. Fix: the reset's current through two slow stages of tau_r each (13.7 us at typ), fitted with I_r to
  the csa's 20 fC recovery: -2.3 % at 8 fC.
- **The blr gives less current in the channel than on its dc sweep** (blr with the bias cell at typ, sense - vref
  = +0.5 V: 3.58 nA with fb at its level 0.279 V, 2.47 nA at 0.05 V). While the shaper is saturated, fb falls
  as far as csa_out's step through Cc (~0.19 V at 20 fC) and the output mirrors lose current. Fix: the blr swept
  at three fb levels and its current scaled with fb in the model: 20 fC from -6.7 % to +0.4 % at typ.
- **A linear fb factor gave the model a false operating point** (slow_cold and fast_hot: .op with sh_out
  saturated and disc high; "no complete discriminator pulse at 3 fC"). Cause: with the current scaled by
  1 + lam (fb - V_fb0), fb = V_fb0 - 1/lam also makes it zero. Fix: factors that stay positive.
- **The reset's fit ran to its bound at slow_cold** (I_r = 10 nA). Cause: 60 us of recovery record, where the
  slow corner's recovery was still speeding up. Fix: a 200 us record (the csa alone costs ~5 s).
- **The blr's fit left 7.5 % rms at fast_hot, and the model's INL there was 2.8 %** (convex codes). Cause: at
  fb = 33 mV the sinking mirror (NMOS to vss) is in triode and loses half its current, the sourcing one 30 %;
  one common factor could not follow both. Fix: the pair's split between two mirrors, each with its own
  exp(lam (fb - V_fb0)) (1 - exp(-fb/vk)) factor: rms 0.7 %, INL 1.24 % at fast_hot.
- **The model's saturated level sat 58 mV low** (typ: 0.72 against 0.775 V). Cause: the soft clamp on shx
  (0.1 S, 10 mV) conducted the gain stage's current well below its level. Fix: 1 mS and 2 mV.
- **Open: the model's ToT at 3 fC is 8.6-14.2 % short** (five corners). Two causes are seen in the waveforms:
  the transistor csa_out keeps falling for some microseconds after the step (the csa's open-loop gain falls
  from ~5700 at 1 kHz to ~1900 at 100 kHz, which the model's single gain step follows only in part), and it
  steps by 1 mV (typ) to 2.5 mV (fast_hot) when disc switches: the bias lines move by ~0.5 mV with the
  comparator's state (vrefc and vbp at typ, 20 fC), which no block of the model has. The rows (8 fC, and the
  INL) are not moved by this; DR-9's 3 fC figure is stated.
- **The model's blr loop has less phase margin than the transistors'** (43.8 against 48.8 deg at typ, 44.3
  against 47.9 at slow_cold, 47.9 against 54.7 at fast_hot: the fitted parameters' loop gain, loop broken at
  the blr's output, csa_out held). The blr's own ac fits one pole well up to 1 MHz, so the difference is in the
  shaper and csa around it (the stability bench breaks the loop in the whole channel). Open.
- **The model's saturation is harder than the transistors'** (doc/model_typ.png, 8 fC at typ: the transistor
  sh_out sags from 0.77 to ~0.45 V over 6 us while the model's holds at its clamp, then falls faster; the ToT
  agrees within 1.2 %, as the charge the blr restores sets it). Cause: the gain stage's gain falls gradually as
  shx nears the top (its PMOS load leaves saturation), where the model has a clamp. Open; it matters where the
  blr's current follows sh_out's level (the planted fault below).
- **The planted blr fault moves model_inl only through the code's coarseness** (tests/faults/blr_tail_shorted.patch
  on a scratch clone, `signoff sim ... model`: inl 4.33 % at typ, 6.61 % at fast_hot, 2.38 % at slow_cold).
  Cause: the slip raises the tail five-fold (I_rec 19.6 nA, g_b 98 nS at typ), so the limit is still reached
  below the saturated swing and ToT stays straight (1.5 % of its span at typ) with a slope of ~0.28 us/fC; the
  code span falls to 17-24 counts and one count is 4-6 % of it. Fix: the [[fault]] on model_inl is now
  tests/faults/blr_no_recovery_limit.patch (next notes); blr_tail_shorted stays the fault on blr_von.
- **No one-rectangle slip of the drawn blr takes its limit out at about its g_b** (dc sweeps of schematic variants
  of the blr with the bias cell at typ, -0.3 to +0.6 V, fb at its level). With the pair as drawn, every way to
  raise the limit raises g_b several-fold with it: six of Mt's seven devices strapped, g_b
  97 nS, 19 nA reached at +0.3 V; the pair's sources on vdd, 298 nS and a 107 nA offset; Mt and Mib from vbn (the
  vbp and vbn port labels swapped), 195 nS, the current still rising at +0.6 V (67 nA), but tau_d falls six-fold
  and 3 fC no longer fires (sh_out 130 mV above its baseline against 163 mV; channel transient with the variant).
  Cause: the pair is not degenerated, so its knee is set by its inversion level (I_rec/g_b), and the level
  follower's bias Mib (~40 nA) caps the sourcing mirror at about half of it. A limit past the saturated swing at
  a g_b near 35 nS needs a quarter of the pair's W/L and several times its tail together (0.5u/10.4u and one tail
  device: 50 nS, still rising at +0.6 V). Fix: the planted fault is the cell drawn to DR-1's other option, the
  sense clamp, without the clamp: the pair's four fingers wired as two series stacks (the script's own trick for
  Mt; 0.25u/5.2u a side) and one tail device, vcl left unconnected as the tail-limit option leaves it. A design
  slip of two edits and an omission, not a typo.
- **The blr without its limit: ToT bends, and model_inl fails at every corner** (tests/faults/
  blr_no_recovery_limit.patch on a scratch clone, `signoff sim signoff/javlo.toml model --corner C`, with the
  fit's vk bound below): inl 8.88 % at typ, 3.34 % slow_cold, 4.00 % slow_hot, 5.43 % fast_cold, 10.34 %
  fast_hot (code spans 21, 44, 33, 17, 14); model_agreement 6.65, 9.08, 3.58, 2.33, 4.71 %. The blr bench at typ
  (same clone): g_b 54.9 nS, 15.7 nA at +0.35 V, flat_ratio 1.48, offset -1.07 nA. Transistor ToT at typ (tot
  bench, same clone): 1.75 fC 1.048 us, 2 fC 1.274, 2.5 fC 1.488, 3 fC 1.624, 4 fC 1.827, 5 fC 2.010, 6 fC 2.211,
  8 fC 2.673, 10 fC 3.161, 12 fC 3.665, 16 fC 4.724, 20 fC 5.875 us (tot_slope 0.23 us/fC, against 0.5); the
  model's 1.496, 1.758, 1.932, 2.116, 2.495, 2.969, 3.448, 4.473, 5.588 us at 3, 4, 5, 6, 8, 10, 12, 16, 20 fC.
  Below ~5 fC, where the shaper is not saturated, ToT is logarithmic in charge; above, the current follows the
  saturated level, and ToT is linear at a slope set by the headroom, a fifth of the design's (DR-1's failing
  case). The model's continuous ToT is 3.7 % of its span from a straight line over 3-20 fC at typ, and the code,
  one count of 21 coarser, 8.9 %. At slow_cold the sourcing still flattens near +0.45 V (8.6 nA, Mib's half at
  the lowest bias current), so ToT is straighter and the row fails by 3.3 %. The fit follows the faulty blr: rms
  0.5-2.4 % of the sweep's largest current over the corners, I_rec above the sweep's largest current (23.4 against
  18.7 nA at typ), no bound reached but V_bos's +-50 mV window (every corner but fast_cold), lam_p's 0 (the
  model's own range, an output conductance) and at slow_hot vk_n's (below). With V_bos free to +-0.3 V the fits'
  rms falls (2.38 to 1.45 % at slow_cold, 1.44 to 1.40 % at typ) and the INL moves to 8.40 % at typ, 3.63 %
  slow_cold, 4.26 % slow_hot, 10.14 % fast_hot (the fitted cards rerun in the model's deck): the window hides no
  part of the fault, so it stays. It is narrow only where I_rec and I_recn differ (by 15-60 % here), since the
  model's zero then lies off V_bos; the unpatched fits' V_bos is -1.3 to -2.6 mV.
- **The model of the faulty blr had a false operating point at slow_hot** ("model: no complete discriminator pulse
  at 3 fC": the model's .op with fb near 0 and sh_out at V_sat, a .nodeset on sh_out did not move it). Cause: the
  fit put the sinking mirror's vk_n at its lower bound, 1 mV; the dc sweeps (fb >= V_fb0 - 0.2 V) cannot tell
  that from 10 mV, and with it the model's sinking mirror kept its full current at fb = 0, where the transistors'
  M5 has no drain voltage, so a state with the blr's current balanced at fb near 0 held the model saturated.
  Fix: vk's lower bound 10 mV in scripts/model_bench.py (the fit's rms unchanged, 2.05 %): the model then sits at
  sh_out 0.173 V (transistors 0.167 V) and model_inl reads 4.00 %. The unpatched bench gives the README's figures
  at the five corners (inl 1.1622, 0.64131, 0.62604, 1.3426, 1.2355 %; agreement 1.2281, 0.72614, 1.2107, 0.85637,
  1.0491 %; command logs at typ identical but for CPU times); no unpatched fit has a vk under 15 mV.

  code span falls to 17-24 counts and one count is 4-6 % of it. A slip that takes the limit out entirely
  (ToT logarithmic in charge) is not written yet.

## Model records (outside CI: make model-transfer, model-scurve, model-trimscan)

The records too long for CI, on the channel's Verilog-A model (scripts/model_transfer.py, model_scurve.py,
model_trimscan.py, their shared steps in scripts/model_records.py; benches model_transfer, model_scurve and
model_trimscan in signoff/javlo.toml, no row). Each run fits the model at its corner from the blocks as the model
bench fits it (the drawn core's extraction, the csa and bias schematics; the model bench's three transistor ToT
transients left out), then runs the model alone. Results in build/records/ (not committed); plots
doc/ds_model_transfer.png and doc/ds_scurve.png.

**R15: the merged recipe run.** `make model-records` at 64bd083 (the commit that merged the three recipes into one
`model_record` and was checked only with `make -n`), in a worktree of that commit on 2026-12-22, 8 cores shared
with other runs: the first try failed at once, `ModuleNotFoundError: No module named 'scipy'` in every
model_transfer run, then 'matplotlib' in the report script. Cause: a new machine without the Python packages,
and the records' targets (like sim, crossings and the datasheet's sweeps) did not depend on make's `setup`, which
installs them; .ci/run installs them for CI only. Fix: every outside-CI target that runs a Python script depends
on `setup` (c6aec80). Second try, after `make setup`: exit 0, 14.3 min wall, 24.0 CPU-min (user 21.9, sys 2.1);
the three records' figures as in the sections below to within the changes made after 46eac36: transfer curve
INL 3-20 fC 0.64-1.50 % (code at 20 fC 108-197, no missing code, phase spread one count), S-curve sigma
911-1133 e with no double count, trim scan at typ 1273 e drawn to 94.7 e after trim (142.7 e noiseless), one
channel pinned. The plots it wrote were not committed (same tree as the committed ones).

**Transfer curve.** `make model-transfer` at 46eac36 (2026-12-22; five corners, `-j 2`, 2.3 CPU-min): code 16,
the fixture's threshold pin, one noiseless transient a charge from the first 0.1 fC step above the threshold to
20 fC; tot_counter's code at the model bench's fixed clock phase and over 50 phases; INL against the least-squares
line; DNL from the code's transitions on disc's edges interpolated between the 0.1 fC points.

| corner | threshold | code at 20 fC | ToT slope | INL 3-20 fC | INL threshold-20 fC | INL, ToT / code over the phase | DNL (LSB) | missing | phase spread |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1.485 fC | 137 | 1.377 us/fC | 1.41 % (1.66 counts) | 1.63 % | 0.66 / 0.67 % | +0.18 / -0.99 | 0 | 1 count |
| slow_cold | 1.542 fC | 197 | 2.015 us/fC | 0.67 % (1.15) | 1.16 % | 0.60 / 0.61 % | +0.17 / -0.72 | 0 | 1 |
| slow_hot | 1.658 fC | 144 | 1.451 us/fC | 0.82 % (1.01) | 2.30 % | 0.52 / 0.53 % | +0.16 / -0.88 | 0 | 1 |
| fast_cold | 1.333 fC | 135 | 1.366 us/fC | 1.49 % (1.74) | 1.23 % | 0.83 / 0.83 % | +0.17 / -0.73 | 0 | 1 |
| fast_hot | 1.432 fC | 108 | 1.076 us/fC | 1.41 % (1.30) | 1.29 % | 0.47 / 0.46 % | +0.13 / -0.64 | 0 | 1 |

- The code's INL over 3-20 fC in 0.1 fC steps is 0.67-1.49 % (the model bench's 0.5 fC steps: 0.63-1.34 %); the
  ToT itself, and the code averaged over the clock's phase, are straighter (0.46-0.83 %). The rest is the fixed
  phase: disc's rise comes ~0.5 us earlier at 20 fC than at 3 fC, and the code gains a count each time the rise
  passes a clock edge (typ: the step near 17.5 fC in doc/ds_model_transfer.png).
- DNL at the fixed phase reaches -0.99 LSB (typ): where disc's rise and its fall pass clock edges at nearly the
  same charge, a count is almost skipped; no count is missing on the 0.0005 fC grid, the code never steps back,
  and over the clock's phase it spreads by one count at most.

**S-curve and noise hits.** `make model-scurve` at 46eac36 (2026-12-22; five corners, `-j 2`, 8.9 CPU-min).
Noise: the transistor channel's .noise of sh_out (as benches/noise.sp) over the model's .ac transfer from in to
sh_out gives an equivalent input current; a realisation is numpy's default_rng(2027 + 100 x corner index + run)
filtered to that spectrum from 1 kHz to 5 MHz (99.84-99.89 % of the transistors' noise power), sampled every
20 ns, read by an XSPICE filesource into in (a seeded PWL; no trnoise). Every transient noise figure here is an
estimate from .noise. The threshold pin is set for a noiseless threshold of 1.5 fC (bisection). S-curve: 21
charges over +-3.5 sigma around 1.5 fC, 80 calibration pulses each through cal (+Q, then -Q 10 us later, 20 us a
pulse), erf fit by maximum likelihood; noise hits: no charge, rising edges of disc in 1000 windows of 10 us at the
1.5 fC pin, and in 400 windows at levels of 2.5, 3 and 3.5 sigma against Rice's rate nu0 exp(-a^2/2 sigma^2)
(sigma and nu0 from the model's own noise run).

| corner | sh_out noise: .noise / model transient | 50 % point (noiseless 1.50 fC) | S-curve sigma | ENC (.noise / model gain) | V_hys / sigma (seen on 3 fC) | double counts | noise hits at 1.5 fC | Rice there |
|---|---|---|---|---|---|---|---|---|
| typ | 18.69 / 18.27 mV | 1.449 +- 0.009 fC | 1120 +- 50 e | 1132 e | 3.94 (3.90) | 0 of 1680 | 0 of 1000 windows | 6e-12 Hz (8.8 sigma) |
| slow_cold | 15.32 / 15.08 mV | 1.457 +- 0.007 fC | 911 +- 42 e | 974 e | 3.96 (4.02) | 0 of 1680 | 0 of 1000 | 5e-18 Hz (10.3 sigma) |
| slow_hot | 17.82 / 17.63 mV | 1.449 +- 0.009 fC | 1105 +- 52 e | 1206 e | 4.42 (4.34) | 0 of 1680 | 0 of 1000 | 3e-9 Hz (8.1 sigma) |
| fast_cold | 18.88 / 19.06 mV | 1.452 +- 0.008 fC | 936 +- 44 e | 1023 e | 3.27 (3.46) | 0 of 1680 | 0 of 1000 | 3e-15 Hz (9.7 sigma) |
| fast_hot | 21.01 / 20.62 mV | 1.444 +- 0.009 fC | 1130 +- 52 e | 1217 e | 3.95 (3.74) | 0 of 1680 | 0 of 1000 | 2e-9 Hz (8.1 sigma) |

- Noise hits at the 1.5 fC threshold: none at any corner in 10 ms of windows, which bounds the rate only to
  < 300 Hz (95 %); the figure is Rice's estimate above, 2e-9 Hz at most (slow_hot, fast_hot). The estimate is
  checked where hits are counted: at 2.5, 3 and 3.5 sigma the counts (69-88, 23-25, 2-6 in 400 windows) agree
  with Rice within their statistics at four corners; at fast_cold they fall 30-45 % under it (73 against 106 at
  2.5 sigma, 15 against 27 at 3 sigma), where the noise is fastest (nu0 604 kHz) and the comparator's delay lets
  the shortest excursions pass: there Rice is an upper estimate.
- DR-8: V_hys is 3.3-4.4 sigma of sh_out's noise (the least, 3.27, at fast_cold), above the 2 sigma that DR-8
  asks; no double count in 1680 pulses around threshold at any corner.
- The S-curve's sigma (911-1130 e) is 1-9 % under the ENC that .noise gives through the model's gain at 1 fC
  (974-1217 e; the noise bench's ENC, through the transistors' gain: 974-1257 e): near threshold the shaper's
  gain is higher than at 1 fC. Its 50 % point sits 0.04-0.06 fC
  under the noiseless threshold (the noise rides on the pulse's peak).

**Trim scan of a 64-channel row.** `make model-trimscan` (typ). The offsets: normal, sigma 1218 e (the threshold
bench's untrimmed sigma at typ, 64 fixed-seed mismatch samples, CI run of b212c2a, README "Mismatch"),
default_rng(6464): sample sigma 1273 e, each placed as the model's comparator offset that moves its noiseless
code-16 threshold by that charge; the common pin 163 mV above vref (threshold 1.485 fC at code 16); the model's
trim step 149-150 e near 1.5 fC; the noise as in model_scurve, default_rng(7000 + 10 x channel + scan). Each
channel from counts alone: a coarse charge scan at code 16 (0.6-2.6 fC), fine scans (+-0.3 fC in 0.05 fC steps)
at the code it points to and the next one, fitted as one S-curve, the code whose 50 % point lies nearest 1.5 fC
chosen (and scanned if it was not); 20 us a calibration pulse with the noise throughout. Five runs, the last the
record:

| run (commit) | scan | pulses | before trim: measured (noiseless) | after trim: noiseless thresholds (estimated 50 % points) | pinned | CPU |
|---|---|---|---|---|---|---|
| 28494b2 | coarse 21 x 4; two fine scans 13 x 8, each fitted alone, the better code kept; offsets through a linear dQ/dV | 18376 | 1445 e (1273 e drawn) | 242 e (241 e) | 2 | 8.7 min |
| 10ba772 | coarse 11 x 3; two fine 13 x 10 fitted as one S-curve; the chosen code scanned (2 more at most); offsets exact in charge | 25382 | 1434 e (1273 e) | 140 e (125 e) | 2 | 14.3 min |
| 8280503 | as 10ba772, noise and largest step at 40 ns | 26162 | 1524 e | 128 e (106 e) | 1 | 13.6 min |
| 672b3b3 | coarse 21 x 3; the second fine scan at the code the first points to; 1 more at most; fine 13 x 10 | 23532 | 1326 e | 135 e (91 e) | 1 | 11.9 min |
| a2f3b08 (the record) | as 672b3b3, fine 13 x 8 | 20568 (321 a channel) | 1326 e | **145 e** (88 e), mean 1.531 fC | 1 | 9.2 min |

(the 28494b2 run was `signoff sim signoff/javlo.toml model_trimscan --corner typ --out build/records/trimscan`,
the make target's command, before the target was written; the others `make model-trimscan`. CPU is user and
system time of the whole run, two channels at once; 2026-12-22.)

- The record (a2f3b08): 145 e rms after trim for the noiseless thresholds at the chosen codes (the row's limit is
  400 e, the stretch 250 e; the transistor threshold bench, trimmed by noiseless bisection, 167 e); the estimated
  50 % points spread less (88 e) because each code was chosen to bring its own estimate nearest 1.5 fC: the
  estimate's error (+-0.014-0.019 fC a channel, 10th-90th percentile) is what the noiseless spread shows beyond the step's 43 e of
  quantisation. The noiseless mean, 1.531 fC, sits 0.03 fC above the 50 % points' (1.497 fC): noise on the
  pulse's peak fires it early. Codes: 0:1, 2:1, 3:2, 4:1, 5:1, 6:1, 7:3, 8:2, 9:2, 10:3, 11:2, 12:2, 13:2, 15:2,
  16:3, 17:5, 18:1, 20:2, 21:3, 22:2, 23:3, 24:3, 25:5, 26:3, 27:2, 28:2, 29:1, 30:1, 31:3. One channel pinned
  (56: -2898 e, 2.4 sigma, beyond the trim's reach upwards of 15 x 149 = 2240 e; at code 31 its noiseless
  threshold is 1.407 fC).
- The calibration is limited by its counts: ~320 pulses a channel leave +-0.015-0.02 fC on the 50 % point; on
  silicon a row scans its 64 channels at once, so more pulses cost little time (20 ms a thousand pulses), while
  on the model they cost CPU (~25 ms a pulse at 40 ns steps).

Failures met while building the records (cause and fix):
- **The first S-curve run stopped at its noise check** ('Transient op', singular matrix at node in; in at
  -6.5 V). Cause: the filesource's first value (-65 nA) was a DC current at the .op, and the input-referred
  current was synthesised up to 100 MHz, where the model's transfer falls far faster than the transistors'
  noise at sh_out (their follower's own noise), so it grew without bound. Fix: the realisation rises from zero
  over its first microsecond, and its band is 1 kHz to 5 MHz (99.84-99.89 % of the noise power, printed).
- **Counted noise hits were 1.7-2.4 times Rice's rate** (first typ run: 144, 52, 5 against 86, 22, 4 at 2.5, 3
  and 3.5 sigma). Cause: the levels were taken as the pin + V_tos + V_trr above the baseline, but the model's
  comparator trips 5 mV below that (161.1 against 166.2 mV at typ for a pulse at threshold; 4.8-5.2 mV at every
  corner). Fix: the level is sh_out's peak at the noiseless threshold; counts and Rice then agree (table above).
- **A trim-scan table bisection was not bracketed** (offset -105 mV: the pin 58 mV above vref). Cause: with the
  pin within the hysteresis (~72 mV) above the baseline the model's disc can rest high at the .op, so no charge
  gives a rising edge. Fix: the table from -75 mV; the threshold search stops with a message when disc is high
  before the charge. (The same holds for the transistor channel: a threshold under ~0.7 fC lies inside the
  hysteresis above the baseline, DR-10's legal vth range.)
- **The first trim scan left 242 e after trim**, and the next two ran over the CPU budget (table). Causes: two
  fine scans of 104 pulses fitted alone, the better code taken from two noisy estimates; offsets mapped through
  one slope (the threshold is not linear in the offset); then a coarse guess +-0.1 fC (4 codes) sent nearly
  every channel to a third scan, and 40 ns steps saved less than on an idle machine (1.84 against 3.15 s for
  104 pulses there). Fix: offsets placed exactly in charge from a table, the fine scans fitted as one S-curve,
  the second scan at the code the first points to, 8 pulses a charge.

Findings for other files (not changed here):
- **The model's comparator trips 5 mV early** (model/javlo_channel.va). Its state's softness V_w = 2 mV against
  the positive feedback V_hys/2 removes the low state at sh_out - vth_ch = V_trr + (V_w/2)(ln(V_w/(2 V_hys)) - 1)
  = V_trr - 5.3 mV (typ), as the records see (4.8-5.2 mV at every corner), so the model's threshold sits
  ~0.05 fC (~300 e) below what the fitted V_trr says. A smaller V_w, or V_trr offset by that amount, would mend it.
- **The trim step in the channel is 10 % smaller than the trimdac bench's**: with the bias cell's vbp (the model
  bench's trimdac block, typ) codes 0 and 31 give -48.0 and +44.1 mV (2.97 mV a code), against -53.6 and
  +49.5 mV on benches/trimdac.sp with its ideal 1 uA stand-in (README, CI run). The own rows trimdac_code0/31
  (40 mV) still hold at typ with the bias cell; the other corners were not looked at.
