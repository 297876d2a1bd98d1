import numpy as np
import pytest

from measure.waves import MeasureError, read_waves, rising_edges, run_post
from tests.synthetic import logic_wave, write_stops


def test_rising_edge_at_half_supply():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    volts = np.array([0.0, 0.0, 1.2, 1.2])
    assert rising_edges(time, volts, 1.2) == pytest.approx([1.5e-9], abs=1e-15)


def test_edge_times_scale_with_supply_midpoint():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 0.0, 1.2])
    # at 0.6 V supply the midpoint is 0.3 V, a quarter of the way up this ramp
    assert rising_edges(time, volts, 0.6) == pytest.approx([1.25e-9], abs=1e-15)


def test_only_rising_edges_of_a_signal_that_starts_high():
    time, volts = logic_wave([10e-9, 25e-9], True, 60e-9)
    assert rising_edges(time, volts, 1.2) == pytest.approx([25e-9], abs=1e-15)


def test_glitch_below_seventy_percent_is_no_edge():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    volts = np.array([0.0, 0.0, 0.8, 0.0, 0.0])
    assert len(rising_edges(time, volts, 1.2)) == 0


def test_reads_columns(tmp_path):
    path = tmp_path / "stops.txt"
    write_stops(path, [10e-9, 14e-9], [], [10e-9, 14e-9], 60e-9)
    waves = read_waves(path, ("time", "v(stop1)", "v(stop2)", "v(stop3)"))
    assert waves["time"][-1] == pytest.approx(60e-9)
    assert rising_edges(waves["time"], waves["v(stop1)"], 1.2) == pytest.approx([10e-9], abs=1e-15)


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_row_wrdata.txt", "wrong_header_wrdata.txt",
                                  "backwards_wrdata.txt", "empty.txt"])
def test_bad_files_fail(case):
    with pytest.raises(MeasureError):
        read_waves(f"tests/cases/{case}", ("time", "v(stop1)", "v(stop2)", "v(stop3)"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_waves(tmp_path / "absent.txt", ("time", "v(stop1)"))


def test_post_exits_one_on_a_measure_error(tmp_path, monkeypatch, capsys):
    def main(folder):
        raise MeasureError(f"{folder}: nothing there")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as leaving:
        run_post(main, "probe")
    assert leaving.value.code == 1
    assert "probe:" in capsys.readouterr().err
