"""The model's records outside CI: what the three record benches share (scripts/model_transfer.py,
scripts/model_scurve.py, scripts/model_trimscan.py; `make model-records`).

Each record bench is a signoff command bench at one corner. It fits the channel's Verilog-A model there the way
the model bench does (scripts/model_bench.py: the transistor channel's operating levels, the blocks alone with the
bias cell, the fits), without the model bench's three transistor ToT transients, and then runs the model alone:

  fit_model(r)         the model bench's steps 1 to 3 at this corner: the levels, the parameters and the card
  model_deck(...)      the model in the fixture's circuit (benches/fixture.inc: the 38 pF strip, the charge
                       source iq into in, the calibration pin cal, the threshold pin vth through 1 kOhm, the trim
                       word), optionally with a seeded noise current into in
  noise_source(...)    the noise: the transistor channel's .noise of sh_out (as benches/noise.sp) referred to an
                       equivalent current into in through the model's own transfer (.ac of the model from iq to
                       sh_out), so that the model's sh_out has the transistors' noise spectrum; a realisation is a
                       numpy draw with a fixed seed, filtered to that spectrum, written as a file that the XSPICE
                       filesource reads (a seeded PWL; trnoise cannot be seeded). Any transient noise figure from
                       it is an estimate from .noise.
  trials(...)          one transient of calibration pulses: cal steps up by Q/Cinj at the start of each trial and
                       back down half a period later (no net charge, as a row's calibration pulse), with the noise;
                       the rising edges of disc in each half
  erf_fit(...)         the S-curve's fit: efficiency = (1 + erf((Q - Q50) / (sqrt(2) sigma))) / 2, maximum
                       likelihood over binomial counts (scipy)

Every noise realisation's seed is fixed and printed; counts are limited by the number of trials.
"""
import json
import math
import os
import sys

import numpy as np
from scipy.optimize import minimize
from scipy.special import erf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402
import model_bench as mb  # noqa: E402

E_PER_FC = 6241.5           # electrons in 1 fC
NOISE_DT = 20e-9            # the noise realisation's sample interval (the transient's largest step as well)
NOISE_F_MIN = 100.0         # the noise bench's band: 100 Hz to 100 MHz
NOISE_F_MAX = 100e6
# the realisation's band: 99.9 % of the transistors' sh_out noise power lies from 1 kHz to 5 MHz at typ (the
# share is printed at each corner); above it the model's transfer falls much faster than the transistors' (their
# followers' own noise), so the equivalent input current there would grow without bound
SYNTH_F_LO = 1e3
SYNTH_F_HI = 5e6
NOISE_RAMP_S = 1e-6         # the realisation rises from zero over its first microsecond (the .op sees none)
TRIAL_S = 20e-6             # one calibration trial: +Q at its start, -Q 10 us later (both settle within 10 us)
TRIAL_T0_S = 2e-6           # the first trial's start
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def fit_model(r):
    """The model bench's fit at this corner (model_bench.py steps 1-3): the transistor channel's levels (its .op,
    the ToT transients left out), the blocks alone, the fits. Returns (levels, parameters, card 'javlo_fit')."""
    saved = mb.COMPARE_FC
    mb.COMPARE_FC = ()          # the channel's .op only: the records compare the model with nothing here
    try:
        lv, _ = mb.channel(r)
    finally:
        mb.COMPARE_FC = saved
    cv = mb.csa_block(r, lv)
    sv = mb.shaper_block(r, lv)
    mb.blr_block(r, lv)
    tv = mb.trimdac_block(r, lv)
    kv = mb.comparator_block(r, lv)
    p = {}
    p.update(mb.fit_csa(r, lv, cv))
    p.update(mb.fit_shaper(r, lv, sv))
    p.update(mb.fit_blr(r, lv))
    p.update(mb.fit_trimdac(tv))
    p.update(mb.fit_comparator(kv))
    p.update(V_in0=cv["v_in0"], V_refc=cv["v_out0"], V_chi=jm.supply() - 0.1, V_ref=lv["v_vref"], I_dd=lv["i_dd"])
    r.p = p
    card = mb.model_card("javlo_fit", p)
    with open(os.path.join(r.run_dir, "javlo_fit.inc"), "w") as f:
        f.write(f"* javlo_fit: the model fitted at {os.environ['SIGNOFF_CORNER']} (scripts/model_records.py)\n")
        f.write(card)
    return lv, p, card


def code_sources():
    return "\n".join([
        "vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}",
        "vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}",
        "vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}",
        "vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}",
        "vt0 t0 0 {vdd*(code - 2*floor(code/2))}"])


def model_deck(card, p, control, vthoff, code=16, q_fc=0.0, cal="0", noise_file=None, model="javlo_fit"):
    """The model in the fixture's circuit, with a .control section. vthoff: the threshold pin above the model's
    vref (V). cal: the calibration pin's source (a value or a pwl). noise_file: a filesource file of the noise
    current into in (A), or None."""
    noise = ""
    if noise_file:
        noise = (f"an %v([nv]) nsrc\n.model nsrc filesource (file=\"{noise_file}\" amploffset=[0] amplscale=[1] "
                 f"timeoffset=0 timescale=1 timerelative=false amplstep=false)\ngn 0 in nv 0 1\n")
    return f"""{card}
.param q={q_fc:g}f code={code} vthoff={vthoff:.6f}
vdd vdd 0 {{vdd}}
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p
iq 0 in dc 0 ac 1 pulse(0 {{q/10n}} {mb.TQ_S} 1n 1n 9n 1)
vcal cal 0 {cal}
vvth vth_src 0 {{{p['V_ref']:.6f} + vthoff}}
rvth vth_src vth 1k
{code_sources()}
nch in cal vth t4 t3 t2 t1 t0 disc vdd 0 csa_out sh_out vth_ch vref {model}
{noise}.control
{control}
.endc
.end
"""


# ---------------------------------------------------------------------------------------------------------------
# noiseless threshold and gain

def fires(r, card, p, q_fc, vthoff, code=16, tag="thr"):
    """Whether the noiseless model's disc rises for a charge q_fc into in (a 10 us transient), and sh_out's peak
    above its baseline (V)."""
    control = (f"op\ntran 5n 10u 0 20n\nmeas tran base find v(sh_out) at=0.9u\nmeas tran vpk max v(sh_out) "
               f"from=1u to=10u\nlet apk = vpk - base\n{mb.echo(['apk'])}\nwrdata {tag} v(disc)")
    log = r.run(tag, model_deck(card, p, control, vthoff, code=code, q_fc=q_fc), with_cells=False, outputs=[tag])
    time, (disc,) = jm.read_wrdata(os.path.join(r.run_dir, tag))
    if np.max(disc[time < 0.9e-6]) > jm.supply() / 2:
        raise SystemExit(f"{tag}: disc is high before the charge (vthoff {vthoff * 1e3:.1f} mV, code {code}): the "
                         f"pin lies within the hysteresis above the baseline")
    rises, _ = jm.crossings(time, disc, jm.supply() / 2)
    return rises.size > 0, mb.values(log)["apk"]


def threshold_fc(r, card, p, vthoff, code=16, lo=0.2, hi=4.0, tol=0.002, tag="thr"):
    """The noiseless model's threshold (fC) by bisection over the charge into in, and sh_out's peak above its
    baseline at the threshold (V): the level that the comparator needs for a pulse of the shaper's shape."""
    f_lo, _ = fires(r, card, p, lo, vthoff, code, tag)
    f_hi, a_hi = fires(r, card, p, hi, vthoff, code, tag)
    if f_lo or not f_hi:
        raise SystemExit(f"threshold: not bracketed by {lo} and {hi} fC (vthoff {vthoff * 1e3:.1f} mV, code {code})")
    a_lo = 0.0
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        f_mid, a_mid = fires(r, card, p, mid, vthoff, code, tag)
        if f_mid:
            hi, a_hi = mid, a_mid
        else:
            lo, a_lo = mid, a_mid
    return 0.5 * (lo + hi), 0.5 * (a_lo + a_hi)


def peak_gain(r, card, p, q_fc=1.0):
    """The noiseless model's sh_out peak above its baseline for q_fc into in, over q_fc (V/fC), with the threshold
    out of the way, and the baseline (V)."""
    control = (f"op\ntran 5n 8u 0 20n\nmeas tran base find v(sh_out) at=0.9u\nmeas tran vpk max v(sh_out) "
               f"from=1u to=8u\nlet g = (vpk - base)/{q_fc:g}\n" + mb.echo(["g", "base"]))
    log = r.run("gain", model_deck(card, p, control, 0.5, q_fc=q_fc), with_cells=False)
    v = mb.values(log)
    return v["g"], v["base"]


# ---------------------------------------------------------------------------------------------------------------
# noise

def transistor_noise(r):
    """The transistor channel's output noise spectrum at sh_out (V^2/Hz) from .noise at the .op, as the noise
    bench (benches/noise.sp: code 16, the threshold pin from the first .op), and its integral (V rms)."""
    fixture = "".join(mb.inline(os.path.join(mb.ROOT, "benches", "fixture.inc")))
    body = f""".param q=1f tq={mb.TQ_S} code=16
{fixture}
.control
op
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
op
destroy all
noise v(xch.sh_out) iq dec 20 {NOISE_F_MIN:g} {NOISE_F_MAX:g}
let vnoise_v = onoise_total
{mb.echo(['vnoise_v'])}
setplot noise1
wrdata tr_noise onoise_spectrum
.endc
.end
"""
    log = r.run("tr_noise", body, outputs=["tr_noise"])
    data = np.loadtxt(os.path.join(r.run_dir, "tr_noise"), ndmin=2)
    return data[:, 0], data[:, 1] ** 2, mb.values(log)["vnoise_v"]


def model_transfer(r, card, p):
    """The model's transfer from a current into in to sh_out (V/A), .ac at the .op."""
    control = (f"op\nac dec 20 {NOISE_F_MIN:g} {NOISE_F_MAX:g}\nlet hr = real(v(sh_out))\nlet hi = imag(v(sh_out))\n"
               f"wrdata mod_ac hr hi")
    r.run("mod_ac", model_deck(card, p, control, 0.5), with_cells=False, outputs=["mod_ac"])
    f, (hr, hi) = mb.ac_data(r.run_dir, "mod_ac")
    return f, hr + 1j * hi


class NoiseSource:
    """The equivalent input noise current: S_i(f) = S_o(f) / |H_model(f)|^2, from the transistors' S_o at sh_out
    and the model's transfer H_model, so that the model's sh_out has the transistors' spectrum."""

    def __init__(self, r, card, p):
        self.f, self.s_out, self.vnoise = transistor_noise(r)
        fm, h = model_transfer(r, card, p)
        self.h2 = np.interp(np.log(self.f), np.log(fm), np.abs(h) ** 2)
        self.s_in = self.s_out / self.h2
        # the share of the transistors' output noise power below each frequency
        df = np.gradient(self.f)
        self.cum = np.cumsum(self.s_out * df) / np.sum(self.s_out * df)
        self.share_synth = float(np.interp(SYNTH_F_HI, self.f, self.cum) - np.interp(SYNTH_F_LO, self.f, self.cum))

    def rice_nu0(self, f_max=NOISE_F_MAX):
        """Rice's rate of up-crossings of the mean (Hz) from the transistors' sh_out spectrum up to f_max."""
        use = self.f <= f_max
        f, s = self.f[use], self.s_out[use]
        return math.sqrt(np.trapezoid(f ** 2 * s, f) / np.trapezoid(s, f))

    def realisation(self, seed, duration, path, dt=NOISE_DT):
        """A noise current of the spectrum S_i (A) sampled every dt from 0 to duration, from numpy's
        default_rng(seed): white Gaussian samples filtered in frequency; written as 'time value' lines."""
        n = int(math.ceil(duration / dt)) + 2
        nfft = 1 << int(math.ceil(math.log2(n)))
        rng = np.random.default_rng(seed)
        w = rng.standard_normal(nfft)
        fk = np.fft.rfftfreq(nfft, dt)
        s = np.zeros_like(fk)
        band = (fk >= SYNTH_F_LO) & (fk <= SYNTH_F_HI)
        s[band] = np.exp(np.interp(np.log(fk[band]), np.log(self.f), np.log(self.s_in)))
        # white samples of unit variance have the one-sided density 2 dt
        x = np.fft.irfft(np.fft.rfft(w) * np.sqrt(s / (2 * dt)), nfft)[:n]
        t = np.arange(n) * dt
        x *= np.clip(t / NOISE_RAMP_S, 0, 1)
        with open(path, "w") as fh:
            fh.write("\n".join(f"{a:.8e} {b:.6e}" for a, b in zip(t, x)))
            fh.write("\n")
        return float(np.std(x))


# ---------------------------------------------------------------------------------------------------------------
# calibration trials with noise

def cal_pwl(volts):
    """cal steps up by each trial's volts at its start (1 ns edge) and back half a period later."""
    pts = ["0 0"]
    for k, v in enumerate(volts):
        t = TRIAL_T0_S + k * TRIAL_S
        th = t + TRIAL_S / 2
        pts += [f"{t:.9e} 0", f"{t + 1e-9:.9e} {v:.6e}", f"{th:.9e} {v:.6e}", f"{th + 1e-9:.9e} 0"]
    lines, line = [], []
    for pt in pts:
        line.append(pt)
        if len(line) == 8:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + "\n+ ".join(lines) + ")"


def trials(r, card, p, noise, charges_fc, seed, vthoff, code=16, tag="trials", model="javlo_fit", keep=False,
           dt=NOISE_DT):
    """One transient of calibration trials (charges_fc, one a trial) with a noise realisation of this seed, sampled
    every dt (the transient's largest step as well).
    Returns per trial the rising edges of disc in the positive half (hits) and in the negative half."""
    n = len(charges_fc)
    tstop = TRIAL_T0_S + n * TRIAL_S
    nfile = f"noise_{tag}.txt"
    noise.realisation(seed, tstop, os.path.join(r.run_dir, nfile), dt)
    volts = [q * 1e-15 / p["Cinj"] for q in charges_fc]
    control = f"save v(disc)\nop\ntran 5n {tstop:.9e} 0 {dt:.0e}\nwrdata {tag} v(disc)\nrusage cputime"
    r.run(tag, model_deck(card, p, control, vthoff, code=code, cal=cal_pwl(volts), noise_file=nfile, model=model),
          with_cells=False, outputs=[tag])
    time, (disc,) = jm.read_wrdata(os.path.join(r.run_dir, tag))
    if not keep:
        os.remove(os.path.join(r.run_dir, nfile))
        os.remove(os.path.join(r.run_dir, tag))
    rises, _ = jm.crossings(time, disc, jm.supply() / 2)
    k = np.floor((rises - TRIAL_T0_S) / TRIAL_S).astype(int)
    half = (rises - TRIAL_T0_S - k * TRIAL_S) >= TRIAL_S / 2
    pos = np.zeros(n, dtype=int)
    neg = np.zeros(n, dtype=int)
    for kk, hh in zip(k, half):
        if 0 <= kk < n:
            (neg if hh else pos)[kk] += 1
    return pos, neg


def noise_run(r, card, p, noise, windows, window_s, seed, vthoff, tag="noise", write_sh=False):
    """No charge: the noise alone for windows x window_s. Returns the rising edges of disc in each window, and
    sh_out's mean and rms deviation (time-weighted, from 10 us on) when write_sh."""
    tstop = 10e-6 + windows * window_s
    nfile = f"noise_{tag}.txt"
    noise.realisation(seed, tstop, os.path.join(r.run_dir, nfile))
    vecs = "v(disc) v(sh_out)" if write_sh else "v(disc)"
    control = f"save {vecs}\nop\ntran 5n {tstop:.9e} 0 {NOISE_DT:.0e}\nwrdata {tag} {vecs}"
    r.run(tag, model_deck(card, p, control, vthoff, noise_file=nfile), with_cells=False, outputs=[tag])
    time, waves = jm.read_wrdata(os.path.join(r.run_dir, tag))
    os.remove(os.path.join(r.run_dir, nfile))
    os.remove(os.path.join(r.run_dir, tag))
    rises, _ = jm.crossings(time, waves[0], jm.supply() / 2)
    k = np.floor((rises - 10e-6) / window_s).astype(int)
    counts = np.bincount(k[(k >= 0) & (k < windows)], minlength=windows)
    out = {"counts": counts}
    if write_sh:
        use = time >= 10e-6
        t, v = time[use], waves[1][use]
        mean = np.trapezoid(v, t) / (t[-1] - t[0])
        rms = math.sqrt(np.trapezoid((v - mean) ** 2, t) / (t[-1] - t[0]))
        up = np.count_nonzero((v[:-1] < mean) & (v[1:] >= mean))
        out.update(mean=mean, rms=rms, nu0=up / (t[-1] - t[0]))
    return out


# ---------------------------------------------------------------------------------------------------------------
# the S-curve's fit

def erf_fit(q, hits, n):
    """Maximum-likelihood fit of efficiency = (1 + erf((q - q50)/(sqrt(2) sigma)))/2 to hits of n trials at each
    charge q. Returns (q50, sigma, their standard errors from the likelihood's curvature)."""
    q, hits, n = (np.asarray(a, dtype=float) for a in (q, hits, n))

    def nll(x):
        eff = 0.5 * (1 + erf((q - x[0]) / (math.sqrt(2) * math.exp(x[1]))))
        eff = np.clip(eff, 1e-12, 1 - 1e-12)
        return -np.sum(hits * np.log(eff) + (n - hits) * np.log(1 - eff))

    frac = hits / n
    q0 = float(np.interp(0.5, frac, q)) if np.all(np.diff(frac) >= 0) else float(q[np.argmin(np.abs(frac - 0.5))])
    sol = minimize(nll, [q0, math.log(max(0.05 * (q[-1] - q[0]), 1e-3))], method="Nelder-Mead",
                   options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
    q50, sig = sol.x[0], math.exp(sol.x[1])
    # standard errors: the inverse of the numerical Hessian of the log-likelihood in (q50, sigma)
    def nll2(a, b):
        return nll([a, math.log(b)])
    h = np.zeros((2, 2))
    d = [max(1e-4, 1e-3 * sig), max(1e-4, 1e-3 * sig)]
    x0 = [q50, sig]
    for i in range(2):
        for j in range(2):
            xpp, xpm, xmp, xmm = list(x0), list(x0), list(x0), list(x0)
            xpp[i] += d[i]; xpp[j] += d[j]
            xpm[i] += d[i]; xpm[j] -= d[j]
            xmp[i] -= d[i]; xmp[j] += d[j]
            xmm[i] -= d[i]; xmm[j] -= d[j]
            h[i, j] = (nll2(*xpp) - nll2(*xpm) - nll2(*xmp) + nll2(*xmm)) / (4 * d[i] * d[j])
    try:
        cov = np.linalg.inv(h)
        err = [math.sqrt(max(cov[0, 0], 0)), math.sqrt(max(cov[1, 1], 0))]
    except np.linalg.LinAlgError:
        err = [math.nan, math.nan]
    return q50, sig, err[0], err[1]


def write_json(r, name, data):
    def conv(o):
        if isinstance(o, np.ndarray):
            return o.tolist()
        if isinstance(o, (np.integer,)):
            return int(o)
        if isinstance(o, (np.floating,)):
            return float(o)
        raise TypeError(type(o))
    with open(os.path.join(r.run_dir, name), "w") as f:
        json.dump(data, f, default=conv, indent=1)
