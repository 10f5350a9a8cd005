* javlo_channel: one Javlo channel, the six leaf blocks wired as in the architecture's signal path.
* Hand-written SPICE above the xschem leaves (build/netlists/BLOCK.spice, made by `make netlists`).
*
*  in ── csa ── csa_out ── shaper (Cc, gain stage, Cf2, NMOS follower) ── sh_out ──┬── comparator(+) ── disc
*        ▲ cal (Cinj)                   ▲ sh_in (fb)                              │   (-) vth_ch ◄── trimdac ◄── vth, t4..t0
*        └ DC feedback to vrefc         └───────────── blr (Kipnis-Zimmermann) ◄──┘ (ref = vref, clamp vcl)
*  bias: beta multiplier + start-up ──> vbp vbn vcasp vcasn vref vrefc vcl to every block
*
* Nets named here are the leaves' ports, so benches probe the same names on schematic and extracted netlists:
* csa_out, sh_in, sh_out, vth_ch, vref, vrefc (as v(xch.NET) from a bench's instance xch).
*
* Ports: in    strip input (charge Q > 0 flows into in)
*        cal   calibration pulse input, through the csa's on-chip cmim Cinj
*        vth   common threshold voltage (a pin, ~vref + 1.5 fC of gain)
*        t4..t0 5-bit trim word, offset binary (code 16 = no shift), t4 the MSB
*        disc  discriminator bit, high while sh_out > vth_ch (with hysteresis)
*        vdd vss

.subckt javlo_channel in cal vth t4 t3 t2 t1 t0 disc vdd vss
xbias vbp vbn vcasp vcasn vref vrefc vcl vdd vss bias
xcsa  in csa_out cal vbn vbp vcasn vcasp vrefc vdd vss csa
xsh   csa_out sh_out sh_in vbn vbp vcasn vdd vss shaper
xblr  sh_out vref sh_in vcl vbn vbp vdd vss blr
xdac  vth vth_ch t4 t3 t2 t1 t0 vbp vdd vss trimdac
xcmp  sh_out vth_ch disc vbn vbp vdd vss comparator
.ends javlo_channel
