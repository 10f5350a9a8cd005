"""bias leaf: writes xschem/bias.sch and xschem/bias.sym. Run from the repository root: python3 scripts/schgen/bias.py"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from schgen import write_leaf  # noqa: E402
from csa import rppd_l, cmim_side  # noqa: E402


P = dict(Rs=100e3, Rb=285e3, Ra=210e3, Rcp=150e3, Rref=145e3, Rcl=222e3, Rf=500e3, Cf=10e-12, Cr=2e-12)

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
     # vrefc / vcasn: Vgs(I_u) + I_u R
     dict(k='p', name='MPA', nets=('vrefc', 'pg', 'vdd', 'vdd'), w=4, l=2, note="I_u into the vrefc/vcasn string"),
     R('RA', 'vrefc', 'vcasn', P['Ra'], f"{P['Ra']/1e3:g}k: vrefc = vcasn + I_u RA"),
     R('RB', 'vcasn', 'nd', P['Rb'], f"{P['Rb']/1e3:g}k: vcasn = V_GS(vbn) + ~0.25 V"),
     dict(k='n', name='MND', nets=('nd', 'nd', 'vss', 'vss'), w=2, l=2, note="diode = the vbn reference: V_GS(vbn)"),
     C('CRC', 'vrefc', 'vss', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling"),
     C('CCN', 'vcasn', 'vss', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling"),
     # vcasp: VDD - I_u RCP - Vsg(csa cascode density)
     R('RCP', 'vdd', 'xcp', P['Rcp'], f"{P['Rcp']/1e3:g}k: ~0.15 V = V_SD of the csa input device"),
     dict(k='p', name='MPR', nets=('vcasp', 'vcasp', 'xcp', 'vdd'), w=4, l=2, note="replica of the csa cascode 128u/2u at 32 I_u (same density and L)"),
     dict(k='n', name='MNCP', nets=('vcasp', 'ng', 'vss', 'vss'), w=2, l=2, note="I_u sink"),
     C('CCP', 'vdd', 'vcasp', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling to vdd"),
     # vref / vcl: I_u through a resistor string
     dict(k='p', name='MPV', nets=('vcl', 'pg', 'vdd', 'vdd'), w=4, l=2, note="I_u into the vref string"),
     R('RCL', 'vcl', 'vref', P['Rcl'], f"{P['Rcl']/1e3:g}k: vcl = vref + ~0.2 V"),
     R('RREF', 'vref', 'vss', P['Rref'], f"{P['Rref']/1e3:g}k: vref ~0.13 V"),
     C('CRF', 'vref', 'vss', P['Cr'], f"{P['Cr']*1e12:g} pF decoupling"),
    ]
PORTS = [('vbp', 'out'), ('vbn', 'out'), ('vcasp', 'out'), ('vcasn', 'out'), ('vref', 'out'), ('vrefc', 'out'),
         ('vcl', 'out'), ('vdd', 'inout'), ('vss', 'inout')]
if __name__ == '__main__':
    write_leaf('bias', PORTS, devices(P), title='bias: weak-inversion beta multiplier (rppd), start-up, filtered vbp/vbn, I.R levels')
