"""Figures of the whole-circuit benches, read from the waveforms each run wrote.

Run as `python3 -m lo_align.post BENCH` from the project root, with
SIGNOFF_DIR naming the run folder. A figure that cannot be formed ends the
run with an error and prints nothing under its name.
"""

import os
import sys

import numpy as np

from lo_align import measure

F_OUT = 49.5e9


def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_dig = float(os.environ.get("SIGNOFF_VDD_DIG", vdd))
    return folder, vdd, vdd_dig


def first_high(time, signal, level):
    above = np.nonzero(signal > level)[0]
    if above.size == 0:
        return None
    return float(time[above[0]])


def code_at(columns, names, level, index):
    return sum(1 << bit for bit, name in enumerate(names) if columns[name][index] > level)


def align(folder, vdd, vdd_dig):
    trims = [f"code{bit}" for bit in range(5)]
    columns = measure.read_wrdata(os.path.join(folder, "align_wave.txt"),
                                  ["lo_ref", "lo_str", "done_level", *trims, "i_vdd", "i_cal", "i_dig"])
    time = columns["time"]
    stop = float(time[-1])

    # done must rise and stay high
    done_at = first_high(time, columns["done_level"], vdd_dig / 2)
    if done_at is None:
        raise measure.MeasureError("done never rose")
    if np.any(columns["done_level"][time > done_at + 0.1e-9] < vdd_dig / 2):
        raise measure.MeasureError("done fell again")
    if stop - done_at < 9e-9:
        raise measure.MeasureError(f"only {(stop - done_at) * 1e9:.1f} ns after done")

    # phase over the last 5 ns, with the held code and cal_en low
    lead = measure.phase_lead_deg(time, columns["lo_str"], columns["lo_ref"], F_OUT, stop - 5e-9, stop)

    # supply power from reset release to done, every block on
    calibrating = (time > 4e-9) & (time < done_at)
    supply = -(columns["i_vdd"] * vdd + columns["i_cal"] * vdd + columns["i_dig"] * vdd_dig)
    power = np.trapezoid(supply[calibrating], time[calibrating]) / (time[calibrating][-1] - time[calibrating][0])

    print(f"error_deg = {abs(lead):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"done_ns = {done_at * 1e9:.3f}")
    print(f"trim_code = {code_at(columns, trims, vdd_dig / 2, -1)}")


BENCHES = {"align": align}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lo_align.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](*environment())
    except (measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
