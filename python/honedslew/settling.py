"""Check the steps of the settling testbench and time OTA1's boost in each case."""

import argparse
import os
import sys

import numpy as np

from .waveform import MeasurementError, logged_value, read_wrdata, rising_edges

FULL_SCALE_MV = 600.0
STEP_TOLERANCE = 0.1

# case: (logged step, expected step in full scale)
CASES = {"reset": ("step_mv", 1.0), "full": ("step_full_mv", 1.0), "half": ("step_half_mv", 0.5)}

ONSET_NA = 2.0
HOLD = 0.1e-6
OFF_FRACTION = 0.1


def check_step(step_mv, expected=FULL_SCALE_MV, tolerance=STEP_TOLERANCE):
    if abs(step_mv - expected) > tolerance * abs(expected):
        raise MeasurementError(f"the first integrator stepped by {step_mv:.4g} mV, not the {expected:.4g} mV that "
                               "the case applies, so its settling error says nothing")
    return step_mv


def boost_timing(time, boost, start, onset_na=ONSET_NA, off_fraction=OFF_FRACTION, hold=HOLD):
    """Onset, fall to a fraction of its peak, and peak of the boost current after start. Times are
    from start, in seconds. The onset is where the current passes onset_na and stays above it for
    hold, so that the displacement current of the phase edge does not count."""
    if time[-1] <= start:
        raise MeasurementError("the record ends before the phase starts")
    after = time >= start
    t, current = time[after], boost[after] * 1e9
    peak_index = int(np.argmax(current))
    peak = current[peak_index]
    if peak < onset_na:
        raise MeasurementError(f"the boost never passed {onset_na:g} nA (peak {peak:.3g} nA)")
    above = current >= onset_na
    onset = None
    for begin in np.flatnonzero(above & np.concatenate(([True], ~above[:-1]))):
        end = np.flatnonzero(~above[begin:])
        last = t[begin + end[0] - 1] if end.size else t[-1]
        if last - t[begin] >= hold:
            onset = t[begin] - start
            if begin > 0:
                onset = rising_edges(t[begin - 1:begin + 1], current[begin - 1:begin + 1], onset_na)[0] - start
            break
    if onset is None:
        raise MeasurementError(f"the boost never stayed above {onset_na:g} nA for {hold * 1e6:g} us")
    fall = t[peak_index:][current[peak_index:] < off_fraction * peak]
    if fall.size == 0:
        raise MeasurementError(f"the boost never fell to {off_fraction:.0%} of its {peak:.3g} nA peak")
    return onset, fall[0] - start, peak


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the settling testbench's steps and time the boost")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--log", default=os.path.join(folder, "run.log"))
    parser.add_argument("--data", default=os.path.join(folder, "settling.dat"))
    args = parser.parse_args(argv)
    try:
        steps = {case: check_step(logged_value(args.log, name), scale * FULL_SCALE_MV)
                 for case, (name, scale) in CASES.items()}
        data = read_wrdata(args.data, ["p2", *(f"boost_{case}" for case in CASES)])
        time = data["time"]
        threshold = 0.5 * (np.max(data["p2"]) + np.min(data["p2"]))
        edges = rising_edges(time, data["p2"], threshold)
        if edges.size == 0:
            raise MeasurementError("p2 never rises in the record")
        start = edges[-1]
        timing = {case: boost_timing(time, data[f"boost_{case}"], start) for case in CASES}
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    for case in CASES:
        onset, off, peak = timing[case]
        print(f"step_checked_{case}_mv = {steps[case]:.6g}")
        print(f"boost_onset_{case}_us = {onset * 1e6:.4g}")
        print(f"boost_off_{case}_us = {off * 1e6:.4g}")
        print(f"boost_peak_{case}_na = {peak:.4g}")
    print(f"boost_onset_us = {max(timing[case][0] for case in CASES) * 1e6:.4g}")
    print(f"boost_off_us = {max(timing[case][1] for case in CASES) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
