"""Reset test of javlo_digital in Icarus (a signoff command bench, row logic_reset; no corner).

Compiles the logic (rtl/tot_counter.sv, javlo_ctrl.sv, javlo_digital.sv) with its reset test
rtl/tb/javlo_digital_reset_tb.sv (iverilog -g2012) and runs it in vvp twice, disc held low and disc held high:
from Icarus's start with every register x, inputs driven known, reset asserted, every output bit is checked for x
or z (1 ns after the assert, after three clock edges in reset, ten edges after the release). Prints each run's
lines and the figure unknown_outputs: the output bits that were x or z at any check point, added over both
runs. Exits non-zero when Icarus fails to compile or run, or a run does not report.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/tot_counter.sv", "rtl/javlo_ctrl.sv", "rtl/javlo_digital.sv", "rtl/tb/javlo_digital_reset_tb.sv"]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset")
    os.makedirs(run_dir, exist_ok=True)
    missing = [s for s in SOURCES if not os.path.exists(os.path.join(ROOT, s))]
    if missing:
        print(f"missing: {', '.join(missing)}", file=sys.stderr)
        sys.exit(1)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} (Icarus Verilog) is not on PATH", file=sys.stderr)
            sys.exit(1)
    image = os.path.join(run_dir, "javlo_digital_reset.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "javlo_digital_reset_tb"]
                          + [os.path.join(ROOT, s) for s in SOURCES], capture_output=True, text=True)
    with open(os.path.join(run_dir, "iverilog.log"), "w") as f:
        f.write(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not os.path.exists(image):
        print(comp.stdout + comp.stderr, file=sys.stderr)
        print(f"iverilog failed ({comp.returncode})", file=sys.stderr)
        sys.exit(1)
    total = 0
    for disc in (0, 1):
        run = subprocess.run(["vvp", "-n", image, f"+disc={disc}"], cwd=run_dir, capture_output=True, text=True)
        out = run.stdout + run.stderr
        with open(os.path.join(run_dir, f"vvp_disc{disc}.log"), "w") as f:
            f.write(out)
        m = re.search(r"^unknown output bits: (\d+)$", run.stdout, re.M)
        if run.returncode != 0 or not m:
            print(out, file=sys.stderr)
            print(f"vvp failed with disc = {disc} ({run.returncode}) or did not report", file=sys.stderr)
            sys.exit(1)
        for line in run.stdout.splitlines():
            print("  " + line)
        total += int(m.group(1))
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
