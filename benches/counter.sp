* Javlo counter bench (row counter_bench, at typ): javlo_digital around the channel's Verilog-A model
* Run by scripts/counter_bench.py (a command bench), which adds $SIGNOFF_HEADER after this title, inlines the
* .include lines and makes $ROOT the project's root. The model (model/javlo_channel.va, compiled into
* build/model/javlo_channel.osdi by `make model` and loaded through [spice] osdi) runs with its typical card
* (model/javlo_typ.inc); javlo_digital runs in d_cosim with the bench's reader (rtl/javlo_digital_cosim.sv,
* build/cosim_digital/javlo_digital_cosim.so from `make cosim`). The stimulus is the committed fixed-seed
* sequence tests/cases/counter_sequence.inc (scripts/counter_sequence.py): hits into the strip model, the reset,
* the mask register's writes and the reader's hold.
*
* Every XSPICE delay is set: the bridges' and the oscillator's edges 10 ps. d_cosim's outputs 300 ns, longer
* than the transient's largest step (100 ns): d_cosim then sends each output change at once, at the logic's time
* plus 300 ns, and never cuts ngspice's time step for it; a cut step that ngspice then rejected left the logic
* ahead of the analog time ('XSPICE time is behind vtime', design notes). The outputs feed no analog node and
* the bench takes the 300 ns off their record.
.param vthoff=163m vref_nom=0.13
.include $ROOT/model/javlo_typ.inc
.include $ROOT/tests/cases/counter_sequence.inc

vdd vdd 0 {vdd}

* The strip model as in benches/fixture.inc: 19 pF to the back plane, 2 x 9.5 pF to the neighbours.
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p
vcal cal 0 0

* The threshold pin as in benches/fixture.inc: vthoff above the channel's vref, through 1 kOhm; the trim word at
* code 16 (no shift).
vvth vth_src 0 {vref_nom + vthoff}
rvth vth_src vth 1k
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* The channel's model (ports as the transistor channel, then its observable nodes).
nch in cal vth t4 t3 t2 t1 t0 disc vdd 0 csa_out sh_out vth_ch vref javlo_typ

* disc and the sequence's digital inputs into the logic, at VDD/2.
abrg [disc rst mask we hold] [disc_d rst_n mask_d we_d hold_d] cnt_adc
.model cnt_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* The 5 MHz clock (rising edges at 0.1 us + k 0.2 us), running all the time.
vclk clk_ctl 0 1
aclk clk_ctl clk cnt_osc
.model cnt_osc d_osc(cntl_array=[0 1] freq_array=[5e6 5e6] duty_cycle=0.5 init_phase=0 rise_delay=10p
+ fall_delay=10p)

* javlo_digital and the reader: in = {clk, rst_n, disc, cfg_mask, cfg_we, hold},
* out = {ack, hit, busy, fastor, valid, missed, ovf, code[7:0]}.
adig [clk rst_n disc_d mask_d we_d hold_d] [ack hit busy fastor valid missed ovf c7 c6 c5 c4 c3 c2 c1 c0] cnt_dig
.model cnt_dig d_cosim(simulation="$ROOT/build/cosim_digital/javlo_digital_cosim.so" delay=300n)

.control
op
* the threshold pin from the model's vref, then the .op again
let vref_nom_v = v(vref)
alterparam vref_nom = $&vref_nom_v
reset
op
print v(vref) v(vth_ch) v(sh_out) v(csa_out)
save disc sh_out
tran 10n $&tstop 0 100n
wrdata counter.data v(disc) v(sh_out)
eprvcd clk rst_n disc_d mask_d we_d hold_d ack hit busy fastor valid missed ovf c7 c6 c5 c4 c3 c2 c1 c0 > counter.vcd
rusage time totiter traniter tranpoints accept rejected
.endc
.end
