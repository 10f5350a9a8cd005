"""Threshold bench (a signoff command bench, one mismatch sample a run): the channel's trim procedure.

For the sample drawn by $SIGNOFF_HEADER (its seed), in one ngspice session of the channel ($SIGNOFF_NETLIST's
leaves, spice/javlo_channel.spice, the benches' fixture):
  1. a 5-step successive approximation of the trim code, MSB first: a bit is kept when a 1.5 fC pulse still
     fires the discriminator with it set (the threshold is then at or below 1.5 fC, and a higher code raises
     vth_ch). The result is the largest code whose threshold is at most 1.5 fC (DR-2: offset binary, so the
     search can move the threshold either way from code 16);
  2. bisection of the charge at that code, to 20 e or better: the trimmed threshold;
  3. bisection of the charge at code 16: the untrimmed threshold.
A channel's threshold is the smallest injected charge that fires the discriminator (architecture, threshold).
Each trial is one transient from the .op with the pulse at 1 us; fired means disc rose above VDD/2.

Prints threshold_e, untrimmed_e (electrons), code, at_end (1 when the code ends at 0 or 31), pinned (1 when
it ends there with the trimmed threshold more than one LSB from 1.5 fC: the trim range did not reach) and the
transients used. Exits non-zero when a simulation fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngshared import Ngspice, NgspiceError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ELECTRONS_PER_FC = 6241.509
TARGET_FC = 1.5
RESOLUTION_E = 20.0
T_INJECT = "1u"
T_STOP = "4.5u"
MAX_STEPS = ("20n", "5n", "2n")
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


def inline_includes(path):
    """The text of a deck file with its `.include $ROOT/...` lines replaced by the files' text."""
    out = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            out.append(inline_includes(os.path.join(ROOT, words[1][len("$ROOT/"):])))
        else:
            out.append(line)
    return "".join(out)


class Channel:
    def __init__(self, run_dir):
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        fixture = inline_includes(os.path.join(ROOT, "benches", "fixture.inc"))
        deck = os.path.join(run_dir, "threshold.sp")
        with open(deck, "w") as f:
            f.write("* Javlo threshold search, one mismatch sample\n")
            f.write(header + "\n" + cells + "\n")
            f.write(f".param q=0 tq={T_INJECT} code=16\n")
            f.write(fixture + "\n.end\n")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.ng = Ngspice(log_file=os.path.join(run_dir, "ngspice.log"))
        self.ng.cmd("set num_threads=1")
        pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for name in OSDI:
            self.ng.cmd(f"osdi {os.path.join(pdk, name + '.osdi')}")
        self.ng.cmd(f"source {deck}")
        self.trials = 0
        self.retries = 0

    def fires(self, q_fc, code):
        self.trials += 1
        self.ng.cmd(f"alterparam q={q_fc:.6f}f")
        self.ng.cmd(f"alterparam code={code}")
        self.ng.cmd("reset")
        # SG13G2's PSP can stop a transient with 'timestep too small' at an unlucky step; the same trial is then
        # run again with a finer maximum step (the circuit and the charge unchanged), and failing that, it fails.
        for attempt, max_step in enumerate(MAX_STEPS):
            try:
                self.ng.cmd(f"tran 1n {T_STOP} 0 {max_step}")
                break
            except NgspiceError:
                if attempt == len(MAX_STEPS) - 1:
                    raise
                self.retries += 1
                self.ng.cmd("destroy all")
                self.ng.cmd("reset")
        disc = self.ng.vector("v(disc)")
        self.ng.cmd("destroy all")
        fired = bool(np.max(disc) > self.vdd / 2)
        print(f"trial {self.trials}: {q_fc:.4f} fC at code {code}: {'fires' if fired else 'no hit'}")
        return fired

    def threshold(self, code, guess_fc, half_width_fc):
        """Smallest charge that fires at this code, by bisection inside a bracket grown around the guess."""
        lo, hi = guess_fc - half_width_fc, guess_fc + half_width_fc
        while self.fires(lo, code):
            lo -= 2 * half_width_fc
            if lo <= 0:
                raise SystemExit(f"code {code} fires with no charge: the threshold is below the baseline")
        while not self.fires(hi, code):
            hi += 2 * half_width_fc
            if hi > 20:
                raise SystemExit(f"code {code}: 20 fC does not fire")
        while (hi - lo) * ELECTRONS_PER_FC > RESOLUTION_E:
            mid = 0.5 * (lo + hi)
            if self.fires(mid, code):
                hi = mid
            else:
                lo = mid
        return 0.5 * (lo + hi)


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    ch = Channel(run_dir)
    try:
        code = 0
        for bit in (4, 3, 2, 1, 0):
            trial = code | (1 << bit)
            if ch.fires(TARGET_FC, trial):
                code = trial
        lsb_fc = 0.03  # ~3.3 mV of vth_ch at ~113 mV/fC: sets the search brackets and the pinned test
        trimmed = ch.threshold(code, TARGET_FC - lsb_fc / 2, lsb_fc)
        untrimmed = ch.threshold(16, TARGET_FC + (16 - code) * lsb_fc, 3 * lsb_fc)
    except NgspiceError as err:
        print(f"simulation failed: {err}", file=sys.stderr)
        sys.exit(1)
    print(f"trim code {code}, {ch.trials} transients, {ch.retries} run again with a finer step")
    print(f"threshold_fc = {trimmed:.4f}")
    print(f"code = {code}")
    at_end = code in (0, 31)
    pinned = at_end and abs(trimmed - TARGET_FC) > lsb_fc
    print(f"at_end = {int(at_end)}")
    print(f"pinned = {int(pinned)}")
    print(f"threshold_e = {trimmed * ELECTRONS_PER_FC:.1f}")
    print(f"untrimmed_e = {untrimmed * ELECTRONS_PER_FC:.1f}")


if __name__ == "__main__":
    main()
