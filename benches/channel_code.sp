* Javlo channel bench, codes (row channel_code, every corner): the whole channel on transistors (fixture.inc)
* with tot_counter in the same ngspice run (channel_logic.inc: d_cosim, the bench's reader, the 5 MHz clock).
* Hits of 2, 8 and 20 fC through the 38 pF strip model, 150 us apart (each settles well within that); code 16,
* vth 1.5 fC above the nominal vref. One transient from the .op writes disc to channel_code.data and the logic's
* nodes to channel_code.vcd in the run folder; scripts/channel_bench.py compares each code read with disc's width
* in clock periods. The hits are the .param line below: qN at tqN (the script reads it).
.param q=2f tq=5u q2=8f tq2=155u q3=20f tq3=305u tstop=420u code=16
.include $ROOT/benches/fixture.inc
iq2 0 in dc 0 pulse(0 {q2/10n} {tq2} 1n 1n 9n 1)
iq3 0 in dc 0 pulse(0 {q3/10n} {tq3} 1n 1n 9n 1)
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
save disc xch.sh_out
tran 1u 420u
wrdata channel_code.data v(disc) v(xch.sh_out)
eprvcd clk disc_d rst_n > channel_code.vcd
rusage time totiter traniter tranpoints accept rejected
.endc
.end
