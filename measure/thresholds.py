import os
import re

from measure.waves import MeasureError, run_post

NOMINAL = {"low": 28, "high": 50}
BITS = (1, 2, 4, 8, 16, 32)

# expected lsb in mV: the nominal at tt, elsewhere the schematic's own I_unit x R_B, which follows
# the beta multiplier's delta V_GS over temperature
EXPECTED_LSB_MV = {
    "low": {"tt": 2.0, "ss_cold": 1.43, "ss_hot": 2.34, "ff_cold": 1.67, "ff_hot": 2.80},
    "high": {"tt": 8.0, "ss_cold": 5.65, "ss_hot": 9.22, "ff_cold": 6.62, "ff_hot": 10.58},
}
LSB_TOLERANCE = 0.15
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


def judge(thresholds, corner):
    """One verdict per threshold: each bit against the measured lsb, the nominal code against the corner's lsb."""
    verdicts = []
    for side, measured in thresholds.items():
        if corner not in EXPECTED_LSB_MV[side]:
            raise MeasureError(f"no expected {side} lsb at corner {corner}")
        expected = EXPECTED_LSB_MV[side][corner]
        nominal = NOMINAL[side]
        lsb = measured[nominal] / nominal
        verdicts.append((side, nominal, measured[nominal], nominal * expected,
                         abs(lsb - expected) <= LSB_TOLERANCE * expected))
        for code in BITS:
            target = code * lsb
            allowed = max(BIT_TOLERANCE * target, BIT_FLOOR_LSB * lsb)
            verdicts.append((side, code, measured[code], target, abs(measured[code] - target) <= allowed))
    return verdicts


def main(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    verdicts = judge(read_thresholds(os.path.join(folder, "run.log")), corner)
    for side, code, measured, target, good in verdicts:
        print(f"threshold {side:4} code {code:2}  {measured:8.2f} mV  expected {target:8.2f} mV  {'ok' if good else 'wrong'}")
    print(f"dac_codes_ok = {sum(good for *_, good in verdicts)}")
    return 0


if __name__ == "__main__":
    run_post(main, "thresholds")
