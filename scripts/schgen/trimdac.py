"""trimdac leaf of Javlo: device table for scripts/schgen (writes xschem/trimdac.sch and .sym).

vth_ch = vth + (code - 16) * I_lsb * R_t, offset binary (DR-2). Unit PMOS sources mirror vbp; bit k steers
2^k units into out (NMOS switch, gate tk) or dumps them to vss (PMOS switch, gate tk): no inverters, and the
supply current does not change with the code. A fixed 16-unit NMOS sink, fed by 4 unit PMOS sources through a
4-unit NMOS diode, returns the code-16 current.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write_leaf  # noqa: E402

WU, LU = 0.5, 2      # unit PMOS (three in series)
WN, LN = 0.3, 8      # sink and diode NMOS units
WSW, LSW = 0.3, 0.5  # steering switches
NFEED, NSINK = 4, 16

PORTS = [('vth', 'in'), ('out', 'out'), ('t4', 'in'), ('t3', 'in'), ('t2', 'in'), ('t1', 'in'), ('t0', 'in'),
         ('vbp', 'in'), ('vdd', 'inout'), ('vss', 'inout')]
TITLE = __doc__.split('\n\n')[1].replace('\n', ' ')
UNIT_NOTE = ('unit: 3 x 0.5u/2u PMOS in series (W/L_eff = 1/24 of the vbp reference: I_lsb ~50 nA); three L=2u '
             'devices, not one narrow W, so I_lsb tracks the reference over corners; each unit its own instances '
             'for mismatch')


def unit(name, drain, note):
    """One unit source: three 0.5u/2u PMOS in series, drawn as separate devices (own mismatch draws)."""
    m1, m2 = name.lower() + 'm1', name.lower() + 'm2'
    return [
        dict(k='p', name=name + 'a', nets=(m1, 'vbp', 'vdd', 'vdd'), w=WU, l=LU, note=note),
        dict(k='p', name=name + 'b', nets=(m2, 'vbp', m1, 'vdd'), w=WU, l=LU,
             note='second of the unit\'s three series devices, as the first'),
        dict(k='p', name=name + 'c', nets=(drain, 'vbp', m2, 'vdd'), w=WU, l=LU,
             note='third of the unit\'s three series devices, as the first'),
    ]


def devices():
    devs = [dict(k='r', name='R_t', nets=('vth', 'out'), w=0.5, l=130,
                 note='rppd 0.5u x 130u (~67 kOhm): LSB = I_lsb R_t ~3.3 mV at I_lsb ~50 nA; rppd tracks the '
                      'bias resistor')]
    for bit in (4, 3, 2, 1, 0):
        for u in range(1 << bit):
            devs += unit(f'MU{bit}_{u}', f's{bit}', UNIT_NOTE if (bit, u) == (4, 0) else f'bit {bit} unit')
        devs.append(dict(k='n', name=f'MSO{bit}', nets=(f's{bit}', f't{bit}', 'out', 'vss'), w=WSW, l=LSW,
                         note='steer to out, on at t=1: 0.3u/0.5u, L over minimum against off leakage; out <= 0.5 V '
                              'leaves >= 0.5 V of drive'))
        devs.append(dict(k='p', name=f'MSD{bit}', nets=('vss', f't{bit}', f's{bit}', 'vdd'), w=WSW, l=LSW,
                         note=f'dump to vss, on at t=0: 0.3u/0.5u; holds s{bit} near |Vtp| so the unit stays '
                              'saturated'))
    for u in range(NFEED):
        devs += unit(f'MF{u}', 'nd', 'feed unit, as the DAC units: the sink tracks I_lsb' if u == 0 else 'feed unit')
    for u in range(NFEED):
        devs.append(dict(k='n', name=f'MD{u}', nets=('nd', 'nd', 'vss', 'vss'), w=WN, l=LN,
                         note='diode unit 0.3u/8u: moderate inversion puts nd (0.27 V typ, 0.34 V slow_cold) near '
                              'out (0.29 V), so the mirror error from the drain voltage cancels at code 16'
                         if u == 0 else 'diode unit'))
    for u in range(NSINK):
        devs.append(dict(k='n', name=f'MS{u}', nets=('out', 'nd', 'vss', 'vss'), w=WN, l=LN,
                         note='sink unit = diode unit, 16 vs 4: 16 I_lsb; Vdsat ~0.12 V keeps compliance at out '
                              '>= 0.15 V' if u == 0 else 'sink unit'))
    return devs


if __name__ == '__main__':
    write_leaf('trimdac', PORTS, devices(), TITLE, columns=8)
