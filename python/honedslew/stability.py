"""Phase margin of a broken loop from its ac record, and the worst of several cases."""

import argparse
import math
import os
import sys

import numpy as np

from .waveform import MeasurementError, logged_value, read_columns


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain T (complex).

    T is the return ratio, positive at low frequency for negative feedback, so the margin is 180 degrees
    plus its unwrapped phase at the crossing.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasurementError("the loop record needs two or more points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one from the start")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"the loop gain never falls below one up to {frequency[-1]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback there (injection sign?)")
    index = below[0]

    # crossing by log interpolation
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = m0 / (m0 - m1)
    return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def crossing_frequency(frequency, gain):
    """Frequency of the first unity crossing of |gain|, interpolated on log scales."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(gain, dtype=complex))
    if frequency.size < 2 or magnitude[0] <= 1:
        raise MeasurementError("the loop gain must start above one to have a crossing")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"the loop gain never falls below one up to {frequency[-1]:g} Hz")
    index = below[0]
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(f0 + m0 / (m0 - m1) * (f1 - f0))


def combined_loop(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's two injections at one break point.

    voltage_ratio is -v_return / v_forward with a series voltage injected, current_ratio is -i_return / i_forward
    with a shunt current injected. Their combination is exact whatever the impedances on either side.
    """
    tv, ti = np.asarray(voltage_ratio, dtype=complex), np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasurementError("the two injections cover different frequencies")
    return (tv * ti - 1) / (tv + ti + 2)


def worst(margins):
    """(name, value) of the smallest margin in a dict of case name to margin."""
    if not margins:
        raise MeasurementError("no cases to compare")
    bad = [name for name, value in margins.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"case {bad[0]} has no finite margin")
    name = min(margins, key=margins.get)
    return name, margins[name]


def read_loop(path):
    """frequency and complex loop gain from a wrdata file of ac vectors (frequency, real, imaginary)."""
    frequency, real, imaginary = read_columns(path, ("frequency", "real", "imaginary"))
    return frequency, real + 1j * imaginary


def case_margin(folder, case):
    frequency, voltage_ratio = read_loop(os.path.join(folder, f"{case}_v.dat"))
    current_frequency, current_ratio = read_loop(os.path.join(folder, f"{case}_i.dat"))
    if not np.allclose(frequency, current_frequency):
        raise MeasurementError(f"case {case}: the two injections cover different frequencies")
    return phase_margin(frequency, combined_loop(voltage_ratio, current_ratio))


BOOST_RISE = 2.0          # least supply ratio that shows a forced boost reached the tail


def boost_reached(log, boosted, idle, rise=BOOST_RISE):
    """Supply ratio of a boosted case over its idle case, from the deck's supply_CASE_na lines.

    A forced boost that lost its node runs at the idle tail and would read the idle margin as the boosted one.
    """
    boosted_na, idle_na = logged_value(log, f"supply_{boosted}_na"), logged_value(log, f"supply_{idle}_na")
    if idle_na <= 0:
        raise MeasurementError(f"case {idle}: supply current {idle_na:g} nA is not positive")
    ratio = boosted_na / idle_na
    if ratio < rise:
        raise MeasurementError(f"case {boosted}: supply current {boosted_na:.4g} nA against {idle_na:.4g} nA idle, "
                               f"so the forced boost did not reach the tail")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins of the integrator loops, worst of the cases")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--figure", action="append", required=True,
                        help="NAME=CASE1,CASE2,...: print NAME as the worst margin of the loops in CASE_v.dat and CASE_i.dat")
    parser.add_argument("--boosted", action="append", default=[],
                        help="BOOSTED=IDLE: refuse the run unless supply_BOOSTED_na in run.log is well above supply_IDLE_na")
    args = parser.parse_args(argv)
    try:
        for request in args.boosted:
            boosted, _, idle = request.partition("=")
            if not boosted or not idle:
                raise MeasurementError(f"--boosted {request!r}: give BOOSTED=IDLE")
            ratio = boost_reached(os.path.join(args.folder, "run.log"), boosted, idle)
            print(f"supply_ratio_{boosted} = {ratio:.4g}")
        for request in args.figure:
            name, _, cases = request.partition("=")
            margins = {case: case_margin(args.folder, case) for case in cases.split(",")}
            for case, value in margins.items():
                print(f"pm_{case}_deg = {value:.4g}")
            case, value = worst(margins)
            print(f"{name} = {value:.4g}")
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
