#!/usr/bin/env python3
"""Javlo's logic through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), and its three figures.

Runs ORFS on flow/config.mk in a work folder ($SIGNOFF_DIR under signoff, build/flow otherwise), then
  - times the routed design (6_final.odb, its SDC and the RCX extraction 6_final.spef) at the flow's own slow
    and fast Liberty corners, one OpenROAD session each (flow/report_timing.tcl),
  - reads the detailed router's violation count (5_route_drc.rpt and the route log),
  - runs the kit's KLayout DRC deck (run_drc.py, main and extra rules, one thread; density left to the chip)
    on the routed GDS,
and prints, as "name = number": setup_slack_ns and hold_slack_ns (worst over both corners, ns) and
drc_violations (the kit's deck's markers; the router's own count must be 0, or the run fails), then the routed
block's size for the datasheet (die_width_um, die_height_um, core_area_um2, cells and cell_area_um2 without
fill, registers). Any missing report, unparsed line or failed tool exits non-zero.

    python3 scripts/flow_bench.py [--design javlo_digital] [--rtl DIR] [--work DIR] [--cores 2]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DRC_SCRIPT = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
PLATFORM = "ihp-sg13g2"


class FlowError(Exception):
    pass


def run(cmd, log, cwd=None, env=None, allowed=(0,)):
    """Run a command with its output in log; an exit not allowed is a failure, with the log's tail shown."""
    with open(log, "w") as out:
        proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if proc.returncode not in allowed:
        tail = Path(log).read_text(errors="replace").splitlines()[-40:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{cmd[0]} exited with {proc.returncode} (log: {log})")
    return proc.returncode


def need(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return Path(path)


def orfs(args, work, env):
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
           f"DESIGN_NAME={args.design}", f"JAVLO_RTL={args.rtl}", f"NUM_CORES={args.cores}"]
    run(cmd + ["finish"], work / "flow.log", env=env)


def timing(args, work, env, results):
    """Worst setup and hold slack of the routed design, one OpenROAD session for each corner (flow/report_timing.tcl)."""
    libs = FLOW_HOME / "platforms" / PLATFORM / "lib"
    corners = {"slow": libs / "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": libs / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    found = {}
    for corner, lib in corners.items():
        log = work / f"timing_{corner}.log"
        tenv = dict(env, JAVLO_RESULTS=str(results), DESIGN_NAME=args.design, JAVLO_CORNER=corner, JAVLO_LIB=str(lib))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/report_timing.tcl")], log, cwd=work, env=tenv)
        for line in log.read_text(errors="replace").splitlines():
            m = re.match(r"^javlo_timing (\w+) (\w+) (\S+)$", line.strip())
            if m and m.group(2) == corner:
                found[(m.group(1), corner)] = m.group(3)
        text = found.get(("check", corner))
        if text is None or not text.isdigit():
            raise FlowError(f"no check_setup count at {corner} in {log}")
        if int(text) != 0:
            raise FlowError(f"check_setup at {corner} complains ({work / f'check_setup_{corner}.txt'})")
    figures = {}
    for side in ("setup", "hold"):
        values = []
        for corner in corners:
            text = found.get((side, corner))
            if text is None:
                raise FlowError(f"no {side} slack at corner {corner} (timing_{corner}.log)")
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"unparsed {side} slack at {corner}: '{text}'")
            if not abs(value) < 1e6:  # INF: no constrained path at all, which is no pass
                raise FlowError(f"{side} slack at {corner} is {text}: no constrained path")
            values.append(value)
            print(f"# {side} slack at {corner}: {value:.4f} ns")
        figures[f"{side}_slack_ns"] = min(values)
    # The routed block's size and content (datasheet figures, no row), from the slow corner's session.
    for line in (work / "timing_slow.log").read_text(errors="replace").splitlines():
        m = re.match(r"^javlo_size (\w+) (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2)) if "." in m.group(2) else int(m.group(2))
    for key in ("die_width_um", "die_height_um", "cells", "registers"):
        if key not in figures:
            raise FlowError(f"no {key} in timing_slow.log")
    return figures


def router_violations(work, results):
    """The detailed router's own violation count: its report must list none, and its log must say so."""
    reports = work / "reports" / PLATFORM / results.parent.name / "base"
    rpt = reports / "5_route_drc.rpt"
    if not rpt.is_file():
        raise FlowError(f"missing: {rpt}")
    listed = sum(1 for line in rpt.read_text(errors="replace").splitlines() if line.startswith("violation type"))
    logs = work / "logs" / PLATFORM / results.parent.name / "base"
    route_log = need(logs / "5_2_route.log").read_text(errors="replace")
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError(f"no 'Number of violations' line in {logs / '5_2_route.log'}")
    last = int(counts[-1])
    print(f"# router violations: {listed} listed in 5_route_drc.rpt, {last} at the router's last iteration")
    return max(listed, last)


def klayout_drc(args, work, gds):
    """The kit's KLayout deck on the routed GDS, one thread: the number of markers over all its reports."""
    drc_dir = work / "drc"
    if drc_dir.exists():
        shutil.rmtree(drc_dir)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    # Density is a rule of the finished chip, after its fill, not of a block inside it (signoff help decks).
    # run_drc.py exits with 1 when it found violations: then they are counted (and must be there), not a crash.
    log = work / "drc.log"
    code = run([python, str(DRC_SCRIPT), f"--path={gds}", f"--topcell={args.design}", f"--run_dir={drc_dir}",
                "--mp=1", "--density_thr=1", "--no_density"], log, allowed=(0, 1))
    failed = "Violations were detected in the layout" in log.read_text(errors="replace")
    if code == 1 and not failed:
        raise FlowError(f"run_drc.py exited with 1 without reporting violations (log: {log})")
    dbs = sorted(drc_dir.glob("*.lyrdb"))
    if not dbs:
        raise FlowError(f"the DRC run wrote no .lyrdb in {drc_dir}")
    total, rules = 0, {}
    for db in dbs:
        root = ET.parse(db).getroot()
        items = root.find("items")
        if items is None:
            raise FlowError(f"unparsed DRC report {db}: no <items>")
        for item in items.findall("item"):
            rule = (item.findtext("category") or "?").strip("'")
            rules[rule] = rules.get(rule, 0) + 1
            total += 1
    if failed != (total > 0):
        raise FlowError(f"run_drc.py's verdict and the {total} markers of its reports disagree (log: {log})")
    print(f"# KLayout DRC ({', '.join(d.name for d in dbs)}): {total} markers"
          + (": " + ", ".join(f"{r} {n}" for r, n in sorted(rules.items())) if rules else ""))
    return total


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--design", default="javlo_digital")
    ap.add_argument("--rtl", default=os.environ.get("JAVLO_RTL") or str(ROOT / "rtl"),
                    help="folder of the RTL (default: $JAVLO_RTL, else rtl/)")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/flow"))
    ap.add_argument("--cores", type=int, default=2, help="OpenROAD's threads (NUM_CORES)")
    ap.add_argument("--keep", action="store_true", help="keep an earlier run's results (make's own dependencies)")
    args = ap.parse_args()
    args.rtl = str(Path(args.rtl).resolve())
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not args.keep:
        for sub in ("logs", "objects", "reports", "results", "drc"):
            shutil.rmtree(work / sub, ignore_errors=True)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT))
    results = work / "results" / PLATFORM / args.design / "base"
    try:
        orfs(args, work, env)
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
            need(results / name)
        figures = timing(args, work, env, results)
        if router_violations(work, results) != 0:
            raise FlowError("the detailed router left violations (5_route_drc.rpt)")
        figures["drc_violations"] = klayout_drc(args, work, results / "6_final.gds")
    except FlowError as err:
        sys.stderr.write(f"flow_bench: {err}\n")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
