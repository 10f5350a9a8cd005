Javlo: review table
===================

One table for every review of Javlo: the plan's design review (DR-1 to DR-11, "Design review of the plan"),
its second reading (cases 1 and 2 of the plan's second review; S1 to S5 of the second reading of the repairs),
the review of the channel on schematics (R1 to R10, "Review of the channel on schematics") and the third review
(R11 to R15, "Third review: the specification built, and the plan beyond it"; P1 to P5 come with the modes). Each line gives
the failing case, its severity, the fix or the reason for none, and the run or row that covers it.

Runs are ``signoff run signoff/javlo.toml`` (CI, every row at every corner it names), ``signoff run
signoff/CELL.toml`` (a drawn cell's own sign-off, in CI), ``signoff sim signoff/javlo.toml BENCH --corner C`` for
one bench, and the make targets named. Rows are the specification's unless marked (own). Figures without a
named run are from the final clean-clone CI run that the README names.

Severity: *serious* (a row of the specification fails, or its figure cannot be trusted), *risk* (a row could fail
in use or at a corner not run), *process* (how the design is built or checked).

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 33 28

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - run or row that covers it
   * - DR-1
     - the blr is the shaper's differentiator; with its recovery set by the shaper's headroom, ToT follows the
       supply (slow_cold, tot_slope)
     - serious
     - the blr's recovery current is limited by its tail (bias), reached at V_on below the saturated swing
     - bench blr, rows blr_von (own, <= 160 mV) and blr_flat (own, <= 1.1), every corner; tot at five corners;
       planted faults tests/faults/blr_tail_shorted.patch (a strap across the tail stack) fails blr_von, and
       tests/faults/blr_no_recovery_limit.patch (the clamp option's pair and tail without the clamp) fails
       model_inl at every corner (8.9 % at typ, 3.3-10.3 % at the others; design notes, channel model)
   * - DR-2
     - the trim could only raise the threshold (dispersion at typ)
     - serious
     - offset-binary trimdac with a fixed 16-unit sink from the same mirror
     - bench trimdac, rows trimdac_code16, trimdac_code0, trimdac_code31 (own), every corner; threshold prints the
       codes pinned at 0 or 31 (trim_pinned, stated)
   * - DR-3
     - the input's gate current can exceed the ~100 pA reset (fast_hot, every pulse row)
     - serious
     - a slow leakage-compensation path sinks >= 2x the fast_hot gate current; the reset stays ~100 pA
     - idle prints ig_in_na at every corner (4.5 nA at fast_hot); the sink's range at fast_hot is 10.3 nA
       (2.3x, a DC sweep of the sink devices; design notes, csa); row csa_level (own)
   * - DR-4
     - csa_out's DC level unset; clipping near 20 fC (slow_cold, top of the tot sweep)
     - serious
     - the DC feedback holds csa_out at vrefc, >= 0.3 V above the load's compliance
     - tot to 20 fC at every corner (tot_monotonic); saturation states the 100 fC case
   * - DR-5
     - a failed .op becomes a silent transient; start-up never exercised
     - serious
     - .nodeset from the level budget; benches print their levels; a start-up bench from zero
     - row csa_level (own); bench startup: rows startup_fast_ramp (own) and bias_startup (locked), every corner;
       planted fault tests/faults/bias_no_startup.patch fails startup_fast_ramp
   * - DR-6
     - the NMOS follower's V_GS at slow_cold eats the shaper's swing
     - serious
     - vref ~0.13 V, uncascoded top load
     - pulse prints dvsat_mv at every corner (>= 504 mV against the 270 mV budget)
   * - DR-7
     - the benches did not fit CI's time
     - process
     - every bench from a checked .op, tot one charge a run, trim by search, minutes set per bench
     - the CI wall and CPU time in the README (see R10)
   * - DR-8
     - hysteresis of 20-30 mV is about 1 sigma of sh_out's noise
     - risk
     - hysteresis >= 2 sigma of sh_out's noise at the worst corner
     - the comparator's own sign-off (signoff/comparator.toml, hysteresis >= 40 mV at typ, slow_cold, fast_hot, on
       its extraction, with ideal 1 uA bias references: 64-75 mV; 59.8-81.6 mV with the bias cell, the model
       bench's fit); noise prints vnoise_mv at every corner. The seeded-noise transient near
       threshold is not built: it comes with the model (the datasheet's issue)
   * - DR-9
     - the model is compared with transistors only at 8 fC
     - risk
     - not built in this issue: the Verilog-A model comes next; model_inl and model_agreement stand on
       signoff/pending
     - signoff/pending
   * - DR-10
     - no reset; a disc stuck high pins the count
     - serious
     - tot_counter: active-low reset, synchroniser reset high, overflow at 255 with valid
     - the counter's Verilator bench (make test); channel_sequence (100 fC gives 255 with ovf)
   * - DR-11
     - bias filtering against gate leakage
     - risk
     - gates filtered with resistors sized against the loads' gate current
     - noise at every corner (total at sh_out); the bias's share alone is not a bench
   * - case 1
     - a second hit before the reader's acknowledge overwrote or truncated a code
     - serious
     - tot_counter holds code, ovf and valid until ack; starts only on a rise seen while free; flags missed
     - the counter's Verilator bench, cases pileup_a and pileup_b (make test)
   * - case 2
     - a fast supply ramp can start a bias whose start-up circuit fails
     - serious
     - both ramps (10 us and 10 ms) at every corner
     - bench startup, rows startup_fast_ramp (own) and bias_startup (locked); the planted start-up fault fails
       startup_fast_ramp at typ, slow_cold, slow_hot and fast_cold
   * - S1
     - gain against damping: raising every corner's damping by one factor takes slow_hot under 90 mV/fC
     - serious
     - see R3: damping raised with S V_on / t_p kept near equal over the corners
     - rows gain and blr_stability
   * - S2
     - the csa's DC loop is short of margin in small signal
     - serious
     - see R4
     - row csa_stability
   * - S3
     - channel_sequence counted a correct overflow as an error
     - process
     - the locked row's text asks a width over 254 periods to give 255 with ovf
     - row channel_sequence
   * - S4
     - the sequence's clock alone would break CI's budget
     - process
     - measured, not needed: the d_osc clock's edges reach only the logic and cost no analog time point (the typ
       sequence took 4446 points with the 5 MHz clock and 4446 with no edge); a clock stopped while idle lost
       counts (d_osc reads its control only at analog points), so it runs all the time
     - bench channel (its time points are printed); design notes, channel bench
   * - S5
     - the issue was larger than three hours
     - process
     - the power-up run cut to slow_cold, the corner mismatch runs moved to the datasheet's issue
     - -
   * - R1
     - the leaves were grids of symbols written by a Python table; no topology could be read
     - process
     - the six leaves drawn by hand in xschem; the generator and ``make schematics`` removed; each new leaf
       netlisted to the same 229 devices and connections as before (sorted device-by-device comparison and
       netgen, "circuits match uniquely"), before any size changed
     - ``make netlists``; the commit of the drawn leaves states the comparison
   * - R2
     - the threshold pin followed each channel's own vref through an ideal source
     - serious
     - a plain source through 1 kOhm, set once a corner from the vref of the channel without mismatch (each
       deck's first .op; the threshold bench's .op of the nominal channel)
     - rows dispersion, dispersion_untrimmed and trim_pinned (threshold, 64 samples at typ)
   * - R3
     - the blr loop rang (31-38 deg of margin; 1 fC undershot by 28-34 % of its peak; 4 fC by 77-113 mV)
     - serious
     - Cf2 two units of a 2.25 um cmim (Cc 66 of the same unit), Cx 316 fF, the blr's pair longer and its tail a
       stack of the vbp reference's own width (S spread over process cut), its 40:1 mirror units halved:
       margin 48-54 deg with 93.7-115 mV/fC; 1 fC undershoots by 14-18 %, 4 fC by 42-78 mV
     - rows blr_stability and gain, every corner (bench stability); design notes, shaper and blr
   * - R4
     - the csa's DC loop wound up after a saturating hit and had 29-69 deg of margin
     - serious
     - the integrator a degenerated cross-coupled pair (7:5, now 8:4) whose tail follows the reset pair's current and
       vanishes below vrefc (anti-windup); a cascoded pull mirror; the V-I degenerated 1.9 MOhm; a clamp that
       conducts only near ground at power-up. The clean-clone CI run then found a latched state (csa_out railed
       high, the integrator blind, the sink at its maximum: 4 of 64 threshold samples); MCH from csa_out to vint
       removes it (design notes, csa). The datasheet's slow_cold mismatch run (16 samples) then found a dead
       channel (csa_out 225 mV above vrefc, its only operating point): the 7:5 pair's 1.37:1 push:pull at full
       input was undone by the mirrors' mismatch in the cold; the pair is 8:4 with its tail at MA1/10 (the same
       gain, push:pull 2:1): all 16 slow_cold and 64 typ samples work
     - row csa_stability, every corner (bench stability); saturation states settle_us_100fc and
       overshoot_mv_100fc at every corner; row channel_sequence at typ
   * - R5
     - the channel never made its code in one run
     - serious
     - the channel bench: the whole channel with tot_counter in the same ngspice run (d_cosim, Verilator); disc
       through an adc_bridge at VDD/2; every delay set; a reader in the wrapper acknowledges each code
     - rows channel_code (every corner) and channel_sequence (typ)
   * - R6
     - no wire loads on the schematics
     - risk
     - estimated plain capacitors on each leaf's high-impedance nets (0.15 fF/um of the floorplan's routes); a
       drawn leaf loses them with its schematic (its LVS reference drops them)
     - every transistor row on the schematic leaves (csa, bias) and the extracted ones
   * - R7
     - the planted faults of the model, the layout and the logic were not listed
     - process
     - listed under keys with no colon; the layout's fault is built (a dummy's gate on inp in the comparator's
       script, caught by lvs)
     - signoff/pending; signoff/comparator.toml's [[fault]]
   * - R8
     - two document folders and two review tables
     - process
     - doc/ alone: design notes, plots, and this one table
     - -
   * - R9
     - the channel's own power-up was never run
     - serious
     - run from zero with a 10 ms ramp at slow_cold; the old csa never settled (a rail-to-rail relaxation
       oscillation): mended in R4's repair (the power-up clamp)
     - ``make powerup`` (outside CI); the time is stated in the datasheet (section 5)
   * - R10
     - CI's time was not what the README said, and the threshold search took most of it
     - process
     - the search guesses the code from the untrimmed threshold, confirms it and brackets the trimmed threshold
       tightly, with trials that change the pulse and trim bits by ``alter`` (13-21 transients of 2.7 us, about
       23 CPU-s a sample at typ, from 20-24 transients of 4.5 us)
     - the README states the final clean clone's wall time, CPU time and cores
   * - R11
     - the sign-off did not reproduce: on a second machine tot ran 827-899 s a corner against its 15 minutes
       (SIGNOFF FAIL at fast_hot) and CI took 176.6 CPU-min
     - serious
     - tot ends each transient once disc has fallen and sh_out is back within 20 mV (a sub-threshold charge runs
       4 us past its pulse, a firing one to its extrapolated ToT x 1.2 + 4 us), at the old steps: every ToT as
       before at five corners (design notes, "tot's cost (R11)"); the other heavy benches measured against a
       third of their ``minutes``; no ``minutes`` raised. Not met on the whole extraction: run F (clean-clone CI
       of 12ab69a) took 137.1 CPU-min, and tot, stability and channel ran over a third of their ``minutes``
       (the extraction costs 1.4-2x a point; signoff/pending, ci_budget and bench_third)
     - rows tot_slope, tot_monotonic, tot_20fc_in_code; the README's run table (wall, CPU, costliest benches)
   * - R12
     - thin margins where drawing the csa moves the figure: gain 92.2 mV/fC at slow_hot, tot_slope 1.92 us/fC
       at slow_cold, blr phase margin 47.9 deg
     - risk
     - on the drawn shaper: Cf2 two 2.15 um units, Mld 5u/2u, Cx 13.5 um: gain 101.0-124.5 mV/fC (crossings
       102.1-119.2) and blr margin 49.98-57.15 deg; the slope stays at 1.90-1.92 us/fC at slow_cold after three
       recorded attempts (design notes, "shaper and blr", R12): with V_on fixed, gain and slope together need a
       14 % higher crossover, which the blr margin and the fast corners' peaking (row >= 0.8 us) do not leave;
       the fast corners' peaking is now the thin figure (0.811 us)
     - rows gain, peaking, tot_slope and own row blr_stability, on the whole extraction (the README's table)
   * - R13
     - the trim range's own rows used an ideal 1 uA reference; with the bias cell the range is ~10 % smaller
     - risk
     - the trimdac bench takes vbp from the channel's bias cell: slow_cold then gave -33.1/+31.7 mV. The
       trimdac was repaired, not the row: R_t 184.8 um (three 61.6 um bars), sink and diode units as two
       0.3u/8u in series (nd at out's level): -46.7/+44.8 mV at slow_cold, code 16 within 0.54 mV at five
       corners; LSB 2.95-5.51 mV (threshold sigma after trim 63.9 e at typ, 16 samples); the trimdac's own
       configuration got its own block bench with the 1 uA stand-in (design notes, "trimdac and comparator")
     - own rows trimdac_code0, trimdac_code31, trimdac_code16 (benches/trimdac.sp with the bias cell)
   * - R14
     - the README no longer opened with its table of results
     - process
     - the README opens with every locked row's worst figure, limit, worst margin, corner, source and run
       (``python3 scripts/results_table.py . --summary RUN`` after the run); the datasheet keeps the full table
     - the README's first table
   * - R15
     - a recipe change (the model records' three recipes merged) committed after ``make -n`` only
     - process
     - ``make model-records`` run at 64bd083: it failed on a new machine without scipy and matplotlib (the
       records' targets did not depend on ``make setup``); fixed, then exit 0 in 24.0 CPU-min with the records'
       figures (design notes, "Model records", R15)
     - ``make model-records`` (outside CI)
   * - 20 fC, mismatch
     - 4 of 28 mismatched channels overflowed at slow_cold: I_rec through single weak-inversion units
     - risk
     - recovery path in two multi-unit steps (40:16, 16:1): 32 samples 160-232 counts
     - own row tot_20fc_mismatch
   * - datasheet conditions
     - trim step and hysteresis quoted with ideal bias references; power-up started at nodeset levels
     - risk
     - figures with the channel's bias; power-up from zero, drawn channel: 26.9 ms
     - datasheet sections 5, 7, 8, 10; ``make powerup``

Notes on the cases
------------------

Case 1: a second hit before the reader's acknowledge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
