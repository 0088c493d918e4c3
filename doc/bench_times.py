"""Wall time of every bench run in a signoff output folder, as a Markdown table for the README"""

import sys
from collections import defaultdict
from pathlib import Path


def seconds(started):
    """From a run's command file to its log, which signoff writes when the run ends."""
    log = started.with_suffix("")
    if not log.is_file():
        sys.exit(f"bench_times: {started} has no log beside it, so that run did not finish")
    return log.stat().st_mtime - started.stat().st_mtime


def runs(folder):
    """(check, bench, run, seconds) of every bench run, and of every planted fault as a whole."""
    folder = Path(folder)
    found = []
    for started in sorted(folder.glob("spec/*/*/*.log.cmd")):
        found.append(("spec", started.parent.parent.name, started.parent.name, seconds(started)))
    for started in sorted(folder.glob("faults/*/run.log.cmd")):
        found.append(("fault", started.parent.name, "every corner", seconds(started)))
    for started in sorted(folder.glob("drc/*.log.cmd")) + sorted(folder.glob("cells/*/*.log.cmd")):
        found.append(("layout", started.parent.name, started.name.split(".")[0], seconds(started)))
    if not found:
        sys.exit(f"bench_times: no bench runs under {folder}")
    return found


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: bench_times.py SIGNOFF_OUTPUT_FOLDER ...")
    rows = defaultdict(list)
    for folder in sys.argv[1:]:
        name = Path(folder).name
        for group, bench, run, seconds in runs(folder):
            rows[(name, group, bench)].append((run, seconds))
    print("| Configuration | Check | Bench | Runs | Longest run | Sum of runs |")
    print("|---|---|---|---|---|---|")
    for (name, group, bench), items in sorted(rows.items(), key=lambda item: -sum(s for _, s in item[1])):
        longest = max(items, key=lambda item: item[1])
        total = sum(seconds for _, seconds in items)
        print(f"| {name} | {group} | {bench} | {len(items)} | {longest[1] / 60:.1f} min ({longest[0]}) | {total / 60:.1f} min |")

    # Sum every run, the time that one core would take
    count = sum(len(items) for items in rows.values())
    total = sum(seconds for items in rows.values() for _, seconds in items)
    print(f"| every configuration | | every bench | {count} | | {total / 60:.1f} min |")


if __name__ == "__main__":
    main()
