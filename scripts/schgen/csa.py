"""csa leaf: writes xschem/csa.sch and xschem/csa.sym. Run from the repository root: python3 scripts/schgen/csa.py

PMOS-input simple-cascode charge-sensitive amplifier. DC feedback in two paths, both at nA levels so that the
operating point is well conditioned:
  reset   NMOS pair at ~20 nA, its out-side current divided 1:100 by a PMOS mirror into `in`: ~100 pA at
          balance, 0 to ~200 pA, so a pulse is restored by at most ~100 pA (Cf1 discharged at ~1 mV/us);
  leakage an integrating OTA at ~2 nA into a cmim (CINT) drives a degenerated PMOS V-I converter whose current,
          divided 50:1 by an NMOS mirror, sinks the input's gate current from `in` (range 0 to > 2x the
          fast_hot gate current). Its gain is kept low (V-I degenerated, OTA at nA) so that the slow loop is
          well damped against the reset path's ~1.5 nS. The OTA's output is folded (symmetrical OTA) so that
          vint may sit wherever the V-I needs it at every corner; its NMOS mirror is long and narrow because
          sg13_lv NMOS of a few um leak nA at VGS = 0 at fast_hot.
Headroom at 1.08 V: vrefc = VDD - I_u RX (bias) leaves M1 I_u RCP (~4 U_T + margin, PTAT) and M2 ~0.1 V above its
V_DSsat at both slow corners; the cascoded NMOS load below out keeps >= 0.25 V for a 20 fC swing.
Every node of the DC loop carries >= ~1 nA except MA4 (~75 pA into in), so Newton finds the operating point.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from schgen import write_leaf  # noqa: E402



def rppd_l(R, w):
    """rppd length (um) for R (ohm) at width w (um): R = 35e-6/w ohm.m per head x2 + 260 ohm/sq (typ)."""
    return (R - 70e-6 / (w * 1e-6)) * (w + 0.006) / 260.0


def cmim_side(C):
    """side (um) of a square cmim of C (F), 1.5 fF/um2."""
    return math.sqrt(C / 1.5e-15)


P = dict(
    W1=2000, L1=0.5, NG1=20,     # input device
    W2=256, L2=2, NG2=16,          # cascode
    Rb=39e3, Wb=2,               # n1 bleed
    W4=128, L4=1,                # load cascode
    W3=51.2, L3=8, W3d=1.6,      # load sink and its replica diode
    Rf=2e6, Cf=20e-12,           # load-bias filter
    Rvi=500e3,                   # V-I degeneration
    Cint=20e-12,                 # leakage integrator
)


def devices(P):
    sb = rppd_l(P['Rb'], P['Wb'])
    sf = rppd_l(P['Rf'], 0.5)
    svi = rppd_l(P['Rvi'], 0.5)
    c1 = cmim_side(100e-15)
    ci = cmim_side(50e-15)
    cf = cmim_side(P['Cf'])
    cint = cmim_side(P['Cint'])
    return [
     # ---- amplifier ----
     dict(k='p', name='M1', nets=('n1', 'in', 'vdd', 'vdd'), w=P['W1'], l=P['L1'], ng=P['NG1'],
          note=f"input, {P['W1']}u/{P['L1']}u ({P['W1']*P['L1']:g} um2): weak inversion at ~62 uA, gm 1.64 mS at typ "
               "for white noise; WL against 1/f, L short for gm and against gate current"),
     dict(k='p', name='M2', nets=('out', 'vcs', 'n1', 'vdd'), w=P['W2'], l=P['L2'], ng=P['NG2'],
          note=f"cascode at ~35 uA, {P['W2']}u/{P['L2']}u: W/L 128 for V_DSsat ~0.10-0.14 V (near weak inversion), so it sits "
               "~0.1 V above it under vrefc at 1.08 V; L=2u for gm2 r_o2; wider gains little more and its Cgs (~2 pF) "
               "kicks vcs through CCS"),
     dict(k='r', name='RB', nets=('n1', 'vss'), w=P['Wb'], l=round(sb, 2),
          note=f"bleed {P['Rb']/1e3:g}k: carries ~27 uA of M1's current quietly (4kT/R ~2% of M1's noise)"),
     dict(k='n', name='M4', nets=('out', 'g4', 'nc', 'vss'), w=P['W4'], l=P['L4'], ng=8,
          note="load cascode, regulated by MGB (sg13_lv NMOS r_o is poor even at long L: the booster keeps R_down >> R_up); wide so out's compliance is nc + ~0.1 V"),
     dict(k='n', name='MGB', nets=('g4', 'nc', 'vss', 'vss'), w=2, l=2,
          note="cascode booster: holds nc at V_GS(I_u) ~0.3 V, above M3's V_DSsat"),
     dict(k='p', name='MGP', nets=('g4', 'vbp', 'vdd', 'vdd'), w=4, l=2, note="booster load I_u from vbp"),
     dict(k='n', name='M3', nets=('nc', 'nbf', 'vss', 'vss'), w=P['W3'], l=P['L3'], ng=8,
          note="load sink 32 I_u, moderate inversion (gm/I ~10, lower gm than M1) and large WL against thermal and 1/f noise"),
     dict(k='n', name='M3D', nets=('nbd', 'nbd', 'vss', 'vss'), w=P['W3d'], l=P['L3'],
          note="replica diode of M3 at I_u (1:32)"),
     dict(k='p', name='MBP', nets=('nbd', 'vbp', 'vdd', 'vdd'), w=4, l=2,
          note="I_u from vbp, equal to the bias reference 4u/2u"),
     dict(k='r', name='RF', nets=('nbd', 'nbf'), w=0.5, l=round(sf, 1),
          note=f"filter {P['Rf']/1e6:g}M: corner under the shaper band; drop = M3 gate current x R < 1 mV"),
     dict(k='c', name='CF', nets=('nbf', 'vss'), w=round(cf, 2), l=round(cf, 2),
          note=f"filter {P['Cf']*1e12:g} pF cmim"),
     dict(k='c', name='CF1', nets=('out', 'in'), w=round(c1, 3), l=round(c1, 3),
          note="Cf1 100 fF: fixed by the shaper's Cc/Cf1"),
     dict(k='c', name='CINJ', nets=('cal', 'in'), w=round(ci, 3), l=round(ci, 3), note="Cinj 50 fF calibration"),
     # ---- signal reset: ~100 pA ----
     dict(k='n', name='MA1', nets=('pa', 'out', 'ta', 'vss'), w=4, l=2,
          note="reset pair, out side (weak inversion at ~6 nA, matched to MA2)"),
     dict(k='n', name='MA2', nets=('vdd', 'vrefc', 'ta', 'vss'), w=4, l=2, note="reset pair, vrefc side"),
     dict(k='n', name='MAT', nets=('ta', 'nt', 'vss', 'vss'), w=4, l=16,
          note="reset tail ~12 nA from MTD (ratio set by simulation: narrow/long devices carry less than W/L says); nA, so the pair is well conditioned"),
     dict(k='p', name='MA3', nets=('pa', 'pa', 'vdd', 'vdd'), w=20, l=2, note="divider diode W/L 10"),
     dict(k='p', name='MA4', nets=('in', 'pa', 'vdd', 'vdd'), w=1, l=16,
          note="divider out W/L 1/16 (~1:100 with the long-L Vth shift): ~75 pA into in at balance, 0 to ~150 pA: the <= ~100 pA reset; "
               "small gate (10 um2) against tunnelling shot noise at in"),
     # ---- leakage compensation: nA integrator, V-I, 50:1 sink ----
     dict(k='n', name='MB1', nets=('pb1', 'out', 'tb', 'vss'), w=4, l=2, note="integrator pair, out side (weak inversion at ~1 nA)"),
     dict(k='n', name='MB2', nets=('pb2', 'vrefc', 'tb', 'vss'), w=4, l=2, note="integrator pair, vrefc side"),
     dict(k='n', name='MBT', nets=('tb', 'nt', 'vss', 'vss'), w=1, l=16,
          note="integrator tail ~2 nA from MTD: gm ~30 nS into CINT, slow enough (zero ~100 Hz) to be damped by the reset's ~1.5 nS"),
     dict(k='n', name='MTD', nets=('nt', 'nt', 'vss', 'vss'), w=40, l=4,
          note="tail reference diode W/L 10 at I_u, deep weak inversion: one diode sets both pA-free tails by ratio"),
     dict(k='p', name='MTP', nets=('nt', 'vbp', 'vdd', 'vdd'), w=4, l=2, note="I_u from vbp for MTD"),
     dict(k='p', name='MB3', nets=('pb1', 'pb1', 'vdd', 'vdd'), w=2, l=4,
          note="folded output (symmetrical OTA), so vint may sit anywhere from ~0.1 V to VDD-0.1 V at every corner: "
               "out-side diode, L=4u for r_o"),
     dict(k='p', name='MB4', nets=('vint', 'pb1', 'vdd', 'vdd'), w=2, l=4, note="1:1, sources MB1's current into vint"),
     dict(k='p', name='MB5', nets=('pb2', 'pb2', 'vdd', 'vdd'), w=2, l=4, note="vrefc-side diode, as MB3"),
     dict(k='p', name='MB6', nets=('nb', 'pb2', 'vdd', 'vdd'), w=2, l=4, note="1:1, MB2's current to MB7"),
     dict(k='n', name='MB7', nets=('nb', 'nb', 'vss', 'vss'), w=0.3, l=20,
          note="NMOS diode of the folded branch, W/L 1/67: a 2u/4u NMOS leaks ~4 nA at VGS=0 at fast_hot, this ~0.1 nA"),
     dict(k='n', name='MB8', nets=('vint', 'nb', 'vss', 'vss'), w=0.3, l=20,
          note="1:1 with MB7 (same leakage argument), sinks MB2's current from vint: out < vrefc lowers vint, raising the sink"),
     dict(k='c', name='CINT', nets=('vdd', 'vint'), w=round(cint, 2), l=round(cint, 2),
          note=f"integrator {P['Cint']*1e12:g} pF cmim to vdd (the V-I's reference): zero of the slow loop "
               "well under the reset's ~15 kHz"),
     dict(k='r', name='RCS', nets=('vcasp', 'vcs'), w=0.5, l=round(rppd_l(500e3, 0.5), 1),
          note="500k: filters vcasp (the bias core's noise, ~19 % of the output noise unfiltered); gate current only"),
     dict(k='c', name='CCS', nets=('vdd', 'vcs'), w=round(cmim_side(20e-12), 2), l=round(cmim_side(20e-12), 2),
          note="20 pF (16 kHz with RCS), > 10x M2's Cgs: n1's kick through Cgs moves vcs < 10 % (the old 5 pF made "
               "a slow doublet)"),
     dict(k='p', name='MVI', nets=('nd', 'vint', 'xv', 'vdd'), w=4, l=2,
          note="V-I converter, degenerated by RVI: I = (VDD - vint - V_SG)/RVI, 0 to ~0.5 uA"),
     dict(k='r', name='RVI', nets=('vdd', 'xv'), w=0.5, l=round(svi, 1),
          note=f"{P['Rvi']/1e3:g}k: caps the V-I's gm at 2 uS, so the sink's gm <= 40 nS at every corner"),
     dict(k='n', name='MND', nets=('nd', 'nd', 'vss', 'vss'), w=15, l=2,
          note="sink mirror diode W/L 7.5"),
     dict(k='n', name='MNO', nets=('in', 'nd', 'vss', 'vss'), w=0.3, l=2,
          note="sink W/L 0.15 (1:50 by W/L, ~1:100 measured): takes the input's gate current (0.5-5 nA) from in; "
               "capacity > 2.5x the fast_hot gate current; tiny, so little capacitance and tunnelling at in"),
    ]


PORTS = [('in', 'inout'), ('out', 'out'), ('cal', 'in'), ('vbn', 'in'), ('vbp', 'in'), ('vcasn', 'in'),
         ('vcasp', 'in'), ('vrefc', 'in'), ('vdd', 'inout'), ('vss', 'inout')]

if __name__ == '__main__':
    write_leaf('csa', PORTS, devices(P), title='csa: PMOS-input simple cascode CSA; ~100 pA reset pair, nA leakage-compensation integrator')
