"""Each bench's cost in a sign-off run, read from its run folders' file times (R11).

    python3 scripts/bench_cost.py [SPEC_DIR] [CONFIG]

SPEC_DIR is a run's spec folder (default build/signoff/javlo/spec, what `make test` leaves); CONFIG the sign-off
configuration whose `minutes` each bench has (default signoff/javlo.toml). A run's time is from its first file
(the deck or the command's files, written as it starts) to its last (its log, written as it ends): wall seconds
in the run's own conditions, so in CI under the load of the runs beside it. Prints, costliest first: the bench,
its runs, its longest run against a third of its `minutes` (R11's budget), and the sum over its runs. A bench
with no run folder is not listed.
"""
import os
import sys
import tomllib


def run_seconds(folder):
    times = [os.stat(os.path.join(folder, f)).st_mtime for f in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, f))]
    return max(times) - min(times) if times else None


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/javlo/spec"
    config = sys.argv[2] if len(sys.argv) > 2 else "signoff/javlo.toml"
    minutes = {b["name"]: b["minutes"] for b in tomllib.load(open(config, "rb")).get("bench", [])}
    if not os.path.isdir(spec):
        raise SystemExit(f"bench_cost: no run folder {spec}")
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [s for s in (run_seconds(os.path.join(path, r)) for r in os.listdir(path)
                            if os.path.isdir(os.path.join(path, r))) if s is not None]
        if runs:
            rows.append((sum(runs), bench, len(runs), max(runs)))
    print("| bench | runs | longest run (s) | a third of its minutes (s) | sum of its runs (min) |")
    print("|---|---|---|---|---|")
    for total, bench, n, longest in sorted(rows, reverse=True):
        third = f"{minutes[bench] * 20:.0f}" if bench in minutes else "–"
        flag = " (over)" if bench in minutes and longest > minutes[bench] * 20 else ""
        print(f"| {bench} | {n} | {longest:.0f}{flag} | {third} | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
