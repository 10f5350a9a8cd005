# Javlo

Javlo is one channel of a binary silicon-strip readout with time-over-threshold (ToT) charge digitizing, for the
tracker of a space gamma-ray telescope, in IHP SG13G2 (sg13_lv devices) on a 1.2 V supply (1.08 to 1.32 V,
-20 to 60 C). Its headline figure is an equivalent noise charge under 1800 electrons on a 38 pF strip at under
200 uW a channel. It ports the GLAST tracker's amplifier-discriminator ("An amplifier-discriminator chip for the
GLAST silicon-strip tracker") to 1.2 V: a charge-sensitive preamplifier, an AC-coupled CR-RC shaper whose
Kipnis-Zimmermann baseline loop makes ToT linear in charge past the shaper's saturation, a per-channel 5-bit
offset-binary threshold trim, a comparator with hysteresis, and a ToT counter that turns the discriminator bit
into an 8-bit code at 5 MHz. The whole channel is drawn: each of its six leaves (csa, shaper, blr, trimdac,
comparator, bias) is a short Magic Tcl script, and every transistor row is judged on the six leaves' extraction.

```
 strip model (38 pF) ─┐   cal ─┤├ Cinj
 Q > 0 into in ───────┴─[csa: PMOS input, cascode, Cf1 = 100 fF]─ csa_out ─┤├ Cc ─ sh_in ─[gain stage, Cf2]─ sh_x ─[NMOS SF]─ sh_out ─┬─ comparator(+) ─ disc ─> tot_counter (SystemVerilog) ─> code[7:0], valid, ovf, missed
                        DC feedback to vrefc: ~100 pA reset          ▲ fb                                              │   2-stage, hysteresis
                        + leakage compensation                       └──── blr (Kipnis-Zimmermann, bias-limited) ◄─────┘   (-) vth_ch ◄ trimdac ◄ vth pin, t4..t0
 bias: beta multiplier (rppd) + start-up ─> vbp vbn vcasp vcasn vref vrefc vcl
```

## Results

| row | worst figure | limit | worst margin | corner | source | run |
|---|---|---|---|---|---|---|
| enc | 1270 e | ≤ 1800 e | 29 % | fast_hot | ext | G |
| enc_stretch | 1270 e | ≤ 1400 e | 9 % | fast_hot | ext | G |
| gain | 96.21 mV/fC | 90 to 160 mV/fC | 7 % | slow_hot | ext | G |
| peaking | 0.8258 us | 0.8 to 2 us | 3 % | fast_cold | ext | G |
| tot_slope | 1.834 us/fC | 0.5 to 2 us/fC | 8 % | slow_cold | ext | G |
| tot_monotonic | 0 steps | ≤ 0 steps |  | typ | ext | G |
| tot_20fc_in_code | 190 counts | ≤ 254 counts | 25 % | slow_cold | ext | G |
| saturation_counted | 2 hits | exactly 2 hits |  | typ | ext | G |
| baseline | 1.191 mV | ≤ 10 mV | 88 % | fast_cold | ext | G |
| power | 92.97 uW | ≤ 200 uW | 54 % | typ | ext | G |
| dispersion | 70.77 e | ≤ 400 e | 82 % | typ, sigma of 64 samples | ext | G |
| dispersion_stretch | 70.77 e | ≤ 250 e | 72 % | typ, sigma of 64 samples | ext | G |
| dispersion_untrimmed | 598 e | stated e |  | typ, sigma of 64 samples | ext | G |
| channel_code | 0 codes | ≤ 0 codes |  | typ | ext | G |
| channel_sequence | 0 codes | ≤ 0 codes |  | typ | ext | G |
| csa_stability | 78.08 deg | ≥ 45 deg | 74 % | fast_hot | ext | G |
| blr_stability | 50.64 deg | ≥ 45 deg | 13 % | fast_cold | ext | G |
| bias_startup | 1 | 0.9 to 1.1 | 9 % | fast_cold | ext | G |
| model_inl | 1.597 % | ≤ 3 % | 47 % | typ | model, fitted on ext | G |
| model_agreement | 1.518 % | ≤ 10 % | 85 % | slow_hot | model, fitted on ext | G |
| counter_bench | 0 failures | ≤ 0 failures |  | typ | model + logic | G |
| logic_reset | 0 outputs | ≤ 0 outputs |  | typ | logic (Icarus) | G |
| flow_setup | 4.38 ns | ≥ 0 ns |  | typ | logic (ORFS) | G |
| flow_hold | 0.2105 ns | ≥ 0 ns |  | typ | logic (ORFS) | G |
| flow_drc | 0 violations | ≤ 0 violations |  | typ | logic (ORFS) | G |

The ToT of 20 fC is also judged on mismatched channels (own row tot_20fc_mismatch): 16 fixed-seed samples of the
whole channel at slow_cold, each with its own bias, 160-232 counts against 254 (run G; before the blr's recovery
path was matched, 3 of the 16 overflowed, up to 264).

Each locked row of the specification: its worst figure over the corners it names, the limit, the worst margin
(the distance to the nearer limit over the limit) and where it falls. Source: ext = the whole channel's
extraction (all six leaves drawn, capacitance only); model = the channel's Verilog-A model fitted at each corner
from the extracted blocks; logic = javlo_digital (Verilator, Icarus, ORFS). Run: G (below). The full table,
every corner and the project's own rows, is in the datasheet (section 10).

Design aims of the third review beside the rows (R12; not rows): gain 99-144 mV/fC at every corner, tot_slope
≤ 1.8 us/fC, blr phase margin ≥ 49.5 deg. The blr margin is met (50.6 deg); gain and slope are not both met:
with the blr knee fixed they go together (G = K(zeta) S V_on / t_p; three recorded attempts, design notes "shaper
and blr"), and the matched recovery path, which raised the channel's recovery current 2-3 % at the slow corners,
moved the pair along that line: slope 1.834 us/fC at slow_cold (1.878 before), gain 96.2 mV/fC at slow_hot (99.7
before). Both rows hold; the thin figures are the gain (7 %), the fast corners' peaking (3 %) and the slope (8 %).

## Datasheet

The channel's reference manual is doc/datasheet.md: what Javlo is, its block diagram and pins, the electrical
characteristics over the corners (each figure with the run that made it), the main curves, the logic, the model,
each change from the GLAST amplifier-discriminator, and every row of the sign-off with its margin.

## Last run

Run I: `.ci/run` on a clean clone of commit a522dc9 (empty HOME, shared/ beside it), 2026-12-23, 8 cores:
`signoff run signoff/javlo.toml` ended **SIGNOFF PASS**, exit 0: every row met at every corner it names, the four
planted faults of javlo.toml caught, the six drawn cells each SIGNOFF PASS with their own faults (comparator, csa:
lvs). Its circuits are run G's (f399f9e; the later commits change docs, the power-up bench outside CI and
signoff/pending's own rows), and every row's value equals run G's, so the results above name G. CI wall time
1219 s, CPU time **121.3 min** (user 120.1, sys 1.2; run G: 118.5): **over the 100 CPU-minute budget** (R11),
and tot's longest run over a third of its `minutes` in this loaded run. The five costliest benches (wall time of
their runs in run I, from their run folders, `scripts/bench_cost.py`; no CI bench's `minutes` was raised):

| bench | runs | longest run | a third of its minutes | sum of its runs |
|---|---|---|---|---|
| threshold | 64 | 56 s | 400 s | 45.6 min |
| tot | 5 | 329 s (over) | 300 s | 24.3 min |
| saturation | 5 | 108 s | 160 s | 8.9 min |
| tot_mismatch | 16 | 41 s | 120 s | 8.6 min |
| model | 5 | 90 s | 160 s | 7.0 min |

Every other bench finished within a third of its `minutes`. Open: the budget and tot's third (signoff/pending,
items ci_budget and bench_third). Two clean-clone runs before G ended SIGNOFF ERROR (5bda809) and SIGNOFF FAIL
(83ddfd8): single transients stopped with 'timestep too small' at node in at the comparator's edges (tot, the
channel bench, saturation); the fixture's disc load and trtol 1 repaired them (design notes, "Benches, scripts
and CI").

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of `SIGNOFF PASS`
from `signoff run signoff/javlo.toml` is signed off. CI passes on `SIGNOFF PASS`, or on `SIGNOFF OPEN` where
everything that fails stands on signoff/pending with its figure and reason; `SIGNOFF FAIL` fails CI.

## Commands

    make                  # sets up what it needs, then the channel at typ: a 1 fC pulse, a ToT sweep and idle
                          # power, a table, and build/channel_typ.png (sh_out and disc for 4 and 12 fC)
    make CORNER=slow_cold # the same at another corner (typ slow_cold slow_hot fast_cold fast_hot)
    make test             # what CI runs (.ci/run): the logic's Verilator benches, its synthesis check, signoff run
    make cosim            # the logic for d_cosim: tot_counter with the channel bench's reader (build/cosim/) and
                          # javlo_digital with the counter bench's reader (build/cosim_digital/)
    make model            # the channel's Verilog-A model (OpenVAF): build/model/javlo_channel.osdi (every bench loads it)
    make model-params     # the model bench at typ: model/javlo_typ.inc (the typical card) and doc/model_typ.png
    make model-records    # the model's records outside CI (build/records/; design notes, "Model records"): the ToT
                          # transfer curve in 0.1 fC steps, the S-curve and noise hits with seeded noise (five
                          # corners), a 64-channel row's trim scan (typ); doc/ds_model_transfer.png, doc/ds_scurve.png
    make layout           # the drawn cells' Magic Tcl scripts -> build/layout/CELL.gds, and their LVS references
    make layout-png       # doc/layout_CELL.png from the GDS (KLayout's Python module)
    make crossings        # each block's shortest bench at the crossings of the specification's ranges (outside CI)
    make powerup          # the whole channel from zero with a 10 ms supply ramp at slow_cold (outside CI)
    make flow             # javlo_digital through ORFS in build/flow: slack, DRC, size; make flow-png draws it
    make noise-sweeps     # the datasheet's ENC against detector capacitance and input length (typ, slow_cold, fast_hot)
    make dispersion-corners # the datasheet's threshold dispersion at slow_cold and fast_hot, 16 samples each
    python3 scripts/datasheet_plots.py --ci build/signoff/javlo/spec --dispersion build/datasheet/dispersion/spec/threshold \
        --enc build/datasheet/enc_sweep/spec/enc_sweep --out doc   # the datasheet's plots after those runs
    python3 scripts/results_table.py .   # the datasheet's sign-off tables after `make test`

While designing: `make netlists layout model` and `signoff sim signoff/javlo.toml BENCH --corner typ` (one bench, one corner).

## Layout of the project

| path | what |
|---|---|
| xschem/BLOCK.sch, .sym | the six leaves (csa, shaper, blr, trimdac, comparator, bias); drawn by hand in xschem (signal left to right, vdd on top, vss at the bottom, wires for local connections, labels for bias nets, supplies and ports); each device's size has its reason beside it; repeated units (the trimdac's unit sources, sink and diode) are vector instances on bus nets, each element its own device |
| build/netlists/BLOCK.spice | the leaves' SPICE netlists, written by xschem (`make netlists`, the kit's xschemrc); built by make and CI, not committed |
| spice/javlo_channel.spice | the channel, hand-written SPICE above the leaves |
| benches/ | plain ngspice decks, one a bench; fixture.inc (strip model, charge source, threshold pin, trim word, the channel and disc's load) and nodeset.inc (the level budget's .nodeset) are included by every channel deck; channel_code.sp and channel_sequence.sp with channel_logic.inc put tot_counter in the same run through d_cosim (bench channel, scripts/channel_bench.py) |
| layout/CELL.tcl | the six drawn leaves (csa, shaper, blr, trimdac, comparator, bias): one short Magic Tcl script a cell, the kit's devices placed and wired by hand-written coordinates, common-centroid matching with dummies; long resistors as one rppd snake each (drawn by the script: the generator's snake is open on this kit); layout/extblock.py adds the rppd's EXTBlock that Magic leaves out |
| scripts/ | measurements after a deck (tot_post.py, saturation_post.py), the trim procedure (threshold.py, one mismatch sample a run, through libngspice), the ToT of 20 fC on one mismatch sample (tot_mismatch.py, through libngspice), the channel bench with its counter (channel_bench.py), the model bench and its fits (model_bench.py, model_params.py), the model's records (model_records.py and the model_* benches' scripts), the counter bench and its sequence (counter_bench.py, counter_sequence.py), the reset test (reset_bench.py), the flow bench (flow_bench.py), the stability bench's loop-broken csa copy from the simulated csa (stability.py), each bench's cost in a run (bench_cost.py), the datasheet's sweeps, plots and tables (enc_sweep.py, datasheet_plots.py, results_table.py), make's report (channel_report.py), the layout pictures (layout_png.py) |
| model/ | javlo_channel.va, the channel's Verilog-A model (OpenVAF, continuous time only), and javlo_typ.inc, its typical card (generated by `make model-params`, which says so in its header) |
| flow/ | javlo_digital through the kit's stock OpenROAD flow: config.mk, the SDC, the post-tree and track scripts |
| rtl/ | javlo_digital.sv (the channel's logic: tot_counter.sv and javlo_ctrl.sv, the reset release, mask register, hit flag, the reader's word, busy and fast-OR), the self-checking Verilator benches of tot_counter and javlo_digital and javlo_digital's Icarus reset test (rtl/tb/), and the d_cosim wrappers with the benches' readers, one input and one output vector: tot_counter_cosim.sv (channel bench), javlo_digital_cosim.sv (counter bench) |
| signoff/ | javlo.limits.toml (the specification's locked limits, unchanged), javlo.toml (benches, cells and the drawn cells' layouts, own rows, faults), CELL.toml (each drawn cell's own sign-off), crossings.toml (the crossings, outside CI), pending (every open item) |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug, applied by signoff to a copy |
| tests/cases/ | counter_sequence.inc, the counter bench's fixed-seed sequence (written by scripts/counter_sequence.py --seed 2027) |
| doc/ | datasheet.md (the reference manual), design-notes.md (each design failure: cause and fix), design_review.rst (one table of every review: DR-1 to DR-11, the second reading's cases, R1 to R15, and the run or row that covers each), crossings.md (the crossings' table), the plots |

## Requirements

ngspice 45 with the kit's OSDI models and libngspice, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, OpenVAF,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2), Yosys (read_slang), the IHP SG13G2 kit
under $PDK_ROOT, signoff, GNU make and patch, Python 3 with numpy, scipy and matplotlib (make and .ci/run
install the Python packages from PyPI when missing).
