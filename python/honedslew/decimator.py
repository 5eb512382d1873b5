"""Sinc3 reference words, test vectors and the decimator benches in Icarus and Verilator."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

DECIMATION = 32
ORDER = 3
MIDSCALE = 16384            # word at full scale, 2^14
PARTIAL_SLOTS = 2           # word slots after reset whose window is partly filled, with valid low

SINE_CYCLES = 8192
SINE_AMPLITUDE = 0.5        # -6 dBFS
SINE_PERIODS = 13           # 52 Hz at 32.768 kHz
DC_CYCLES = 2048
DC_LEVELS = {"dc_low": -0.9, "dc_high": 0.9}
BURST = ((1, 300), (0, 300), (1, 700), (0, 1000))
RESET_SEGMENTS = ((0, 1000), (4000, 4400))  # sine bits fed after the first and the second reset

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "design" / "rtl" / "honedslew_sinc3.sv"
BENCH = ROOT / "benches" / "decimator" / "sinc3_tb.sv"
RESET_BENCH = ROOT / "benches" / "decimator" / "reset_tb.sv"


# REFERENCE

def sinc3_taps(decimation=DECIMATION, order=ORDER):
    """Impulse response of the CIC, 3 (R - 1) + 1 taps summing to R^3."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(decimation, dtype=np.int64))
    return taps


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("a bitstream must be a non-empty list of bits")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("the bitstream holds values other than 0 and 1")
    return bits.astype(np.int64)


def word_ends(count, decimation=DECIMATION):
    """Index of the newest bit of each word that count bits complete.

    Bit 0 is the first bit sampled after reset, and word k ends with the last bit of slot k, bit 32 k + 31.
    """
    return np.arange(decimation - 1, count, decimation)


def reference_words(bits):
    """Every word from reset on, partial windows included, as the decimator computes them.

    A word is 16384 times the weighted mean of 2 bs - 1 over its window, which is the tap sum over the ones
    less 16384. Bits before reset count as 0.
    """
    bits = check_bits(bits)
    filtered = np.convolve(bits, sinc3_taps())[:bits.size]
    return (filtered[word_ends(bits.size)] - MIDSCALE).astype(int)


def expected_words(bits):
    """The words that the decimator flags valid."""
    return reference_words(bits)[PARTIAL_SLOTS:]


def window_mean(bits, word):
    """Weighted mean of 2 bs - 1 over the full window of a word, in full-scale units."""
    bits = check_bits(bits)
    taps = sinc3_taps()
    ends = word_ends(bits.size)
    if word >= ends.size:
        raise MeasurementError(f"{bits.size} bits complete no word {word}")
    end = ends[word]
    if end + 1 < taps.size:
        raise MeasurementError(f"the window of word {word} is only partly filled")
    window = bits[end + 1 - taps.size:end + 1][::-1]
    return float(np.dot(taps, 2 * window - 1) / taps.sum())


def compare_words(observed, expected):
    """Words that differ, plus each word missing or extra."""
    observed, expected = list(observed), list(expected)
    common = min(len(observed), len(expected))
    differing = sum(1 for index in range(common) if observed[index] != expected[index])
    return differing + abs(len(observed) - len(expected))


# STIMULI

def model_bits(inputs_fs):
    from .model import ideal_parameters, simulate
    inputs_fs = np.asarray(inputs_fs, dtype=float)
    try:
        bits = np.asarray(simulate(ideal_parameters(), inputs_fs, seed=1, noise=False).bits)
    except Exception as error:
        raise MeasurementError(f"the model failed: {error}") from None
    if bits.shape != inputs_fs.shape:
        raise MeasurementError(f"the model gave {bits.size} bits for {inputs_fs.size} cycles")
    return check_bits(bits)


def stimuli():
    cycles = np.arange(SINE_CYCLES)
    streams = {"sine": model_bits(SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_PERIODS * cycles / SINE_CYCLES))}
    for name, level in DC_LEVELS.items():
        streams[name] = model_bits(np.full(DC_CYCLES, level))
    streams["burst"] = np.concatenate([np.full(count, bit, dtype=np.int64) for bit, count in BURST])
    return streams


# FILES

def write_numbers(path, values):
    Path(path).write_text("".join(f"{int(value)}\n" for value in values))


def read_words(path):
    """Words that a testbench wrote, one signed decimal a line."""
    try:
        lines = Path(path).read_text().split()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file; did the simulation run?") from None
    try:
        words = [int(line) for line in lines]
    except ValueError:
        raise MeasurementError(f"{path}: a line that is not a word") from None
    if any(word < -32768 or word > 32767 for word in words):
        raise MeasurementError(f"{path}: a word outside 16 bits")
    return words


def parse_summary(text, names):
    """Each 'name = integer' line of a testbench, which must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
        if len(found) != 1:
            raise MeasurementError(f"the testbench printed '{name} = ' {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise MeasurementError(f"the testbench printed '{name} = {found[0]}'")
        values[name] = int(found[0])
    return values


# SIMULATORS

def run_tool(command, log, cwd):
    """Run a tool with its output in a log, which is returned; any failure raises."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} is not installed") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    if re.search(r"(?m)^(error|ERROR|FATAL)", text):
        raise MeasurementError(f"{Path(command[0]).name} reported an error, see {log}")
    return text


def build_icarus(folder, bench, top):
    image = folder / f"{top}.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, RTL, bench], folder / f"{top}_build.log", folder)
    return ["vvp", "-n", image]


def build_verilator(folder, bench, top):
    build = folder / top
    run_tool(["verilator", "--binary", "--timing", "-j", "1", "--Mdir", build, "--top-module", top, "-o", top,
              RTL, bench], folder / f"{top}_build.log", folder)
    return [build / top]


def run_bench(simulator, executable, folder, vectors, name):
    words_path = folder / f"{name}_words.txt"
    text = run_tool([*executable, f"+bits={vectors / f'{name}_bits.txt'}",
                     f"+words={vectors / f'{name}_expected.txt'}", f"+out={words_path}"],
                    folder / f"{name}.log", folder)
    summary = parse_summary(text, ("words", "expected", "failures"))
    expected = read_words(vectors / f"{name}_expected.txt")
    observed = read_words(words_path)
    failures = compare_words(observed, expected)
    if summary["failures"] != failures or summary["words"] != len(observed) or summary["expected"] != len(expected):
        raise MeasurementError(f"{simulator} on {name}: the testbench counted {summary['failures']} failures in "
                               f"{summary['words']} words, the reference {failures} in {len(observed)}")
    return failures, len(observed)


def run_reset_test(folder, streams):
    sine = streams["sine"]
    paths, first_words = [], []
    for index, (start, stop) in enumerate(RESET_SEGMENTS):
        segment = sine[start:stop]
        paths.append(folder / f"segment{index}_bits.txt")
        write_numbers(paths[-1], segment)
        first_words.append(round(MIDSCALE * window_mean(segment, PARTIAL_SLOTS)))
    write_numbers(folder / "first_words.txt", first_words)
    executable = build_icarus(folder, RESET_BENCH, "reset_tb")
    text = run_tool([*executable, f"+first={paths[0]}", f"+second={paths[1]}",
                     f"+expected={folder / 'first_words.txt'}"], folder / "reset.log", folder)
    summary = parse_summary(text, ("edges", "first_words", "reset_failures", "unknown_outputs"))
    cycles = sum(stop - start for start, stop in RESET_SEGMENTS)
    if summary["edges"] < 2 * cycles:
        raise MeasurementError(f"the reset test looked at {summary['edges']} clock edges, fewer than {2 * cycles}")
    return summary


# COMMAND BENCH

def run(folder):
    folder = Path(folder).resolve()
    vectors = folder / "vectors"
    vectors.mkdir(parents=True, exist_ok=True)
    streams = stimuli()
    for name, bits in streams.items():
        write_numbers(vectors / f"{name}_bits.txt", bits)
        write_numbers(vectors / f"{name}_expected.txt", expected_words(bits))

    figures = {}
    for simulator, build in (("icarus", build_icarus), ("verilator", build_verilator)):
        work = folder / simulator
        work.mkdir(exist_ok=True)
        executable = build(work, BENCH, "sinc3_tb")
        failures = words = 0
        for name in streams:
            stream_failures, stream_words = run_bench(simulator, executable, work, vectors, name)
            failures += stream_failures
            words += stream_words
        figures[f"{simulator}_failures"] = failures
        figures[f"{simulator}_words"] = words

    work = folder / "reset"
    work.mkdir(exist_ok=True)
    reset = run_reset_test(work, streams)
    figures["expected_words"] = sum(len(expected_words(bits)) for bits in streams.values())
    figures["reset_failures"] = reset["reset_failures"]
    figures["reset_edges"] = reset["edges"]
    figures["failures"] = figures["icarus_failures"] + figures["verilator_failures"] + reset["reset_failures"]
    figures["unknown_outputs"] = reset["unknown_outputs"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 decimator benches in Icarus and Verilator")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    if not args.dir:
        print("error: give --dir or set SIGNOFF_DIR")
        return 1
    try:
        from . import model
        print(f"bitstreams from {Path(model.__file__).resolve()}")
        figures = run(args.dir)
    except (MeasurementError, ImportError) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
