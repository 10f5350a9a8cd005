# Javlo

Javlo is one channel of a binary silicon-strip readout with time-over-threshold (ToT) charge digitizing, for the
tracker of a space gamma-ray telescope, in IHP SG13G2 (sg13_lv devices) on a 1.2 V supply (1.08 to 1.32 V,
-20 to 60 C). Its headline figure is an equivalent noise charge under 1800 electrons on a 38 pF strip at under
200 uW a channel. It ports the GLAST tracker's amplifier-discriminator ("An amplifier-discriminator chip for the
GLAST silicon-strip tracker") to 1.2 V: a charge-sensitive preamplifier, an AC-coupled CR-RC shaper whose
Kipnis-Zimmermann baseline loop makes ToT linear in charge past the shaper's saturation, a per-channel 5-bit
offset-binary threshold trim, a comparator with hysteresis, and a ToT counter that turns the discriminator bit
into an 8-bit code at 5 MHz. The core (shaper, blr, trimdac, comparator) is drawn in Magic Tcl; the csa and the
bias are schematics.

```
 strip model (38 pF) ─┐   cal ─┤├ Cinj
 Q > 0 into in ───────┴─[csa: PMOS input, cascode, Cf1 = 100 fF]─ csa_out ─┤├ Cc ─ sh_in ─[gain stage, Cf2]─ sh_x ─[NMOS SF]─ sh_out ─┬─ comparator(+) ─ disc ─> tot_counter (SystemVerilog) ─> code[7:0], valid, ovf, missed
                        DC feedback to vrefc: ~100 pA reset          ▲ fb                                              │   2-stage, hysteresis
                        + leakage compensation                       └──── blr (Kipnis-Zimmermann, bias-limited) ◄─────┘   (-) vth_ch ◄ trimdac ◄ vth pin, t4..t0
 bias: beta multiplier (rppd) + start-up ─> vbp vbn vcasp vcasn vref vrefc vcl
```

## Datasheet and results

The channel's reference manual is doc/datasheet.md: what Javlo is, its block diagram and pins, the electrical
characteristics over the corners (each figure marked model, schematic or extracted, with the run that made it),
the main curves, the logic, the model, each change from the GLAST amplifier-discriminator, and every row of the
sign-off with its margin.

Last run: `.ci/run` on a clean clone of commit 248a182 (empty HOME, shared/ beside it), 2026-12-22, 8 cores:
`signoff run signoff/javlo.toml` ended SIGNOFF PASS (every row of the specification and the project's own rows at
every corner they name, the four planted faults caught, the four drawn cells each SIGNOFF PASS); CI wall time
1017 s, CPU time 98.0 min (user 96.9, sys 1.1; the budget is 200 CPU-minutes). signoff/pending is empty. The
commit after it changes only the README, the datasheet and its plots.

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
| benches/ | plain ngspice decks, one a bench; fixture.inc (strip model, charge source, threshold pin, trim word, channel) and nodeset.inc (the level budget's .nodeset) are included by every channel deck; channel_code.sp and channel_sequence.sp with channel_logic.inc put tot_counter in the same run through d_cosim (bench channel, scripts/channel_bench.py) |
| layout/CELL.tcl | the drawn core (comparator, trimdac, shaper, blr): one short Magic Tcl script a cell, the kit's devices placed and wired by hand-written coordinates, common-centroid matching with dummies; layout/extblock.py adds the rppd's EXTBlock that Magic leaves out |
| scripts/ | measurements after a deck (tot_post.py, saturation_post.py), the trim procedure (threshold.py, one mismatch sample a run, through libngspice), the channel bench with its counter (channel_bench.py), the model bench and its fits (model_bench.py, model_params.py), the model's records (model_records.py and the model_* benches' scripts), the counter bench and its sequence (counter_bench.py, counter_sequence.py), the reset test (reset_bench.py), the flow bench (flow_bench.py), the datasheet's sweeps, plots and tables (enc_sweep.py, datasheet_plots.py, results_table.py), make's report (channel_report.py), the layout pictures (layout_png.py) |
| model/ | javlo_channel.va, the channel's Verilog-A model (OpenVAF, continuous time only), and javlo_typ.inc, its typical card (generated by `make model-params`, which says so in its header) |
| flow/ | javlo_digital through the kit's stock OpenROAD flow: config.mk, the SDC, the post-tree and track scripts |
| rtl/ | javlo_digital.sv (the channel's logic: tot_counter.sv and javlo_ctrl.sv, the reset release, mask register, hit flag, the reader's word, busy and fast-OR), the self-checking Verilator benches of tot_counter and javlo_digital and javlo_digital's Icarus reset test (rtl/tb/), and the d_cosim wrappers with the benches' readers, one input and one output vector: tot_counter_cosim.sv (channel bench), javlo_digital_cosim.sv (counter bench) |
| signoff/ | javlo.limits.toml (the specification's locked limits, unchanged), javlo.toml (benches, cells and the drawn cells' layouts, own rows, faults), CELL.toml (each drawn cell's own sign-off), crossings.toml (the crossings, outside CI), pending (every open item) |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug, applied by signoff to a copy |
| tests/cases/ | counter_sequence.inc, the counter bench's fixed-seed sequence (written by scripts/counter_sequence.py --seed 2027) |
| doc/ | datasheet.md (the reference manual), design-notes.md (each design failure: cause and fix), design_review.rst (one table of every review: DR-1 to DR-11, the second reading's cases, R1 to R10, and the run or row that covers each), crossings.md (the crossings' table), the plots |

## Requirements

ngspice 45 with the kit's OSDI models and libngspice, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, OpenVAF,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2), Yosys (read_slang), the IHP SG13G2 kit
under $PDK_ROOT, signoff, GNU make and patch, Python 3 with numpy, scipy and matplotlib (make and .ci/run
install the Python packages from PyPI when missing).
