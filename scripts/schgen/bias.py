"""bias leaf: writes xschem/bias.sch and xschem/bias.sym. Run from the repository root: python3 scripts/schgen/bias.py

vrefc (csa_out's DC level) hangs from VDD by I_u RX: the csa's PMOS side (M1 at I_u RCP, M2 near weak inversion)
needs a PTAT voltage under VDD, and at 1.08 V the NMOS side below csa_out still has >= 0.25 V for a 20 fC swing. A
vrefc built up from ground (V_GS + I_u R, PTAT) rose to 0.75 V at slow_hot and squeezed M2 out of saturation there.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from schgen import write_leaf  # noqa: E402
from csa import rppd_l, cmim_side  # noqa: E402


P = dict(Rs=100e3, Rb=285e3, Rx=355e3, Rcp=160e3, Wpr=8, Rref=145e3, Rcl=222e3, Rf=500e3, Cf=10e-12, Cr=2e-12)

def R(name, a, b, val, note, w=0.5):
    return dict(k='r', name=name, nets=(a, b), w=w, l=round(rppd_l(val, w), 1), note=note)

def C(name, a, b, val, note):
    s = round(cmim_side(val), 2)
    return dict(k='c', name=name, nets=(a, b), w=s, l=s, note=note)

def devices(P):
    return [
     # beta-multiplier core, weak inversion: I = n Ut ln(8) / RS
     dict(k='p', name='MP1', nets=('pg', 'pg', 'vdd', 'vdd'), w=4, l=2, note="core diode = the vbp reference 4u/2u at I_u"),
     dict(k='p', name='MP2', nets=('ng', 'pg', 'vdd', 'vdd'), w=4, l=2, note="core mirror 1:1"),
     dict(k='n', name='MN2', nets=('ng', 'ng', 'vss', 'vss'), w=2, l=2, note="core diode = the vbn reference 2u/2u at I_u"),
     dict(k='n', name='MN1', nets=('pg', 'ng', 'ns', 'vss'), w=16, l=2, ng=8, note="8x MN2 (K=8), weak inversion: I R = n Ut ln 8"),
     R('RS', 'ns', 'vss', P['Rs'], f"{P['Rs']/1e3:g}k rppd sets I_u = 1 uA (I ~ T/R)"),
     # start-up: cannot rest at zero, lets go once ng is up
     dict(k='p', name='MS1', nets=('su', 'vss', 'vdd', 'vdd'), w=0.15, l=150, note="always-on weak pull-up (~40 nA), long so it costs little"),
     dict(k='n', name='MS2', nets=('su', 'ng', 'vss', 'vss'), w=2, l=1, note="pulls su low once ng is up (sinks >> MS1 at every corner)"),
     dict(k='n', name='MS3', nets=('pg', 'su', 'ng', 'vss'), w=1, l=1, note="kick: pg->ng while su is high; Vgs = -ng when running, off even at fast_hot"),
     # filtered outputs
     R('RFP', 'pg', 'vbp', P['Rf'], f"{P['Rf']/1e3:g}k filter: loads' gate current (<100 pA) x R < 50 uV"),
     C('CFP', 'vdd', 'vbp', P['Cf'], f"{P['Cf']*1e12:g} pF to vdd: ~30 kHz corner"),
     R('RFN', 'ng', 'vbn', P['Rf'], f"{P['Rf']/1e3:g}k filter, as RFP"),
     C('CFN', 'vbn', 'vss', P['Cf'], f"{P['Cf']*1e12:g} pF: ~30 kHz corner"),
     # vcasn: Vgs(I_u) + I_u RB
     dict(k='p', name='MPA', nets=('vcasn', 'pg', 'vdd', 'vdd'), w=4, l=2, note="I_u into the vcasn string"),
     R('RX', 'vdd', 'vrefc', P['Rx'], f"{P['Rx']/1e3:g}k: vrefc = VDD - I_u RX, PTAT below VDD like the csa's PMOS side needs (I_u RCP + M2's V_SD): 0.40 V at slow_hot (vrefc 0.68), 0.31 V at slow_cold (0.77), 0.41 V at typ"),
     R('RB', 'vcasn', 'nd', P['Rb'], f"{P['Rb']/1e3:g}k: vcasn = V_GS(vbn) + ~0.25 V"),
     dict(k='n', name='MND', nets=('nd', 'nd', 'vss', 'vss'), w=2, l=2, note="diode = the vbn reference: V_GS(vbn)"),
     C('CRC', 'vdd', 'vrefc', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling to vdd (vrefc is VDD-referenced)"),
     C('CCN', 'vcasn', 'vss', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling"),
     # vcasp: VDD - I_u RCP - Vsg(csa cascode density)
     R('RCP', 'vdd', 'xcp', P['Rcp'], f"{P['Rcp']/1e3:g}k: V_SD of the csa input device = I_u RCP, PTAT like its V_DSsat (~4 U_T): 0.12 V at slow_cold, 0.16-0.17 V at typ and slow_hot"),
     dict(k='p', name='MPR', nets=('vcasp', 'vcasp', 'xcp', 'vdd'), w=P['Wpr'], l=2, note=f"replica of the csa cascode 256u/2u at ~35 uA ({P['Wpr']}u/2u at I_u: same density and L), so n1 = VDD - I_u RCP"),
     dict(k='n', name='MNCP', nets=('vcasp', 'ng', 'vss', 'vss'), w=2, l=2, note="I_u sink"),
     C('CCP', 'vdd', 'vcasp', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling to vdd"),
     # vref / vcl: I_u through a resistor string
     dict(k='p', name='MPV', nets=('vcl', 'pg', 'vdd', 'vdd'), w=4, l=2, note="I_u into the vref string"),
     R('RCL', 'vcl', 'vref', P['Rcl'], f"{P['Rcl']/1e3:g}k: vcl = vref + ~0.2 V"),
     R('RREF', 'vref', 'vss', P['Rref'], f"{P['Rref']/1e3:g}k: vref ~0.13 V"),
     C('CRF', 'vref', 'vss', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling"),
     dict(k='n', name='MNR', nets=('vrefc', 'ng', 'vss', 'vss'), w=2, l=2, note="I_u sink of the vrefc branch (V_DS = vrefc >= 0.7 V)"),
    ]
PORTS = [('vbp', 'out'), ('vbn', 'out'), ('vcasp', 'out'), ('vcasn', 'out'), ('vref', 'out'), ('vrefc', 'out'),
         ('vcl', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
if __name__ == '__main__':
    write_leaf('bias', PORTS, devices(P), title='bias: weak-inversion beta multiplier (rppd), start-up, filtered vbp/vbn, I.R levels')
