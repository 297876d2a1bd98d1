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


def residuals(table, checks, clip=False):
    """delay - table(width) of each check echo, in seconds.

    table and checks are lists of (delay, width) pairs; the table's widths must rise strictly. A width
    outside the table fails, or with `clip` is looked up at the table's end entry.
    """
    widths = np.array([width for _, width in table])
    delays = np.array([delay for delay, _ in table])
    if np.any(np.diff(widths) <= 0):
        raise MeasureError("table widths do not rise strictly")
    found = []
    for delay, width in checks:
        if not widths[0] <= width <= widths[-1]:
            if not clip:
                raise MeasureError(f"check width {width * 1e9:.3f} ns lies outside the table")
            width = min(max(width, widths[0]), widths[-1])
        found.append(delay - pchip(widths, delays, width))
    return np.array(found)


def rise_table(table):
    """Rises and delays of the table echoes with one stop2, in order of rising rise.

    table holds (delay, width, rise) of each table echo, rise nan without one stop2. Rises must fall
    strictly as the amplitude grows.
    """
    entries = [(delay, rise) for delay, _, rise in table if np.isfinite(rise)]
    if len(entries) < 2:
        raise MeasureError("fewer than two table echoes give a stop2")
    rises = np.array([rise for _, rise in entries])
    if np.any(rises <= 0):
        raise MeasureError("a table echo's stop2 comes before its stop1")
    if np.any(np.diff(rises) >= 0):
        raise MeasureError("table rises do not fall strictly with amplitude")
    return rises[::-1], np.array([delay for delay, _ in entries])[::-1]


def uses_rise(rises, rise):
    """The combined mode's rule: the rise-time table where the echo has one stop2 and its rise is no
    longer than the table's longest, the width table otherwise; a rise shorter than the table's shortest
    is looked up at that entry."""
    if not np.isfinite(rise):
        return False
    if rise <= 0:
        raise MeasureError("a check echo's stop2 comes before its stop1")
    return rise <= rises[-1]


def rise_residuals(table, checks):
    """delay - table(rise) of each check echo under the combined mode's rule for the rise-time table
    (None for an echo the rule sends to the width table)."""
    rises, delays = rise_table(table)
    found = []
    for delay, _, rise in checks:
        found.append(delay - pchip(rises, delays, max(rise, rises[0])) if uses_rise(rises, rise) else None)
    return found


def combined_residuals(table, checks, clip=False):
    """delay - table(rise) where the rise-time table applies, delay - table(width) otherwise."""
    by_rise = rise_residuals(table, checks)
    by_width = residuals([entry[:2] for entry in table], [check[:2] for check in checks], clip)
    return np.array([width if rise is None else rise for rise, width in zip(by_rise, by_width)])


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
    try:
        value = float(flag)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise MeasureError(f"allchecks is {flag!r}, not 0 or 1")
    return at_typical() or value == 1.0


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

    try:
        by_rise = [value for value in rise_residuals(table, checks) if value is not None]
        combined = combined_residuals(table, checks)
    except MeasureError as error:
        print(f"rise-time and combined residuals not computed: {error}", file=sys.stderr)
        return 0
    print(f"rise_checks = {len(by_rise)}")
    if by_rise:
        print(f"residual_walk_rise_ps = {np.max(np.abs(by_rise)) * 1e12:.2f}")
    print(f"residual_walk_combined_ps = {np.max(np.abs(combined)) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    run_post(main, "walk")
