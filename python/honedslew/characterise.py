"""Parameters of the behavioural model, measured on the transistor blocks at one corner."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from .noise import white_floor
from .waveform import MeasurementError, falling_edges, rising_edges

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TEMPLATES = os.path.join(ROOT, "benches", "characterise")
LEVEL_ABOVE = os.path.join(ROOT, "design", "spice", "honedslew.sp")

DECKS = {
    "capacitors": "honedslew characterisation, integrator capacitors in the transfer phase",
    "ota": "honedslew characterisation, OTA cores with their outputs held",
    "comparator": "honedslew characterisation, comparator threshold and decision time",
}
CORES = {"ota1": ("xota1.xota", "ota"), "ota2": ("xota2.xota", "ota2")}   # inner cell of each core in ota.sp, and its name
LOOPS = {"ota1": ("cs1", "ci1", "cl1"), "ota2": ("cs2", "ci2", "cl2")}

LOW_FREQUENCY = 1.0        # Hz, resistive parts
HIGH_FREQUENCY = 1e3       # Hz, capacitive parts
FLICKER_FREQUENCY = 1.0    # Hz
THRESHOLD_RESOLUTION = 1e-4
SEARCH_ENDS = (-0.1, 0.1)  # V, the ends of the threshold search in comparator.sp

INPUT_GRID = np.round(np.concatenate([
    np.arange(-400, -50, 10), np.arange(-50, 50, 1), np.arange(50, 401, 10)]) * 1e-3, 6)


# RAW FILES

def read_raw(path):
    """The plots of an ngspice ASCII raw file, each a dict of lower-case vector name to array."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file; did the deck reach its write line?") from None
    plots, index = [], 0
    try:
        while index < len(lines):
            if not lines[index].startswith("Title:"):
                index += 1
                continue
            header = {}
            while not lines[index].startswith("Variables:"):
                key, _, value = lines[index].partition(":")
                header[key.strip()] = value.strip()
                index += 1
            count, points = int(header["No. Variables"]), int(header["No. Points"])
            names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
            index += 1 + count
            if lines[index].strip() != "Values:":
                raise ValueError("no Values line after the variables")
            index += 1
            values = []
            while len(values) < count * points:
                fields = lines[index].split()
                index += 1
                if not fields:
                    continue
                parts = fields[-1].split(",")
                values.append(complex(float(parts[0]), float(parts[1]) if len(parts) > 1 else 0.0))
            table = np.array(values).reshape(points, count).T
            if "complex" not in header.get("Flags", ""):
                table = table.real
            plots.append(dict(zip(names, table)))
    except (ValueError, KeyError, IndexError) as error:
        raise MeasurementError(f"{path}: unreadable raw file ({error})") from None
    if not plots:
        raise MeasurementError(f"{path}: no plot in the file")
    for plot in plots:
        for name, vector in plot.items():
            if not np.all(np.isfinite(vector)):
                raise MeasurementError(f"{path}: {name} holds nan or inf")
    return plots


def vector(plot, name):
    """A vector of a plot by name, with or without the v() or i() that ngspice puts around it."""
    name = name.lower()
    for key in (name, f"i({name})", f"v({name})"):
        if key in plot:
            return plot[key]
    raise MeasurementError(f"no vector {name} (has {', '.join(sorted(plot)[:8])} ...)")


def half_difference(plot, positive, negative):
    return (vector(plot, positive) - vector(plot, negative)) / 2


def at_frequency(plot, values, frequency):
    frequencies = vector(plot, "frequency").real
    index = int(np.argmin(np.abs(np.log(frequencies / frequency))))
    if abs(frequencies[index] / frequency - 1) > 1e-6:
        raise MeasurementError(f"no point at {frequency:g} Hz (has {', '.join(f'{f:g}' for f in frequencies)})")
    return values[index]


# NETLIST

def input_pair(netlist, cell="ota", tail="tail", inputs=("inp", "inn")):
    """Devices of the cell that carry its tail current: gate on an input, one diffusion on the tail.

    The current of each is read from its kit model instance, so the names and models are returned. The
    pair is used rather than the tail sinks because the sinks are drawn as vector instances (MT[4]) in
    the schematic, and ngspice saves nothing for a device whose name holds brackets.
    """
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    devices, gates = [], set()
    for line in match.group(0).splitlines()[1:]:
        fields = line.split()
        if len(fields) < 6 or fields[0][0].lower() not in "xm" or "fet" not in fields[5].lower():
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate in inputs and tail in (drain, source):
            devices.append((fields[0].lower(), fields[5].lower()))
            gates.add(gate)
    missing = sorted(set(inputs) - gates)
    if missing:
        raise MeasurementError(f"no device of {cell} joins {' or '.join(missing)} to {tail}")
    return devices


def tail_probes(path, devices):
    """ngspice names of the drain currents of the devices, inside the instance at path."""
    return [f"@m.{path}.{name}.m{model}[id]" for name, model in devices]


def tail_current(plot, probes):
    """The sum of the pair currents. ngspice reports each as a magnitude, whichever way round it is drawn."""
    return sum(np.abs(vector(plot, probe)) for probe in probes)


# CAPACITORS

def capacitance(current, frequency, drive):
    """The capacitance that draws current (complex, A) at frequency from a node driven by drive volts."""
    value = float(np.imag(current)) / (2 * math.pi * frequency * drive)
    if value <= 0:
        raise MeasurementError(f"capacitance {value:g} F is not positive; a source reads the wrong way round")
    return value


def capacitors(plots, frequency=HIGH_FREQUENCY):
    """Cs, Ci and the output load of each integrator, per side, from the four differential drives.

    Each summing node or output pair is driven with 0.5 V a side. A source that drives a node reads minus
    the current into the node, and one that holds a node at ac ground reads the current arriving there.
    """
    found = {}
    for stage in ("1", "2"):
        output, summing = plots[f"output{stage}"], plots[f"summing{stage}"]
        total = capacitance(-at_frequency(output, half_difference(output, f"vx{stage}p", f"vx{stage}n"), frequency),
                            frequency, 0.5)
        integrating = capacitance(at_frequency(output, half_difference(output, f"vsum{stage}p", f"vsum{stage}n"),
                                               frequency), frequency, 0.5)
        sampling = capacitance(at_frequency(summing, half_difference(summing, "vrefp_source", "vrefn_source"),
                                            frequency), frequency, 0.5)
        if total <= integrating:
            raise MeasurementError(f"the output of integrator {stage} carries {total:g} F, no more than its Ci")
        found[f"cs{stage}"], found[f"ci{stage}"], found[f"cl{stage}"] = sampling, integrating, total - integrating
    return found


# OTA SMALL SIGNAL

def small_signal(input_plot, output_plot, outputs, inputs):
    """Transconductance, output resistance and capacitance per side, and input capacitance per side.

    input_plot has the differential input driven with 1 V and the outputs held, output_plot the outputs
    driven with 0.5 V a side and the inputs held. outputs and inputs name the sources that hold the
    outputs and drive the inputs, positive side first.
    """
    current = half_difference(input_plot, *outputs)
    transconductance = float(at_frequency(input_plot, current, LOW_FREQUENCY).real)
    admittance = -half_difference(output_plot, *outputs) / 0.5
    conductance = float(at_frequency(output_plot, admittance, LOW_FREQUENCY).real)
    if transconductance <= 0:
        raise MeasurementError(f"transconductance {transconductance:g} S is not positive; the output current reads reversed")
    if conductance <= 0:
        raise MeasurementError(f"output conductance {conductance:g} S is not positive")
    drive = half_difference(input_plot, *inputs)
    return {
        "dc_gain": 2 * transconductance / conductance,
        "output_resistance": 1 / conductance,
        "transconductance": transconductance,
        "input_capacitance": capacitance(-at_frequency(input_plot, drive, HIGH_FREQUENCY), HIGH_FREQUENCY, 0.5),
        "output_capacitance": capacitance(at_frequency(output_plot, admittance, HIGH_FREQUENCY) * 0.5,
                                          HIGH_FREQUENCY, 0.5),
    }


def loop_crossing(transconductance, input_capacitance, output_capacitance, sampling, integrating, load):
    """Unity-gain frequency of the transfer-phase loop of an integrator, in Hz.

    Each output moves 2 gm times the summing-node voltage into its load, Ci in series with the summing node
    in parallel with the rest, and a fraction beta = Ci / (Ci + Cs + Cin) of it returns.
    """
    summing = sampling + input_capacitance
    feedback = integrating / (integrating + summing)
    effective = load + output_capacitance + integrating * summing / (integrating + summing)
    return 2 * transconductance * feedback / (2 * math.pi * effective)


# OTA NOISE

def flicker_at(frequency, density, white, at=FLICKER_FREQUENCY):
    """The flicker part of the input-referred density at one frequency, with the white floor removed."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise record needs two or more rising frequencies")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the noise record ({frequency[0]:g} to {frequency[-1]:g} Hz) does not reach {at:g} Hz")
    total = math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))
    if total < white:
        raise MeasurementError(f"the density at {at:g} Hz ({total:g}) lies below the white floor ({white:g})")
    return math.sqrt(total ** 2 - white ** 2)


# OTA CURVES

def sample_curves(plot, outputs, probes, grid=INPUT_GRID):
    """Tail current and output current of a core on the input grid, from the record of a slow input ramp."""
    differential = vector(plot, "diff")
    if np.any(np.diff(differential) <= 0):
        raise MeasurementError("the differential input of the curve record does not rise at every step")
    if grid[0] < differential[0] - 1e-9 or grid[-1] > differential[-1] + 1e-9:
        raise MeasurementError(f"the ramp ({differential[0]:g} to {differential[-1]:g} V) does not cover "
                               f"{grid[0]:g} to {grid[-1]:g} V")
    output = half_difference(plot, *outputs)
    return {
        "input": [float(value) for value in grid],
        "tail": [float(value) for value in np.interp(grid, differential, tail_current(plot, probes))],
        "output_current": [float(value) for value in np.interp(grid, differential, output)],
    }


def curve_value(curve, name, at):
    inputs = np.asarray(curve["input"])
    if not inputs[0] <= at <= inputs[-1]:
        raise MeasurementError(f"{at:g} V lies outside the curve")
    return float(np.interp(at, inputs, curve[name]))


# SWING

def swing(levels, gains):
    """The largest differential output level at which the gain is still half that at level 0.

    The crossing is interpolated on each side of zero, and the smaller magnitude of the two is returned.
    """
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or levels.size == 0:
        raise MeasurementError("the swing record needs one gain for every level")
    zero = np.nonzero(np.abs(levels) < 1e-9)[0]
    if zero.size != 1:
        raise MeasurementError("the swing record needs exactly one point at level 0")
    half = gains[zero[0]] / 2
    if half <= 0:
        raise MeasurementError(f"the gain at level 0 ({2 * half:g}) is not positive")
    sides = []
    for sign in (1, -1):
        side = sign * levels > 0
        magnitude = np.concatenate([[0.0], np.abs(levels[side])])
        gain = np.concatenate([[2 * half], gains[side]])
        order = np.argsort(magnitude)
        magnitude, gain = magnitude[order], gain[order]
        below = np.nonzero(gain < half)[0]
        if below.size == 0:
            raise MeasurementError(f"the gain stays above half up to {sign * magnitude[-1]:+g} V, the end of the sweep")
        index = below[0]
        fraction = (gain[index - 1] - half) / (gain[index - 1] - gain[index])
        sides.append(magnitude[index - 1] + fraction * (magnitude[index] - magnitude[index - 1]))
    return min(sides)


def swing_record(plots, outputs):
    """Levels and differential gains from the swing runs, one plot a level.

    Each run drives the input at 0 degrees and the outputs at 90 degrees, so that the output current is
    gm - j G / 2 per side, with G the output conductance, and the gain 2 gm / G is -Re / Im.
    """
    levels, gains = [], []
    for plot in plots:
        current = complex(half_difference(plot, *outputs)[0])
        if current.imag >= 0:
            raise MeasurementError(f"the output conductance at level {float(np.real(vector(plot, 'level')[0])):g} V "
                                   "is not positive")
        levels.append(float(np.real(vector(plot, "level")[0])))
        gains.append(-current.real / current.imag)
    return levels, gains


# COMPARATOR

def read_decisions(log):
    """(prime, level, q) of every 'decision' line that the comparator deck prints."""
    records = []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["decision"]:
            continue
        if len(fields) != 4:
            raise MeasurementError(f"garbled decision line {line!r}")
        try:
            records.append(tuple(float(field) for field in fields[1:]))
        except ValueError:
            raise MeasurementError(f"garbled decision line {line!r}") from None
    if not records:
        raise MeasurementError("the comparator log has no decision lines")
    return records


def threshold(records, supply, ends=SEARCH_ENDS, resolution=THRESHOLD_RESOLUTION):
    """The input level that separates low and high decisions of one search, midway between the closest two."""
    low = [level for _, level, q in records if q < supply / 2]
    high = [level for _, level, q in records if q >= supply / 2]
    if not any(abs(level - ends[0]) < 1e-9 for level in low) or not any(abs(level - ends[1]) < 1e-9 for level in high):
        raise MeasurementError(f"the search does not decide low at {ends[0]:g} V and high at {ends[1]:g} V; "
                               "the threshold lies outside it")
    if max(low) >= min(high):
        raise MeasurementError(f"a decision is low at {max(low):g} V but high at {min(high):g} V")
    if min(high) - max(low) > resolution:
        raise MeasurementError(f"the search ends {min(high) - max(low):g} V wide, over {resolution:g} V")
    return (max(low) + min(high)) / 2


def thresholds(records, supply):
    """Threshold after a low decision and after a high one, from the sign of each search's first decision."""
    after_low = [record for record in records if record[0] < 0]
    after_high = [record for record in records if record[0] > 0]
    if not after_low or not after_high:
        raise MeasurementError("the comparator log needs a search after a low and after a high decision")
    return threshold(after_low, supply), threshold(after_high, supply)


def decision_times(plot, supply, rising, falling):
    """Decision times of the four timed cycles and the regeneration time constant.

    The cycles after the first decide at 1 mV above the rising threshold, 1 mV below the falling one, and
    then 10 mV beyond each. Each time runs from the clock crossing half the supply to q crossing it. The
    time constant is the extra time per e-fold of smaller overdrive, the larger of the two directions.
    """
    time, clock, q, level = (np.real(vector(plot, name)) for name in ("time", "clk", "q", "level"))
    edges = rising_edges(time, clock, supply / 2)
    if edges.size < 5:
        raise MeasurementError(f"the timing record has {edges.size} clock edges, not 5")
    ups, downs = rising_edges(time, q, supply / 2), falling_edges(time, q, supply / 2)
    times, overdrives = [], []
    for cycle, (edges_of_q, reference) in enumerate([(ups, rising), (downs, falling), (ups, rising), (downs, falling)],
                                                    start=1):
        start, stop = edges[cycle], edges[cycle + 1] if cycle + 1 < edges.size else time[-1]
        after = edges_of_q[(edges_of_q > start) & (edges_of_q < stop)]
        if after.size == 0:
            raise MeasurementError(f"q does not change after clock edge {cycle} at {start:g} s")
        times.append(float(after[0] - start))
        overdrives.append(abs(float(np.interp(start, time, level)) - reference))
    constants = []
    for near, far in ((0, 2), (1, 3)):
        if times[near] <= times[far] or overdrives[far] <= overdrives[near]:
            raise MeasurementError(f"the decision at {overdrives[near] * 1e3:.3g} mV ({times[near]:g} s) is not slower "
                                   f"than at {overdrives[far] * 1e3:.3g} mV ({times[far]:g} s)")
        constants.append((times[near] - times[far]) / math.log(overdrives[far] / overdrives[near]))
    return {"decision_time": max(times[0], times[1]), "regeneration_time_constant": max(constants)}


# RUNS

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; run this as a signoff command bench")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(found[name]):
            raise MeasurementError(f"{name} names {found[name]}, which does not exist")
    try:
        found["vdd"], found["temp"] = float(found["SIGNOFF_VDD"]), float(found["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasurementError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return found


def write_decks(folder, header, netlist, probes):
    """The decks and the .spiceinit that sets one thread and lists the tail probes of each core."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        for index, core in enumerate(CORES, start=1):
            handle.write(f"set tail{index} = ( {' '.join(probes[core])} )\n")
    for name, title in DECKS.items():
        with open(os.path.join(TEMPLATES, f"{name}.sp")) as handle:
            body = handle.read()
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(f"{title}\n\n.include {header}\n.include {netlist}\n.include {LEVEL_ABOVE}\n\n{body}")


def log_failure(log):
    """The first line of an ngspice log that reports a failed analysis, or None."""
    failure = re.search(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", log)
    return failure.group(1).strip() if failure else None


def run_deck(folder, name):
    """Run one deck in batch mode and return its log. ngspice exits 0 after a failed analysis, so the log is read too."""
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as handle:
        log = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited {result.returncode} on {name}.sp (see {log_path})")
    failure = log_failure(log)
    if failure:
        raise MeasurementError(f"{name}.sp: {failure} (see {log_path})")
    return log


def characterise(folder, header, netlist, supply):
    with open(netlist) as handle:
        text = handle.read()
    probes = {core: tail_probes(path, input_pair(text, cell)) for core, (path, cell) in CORES.items()}
    write_decks(folder, header, netlist, probes)

    run_deck(folder, "capacitors")
    found = {"capacitors": capacitors({name: read_raw(os.path.join(folder, f"{name}.raw"))[0]
                                       for name in ("output1", "summing1", "output2", "summing2")})}

    run_deck(folder, "ota")
    raw = {name: read_raw(os.path.join(folder, f"{name}.raw"))
           for name in ("transfer_input", "transfer_output", "transfer_curves", "hold_curves",
                        "swing", "noise1", "noise2")}
    for index, core in enumerate(CORES, start=1):
        outputs, inputs = (f"voutp{index}", f"voutn{index}"), (f"e.xdrive{index}.einp", f"e.xdrive{index}.einn")
        block = small_signal(raw["transfer_input"][0], raw["transfer_output"][0], outputs, inputs)
        sampling, integrating, load = (found["capacitors"][name] for name in LOOPS[core])
        crossing = loop_crossing(block["transconductance"], block["input_capacitance"], block["output_capacitance"],
                                 sampling, integrating, load)
        noise = raw[f"noise{index}"][0]
        frequency, density = vector(noise, "frequency"), vector(noise, "inoise_spectrum")
        block["input_noise_density"] = white_floor(frequency, density, crossing)
        block["flicker_noise_at_1hz"] = flicker_at(frequency, density, block["input_noise_density"])
        block["boost"] = sample_curves(raw["transfer_curves"][0], outputs, probes[core])
        block["hold"] = sample_curves(raw["hold_curves"][0], outputs, probes[core])
        block["quiescent_tail"] = curve_value(block["boost"], "tail", 0.0)
        block["swing"] = swing(*swing_record(raw["swing"], outputs))
        block["loop_crossing"] = crossing
        found[core] = block

    log = run_deck(folder, "comparator")
    rising, falling = thresholds(read_decisions(log), supply)
    timing = decision_times(read_raw(os.path.join(folder, "timing.raw"))[0], supply, rising, falling)
    found["comparator"] = {"offset": (rising + falling) / 2, "hysteresis": (rising - falling) / 2,
                           "regeneration_time_constant": timing["regeneration_time_constant"],
                           "decision_time": timing["decision_time"]}
    return found


# REPORT

OTA_KEYS = ("dc_gain", "output_resistance", "transconductance", "input_capacitance", "output_capacitance",
            "quiescent_tail", "swing", "input_noise_density", "flicker_noise_at_1hz", "boost", "hold")


def parameter_file(found, corner, supply, temperature):
    """The parameter file in the layout that the model reads, SI units throughout."""
    for core in CORES:
        lengths = {len(found[core][phase][key]) for phase in ("boost", "hold") for key in ("input", "tail", "output_current")}
        if len(lengths) != 1:
            raise MeasurementError(f"the curves of {core} differ in length ({sorted(lengths)})")
    document = {
        "corner": corner, "vdd": supply, "temp": temperature,
        "capacitors": {name: found["capacitors"][name] for name in ("cs1", "ci1", "cl1", "cs2", "ci2", "cl2")},
        **{core: {key: found[core][key] for key in OTA_KEYS} for core in CORES},
        "comparator": {key: found["comparator"][key] for key in ("offset", "regeneration_time_constant", "decision_time")},
    }
    check_finite(document)
    return document


def check_finite(value, path="parameters"):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{path}.{key}")
    elif isinstance(value, list):
        if not value:
            raise MeasurementError(f"{path} is empty")
        for index, item in enumerate(value):
            check_finite(item, f"{path}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise MeasurementError(f"{path} is {value}")
    elif not isinstance(value, str):
        raise MeasurementError(f"{path} has no value")


def report_lines(found):
    """Every parameter as a 'name = value' line, in the units that an engineer reads them in."""
    lines = [f"{name}_ff = {found['capacitors'][name] * 1e15:.4g}" for name in ("cs1", "ci1", "cl1", "cs2", "ci2", "cl2")]
    for core in CORES:
        block = found[core]
        lines += [
            f"{core}_dc_gain_db = {20 * math.log10(block['dc_gain']):.4g}",
            f"{core}_output_resistance_gohm = {block['output_resistance'] * 1e-9:.4g}",
            f"{core}_transconductance_ns = {block['transconductance'] * 1e9:.4g}",
            f"{core}_input_capacitance_ff = {block['input_capacitance'] * 1e15:.4g}",
            f"{core}_output_capacitance_ff = {block['output_capacitance'] * 1e15:.4g}",
            f"{core}_quiescent_tail_na = {block['quiescent_tail'] * 1e9:.4g}",
            f"{core}_swing_v = {block['swing']:.4g}",
            f"{core}_input_noise_density_nv_rthz = {block['input_noise_density'] * 1e9:.4g}",
            f"{core}_flicker_noise_at_1hz_uv_rthz = {block['flicker_noise_at_1hz'] * 1e6:.4g}",
            f"{core}_loop_crossing_khz = {block['loop_crossing'] * 1e-3:.4g}",
        ]
        for phase in ("boost", "hold"):
            for at in (0.1, 0.4):
                millivolts = round(at * 1e3)
                lines += [f"{core}_{phase}_tail_at_{millivolts}mv_na = {curve_value(block[phase], 'tail', at) * 1e9:.4g}",
                          f"{core}_{phase}_output_current_at_{millivolts}mv_na = "
                          f"{curve_value(block[phase], 'output_current', at) * 1e9:.4g}"]
    comparator = found["comparator"]
    lines += [
        f"comparator_offset_mv = {comparator['offset'] * 1e3:.4g}",
        f"comparator_hysteresis_mv = {comparator['hysteresis'] * 1e3:.4g}",
        f"comparator_regeneration_time_constant_ns = {comparator['regeneration_time_constant'] * 1e9:.4g}",
        f"comparator_decision_time_ns = {comparator['decision_time'] * 1e9:.4g}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="block characterisation at the corner that signoff sets")
    parser.add_argument("--out", required=True, help="parameter file to write (JSON)")
    args = parser.parse_args(argv)
    try:
        settings = environment()
        found = characterise(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                             settings["vdd"])
        document = parameter_file(found, settings["SIGNOFF_CORNER"], settings["vdd"], settings["temp"])
        lines = report_lines(found)
        with open(args.out, "w") as handle:
            json.dump(document, handle, indent=1)
            handle.write("\n")
    except (MeasurementError, OSError) as error:
        print(f"error: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: parameters at {settings['SIGNOFF_CORNER']} ({settings['vdd']:g} V, {settings['temp']:g} C), "
          f"written to {args.out}")
    for line in lines:
        print(line)
    print(f"characterise_cpu_s = {usage.ru_utime + usage.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
