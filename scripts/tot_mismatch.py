"""ToT of 20 fC on one mismatch sample (a signoff command bench, one sample a run): tot_mismatch.

For the sample drawn by $SIGNOFF_HEADER, in one ngspice session of the whole channel ($SIGNOFF_NETLIST's leaves,
spice/javlo_channel.spice, the benches' fixture), set up as the threshold bench sets it (scripts/threshold.py):
the common threshold pin at the nominal channel's vref + vthoff, the same for every sample of the corner; trim
code 16; the nominal channel's node voltages as the sample's nodesets.
  1. an .op, then a quiet transient of 100 us (no charge, 2 us steps): its first point is the operating point
     that every transient of this sample starts from. With mismatch, a transient's .op straight from the
     nominal nodesets can land on a false state (vref near 20 mV, csa_out railed) that a transient leaves; after
     the .op first (where stepping fails ngspice falls back to its transient op), the quiet run's .op has been
     the working one. Its levels (vref against the nominal one, csa_out - vrefc, sh_out - vref) and
     their drift over the 100 us are printed and checked: a point that is not the working one, or does not stay
     put, voids the run;
  2. one 20 fC transient (the charge at 0.2 us, 5 ns first step, 20 ns maximum as the tot bench): its first
     point must be the quiet run's last within 1 mV on csa_out and sh_out. disc's width in 5 MHz periods, rounded
     up, is counts_20fc (as the tot bench's row tot_20fc_in_code). The run ends 60 us after the charge (the
     nominal 20 fC ToT at slow_cold is ~39 us) and is run again 30 us longer while disc is still high. SG13G2's
     PSP can stop a transient with 'timestep too small' (node in, at the comparator's fall); the same run is then
     made again with a finer maximum step, as the threshold bench does, and failing that, the run fails.

Prints the levels, tot_20fc_us and counts_20fc. Exits non-zero when a simulation fails.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402
from ngshared import NgspiceError  # noqa: E402
from threshold import Channel, T_INJECT  # noqa: E402

Q_FC = 20.0
CLOCK_PERIOD_US = 0.2  # 5 MHz counter clock
FIRST_US = 60.0
MORE_US = 30.0
MAX_RUNS = 3
MAX_STEPS = ("20n", "10n", "5n")
QUIET = "tran 100n 100u 0 2u"
# a working operating point: the bias near its nominal vref, csa_out at vrefc and sh_out at vref within what
# mismatch moves them (a false state is hundreds of mV off), drifting by less than 2 mV in 100 us
VREF_MV = 30.0
LEVEL_MV = 60.0
DRIFT_MV = 2.0
SAME_MV = 1.0


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    ch = Channel(run_dir)
    print(f"vref_nom_v = {ch.vref_nom:.5f}")
    try:
        ch.ng.cmd("op")
        ch.ng.cmd("destroy all")
        ch.ng.cmd(QUIET)
        vref = ch.ng.vector("v(xch.vref)")
        csa = 1e3 * (ch.ng.vector("v(xch.csa_out)") - ch.ng.vector("v(xch.vrefc)"))
        sh = 1e3 * (ch.ng.vector("v(xch.sh_out)") - vref)
        ch.ng.cmd("destroy all")
        shift = 1e3 * (vref[0] - ch.vref_nom)
        drift = max(abs(csa[-1] - csa[0]), abs(sh[-1] - sh[0]))
        print(f"vref_shift_mv = {shift:.3f}")
        print(f"csa_out_vrefc_mv = {csa[0]:.3f}")
        print(f"sh_out_vref_mv = {sh[0]:.3f}")
        print(f"drift_100us_mv = {drift:.3f}")
        if abs(shift) > VREF_MV or abs(csa[0]) > LEVEL_MV or abs(sh[0]) > LEVEL_MV or drift > DRIFT_MV:
            raise SystemExit("the sample's operating point is not the working one, or does not stay put")
        amp = Q_FC * 1e-15 / 10e-9
        ch.ng.cmd(f"alter @iq[pulse] = [ 0 {amp:.6e} {T_INJECT:.3e} 1n 1n 9n 1 ]")
        span = FIRST_US
        for attempt in range(MAX_RUNS):
            tstop = T_INJECT * 1e6 + span
            for k, max_step in enumerate(MAX_STEPS):
                try:
                    ch.ng.cmd(f"tran 5n {tstop:.3f}u 0 {max_step}")
                    break
                except NgspiceError:
                    if k == len(MAX_STEPS) - 1:
                        raise
                    print(f"tran to {tstop:.1f} us with a {max_step} step stopped: run again with a finer step")
                    ch.ng.cmd("destroy all")
            time = ch.ng.vector("time")
            disc = ch.ng.vector("v(disc)")
            sh_out = ch.ng.vector("v(xch.sh_out)")
            csa0 = 1e3 * (ch.ng.vector("v(xch.csa_out)")[0] - ch.ng.vector("v(xch.vrefc)")[0])
            ch.ng.cmd("destroy all")
            sh0 = 1e3 * (sh_out[0] - vref[0])
            if abs(csa0 - csa[-1]) > SAME_MV or abs(sh0 - sh[-1]) > SAME_MV:
                raise SystemExit(f"the 20 fC run started from another point: csa_out - vrefc {csa0:.2f} mV, "
                                 f"sh_out - vref {sh0:.2f} mV")
            if time[-1] < 0.999 * tstop * 1e-6:
                raise SystemExit(f"the transient stopped at {time[-1]:.4g} s of {tstop:.4g} us")
            if disc[-1] < ch.vdd / 2:
                break
            span += MORE_US
        else:
            raise SystemExit(f"disc still high {span - MORE_US:.0f} us after 20 fC")
        tot_s = jm.tot(time, disc, ch.vdd / 2)
        if tot_s is None:
            raise SystemExit("20 fC did not fire the discriminator")
        tot_us = 1e6 * tot_s
        peak = 1e3 * (float(np.max(sh_out)) - vref[0])
    except NgspiceError as err:
        print(f"simulation failed: {err}", file=sys.stderr)
        sys.exit(1)
    fallbacks = sum("transient op started" in line.lower() for line in ch.ng.log)
    print(f"transient_op_fallbacks = {fallbacks}")
    print(f"sh_out_peak_mv = {peak:.1f}")
    print(f"tot_20fc_us = {tot_us:.4f}")
    print(f"counts_20fc = {math.ceil(tot_us / CLOCK_PERIOD_US)}")


if __name__ == "__main__":
    main()
