import os
import sys

from measure.walk import ECHO_START, echo_timing
from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo starts and light edges of benches/light_step.sp
DARK_ECHO = 2e-6
LIGHT_ON = 5e-6
LIGHT_OFF = 60e-6
LAGS = (10e-6, 50e-6)
HALF_WINDOW = 0.5e-6
RUN_END = 110.1e-6


def echoes():
    """Name, edge and start of each echo after a light edge, in the order of the run."""
    found = []
    for edge_name, edge in (("on", LIGHT_ON), ("off", LIGHT_OFF)):
        for lag in LAGS:
            found.append((f"{edge_name} +{lag * 1e6:g} us", lag, edge + lag))
    return found


def window_timing(edges, start):
    """Delay, width and rise of the echo that starts at start, its edges moved to the walk bench's echo start."""
    low, high = start - HALF_WINDOW, start + HALF_WINDOW
    offset = start - ECHO_START
    window = {name: [time - offset for time in times if low <= time < high] for name, times in edges.items()}
    return echo_timing(window)


def largest(shifts):
    """The shift of largest magnitude, with its sign."""
    return max(shifts, key=abs)


def main(folder):
    vdd = supply_volts()
    edges, end = stop_edges(os.path.join(folder, "light_step.txt"), vdd)
    if end < RUN_END - 1e-9:
        raise MeasureError(f"the light step run ends at {end * 1e6:.2f} us, before its last echo")

    dark = window_timing(edges, DARK_ECHO)
    if dark is None:
        print("dark echo  lacks exactly one stop1 and one stop3")
    else:
        print(f"dark echo          stop1 {dark[0] * 1e12:8.1f} ps  width {dark[1] * 1e12:8.1f} ps")

    detected = 0
    shifts = {lag: [] for lag in LAGS}
    for name, lag, start in echoes():
        timing = window_timing(edges, start)
        if timing is None:
            print(f"{name:<12}       lacks exactly one stop1 and one stop3")
            continue
        detected += 1
        line = f"{name:<12}       stop1 {timing[0] * 1e12:8.1f} ps  width {timing[1] * 1e12:8.1f} ps"
        if dark is not None:
            shift = timing[0] - dark[0]
            shifts[lag].append(shift)
            line += f"  shift {shift * 1e12:7.1f} ps"
        print(line)
    print(f"light_step_detected = {detected}")

    late, early = LAGS[-1], LAGS[0]
    if dark is None or len(shifts[late]) < 2:
        print("light step shift not computed: an echo lacks its stops", file=sys.stderr)
        return 0
    print(f"light_step_shift_ps = {largest(shifts[late]) * 1e12:.1f}")
    if len(shifts[early]) == 2:
        print(f"light_step_shift_10us_ps = {largest(shifts[early]) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    run_post(main, "light_step")
