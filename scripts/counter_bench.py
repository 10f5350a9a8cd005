"""Counter bench (a signoff command bench, row counter_bench): javlo_digital's self-checking bench around the
channel's Verilog-A model, in one ngspice run through d_cosim (Verilator).

    python3 scripts/counter_bench.py [--card PATH]

The deck benches/counter.sp is made whole here (title, $SIGNOFF_HEADER, the deck with its `.include $ROOT/...`
files inlined, $ROOT the project's root) and run by ngspice in batch mode in $SIGNOFF_DIR. It needs:
  - the model: build/model/javlo_channel.osdi (`make model`), loaded through [spice] osdi in signoff/javlo.toml
    (signoff's .spiceinit), and its typical card model/javlo_typ.inc (--card names another, for a test);
  - the logic: build/cosim_digital/javlo_digital_cosim.so (`make cosim`), javlo_digital with the bench's reader;
  - the fixed-seed sequence tests/cases/counter_sequence.inc (scripts/counter_sequence.py --seed 2027).
It exits non-zero when one is missing, when ngspice fails or warns of the co-simulation ('event is in the past',
'behind vtime', 'impossible delay'), when a file is not written, or when the co-simulation's records disagree
with each other (the reader's printed words against the recorded outputs; the logic's disc against the model's).

What is judged, from the model's disc (analog, crossings of VDD/2) and the logic's recorded inputs and outputs
(VCD; the outputs come 300 ns after the logic's time, d_cosim's delay, which is taken off). T = 200 ns.
Each disc pulse is classed by what the logic saw around its rise, [r - T, r + 4T] (the synchroniser's two
edges, the rise detector's, one spare), from the bench's own model of the mask register (written at a clock
edge with cfg_we, cleared by reset) and of the channel's reset (rst_n low until the second edge after its
release):
  reset      the channel is in reset at some time from r - T to f + 4T: no word from it
  masked     the mask is 1 around the rise: no word, no hit flag, no missed flag, no busy
  held       a word is held (valid) around the rise: no word of its own; the held word is read with missed;
             'held_at_ack' when it is still high at the ack (its rest is waited out), else 'held_before'
  dropped    free at the rise, the mask set before the fall: no word
  unseen     no clock edge saw it high (shorter than a period): no word
  convert    otherwise: exactly one word
An event (a mask change, a reset edge, valid's rise or the ack) inside a pulse's decision window at its rise or
fall, where the class depends on the exact edge, is a failure of the sequence (ambiguous), counted as well.
Failures counted (counter.failures):
  code     a converted pulse of width w periods must give |code - w| <= 1 without ovf, or 255 with ovf for
           w > 254; and code = min(n, 255), n the clock edges with disc high in the logic's own record
  words    a pulse without its word, a word extra (from no converting pulse), a word never read
  missed   a word's missed bit differs from whether a held pulse rose while it was held
  hit      the hit flag rises with no unmasked rise before it; it is low 4 T after an unmasked, seen rise; it is
           not cleared by an ack; a read word with the flag low
  latency  busy not rising on the third clock edge after disc rises (the synchroniser's two flops and the rise
           detector), a word not on the third edge after disc falls (the second after the 255th high sample)
  busy     busy with valid; busy rising with no converting rise; a conversion that does not end in its word
  fastor   its pulses differ from disc & ~mask (the model's disc, the bench's mask register) by more than 12 ns
           at an edge, or a pulse missing or extra
  cover    a case of the sequence not exercised (a charge below threshold without a disc pulse, an overflow,
           each pile-up, the mask between hits, set and cleared in mid-hit, a reset in mid-hit, a reset that
           clears the mask)
Printed: one line a disc pulse (episode, width, class, word, marks), the checks' counts, then the figures
failures, disc_pulses, words, timepoints.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_bench as cb  # noqa: E402  (deck inlining, VCD reading, rusage)
import javlo_meas as jm  # noqa: E402

ROOT = cb.ROOT
T = 200e-9                # the 5 MHz clock's period
OUT_DELAY = 300e-9        # d_cosim's output delay in benches/counter.sp
FASTOR_TOL = 12e-9        # fastor's edges against disc's crossings and the mask register's edges
DISC_GAP = 10e-9          # the logic's disc edges against the model's crossings: more is a co-simulation fault
DECK = os.path.join(ROOT, "benches", "counter.sp")
CARD = "model/javlo_typ.inc"
OSDI = os.path.join(ROOT, "build", "model", "javlo_channel.osdi")
COSIM = os.path.join(ROOT, "build", "cosim_digital", "javlo_digital_cosim.so")
SEQUENCE = os.path.join(ROOT, "tests", "cases", "counter_sequence.inc")
INPUTS = ["clk", "rst_n", "disc_d", "mask_d", "we_d", "hold_d"]
OUTPUTS = ["ack", "hit", "busy", "fastor", "valid", "missed", "ovf"] + [f"c{k}" for k in range(7, -1, -1)]
READ = re.compile(r"javlo_digital_cosim: read n=(\d+) valid=([01]) missed=([01]) ovf=([01]) code=(\d+) hit=([01])")
SIM_PROBLEMS = ("error", "timestep too small", "cannot open", "d_cosim failed", "event is in the past",
                "behind vtime", "impossible delay", "no such", "unknown model")


class Trace:
    """A digital node's record: value at any time (the last event at or before it)."""

    def __init__(self, events, shift=0.0):
        self.t = np.array([t - shift for t, _ in events])
        self.v = [v for _, v in events]

    def at(self, t):
        i = np.searchsorted(self.t, t, side="right") - 1
        return self.v[i] if i >= 0 else "x"

    def pulses(self, tstop):
        out, start = [], None
        for t, v in zip(self.t, self.v):
            if v == "1" and start is None:
                start = t
            elif v != "1" and start is not None:
                out.append((float(start), float(t)))
                start = None
        if start is not None:
            out.append((float(start), tstop))
        return out


def fail(msg):
    print(msg, file=sys.stderr)
    sys.exit(1)


def check_inputs(card):
    for path, how in ((DECK, "the deck"), (SEQUENCE, "scripts/counter_sequence.py"), (card, "the model's card"),
                      (OSDI, "make model"), (COSIM, "make cosim")):
        if not os.path.exists(path):
            fail(f"{path} is missing ({how})")
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if not (os.path.exists(init) and "javlo_channel.osdi" in open(init).read()):
        fail(f"the model is not loaded: [spice] osdi in signoff/javlo.toml must list build/model/javlo_channel.osdi "
             f"({init})")


def inline(path, card):
    """The deck's lines with `.include $ROOT/...` replaced by the file's text (the model's card from card)."""
    out = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            rel = words[1][len("$ROOT/"):]
            out.extend(inline(card if rel == CARD else os.path.join(ROOT, rel), card))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return out


def run(run_dir, card):
    lines = inline(DECK, card)
    deck = os.path.join(run_dir, "counter.sp")
    with open(deck, "w") as f:
        f.write(lines[0])
        f.write(open(os.environ["SIGNOFF_HEADER"]).read() + "\n")
        f.writelines(lines[1:])
    for stale in ("counter.data", "counter.vcd"):
        if os.path.exists(os.path.join(run_dir, stale)):
            os.remove(os.path.join(run_dir, stale))
    t0 = os.times()
    proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, "counter.log"), "w") as f:
        f.write(log)
    problems = [f"ngspice exited with {proc.returncode}"] if proc.returncode != 0 else []
    for line in log.splitlines():
        low = line.lower()
        if not low.startswith("javlo_digital_cosim:") and any(p in low for p in SIM_PROBLEMS):
            problems.append(line.strip())
    for out in ("counter.data", "counter.vcd"):
        if not os.path.exists(os.path.join(run_dir, out)):
            problems.append(f"{out} was not written")
    if problems:
        print("counter: the simulation failed:", file=sys.stderr)
        for p in problems[:20]:
            print("  " + p, file=sys.stderr)
        sys.exit(1)
    return log, cpu


def schedule():
    """The sequence's schedule from its '* seq' comment lines."""
    eps, hits = [], []
    for line in open(SEQUENCE):
        w = line.split()
        if len(w) > 2 and w[0] == "*" and w[1] == "seq":
            if w[2] == "episode":
                eps.append((int(w[3]), w[4], float(w[5]), float(w[6])))
            elif w[2] == "hit":
                hits.append((float(w[3]), float(w[4]), int(w[5]), w[6]))
    m = re.search(r"^\.csparam tstop=(\S+)", open(SEQUENCE).read(), re.M)
    if not (eps and hits and m):
        fail(f"{SEQUENCE}: no schedule or tstop")
    return eps, hits, float(m.group(1))


class Bench:
    def __init__(self, run_dir, log, vdd, tstop):
        self.failures = {}
        time_s, waves = jm.read_wrdata(os.path.join(run_dir, "counter.data"))
        disc = waves[0]
        if disc[0] > vdd / 2:
            fail("counter: disc is high at the start of the transient")
        up, down = jm.crossings(time_s, disc, vdd / 2)
        self.pulses = []
        for r in up:
            after = down[down > r]
            self.pulses.append([float(r), float(after[0]) if after.size else tstop])
        ev = cb.read_vcd(os.path.join(run_dir, "counter.vcd"))
        for node in INPUTS + OUTPUTS:
            if node not in ev:
                fail(f"counter: the VCD lacks {node}")
        self.inp = {n: Trace(ev[n]) for n in INPUTS}
        self.out = {n: Trace(ev[n], OUT_DELAY) for n in OUTPUTS}
        self.tstop = tstop
        self.edges = np.array(cb.rises(ev["clk"]))
        self.reads = [m.groups() for m in READ.finditer(log)]

    def count(self, kind, text):
        self.failures.setdefault(kind, []).append(text)

    # ---- the bench's own model of the reset and the mask register ----
    def reset_model(self):
        """Intervals in which the channel's flops are held in reset: rst_n low, up to the second edge after."""
        rst = self.inp["rst_n"]
        out, start = [], None
        for t, v in zip(rst.t, rst.v):
            if v != "1" and start is None:
                start = float(t)
            elif v == "1" and start is not None:
                later = self.edges[self.edges > t]
                end = float(later[1]) if later.size > 1 else self.tstop
                out.append((start, end))
                start = None
        if start is not None:
            out.append((start, self.tstop))
        self.resets = out

    def in_reset(self, t):
        """Whether the channel's flops are in reset at a clock edge at t (the releasing edge is still in it)."""
        return any(a <= t <= b + 1e-12 for a, b in self.resets)

    def mask_model(self):
        """[(time, value)] of the mask register: written at a clock edge with cfg_we high, cleared by reset."""
        evs = [(a, 0, "reset") for a, _ in self.resets]
        for e in self.edges:
            e = float(e)
            if self.inp["we_d"].at(e - 1e-12) == "1" and not self.in_reset(e):
                evs.append((e, 1 if self.inp["mask_d"].at(e - 1e-12) == "1" else 0, "write"))
        evs.sort()
        cur, out = 0, [(0.0, 0)]
        self.mask_writes = evs
        for t, v, _ in evs:
            if v != cur:
                out.append((t, v))
                cur = v
        self.mask_changes = out

    def mask_at(self, t):
        v = 0
        for tc, vc in self.mask_changes:
            if tc <= t:
                v = vc
            else:
                break
        return v

    def mask_edges_in(self, a, b):
        return [(t, v) for t, v in self.mask_changes[1:] if a < t < b]

    # ---- the logic's words, from the recorded outputs ----
    def words(self):
        out = self.out
        valid = out["valid"].pulses(self.tstop)
        acks = out["ack"].pulses(self.tstop)
        words = []
        for v0, v1 in valid:
            s = v0 + T / 2
            code = sum((1 << k) for k in range(8) if out[f"c{k}"].at(s) == "1")
            w = {"v": v0, "end": v1, "code": code, "ovf": out["ovf"].at(s) == "1",
                 "missed_at_rise": out["missed"].at(s) == "1", "read": None}
            # the reader's ack: high from edge a0 to a1; the counter clears valid at a1. The reader printed the
            # word as it stood just before a0.
            for a0, a1 in acks:
                if v0 <= a0 < v1 + 1e-9:
                    w["read"] = (a0, a1)
                    w["missed"] = out["missed"].at(a0 - 1e-12) == "1"
                    w["hit_at_read"] = out["hit"].at(a0 - 1e-12) == "1"
                    break
            words.append(w)
        self.acks = acks
        self.word_list = words
        # the reader's printed words against the record, in order
        read_words = [w for w in words if w["read"]]
        if len(read_words) != len(self.reads) or len(acks) != len(self.reads):
            fail(f"counter: the reader printed {len(self.reads)} reads, the record has {len(acks)} acks and "
                 f"{len(read_words)} words read")
        for w, (n, valid_b, missed, ovf, code, hit) in zip(read_words, self.reads):
            if (int(code) != w["code"] or (ovf == "1") != w["ovf"] or (missed == "1") != w["missed"]
                    or valid_b != "1" or (hit == "1") != w["hit_at_read"]):
                fail(f"counter: read {n} printed code={code} ovf={ovf} missed={missed} hit={hit}, the record has "
                     f"code={w['code']} ovf={w['ovf']:d} missed={w['missed']:d} hit={w['hit_at_read']:d}")
            if abs(w["end"] - w["read"][1]) > 1e-9:
                fail(f"counter: the word of {w['v'] * 1e6:.3f} us ended at {w['end'] * 1e6:.3f} us, "
                     f"not at the edge that saw its ack ({w['read'][1] * 1e6:.3f} us)")

    def valid_at(self, t):
        return self.out["valid"].at(t) == "1"

    # ---- classes ----
    def classify(self):
        d_pulses = self.inp["disc_d"].pulses(self.tstop)
        if len(d_pulses) != len(self.pulses):
            fail(f"counter: the logic saw {len(d_pulses)} pulses of disc, the model's disc has {len(self.pulses)}")
        gaps = [max(abs(a[0] - b[0]), abs(a[1] - b[1]) if b[1] < self.tstop else 0.0)
                for a, b in zip(self.pulses, d_pulses)]
        self.disc_gap = max(gaps) if gaps else 0.0
        if self.disc_gap > DISC_GAP:
            fail(f"counter: the logic's disc is {self.disc_gap * 1e9:.2f} ns off the model's crossings")
        self.recs = []
        valid_edges = []
        for w in self.word_list:
            valid_edges.append(w["v"])
            if w["read"]:
                valid_edges.extend(w["read"])
        for (r, f), (rd, fd) in zip(self.pulses, d_pulses):
            rec = {"r": r, "f": f, "w": (f - r) / T, "marks": [], "rd": rd, "fd": fd}
            n = int(np.count_nonzero((self.edges > rd) & (self.edges < fd)))
            rec["n"] = n
            amb = []

            def near(t, x):
                return x - T < t < x + 4 * T

            reset = any(a < f + 4 * T and b > r - T for a, b in self.resets)
            mask_near_r = [t for t, _ in self.mask_edges_in(r - T, r + 4 * T)]
            valid_near_r = [t for t in valid_edges if near(t, r)]
            if reset:
                cls = "reset"  # no word, wherever the reset falls in the pulse's window
            elif n == 0:
                cls = "unseen"
            elif mask_near_r:
                cls, amb = "?", amb + ["mask change at the rise"]
            elif self.mask_at(r) == 1:
                cls = "masked"
                if self.mask_edges_in(r + 4 * T, f - T):
                    rec["marks"].append("mask cleared in mid-hit")
                if self.mask_edges_in(f - T, f + 4 * T):
                    amb.append("mask change at the fall")
            elif valid_near_r:
                cls, amb = "?", amb + ["valid or ack at the rise"]
            elif self.valid_at(r):
                word = [w for w in self.word_list if w["v"] < r < w["end"]]
                cls = "held"
                rec["on"] = word[0] if word else None
                if word and word[0]["read"]:
                    a1 = word[0]["read"][1]
                    if f > a1 + T:
                        cls = "held_at_ack"
                    elif f >= a1 - 4 * T:
                        amb.append("ack at the fall")
            else:
                drop = self.mask_edges_in(r + 4 * T, f + 4 * T)
                if drop and any(near(t, f) for t, _ in drop):
                    cls, amb = "?", amb + ["mask change at the fall"]
                elif drop:
                    cls = "dropped"
                else:
                    cls = "convert"
            rec["cls"] = cls
            rec["amb"] = amb
            self.recs.append(rec)

    # ---- the checks ----
    def judge(self):
        # attribute each word to the last pulse that rose before it
        for w in self.word_list:
            owners = [p for p in self.recs if p["r"] < w["v"]]
            w["owner"] = owners[-1] if owners else None
            if owners:
                owners[-1].setdefault("words", []).append(w)
        for p in self.recs:
            words = p.get("words", [])
            where = f"disc {p['r'] * 1e6:.3f} us"
            for a in p["amb"]:
                self.count("ambiguous", f"{where}: {a}")
            if p["cls"] == "convert":
                if not words:
                    self.count("words", f"{where}: no word")
                for w in words[1:]:
                    self.count("words", f"{where}: extra word {w['code']}")
                if words:
                    w = words[0]
                    if not w["read"]:
                        self.count("words", f"{where}: the word was never read")
                    if p["w"] > 254:
                        if not (w["code"] == 255 and w["ovf"]):
                            self.count("code", f"{where}: {p['w']:.2f} periods gave {w['code']} ovf={w['ovf']:d}")
                    elif abs(w["code"] - p["w"]) > 1 or w["ovf"]:
                        self.count("code", f"{where}: {p['w']:.2f} periods gave {w['code']} ovf={w['ovf']:d}")
                    if w["code"] != min(p["n"], 255):
                        self.count("code", f"{where}: code {w['code']}, {p['n']} edges with disc high")
                    self.judge_latency(p, w, where)
                    held = [q for q in self.recs if q["cls"] in ("held", "held_at_ack") and q.get("on") is w]
                    if w.get("missed") is not None and w["missed"] != bool(held):
                        self.count("missed", f"{where}: missed {w['missed']:d} with {len(held)} pulses held")
                    if w["read"] and not w["hit_at_read"]:
                        self.count("hit", f"{where}: the word read with the hit flag low")
            elif words:
                for w in words:
                    self.count("words", f"{where} ({p['cls']}): word {w['code']} from a pulse that gives none")
        for w in self.word_list:
            if w["owner"] is None:
                self.count("words", f"word {w['code']} at {w['v'] * 1e6:.3f} us before any disc pulse")
        self.judge_hit()
        self.judge_busy()
        self.judge_fastor()

    def judge_latency(self, p, w, where):
        """busy rises on the third clock edge after disc rises (two synchroniser flops, the rise detector); the
        word comes on the third edge after disc falls, or on the second after the 255th high sample."""
        after_r = self.edges[self.edges > p["rd"]]
        high = self.edges[(self.edges > p["rd"]) & (self.edges < p["fd"])]
        if p["n"] >= 255:
            due_v = self.edges[self.edges > high[254]][1]
        else:
            due_v = self.edges[self.edges > p["fd"]][2]
        if abs(w["v"] - due_v) > 1e-9:
            self.count("latency", f"{where}: the word at {w['v'] * 1e6:.3f} us, due on the edge at "
                                  f"{due_v * 1e6:.3f} us")
        busy = self.out["busy"]
        due_b = after_r[2]
        if not (busy.at(due_b - 1e-9) == "0" and busy.at(due_b + 1e-9) == "1"):
            self.count("latency", f"{where}: busy does not rise on the third edge after disc ({due_b * 1e6:.3f} us)")

    def unmasked_rises(self):
        return [p["r"] for p in self.recs if p["cls"] in ("convert", "held", "held_at_ack", "dropped", "reset")
                and p["n"] > 0]

    def judge_hit(self):
        hit = self.out["hit"]
        rises = self.unmasked_rises()
        start = self.resets[0][1] if self.resets else 0.0  # from the end of the first reset
        for h in [t for t, v, k in zip(hit.t, hit.v, range(len(hit.v))) if v == "1" and k > 0
                  and hit.v[k - 1] != "1" and t > start]:
            if not any(h - 4 * T - 1e-9 <= r <= h - T for r in rises):
                self.count("hit", f"hit flag set at {h * 1e6:.3f} us with no unmasked rise before it")
        for p in self.recs:
            if p["cls"] in ("convert", "held", "held_at_ack", "dropped") and not p["amb"]:
                t = p["r"] + 4 * T
                acked = [a1 for _, a1 in self.acks if p["r"] - T < a1 <= t]
                if not acked and not self.in_reset(t) and hit.at(t) != "1":
                    self.count("hit", f"disc {p['r'] * 1e6:.3f} us: hit flag low 4 T after the rise")
            if p["cls"] == "masked" and not p["amb"]:
                if any(p["r"] <= t <= p["f"] + 4 * T for t, v in zip(hit.t, hit.v) if v == "1"
                       and hit.at(t - 1e-12) != "1"):
                    self.count("hit", f"disc {p['r'] * 1e6:.3f} us: a masked pulse set the hit flag")
        for _, a1 in self.acks:
            if any(a1 - 4 * T < r < a1 + T for r in rises):
                continue
            if hit.at(a1 + T / 2) != "0":
                self.count("hit", f"hit flag not cleared by the ack at {a1 * 1e6:.3f} us")

    def judge_busy(self):
        busy = self.out["busy"].pulses(self.tstop)
        valid = self.out["valid"].pulses(self.tstop)
        start = self.resets[0][1] if self.resets else 0.0
        for b0, b1 in [b for b in busy if b[0] > start]:
            if any(v0 < b1 - 1e-9 and v1 > b0 + 1e-9 for v0, v1 in valid):
                self.count("busy", f"busy at {b0 * 1e6:.3f} us while a word is held")
            starts = [p for p in self.recs if p["cls"] in ("convert", "dropped", "reset")
                      and p["r"] + T <= b0 <= p["r"] + 4 * T + 1e-9]
            if not starts:
                self.count("busy", f"busy at {b0 * 1e6:.3f} us with no converting rise before it")
        for p in self.recs:
            if p["cls"] == "convert" and p.get("words"):
                w = p["words"][0]
                if not any(abs(b1 - w["v"]) < 1e-9 for _, b1 in busy):
                    self.count("busy", f"disc {p['r'] * 1e6:.3f} us: the conversion did not end in its word")
            if p["cls"] == "masked" and not p["amb"]:
                if any(p["r"] <= b0 <= p["f"] + 4 * T for b0, _ in busy):
                    self.count("busy", f"disc {p['r'] * 1e6:.3f} us: a masked pulse started a conversion")

    def judge_fastor(self):
        """disc & ~mask, from the model's disc and the bench's mask register, against the fastor output."""
        want = []
        for r, f in self.pulses:
            cuts = [r] + [t for t, _ in self.mask_edges_in(r, f)] + [f]
            for a, b in zip(cuts[:-1], cuts[1:]):
                if self.mask_at((a + b) / 2) == 0:
                    if want and abs(want[-1][1] - a) < 1e-12:
                        want[-1] = (want[-1][0], b)
                    else:
                        want.append((a, b))
        got = self.out["fastor"].pulses(self.tstop)
        used = set()
        for a, b in want:
            match = [k for k, (c, d) in enumerate(got) if abs(c - a) <= FASTOR_TOL and abs(d - b) <= FASTOR_TOL]
            if not match:
                self.count("fastor", f"fastor missing or off for disc & ~mask {a * 1e6:.3f} to {b * 1e6:.3f} us")
            used.update(match)
        for k, (c, d) in enumerate(got):
            if k not in used:
                self.count("fastor", f"fastor pulse {c * 1e6:.3f} to {d * 1e6:.3f} us with no disc & ~mask")
        self.fastor_pulses = (len(want), len(got))

    def coverage(self, hits):
        cls = [p["cls"] for p in self.recs]
        sub = [h for h in hits if h[1] < 1.5 and not any(h[0] <= p["r"] < h[0] + 20e-6 for p in self.recs)]
        cleared = False
        for p in self.recs:
            if p["cls"] == "convert":
                before = [(t, v) for t, v, how in self.mask_writes if how == "write" and t < p["r"]]
                if before and before[-1][1] == 1 and any(before[-1][0] < a < p["r"] for a, _ in self.resets):
                    cleared = True
        cases = {
            "a charge below threshold without a disc pulse": bool(sub),
            "an overflow word": any(w["ovf"] for w in self.word_list),
            "a pile-up before the ack": "held" in cls,
            "a pile-up still high at the ack": "held_at_ack" in cls,
            "a masked hit": "masked" in cls,
            "the mask set in mid-hit": "dropped" in cls,
            "the mask cleared in mid-hit": any("mask cleared in mid-hit" in p["marks"] for p in self.recs),
            "a reset in mid-hit": any(p["cls"] == "reset" and any(p["r"] + 4 * T < a < p["f"] - T
                                                                  for a, _ in self.resets) for p in self.recs),
            "a reset that clears the mask": cleared,
        }
        for what, seen in cases.items():
            if not seen:
                self.count("cover", f"not exercised: {what}")
        return cases


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--card", default=os.path.join(ROOT, CARD), help="the model's card (default: %(default)s)")
    args = ap.parse_args()
    card = os.path.abspath(args.card)
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = jm.supply()
    check_inputs(card)
    eps, hits, tstop = schedule()
    log, cpu = run(run_dir, card)
    b = Bench(run_dir, log, vdd, tstop)
    b.reset_model()
    b.mask_model()
    b.words()
    b.classify()
    b.judge()
    cases = b.coverage(hits)

    def episode_of(t):
        for k, kind, t0, t1 in eps:
            if t0 <= t < t1:
                return f"{k:2d} {kind}"
        return "   -"

    print(f"counter: {len(eps)} episodes, {len(hits)} hits, tstop {tstop * 1e6:.1f} us; card {os.path.relpath(card, ROOT)}")
    for p in b.recs:
        ws = p.get("words", [])
        word = ", ".join(f"code {w['code']}{' ovf' if w['ovf'] else ''}{' missed' if w.get('missed') else ''}"
                         f"{' (unread)' if not w['read'] else ''}" for w in ws) or "no word"
        extra = "; ".join(p["marks"] + [f"ambiguous: {a}" for a in p["amb"]])
        print(f"  ep {episode_of(p['r']):18s} disc {p['r'] * 1e6:9.3f} to {p['f'] * 1e6:9.3f} us "
              f"{p['w']:7.2f} periods ({p['n']:3d} edges)  {p['cls']:11s} {word}" + (f"  [{extra}]" if extra else ""))
    for h in hits:
        if h[1] < 1.5:
            got = any(h[0] <= p["r"] < h[0] + 20e-6 for p in b.recs)
            print(f"  {h[1]:g} fC at {h[0] * 1e6:.3f} us (below threshold): {'a disc pulse' if got else 'no disc pulse'}")
    print(f"  cases: " + "; ".join(f"{k}: {'yes' if v else 'NO'}" for k, v in cases.items()))
    print(f"  fastor: {b.fastor_pulses[0]} pulses of disc & ~mask, {b.fastor_pulses[1]} of fastor")
    print(f"  the logic's disc against the model's crossings: {b.disc_gap * 1e9:.3f} ns at most")
    print(f"  reads printed by the reader: {len(b.reads)}, equal to the recorded outputs")
    total = 0
    for kind in ("code", "latency", "words", "missed", "hit", "busy", "fastor", "cover", "ambiguous"):
        items = b.failures.get(kind, [])
        total += len(items)
        print(f"  {kind}: {len(items)} failures")
        for text in items[:10]:
            print(f"    [counted: {text}]")
    print(f"  transient: {cb.rusage(log, 'Transient timepoints'):.0f} time points, "
          f"{cb.rusage(log, 'Rejected timepoints'):.0f} rejected; ngspice CPU {cpu:.1f} s")
    print(f"failures = {total}")
    print(f"disc_pulses = {len(b.recs)}")
    print(f"words = {len(b.word_list)}")
    print(f"timepoints = {cb.rusage(log, 'Transient timepoints'):.0f}")


if __name__ == "__main__":
    main()
