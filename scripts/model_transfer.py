"""The ToT transfer curve on the channel model, threshold to 20 fC in 0.1 fC steps (a signoff command bench, bench
model_transfer; a record outside CI, `make model-transfer`).

At the corner of the run: the model fitted as the model bench fits it (scripts/model_records.py), its noiseless
threshold at code 16 with the fixture's threshold pin (bisection), then one noiseless transient a charge into in
(as the model bench: the charge at 1 us, 5 ns first step, 20 ns largest), from the first 0.1 fC step above the
threshold to 20 fC. For each charge: disc's rise, fall and ToT; tot_counter's code (rising 5 MHz edges with disc
high, 255 at most) at the model bench's fixed clock phase (edges at 0.1 us + k 0.2 us) and over 50 phases across
the period (its least, largest and mean).

Linearity, at the fixed phase:
  INL   the largest distance of the code from its least-squares line, as a share of the code's span, over 3-20 fC
        (as the model bench, here in 0.1 fC steps) and over threshold to 20 fC; in counts as well;
  DNL   from the code's transitions: the charge at which the code first reaches each count, located on the
        rise and the fall of disc interpolated between the 0.1 fC points (0.0005 fC grid), each count's width
        over the mean width, minus 1, for the counts between code(3 fC) and code(20 fC); missing counts noted.
The ToT's own INL over 3-20 fC (% of its span) and that of the phase-averaged code are printed beside them.
Writes transfer.json in the run folder; prints the figures.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402
import model_bench as mb  # noqa: E402
import model_records as mr  # noqa: E402

STEP_FC = 0.1
Q_MAX_FC = 20.0
PHASES = 50


def codes_at(rise, fall, t0):
    """tot_counter's code for disc high from rise to fall with clock edges at t0 + k T."""
    k_first = np.ceil((rise - t0) / mb.PERIOD_S)
    k_last = np.floor((fall - t0) / mb.PERIOD_S)
    return np.clip(k_last - k_first + 1, 0, 255)


def inl(q, y, lo, hi):
    use = (q >= lo - 1e-9) & (q <= hi + 1e-9)
    a, b = np.polyfit(q[use], y[use], 1)
    dev = y[use] - (a * q[use] + b)
    span = y[use][-1] - y[use][0]
    return float(np.max(np.abs(dev)) / span * 100), float(np.max(np.abs(dev))), a


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    r = mb.Runner(run_dir)
    lv, p, card = mr.fit_model(r)
    vthoff = mb.vthoff_of_fixture()
    q_th, _ = mr.threshold_fc(r, card, p, vthoff, lo=0.2, hi=4.0, tol=0.001)
    q0 = math.ceil(q_th / STEP_FC + 1e-6) * STEP_FC
    charges = np.round(np.arange(q0, Q_MAX_FC + 1e-9, STEP_FC), 4)

    runs = []
    for q in charges:
        runs.append(f"alterparam q = {q:g}f\nreset\ntran 5n {mb.tstop_of(q)} 0 20n\nwrdata tr_{q:g}f v(disc)\n"
                    f"destroy all")
    control = "op\n" + "\n".join(runs)
    r.run("transfer", mr.model_deck(card, p, control, vthoff), with_cells=False,
          outputs=[f"tr_{q:g}f" for q in charges])
    vdd = jm.supply()
    rise, fall = [], []
    for q in charges:
        path = os.path.join(run_dir, f"tr_{q:g}f")
        time, (disc,) = jm.read_wrdata(path)
        rs, fs = jm.crossings(time, disc, vdd / 2)
        if rs.size != 1 or fs.size != 1 or fs[0] < rs[0]:
            raise SystemExit(f"transfer: disc at {q:g} fC has {rs.size} rises and {fs.size} falls, not one pulse")
        rise.append(rs[0])
        fall.append(fs[0])
        os.remove(path)
    rise, fall = np.array(rise), np.array(fall)
    tot = fall - rise
    code_fix = codes_at(rise, fall, mb.CLOCK_T0_S)
    phases = mb.CLOCK_T0_S + mb.PERIOD_S * np.arange(PHASES) / PHASES
    code_ph = np.array([codes_at(rise, fall, t0) for t0 in phases])       # phases x charges
    code_min, code_max, code_mean = code_ph.min(0), code_ph.max(0), code_ph.mean(0)

    inl_pct, inl_counts, slope = inl(charges, code_fix, 3.0, Q_MAX_FC)
    inl_full_pct, inl_full_counts, _ = inl(charges, code_fix, charges[0], Q_MAX_FC)
    tot_inl_pct, _, tot_slope = inl(charges, tot, 3.0, Q_MAX_FC)
    mean_inl_pct, _, _ = inl(charges, code_mean, 3.0, Q_MAX_FC)

    # DNL: the code's transitions on a fine grid, disc's rise and fall interpolated between the 0.1 fC points
    qf = np.arange(charges[0], charges[-1] + 1e-9, 0.0005)
    cf = codes_at(np.interp(qf, charges, rise), np.interp(qf, charges, fall), mb.CLOCK_T0_S)
    c3, c20 = int(code_fix[np.argmin(np.abs(charges - 3.0))]), int(code_fix[-1])
    edges = {}
    for c in range(c3, c20 + 1):
        at = np.nonzero(cf >= c)[0]
        if at.size:
            edges[c] = qf[at[0]]
    jumps = np.diff(cf)
    missing = sorted({int(c) for k in np.nonzero(jumps > 1)[0] for c in range(int(cf[k]) + 1, int(cf[k + 1]))
                      if c3 <= c <= c20})
    back = int(np.count_nonzero(jumps < 0))
    ks = sorted(edges)
    widths = np.array([edges[ks[i + 1]] - edges[ks[i]] for i in range(len(ks) - 1)])
    lsb = (edges[ks[-1]] - edges[ks[0]]) / (len(ks) - 1)
    dnl = widths / lsb - 1

    out = dict(corner=corner, vthoff_v=vthoff, q_th_fc=q_th, charges_fc=charges, rise_s=rise, fall_s=fall, tot_s=tot,
               code_fixed=code_fix, code_min=code_min, code_max=code_max, code_mean=code_mean,
               clock_t0_s=mb.CLOCK_T0_S, period_s=mb.PERIOD_S, phases=PHASES, inl_pct=inl_pct,
               inl_counts=inl_counts, inl_full_pct=inl_full_pct, inl_full_counts=inl_full_counts,
               tot_inl_pct=tot_inl_pct, code_mean_inl_pct=mean_inl_pct, slope_counts_fc=slope,
               tot_slope_us_fc=tot_slope * 1e6, dnl_codes=ks[:-1], dnl=dnl, lsb_fc=lsb, missing_codes=missing,
               backward_steps=back, params=p, cpu_s=r.cpu)
    mr.write_json(r, "transfer.json", out)

    print(f"model transfer curve at {corner}: code 16, threshold pin {vthoff * 1e3:.0f} mV above vref")
    print(f"  noiseless threshold {q_th:.3f} fC; {charges.size} charges from {charges[0]:g} to {charges[-1]:g} fC "
          f"in {STEP_FC:g} fC steps")
    print("  charge fC: ToT us, code at the fixed phase [least-largest over the phase]")
    for i in range(0, charges.size, 10):
        print(f"    {charges[i]:5.1f}: {tot[i] * 1e6:7.3f} us, {int(code_fix[i]):3d} [{int(code_min[i])}-"
              f"{int(code_max[i])}]")
    print(f"  code slope {slope:.3f} counts/fC, ToT slope {tot_slope * 1e6:.4f} us/fC (3-20 fC least squares)")
    print(f"  INL 3-20 fC: {inl_pct:.3f} % of span ({inl_counts:.2f} counts); threshold-20 fC: {inl_full_pct:.3f} % "
          f"({inl_full_counts:.2f} counts); ToT's own {tot_inl_pct:.3f} %; phase-averaged code {mean_inl_pct:.3f} %")
    print(f"  DNL over counts {ks[0]}-{ks[-1]} (width {lsb * 1e3:.1f} aC a count): largest {np.max(dnl):+.3f}, "
          f"least {np.min(dnl):+.3f} LSB; missing counts: {missing if missing else 'none'}; "
          f"steps backwards: {back}")
    print(f"  code spread over the clock's phase: at most {int(np.max(code_max - code_min))} count(s)")
    for name, cpu in r.cpu.items():
        if cpu > 1:
            print(f"  ngspice CPU {name}: {cpu:.1f} s")
    figures = {
        "threshold_fc": q_th,
        "code_20fc": int(code_fix[-1]),
        "inl_pct": inl_pct,
        "inl_full_pct": inl_full_pct,
        "tot_inl_pct": tot_inl_pct,
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "missing_codes": len(missing),
        "phase_spread_counts": int(np.max(code_max - code_min)),
        "charges": int(charges.size),
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
