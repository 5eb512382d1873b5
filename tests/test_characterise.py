import json
import math

import numpy as np
import pytest

from honedslew import characterise as ch
from honedslew.waveform import MeasurementError

# An ac plot and a transient plot as ngspice writes them in ASCII, typed in for the reader
TWO_PLOTS = """Title: two ac runs at one level each
Date: none
Command: ngspice-45
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	i(voutp1)	current
	2	level	notype
Values:
 0	1.000000000000000e+00,0.000000000000000e+00
	3.000000000000000e-07,-2.000000000000000e-10
	0.000000000000000e+00,0.000000000000000e+00

 1	1.000000000000000e+03,0.000000000000000e+00
	3.000000000000000e-07,-1.000000000000000e-07
	0.000000000000000e+00,0.000000000000000e+00

Title: two ac runs at one level each
Date: none
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
	0	time	time
	1	v(q)	voltage
Values:
 0	0.000000000000000e+00
	0.000000000000000e+00
 1	1.000000000000000e-09
	9.000000000000000e-01
 2	2.000000000000000e-09
	1.800000000000000e+00
"""

# The same ac plot cut off inside its values
TRUNCATED = """Title: two ac runs at one level each
Date: none
Command: ngspice-45
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	i(voutp1)	current
	2	level	notype
Values:
 0	1.000000000000000e+00,0.000000000000000e+00
	3.000000000000000e-07,-2.000000000000000e-10
	0.000000000000000e+00,0.000000000000000e+00

"""


def ac_plot(frequencies, **vectors):
    plot = {"frequency": np.asarray(frequencies, dtype=complex)}
    for name, values in vectors.items():
        plot[name] = np.asarray(values, dtype=complex) * np.ones(len(frequencies))
    return plot


def write_raw(path, plots):
    """An ngspice ASCII raw file of complex plots."""
    with open(path, "w") as handle:
        for plot in plots:
            names = list(plot)
            points = len(plot[names[0]])
            handle.write(f"Title: test\nDate: today\nPlotname: AC Analysis\nFlags: complex\n"
                         f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
            for index, name in enumerate(names):
                handle.write(f"\t{index}\t{name}\tcurrent\n")
            handle.write("Values:\n")
            for point in range(points):
                for index, name in enumerate(names):
                    value = complex(plot[name][point])
                    prefix = f" {point}" if index == 0 else ""
                    handle.write(f"{prefix}\t{value.real:.15e},{value.imag:.15e}\n")
                handle.write("\n")


# RAW FILES

def test_raw_reader_on_two_plots(tmp_path):
    (tmp_path / "two_plots.raw").write_text(TWO_PLOTS)
    ac, transient = ch.read_raw(tmp_path / "two_plots.raw")
    assert ac["frequency"].real.tolist() == [1.0, 1e3]
    assert ac["i(voutp1)"][1] == pytest.approx(3e-7 - 1e-7j)
    assert ch.vector(ac, "voutp1")[0] == pytest.approx(3e-7 - 2e-10j)
    assert ch.vector(transient, "q").tolist() == [0.0, 0.9, 1.8]
    assert not np.iscomplexobj(transient["time"])


def test_raw_reader_fails_on_truncated_file(tmp_path):
    (tmp_path / "truncated.raw").write_text(TRUNCATED)
    with pytest.raises(MeasurementError, match="unreadable"):
        ch.read_raw(tmp_path / "truncated.raw")


def test_raw_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        ch.read_raw(tmp_path / "absent.raw")


def test_raw_reader_fails_on_nan(tmp_path):
    write_raw(tmp_path / "nan.raw", [ac_plot([1.0], x=[complex(np.nan, 0)])])
    with pytest.raises(MeasurementError, match="nan"):
        ch.read_raw(tmp_path / "nan.raw")


def test_missing_vector_is_named():
    with pytest.raises(MeasurementError, match="no vector vx1p"):
        ch.vector(ac_plot([1.0], **{"i(vx1n)": [1.0]}), "vx1p")


def test_frequency_must_be_in_the_record():
    plot = ac_plot([1.0, 10.0])
    assert ch.at_frequency(plot, np.array([5.0, 6.0]), 10.0) == 6.0
    with pytest.raises(MeasurementError, match="no point at 1000 Hz"):
        ch.at_frequency(plot, np.array([5.0, 6.0]), 1e3)


# NETLIST

NETLIST = """* ota, extracted
.subckt ota vdd vss inp inn outp outn ib vctrl vtrim p1
X0 tail inp da vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=7
X1 db inn tail vss sky130_fd_pr__nfet_01v8
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=7
X2 tail ib vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X3 ta inp xas vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=6
X4 outp vctrl sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 inp tail 6.4e-16
.ends ota
.subckt cmfb vdd vss outp outn vcm vtrim vctrl p1 p1b p2 p2b
X0 tail inp da vss sky130_fd_pr__nfet_01v8 w=1 l=7
.ends cmfb
"""


def test_input_pair_found_across_continuation_lines():
    assert ch.input_pair(NETLIST) == [("x0", "sky130_fd_pr__nfet_01v8"), ("x1", "sky130_fd_pr__nfet_01v8")]
    assert ch.tail_probes("xota1.xota", [("x0", "sky130_fd_pr__nfet_01v8")]) == [
        "@m.xota1.xota.x0.msky130_fd_pr__nfet_01v8[id]"]


def test_input_pair_needs_both_sides():
    with pytest.raises(MeasurementError, match="inn"):
        ch.input_pair(NETLIST.replace("X1 db inn tail", "X1 db inn tb"))


def test_input_pair_needs_the_cell():
    with pytest.raises(MeasurementError, match="no subcircuit ota"):
        ch.input_pair(NETLIST.replace(".subckt ota ", ".subckt ota_core "))


SECOND_CORE = """.subckt ota2 vdd vss inp inn outp outn ib vctrl vtrim p1
XM1A da inp tail vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
XMA1 xas inp ta vss sky130_fd_pr__nfet_01v8 L=6 W=2 nf=1
XM1B db inn tail vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
.ends ota2
"""


@pytest.mark.parametrize("order", [(NETLIST, SECOND_CORE), (SECOND_CORE, NETLIST)])
def test_input_pair_of_each_core_by_its_cell(order):
    # The extracted first core and the second core's schematic sit in one netlist, whichever comes first
    text = "".join(order)
    assert ch.input_pair(text, "ota") == [("x0", "sky130_fd_pr__nfet_01v8"), ("x1", "sky130_fd_pr__nfet_01v8")]
    assert ch.input_pair(text, "ota2") == [("xm1a", "sky130_fd_pr__nfet_01v8"), ("xm1b", "sky130_fd_pr__nfet_01v8")]
    with pytest.raises(MeasurementError, match="no subcircuit ota2"):
        ch.input_pair(NETLIST, "ota2")


def test_cores_name_their_own_cells():
    assert ch.CORES == {"ota1": ("xota1.xota", "ota"), "ota2": ("xota2.xota", "ota2")}


def test_tail_current_adds_magnitudes():
    plot = {"i(@a[id])": np.array([1e-9, 2e-9]), "i(@b[id])": np.array([-3e-9, 4e-9])}
    assert ch.tail_current(plot, ["@a[id]", "@b[id]"]) == pytest.approx([4e-9, 6e-9])


# CAPACITORS

def capacitor_plots(cs, ci, cl, frequency=1e3):
    omega = 2 * math.pi * frequency
    plots = {}
    for stage, scale in (("1", 1.0), ("2", 0.2)):
        total = ci * scale + cl
        plots[f"output{stage}"] = ac_plot([frequency], **{
            f"i(vx{stage}p)": [-0.5j * omega * total], f"i(vx{stage}n)": [0.5j * omega * total],
            f"i(vsum{stage}p)": [0.5j * omega * ci * scale], f"i(vsum{stage}n)": [-0.5j * omega * ci * scale]})
        plots[f"summing{stage}"] = ac_plot([frequency], **{
            "i(vrefp_source)": [0.5j * omega * cs * scale], "i(vrefn_source)": [-0.5j * omega * cs * scale]})
    return plots


def test_capacitors_of_both_integrators():
    found = ch.capacitors(capacitor_plots(0.5e-12, 1e-12, 1.004e-12))
    assert found["cs1"] == pytest.approx(0.5e-12)
    assert found["ci1"] == pytest.approx(1e-12)
    assert found["cl1"] == pytest.approx(1.004e-12)
    assert found["cs2"] == pytest.approx(0.1e-12)
    assert found["ci2"] == pytest.approx(0.2e-12)
    assert found["cl2"] == pytest.approx(1.004e-12)


def test_capacitor_read_the_wrong_way_round_fails():
    plots = capacitor_plots(0.5e-12, 1e-12, 1e-12)
    plots["summing1"]["i(vrefp_source)"] *= -1
    plots["summing1"]["i(vrefn_source)"] *= -1
    with pytest.raises(MeasurementError, match="not positive"):
        ch.capacitors(plots)


def test_capacitance_of_known_current():
    assert ch.capacitance(2j * math.pi * 1e3 * 1e-12 * 0.5, 1e3, 0.5) == pytest.approx(1e-12)


# OTA SMALL SIGNAL

def small_signal_plots(gm=300e-9, conductance=4e-10, cout=130e-15, cin=240e-15):
    frequencies = [1.0, 10.0, 100.0, 1e3]
    omega = 2 * math.pi * np.array(frequencies)
    admittance = conductance + 1j * omega * cout
    drive = -1j * omega * cin * 0.5
    input_plot = ac_plot(frequencies, **{"i(voutp1)": gm * np.ones(4), "i(voutn1)": -gm * np.ones(4),
                                         "i(e.xdrive1.einp)": drive, "i(e.xdrive1.einn)": -drive})
    output_plot = ac_plot(frequencies, **{"i(voutp1)": -0.5 * admittance, "i(voutn1)": 0.5 * admittance})
    return input_plot, output_plot


def test_small_signal_of_known_core():
    found = ch.small_signal(*small_signal_plots(), ("voutp1", "voutn1"), ("e.xdrive1.einp", "e.xdrive1.einn"))
    assert found["transconductance"] == pytest.approx(300e-9)
    assert found["output_resistance"] == pytest.approx(2.5e9)
    assert found["dc_gain"] == pytest.approx(1500.0)
    assert found["output_capacitance"] == pytest.approx(130e-15)
    assert found["input_capacitance"] == pytest.approx(240e-15)


def test_small_signal_with_outputs_swapped_fails():
    with pytest.raises(MeasurementError, match="reversed"):
        ch.small_signal(*small_signal_plots(), ("voutn1", "voutp1"), ("e.xdrive1.einp", "e.xdrive1.einn"))


def test_loop_crossing_of_first_integrator():
    # beta = 1 / 1.75, load 1 + 0.15 + 0.75 / 1.75 pF
    crossing = ch.loop_crossing(0.3e-6, 0.25e-12, 0.15e-12, 0.5e-12, 1e-12, 1e-12)
    expected = 2 * 0.3e-6 / 1.75 / (2 * math.pi * (1.15e-12 + 0.75e-12 / 1.75))
    assert crossing == pytest.approx(expected)
    assert crossing == pytest.approx(34.6e3, rel=0.01)


# OTA NOISE

def test_flicker_at_one_hertz_without_the_floor():
    frequency = np.logspace(-1, 6, 71)
    density = np.sqrt((500e-9) ** 2 + (8e-6) ** 2 / frequency)
    assert ch.flicker_at(frequency, density, 500e-9) == pytest.approx(8e-6, rel=1e-3)


def test_flicker_needs_one_hertz():
    frequency = np.logspace(1, 6, 51)
    with pytest.raises(MeasurementError, match="does not reach"):
        ch.flicker_at(frequency, np.full_like(frequency, 1e-6), 1e-7)


def test_flicker_below_the_floor_fails():
    frequency = np.logspace(-1, 6, 71)
    with pytest.raises(MeasurementError, match="below the white floor"):
        ch.flicker_at(frequency, np.full_like(frequency, 1e-7), 2e-7)


# OTA CURVES

def ramp_plot(differential):
    tail = 25e-9 + 200e-9 * np.clip(np.abs(differential) - 0.01, 0, None) / 0.39
    output = 0.5 * tail * np.tanh(differential / 0.08)
    return {"time": np.linspace(0, 5.2e-3, differential.size), "v(diff)": differential,
            "i(@a[id])": tail * 0.6, "i(@b[id])": -tail * 0.4,
            "i(voutp1)": output + 1e-12, "i(voutn1)": -output + 1e-12}


def test_curves_on_the_grid():
    differential = np.linspace(-0.4, 0.4, 801)
    curves = ch.sample_curves(ramp_plot(differential), ("voutp1", "voutn1"), ["@a[id]", "@b[id]"])
    grid = np.asarray(curves["input"])
    assert grid[0] == -0.4 and grid[-1] == 0.4 and np.all(np.diff(grid) > 0)
    assert len(curves["tail"]) == len(curves["output_current"]) == grid.size
    assert ch.curve_value(curves, "tail", 0.0) == pytest.approx(25e-9)
    assert ch.curve_value(curves, "tail", 0.4) == pytest.approx(225e-9)
    assert ch.curve_value(curves, "output_current", 0.1) == pytest.approx(0.5 * (25e-9 + 200e-9 * 0.09 / 0.39)
                                                                          * math.tanh(1.25), rel=1e-3)
    assert ch.curve_value(curves, "output_current", -0.1) < 0


def test_grid_is_fine_near_zero():
    steps = np.diff(ch.INPUT_GRID)
    near = np.abs(ch.INPUT_GRID[:-1]) < 0.049
    assert np.all(steps[near] == pytest.approx(1e-3)) and steps.max() == pytest.approx(10e-3)


def test_curves_need_a_rising_ramp():
    differential = np.linspace(-0.4, 0.4, 801)[::-1]
    with pytest.raises(MeasurementError, match="does not rise"):
        ch.sample_curves(ramp_plot(differential), ("voutp1", "voutn1"), ["@a[id]"])


def test_curves_need_the_whole_range():
    differential = np.linspace(-0.3, 0.4, 701)
    with pytest.raises(MeasurementError, match="does not cover"):
        ch.sample_curves(ramp_plot(differential), ("voutp1", "voutn1"), ["@a[id]"])


def test_curve_value_outside_fails():
    with pytest.raises(MeasurementError, match="outside"):
        ch.curve_value({"input": [-0.1, 0.1], "tail": [1, 1]}, "tail", 0.2)


# SWING

def gain_curve(levels, half_positive, half_negative, peak=1300.0):
    levels = np.asarray(levels, dtype=float)
    knee = np.where(levels >= 0, half_positive, half_negative)
    return peak / (1 + (np.abs(levels) / knee) ** 8)


def test_swing_at_half_gain():
    levels = np.concatenate([[0.0], np.linspace(0.05, 1.8, 36), -np.linspace(0.05, 1.8, 36)])
    assert ch.swing(levels, gain_curve(levels, 1.2, 1.2)) == pytest.approx(1.2, abs=0.01)


def test_swing_takes_the_smaller_side_in_either_order():
    levels = np.concatenate([[0.0], np.linspace(0.05, 1.8, 36), -np.linspace(0.05, 1.8, 36)])
    assert ch.swing(levels, gain_curve(levels, 1.2, 0.9)) == pytest.approx(0.9, abs=0.01)
    assert ch.swing(levels, gain_curve(levels, 0.9, 1.2)) == pytest.approx(0.9, abs=0.01)


def test_swing_beyond_the_sweep_fails():
    levels = np.array([0.0, 0.5, 1.0, -0.5, -1.0])
    with pytest.raises(MeasurementError, match="end of the sweep"):
        ch.swing(levels, gain_curve(levels, 1.5, 1.5))


def test_swing_needs_level_zero():
    with pytest.raises(MeasurementError, match="level 0"):
        ch.swing([0.5, -0.5], [100.0, 100.0])


def test_swing_record_reads_the_quadrature_runs():
    plots = []
    for level, gm, conductance in ((0.0, 300e-9, 4e-10), (1.0, 290e-9, 8e-10)):
        current = gm - 0.5j * conductance
        plots.append(ac_plot([0.01], **{"i(voutp1)": [current], "i(voutn1)": [-current], "level": [level]}))
    levels, gains = ch.swing_record(plots, ("voutp1", "voutn1"))
    assert levels == [0.0, 1.0]
    assert gains == pytest.approx([1500.0, 725.0])


def test_swing_record_with_negative_conductance_fails():
    current = 300e-9 + 0.5j * 4e-10
    plots = [ac_plot([0.01], **{"i(voutp1)": [current], "i(voutn1)": [-current], "level": [0.0]})]
    with pytest.raises(MeasurementError, match="not positive"):
        ch.swing_record(plots, ("voutp1", "voutn1"))


# COMPARATOR

def search_log(prime, threshold, supply=1.8):
    lines = []
    low, high = -0.1, 0.1
    for level in (-0.1, 0.1):
        lines.append(f"decision {prime} {level} {supply if level > threshold else 1e-6}")
    for _ in range(14):
        middle = (low + high) / 2
        decided = middle > threshold
        lines.append(f"decision {prime} {middle:.6g} {supply if decided else -2e-6}")
        if decided:
            high = middle
        else:
            low = middle
    return "\n".join(lines)


def test_thresholds_from_both_searches():
    log = "Circuit: comparator\n" + search_log(-0.2, 2.5e-3) + "\nNote: x\n" + search_log(0.2, -1.5e-3)
    rising, falling = ch.thresholds(ch.read_decisions(log), 1.8)
    assert rising == pytest.approx(2.5e-3, abs=2e-5)
    assert falling == pytest.approx(-1.5e-3, abs=2e-5)


def test_threshold_outside_the_search_fails():
    with pytest.raises(MeasurementError, match="outside"):
        ch.threshold(ch.read_decisions(search_log(-0.2, 0.15)), 1.8)


def test_threshold_of_crossed_decisions_fails():
    log = "decision -0.2 -0.1 0\ndecision -0.2 0.1 1.8\ndecision -0.2 0.01 0\ndecision -0.2 0.005 1.8"
    with pytest.raises(MeasurementError, match="low at 0.01"):
        ch.threshold(ch.read_decisions(log), 1.8)


def test_threshold_of_short_search_fails():
    with pytest.raises(MeasurementError, match="wide"):
        ch.threshold(ch.read_decisions("decision -0.2 -0.1 0\ndecision -0.2 0.1 1.8"), 1.8)


def test_thresholds_need_both_searches():
    with pytest.raises(MeasurementError, match="after a low and after a high"):
        ch.thresholds(ch.read_decisions(search_log(-0.2, 0.0)), 1.8)


def test_garbled_decision_line_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        ch.read_decisions("decision -0.2 0.1 nan1.8\n")
    with pytest.raises(MeasurementError, match="no decision lines"):
        ch.read_decisions("ngspice-45 done\n")


def timing_plot(delays, rising=0.0, falling=0.0, supply=1.8, overdrives=(1e-3, -1e-3, 10e-3, -10e-3)):
    """Clock edges every 200 ns from 20 ns, q toggling after edges 1 to 4 by the given delays."""
    time = np.arange(0, 920e-9, 0.05e-9)
    clock = np.zeros_like(time)
    q = np.zeros_like(time)
    level = np.full_like(time, -0.2)
    state = 0.0
    for cycle in range(5):
        start = 20e-9 + 200e-9 * cycle
        clock[(time >= start) & (time < start + 100e-9)] = supply
        if cycle:
            state = supply - state
            q[time >= start + delays[cycle - 1]] = state
            reference = rising if cycle % 2 else falling
            level[time >= start - 50e-9] = reference + overdrives[cycle - 1]
    return {"time": time, "v(clk)": clock, "v(q)": q, "v(level)": level}


def test_decision_time_and_regeneration():
    tau = 2e-9
    delays = [11e-9, 11.5e-9, 11e-9 - tau * math.log(10), 11.5e-9 - 1.5 * tau * math.log(10)]
    found = ch.decision_times(timing_plot(delays), 1.8, 0.0, 0.0)
    assert found["decision_time"] == pytest.approx(11.5e-9, abs=0.1e-9)
    assert found["regeneration_time_constant"] == pytest.approx(1.5 * tau, rel=0.05)


def test_decision_picks_the_slower_side_in_either_order():
    tau = 2e-9
    slow_up = [12e-9, 10e-9, 12e-9 - tau * math.log(10), 10e-9 - 0.5 * tau * math.log(10)]
    slow_down = [10e-9, 12e-9, 10e-9 - 0.5 * tau * math.log(10), 12e-9 - tau * math.log(10)]
    for delays in (slow_up, slow_down):
        found = ch.decision_times(timing_plot(delays), 1.8, 0.0, 0.0)
        assert found["decision_time"] == pytest.approx(12e-9, abs=0.1e-9)
        assert found["regeneration_time_constant"] == pytest.approx(tau, rel=0.05)


def test_overdrive_counts_from_each_threshold():
    tau = 2e-9
    delays = [11e-9, 11e-9, 11e-9 - tau * math.log(10), 11e-9 - tau * math.log(10)]
    plot = timing_plot(delays, rising=3e-3, falling=-3e-3)
    assert ch.decision_times(plot, 1.8, 3e-3, -3e-3)["regeneration_time_constant"] == pytest.approx(tau, rel=0.05)
    # read against zero, the overdrives would be 4 and 13 mV, and the constant 57 percent high
    assert ch.decision_times(plot, 1.8, 0.0, 0.0)["regeneration_time_constant"] > 1.5 * tau


def test_missing_decision_fails():
    plot = timing_plot([11e-9, 11e-9, 6e-9, 6e-9])
    plot["v(q)"] = np.where(plot["time"] > 400e-9, plot["v(q)"][np.searchsorted(plot["time"], 400e-9)], plot["v(q)"])
    with pytest.raises(MeasurementError, match="does not change"):
        ch.decision_times(plot, 1.8, 0.0, 0.0)


def test_faster_decision_at_one_millivolt_fails():
    with pytest.raises(MeasurementError, match="not slower"):
        ch.decision_times(timing_plot([6e-9, 11e-9, 11e-9, 6e-9]), 1.8, 0.0, 0.0)


# RUNS AND REPORT

def test_log_failures():
    assert ch.log_failure("Warning: redefinition of .subckt sky130_fd_sc_hd__nor2_1, ignored\nngspice-45 done\n") is None
    assert "Timestep too small" in ch.log_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    assert "aborted" in ch.log_failure("noise simulation(s) aborted\n")
    assert ch.log_failure("Error: no such vector v(x)\n").startswith("Error")


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        ch.environment()


def test_main_without_signoff_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ch.main(["--out", str(tmp_path / "parameters.json")]) == 1
    assert capsys.readouterr().out.startswith("error: ")
    assert not (tmp_path / "parameters.json").exists()


def found_parameters():
    curve = {"input": [-0.4, 0.0, 0.1, 0.4], "tail": [240e-9, 25e-9, 190e-9, 240e-9],
             "output_current": [-239e-9, 0.0, 150e-9, 239e-9]}
    core = {"dc_gain": 1000.0, "output_resistance": 2.2e9, "transconductance": 301e-9, "input_capacitance": 238e-15,
            "output_capacitance": 132e-15, "quiescent_tail": 25e-9, "swing": 1.21, "input_noise_density": 513e-9,
            "flicker_noise_at_1hz": 7.8e-6, "boost": curve, "hold": dict(curve), "loop_crossing": 35e3}
    return {"capacitors": {"cs1": 0.5e-12, "ci1": 1e-12, "cl1": 1e-12, "cs2": 0.1e-12, "ci2": 0.2e-12, "cl2": 1e-12},
            "ota1": core, "ota2": dict(core),
            "comparator": {"offset": 0.5e-3, "hysteresis": 0.0, "regeneration_time_constant": 1.9e-9,
                           "decision_time": 11.2e-9}}


def test_parameter_file_layout():
    document = json.loads(json.dumps(ch.parameter_file(found_parameters(), "tt", 1.8, 27.0)))
    assert list(document) == ["corner", "vdd", "temp", "capacitors", "ota1", "ota2", "comparator"]
    assert set(document["ota1"]) == set(ch.OTA_KEYS)
    assert set(document["ota1"]["boost"]) == {"input", "tail", "output_current"}
    assert set(document["comparator"]) == {"offset", "regeneration_time_constant", "decision_time"}


def test_parameter_file_rejects_unequal_curves():
    found = found_parameters()
    found["ota2"]["hold"] = dict(found["ota2"]["hold"], tail=[25e-9, 25e-9])
    with pytest.raises(MeasurementError, match="differ in length"):
        ch.parameter_file(found, "tt", 1.8, 27.0)


def test_parameter_file_rejects_nan():
    found = found_parameters()
    found["ota1"] = dict(found["ota1"], swing=float("nan"))
    with pytest.raises(MeasurementError, match="ota1.swing"):
        ch.parameter_file(found, "tt", 1.8, 27.0)


def test_report_units():
    values = dict(line.split(" = ") for line in ch.report_lines(found_parameters()))
    assert float(values["ota1_dc_gain_db"]) == pytest.approx(60.0)
    assert float(values["ota1_output_resistance_gohm"]) == pytest.approx(2.2)
    assert float(values["ota1_quiescent_tail_na"]) == pytest.approx(25.0)
    assert float(values["ota1_boost_tail_at_100mv_na"]) == pytest.approx(190.0)
    assert float(values["cs1_ff"]) == pytest.approx(500.0)
    assert float(values["comparator_offset_mv"]) == pytest.approx(0.5)
    assert float(values["comparator_decision_time_ns"]) == pytest.approx(11.2)
