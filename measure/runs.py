import csv
import datetime
import json
import math
import os
import re
import tomllib

import numpy as np

from measure.waves import MeasureError, read_waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RESIDUAL_HEADER = ["temp_c", "amplitude_ua", "residual_ps"]
RESIDUAL_TEMPS = (-40.0, 27.0, 85.0)
RESIDUAL_AMPLITUDES = 116
TYPICAL = "tt"

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)[,\s]*(?P<rest>.*?)\s*$")
SAMPLE = re.compile(r"(?:^|\s)sample (?P<number>\d+)$")


def read_text(path):
    try:
        with open(path, newline="") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not text") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line}: not a number: {text}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line}: not finite: {text}")
    return value


def split_where(where, corners):
    """(corner, condition, sample) of a values.csv place, such as 'ff_hot vdd=1.14 sample 3'."""
    match = WHERE.match(where)
    if not match or match.group("corner") not in corners:
        return None
    rest = match.group("rest")
    sample = SAMPLE.search(rest)
    if sample:
        rest = rest[:sample.start()].strip(", ")
    return match.group("corner"), rest, int(sample.group("number")) if sample else None


def read_values(path, corners):
    """Lines of a sign-off values.csv as dicts of row, corner, condition, sample, value, unit and netlist."""
    lines = read_text(path).splitlines()
    try:
        fields = list(csv.reader(lines, strict=True))
    except csv.Error as error:
        raise MeasureError(f"{path}: {error}") from None
    if not fields or fields[0] != VALUES_HEADER:
        raise MeasureError(f"{path}: header {fields[0] if fields else 'missing'}, expected {VALUES_HEADER}")

    values = []
    seen = set()
    for line, field in enumerate(fields[1:], start=2):
        if len(field) != len(VALUES_HEADER):
            raise MeasureError(f"{path}:{line}: {len(field)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = field
        place = split_where(where, corners)
        if not row or place is None:
            raise MeasureError(f"{path}:{line}: no row or no known corner in '{row}' at '{where}'")
        if (row, where) in seen:
            raise MeasureError(f"{path}:{line}: {row} at {where} given twice")
        seen.add((row, where))
        corner, condition, sample = place
        values.append({"row": row, "corner": corner, "condition": condition, "sample": sample,
                       "value": number(text, path, line), "unit": unit, "netlist": netlist})
    return values


def summarise(values, corners):
    """Least, typical and greatest value of each row and condition over the corners.

    The typical value is the one at tt, or the median of its samples; it is None where tt was not run.
    """
    groups = {}
    for value in values:
        groups.setdefault((value["row"], value["condition"]), []).append(value)
    summary = {}
    for key, group in groups.items():
        numbers = [value["value"] for value in group]
        typical = [value["value"] for value in group if value["corner"] == TYPICAL]
        samples = {value["corner"]: 0 for value in group}
        for value in group:
            samples[value["corner"]] += value["sample"] is not None
        summary[key] = {
            "least": min(numbers),
            "typical": float(np.median(typical)) if typical else None,
            "greatest": max(numbers),
            "corners": [corner for corner in corners if corner in samples],
            "samples": max(samples.values()),
            "unit": group[0]["unit"],
            "netlist": sorted({value["netlist"] for value in group}),
        }
    return summary


def table_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of a sign-off table.md as dicts keyed by its column names."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise MeasureError(f"{path}: no table with the columns {TABLE_HEADER}")
    if table_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise MeasureError(f"{path}:2: not a table rule")
    rows = []
    for line, text in enumerate(lines[2:], start=3):
        cells = table_cells(text)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise MeasureError(f"{path}:{line}: not a row of {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise MeasureError(f"{path}: no verdict or checks")
    return report


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_config(path, root="."):
    """Corners, benches and rows of a sign-off configuration with its included files.

    Each row records whether it is the configuration's own or comes from an included (locked) file.
    """
    own = read_toml(os.path.join(root, path))
    included = own.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [(name, read_toml(os.path.join(root, name)), False) for name in included] + [(path, own, True)]

    config = {"corners": [], "benches": [], "rows": []}
    for source, part, is_own in parts:
        config["corners"] += part.get("corner", [])
        config["benches"] += part.get("bench", [])
        for row in part.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise MeasureError(f"{source}: a [[spec]] row without a name or figure")
            config["rows"].append(dict(row, own=is_own))
    if not config["corners"]:
        raise MeasureError(f"{path}: no corners")
    return config


def read_pending(path):
    """(key, reason) of each line of a pending list."""
    found = []
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        if not text.strip():
            continue
        fields = text.strip().split(None, 1)
        if len(fields) != 2:
            raise MeasureError(f"{path}:{line}: no reason for {fields[0]}")
        found.append((fields[0], fields[1].strip()))
    return found


def printed_figure(folder, name):
    """The value printed as 'name = number' in a run folder's run.log and post.log (command.log for a command
    bench), or None if it is absent."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    logs = [os.path.join(folder, log) for log in ("run.log", "post.log")]
    if not os.path.exists(logs[0]) and os.path.exists(os.path.join(folder, "command.log")):
        logs = [os.path.join(folder, "command.log")]
    if not os.path.exists(logs[0]):
        raise MeasureError(f"{logs[0]}: no such file")
    found = set()
    for log in logs:
        if not os.path.exists(log):
            continue
        for line, text in enumerate(read_text(log).splitlines(), start=1):
            match = pattern.match(text)
            if match:
                found.add(number(match.group(1), log, line))
    if len(found) > 1:
        raise MeasureError(f"{folder}: {name} printed with {len(found)} different values")
    return found.pop() if found else None


def sample_figures(folder, corner, name, count):
    """The figure printed by each of the count mismatch samples of one corner in a bench's folder."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    try:
        entries = os.listdir(folder)
    except OSError as error:
        raise MeasureError(f"{folder}: {error.strerror}") from error
    numbers = sorted(int(match.group(1)) for match in map(pattern.match, entries) if match)
    if numbers != list(range(1, count + 1)):
        raise MeasureError(f"{folder}: samples {numbers[:3]}..., expected 1 to {count} at {corner}")
    values = []
    for sample in numbers:
        value = printed_figure(os.path.join(folder, f"{corner}_sample_{sample}"), name)
        if value is None:
            raise MeasureError(f"{folder}: sample {sample} printed no {name}")
        values.append(value)
    return np.array(values)


def read_residual(path):
    """Residual walk of a model_walk run as {temperature: (amplitudes in uA, residuals in ps)}."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != RESIDUAL_HEADER:
        raise MeasureError(f"{path}: header {lines[0].split() if lines else 'missing'}, expected {RESIDUAL_HEADER}")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(RESIDUAL_HEADER):
            raise MeasureError(f"{path}:{line}: {len(fields)} values, expected {len(RESIDUAL_HEADER)}")
        rows.append([number(field, path, line) for field in fields])

    curves = {}
    data = np.array(rows).reshape(-1, len(RESIDUAL_HEADER))
    for temperature in RESIDUAL_TEMPS:
        chosen = data[data[:, 0] == temperature]
        order = np.argsort(chosen[:, 1])
        amplitudes = chosen[order, 1]
        if len(amplitudes) != RESIDUAL_AMPLITUDES or np.any(np.diff(amplitudes) <= 0):
            raise MeasureError(f"{path}: {len(amplitudes)} distinct amplitudes at {temperature:g} C, "
                               f"expected {RESIDUAL_AMPLITUDES}")
        curves[temperature] = (amplitudes, chosen[order, 2])
    if len(data) != len(RESIDUAL_TEMPS) * RESIDUAL_AMPLITUDES:
        raise MeasureError(f"{path}: rows at temperatures other than {RESIDUAL_TEMPS}")
    if not np.array_equal(curves[-40.0][0], curves[85.0][0]) or not np.array_equal(curves[-40.0][0], curves[27.0][0]):
        raise MeasureError(f"{path}: the three temperatures use different amplitudes")
    return curves


def read_curve(path, column):
    """Frequency and one column of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    waves = read_waves(path, ("frequency", column))
    return waves["frequency"], waves[column]


def run_root(folder):
    """The sign-off output folder (build/signoff/NAME) that holds a path of its run."""
    folder = os.path.abspath(folder)
    while not os.path.isdir(os.path.join(folder, "spec")):
        parent = os.path.dirname(folder)
        if parent == folder:
            raise MeasureError("no sign-off run folder (one holding spec/) above the given path")
        folder = parent
    return folder


def config_path(name):
    """The configuration file of a run's name: signoff/NAME.toml, or benches/NAME.toml for one run outside ci."""
    for folder in ("signoff", "benches"):
        if os.path.isfile(os.path.join(ROOT, folder, f"{name}.toml")):
            return f"{folder}/{name}.toml"
    return f"signoff/{name}.toml"


def run_name(folder):
    """The command and the date of the sign-off run that wrote a folder, such as
    ('signoff run signoff/tokstop.toml', '2026-12-20')."""
    root = run_root(folder)
    name = os.path.basename(root)
    if ".sim." in name:
        config, bench = name.split(".sim.", 1)
        command = f"signoff sim {config_path(config)} {bench}"
    else:
        command = f"signoff run signoff/{name}.toml"
    for written in ("report.json", os.path.join("spec", "values.csv")):
        path = os.path.join(root, written)
        if os.path.exists(path):
            return command, datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    raise MeasureError(f"{root}: neither report.json nor spec/values.csv")


def channel_source(folder):
    """'extracted core' when a run simulated the comparator and the DAC from their extracted netlists."""
    netlists = os.path.join(run_root(folder), "netlists")
    drawn = ("comparator", "threshold_dac")
    if not os.path.isdir(netlists):
        raise MeasureError(f"{netlists}: no such folder")
    if all(os.path.exists(os.path.join(netlists, f"{cell}.spice")) for cell in drawn) and \
            not any(os.path.exists(os.path.join(netlists, f"{cell}.schematic.spice")) for cell in drawn):
        return "extracted core"
    return "schematic"
