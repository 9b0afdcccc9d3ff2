#!/usr/bin/env python3
"""Run times of a sign-off run's benches."""

import sys
from pathlib import Path


def run_seconds(folder):
    # Take the deck's or command line's write as the start and the log's last write as the end
    for start, log in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        start, log = folder / start, folder / log
        if start.exists() and log.exists():
            return max(0.0, log.stat().st_mtime - start.stat().st_mtime)
    return None


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/auctra/spec")
    if not root.is_dir():
        print(f"runtimes: no run folders under {root}")
        return 1

    # Sum the runs of each bench
    print(f"runtimes: reading run folders under {root}")
    print("| Bench | Runs | Seconds in all | Longest run, s |")
    print("|---|---|---|---|")
    total = 0.0
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        times = []
        unread = 0
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(folder)
            if seconds is None:
                unread += 1
            else:
                times.append(seconds)
        if not times:
            continue
        total += sum(times)
        note = f" ({unread} without a log)" if unread else ""
        print(f"| {bench.name} | {len(times)}{note} | {sum(times):.0f} | {max(times):.0f} |")
    print(f"runtimes: {total:.0f} s in all, {total / 3600:.2f} h, one thread a run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
