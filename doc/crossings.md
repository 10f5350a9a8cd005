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

| block, bench | figure (row) | ff_lowv_hot | ss_bcs_cold | ff_wcs_hot | ss_highv_cold |
|---|---|---|---|---|---|
| csa, idle | csa_out - vrefc, mV (csa_level, +-20) | 5.78 | .op failed (see below) | 8.79 | 0.66 |
| csa, idle | input gate current, nA (DR-3) | 4.58 | - | 4.31 | 0.45 |
| channel, idle | baseline error, mV (baseline, <= 10) | 1.27 | - | 1.12 | 0.21 |
| channel, idle | power, uW (power, <= 200 at typ) | 91.6 | - | 100.5 | 91.3 |
| shaper, pulse | gain, mV/fC (gain, 90-160) | 98.6 | - | 93.7 | 104.5 |
| shaper, pulse | peaking, us (peaking, 0.8-2.0) | 0.951 | - | 1.251 | 1.311 |
| shaper, pulse | 20 fC swing above vref, mV (DR-6) | 555 | - | 776 | 733 |
| blr, blr | V_on, mV (blr_von, <= 160) | 150 | 122.5 | 150 | 122.5 |
| blr, blr | flat ratio (blr_flat, <= 1.1) | 1.006 | 1.001 | 1.007 | 1.001 |
| trimdac, trimdac | code 16, mV (trimdac_code16, +-1.7) | -1.34 | 0.69 | -1.61 | 0.84 |
| trimdac, trimdac | code 0 / code 31, mV (<= -40 / >= 40) | -54.9 / 48.9 | -43.3 / 41.9 | -66.9 / 59.7 | -52.9 / 51.2 |
| bias, startup | ibias_ratio (bias_startup, 0.9-1.1) | 1.000 | 1.000 | 1.000 | 1.000 |
| comparator, channel | code errors (channel_code, 0) | 0 | .op failed | 0 | 0 |
| channel, powerup | csa_out within 20 mV of vrefc, ms after the ramp | 9.7 | 26.2 (0.5 us steps) | 13.2 | 34.2 |

Every figure that was measured holds its row. The tightest: trimdac code 16 at ff_wcs_hot (-1.61 mV against
+-1.7 mV: the high-R, fast-PMOS crossing lengthens the LSB to 4.09 mV, so half an LSB is 2 mV there) and the
gain at ff_wcs_hot (93.7 mV/fC: worst-case C with hot, fast devices).

**ss_bcs_cold: the operating point does not converge.** At ss transistors with bcs passives, 1.08 V and -20 C,
ngspice's .op fails (gmin stepping, then source stepping), and its fallback, a short transient, ends with the csa
railed (csa_out 715 mV under vrefc, `in` at 0.18 V): every bench that starts from the .op (idle, pulse, channel)
reads that false state. The circuit itself works there: the channel powered up from zero with a 10 ms ramp and
0.5 us steps reaches its operating point (csa_out 0.34 mV from vrefc, sh_out 0.004 mV from vref, `in` at 0.426 V;
csa_out within 20 mV of vrefc 26.2 ms after the ramp, sh_out within 10 mV after 4.5 ms). With the power-up
bench's own 10 us steps (and 4 us), that transient stops with 'timestep too small' at node `in` at 7-14 ms, where
csa_out leaves a rail. A nodeset of `in` at its real level (0.426 V against the budget's VDD - 0.563 V) did not
mend the .op. The case stands on signoff/pending (crossing_ss_bcs_cold) until the channel's .op converges
there.
