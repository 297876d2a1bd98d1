import os
import sys

import numpy as np

from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo timing, as in benches/walk.sp
ECHO_START = 5e-9
ECHO_RISE = 1.5e-9
ECHO_HALF_RISE = ECHO_START + ECHO_RISE / 2


def table_amplitudes():
    return 2e-6 * 5000 ** (np.arange(13) / 12)


def check_amplitudes():
    return 2e-6 * 5000 ** ((np.arange(12) + 0.5) / 12)


def echo_edges(path, vdd):
    return stop_edges(path, vdd)[0]


def echo_timing(edges):
    """Delay, width and rise of one echo, or None where it lacks exactly one stop1 then one stop3."""
    stop1, stop2, stop3 = edges["stop1"], edges["stop2"], edges["stop3"]
    if len(stop1) != 1 or len(stop3) != 1 or stop3[0] <= stop1[0]:
        return None
    rise = stop2[0] - stop1[0] if len(stop2) == 1 else np.nan
    return stop1[0] - ECHO_HALF_RISE, stop3[0] - stop1[0], rise


def pchip(x, y, at):
    """Monotone piecewise cubic (Fritsch and Carlson) through strictly rising x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    step = np.diff(x)
    slope = np.diff(y) / step
    tangent = np.zeros_like(y)
    if len(x) == 2:
        tangent[:] = slope[0]
    else:
        for index in range(1, len(x) - 1):
            left, right = slope[index - 1], slope[index]
            if left * right > 0:
                w1 = 2 * step[index] + step[index - 1]
                w2 = step[index] + 2 * step[index - 1]
                tangent[index] = (w1 + w2) / (w1 / left + w2 / right)
        tangent[0] = end_tangent(step[0], step[1], slope[0], slope[1])
        tangent[-1] = end_tangent(step[-1], step[-2], slope[-1], slope[-2])

    at = np.asarray(at, float)
    segment = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
    h = step[segment]
    s = (at - x[segment]) / h
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s ** 2 * (3 - 2 * s)
    h11 = s ** 2 * (s - 1)
    return h00 * y[segment] + h10 * h * tangent[segment] + h01 * y[segment + 1] + h11 * h * tangent[segment + 1]


def end_tangent(h0, h1, s0, s1):
    tangent = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1)
    if np.sign(tangent) != np.sign(s0):
        return 0.0
    if np.sign(s0) != np.sign(s1) and abs(tangent) > abs(3 * s0):
        return 3 * s0
    return tangent


def residuals(table, checks):
    """delay - table(width) of each check echo, in seconds.

    table and checks are lists of (delay, width) pairs; the table's widths must rise strictly.
    """
    widths = np.array([width for _, width in table])
    delays = np.array([delay for delay, _ in table])
    if np.any(np.diff(widths) <= 0):
        raise MeasureError("table widths do not rise strictly")
    found = []
    for delay, width in checks:
        if not widths[0] <= width <= widths[-1]:
            raise MeasureError(f"check width {width * 1e9:.3f} ns lies outside the table")
        found.append(delay - pchip(widths, delays, width))
    return np.array(found)


def at_typical():
    """True at the typical corner's supply and temperature, where the deck runs its check echoes."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None
    return abs(temperature - 27) < 0.5 and abs(supply_volts() - 1.2) < 1e-3


def checks_run():
    """True where the deck ran its check echoes: at the typical corner, or wherever allchecks=1."""
    flag = os.environ.get("SIGNOFF_ALLCHECKS", "0")
    if flag not in ("0", "1"):
        raise MeasureError(f"allchecks is {flag!r}, not 0 or 1")
    return at_typical() or flag == "1"


def run_timings(folder, vdd, checks=True):
    """Timings of the 13 table echoes and, where `checks`, the 12 check echoes of one walk run (else None)."""
    table = [echo_timing(echo_edges(os.path.join(folder, f"walk_table_{k:02d}.txt"), vdd)) for k in range(13)]
    if not checks:
        return table, None
    return table, [echo_timing(echo_edges(os.path.join(folder, f"walk_check_{k:02d}.txt"), vdd)) for k in range(12)]


def main(folder):
    typical = checks_run()
    table, checks = run_timings(folder, supply_volts(), checks=typical)

    print("walk   amplitude_ua   delay_ps   width_ps   rise_ps")
    for kind, amplitudes, timings in (("table", table_amplitudes(), table), ("check", check_amplitudes(), checks or [])):
        for amplitude, timing in zip(amplitudes, timings):
            if timing is None:
                print(f"{kind}  {amplitude * 1e6:12.3f}   missing stops")
            else:
                delay, width, rise = timing
                print(f"{kind}  {amplitude * 1e6:12.3f}  {delay * 1e12:9.1f}  {width * 1e12:9.1f}  {rise * 1e12:8.1f}")

    print(f"table_stops = {sum(timing is not None for timing in table)}")
    rising = sum(1 for a, b in zip(table, table[1:]) if a is not None and b is not None and b[1] > a[1])
    print(f"width_rising = {rising}")

    if None in table:
        print("walk range and residual walk not computed: a table echo lacks its stops", file=sys.stderr)
        return 0
    delays = [timing[0] for timing in table]
    print(f"walk_range_ps = {(max(delays) - min(delays)) * 1e12:.1f}")
    if not typical:
        print("residual walk not computed: the check echoes run at the typical corner, or with allchecks=1")
        return 0
    if None in checks:
        print("residual walk not computed: a check echo lacks its stops", file=sys.stderr)
        return 0
    try:
        worst = np.max(np.abs(residuals([t[:2] for t in table], [c[:2] for c in checks])))
    except MeasureError as error:
        print(f"residual walk not computed: {error}", file=sys.stderr)
        return 0
    print(f"residual_walk_ps = {worst * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    run_post(main, "walk")
