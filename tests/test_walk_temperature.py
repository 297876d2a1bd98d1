import pytest

from measure import walk, walk_temperature
from tests.test_walk import line_delay, make_rise_run, table_width

MODEL_HEADER = walk_temperature.MODEL_HEADER


def runs(tmp_path, **hot):
    folders = []
    for temperature in (27, -40, 85):
        folder = tmp_path / str(temperature)
        folder.mkdir()
        (folder / "run.sp").write_text(f"tokstop walk\n.temp {temperature}.0\n.end\n")
        make_rise_run(folder, **(hot if temperature == 85 else {}))
        folders.append(str(folder))
    return folders


def largest(text, temperature, mode):
    for line in text.splitlines():
        if line.startswith(f"walk_temperature: {temperature} C {mode} mode"):
            return float(line.split("residual")[1].split("ps")[0])
    raise AssertionError(f"no {mode} line at {temperature} C")


def write_model(path, shifts):
    lines = [MODEL_HEADER]
    for temperature, shift in shifts.items():
        for k, amplitude in enumerate(walk.table_amplitudes()):
            width = table_width(k)
            delay = line_delay(width) + shift.get(k, 0.0)
            lines.append(f"{temperature} {amplitude * 1e6:.6f} {delay * 1e12:.3f} {width * 1e12:.1f} 300.0")
    path.write_text("\n".join(lines) + "\n")


def test_same_echoes_leave_nothing(tmp_path, capsys):
    assert walk_temperature.main(runs(tmp_path)) == 0
    text = capsys.readouterr().out
    for mode in walk_temperature.MODES:
        assert largest(text, 85, mode) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("offsets", [{3: 40e-12, 9: -65e-12}, {3: -65e-12, 9: 40e-12}])
def test_delay_shift_at_85_is_read_in_every_mode_in_either_order(tmp_path, capsys, offsets):
    assert walk_temperature.main(runs(tmp_path, delay_offsets=offsets)) == 0
    text = capsys.readouterr().out
    assert largest(text, 85, "width") == pytest.approx(-65.0, abs=0.05)
    assert largest(text, 85, "combined") == pytest.approx(-65.0, abs=0.05)
    assert largest(text, -40, "width") == pytest.approx(0.0, abs=0.05)


def test_rise_drift_moves_the_rise_mode_and_not_the_width_mode(tmp_path, capsys):
    # 0.2 ps of delay a ps of rise: 100 ps longer reads 20 ps early
    assert walk_temperature.main(runs(tmp_path, rise_offsets={8: 100e-12})) == 0
    text = capsys.readouterr().out
    assert largest(text, 85, "width") == pytest.approx(0.0, abs=0.05)
    assert largest(text, 85, "rise") == pytest.approx(-20.0, abs=0.1)


def test_model_agreement_is_the_largest_difference(tmp_path, capsys):
    model = tmp_path / "model.txt"
    write_model(model, {27: {}, -40: {12: 30e-12, 2: -12e-12}, 85: {0: -44e-12, 5: 20e-12}})
    assert walk_temperature.main(["--model", str(model)] + runs(tmp_path)) == 0
    text = capsys.readouterr().out
    assert "-40 C model stop1 minus transistor, largest 30.0 ps at 10000.0 uA" in text
    assert "85 C model stop1 minus transistor, largest -44.0 ps at 2.0 uA" in text


def test_model_file_without_a_temperature_fails(tmp_path, capsys):
    model = tmp_path / "model.txt"
    write_model(model, {27: {}, 85: {}})
    assert walk_temperature.main(["--model", str(model)] + runs(tmp_path)) == 1
    assert "no 13 table echoes at -40 C" in capsys.readouterr().err


def test_garbled_model_file_fails(tmp_path, capsys):
    model = tmp_path / "model.txt"
    model.write_text(MODEL_HEADER + "\n85 2.0 nan-ish\n")
    assert walk_temperature.main(["--model", str(model)] + runs(tmp_path)) == 1


def test_missing_check_echo_fails(tmp_path, capsys):
    arguments = runs(tmp_path)
    (tmp_path / "85" / "walk_check_03.txt").unlink()
    assert walk_temperature.main(arguments) == 1
    assert "walk_check_03.txt" in capsys.readouterr().err


def test_run_without_its_temperature_fails(tmp_path, capsys):
    arguments = runs(tmp_path)
    (tmp_path / "85" / "run.sp").write_text("tokstop walk\n.end\n")
    assert walk_temperature.main(arguments) == 1
    assert "0 .temp lines" in capsys.readouterr().err
