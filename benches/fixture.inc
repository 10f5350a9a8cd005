* Javlo channel fixture, included by every channel bench (after its .param lines):
* supply, the strip model, the charge source, the threshold pin, the trim word and the channel instance xch.
*
* Parameters the including deck sets:
*   q      charge of the pulse into in (C), Q > 0 as a current into in
*   tq     time of the pulse (s)
*   code   trim word, 0..31, offset binary (16 = no shift)
* and after its first .op:
*   vref_nom  the nominal channel's vref at this corner (alterparam, then reset), for the threshold pin
.include $ROOT/spice/javlo_channel.spice

* The common threshold, vth - vref: set so that the channel's code-16 threshold sits at 1.5 fC on average, as a
* row's threshold DAC would be set: 1.5 fC at the typ gain (102 mV/fC, 153 mV) plus the comparator's dynamic
* overdrive, which lowers the threshold by ~0.07 fC (64 mismatch samples at typ with 156 mV: mean code-16
* threshold 1.43 fC); each channel's trim takes out the rest.
.param vthoff=163m

vdd vdd 0 {vdd}

* Strip model (architecture, signal path): 19 pF to the back plane, 2 x 9.5 pF to the neighbours, both at AC
* ground; 38 pF in all.
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p

* The charge: a 10 ns current pulse of area q into in (1 ns edges, 9 ns flat). AC 1 makes it the .noise input.
iq 0 in dc 0 ac 1 pulse(0 {q/10n} {tq} 1n 1n 9n 1)

* Calibration pin held at ground (benches inject through the strip).
vcal cal 0 0

* Threshold pin: one voltage for every channel of a row, set once a corner: vthoff above vref_nom, the vref of
* the channel without mismatch at this corner. Each deck takes vref_nom from its first .op (a plain deck's
* channel is the nominal one) and sets it with alterparam before any figure; the threshold bench takes it from
* an .op of the nominal channel. A plain source through the 1 kOhm output resistance of a row's threshold DAC
* and its line: nothing follows the channel's own nodes.
.param vref_nom=0.13
vvth vth_src 0 {vref_nom + vthoff}
rvth vth_src vth 1k

* Trim word, CMOS levels.
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}

xch in cal vth t4 t3 t2 t1 t0 disc vdd 0 javlo_channel

* disc's load: the logic's inputs (javlo_digital's synchroniser flop and the fast-OR gate, a few fF) and the wire to
* the logic block beside the channel (~150 um), 25 fF in all. Unloaded, the comparator's regenerative edge made
* ngspice cut its step until node in (38 pF, pA currents) failed the voltage test ('timestep too small': tot at
* slow_cold and fast_hot, channel at slow_cold; design notes).
cdisc disc 0 25f

* Nodesets from the level budget (DR-5), so that the .op lands on the working point, never on a fallback.
.include $ROOT/benches/nodeset.inc
