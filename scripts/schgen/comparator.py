"""comparator leaf of Javlo: device table for scripts/schgen (writes xschem/comparator.sch and .sym)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write_leaf  # noqa: E402

PORTS = [('inp', 'in'), ('inn', 'in'), ('out', 'out'), ('vbn', 'in'), ('vbp', 'in'), ('vdd', 'inout'),
         ('vss', 'inout')]
TITLE = ('comparator: continuous-time, two stages and an output inverter; out is high while inp > inn. '
         'Hysteresis by positive feedback: while out is high, MHS and MH pull I_h out of the diode side (n1a), '
         'so out falls only when inp < inn - V_hys; the rising trip stays at inn.')
DEVICES = [
    dict(k='p', name='MT', nets=('tail', 'vbp', 'vdd', 'vdd'), w=12, l=2, ng=3,
         note='12u/2u, 3 fingers of the 4u reference: I_t = 3 uA'),
    dict(k='p', name='M1', nets=('n1a', 'inp', 'tail', 'tail'), w=8, l=1, ng=4,
         note='input pair 8u/1u, bulk at tail (own n-well): Vsg ~0.35-0.4 V leaves the tail headroom for inputs '
              'to 0.5 V at 1.08 V; 8 um2 against offset (2.4 mV sigma with the load, 32 seeds)'),
    dict(k='p', name='M2', nets=('n1', 'inn', 'tail', 'tail'), w=8, l=1, ng=4, note='matched to M1'),
    dict(k='n', name='M3', nets=('n1a', 'n1a', 'vss', 'vss'), w=2, l=2,
         note='mirror load 2u/2u: 4 um2 against offset, L long for gain'),
    dict(k='n', name='M4', nets=('n1', 'n1a', 'vss', 'vss'), w=2, l=2, note='matched to M3'),
    dict(k='n', name='MHS', nets=('n1a', 'out', 'h', 'vss'), w=0.5, l=0.13,
         note='hysteresis switch 0.5u/0.13u, on while out is high'),
    dict(k='n', name='MH', nets=('h', 'vbn', 'vss', 'vss'), w=4, l=2, ng=2,
         note='I_h = 2 uA from vbn (4u/2u): I_h/I_t = 2/3 sets V_hys ~ 2 n U_T atanh(I_h/I_t) = 64-80 mV over '
              'corners (>= 2 sigma of sh_out noise, DR-8)'),
    dict(k='n', name='M5', nets=('n2', 'n1', 'vss', 'vss'), w=1, l=0.5,
         note='second stage 1u/0.5u: a small gate (~4 fF) keeps n1 fast (delay ~10-30 ns); trips near the '
              'balance level of n1'),
    dict(k='p', name='M6', nets=('n2', 'vbp', 'vdd', 'vdd'), w=8, l=2, ng=2,
         note='second-stage load 8u/2u, 2 fingers: 2 uA, flows only while out is high (n2 rests at vdd, no '
              'inverter crowbar)'),
    dict(k='p', name='M7', nets=('out', 'n2', 'vdd', 'vdd'), w=1, l=0.13,
         note='output inverter P 1u/0.13u: full swing into ~10 fF in ~1 ns'),
    dict(k='n', name='M8', nets=('out', 'n2', 'vss', 'vss'), w=0.5, l=0.13, note='output inverter N 0.5u/0.13u'),
]

if __name__ == '__main__':
    write_leaf('comparator', PORTS, DEVICES, TITLE, columns=4)
