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

## Results

Figures from `.ci/run` on a clean clone (empty HOME, shared/ beside it) of commit b212c2a, 2026-12-22, 8 cores:
CI wall time 1252 s, CPU time 112.4 min (user and sys of everything it ran; the budget is 200 CPU-minutes, about
100 minutes on 2 cores). That run ended SIGNOFF FAIL on one item: the tot bench at typ stopped with 'timestep too
small' (node in, 5.7 us into one charge's transient); every other row of every corner was measured and met. The
tot bench's transients were then changed (see the design notes, benches) and tot was run alone at the five
corners (`signoff sim signoff/javlo.toml tot --corner typ,slow_cold,slow_hot,fast_cold,fast_hot`): its three rows
below come from that run (gear, 5 ns first step, 20 ns maximum), the rest from the CI run. The final commit's own CI run is the one CI makes on
submission.

Each row is measured at every corner it names; "worst" is the corner nearest the limit and "margin" the distance
from it as a share of the limit. Source: *ext* = the bench's cells all from the drawn core's extraction
(capacitance only); *ext+sch* = the channel with the drawn core extracted and the csa and bias from their
schematics (with their estimated wire loads, R6); *sch* = the bias alone, a schematic. Rows marked (own) are the
project's, guarding the design reviews' findings; the others are the specification's and the rows its check
names. What is not met or not built stands on signoff/pending, which CI prints.

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | worst margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| enc | ≤ 1800 e | 1144 | 974.1 | 1206 | 1038 | 1257 | 30 % (fast_hot) | ext+sch | met |
| enc_stretch (stretch) | ≤ 1400 e | 1144 | 974.1 | 1206 | 1038 | 1257 | 10 % (fast_hot) | ext+sch | met |
| gain | 90 to 160 mV/fC | 102 | 98.17 | 92.21 | 113.5 | 104.3 | 2 % (slow_hot) | ext+sch | met |
| peaking | 0.8 to 2 us | 1.091 | 1.391 | 1.351 | 0.9114 | 0.9114 | 14 % (fast_cold) | ext+sch | met |
| tot_slope | 0.5 to 2 us/fC | 1.292 | 1.916 | 1.375 | 1.274 | 0.9825 | 4 % (slow_cold) | ext+sch | met (tot run alone, see above) |
| tot_monotonic | ≤ 0 steps | 0 | 0 | 0 | 0 | 0 |  | ext+sch | met (tot run alone, see above) |
| tot_20fc_in_code | ≤ 254 counts | 136 | 199 | 145 | 134 | 106 | 22 % (slow_cold) | ext+sch | met (tot run alone, see above) |
| saturation_counted | exactly 2 hits | 2 | 2 | 2 | 2 | 2 |  | ext+sch | met |
| baseline | ≤ 10 mV | 0.4881 | 0.2346 | 0.4698 | 1.396 | 1.324 | 86 % (fast_cold) | ext+sch | met |
| power | ≤ 200 uW | 92.31 | – | – | – | – | 54 % (typ) | ext+sch | met |
| dispersion | ≤ 400 e | 166.8 (typ, sigma of 64 samples) |  |  |  |  | 58 % (typ, sigma of 64 samples) | ext+sch | met |
| dispersion_stretch (stretch) | ≤ 250 e | 166.8 (typ, sigma of 64 samples) |  |  |  |  | 33 % (typ, sigma of 64 samples) | ext+sch | met |
| dispersion_untrimmed (stretch) | stated e | 1218 (typ, sigma of 64 samples) |  |  |  |  |  | ext+sch | stated |
| channel_code | ≤ 0 codes | 0 | 0 | 0 | 0 | 0 |  | ext+sch | met |
| channel_sequence | ≤ 0 codes | 0 | – | – | – | – |  | ext+sch | met |
| csa_stability | ≥ 45 deg | 80.1 | 81.47 | 81.7 | 80.78 | 79.85 | 77 % (fast_hot) | ext+sch | met |
| blr_stability | ≥ 45 deg | 48.77 | 47.91 | 49.26 | 48.17 | 54.74 | 6 % (slow_cold) | ext+sch | met |
| bias_startup | 0.9 to 1.1 | 1 | 1 | 1 | 1 | 1 | 9 % (slow_cold) | sch | met |
| model_inl | ≤ 3 % | 1.162 | 0.6413 | 0.626 | 1.343 | 1.236 | 55 % (fast_cold) | ext+sch | met (model bench alone, signoff sim, see below) |
| model_agreement | ≤ 10 % | 1.228 | 0.7261 | 1.211 | 0.8564 | 1.049 | 88 % (typ) | ext+sch | met (model bench alone, signoff sim, see below) |
| counter_bench | ≤ 0 failures | 0 | – | – | – | – |  | model | met (`signoff sim signoff/javlo.toml counter --corner typ` on branch logic merged with branch model 32a8bc9 and its `make model-params` card, in a scratch clone) |
| logic_reset | ≤ 0 outputs | 0 | – | – | – | – |  | Icarus | met (`signoff sim signoff/javlo.toml reset --corner typ`, branch logic) |
| flow_setup | ≥ 0 ns | – | – | – | – | – |  |  | pending: not built yet |
| flow_hold | ≥ 0 ns | – | – | – | – | – |  |  | pending: not built yet |
| flow_drc | ≤ 0 violations | – | – | – | – | – |  |  | pending: not built yet |
| blr_von (own) | ≤ 160 mV | 137.5 | 122.5 | 152.5 | 120 | 150 | 5 % (slow_hot) | ext | met |
| blr_flat (own) | ≤ 1.1 | 1.003 | 1.001 | 1.007 | 1.001 | 1.006 | 8 % (slow_hot) | ext | met |
| csa_level (own) | -20 to 20 mV | 0.9644 | 0.3271 | 1.126 | 0.7415 | 7.269 | 64 % (fast_hot) | ext+sch | met |
| trimdac_code16 (own) | -1.7 to 1.7 mV | -0.365 | 0.8364 | 0.08238 | -0.7166 | -1.32 | 22 % (fast_hot) | ext | met |
| trimdac_code0 (own) | ≤ -40 mV | -53.56 | -52.75 | -54.49 | -55.11 | -55 | 32 % (slow_cold) | ext | met |
| trimdac_code31 (own) | ≥ 40 mV | 49.51 | 51.06 | 51.24 | 50.29 | 49.04 | 23 % (fast_hot) | ext | met |
| trim_pinned (own) (stretch) | stated | 0.03125 (typ, mean of 64 samples) |  |  |  |  |  | ext+sch | stated |
| startup_fast_ramp (own) | ≥ 2.5 uA | 5.894 | 4.074 | 5.397 | 6.105 | 7.892 | 63 % (slow_cold) | sch | met |

The drawn cells, each signed off alone in CI (`signoff run signoff/CELL.toml`: DRC in the kit's KLayout deck, LVS
in netgen against the schematic without its wire loads, extraction of capacitance, one row on a block bench at
typ, slow_cold and fast_hot):

| cell | area | own row | typ | slow_cold | fast_hot | DRC | LVS | planted fault |
|---|---|---|---|---|---|---|---|---|
| comparator | 503 um² | hysteresis (≥ 40 mV) | 71.27 | 64.42 | 75.16 | pass | pass | lvs (a dummy's gate on inp) |
| trimdac | 4755 um² | code16 (-1.7 to 1.7 mV) | -0.365 | 0.8364 | -1.32 | pass | pass | – |
| shaper | 2620 um² | shaper_gain (90 to 160 mV/fC) | 106.1 | 108.8 | 103.4 | pass | pass | – |
| blr | 900 um² | blr_irec (2.65 to 10.6 nA) | 4.031 | 3.835 | 3.761 | pass | pass | blr_von, in javlo.toml (a strap across the tail stack) |

![comparator: common-centroid input pair and mirror load with dummies](doc/layout_comparator.png)
![trimdac: 35 unit sources in a point-symmetric array with a dummy ring, sink and diode units interleaved](doc/layout_trimdac.png)
![shaper: Cc and Cf2 as 68 units of one cmim in a common-centroid array, Cx beside it](doc/layout_shaper.png)
![blr: the 40:1 mirrors with their single units among the forty, the pair M1 M2 M2 M1 with dummies, the tail stack](doc/layout_blr.png)

**Margins.** The aim is 10 % of each limit at the worst corner. Tight rows, and why:
- gain, 2 % at slow_hot: the gain identity G = K(zeta) S V_on / t_p (S the ToT slope, V_on the blr's knee, t_p
  the peaking) holds S V_on / t_p at 130-140 mV/fC at every corner, so with S, V_on and the fast corners' t_p at
  their limits the gain is bought only by the blr loop's damping (K ~0.7 at 48 deg); the extracted shaper's
  in-fb capacitance (20 fF, 12 fF of it Magic's pad-to-plate count under the cmim) took another 1-2 %
  (design notes, shaper and blr: three attempts).
- tot_slope, 4 % at slow_cold: the recovery current follows the bias's I_u ~ T/R, lowest cold with wcs
  resistors; the extracted in-fb capacitance adds 3.7 % to Cc.
- blr_von (own), 5 % at slow_hot, and blr_stability, 6 % at slow_cold: the other two ends of the same budget.
- blr_flat (own), 8 %; bias_startup, 9 % (the ratio sits at 1.00 in a 0.9-1.1 window).
- enc_stretch, 10 % at fast_hot; every other row has 10 % or more.

**Mismatch.** The threshold bench at typ, 64 fixed-seed samples, the common threshold one plain voltage for all
(R2), in the same CI run: threshold after trim sigma 167 e (row 400 e, stretch 250 e), untrimmed sigma 1218 e
(mean 9694 e at code 16), 2 of 64 pinned at a code end more than one LSB from 1.5 fC. Trim codes (code: count):
0:2, 1:1, 2:1, 4:1, 5:3, 6:2, 7:3, 8:2, 9:7, 11:2, 12:3, 13:4, 14:3, 15:2, 16:4, 17:3, 18:3, 19:3, 20:1, 21:2,
22:2, 23:6, 24:1, 25:1, 26:1, 28:1. The untrimmed spread is wider than the plan's 5-15 mV (about 20 mV at
102 mV/fC) since the blr's 40:1 mirror units were halved for the loop's margin (R3).

**Crossings.** `make crossings` ran each block's shortest bench (idle, pulse, blr, trimdac, startup, channel) at
the four crossings of the specification's ranges that the corners leave out (ff at 1.08 V and 60 C; ss with bcs
passives at 1.08 V and -20 C; ff with wcs passives at 1.32 V and 60 C; ss at 1.32 V and -20 C), on the drawn core's
extraction, before the csa's latch repair (MCH) below; the table is in doc/ ("Javlo at the crossings"). Every
figure measured there holds its row; the tightest are trimdac code 16 at ff with wcs passives (-1.61 mV against
+-1.7 mV) and the gain there (93.7 mV/fC). At ss with bcs passives the channel's .op does not converge (the
transient fallback leaves the csa railed); the power-up from zero reaches the operating point there (csa_out
within 20 mV of vrefc 26 ms after the ramp, 0.5 us steps), so the circuit works, but the benches that start from
the .op cannot be judged there: it stands on signoff/pending (crossing_ss_bcs_cold).

**Power-up.** `make powerup` (slow_cold, the whole channel from zero with a 10 ms supply ramp, on the final
design): csa_out stays within 20 mV of vrefc from 36.9 ms after the ramp ends, sh_out within 10 mV of vref from
4.9 ms. At the crossings (before MCH): 9.7 ms (ff, 1.08 V, 60 C), 13.2 ms (ff, wcs), 34.2 ms (ss, 1.32 V) and
26.2 ms (ss, bcs).

**Logic.** javlo_digital (rtl/) is one channel's logic for a row: clk (5 MHz), rst_n (active low, asynchronous
assert, release synchronised by two flops), disc (asynchronous; two-flop synchroniser), cfg_mask and cfg_we (the
mask register, written at a clock edge), ack; rdata[10:0] = {valid, missed, ovf, code[7:0]} (one word, held until
ack), busy, hit (a hit since the last ack) and fastor (disc & ~mask, unclocked). The word comes on the third clock
edge after disc falls (a code of 255 with ovf on the second after the 255th high sample); a hit while a word is
held sets missed and gives no code; a masked channel gives no code, hit, missed or fast-OR, a mask set in mid-hit
drops the conversion and one cleared in mid-hit waits for disc low; reset clears the mask. Yosys (make rtl-synth):
30 flip-flops.

**Recovery from 100 fC.** The saturation bench (CI run): csa_out stays within 20 mV of vrefc from 1151 us
after the hit at typ, 1875 us at slow_cold, 1244 us at slow_hot, 1047 us at fast_cold and 936 us at fast_hot;
its overshoot above vrefc is 9.0, 3.1, 6.6, 8.8 and 26.2 mV (monotonic but for fast_hot's one damped overshoot).
The channel bench's sequence at typ (8, 4, 20, 100 fC, then 8 fC 2 ms after the 100 fC hit) gives every code.

**Model.** model/javlo_channel.va (OpenVAF) is the channel in behaviour: the csa (Cf1, finite gain with a step,
the ~100 pA reset through its slow stages, csa_out's clip), the shaper (Cc, the gain stage with Cf2 and Cx, the
follower and its saturated level), the blr (g_b near balance, I_rec and its fall as fb drops, its mirrors' pole),
the trimdac ((code-16) I_lsb R_t) and the comparator (hysteresis from positive feedback on a state node). The
model bench (scripts/model_bench.py) fits it at each corner from the blocks simulated alone with the bias cell,
simulates the transistor channel's ToT at 3, 8 and 20 fC in the same run, and runs the model; the code is
tot_counter's count of 5 MHz rising edges with disc high at a fixed clock phase, the INL the largest distance
from the least-squares line over 3-20 fC in 0.5 fC steps. The figures above are from `signoff sim
signoff/javlo.toml model --corner C` at each corner alone (commit 32a8bc9's model and bench), 1.0-1.3 CPU-min a
corner; ToT error at 3 fC (DR-9, stated) 10.1, 8.6, 9.7, 10.4 and 14.2 %, at 20 fC 0.42, 0.44, 0.25, 0.57 and
1.9 % (typ, slow_cold, slow_hot, fast_cold, fast_hot). The typical card model/javlo_typ.inc is written by
`make model-params`.

![model against transistors at typ, and the model's code](doc/model_typ.png)

**Model records** (outside CI, `make model-records`; runs, commits and every figure in the design notes, "Model
records"). On the model fitted at each corner: the code's INL over 3-20 fC in 0.1 fC steps 0.67-1.49 % at the
fixed clock phase (0.46-0.83 % averaged over the phase), no missing code; with seeded noise sized from the
transistors' .noise, the S-curve's sigma 911-1130 e, no double count in 1680 pulses a corner around threshold,
the hysteresis 3.3-4.4 sigma of sh_out's noise, and no noise hit at 1.5 fC in 10 ms a corner (Rice's estimate
from .noise: 2e-9 Hz at most); a 64-channel row's trim scan at typ from counts alone, 1218 e drawn (sample
1273 e) to 145 e after trim (noiseless thresholds at the chosen codes), one channel pinned, 20568 pulses.

![model: code against charge at five corners, and its INL](doc/ds_model_transfer.png)
![model with seeded noise: S-curves and noise-hit rate](doc/ds_scurve.png)

![shaper output and discriminator at typ](doc/channel_typ.png)
![ToT against charge at typ](doc/tot_typ.png)

The two plots are written by `make` (scripts/channel_report.py, from the pulse and tot benches at typ, on the
channel with the drawn core extracted) and copied to doc/.

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of `SIGNOFF PASS`
from `signoff run signoff/javlo.toml` is signed off. Until then CI passes on `SIGNOFF OPEN`, where everything
that fails stands on signoff/pending with its figure and reason; `SIGNOFF FAIL` fails CI.

**Logic through the flow.** javlo_digital (tot_counter and javlo_ctrl) placed and routed by the kit's stock
OpenROAD flow (ORFS, ihp-sg13g2; flow/config.mk, flow/javlo_digital.sdc) at 5 MHz with 40 ns port budgets
against the 64-channel row, timed after routing at the flow's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty with 5 % derates (`signoff sim signoff/javlo.toml flow --corner typ` on the RTL of branch logic at 6c84e1e,
unchanged at 3031ab4):
setup slack 4.38 ns at slow and 4.74 ns at fast (the worst path is the 5 ns bound from the mask register to
fastor; the clocked paths have over 150 ns), hold slack 0.79 ns at slow and 0.21 ns at fast, 0 router
violations, 0 markers of the kit's KLayout deck (main and extra rules, density left to the chip). Die
121.4 x 121.4 um, 255 cells without fill (30 registers, 95 timing-repair buffers, 69 of them for hold), cell
area 4008 um², 56 % of the core. About 3.3 CPU-minutes (2 min 56 s wall).

![javlo_digital routed by ORFS: standard cells under the core ring and TopMetal stripes](doc/flow_javlo_digital.png)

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

While designing: `make netlists layout model` and `signoff sim signoff/javlo.toml BENCH --corner typ` (one bench, one corner).

## Layout of the project

| path | what |
|---|---|
| xschem/BLOCK.sch, .sym | the six leaves (csa, shaper, blr, trimdac, comparator, bias); drawn by hand in xschem (signal left to right, vdd on top, vss at the bottom, wires for local connections, labels for bias nets, supplies and ports); each device's size has its reason beside it; repeated units (the trimdac's unit sources, sink and diode) are vector instances on bus nets, each element its own device |
| build/netlists/BLOCK.spice | the leaves' SPICE netlists, written by xschem (`make netlists`, the kit's xschemrc); built by make and CI, not committed |
| spice/javlo_channel.spice | the channel, hand-written SPICE above the leaves |
| benches/ | plain ngspice decks, one a bench; fixture.inc (strip model, charge source, threshold pin, trim word, channel) and nodeset.inc (the level budget's .nodeset) are included by every channel deck; channel_code.sp and channel_sequence.sp with channel_logic.inc put tot_counter in the same run through d_cosim (bench channel, scripts/channel_bench.py) |
| layout/CELL.tcl | the drawn core (comparator, trimdac, shaper, blr): one short Magic Tcl script a cell, the kit's devices placed and wired by hand-written coordinates, common-centroid matching with dummies; layout/extblock.py adds the rppd's EXTBlock that Magic leaves out |
| scripts/ | measurements after a deck (tot_post.py, saturation_post.py), the trim procedure (threshold.py, one mismatch sample a run, through libngspice), the channel bench with its counter (channel_bench.py), make's report (channel_report.py), the layout pictures (layout_png.py) |
| rtl/ | javlo_digital.sv (the channel's logic: tot_counter.sv and javlo_ctrl.sv, the reset release, mask register, hit flag, the reader's word, busy and fast-OR), the self-checking Verilator benches of tot_counter and javlo_digital and javlo_digital's Icarus reset test (rtl/tb/), and the d_cosim wrappers with the benches' readers, one input and one output vector: tot_counter_cosim.sv (channel bench), javlo_digital_cosim.sv (counter bench) |
| signoff/ | javlo.limits.toml (the specification's locked limits, unchanged), javlo.toml (benches, cells and the drawn cells' layouts, own rows, faults), CELL.toml (each drawn cell's own sign-off), crossings.toml (the crossings, outside CI), pending (every open item) |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug, applied by signoff to a copy |
| tests/cases/ | counter_sequence.inc, the counter bench's fixed-seed sequence (written by scripts/counter_sequence.py --seed 2027) |
| doc/ | design-notes.md (each design failure: cause and fix), design_review.rst (one table of every review: DR-1 to DR-11, the second reading's cases, R1 to R10, and the run or row that covers each), crossings.md (the crossings' table), the plots |

## Requirements

ngspice 45 with the kit's OSDI models and libngspice, xschem, Magic, netgen, KLayout, Verilator, Yosys (read_slang), the IHP SG13G2 kit
under $PDK_ROOT, signoff, GNU make and patch, Python 3 with numpy, scipy and matplotlib (make and .ci/run
install the Python packages from PyPI when missing).
