"""Print how long each bench of a signoff run took, from its run folders."""

import os
import sys


def run_seconds(folder):
    """Seconds from a run's deck being written to its log's last write."""
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        return None
    return max(0.0, os.path.getmtime(log) - os.path.getmtime(deck))


def bench_times(build):
    spec = os.path.join(build, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"no spec folder in {build}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = []
        for root, _, files in os.walk(path):
            if "run.sp" in files:
                seconds = run_seconds(root)
                if seconds is not None:
                    runs.append(seconds)
        if runs:
            times[bench] = (len(runs), sum(runs), max(runs))
    return times


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m lo_align.bench_times BUILD_FOLDER", file=sys.stderr)
        return 2
    try:
        times = bench_times(arguments[0])
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bench times in {arguments[0]}")
    print(f"{'bench':<12} {'runs':>5} {'cpu min':>8} {'longest min':>12}")
    for bench, (count, total, longest) in times.items():
        print(f"{bench:<12} {count:>5} {total / 60:>8.1f} {longest / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
