"""Channel bench (a signoff command bench): the whole channel on transistors with tot_counter in the same ngspice
run, through d_cosim (rows channel_code and channel_sequence).

At every corner it runs benches/channel_code.sp (hits of 2, 8 and 20 fC) and prints code_errors; at typ it also
runs benches/channel_sequence.sp (8, 4, 20 and 100 fC, then 8 fC again 2 ms after the 100 fC hit) and prints
sequence_errors. The sequence's row names typ only, and it is the long run, so it is not simulated elsewhere.

Each deck is made whole here: the title, $SIGNOFF_HEADER (models, corner, vdd), $SIGNOFF_NETLIST (the six
leaves), then the deck with its `.include $ROOT/...` files inlined and $ROOT made the project's root (the
d_cosim library build/cosim/tot_counter_cosim.so, from `make cosim`). ngspice runs it in batch mode in
$SIGNOFF_DIR. The deck writes disc (analog) to NAME.data and the logic's inputs clk, disc_d and rst_n to NAME.vcd;
the bench's reader (rtl/tot_counter_cosim.sv) prints each code it reads, with its count of clock edges since
reset, into ngspice's output (NAME.log), and that count gives the read's time from the VCD's clock.

What is compared, per hit (the charges and times are the deck's .param line: q at tq, qN at tqN):
  - the reference: every pulse of the analog disc that rises in the hit's window (from its injection to the
    next one), its width from rise to fall at VDD/2 in clock periods (200 ns);
  - the codes: each code the reader read in the window (code, ovf, missed).
An error is a code missing (a disc pulse with no code read by the end of the run, or a hit with no disc pulse),
a code extra (more codes than disc pulses), or a code more than one count from its pulse's width in periods; a
width over 254 periods must give 255 with ovf. channel_code counts a 255 as an error too (its row).
channel_sequence adds: a 100 fC code below the 20 fC one, and a second 8 fC code more than two counts from the
first. The figures are counts of such errors.

A run that fails, leaves a file unwritten, or logs d_cosim's warning that a simulated event is in the past (it
drops that input event) exits non-zero. So does a code that differs from the clock edges with disc_d high in the
logic's own record (VCD): the co-simulation lost or doubled an event, or tot_counter is at fault.

Also printed, for the record: each hit's width and code, the disc edges seen by the logic against the analog
crossings (the largest gap), the clock's rising edges, the transient's time points and ngspice's CPU time.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import javlo_meas as jm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD_S = 200e-9  # the counter's 5 MHz clock
COSIM = os.path.join(ROOT, "build", "cosim", "tot_counter_cosim.so")
LOGIC_NODES = ["clk", "disc_d", "rst_n"]
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def inline(path):
    """A deck file's lines with `.include $ROOT/...` replaced by the file's text, and $ROOT made the root."""
    out = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            out.extend(inline(os.path.join(ROOT, words[1][len("$ROOT/"):])))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return out


def deck_hits(path):
    """The hits a deck injects, from its first .param line: [(charge fC, time s)] in time order, and tstop."""
    for line in open(path):
        if line.lower().startswith(".param"):
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            break
    else:
        raise SystemExit(f"{path}: no .param line with the hits")
    hits = [(si_value(params["q"]) / 1e-15, si_value(params["tq"]))]
    k = 2
    while f"q{k}" in params:
        hits.append((si_value(params[f"q{k}"]) / 1e-15, si_value(params[f"tq{k}"])))
        k += 1
    return sorted(hits, key=lambda h: h[1]), si_value(params["tstop"])


def read_vcd(path):
    """{node: [(time s, '0'|'1'|'x'|'z'), ...]} from ngspice's eprvcd."""
    ids, events, scale, now = {}, {}, None, 0.0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    with open(path) as f:
        text = f.read()
    head, _, body = text.partition("$enddefinitions")
    m = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", head)
    if not m:
        raise SystemExit(f"{path}: no timescale")
    scale = int(m.group(1)) * units[m.group(2)]
    for ident, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)", head):
        ids[ident] = name
        events[name] = []
    for word in body.split():
        if word.startswith("#"):
            now = int(word[1:]) * scale
        elif word[0] in "01xzXZ" and word[1:] in ids:
            events[ids[word[1:]]].append((now, word[0].lower()))
    return events


def rises(trace):
    return [t for k, (t, v) in enumerate(trace) if v == "1" and k > 0 and trace[k - 1][1] != "1"]


def run_deck(name, header, cells, run_dir):
    """Write the whole deck, run ngspice in batch mode; returns (log text, CPU seconds). Exits on a failure."""
    src = os.path.join(ROOT, "benches", name + ".sp")
    lines = inline(src)
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(lines[0])
        f.write(header + "\n" + cells + "\n")
        f.writelines(lines[1:])
    for stale in (name + ".data", name + ".vcd"):
        if os.path.exists(os.path.join(run_dir, stale)):
            os.remove(os.path.join(run_dir, stale))
    t0 = os.times()
    proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(log)
    problems = []
    if proc.returncode != 0:
        problems.append(f"ngspice exited with {proc.returncode}")
    for line in log.splitlines():
        low = line.lower()
        if (low.startswith("error") or "error:" in low or "timestep too small" in low
                or "transient op" in low or "cannot open" in low or "d_cosim failed" in low
                or "event is in the past" in low):
            problems.append(line.strip())
    for out in (name + ".data", name + ".vcd"):
        if not os.path.exists(os.path.join(run_dir, out)):
            problems.append(f"{out} was not written")
    if problems:
        print(f"{name}: the simulation failed:", file=sys.stderr)
        for p in problems[:20]:
            print("  " + p, file=sys.stderr)
        sys.exit(1)
    return log, cpu


def rusage(log, key):
    m = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)", log, re.M)
    return float(m.group(1)) if m else math.nan


READ_LINE = re.compile(r"tot_counter_cosim: read edge=(\d+) code=(\d+) ovf=([01]) missed=([01]) busy=([01])")


def pulses_of(trace, tstop):
    """(rise, fall) of each high pulse of a digital node's trace; a pulse still high ends at tstop."""
    out, start = [], None
    for t, v in trace:
        if v == "1" and start is None:
            start = t
        elif v != "1" and start is not None:
            out.append((start, t))
            start = None
    if start is not None:
        out.append((start, tstop))
    return out


def analyse(name, run_dir, log, hits, tstop, vdd):
    """Per hit: the analog disc pulses and the codes read. Returns (records, general errors, notes).
    Exits non-zero when the logic's record disagrees with itself (a co-simulation fault)."""
    time_s, waves = jm.read_wrdata(os.path.join(run_dir, name + ".data"))
    disc = waves[0]
    level = vdd / 2
    if disc[0] > level:
        raise SystemExit(f"{name}: disc is high at the start of the transient")
    up, down = jm.crossings(time_s, disc, level)
    pulses = []
    for r in up:
        after = down[down > r]
        pulses.append((float(r), float(after[0]) if after.size else math.inf))

    ev = read_vcd(os.path.join(run_dir, name + ".vcd"))
    for node in LOGIC_NODES:
        if node not in ev:
            raise SystemExit(f"{name}: the VCD lacks {node}")
    rst = rises(ev["rst_n"])
    if len(rst) != 1:
        raise SystemExit(f"{name}: rst_n rose {len(rst)} times")
    clk_up = np.array([t for t in rises(ev["clk"]) if t > rst[0]])

    # the codes the reader printed, time-stamped by its count of clock edges since reset
    reads = []
    for m in READ_LINE.finditer(log):
        edge = int(m.group(1))
        if edge > clk_up.size:
            raise SystemExit(f"{name}: a read at edge {edge}, but the record has {clk_up.size} edges")
        reads.append({"t": float(clk_up[edge - 1]), "edge": edge, "code": int(m.group(2)),
                      "ovf": m.group(3) == "1", "missed": m.group(4) == "1"})

    general = []
    # the logic's view of disc against the analog crossings
    d_pulses = pulses_of(ev["disc_d"], tstop)
    gaps = []
    if len(d_pulses) == len(pulses):
        for (ra, fa), (rd, fd) in zip(pulses, d_pulses):
            gaps.append(abs(ra - rd))
            if math.isfinite(fa):
                gaps.append(abs(fa - fd))
    else:
        general.append(f"the logic saw {len(d_pulses)} pulses of disc, the analog disc has {len(pulses)}")

    # The co-simulation's check: each code must equal the clock edges the logic's record has with disc_d high
    # in that pulse (255 beyond 254), read on the fourth edge after disc_d falls (the synchroniser's two, the
    # latch of the code, the reader), or for an overflow on the fourth edge after the 255th. A difference is a
    # lost or doubled event in d_cosim (or a fault of tot_counter, whose own bench runs in make test).
    faults = []
    for rd, fd in d_pulses:
        inside = np.nonzero((clk_up > rd) & (clk_up < fd))[0]
        n = inside.size
        if n == 0:
            continue
        if n > 254:
            due = int(inside[254]) + 1 + 3
        else:
            after = np.nonzero(clk_up > fd)[0]
            if after.size == 0:
                continue  # still high or not read by the end of the run: judged as a missing code
            due = int(after[0]) + 1 + 3
        got = [r for r in reads if r["edge"] == due]
        if not got or got[0]["code"] != min(n, 255):
            faults.append(f"disc_d {rd * 1e6:.3f} to {fd * 1e6:.3f} us, {n} edges high: "
                          f"{'code ' + str(got[0]['code']) if got else 'no read'} at edge {due}")
    if faults:
        print(f"{name}: the counter's codes disagree with the clock edges in the logic's own record:",
              file=sys.stderr)
        for f in faults:
            print("  " + f, file=sys.stderr)
        sys.exit(1)

    records = []
    bounds = [h[1] for h in hits] + [math.inf]
    for k, (q_fc, tq) in enumerate(hits):
        lo, hi = bounds[k], bounds[k + 1]
        records.append({"q": q_fc, "tq": tq, "pulses": [p for p in pulses if lo <= p[0] < hi],
                        "codes": [r for r in reads if lo <= r["t"] < hi]})
    stray_pulses = [p for p in pulses if p[0] < bounds[0]]
    stray_codes = [r for r in reads if r["t"] < bounds[0]]
    if stray_pulses or stray_codes:
        general.append(f"{len(stray_pulses)} disc pulses and {len(stray_codes)} codes before the first hit")
    notes = {"disc_gap_ns": max(gaps) * 1e9 if gaps else math.nan, "clk_edges": int(clk_up.size)}
    return records, general, notes


def judge(records, no_255):
    """Errors of each hit's codes against its disc pulses; prints a line per hit. Returns the error count."""
    errors = 0
    for rec in records:
        pulses, codes = rec["pulses"], rec["codes"]
        line = f"  {rec['q']:g} fC at {rec['tq'] * 1e6:g} us:"
        if not pulses:
            errors += 1
            print(f"{line} no discriminator pulse (the code is missing)"
                  + (f"; {len(codes)} codes read" if codes else ""))
            errors += len(codes)
            continue
        for j, (r, f) in enumerate(pulses):
            width = (f - r) / PERIOD_S
            text = f"{line} disc {r * 1e6:.3f} to {f * 1e6:.3f} us, {width:.2f} periods"
            if j >= len(codes):
                errors += 1
                print(f"{text}; no code (missing)")
                continue
            c = codes[j]
            bad = []
            if width > 254:
                if not (c["code"] == 255 and c["ovf"]):
                    bad.append("a width over 254 periods must give 255 with ovf")
            elif abs(c["code"] - width) > 1:
                bad.append("more than one count from the width")
            if no_255 and c["code"] == 255:
                bad.append("255")
            if c["ovf"] and width <= 254:
                bad.append("ovf")
            errors += 1 if bad else 0
            print(f"{text}; code {c['code']}{' ovf' if c['ovf'] else ''}{' missed' if c['missed'] else ''} "
                  f"read at {c['t'] * 1e6:.3f} us"
                  + (f"  [counted: {', '.join(bad)}]" if bad else ""))
        for c in codes[len(pulses):]:
            errors += 1
            print(f"{line} extra code {c['code']} read at {c['t'] * 1e6:.3f} us  [counted]")
    return errors


def first_code(rec):
    return rec["codes"][0]["code"] if rec["codes"] else None


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = jm.supply()
    if not os.path.exists(COSIM):
        print(f"{COSIM} is missing: run `make cosim` first", file=sys.stderr)
        sys.exit(1)
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    cells = open(os.environ["SIGNOFF_NETLIST"]).read()

    decks = ["channel_code"] + (["channel_sequence"] if corner == "typ" else [])
    figures = {}
    for name in decks:
        hits, tstop = deck_hits(os.path.join(ROOT, "benches", name + ".sp"))
        log, cpu = run_deck(name, header, cells, run_dir)
        records, general, notes = analyse(name, run_dir, log, hits, tstop, vdd)
        print(f"{name} at {corner}: {len(hits)} hits, tstop {tstop * 1e6:g} us")
        errors = judge(records, no_255=(name == "channel_code"))
        for g in general:
            errors += 1
            print(f"  [counted: {g}]")
        if name == "channel_sequence":
            by_q = {}
            for rec in records:
                by_q.setdefault(rec["q"], []).append(rec)
            c20, c100 = first_code(by_q[20.0][0]), first_code(by_q[100.0][0])
            if c20 is not None and c100 is not None and c100 < c20:
                errors += 1
                print(f"  [counted: the 100 fC code {c100} is below the 20 fC code {c20}]")
            eights = [first_code(r) for r in by_q[8.0]]
            if len(eights) == 2 and None not in eights:
                d = eights[1] - eights[0]
                print(f"  second 8 fC code {eights[1]} against the first {eights[0]}: {d:+d} counts")
                if abs(d) > 2:
                    errors += 1
                    print("  [counted: the second 8 fC code is more than two counts from the first]")
            figures["sequence_errors"] = errors
            figures["sequence_timepoints"] = rusage(log, "Transient timepoints")
        else:
            figures["code_errors"] = errors
            figures["code_timepoints"] = rusage(log, "Transient timepoints")
        print(f"  logic's disc edges against the analog crossings: {notes['disc_gap_ns']:.3f} ns at most")
        print("  codes against the clock edges with disc_d high in the logic's record: all equal")
        print(f"  clock: {notes['clk_edges']} rising edges in {tstop * 1e6:g} us")
        print(f"  transient: {rusage(log, 'Transient timepoints'):.0f} time points, "
              f"{rusage(log, 'Rejected timepoints'):.0f} rejected; ngspice CPU {cpu:.1f} s")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
