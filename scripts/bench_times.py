#!/usr/bin/env python3
"""Print the wall time of each bench of finished `signoff run`s, for CI's log.

    python3 scripts/bench_times.py build/signoff/gempix build/signoff/gempix_disc

A run is a folder under SPEC/spec/BENCH/ that holds a tool command file (*.cmd); its time is the span of
its files' modification times, from the deck written first to the last result. Fails when a folder has no
run, so that a missing record never reads as a short one.
"""
import os
import sys


class TimesError(Exception):
    pass


def run_span(folder):
    """Seconds from the first file written in a run folder to the last, symlinks not followed."""
    stamps = []
    for entry in os.scandir(folder):
        if entry.is_file(follow_symlinks=False):
            stamps.append(entry.stat(follow_symlinks=False).st_mtime)
    if len(stamps) < 2:
        raise TimesError(f"{folder}: fewer than two files, no span")
    return max(stamps) - min(stamps)


def bench_runs(spec_dir):
    """{bench: [seconds of each run]} for every run folder below spec_dir."""
    out = {}
    for bench in sorted(os.listdir(spec_dir)):
        path = os.path.join(spec_dir, bench)
        if not os.path.isdir(path):
            continue
        for root, _, files in os.walk(path):
            if any(f.endswith(".cmd") for f in files):
                out.setdefault(bench, []).append(run_span(root))
    return out


def table(configs):
    lines = ["| configuration | bench | runs | summed min | longest min |", "|---|---|---|---|---|"]
    total = 0.0
    for config in configs:
        spec_dir = os.path.join(config, "spec")
        if not os.path.isdir(spec_dir):
            raise TimesError(f"{spec_dir}: no such folder (did the run finish?)")
        runs = bench_runs(spec_dir)
        if not runs:
            raise TimesError(f"{spec_dir}: no run folder")
        name = os.path.basename(os.path.normpath(config))
        for bench, spans in sorted(runs.items(), key=lambda kv: -sum(kv[1])):
            total += sum(spans)
            lines.append(f"| {name} | {bench} | {len(spans)} | {sum(spans) / 60:.1f} | {max(spans) / 60:.1f} |")
    lines.append(f"| all | | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print(table(argv))
    except (TimesError, OSError) as err:
        print(f"bench_times: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
