"""Model parameters of one corner from the block simulations: python3 -m model.fit FOLDER writes FOLDER/tokstop_params.svh."""
import concurrent.futures
import os
import sys

import numpy as np


class FitError(Exception):
    pass


def read_columns(path, columns, least=2):
    """Rows of an ngspice wrdata file (header line, single scale) with exactly `columns` numbers each."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 1 + least:
        raise FitError(f"{path}: fewer than {least} rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: non-finite value")
    return data


def complex_columns(data, count):
    """Frequency and `count` complex traces of an ac wrdata file (real and imaginary columns)."""
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def monotone(x, y, spacing=1e-6):
    """Table points sorted by x, dropping points closer than `spacing` to the last one kept."""
    order = np.argsort(x, kind="stable")
    kept_x, kept_y = [x[order[0]]], [y[order[0]]]
    for index in order[1:]:
        if x[index] - kept_x[-1] >= spacing:
            kept_x.append(x[index])
            kept_y.append(y[index])
    if len(kept_x) < 3:
        raise FitError("table spans fewer than three points")
    return thin(np.array(kept_x), np.array(kept_y))


def thin(x, y, points=240):
    """At most `points` of the table, spread evenly along its length on normalised axes."""
    if len(x) <= points:
        return x, y
    length = np.concatenate([[0], np.cumsum(np.hypot(np.diff(x) / np.ptp(x), np.diff(y) / max(np.ptp(y), 1e-12)))])
    keep = np.unique(np.searchsorted(length, np.linspace(0, length[-1], points)).clip(0, len(x) - 1))
    return x[keep], y[keep]


def crossing(t, y, level, start, rising=True):
    """First time after `start` that y crosses `level` in the given sense, linearly interpolated."""
    first = np.searchsorted(t, start)
    before, after = y[first:-1], y[first + 1:]
    hits = np.where((before < level) & (after >= level))[0] if rising else np.where((before > level) & (after <= level))[0]
    if len(hits) == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.3g} s")
    index = first + hits[0]
    return t[index] + (level - y[index]) / (y[index + 1] - y[index]) * (t[index + 1] - t[index])


def simplex(cost, start, steps, iterations=400):
    """Nelder and Mead minimum of cost from start."""
    points = [np.array(start, float)]
    for index in range(len(start)):
        point = np.array(start, float)
        point[index] += steps[index]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for k in range(1, len(points)):
                    points[k] = points[0] + 0.5 * (points[k] - points[0])
                    values[k] = cost(points[k])
    best = int(np.argmin(values))
    return points[best], values[best]


def lowpass(frequency, response, midband, highest):
    """Poles tau1, tau2 and zero tau_z of k (1 + s tau_z) / ((1 + s tau1)(1 + s tau2)) fitted from `midband` up,
    the gain k free."""
    band = (frequency >= midband) & (frequency <= highest)
    s = 2j * np.pi * frequency[band]
    target = response[band] / abs(response[band][0])

    def cost(logs):
        tau1, tau2, tau_z, gain = np.exp(logs)
        model = gain * (1 + s * tau_z) / ((1 + s * tau1) * (1 + s * tau2))
        return float(np.sum(np.abs(np.log(model / target)) ** 2))

    best = None
    for start in ([100e-12, 20e-12, 10e-12, 1.0], [200e-12, 100e-12, 50e-12, 1.0], [50e-12, 5e-12, 1e-12, 1.0]):
        logs, value = simplex(cost, np.log(start), [0.7, 0.7, 0.7, 0.05], iterations=600)
        if best is None or value < best[1]:
            best = (logs, value)
    tau1, tau2, tau_z, _ = np.exp(best[0])
    return max(tau1, tau2), min(tau1, tau2), tau_z, np.sqrt(best[1] / np.count_nonzero(band))


def highpass(frequency, response, highest):
    """Gain g and time constant tau of g s tau / (1 + s tau) fitted up to `highest`."""
    band = frequency <= highest
    s = 2j * np.pi * frequency[band]
    target = response[band]

    def cost(logs):
        gain, tau = np.exp(logs)
        return float(np.sum(np.abs(np.log(gain * s * tau / (1 + s * tau) / target)) ** 2))

    logs, value = simplex(cost, np.log([abs(target[-1]), 1 / (2 * np.pi * 1e6)]), [0.2, 0.7])
    gain, tau = np.exp(logs)
    return gain, tau, np.sqrt(value / np.count_nonzero(band))


def biquad(frequency, response, lowest, highest, iterations=8):
    """Coefficients b1, b2, a1, a2 (s in 1/ps) of (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) fitted to the
    response, normalised to 1 at `lowest`, by weighted linear least squares (Sanathanan and Koerner)."""
    band = (frequency >= lowest) & (frequency <= highest)
    s = 2j * np.pi * frequency[band] * 1e-12
    target = response[band] / response[band][0]
    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = np.stack([-s, -s ** 2, target * s, target * s ** 2], axis=1) * weight[:, None]
        rhs = (1 - target) * weight
        matrix = np.vstack([columns.real, columns.imag])
        vector = np.concatenate([rhs.real, rhs.imag])
        b1, b2, a1, a2 = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = 1 / np.abs(1 + a1 * s + a2 * s ** 2)
    model = (1 + b1 * s + b2 * s ** 2) / (1 + a1 * s + a2 * s ** 2)
    if a1 <= 0 or a2 <= 0:
        raise FitError("fitted poles are not stable")
    return (b1, b2, a1, a2), float(np.sqrt(np.mean(np.abs(np.log(model / target)) ** 2)))


def tia_echo(scalars, amp, clamp, miller, current, dt=1e-12):
    """Input node and output of the model's tia for a photocurrent waveform on a dt grid, as in model/tokstop.sv."""
    c_detector, r_detector = 2e-12, 20.0
    decay = np.exp(-dt / scalars["tia_tau"])
    v_detector = v_in = scalars["tia_v_in0"]
    v_out = scalars["tia_v_out0"]
    c_in, c_fixed = scalars["tia_c_in"], scalars["tia_c_fixed"]
    inputs, outputs = np.empty_like(current), np.empty_like(current)
    for n, i_photo in enumerate(current):
        i_detector = (v_detector - v_in) / r_detector
        i_feedback = (v_in - v_out) / scalars["tia_r_f"]
        capacitance = c_fixed + (c_in - c_fixed) * np.interp(v_in, *miller)
        v_detector += dt * (i_photo - i_detector) / c_detector
        v_in += dt * (i_detector - i_feedback - np.interp(v_in, *clamp)) / capacitance
        target = np.interp(v_in, *amp)
        v_out = target + (v_out - target) * decay
        inputs[n], outputs[n] = v_in, v_out
    return inputs, outputs


# blocks

def tia_sweep(folder):
    """Photocurrent, input node and output of the tia's three dc sweeps, joined in rising current."""
    low = read_columns(os.path.join(folder, "tia_dc_low.txt"), 3)
    middle = read_columns(os.path.join(folder, "tia_dc_mid.txt"), 3)
    high = read_columns(os.path.join(folder, "tia_dc_high.txt"), 3)
    current, v_in, v_out = np.vstack([low, middle[1:], high[1:]]).T
    if np.any(np.diff(current) <= 0):
        raise FitError("tia sweeps do not join in rising current")
    return current, v_in, v_out


def tia_statics(current, v_in, v_out):
    """The model tia's R_F and amplifier gain at rest, from the sweep within 5 uA of zero."""
    small = np.abs(current) <= 5e-6
    if np.count_nonzero(small) < 3:
        raise FitError("fewer than three sweep points within 5 uA of zero")
    r_f = np.polyfit(current[small], v_in[small] - v_out[small], 1)[0]
    gain = -np.polyfit(v_in[small], v_out[small], 1)[0]
    if not r_f > 0 or not gain > 0:
        raise FitError(f"tia sweep gives R_F {r_f:.4g} Ohm and gain {gain:.4g}")
    return r_f, gain


def tia(folder):
    current, v_in, v_out = tia_sweep(folder)
    rest = np.argmin(np.abs(current))
    r_f, gain = tia_statics(current, v_in, v_out)
    clamp = current - (v_in - v_out) / r_f

    frequency, (response, _, _, gate) = complex_columns(read_columns(os.path.join(folder, "tia_ac.txt"), 9), 4)
    band = frequency <= 3e9
    s = 2j * np.pi * frequency[band]
    c_detector, r_detector = 2e-12, 20.0

    def closed_loop(c_in, tau):
        amplifier = -gain / (1 + s * tau)
        a11 = c_detector * s + 1 / r_detector
        a22 = 1 / r_detector + c_in * s + (1 - amplifier) / r_f
        return amplifier * (1 / r_detector) / (a11 * a22 - 1 / r_detector ** 2)

    def cost(logs):
        return float(np.sum(np.abs(np.log(closed_loop(*np.exp(logs)) / response[band])) ** 2))

    logs, value = simplex(cost, np.log([2e-12, 100e-12]), [0.5, 0.7])
    c_in, tau = np.exp(logs)
    # the post-amp gates against the signal tia's output, dummy tia moving, over the coupling's own high-pass
    coupling = gate / -response
    gain, tau_hp, _ = highpass(frequency, coupling, 30e6)
    (b1, b2, a1, a2), shaping_error = biquad(frequency, coupling / (gain * (2j * np.pi * frequency * tau_hp) / (1 + 2j * np.pi * frequency * tau_hp)), 30e6, 1e9)
    amp_x, amp_y = monotone(v_in, v_out)
    clamp_x, clamp_y = monotone(v_in, clamp)

    # the amplifier's own gain against its rest gain, on a 1 mV grid: the miller share of the input capacitance
    volts = np.arange(amp_x[0], amp_x[-1], 1e-3)
    slope = -np.gradient(np.interp(volts, amp_x, amp_y), volts)
    miller = thin(volts, np.clip(slope / np.interp(v_in[rest], volts, slope), 0.0, 1.0))

    # the fixed part of the input capacitance, from the overload recovery of the echo transients
    scalars = {"tia_c_in": c_in, "tia_tau": tau, "tia_r_f": r_f, "tia_v_in0": v_in[rest], "tia_v_out0": v_out[rest]}
    echoes = []
    for name, amplitude in (("0.3m", 0.3e-3), ("1m", 1e-3), ("10m", 10e-3)):
        echo = read_columns(os.path.join(folder, f"tia_echo_{name}.txt"), 3)
        grid = np.arange(0, echo[-1, 0], 1e-12)
        current = np.interp(grid, [0, 5e-9, 6.5e-9, 8e-9, 9.5e-9], [0, 0, amplitude, amplitude, 0])
        echoes.append((grid, current, crossing(echo[:, 0], echo[:, 2], v_out[rest] - 0.1, 9.5e-9)))

    def recovery_error(c_fixed):
        scalars["tia_c_fixed"] = c_fixed
        error = 0.0
        for grid, current, measured in echoes:
            _, output = tia_echo(scalars, (amp_x, amp_y), (clamp_x, clamp_y), miller, current)
            try:
                error += (crossing(grid, output, v_out[rest] - 0.1, 9.5e-9) - measured) ** 2
            except FitError:
                error += 1e-16
        return error

    low, high = 0.05 * c_in, c_in
    for _ in range(18):
        third = (high - low) / 3
        if recovery_error(low + third) < recovery_error(high - third):
            high = high - third
        else:
            low = low + third
    scalars["tia_c_fixed"] = (low + high) / 2
    recovery = np.sqrt(recovery_error(scalars["tia_c_fixed"]) / len(echoes))
    return {
        "scalars": {**scalars, "pa_coupling": gain, "pa_tau_hp": tau_hp, "pa_b1": b1, "pa_b2": b2, "pa_a1": a1, "pa_a2": a2},
        "tables": {"TIA_AMP": (amp_x, amp_y), "TIA_CLAMP": (clamp_x, clamp_y), "TIA_MILLER": miller},
        "summary": {"tia_zt_kohm": abs(response[0]) / 1e3, "tia_r_f_kohm": r_f / 1e3, "tia_gain": gain,
                    "tia_c_in_pf": c_in * 1e12, "tia_tau_ps": tau * 1e12,
                    "tia_fit_error": np.sqrt(value / np.count_nonzero(band)), "pa_shaping_error": shaping_error,
                    "tia_recovery_error_ps": recovery * 1e12},
    }


def stage(law, taus, x, dt):
    """A post-amp stage as in model/tokstop.sv: its static law into the poles tau1, tau2 and the zero tau_z."""
    tau1, tau2, tau_z = taus
    decay1, decay2 = np.exp(-dt / tau1), np.exp(-dt / tau2)
    drive = np.interp(x, *law)
    w = y = drive[0]
    out = np.empty_like(x)
    for n, u in enumerate(drive):
        target = w + tau_z / tau1 * (u - w)
        y = target + (y - target) * decay2
        w = u + (w - u) * decay1
        out[n] = y
    return out


def refine(law, taus, t, x, y):
    """Poles and zero of a stage fitted in time to its small step responses, starting from the ac fit."""
    dt = 5e-12
    grid = np.arange(t[0], t[-1], dt)
    x, y = np.interp(grid, t, x), np.interp(grid, t, y)
    # the steps before the first one over 12 mv at the input
    linear = grid < grid[np.argmax(np.abs(x) > 0.012)]
    moving = linear & (np.abs(np.gradient(y)) > 1e-3 * np.max(np.abs(np.gradient(y[linear]))))

    def cost(logs):
        return float(np.sum((stage(law, np.exp(logs), x, dt) - y)[moving] ** 2))

    logs, _ = simplex(cost, np.log(taus), [0.3, 0.3, 0.3], iterations=80)
    return tuple(np.exp(logs))


def postamp(folder):
    frequency, (source, gate, stage1, stage2, low, high) = complex_columns(
        read_columns(os.path.join(folder, "postamp_ac.txt"), 13), 6)
    tau11, tau12, tau1z, error1 = lowpass(frequency, stage1 / gate, 30e6, 3e9)
    tau21, tau22, tau2z, error2 = lowpass(frequency, stage2 / stage1, 30e6, 3e9)
    low_gain, low_tau, low_error = highpass(frequency, low / stage2, 300e6)
    high_gain, high_tau, high_error = highpass(frequency, high / stage2, 300e6)

    steps = read_columns(os.path.join(folder, "postamp_steps.txt"), 4)
    t = steps[:, 0]
    settled = []
    for k in range(24):
        index = np.searchsorted(t, (4 + 6 * k) * 1e-9 - 0.05e-9)
        if index >= len(t):
            raise FitError("post-amp steps end early")
        settled.append(steps[index, 1:])
    settled = np.array(settled)
    # the rest point joins both tables at the origin
    settled = np.vstack([settled, np.zeros(3)])
    law1, law2 = monotone(settled[:, 0], settled[:, 1]), monotone(settled[:, 1], settled[:, 2])
    tau11, tau12, tau1z = refine(law1, (tau11, tau12, tau1z), t, steps[:, 1], steps[:, 2])
    tau21, tau22, tau2z = refine(law2, (tau21, tau22, tau2z), t, steps[:, 2], steps[:, 3])
    return {
        "scalars": {"pa1_tau1": tau11, "pa1_tau2": tau12, "pa1_tau_z": tau1z,
                    "pa2_tau1": tau21, "pa2_tau2": tau22, "pa2_tau_z": tau2z,
                    "dac_gain[0]": low_gain, "dac_tau_hp[0]": low_tau, "dac_gain[1]": high_gain, "dac_tau_hp[1]": high_tau},
        "tables": {"PA_STAGE1": law1, "PA_STAGE2": law2},
        "summary": {"pa_stage1_gain": abs(stage1[np.argmin(abs(frequency - 30e6))] / gate[np.argmin(abs(frequency - 30e6))]),
                    "pa_fit_error": max(error1, error2, low_error, high_error)},
    }


def chain(laws, taus, vc, dt=1e-12):
    """Output of one path of the model's comparator for input waveforms vc (rows), as in model/tokstop.sv.

    laws and taus: the static law (x, y) and time constant of each stage in order, input stage first.
    """
    decay = [np.exp(-dt / tau) for tau in taus]
    states = []
    x = vc[:, 0]
    for law in laws:
        x = np.interp(x, *law)
        states.append(x)
    output = np.empty_like(vc)
    for n in range(vc.shape[1]):
        x = vc[:, n]
        for stage, law in enumerate(laws):
            target = np.interp(x, *law)
            states[stage] = target + (states[stage] - target) * decay[stage]
            x = states[stage]
        output[:, n] = x
    return output


def comparator(folder, side, code):
    """Static laws of each comparator stage from the dc sweeps; for each output, the stage time constants and
    the output delay that best give the switching times of the ramp runs."""
    name = ("low", "high")[side]
    rest = read_columns(os.path.join(folder, "comparator_rest.txt"), 3, least=1)[0, 1 + side]
    coarse = read_columns(os.path.join(folder, f"comparator_dc_{name}.txt"), 10)
    fine = read_columns(os.path.join(folder, f"comparator_fine_{name}.txt"), 10)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2
    if not (coarse[0, 8] < half < coarse[-1, 8] and coarse[0, 9] > half > coarse[-1, 9]):
        raise FitError(f"{name} comparator does not switch over its sweep")
    _, vc, a1, a2, o3p, o3n, _, _, out, outb = np.vstack([coarse, fine]).T
    order = np.argsort(fine[:, 0])
    switch_p = np.interp(half, fine[order, 8], fine[order, 4])
    switch_n = np.interp(half, fine[order, 9][::-1], fine[order, 5][::-1])
    laws = {
        "CMP_STAGE1": monotone(vc, a1),
        "CMP_STAGE2": monotone(a1, a2),
        "CMP_STAGE3P": monotone(a2, o3p),
        "CMP_STAGE3N": monotone(a2, o3n),
    }

    # ramp runs on a 1 ps grid: out rises on the way up, outb on the way down
    dt = 1e-12
    up, down = (1e-9, 4e-9) if side == 0 else (13e-9, 16e-9)
    grid = np.arange(up - 0.2e-9, down + 7e-9, dt)
    inputs, measured = {"p": [], "n": []}, {"p": [], "n": []}
    runs = sorted(entry for entry in os.listdir(folder) if entry.startswith(f"comparator_ramp_{name}_"))
    for entry in runs:
        ramp = read_columns(os.path.join(folder, entry), 4)
        t = ramp[:, 0]
        for path, column, start in (("p", 2, up), ("n", 3, down)):
            try:
                measured[path].append(crossing(t, ramp[:, column], half, start))
                inputs[path].append(np.interp(grid, t, ramp[:, 1]))
            except FitError:
                # a peak too small to switch this output
                pass

    scalars = {f"dac_lsb[{side}]": -rest / code,
               f"cmp_switch_p[{side}]": switch_p, f"cmp_switch_n[{side}]": switch_n}
    summary = {}
    for path, start, stage3, level in (("p", up, "CMP_STAGE3P", switch_p), ("n", down, "CMP_STAGE3N", switch_n)):
        if len(measured[path]) < 5:
            raise FitError(f"{name} comparator: {len(measured[path])} ramp runs switch output {path}, at least 5 needed")
        waves, times = np.array(inputs[path]), np.array(measured[path])
        stages = [laws["CMP_STAGE1"], laws["CMP_STAGE2"], laws[stage3]]

        def residual(taus):
            output = chain(stages, taus, waves, dt)
            found = []
            for wave in output:
                try:
                    found.append(crossing(grid, wave, level, start))
                except FitError:
                    found.append(np.nan)
            lag = np.array(found) - times
            if np.all(np.isnan(lag)):
                return None
            offset = np.nanmean(lag)
            # a run that does not switch counts as 5 ns late
            return np.where(np.isnan(lag), 5e-9, lag - offset), -offset

        best = None
        for scale in (1.0, 0.25):
            centre = (np.log(150e-12), np.log(300e-12)) if best is None else np.log(best[1][1:])
            span = np.linspace(-2.0, 2.0, 9) * scale
            for first in centre[0] + span:
                for third in centre[1] + span:
                    taus = (np.exp(first), np.exp(first), np.exp(third))
                    found = residual(taus)
                    # the output inverters can only follow stage 3, a model step or more later
                    if found is not None and found[1] >= dt and (best is None or np.sum(found[0] ** 2) < best[0]):
                        best = (np.sum(found[0] ** 2), taus, found[1])
        if best is None:
            raise FitError(f"{name} comparator: no time constants switch every ramp run on output {path}")

        # then the three time constants apart
        def cost(logs):
            found = residual(np.exp(logs))
            if found is None or found[1] < dt:
                return 1.0
            return float(np.sum(found[0] ** 2))

        logs, value = simplex(cost, np.log(best[1]), [0.3, 0.3, 0.3], iterations=40)
        found = residual(np.exp(logs))
        if value < best[0] and found is not None:
            best = (value, tuple(np.exp(logs)), found[1])
        index = 2 * side + (path == "n")
        scalars[f"cmp_tau1[{index}]"], scalars[f"cmp_tau2[{index}]"], scalars[f"cmp_tau3[{index}]"] = best[1]
        scalars[f"cmp_delay[{index}]"] = best[2] * 1e12
        summary[f"cmp_{name}_{path}_ramp_error_ps"] = np.sqrt(best[0] / len(times)) * 1e12
    return {"scalars": scalars, "tables": {f"{key}+{side}": value for key, value in laws.items()}, "summary": summary}


TABLE_INDEX = {"TIA_AMP": 0, "TIA_CLAMP": 1, "PA_STAGE1": 2, "PA_STAGE2": 3, "CMP_STAGE1": 4, "CMP_STAGE2": 6,
               "CMP_STAGE3P": 8, "CMP_STAGE3N": 10, "TIA_MILLER": 12}
PICOSECONDS = ("tia_tau", "pa_tau_hp", "pa1_tau1", "pa1_tau2", "pa1_tau_z", "pa2_tau1", "pa2_tau2", "pa2_tau_z",
               "dac_tau_hp", "cmp_tau1", "cmp_tau2", "cmp_tau3")


def svh(parts, header):
    """The include file that sets every parameter and table of the model; time constants in ps."""
    lines = [f"// generated by model/fit.py from {header}; not edited"]
    first = 0
    for part in parts:
        for name, value in part["scalars"].items():
            if name.split("[")[0] in PICOSECONDS:
                value = value * 1e12
            lines.append(f"    {name} = {value:.9e};")
    for part in parts:
        for key, (x, y) in part["tables"].items():
            base, _, side = key.partition("+")
            index = TABLE_INDEX[base] + (int(side) if side else 0)
            lines.append(f"    tab_first[{index}] = {first}; tab_count[{index}] = {len(x)};")
            for offset, (a, b) in enumerate(zip(x, y)):
                lines.append(f"    tab_x[{first + offset}] = {a:.9e}; tab_y[{first + offset}] = {b:.9e};")
            first += len(x)
    if first > 4096:
        raise FitError(f"{first} table points, the model holds 4096")
    return "\n".join(lines) + "\n"


def block(job):
    name, folder = job
    if name == "tia":
        return tia(folder)
    if name == "postamp":
        return postamp(folder)
    return comparator(folder, *{"low": (0, 28), "high": (1, 50)}[name])


def fit(folder, header="block simulations"):
    jobs = [(name, folder) for name in ("low", "high", "tia", "postamp")]
    with concurrent.futures.ProcessPoolExecutor(max_workers=4) as pool:
        parts = list(pool.map(block, jobs))
    with open(os.path.join(folder, "tokstop_params.svh"), "w") as handle:
        handle.write(svh(parts, header))
    summary = {}
    for part in parts:
        summary.update(part["summary"])
        summary.update(part["scalars"])
    return summary


if __name__ == "__main__":
    try:
        for name, value in fit(sys.argv[1]).items():
            print(f"{name} = {value:.6g}")
    except FitError as error:
        print(f"model fit: {error}", file=sys.stderr)
        sys.exit(1)
