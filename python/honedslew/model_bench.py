import os

# One thread, so that the bench stays inside its CPU budget on a loaded machine
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import argparse
import math
import sys

import numpy as np

from .model import CLOCK_HZ, ParameterError, ideal_parameters, load_parameters, simulate, transfer_connection
from .spectrum import RECORD, SIGNAL_HZ, coherent_frequency, levels_from_bits, sndr_db, spectrum_dbfs
from .waveform import MeasurementError

AMPLITUDE_FS = 0.5          # -6 dBFS
WARM_UP = 1024              # cycles run and discarded before the record
FAST_CLOCK_HZ = 65536.0
SLEW_SCALES = (0.0625, 0.125, 0.25, 0.5, 1.0, 2.0, 4.0)
GAINS_DB = (20, 30, 40, 50, 60, 80, 100)
LEVELS_DBFS = (-60, -40, -20, -10, -6, -3, 0)
IDEAL_SLEW_SCALE = 1e6
LOSS_DB = 3.0               # SNDR loss that sets each parameter's margin


def sine_sndr(parameters, amplitude_fs=AMPLITUDE_FS, clock_hz=CLOCK_HZ, samples=None, **options):
    """SNDR of a coherent sine through the model, and the bits of its record."""
    samples = RECORD if samples is None else samples
    signal_hz = coherent_frequency(SIGNAL_HZ, clock_hz, samples)
    cycle = np.arange(-WARM_UP, samples)
    inputs = amplitude_fs * np.sin(2 * np.pi * signal_hz * cycle / clock_hz)
    bits = simulate(parameters, inputs, clock_hz=clock_hz, **options).bits[WARM_UP:]
    return sndr_db(bits, signal_hz, clock_hz), bits


def number_name(value):
    return f"{value:g}".replace("-", "minus").replace(".", "p")


def margin_factor(factors, sndr, reference, loss=LOSS_DB):
    """The factor by which a parameter can be divided before the SNDR falls loss below reference.

    factors are the divisions swept (1 is the characterised value) with the SNDR of each. The factor is
    interpolated in log between the points that straddle the loss. Where the sweep never loses that much, its
    largest factor is returned as a lower bound, with False.
    """
    if len(factors) != len(sndr) or any(factor <= 0 for factor in factors):
        raise ValueError("a margin needs one SNDR for each positive factor")
    floor = reference - loss
    previous, previous_sndr = 1.0, reference
    weaker = sorted((factor, value) for factor, value in zip(factors, sndr) if factor > 1)
    for factor, value in weaker:
        if value < floor:
            share = (previous_sndr - floor) / (previous_sndr - value)
            return math.exp(math.log(previous) + share * (math.log(factor) - math.log(previous))), True
        previous, previous_sndr = factor, value
    return previous, False


def dominance(slew_margin, gain_margin):
    """The parameter with the smaller margin before a 3 dB loss dominates the SNDR."""
    return "slew rate" if slew_margin <= gain_margin else "dc gain"


def write_csv(path, columns, header):
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6g")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the behavioural model with a corner's parameters")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--parameters", help="parameter file written by the characterisation")
    source.add_argument("--ideal", action="store_true", help="the ideal parameters, for comparison")
    parser.add_argument("--output", help="folder for the CSV files, by default that of the parameter file")
    args = parser.parse_args(argv)
    if args.ideal and not args.output:
        parser.error("--ideal needs --output")
    folder = args.output or os.path.dirname(os.path.abspath(args.parameters))
    figures = {}
    try:
        parameters = ideal_parameters() if args.ideal else load_parameters(args.parameters)
        caps = parameters.capacitors

        # MAIN RUN
        sndr, bits = sine_sndr(parameters)
        figures["signal_hz"] = coherent_frequency(SIGNAL_HZ, CLOCK_HZ, RECORD)
        figures["sndr_db"] = sndr
        figures["sndr_constant_tail_db"] = sine_sndr(parameters, constant_tail=True)[0]
        figures["sndr_advantage_db"] = sndr - figures["sndr_constant_tail_db"]
        figures["sndr_fast_clock_db"] = sine_sndr(parameters, clock_hz=FAST_CLOCK_HZ)[0]
        frequency, level = spectrum_dbfs(levels_from_bits(bits), CLOCK_HZ)

        # SWEEPS
        slew = [sndr if scale == 1 else sine_sndr(parameters, slew_scale=scale)[0] for scale in SLEW_SCALES]
        gain = [sine_sndr(parameters, gain=10 ** (decibels / 20))[0] for decibels in GAINS_DB]
        levels = [sndr if decibels == -6 else sine_sndr(parameters, amplitude_fs=10 ** (decibels / 20))[0]
                  for decibels in LEVELS_DBFS]
        for scale, value in zip(SLEW_SCALES, slew):
            figures[f"sndr_slew_scale_{number_name(scale)}_db"] = value
        for decibels, value in zip(GAINS_DB, gain):
            figures[f"sndr_gain_{decibels}db_db"] = value
        for decibels, value in zip(LEVELS_DBFS, levels):
            figures[f"sndr_input_{number_name(decibels)}dbfs_db"] = value

        # SLEW RATE AGAINST GAIN
        figures["sndr_ideal_slew_db"] = sine_sndr(parameters, slew_scale=IDEAL_SLEW_SCALE)[0]
        figures["sndr_ideal_gain_db"] = sine_sndr(parameters, gain=math.inf)[0]
        slew_margin, slew_reached = margin_factor([1 / scale for scale in SLEW_SCALES], slew, sndr)
        gain_margin, gain_reached = 1.0, True
        if math.isfinite(parameters.ota1.dc_gain):
            characterised_db = 20 * math.log10(min(parameters.ota1.dc_gain, parameters.ota2.dc_gain))
            weaker = [(10 ** ((characterised_db - decibels) / 20), value)
                      for decibels, value in zip(GAINS_DB, gain) if decibels < characterised_db]
            gain_margin, gain_reached = margin_factor([factor for factor, _ in weaker],
                                                      [value for _, value in weaker], sndr)
        figures["slew_margin_factor"] = slew_margin
        figures["gain_margin_factor"] = gain_margin
        verdict = dominance(slew_margin, gain_margin)
        bounds = {True: "", False: "at least "}
        verdict += (f" (SNDR falls {LOSS_DB:g} dB when the slew rate is divided by {bounds[slew_reached]}"
                    f"{slew_margin:.3g}, and when the dc gain is divided by {bounds[gain_reached]}{gain_margin:.3g})")

        # LOOP FIGURES OF THE CORNER
        for name, ota, sampling, integrating, load in (("ota1", parameters.ota1, caps.cs1, caps.ci1, caps.cl1),
                                                       ("ota2", parameters.ota2, caps.cs2, caps.ci2, caps.cl2)):
            if math.isfinite(ota.transconductance):
                figures[f"{name}_transfer_tau_us"] = 1e6 * transfer_connection(ota, sampling, integrating, load).tau
                figures[f"{name}_gm_ro_over_gain"] = 2 * ota.transconductance * ota.output_resistance / ota.dc_gain

        os.makedirs(folder, exist_ok=True)
        write_csv(os.path.join(folder, "model_spectrum.csv"), [frequency, level], "frequency_hz,level_dbfs")
        write_csv(os.path.join(folder, "model_sndr_slew.csv"), [SLEW_SCALES, slew], "slew_scale,sndr_db")
        write_csv(os.path.join(folder, "model_sndr_gain.csv"), [GAINS_DB, gain], "gain_db,sndr_db")
        write_csv(os.path.join(folder, "model_sndr_level.csv"), [LEVELS_DBFS, levels], "input_dbfs,sndr_db")
    except (ParameterError, MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1

    print(f"note: behavioural model, parameters of corner {parameters.corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"dominant: {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
