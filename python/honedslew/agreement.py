"""Bitstream mean of the model against the transistors over the modulator bench's own window."""

import argparse
import os
import re
import sys

import numpy as np

from . import characterise
from .model import ParameterError, load_parameters, simulate
from .modulator import FULL_SCALE, START_CYCLES, WINDOW_CYCLES, COLUMNS, bitstream_mean, figures
from .waveform import MeasurementError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "modulator.sp")
LEVEL_ABOVE = os.path.join(ROOT, "design", "spice", "honedslew.sp")
LEVEL_ABOVE_LINE = ".include ../design/spice/honedslew.sp"
INPUT_LINE = ".param input_fs=0"

STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                              "sky130_fd_sc_hd.spice")

# Same simulator settings as signoff's own deck runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def modulator_deck(template, header, netlist, level_above, input_fs, cells=None):
    """The modulator bench with the corner's header, the cells' netlist, the level above and any PDK cells that
    the testbench places, at one input."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise MeasurementError("the modulator deck must start with a title line")
    for needed in (LEVEL_ABOVE_LINE, INPUT_LINE):
        count = sum(line.strip() == needed for line in lines)
        if count != 1:
            raise MeasurementError(f"the modulator deck must hold the line '{needed}' once, and holds it {count} times")
    body = []
    for line in lines[1:]:
        if line.strip() == LEVEL_ABOVE_LINE:
            body += [f".include {header}", f".include {netlist}", f".include {level_above}"]
            if cells:
                body.append(f".include {cells}")
        elif line.strip() == INPUT_LINE:
            body.append(f".param input_fs={input_fs!r}")
        else:
            body.append(line)
    return "\n".join([lines[0], *body]) + "\n"


def kit_cells(deck, netlist, library):
    """Subcircuits of the PDK's standard cells that the deck places and the netlist does not define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist))
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck)) - {name.lower() for name in defined} - defined)
    blocks = []
    for name in wanted:
        found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", library)
        if not found:
            raise MeasurementError(f"the PDK's standard cells have no subcircuit {name}")
        blocks.append(found.group(0))
    return "\n".join(blocks) + "\n" if blocks else ""


def transistor_window(data, input_fs, supply):
    """Bits, states at each decision (full-scale units) and figures of the modulator run's window."""
    values, trace = figures(data, input_fs, supply)
    return trace["window"], trace["x1"] / FULL_SCALE, trace["x2"] / FULL_SCALE, values


def model_window(parameters, input_fs, x1_start, x2_start):
    """The model over the same cycles, started from the transistors' states, at the corner's offsets and without noise."""
    run = simulate(parameters, np.full(WINDOW_CYCLES, input_fs), seed=1, noise=False, x1=x1_start, x2=x2_start)
    return np.asarray(run.bits), np.asarray(run.x1), np.asarray(run.x2)


def mean_difference(model_bits, transistor_bits):
    if len(model_bits) != len(transistor_bits):
        raise MeasurementError(f"the model gave {len(model_bits)} decisions against {len(transistor_bits)} of the transistors")
    return abs(bitstream_mean(model_bits) - bitstream_mean(transistor_bits))


def run_deck(folder, deck_text):
    with open(os.path.join(folder, "modulator.sp"), "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    characterise.run_deck(folder, "modulator")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistor bitstream mean")
    parser.add_argument("--parameters", required=True, help="parameter file written by honedslew.characterise")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasurementError("no run folder: give --folder or set SIGNOFF_DIR")
        environment = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_INPUT_FS", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
            environment[name] = os.environ[name]
        try:
            input_fs = float(environment["SIGNOFF_INPUT_FS"])
            supply = float(environment["SIGNOFF_VDD"])
        except ValueError as error:
            raise MeasurementError(f"a corner setting is not a number ({error})") from None
        parameters = load_parameters(args.parameters)

        # TRANSISTORS
        with open(DECK) as handle:
            template = handle.read()
        with open(environment["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        with open(STANDARD_CELLS) as handle:
            extra = kit_cells(template, netlist, handle.read())
        cells = os.path.join(args.folder, "standard_cells.spice")
        with open(cells, "w") as handle:
            handle.write(extra)
        deck = modulator_deck(template, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], LEVEL_ABOVE,
                              input_fs, cells if extra else None)
        run_deck(args.folder, deck)
        data = read_wrdata(os.path.join(args.folder, "modulator.dat"), COLUMNS)
        bits, x1, x2, values = transistor_window(data, input_fs, supply)

        # MODEL FROM THE STATES AT CYCLE 32
        model_bits, model_x1, model_x2 = model_window(parameters, input_fs, float(x1[0]), float(x2[0]))
        difference = mean_difference(model_bits, bits)
    except (MeasurementError, ParameterError, OSError) as error:
        print(f"error: {error}")
        return 1

    cycles = np.arange(START_CYCLES, START_CYCLES + WINDOW_CYCLES)
    np.savetxt(os.path.join(args.folder, "agreement.csv"),
               np.column_stack([cycles, bits, x1, x2, model_bits, model_x1, model_x2]),
               delimiter=",", header="cycle,bit,x1_fs,x2_fs,model_bit,model_x1_fs,model_x2_fs", comments="",
               fmt=("%d", "%d", "%.6f", "%.6f", "%d", "%.6f", "%.6f"))
    print(f"x1_start_fs = {x1[0]:.6g}")
    print(f"x2_start_fs = {x2[0]:.6g}")
    print(f"transistor_mean = {bitstream_mean(bits):.6g}")
    print(f"model_mean = {bitstream_mean(model_bits):.6g}")
    print(f"bits_differing = {int(np.sum(model_bits != bits))}")
    print(f"decision_threshold_mv = {values['decision_threshold_mv']:.6g}")
    print(f"decision_errors = {values['decision_errors']}")
    print(f"decision_margin_mv = {values['decision_margin_mv']:.6g}")
    print(f"mean_difference = {difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
