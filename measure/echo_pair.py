import os
import sys

from measure.walk import ECHO_START, echo_timing
from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo placement, as in benches/echo_pair.sp
STRONG_MA = (10, 1)
LAGS_NS = (50, 70, 100, 200, 400)
LONE_LAG_NS = 50
RUN_AFTER_ECHO = 40e-9
JUDGED_FROM_NS = 100


def pair_file(strong, lag):
    return f"pair_{strong}ma_{lag:03d}ns.txt"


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


def residuals(pairs, lone_weak, lone_next):
    """stop1 shift, width shift and residual walk of each timed pair against the lone echoes.

    pairs maps a pair's name to its (delay, width) or None. The slope of delay over width between the two
    lone echoes stands in for the table near the weak echo.
    """
    slope = (lone_next[0] - lone_weak[0]) / (lone_next[1] - lone_weak[1])
    found = {}
    for name, timing in pairs.items():
        if timing is None:
            continue
        shift = timing[0] - lone_weak[0]
        widening = timing[1] - lone_weak[1]
        found[name] = (shift, widening, shift - slope * widening)
    return slope, found


def largest(values):
    return max(abs(value) for value in values)


def main(folder):
    vdd = supply_volts()
    pairs = {}
    for strong in STRONG_MA:
        for lag in LAGS_NS:
            pairs[(strong, lag)] = weak_timing(os.path.join(folder, pair_file(strong, lag)), lag, vdd)
    lone = [weak_timing(os.path.join(folder, f"lone_{k:02d}.txt"), LONE_LAG_NS, vdd) for k in (0, 1)]

    print("strong_ma  lag_ns   delay_ps   width_ps")
    for (strong, lag), timing in pairs.items():
        if timing is None:
            print(f"{strong:9d}  {lag:6d}   missing stops")
        else:
            print(f"{strong:9d}  {lag:6d}  {timing[0] * 1e12:9.1f}  {timing[1] * 1e12:9.1f}")
    for k, timing in enumerate(lone):
        if timing is None:
            print(f"lone {k:02d}   missing stops")
        else:
            print(f"lone {k:02d}  {timing[0] * 1e12:9.1f}  {timing[1] * 1e12:9.1f}")
    print(f"pair_detected = {sum(timing is not None for timing in pairs.values())}")

    if None in lone:
        print("residual walk not computed: a lone echo lacks its stops", file=sys.stderr)
        return 0
    if lone[1][1] <= lone[0][1]:
        print("residual walk not computed: the lone echoes' widths do not rise", file=sys.stderr)
        return 0
    slope, found = residuals(pairs, lone[0][:2], lone[1][:2])
    print(f"slope_ps_per_ns = {slope * 1e3:.2f}")
    for (strong, lag), (shift, widening, residual) in found.items():
        print(f"{strong:2d} mA  {lag:3d} ns  stop1 {shift * 1e12:+8.1f} ps  width {widening * 1e12:+8.1f} ps"
              f"  residual {residual * 1e12:+8.1f} ps")

    judged = [residual for (_, lag), (_, _, residual) in found.items() if lag >= JUDGED_FROM_NS]
    if judged:
        print(f"pair_walk_ps = {largest(judged) * 1e12:.1f}")
    else:
        print(f"residual walk not computed: no pair from {JUDGED_FROM_NS} ns has its stops", file=sys.stderr)
    if len(found) == len(pairs):
        print(f"pair_walk_50_ps = {largest(residual for _, _, residual in found.values()) * 1e12:.1f}")
    else:
        print("pair_walk_50_ps not computed: a pair lacks its stops", file=sys.stderr)
    return 0


if __name__ == "__main__":
    run_post(main, "echo_pair")
