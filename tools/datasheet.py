"""Tables and plots of the datasheet from one `signoff run` of each configuration.

python3 tools/datasheet.py --run build/signoff --label "..." writes doc/datasheet_*.rst and doc/datasheet_*.png.
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from honedslew.waveform import MeasurementError, logged_value  # noqa: E402
CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGURATIONS = (("honedslew", "signoff/honedslew.toml"), ("ota_core", "signoff/ota_core.toml"))
BLOCKS = (("ota1", "OTA1 with its CMFB and adaptive bias"), ("ota2", "OTA2 with its CMFB and adaptive bias"),
          ("clk", "clkgen"), ("bias", "bias, with the 5 nA reference"), ("cmp", "comparator"),
          ("int", "integrator switches"))
FIGURE_SIZE = (6.4, 3.6)
DPI = 100


class DatasheetError(Exception):
    pass


# READING

def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; run signoff first") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: expected the columns row, where, value, unit, netlist")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: {row['row']} at {row['where']} has no number ({row['value']!r})") from None
    return rows


def read_rows(config):
    """Rows of a configuration and the limits files it includes: name to (about, min, max, stretch, figure)."""
    rows = {}
    pending = [os.path.join(ROOT, config)]
    while pending:
        with open(pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(os.path.join(ROOT, data["include"]))
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_csv_columns(path, names):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or any(name not in reader.fieldnames for name in names):
                raise DatasheetError(f"{path}: expected the columns {', '.join(names)}")
            rows = list(reader)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    if not rows:
        raise DatasheetError(f"{path}: no data")
    try:
        return [np.array([float(row[name]) for row in rows]) for name in names]
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


def logged(path, name):
    try:
        return logged_value(path, name)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def run_folder(run, config, bench, name):
    path = os.path.join(run, config, "spec", bench, name)
    if not os.path.isdir(path):
        raise DatasheetError(f"{path}: no such run folder")
    return path


# TABLES

def source(row, bench, netlist):
    """Where a figure comes from. signoff names a run whose blocks are partly drawn after its schematic blocks."""
    if row == "model_agreement":
        return "model against transistors (extracted core)"
    if bench == "model":
        return "model, parameters from the extracted core and schematics"
    if netlist == "configured":
        return "RTL and routed flow"
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic":
        return "transistors, extracted core and schematics"
    raise DatasheetError(f"row {row}: unknown netlist kind {netlist!r}")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + (" (stretch)" if spec.get("stretch") else "")


def status(spec, value):
    if "min" in spec and value < spec["min"]:
        return "missed"
    if "max" in spec and value > spec["max"]:
        return "missed"
    return "met" if ("min" in spec or "max" in spec) else "printed"


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def row_table(run):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 22 12 8 14", "",
             "   * - Row", "     - Limit", "     - Where", "     - Value", "     - Status", "     - Source"]
    for name, config in CONFIGURATIONS:
        specs = read_rows(config)
        for row in read_values(os.path.join(run, name)):
            spec = specs.get(row["row"])
            if spec is None:
                raise DatasheetError(f"values.csv of {name} names a row {row['row']} that no configuration holds")
            bench = spec["figure"].split(".")[0]
            unit = f" {row['unit']}" if row["unit"] else ""
            lines += [f"   * - {spec.get('about', row['row'])}", f"     - {limit_text(spec)}",
                      f"     - {row['where']}", f"     - {number(row['value'])}{unit}",
                      f"     - {status(spec, row['value'])}", f"     - {source(row['row'], bench, row['netlist'])}"]
    return lines


def power_table(run):
    log = os.path.join(run_folder(run, "honedslew", "modulator", "tt_input_fs_0.0"), "run.log")
    supply = 1.8
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Current (nA)", "     - Power (nW)"]
    total = 0.0
    for key, label in BLOCKS:
        current = logged(log, f"current_{key}_na")
        total += current
        lines += [f"   * - {label}", f"     - {current:.1f}", f"     - {current * supply:.1f}"]
    lines += ["   * - total", f"     - {total:.1f}", f"     - {total * supply:.1f}"]
    return lines


PARAMETERS = (
    ("ota1", "dc_gain", "OTA1 dc gain", "dB", lambda value: 20 * math.log10(value)),
    ("ota1", "transconductance", "OTA1 transconductance", "nS", lambda value: value * 1e9),
    ("ota1", "output_resistance", "OTA1 output resistance", "GOhm", lambda value: value / 1e9),
    ("ota1", "quiescent_tail", "OTA1 quiescent tail", "nA", lambda value: value * 1e9),
    ("ota1", "swing", "OTA1 swing", "V", lambda value: value),
    ("ota1", "input_noise_density", "OTA1 white noise", "nV/rtHz", lambda value: value * 1e9),
    ("ota1", "flicker_noise_at_1hz", "OTA1 flicker noise at 1 Hz", "uV/rtHz", lambda value: value * 1e6),
    ("ota2", "dc_gain", "OTA2 dc gain", "dB", lambda value: 20 * math.log10(value)),
    ("ota2", "transconductance", "OTA2 transconductance", "nS", lambda value: value * 1e9),
    ("ota2", "quiescent_tail", "OTA2 quiescent tail", "nA", lambda value: value * 1e9),
    ("ota2", "swing", "OTA2 swing", "V", lambda value: value),
    ("capacitors", "cs1", "Cs1", "pF", lambda value: value * 1e12),
    ("capacitors", "ci1", "Ci1", "pF", lambda value: value * 1e12),
    ("capacitors", "cl1", "CL1", "pF", lambda value: value * 1e12),
    ("capacitors", "cs2", "Cs2", "pF", lambda value: value * 1e12),
    ("capacitors", "ci2", "Ci2", "pF", lambda value: value * 1e12),
    ("comparator", "offset", "comparator offset", "mV", lambda value: value * 1e3),
    ("comparator", "regeneration_time_constant", "comparator regeneration time constant", "ns", lambda value: value * 1e9),
)


def model_parameters(run, corner):
    path = os.path.join(run_folder(run, "honedslew", "model", corner), "parameters.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def boost_at(block, millivolts):
    curve = block["boost"]
    return float(np.interp(millivolts / 1e3, curve["input"], curve["tail"]))


def parameter_table(run):
    data = {corner: model_parameters(run, corner) for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Unit",
             *[f"     - {corner}" for corner in CORNERS]]
    for group, key, label, unit, convert in PARAMETERS:
        lines += [f"   * - {label}", f"     - {unit}"]
        for corner in CORNERS:
            try:
                lines.append(f"     - {number(convert(data[corner][group][key]))}")
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"model parameters of {corner}: {group}.{key} ({error})") from None
    for millivolts in (50, 200):
        lines += [f"   * - OTA1 tail at {millivolts} mV input, p2", "     - nA"]
        lines += [f"     - {number(boost_at(data[corner]['ota1'], millivolts) * 1e9)}" for corner in CORNERS]
    return lines


MODEL_FIGURES = (
    ("sndr_db", "SNDR, -6 dBFS (dB)"),
    ("sndr_constant_tail_db", "SNDR with a constant tail at the quiescent current (dB)"),
    ("sndr_advantage_db", "advantage of the adaptive bias (dB)"),
    ("sndr_fast_clock_db", "SNDR at 65.536 kHz (dB)"),
    ("sndr_ideal_slew_db", "SNDR with unlimited slew rate (dB)"),
    ("sndr_ideal_gain_db", "SNDR with unlimited dc gain (dB)"),
    ("slew_margin_factor", "slew rate division for a 3 dB loss"),
    ("gain_margin_factor", "dc gain division for a 3 dB loss"),
)


def model_figures(run):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", *[f"     - {corner}" for corner in CORNERS]]
    logs = {corner: os.path.join(run_folder(run, "honedslew", "model", corner), "command.log") for corner in CORNERS}
    for name, label in MODEL_FIGURES:
        lines.append(f"   * - {label}")
        lines += [f"     - {number(logged(logs[corner], name))}" for corner in CORNERS]
    lines.append("   * - dominant")
    for corner in CORNERS:
        with open(logs[corner], errors="replace") as handle:
            found = re.findall(r"(?m)^dominant:\s*(.+)$", handle.read())
        if not found:
            raise DatasheetError(f"{logs[corner]}: no 'dominant:' line")
        lines.append(f"     - {found[-1].split(' (')[0]}")
    return lines


# PLOTS

def plot_spectrum(run, out):
    folder = run_folder(run, "honedslew", "model", "tt")
    frequency, level = read_csv_columns(os.path.join(folder, "model_spectrum.csv"), ("frequency_hz", "level_dbfs"))
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    keep = frequency > 0
    axes.semilogx(frequency[keep], level[keep], linewidth=0.6)
    axes.axvline(250, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS, Hann window)")
    axes.set_title("Model output spectrum, -6 dBFS sine, tt")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out)


def plot_level(run, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        folder = run_folder(run, "honedslew", "model", corner)
        level, sndr = read_csv_columns(os.path.join(folder, "model_sndr_level.csv"), ("input_dbfs", "sndr_db"))
        axes.plot(level, sndr, marker="o", label=corner)
    axes.axhline(62, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR in 250 Hz (dB)")
    axes.set_title("Model SNDR against input level")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, out)


def plot_slew_gain(run, out):
    figure, (slew_axes, gain_axes) = plt.subplots(1, 2, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1]), sharey=True)
    for corner in CORNERS:
        folder = run_folder(run, "honedslew", "model", corner)
        scale, sndr = read_csv_columns(os.path.join(folder, "model_sndr_slew.csv"), ("slew_scale", "sndr_db"))
        slew_axes.semilogx(scale, sndr, marker="o", label=corner)
        gain, sndr = read_csv_columns(os.path.join(folder, "model_sndr_gain.csv"), ("gain_db", "sndr_db"))
        gain_axes.plot(gain, sndr, marker="o", label=corner)
    for axes in (slew_axes, gain_axes):
        axes.axhline(62, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
    slew_axes.set_xlabel("slew rate / characterised")
    slew_axes.set_ylabel("SNDR (dB)")
    gain_axes.set_xlabel("OTA dc gain (dB)")
    slew_axes.legend()
    figure.suptitle("Model SNDR against slew rate and dc gain")
    save(figure, out)


def plot_agreement(run, out):
    folder = run_folder(run, "honedslew", "agreement", "tt_input_fs_0.0")
    columns = ("cycle", "x1_fs", "x2_fs", "model_x1_fs", "model_x2_fs")
    cycle, x1, x2, model_x1, model_x2 = read_csv_columns(os.path.join(folder, "agreement.csv"), columns)
    figure, axes = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] * 1.2), sharex=True)
    for row, (name, transistor, model) in enumerate((("x1", x1, model_x1), ("x2", x2, model_x2))):
        axes[row].step(cycle, transistor, where="post", label="transistors (extracted core)", linewidth=0.8)
        axes[row].step(cycle, model, where="post", label="model", linewidth=0.8, linestyle="--")
        axes[row].set_ylabel(f"{name} (FS)")
        axes[row].grid(True, linewidth=0.3)
    axes[0].legend(fontsize="small", loc="upper right")
    axes[1].set_xlabel("cycle")
    figure.suptitle("Integrator states at each decision, tt, input 0")
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables and plots from a signoff run")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder holding honedslew/ and ota_core/ of signoff run")
    parser.add_argument("--label", required=True, help="the run that made the figures, as the tables name it")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        tables = {
            "rows": row_table(args.run),
            "power": power_table(args.run),
            "parameters": parameter_table(args.run),
            "model": model_figures(args.run),
        }
        plot_spectrum(args.run, os.path.join(args.out, "datasheet_spectrum.png"))
        plot_level(args.run, os.path.join(args.out, "datasheet_sndr_level.png"))
        plot_slew_gain(args.run, os.path.join(args.out, "datasheet_sndr_slew_gain.png"))
        plot_agreement(args.run, os.path.join(args.out, "datasheet_agreement.png"))
    except DatasheetError as error:
        print(f"error: {error}")
        return 1

    tables["run"] = [f".. |run| replace:: {args.label}"]
    for name, lines in tables.items():
        header = [f".. Generated by tools/datasheet.py (make datasheet) from {args.label}. Do not edit.", ""]
        with open(os.path.join(args.out, f"datasheet_{name}.rst"), "w") as handle:
            handle.write("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
