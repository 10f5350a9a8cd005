"""blr leaf of Javlo: device table for scripts/schgen (writes xschem/blr.sch and .sym)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write_leaf  # noqa: E402

PORTS = [('sense', 'in'), ('ref', 'in'), ('fb', 'inout'), ('vcl', 'in'), ('vbn', 'in'), ('vbp', 'in'), ('vdd', 'inout'), ('vss', 'inout')]
TITLE = 'blr: Kipnis-Zimmermann baseline restorer, PMOS pair with bias-set tail limit, output divided 40:1'
NOTES = [
    'I_out into fb = (I2 - I1)/40, I1 and I2 the pair currents. Linear with g_b about 42 nS near balance;',
    'limited at I_rec = I_tail/40, about 4.5 nA, reached at V_on about 120-150 mV (tail limit, DR-1).',
    'Sign: sense above ref raises I2, so the blr sources current into fb and sh_x falls back.',
    'M5 and M6 drains both sit at fb (M6 via the Mps level: d7 = fb + small), so the NMOS ratio error',
    'at low current is the same in both paths and cancels at balance. vcl is not used (tail-limit option).',
    'Current about 0.2 uA: tail 0.15 uA, level follower about 40 nA, output mirrors 2 x 2.5 nA.',
]
DEVICES = [
    dict(k='p', name='Mt', nets=('tail', 'vbp', 'vdd', 'vdd'), w=0.5, l=2,
         note='0.5u/2u from vbp: tail about 0.15 uA; sets I_rec = I_tail/40 by bias'),
    dict(k='p', name='M1', nets=('d1', 'sense', 'tail', 'tail'), w=0.5, l=2,
         note='0.5u/2u, body at tail: moderate inversion at 70 nA so the pair saturates at about V_k 110 mV; 1 um2 gate'),
    dict(k='p', name='M2', nets=('d2', 'ref', 'tail', 'tail'), w=0.5, l=2,
         note='0.5u/2u, matched to M1 as a separate instance'),
    dict(k='n', name='M3', nets=('d1', 'd1', 'vss', 'vss'), w=40, l=1, ng=40,
         note='40 units of 1u/1u, diode for I1: 40:1 with M5; pole at d1 about 0.1 us'),
    dict(k='n', name='M4', nets=('d2', 'd2', 'vss', 'vss'), w=40, l=1, ng=40,
         note='40 units of 1u/1u, diode for I2: 40:1 with M6'),
    dict(k='n', name='M5', nets=('fb', 'd1', 'vss', 'vss'), w=1, l=1,
         note='1 unit 1u/1u: sinks I1/40 from fb'),
    dict(k='n', name='M6', nets=('d7', 'd2', 'vss', 'vss'), w=1, l=1,
         note='1 unit 1u/1u: I2/40 into M7; its drain d7 sits at about fb like M5'),
    dict(k='p', name='M7', nets=('d7', 'd7', 'vs', 'vs'), w=1, l=1,
         note='1u/1u diode at 2.3 nA: pole about 0.15 us, sized between speed and matching'),
    dict(k='p', name='M8', nets=('fb', 'd7', 'vs', 'vs'), w=1, l=1,
         note='1u/1u: sources I2/40 into fb; its VSD equals M7 VSD by the Mps level'),
    dict(k='p', name='Mps', nets=('vss', 'fb', 'vs', 'vs'), w=16, l=1,
         note='16u/1u follower on fb: vs = fb + VSG at the M7 current density, so d7 = fb within about 10 mV'),
    dict(k='p', name='Mib', nets=('vs', 'vbp', 'vdd', 'vdd'), w=0.15, l=2,
         note='0.15u/2u from vbp: about 40 nA for Mps plus M7 and M8, above their 2 x I_rec peak'),
]

if __name__ == '__main__':
    write_leaf('blr', PORTS, DEVICES, TITLE, NOTES, columns=4)
