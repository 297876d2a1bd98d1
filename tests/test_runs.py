import os

import numpy as np
import pytest

from measure import runs
from measure.waves import MeasureError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("where, place", [
    ("tt", ("tt", "", None)),
    ("tt, sigma of 30 samples", ("tt", "sigma of 30 samples", None)),
    ("ff_hot sample 7", ("ff_hot", "", 7)),
    ("ff_hot vdd=1.14 sample 10", ("ff_hot", "vdd=1.14", 10)),
    ("slow_hot", None),
])
def test_places_of_values(where, place):
    assert runs.split_where(where, CORNERS) == place


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_least_typical_greatest_over_corners_in_either_order(tmp_path, order):
    figures = {"tt": 60.6, "ss_cold": 64.7, "ss_hot": 64.1, "ff_cold": 56.7, "ff_hot": 52.2}
    path = write_values(tmp_path / "values.csv", [f"transimpedance,{corner},{figures[corner]},kOhm,schematic"
                                                  for corner in order])
    summary = runs.summarise(runs.read_values(path, CORNERS), CORNERS)[("transimpedance", "")]
    assert (summary["least"], summary["typical"], summary["greatest"]) == (52.2, 60.6, 64.7)
    assert summary["corners"] == CORNERS
    assert summary["samples"] == 0


def test_typical_is_left_out_where_tt_was_not_run(tmp_path):
    path = write_values(tmp_path / "values.csv", ["function,ss_cold,7,,schematic", "function,ff_hot,6,,schematic"])
    summary = runs.summarise(runs.read_values(path, CORNERS), CORNERS)[("function", "")]
    assert summary["typical"] is None
    assert (summary["least"], summary["greatest"]) == (6, 7)
    assert summary["corners"] == ["ss_cold", "ff_hot"]


def test_samples_give_the_median_at_tt_and_keep_conditions_apart(tmp_path):
    lines = [f"weak_echo,tt sample {n},{value},,schematic" for n, value in ((1, 3.0), (2, 1.0), (3, 2.0))]
    lines += [f"weak_echo,ff_hot sample {n},{value},,schematic" for n, value in ((1, 5.0), (2, 0.5), (3, 4.0))]
    lines += ["weak_echo_low_supply,ff_hot vdd=1.14 sample 1,9.0,,schematic"]
    summary = runs.summarise(runs.read_values(write_values(tmp_path / "values.csv", lines), CORNERS), CORNERS)
    weak = summary[("weak_echo", "")]
    assert (weak["least"], weak["typical"], weak["greatest"]) == (0.5, 2.0, 5.0)
    assert weak["samples"] == 3
    assert summary[("weak_echo_low_supply", "vdd=1.14")]["greatest"] == 9.0


@pytest.mark.parametrize("case", ["garbled_values.csv", "short_row_values.csv", "unknown_corner_values.csv",
                                  "twice_values.csv", "wrong_header_values.csv", "empty.txt"])
def test_bad_values_fail(case):
    with pytest.raises(MeasureError):
        runs.read_values(f"tests/cases/{case}", CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        runs.read_values(tmp_path / "values.csv", CORNERS)


def test_table_rows_by_column(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| power of the channel | at most 16 | 8.6 | mW | tt | 8.6 | 8.6 | met |\n")
    assert runs.read_table(path) == [{"Row": "power of the channel", "Limit": "at most 16", "Worst": "8.6",
                                      "Unit": "mW", "Where": "tt", "Least": "8.6", "Greatest": "8.6",
                                      "Status": "met"}]


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        runs.read_table("tests/cases/garbled_table.md")


def test_pending_rows_and_a_row_without_reason():
    pending = runs.read_pending("signoff/pending")
    assert pending and all(key and reason for key, reason in pending)
    with pytest.raises(MeasureError):
        runs.read_pending("tests/cases/no_reason_pending")


def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("zt_mid              =  6.062483e+04\ntransimpedance_kohm = 6.062483e+01\n")
    (tmp_path / "post.log").write_text("walk_range_ps = 1944.3\n")
    assert runs.printed_figure(tmp_path, "transimpedance_kohm") == pytest.approx(60.62483)
    assert runs.printed_figure(tmp_path, "walk_range_ps") == pytest.approx(1944.3)
    assert runs.printed_figure(tmp_path, "power_mw") is None


def test_printed_figure_of_a_command_bench(tmp_path):
    (tmp_path / "command.log").write_text("fit: tia_r_f 4949.87\ntransfer_plus9_ps = 170.77\nstop1_error_ps = 14.94\n")
    assert runs.printed_figure(tmp_path, "transfer_plus9_ps") == pytest.approx(170.77)
    assert runs.printed_figure(tmp_path, "tia_r_f") is None


def test_printed_figure_twice_with_two_values_fails(tmp_path):
    (tmp_path / "run.log").write_text("power_mw = 8.6\npower_mw = 8.7\n")
    with pytest.raises(MeasureError):
        runs.printed_figure(tmp_path, "power_mw")


def test_printed_figure_garbled_or_without_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.printed_figure(tmp_path, "power_mw")
    (tmp_path / "run.log").write_text("power_mw = 8.6.1\n")
    with pytest.raises(MeasureError):
        runs.printed_figure(tmp_path, "power_mw")


def write_samples(folder, values, corner="tt"):
    for number, value in enumerate(values, start=1):
        os.makedirs(folder / f"{corner}_sample_{number}")
        (folder / f"{corner}_sample_{number}" / "run.log").write_text(f"offset_low_mv = {value}\n")


def test_sample_figures_in_sample_order(tmp_path):
    values = [1.5, -2.0, 0.25] + [0.0] * 9
    write_samples(tmp_path, values)
    found = runs.sample_figures(tmp_path, "tt", "offset_low_mv", 12)
    assert found == pytest.approx(values)
    assert np.std(found, ddof=1) == pytest.approx(np.std(values, ddof=1))


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        runs.sample_figures(tmp_path, "tt", "offset_low_mv", 4)
    (tmp_path / "tt_sample_2" / "run.log").write_text("trip_low = 1e-3\n")
    with pytest.raises(MeasureError):
        runs.sample_figures(tmp_path, "tt", "offset_low_mv", 3)


def write_residual(path, temperatures=(-40, 27, 85), count=116, garble=False):
    amplitudes = 2 * 5000 ** (np.arange(count) / (count - 1))
    lines = ["temp_c amplitude_ua residual_ps"]
    for temperature in temperatures:
        lines += [f"{temperature} {amplitude:.6g} {temperature / 10 + k:.3f}" for k, amplitude in enumerate(amplitudes)]
    if garble:
        lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    return path


def test_residual_by_temperature(tmp_path):
    curves = runs.read_residual(write_residual(tmp_path / "residual.txt"))
    assert sorted(curves) == [-40.0, 27.0, 85.0]
    amplitudes, residuals = curves[85.0]
    assert amplitudes[0] == pytest.approx(2.0) and amplitudes[-1] == pytest.approx(10000.0)
    assert residuals[0] == pytest.approx(8.5) and residuals[-1] == pytest.approx(123.5)


@pytest.mark.parametrize("fault", [{"temperatures": (-40, 85)}, {"temperatures": (-40, 27, 85, 125)},
                                   {"count": 115}, {"garble": True}])
def test_bad_residual_fails(tmp_path, fault):
    with pytest.raises(MeasureError):
        runs.read_residual(write_residual(tmp_path / "residual.txt", **fault))


def test_residual_with_another_header_or_missing_fails(tmp_path):
    path = write_residual(tmp_path / "residual.txt")
    path.write_text(path.read_text().replace("residual_ps", "walk_ps", 1))
    with pytest.raises(MeasureError):
        runs.read_residual(path)
    with pytest.raises(MeasureError):
        runs.read_residual(tmp_path / "absent.txt")


def test_run_names(tmp_path):
    for name in ("tokstop", "tokstop.sim.ac"):
        os.makedirs(tmp_path / name / "spec" / "ac" / "tt")
        write_values(tmp_path / name / "spec" / "values.csv", [])
    assert runs.run_name(tmp_path / "tokstop" / "spec" / "ac" / "tt")[0] == "signoff run signoff/tokstop.toml"
    assert runs.run_name(tmp_path / "tokstop.sim.ac")[0] == "signoff sim signoff/tokstop.toml ac"
    os.makedirs(tmp_path / "model_walk.sim.model_walk" / "spec")
    write_values(tmp_path / "model_walk.sim.model_walk" / "spec" / "values.csv", [])
    assert runs.run_name(tmp_path / "model_walk.sim.model_walk")[0] == "signoff sim benches/model_walk.toml model_walk"
    os.remove(tmp_path / "tokstop" / "spec" / "values.csv")
    with pytest.raises(MeasureError):
        runs.run_name(tmp_path / "tokstop")


def test_channel_source_follows_the_netlists(tmp_path):
    os.makedirs(tmp_path / "spec")
    with pytest.raises(MeasureError):
        runs.channel_source(tmp_path)
    os.makedirs(tmp_path / "netlists")
    for name in ("comparator.spice", "threshold_dac.spice", "tia.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert runs.channel_source(tmp_path) == "extracted core"
    (tmp_path / "netlists" / "comparator.schematic.spice").write_text("")
    assert runs.channel_source(tmp_path) == "schematic"
