"""Threshold bench (a signoff command bench, one mismatch sample a run): the channel's trim procedure.

For the sample drawn by $SIGNOFF_HEADER (its seed), in one ngspice session of the channel ($SIGNOFF_NETLIST's
leaves, spice/javlo_channel.spice, the benches' fixture):
  0. the common threshold pin: an .op of the channel without mismatch at this corner gives vref_nom, and the pin
     is set to vref_nom + vthoff (fixture.inc) for every sample of the corner alike (the threshold is one voltage
     for a whole row; nothing follows this sample's own vref);
  1. one 1.5 fC transient at code 16: the margin of sh_out's peak over vth_ch gives the first guess of the code
     (one LSB of vth_ch per code) and, with the peak's height, of the untrimmed threshold;
  2. the code is confirmed by transients at 1.5 fC: the trimmed code is the largest code whose threshold is at
     most 1.5 fC (it fires at 1.5 fC and the next code does not), stepping from the guess until both hold (DR-2:
     offset binary, so the search moves the threshold either way from code 16);
  3. bisection of the charge at that code, to 20 e or better, inside the bracket that step 2 leaves (the
     threshold lies within about one LSB under 1.5 fC): the trimmed threshold;
  4. bisection of the charge at code 16 around the guess of step 1: the untrimmed threshold.
A channel's threshold is the smallest injected charge that fires the discriminator (architecture, threshold).
Each trial is one transient from the .op with the pulse at 0.2 us, 2.5 us long (the slowest corner peaks 1.5 us
after the charge); fired means disc rose above VDD/2. Trials change the pulse and the trim bits with `alter`, so
the circuit is parsed once and each .op starts from the last solution.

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
T_INJECT = 0.2e-6
T_STOP = "2.7u"
MAX_STEPS = ("20n", "5n", "2n")
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
# trimdac LSB at typ (trimdac bench with the bias cell: 4.19 mV, 2.95-5.51 over corners): the first guess of the
# code, the trimmed threshold's first bracket and the pinned test's one LSB
LSB_MV = 4.19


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


def nominal_header(header):
    """The corner's header without mismatch: each model section's _mismatch variant replaced by the plain one."""
    return "\n".join(line.replace("_mismatch", "") if line.lower().startswith(".lib") else line
                     for line in header.splitlines())


class Channel:
    def __init__(self, run_dir):
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
        fixture = inline_includes(os.path.join(ROOT, "benches", "fixture.inc"))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.ng = Ngspice(log_file=os.path.join(run_dir, "ngspice.log"))
        self.ng.cmd("set num_threads=1")
        pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for name in OSDI:
            self.ng.cmd(f"osdi {os.path.join(pdk, name + '.osdi')}")
        # 0. the common threshold pin of this corner, from the channel without mismatch
        nominal = self._deck(run_dir, "nominal.sp", nominal_header(header), cells, fixture, code=16)
        self.ng.cmd(f"source {nominal}")
        self.ng.cmd("op")
        self.vref_nom = float(self.ng.vector("v(xch.vref)")[0])
        # the sample's .op starts from the nominal channel's: every node's voltage as a .nodeset in place of the
        # level budget's (nodeset.inc, at typ levels), so that a mismatch sample at a slow corner does not leave
        # gmin and source stepping for ngspice's transient fallback, which can settle in a false state
        nodesets = self._nodesets()
        self.ng.cmd("destroy all")
        self.ng.cmd("remcirc")
        sample_fixture = "\n".join(line for line in fixture.splitlines()
                                    if not line.lower().startswith(".nodeset")) + "\n" + nodesets
        deck = self._deck(run_dir, "threshold.sp", header, cells, sample_fixture, code=16)
        self.ng.cmd(f"source {deck}")
        self.ng.cmd(f"alterparam vref_nom={self.vref_nom:.6f}")
        self.ng.cmd("reset")
        self.code = 16
        self.trials = 0
        self.retries = 0

    def _nodesets(self):
        """.nodeset lines of every circuit node's voltage at the current operating point."""
        lines = []
        for name in self.ng.vector_names():
            if "#" in name or name.startswith("@") or name.startswith("v-") or "(" in name:
                continue
            value = float(self.ng.vector(name)[0])
            lines.append(f".nodeset v({name})={value:.6g}")
        if len(lines) < 20:
            raise SystemExit(f"the nominal .op gave only {len(lines)} node voltages")
        return "\n".join(lines) + "\n"

    @staticmethod
    def _deck(run_dir, name, header, cells, fixture, code):
        path = os.path.join(run_dir, name)
        with open(path, "w") as f:
            f.write("* Javlo threshold search, one mismatch sample\n")
            f.write(header + "\n" + cells + "\n")
            f.write(f".param q=0 tq={T_INJECT} code={code}\n")
            f.write(fixture + "\n.end\n")
        return path

    def set_code(self, code):
        """The trim word's five pins, set directly (no reparse): t4 is the MSB."""
        for bit in range(5):
            self.ng.cmd(f"alter vt{bit} dc = {self.vdd if code >> bit & 1 else 0.0}")
        self.code = code

    def run(self, q_fc, code, vectors):
        """One transient with q_fc at code from the .op; returns the named vectors."""
        self.trials += 1
        if code != self.code:
            self.set_code(code)
        amp = q_fc * 1e-15 / 10e-9
        self.ng.cmd(f"alter @iq[pulse] = [ 0 {amp:.6e} {T_INJECT:.3e} 1n 1n 9n 1 ]")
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
        out = [self.ng.vector(v) for v in vectors]
        self.ng.cmd("destroy all")
        return out

    def fires(self, q_fc, code):
        (disc,) = self.run(q_fc, code, ["v(disc)"])
        fired = bool(np.max(disc) > self.vdd / 2)
        print(f"trial {self.trials}: {q_fc:.4f} fC at code {code}: {'fires' if fired else 'no hit'}")
        return fired

    def bisect(self, code, lo, hi):
        """Smallest charge that fires at code, given lo that does not fire and hi that does."""
        while (hi - lo) * ELECTRONS_PER_FC > RESOLUTION_E:
            mid = 0.5 * (lo + hi)
            if self.fires(mid, code):
                hi = mid
            else:
                lo = mid
        return 0.5 * (lo + hi)

    def bracket(self, code, guess_fc, half_width_fc):
        """A bracket (lo not firing, hi firing) grown around the guess."""
        lo, hi = guess_fc - half_width_fc, guess_fc + half_width_fc
        while self.fires(lo, code):
            lo -= 2 * half_width_fc
            if lo <= 0:
                raise SystemExit(f"code {code} fires with no charge: the threshold is below the baseline")
        while not self.fires(hi, code):
            hi += 2 * half_width_fc
            if hi > 20:
                raise SystemExit(f"code {code}: 20 fC does not fire")
        return lo, hi


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    ch = Channel(run_dir)
    print(f"vref_nom_v = {ch.vref_nom:.5f}")
    try:
        # 1. one 1.5 fC transient at code 16: margin of the peak over vth_ch, and the peak's height (the gain)
        sh_out, vth_ch, disc = ch.run(TARGET_FC, 16, ["v(xch.sh_out)", "v(xch.vth_ch)", "v(disc)"])
        fired16 = bool(np.max(disc) > ch.vdd / 2)
        margin_mv = 1e3 * (float(np.max(sh_out)) - float(vth_ch[0]))
        gain_mv_fc = 1e3 * (float(np.max(sh_out)) - float(sh_out[0])) / TARGET_FC
        lsb_fc = LSB_MV / gain_mv_fc
        print(f"trial {ch.trials}: {TARGET_FC:.4f} fC at code 16: margin {margin_mv:.2f} mV over vth_ch, "
              f"gain {gain_mv_fc:.1f} mV/fC, {'fires' if fired16 else 'no hit'}")
        # 2. the untrimmed threshold (code 16), bisected from the bracket that the first trial opens
        if fired16:
            hi, lo = TARGET_FC, TARGET_FC - 2 * lsb_fc
            while ch.fires(lo, 16):
                hi, lo = lo, lo - 4 * lsb_fc
                if lo <= 0:
                    raise SystemExit("code 16 fires with no charge: the threshold is below the baseline")
        else:
            lo, hi = TARGET_FC, TARGET_FC + 2 * lsb_fc
            while not ch.fires(hi, 16):
                lo, hi = hi, hi + 4 * lsb_fc
                if hi > 20:
                    raise SystemExit("code 16: 20 fC does not fire")
        untrimmed = ch.bisect(16, lo, hi)
        # 3. the code: first guess from the untrimmed threshold (one LSB of vth_ch a code; the margin of step 1
        #    leaves out the comparator's overdrive), then confirmed at 1.5 fC: the largest code that fires there
        guess = int(min(31, max(0, 16 + np.floor((TARGET_FC - untrimmed) / lsb_fc))))
        code = guess
        if ch.fires(TARGET_FC, code):
            while code < 31 and ch.fires(TARGET_FC, code + 1):
                code += 1
            fires_at_code = True
        else:
            fires_at_code = False
            while code > 0:
                code -= 1
                if ch.fires(TARGET_FC, code):
                    fires_at_code = True
                    break
        # 4. the trimmed threshold, bracketed around its prediction (the untrimmed one moved by the code's LSBs)
        predicted = untrimmed + (code - 16) * lsb_fc
        half = 0.3 * lsb_fc
        lo, hi = predicted - half, predicted + half
        if fires_at_code:
            hi = min(hi, TARGET_FC)
        while ch.fires(lo, code):
            hi, lo = lo, lo - 2 * half
            if lo <= 0:
                raise SystemExit(f"code {code} fires with no charge: the threshold is below the baseline")
        while not (hi == TARGET_FC and fires_at_code) and not ch.fires(hi, code):
            lo, hi = hi, hi + 2 * half
            if hi > 20:
                raise SystemExit(f"code {code}: 20 fC does not fire")
        trimmed = ch.bisect(code, lo, hi)
    except NgspiceError as err:
        print(f"simulation failed: {err}", file=sys.stderr)
        sys.exit(1)
    fallbacks = sum("transient op started" in line.lower() for line in ch.ng.log)
    print(f"transient_op_fallbacks = {fallbacks}")
    print(f"trim code {code} (first guess {guess}), {ch.trials} transients, "
          f"{ch.retries} run again with a finer step")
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
