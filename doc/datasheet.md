# Javlo: silicon-strip readout channel with time-over-threshold digitizing

Reference manual of one channel, IHP SG13G2 (sg13_lv devices), 1.2 V.

## 1. Description

Javlo is one channel of a binary readout for the silicon-strip tracker of a space gamma-ray telescope. A
charge-sensitive preamplifier (csa) integrates the charge of a 38 pF strip; an AC-coupled CR-RC shaper whose
Kipnis-Zimmermann baseline loop (blr) is also its differentiator shapes it to a ~1 us pulse; a continuous-time
comparator with hysteresis compares the shaper's output with a common threshold moved by a 5-bit per-channel
trim DAC. The comparator's bit (disc) is the channel's hit and its fast-OR contribution; its width, the time over
threshold (ToT), is counted at 5 MHz into an 8-bit code. Because the blr restores the baseline with a
bias-limited current, ToT is linear in charge past the shaper's saturation, so the code carries the charge at
1.2 V, where the shaper's swing is small.

- ENC 988-1270 e rms on 38 pF over the five corners (limit 1800 e; run G, the whole channel drawn).
- 93.0 uW a channel at typ (limit 200 uW), bias included.
- Gain 96.2-123.1 mV/fC at the comparator input, peaking 0.83-1.21 us.
- ToT slope 0.96-1.83 us/fC (4-12 fC); 20 fC in 104-190 counts of 5 MHz; no overflow below 20 fC, on the
  nominal channel at every corner and on each of 16 fixed-seed mismatch samples at slow_cold, each channel with
  its own bias (160-232 counts).
- Threshold dispersion 71 e rms after trim, 598 e before (64 mismatch samples, typ, run G).
- Drawn in IHP SG13G2, all six leaves: 109,979 um² of analog cells a channel (csa 76,219, bias 23,179, trimdac
  6,260, shaper 2,604, blr 1,215, comparator 503) and the 121.4 x 121.4 um logic block; section 11.
- It ports the GLAST tracker's amplifier-discriminator ("An amplifier-discriminator chip for the GLAST
  silicon-strip tracker"); section 8 explains each change.

Source of every figure: section 9 lists the runs; run G, the clean-clone CI of the whole channel drawn, measured
every row of section 10. Each table row of section 5 names its run and whether the figure is from the model, the
schematics, the drawn core (runs A-D) or the whole channel's extraction (runs G and H).

## 2. Block diagram

```
 strip (38 pF: 19 pF to back,   cal ─┤├ Cinj (50 fF)
 2 x 9.5 pF to neighbours) ─┐       │
 Q > 0 into in ─────────────┴───────┴─[csa: PMOS input 2000/0.5 um, cascode, Cf1 = 100 fF]─ csa_out
                                     DC feedback to vrefc: ~100 pA reset, leakage compensation
 csa_out ─┤├ Cc ─ sh_in ─[cascode gain stage, Cf2]─ sh_x ─[NMOS follower]─ sh_out ──┬──> comparator (+) ─ disc ─┬─> fastor (disc & ~mask)
                   ▲ fb                                                            │    two-stage, hysteresis   │
                   └────── blr: g_b ~ 36 nS, recovery current I_rec ~ 4 nA ◄───────┘    (-) vth_ch              └─> javlo_digital
                                                                                        ▲                           tot_counter + javlo_ctrl
                                            vth pin ─ R_t ──────────────────────────────┤                           ─> rdata {valid, missed, ovf, code[7:0]},
                                            t4..t0 ─ trimdac: (code - 16) I_lsb into R_t┘                              busy, hit
 bias: beta multiplier (rppd) with start-up ─> vbp vbn vcasp vcasn vref vrefc vcl to every block
```

## 3. Pins

### Analog channel (javlo_channel)

| pin | direction | function |
|---|---|---|
| in | input | strip connection; Q > 0 (holes) flows in; sits at 0.43-0.84 V over the corners (idle) |
| cal | input | calibration charge through Cinj (cmim, 50 fC/V); hold at a fixed level when unused |
| vth | input | common threshold voltage of a row, ~163 mV above the channel's vref for 1.5 fC at code 16; high impedance (the trim's R_t) |
| t4..t0 | input | 5-bit trim word, CMOS levels, offset binary: code 16 leaves the threshold unmoved |
| disc | output | discriminator bit, full swing, high while sh_out is above vth_ch |
| vdd, vss | supply | 1.08-1.32 V |
| csa_out, sh_out, vth_ch, vref | probe | internal nodes kept as ports of the leaves (benches probe them; not bonded) |

### Logic (javlo_digital)

| pin | direction | function |
|---|---|---|
| clk | input | 5 MHz counter clock |
| rst_n | input | active-low reset: asserts asynchronously, released through two flops inside |
| disc | input | the comparator's bit (from javlo_channel), asynchronous to clk |
| cfg_mask, cfg_we | input | the mask register: cfg_mask is written at a clk edge while cfg_we is high; reset clears it |
| ack | input | the reader's acknowledge of the held word, one clk cycle |
| rdata[10:0] | output | the reader's word {valid, missed, ovf, code[7:0]}, read as one while valid is high, held until ack |
| busy | output | a conversion is running |
| hit | output | a hit was seen since the last ack (binary readout) |
| fastor | output | the channel's fast-OR contribution, disc & ~mask, unclocked |

javlo_digital is 30 registers, 255 cells, 4008 um² of cells on a 121.4 x 121.4 um block in the kit's stock
OpenROAD flow (run D).

## 4. Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -20 | 27 | 60 | C |
| detector capacitance (design point) | | 38 | | pF |
| counter clock | | 5 | | MHz |
| common threshold vth - vref | | 163 | | mV (1.5 fC at code 16, mean over mismatch) |

Corners: typ (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C, wcs passives), slow_hot (ss, 1.08 V, 60 C, wcs),
fast_cold (ff, 1.32 V, -20 C, bcs), fast_hot (ff, 1.32 V, 60 C, bcs).

## 5. Electrical characteristics

Min and max are over the five corners unless the row says otherwise; typ is the typ corner. Source: *ext* = the
whole channel, all six leaves drawn, from their extraction (capacitance only; runs F, G and H); *core* = the
drawn core (shaper, blr, trimdac, comparator) extracted with the csa and the bias from their schematics, before
the third review's changes (runs A-D: the shaper's margins, the trimdac's range, the csa and bias drawn came
after them; such a row is kept until it is measured again); *sch* = schematics; *model* = the Verilog-A model
parameterised at that corner. Run letters are those of section 9.

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| ENC | 38 pF, .noise of the chain referred through the measured gain | 988 | 1161 | 1270 | e rms | ≤ 1800 | ext | G |
| ENC against detector capacitance | typ, 0-50 pF, least-squares line | | 234 + 23.9 C | | e (C in pF) | – | core | B |
| output noise at sh_out | 100 Hz-100 MHz | 15.3 | 18.7 | 21.0 | mV rms | – | core | A |
| gain at the comparator input | 1 fC | 96.2 | 108.3 | 123.1 | mV/fC | 90-160 | ext | G |
| peaking time | 1 fC, from injection | 0.83 | 0.99 | 1.21 | us | 0.8-2.0 | ext | G |
| saturated swing of sh_out | 20 fC, above the baseline | 504 | 644 | 793 | mV | – | core | A |
| ToT slope | 4-12 fC, least squares | 0.96 | 1.25 | 1.83 | us/fC | 0.5-2.0 | ext | G |
| ToT of 20 fC | in 5 MHz periods | 104 | 131 | 190 | counts | ≤ 254 | ext | G |
| ToT of 20 fC, mismatched channels | slow_cold, 16 fixed-seed mismatch samples of the whole channel, each with its own bias, code 16, the common threshold of the nominal channel; typ is the mean | 160 | 193 | 232 | counts | ≤ 254 (own row tot_20fc_mismatch) | ext | G |
| ToT steps that fail to rise | threshold to 20 fC | 0 | 0 | 0 | steps | 0 | ext | G |
| ToT code INL, transistors | 3-20 fC, code = width / 200 ns, least-squares line | | | ±1.5 | % of span | – | core | A |
| ToT code INL, model | 3-20 fC through tot_counter's quantisation, fixed clock phase | 0.64 | 1.09 | 1.39 | % of span | ≤ 3 | model | D |
| model's ToT against transistors | 8 fC | 0.58 | 1.01 | 1.17 | % | ≤ 10 | model, ext | D |
| model's ToT against transistors | 3 fC / 20 fC (DR-9, stated; model bench alone at 32a8bc9) | 8.6 / 0.25 | 10.1 / 0.42 | 14.2 / 1.9 | % | – | model, ext | D |
| hits for 20 fC, then 4 fC 100 us later | | 2 | 2 | 2 | hits | exactly 2 | core | A |
| 100 fC: back under threshold | from injection | 47 | 123 | 450 | us | – | core | A |
| 100 fC: csa_out within 20 mV of vrefc | from injection | 936 | 1151 | 1875 | us | – | core | A |
| baseline error of sh_out | no input | 0.76 | 1.09 | 1.19 | mV | ≤ 10 | ext | G |
| csa_out - vrefc | no input, .op | 0.19 | 0.82 | 8.50 | mV | ±20 | ext | G |
| input gate current | no input, .op | 0.45 | 1.44 | 4.53 | nA | – | core | A |
| power | no input, bias included | | 93.0 | | uW | ≤ 200 at typ | ext | G |
| threshold dispersion after trim | 64 fixed-seed mismatch samples, typ | | 71 | | e rms | ≤ 400 (stretch 250) | ext | G |
| threshold dispersion before trim | same samples, code 16 | | 598 | | e rms | stated | ext | G |
| threshold dispersion, slow_cold | 16 samples, after / before trim, common threshold as at typ (4 pinned) | | 351 / 1380 | | e rms | – | core | C |
| threshold dispersion, fast_hot | 16 samples, after / before trim (1 pinned) | | 142 / 2078 | | e rms | – | core | C |
| samples pinned at a code end | typ, 64 samples | | 0 | | samples | stated | ext | G |
| trim LSB | at vth_ch, the channel's own bias: (code 31 - code 0) / 31 from the trim range's row | 2.98 | 4.24 | 5.58 | mV | – | ext | G |
| trim range | code 0 / code 31 against code 16, the channel's own bias (R13) | -89.3 / 45.3 | -67.6 / 63.7 | -47.2 / 83.7 | mV | ≤ -40 / ≥ 40 | ext | G |
| comparator hysteresis, block bench | with ideal 1 uA bias references, inn at 0.3 V; typ, slow_cold, fast_hot | 64.4 | 71.3 | 75.2 | mV | ≥ 40 (≥ 2 sigma of sh_out) | core | A |
| comparator hysteresis in the channel | biased by the bias cell, inn at vth_ch's level, a 20 us ramp on inp (the model bench's comparator fit, V_hys); lower than on the block bench at slow_cold, where the bias cell's current is lower (bias_ibp 0.63 uA against 0.90 at typ) | 59.8 | 72.1 | 81.6 | mV | – | ext | G |
| blr transconductance g_b | near balance, blr bench (ideal 1 uA bias references) | 31.8 | 37.0 | 41.7 | nS | – | ext | G |
| blr recovery current I_rec | bias-limited, blr bench (ideal 1 uA bias references) | 3.78 | 4.12 | 4.14 | nA | – | ext | G |
| blr knee V_on | 90 % of I_rec | 120 | 138 | 153 | mV | ≤ 160 | ext | G |
| csa loop phase margin | signal and DC loops, 38 pF | 78.1 | 79.3 | 81.7 | deg | ≥ 45 | ext | G |
| blr loop phase margin | loop broken at the blr's sense input | 50.6 | 52.3 | 57.3 | deg | ≥ 45 | ext | G |
| bias current | after a 10 us and a 10 ms supply ramp from zero | 4.07 | 5.89 | 7.89 | uA | ratio to .op 0.9-1.1 | ext | G |
| power-up | 10 ms supply ramp from zero, slow_cold; csa_out within 20 mV of vrefc, counted from the ramp's end (sh_out within 10 mV of vref: 6.3 ms) | | 26.9 | | ms | – | ext | H |
| logic setup slack | routed, slow and fast Liberty, 5 % derate, worst | 4.38 | | | ns | ≥ 0 | flow | D |
| logic hold slack | | 0.21 | | | ns | ≥ 0 | flow | D |
| logic DRC violations | routed layout, the kit's KLayout deck | 0 | | | | 0 | flow | D |

## 6. Typical curves

**Pulse shapes** at 1, 4 and 20 fC at typ, slow_cold and fast_hot (sh_out minus its baseline, run A, tot bench's
waveforms). At 1 fC the pulse is the CR-RC shape with the blr loop's small undershoot; at 4 fC the blr's
recovery current is already at its limit and the fall is a ramp; at 20 fC the shaper saturates and the flat top
lasts while the blr removes the charge at I_rec, so the width, not the height, carries the charge.

![pulse shapes](ds_pulse_shapes.png)

**ToT against charge and its INL** (run A for the transistors; run D for the model). The code INL is the
distance from the least-squares line from 3 to 20 fC, as a share of the code span there.

![ToT against charge](ds_tot.png)

The model's own transfer curve in 0.1 fC steps at the five corners, and its S-curves with seeded noise (model
records, `make model-records`, design notes "Model records"):

![model transfer](ds_model_transfer.png)
![model S-curves](ds_scurve.png)

**ENC against detector capacitance; ENC against the input device's length** (run B, typ). The series part grows
23.9 e/pF; the 234 e at zero capacitance holds the parallel part (the input's gate current, 1.4 nA at typ, and
the csa's reset) and the amplifier's own capacitance. The GLAST chip gave 174 e + 32 e/pF at a 1.3-1.6 us
peaking time. The input length's curve is section 8's.

![ENC](ds_enc.png)

**Threshold dispersion before and after trim** (run A at typ, 64 samples; run C at slow_cold and fast_hot, 16
samples each), and the **trim codes** the search chose.

![threshold dispersion](ds_dispersion.png)
![trim codes](ds_trim_codes.png)

**Recovery after 100 fC** (run A, saturation bench): disc, sh_out and csa_out - vrefc at typ, slow_cold and
fast_hot. The csa saturates; its ~100 pA reset brings csa_out back in about 1-1.9 ms, monotonically but for a
26 mV overshoot at fast_hot; the channel counts a hit 2 ms after it correctly (channel bench, run A).

![recovery after 100 fC](ds_recovery.png)

## 7. Functional description

**Charge to voltage.** A charge Q > 0 flows into in; the csa (PMOS input, simple cascode, Cf1 = 100 fF) steps
csa_out down by about Q/Cf1 (the strip's 19 pF to its neighbours keeps a few per cent: the csa's open-loop gain
holds in as a virtual ground). A slow amplifier holds csa_out at vrefc through a reset of at most ~100 pA, and a
slower integrator sinks the input's gate current (0.45-4.5 nA over the corners) so that the reset only restores
signals. Cc couples the step into the shaper, whose cascode gain stage integrates it on Cf2; the NMOS follower
drives sh_out, the comparator's input, from its baseline vref (~0.1-0.16 V).

**The baseline loop (Kipnis-Zimmermann).** The blr compares sh_out with vref and returns a current into the
shaper's input node: for small signals a transconductance g_b (32-42 nS) across Cf2, which is the CR of the
CR-RC shaper (tau_d = Cf2/(A_sf g_b)); for large ones a current limited by bias, I_rec (3.8-4.1 nA), reached
120-153 mV above vref. A pulse that drives sh_out past that knee falls as a ramp at I_rec, and one that saturates
the shaper stays flat until the blr has removed its charge: ToT ~ (Q Cc/Cf1)/I_rec - t0, linear in charge.
I_rec is the pair's tail current divided 40:1 in two mirror steps (40:16 in NMOS, 16:1 in PMOS) whose single
side is several units, so that mismatch moves it little: 20 fC stays in the code on every channel of a
fixed-seed mismatch run at slow_cold, the corner of the least recovery current (16 samples of the whole channel,
each with its own bias: 160-232 counts, mean 193, against 254; run G, own row tot_20fc_mismatch).

**Threshold and trim.** vth is one voltage for a row, set about 163 mV above vref for 1.5 fC at code 16. Each
channel's trimdac moves its own threshold vth_ch by (code - 16) I_lsb R_t, with the channel's own bias 4.24 mV
a code at typ (2.98-5.58 over the corners; offset binary, code 16 = no shift; -67.6 to +63.7 mV at typ; run G),
so that the channel's threshold is within one LSB (~0.04 fC, ~240 e at typ's 108 mV/fC) below 1.5 fC. The
trim procedure (scripts/threshold.py, one channel at a time) finds the largest code
whose threshold is at most 1.5 fC by charge injections. The common threshold is set for the operating
condition: with the typ setting kept at slow_cold, the mean threshold there is 1.66 fC and a third of the
channels need code 0 (run C).

**Comparator.** A continuous-time two-stage comparator (PMOS pair, inverting second stage) with positive-feedback
hysteresis of 64-75 mV with ideal 1 uA bias references (block bench; typ, slow_cold, fast_hot). In the channel
the bias cell sets its currents, and the hysteresis is 59.8-81.6 mV over the five corners (run G's model bench):
lower at slow_cold, where the bias cell's current is lower. Both are above twice sh_out's rms noise (15-21 mV),
so a noisy falling edge near threshold does not count a hit twice (DR-8). Its output disc is full swing.

**Logic (javlo_digital).** tot_counter passes disc through a two-flop synchroniser and counts the 5 MHz edges at
which it is high. A conversion starts on a rise seen while idle; the code (the count, 1-254) is latched when disc
falls, with valid, and held with ovf and missed until ack. A count that reaches 255 ends the conversion with code
255 and ovf even if disc stays high (a disc stuck high cannot pin the counter), and the next needs disc low first.
A hit that begins while a code waits for its ack is not converted: it sets missed, read with the held code. The
hit flag of the binary readout is set by every unmasked hit (converted or not) and cleared by ack. The mask
removes a noisy strip from the code, the hit flag and the fast-OR: a conversion running when the mask is set is
dropped without a code, a hit still high when it is cleared is waited out. fastor = disc & ~mask is unclocked (a
trigger primitive for the row's fast-OR, timed at 5 ns from disc and from the mask register in the flow). Reset
asserts asynchronously; its release passes two flops, so every flop leaves reset on one clock edge; after reset
every output is known (Icarus, from every register unknown, run A2).

**Reading a row.** A 64-channel row shares clk, rst_n, cfg_we and ack's timing; a reader polls valid (or hit) on
each channel's rdata and acknowledges it with one-cycle ack. A channel whose code waits reports later hits as
missed until read. Reading within ~the shortest ToT (~2 us at 1.5 fC) keeps missed hits rare at the tracker's
rates.

**Model.** model/javlo_channel.va (Verilog-A, OpenVAF) is a drop-in for javlo_channel (same pins plus csa_out,
sh_out, vth_ch, vref): the csa's charge on Cf1 with its open-loop gain and ~100 pA reset, the CR-RC shaper with
the blr's g_b, I_rec and their fall as fb drops, the follower's gain and saturated level, the trimdac's shift and
the comparator's hysteresis, all continuous in time. The model bench fits its parameters at each corner from the
blocks simulated alone; model/javlo_typ.inc is the typical card (generated by `make model-params`).

## 8. Changes from the GLAST amplifier-discriminator

The GLAST chip ("An amplifier-discriminator chip for the GLAST silicon-strip tracker", sections III and IV):
0.8 um CMOS, a folded-cascode preamplifier with its input at 2 V and the rest at 5 V, a 2500/1.2 um PMOS input, a
0.14 pF feedback capacitor, a cascode shaper with a source follower, the Kipnis-Zimmermann feedback as the
shaper's differentiator, a two-stage comparator, 115 mV/fC, 1.3-1.6 us peaking, 140 uW a channel, 174 e + 32 e/pF,
and threshold dispersion of 6-16 mV rms a chip with no trim. Javlo keeps the architecture and changes:

**The supply is 1.2 V, so the shaper's swing shrinks and ToT carries the amplitude past saturation.** At 5 V the
GLAST shaper held the pulse height of a MIP with room to spare; at 1.08 V (slow_cold) sh_out's baseline vref
sits ~0.1 V above ground under an NMOS follower, and the saturated level is only 0.50-0.79 V above it (20 fC,
run A), reached from about 5 fC. Javlo therefore reads the charge from the pulse's width: the blr's recovery
current is fixed by bias (I_rec 3.8-4.1 nA, flat to 1 % from 0.25 V to 0.40 V of sense - ref), so a saturated
pulse falls at a constant rate and ToT rises 0.96-1.83 us/fC (run G), linear from 3 to 20 fC within ±1.5 % of the code
span on transistors. GLAST noted the same current-limited recovery above ~1 fC as a distortion; here it is the
conversion. The csa's folded cascode became a simple cascode (one supply, no 2 V input rail) and its feedback
capacitor 100 fF (cmim, a linear capacitor the 0.8 um process lacked).

**The input device's length is chosen against 1/f noise.** At 1.2 V the input is 2000 um wide (20 fingers) in
weak inversion at ~62 uA, where gm hardly depends on L. Run B swept L at 38 pF and typ, W kept:

| L (um) | 0.25 | 0.35 | 0.5 | 0.75 | 1.0 | 1.5 | 2.0 |
|---|---|---|---|---|---|---|---|
| ENC (e rms) | 1175 | 1146 | 1144 | 1182 | 1241 | 1382 | 1542 |

Below 0.35 um the gate area (W L) is too small against 1/f noise, which the PSP model of sg13_lv carries; above
0.75 um the gate capacitance adds to the input node's 38 pF and the series white noise rises with it, as does the
gate current (1.4 nA at typ, 4.5 nA at fast_hot at 0.5 um; it grows with W L and is shot noise in the parallel
part). 0.5 um sits at the minimum with the smaller gate current of the two lowest points' neighbours; GLAST came
to 1.2 um in 0.8 um CMOS by the same argument ("the minimum length of 0.8 um was not chosen, due to excessive 1/f
noise").

**Per-channel trim is added, because mismatch in the baseline loop's low-current mirrors dominates threshold
dispersion.** GLAST found the shaper's feedback amplifier, "most sensitive to the current-mirror load
transistors", the main source of dispersion, with the comparator's pairs negligible, and sized it for under 15 mV
rms. Javlo's blr runs at nA (I_rec ~4 nA) through a 40:1 division, and its mirrors' mismatch moves the baseline
through I_branch/g_b: untrimmed, the threshold's sigma is 598 e (about 10 mV at 108 mV/fC; 64 samples, typ,
run G; 1081 e in run F, before the recovery path was matched). A 5-bit offset-binary current DAC into an rppd resistor between the common vth pin and the comparator
moves each channel's threshold by (code - 16) x 4.24 mV at typ with the channel's own bias (-67.6 to +63.7 mV,
run G); the trim procedure (scripts/threshold.py) searches each channel's code at 1.5 fC, and the dispersion
falls to 71 e (same samples).
Before and after trim at the other corners (run C, 16 samples each, the common threshold left at its typ setting): slow_cold 1380 e before, 351 e after (4 pinned, as the mean threshold there is higher); fast_hot 2078 e before, 142 e after (1 pinned).

**Other changes.** The csa's DC feedback adds a leakage-compensation integrator for the thin oxide's gate current
(absent in 0.8 um) beside the ~100 pA reset; the comparator's hysteresis is sized to 2 sigma of sh_out's noise
(64-75 mV with ideal 1 uA bias references, block bench; 59.8-81.6 mV with the channel's bias, run G; against
15-21 mV rms); the bias is an on-chip beta multiplier with start-up (GLAST set the input's
current with an external resistor); the 8-bit ToT counter, its control and the mask are new.

## 9. Runs

| run | what | commit | date |
|---|---|---|---|
| A | `.ci/run` on a clean clone (empty HOME, shared/ beside it): `signoff run signoff/javlo.toml` and each drawn cell's `signoff run signoff/CELL.toml`, 8 cores | a97dc7a | 2026-12-22 |
| B | `make noise-sweeps` (`signoff sim signoff/javlo.toml enc_sweep --corner typ,slow_cold,fast_hot`, scripts/enc_sweep.py); the 0.35 um point at typ gave a gain of 114.8 mV/fC against 100-102 for its neighbours, an operating-point artefact not understood; the table gives 1146 e from the earlier typ run of the same script (before the csa's 8:4 integrator, which does not move the noise: 1144 e at 0.5 um in both) | 09d8991 | 2026-12-22 |
| C | `make dispersion-corners` (`signoff sim signoff/javlo.toml threshold --corner slow_cold,fast_hot --samples 16`) | 09d8991 | 2026-12-22 |
| D | `.ci/run` on a clean clone (empty HOME, shared/ beside it), 8 cores: SIGNOFF PASS, 1017 s wall, 98.0 CPU-min; model, logic, flow, dispersion at typ, and every row of section 10 | 248a182 | 2026-12-22 |
| F | `.ci/run` on a clean clone (empty HOME, shared/ beside it), 8 cores, the whole channel drawn: SIGNOFF OPEN (csa_stability and blr_stability open at slow_cold and slow_hot, signoff/pending), 1546 s wall, 137.1 CPU-min | 12ab69a | 2026-12-22 |
| G | `.ci/run` on a clean clone (empty HOME, shared/ beside it), 8 cores, the blr's recovery path matched: SIGNOFF PASS, 1204 s wall, 118.5 CPU-min | f399f9e | 2026-12-23 |
| H | `make powerup` (slow_cold) on run G's clean clone brought to 4ace6bd, the whole channel drawn, from zero: csa_out within 20 mV of vrefc 26.9 ms after the ramp's end, sh_out within 10 mV of vref 6.3 ms after it, 3.4 CPU-min | 4ace6bd | 2026-12-23 |
| I | `.ci/run` on a clean clone (empty HOME, shared/ beside it), 8 cores, circuits as in run G: SIGNOFF PASS, every row's value equal to run G's, 1219 s wall, 121.3 CPU-min | a522dc9 | 2026-12-23 |

The plots are drawn by scripts/datasheet_plots.py from those runs' folders (its header gives the command).

## 10. Sign-off results (run G)

Every row at every corner it names, from run G's values (generated by scripts/results_table.py from that run's
folders). Source ext: the whole channel's extraction, all six leaves drawn. A row with no value at a corner was
not measured there (its reason on signoff/pending).

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | worst margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| enc | ≤ 1800 e | 1161 | 988.1 | 1231 | 1044 | 1270 | 29 % (fast_hot) | ext | met |
| enc_stretch (stretch) | ≤ 1400 e | 1161 | 988.1 | 1231 | 1044 | 1270 | 9 % (fast_hot) | ext | met |
| gain | 90 to 160 mV/fC | 108.3 | 103.6 | 96.21 | 123.1 | 111 | 7 % (slow_hot) | ext | met |
| peaking | 0.8 to 2 us | 0.9863 | 1.211 | 1.187 | 0.8258 | 0.8273 | 3 % (fast_cold) | ext | met |
| tot_slope | 0.5 to 2 us/fC | 1.249 | 1.834 | 1.305 | 1.26 | 0.9647 | 8 % (slow_cold) | ext | met |
| tot_monotonic | ≤ 0 steps | 0 | 0 | 0 | 0 | 0 |  | ext | met |
| tot_20fc_in_code | ≤ 254 counts | 131 | 190 | 137 | 132 | 104 | 25 % (slow_cold) | ext | met |
| saturation_counted | exactly 2 hits | 2 | 2 | 2 | 2 | 2 |  | ext | met |
| baseline | ≤ 10 mV | 1.09 | 0.7722 | 1.005 | 1.191 | 0.7553 | 88 % (fast_cold) | ext | met |
| power | ≤ 200 uW | 92.97 | – | – | – | – | 54 % (typ) | ext | met |
| dispersion | ≤ 400 e | 70.77 (typ, sigma of 64 samples) |  |  |  |  | 82 % (typ, sigma of 64 samples) | ext | met |
| dispersion_stretch (stretch) | ≤ 250 e | 70.77 (typ, sigma of 64 samples) |  |  |  |  | 72 % (typ, sigma of 64 samples) | ext | met |
| dispersion_untrimmed (stretch) | stated e | 598 (typ, sigma of 64 samples) |  |  |  |  |  | ext | stated |
| channel_code | ≤ 0 codes | 0 | 0 | 0 | 0 | 0 |  | ext | met |
| channel_sequence | ≤ 0 codes | 0 | – | – | – | – |  | ext | met |
| csa_stability | ≥ 45 deg | 79.28 | 81.31 | 81.71 | 78.84 | 78.08 | 74 % (fast_hot) | ext | met |
| blr_stability | ≥ 45 deg | 52.31 | 52.75 | 53.84 | 50.64 | 57.29 | 13 % (fast_cold) | ext | met |
| bias_startup | 0.9 to 1.1 | 1 | 1 | 1 | 1 | 1 | 9 % (fast_cold) | ext | met |
| model_inl | ≤ 3 % | 1.597 | 1.183 | 0.7857 | 1.334 | 0.956 | 47 % (typ) | model, fitted on ext | met |
| model_agreement | ≤ 10 % | 1.151 | 0.9729 | 1.518 | 0.3814 | 0.8359 | 85 % (slow_hot) | model, fitted on ext | met |
| counter_bench | ≤ 0 failures | 0 | – | – | – | – |  | model + logic | met |
| logic_reset | ≤ 0 outputs | 0 | – | – | – | – |  | logic (Icarus) | met |
| flow_setup | ≥ 0 ns | 4.38 | – | – | – | – |  | logic (ORFS) | met |
| flow_hold | ≥ 0 ns | 0.2105 | – | – | – | – |  | logic (ORFS) | met |
| flow_drc | ≤ 0 violations | 0 | – | – | – | – |  | logic (ORFS) | met |
| blr_von (own) | ≤ 160 mV | 137.5 | 122.5 | 152.5 | 120 | 150 | 5 % (slow_hot) | ext | met |
| blr_flat (own) | ≤ 1.1 | 1.003 | 1.001 | 1.007 | 1.001 | 1.006 | 8 % (slow_hot) | ext | met |
| tot_20fc_mismatch (own) | ≤ 254 counts |  | 160 to 232 (16 samples) |  |  |  | 9 % (slow_cold sample 5) | ext | met |
| csa_level (own) | -20 to 20 mV | 0.8203 | 0.1943 | 1.1 | 0.7022 | 8.501 | 57 % (fast_hot) | ext | met |
| trimdac_code16 (own) | -1.7 to 1.7 mV | 0.1825 | 0.5474 | 0.4459 | -0.0516 | -0.1932 | 68 % (slow_cold) | ext | met |
| trimdac_code0 (own) | ≤ -40 mV | -67.59 | -47.17 | -65.24 | -69.23 | -89.29 | 18 % (slow_cold) | ext | met |
| trimdac_code31 (own) | ≥ 40 mV | 63.71 | 45.26 | 62.02 | 64.81 | 83.67 | 13 % (slow_cold) | ext | met |
| trim_pinned (own) (stretch) | stated | 0 (typ, mean of 64 samples) |  |  |  |  |  | ext | stated |
| startup_fast_ramp (own) | ≥ 2.5 uA | 5.895 | 4.074 | 5.398 | 6.106 | 7.893 | 63 % (slow_cold) | ext | met |

| cell | area | own row | typ | slow_cold | fast_hot | DRC | LVS | planted fault |
|---|---|---|---|---|---|---|---|---|
| comparator | 503 um² | hysteresis (≥ 40 mV), block bench, ideal 1 uA bias references | 71.27 | 64.42 | 75.16 | pass | pass | lvs (a dummy's gate on inp) |
| trimdac | 6260 um² | code16 (-1.7 to 1.7 mV), block bench, ideal 1 uA bias references | 0.2973 | 1.145 | -0.3285 | pass | pass | – |
| shaper | 2604 um² | shaper_gain (90 to 160 mV/fC), block bench, ideal 1 uA bias references | 113.9 | 116.1 | 110.8 | pass | pass | – |
| blr | 1215 um² | blr_irec (2.65 to 10.6 nA), block bench, ideal 1 uA bias references | 4.118 | 3.942 | 3.777 | pass | pass | blr_von and model_inl, in javlo.toml |
| bias | 23179 um² | bias_ibp (0.58 to 1.32 uA), block bench, the cell alone | 0.9 | 0.6294 | 1.196 | pass | pass | startup_fast_ramp, in javlo.toml (the start-up's gate on vss) |
| csa | 76219 um² | csa_gain (6.6 to 10.9 mV/fC), block bench, ideal 1 uA bias references | 7.979 | 7.646 | 7.956 | pass | pass | lvs (Cinj from another unit than Cf1) |

The recovery after 100 fC, run G's saturation bench, and every other stated figure are in that run's folders.

## 11. Area and a row's pitch

The six drawn leaves of one channel cover 109,979 um² (signoff's area figures of run G: csa 76,219 um², 438.0 x
174.0 um; bias 23,179 um², 202.0 x 114.7 um; trimdac 6,260; shaper 2,604; blr 1,215, 90.5 x 13.4 um; comparator
503), and the
logic block javlo_digital 121.4 x 121.4 um (14,738 um², run D's flow). The csa's three 20 pF filter capacitors
(each 4 x 4 cmim units of 28.87 um, P5) are most of it. One bias serves a row: a channel without it is 86,800 um²
of analog cells plus its logic, 101,538 um². Laid with the csa's 174 um side across the row, the channel is a
column 174 um wide and about 580 um deep (its area over that width), so a 64-channel row is about 11.1 mm wide
(64 x 174 um) plus the bias's 202 um: an estimate from the areas, not a drawn row.
