import numpy as np
import pytest

from honedslew.modulator import (FULL_SCALE, START_CYCLES, SUPPLY_PER_TAIL, WINDOW_CYCLES, bitstream_mean, boost_currents,
                                 boost_peaks, common_mode_error_mv, decision_errors, decision_margins, decision_threshold,
                                 figures, ideal_loop, logic_level, main, mean_error, read_decisions, state_range,
                                 window_offset_mv)
from honedslew.waveform import MeasurementError, read_wrdata, rising_edges

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def offset_loop(input_fs, offset_fs, cycles, x1=0.1, x2=-0.05):
    """Second-order Boser-Wooley loop with an input offset, returning x1 after the last cycle too."""
    bits, states = [], []
    for _ in range(cycles):
        states.append(x1)
        bit = 1 if x2 >= 0 else 0
        v = 2 * bit - 1
        x1, x2 = x1 + 0.5 * (input_fs + offset_fs - v), x2 + 0.5 * (x1 - v)
        bits.append(bit)
    states.append(x1)
    return np.array(bits), np.array(states)


# BITSTREAM MEAN

def test_mean_of_known_pattern():
    assert bitstream_mean([1, 1, 1, 0]) == pytest.approx(0.5)
    assert mean_error([1, 0, 0, 0], -0.4) == pytest.approx(0.1)
    assert mean_error([1, 0, 0, 0], -0.6) == pytest.approx(0.1)


def test_mean_rejects_non_bits():
    with pytest.raises(MeasurementError):
        bitstream_mean([1, 0.5, 0])
    with pytest.raises(MeasurementError):
        bitstream_mean([])


# OFFSET WITH THE WINDOW TERM REMOVED

@pytest.mark.parametrize("input_fs", [-0.5, 0.0, 0.5])
@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_offset_recovers_known_offset(input_fs, offset_mv):
    bits, x1 = offset_loop(input_fs, offset_mv / 1e3 / FULL_SCALE, START_CYCLES + WINDOW_CYCLES)
    window = bits[START_CYCLES:]
    start, end = x1[START_CYCLES] * FULL_SCALE, x1[-1] * FULL_SCALE
    assert window_offset_mv(window, start, end, input_fs) == pytest.approx(offset_mv, abs=1e-6)


def test_offset_window_term_matters():
    # A case whose window term is large, so a factor of 2 or a swapped sign in it would show
    bits, x1 = offset_loop(0.0, 0.004 / FULL_SCALE, START_CYCLES + WINDOW_CYCLES, x1=0.6)
    window = bits[START_CYCLES:]
    start, end = x1[START_CYCLES] * FULL_SCALE, x1[-1] * FULL_SCALE
    term_mv = 1e3 * 2 * (end - start) / WINDOW_CYCLES
    assert abs(term_mv) > 0.5
    assert window_offset_mv(window, start, end, 0.0) == pytest.approx(4.0, abs=0.01)
    assert window_offset_mv(window, end, start, 0.0) != pytest.approx(4.0, abs=0.4)


def test_common_mode_error_is_absolute():
    assert common_mode_error_mv([0.95, 0.85], [0.85, 0.93], [0.9, 0.9]) == pytest.approx([0.0, 10.0])


def test_decision_errors_count_only_clear_cases():
    x2 = np.array([0.1, -0.1, 0.002, -0.002, 0.05, -0.05])
    assert decision_errors(np.array([1, 0, 0, 1, 1, 0]), x2) == 0
    assert decision_errors(np.array([0, 1, 0, 1, 1, 0]), x2) == 2
    assert decision_errors(np.array([1, 0, 1, 0, 0, 0]), x2) == 1


def test_decision_errors_follow_the_threshold():
    x2 = np.array([-0.03, -0.011, -0.004, 0.02])
    bits = np.array([0, 1, 1, 1])
    assert decision_errors(bits, x2) == 1
    assert decision_errors(bits, x2, threshold=-0.02) == 0
    assert decision_errors(bits, x2, threshold=0.02) == 2


def test_decision_errors_need_matching_lengths():
    with pytest.raises(MeasurementError):
        decision_errors(np.array([1, 0]), np.array([0.1]))
    with pytest.raises(MeasurementError):
        decision_errors(np.array([1, 2]), np.array([0.1, -0.1]))


# DECISION THRESHOLD

def test_threshold_is_the_middle_of_the_gap():
    x2 = np.array([0.02, -0.03, 0.004, -0.01])
    assert decision_threshold(np.array([1, 0, 1, 0]), x2) == pytest.approx(-0.003)


def test_threshold_leaves_the_fewest_wrong():
    # One wrong decision far out must not move the threshold off the gap between the clean sides
    x2 = np.array([-0.2, -0.1, -0.05, -0.02, 0.01, 0.04, 0.3])
    bits = np.array([0, 0, 0, 0, 1, 1, 0])
    threshold = decision_threshold(bits, x2)
    assert threshold == pytest.approx(-0.005)
    margins = decision_margins(bits, x2, threshold)
    assert margins.min() == pytest.approx(-0.305)
    assert decision_errors(bits, x2, threshold) == 1
    assert decision_threshold(bits[::-1], x2[::-1]) == pytest.approx(threshold)


def test_threshold_takes_the_widest_of_equal_gaps():
    # The gaps -30 to -14 mV and -10 to 4 mV each leave one decision wrong, and the first is wider
    x2 = np.array([-0.03, -0.014, -0.010, 0.004, 0.03])
    bits = np.array([0, 1, 0, 1, 1])
    assert decision_threshold(bits, x2) == pytest.approx(-0.022)
    # Mirrored, the wider gap comes last in x2 order
    assert decision_threshold(1 - bits, -x2) == pytest.approx(0.022)


# RECORDED DECISIONS

def test_recorded_flips_are_counted():
    # A first-circuit run at tt, input -0.5, default tolerance. Reading each record node by node, the
    # latch decided 1 in window rows 27, 32 and 65 (cycles 59, 64 and 97) with x2 at -58, -356 and -265 mV.
    _, x2, bits = read_decisions(CASES / "decisions_three_flips.csv")
    assert bits.size == WINDOW_CYCLES
    threshold = decision_threshold(bits, x2)
    assert abs(threshold) < 5e-3
    margins = decision_margins(bits, x2, threshold)
    assert list(np.flatnonzero(margins < -5e-3)) == [27, 32, 65]
    assert decision_errors(bits, x2, threshold) == 3
    assert margins.min() == pytest.approx(-0.3555 - threshold, abs=1e-4)


@pytest.mark.parametrize("shift", [0.012, -0.012])
def test_shifted_threshold_gives_no_errors(shift):
    # A later run at tt, input -0.5, in which every decision lies on its side of the threshold
    _, x2, bits = read_decisions(CASES / "decisions_clean.csv")
    threshold = decision_threshold(bits, x2)
    assert decision_errors(bits, x2, threshold) == 0
    # A comparator offset moves every decision with it, so the threshold follows and nothing is counted
    assert decision_threshold(bits, x2 + shift) == pytest.approx(threshold + shift, abs=1e-9)
    assert decision_errors(bits, x2 + shift, threshold + shift) == 0
    assert decision_errors(bits, x2 + shift) > 0


def test_scattered_flips_are_counted():
    _, x2, bits = read_decisions(CASES / "decisions_clean.csv")
    threshold = decision_threshold(bits, x2)
    distance = np.abs(x2 - threshold)
    flipped = np.array([3, 64, 126, 196, 248])
    near = np.array([5])
    assert distance[flipped].min() > 0.02 and distance[near].max() < 0.005
    changed = bits.copy()
    changed[flipped] ^= 1
    changed[near] ^= 1
    assert decision_threshold(changed, x2) == pytest.approx(threshold, abs=0.005)
    assert decision_errors(changed, x2, decision_threshold(changed, x2)) == 5
    worst = distance[flipped].max()
    for order in (slice(None), slice(None, None, -1)):
        margins = decision_margins(changed[order], x2[order], threshold)
        assert margins.min() == pytest.approx(-worst)


def test_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unreadable"):
        read_decisions(CASES / "decisions_garbled.csv")
    with pytest.raises(MeasurementError, match="no such file"):
        read_decisions(tmp_path / "absent.csv")
    header = tmp_path / "header.csv"
    header.write_text("time_s,x2,bit\n0,0.1,1\n")
    with pytest.raises(MeasurementError, match="header"):
        read_decisions(header)
    bits = tmp_path / "bits.csv"
    bits.write_text("time_s,x2_v,bit\n0,0.1,1\n1e-6,-0.1,2\n")
    with pytest.raises(MeasurementError, match="bit"):
        read_decisions(bits)


def test_threshold_needs_both_decisions():
    with pytest.raises(MeasurementError, match="no threshold"):
        decision_threshold(np.ones(8, dtype=int), np.linspace(-0.1, 0.1, 8))
    with pytest.raises(MeasurementError):
        decision_threshold(np.array([1, 0]), np.array([0.1, np.nan]))


# IDEAL LOOP

def test_ideal_loop_first_cycles():
    bits, x1, x2 = ideal_loop(0.0, 4)
    assert list(bits) == [1, 0, 0, 1]
    assert list(x1) == [0.0, -0.5, 0.0, 0.5]
    assert list(x2) == [0.0, -0.5, -0.25, 0.25]
    bits, x1, x2 = ideal_loop(0.5, 3)
    assert list(x1) == [0.0, -0.25, 0.5]
    assert list(x2) == [0.0, -0.5, -0.125]


@pytest.mark.parametrize("input_fs, x1_range, x2_range", [(-0.5, (-1.0, 0.0), (-0.5, 0.25)), (0.0, (-0.5, 0.5), (-0.5, 0.25))])
def test_ideal_loop_states_in_window(input_fs, x1_range, x2_range):
    bits, x1, x2 = ideal_loop(input_fs, START_CYCLES + WINDOW_CYCLES)
    window = slice(START_CYCLES, START_CYCLES + WINDOW_CYCLES)
    assert bitstream_mean(bits[window]) == pytest.approx(input_fs, abs=2 / WINDOW_CYCLES)
    assert state_range(x1[window]) == pytest.approx(x1_range)
    assert state_range(x2[window]) == pytest.approx(x2_range)


def test_state_range_needs_states():
    assert state_range([0.2, -0.3, 0.1]) == (-0.3, 0.2)
    with pytest.raises(MeasurementError):
        state_range([])


def test_logic_level_rejects_mid_rail():
    assert list(logic_level([0.01, 1.79], 1.8)) == [0, 1]
    with pytest.raises(MeasurementError):
        logic_level([0.9], 1.8)


# WAVEFORMS

def square_clock(time, period, first_rising, supply, edge=5e-9):
    phase = np.mod(time - first_rising, period)
    level = np.where(phase < period / 2, supply, 0.0)
    return level


def synthetic_record(pattern, supply=1.8, period=30.5e-6, first=5e-6, x2_levels=None, boost=None):
    """A record of len(pattern) cycles. boost maps an OTA to (end, peak): its extra tail current in amperes at the
    end of each p2 and at the middle of each p2, one value a cycle; the OTAs without it idle at 50 nA."""
    cycles = len(pattern)
    # Points at every edge, in the middle of each half period and 60 ns ahead of each edge
    marks = first + period * np.arange(-1, cycles + 1)
    offsets = [-1e-9, 1e-9, period / 4, period / 2 - 60e-9, period / 2 - 1e-9, period / 2 + 1e-9, 0.75 * period, period - 60e-9]
    time = np.unique(np.concatenate([[0.0], *(marks[:, None] + np.array([offsets]))]))
    time = time[time >= 0]
    clk = square_clock(time, period, first, supply)
    index = np.floor((time - first) / period).astype(int)
    in_p2 = np.mod(time - first, period) >= period / 2
    # bs is high only during p2 of the cycles whose pattern is 1, so sampling in p1 would read all zeros
    bs = np.where((index >= 0) & (index < cycles) & in_p2, np.take(pattern, np.clip(index, 0, cycles - 1)), 0) * supply
    # x2 holds, through the cycle before, the level that each decision sees
    if x2_levels is None:
        x2_levels = np.where(np.asarray(pattern) == 1, 0.02, -0.02)
    x2 = np.take(x2_levels, np.clip(index + 1, 0, cycles - 1))
    flat = np.full_like(time, 0.9)
    record = {"time": time, "clk": clk, "bs": bs, "x1p": flat + 0.01, "x1n": flat - 0.01, "x2p": flat + 0.01 + x2 / 2,
              "x2n": flat + 0.01 - x2 / 2, "vcm": flat}
    # Supply currents: the boost holds through p2 at its end value, with its peak at the middle point of p2 only
    cycle = np.clip(index, 0, cycles - 1)
    middle = np.isclose(np.mod(time - first, period), 0.75 * period, rtol=0, atol=1e-12)
    for ota in ("ota1", "ota2"):
        end, peak = (np.zeros(cycles), np.zeros(cycles)) if boost is None or ota not in boost else map(np.asarray, boost[ota])
        extra = np.where(in_p2 & (index >= 0) & (index < cycles), np.where(middle, peak[cycle], end[cycle]), 0.0)
        record[f"i{ota}"] = 50e-9 + SUPPLY_PER_TAIL * extra
    return record


def test_figures_sample_bits_in_p2():
    rng = np.random.default_rng(7)
    pattern = rng.integers(0, 2, START_CYCLES + WINDOW_CYCLES + 2)
    values, _ = figures(synthetic_record(pattern), 0.0, 1.8)
    expected = np.mean(2 * pattern[START_CYCLES:START_CYCLES + WINDOW_CYCLES] - 1)
    assert values["bitstream_mean"] == pytest.approx(expected)
    assert values["startup_cm_error_mv"] == pytest.approx(10.0)
    assert values["clock_period_us"] == pytest.approx(30.5, rel=1e-6)
    assert values["decision_errors"] == 0
    assert values["decision_threshold_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["decision_margin_mv"] == pytest.approx(20.0)


def test_figures_count_decisions_against_x2():
    rng = np.random.default_rng(11)
    pattern = rng.integers(0, 2, START_CYCLES + WINDOW_CYCLES + 2)
    # A comparator offset of 12 mV, x2 from 3 to 200 mV beyond it, and three decisions taken against it
    distance = rng.uniform(0.003, 0.2, pattern.size)
    levels = 0.012 + np.where(pattern == 1, distance, -distance)
    against = START_CYCLES + np.array([5, 80, 200])
    levels[against] = 0.012 + np.where(pattern[against] == 1, -1, 1) * np.array([0.004, 0.05, 0.3])
    values, _ = figures(synthetic_record(pattern, x2_levels=levels), 0.0, 1.8)
    assert 10.0 < values["decision_threshold_mv"] < 14.0
    assert values["decision_errors"] == 2
    assert values["decision_margin_mv"] == pytest.approx(-300.0, abs=2.0)
    window_levels = levels[START_CYCLES:START_CYCLES + WINDOW_CYCLES + 1]
    assert values["x2_min_fs"] == pytest.approx(window_levels.min() / FULL_SCALE)
    assert values["x2_max_fs"] == pytest.approx(window_levels.max() / FULL_SCALE)
    assert values["x1_min_fs"] == values["x1_max_fs"] == pytest.approx(0.02 / FULL_SCALE)


# BOOST AT THE END OF P2

def test_boost_is_the_supply_over_the_end_of_p1():
    time = np.linspace(0.0, 10e-6, 1001)
    supply = np.where(time < 5e-6, 100e-9, 100e-9 + 3 * 7e-9)
    assert boost_currents(time, supply, [4e-6], [9e-6]) == pytest.approx([7e-9])
    # With the phase ends swapped the same step reads negative
    assert boost_currents(time, supply[::-1], [4e-6], [9e-6]) == pytest.approx([-7e-9])
    assert boost_peaks(time, supply, [4e-6], [5e-6], [9e-6]) == pytest.approx([7e-9])
    # A spike at the start of p2, before the search starts, is left out
    spiked = supply + np.where(np.abs(time - 5.1e-6) < 1e-8, 1e-6, 0.0)
    assert boost_peaks(time, spiked, [4e-6], [5.2e-6], [9e-6]) == pytest.approx([7e-9])
    assert boost_peaks(time, spiked, [4e-6], [5e-6], [9e-6])[0] > 300e-9


def test_boost_needs_ordered_phase_ends_inside_the_record():
    time = np.linspace(0.0, 10e-6, 11)
    supply = np.full_like(time, 1e-7)
    with pytest.raises(MeasurementError):
        boost_currents(time, supply, [5e-6], [4e-6])
    with pytest.raises(MeasurementError):
        boost_currents(time, supply, [5e-6], [11e-6])
    with pytest.raises(MeasurementError):
        boost_currents(time, supply, [1e-6, 2e-6], [3e-6])
    with pytest.raises(MeasurementError):
        boost_peaks(time, supply, [5.1e-6], [5.2e-6], [5.5e-6])
    with pytest.raises(MeasurementError):
        boost_peaks(time, supply, [1e-6, 2e-6], [2.5e-6, 2.6e-6], [3e-6])
    with pytest.raises(MeasurementError):
        boost_peaks(time, supply, [1e-6], [3e-6], [2e-6])


@pytest.mark.parametrize("reverse", [False, True])
def test_figures_find_a_boost_through_p2(reverse):
    cycles = START_CYCLES + WINDOW_CYCLES + 2
    pattern = np.random.default_rng(3).integers(0, 2, cycles)
    # ota1 boosts through p2 in two window cycles, by unequal amounts placed in both orders; ota2 in every cycle
    end1 = np.zeros(cycles)
    end1[START_CYCLES + np.array([10, 200])] = [4e-9, 9e-9][::-1] if reverse else [4e-9, 9e-9]
    # A boost before the window does not count
    end1[START_CYCLES - 3] = 30e-9
    peak1 = np.full(cycles, 20e-9)
    end2, peak2 = np.full(cycles, 2e-9), np.full(cycles, 12e-9)
    values, _ = figures(synthetic_record(pattern, boost={"ota1": (end1, peak1), "ota2": (end2, peak2)}), 0.0, 1.8)
    assert values["boost_end_p2_ota1_na"] == pytest.approx(9.0)
    assert values["boost_end_p2_ota1_median_na"] == pytest.approx(0.0, abs=1e-9)
    assert values["boost_peak_p2_ota1_median_na"] == pytest.approx(20.0)
    assert values["boost_end_p2_ota2_na"] == pytest.approx(2.0)
    assert values["boost_end_p2_ota2_median_na"] == pytest.approx(2.0)
    assert values["boost_peak_p2_ota2_median_na"] == pytest.approx(12.0)


def test_figures_read_no_boost_from_an_idle_record():
    values, _ = figures(synthetic_record(np.arange(START_CYCLES + WINDOW_CYCLES + 2) % 2), 0.0, 1.8)
    for ota in ("ota1", "ota2"):
        assert values[f"boost_end_p2_{ota}_na"] == pytest.approx(0.0, abs=1e-9)


def test_figures_need_the_supply_currents():
    record = synthetic_record(np.arange(START_CYCLES + WINDOW_CYCLES + 2) % 2)
    del record["iota2"]
    with pytest.raises(KeyError):
        figures(record, 0.0, 1.8)


def test_reader_needs_the_supply_columns(tmp_path):
    path = tmp_path / "modulator.dat"
    path.write_text("time clk bs x1p x1n x2p x2n vcm iota1\n0 0 0 0.9 0.9 0.9 0.9 0.9 1e-7\n1e-6 0 0 0.9 0.9 0.9 0.9 0.9 1e-7\n")
    with pytest.raises(MeasurementError, match="no column iota2"):
        read_wrdata(path, ("clk", "bs", "x1p", "x1n", "x2p", "x2n", "vcm", "iota1", "iota2"))


def test_figures_need_the_whole_window():
    with pytest.raises(MeasurementError):
        figures(synthetic_record(np.ones(100, dtype=int)), 0.0, 1.8)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(rising_edges(time, np.array([0.0, 1.0, 0.0, 1.0]), 0.25)) == pytest.approx([0.25, 2.25])


# FILES

def test_reader_rejects_garbled_file():
    with pytest.raises(MeasurementError, match="unreadable"):
        read_wrdata(CASES / "garbled.dat", ["clk"])


def test_reader_rejects_missing_column():
    with pytest.raises(MeasurementError, match="no column"):
        read_wrdata(CASES / "two_columns.dat", ["clk", "bs"])


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat", ["clk"])


def test_main_fails_on_missing_input(tmp_path, capsys):
    assert main(["--data", str(tmp_path / "absent.dat"), "--input-fs", "0", "--vdd", "1.8"]) == 1
    assert "error:" in capsys.readouterr().out


def test_main_prints_ideal_ranges(capsys):
    assert main(["--ideal", "-0.5"]) == 0
    printed = capsys.readouterr().out
    assert "ideal_x1_min_fs = -1\n" in printed
    assert "ideal_x2_max_fs = 0.25\n" in printed
