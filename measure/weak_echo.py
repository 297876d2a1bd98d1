import os

from measure.walk import echo_edges, echo_timing
from measure.waves import run_post, supply_volts


def main(folder):
    timing = echo_timing(echo_edges(os.path.join(folder, "weak_echo.txt"), supply_volts()))
    if timing is None:
        print("weak echo: not exactly one stop1 then one stop3")
    else:
        delay, width, _ = timing
        print(f"weak_delay_ps = {delay * 1e12:.1f}")
        print(f"weak_width_ps = {width * 1e12:.1f}")
    print(f"weak_echo_ok = {0 if timing is None else 1}")
    return 0


if __name__ == "__main__":
    run_post(main, "weak_echo")
