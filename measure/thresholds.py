import os
import re

from measure.waves import MeasureError, run_post

NOMINAL = {"low": 28, "high": 50}
BITS = (1, 2, 4, 8, 16, 32)

# nominal thresholds in mV: 56 and 400, plus or minus 20%, at every corner
WINDOW_MV = {"low": (45.0, 67.0), "high": (320.0, 480.0)}
BIT_TOLERANCE = 0.10
BIT_FLOOR_LSB = 0.5

FIGURE = re.compile(r"^\s*vth_(low|high)_c(\d\d)_mv\s*=\s*(\S+)\s*$")


def read_thresholds(path):
    """vth_<side>_c<code>_mv lines of a run log, as {side: {code: mV}}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    found = {"low": {}, "high": {}}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            side, code, value = match.group(1), int(match.group(2)), match.group(3)
            try:
                found[side][code] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: not a number: {line.strip()}") from None
    for side in found:
        missing = [code for code in BITS + (NOMINAL[side],) if code not in found[side]]
        if missing:
            raise MeasureError(f"{path}: no {side} threshold for codes {missing}")
    return found


def judge(thresholds):
    """One verdict per threshold: the nominal code against its window, each bit against the measured lsb."""
    verdicts = []
    for side, measured in thresholds.items():
        nominal = NOMINAL[side]
        low, high = WINDOW_MV[side]
        verdicts.append((side, nominal, measured[nominal], (low + high) / 2, low <= measured[nominal] <= high))
        lsb = measured[nominal] / nominal
        for code in BITS:
            target = code * lsb
            allowed = max(BIT_TOLERANCE * target, BIT_FLOOR_LSB * lsb)
            verdicts.append((side, code, measured[code], target, abs(measured[code] - target) <= allowed))
    return verdicts


def main(folder):
    verdicts = judge(read_thresholds(os.path.join(folder, "run.log")))
    for side, code, measured, target, good in verdicts:
        print(f"threshold {side:4} code {code:2}  {measured:8.2f} mV  expected {target:8.2f} mV  {'ok' if good else 'wrong'}")
    print(f"dac_codes_ok = {sum(good for *_, good in verdicts)}")
    return 0


if __name__ == "__main__":
    run_post(main, "thresholds")
