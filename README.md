# Javlo

Javlo is one channel of a binary silicon-strip readout with time-over-threshold (ToT) charge digitizing, for the
tracker of a space gamma-ray telescope, in IHP SG13G2 (sg13_lv devices) on a 1.2 V supply (1.08 to 1.32 V,
-20 to 60 C). Its headline figure is an equivalent noise charge under 1800 electrons on a 38 pF strip at under
200 uW a channel. It ports the GLAST tracker's amplifier-discriminator ("An amplifier-discriminator chip for the
GLAST silicon-strip tracker") to 1.2 V: a charge-sensitive preamplifier, an AC-coupled CR-RC shaper whose
Kipnis-Zimmermann baseline loop makes ToT linear in charge past the shaper's saturation, a per-channel 5-bit
offset-binary threshold trim, a comparator with hysteresis, and a ToT counter that turns the discriminator bit
into an 8-bit code at 5 MHz.

```
 strip model (38 pF) ─┐   cal ─┤├ Cinj
 Q > 0 into in ───────┴─[csa: PMOS input, cascode, Cf1 = 100 fF]─ csa_out ─┤├ Cc ─ sh_in ─[gain stage, Cf2]─ sh_x ─[NMOS SF]─ sh_out ─┬─ comparator(+) ─ disc ─> tot_counter (SystemVerilog) ─> code[7:0], valid, ovf, missed
                        DC feedback to vrefc: ~100 pA reset          ▲ fb                                              │   2-stage, hysteresis
                        + leakage compensation                       └──── blr (Kipnis-Zimmermann, bias-limited) ◄─────┘   (-) vth_ch ◄ trimdac ◄ vth pin, t4..t0
 bias: beta multiplier (rppd) + start-up ─> vbp vbn vcasp vcasn vref vrefc vcl
```

## Results

Figures from the run `signoff run signoff/javlo.toml` inside `.ci/run` on a clean clone (2026-12-21, 8 cores,
CI wall time 395 s on the final commit; earlier clean-clone runs took 376-404 s and gave the same figures), on the schematic netlists of the leaves (no block is drawn yet). Each transistor row is
measured at every corner it names; the worst corner's figure is the one nearest its limit. Rows marked (own) are
the project's, guarding the design review's findings; the specification's rows are the others. The counter's
Verilator bench (`make test`, 6 cases from a random initial state) passes; the rows of the model, the counter's
d_cosim bench and the logic's flow are not built yet and stand on signoff/pending.

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| enc | ≤ 1800 e | 1253 | 1050 | 1299 | 1173 | 1371 | met on the schematic |
| enc_stretch | ≤ 1400 e (stretch) | 1253 | 1050 | 1299 | 1173 | 1371 | met on the schematic (stretch) |
| gain | 90 to 160 mV/fC | 113.2 | 112 | 104.2 | 120.5 | 113.5 | met on the schematic |
| peaking | 0.8 to 2.0 us | 1.111 | 1.471 | 1.411 | 0.8514 | 0.8914 | met on the schematic |
| tot_slope | 0.5 to 2.0 us/fC | 1.113 | 1.755 | 1.291 | 0.9387 | 0.7874 | met on the schematic |
| tot_monotonic | 0 steps | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| tot_20fc_in_code | ≤ 254 counts | 119 | 185 | 138 | 101 | 86 | met on the schematic |
| saturation_counted | exactly 2 hits | 2 | 2 | 2 | 2 | 2 | met on the schematic |
| baseline | ≤ 10 mV | 0.4929 | 0.1716 | 0.4524 | 1.461 | 0.5859 | met on the schematic |
| power | ≤ 200 uW (typ) | 92.37 | – | – | – | – | met on the schematic |
| dispersion | σ ≤ 400 e, 64 samples (typ) | 71.41 (sigma of 64 samples) |  |  |  |  | met on the schematic |
| dispersion_stretch | σ ≤ 250 e (stretch) | 71.41 (sigma of 64 samples) |  |  |  |  | met on the schematic (stretch) |
| dispersion_untrimmed | stated | 825.7 (sigma of 64 samples) |  |  |  |  | stated |
| blr_von | ≤ 160 mV (own, DR-1) | 135 | 117.5 | 145 | 122.5 | 150 | met on the schematic |
| blr_flat | ≤ 1.1 (own, DR-1) | 1.003 | 1.001 | 1.006 | 1.001 | 1.007 | met on the schematic |
| csa_level | ±20 mV (own, DR-4/5) | 5.673 | 3.02 | 5.383 | 5.594 | 11.01 | met on the schematic |
| trimdac_code16 | ±1.7 mV (own, DR-2) | -0.3643 | 0.8348 | 0.08223 | -0.7148 | -1.317 | met on the schematic |
| trimdac_code0 | ≤ -40 mV (own, DR-2) | -53.45 | -52.65 | -54.39 | -54.97 | -54.88 | met on the schematic |
| trimdac_code31 | ≥ 40 mV (own, DR-2) | 49.41 | 50.96 | 51.15 | 50.17 | 48.93 | met on the schematic |
| trim_pinned | stated (own, DR-2) | 3 of 64 |  |  |  |  | stated |
| startup_fast_ramp | ≥ 2.5 uA (own, DR-5) | 5.894 | 4.074 | 5.397 | 6.105 | 7.892 | met on the schematic |
| startup_slow_ramp | ≥ 2.5 uA (own, DR-5) | 5.894 | 4.074 | 5.398 | 6.105 | 7.892 | met on the schematic |
| model_inl | ≤ 3 % (model) | – | – | – | – | – | pending: not built yet |
| model_agreement | ≤ 10 % at 8 fC | – | – | – | – | – | pending: not built yet |
| counter_bench | 0 failures | – | – | – | – | – | pending: not built yet |
| flow_setup | ≥ 0 ns | – | – | – | – | – | pending: not built yet |
| flow_hold | ≥ 0 ns | – | – | – | – | – | pending: not built yet |
| flow_drc | 0 violations | – | – | – | – | – | pending: not built yet |

The Kipnis-Zimmermann pair landed first: its block bench kz (shaper and blr at transistor level, ideal csa,
bias and comparator) at typ gave ToT 4.33, 9.08, 13.96, 18.99 and 24.22 us at 4, 8, 12, 16 and 20 fC, a slope of
1.20 us/fC past the shaper's saturation (first cut of the shaper); with today's shaper,
`signoff sim signoff/javlo.toml kz --corner typ` gives 4.93 to 25.12 us over the same charges, 1.22 us/fC.

At typ: ToT rises linearly with charge past the shaper's saturation (build/tot_typ.png from `make`), 1.11 us/fC,
20 fC in 119 counts; a 1 fC pulse peaks at 1.11 us with 113 mV/fC at the comparator input. Trim: 64 mismatch
samples at typ, 5-step successive approximation then bisection; 3 of 64 ended at a code end more than one LSB
from 1.5 fC.

![shaper output and discriminator at typ](docs/channel_typ.png)
![ToT against charge at typ](docs/tot_typ.png)

The two plots are written by `make` (scripts/channel_report.py, from the pulse and tot benches at typ) and
copied to docs/.

Known weaknesses of this first cut (none fails a row): ENC at typ is 1253 e, over the 1200 e design target
(the row is 1800 e, the stretch 1400 e, fast_hot 1371 e); the blr loop is underdamped since Cf2 was halved for
the gain, so a pulse undershoots its baseline by up to ~90 mV (a 4 fC pulse at typ) before it settles; the
fast corners' peaking has 50 ns of margin to 0.8 us; slow_cold's ToT slope is 1.75 of 2.0 us/fC; the csa and
bias carry three 20 pF cmim filters; the .op at the slow corners completes through dynamic gmin stepping.

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of `SIGNOFF PASS`
from `signoff run signoff/javlo.toml` is signed off. Until then CI passes on `SIGNOFF OPEN`, where everything
that fails stands on signoff/pending with its figure and reason; `SIGNOFF FAIL` fails CI.

## Commands

    make                  # sets up what it needs, then the channel at typ: a 1 fC pulse, a ToT sweep and idle
                          # power, a table, and build/channel_typ.png (sh_out and disc for 4 and 12 fC)
    make CORNER=slow_cold # the same at another corner (typ slow_cold slow_hot fast_cold fast_hot)
    make test             # what CI runs (.ci/run): the counter's bench, the logic's synthesis check, signoff run
    make cosim            # tot_counter and the channel bench's reader for d_cosim: build/cosim/tot_counter_cosim.so

While designing: `make netlists` and `signoff sim signoff/javlo.toml BENCH --corner typ` (one bench, one corner).

## Layout of the project

| path | what |
|---|---|
| xschem/BLOCK.sch, .sym | the six leaves (csa, shaper, blr, trimdac, comparator, bias); drawn by hand in xschem (signal left to right, vdd on top, vss at the bottom, wires for local connections, labels for bias nets, supplies and ports); each device's size has its reason beside it; repeated units (the trimdac's unit sources, sink and diode) are vector instances on bus nets, each element its own device |
| build/netlists/BLOCK.spice | the leaves' SPICE netlists, written by xschem (`make netlists`, the kit's xschemrc); built by make and CI, not committed |
| spice/javlo_channel.spice | the channel, hand-written SPICE above the leaves |
| benches/ | plain ngspice decks, one a bench; fixture.inc (strip model, charge source, threshold pin, trim word, channel) and nodeset.inc (the level budget's .nodeset) are included by every channel deck; channel_code.sp and channel_sequence.sp with channel_logic.inc put tot_counter in the same run through d_cosim (bench channel, scripts/channel_bench.py) |
| scripts/ | measurements after a deck (tot_post.py, saturation_post.py), the trim procedure (threshold.py, one mismatch sample a run, through libngspice), make's report (channel_report.py) |
| rtl/ | tot_counter.sv and its self-checking Verilator bench |
| signoff/ | javlo.limits.toml (the specification's locked limits, unchanged), javlo.toml (benches, cells, own rows, faults), pending (every open item) |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug, applied by signoff to a copy |
| docs/ | design-notes.md (each design failure: cause and fix), review.md (DR-1 to DR-11 and the runs that answer them) |
| doc/design_review.rst | the cases of the plan's second review and what answers them |

## Requirements

ngspice 45 with the kit's OSDI models and libngspice, xschem, Verilator, Yosys (read_slang), the IHP SG13G2 kit
under $PDK_ROOT, signoff, GNU make and patch, Python 3 with numpy, scipy and matplotlib (make and .ci/run
install the Python packages from PyPI when missing).
