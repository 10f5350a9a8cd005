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

RESULTS_TABLE

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of `SIGNOFF PASS`
from `signoff run signoff/javlo.toml` is signed off. Until then CI passes on `SIGNOFF OPEN`, where everything
that fails stands on signoff/pending with its figure and reason; `SIGNOFF FAIL` fails CI.

## Commands

    make                  # sets up what it needs, then the channel at typ: a 1 fC pulse, a ToT sweep and idle
                          # power, a table, and build/channel_typ.png (sh_out and disc for 4 and 12 fC)
    make CORNER=slow_cold # the same at another corner (typ slow_cold slow_hot fast_cold fast_hot)
    make test             # what CI runs (.ci/run): the counter's bench, the logic's synthesis check, signoff run

While designing: `make netlists` and `signoff sim signoff/javlo.toml BENCH --corner typ` (one bench, one corner).

## Layout of the project

| path | what |
|---|---|
| xschem/BLOCK.sch, .sym | the six leaves (csa, shaper, blr, trimdac, comparator, bias); each device's size has its reason beside it. The schematics are generated files: `make schematics` writes them from the device tables scripts/schgen/BLOCK.py (generator scripts/schgen/schgen.py) |
| build/netlists/BLOCK.spice | the leaves' SPICE netlists, written by xschem (`make netlists`, the kit's xschemrc); built by make and CI, not committed |
| spice/javlo_channel.spice | the channel, hand-written SPICE above the leaves |
| benches/ | plain ngspice decks, one a bench; fixture.inc (strip model, charge source, threshold pin, trim word, channel) and nodeset.inc (the level budget's .nodeset) are included by every channel deck |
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
