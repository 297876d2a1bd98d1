import os
import sys

from measure.walk import echo_timing
from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo train, as in benches/echo.sp: a quiet window, then one echo a window
WINDOW = 1e-6
AMPLITUDES = (None, 2e-6, 10e-3, 2e-6, 20e-6, 1e-3, 2e-6)
STOP2_FROM = 20e-6


def expected_edges(amplitude):
    if amplitude is None:
        return []
    if amplitude >= STOP2_FROM:
        return ["stop1", "stop2", "stop3"]
    return ["stop1", "stop3"]


def window_edges(edges, start, end):
    """The names of the edges inside [start, end), in time order."""
    inside = [(time, name) for name, times in edges.items() for time in times if start <= time < end]
    return [name for _, name in sorted(inside)]


def correct_windows(edges, amplitudes=AMPLITUDES):
    verdicts = []
    for index, amplitude in enumerate(amplitudes):
        seen = window_edges(edges, index * WINDOW, (index + 1) * WINDOW)
        verdicts.append((amplitude, seen, seen == expected_edges(amplitude)))
    return verdicts


def recovery_shift(edges):
    """stop1 time and width of each later 2 uA echo against the first one, as (index, shift, width change).

    Each window's edges are timed by the walk bench's rule, so a 2 uA window that lacks exactly one stop1
    then one stop3 gives None; the echoes' fixed placement cancels in the differences.
    """
    weak = [index for index, amplitude in enumerate(AMPLITUDES) if amplitude == AMPLITUDES[1]]
    timing = {}
    for index in weak:
        start, end = index * WINDOW, (index + 1) * WINDOW
        window = {name: [time - start for time in times if start <= time < end] for name, times in edges.items()}
        timing[index] = echo_timing(window)
        if timing[index] is None:
            return None
    first = timing[weak[0]]
    return [(index, timing[index][0] - first[0], timing[index][1] - first[1]) for index in weak[1:]]


def main(folder):
    vdd = supply_volts()
    edges, end = stop_edges(os.path.join(folder, "echo.txt"), vdd)
    if end < len(AMPLITUDES) * WINDOW:
        raise MeasureError(f"the run ends at {end * 1e6:.2f} us, before the last window")

    verdicts = correct_windows(edges)
    for index, (amplitude, seen, good) in enumerate(verdicts):
        label = "quiet" if amplitude is None else f"{amplitude * 1e6:g} uA"
        print(f"window {index}  {label:>10}  {' '.join(seen) or '-':<20}  {'ok' if good else 'wrong'}")
    print(f"correct_windows = {sum(good for _, _, good in verdicts)}")

    shifts = recovery_shift(edges)
    if shifts is None:
        print("recovery shift not computed: a 2 uA window lacks its stops", file=sys.stderr)
        return 0
    for index, shift, widening in shifts:
        print(f"window {index}  stop1 {shift * 1e12:+8.1f} ps  width {widening * 1e12:+8.1f} ps  against window 1")
    worst = max(shifts, key=lambda item: abs(item[1]))
    print(f"recovery_shift_ps = {worst[1] * 1e12:.1f}")
    print(f"recovery_widening_ps = {worst[2] * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    run_post(main, "echo")
