"""Model bench (a signoff command bench): the Verilog-A channel model against the transistors, at one corner
(rows model_agreement and model_inl; DR-9).

At the corner that $SIGNOFF_HEADER sets, with the cells of $SIGNOFF_NETLIST (the drawn core's extraction, the csa
and bias from their schematics), in $SIGNOFF_DIR:

 1. the transistor channel (spice/javlo_channel.spice in benches/fixture.inc, code 16, vth 163 mV above the
    nominal vref as in the tot bench): its operating levels, and its ToT at 3, 8 and 20 fC (one transient each,
    from the .op, 5 ns first step and 20 ns maximum as in the tot bench);
 2. each block alone, biased by the bias cell, with ideal sources for its neighbours at the channel's levels:
      csa      ac of csa_out and in for a current into in (38 pF strip, Cc's load as 0.55 pF to an ac ground),
               ac from cal, and transients of 20 fC (the reset's recovery, 200 us) and 60 fC (csa_out's clip);
      shaper   ac of fb, shx and sh_out for csa_out, with a linear blr stand-in of known g_b, and a transient
               of a -250 mV then +250 mV step of csa_out (the saturated levels);
      blr      dc sweep of its current into fb against sense - vref from -0.3 to +0.6 V (far past the shaper's
               saturated swing, so a recovery current that never saturates is seen as such), and its ac;
      trimdac  vth_ch - vth at codes 0, 16 and 31, and its output resistance;
      comparator trip points (a slow triangle on inp, inn at vth_ch's level) and the delay at 20 mV overdrive;
 3. the model's parameters from these (numpy, scipy least squares): written to javlo_fit.inc in the run folder;
 4. the model in ngspice (build/model/javlo_channel.osdi, loaded by signoff's [spice] osdi) in the same
    fixture: its ToT at 3, 8 and 20 fC, and its code over 3-20 fC in 0.5 fC steps.

The code is tot_counter's (rtl/tot_counter.sv): the number of rising edges of the 5 MHz clock at which disc is
high, with a fixed clock phase: rising edges at 0.1 us + k 0.2 us, the charge at 1 us. The INL is the largest
distance of the code from its least-squares straight line over 3-20 fC, as a share of code(20 fC) - code(3 fC).

Prints: tot_error_pct (|model - transistors| / transistors at 8 fC, %), inl_pct, tot_error_3fc_pct,
tot_error_20fc_pct, the ToTs, and every fitted parameter. Exits non-zero when a simulation or a fit fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD_S = 200e-9           # tot_counter's 5 MHz clock
CLOCK_T0_S = 0.1e-6         # its rising edges at CLOCK_T0_S + k PERIOD_S (fixed phase)
TQ_S = 1e-6                 # time of the charge in every transient
C_STRIP = 38e-12            # the strip model of benches/fixture.inc
C_LOAD_CSA = 0.55e-12       # csa bench: Cc's load on csa_out, as an ideal capacitor to an ac ground
G_STANDIN = 35e-9           # shaper bench: the blr stand-in's transconductance (S)
COMPARE_FC = (3.0, 8.0, 20.0)
SWEEP_FC = [3.0 + 0.5 * k for k in range(35)]   # 3 to 20 fC
TRAN = "5n {tstop} 0 20n"   # the tot bench's transient settings


# ---------------------------------------------------------------------------------------------------------------
# decks and runs

def inline(path):
    """A deck file's lines with `.include $ROOT/...` replaced by the file's text, and $ROOT made the root."""
    out = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            out.extend(inline(os.path.join(ROOT, words[1][len("$ROOT/"):])))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return out


def block_nodesets(nodes):
    """.nodeset lines of benches/nodeset.inc for a block deck: the channel's names (xch.NET, xch.xcsa.NET) as
    the block deck names them (NET, xcsa.NET), only for the nodes the deck has."""
    lines = []
    for line in open(os.path.join(ROOT, "benches", "nodeset.inc")):
        if not line.lower().startswith(".nodeset"):
            continue
        for item in re.findall(r"v\(([^)]+)\)=(\S+)", line):
            name = item[0].replace("xch.", "", 1)
            head = name.split(".")[0]
            if head in nodes:
                lines.append(f".nodeset v({name})={item[1]}")
    return "\n".join(lines)


class Runner:
    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.header = open(os.environ["SIGNOFF_HEADER"]).read()
        self.cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        self.cpu = {}

    def run(self, name, body, with_cells=True, outputs=()):
        """Write NAME.sp (title, header, cells, body) and run ngspice in batch mode in the run folder. Returns the
        log; exits non-zero on an error, a failed step, the transient fallback of the .op, or a missing output."""
        deck = os.path.join(self.run_dir, name + ".sp")
        with open(deck, "w") as f:
            f.write(f"* Javlo model bench: {name}\n")
            f.write(self.header + "\n")
            if with_cells:
                f.write(self.cells + "\n")
            f.write(body)
            if not body.rstrip().endswith(".end"):
                f.write("\n.end\n")
        for out in outputs:
            path = os.path.join(self.run_dir, out)
            if os.path.exists(path):
                os.remove(path)
        t0 = os.times()
        proc = subprocess.run(["ngspice", "-b", deck], cwd=self.run_dir, capture_output=True, text=True)
        t1 = os.times()
        self.cpu[name] = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
        log = proc.stdout + proc.stderr
        with open(os.path.join(self.run_dir, name + ".log"), "w") as f:
            f.write(log)
        problems = []
        if proc.returncode != 0:
            problems.append(f"ngspice exited with {proc.returncode}")
        for line in log.splitlines():
            low = line.lower()
            if (low.startswith("error") or "error:" in low or "timestep too small" in low
                    or "transient op" in low or "cannot open" in low or "no such vector" in low):
                problems.append(line.strip())
        for out in outputs:
            if not os.path.exists(os.path.join(self.run_dir, out)):
                problems.append(f"{out} was not written")
        if problems:
            print(f"{name}: the simulation failed (see {name}.log):", file=sys.stderr)
            for p in problems[:20]:
                print("  " + p, file=sys.stderr)
            sys.exit(1)
        return log


def values(log):
    """The 'name = number' lines that a deck echoed."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def load(run_dir, name):
    time, waves = jm.read_wrdata(os.path.join(run_dir, name))
    return time, waves


def echo(names):
    return "\n".join(f'echo "{n} = $&{n}"' for n in names)


def tstop_of(q_fc):
    """Long enough for a ToT of 2.6 us/fC (beyond the slowest corner's slope) and the return below threshold."""
    return f"{1 + 2.6 * q_fc + 8:.0f}u"


# ---------------------------------------------------------------------------------------------------------------
# 1. the transistor channel

def channel(r):
    fixture = "".join(inline(os.path.join(ROOT, "benches", "fixture.inc")))
    trans = []
    for q in COMPARE_FC:
        trans.append(f"alterparam q = {q:g}f\nreset\ntran {TRAN.format(tstop=tstop_of(q))}\n"
                     f"wrdata chan_{q:g}f v(disc) v(xch.sh_out) v(xch.csa_out)\ndestroy all")
    levels = ["v_in", "v_csa_out", "v_vrefc", "v_sh_out", "v_vref", "v_sh_in", "v_shx", "v_vth_ch", "v_vth",
              "v_vcl", "i_dd"]
    body = f""".param q=3f tq={TQ_S} code=16
{fixture}
.control
op
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
op
let v_in = v(in)
let v_csa_out = v(xch.csa_out)
let v_vrefc = v(xch.vrefc)
let v_sh_out = v(xch.sh_out)
let v_vref = v(xch.vref)
let v_sh_in = v(xch.sh_in)
let v_shx = v(xch.xsh.shx)
let v_vth_ch = v(xch.vth_ch)
let v_vth = v(vth)
let v_vcl = v(xch.vcl)
let i_dd = -i(vdd)
{echo(levels)}
destroy all
{chr(10).join(trans)}
rusage
.endc
.end
"""
    log = r.run("channel", body, outputs=[f"chan_{q:g}f" for q in COMPARE_FC])
    lv = values(log)
    missing = [n for n in levels if n not in lv]
    if missing:
        raise SystemExit(f"channel: levels not printed: {missing}")
    tots = {}
    vdd = jm.supply()
    for q in COMPARE_FC:
        time, (disc, _sh, _co) = load(r.run_dir, f"chan_{q:g}f")
        t = jm.tot(time, disc, vdd / 2)
        if t is None or math.isinf(t):
            raise SystemExit(f"channel: no complete discriminator pulse at {q:g} fC")
        tots[q] = t
    return lv, tots


BIAS = "xbias vbp vbn vcasp vcasn vref vrefc vcl vdd 0 bias\nvdd vdd 0 {vdd}\n"
BIAS_NODES = {"vbp", "vbn", "vcasp", "vcasn", "vref", "vrefc", "vcl"}


# ---------------------------------------------------------------------------------------------------------------
# 2. block benches

def csa_block(r, lv):
    body = f"""{BIAS}
xcsa in csa_out cal vbn vbp vcasn vcasp vrefc vdd 0 csa
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p
.param q=20f
iq 0 in dc 0 ac 1 pulse(0 {{q/10n}} {TQ_S} 1n 1n 9n 1)
vcal cal 0 dc 0 ac 0
cld csa_out ldn {C_LOAD_CSA}
vld ldn 0 {lv['v_sh_in']:.6f}
{block_nodesets(BIAS_NODES | {'in', 'csa_out', 'xcsa'})}
.control
op
let v_in0 = v(in)
let v_out0 = v(csa_out)
{echo(['v_in0', 'v_out0'])}
ac dec 20 1k 30meg
let hor = real(v(csa_out))
let hoi = imag(v(csa_out))
let hir = real(v(in))
let hii = imag(v(in))
wrdata csa_ac hor hoi hir hii
alter @iq[acmag] = 0
alter @vcal[acmag] = 1
ac dec 20 1k 30meg
let hcr = real(v(csa_out))
let hci = imag(v(csa_out))
wrdata csa_cal hcr hci
destroy all
tran 5n 200u 0 50n
wrdata csa_tr20 v(csa_out) v(in)
destroy all
alterparam q = 60f
reset
tran 5n 8u 0 20n
wrdata csa_tr60 v(csa_out) v(in)
.endc
.end
"""
    log = r.run("csa", body, outputs=["csa_ac", "csa_cal", "csa_tr20", "csa_tr60"])
    return values(log)


def shaper_block(r, lv):
    vco = lv["v_csa_out"]
    body = f"""{BIAS}
vco csa_out 0 dc {vco:.6f} ac 1 pwl(0 {vco:.6f} 1u {vco:.6f} 1.01u {vco - 0.25:.6f} 15u {vco - 0.25:.6f} 15.01u {vco:.6f})
xsh csa_out sh_out sh_in vbn vbp vcasn vdd 0 shaper
gblr 0 sh_in cur='{G_STANDIN}*(v(sh_out)-v(vref))'
cout sh_out 0 10f
{block_nodesets(BIAS_NODES | {'sh_out', 'sh_in', 'xsh'})}
.control
op
let v_fb0 = v(sh_in)
let v_shx0 = v(xsh.shx)
let v_out0 = v(sh_out)
{echo(['v_fb0', 'v_shx0', 'v_out0'])}
ac dec 20 1k 100meg
let ffr = real(v(sh_in))
let ffi = imag(v(sh_in))
let fxr = real(v(xsh.shx))
let fxi = imag(v(xsh.shx))
let for = real(v(sh_out))
let foi = imag(v(sh_out))
wrdata sh_ac ffr ffi fxr fxi for foi
destroy all
tran 5n 28u 0 20n
meas tran out_max max v(sh_out) from=1u to=14u
meas tran shx_max max v(xsh.shx) from=1u to=14u
meas tran out_min min v(sh_out) from=15u to=28u
meas tran shx_min min v(xsh.shx) from=15u to=28u
{echo(['out_max', 'shx_max', 'out_min', 'shx_min'])}
wrdata sh_tr v(sh_out) v(xsh.shx)
.endc
.end
"""
    log = r.run("shaper", body, outputs=["sh_ac", "sh_tr"])
    return values(log)


def blr_block(r, lv):
    body = f"""{BIAS}
vd vd 0 dc 0 ac 0
esense sense vref vd 0 1
vfbs fbs 0 {lv['v_sh_in']:.6f}
vfb sh_in fbs 0
xblr sense vref sh_in vcl vbn vbp vdd 0 blr
{block_nodesets(BIAS_NODES | {'xblr'})}
.control
op
dc vd -0.3 0.6 0.005 vfbs {lv['v_sh_in'] - 0.2:.6f} {lv['v_sh_in']:.6f} 0.1
let ib = i(vfb)
wrdata blr_dc ib
destroy all
alter @vd[acmag] = 1
ac dec 20 1k 30meg
let ybr = real(i(vfb))
let ybi = imag(i(vfb))
wrdata blr_ac ybr ybi
.endc
.end
"""
    r.run("blr", body, outputs=["blr_dc", "blr_ac"])


def trimdac_block(r, lv):
    vth = lv["v_vth"]
    body = f"""{BIAS}
.param code=16 itest=0
vvth vth 0 {vth:.6f}
vt4 t4 0 {{vdd*(floor(code/16+0.01) - 2*floor(code/32+0.01))}}
vt3 t3 0 {{vdd*(floor(code/8+0.01)  - 2*floor(code/16+0.01))}}
vt2 t2 0 {{vdd*(floor(code/4+0.01)  - 2*floor(code/8+0.01))}}
vt1 t1 0 {{vdd*(floor(code/2+0.01)  - 2*floor(code/4+0.01))}}
vt0 t0 0 {{vdd*(floor(code+0.01)    - 2*floor(code/2+0.01))}}
itest 0 vth_ch {{itest}}
xdac vth vth_ch t4 t3 t2 t1 t0 vbp vdd 0 trimdac
{block_nodesets(BIAS_NODES | {'vth_ch'})}
.control
op
let dv16 = v(vth_ch) - v(vth)
{echo(['dv16'])}
alterparam code = 0
reset
op
let dv0 = v(vth_ch) - v(vth)
{echo(['dv0'])}
alterparam code = 31
reset
op
let dv31 = v(vth_ch) - v(vth)
{echo(['dv31'])}
alterparam code = 16
alterparam itest = 1n
reset
op
let dv16t = v(vth_ch) - v(vth)
{echo(['dv16t'])}
.endc
.end
"""
    return values(r.run("trimdac", body))


def comparator_block(r, lv):
    inn = lv["v_vth_ch"]
    lo, hi = inn - 0.10, inn + 0.15
    body = f"""{BIAS}
.param ktri=1 kstp=0 vstep=0
vinn inn 0 {inn:.6f}
vtri xi 0 pwl(0 {{{lo:.6f}*ktri}} 20u {{{hi:.6f}*ktri}} 40u {{{lo:.6f}*ktri}})
vstp inp xi pwl(0 {{{inn - 0.05:.6f}*kstp}} 1u {{{inn - 0.05:.6f}*kstp}} 1.001u {{vstep*kstp}})
xcmp inp inn disc vbn vbp vdd 0 comparator
{block_nodesets(BIAS_NODES | {'disc'})}
.control
tran 20n 40u
meas tran vrise find v(inp) when v(disc)={{vdd/2}} rise=1
meas tran vfall find v(inp) when v(disc)={{vdd/2}} fall=1
let trip_rise = vrise - {inn:.6f}
let trip_fall = vfall - {inn:.6f}
{echo(['trip_rise', 'trip_fall'])}
let vs = vrise + 0.02
alterparam ktri = 0
alterparam kstp = 1
alterparam vstep = $&vs
reset
tran 0.2n 1.5u
meas tran tcross when v(disc)={{vdd/2}} rise=1
let delay = tcross - 1.0005u
{echo(['delay'])}
.endc
.end
"""
    return values(r.run("comparator", body))


# ---------------------------------------------------------------------------------------------------------------
# 3. fits

def ac_data(run_dir, name):
    data = np.loadtxt(os.path.join(run_dir, name), ndmin=2)
    f = data[:, 0]
    cols = [data[:, k + 1] for k in range(0, data.shape[1], 2)]
    return f, cols


def fit_csa(r, lv, cv):
    f, (hor, hoi, hir, hii) = ac_data(r.run_dir, "csa_ac")
    _, (hcr, hci) = ac_data(r.run_dir, "csa_cal")
    s = 2j * np.pi * f
    ho = hor + 1j * hoi
    hi = hir + 1j * hii
    hc = hcr + 1j * hci
    # the injection capacitor: csa_out for 1 V on cal over csa_out for 1 A into in is s Cinj (both through the
    # same loop), mid-band
    band = (f > 5e3) & (f < 2e5)
    cinj = float(np.median(np.real(hc[band] / (s[band] * ho[band]))))

    def model(p):
        cf1, cin, gm1, a0, cl, gr, gz, tz = np.exp(p)
        ct = C_STRIP + cin + cinj
        y11 = s * (ct + cf1)
        y12 = -s * cf1 - gr
        y21 = gm1 - s * cf1
        y22 = gm1 / a0 + s * (cl + C_LOAD_CSA + cf1) + gz * s * tz / (1 + s * tz)
        det = y11 * y22 - y12 * y21
        return y22 / det, -y21 / det       # v_in, v_out for 1 A into in

    use = (f > 2e3) & (f < 3e6)

    def resid(p):
        vi, vo = model(p)
        return np.concatenate([np.log(np.abs(vo[use] / ho[use])), np.angle(vo[use] / ho[use]),
                               0.3 * np.log(np.abs(vi[use] / hi[use])), 0.3 * np.angle(vi[use] / hi[use])])

    p0 = np.log([100e-15, 5e-12, 1e-3, 5000, 0.1e-12, 2e-9, 0.3e-6, 3e-6])
    sol = least_squares(resid, p0)
    cf1, cin, gm1, a0, cl, gr, gz, tz = np.exp(sol.x)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))

    # the reset's largest current I_r and the time constant tau_r of its two slow stages, from the recovery of
    # csa_out after 20 fC (from 3 us after the charge, when the shaping is over): csa_out rises as the reset's
    # current, through the two stages from zero at the charge, takes charge off in, with the capacitance
    # Cf1 (1 + 1/A0) + (C_strip + C_in + Cinj)/A0 that csa_out sees from in
    t, (vo, _vi) = jm.read_wrdata(os.path.join(r.run_dir, "csa_tr20"))
    c_eff = cf1 * (1 + 1 / a0) + (C_STRIP + cin + cinj) / a0
    tg = np.arange(TQ_S + 3e-6, t[-1], 0.1e-6)
    vg = np.interp(tg, t, vo)
    v_ref_c = float(cv["v_out0"])

    def recovery(p):
        i_r, tau = np.exp(p)
        dt = tg[1] - tg[0]
        v, i1, i2 = vg[0], 0.0, 0.0
        # the stages start from zero at the charge: their state 3 us later, with csa_out at its low level
        x0 = v_ref_c - vg[0]
        target0 = i_r * math.tanh(gr * x0 / i_r)
        u = 3e-6 / tau
        i1 = target0 * (1 - math.exp(-u))
        i2 = target0 * (1 - (1 + u) * math.exp(-u))
        out = np.empty_like(tg)
        for k in range(tg.size):
            out[k] = v
            target = i_r * math.tanh(gr * (v_ref_c - v) / i_r)
            i1 += (target - i1) * dt / tau
            i2 += (i1 - i2) * dt / tau
            v += i2 * dt / c_eff
        return out

    sol_r = least_squares(lambda p: (recovery(p) - vg) * 1e3, np.log([80e-12, 10e-6]),
                          bounds=(np.log([1e-12, 0.1e-6]), np.log([2e-9, 1e-3])))
    i_r, tau_r = np.exp(sol_r.x)
    slope = float(np.polyfit(tg[-200:], vg[-200:], 1)[0])
    t60, (vo60, _) = jm.read_wrdata(os.path.join(r.run_dir, "csa_tr60"))
    v_clo = float(np.min(vo60))
    return dict(Cf1=cf1, Cinj=cinj, C_in=cin, A0=a0, gm1=gm1, C_L=cl, G_z=gz, tau_z=tz, g_r=gr, I_r=i_r,
                tau_r=tau_r,
                V_clo=v_clo, fit_rms_csa=rms, fit_rms_reset_mv=float(np.sqrt(np.mean(sol_r.fun ** 2))),
                reset_slope_v_per_s=slope)


def fit_shaper(r, lv, sv):
    f, (ffr, ffi, fxr, fxi, forr, foi) = ac_data(r.run_dir, "sh_ac")
    s = 2j * np.pi * f
    hf = ffr + 1j * ffi
    hx = fxr + 1j * fxi
    ho = forr + 1j * foi
    band = (f > 1e3) & (f < 3e6)
    a_sf = float(np.median(np.abs(ho[band] / hx[band])))

    def model(p):
        cc, cf2, cfb, gm2, a2, cx = np.exp(p)
        y11 = s * (cc + cf2 + cfb)
        y12 = -s * cf2 - G_STANDIN * a_sf
        y21 = gm2 - s * cf2
        y22 = gm2 / a2 + s * (cx + cf2)
        det = y11 * y22 - y12 * y21
        vf = s * cc * y22 / det
        vx = -s * cc * y21 / det
        return vf, vx

    use = (f > 1e3) & (f < 3e7)

    def resid(p):
        vf, vx = model(p)
        return np.concatenate([np.log(np.abs(vx[use] / hx[use])), np.angle(vx[use] / hx[use]),
                               0.5 * np.log(np.abs(vf[use] / hf[use])), 0.5 * np.angle(vf[use] / hf[use])])

    p0 = np.log([0.55e-12, 16e-15, 30e-15, 20e-6, 300, 0.35e-12])
    sol = least_squares(resid, p0)
    cc, cf2, cfb, gm2, a2, cx = np.exp(sol.x)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    v_fb0, v_shx0, v_out0 = lv["v_sh_in"], lv["v_shx"], lv["v_sh_out"]
    v_gs = v_shx0 - v_out0 / a_sf
    return dict(Cc=cc, Cf2=cf2, C_fb=cfb, gm2=gm2, A2=a2, Cx=cx, A_sf=a_sf, V_fb0=v_fb0, V_shx0=v_shx0,
                V_gs=v_gs, V_sat=sv["out_max"], V_slo=sv["out_min"], fit_rms_shaper=rms)


def softplus(x, s):
    return np.where(x > 30 * s, x, s * np.log1p(np.exp(np.minimum(x, 30 * s) / s)))


def blr_current(vd, fb, fb0, gb, ip, inn, p, lam_p, vk_p, lam_n, vk_n, v_bos):
    """The model's blr current (model/javlo_channel.va): the pair's split (1 +- K)/2 of I_rec and I_recn, each
    scaled by its output mirror's exp(lam (fb - V_fb0)) (1 - exp(-fb/vk)) / (1 - exp(-V_fb0/vk))."""
    i_m = 0.5 * (ip + inn)
    x = gb * (vd - v_bos) / i_m
    k = x / (1 + np.abs(x) ** (2 * p)) ** (1 / (2 * p))
    f = softplus(fb, 5e-3)
    kp = np.exp(lam_p * (fb - fb0)) * (1 - np.exp(-f / vk_p)) / (1 - np.exp(-fb0 / vk_p))
    kn = np.exp(lam_n * (fb - fb0)) * (1 - np.exp(-f / vk_n)) / (1 - np.exp(-fb0 / vk_n))
    return 0.5 * (1 + k) * ip * kp - 0.5 * (1 - k) * inn * kn


def fit_blr(r, lv):
    # the dc sweep at three levels of fb (V_fb0 - 0.2 V, - 0.1 V, V_fb0), one after the other
    data = np.loadtxt(os.path.join(r.run_dir, "blr_dc"), ndmin=2)
    vd_all, ib_all = data[:, 0], data[:, 1]
    n = vd_all.size // 3
    if n * 3 != vd_all.size:
        raise SystemExit(f"blr: the dc sweep has {vd_all.size} points, not three sweeps")
    v_fb0 = lv["v_sh_in"]
    dfb = np.repeat([-0.2, -0.1, 0.0], n)
    vd, ib = vd_all[2 * n:], ib_all[2 * n:]          # at fb's own level
    # offset: the zero of the current near balance
    k = np.nonzero((ib[:-1] <= 0) & (ib[1:] > 0) | (ib[:-1] >= 0) & (ib[1:] < 0))[0]
    near = k[np.argmin(np.abs(vd[k]))] if k.size else int(np.argmin(np.abs(ib)))
    v_bos = float(vd[near] - ib[near] * (vd[near + 1] - vd[near]) / (ib[near + 1] - ib[near]))
    sel = np.abs(vd - v_bos) < 0.0101
    g0 = float(np.polyfit(vd[sel], ib[sel], 1)[0])
    i_pos0 = float(np.max(ib))
    i_neg0 = float(-np.min(ib))
    scale = max(i_pos0, i_neg0)

    def resid(p):
        gb, ip, inn, pb = np.exp(p[:4])
        vk_p, vk_n = np.exp(p[5]), np.exp(p[7])
        return (blr_current(vd_all, v_fb0 + dfb, v_fb0, gb, ip, inn, 1 + pb, p[4], vk_p, p[6], vk_n, p[8])
                - ib_all) / scale

    p0 = np.concatenate([np.log([g0, i_pos0, i_neg0, 0.5]), [1.0, np.log(0.05), 1.0, np.log(0.05), v_bos]])
    # vk no lower than 10 mV: the sweeps (fb >= V_fb0 - 0.2 V) cannot tell a smaller one from 10 mV, and one at
    # 1 mV kept the sinking mirror's full current at fb = 0, where its drain has no voltage, which gave the model
    # of the planted blr fault a false operating point (fb at 0, sh_out saturated) at slow_hot
    lo = np.concatenate([np.log([g0 / 3, i_pos0 / 2, i_neg0 / 2, 1e-3]),
                         [0.0, np.log(1e-2), 0.0, np.log(1e-2), v_bos - 0.05]])
    hi = np.concatenate([np.log([g0 * 3, i_pos0 * 10, i_neg0 * 10, 20]),
                         [10.0, np.log(10.0), 10.0, np.log(10.0), v_bos + 0.05]])
    sol = least_squares(resid, p0, bounds=(lo, hi))
    gb, ip, inn, pb = np.exp(sol.x[:4])
    lam_p, vk_p, lam_n, vk_n = float(sol.x[4]), float(np.exp(sol.x[5])), float(sol.x[6]), float(np.exp(sol.x[7]))
    v_bos = float(sol.x[8])
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))

    f, (ybr, ybi) = ac_data(r.run_dir, "blr_ac")
    y = ybr + 1j * ybi
    s = 2j * np.pi * f
    use = (f > 1e3) & (f < 1e7)

    def resid_ac(p):
        g, tau = np.exp(p)
        m = g / (1 + s[use] * tau)
        return np.concatenate([np.log(np.abs(m / y[use])), np.angle(m / y[use])])

    sol2 = least_squares(resid_ac, np.log([abs(y[0]), 50e-9]))
    g_ac, tau_b = np.exp(sol2.x)
    return dict(g_b=gb, I_rec=ip, I_recn=inn, p_b=1 + pb, lam_p=lam_p, vk_p=vk_p, lam_n=lam_n, vk_n=vk_n,
                V_bos=v_bos, tau_b=tau_b,
                fit_rms_blr=rms,
                g_b_ac=g_ac, i_max_sweep=i_pos0)


def fit_trimdac(tv):
    lsb = (tv["dv31"] - tv["dv0"]) / 31
    r_t = (tv["dv16t"] - tv["dv16"]) / 1e-9
    return dict(R_t=r_t, I_lsb=lsb / r_t, V_tos=tv["dv16"])


def fit_comparator(cv):
    hys = cv["trip_rise"] - cv["trip_fall"]
    return dict(V_trr=cv["trip_rise"], V_hys=hys, tau_c=cv["delay"] / math.log(2))


# ---------------------------------------------------------------------------------------------------------------
# 4. the model

MODEL_ORDER = ["Cf1", "Cinj", "C_in", "A0", "gm1", "C_L", "G_z", "tau_z", "V_in0", "V_refc", "I_r", "g_r", "tau_r", "V_clo",
               "V_chi",
               "Cc", "Cf2", "C_fb", "gm2", "A2", "Cx", "V_fb0", "V_shx0", "A_sf", "V_gs", "V_sat", "V_slo",
               "V_ref", "V_bos", "g_b", "I_rec", "I_recn", "p_b", "lam_p", "vk_p", "lam_n", "vk_n", "tau_b",
               "R_t", "I_lsb", "V_tos", "V_trr", "V_hys", "tau_c", "I_dd"]


def model_card(name, p):
    lines = [f".model {name} javlo_channel"]
    for k in MODEL_ORDER:
        lines.append(f"+ {k}={p[k]:.6g}")
    return "\n".join(lines) + "\n"


def model_runs(r, card, vthoff):
    """The model in the fixture's circuit: ToT at the compared charges and the sweep, disc written per charge."""
    charges = sorted(set(COMPARE_FC) | set(SWEEP_FC))
    runs = []
    for q in charges:
        runs.append(f"alterparam q = {q:g}f\nreset\ntran 5n {tstop_of(q)} 0 20n\nwrdata mod_{q:g}f v(disc) "
                    f"v(sh_out) v(csa_out)\ndestroy all")
    body = f"""{card}
.param q=3f code=16
vdd vdd 0 {{vdd}}
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p
iq 0 in dc 0 pulse(0 {{q/10n}} {TQ_S} 1n 1n 9n 1)
vcal cal 0 0
vvth vth_src 0 {{{r.p['V_ref']:.6f} + {vthoff}}}
rvth vth_src vth 1k
vt4 t4 0 {{vdd*(floor(code/16) - 2*floor(code/32))}}
vt3 t3 0 {{vdd*(floor(code/8) - 2*floor(code/16))}}
vt2 t2 0 {{vdd*(floor(code/4) - 2*floor(code/8))}}
vt1 t1 0 {{vdd*(floor(code/2) - 2*floor(code/4))}}
vt0 t0 0 {{vdd*(code - 2*floor(code/2))}}
nch in cal vth t4 t3 t2 t1 t0 disc vdd 0 csa_out sh_out vth_ch vref javlo_fit
.control
op
{chr(10).join(runs)}
.endc
.end
"""
    r.run("model", body, with_cells=False, outputs=[f"mod_{q:g}f" for q in charges])
    tots, codes = {}, {}
    vdd = jm.supply()
    for q in charges:
        time, (disc, _sh, _co) = load(r.run_dir, f"mod_{q:g}f")
        t = jm.tot(time, disc, vdd / 2)
        if t is None or math.isinf(t):
            raise SystemExit(f"model: no complete discriminator pulse at {q:g} fC")
        tots[q] = t
        codes[q] = counter_code(time, disc, vdd / 2)
    return tots, codes


def counter_code(time, disc, level):
    """tot_counter's code: rising clock edges (CLOCK_T0_S + k PERIOD_S) at which disc is above level, 255 at most."""
    rises, falls = jm.crossings(time, disc, level)
    r0 = rises[0]
    f0 = falls[falls > r0][0]
    k_first = math.ceil((r0 - CLOCK_T0_S) / PERIOD_S)
    k_last = math.floor((f0 - CLOCK_T0_S) / PERIOD_S)
    return min(255, max(0, k_last - k_first + 1))


def vthoff_of_fixture():
    for line in open(os.path.join(ROOT, "benches", "fixture.inc")):
        m = re.match(r"\.param\s+vthoff\s*=\s*(\S+)", line.strip(), re.I)
        if m:
            v = m.group(1).lower()
            return float(v[:-1]) * 1e-3 if v.endswith("m") else float(v)
    raise SystemExit("benches/fixture.inc has no vthoff")


# ---------------------------------------------------------------------------------------------------------------

def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = jm.supply()
    r = Runner(run_dir)

    lv, tot_tr = channel(r)
    cv = csa_block(r, lv)
    sv = shaper_block(r, lv)
    blr_block(r, lv)
    tv = trimdac_block(r, lv)
    kv = comparator_block(r, lv)

    p = {}
    p.update(fit_csa(r, lv, cv))
    p.update(fit_shaper(r, lv, sv))
    p.update(fit_blr(r, lv))
    p.update(fit_trimdac(tv))
    p.update(fit_comparator(kv))
    p.update(V_in0=cv["v_in0"], V_refc=cv["v_out0"], V_chi=vdd - 0.1, V_ref=lv["v_vref"], I_dd=lv["i_dd"])
    r.p = p
    card = model_card("javlo_fit", p)
    with open(os.path.join(run_dir, "javlo_fit.inc"), "w") as f:
        f.write(f"* javlo_fit: the channel model's parameters fitted by scripts/model_bench.py at {corner}\n")
        f.write(card)

    tot_mod, codes = model_runs(r, card, vthoff_of_fixture())

    print(f"model bench at {corner}")
    for k in MODEL_ORDER + ["fit_rms_csa", "fit_rms_shaper", "fit_rms_blr", "g_b_ac", "i_max_sweep"]:
        print(f"  {k:14s} {p[k]:.5g}")
    for q in COMPARE_FC:
        print(f"ToT at {q:g} fC: transistors {tot_tr[q] * 1e6:.3f} us, model {tot_mod[q] * 1e6:.3f} us")
    qs = np.array(SWEEP_FC)
    cs = np.array([codes[q] for q in SWEEP_FC], dtype=float)
    a, b = np.polyfit(qs, cs, 1)
    dev = cs - (a * qs + b)
    span = codes[20.0] - codes[3.0]
    inl = float(np.max(np.abs(dev)) / span * 100)
    print("model codes, 3-20 fC in 0.5 fC steps: " + " ".join(str(int(c)) for c in cs))
    print(f"code line: {a:.3f} counts/fC, intercept {b:.2f}; largest deviation {np.max(np.abs(dev)):.2f} counts")
    for name, cpu in r.cpu.items():
        print(f"  ngspice CPU {name}: {cpu:.1f} s")
    err = {q: abs(tot_mod[q] - tot_tr[q]) / tot_tr[q] * 100 for q in COMPARE_FC}
    figures = {
        "tot_tr_8fc_us": tot_tr[8.0] * 1e6,
        "tot_model_8fc_us": tot_mod[8.0] * 1e6,
        "tot_error_3fc_pct": err[3.0],
        "tot_error_20fc_pct": err[20.0],
        "code_span": span,
        "inl_pct": inl,
        "tot_error_pct": err[8.0],
    }
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
