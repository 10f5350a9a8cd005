# Constraints of Javlo's logic (javlo_digital: tot_counter and javlo_ctrl), one channel of a 64-channel row.
# Read by ORFS at synthesis and again after the clock tree (flow/post_cts.tcl, with ::clock_tree_built set),
# when the port budgets move to the registers' mean clock arrival. Ports are found by all_inputs/all_outputs
# where they can be, so that a renamed clocked port needs no edit here.

# The budgets against the row count from the mean clock arrival at the channel's registers: the row's own
# registers sit on the same tree, at its mean (signoff help timing).
source /opt/signoff/sdc.tcl

# ---- the 5 MHz counter clock ----
set clk_period 200
create_clock -name clk -period $clk_period [get_ports clk]
# Setup: 1 ns for the row's clock skew between its end and this channel, and the bench clock's jitter.
# Hold: 0.2 ns for the skew between the row's registers and the channel's, on one balanced tree.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports: who drives them and what they drive in the row ----
# Asynchronous inputs: the comparator's bit and the reset (assert asynchronous, release synchronised inside).
set async_names {disc rst_n}
# The fast-OR contribution: combinational (disc & ~mask), timed as a path, not against the clock.
set unclocked_out_names {fastor}

set clocked_in {}
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {$name ne "clk" && $name ni $async_names} { lappend clocked_in $port }
}
set clocked_out {}
foreach port [all_outputs] {
  if {[get_full_name $port] ni $unclocked_out_names} { lappend clocked_out $port }
}

# Each input is driven by the row's repeater (a buf_4, the drive the row's long lines get); each output drives
# one such repeater's input and up to 100 um of wire to it, 25 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Clocked ports against the row (cfg_mask, cfg_we, ack in; rdata, busy, hit out). The row is 64 channels at the
# strip pitch, up to 15 mm long, with its configuration and readout logic at one end. A broadcast line (cfg_we,
# ack) from the row's register through 15 buffered millimetres is about 8 ns at the slow corner (0.5 ns/mm), and
# the read path back (a 64-to-1 selection, 6 levels, and the same wire) about 11 ns. Each side is given 40 ns, a
# fifth of the period, so the row keeps three to four times its estimate. Minimum: 0, the row's registers on the
# same tree at its mean arrival, with their clock-to-output time kept as margin.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 40.0 $clocked_in
set_input_delay  {*}$outside -min 0.0  $clocked_in
set_output_delay {*}$outside -max 40.0 $clocked_out
set_output_delay {*}$outside -min 0.0  $clocked_out

# ---- unclocked and asynchronous paths: bounds, with no hold check ----
# disc and rst_n are asynchronous to clk. They get an input delay of 0 only to make their paths timed; the bound
# that replaces the clock's check holds their wires into their synchronisers' first flops (and rst_n's into the
# reset pins) to 10 ns, so the first flop resolves in the rest of the 200 ns period. Hold means nothing for them.
set_input_delay 0.0 -clock clk [get_ports $async_names]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports $async_names]
set_false_path -hold -from [get_ports $async_names]
# fastor = disc & ~mask feeds the row's fast-OR (the trigger), with no clock: the channel's share of the
# trigger's latency is bounded to 5 ns from disc, and from the mask register (which changes only while the
# row is configured). No hold check: nothing samples fastor with clk.
if {[llength [get_ports -quiet $unclocked_out_names]]} {  ;# tot_counter run alone (FLOW_DESIGN=tot_counter) has no fastor
  set_max_delay 5.0 -ignore_clock_latency -to [get_ports $unclocked_out_names]
  set_max_delay 5.0 -from [get_ports disc] -to [get_ports $unclocked_out_names]
  set_false_path -hold -to [get_ports $unclocked_out_names]
}
