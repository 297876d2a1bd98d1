import os
import sys

import numpy as np

from measure.walk import ECHO_START, echo_timing, pchip
from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo placement, as in benches/echo_pair.sp
STRONG_MA = (10, 1)
LAGS_NS = (50, 70, 100, 200, 400)
LONE_LAG_NS = 50
LONE_ENTRIES = (0, 1)
RUN_AFTER_ECHO = 25e-9
JUDGED_FROM_NS = 100

# widths this close to the first entry are at it; edge times carry float noise of a few femtoseconds
AT_ENTRY = 0.1e-12


def pair_file(strong, lag):
    return f"pair_{strong}ma_{lag:03d}ns.txt"


def lone_file(entry):
    return f"lone_{entry:02d}.txt"


def weak_timing(path, lag, vdd):
    """Delay, width and rise of the echo that starts lag ns after ECHO_START, read in its own window.

    The window runs from that echo's start to the end of the run, and its times are moved back by lag,
    so the walk bench's rule reads the echo as if it were alone at ECHO_START.
    """
    edges, end = stop_edges(path, vdd)
    shift = lag * 1e-9
    if end < shift + RUN_AFTER_ECHO - 1e-12:
        raise MeasureError(f"{path}: the run ends at {end * 1e9:.1f} ns, before its window")
    window = {name: [time - shift for time in times if time >= shift + ECHO_START] for name, times in edges.items()}
    return echo_timing(window)


class OutsideBench(Exception):
    pass


def table_delay(entries, width):
    """The table's delay for a width, as the walk table is applied: a width below the first entry takes the
    first entry's delay and is never extrapolated. entries are the lone echoes' (delay, width), widths rising.

    A width above the last entry lies in the table beyond the lone echoes this bench runs, so OutsideBench
    is raised rather than reading the table there.
    """
    delays = np.array([delay for delay, _ in entries])
    widths = np.array([width for _, width in entries])
    if width <= widths[0]:
        return delays[0]
    if width > widths[-1]:
        raise OutsideBench(width)
    return float(pchip(widths, delays, width))


def residuals(pairs, entries):
    """stop1 shift, width shift and residual walk of each timed pair, with its place against the table.

    pairs maps a pair's name to its (delay, width) or None; entries are the lone echoes' (delay, width).
    The place is -1 below the first entry, 0 inside, and 1 above the last lone entry, where no residual
    is given.
    """
    found = {}
    for name, timing in pairs.items():
        if timing is None:
            continue
        delay, width = timing
        shift = delay - entries[0][0]
        widening = width - entries[0][1]
        try:
            residual = delay - table_delay(entries, width)
        except OutsideBench:
            found[name] = (shift, widening, None, 1)
            continue
        found[name] = (shift, widening, residual, -1 if width < entries[0][1] - AT_ENTRY else 0)
    return found


def largest(values):
    return max(abs(value) for value in values)


def walk_over(found, names, label, figure):
    """Prints the largest residual over the named pairs, or says why it is not computed."""
    chosen = [found[name] for name in names if name in found]
    above = [name for name in names if name in found and found[name][3] == 1]
    if above:
        strong, lag = above[0]
        print(f"{figure} not computed: the {strong} mA pair at {lag} ns is wider than the last lone echo;"
              f" the bench needs the next table amplitude as a lone echo", file=sys.stderr)
    elif not chosen:
        print(f"{figure} not computed: no pair {label} has its stops", file=sys.stderr)
    else:
        print(f"{figure} = {largest(residual for _, _, residual, _ in chosen) * 1e12:.1f}")


def main(folder):
    vdd = supply_volts()
    pairs = {}
    for strong in STRONG_MA:
        for lag in LAGS_NS:
            pairs[(strong, lag)] = weak_timing(os.path.join(folder, pair_file(strong, lag)), lag, vdd)
    lone = [weak_timing(os.path.join(folder, lone_file(entry)), LONE_LAG_NS, vdd) for entry in LONE_ENTRIES]

    print("strong_ma  lag_ns   delay_ps   width_ps")
    for (strong, lag), timing in pairs.items():
        if timing is None:
            print(f"{strong:9d}  {lag:6d}   missing stops")
        else:
            print(f"{strong:9d}  {lag:6d}  {timing[0] * 1e12:9.1f}  {timing[1] * 1e12:9.1f}")
    for entry, timing in zip(LONE_ENTRIES, lone):
        if timing is None:
            print(f"lone {entry:02d}   missing stops")
        else:
            print(f"lone {entry:02d}  {timing[0] * 1e12:9.1f}  {timing[1] * 1e12:9.1f}")
    print(f"pair_detected = {sum(timing is not None for timing in pairs.values())}")

    if None in lone:
        print("residual walk not computed: a lone echo lacks its stops", file=sys.stderr)
        return 0
    entries = [timing[:2] for timing in lone]
    if any(b[1] <= a[1] for a, b in zip(entries, entries[1:])):
        print("residual walk not computed: the lone echoes' widths do not rise", file=sys.stderr)
        return 0
    found = residuals({name: timing[:2] if timing else None for name, timing in pairs.items()}, entries)
    places = {-1: "below the table", 0: "", 1: "above the last lone echo"}
    for (strong, lag), (shift, widening, residual, place) in found.items():
        walk = "not given" if residual is None else f"{residual * 1e12:+8.1f} ps"
        print(f"{strong:2d} mA  {lag:3d} ns  stop1 {shift * 1e12:+8.1f} ps  width {widening * 1e12:+8.1f} ps"
              f"  residual {walk}  {places[place]}".rstrip())

    judged = [name for name in pairs if name[1] >= JUDGED_FROM_NS]
    print(f"pair_outside_table = {sum(1 for name in judged if name in found and found[name][3] == -1)}")
    print(f"pair_outside_table_50 = {sum(1 for place in found.values() if place[3] == -1)}")
    walk_over(found, judged, f"from {JUDGED_FROM_NS} ns", "pair_walk_ps")
    if len(found) == len(pairs):
        walk_over(found, list(pairs), "", "pair_walk_50_ps")
    else:
        print("pair_walk_50_ps not computed: a pair lacks its stops", file=sys.stderr)
    return 0


if __name__ == "__main__":
    run_post(main, "echo_pair")
