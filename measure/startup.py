import os
import sys

import numpy as np

from measure.walk import ECHO_START, echo_timing
from measure.waves import MeasureError, read_waves, rising_edges, run_post, supply_volts

# release at t = 0 in benches/startup.sp, and a 2 uA echo 2 us later in benches/ready.sp
ECHO_AT = 2e-6
RUN_AFTER_ECHO = 40e-9
DARK_RUN = 12e-6
STOP1_MATCH = 20e-12

ARM_COLUMNS = ("time", "v(xdut.arm)")
COLUMNS = ("time", "v(stop1)", "v(stop2)", "v(stop3)", "v(xdut.track)", "v(xdut.hold)", "v(xdut.arm)")
REST_HIGH = {"v(stop1)": False, "v(stop2)": False, "v(stop3)": True, "v(xdut.track)": True, "v(xdut.hold)": False}
CASES = (("dark", "release_dark.txt", DARK_RUN, "steady_dark.txt"),
         ("light", "release_light.txt", ECHO_AT + RUN_AFTER_ECHO, "steady_light.txt"))


def read_run(path, end, columns=COLUMNS):
    waves = read_waves(path, columns)
    if waves["time"][-1] < end - 1e-12:
        raise MeasureError(f"{path}: the run ends at {waves['time'][-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    return waves


def crossing(time, wave, index, level):
    """Time where wave crosses level between samples index and index + 1."""
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def ready_time(waves, vdd):
    """Time from which every stop rests and the hold is off until the echo, or None if they do not rest when it starts."""
    time = waves["time"]
    before = int(np.searchsorted(time, ECHO_AT))
    ready = 0.0
    for name, rest_high in REST_HIGH.items():
        wave = waves[name][:before]
        high = wave > 0.5 * vdd
        if high[-1] != rest_high:
            return None
        away = np.nonzero(high != rest_high)[0]
        if len(away):
            ready = max(ready, crossing(time, wave, away[-1], 0.5 * vdd))
    return ready


def arm_time(waves, vdd):
    """Time at which the power-up guard arms the hold, or None if it was armed at the release or never is."""
    time, arm = waves["time"], waves["v(xdut.arm)"]
    high = arm > 0.5 * vdd
    if high[0] or not high[-1]:
        return None
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    return crossing(time, arm, rises[-1], 0.5 * vdd)


def echo_stop1(waves, vdd):
    """stop1 delay of the echo, or None where it lacks exactly one stop1 then one stop3."""
    time = waves["time"]
    shift = ECHO_AT - ECHO_START
    window = {}
    for name in ("stop1", "stop2", "stop3"):
        edges = rising_edges(time, waves[f"v({name})"], vdd)
        window[name] = [edge - shift for edge in edges if edge >= ECHO_AT]
    timing = echo_timing(window)
    return None if timing is None else timing[0]


def judge(released, steady, vdd):
    """(ready time, stop1 shift against the steady run, pass) of one case; None where a figure cannot be taken."""
    ready = ready_time(released, vdd)
    stop1 = echo_stop1(released, vdd)
    steady_stop1 = echo_stop1(steady, vdd)
    shift = None if stop1 is None or steady_stop1 is None else stop1 - steady_stop1
    good = ready is not None and shift is not None and abs(shift) <= STOP1_MATCH
    return ready, shift, good


def main(folder):
    vdd = supply_volts()
    armed = arm_time(read_run(os.path.join(folder, "startup_dark.txt"), DARK_RUN, ARM_COLUMNS), vdd)
    if armed is None:
        print("the hold was armed at the release or never is", file=sys.stderr)
        armed = DARK_RUN
    print(f"arm_us = {armed * 1e6:.4f}")
    return 0


def ready_cases(folder):
    vdd = supply_volts()
    runs = {}
    for case, released, end, steady in CASES:
        runs[case] = (read_run(os.path.join(folder, released), end),
                      read_run(os.path.join(folder, steady), ECHO_AT + RUN_AFTER_ECHO))

    passed = 0
    readiness = []
    for case, _, end, _ in CASES:
        ready, shift, good = judge(*runs[case], vdd)
        passed += good
        if ready is None:
            print(f"{case}: stops or hold not at rest when the echo arrives", file=sys.stderr)
            ready = end
        if shift is None:
            print(f"{case}: no stop1 shift, the echo lacks one stop1 and one stop3 after the release or in the steady run",
                  file=sys.stderr)
        else:
            print(f"ready_shift_{case}_ps = {shift * 1e12:.1f}")
        print(f"ready_{case}_us = {ready * 1e6:.4f}")
        readiness.append(ready)
    print(f"ready_us = {max(readiness) * 1e6:.4f}")
    print(f"channel_ready = {passed}")
    return 0


POSTS = {"startup": main, "ready": ready_cases}

if __name__ == "__main__":
    which = sys.argv[1] if len(sys.argv) > 1 else "startup"
    if which not in POSTS or len(sys.argv) > 2:
        sys.exit(f"measure.startup: unknown post {' '.join(sys.argv[1:])!r}, expected startup or ready")
    run_post(POSTS[which], which)
