"""ENC sweeps for the datasheet (a signoff command bench, outside CI: `make noise-sweeps`).

At the corner signoff gives, the channel's ENC as the noise bench (benches/noise.sp) measures it: .noise of sh_out
at the .op, 100 Hz to 100 MHz, referred to the input through the gain of a 1 fC transient of the same netlist.
Two sweeps, each point one ngspice run in $SIGNOFF_DIR built from $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

  - detector capacitance: the strip model's three capacitors (19 pF to the back, 2 x 9.5 pF to the neighbours)
    scaled together to 0, 10, 20, 30, 38 and 50 pF; the line ENC = a + b C through the points is the form in which
    the GLAST paper gives its noise (174 e + 32 e/pF);
  - the input device's length: csa's M1 (2000 um wide, 20 fingers) at 0.25 to 2 um with 38 pF, the width kept,
    so the gate area (1/f noise, gate current) grows with L while the weak-inversion gm barely moves.

Prints enc_cdet_<C>pf_e, enc_l_<L>um_e and the fitted enc_a_e, enc_b_e_pf; each run's output-noise spectrum goes
to <name>.spec in the run folder for the datasheet's plot (scripts/datasheet_plots.py).
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CDET_PF = (0.0, 10.0, 20.0, 30.0, 38.0, 50.0)
L_UM = (0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
ELECTRONS_PER_FC = 6241.5
STRIP = {"cback": 19.0, "cnb1": 9.5, "cnb2": 9.5}  # pF, the fixture's strip model (38 pF)

CONTROL = """.control
op
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
op
noise v(xch.sh_out) iq dec 20 100 100meg
let vnoise_mv = 1000*onoise_total
set vnoise = "$&vnoise_mv"
setplot previous
wrdata {name}.spec onoise_spectrum
tran 5n 9u 0 20n
meas tran base find v(xch.sh_out) at=0.9u
meas tran vpk max v(xch.sh_out) from=1u to=9u
let gain_mv_fc = 1000*(vpk - base)
let enc_e = $vnoise/gain_mv_fc*{epf}
print gain_mv_fc enc_e
.endc
.end
"""


def inline(path):
    out = []
    for line in open(path):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            out.append(inline(os.path.join(ROOT, words[1][len("$ROOT/"):])))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "".join(out)


def strip_scaled(fixture, cdet_pf):
    """The fixture with its strip capacitors scaled to cdet_pf in all (a zero becomes 1 fF: the node keeps a C)."""
    scale = cdet_pf / sum(STRIP.values())
    lines = []
    for line in fixture.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in STRIP and words[1] == "in":
            value = max(STRIP[words[0]] * scale, 1e-3)
            line = f"{words[0]} in 0 {value:.6g}p"
        lines.append(line)
    return "\n".join(lines)


def input_length(cells, l_um):
    """The netlist with csa's M1 at length l_um (its width and fingers kept)."""
    pattern = re.compile(r"^(XM1 n1 in vdd vdd sg13_lv_pmos w=2000u )l=0\.5u( .*)$", re.M)
    new, count = pattern.subn(rf"\g<1>l={l_um}u\g<2>", cells)
    if count != 1:
        raise SystemExit(f"csa's input device M1 not found once in the netlist ({count} matches)")
    return new


def operating_point(run_dir, header, cells, fixture):
    """.nodeset lines of every node of the unchanged channel's .op at this corner: each sweep point's .op starts
    there in place of the level budget's nodesets (at typ levels), so that a changed input device or strip at a
    slow corner does not leave gmin and source stepping for ngspice's transient fallback."""
    deck = os.path.join(run_dir, "nominal_op.sp")
    with open(deck, "w") as f:
        f.write(f"* Javlo ENC sweep: the unchanged channel's .op\n{header}\n{cells}\n.param q=1f tq=1u code=16\n")
        f.write(f"{fixture}\n.control\nop\nprint all\n.endc\n.end\n")
    text = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True).stdout
    if "Transient op" in text:
        raise SystemExit("the unchanged channel's .op fell back to a transient op")
    lines = [f".nodeset v({n})={v}" for n, v in re.findall(r"^(\w[\w.]*) = ([-+0-9.eE]+)$", text, re.M)]
    if len(lines) < 20:
        raise SystemExit(f"the unchanged channel's .op gave only {len(lines)} node voltages")
    return "\n".join(lines)


def with_nodesets(fixture, nodesets):
    return "\n".join(l for l in fixture.splitlines() if not l.lower().startswith(".nodeset")) + "\n" + nodesets


def run(run_dir, name, header, cells, fixture):
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* Javlo ENC sweep point {name}\n{header}\n{cells}\n.param q=1f tq=1u code=16\n{fixture}\n")
        f.write(CONTROL.format(name=name, epf=ELECTRONS_PER_FC))
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    m = re.search(r"^enc_e\s*=\s*([-+0-9.eE]+)", text, re.M)
    g = re.search(r"^gain_mv_fc\s*=\s*([-+0-9.eE]+)", text, re.M)
    if status != 0 or not m or not g or "Transient op" in text or not os.path.exists(os.path.join(run_dir, name + ".spec")):
        raise SystemExit(f"{name}: the run failed or left no ENC (see {log})")
    return float(m.group(1)), float(g.group(1))


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    fixture = inline(os.path.join(ROOT, "benches", "fixture.inc"))
    fixture = with_nodesets(fixture, operating_point(run_dir, header, cells, fixture))
    enc = []
    for c in CDET_PF:
        name = f"cdet_{c:g}pf"
        e, g = run(run_dir, name, header, cells, strip_scaled(fixture, c))
        print(f"{name}: gain {g:.1f} mV/fC, ENC {e:.0f} e")
        print(f"enc_cdet_{c:g}pf_e = {e:.1f}")
        enc.append(e)
    b, a = np.polyfit(CDET_PF, enc, 1)
    print(f"enc_a_e = {a:.1f}")
    print(f"enc_b_e_pf = {b:.2f}")
    for l_um in L_UM:
        name = f"l_{l_um:g}um"
        e, g = run(run_dir, name, header, input_length(cells, l_um), fixture)
        print(f"{name}: gain {g:.1f} mV/fC, ENC {e:.0f} e")
        print(f"enc_l_{str(l_um).replace('.', 'p')}um_e = {e:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
