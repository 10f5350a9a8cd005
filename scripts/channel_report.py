"""`make`'s report of the channel at one corner: a table of the pulse, ToT and idle figures (from the outputs
of `signoff sim` that make saved in build/), and one PNG of sh_out and disc for 4 and 12 fC (from the tot
bench's run folder).
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

ROWS = [  # (bench, figure, the specification's limit, unit)
    ("pulse", "gain_mv_fc", "90 to 160", "mV/fC"),
    ("pulse", "peaking_us", "0.8 to 2.0", "us"),
    ("pulse", "dvsat_mv", "stated (DR-6)", "mV"),
    ("tot", "slope_us_fc", "0.5 to 2.0", "us/fC"),
    ("tot", "reversals", "0", "steps"),
    ("tot", "counts_20fc", "<= 254", "counts"),
    ("idle", "baseline_error_mv", "<= 10", "mV"),
    ("idle", "power_uw", "<= 200 (typ)", "uW"),
]


def figures(path, bench, corner):
    """name -> value from a `signoff sim` output line such as 'pulse typ: gain_mv_fc=104.2 peaking_us=1.21'."""
    found = {}
    pattern = re.compile(rf"^{bench} {corner}: (.*)$")
    for line in open(path):
        m = pattern.match(line.strip())
        if m:
            for name, value in re.findall(r"([A-Za-z_][\w]*)=([-+0-9.eE]+)", m.group(1)):
                found[name] = float(value)
    return found


def plot_tot(run, corner, out, plt):
    """ToT against charge from the tot bench's waveforms (the same measure as scripts/tot_post.py)."""
    import glob
    rows = []
    for path in glob.glob(os.path.join(run, "tot_*f")):
        t, (disc, _sh) = jm.read_wrdata(path)
        high = float(np.max(disc))
        rows.append((jm.charge_of(path), jm.tot(t, disc, 0.5 * high) if high > 0.5 else None))
    rows.sort()
    q = np.array([r[0] for r in rows if r[1] is not None])
    tot = np.array([r[1] for r in rows if r[1] is not None]) * 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(q, tot, "o-", color="tab:blue")
    ax.axhline(254 * 0.2, color="grey", ls="--", lw=0.8)
    ax.text(0.5, 254 * 0.2 - 3, "code top: 254 counts of 5 MHz", color="grey", fontsize=8)
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("time over threshold (us)")
    ax.set_title(f"Javlo channel, {corner}: ToT against charge")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot: {out}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--out", required=True)
    ap.add_argument("--tot-out", help="also plot ToT against charge (the tot bench's sweep) to this PNG")
    args = ap.parse_args()
    values = {}
    for bench in ("pulse", "tot", "idle"):
        path = os.path.join("build", f"{bench}_{args.corner}.txt")
        values[bench] = figures(path, bench, args.corner)
    print(f"\nJavlo channel at {args.corner} (signoff sim of benches pulse, tot and idle)\n")
    print(f"{'figure':<28}{'value':>12}  {'limit':<16}unit")
    missing = 0
    for bench, name, limit, unit in ROWS:
        v = values[bench].get(name)
        if v is None:
            missing += 1
        shown = "missing" if v is None else f"{v:.4g}"
        print(f"{bench + '.' + name:<28}{shown:>12}  {limit:<16}{unit}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = os.path.join("build", "signoff", "javlo.sim.tot", "spec", "tot", args.corner)
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for q, colour in (("4f", "tab:blue"), ("12f", "tab:red")):
        path = os.path.join(run, f"tot_{q}")
        t, (disc, sh_out) = jm.read_wrdata(path)
        a1.plot(t * 1e6, sh_out, color=colour, label=f"{q[:-1]} fC")
        a2.plot(t * 1e6, disc, color=colour, label=f"{q[:-1]} fC")
    a1.set_ylabel("sh_out (V)")
    a2.set_ylabel("disc (V)")
    a2.set_xlabel("time (us), charge at 1 us")
    a1.legend(loc="upper right")
    a1.set_title(f"Javlo channel, {args.corner}: shaper output and discriminator")
    a1.grid(alpha=0.3)
    a2.grid(alpha=0.3)
    a2.set_xlim(0, 40)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"\nplot: {args.out}")
    if args.tot_out:
        plot_tot(run, args.corner, args.tot_out, plt)
    if missing:
        raise SystemExit(f"{missing} figures missing from the runs")


if __name__ == "__main__":
    main()
