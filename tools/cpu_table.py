#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py  CPU seconds of each bench at each corner from a sign-off run
# ----------------------------------------------------------------------------
#
#   cpu_table.py build/signoff/noriq
#
# Reads each run folder under SPEC/BENCH/RUN. A command bench prints its
# ngspice runs' CPU seconds as cpu_s (from rusage); a deck's run has only
# ngspice's own rusage, of which "Total elapsed time" is read (wall time of a
# single-thread run). A run folder with neither is listed as unread, never as
# zero. Prints an RST table: bench, corner, runs, longest and total seconds.

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")


def run_seconds(folder):
    log = folder / "command.log"
    if log.is_file():
        found = CPU.findall(log.read_text(errors="replace"))
        if found:
            return float(found[-1]), "cpu_s"
    total = 0.0
    seen = False
    for path in folder.glob("*.log"):
        for value in ELAPSED.findall(path.read_text(errors="replace")):
            total += float(value)
            seen = True
    return (total, "elapsed") if seen else (None, "unread")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_table.py build/signoff/NAME")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"cpu_table: no {spec}")
    rows = defaultdict(list)
    unread = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            corner = run.name.split("_sample_")[0]
            seconds, kind = run_seconds(run)
            if seconds is None:
                unread.append(f"{bench.name}/{run.name}")
                continue
            rows[bench.name, corner, kind].append(seconds)
    print("=========  ======  ====  ===========  =========  ========")
    print("Bench      Corner  Runs  Longest (s)  Total (s)  Read as")
    print("=========  ======  ====  ===========  =========  ========")
    grand = 0.0
    for (bench, corner, kind), values in sorted(rows.items()):
        grand += sum(values)
        print(f"{bench:9s}  {corner:6s}  {len(values):4d}  {max(values):11.0f}  "
              f"{sum(values):9.0f}  {kind}")
    print("=========  ======  ====  ===========  =========  ========")
    print(f"\nAll runs read: {grand:.0f} s ({grand / 60:.1f} min)")
    for name in unread:
        print(f"unread: {name}")


if __name__ == "__main__":
    main()
