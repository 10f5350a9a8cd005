"""The model bench's plot for the datasheet: sh_out and disc of the transistor channel and of the model at 3, 8
and 20 fC, and the model's code against charge over 3-20 fC with its least-squares line.

Usage: python3 scripts/model_report.py RUN_FOLDER OUT.png  (the model bench's run folder, e.g. from make
model-params: build/model/params/spec/model/typ)
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    run, out = sys.argv[1], sys.argv[2]
    log = open(os.path.join(run, "command.log")).read()
    corner = re.search(r"model bench at (\w+)", log).group(1)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for q, color in ((3, "tab:blue"), (8, "tab:orange"), (20, "tab:green")):
        c = np.loadtxt(os.path.join(run, f"chan_{q}f"))
        m = np.loadtxt(os.path.join(run, f"mod_{q}f"))
        ax1.plot(c[:, 0] * 1e6, c[:, 3], color=color, lw=1.2, label=f"{q} fC transistors")
        ax1.plot(m[:, 0] * 1e6, m[:, 3], color=color, lw=1.0, ls="--", label=f"{q} fC model")
    ax1.set_xlabel("time (us)")
    ax1.set_ylabel("sh_out (V)")
    ax1.set_title(f"sh_out, transistors and model ({corner})", fontsize=9)
    ax1.legend(fontsize=6, ncol=2)
    ax1.grid(alpha=0.3)
    codes = [int(x) for x in re.search(r"model codes, 3-20 fC in 0.5 fC steps: ([0-9 ]+)", log).group(1).split()]
    qs = 3 + 0.5 * np.arange(len(codes))
    a, b = np.polyfit(qs, codes, 1)
    inl = float(re.search(r"^inl_pct = (\S+)", log, re.M).group(1))
    ax2.plot(qs, codes, "o", ms=3, label="model code (5 MHz, fixed phase)")
    ax2.plot(qs, a * qs + b, lw=0.8, label=f"least squares, INL {inl:.2f} % of span")
    ax2.set_xlabel("charge (fC)")
    ax2.set_ylabel("code (counts)")
    ax2.set_title(f"model code against charge ({corner})", fontsize=9)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
