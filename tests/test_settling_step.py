import numpy as np
import pytest

from honedslew.settling import boost_timing, check_step, main
from honedslew.waveform import MeasurementError

# STEPS

def test_largest_step_passes():
    assert check_step(599.6) == pytest.approx(599.6)


def test_half_step_passes_only_against_half_scale():
    assert check_step(301.0, 300.0) == pytest.approx(301.0)
    with pytest.raises(MeasurementError):
        check_step(301.0)
    with pytest.raises(MeasurementError):
        check_step(599.6, 300.0)


@pytest.mark.parametrize("step", [0.0, 300.0, -600.0, 1200.0])
def test_other_steps_fail(step):
    with pytest.raises(MeasurementError):
        check_step(step)

# BOOST TIMING

def pulse(onset, off, peak=100e-9, start=10e-6):
    """A boost current that jumps to peak at start + onset and decays linearly to zero at start + off."""
    time = np.linspace(0, 30e-6, 30001)
    supply = np.zeros_like(time)
    rising = (time >= start + onset) & (time < start + onset + 0.1e-6)
    supply[rising] += peak * (time[rising] - start - onset) / 0.1e-6
    top = start + onset + 0.1e-6
    falling = (time >= top) & (time < start + off)
    supply[falling] += peak * (1 - (time[falling] - top) / (start + off - top))
    return time, supply, start


def test_boost_timing_reads_onset_fall_and_peak():
    time, supply, start = pulse(onset=0.5e-6, off=4.1e-6)
    onset, off, peak = boost_timing(time, supply, start)
    assert onset == pytest.approx(0.506e-6, abs=0.01e-6)
    # linear decay from 0.6 us to 4.1 us reaches 10 % of the peak at 0.6 + 0.9 * 3.5 us
    assert off == pytest.approx(3.75e-6, abs=0.02e-6)
    assert peak == pytest.approx(100.0, rel=0.01)


def test_boost_timing_tells_an_early_boost_from_a_late_one():
    early = boost_timing(*pulse(onset=0.3e-6, off=3e-6))
    late = boost_timing(*pulse(onset=2.4e-6, off=8e-6))
    assert early[0] < 0.5e-6 < 2e-6 < late[0]
    assert early[1] < late[1]


def test_boost_timing_skips_the_edge_spike():
    time, supply, start = pulse(onset=2.5e-6, off=8e-6)
    spike = (time > start) & (time < start + 5e-9)
    supply[spike] = 50e-9
    onset, _, _ = boost_timing(time, supply, start)
    assert onset == pytest.approx(2.5e-6, abs=0.01e-6)


def test_boost_timing_fails_without_a_boost_or_a_fall():
    time, supply, start = pulse(onset=0.5e-6, off=4e-6, peak=1.5e-9)
    with pytest.raises(MeasurementError, match="never passed"):
        boost_timing(time, supply, start)
    time, supply, start = pulse(onset=0.5e-6, off=60e-6)
    with pytest.raises(MeasurementError, match="never fell"):
        boost_timing(time, supply, start)

# MAIN

def write_case(tmp_path, steps=(599.6, 600.2, 300.4), p2_rise=10e-6):
    log = tmp_path / "run.log"
    log.write_text("step_mv = 1.0\n" + "".join(
        f"{name} = {value}\n" for name, value in zip(("step_mv", "step_full_mv", "step_half_mv"), steps)))
    time, reset, _ = pulse(onset=0.4e-6, off=3e-6, start=p2_rise)
    _, full, _ = pulse(onset=1.2e-6, off=5e-6, start=p2_rise)
    _, half, _ = pulse(onset=0.8e-6, off=4e-6, start=p2_rise)
    p2 = np.where(time > p2_rise, 1.8, 0.0)
    data = tmp_path / "settling.dat"
    with open(data, "w") as handle:
        handle.write("time p2 boost_reset boost_full boost_half\n")
        np.savetxt(handle, np.column_stack([time, p2, reset, full, half]))
    return log, data


def test_main_prints_every_case_and_the_latest(tmp_path, capsys):
    log, data = write_case(tmp_path)
    assert main(["--log", str(log), "--data", str(data)]) == 0
    out = capsys.readouterr().out
    assert "step_checked_half_mv = 300.4" in out
    assert "boost_onset_full_us = 1.2" in out
    onset = float(out.split("boost_onset_us = ")[1].split()[0])
    assert onset == pytest.approx(1.2, abs=0.02)


def test_main_fails_on_a_wrong_or_missing_step(tmp_path, capsys):
    log, data = write_case(tmp_path, steps=(599.6, 600.2, 600.1))
    assert main(["--log", str(log), "--data", str(data)]) == 1
    log.write_text("step_mv = 600\nstep_full_mv = 600\n")
    assert main(["--log", str(log), "--data", str(data)]) == 1
    assert "error:" in capsys.readouterr().out


def test_main_fails_on_missing_or_garbled_data(tmp_path, capsys):
    log, data = write_case(tmp_path)
    assert main(["--log", str(log), "--data", str(tmp_path / "none.dat")]) == 1
    data.write_text("time p2 boost_reset\n0 0 x\n")
    assert main(["--log", str(log), "--data", str(data)]) == 1
    assert "error:" in capsys.readouterr().out
