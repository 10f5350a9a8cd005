* Javlo channel bench, the sequence (row channel_sequence, typ): the whole channel on transistors (fixture.inc)
* with tot_counter in the same ngspice run (channel_logic.inc: d_cosim, the bench's reader, the 5 MHz clock).
* 8 fC, 4 fC and 20 fC, 100 us apart; 100 fC 150 us after the 20 fC hit (it saturates the preamplifier, and its
* disc is wider than 254 periods: 255 with ovf); then 8 fC again 2 ms after the 100 fC hit. Code 16, vth 1.5 fC
* above the nominal vref. One transient from the .op writes disc to channel_sequence.data and the logic's nodes
* to channel_sequence.vcd in the run folder; scripts/channel_bench.py compares each code read with disc's width
* in clock periods. The hits are the .param line below: qN at tqN (the script reads it).
.param q=8f tq=5u q2=4f tq2=105u q3=20f tq3=205u q4=100f tq4=355u q5=8f tq5=2355u tstop=2420u code=16
.include $ROOT/benches/fixture.inc
iq2 0 in dc 0 pulse(0 {q2/10n} {tq2} 1n 1n 9n 1)
iq3 0 in dc 0 pulse(0 {q3/10n} {tq3} 1n 1n 9n 1)
iq4 0 in dc 0 pulse(0 {q4/10n} {tq4} 1n 1n 9n 1)
iq5 0 in dc 0 pulse(0 {q5/10n} {tq5} 1n 1n 9n 1)
.include $ROOT/benches/channel_logic.inc

.control
op
* the threshold pin from the nominal channel's vref at this corner (fixture.inc), then the .op again
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
op
let csa_out_vrefc_mv = 1000*(v(xch.csa_out) - v(xch.vrefc))
let sh_out_vref_mv = 1000*(v(xch.sh_out) - v(xch.vref))
print csa_out_vrefc_mv sh_out_vref_mv
save disc xch.sh_out xch.csa_out
tran 1u 2420u
wrdata channel_sequence.data v(disc) v(xch.sh_out) v(xch.csa_out)
eprvcd clk disc_d rst_n > channel_sequence.vcd
rusage time totiter traniter tranpoints accept rejected
.endc
.end
