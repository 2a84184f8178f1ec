#!/usr/bin/env python3
"""Minutes each bench took in the last `signoff run` of each configuration (design review DR-10).

    python3 scripts/bench_minutes.py signoff/gailad.toml [...]

signoff leaves one folder a run: build/signoff/NAME/spec/BENCH/RUN/. A run's time is read from its
own files: from the first written (its deck or command line) to the last (its log); symbolic links
in the folder are not the run's files and are left out. Prints, for each
bench, the number of runs, the longest and the sum (core-minutes). Exits 1 when a configuration
has no run folders (no run to report is not a report of zero minutes).
"""
import os
import sys


def run_minutes(run_dir):
    # the run's own files only: a symbolic link's target (the whole bench links the logic's
    # compiled image, built when the CI run began) carries its own time, not the run's
    paths = [os.path.join(run_dir, f) for f in os.listdir(run_dir)]
    times = [os.lstat(p).st_mtime for p in paths if os.path.isfile(p) and not os.path.islink(p)]
    if len(times) < 2:
        raise ValueError("run folder %s holds fewer than two files" % run_dir)
    return (max(times) - min(times)) / 60.0


def bench_minutes(spec_dir):
    """{bench: [minutes of each run]} for one configuration's spec folder."""
    if not os.path.isdir(spec_dir):
        raise ValueError("no run folder %s" % spec_dir)
    out = {}
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        runs = [os.path.join(bdir, r) for r in sorted(os.listdir(bdir)) if os.path.isdir(os.path.join(bdir, r))]
        if runs:
            out[bench] = [run_minutes(r) for r in runs]
    if not out:
        raise ValueError("no bench runs under %s" % spec_dir)
    return out


def main(argv):
    if not argv:
        print("usage: bench_minutes.py signoff/NAME.toml [...]", file=sys.stderr)
        return 2
    rc = 0
    for cfg in argv:
        name = os.path.splitext(os.path.basename(cfg))[0]
        spec = os.path.join("build", "signoff", name, "spec")
        try:
            table = bench_minutes(spec)
        except (ValueError, OSError) as e:
            print("bench_minutes: %s: %s" % (cfg, e), file=sys.stderr)
            rc = 1
            continue
        print("bench minutes, %s (one thread a run):" % cfg)
        for bench, mins in table.items():
            print("  %-10s %2d runs, longest %6.1f min, %7.1f core-min in all" % (bench, len(mins), max(mins), sum(mins)))
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
