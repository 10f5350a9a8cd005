"""Saturation bench, after the deck: discriminator pulses for 20 fC then 4 fC 100 us later (hits), and the
stated 100 fC case (hits_100fc, back_us_100fc: injection to the fall of disc).

Reads sat_20_4.data and sat_100.data in $SIGNOFF_DIR (written by benches/saturation.sp).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

T_INJECT_S = 1e-6


def main():
    run = os.environ["SIGNOFF_DIR"]
    level = jm.supply() / 2
    time, (disc, sh_out, _csa) = jm.read_wrdata(os.path.join(run, "sat_20_4.data"))
    rises, falls = jm.crossings(time, disc, level)
    for k, t in enumerate(rises):
        print(f"pulse {k + 1} rises at {t * 1e6:.3f} us")
    print(f"sat_level_v = {sh_out.max():.4f}")
    print(f"hits = {rises.size}")

    time, (disc, _sh, _csa) = jm.read_wrdata(os.path.join(run, "sat_100.data"))
    rises, falls = jm.crossings(time, disc, level)
    print(f"hits_100fc = {rises.size}")
    if rises.size and falls.size and falls[-1] > rises[0]:
        print(f"back_us_100fc = {(falls[-1] - T_INJECT_S) * 1e6:.2f}")
    else:
        print("the 100 fC pulse did not return below threshold within the run (stated, no row)")


if __name__ == "__main__":
    main()
