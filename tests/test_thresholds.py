import pytest

from measure import thresholds
from measure.waves import MeasureError


def write_log(path, low_lsb=2.0, high_lsb=8.0, low_weights=None, skip=None, garble=None):
    weights = low_weights or {code: code for code in thresholds.BITS + (28,)}
    lines = ["Circuit: tokstop ac", "vth_low_mv = 56.0"]
    for code in thresholds.BITS + (28,):
        lines.append(f"vth_low_c{code:02d}_mv = {weights[code] * low_lsb:.4f}")
    for code in thresholds.BITS + (50,):
        lines.append(f"vth_high_c{code:02d}_mv = {code * high_lsb:.4f}")
    if skip:
        lines = [line for line in lines if not line.startswith(skip)]
    if garble:
        lines = [line.replace(" = ", " = 1.2.3") if line.startswith(garble) else line for line in lines]
    (path / "run.log").write_text("\n".join(lines) + "\n")


def verdict_count(tmp_path, monkeypatch, capsys):
    assert thresholds.main(str(tmp_path)) == 0
    line = [line for line in capsys.readouterr().out.splitlines() if line.startswith("dac_codes_ok")][0]
    return int(line.split("=")[1])


def test_correct_dacs_pass_every_code(tmp_path, monkeypatch, capsys):
    write_log(tmp_path)
    assert verdict_count(tmp_path, monkeypatch, capsys) == 14


def test_swapped_bits_two_and_three_with_bit_zero_dead(tmp_path, monkeypatch, capsys):
    weights = {1: 0, 2: 2, 4: 8, 8: 4, 16: 16, 32: 32, 28: 28}
    write_log(tmp_path, low_weights=weights)
    assert verdict_count(tmp_path, monkeypatch, capsys) == 11


def test_unit_current_thirty_percent_low(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, low_lsb=1.4)
    assert verdict_count(tmp_path, monkeypatch, capsys) == 13


def test_high_threshold_window_edges(tmp_path, monkeypatch, capsys):
    for lsb, count in ((9.6, 14), (9.62, 13), (6.4, 14), (6.38, 13)):
        write_log(tmp_path, high_lsb=lsb)
        assert verdict_count(tmp_path, monkeypatch, capsys) == count


def test_low_threshold_window_edges(tmp_path, monkeypatch, capsys):
    # 45 and 67 mV at code 28
    for lsb, count in ((45.0 / 28, 14), (44.9 / 28, 13), (67.0 / 28, 14), (67.1 / 28, 13)):
        write_log(tmp_path, low_lsb=lsb)
        assert verdict_count(tmp_path, monkeypatch, capsys) == count


def test_one_bit_code_twelve_percent_off(tmp_path, monkeypatch, capsys):
    for weight in (32 * 1.12, 32 * 0.88):
        weights = {code: code for code in thresholds.BITS + (28,)}
        weights[32] = weight
        write_log(tmp_path, low_weights=weights)
        assert verdict_count(tmp_path, monkeypatch, capsys) == 13


def test_missing_code_fails(tmp_path, monkeypatch):
    write_log(tmp_path, skip="vth_high_c04_mv")
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))


def test_garbled_value_fails(tmp_path, monkeypatch):
    write_log(tmp_path, garble="vth_low_c08_mv")
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))


def test_missing_log_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))
