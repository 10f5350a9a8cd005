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

@@RUN@@

Each row is measured at every corner it names; "worst" is the corner nearest the limit and "margin" the distance
from it as a share of the limit. Source: *ext* = the bench's cells all from the drawn core's extraction
(capacitance only); *ext+sch* = the channel with the drawn core extracted and the csa and bias from their
schematics (with their estimated wire loads, R6); *sch* = the bias alone, a schematic. Rows marked (own) are the
project's, guarding the design reviews' findings; the others are the specification's and the rows its check
names. What is not met or not built stands on signoff/pending, which CI prints.

@@TABLE@@

The drawn cells, each signed off alone in CI (`signoff run signoff/CELL.toml`: DRC in the kit's KLayout deck, LVS
in netgen against the schematic without its wire loads, extraction of capacitance, one row on a block bench at
typ, slow_cold and fast_hot):

@@CELLS@@

![comparator: common-centroid input pair and mirror load with dummies](doc/layout_comparator.png)
![trimdac: 35 unit sources in a point-symmetric array with a dummy ring, sink and diode units interleaved](doc/layout_trimdac.png)
![shaper: Cc and Cf2 as 68 units of one cmim in a common-centroid array, Cx beside it](doc/layout_shaper.png)
![blr: the 40:1 mirrors with their single units among the forty, the pair M1 M2 M2 M1 with dummies, the tail stack](doc/layout_blr.png)

**Margins.** The aim is 10 % of each limit at the worst corner. Tight rows, and why:
@@MARGINS_LIST@@

**Mismatch.** @@MISMATCH@@

**Crossings.** `make crossings` ran each block's shortest bench (idle, pulse, blr, trimdac, startup, channel) at
the four crossings of the specification's ranges that the corners leave out (ff at 1.08 V and 60 C; ss with bcs
passives at 1.08 V and -20 C; ff with wcs passives at 1.32 V and 60 C; ss at 1.32 V and -20 C), on the drawn core's
extraction, before the csa's latch repair (MCH) below; the table is in doc/ ("Javlo at the crossings"). Every
figure measured there holds its row; the tightest are trimdac code 16 at ff with wcs passives (-1.61 mV against
+-1.7 mV) and the gain there (93.7 mV/fC). At ss with bcs passives the channel's .op does not converge (the
transient fallback leaves the csa railed); the power-up from zero reaches the operating point there (csa_out
within 20 mV of vrefc 26 ms after the ramp, 0.5 us steps), so the circuit works, but the benches that start from
the .op cannot be judged there: it stands on signoff/pending (crossing_ss_bcs_cold).

**Power-up.** @@POWERUP@@

**Recovery from 100 fC.** @@RECOVERY@@

![shaper output and discriminator at typ](doc/channel_typ.png)
![ToT against charge at typ](doc/tot_typ.png)

The two plots are written by `make` (scripts/channel_report.py, from the pulse and tot benches at typ, on the
channel with the drawn core extracted) and copied to doc/.

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of `SIGNOFF PASS`
from `signoff run signoff/javlo.toml` is signed off. Until then CI passes on `SIGNOFF OPEN`, where everything
that fails stands on signoff/pending with its figure and reason; `SIGNOFF FAIL` fails CI.

## Commands

    make                  # sets up what it needs, then the channel at typ: a 1 fC pulse, a ToT sweep and idle
                          # power, a table, and build/channel_typ.png (sh_out and disc for 4 and 12 fC)
    make CORNER=slow_cold # the same at another corner (typ slow_cold slow_hot fast_cold fast_hot)
    make test             # what CI runs (.ci/run): the counter's bench, the logic's synthesis check, signoff run
    make cosim            # tot_counter and the channel bench's reader for d_cosim: build/cosim/tot_counter_cosim.so
    make layout           # the drawn cells' Magic Tcl scripts -> build/layout/CELL.gds, and their LVS references
    make layout-png       # doc/layout_CELL.png from the GDS (KLayout's Python module)
    make crossings        # each block's shortest bench at the crossings of the specification's ranges (outside CI)
    make powerup          # the whole channel from zero with a 10 ms supply ramp at slow_cold (outside CI)

While designing: `make netlists` and `signoff sim signoff/javlo.toml BENCH --corner typ` (one bench, one corner).

## Layout of the project

| path | what |
|---|---|
| xschem/BLOCK.sch, .sym | the six leaves (csa, shaper, blr, trimdac, comparator, bias); drawn by hand in xschem (signal left to right, vdd on top, vss at the bottom, wires for local connections, labels for bias nets, supplies and ports); each device's size has its reason beside it; repeated units (the trimdac's unit sources, sink and diode) are vector instances on bus nets, each element its own device |
| build/netlists/BLOCK.spice | the leaves' SPICE netlists, written by xschem (`make netlists`, the kit's xschemrc); built by make and CI, not committed |
| spice/javlo_channel.spice | the channel, hand-written SPICE above the leaves |
| benches/ | plain ngspice decks, one a bench; fixture.inc (strip model, charge source, threshold pin, trim word, channel) and nodeset.inc (the level budget's .nodeset) are included by every channel deck; channel_code.sp and channel_sequence.sp with channel_logic.inc put tot_counter in the same run through d_cosim (bench channel, scripts/channel_bench.py) |
| layout/CELL.tcl | the drawn core (comparator, trimdac, shaper, blr): one short Magic Tcl script a cell, the kit's devices placed and wired by hand-written coordinates, common-centroid matching with dummies; layout/extblock.py adds the rppd's EXTBlock that Magic leaves out |
| scripts/ | measurements after a deck (tot_post.py, saturation_post.py), the trim procedure (threshold.py, one mismatch sample a run, through libngspice), the channel bench with its counter (channel_bench.py), make's report (channel_report.py), the layout pictures (layout_png.py) |
| rtl/ | tot_counter.sv, its self-checking Verilator bench, and tot_counter_cosim.sv (the counter with the channel bench's reader, one input vector, for d_cosim) |
| signoff/ | javlo.limits.toml (the specification's locked limits, unchanged), javlo.toml (benches, cells and the drawn cells' layouts, own rows, faults), CELL.toml (each drawn cell's own sign-off), crossings.toml (the crossings, outside CI), pending (every open item) |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug, applied by signoff to a copy |
| doc/ | design-notes.md (each design failure: cause and fix), design_review.rst (one table of every review: DR-1 to DR-11, the second reading's cases, R1 to R10, and the run or row that covers each), crossings.md (the crossings' table), the plots |

## Requirements

ngspice 45 with the kit's OSDI models and libngspice, xschem, Magic, netgen, KLayout, Verilator, Yosys (read_slang), the IHP SG13G2 kit
under $PDK_ROOT, signoff, GNU make and patch, Python 3 with numpy, scipy and matplotlib (make and .ci/run
install the Python packages from PyPI when missing).
