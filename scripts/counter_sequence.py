"""Writes the counter bench's fixed-seed sequence, tests/cases/counter_sequence.inc (committed; the bench reads it).

    python3 scripts/counter_sequence.py [--seed 2027] [--out tests/cases/counter_sequence.inc]

The sequence is a shuffled list of episodes, each testing one behaviour of javlo_digital around the channel
model (benches/counter.sp, scripts/counter_bench.py):
  single          one hit: charges from below threshold (0.5, 1 fC) to 100 fC (overflow), and log-uniform ones
  pileup_before   hit A, then hit B while A's word waits (the reader held off): B begins and ends before the ack
  pileup_after    hit A, then a long hit B while A's word waits; the ack comes while B is still high
  mask_between    the mask written 1, two hits (no code, no hit flag, no fast-OR), the mask written 0
  mask_set_mid    a long hit, the mask written 1 in mid-hit (the conversion dropped), 0 after it
  mask_clear_mid  the mask written 1, a long hit, the mask written 0 in mid-hit (the rest waited out)
  reset_mid       a long hit, reset asserted for 1 us in mid-hit
  reset_masked    the mask written 1, a reset (it clears the mask register), then a hit that converts
The times are set for a ToT slope anywhere from 0.5 to 2 us/fC (the row's range), so each event sits clear of
the discriminator's edges whatever the model's slope; the bench judges against the model's own disc anyway.

Control inputs change 20 ns after a falling edge of the 5 MHz clock (rising edges at 0.1 us + k 0.2 us): a
write strobe (cfg_we) spans exactly one rising edge. The file holds the PWL sources (charge into in, rst, mask,
we, hold) and, as comments, the schedule ("* seq ..." lines) that the bench prints beside its results.
"""
import argparse
import math
import os
import random

PERIOD = 0.2e-6
SLOPE_MAX = 2.0e-6  # s/fC: the longest ToT a fC the row tot_slope allows
SLOPE_MIN = 0.5e-6  # s/fC: the shortest
Q_TH = 1.5          # fC, the threshold
GAP = 15e-6         # clear time after a hit's longest ToT
REC = 15e-6         # s/fC: the preamplifier's recovery before the next hit (its DC reset, ~100 pA, takes
                    # Q / 100 pA to remove a hit's charge; 15 us/fC lets csa_out come back within a third of it)


def grid(t):
    """The first control time (20 ns after a falling clock edge) at or after t."""
    k = math.ceil((t - 20e-9) / PERIOD - 1e-9)
    return k * PERIOD + 20e-9


def tot_max(q):
    return SLOPE_MAX * max(q - Q_TH, 0.0) + 3e-6


def after(q):
    """Time from a hit of q fC to the next episode's first hit: its longest ToT and the csa's recovery."""
    return max(tot_max(q) + GAP, REC * q)


class Seq:
    def __init__(self):
        self.hits = []       # (t, q fC, episode, role)
        self.rst = []        # (t_low, t_high)
        self.writes = []     # (t, mask value): cfg_we high from t for one period
        self.hold = []       # (t_on, t_off)
        self.episodes = []   # (k, kind, t0, t1)

    def hit(self, t, q, ep, role):
        self.hits.append((t, q, ep, role))


def episode(seq, k, kind, t0, rng):
    t = t0
    if kind == "single":
        q = rng.pop(0)
        seq.hit(t + 5e-6, q, k, "hit")
        t = t + 5e-6 + after(q)
    elif kind in ("pileup_before", "pileup_after"):
        qa = round(random.uniform(3, 12), 2)
        qb = round(random.uniform(3, 6), 2) if kind == "pileup_before" else round(random.uniform(20, 30), 2)
        ta = t + 5e-6
        tb = grid(ta + tot_max(qa) + GAP)
        seq.hit(ta, qa, k, "A")
        seq.hit(tb, qb, k, "B")
        if kind == "pileup_before":
            off = grid(tb + tot_max(qb) + GAP)
        else:
            off = grid(tb + 5e-6)  # B is high then: its rise is within 2 us, its ToT at least 9 us
        seq.hold.append((grid(t + 1e-6), off))
        t = max(off + GAP, tb + after(qa + qb))
    elif kind == "mask_between":
        seq.writes.append((grid(t + 1e-6), 1))
        tt = t + 5e-6
        for j in range(2):
            q = round(math.exp(random.uniform(math.log(2), math.log(40))), 2)
            seq.hit(tt, q, k, f"masked{j + 1}")
            tt = tt + after(q)
        seq.writes.append((grid(tt), 0))
        t = tt + 5e-6
    elif kind == "mask_set_mid":
        q = round(random.uniform(20, 30), 2)
        seq.hit(t + 5e-6, q, k, "hit")
        seq.writes.append((grid(t + 10e-6), 1))
        seq.writes.append((grid(t + 5e-6 + tot_max(q) + GAP), 0))
        t = t + 5e-6 + max(tot_max(q) + GAP + 5e-6, REC * q)
    elif kind == "mask_clear_mid":
        q = round(random.uniform(20, 30), 2)
        seq.writes.append((grid(t + 1e-6), 1))
        seq.hit(t + 5e-6, q, k, "hit")
        seq.writes.append((grid(t + 10e-6), 0))
        t = t + 5e-6 + after(q)
    elif kind == "reset_mid":
        q = round(random.uniform(20, 30), 2)
        seq.hit(t + 5e-6, q, k, "hit")
        seq.rst.append((grid(t + 10e-6), grid(t + 11e-6)))
        t = t + 5e-6 + after(q)
    elif kind == "reset_masked":
        q = round(random.uniform(4, 12), 2)
        seq.writes.append((grid(t + 1e-6), 1))
        seq.rst.append((grid(t + 4e-6), grid(t + 5e-6)))
        seq.hit(t + 10e-6, q, k, "hit")
        t = t + 10e-6 + after(q)
    else:
        raise ValueError(kind)
    return grid(t)


def pwl(points, name, nodes):
    """A PWL source; points (t, value expression), 10 points a line."""
    words = []
    for t, v in points:
        words.append(f"{t:.9g} {v}")
    lines = [f"{name} {nodes} pwl("]
    for i in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[i:i + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def levels(changes, t_first=0.0):
    """PWL points of a digital level (0 or {vdd}) from [(t, level)] in time order, 1 ns edges."""
    pts = [(t_first, "0")]
    cur = 0
    for t, v in changes:
        if v == cur:
            continue
        pts.append((t, "{vdd}" if cur else "0"))
        pts.append((t + 1e-9, "{vdd}" if v else "0"))
        cur = v
    return pts


def build(seed):
    random.seed(seed)
    kinds = (["single"] * 9 + ["pileup_before"] * 2 + ["pileup_after"] * 2 + ["mask_between", "mask_set_mid",
             "mask_clear_mid", "reset_masked"] + ["reset_mid"] * 2)
    random.shuffle(kinds)
    # the single hits' charges: below threshold, the overflow, and log-uniform from 2 to 40 fC
    singles = [0.5, 1.0, 100.0] + [round(math.exp(random.uniform(math.log(2), math.log(40))), 2) for _ in range(6)]
    random.shuffle(singles)
    seq = Seq()
    t = grid(5e-6)  # the reset ends at 0.55 us (benches/counter.sp)
    for k, kind in enumerate(kinds, start=1):
        t1 = episode(seq, k, kind, t, singles)
        seq.episodes.append((k, kind, t, t1))
        t = t1
    return seq, t + 20e-6


def write(seq, tstop, seed, path):
    out = []
    out.append("* counter_sequence: the counter bench's fixed-seed sequence (benches/counter.sp includes it).")
    out.append(f"* GENERATED by scripts/counter_sequence.py --seed {seed}; do not edit, rerun the script.")
    out.append("* Hits (10 ns current pulses into in), the reset, the mask register's writes and the reader's hold.")
    out.append("* Schedule, read by scripts/counter_bench.py for its report:")
    for k, kind, t0, t1 in seq.episodes:
        out.append(f"* seq episode {k} {kind} {t0:.9g} {t1:.9g}")
    for t, q, ep, role in seq.hits:
        out.append(f"* seq hit {t:.9g} {q:g} {ep} {role}")
    for a, b in seq.rst:
        out.append(f"* seq reset {a:.9g} {b:.9g}")
    for t, v in seq.writes:
        out.append(f"* seq mask {t:.9g} {v}")
    for a, b in seq.hold:
        out.append(f"* seq hold {a:.9g} {b:.9g}")
    out.append(f".csparam tstop={tstop:.9g}")
    out.append("")
    pts = [(0.0, "0")]
    for t, q, _, _ in sorted(seq.hits):
        i = f"{q * 1e-15 / 10e-9:.6g}"
        pts += [(t, "0"), (t + 1e-9, i), (t + 10e-9, i), (t + 11e-9, "0")]
    out.append(pwl(pts, "iq", "0 in"))
    # rst_n: low until 0.55 us (between clock edges), then low in each reset interval
    rst = [(0.55e-6, 1)]
    for a, b in seq.rst:
        rst += [(a, 0), (b, 1)]
    out.append(pwl(levels(rst), "vrst", "rst 0"))
    # cfg_we: high for one period at each write; cfg_mask: the written value from the write on
    we, mask = [], []
    for t, v in seq.writes:
        we += [(t, 1), (t + PERIOD, 0)]
        mask.append((t, v))
    out.append(pwl(levels(we), "vwe", "we 0"))
    out.append(pwl(levels(mask), "vmask", "mask 0"))
    hold = []
    for a, b in seq.hold:
        hold += [(a, 1), (b, 0)]
    out.append(pwl(levels(hold), "vhold", "hold 0"))
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, default=2027)
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                  "tests", "cases", "counter_sequence.inc"))
    args = ap.parse_args()
    seq, tstop = build(args.seed)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    write(seq, tstop, args.seed, args.out)
    print(f"{args.out}: {len(seq.episodes)} episodes, {len(seq.hits)} hits, tstop {tstop * 1e6:.1f} us")


if __name__ == "__main__":
    main()
