#!/usr/bin/env python3
"""usage: cpu_watch.py PROJECT STOP_FILE"""

import os
import sys
import time
from collections import defaultdict
from pathlib import Path

# A run is last read up to one period before it ends, so its figure can be short by that much.
# ngspice's own "Total analysis time" is wall time, so it can't stand in.
PERIOD_S = 2.0
TICKS = os.sysconf("SC_CLK_TCK")


def cpu_ticks(stat_line):
    """(start time, user + system ticks) from a /proc/PID/stat line."""
    # the command name is in brackets and may hold spaces; the fields after it are numbered from 3
    fields = stat_line[stat_line.rindex(")") + 2:].split()
    return int(fields[19]), int(fields[11]) + int(fields[12])


def label(folder, project):
    """(bench, corner) of a sign-off run folder, or None for a folder that is not one."""
    head, mark, tail = folder.partition("/build/signoff/")
    parts = Path(tail).parts
    if not mark or not parts or ".sim." in parts[0]:
        return None
    where = "" if head == str(project) else "fault copy "
    if len(parts) >= 4 and parts[1] == "spec":
        return where + parts[2], parts[3]
    return where + "/".join(parts[1:3]), "/".join(parts[3:4])


def sample(project, seen):
    """Keep the CPU ticks of every ngspice run of `signoff run`, here or in a fault's copy."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            if Path(entry.path, "comm").read_text().strip() != "ngspice":
                continue
            folder = os.readlink(Path(entry.path, "cwd"))
            start, ticks = cpu_ticks(Path(entry.path, "stat").read_text())
        except (OSError, ValueError):
            continue
        if (name := label(folder, project)) is not None:
            seen[(int(entry.name), start)] = (name, ticks)


def table(seen):
    """Lines of CPU minutes by bench, then by bench and corner."""
    by_bench, by_corner, runs = defaultdict(int), defaultdict(int), defaultdict(int)
    for (bench, corner), ticks in seen.values():
        by_bench[bench] += ticks
        by_corner[(bench, corner)] += ticks
        runs[bench] += 1
    lines = [f"{bench:22s} {runs[bench]:4d} ngspice runs {by_bench[bench] / TICKS / 60:8.1f} CPU minutes"
             for bench in sorted(by_bench)]
    lines += [f"  {bench} {corner}: {ticks / TICKS / 60:.1f} CPU minutes"
              for (bench, corner), ticks in sorted(by_corner.items())]
    total = sum(by_bench.values()) / TICKS / 60
    return lines + [f"all ngspice runs: {total:.1f} CPU minutes"]


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    project, stop = Path(argv[1]).resolve(), Path(argv[2])
    seen = {}
    while not stop.exists():
        sample(project, seen)
        time.sleep(PERIOD_S)
    sample(project, seen)
    if not seen:
        sys.exit(f"cpu_watch: no ngspice run of signoff run was seen in {project}")
    print("\n".join(table(seen)))


if __name__ == "__main__":
    main(sys.argv)
