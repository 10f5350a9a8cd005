# Javlo review table

One line for each finding of the plan's design review (the "Design review of the plan", DR-1 to DR-11), naming
the test or run of this project that answers it and its status: answered (the run exists and is in CI),
open (the run exists and its figure is not met yet, or the run is not built yet), or not in this issue's scope
(with the reason). Runs are `signoff run signoff/javlo.toml` (CI) and `signoff sim signoff/javlo.toml BENCH
--corner CORNER` for one bench; figures are in the README's table and in signoff/pending.

| DR | finding | answered by | status |
|---|---|---|---|
| DR-1 | the blr is the differentiator; its recovery must be bias-limited below the saturated swing | bench blr (rows blr_von <= 160 mV, blr_flat <= 1.1, every corner); pulse prints dvsat_mv; tot at five corners; planted fault tests/faults/blr_no_recovery_limit.patch must fail blr_flat | answered |
| DR-2 | the trim could only raise the threshold | offset-binary trimdac; bench trimdac (rows trimdac_code16, trimdac_code0, trimdac_code31, every corner); threshold prints at_end and pinned for each of 64 samples (row trim_pinned, stated) | answered |
| DR-3 | the input's gate current can exceed the 100 pA feedback | idle prints ig_in_na (from the .op) and csa_out_vrefc_mv at every corner; the csa's leakage-compensation path | answered: ig_in_na at every corner (1.4 nA typ, 4.5 nA fast_hot); the compensation's capacity (>= 2x at fast_hot) was shown by a block run of the csa (8 nA injected beside the gate current at fast_hot, csa_out - vrefc +9.2 mV), not by a bench |
| DR-4 | csa_out's DC level; clipping near 20 fC | csa DC feedback holds csa_out at vrefc; tot to 20 fC at every corner (row tot_monotonic); saturation states the 100 fC case (hits_100fc, back_us_100fc) | answered |
| DR-5 | a failed .op becomes a silent transient; start-up never exercised | every deck includes benches/nodeset.inc and prints its levels; own row csa_level (csa_out - vrefc within 20 mV, every corner) fails a railed or fallback operating point; bench startup (rows startup_fast_ramp, startup_slow_ramp: 10 us and 10 ms ramps from zero, every corner) and its planted fault tests/faults/bias_no_startup.patch. The logs of the clean-clone CI run (every bench at every corner, 64 threshold samples) hold no 'Transient op'; the slow corners' .op completes through dynamic gmin stepping | answered |
| DR-6 | the follower's V_GS at slow_cold eats the shaper swing | vref ~0.13 V, uncascoded top load; pulse prints dvsat_mv and sat_level_v at every corner | answered (dvsat_mv >= 505 mV at every corner against the 270 mV budget) |
| DR-7 | the benches did not fit CI's time | every bench from a checked .op, tot one charge a run, trim by 5-step successive approximation then bisection, minutes set per bench; CI's wall time stands in the README | answered: 395 s on 8 cores for the whole of .ci/run on a clean clone (README), against the 45 min budget |
| DR-8 | hysteresis of 20-30 mV is about 1 sigma of sh_out's noise | comparator hysteresis 63-79 mV (the comparator's block runs at all corners); noise prints vnoise_mv at every corner: 18-26 mV rms at sh_out with the present shaper, so 2 sigma is at most 52 mV, under the hysteresis. The seeded-noise transient near threshold for the datasheet is not built yet | open: the seeded-noise transient is not in this issue |
| DR-9 | the model is compared with transistors only at 8 fC | not in this issue's scope: the Verilog-A model comes later (rows model_inl and model_agreement are on signoff/pending) | not in scope |
| DR-10 | no reset; a disc stuck high pins the count | tot_counter: active-low reset, synchroniser reset high, overflow at 255 with valid; its Verilator bench (make test) runs from random initial values with cases reset, overflow (stuck high for 2000 cycles), reset_mid, and the pile-up cases of the second plan review | answered |
| DR-11 | bias filtering against gate leakage | csa load and cascode gates filtered (rppd and cmim) with resistors sized against the loads' gate current; noise bench at every corner | open in part: the filters are in the csa and the bias; the noise bench prints the total at sh_out, not the bias's share (the csa's block runs did) |
