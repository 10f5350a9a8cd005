"""Stability bench (a signoff command bench): loop gains of the csa's and the blr's loops at the operating point,
benches/stability.sp (rows csa_stability and blr_stability; the deck's header explains the method).

The deck breaks the csa's three loops inside the leaf, so it needs a copy of the csa with the break nodes as
ports (subcircuit csa_loops). That copy is made here, at every run, from the csa that is simulated: the csa's
subcircuit in $SIGNOFF_NETLIST (the extraction of the drawn leaf, or the schematic under --schematic). The
extraction keeps the schematic's ports and net names but renumbers the devices, splits each finger into a
device of its own and may swap a device's drain and source, so the devices whose gates move are found by their
connections:
  M1    (sig break, gate to g1)     PMOS, gate in,  drain/source n1 and vdd      20 fingers, 2000u/0.5u in all
  MA1   (dc break,  gate to outdc)  NMOS, gate out, drain/source pa and ta        2 fingers,    4u/2u
  MB1A  (dc break,  gate to outdc)  NMOS, gate out, drain/source pb1 and tb       8 fingers,    4u/2u
  MB1B  (dc break,  gate to outdc)  NMOS, gate out, drain/source pb2 and tb       4 fingers,    2u/2u
  MGB   (bst break, gate to ncg)    NMOS, gate nc,  drain/source g4 and vss       1 finger,     2u/2u
(counts from xschem/csa.sch: ng, times m; widths are totals). Every other line of the subcircuit is written
unchanged, parasitic capacitors included: a capacitor on a split net stays on the net itself, the driving side
of its break (d_sig, d_dc, d_bst in the deck). The copy's ports are the csa's, then g1 outdc nc ncg. If any
device has its gate on in, out or nc and is not one of these, or a group's count, length or total width differs,
the script says why and exits non-zero: the copy would not be the circuit it claims to be.

The deck (benches/stability.sp, its `.include csa_loops.spice` reading the copy written here) is made whole: the
title, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, then the deck with its `.include $ROOT/...` files inlined and $ROOT
made the project's root. ngspice runs in batch mode in $SIGNOFF_DIR, twice:
  1. stability_op: the deck's circuit with one .op; every node's voltage is written (stability_op.raw);
  2. stability: the whole deck, with every node's voltage from run 1 as a nodeset before its .control. ngspice
     solves the operating point from its start values before each ac analysis (~9 s of gmin stepping each on the
     two channels, nine times); from the nodesets each takes ~0.5 s and still converges with them released.
Logs: stability_op.log, stability.log; the loops' |T| and phase: loop_sig, loop_dc, loop_bst, loop_blr. The script
prints the deck's figures and loop lines. It exits non-zero when ngspice fails or logs an error, or when the
deck's copy check fails (the copy differs from the real channel's csa: no figure).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "stability.sp")
COPY_FILE = "csa_loops.spice"  # the name the deck's .include reads, in the run folder

CSA_PORTS = ["in", "out", "cal", "vbn", "vbp", "vcasn", "vcasp", "vrefc", "vdd", "vss"]
NEW_PORTS = ["g1", "outdc", "nc", "ncg"]
# the nets split at a break (the driving side keeps the name) and the new gate net of its receiving side
SPLIT = {"in": "g1", "out": "outdc", "nc": "ncg"}
# group: (model, gate net, {drain, source}, fingers, total width um, length um), from xschem/csa.sch
GROUPS = {
    "M1": ("sg13_lv_pmos", "in", {"n1", "vdd"}, 20, 2000.0, 0.5),
    "MA1": ("sg13_lv_nmos", "out", {"pa", "ta"}, 2, 4.0, 2.0),
    "MB1A": ("sg13_lv_nmos", "out", {"pb1", "tb"}, 8, 4.0, 2.0),
    "MB1B": ("sg13_lv_nmos", "out", {"pb2", "tb"}, 4, 2.0, 2.0),
    "MGB": ("sg13_lv_nmos", "nc", {"g4", "vss"}, 1, 2.0, 2.0),
}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def refuse(reason):
    print(f"stability: no csa copy: {reason}", file=sys.stderr)
    print(f"stability: no csa copy: {reason}")
    sys.exit(1)


def si_value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def logical_lines(text):
    """The netlist's lines with SPICE continuation lines ('+ ...') joined to the line they continue."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def csa_subckt(text):
    """(header words, body lines) of the subcircuit csa in a netlist."""
    lines = logical_lines(text)
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "csa":
            if start is not None:
                refuse("the netlist defines the subcircuit csa twice")
            start = k
    if start is None:
        refuse("the netlist has no subcircuit csa")
    for k in range(start + 1, len(lines)):
        words = lines[k].split()
        if words and words[0].lower() == ".subckt":
            refuse("a subcircuit is defined inside csa")
        if words and words[0].lower() == ".ends":
            return lines[start].split(), lines[start + 1:k]
    refuse("the subcircuit csa has no .ends")


def mos(words):
    """(nodes d g s b, model, params) of an X or M line of a MOS of the kit, else None."""
    pos = [w for w in words if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    if len(pos) != 6 or pos[5].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        return None
    return pos[1:5], pos[5].lower(), params


def make_copy(text):
    """The text of the subcircuit csa_loops, made from the csa in the netlist text."""
    header, body = csa_subckt(text)
    if header[2:] != CSA_PORTS:
        refuse(f"the csa's ports are {' '.join(header[2:])}, not {' '.join(CSA_PORTS)}")
    nets = set()
    for line in body:
        words = line.split()
        if words and words[0][0].lower() in "xmrcdlvi":
            nets.update(w for w in words[1:] if "=" not in w)
    for net in ("g1", "outdc", "ncg"):
        if net in nets:
            refuse(f"the csa already has a net {net}, which the copy adds as a break port")
    found = {g: {"fingers": 0, "w": 0.0, "l": set(), "devices": 0} for g in GROUPS}
    out = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            out.append(line)
            continue
        dev = mos(words)
        if dev is None:
            for net in SPLIT:
                if net in words[1:-1] and words[0][0].lower() == "m":
                    refuse(f"{words[0]}: an M device on {net} that the script does not read")
            out.append(line)
            continue
        (d, g, s, b), model, params = dev
        if g not in SPLIT:
            out.append(line)
            continue
        group = [name for name, (gm, gg, ds, *_r) in GROUPS.items() if gm == model and gg == g and {d, s} == ds]
        if len(group) != 1:
            refuse(f"{words[0]} ({model}, drain/source {d}/{s}, gate {g}) has its gate on {g} and is none of "
                   f"{', '.join(n for n, v in GROUPS.items() if v[1] == g)}: which side of the break it is on is "
                   "not known")
        rec = found[group[0]]
        ng = int(round(si_value(params.get("ng", "1"))))
        m = int(round(si_value(params.get("m", "1"))))
        rec["fingers"] += ng * m
        rec["w"] += si_value(params["w"]) * m / 1e-6
        rec["l"].add(round(si_value(params["l"]) / 1e-6, 4))
        rec["devices"] += 1
        # the gate is the third word (name, drain, gate, ...): that word alone changes
        out.append(" ".join(words[:2] + [SPLIT[g]] + words[3:]))
    problems = []
    for name, (model, g, ds, fingers, w_um, l_um) in GROUPS.items():
        rec = found[name]
        if rec["fingers"] != fingers:
            problems.append(f"{name} has {rec['fingers']} fingers, the schematic {fingers}")
        elif abs(rec["w"] - w_um) > 0.01 * w_um:
            problems.append(f"{name} is {rec['w']:g} um wide in all, the schematic {w_um:g} um")
        elif rec["l"] != {l_um}:
            problems.append(f"{name}'s lengths are {sorted(rec['l'])} um, the schematic {l_um:g} um")
    if problems:
        refuse("; ".join(problems))
    text = [f"* csa_loops: the simulated csa with its loops' break nodes as ports (scripts/stability.py): gates of "
            f"M1 on g1, of MA1, MB1A, MB1B on outdc, of MGB on ncg; nc brought out",
            ".subckt csa_loops " + " ".join(CSA_PORTS + NEW_PORTS)]
    text += out
    text.append(".ends csa_loops")
    summary = ", ".join(f"{n} {found[n]['fingers']} fingers in {found[n]['devices']} devices" for n in GROUPS)
    return "\n".join(text) + "\n", summary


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


OP_RAW = "stability_op.raw"
BAD = ("error", "transient op", "cannot open", "no such", "timestep too small", "singular", "analysis failed",
       "operating point failed")


def ngspice(run_dir, name, text, seed_only=False):
    """Run one deck in batch mode; returns (log, CPU s). Exits non-zero when the simulation fails. With
    seed_only (run 1, whose node voltages only seed run 2's nodesets), a 'singular matrix' warning met on the way
    to the operating point and ngspice's transient fallback are accepted; run 2 is held to every word of BAD."""
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    t0 = os.times()
    proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(log)
    problems = [f"ngspice exited with {proc.returncode}"] if proc.returncode != 0 else []
    bad = tuple(b for b in BAD if not (seed_only and b in ("transient op", "singular")))
    problems += [ln.strip() for ln in log.splitlines() if any(b in ln.lower() for b in bad)]
    if problems:
        print(f"stability: {name}: the simulation failed:", file=sys.stderr)
        for p in problems[:20]:
            print("  " + p, file=sys.stderr)
        sys.exit(1)
    return log, cpu


def node_voltages(path):
    """{node: volts} of the circuit's nodes (not the devices' inner nodes) from an ascii rawfile of an .op."""
    lines = open(path).read().splitlines()
    count = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    values_at = lines.index("Values:") + 1
    out = {}
    for k in range(count):
        _, name, kind = lines[start + k].split()[:3]
        words = lines[values_at + k].split()
        value = float(words[-1])
        if kind == "voltage" and name.startswith("v(") and "#" not in name and not name.startswith("v(n."):
            out[name[2:-1]] = value
    return out


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    cells = open(os.environ["SIGNOFF_NETLIST"]).read()

    copy, summary = make_copy(cells)
    with open(os.path.join(run_dir, COPY_FILE), "w") as f:
        f.write(copy)
    print(f"csa copy: {summary}")

    lines = inline(DECK)
    if not any(ln.split()[:2] == [".include", COPY_FILE] for ln in lines if ln.strip()):
        refuse(f"benches/stability.sp does not include {COPY_FILE}")
    starts = [k for k, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SystemExit("benches/stability.sp: expected one .control")
    ctl = starts[0]
    for stale in [OP_RAW] + ["loop_" + lp for lp in ("sig", "dc", "bst", "blr")]:
        if os.path.exists(os.path.join(run_dir, stale)):
            os.remove(os.path.join(run_dir, stale))
    top = lines[0] + header + "\n" + cells + "\n"

    # Run 1: the circuit's operating point (the deck's circuit, one .op), every node's voltage written. ngspice
    # solves the operating point again from its start values before every ac analysis: about 9 s of gmin
    # stepping on the two channels, eleven times a run. Run 2 gives it every node's run-1 voltage as a nodeset,
    # so each of those takes under half a second; it still converges with the nodesets released.
    op_deck = top + "".join(lines[1:ctl]) + f".control\nop\nset filetype=ascii\nwrite {OP_RAW} all\n.endc\n.end\n"
    # On the whole extraction the two channels' .op passes only through source stepping (a singular-matrix
    # warning on the way, typ) or ngspice's transient fallback (slow_cold): accepted for the seed (ngspice()).
    _, cpu1 = ngspice(run_dir, "stability_op", op_deck, seed_only=True)
    if not os.path.exists(os.path.join(run_dir, OP_RAW)):
        raise SystemExit(f"stability: {OP_RAW} was not written")
    volts = node_voltages(os.path.join(run_dir, OP_RAW))
    nodesets = "* every node at run 1's operating point (scripts/stability.py)\n" + "".join(
        f".nodeset v({n})={v:.12g}\n" for n, v in volts.items())

    # Run 2: the whole deck.
    log, cpu2 = ngspice(run_dir, "stability", top + "".join(lines[1:ctl]) + nodesets + "".join(lines[ctl:]))
    for lp in ("sig", "dc", "bst", "blr"):
        if not os.path.exists(os.path.join(run_dir, "loop_" + lp)):
            print(f"stability: loop_{lp} was not written", file=sys.stderr)
            sys.exit(1)
    for line in log.splitlines():
        if FIGURE.match(line) or line.startswith("loop ") or line.startswith("the bench's csa copy"):
            print(line.strip())
    print(f"ngspice CPU: {cpu1:.1f} s the operating point ({len(volts)} nodes), {cpu2:.1f} s the deck")
    if "the bench's csa copy differs" in log:
        print("stability: the copy check failed: no figure", file=sys.stderr)
        sys.exit(1)

if __name__ == "__main__":
    main()
