Javlo: cases of the second plan review
======================================

The second review of the plan found the cases below by reading the plan and the specification. Each was
checked with the shortest run that shows it; this page records, in the project's own words, the cases that held
for the plan and what now answers them. The plan's first review (DR-1 to DR-11) is answered in the project's
review table (docs/review.md).

Case 1: a second hit before the reader's acknowledge
----------------------------------------------------

**Held for the plan.** A counter that latches its code at every fall of disc lets a later hit B overwrite hit
A's code before the reader takes it; a counter blocked until the acknowledge, but that counts "while disc is
high", converts the rest of a hit B still high at the acknowledge and reports it as a whole, truncated code.
Only the overflow required disc to go low first.

**Fix (rtl/tot_counter.sv).** The code, ovf and valid hold from valid until ack. A conversion starts only on a
rise of the synchronised disc seen while the counter is free and armed; a disc already high when the counter
becomes free (after reset, after an overflow, or at an acknowledge that comes during a later hit) is waited out.
A hit that begins while a code waits sets ``missed``, read with the held code and cleared by ack.

**Run.** The counter's Verilator bench (``make test``, rtl/tb/tot_counter_tb.sv) has both sequences:
``pileup_a`` (A of 150 counts, then B of 25 counts before the ack: A's code holds, missed is set, B gives no
code) and ``pileup_b`` (B begins before the ack and is still high at it: no truncated code of B; the next hit
C converts exactly). Both pass.

Case 2: a fast supply ramp can start a bias whose start-up circuit fails
-------------------------------------------------------------------------

**Held at slow_cold; the bench now ramps both ways.** The start-up bench (benches/startup.sp) ramps VDD from zero
with every node discharged, once in 10 us and once in 10 ms, at every corner, and holds both to the same limit:
the bias cell's supply current 100 us after the ramp ends, rows startup_fast_ramp and startup_slow_ramp
(>= 2.5 uA; the least nominal current over the corners is 4.07 uA at slow_cold).

With the start-up taken out (the planted fault tests/faults/bias_no_startup.patch applied to a copy, bench
startup, signoff sim at each corner), the case held at slow_cold: the 10 ms ramp left the core dead
(0.0004 uA), and so did the 10 us ramp, whose capacitive kick did not start it either. At typ, slow_hot and
fast_cold it went the other way round: the 10 us ramp left the core dead (0.006-0.007 uA) while the 10 ms ramp
started it through device leakage (5.4-6.1 uA). At fast_hot leakage started it on both ramps (7.9 uA). So
neither ramp alone catches a missing start-up at every corner: both stay in the bench, at every corner, and the
planted fault is a [[fault]] of the sign-off configuration that must fail startup_fast_ramp.
