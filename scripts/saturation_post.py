"""Saturation bench, after the deck: discriminator pulses for 20 fC then 4 fC 100 us later (hits), and the
stated 100 fC case (hits_100fc, back_us_100fc: injection to the fall of disc; settle_us_100fc: injection until
csa_out stays within 20 mV of vrefc; overshoot_mv_100fc: the most that csa_out rises above its final level once
back, R4).

Reads sat_20_4.data and sat_100.data in $SIGNOFF_DIR (written by benches/saturation.sp).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

T_INJECT_S = 1e-6
SETTLE_BAND_V = 0.020


def main():
    run = os.environ["SIGNOFF_DIR"]
    level = jm.supply() / 2
    time, (disc, sh_out, _csa) = jm.read_wrdata(os.path.join(run, "sat_20_4.data"))
    rises, falls = jm.crossings(time, disc, level)
    for k, t in enumerate(rises):
        print(f"pulse {k + 1} rises at {t * 1e6:.3f} us")
    print(f"sat_level_v = {sh_out.max():.4f}")
    print(f"hits = {rises.size}")

    time, (disc, _sh, csa, vrefc) = jm.read_wrdata(os.path.join(run, "sat_100.data"))
    rises, falls = jm.crossings(time, disc, level)
    print(f"hits_100fc = {rises.size}")
    if rises.size and falls.size and falls[-1] > rises[0]:
        print(f"back_us_100fc = {(falls[-1] - T_INJECT_S) * 1e6:.2f}")
    else:
        print("the 100 fC pulse did not return below threshold within the run (stated, no row)")

    # R4: the csa's recovery. The time the error last leaves the +-20 mV band, interpolated; settled only if the
    # run ends inside the band.
    err = csa - vrefc
    outside = np.nonzero(np.abs(err) > SETTLE_BAND_V)[0]
    print(f"csa_out - vrefc: {err[0] * 1e3:.2f} mV before the hit, {err.min() * 1e3:.1f} mV at its lowest, "
          f"{err[-1] * 1e3:.2f} mV at the end of the run ({time[-1] * 1e6:.0f} us)")
    if outside.size and outside[-1] == time.size - 1:
        print(f"csa_out is still {err[-1] * 1e3:.1f} mV from vrefc at the end of the run: it does not settle within "
              f"{time[-1] * 1e6:.0f} us (no settle_us_100fc)")
    else:
        settle = T_INJECT_S
        if outside.size:
            k = outside[-1]
            edge = np.sign(err[k]) * SETTLE_BAND_V
            settle = time[k] + (edge - err[k]) * (time[k + 1] - time[k]) / (err[k + 1] - err[k])
        print(f"settle_us_100fc = {(settle - T_INJECT_S) * 1e6:.1f}")
    # overshoot: once csa_out first comes back up to its final level, how far it rises above that level
    final = err[-1]
    back = np.nonzero((time > T_INJECT_S) & (err >= final))[0]
    if back.size:
        over = err[back[0]:].max() - final
        print(f"overshoot_mv_100fc = {over * 1e3:.2f}")


if __name__ == "__main__":
    main()
