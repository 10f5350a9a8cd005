"""A 64-channel row's trim calibration by threshold scans, on the channel model with seeded noise (a signoff
command bench, bench model_trimscan; a record outside CI, `make model-trimscan`, at typ).

At the corner of the run: the model fitted as the model bench fits it, and the noise sized from the transistors'
.noise (scripts/model_records.py). The row: 64 channels on one common threshold pin (the fixture's 163 mV above
vref), each with its own threshold offset, drawn in charge from a normal spread of sigma 1218 e (the transistor
channel's untrimmed threshold dispersion at typ: the threshold bench's 64 fixed-seed mismatch samples in the CI
run of commit b212c2a, README "Mismatch") with numpy's default_rng(OFFSET_SEED). Each channel's offset is a
comparator offset V_tos chosen so that its noiseless threshold at code 16 is the nominal one plus its drawn charge
(from a table of the threshold against the offset, OS_GRID_V, by bisection: the threshold is not linear in it).
Each channel is then calibrated as a row would calibrate it, from counts alone:
  coarse  a charge scan at code 16, 0.6 to 2.6 fC in 0.1 fC steps, COARSE_N calibration pulses a charge; the
          S-curve's 50 % point (error-function fit) and the trim DAC's nominal step in charge give a first code;
  fine    a charge scan at that code, +-0.3 fC around its expected 50 % point in 0.05 fC steps, FINE_N pulses a
          charge, then the same at the code that its 50 % point points to (its neighbour towards 1.5 fC when
          that is the same code); the fine scans fitted as one S-curve (each code's charges moved by its nominal
          steps) give the 50 % point at the first code, and the code whose 50 % point lies nearest 1.5 fC is
          chosen; when that code was not scanned, it is scanned too and the fit made again (once at most).
A calibration pulse is cal's step of Q / Cinj up and back 10 us later (20 us a pulse), with the noise throughout.
Printed: the offsets and the dispersion before trim (drawn, and the 50 % points measured at code 16), each
channel's codes and 50 % points, the chosen codes, the dispersion after trim (measured 50 % points, and the
noiseless thresholds at the chosen codes, by bisection), the channels pinned at a code end more than one step
from 1.5 fC, and the number of pulses injected. Writes trimscan.json in the run folder.
"""
import math
import multiprocessing
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench as mb  # noqa: E402
import model_records as mr  # noqa: E402

CHANNELS = 64
SIGMA_E = 1218.0            # untrimmed threshold sigma at typ (threshold bench, CI run of b212c2a)
OFFSET_SEED = 6464          # the offsets' draw
NOISE_SEED = 7000           # the noise realisations: NOISE_SEED + 10 x channel + scan
TARGET_FC = 1.5
COARSE_Q = np.round(np.arange(0.6, 2.6 + 1e-9, 0.1), 4)
COARSE_N = 3
FINE_HALF_FC = 0.3
FINE_STEP_FC = 0.05
FINE_N = 8
JOBS = 2                    # channels calibrated at once (one ngspice thread each)
# the noise sampled every 40 ns, the transient's largest step as well (the S-curve bench: 20 ns): half the steps,
# for the ~10 CPU-minute budget; the realisation's band ends at 5 MHz, under a quarter of the sample rate
TRIM_DT = 40e-9
# comparator offsets tabulated against the threshold: from -75 mV (the pin stays more than the hysteresis, ~72 mV,
# above the baseline, or disc may rest high at the .op) to +105 mV
OS_GRID_V = np.round(np.arange(-0.075, 0.105 + 1e-9, 0.015), 4)


def scan(r, card, p, noise, charges, n_each, seed, vthoff, code, tag):
    seq = np.tile(charges, n_each)
    pos, _ = mr.trials(r, card, p, noise, seq, seed, vthoff, code=code, tag=tag, dt=TRIM_DT)
    hits = np.array([np.count_nonzero(pos[seq == q] > 0) for q in charges])
    q50, sig, q50_err, _ = mr.erf_fit(charges, hits, np.full(charges.size, n_each))
    return dict(code=code, charges=charges, hits=hits, n=n_each, q50=q50, sigma=sig, q50_err=q50_err,
                pulses=int(seq.size))


def calibrate(args):
    """One channel's calibration (run in a worker): coarse scan at code 16, fine scans at two codes."""
    k, v_os, ctx = args
    t0 = os.times()
    r = mb.Runner(ctx["run_dir"])
    p = dict(ctx["p"])
    p["V_tos"] = ctx["p"]["V_tos"] + v_os
    noise = ctx["noise"]
    name = f"ch{k:02d}"
    card = mb.model_card("javlo_fit", p)      # one deck a scan: the channel's own card under the common name
    vthoff, lsb = ctx["vthoff"], ctx["lsb_fc"]
    scans = [scan(r, card, p, noise, COARSE_Q, COARSE_N, NOISE_SEED + 10 * k, vthoff, 16, name)]
    q16 = scans[0]["q50"]
    c1 = int(np.clip(round(16 + (TARGET_FC - q16) / lsb), 0, 31))
    fine = np.round(np.arange(-FINE_HALF_FC, FINE_HALF_FC + 1e-9, FINE_STEP_FC), 4)
    s1 = scan(r, card, p, noise, np.round(q16 + (c1 - 16) * lsb + fine, 4), FINE_N, NOISE_SEED + 10 * k + 1,
              vthoff, c1, name)
    scans.append(s1)
    # the second code: the one the first fine scan points to, or its neighbour towards 1.5 fC when that is c1
    c2 = int(np.clip(c1 + round((TARGET_FC - s1["q50"]) / lsb), 0, 31))
    if c2 == c1:
        c2 = c1 + 1 if s1["q50"] < TARGET_FC else c1 - 1
    if 0 <= c2 <= 31:
        s2 = scan(r, card, p, noise, np.round(s1["q50"] + (c2 - c1) * lsb + fine, 4), FINE_N,
                  NOISE_SEED + 10 * k + 2, vthoff, c2, name)
        scans.append(s2)
    # the fine scans together: one S-curve in the charge referred to code c1 (each other code's charges moved by
    # its codes' nominal steps), so that the 50 % point comes from all their pulses; the code is then the one whose
    # 50 % point lies nearest 1.5 fC, scanned as well when it is not yet (one more scan at most)
    for extra in range(2):
        q_all = np.concatenate([s["charges"] - (s["code"] - c1) * lsb for s in scans[1:]])
        h_all = np.concatenate([s["hits"] for s in scans[1:]])
        n_all = np.concatenate([np.full(s["charges"].size, s["n"]) for s in scans[1:]])
        order = np.argsort(q_all)
        q0, sig0, q0_err, _ = mr.erf_fit(q_all[order], h_all[order], n_all[order])
        code = int(np.clip(c1 + round((TARGET_FC - q0) / lsb), 0, 31))
        if code in [s["code"] for s in scans[1:]] or extra == 1:
            break
        scans.append(scan(r, card, p, noise, np.round(q0 + (code - c1) * lsb + fine, 4), FINE_N,
                          NOISE_SEED + 10 * k + 3 + extra, vthoff, code, name))
    best = dict(code=code, q50=q0 + (code - c1) * lsb)
    # the noiseless threshold at the chosen code (bisection, for the record; the calibration does not see it)
    q_true, _ = mr.threshold_fc(r, card, p, vthoff, code=best["code"], lo=0.2, hi=4.0, tol=0.002,
                               tag=f"thr_{name}")
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    return dict(channel=k, v_os=v_os, scans=scans, code=best["code"], q50=best["q50"], q_true=q_true,
                joint=dict(q50_c1=q0, sigma=sig0, q50_err=q0_err, c1=c1),
                pulses=sum(s["pulses"] for s in scans), cpu_s=cpu)


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    r = mb.Runner(run_dir)
    lv, p, card = mr.fit_model(r)
    noise = mr.NoiseSource(r, card, p)
    vthoff = mb.vthoff_of_fixture()
    # the model's noiseless threshold at code 16 against its comparator offset, tabulated; each channel's offset
    # is the one that puts its threshold at the nominal one plus its drawn charge (the threshold is not linear in
    # the offset: the shaper's gain falls towards small signals)
    q16, _ = mr.threshold_fc(r, card, p, vthoff, lo=0.2, hi=4.0, tol=0.001)
    q_grid = np.array([mr.threshold_fc(r, card, p, vthoff + v, lo=0.2, hi=4.0, tol=0.001)[0] for v in OS_GRID_V])
    offsets_e = np.random.default_rng(OFFSET_SEED).normal(0.0, SIGMA_E, CHANNELS)
    q_want = q16 + offsets_e / mr.E_PER_FC
    if np.any(q_want < q_grid[0]) or np.any(q_want > q_grid[-1]):
        raise SystemExit(f"trimscan: a drawn threshold lies outside the table ({q_grid[0]:.3f}-{q_grid[-1]:.3f} fC)")
    v_os = np.interp(q_want, q_grid, OS_GRID_V)
    # the trim DAC's step in charge near 1.5 fC (the table's slope there)
    dq_dv = float(np.interp(TARGET_FC, q_grid[1:] / 2 + q_grid[:-1] / 2, np.diff(q_grid) / np.diff(OS_GRID_V)))
    lsb_fc = p["I_lsb"] * p["R_t"] * dq_dv

    ctx = dict(run_dir=run_dir, p=p, noise=noise, vthoff=vthoff, lsb_fc=lsb_fc)
    with multiprocessing.Pool(JOBS) as pool:
        res = pool.map(calibrate, [(k, float(v_os[k]), ctx) for k in range(CHANNELS)])

    q50_16 = np.array([c["scans"][0]["q50"] for c in res])
    q50 = np.array([c["q50"] for c in res])
    q_true = np.array([c["q_true"] for c in res])
    codes = np.array([c["code"] for c in res])
    pulses = sum(c["pulses"] for c in res)
    pinned = [c["channel"] for c in res if c["code"] in (0, 31) and abs(c["q50"] - TARGET_FC) > lsb_fc]
    e = mr.E_PER_FC
    out = dict(corner=corner, sigma_e_drawn=SIGMA_E, offset_seed=OFFSET_SEED, noise_seed=NOISE_SEED,
               offsets_e=offsets_e, os_grid_v=OS_GRID_V, q_grid_fc=q_grid, dq_dv_fc_per_v=dq_dv, lsb_fc=lsb_fc,
               q_th16_nominal_fc=q16, vthoff_v=vthoff,
               vnoise_tr_v=noise.vnoise, channels=res, pulses=pulses, pinned=pinned,
               cpu_s=dict(r.cpu, channels=sum(c["cpu_s"] for c in res)))
    mr.write_json(r, "trimscan.json", out)

    print(f"model trim scan of a {CHANNELS}-channel row at {corner}")
    print(f"  offsets: normal, sigma {SIGMA_E:.0f} e (threshold bench, CI run of b212c2a), default_rng({OFFSET_SEED});"
          f" drawn sigma {np.std(offsets_e, ddof=1):.0f} e, mean {np.mean(offsets_e):+.0f} e")
    print(f"  model: noiseless threshold {q16:.3f} fC at code 16 (pin {vthoff * 1e3:.0f} mV), dQ/dV "
          f"{dq_dv / 1e3:.3f} fC/mV, trim step {lsb_fc * 1e3:.1f} aC = {lsb_fc * e:.0f} e; sh_out noise "
          f"{noise.vnoise * 1e3:.2f} mV rms (transistors' .noise)")
    print("  channel: offset e | code 16: 50 % fC | codes scanned: 50 % fC (each alone) | both scans together: "
          "50 % fC at the first code | chosen code, its 50 % fC, its noiseless threshold fC")
    for c in res:
        tried = ", ".join(f"{s['code']}: {s['q50']:.3f}" for s in c["scans"][1:])
        print(f"    {c['channel']:2d}: {offsets_e[c['channel']]:+6.0f} | {c['scans'][0]['q50']:.3f} | {tried} | "
              f"{c['joint']['q50_c1']:.3f} +- {c['joint']['q50_err']:.3f} | {c['code']:2d}, {c['q50']:.3f}, "
              f"{c['q_true']:.3f}")
    hist = {int(k): int(v) for k, v in zip(*np.unique(codes, return_counts=True))}
    print("  chosen codes (code: count): " + ", ".join(f"{k}:{v}" for k, v in hist.items()))
    print(f"  before trim: sigma {np.std(q50_16, ddof=1) * e:.0f} e (50 % points at code 16, measured), "
          f"mean {np.mean(q50_16):.3f} fC; noiseless: sigma {np.std(q_want, ddof=1) * e:.0f} e (as drawn)")
    print(f"  after trim: sigma {np.std(q50, ddof=1) * e:.0f} e (50 % points at the chosen codes, measured), mean "
          f"{np.mean(q50):.3f} fC; noiseless thresholds there: sigma {np.std(q_true, ddof=1) * e:.0f} e, mean "
          f"{np.mean(q_true):.3f} fC")
    print(f"  pinned at a code end more than one step from 1.5 fC: {len(pinned)} {pinned if pinned else ''}")
    print(f"  pulses injected: {pulses} ({pulses / CHANNELS:.0f} a channel, {pulses * mr.TRIAL_S * 1e3:.0f} ms of "
          f"calibration at 20 us a pulse)")
    print(f"  ngspice CPU: fit and setup {sum(r.cpu.values()):.0f} s, channels {sum(c['cpu_s'] for c in res):.0f} s")
    figures = {
        "sigma_drawn_e": float(np.std(offsets_e, ddof=1)),
        "sigma_before_e": float(np.std(q50_16, ddof=1) * e),
        "sigma_after_e": float(np.std(q50, ddof=1) * e),
        "sigma_after_noiseless_e": float(np.std(q_true, ddof=1) * e),
        "mean_after_fc": float(np.mean(q50)),
        "pinned": len(pinned),
        "pulses": pulses,
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
