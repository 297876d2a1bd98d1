"""Writes doc/datasheet.md from whole sign-off runs: python3 doc/datasheet.py [TOKSTOP_RUN CORE_RUN CROSSINGS_RUN]
[--model-walk FOLDER] [--output FILE]."""
import argparse
import collections
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import walk  # noqa: E402
from measure.runs import (channel_source, printed_figure, read_config, read_pending, read_report,  # noqa: E402
                          read_table, read_text, read_values, run_name, summarise, TYPICAL)
from measure.waves import MeasureError  # noqa: E402

CHANNEL = "signoff/tokstop.toml"
CORE = "signoff/core.toml"
CROSSINGS = "signoff/crossings.toml"
MODEL_BENCHES = ("model", "model_tia", "model_walk")

PINS = [
    ("iin", "input", "detector current into the channel, from a photodiode of about 2 pF"),
    ("ret", "input", "detector return: the node the photodiode's other side is decoupled to; the dummy TIA's 2 pF returns here"),
    ("code_l5 .. code_l0", "input", "low threshold code at static CMOS levels, code_l5 the MSB, nominal 28"),
    ("code_u5 .. code_u0", "input", "high threshold code at static CMOS levels, code_u5 the MSB, nominal 50"),
    ("alc", "input", "ambient light cancellation on when high (the normal mode), off when low"),
    ("stop1", "output", "rises when the echo crosses Vth_L upwards"),
    ("stop2", "output", "rises when the echo crosses Vth_U upwards, for larger echoes only"),
    ("stop3", "output", "complement of stop1, rises when the echo falls back through Vth_L"),
    ("vdd", "supply", "1.2 V supply"),
    ("vss", "supply", "ground"),
]

# figure, parameter, unit; printed by the benches but judged by no row
PRINTED = [
    ("walk.walk_range_ps", "Walk before compensation, 2 uA to 10 mA", "ps"),
    ("echo.recovery_shift_ps", "stop1 shift of a 2 uA echo after an overload", "ps"),
    ("echo_pair.pair_walk_50_ps", "Residual walk of a 2 uA echo from 50 ns after a 10 mA or 1 mA echo", "ps"),
    ("bump.bump_clean_mv", "Largest matched ground bump with no stop edge, of 10, 20, 40 and 80 mV", "mV"),
    ("echo_pair.pair_outside_table", "Pairs from 100 ns narrower than the table's first width, of 6", ""),
    ("background.background_noise_na", "Input-referred noise with 100 uA of background, with its shot noise, to 1 GHz", "nA"),
    ("background.background_shot_na", "Shot noise of 100 uA of background over the channel's noise bandwidth", "nA"),
    ("light_step.light_step_shift_10us_ps", "stop1 shift of a 2 uA echo 10 us after 100 uA of background is switched on or off", "ps"),
    ("ready.ready_us", "Time from the release of the bias until the stops and the hold stay at rest", "us"),
    ("walk.residual_walk_rise_ps", "Residual walk after the Walk_vs_Risetime table, check amplitudes with a stop2", "ps"),
    ("model_walk.residual_temp_ps", "Residual walk at -40 and 85 C with the 27 C table, 116 amplitudes, make model-walk", "ps"),
    ("model_walk.residual_temp_rise_ps", "Residual walk at -40 and 85 C with the 27 C Walk_vs_Risetime table, amplitudes with a stop2, make model-walk", "ps"),
    ("model_walk.residual_temp_combined_ps", "Residual walk at -40 and 85 C with the 27 C tables in the combined mode, 116 amplitudes, make model-walk", "ps"),
    ("model_walk.transfer_plus9_ps", "Residual walk, table of a channel without offset applied to one with +9 mV low comparator offset, 27 C", "ps"),
    ("model_walk.transfer_minus9_ps", "Residual walk, table of a channel without offset applied to one with -9 mV low comparator offset, 27 C", "ps"),
]

PARAMETERS = {
    "transimpedance": "Transimpedance, midband, at the low comparator input",
    "bandwidth": "Bandwidth, -3 dB, with 2 pF at the input",
    "tia_phase_margin": "TIA loop phase margin",
    "noise": "Input-referred noise, integrated to 1 GHz",
    "input_clamp": "Input node peak during a 10 mA echo",
    "threshold_low": "Vth_L at code 28",
    "threshold_high": "Vth_U at code 50",
    "dac_codes": "DAC codes within tolerance, of 14",
    "offset_low": "Low comparator offset sigma, in its threshold network",
    "offset_high": "High comparator offset sigma, in its threshold network",
    "comparator_offset": "Comparator offset sigma, one comparator alone",
    "dac_dnl": "DAC largest DNL over codes 0 to 63, one DAC alone",
    "weak_echo": "2 uA echo with exactly one stop1 and one stop3 (1 when it has)",
    "weak_echo_low_supply": "2 uA echo with exactly one stop1 and one stop3 (1 when it has), 1.14 V",
    "width_table": "Table amplitudes with one stop1 and one stop3, of 13",
    "width_rising": "Rising width steps between table amplitudes, of 12",
    "residual_walk": "Residual walk after the table, 12 check amplitudes",
    "residual_walk_combined": "Residual walk in the combined mode, 12 check amplitudes",
    "function_typical": "Correct echo windows, of 7, typical corner",
    "function": "Correct echo windows, of 7",
    "power": "Idle power",
    "bias_startup": "Bias start-up from a held core",
    "bias_startup_off": "Start-up branch current at the end, share of the core bias",
    "model_stop1": "Model stop1 delay against the transistors, 13 table amplitudes",
    "model_transimpedance": "Model transimpedance, midband, at the low comparator input",
    "residual_walk_temperature": "Residual walk at -40 and 85 C with the 27 C table, 116 amplitudes",
    "model_tia_transimpedance": "Model TIA dc transimpedance",
    "postamp_highpass": "Post-amp input high-pass corner",
    "alc_phase_margin": "Ambient light loop phase margin, 100 uA of background",
    "pair_detect": "2 uA echoes 50 to 400 ns after a 10 mA or 1 mA echo with one stop1 and one stop3, of 10",
    "pair_walk": "Residual walk of a 2 uA echo from 100 ns after a 10 mA or 1 mA echo",
    "ground_bump": "Stop edges from 10 mV ground bumps between vss and ret, matched photodiode",
    "ground_bump_mismatch": "Stop edges from 4 mV ground bumps, photodiode 10% off the dummy",
    "background_function": "Correct echo windows with 100 uA of background, of 4",
    "background_shift": "stop1 shift of a 2 uA echo with 100 uA of background against the dark",
    "ground_bump_pair": "Stop edges from one 10 mV ground bump of each sign, matched photodiode, short run",
    "light_step_detect": "2 uA echoes 10 and 50 us after 100 uA of background is switched on or off, ranged, of 4",
    "light_step_shift": "stop1 shift of a 2 uA echo 50 us after 100 uA of background is switched on or off",
    "channel_ready": "2 uA echo 2 us after the bias is released, ranged within 20 ps, dark and under 100 uA, of 2",
    "hold_armed": "Time from the release of the bias until the hold is armed",
    "weak_echo_crossing": "2 uA echo with exactly one stop1 and one stop3 (1 when it has), ss with bcs passives, 1.14 V",
}

GROUPS = [
    ("Front end", ["transimpedance", "bandwidth", "tia_phase_margin", "noise", "input_clamp", "postamp_highpass"]),
    ("Thresholds and comparators", ["threshold_low", "threshold_high", "dac_codes", "offset_low", "offset_high",
                                    "comparator_offset", "dac_dnl", "weak_echo", "weak_echo_low_supply",
                                    "weak_echo_crossing"]),
    ("Timing and walk", ["width_table", "width_rising", "residual_walk", "walk.residual_walk_rise_ps",
                         "residual_walk_combined", "walk.walk_range_ps", "function_typical",
                         "function", "echo.recovery_shift_ps"]),
    ("Echo environment", ["pair_detect", "pair_walk", "echo_pair.pair_walk_50_ps", "echo_pair.pair_outside_table",
                          "ground_bump", "ground_bump_pair", "ground_bump_mismatch", "bump.bump_clean_mv",
                          "background_function", "background_shift", "alc_phase_margin",
                          "background.background_noise_na", "background.background_shot_na", "light_step_detect",
                          "light_step_shift", "light_step.light_step_shift_10us_ps"]),
    ("Supply and bias", ["power", "bias_startup", "bias_startup_off", "hold_armed", "channel_ready",
                         "ready.ready_us"]),
    ("Model", ["model_stop1", "model_transimpedance", "model_tia_transimpedance", "residual_walk_temperature",
               "model_walk.residual_temp_ps", "model_walk.residual_temp_rise_ps", "model_walk.residual_temp_combined_ps",
               "model_walk.transfer_plus9_ps", "model_walk.transfer_minus9_ps"]),
]

# conditions a bench holds fixed, which the run does not print
HELD = {
    "offset_low": "code 0",
    "offset_high": "code 0",
}

# text after a group's table
NOTES = {
    "Thresholds and comparators": (
        "Each offset figure is the sigma of 30 fixed-seed samples. With no change to the comparator, the "
        "comparator-alone figure read 2.36 to 2.43 mV in the clean-clone run of 2026-12-20, 2.18 to 2.20 mV in the "
        "one at commit 2f4707e and 1.99 to 2.04 mV in the one at commit 83867ea, 1.99 to 2.43 mV in all. "
        "The in-network rows are taken at code 0, where the DAC steers no current through R_B, so Vth_L and Vth_U "
        "at the nominal codes also carry the DAC's gain mismatch (its reference, mirrors and R_B), which grows "
        "with the code and is in no offset row."),
    "Supply and bias": (
        "The start-up and readiness rows come from the `startup` and `ready` benches, which release the bias core "
        "with the supply already up, and are for that release alone. After a slow supply ramp in the dark the "
        "ambient loop's boost does not start, so the loop settles only slowly, and until it has, weak echoes at "
        "fast, hot silicon come late against the Walk_vs_Width table; no channel bench ramps the supply."),
}

NOT_MEASURED = "not measured"


class Run:
    """One whole sign-off run of a configuration and the files it left."""

    def __init__(self, config, folder):
        self.config_path = config
        self.folder = folder
        self.config = read_config(config, ROOT)
        self.corners = [corner["name"] for corner in self.config["corners"]]
        self.report = read_report(os.path.join(folder, "report.json"))
        self.values = read_values(os.path.join(folder, "spec", "values.csv"), self.corners)
        self.table = read_table(os.path.join(folder, "spec", "table.md"))
        self.summary = summarise(self.values, self.corners)
        self.command, self.date = run_name(folder)
        if self.command != f"signoff run {config}":
            raise MeasureError(f"{folder}: written by {self.command}, not by signoff run {config}")
        known = {row["name"] for row in self.config["rows"]}
        for row, _ in self.summary:
            if row not in known:
                raise MeasureError(f"{folder}/spec/values.csv: row {row} is not in {config}")

    def status(self, row):
        """The table.md status of a row, matched by its about text, in order among rows of equal text."""
        about = row.get("about", row["name"])
        twins = [entry["name"] for entry in self.config["rows"] if entry.get("about", entry["name"]) == about]
        lines = [line for line in self.table if line["Row"] == about]
        index = twins.index(row["name"])
        if index >= len(lines):
            return None
        status = lines[index]["Status"]
        return "met" if status.startswith("met") else status


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f">= {number(row['min'])}"
    elif "max" in row:
        text = f"<= {number(row['max'])}"
    else:
        text = "printed"
    notes = [word for word, present in (("own row", row.get("own")), ("stretch", row.get("stretch"))) if present]
    return f"{text} ({', '.join(notes)})" if notes else text


def conditions(summary, corners, *held):
    """Where a figure was measured, with the conditions held, empty ones left out; corners are those of the
    channel, which 'all corners' stands for."""
    if summary["corners"] == corners:
        where = "all corners"
    else:
        where = ", ".join(summary["corners"])
    parts = [where] + [condition for condition in held if condition]
    if summary["samples"]:
        parts.append(f"{summary['samples']} samples each")
    return ", ".join(parts)


def source(run, bench, netlists):
    if bench in MODEL_BENCHES:
        return "model"
    if run.config_path == CORE:
        return "extracted core" if netlists == ["layout"] else "schematic"
    return channel_source(run.folder)


def row_lines(run, row, corners):
    """Electrical table lines of one [[spec]] row: one for each condition it was measured under."""
    bench = row["figure"].split(".", 1)[0]
    parameter = PARAMETERS.get(row["name"], row.get("about", row["name"]))
    origin = {CORE: f"`{bench}`, core", CROSSINGS: f"`{bench}`, crossings"}.get(run.config_path, f"`{bench}`")
    found = [(condition, summary) for (name, condition), summary in run.summary.items() if name == row["name"]]
    status = run.status(row)
    if not found:
        return [[parameter, "", "", NOT_MEASURED, "", row.get("unit", ""), limit(row), source(run, bench, None),
                 origin, status or NOT_MEASURED]]
    if status is None:
        raise MeasureError(f"{run.folder}/spec/table.md: no line for the measured row {row['name']}")
    lines = []
    for condition, summary in found:
        lines.append([parameter, conditions(summary, corners, HELD.get(row["name"]), condition),
                      number(summary["least"]), number(summary["typical"]), number(summary["greatest"]), summary["unit"] or row.get("unit", ""),
                      limit(row), source(run, bench, summary["netlist"]), origin, status])
    return lines


def printed_lines(run, figure, parameter, unit, model_walk=None):
    """Electrical table line of a figure that a bench prints and no row judges, read from its run folders;
    figures of model_walk come from the folder of its own run, outside ci."""
    bench, name = figure.split(".", 1)
    base = model_walk if bench == "model_walk" else run.folder
    values = {}
    for corner in run.corners:
        folder = os.path.join(base, "spec", bench, corner) if base else ""
        if os.path.isdir(folder):
            value = printed_figure(folder, name)
            if value is not None:
                values[corner] = value
    if not values:
        return [[parameter, "", "", NOT_MEASURED, "", unit, "printed", source(run, bench, None), f"`{figure}`",
                 NOT_MEASURED]]
    summary = {"corners": [corner for corner in run.corners if corner in values], "samples": 0}
    return [[parameter, conditions(summary, run.corners), number(min(values.values())),
             number(values.get(TYPICAL)), number(max(values.values())), unit, "printed",
             source(run, bench, None), f"`{figure}`", "printed"]]


def electrical(channel, core, crossings, model_walk):
    """Markdown tables of every row of the runs and of the printed figures, grouped, and the rows not measured."""
    entries = collections.OrderedDict()
    for run in (channel, core, crossings):
        for row in run.config["rows"]:
            entries[row["name"]] = (run, row)
    judged = {row["figure"] for _, row in entries.values()}
    printed = {figure: (parameter, unit) for figure, parameter, unit in PRINTED if figure not in judged}

    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Bench", "Status"]
    grouped = [(title, names) for title, names in GROUPS]
    placed = {name for _, names in GROUPS for name in names}
    grouped.append(("Other rows", [name for name in entries if name not in placed]))

    text = []
    missing = []
    for title, names in grouped:
        lines = []
        for name in names:
            if name in entries:
                run, row = entries[name]
                lines += row_lines(run, row, channel.corners)
            elif name in printed:
                lines += printed_lines(channel, name, *printed[name], model_walk=model_walk)
        if not lines:
            continue
        missing += [line[0] for line in lines if line[3] == NOT_MEASURED]
        text += [f"### {title}", "", table(header, lines), ""]
        if title in NOTES:
            text += [NOTES[title], ""]
    if missing:
        text += ["These were not measured in the runs, so no value is given:", ""]
        text += [f"- {parameter}" for parameter in missing] + [""]
    return "\n".join(text)


def table(header, lines):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(rows)


def diagram():
    match = re.search(r"^```\n(.*?)^```", read_text(os.path.join(ROOT, "README.md")), re.S | re.M)
    if not match:
        raise MeasureError("README.md: no block diagram")
    return "```\n" + match.group(1) + "```"


def pins():
    text = read_text(os.path.join(ROOT, "spice", "tokstop.spice"))
    match = re.search(r"^\.subckt\s+tokstop\s+(.*?)$(?=\n(?!\+))", text, re.M | re.S)
    if not match:
        raise MeasureError("spice/tokstop.spice: no .subckt tokstop")
    ports = match.group(1).replace("\n+", " ").split()
    listed = []
    for pin, _, _ in PINS:
        if ".." in pin:
            stem = pin.split()[0][:-1]
            listed += [f"{stem}{bit}" for bit in range(5, -1, -1)]
        else:
            listed.append(pin)
    if ports != listed:
        raise MeasureError(f"spice/tokstop.spice: ports {ports} differ from the pin table {listed}")
    return table(["Pin", "Direction", "Description"], [list(pin) for pin in PINS])


def corner_table(run):
    lines = []
    for corner in run.config["corners"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        lines.append([corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]), passives])
    return table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives and HBT"], lines)


def walk_table(run):
    folder = os.path.join(run.folder, "spec", "walk", TYPICAL)
    if not os.path.isdir(folder):
        return f"The walk bench did not run at {TYPICAL} in this run, so its table is not measured here."
    vdd = [corner["vdd"] for corner in run.config["corners"] if corner["name"] == TYPICAL][0]
    timings, _ = walk.run_timings(folder, vdd)
    lines = []
    for k, (amplitude, timing) in enumerate(zip(walk.table_amplitudes(), timings)):
        if timing is None:
            lines.append([k, number(amplitude * 1e6), "no single stop1 and stop3", "", ""])
            continue
        delay, width, rise = timing
        lines.append([k, number(amplitude * 1e6), number(delay * 1e12), number(width * 1e9),
                      "no stop2" if math.isnan(rise) else number(rise * 1e9)])
    return (f"The table measured at {TYPICAL} in this run ({channel_source(run.folder)}, walk bench) reads:\n\n"
            + table(["k", "Amplitude (uA)", "stop1 delay (ps)", "Width (ns)", "Rise (ns)"], lines))


def checks_table(run):
    lines = []
    for name, check in run.report["checks"].items():
        counts = collections.Counter(item.get("status", "?") for item in check.get("items", []))
        items = ", ".join(f"{count} {status}" for status, count in sorted(counts.items())) or "none"
        lines.append([name, check.get("status", "?"), items])
    return table(["Check", "Status", "Items"], lines)


def faults_table(channel, core):
    lines = []
    for run in (channel, core):
        for item in sorted(run.report["checks"].get("faults", {}).get("items", []), key=lambda item: item.get("name", "")):
            caught = {"pass": "caught", "fail": "not caught"}.get(item.get("status"), item.get("status", "?"))
            lines.append([f"`{item.get('name', '?')}`", f"`{run.config_path}`", caught, item.get("text", "")])
    if not lines:
        return "No planted fault was run."
    return table(["Fault", "Configuration", "Verdict", "Result"], lines)


def areas(core):
    lines = []
    for cell in ("comparator", "threshold_dac"):
        area = core.report.get("figures", {}).get(f"{cell}.area_um2")
        lines.append([f"`{cell}`", number(area) if area is not None else NOT_MEASURED])
    return table(["Cell", "Area (um2)"], lines)


def figures(model_walk_folder):
    model_walk = os.path.isfile(os.path.join(model_walk_folder, "spec", "model_walk", TYPICAL, "model_walk_residual.txt"))
    text = [
        "The plots are made by `make datasheet` from the same runs; each caption names its generator, "
        "its run and its netlist.",
        "",
        "![transimpedance](zt.png)",
        "",
        "![input-referred noise](noise.png)",
        "",
        "![walk at tt](walk_tt.png)",
        "",
        "![comparator offset](offset.png)",
        "",
    ]
    if model_walk:
        text += ["![residual walk over temperature](residual_temp.png)", ""]
    else:
        text += ["Residual walk over temperature (`make model-walk`) has not been run.", ""]
    return "\n".join(text)


def render(channel, core, crossings, model_walk):
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    verdicts = (f"SIGNOFF {channel.report['verdict']} ({CHANNEL}), SIGNOFF {core.report['verdict']} ({CORE}) and "
                f"SIGNOFF {crossings.report['verdict']} ({CROSSINGS})")
    long_run = (f"`make model-walk` of {run_name(model_walk)[1]}"
                if os.path.isfile(os.path.join(model_walk, "spec", "values.csv")) else "no `make model-walk` run")
    parts = [
        f"Generated by `make datasheet` (`python3 doc/datasheet.py`) from `{channel.command}` of {channel.date}, "
        f"`{core.command}` of {core.date}, `{crossings.command}` of {crossings.date} and {long_run}. "
        "Edit the generator, not this file.",
        "",
        "# tokstop lidar receiver channel",
        "",
        "tokstop is one receiver channel of a pulsed time-of-flight lidar in IHP SG13G2. The detector current "
        "enters at `iin`, and three CMOS timing edges leave for an external TDC: `stop1` when the echo rises "
        "through the low threshold Vth_L, `stop3` when it falls back through Vth_L, and `stop2` when it rises "
        "through the high threshold Vth_U. The channel clips gracefully, so the pulse width from stop1 to stop3 "
        "keeps growing with amplitude over the whole 1:5,000 range from 2 uA to 10 mA, and timing walk is removed "
        "in the time domain by a Walk_vs_Width table.",
        "",
        "## Features",
        "",
        "- Echo range of 1:5,000, from 2 uA to 10 mA, with graceful clipping",
        "- Walk compensation from the measured pulse width, with a 13-point Walk_vs_Width table",
        "- Shunt-feedback TIA with a matched dummy TIA as pseudo-differential reference, and an input clamp",
        "- Two-stage resistively loaded post-amplifier, AC-coupled through cap_cmim",
        "- Two continuous-time comparators, each behind its own 6-bit current-steering threshold DAC",
        "- Beta-multiplier bias with start-up, and a guard that arms the hold once the thresholds have built",
        "- Baseline hold of the couplings during an overload, for weak echoes right after strong ones",
        "- Ambient light cancellation loop at the TIA input that follows a change of light, and a detector-return pin for the dummy TIA",
        "- sg13_lv devices only, one 1.2 V supply",
        "",
        "## Block diagram",
        "",
        diagram(),
        "",
        "## Pins",
        "",
        pins(),
        "",
        "The DAC codes are static pins. The channel holds no clocked logic.",
        "",
        "## Modes",
        "",
        table(["alc", "Mode", "Use"], [
            ["high", "ambient light cancellation on", "normal operation; every bench runs in this mode"],
            ["low", "ambient light cancellation off, its sink fully off", "a background current then moves the TIA "
             "off its operating point"],
        ]),
        "",
        "`ret` must be tied on the board to the node the photodiode's other side is decoupled to, so that a bump "
        "on the detector's return reaches the signal and the dummy TIA alike.",
        "",
        "## Operating conditions",
        "",
        table(["Parameter", "Min", "Typ", "Max", "Unit"], [
            ["Supply, vdd to vss", "1.14", "1.2", "1.26", "V"],
            ["Temperature", "-40", "27", "85", "C"],
            ["Photodiode capacitance at `iin`", "", "2", "", "pF"],
            ["Echo amplitude", "2", "", "10000", "uA"],
        ]),
        "",
        "Every device is sg13_lv. The benches drive `iin` through 20 Ohm from an ideal photocurrent with 2 pF to "
        "`ret`, which they tie to ground (the `bump` bench drives it), run with `alc` high, and load each stop output with 50 fF and one sg13g2_inv_1 as the TDC input. The corners are:",
        "",
        corner_table(channel),
        "",
        "## Electrical characteristics",
        "",
        "Min and Max are the least and the greatest value over the corners and samples in Conditions, and Typ is "
        "the value at tt, or the median of its samples. All corners are the five listed above. Channel figures come from benches that simulate the "
        "comparators and the threshold DACs from their extracted layouts (capacitance only, fingers merged) and the "
        "TIA, post-amplifier and bias from their schematics, so they are marked extracted core. The sign-off tables "
        "call such a row schematic while any block in it is a schematic. Each figure comes from the bench in its "
        "row, in the run of `signoff/tokstop.toml` named on the first line, or in the run of `signoff/core.toml` "
        "for rows marked core, which simulate the drawn cells alone, extracted.",
        "",
        electrical(channel, core, crossings, model_walk),
        "## Timing interface and walk compensation",
        "",
        "For every echo the TDC records the rising edges of stop1, stop2 and stop3. stop1 and stop3 come from the "
        "low comparator at Vth_L, and stop2 from the high comparator at Vth_U. Two tables, both built from the "
        "calibration amplitudes 2 uA x 5000^(k/12) for k = 0 to 12, map a measured echo to its stop1 delay, and the "
        "corrected arrival time is stop1 minus that delay. Each table is interpolated with a monotone piecewise "
        "cubic and never extrapolated.",
        "",
        "| Mode | Measure | Table | Used for |",
        "|---|---|---|---|",
        "| width | stop3 minus stop1 | Walk_vs_Width, 13 entries | every echo |",
        "| rise-time | stop2 minus stop1 | Walk_vs_Risetime, the entries with one stop2 | echoes with one stop2 |",
        "| combined | rise where the rise-time table applies, width otherwise | both | every echo |",
        "",
        "The width rises strictly with amplitude over the whole range. Above about 1 mA most of it is the channel's "
        "recovery from overload, which drifts with temperature, so a 0.1 ns change of width there moves the "
        "correction by about 20 ps. The rise exists only for echoes that cross Vth_U and comes from the leading "
        "edge, which stays in the linear range. In the combined mode the TDC takes the rise-time table for an echo "
        "with exactly one stop2 whose rise is no longer than the table's longest (a rise shorter than its shortest "
        "takes that entry), and the width table for every other echo. The width mode is the one the residual walk "
        "row binds. The combined mode is meant for a TDC that records all three stops and ranges over temperature "
        "with a table built at one temperature.",
        "",
        "Each channel needs its own table, built at its own corner. Delays below are from the echo's half-rise "
        "point to stop1.",
        "",
        walk_table(channel),
        "",
        "## Typical characteristics",
        "",
        figures(model_walk),
        "## Drawn core",
        "",
        "The two comparators and their threshold DACs are the drawn core. Their input pairs are common-centroid, "
        "and each DAC array is common-centroid by bit.",
        "",
        areas(core),
        "",
        "## Sign-off",
        "",
        f"The runs ended {verdicts}. Checks of `{CHANNEL}`:",
        "",
        checks_table(channel),
        "",
        f"Checks of `{CORE}`:",
        "",
        checks_table(core),
        "",
        f"Checks of `{CROSSINGS}`:",
        "",
        checks_table(crossings),
        "",
        "Planted faults:",
        "",
        faults_table(channel, core),
        "",
        "## Open items",
        "",
        "These items of `signoff/pending` were open when the datasheet was generated:",
        "",
        table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in pending]),
        "",
    ]
    return "\n".join(parts)


def main(arguments):
    parser = argparse.ArgumentParser(description="Writes the datasheet from whole sign-off runs.")
    parser.add_argument("channel", nargs="?", default=os.path.join(ROOT, "build", "signoff", "tokstop"))
    parser.add_argument("core", nargs="?", default=os.path.join(ROOT, "build", "signoff", "core"))
    parser.add_argument("crossings", nargs="?", default=os.path.join(ROOT, "build", "signoff", "crossings"))
    parser.add_argument("--model-walk", default=os.path.join(ROOT, "build", "signoff", "model_walk.sim.model_walk"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "datasheet.md"))
    options = parser.parse_args(arguments)
    text = render(Run(CHANNEL, options.channel), Run(CORE, options.core), Run(CROSSINGS, options.crossings),
                  options.model_walk)
    partial = options.output + ".part"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, options.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        sys.exit(f"datasheet: {error}")
