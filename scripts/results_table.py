"""The datasheet's sign-off tables, from the files a whole sign-off run leaves (doc/datasheet.md, section 10).

    python3 scripts/results_table.py ROOT
    python3 scripts/results_table.py ROOT --summary "RUN"


ROOT is the project's root after `make test` (or `.ci/run`): build/signoff/javlo/spec/values.csv (every row at
every corner it was measured), signoff/javlo.limits.toml and signoff/javlo.toml (the limits, the own rows),
signoff/pending (what is open), and build/signoff/CELL/ for each drawn cell. Prints two Markdown tables: the rows
(value at each corner, the worst margin, the netlist the figure came from, its status) and the drawn cells.
A row with no value and no pending entry is printed as 'not measured'; nothing is filled in.
With --summary, one table of the specification's (locked) rows for the README: each row's worst figure, its
limit, the worst margin and its corner, the figure's source, and RUN (the run's name, as the README gives it).
"""
import csv
import json
import os
import sys
import tomllib

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
DRAWN = ["comparator", "trimdac", "shaper", "blr", "bias", "csa"]
# where a figure comes from, by bench: ext = the whole channel's extraction (all six leaves drawn)
SOURCE = {"model": "model, fitted on ext", "counter": "model + logic", "reset": "logic (Icarus)",
          "flow": "logic (ORFS)"}
FAULTS = {"comparator": "lvs (a dummy's gate on inp)",
          "blr": "blr_von and model_inl, in javlo.toml",
          "bias": "startup_fast_ramp, in javlo.toml (the start-up's gate on vss)",
          "csa": "lvs (Cinj from another unit than Cf1)"}
# what biases a cell's own row on its block bench: ideal 1 uA stand-ins for the bias cell, except the bias cell's
BLOCK_BIAS = {"bias": "the cell alone"}


def fmt(v):
    if v is None:
        return "–"
    return f"{v:.4g}" if abs(v) < 1000 else f"{v:.0f}"


def limit_text(r):
    u = r.get("unit", "")
    if "min" in r and "max" in r and r["min"] == r["max"]:
        t = f"exactly {fmt(r['min'])}"
    elif "min" in r and "max" in r:
        t = f"{fmt(r['min'])} to {fmt(r['max'])}"
    elif "min" in r:
        t = f"≥ {fmt(r['min'])}"
    elif "max" in r:
        t = f"≤ {fmt(r['max'])}"
    else:
        t = "stated"
    return f"{t} {u}".strip()


def worst(r, values):
    """(margin as a fraction, corner, value) of the corner with the least margin, or None."""
    found = []
    for where, x in values.items():
        m = []
        if "min" in r and r["min"] != 0:
            m.append((x - r["min"]) / abs(r["min"]))
        if "max" in r and r["max"] != 0:
            m.append((r["max"] - x) / abs(r["max"]))
        if m:
            found.append((min(m), where, x))
    return min(found) if found else None


def summary(rows, values, pending, run):
    print("| row | worst figure | limit | worst margin | corner | source | run |")
    print("|---|---|---|---|---|---|---|")
    for r in rows:
        if r["own"]:
            continue
        name = r["name"]
        v = values.get(name, {})
        source = SOURCE.get(r["figure"].split(".")[0], "ext")
        key = f"javlo:spec:{name}"
        w = worst(r, v) if ("min" in r or "max" in r) and r.get("min") != r.get("max") else None
        if key in pending:
            got = ", ".join(f"{fmt(x)} ({c})" for c, x in v.items())
            shown, m, where = (f"{got}; open" if got else "open"), "on signoff/pending", ""
        elif w is not None:
            shown, m, where = f"{fmt(w[2])} {r.get('unit', '')}".strip(), f"{w[0] * 100:.0f} %", w[1]
        elif v:
            where, x = next(iter(v.items()))
            shown, m = f"{fmt(x)} {r.get('unit', '')}".strip(), ""
        else:
            shown, m, where = "not measured", "", ""
        print(f"| {name} | {shown} | {limit_text(r)} | {m} | {where} | {source} | {run} |")


def margin(r, values):
    if not values or not ("min" in r or "max" in r) or r.get("min", None) == r.get("max", 0.5):
        return ""
    w = worst(r, values)
    return "" if w is None else f"{w[0] * 100:.0f} % ({w[1]})"


def main():
    root = sys.argv[1] if len(sys.argv) > 1 and not sys.argv[1].startswith("--") else "."
    limits = tomllib.load(open(os.path.join(root, "signoff/javlo.limits.toml"), "rb"))
    config = tomllib.load(open(os.path.join(root, "signoff/javlo.toml"), "rb"))
    rows = [dict(r, own=False) for r in limits.get("spec", [])] + [dict(r, own=True) for r in config.get("spec", [])]
    values = {}
    for r in csv.DictReader(open(os.path.join(root, "build/signoff/javlo/spec/values.csv"))):
        values.setdefault(r["row"], {})[r["where"]] = float(r["value"])
    pending = {line.split()[0]: line for line in open(os.path.join(root, "signoff/pending"))
               if line.strip() and not line.startswith("#")}
    if "--summary" in sys.argv:
        summary(rows, values, pending, sys.argv[sys.argv.index("--summary") + 1])
        return 0
    print("| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | worst margin | source | status |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        name = r["name"]
        v = values.get(name, {})
        label = name + (" (own)" if r["own"] else "") + (" (stretch)" if r.get("stretch") else "")
        if any(k in CORNERS for k in v):
            cells = [fmt(v.get(c)) for c in CORNERS]
        elif v and all(" sample " in k for k in v):
            # a row judged on every sample of a mismatch run at one corner: its range there
            corner = next(iter(v)).split(" sample ")[0]
            xs = list(v.values())
            shown = f"{fmt(min(xs))} to {fmt(max(xs))} ({len(xs)} samples)"
            cells = [shown if c == corner else "" for c in CORNERS]
        elif v:
            where = next(iter(v))
            cells = [f"{fmt(v[where])} ({where})"] + [""] * 4
        else:
            cells = ["–"] * 5
        bench = r["figure"].split(".")[0]
        source = SOURCE.get(bench, "ext")
        key = f"javlo:spec:{name}"
        if key in pending:
            status = "pending: " + pending[key].split(None, 1)[1].strip()
        elif not v:
            status = "not measured"
        elif "min" not in r and "max" not in r:
            status = "stated"
        else:
            ok = all(("min" not in r or x >= r["min"]) and ("max" not in r or x <= r["max"]) for x in v.values())
            status = "met" if ok else "MISSED"
        print(f"| {label} | {limit_text(r)} | " + " | ".join(cells) + f" | {margin(r, v)} | {source} | {status} |")
    print()
    print("| cell | area | own row | typ | slow_cold | fast_hot | DRC | LVS | planted fault |")
    print("|---|---|---|---|---|---|---|---|---|")
    for cell in DRAWN:
        report = json.load(open(os.path.join(root, f"build/signoff/{cell}/report.json")))
        area = report.get("figures", {}).get(f"{cell}.area_um2")
        area = area["value"] if isinstance(area, dict) else area
        row = tomllib.load(open(os.path.join(root, f"signoff/{cell}.toml"), "rb"))["spec"][0]
        cv = {r["where"]: float(r["value"])
              for r in csv.DictReader(open(os.path.join(root, f"build/signoff/{cell}/spec/values.csv")))}
        checks = {k: c["status"] for k, c in report.get("checks", {}).items()}
        print(f"| {cell} | {area:.0f} um² | {row['name']} ({limit_text(row)}), block bench, "
              f"{BLOCK_BIAS.get(cell, 'ideal 1 uA bias references')} | {fmt(cv.get('typ'))} | "
              f"{fmt(cv.get('slow_cold'))} | {fmt(cv.get('fast_hot'))} | {checks.get('drc', '?')} | "
              f"{checks.get('lvs', '?')} | {FAULTS.get(cell, '–')} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
