"""Figures of the whole-modulator bench: bitstream mean, offset, decisions, integrator states and common mode."""

import argparse
import os
import sys

import numpy as np

from .waveform import MeasurementError, falling_edges, read_wrdata, rising_edges, sample

FULL_SCALE = 0.6           # V, differential peak
START_CYCLES = 32
WINDOW_CYCLES = 256
BEFORE_EDGE = 50e-9        # s, sample ahead of the clock edge, inside the non-overlap margin
AFTER_EDGE = 200e-9        # s, the switch gates' charge into the n-wells has left the OTA supply by then
DECISION_MARGIN = 5e-3     # V, distance from the threshold beyond which a decision against x2 is an error
SUPPLY_PER_TAIL = 3        # the class-A core draws its tail three times from vdd: input, output and cross branches
OTAS = ("ota1", "ota2")
COLUMNS = ("clk", "bs", "x1p", "x1n", "x2p", "x2n", "vcm", *(f"i{ota}" for ota in OTAS))


def bitstream_mean(bits):
    """Mean of 2 bs - 1, the DAC level in full-scale units."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise MeasurementError("no bits to average")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("the bitstream holds values other than 0 and 1")
    return float(np.mean(2 * bits - 1))


def mean_error(bits, input_fs):
    return abs(bitstream_mean(bits) - input_fs)


def window_offset_mv(bits, x1_start, x1_end, input_fs, full_scale=FULL_SCALE):
    """Input-referred offset with the window term taken out.

    Over n cycles the first integrator gains 0.5 (u - v) each cycle, so u = mean(v) + 2 (x1_end - x1_start) / n
    with x1 in full-scale units. The offset is what the loop saw beyond the applied input.
    """
    count = len(bits)
    seen = bitstream_mean(bits) + 2 * (x1_end - x1_start) / (full_scale * count)
    return 1e3 * full_scale * (seen - input_fs)


def common_mode_error_mv(positive, negative, reference):
    return 1e3 * np.abs((np.asarray(positive) + np.asarray(negative)) / 2 - np.asarray(reference))


def _decisions(bits, x2):
    bits, x2 = np.asarray(bits), np.asarray(x2, dtype=float)
    if bits.ndim != 1 or bits.shape != x2.shape:
        raise MeasurementError("one decision is needed for each sample of x2")
    if bits.size == 0:
        raise MeasurementError("no decisions to judge")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("a decision other than 0 or 1")
    if not np.all(np.isfinite(x2)):
        raise MeasurementError("x2 holds nan or inf")
    return bits.astype(int), x2


def decision_threshold(bits, x2):
    """The x2 level that best separates the decisions, 1 above it and 0 below.

    It leaves the fewest decisions on their wrong side. Where several gaps between sorted x2 samples do
    equally well, the widest is taken, and the threshold is its middle.
    """
    bits, x2 = _decisions(bits, x2)
    if bits.min() == bits.max():
        raise MeasurementError(f"all {bits.size} decisions are {bits[0]}, so no threshold separates them")
    order = np.argsort(x2, kind="stable")
    level, ordered = x2[order], bits[order]
    # Decisions left on the wrong side by a threshold in each gap between neighbouring samples
    ones_below = np.concatenate([[0], np.cumsum(ordered)])
    zeros_above = np.concatenate([np.cumsum((1 - ordered)[::-1])[::-1], [0]])
    wrong = (ones_below + zeros_above)[1:-1]
    width = np.diff(level)
    best = np.flatnonzero(wrong == wrong.min())
    gap = best[np.argmax(width[best])]
    return float((level[gap] + level[gap + 1]) / 2)


def decision_margins(bits, x2, threshold):
    """Signed distance of each x2 sample from the threshold, positive on the side its decision took."""
    bits, x2 = _decisions(bits, x2)
    return (x2 - threshold) * (2 * bits - 1)


def decision_errors(bits, x2, threshold=0.0, margin=DECISION_MARGIN):
    """Decisions taken with x2 more than margin on the other side of the threshold."""
    return int(np.sum(decision_margins(bits, x2, threshold) < -margin))


def ideal_loop(input_fs, cycles, x1=0.0, x2=0.0):
    """Second-order loop of the architecture in full-scale units: bits, and x1 and x2 at each decision.

    v = sign(x2), then x1 += 0.5 (u - v) and x2 += 0.5 (x1 - v), both integrators delaying.
    """
    bits = np.empty(cycles, dtype=int)
    states = np.empty((cycles, 2))
    for cycle in range(cycles):
        states[cycle] = x1, x2
        bits[cycle] = 1 if x2 >= 0 else 0
        v = 2 * bits[cycle] - 1
        x1, x2 = x1 + 0.5 * (input_fs - v), x2 + 0.5 * (x1 - v)
    return bits, states[:, 0], states[:, 1]


def state_range(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no states in the window")
    return float(values.min()), float(values.max())


def boost_currents(time, supply, p1_ends, p2_ends):
    """Extra tail current of an OTA at the end of each p2, from its supply current.

    The p1 gate holds the boost off, so the supply at the end of p1 is the quiescent one, and what the OTA draws
    beyond it at the end of the next p2 is the boost, taken SUPPLY_PER_TAIL times. p1_ends[k] and p2_ends[k] are
    the ends of the two phases of one cycle.
    """
    p1_ends, p2_ends = _phase_ends(time, p1_ends, p2_ends)
    return (sample(time, supply, p2_ends) - sample(time, supply, p1_ends)) / SUPPLY_PER_TAIL


def boost_peaks(time, supply, p1_ends, p2_starts, p2_ends):
    """Largest extra tail current in each p2 from p2_starts on, over the supply at the end of the p1 before it."""
    p1_ends, p2_ends = _phase_ends(time, p1_ends, p2_ends)
    p2_starts = np.asarray(p2_starts, dtype=float)
    if p2_starts.shape != p2_ends.shape or np.any(p2_starts <= p1_ends) or np.any(p2_starts >= p2_ends):
        raise MeasurementError("each peak search must start between the end of p1 and the end of p2")
    peaks = []
    for start, end in zip(p2_starts, p2_ends):
        inside = (time > start) & (time <= end)
        if not np.any(inside):
            raise MeasurementError(f"no time point between {start:g} and {end:g} s")
        peaks.append(supply[inside].max())
    return (np.array(peaks) - sample(time, supply, p1_ends)) / SUPPLY_PER_TAIL


def _phase_ends(time, p1_ends, p2_ends):
    p1_ends, p2_ends = np.asarray(p1_ends, dtype=float), np.asarray(p2_ends, dtype=float)
    if p1_ends.size == 0 or p1_ends.shape != p2_ends.shape:
        raise MeasurementError("one end of p1 is needed for each end of p2")
    if np.any(p2_ends <= p1_ends):
        raise MeasurementError("each p2 must end after the p1 of its cycle")
    if np.any(p1_ends < time[0]) or np.any(p2_ends > time[-1]):
        raise MeasurementError("the phase ends lie outside the record")
    return p1_ends, p2_ends


def read_decisions(path):
    """A decision record written by this module: columns time_s, x2_v and bit under a header line."""
    try:
        with open(path) as handle:
            header = handle.readline().strip().split(",")
            rows = np.loadtxt(handle, delimiter=",", ndmin=2)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable decision record ({error})") from None
    if header[:3] != ["time_s", "x2_v", "bit"]:
        raise MeasurementError(f"{path}: the header must start with time_s,x2_v,bit")
    if rows.size == 0 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the {len(header)} columns of the header")
    bits = rows[:, 2]
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError(f"{path}: a bit other than 0 or 1")
    return rows[:, 0], rows[:, 1], bits.astype(int)


def logic_level(values, supply):
    """0 or 1 for a settled CMOS level; a level in the middle third is a fault."""
    values = np.asarray(values, dtype=float)
    middle = (values > supply / 3) & (values < 2 * supply / 3)
    if np.any(middle):
        raise MeasurementError(f"bs sits between the rails ({values[middle][0]:.3f} V) when it is sampled")
    return (values >= supply / 2).astype(int)


def figures(data, input_fs, supply):
    """All figures of one run from its waveforms: a dict of name to value."""
    time = data["time"]
    rising = rising_edges(time, data["clk"], supply / 2)
    falling = falling_edges(time, data["clk"], supply / 2)
    needed = START_CYCLES + WINDOW_CYCLES + 1
    if len(rising) < needed:
        raise MeasurementError(f"the record holds {len(rising)} rising clock edges, and the window needs {needed}")
    rising = rising[:needed]
    period = float(np.median(np.diff(rising)))
    falling = np.array([falling[np.searchsorted(falling, edge)] for edge in rising[:-1]])

    # BITSTREAM, SAMPLED IN THE MIDDLE OF P2
    bits = logic_level(sample(time, data["bs"], rising[:-1] + 0.75 * period), supply)
    window = bits[START_CYCLES:START_CYCLES + WINDOW_CYCLES]

    # DECISIONS AGAINST X2, WHICH HOLDS FROM THE END OF P2 TO THE COMPARATOR CLOCK
    decided_at = rising[:-1] - BEFORE_EDGE
    x2 = sample(time, data["x2p"] - data["x2n"], decided_at)
    window_x2 = x2[START_CYCLES:START_CYCLES + WINDOW_CYCLES]
    window_x1 = sample(time, data["x1p"] - data["x1n"], decided_at[START_CYCLES:START_CYCLES + WINDOW_CYCLES])
    threshold = decision_threshold(window, window_x2)
    margins = decision_margins(window, window_x2, threshold)

    # FIRST INTEGRATOR AT THE WINDOW ENDS, JUST BEFORE P1 STARTS
    x1 = sample(time, data["x1p"] - data["x1n"], rising[[START_CYCLES, START_CYCLES + WINDOW_CYCLES]] - BEFORE_EDGE)

    # COMMON MODE AT THE END OF EVERY PHASE
    ends = np.sort(np.concatenate([falling, rising[1:]]) - BEFORE_EDGE)
    cm1 = common_mode_error_mv(sample(time, data["x1p"], ends), sample(time, data["x1n"], ends), sample(time, data["vcm"], ends))
    cm2 = common_mode_error_mv(sample(time, data["x2p"], ends), sample(time, data["x2n"], ends), sample(time, data["vcm"], ends))
    startup_at = np.searchsorted(ends, rising[START_CYCLES] - BEFORE_EDGE)
    in_window = ends >= rising[START_CYCLES] - BEFORE_EDGE

    # STATE RANGES AT THE PHASE ENDS, FULL-SCALE UNITS
    x1_ends = sample(time, data["x1p"] - data["x1n"], ends[in_window]) / FULL_SCALE
    x2_ends = sample(time, data["x2p"] - data["x2n"], ends[in_window]) / FULL_SCALE
    x1_low, x1_high = state_range(x1_ends)
    x2_low, x2_high = state_range(x2_ends)

    # BOOST AT THE END OF P2, CYCLES 32 TO 288
    cycles = slice(START_CYCLES, START_CYCLES + WINDOW_CYCLES)
    p1_ends, p2_ends = falling[cycles] - BEFORE_EDGE, rising[1:][cycles] - BEFORE_EDGE
    p2_starts = falling[cycles] + AFTER_EDGE
    boost = {}
    for ota in OTAS:
        supply = data[f"i{ota}"]
        at_end = boost_currents(time, supply, p1_ends, p2_ends)
        boost[f"boost_end_p2_{ota}_na"] = 1e9 * float(at_end.max())
        boost[f"boost_end_p2_{ota}_median_na"] = 1e9 * float(np.median(at_end))
        boost[f"boost_peak_p2_{ota}_median_na"] = 1e9 * float(np.median(boost_peaks(time, supply, p1_ends, p2_starts, p2_ends)))

    return {
        "bitstream_mean": bitstream_mean(window),
        "mean_error": mean_error(window, input_fs),
        "offset_mv": window_offset_mv(window, x1[0], x1[1], input_fs),
        "startup_cm_error_mv": float(max(cm1[startup_at], cm2[startup_at])),
        "cm_error_max_int1_mv": float(cm1[in_window].max()),
        "cm_error_max_int2_mv": float(cm2[in_window].max()),
        "decision_threshold_mv": 1e3 * threshold,
        "decision_errors": int(np.sum(margins < -DECISION_MARGIN)),
        "decision_margin_mv": 1e3 * float(margins.min()),
        "x1_min_fs": x1_low,
        "x1_max_fs": x1_high,
        "x2_min_fs": x2_low,
        "x2_max_fs": x2_high,
        "clock_period_us": period * 1e6,
        **boost,
    }, {"ends": ends, "cm1": cm1, "cm2": cm2, "bits": bits,
        "decided_at": decided_at[START_CYCLES:START_CYCLES + WINDOW_CYCLES], "x2": window_x2, "x1": window_x1, "window": window}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a modulator run")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modulator.dat"))
    parser.add_argument("--input-fs", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--ideal", type=float, metavar="INPUT_FS", help="print the ideal loop's state ranges at this input and stop")
    args = parser.parse_args(argv)
    if args.ideal is not None:
        _, x1, x2 = ideal_loop(args.ideal, START_CYCLES + WINDOW_CYCLES)
        window = slice(START_CYCLES, START_CYCLES + WINDOW_CYCLES)
        for name, states in (("x1", x1[window]), ("x2", x2[window])):
            low, high = state_range(states)
            print(f"ideal_{name}_min_fs = {low:.6g}\nideal_{name}_max_fs = {high:.6g}")
        return 0
    input_fs = args.input_fs if args.input_fs is not None else _environment_number("SIGNOFF_INPUT_FS")
    supply = args.vdd if args.vdd is not None else _environment_number("SIGNOFF_VDD")
    try:
        values, trace = figures(read_wrdata(args.data, COLUMNS), input_fs, supply)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    folder = os.path.dirname(args.data)
    np.savetxt(os.path.join(folder, "common_mode.csv"), np.column_stack([trace["ends"], trace["cm1"], trace["cm2"]]),
               delimiter=",", header="time_s,cm_error_int1_mv,cm_error_int2_mv", comments="")
    np.savetxt(os.path.join(folder, "decisions.csv"), np.column_stack([trace["decided_at"], trace["x2"], trace["window"]]),
               delimiter=",", header="time_s,x2_v,bit", comments="", fmt=("%.9e", "%.6e", "%d"))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def _environment_number(name):
    text = os.environ.get(name)
    if text is None:
        print(f"error: {name} is not set; give it as an option")
        sys.exit(1)
    try:
        return float(text)
    except ValueError:
        print(f"error: {name} = {text!r} is not a number")
        sys.exit(1)


if __name__ == "__main__":
    sys.exit(main())
