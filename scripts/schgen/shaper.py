"""shaper leaf of Javlo: device table for scripts/schgen (writes xschem/shaper.sch and .sym)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import write_leaf  # noqa: E402

CU = 2.6  # cmim unit side (um), 10.6 fF; Cc and Cf2 are counted in units so their ratio is set by count
PORTS = [('in', 'in'), ('out', 'out'), ('fb', 'inout'), ('vbn', 'in'), ('vbp', 'in'), ('vcasn', 'in'), ('vdd', 'inout'), ('vss', 'inout')]
TITLE = 'shaper: AC-coupled cascode gain stage with Cf2 and NMOS source follower (blr closes the differentiator through fb)'
NOTES = [
    'in = csa_out, fb = sh_in, out = sh_out (baseline vref, held by the blr).',
    'G = (Cc/Cf1) A_sf F / Cf2: 118 mV/fC at typ with the csa (F the pulse shape factor); tau_d = Cf2/(A_sf g_b), about 0.3 us.',
    'At a fixed ToT slope S = (Cc/Cf1)/I_rec and blr knee V_on = I_rec/g_b, G = F A_sf S V_on / tau_d (DR-1): the gain',
    'comes from a short tau_d, and Cx holds the peaking (0.87 us at the fast corners, 1.1 typ, 1.47 slow_cold).',
    'The blr loop is underdamped (zeta about 0.35): 1 fC undershoots by about a third of its peak, which buys about 1.4x gain.',
    'Current 2 uA: gain stage 1 uA, follower 1 uA.',
]
DEVICES = [
    dict(k='c', name='Cc', nets=('in', 'fb'), w=CU, l=CU, m=50,
         note='50 units, 528 fF. Cc/Cf1 = 5.3 sets ToT slope (Cc/Cf1)/I_rec, about 1.2 us/fC at I_rec 4.5 nA'),
    dict(k='c', name='Cf2', nets=('shx', 'fb'), w=CU, l=CU, m=1,
         note='1 unit, 10.6 fF. Sets gain (1/Cf2) and, with g_b, tau_d (0.3 us); same unit as Cc for ratio'),
    dict(k='c', name='Cx', nets=('shx', 'vss'), w=16, l=16,
         note='387 fF on sh_x: the integration pole. Sets peaking, 0.87 us at the fast corners (row >= 0.8), and the blr loop damping'),
    dict(k='n', name='Min', nets=('nc', 'fb', 'vss', 'vss'), w=2, l=2,
         note='2u/2u at 1 uA: moderate inversion, gm about 20 uS keeps Cx small; VGS about 0.29 V puts fb above the blr sink compliance; 4 um2 gate, negligible gate current'),
    dict(k='n', name='Mcas', nets=('shx', 'vcasn', 'nc', 'vss'), w=2, l=0.5,
         note='2u/0.5u on vcasn: holds Min drain at about 0.22 V, raises the output resistance so loop gain on Cf2 stays high'),
    dict(k='p', name='Mld', nets=('shx', 'vbp', 'vdd', 'vdd'), w=4, l=2,
         note='4u/2u = vbp reference, 1 uA; uncascoded (DR-6) so sh_x can rise to about vdd - 0.1 V'),
    dict(k='n', name='Msf', nets=('vdd', 'shx', 'out', 'vss'), w=1, l=2,
         note='1u/2u follower at 1 uA: VGS about 0.32 V at typ, 0.39 V at slow_cold with body effect; sh_x baseline 0.45 V keeps Mcas saturated; saturated out 0.61 V at slow_cold'),
    dict(k='n', name='Msk', nets=('out', 'vbn', 'vss', 'vss'), w=2, l=2,
         note='2u/2u = vbn reference, 1 uA follower bias'),
]

if __name__ == '__main__':
    write_leaf('shaper', PORTS, DEVICES, TITLE, NOTES, columns=4)
