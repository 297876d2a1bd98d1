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


def verdict_count(tmp_path, monkeypatch, capsys, corner="tt"):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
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


def test_high_dac_lsb_fifteen_percent_high_is_the_edge(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, high_lsb=8.0 * 1.14)
    assert verdict_count(tmp_path, monkeypatch, capsys) == 14
    write_log(tmp_path, high_lsb=8.0 * 1.16)
    assert verdict_count(tmp_path, monkeypatch, capsys) == 13


def test_missing_code_fails(tmp_path, monkeypatch):
    write_log(tmp_path, skip="vth_high_c04_mv")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))


def test_garbled_value_fails(tmp_path, monkeypatch):
    write_log(tmp_path, garble="vth_low_c08_mv")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))


def test_unknown_corner_fails(tmp_path, monkeypatch):
    write_log(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        thresholds.main(str(tmp_path))
