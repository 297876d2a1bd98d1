"""Command benches of the model: python3 -m model.bench model | model_tia | model_walk, run by signoff at one corner."""
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from measure.walk import combined_residuals, echo_timing, residuals, rise_residuals, table_amplitudes
from measure.waves import MeasureError, stop_edges
from model.fit import FitError, fit, tia_statics, tia_sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
WORKERS = 4
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


# ngspice runs, one folder and one thread each

def run_folder(folder, header, temperature=None):
    """A folder for one ngspice run: the kit's models in spiceinit, the corner's header, at `temperature` if given."""
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ng_nomodcheck\nset num_threads=1\n")
        for name in OSDI:
            handle.write(f"osdi {os.path.join(osdi, name + '.osdi')}\n")
    with open(header) as handle:
        text = handle.read()
    if temperature is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temperature}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"{header}: no single .temp line to set")
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(text)


def deck(template, folder, netlist, **fields):
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    text = text.replace("{header}", os.path.join(folder, "header.spice")).replace("{netlist}", netlist)
    if "{channel}" in text:
        with open(os.path.join(ROOT, "benches", "channel.inc")) as handle:
            text = text.replace("{channel}", handle.read().replace("$ROOT", ROOT))
    for key, value in fields.items():
        text = text.replace("{" + key + "}", value)
    path = os.path.join(folder, template)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ngspice(job):
    folder, path, expected = job
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {status})")
    with open(os.path.join(folder, "ngspice.log")) as log:
        text = log.read()
    if re.search(r"^Error|fatal|simulation\(s\) aborted|Timestep too small", text, flags=re.M | re.I):
        raise BenchError(f"ngspice reported an error in {folder}")
    for name in expected:
        if not glob.glob(os.path.join(folder, name)):
            raise BenchError(f"{folder}: {name} not written")
    return folder


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(ngspice, jobs))


# block simulations

RAMP = """foreach peak {peaks}
  let yl = ($peak - $lowrest) / $gainv
  let yh = ($peak - $highrest) / $gainv
  let t1 = 1n + {ramp}
  let t2 = 4n + {ramp}
  let t3 = 4n + 2 * {ramp}
  let t4 = 13n + {ramp}
  let t5 = 16n + {ramp}
  let t6 = 16n + 2 * {ramp}
  alter @vstep[pwl] = [ 0 0 1n 0 $&t1 $&yl $&t2 $&yl $&t3 0 13n 0 $&t4 $&yh $&t5 $&yh $&t6 0 24n 0 ]
  tran 5p 24n 0 5p
  wrdata comparator_ramp_low_{name}_{$peak}.txt v(cmp_low_p)-v(cmp_low_n) v(stop1) v(stop3)
  wrdata comparator_ramp_high_{name}_{$peak}.txt v(cmp_high_p)-v(cmp_high_n) v(stop2) v(stop2_b)
  destroy all
end
"""
# ramps in four runs side by side: (peaks, ramp time, name)
RAMP_RUNS = (("30m 45m 60m 90m", "1.2n", "slow"), ("120m 250m 450m 650m", "1.2n", "slow"), ("250m 650m", "0.3n", "fast"),
             ("40m 60m 90m", "2.4n", "slower"))


BLOCK_RESULTS = {"tia": ["tia_dc_low.txt", "tia_dc_mid.txt", "tia_dc_high.txt", "tia_ac.txt"],
                 "postamp": ["postamp_ac.txt", "postamp_steps.txt", "postamp_rest.txt"]}


def block_job(base, header, netlist, name, temperature=None):
    folder = os.path.join(base, name)
    run_folder(folder, header, temperature)
    return folder, deck(f"{name}.sp", folder, netlist), BLOCK_RESULTS[name]


def block_jobs(base, header, netlist, temperature=None):
    jobs = [block_job(base, header, netlist, name, temperature) for name in BLOCK_RESULTS]
    for index, (peaks, ramp, name) in enumerate(RAMP_RUNS):
        folder = os.path.join(base, f"comparator_{index}")
        run_folder(folder, header, temperature)
        ramps = RAMP.replace("{peaks}", peaks).replace("{ramp}", ramp).replace("{name}", name)
        jobs.append((folder, deck("comparator.sp", folder, netlist, ramps=ramps),
                     ["comparator_rest.txt", "comparator_dc_low.txt", "comparator_fine_high.txt", "comparator_ramp_high_*.txt"]))
    return jobs


def collect(base, target):
    """Every block result in one folder for the fit, the comparator's statics from its first run."""
    os.makedirs(target, exist_ok=True)
    for pattern in ("tia/tia_*.txt", "postamp/postamp_*.txt", "comparator_0/comparator_*.txt", "comparator_*/comparator_ramp_*.txt"):
        for path in glob.glob(os.path.join(base, pattern)):
            shutil.copy(path, target)


# the model in icarus

def compile_model(folder, offset=0.0):
    """The model and its testbench for the parameters in `folder`, with the low comparator's input offset."""
    name = vvp_name(offset)
    status = subprocess.run(["iverilog", "-g2012", f"-Ptokstop_tb.OFFSET_LOW={offset:.6e}", "-I", folder, "-o", os.path.join(folder, name),
                             os.path.join(ROOT, "model", "tokstop.sv"), os.path.join(ROOT, "model", "tokstop_tb.sv")],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise BenchError(f"iverilog: {status.stderr.strip()}")


def vvp_name(offset):
    return f"tokstop_{offset * 1e3:+.0f}mv.vvp"


def model_run(job):
    folder, name, arguments, offset = job
    path = os.path.join(folder, f"{name}.txt")
    status = subprocess.run(["vvp", "-n", os.path.join(folder, vvp_name(offset)), f"+out={path}", *arguments],
                            capture_output=True, text=True)
    if status.returncode != 0 or not os.path.isfile(path):
        raise BenchError(f"vvp {name}: {status.stderr.strip() or 'no output'}")
    return path


def model_echoes(folder, amplitudes, prefix, offset=0.0):
    """Delay, width and rise of the model's echo at each amplitude (None where stops are missing)."""
    if offset:
        compile_model(folder, offset)
    jobs = [(folder, f"{prefix}_{k:03d}", [f"+amplitude={amplitude:.9e}"], offset) for k, amplitude in enumerate(amplitudes)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        paths = list(pool.map(model_run, jobs))
    return [echo_timing(model_edges(path)) for path in paths]


def model_edges(path):
    """Rising edge times (s) of each stop after the echo starts, from a model edge file."""
    edges = {"stop1": [], "stop2": [], "stop3": []}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0] != "stop edge time_ps":
        raise BenchError(f"{path}: not a model edge file")
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or fields[0] not in edges or fields[1] not in ("rise", "fall"):
            raise BenchError(f"{path}: unreadable line '{line}'")
        time = float(fields[2]) * 1e-12
        if fields[1] == "rise" and time > 1e-9:
            edges[fields[0]].append(time)
    return edges


def model_transimpedance(folder):
    """Midband transimpedance of the model: amplitude at the low comparator input for a 1 uA sine at 20 MHz."""
    path = model_run((folder, "zt", ["+mode=zt"], 0.0))
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or len(data) < 100:
        raise BenchError(f"{path}: too few samples")
    phase = 2 * np.pi * 20e6 * data[:, 0] * 1e-12
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones_like(phase), data[:, 0] * 1e-12], axis=1)
    sine, cosine, _, _ = np.linalg.lstsq(basis, data[:, 1], rcond=None)[0]
    return np.hypot(sine, cosine) / 1e-6


def parameters(base, temperature=None):
    """The fit of one set of block simulations, and the model compiled with it; returns its folder."""
    target = os.path.join(base, "fit")
    collect(base, target)
    label = f"block simulations at {os.environ.get('SIGNOFF_CORNER', '?')}" + (f", {temperature} C" if temperature is not None else "")
    summary = fit(target, label)
    compile_model(target)
    return target, summary


# benches

def transistor_jobs(base, header, netlist, amplitudes):
    jobs = []
    for k, amplitude in enumerate(amplitudes):
        folder = os.path.join(base, f"echo_{k:02d}")
        run_folder(folder, header)
        jobs.append((folder, deck("echo.sp", folder, netlist, amplitude=f"{amplitude:.9e}"), ["echo.txt"]))
    return jobs


def bench_model(base, header, netlist):
    amplitudes = table_amplitudes()
    echoes = transistor_jobs(base, header, netlist, amplitudes)
    run_all(block_jobs(base, header, netlist) + echoes)
    folder, summary = parameters(base)
    vdd = float(environment("SIGNOFF_VDD"))
    transistor = [echo_timing(stop_edges(os.path.join(job[0], "echo.txt"), vdd)[0]) for job in echoes]
    model = model_echoes(folder, amplitudes, "table")

    for name, value in summary.items():
        print(f"fit: {name} {value:.6g}")
    print("model   amplitude_ua   transistor_ps   model_ps   error_ps   transistor_width_ps   model_width_ps")
    errors = []
    for amplitude, ours, theirs in zip(amplitudes, model, transistor):
        if ours is None or theirs is None:
            print(f"model  {amplitude * 1e6:12.3f}   missing stops")
            continue
        errors.append(ours[0] - theirs[0])
        print(f"model  {amplitude * 1e6:12.3f}  {theirs[0] * 1e12:12.1f}  {ours[0] * 1e12:9.1f}  {errors[-1] * 1e12:8.1f}"
              f"  {theirs[1] * 1e12:14.1f}  {ours[1] * 1e12:14.1f}")
    print(f"model_zt_kohm = {model_transimpedance(folder) / 1e3:.2f}")
    if len(errors) != len(amplitudes):
        print("stop1 error not computed: an echo lacks its stops", file=sys.stderr)
        return
    print(f"stop1_error_ps = {largest(errors) * 1e12:.2f}")


def bench_model_tia(base, header, netlist):
    """The model tia's dc transimpedance, R_F times A / (1 + A) from its own fitted law, from the tia deck alone."""
    folder = run_all([block_job(base, header, netlist, "tia")])[0]
    r_f, gain = tia_statics(*tia_sweep(folder))
    print(f"fit: tia_r_f_kohm {r_f / 1e3:.6g}")
    print(f"fit: tia_gain {gain:.6g}")
    print(f"model_tia_zt_kohm = {r_f * gain / (1 + gain) / 1e3:.3f}")


def largest(*groups):
    """Largest magnitude over every value of the groups."""
    values = np.concatenate([np.ravel(group) for group in groups])
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to take the largest of")
    return float(np.max(np.abs(values)))


def walk_amplitudes():
    return 2e-6 * 5000 ** (np.arange(116) / 115)


def table_residuals(table, timings, mode="width"):
    """delay - table(width) of each echo, or the combined or rise-time mode of measure.walk; widths outside
    the table take its end entry, and the rise-time mode gives None where its rule takes the width table."""
    if None in timings:
        raise BenchError("an echo lacks its stops")
    try:
        if mode == "rise":
            return rise_residuals(table, timings)
        if mode == "combined":
            return combined_residuals(table, timings, clip=True)
        return residuals([entry[:2] for entry in table], [timing[:2] for timing in timings], clip=True)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def write_curves(name, label, curves, amplitudes):
    with open(os.path.join(environment("SIGNOFF_DIR"), name), "w") as handle:
        handle.write(f"{label} amplitude_ua residual_ps\n")
        for key, residual in curves.items():
            for amplitude, value in zip(amplitudes, residual):
                if value is not None:
                    handle.write(f"{key} {amplitude * 1e6:.4f} {value * 1e12:.2f}\n")


def bench_model_walk(base, header, netlist):
    amplitudes = walk_amplitudes()
    temperatures = (27, -40, 85)
    run_all([job for temperature in temperatures
             for job in block_jobs(os.path.join(base, f"t{temperature}"), header, netlist, temperature)])
    folders = {temperature: parameters(os.path.join(base, f"t{temperature}"), temperature)[0] for temperature in temperatures}

    tables = {temperature: model_echoes(folders[temperature], table_amplitudes(), "table") for temperature in temperatures}
    table = tables[27]
    if None in table:
        raise BenchError("a 27 C table echo lacks its stops")
    echoes = {temperature: model_echoes(folders[temperature], amplitudes, "walk") for temperature in (-40, 27, 85)}
    modes = {mode: {temperature: table_residuals(table, found, mode) for temperature, found in echoes.items()}
             for mode in ("width", "rise", "combined")}
    transfer = {f"27_offset_{offset * 1e3:+.0f}mv": table_residuals(
        table, model_echoes(folders[27], amplitudes, f"offset_{offset * 1e3:+.0f}mv", offset)) for offset in (9e-3, -9e-3)}

    write_curves("model_walk_residual.txt", "temp_c", modes["width"], amplitudes)
    write_curves("model_walk_combined.txt", "temp_c", modes["combined"], amplitudes)
    write_curves("model_walk_offset.txt", "case", transfer, amplitudes)
    with open(os.path.join(environment("SIGNOFF_DIR"), "model_walk_table.txt"), "w") as handle:
        handle.write("temp_c amplitude_ua delay_ps width_ps rise_ps\n")
        for temperature, found in tables.items():
            for amplitude, timing in zip(table_amplitudes(), found):
                if timing is None:
                    raise BenchError(f"a {temperature} C table echo lacks its stops")
                delay, width, rise = timing
                handle.write(f"{temperature} {amplitude * 1e6:.6f} {delay * 1e12:.3f} {width * 1e12:.1f} {rise * 1e12:.1f}\n")

    for temperature in (-40, 27, 85):
        worst = {mode: largest([value for value in modes[mode][temperature] if value is not None]) for mode in modes}
        print(f"model_walk: largest residual at {temperature} C with the 27 C tables: width {worst['width'] * 1e12:.1f} ps, "
              f"rise-time {worst['rise'] * 1e12:.1f} ps, combined {worst['combined'] * 1e12:.1f} ps")
    hot_cold = {mode: [value for temperature in (-40, 85) for value in modes[mode][temperature] if value is not None]
                for mode in modes}
    print(f"residual_temp_ps = {largest(hot_cold['width']) * 1e12:.2f}")
    print(f"residual_temp_rise_ps = {largest(hot_cold['rise']) * 1e12:.2f}")
    print(f"residual_temp_combined_ps = {largest(hot_cold['combined']) * 1e12:.2f}")
    print(f"transfer_plus9_ps = {largest(transfer['27_offset_+9mv']) * 1e12:.2f}")
    print(f"transfer_minus9_ps = {largest(transfer['27_offset_-9mv']) * 1e12:.2f}")


def main(which):
    base = os.path.join(environment("SIGNOFF_DIR"), "runs")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    try:
        {"model": bench_model, "model_tia": bench_model_tia, "model_walk": bench_model_walk}[which](base, header, netlist)
    except (BenchError, FitError) as error:
        print(f"{which}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
