import math

import numpy as np
import pytest

from honedslew.stability import combined_loop, crossing_frequency, main, phase_margin, worst
from honedslew.waveform import MeasurementError

FREQUENCY = np.logspace(0, 8, 801)


def two_pole_loop(gain, first, second):
    s = 2j * math.pi * FREQUENCY
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def expected_margin(gain, first, second):
    # unity crossing of the two-pole loop, solved numerically on a fine grid
    fine = np.logspace(0, 9, 200001)
    s = 2j * math.pi * fine
    loop = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("second", [1e5, 3e5, 1e6])
def test_two_pole_margin(second):
    assert phase_margin(FREQUENCY, two_pole_loop(1e4, 10.0, second)) == pytest.approx(expected_margin(1e4, 10.0, second), abs=0.5)


def test_single_pole_is_ninety():
    s = 2j * math.pi * FREQUENCY
    assert phase_margin(FREQUENCY, 1e3 / (1 + s / (2 * math.pi * 100.0))) == pytest.approx(90.0, abs=0.5)


def test_wrong_sign_is_refused():
    with pytest.raises(MeasurementError, match="negative feedback"):
        phase_margin(FREQUENCY, -two_pole_loop(1e4, 10.0, 1e5))


def test_no_crossing_is_refused():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.shape, 10.0 + 0j))


def test_worst_in_both_orders():
    assert worst({"p1_idle": 50.0, "p2_boost": 62.0}) == ("p1_idle", 50.0)
    assert worst({"p2_boost": 62.0, "p1_idle": 50.0}) == ("p1_idle", 50.0)
    assert worst({"a": 70.0, "b": -20.0}) == ("b", -20.0)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        worst({"a": float("nan"), "b": 60.0})
    with pytest.raises(MeasurementError):
        worst({})


def injections(gain, output_resistance, forward_capacitance, return_capacitance):
    """Both injection ratios and the true loop of an amplifier -A v_x driving Ro into Cy, closed through Cx."""
    s = 2j * math.pi * FREQUENCY
    voltage = (gain + s * output_resistance * forward_capacitance) / (1 + s * output_resistance * return_capacitance)
    current = ((gain + 1) / output_resistance + s * return_capacitance) / (s * forward_capacitance)
    true = gain / (1 + s * output_resistance * (forward_capacitance + return_capacitance))
    return voltage, current, true


def test_combined_loop_recovers_true_loop():
    voltage, current, true = injections(1e3, 1e6, 2e-12, 1e-12)
    assert np.allclose(combined_loop(voltage, current), true, rtol=1e-9)
    # voltage injection alone is off by the capacitance ratio here
    assert abs(voltage[600]) > 2 * abs(true[600])


def test_main_reads_cases(tmp_path, capsys):
    for name, second in (("p1", 1e5), ("p2", 1e6)):
        loop = two_pole_loop(1e4, 10.0, second)
        # an exact loop gain comes back from a voltage ratio equal to it and a very large current ratio
        np.savetxt(tmp_path / f"{name}_v.dat", np.column_stack([FREQUENCY, loop.real, loop.imag]))
        np.savetxt(tmp_path / f"{name}_i.dat", np.column_stack([FREQUENCY, np.full(FREQUENCY.shape, 1e12), np.zeros(FREQUENCY.shape)]))
    assert main(["--folder", str(tmp_path), "--figure", "pm_int1_deg=p1,p2"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["pm_int1_deg"]) == pytest.approx(expected_margin(1e4, 10.0, 1e5), abs=0.5)


def test_main_fails_on_missing_case(tmp_path, capsys):
    loop = two_pole_loop(1e4, 10.0, 1e5)
    np.savetxt(tmp_path / "p1_v.dat", np.column_stack([FREQUENCY, loop.real, loop.imag]))
    assert main(["--folder", str(tmp_path), "--figure", "pm_int1_deg=p1"]) == 1
    assert "error:" in capsys.readouterr().out


def test_crossing_of_single_pole():
    s = 2j * math.pi * FREQUENCY
    assert crossing_frequency(FREQUENCY, 1e3 / (1 + s / (2 * math.pi * 100.0))) == pytest.approx(1e5, rel=0.01)
    with pytest.raises(MeasurementError):
        crossing_frequency(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))


# FORCED BOOST REACHING THE TAIL

def write_log(folder, boosted, idle):
    (folder / "run.log").write_text(f"supply_int1_p2_boost_na = {boosted}\nsupply_int1_p2_idle_na = {idle}\n")


def test_boost_that_reached_the_tail(tmp_path):
    from honedslew.stability import boost_reached
    write_log(tmp_path, 420.0, 105.0)
    assert boost_reached(tmp_path / "run.log", "int1_p2_boost", "int1_p2_idle") == pytest.approx(4.0)


def test_boost_left_at_idle_is_refused(tmp_path):
    from honedslew.stability import boost_reached
    write_log(tmp_path, 110.0, 105.0)
    with pytest.raises(MeasurementError, match="did not reach"):
        boost_reached(tmp_path / "run.log", "int1_p2_boost", "int1_p2_idle")


def test_boost_and_idle_swapped_is_refused(tmp_path):
    from honedslew.stability import boost_reached
    write_log(tmp_path, 105.0, 420.0)
    with pytest.raises(MeasurementError):
        boost_reached(tmp_path / "run.log", "int1_p2_boost", "int1_p2_idle")


def test_missing_supply_line_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("supply_int1_p2_idle_na = 105\n")
    assert main(["--folder", str(tmp_path), "--boosted", "int1_p2_boost=int1_p2_idle",
                 "--figure", "pm=int1_p2_boost"]) == 1
    assert "supply_int1_p2_boost_na" in capsys.readouterr().out
