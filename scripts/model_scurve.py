"""The threshold's S-curve and the noise-hit rate on the channel model with seeded noise (a signoff command bench,
bench model_scurve; a record outside CI, `make model-scurve`; DR-8).

At the corner of the run (scripts/model_records.py has the shared steps):
 1. the model fitted as the model bench fits it;
 2. the noise: the transistor channel's .noise of sh_out (as the noise bench), referred to an equivalent current
    into in through the model's transfer; a check run of the noise alone gives sh_out's rms in the transient,
    against the transistors' .noise figure;
 3. the threshold pin set so that the noiseless model's threshold is 1.5 fC (bisection over the charge);
 4. the S-curve: calibration trials through cal (+Q, then -Q 10 us later, 20 us a trial) at charges around
    1.5 fC, the same number of trials at each, taken in turn; the efficiency (trials with a rising edge of disc
    in the positive half) fitted with an error function: its 50 % point and its width sigma (in e, against the
    ENC that the transistors' .noise and the model's gain give); trials with two rising edges or more are
    double counts (DR-8: hysteresis against sh_out's noise);
 5. the noise-hit rate: the noise alone in fixed 10 us windows, rising edges of disc counted, at the 1.5 fC
    threshold and at lower levels of 2.5, 3 and 3.5 sigma (where counts are seen), against Rice's rate
    nu0 exp(-a^2 / (2 sigma^2)) from the run's own sigma and mean-crossing rate nu0.
The noise realisations come from numpy's default_rng with fixed seeds (printed); every count is limited by its
number of trials or windows, never by time. Any noise figure here is an estimate from .noise.
Writes scurve.json in the run folder; prints the figures.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402
import model_bench as mb  # noqa: E402
import model_records as mr  # noqa: E402

SEED = 2027                 # the noise realisations' seeds: SEED + 100 x corner index + run index
N_CHARGES = 21              # S-curve: charges from -3.5 to +3.5 expected sigma around 1.5 fC
N_PER_CHARGE = 80           # trials at each charge
WINDOW_S = 10e-6            # noise-hit windows
WINDOWS_AT_THR = 1000       # at the 1.5 fC threshold
WINDOWS_LOW = 400           # at each lower level
LOW_LEVELS = (2.5, 3.0, 3.5)
Q_THR_FC = 1.5


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    seed0 = SEED + 100 * mr.CORNERS.index(corner)
    r = mb.Runner(run_dir)
    lv, p, card = mr.fit_model(r)
    noise = mr.NoiseSource(r, card, p)
    g_v_fc, base = mr.peak_gain(r, card, p, 1.0)
    enc_tr_model_gain = noise.vnoise / g_v_fc * mr.E_PER_FC

    # the noise alone, threshold out of reach: sh_out's rms in the transient against .noise
    chk = mr.noise_run(r, card, p, noise, 200, WINDOW_S, seed0 + 1, 0.5, tag="noise_check", write_sh=True)
    sigma_v = chk["rms"]

    # the threshold pin for a noiseless threshold of 1.5 fC
    vth_fix = mb.vthoff_of_fixture()
    q_fix, _ = mr.threshold_fc(r, card, p, vth_fix, lo=0.5, hi=3.0)
    vthoff = vth_fix + (Q_THR_FC - q_fix) * g_v_fc
    for _ in range(2):
        q_th, _ = mr.threshold_fc(r, card, p, vthoff, lo=0.5, hi=3.0)
        vthoff += (Q_THR_FC - q_th) * g_v_fc
    q_th, a_thr = mr.threshold_fc(r, card, p, vthoff, lo=0.5, hi=3.0)
    # the level the noise must reach with no charge: sh_out's peak above the baseline at the noiseless threshold
    # (the comparator trips below its pin's level plus V_trr: its state's softness V_w and its delay), against
    # the static level of the pin
    a_static = p["V_ref"] + vthoff + p["V_tos"] + p["V_trr"] - base
    d_level = a_thr - a_static
    # the hysteresis the model shows: sh_out at disc's rise and at its fall for a noiseless 3 fC pulse
    control = ("op\ntran 5n 14u 0 20n\nmeas tran base find v(sh_out) at=0.9u\n"
               "meas tran v_up find v(sh_out) when v(disc)={vdd/2} rise=1\n"
               "meas tran v_dn find v(sh_out) when v(disc)={vdd/2} fall=1\nlet hys_seen = v_up - v_dn\n"
               + mb.echo(["hys_seen"]))
    hys_seen = mb.values(r.run("hysteresis", mr.model_deck(card, p, control, vthoff, q_fc=3.0),
                               with_cells=False))["hys_seen"]

    # the S-curve
    sig_q = sigma_v / g_v_fc
    grid = Q_THR_FC + sig_q * np.linspace(-3.5, 3.5, N_CHARGES)
    grid = np.round(grid, 4)
    seq = np.tile(grid, N_PER_CHARGE)
    pos, neg = mr.trials(r, card, p, noise, seq, seed0 + 2, vthoff, tag="scurve")
    hits = np.array([np.count_nonzero(pos[seq == q] > 0) for q in grid])
    doubles = np.array([np.count_nonzero(pos[seq == q] > 1) for q in grid])
    n = np.full(grid.size, N_PER_CHARGE)
    q50, sig, q50_err, sig_err = mr.erf_fit(grid, hits, n)

    # noise hits: at the 1.5 fC threshold, then at lower levels
    rate = {}
    runs = [("thr", vthoff, WINDOWS_AT_THR)]
    for k in LOW_LEVELS:
        runs.append((f"{k:g}sigma", k * sigma_v - d_level + base - p["V_ref"] - p["V_tos"] - p["V_trr"],
                     WINDOWS_LOW))
    for i, (name, vo, nw) in enumerate(runs):
        res = mr.noise_run(r, card, p, noise, nw, WINDOW_S, seed0 + 3 + i, vo, tag=f"noise_{name}")
        level = p["V_ref"] + vo + p["V_tos"] + p["V_trr"] - base + d_level
        hits_n = int(res["counts"].sum())
        t_obs = nw * WINDOW_S
        rice = chk["nu0"] * math.exp(-level ** 2 / (2 * sigma_v ** 2))
        rate[name] = dict(level_v=level, level_sigma=level / sigma_v, windows=nw, window_s=WINDOW_S,
                          hits=hits_n, rate_hz=hits_n / t_obs, upper95_hz=(3.0 if hits_n == 0 else math.nan) / t_obs,
                          rice_hz=rice, windows_with_hits=int(np.count_nonzero(res["counts"])),
                          seed=seed0 + 3 + i)

    out = dict(corner=corner, seeds=dict(check=seed0 + 1, scurve=seed0 + 2), vnoise_tr_v=noise.vnoise,
               sigma_v_model=sigma_v, share_synth=noise.share_synth, mean_sh_model=chk["mean"], nu0_model_hz=chk["nu0"],
               nu0_rice_tr_hz=noise.rice_nu0(), nu0_rice_tr_10mhz_hz=noise.rice_nu0(10e6),
               gain_v_fc=g_v_fc, baseline_v=base, vthoff_v=vthoff, vthoff_fixture_v=vth_fix,
               q_th_fixture_fc=q_fix, q_th_fc=q_th, level_thr_v=a_thr, level_static_v=a_static, hysteresis_v=p["V_hys"], hysteresis_seen_v=hys_seen,
               enc_e=enc_tr_model_gain, scurve_q_fc=grid, scurve_hits=hits, scurve_n=n, scurve_doubles=doubles,
               scurve_neg_half_rises=int(neg.sum()), q50_fc=q50, q50_err_fc=q50_err, sigma_fc=sig,
               sigma_err_fc=sig_err, rate=rate, f=noise.f, s_out=noise.s_out, h2=noise.h2,
               cpu_s=r.cpu)
    mr.write_json(r, "scurve.json", out)

    print(f"model S-curve and noise hits at {corner} (seeds from {seed0 + 1})")
    print(f"  sh_out noise: transistors' .noise {noise.vnoise * 1e3:.2f} mV rms; the model's transient with the "
          f"seeded noise {sigma_v * 1e3:.2f} mV rms (2 ms; the realisation's band, {mr.SYNTH_F_LO / 1e3:g} kHz to "
          f"{mr.SYNTH_F_HI / 1e6:g} MHz, holds {noise.share_synth * 100:.2f} % of the transistors' noise power)")
    print(f"  mean-crossing rate of sh_out: model transient {chk['nu0'] / 1e3:.1f} kHz, Rice from the transistors' "
          f"spectrum {noise.rice_nu0() / 1e3:.1f} kHz (to 100 MHz), {noise.rice_nu0(10e6) / 1e3:.1f} kHz (to 10 MHz)")
    print(f"  model gain {g_v_fc * 1e3:.1f} mV/fC; threshold pin {vthoff * 1e3:.1f} mV above vref for a noiseless "
          f"threshold of {q_th:.3f} fC (the fixture's {vth_fix * 1e3:.0f} mV gives {q_fix:.3f} fC)")
    print(f"  the comparator fires at sh_out {a_thr * 1e3:.1f} mV above the baseline for a pulse at the threshold; "
          f"its pin, V_tos and V_trr put the static level at {a_static * 1e3:.1f} mV (noise levels below are the "
          f"first, moved with the pin)")
    print("  S-curve (charge fC: hits of trials, double counts):")
    for q, h, d in zip(grid, hits, doubles):
        print(f"    {q:.4f}: {h}/{N_PER_CHARGE}" + (f", {d} double" if d else ""))
    print(f"  erf fit: 50 % at {q50:.4f} +- {q50_err:.4f} fC, sigma {sig:.4f} +- {sig_err:.4f} fC = "
          f"{sig * mr.E_PER_FC:.0f} +- {sig_err * mr.E_PER_FC:.0f} e (ENC from .noise over the model's gain "
          f"{enc_tr_model_gain:.0f} e)")
    print(f"  hysteresis: the model's V_hys {p['V_hys'] * 1e3:.1f} mV = {p['V_hys'] / sigma_v:.2f} sigma of sh_out's "
          f"noise; seen on a 3 fC pulse (sh_out at disc's rise less at its fall) {hys_seen * 1e3:.1f} mV = "
          f"{hys_seen / sigma_v:.2f} sigma")
    for name, v in rate.items():
        print(f"  noise hits at {name} (level {v['level_v'] * 1e3:.1f} mV = {v['level_sigma']:.2f} sigma): "
              f"{v['hits']} in {v['windows']} windows of {WINDOW_S * 1e6:g} us = {v['rate_hz']:.4g} Hz"
              + (f" (< {v['upper95_hz']:.3g} Hz at 95 %)" if v["hits"] == 0 else "")
              + f"; Rice {v['rice_hz']:.3g} Hz")
    for name, cpu in r.cpu.items():
        if cpu > 1:
            print(f"  ngspice CPU {name}: {cpu:.1f} s")
    figures = {
        "vnoise_tr_mv": noise.vnoise * 1e3,
        "vnoise_model_mv": sigma_v * 1e3,
        "q50_fc": q50,
        "sigma_e": sig * mr.E_PER_FC,
        "enc_e": enc_tr_model_gain,
        "double_counts": int(doubles.sum()),
        "scurve_trials": int(seq.size),
        "noise_hits_thr": rate["thr"]["hits"],
        "noise_windows_thr": WINDOWS_AT_THR,
        "noise_rate_rice_thr_hz": rate["thr"]["rice_hz"],
        "hysteresis_sigma": p["V_hys"] / sigma_v,
        "hysteresis_seen_sigma": hys_seen / sigma_v,
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
