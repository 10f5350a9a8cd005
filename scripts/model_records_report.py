"""Tables and datasheet plots of the model's records (make model-transfer, model-scurve, model-trimscan), from
the JSON that each record bench wrote in its run folders.

Usage: python3 scripts/model_records_report.py transfer|scurve|trimscan BENCH_FOLDER [OUT.png]
BENCH_FOLDER holds one folder a corner (signoff's spec/BENCH/CORNER); a corner without its JSON is reported as
not run or failed (its command.log is named).
"""
import json
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.special import erf  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLORS = dict(typ="k", slow_cold="tab:blue", slow_hot="tab:purple", fast_cold="tab:cyan", fast_hot="tab:red")
E_PER_FC = 6241.5


def load(folder, name):
    out = {}
    for c in CORNERS:
        path = os.path.join(folder, c, name)
        if os.path.exists(path):
            out[c] = json.load(open(path))
        elif os.path.isdir(os.path.join(folder, c)):
            log = os.path.join(folder, c, "command.log")
            tail = open(log).read().strip().splitlines()[-3:] if os.path.exists(log) else ["(no log)"]
            print(f"{c}: FAILED, no {name} (see {log}): " + " | ".join(tail))
    return out


def label(ax, xlabel, ylabel, title, title_size, ncol=1):
    """Axis labels, title, legend and grid of one panel."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=title_size)
    ax.legend(fontsize=6, ncol=ncol)
    ax.grid(alpha=0.3)


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    print(f"wrote {png}")


def transfer(folder, png):
    runs = load(folder, "transfer.json")
    print("| corner | threshold fC | code at 20 fC | INL 3-20 fC % (counts) | INL threshold-20 fC % | ToT INL % | "
          "largest DNL LSB | missing codes | phase spread |")
    print("|---|---|---|---|---|---|---|---|---|")
    for c, d in runs.items():
        dnl = np.array(d["dnl"])
        print(f"| {c} | {d['q_th_fc']:.3f} | {int(d['code_fixed'][-1])} | {d['inl_pct']:.2f} ({d['inl_counts']:.2f}) | "
              f"{d['inl_full_pct']:.2f} | {d['tot_inl_pct']:.2f} | {np.max(dnl):+.2f} / {np.min(dnl):+.2f} | "
              f"{len(d['missing_codes'])} | {int(np.max(np.array(d['code_max']) - np.array(d['code_min'])))} |")
    if not png or not runs:
        return
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for c, d in runs.items():
        q = np.array(d["charges_fc"])
        code = np.array(d["code_fixed"])
        ax1.plot(q, code, color=COLORS[c], lw=1.0, label=c)
        if c == "typ":
            ax1.fill_between(q, d["code_min"], d["code_max"], color="0.7", lw=0, label="typ, over the clock phase")
        use = q >= 3.0 - 1e-9
        m = np.array(d["code_mean"])[use]
        am, bm = np.polyfit(q[use], m, 1)
        ax2.plot(q[use], m - (am * q[use] + bm), color=COLORS[c], lw=1.0,
                 label=f"{c}: {d['inl_pct']:.2f} % fixed, {d['code_mean_inl_pct']:.2f} % mean")
        if c == "typ":
            a, b = np.polyfit(q[use], code[use], 1)
            ax2.plot(q[use], code[use] - (a * q[use] + b), color="0.6", lw=0.6, zorder=0,
                     label="typ at the fixed phase")
    label(ax1, "charge (fC)", "code (5 MHz counts)", "model: tot_counter's code, threshold to 20 fC, 0.1 fC steps", 9)
    label(ax2, "charge (fC)", "code - least-squares line (counts)",
          "code - line, 3-20 fC: mean over the clock phase (grey: typ, fixed phase)", 8, ncol=2)
    save(fig, png)


def scurve(folder, png):
    runs = load(folder, "scurve.json")
    print("| corner | sh_out noise, .noise mV | model transient mV | 50 % point fC | S-curve sigma e | ENC e (.noise / "
          "model gain) | hysteresis / sigma (V_hys; seen on a 3 fC pulse) | double counts | noise hits at 1.5 fC | Rice at 1.5 fC Hz |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for c, d in runs.items():
        t = d["rate"]["thr"]
        print(f"| {c} | {d['vnoise_tr_v'] * 1e3:.2f} | {d['sigma_v_model'] * 1e3:.2f} | {d['q50_fc']:.3f} +- "
              f"{d['q50_err_fc']:.3f} | {d['sigma_fc'] * E_PER_FC:.0f} +- {d['sigma_err_fc'] * E_PER_FC:.0f} | "
              f"{d['enc_e']:.0f} | {d['hysteresis_v'] / d['sigma_v_model']:.2f} (seen {d['hysteresis_seen_v'] / d['sigma_v_model']:.2f}) | {int(np.sum(d['scurve_doubles']))} "
              f"of {int(np.sum(d['scurve_n']))} | {t['hits']} in {t['windows']} x {t['window_s'] * 1e6:g} us "
              f"(< {t['upper95_hz']:.0f} Hz at 95 %) | {t['rice_hz']:.2g} |")
    print()
    print("| corner | level (sigma) | hits | windows of 10 us | rate Hz | Rice Hz |")
    print("|---|---|---|---|---|---|")
    for c, d in runs.items():
        for name, v in d["rate"].items():
            print(f"| {c} | {v['level_sigma']:.2f} ({name}) | {v['hits']} | {v['windows']} | {v['rate_hz']:.3g} | "
                  f"{v['rice_hz']:.3g} |")
    if not png or not runs:
        return
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for c, d in runs.items():
        q = np.array(d["scurve_q_fc"])
        eff = np.array(d["scurve_hits"]) / np.array(d["scurve_n"])
        ax1.plot(q, eff, "o", ms=2.5, color=COLORS[c])
        qq = np.linspace(q[0], q[-1], 200)
        ax1.plot(qq, 0.5 * (1 + erf((qq - d["q50_fc"]) / (math.sqrt(2) * d["sigma_fc"]))), color=COLORS[c], lw=0.8,
                 label=f"{c}: {d['q50_fc']:.3f} fC, {d['sigma_fc'] * E_PER_FC:.0f} e")
        lev = np.array([v["level_sigma"] for v in d["rate"].values() if v["hits"] > 0])
        rate = np.array([v["rate_hz"] for v in d["rate"].values() if v["hits"] > 0])
        ax2.semilogy(lev, rate, "o", ms=3, color=COLORS[c])
        ll = np.linspace(2, 10, 100)
        ax2.semilogy(ll, d["nu0_model_hz"] * np.exp(-ll ** 2 / 2), color=COLORS[c], lw=0.7, label=c)
        t = d["rate"]["thr"]
        ax2.semilogy([t["level_sigma"]], [t["upper95_hz"] if t["hits"] == 0 else t["rate_hz"]], "v", ms=4,
                     color=COLORS[c])
    label(ax1, "calibration charge (fC)", "efficiency", "model with seeded noise (from .noise): S-curve, erf fit", 9)
    label(ax2, "level above the baseline (sigma of sh_out's noise)", "noise hits (Hz)",
          "noise hits: counted (o), Rice (line), none at 1.5 fC (95 % bound)", 8)
    ax2.set_ylim(1e-14, 1e6)
    save(fig, png)


def trimscan(folder, png):
    runs = load(folder, "trimscan.json")
    for c, d in runs.items():
        ch = d["channels"]
        q16 = np.array([x["scans"][0]["q50"] for x in ch])
        q50 = np.array([x["q50"] for x in ch])
        qt = np.array([x["q_true"] for x in ch])
        codes = np.array([x["code"] for x in ch])
        print(f"{c}: {len(ch)} channels, offsets sigma {d['sigma_e_drawn']:.0f} e drawn with default_rng("
              f"{d['offset_seed']}) (sample sigma {np.std(d['offsets_e'], ddof=1):.0f} e); trim step "
              f"{d['lsb_fc'] * E_PER_FC:.0f} e")
        print(f"  before trim (code 16, measured 50 % points): sigma {np.std(q16, ddof=1) * E_PER_FC:.0f} e, mean "
              f"{np.mean(q16):.3f} fC")
        print(f"  after trim (measured 50 % points): sigma {np.std(q50, ddof=1) * E_PER_FC:.0f} e, mean "
              f"{np.mean(q50):.3f} fC; noiseless thresholds at the chosen codes: sigma "
              f"{np.std(qt, ddof=1) * E_PER_FC:.0f} e, mean {np.mean(qt):.3f} fC")
        u, n = np.unique(codes, return_counts=True)
        print("  codes (code: count): " + ", ".join(f"{int(a)}:{int(b)}" for a, b in zip(u, n)))
        print(f"  pinned: {len(d['pinned'])} {d['pinned']}; pulses injected: {d['pulses']}; ngspice CPU "
              f"{sum(d['cpu_s'].values()) / 60:.1f} min")


def main():
    kind, folder = sys.argv[1], sys.argv[2]
    png = sys.argv[3] if len(sys.argv) > 3 else None
    dict(transfer=transfer, scurve=scurve, trimscan=trimscan)[kind](folder, png)


if __name__ == "__main__":
    main()
