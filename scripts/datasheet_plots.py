"""The datasheet's curves (doc/datasheet.md), drawn from the run folders that signoff leaves.

    python3 scripts/datasheet_plots.py --ci RUN/spec [--dispersion DIR] [--enc DIR] [--model DIR] --out doc

--ci is the spec/ folder of a whole sign-off run (build/signoff/javlo/spec after `signoff run` or `make test`):
the tot bench's waveforms (tot/<corner>/tot_<q>f), the saturation bench's 100 fC run (saturation/<corner>/sat_100.data)
and the threshold bench's 64 samples at typ (threshold/typ_sample_<n>/command.log). --dispersion is the folder of
`make dispersion-corners` (16 samples at slow_cold and fast_hot), --enc the enc_sweep bench's folder of `make noise-sweeps`
(build/datasheet/enc_sweep/spec/enc_sweep), --model the
model bench's run folder (spec/model/<corner>/) for the model's ToT codes. Each plot is drawn only from what the
folders hold; a missing input stops the script (no plot is drawn from a guess).
"""
import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
VDD = {"typ": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_cold": 1.32, "fast_hot": 1.32}
COLOURS = {"typ": "k", "slow_cold": "tab:blue", "slow_hot": "tab:purple", "fast_cold": "tab:green",
           "fast_hot": "tab:red"}
PERIOD_US = 0.2  # 5 MHz counter clock
ELECTRONS_PER_FC = 6241.5
OFF_SCALE_E = (5000.0, 14000.0)  # the dispersion histograms' common scale


def need(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing input: {path}")
    return path


def tot_waves(ci, corner):
    """{charge fC: (time s, disc, sh_out)} from the tot bench's run folder."""
    out = {}
    for path in glob.glob(os.path.join(need(os.path.join(ci, "tot", corner)), "tot_*f")):
        t, (disc, sh) = jm.read_wrdata(path)
        out[jm.charge_of(path)] = (t, disc, sh)
    if not out:
        raise SystemExit(f"no tot waveforms at {corner}")
    return out


def pulse_shapes(ci, out, plt):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.0))
    for ax, q in zip(axes, (1.0, 4.0, 20.0)):
        for corner in ("typ", "slow_cold", "fast_hot"):
            t, _disc, sh = tot_waves(ci, corner)[q]
            base = np.interp(0.9e-6, t, sh)
            end = 12e-6 if q < 10 else 60e-6
            keep = t <= end
            ax.plot((t[keep] - 1e-6) * 1e6, 1000 * (sh[keep] - base), color=COLOURS[corner], label=corner, lw=1)
        ax.set_title(f"{q:g} fC", fontsize=9)
        ax.set_xlabel("time after injection (us)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("sh_out - baseline (mV)", fontsize=8)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_pulse_shapes.png"), dpi=100)
    plt.close(fig)


def codes_from_tot(tot_us):
    """tot_counter's code for a disc pulse of tot_us, averaged over the clock's phase: width / period."""
    return tot_us / PERIOD_US


def inl_pct(q, code, lo=3.0, hi=20.0):
    """Largest distance of the codes from their least-squares line over lo..hi fC, in % of the code span there."""
    sel = (q >= lo - 1e-9) & (q <= hi + 1e-9)
    slope, icpt = np.polyfit(q[sel], code[sel], 1)
    span = code[sel].max() - code[sel].min()
    return q[sel], 100 * (code[sel] - (slope * q[sel] + icpt)) / span


def tot_curve(ci, model, out, plt):
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(9, 3.2))
    for corner in CORNERS:
        waves = tot_waves(ci, corner)
        qs, tots = [], []
        for q in sorted(waves):
            t, disc, _sh = waves[q]
            w = jm.tot(t, disc, VDD[corner] / 2)
            if w is not None and np.isfinite(w):
                qs.append(q)
                tots.append(w * 1e6)
        qs, tots = np.array(qs), np.array(tots)
        ax.plot(qs, tots, "o-", ms=2.5, lw=1, color=COLOURS[corner], label=corner)
        qq, dev = inl_pct(qs, codes_from_tot(tots))
        ax2.plot(qq, dev, "o-", ms=2.5, lw=1, color=COLOURS[corner], label=f"{corner} transistors")
    if model:
        for corner in CORNERS:
            path = os.path.join(model, corner, "model_codes.txt")
            if os.path.exists(path):
                data = np.loadtxt(path, ndmin=2)
                qq, dev = inl_pct(data[:, 0], data[:, 1])
                ax2.plot(qq, dev, "--", lw=1, color=COLOURS[corner], label=f"{corner} model")
    ax.set_xlabel("charge (fC)", fontsize=8)
    ax.set_ylabel("time over threshold (us)", fontsize=8)
    ax.set_title("ToT against charge (extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    ax2.set_xlabel("charge (fC)", fontsize=8)
    ax2.set_ylabel("INL (% of the 3-20 fC code span)", fontsize=8)
    ax2.set_title("code INL, 3-20 fC, least-squares line", fontsize=9)
    ax2.axhspan(-3, 3, color="0.9", zorder=0)
    ax2.legend(fontsize=6, ncol=2)
    for a in (ax, ax2):
        a.grid(alpha=0.3)
        a.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_tot.png"), dpi=100)
    plt.close(fig)


def recovery(ci, out, plt):
    fig, axes = plt.subplots(3, 1, figsize=(7, 4.8), sharex=True)
    for corner in ("typ", "slow_cold", "fast_hot"):
        t, (disc, sh, csa, vrefc) = jm.read_wrdata(need(os.path.join(ci, "saturation", corner, "sat_100.data")))
        tm = (t - 1e-6) * 1e3
        axes[0].plot(tm, disc, color=COLOURS[corner], lw=1, label=corner)
        axes[1].plot(tm, sh, color=COLOURS[corner], lw=1)
        axes[2].plot(tm, 1000 * (csa - vrefc), color=COLOURS[corner], lw=1)
    axes[0].set_ylabel("disc (V)", fontsize=8)
    axes[1].set_ylabel("sh_out (V)", fontsize=8)
    axes[2].set_ylabel("csa_out - vrefc (mV)", fontsize=8)
    axes[2].set_xlabel("time after a 100 fC injection (ms)", fontsize=8)
    axes[0].legend(fontsize=7)
    for a in axes:
        a.grid(alpha=0.3)
        a.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_recovery.png"), dpi=100)
    plt.close(fig)


def samples(folder, corner):
    """[(threshold_e, untrimmed_e, code)] from the threshold bench's sample folders at a corner."""
    rows = []
    for log in sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*", "command.log"))):
        text = open(log).read()
        vals = {}
        for name in ("threshold_e", "untrimmed_e", "code"):
            m = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
            if not m:
                raise SystemExit(f"{log}: no {name}")
            vals[name] = float(m.group(1))
        rows.append((vals["threshold_e"], vals["untrimmed_e"], int(vals["code"])))
    if not rows:
        raise SystemExit(f"no threshold samples at {corner} in {folder}")
    return np.array(rows)


def dispersion(ci, disp, out, plt):
    sets = [("typ", samples(os.path.join(ci, "threshold"), "typ"))]
    if disp:
        for corner in ("slow_cold", "fast_hot"):
            sets.append((corner, samples(disp, corner)))
    fig, axes = plt.subplots(1, len(sets), figsize=(3.2 * len(sets), 2.9), squeeze=False)
    for ax, (corner, rows) in zip(axes[0], sets):
        trimmed, untrimmed = rows[:, 0], rows[:, 1]
        # one scale for every corner; a sample beyond it is counted in the title, never dropped from sigma
        bins = np.linspace(OFF_SCALE_E[0], OFF_SCALE_E[1], 37)
        off = int(np.sum((untrimmed < bins[0]) | (untrimmed > bins[-1]) | (trimmed < bins[0]) | (trimmed > bins[-1])))
        ax.hist(np.clip(untrimmed, bins[0], bins[-1]), bins=bins, color="0.6",
                label=f"untrimmed, sigma {np.std(untrimmed, ddof=1):.0f} e")
        ax.hist(np.clip(trimmed, bins[0], bins[-1]), bins=bins, color="tab:blue", alpha=0.8,
                label=f"trimmed, sigma {np.std(trimmed, ddof=1):.0f} e")
        title = f"{corner}, {len(rows)} samples"
        if off:
            title += f" ({off} beyond the scale, at its end)"
        ax.set_title(title, fontsize=8)
        ax.set_xlabel("threshold (electrons)", fontsize=8)
        ax.legend(fontsize=6)
        ax.tick_params(labelsize=7)
    axes[0][0].set_ylabel("samples", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_dispersion.png"), dpi=100)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(4.5, 2.6))
    width = 0.8 / len(sets)
    for k, (corner, rows) in enumerate(sets):
        counts = np.bincount(rows[:, 2].astype(int), minlength=32)
        ax.bar(np.arange(32) + (k - (len(sets) - 1) / 2) * width, counts, width=width, color=COLOURS[corner],
               label=f"{corner} ({len(rows)})")
    ax.set_xlabel("trim code", fontsize=8)
    ax.set_ylabel("samples", fontsize=8)
    ax.set_xticks(range(0, 32, 4))
    ax.legend(fontsize=7)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_trim_codes.png"), dpi=100)
    plt.close(fig)


def enc_sweep(folder):
    """({C pF: ENC}, {L um: ENC}) from scripts/enc_sweep.py's output in one corner's run folder."""
    log = open(need(os.path.join(folder, "command.log"))).read()
    cdet = {float(c): float(v) for c, v in re.findall(r"^enc_cdet_([0-9.]+)pf_e = ([0-9.]+)$", log, re.M)}
    lens = {float(l.replace("p", ".")): float(v) for l, v in re.findall(r"^enc_l_([0-9p]+)um_e = ([0-9.]+)$", log, re.M)}
    if len(cdet) < 3 or len(lens) < 3:
        raise SystemExit(f"{folder}: the ENC sweeps are incomplete")
    return cdet, lens


def enc(folder, out, plt):
    """folder: the enc_sweep bench's spec folder, one subfolder a corner (typ at least)."""
    fig, (ax, ax2, ax3) = plt.subplots(1, 3, figsize=(10, 3.0))
    for corner in ("typ", "slow_cold", "fast_hot"):
        if corner != "typ" and not os.path.isdir(os.path.join(folder, corner)):
            continue
        cdet, lens = enc_sweep(os.path.join(folder, corner))
        c, e = np.array(sorted(cdet.items())).T
        b, a = np.polyfit(c, e, 1)
        ax.plot(c, e, "o", color=COLOURS[corner], ms=3.5)
        cc = np.linspace(0, c.max(), 50)
        ax.plot(cc, a + b * cc, "-", color=COLOURS[corner], lw=1, label=f"{corner}: {a:.0f} e + {b:.1f} e/pF")
        l, el = np.array(sorted(lens.items())).T
        ax2.plot(l, el, "o-", color=COLOURS[corner], ms=3.5, lw=1, label=corner)
    ax.plot(cc, 174 + 32 * cc, ":", color="0.4", lw=1, label="GLAST: 174 e + 32 e/pF")
    ax.axvline(38, color="0.7", lw=0.8)
    ax.set_xlabel("detector capacitance (pF)", fontsize=8)
    ax.set_ylabel("ENC (e rms)", fontsize=8)
    ax.legend(fontsize=6)
    ax2.axvline(0.5, color="0.7", lw=0.8)
    ax2.set_xlabel("input device length, W = 2000 um (um)", fontsize=8)
    ax2.set_ylabel("ENC with 38 pF (e rms)", fontsize=8)
    ax2.legend(fontsize=6)
    for name, colour in (("l_0.25um", "tab:orange"), ("l_0.5um", "k"), ("l_2um", "tab:blue")):
        spec = np.loadtxt(need(os.path.join(folder, "typ", name + ".spec")), ndmin=2)
        ax3.loglog(spec[:, 0], spec[:, 1] * 1e9, color=colour, lw=1, label=name.replace("l_", "L = "))
    ax3.set_title("output noise density, 38 pF, typ", fontsize=9)
    ax3.set_xlabel("frequency (Hz)", fontsize=8)
    ax3.set_ylabel("sh_out noise (nV/rtHz)", fontsize=8)
    ax3.legend(fontsize=7)
    for x in (ax, ax2, ax3):
        x.grid(alpha=0.3, which="both")
        x.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ds_enc.png"), dpi=100)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ci", required=True)
    ap.add_argument("--dispersion")
    ap.add_argument("--enc")
    ap.add_argument("--model")
    ap.add_argument("--out", default="doc")
    args = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pulse_shapes(args.ci, args.out, plt)
    tot_curve(args.ci, args.model, args.out, plt)
    recovery(args.ci, args.out, plt)
    dispersion(args.ci, args.dispersion, args.out, plt)
    if args.enc:
        enc(args.enc, args.out, plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
