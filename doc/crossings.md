# Javlo at the crossings

The five corners of the specification pair slow transistors with the low supply and worst-case passives, and
fast transistors with the high supply and best-case passives. The crossings below are the combinations of the
specification's ranges (supply 1.08 to 1.32 V, -20 to 60 C, passives bcs to wcs) that the five corners leave out.
Each block's shortest bench ran once at each, outside CI, on the channel as it stands after the repairs R1 to R9
(the drawn core's extraction: comparator, trimdac, shaper, blr; csa and bias from their schematics):

    make crossings      # signoff sim signoff/crossings.toml idle pulse blr trimdac startup channel
                        #   --corner ff_lowv_hot,ss_bcs_cold,ff_wcs_hot,ss_highv_cold

and the power-up bench with the same configuration (`signoff sim signoff/crossings.toml powerup --corner ...`,
on the schematic leaves, before the crossings configuration took the drawn cells). The figures are read against
the rows of signoff/javlo.toml; no row is judged here.

| crossing | process | VDD | temp | passives |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.08 V | 60 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -20 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 60 C | wcs |
| ss_highv_cold | ss | 1.32 V | -20 C | wcs |

**On the whole extraction** (all six leaves drawn, the R12 shaper, the repaired trimdac; `make crossings` at
efd43a7 with the csa and bias layout keys added to signoff/crossings.toml, 2026-12-22, 8 cores). Every figure
holds its row:

| block, bench | figure (row) | ff_lowv_hot | ss_bcs_cold | ff_wcs_hot | ss_highv_cold |
|---|---|---|---|---|---|
| csa, idle | csa_out - vrefc, mV (csa_level, +-20) | 8.08 | 0.19 | 10.45 | 0.36 |
| csa, idle | input gate current, nA (DR-3) | 3.12 | 0.36 | 2.93 | 0.33 |
| channel, idle | baseline error, mV (baseline, <= 10) | 1.17 | 0.19 | 1.02 | 0.22 |
| channel, idle | power, uW (power, <= 200 at typ) | 91.9 | 81.6 | 100.7 | 91.6 |
| shaper, pulse | gain, mV/fC (gain, 90-160) | 104.7 | 117.7 | 100.9 | 114.8 |
| shaper, pulse | peaking, us (peaking, 0.8-2.0) | 0.871 | 0.911 | 1.111 | 1.171 |
| shaper, pulse | 20 fC swing above vref, mV (DR-6) | 554 | 516 | 775 | 732 |
| blr, blr | V_on, mV (blr_von, <= 160) | 150 | 122.5 | 150 | 122.5 |
| blr, blr | flat ratio (blr_flat, <= 1.1) | 1.006 | 1.001 | 1.007 | 1.001 |
| trimdac, trimdac | code 16, mV (trimdac_code16, +-1.7) | -0.27 | 0.66 | -0.46 | 0.61 |
| trimdac, trimdac | code 0 / code 31, mV (<= -40 / >= 40; the channel's own bias) | -84.9 / 79.2 | -49.0 / 47.2 | -87.3 / 81.1 | -50.8 / 48.8 |
| bias, startup | ibias_ratio (bias_startup, 0.9-1.1) | 1.000 | 1.000 | 1.000 | 1.000 |
| comparator, channel | code errors (channel_code, 0) | 0 | 0 | 0 | 0 |

The tightest: the gain at ff_wcs_hot (100.9 mV/fC) and the trim range at ss_bcs_cold (+47.2 mV). The power-up
row was not rerun. The tables below are the earlier runs, kept for the record; their power-up runs started from
the level budget's nodesets, not from zero (ngspice took them as the uic transient's initial conditions; the
bench starts from zero since, design notes, "Benches, scripts and CI").

**Before the third review** (the drawn core only, csa and bias schematics):

| block, bench | figure (row) | ff_lowv_hot | ss_bcs_cold | ff_wcs_hot | ss_highv_cold |
|---|---|---|---|---|---|
| csa, idle | csa_out - vrefc, mV (csa_level, +-20) | 5.78 | 0.17 | 8.79 | 0.66 |
| csa, idle | input gate current, nA (DR-3) | 4.58 | 0.48 | 4.31 | 0.45 |
| channel, idle | baseline error, mV (baseline, <= 10) | 1.27 | 0.18 | 1.12 | 0.21 |
| channel, idle | power, uW (power, <= 200 at typ) | 91.6 | 81.3 | 100.5 | 91.3 |
| shaper, pulse | gain, mV/fC (gain, 90-160) | 98.6 | 108.5 | 93.7 | 104.5 |
| shaper, pulse | peaking, us (peaking, 0.8-2.0) | 0.951 | 1.011 | 1.251 | 1.311 |
| shaper, pulse | 20 fC swing above vref, mV (DR-6) | 555 | 516 | 776 | 733 |
| blr, blr | V_on, mV (blr_von, <= 160) | 150 | 122.5 | 150 | 122.5 |
| blr, blr | flat ratio (blr_flat, <= 1.1) | 1.006 | 1.001 | 1.007 | 1.001 |
| trimdac, trimdac | code 16, mV (trimdac_code16, +-1.7) | -1.34 | 0.69 | -1.61 | 0.84 |
| trimdac, trimdac | code 0 / code 31, mV (<= -40 / >= 40) | -54.9 / 48.9 | -43.3 / 41.9 | -66.9 / 59.7 | -52.9 / 51.2 |
| bias, startup | ibias_ratio (bias_startup, 0.9-1.1) | 1.000 | 1.000 | 1.000 | 1.000 |
| comparator, channel | code errors (channel_code, 0) | 0 | 0 | 0 | 0 |
| channel, powerup | csa_out within 20 mV of vrefc, ms after the ramp | 9.7 | 26.2 (0.5 us steps) | 13.2 | 34.2 |

Every figure that was measured holds its row. The tightest: trimdac code 16 at ff_wcs_hot (-1.61 mV against
+-1.7 mV: the high-R, fast-PMOS crossing lengthens the LSB to 4.09 mV, so half an LSB is 2 mV there) and the
gain at ff_wcs_hot (93.7 mV/fC: worst-case C with hot, fast devices).

**After R12 (the shaper's Cf2 units 2.15 um, Mld 5u/2u, Cx 13.5 um; design notes, shaper and blr).** The pulse
bench at the four crossings (`signoff sim signoff/crossings.toml pulse --corner
ff_wcs_hot,ff_lowv_hot,ss_bcs_cold,ss_highv_cold -j 1`, commit 489a943, 2026-12-22): gain 102.1, 106.2, 119.2,
116.0 mV/fC (ff_wcs_hot, ff_lowv_hot, ss_bcs_cold, ss_highv_cold; 93.7, 98.6, 108.5, 104.5 in the table above),
peaking 1.111, 0.851, 0.911, 1.171 us, 20 fC swing above vref 775, 555, 516, 732 mV. The other rows of the table
were not rerun.

**ss_bcs_cold: the operating point did not converge before the csa's 8:4 integrator.** At ss transistors with
bcs passives, 1.08 V and -20 C, ngspice's .op failed (gmin stepping, then source stepping) on the channel with the
7:5 integrator pair, and its fallback, a short transient, ended with the csa railed (csa_out 715 mV under vrefc,
`in` at 0.18 V), so idle, pulse and channel read that false state; the power-up from zero reached the operating
point (csa_out within 20 mV of vrefc 26.2 ms after the ramp, 0.5 us steps), and a nodeset of `in` at its real
level did not mend the .op. After the integrator became an 8:4 pair with its tail at MA1/10 (the repair of the
slow_cold dead channel, design notes, csa), the .op converges there with no transient fallback, and the
ss_bcs_cold column of idle, pulse and channel above is from that run (`signoff sim signoff/crossings.toml idle
pulse blr trimdac startup channel --corner ss_bcs_cold`, commit 09d8991, 2026-12-22); every figure holds its
row. The other crossings' columns, and the power-up row, are from the runs before MCH and the 8:4 pair.
