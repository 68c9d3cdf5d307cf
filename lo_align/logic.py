"""Controller testbenches in Icarus, run as `python3 -m lo_align.logic` from the project root."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time

RTL = "rtl/lo_align_ctrl.sv"

# top module, source and the figures it prints
BENCHES = (
    ("ctrl_logic_tb", "benches/ctrl_logic_tb.sv", ("failures", "cases")),
    ("ctrl_reset_tb", "benches/ctrl_reset_tb.sv", ("unknown_outputs",)),
)

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
FINISHED = "$finish called at "


class LogicError(RuntimeError):
    """A testbench that did not build, did not run to its end or left out a figure."""


def figures(log, names):
    """{name: count} of the figures in `names`, read from what a testbench printed.

    Each figure must be printed exactly once as 'name = integer' and the run must end
    in $finish. A line that looks like any other figure raises too, because sign-off
    would take it as one.
    """
    found = {}
    finished = False
    for line in log.splitlines():
        line = line.strip()
        if line.startswith(FINISHED) or f": {FINISHED}" in line:
            finished = True
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise LogicError(f"unexpected figure line '{line}'")
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"{name} is not a count: '{value}'")
        found[name] = int(value)
    if not finished:
        raise LogicError("the testbench did not reach $finish")
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("no " + ", ".join(missing) + " printed")
    return found


def run_bench(root, build, top, source, cases, seed):
    """Compile and simulate one testbench, and return what it printed."""
    sources = [os.path.join(root, RTL), os.path.join(root, source)]
    for path in sources:
        if not os.path.isfile(path):
            raise LogicError(f"{path} is missing")

    # Stale results must never be read as this run's
    image = os.path.join(build, top + ".vvp")
    log_path = os.path.join(build, top + ".log")
    for path in (image, log_path):
        if os.path.exists(path):
            os.remove(path)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise LogicError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr.strip()}")
    if compiled.stderr.strip():
        print(compiled.stderr.strip(), file=sys.stderr)

    simulated = subprocess.run(["vvp", "-n", image, f"+cases={cases}", f"+seed={seed}"],
                               capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if simulated.returncode != 0:
        raise LogicError(f"vvp failed (exit {simulated.returncode}), log in {log_path}")
    return log


def child_cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m lo_align.logic")
    parser.add_argument("--cases", type=int, default=1000, help="random path offsets of the logic bench")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--root", default=".", help="project root holding rtl/ and benches/")
    parser.add_argument("--build", default="build/logic")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    start_cpu = child_cpu_seconds()
    os.makedirs(options.build, exist_ok=True)
    status = 0
    for top, source, names in BENCHES:
        try:
            log = run_bench(options.root, options.build, top, source, options.cases, options.seed)
            found = figures(log, names)
        except LogicError as error:
            print(f"error: {top}: {error}", file=sys.stderr)
            status = 1
            continue

        # The bench's own lines first: failures, capped by the bench, and coverage
        for line in log.splitlines():
            if line.strip() and not FIGURE.match(line.strip()) and FINISHED not in line:
                print(f"{top}: {line.strip()}")
        for name in names:
            print(f"{name} = {found[name]}")

    print(f"run time: {time.monotonic() - start:.1f} s wall, {child_cpu_seconds() - start_cpu:.1f} s CPU")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
