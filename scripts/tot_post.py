"""ToT bench, after the deck: ToT per charge from disc, then slope_us_fc, reversals and counts_20fc.

Reads tot_<charge> (e.g. tot_0.25f) in $SIGNOFF_DIR (written by benches/tot.sp), prints one line per charge and the three
figures of the specification's rows tot_slope, tot_monotonic and tot_20fc_in_code.
"""
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

CLOCK_PERIOD_US = 0.2  # 5 MHz counter clock
SLOPE_CHARGES_FC = (4.0, 12.0)


def main():
    run = os.environ["SIGNOFF_DIR"]
    files = glob.glob(os.path.join(run, "tot_*f"))
    if not files:
        raise SystemExit("no tot_<charge> file in the run folder: the deck wrote no waveform")
    level = jm.supply() / 2
    table = []
    for path in files:
        q = jm.charge_of(path)
        time, (disc, _sh_out) = jm.read_wrdata(path)
        t = jm.tot(time, disc, level)
        table.append((q, None if t is None else t * 1e6))
    table.sort()
    for q, t in table:
        shown = "no hit" if t is None else ("high at the end" if math.isinf(t) else f"{t:.3f} us")
        print(f"ToT at {q:g} fC: {shown}")

    fired = [k for k, (_, t) in enumerate(table) if t is not None]
    if not fired:
        raise SystemExit("no charge fired the discriminator")
    first = fired[0]
    # steps from the first charge that fires to 20 fC whose ToT fails to rise (a charge that no longer fires,
    # or stays high, counts as a failed step)
    reversals = 0
    for (q0, t0), (q1, t1) in zip(table[first:], table[first + 1:]):
        if t1 is None or t0 is None or math.isinf(t1) or t1 <= t0:
            reversals += 1
            print(f"ToT fails to rise from {q0:g} to {q1:g} fC")
    lo, hi = SLOPE_CHARGES_FC
    pts = [(q, t) for q, t in table if lo <= q <= hi and t is not None and not math.isinf(t)]
    want = [q for q, _ in table if lo <= q <= hi]
    if len(pts) != len(want):
        raise SystemExit(f"ToT missing between {lo:g} and {hi:g} fC: the slope cannot be measured")
    qs, ts = np.array(pts).T
    slope, intercept = np.polyfit(qs, ts, 1)
    t20 = dict(table).get(20.0)
    if t20 is None:
        raise SystemExit("20 fC did not fire the discriminator")
    counts = 255 if math.isinf(t20) else math.ceil(t20 / CLOCK_PERIOD_US)
    print(f"threshold_fired_fc = {table[first][0]:g}")
    print(f"intercept_us = {intercept:.4f}")
    print(f"slope_us_fc = {slope:.4f}")
    print(f"reversals = {reversals}")
    print(f"counts_20fc = {counts}")


if __name__ == "__main__":
    main()
