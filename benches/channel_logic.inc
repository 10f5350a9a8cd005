* Javlo channel bench, the digital side (included by benches/channel_code.sp and channel_sequence.sp after
* fixture.inc): tot_counter with the bench's reader in ngspice's d_cosim (Verilator; rtl/tot_counter_cosim.sv,
* built into build/cosim/tot_counter_cosim.so by `make cosim`), its 5 MHz clock from a d_osc, disc into the logic
* through an adc_bridge at VDD/2, and a reset at the start. The logic has no output: the reader prints each code
* it reads ($display, into ngspice's output), and the bench records clk, disc_d and rst_n (eprvcd).
*
* Every XSPICE delay is set here (they default to 1 ns): the bridge's and the oscillator's edges 10 ps, so that
* the logic sees disc within a fraction of a ns of its analog crossing; d_cosim's output delay 1 ns (it has no
* output to delay).
*
* The clock runs all the time: it is not stopped while the counter is idle, because here that would save no time
* step. Its edges reach only the logic, never an analog node, so XSPICE handles them as events between the
* analog steps, not as time points: the sequence deck at typ took 4446 time points with this clock and 4446 with
* the oscillator set to 1 Hz (no edge in the run), and 12.9 s against 11.8 s of CPU. A clock stopped through
* the oscillator's control was tried and dropped: d_osc takes its control only at analog time points, so it
* restarted up to one analog step late (0.4 us), and the restart lost an edge in d_cosim (codes one or two
* short of the edges). The design notes (section "Channel bench") have the runs.

* disc and the reset into the logic, at VDD/2; the reset ends between two clock edges (rising at 0.1 us + k 0.2 us).
vrst rst 0 pwl(0 0 0.55u 0 0.551u {vdd})
abrg [disc rst] [disc_d rst_n] chan_adc
.model chan_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* The clock: 5 MHz, half duty, from a constant control.
vclk clk_ctl 0 1
aclk clk_ctl clk chan_osc
.model chan_osc d_osc(cntl_array=[0 1] freq_array=[5e6 5e6] duty_cycle=0.5 init_phase=0 rise_delay=10p
+ fall_delay=10p)

* The counter and the reader: in = {clk, rst_n, disc}.
acnt [clk rst_n disc_d] null chan_cnt
.model chan_cnt d_cosim(simulation="$ROOT/build/cosim/tot_counter_cosim.so" delay=1n)
