"""Print how long each bench of a signoff run took, from its run folders."""

import os
import sys

# ngspice's last line in batch mode: after a control section, or after quit
FINISHED = ("Note: Simulation executed from .control section", "done")


def finished(log):
    """True when the log ends the way a completed batch run of ngspice does."""
    with open(log, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        return False
    last = lines[-1]
    return last == FINISHED[0] or (last.startswith("ngspice") and last.endswith(" " + FINISHED[1]))


def printed_figure(log):
    """True when a command's log holds a 'name = number' line, which our commands print last."""
    with open(log, errors="replace") as handle:
        for line in handle:
            name, equals, value = line.strip().partition(" = ")
            if equals and name.isidentifier():
                try:
                    float(value)
                except ValueError:
                    continue
                return True
    return False


def run_seconds(folder):
    """Seconds from a run's deck being written to its log's last write, and whether it finished.

    A run that was killed (a time-out) stops writing long before it ends, so its
    seconds are only a lower bound and it is reported apart. A command bench has
    its command line in place of a deck, and counts as finished once it printed a
    figure.
    """
    for start, end, done in (("run.sp", "run.log", finished),
                             ("command.log.cmd", "command.log", printed_figure)):
        deck = os.path.join(folder, start)
        log = os.path.join(folder, end)
        if os.path.isfile(deck) and os.path.isfile(log):
            return max(0.0, os.path.getmtime(log) - os.path.getmtime(deck)), done(log)
    return None


def bench_times(build):
    """{bench: (runs, seconds of finished runs, longest finished run, unfinished runs)}."""
    spec = os.path.join(build, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"no spec folder in {build}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        done, unfinished = [], 0
        for root, _, files in os.walk(path):
            if "run.sp" in files or "command.log.cmd" in files:
                run = run_seconds(root)
                if run is None:
                    continue
                if run[1]:
                    done.append(run[0])
                else:
                    unfinished += 1
        if done or unfinished:
            times[bench] = (len(done) + unfinished, sum(done), max(done, default=0.0), unfinished)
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
    print(f"{'bench':<12} {'runs':>5} {'cpu min':>8} {'longest min':>12}  unfinished")
    total = 0.0
    for bench, (count, seconds, longest, unfinished) in times.items():
        total += seconds
        note = f"{unfinished} killed or unfinished, time unknown" if unfinished else ""
        print(f"{bench:<12} {count:>5} {seconds / 60:>8.1f} {longest / 60:>12.1f}  {note}")
    print(f"{'total':<12} {'':>5} {total / 60:>8.1f}")
    if any(entry[3] for entry in times.values()):
        print("the cpu minutes above leave out every run that did not finish")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
