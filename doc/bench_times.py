"""Wall time of every bench run in a signoff output folder, as a Markdown table for the README"""

import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(group, bench, run, seconds) for every run that signoff started, from its command file to its log."""
    found = []
    for started in sorted(Path(folder).rglob("*.log.cmd")):
        log = started.with_suffix("")
        if not log.is_file():
            sys.exit(f"bench_times: {started} has no log beside it, so that run did not finish")
        seconds = log.stat().st_mtime - started.stat().st_mtime
        parts = started.relative_to(folder).parts
        group = "faults" if "faults" in parts[:-3] else parts[0]
        found.append((group, parts[-3], parts[-2], seconds))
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


if __name__ == "__main__":
    main()
