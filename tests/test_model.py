import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import walk
from model import bench, fit

CASES = os.path.join(os.path.dirname(__file__), "cases")
MODEL = os.path.join(os.path.dirname(__file__), "..", "model")


# the model against its own equations: an ideal 5 kohm tia into one 1 ns pole, threshold 28 mv

@pytest.fixture(scope="module")
def step_edges(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("icarus verilog is not installed")
    folder = tmp_path_factory.mktemp("model_step")
    binary = folder / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(CASES, "model_step"), "-o", str(binary),
                    os.path.join(MODEL, "tokstop.sv"), os.path.join(MODEL, "tokstop_tb.sv")], check=True)
    edges = folder / "edges.txt"
    subprocess.run(["vvp", "-n", str(binary), "+amplitude=9e-6", "+rise_ps=1", "+top_ps=6000", "+fall_ps=1",
                    f"+out={edges}"], check=True, capture_output=True)
    found = {}
    for line in edges.read_text().splitlines()[1:]:
        stop, sense, time = line.split()
        if float(time) > 0:
            found[(stop, sense)] = float(time)
    return found


def expected_rise_ps():
    drop = 5000 * 1e4 / (1 + 1e4) * 9e-6
    # detector (41 ps) and tia input (5 ps) lags add their sum ahead of the 1 ns pole; 100 ps output delay
    return 5001 + 46 - 1000 * math.log(1 - 0.028 / drop) + 100


def expected_fall_ps():
    drop = 5000 * 1e4 / (1 + 1e4) * 9e-6
    peak = drop * (1 - math.exp(-(6000 - 46) / 1000))
    return 11001 + 46 + 1000 * math.log(peak / 0.028) + 100


def test_step_stop1_rises_at_the_threshold_crossing(step_edges):
    assert step_edges[("stop1", "rise")] == pytest.approx(expected_rise_ps(), abs=5)


def test_step_stop3_falls_with_its_own_delay(step_edges):
    assert step_edges[("stop3", "fall")] - step_edges[("stop1", "rise")] == pytest.approx(50, abs=1)


def test_step_end_brings_stop1_down_and_stop3_up(step_edges):
    assert step_edges[("stop1", "fall")] == pytest.approx(expected_fall_ps(), abs=5)
    assert step_edges[("stop3", "rise")] - step_edges[("stop1", "fall")] == pytest.approx(50, abs=1)


def test_step_stays_under_the_high_threshold(step_edges):
    assert ("stop2", "rise") not in step_edges


# fits

def test_highpass_recovers_gain_and_corner():
    frequency = np.logspace(4, 9, 200)
    s = 2j * np.pi * frequency
    gain, tau, _ = fit.highpass(frequency, 0.9 * s * 200e-9 / (1 + s * 200e-9), 1e8)
    assert gain == pytest.approx(0.9, rel=0.01)
    assert tau == pytest.approx(200e-9, rel=0.01)


def test_lowpass_recovers_poles_in_order_and_zero():
    frequency = np.logspace(7, 9.5, 200)
    s = 2j * np.pi * frequency
    response = 4 * (1 + s * 100e-12) / ((1 + s * 80e-12) * (1 + s * 300e-12))
    tau1, tau2, tau_z, _ = fit.lowpass(frequency, response, 1e7, 3e9)
    assert (tau1, tau2, tau_z) == pytest.approx((300e-12, 80e-12, 100e-12), rel=0.05)


def test_crossing_tells_rising_from_falling():
    t = np.linspace(0, 4e-9, 401)
    y = np.interp(t, [0, 1e-9, 2e-9, 3e-9], [0, 1, 1, 0])
    assert fit.crossing(t, y, 0.25, 0) == pytest.approx(0.25e-9)
    assert fit.crossing(t, y, 0.25, 0, rising=False) == pytest.approx(2.75e-9)
    with pytest.raises(fit.FitError):
        fit.crossing(t, y, 2.0, 0)


def test_stage_settles_to_its_law_with_the_slow_pole():
    law = (np.array([-1.0, 1.0]), np.array([-4.0, 4.0]))
    x = np.concatenate([[0.0], np.full(4000, 0.01)])
    y = fit.stage(law, (300e-12, 1e-15, 0.0), x, 1e-12)
    assert y[300] == pytest.approx(0.04 * (1 - math.exp(-300 / 300)), rel=0.01)
    assert y[-1] == pytest.approx(0.04, rel=1e-3)


def ideal_tia_sweep(r_f, gain, currents):
    # an ideal shunt-feedback tia: v_out = v_out0 - gain (v_in - v_in0) and v_in - v_out = i r_f
    v_in0, v_out0 = 0.47, 0.47
    v_in = v_in0 + currents * r_f / (1 + gain)
    return currents, v_in, v_out0 - gain * (v_in - v_in0)


def test_tia_statics_recover_r_f_and_gain():
    r_f, gain = fit.tia_statics(*ideal_tia_sweep(5e3, 20.0, np.linspace(-10e-6, 10e-6, 41)))
    assert r_f == pytest.approx(5e3, rel=1e-6)
    assert gain == pytest.approx(20.0, rel=1e-6)
    halved, _ = fit.tia_statics(*ideal_tia_sweep(2.5e3, 20.0, np.linspace(-10e-6, 10e-6, 41)))
    assert halved == pytest.approx(2.5e3, rel=1e-6)


def test_tia_statics_refuse_a_reversed_or_short_sweep():
    currents, v_in, v_out = ideal_tia_sweep(5e3, 20.0, np.linspace(-10e-6, 10e-6, 41))
    with pytest.raises(fit.FitError):
        fit.tia_statics(currents, v_out, v_in)
    with pytest.raises(fit.FitError):
        fit.tia_statics(*ideal_tia_sweep(5e3, 20.0, np.array([-20e-6, 1e-6, 20e-6])))


def test_tia_sweeps_must_join_in_rising_current(tmp_path):
    currents, v_in, v_out = ideal_tia_sweep(5e3, 20.0, np.linspace(-30e-6, 30e-6, 31))
    for name, part in (("low", slice(0, 11)), ("mid", slice(10, 21)), ("high", slice(20, 31))):
        rows = np.column_stack([currents[part], v_in[part], v_out[part]])
        np.savetxt(tmp_path / f"tia_dc_{name}.txt", rows, header="i(vsweep) v(in) v(out)", comments="")
    joined, _, _ = fit.tia_sweep(str(tmp_path))
    assert np.all(np.diff(joined) > 0) and len(joined) == 31
    (tmp_path / "tia_dc_mid.txt").write_text((tmp_path / "tia_dc_low.txt").read_text())
    with pytest.raises(fit.FitError, match="rising"):
        fit.tia_sweep(str(tmp_path))


def test_missing_result_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_columns(str(tmp_path / "tia_ac.txt"), 5)
    with pytest.raises(fit.FitError):
        fit.tia(str(tmp_path))


def test_garbled_result_fails():
    with pytest.raises(fit.FitError):
        fit.read_columns(os.path.join(CASES, "garbled_ac_wrdata.txt"), 3)
    with pytest.raises(fit.FitError, match="fields"):
        fit.read_columns(os.path.join(CASES, "garbled_ac_wrdata.txt"), 5)


def test_garbled_model_edges_fail():
    with pytest.raises(bench.BenchError):
        bench.model_edges(os.path.join(CASES, "garbled_model_edges.txt"))


# walk over temperature

def test_residuals_against_the_table_keep_their_sign_and_clamp_at_the_ends():
    table = [(1.0e-9, 3e-9, 0), (0.5e-9, 5e-9, 0), (0.0, 9e-9, 0)]
    found = bench.table_residuals(table, [(0.6e-9, 5e-9, 0), (0.4e-9, 5e-9, 0), (-0.1e-9, 12e-9, 0), (1.2e-9, 2e-9, 0)])
    assert found == pytest.approx([0.1e-9, -0.1e-9, -0.1e-9, 0.2e-9], abs=1e-13)


def test_combined_mode_takes_the_rise_where_there_is_a_stop2():
    nan = float("nan")
    table = [(1.0e-9, 3e-9, nan), (0.5e-9, 5e-9, 0.8e-9), (0.0, 9e-9, 0.4e-9)]
    # 1.25 ps of delay a ps of rise: 0.6 ns reads 0.25 ns; the width alone would read 0.5 ns
    echoes = [(0.3e-9, 5e-9, 0.6e-9), (0.9e-9, 3.4e-9, nan), (0.1e-9, 9e-9, 0.2e-9)]
    found = bench.table_residuals(table, echoes, "combined")
    assert found[0] == pytest.approx(0.05e-9, abs=2e-12)
    by_width = 0.9e-9 - walk.pchip([3e-9, 5e-9, 9e-9], [1.0e-9, 0.5e-9, 0.0], 3.4e-9)
    assert found[1] == pytest.approx(by_width, abs=1e-13)
    assert found[2] == pytest.approx(0.1e-9, abs=1e-13)
    rise = bench.table_residuals(table, echoes, "rise")
    assert rise[1] is None and rise[0] == pytest.approx(found[0])


def test_residuals_need_a_rising_table_and_every_stop():
    with pytest.raises(bench.BenchError):
        bench.table_residuals([(1e-9, 5e-9, 0), (0.5e-9, 3e-9, 0)], [(1e-9, 4e-9, 0)])
    with pytest.raises(bench.BenchError):
        bench.table_residuals([(1e-9, 3e-9, 0), (0.5e-9, 5e-9, 0)], [None])


def test_largest_takes_the_magnitude_in_either_order():
    assert bench.largest([3e-12, -5e-12]) == pytest.approx(5e-12)
    assert bench.largest([-5e-12, 3e-12]) == pytest.approx(5e-12)
    assert bench.largest([1e-12, 2e-12], [-7e-12]) == pytest.approx(7e-12)
    assert bench.largest([-7e-12], [1e-12, 2e-12]) == pytest.approx(7e-12)


def test_largest_of_nothing_or_nan_fails():
    with pytest.raises(bench.BenchError):
        bench.largest([])
    with pytest.raises(bench.BenchError):
        bench.largest([1e-12, np.nan])
