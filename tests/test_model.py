import json
import math
import os
from dataclasses import replace

import numpy as np
import pytest

from honedslew import model_bench
from honedslew.model import (FULL_SCALE, ParameterError, Settling, flicker_noise, ideal_parameters, load_parameters,
                             parameters_from_dict, phase_settling, settling_table, simulate, transfer_connection)
from honedslew.modulator import ideal_loop
from honedslew.spectrum import coherent_frequency, sndr_db

# Illustrative inputs, not characterisation results: an OTA pair shaped like the design's (tanh pair, boost above a
# 10 mV dead band), and the same pair with its boost held at the quiescent tail.
CASES = os.path.join(os.path.dirname(__file__), "cases")
TYPICAL = os.path.join(CASES, "model_typical.json")
SLEW_LIMITED = os.path.join(CASES, "model_slew_limited.json")

CLOCK = 32768.0
SHORT = 2 ** 14
WARM_UP = 512


def sine_sndr(parameters, samples=SHORT, extra=None, **options):
    signal_hz = coherent_frequency(61.0, CLOCK, samples)
    cycle = np.arange(-WARM_UP, samples)
    inputs = 0.5 * np.sin(2 * np.pi * signal_hz * cycle / CLOCK)
    if extra is not None:
        inputs = inputs + extra(cycle)
    bits = simulate(parameters, inputs, **options).bits[WARM_UP:]
    return sndr_db(bits, signal_hz, CLOCK)


def typical_data():
    with open(TYPICAL) as handle:
        return json.load(handle)


# SPECIFICATION TESTS

def test_ideal_loop_lands_near_the_theoretical_sqnr():
    # Second-order 1-bit loop, levels +-1 so the step is 2 and the quantisation power 4/12. In band after
    # (1 - z^-1)^2 it is (4/12) pi^4 / (5 OSR^5). A -6 dBFS sine (amplitude 0.5) has power 0.125, so at OSR 64
    # SQNR = 10 log10(0.125 / ((1/3) pi^4 / (5 64^5))) = 73.15 dB.
    theory = 10 * math.log10(0.125 / ((1 / 3) * math.pi ** 4 / (5 * 64 ** 5)))
    assert theory == pytest.approx(73.15, abs=0.01)
    assert abs(sine_sndr(ideal_parameters(), samples=2 ** 16) - theory) < 5


def test_added_tone_of_known_level_gives_its_sndr():
    # A tone 34 dB under the signal, against quantisation noise some 70 dB under it
    tone_hz = 77 * CLOCK / SHORT
    sndr = sine_sndr(ideal_parameters(), extra=lambda cycle: 0.01 * np.sin(2 * np.pi * tone_hz * cycle / CLOCK))
    assert sndr == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.2)


def test_halving_the_slew_rate_where_slew_limited_lowers_the_sndr():
    parameters = load_parameters(SLEW_LIMITED)
    nominal = sine_sndr(parameters, noise=False)
    # slew-limited: taking the slew limit away gains more than 10 dB
    assert sine_sndr(parameters, noise=False, slew_scale=1e6) > nominal + 10
    assert sine_sndr(parameters, noise=False, slew_scale=0.5) < nominal - 10


# LOOP

@pytest.mark.parametrize("input_fs,x1,x2", [(0.0, 0.3, -0.2), (0.5, 1.1, 0.4), (-0.5, -0.7, 0.1)])
def test_ideal_model_is_the_ideal_loop(input_fs, x1, x2):
    run = simulate(ideal_parameters(), np.full(300, input_fs), x1=x1, x2=x2)
    bits, states1, states2 = ideal_loop(input_fs, 300, x1=x1, x2=x2)
    assert np.array_equal(run.bits, bits)
    assert np.allclose(run.x1, states1, atol=1e-9) and np.allclose(run.x2, states2, atol=1e-9)


def test_finite_gain_final_value():
    # Appendix A (A.14) with Cs 0.5 pF, Ci 1 pF and A = 100: from x1 = 0 with u = 0.5 FS and v = +FS
    run = simulate(ideal_parameters(), 0.5, cycles=2, gain=100.0)
    expected = 100 * 0.5e-12 * (0.5 - 1.0) * FULL_SCALE / (0.5e-12 + 1e-12 * 101)
    assert run.x1[1] * FULL_SCALE == pytest.approx(expected, rel=1e-9)
    assert expected / FULL_SCALE == pytest.approx(-0.2463, abs=1e-4)


def test_swing_clips_the_outputs():
    ideal = ideal_parameters()
    narrow = replace(ideal, ota1=replace(ideal.ota1, swing=0.6), ota2=replace(ideal.ota2, swing=0.3))
    run = simulate(narrow, np.full(500, 0.5), x1=1.1)
    # differential limits of 1 FS and 0.5 FS
    assert np.max(np.abs(run.x1[1:])) == pytest.approx(1.0)
    assert np.max(np.abs(run.x2)) == pytest.approx(0.5)


def test_comparator_offset_moves_the_threshold():
    ideal = ideal_parameters()
    offset = replace(ideal, comparator=replace(ideal.comparator, offset=0.06))
    run = simulate(offset, np.full(4000, 0.2))
    decided = run.x2 * FULL_SCALE - 0.06
    assert np.all((decided >= 0) == (run.bits == 1))
    assert np.mean(2 * run.bits - 1) == pytest.approx(0.2, abs=0.005)


def test_undecided_comparator_draws_seeded_decisions():
    ideal = ideal_parameters()
    slow = replace(ideal, comparator=replace(ideal.comparator, regeneration_time_constant=1e-6, decision_time=1e-6))
    first = simulate(slow, np.full(2000, 0.1), seed=3)
    assert np.array_equal(first.bits, simulate(slow, np.full(2000, 0.1), seed=3).bits)
    # 1.8 V e^-1 is 0.66 V, so decisions against x2 inside that are coin flips
    wrong = (first.x2 >= 0) != (first.bits == 1)
    assert 0 < np.count_nonzero(wrong)


def test_noise_is_seeded_and_can_be_turned_off():
    parameters = load_parameters(TYPICAL)
    inputs = np.full(3000, 0.1)
    first, again = simulate(parameters, inputs, seed=5), simulate(parameters, inputs, seed=5)
    assert np.array_equal(first.x1, again.x1)
    assert not np.array_equal(first.x1, simulate(parameters, inputs, seed=6).x1)
    quiet = simulate(parameters, inputs, seed=5, noise=False)
    assert np.array_equal(quiet.x1, simulate(parameters, inputs, seed=6, noise=False).x1)


def test_boost_gains_over_the_constant_tail():
    parameters = load_parameters(TYPICAL)
    assert sine_sndr(parameters) > sine_sndr(parameters, constant_tail=True) + 10


def test_bad_simulation_settings_fail():
    with pytest.raises(ValueError):
        simulate(ideal_parameters(), 0.5)
    with pytest.raises(ValueError):
        simulate(ideal_parameters(), [0.1, np.nan])
    with pytest.raises(ValueError):
        simulate(ideal_parameters(), [0.1], slew_scale=0)


# SETTLING

def test_pure_linear_settling_decays_exponentially():
    tau, period = 4e-6, 1 / CLOCK
    errors, fractions = settling_table(lambda error: error / tau, period / 2)
    assert np.allclose(fractions, math.exp(-period / (2 * tau)), rtol=1e-6)


def test_pure_slewing_moves_a_fixed_step():
    rate, period = 0.03e6, 1 / CLOCK           # 30 mV/us
    step = rate * period / 2
    settling = Settling(*settling_table(lambda error: np.full_like(error, rate), period / 2))
    for start in (0.6, -0.6, 2.0):
        assert settling.left(start) == pytest.approx(math.copysign(abs(start) - step, start), rel=1e-4)
    assert abs(settling.left(0.5 * step)) < 1e-6


def test_boosted_transfer_settles_the_largest_step():
    # largest step of the first integrator: 0.5 (u - v) at u = 1, v = -1, 0.6 V differential
    parameters = load_parameters(TYPICAL)
    ota, caps = parameters.ota1, parameters.capacitors
    connection = transfer_connection(ota, caps.cs1, caps.ci1, caps.cl1)
    boosted = phase_settling(ota, connection, ota.boost, 0.5 / CLOCK)
    constant = phase_settling(ota, connection, ota.hold, 0.5 / CLOCK)
    assert abs(boosted.left(0.6)) < 2e-3
    assert abs(constant.left(0.6)) > 0.1


# NOISE

def test_flicker_noise_has_its_density_in_band():
    generator = np.random.default_rng(11)
    samples, density = 2 ** 16, 10e-6
    noise = flicker_noise(density, samples, CLOCK, generator)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2 * 2 / (samples * CLOCK)
    frequency = np.arange(spectrum.size) * CLOCK / samples
    band = (frequency >= 10) & (frequency <= 250)
    power = np.sum(spectrum[band]) * CLOCK / samples
    assert power == pytest.approx(density ** 2 * math.log(250 / 10), rel=0.15)


# PARAMETER FILES

def test_parameter_file_loads():
    parameters = load_parameters(TYPICAL)
    assert parameters.corner == "tt" and parameters.temperature == 27
    assert parameters.capacitors.cs1 == 0.5e-12
    assert len(parameters.ota1.boost.input) == len(parameters.ota1.boost.output_current)


def edit(path, value):
    data = typical_data()
    *parents, key = path.split(".")
    target = data
    for parent in parents:
        target = target[parent]
    if value is None:
        del target[key]
    else:
        target[key] = value(target[key]) if callable(value) else value
    return data


@pytest.mark.parametrize("path,value,named", [
    ("ota1.boost.tail", None, "ota1.boost.tail"),
    ("comparator", None, "comparator"),
    ("ota2.dc_gain", math.nan, "ota2.dc_gain"),
    ("capacitors.cs1", "0.5p", "capacitors.cs1"),
    ("ota1.swing", True, "ota1.swing"),
    ("capacitors.cl2", -1e-13, "capacitors.cl2"),
    ("ota1.hold.output_current", lambda values: values[:-1], "ota1.hold.output_current"),
    ("ota2.boost.input", lambda values: values[::-1], "ota2.boost.input"),
    ("ota1.hold.input", lambda values: [value / 2 for value in values], "ota1.hold.input"),
    ("ota1.boost.output_current", lambda values: [0.0] * len(values), "ota1.boost.output_current"),
    ("ota1.hold.tail", lambda values: values[:3] + ["x"] + values[4:], "ota1.hold.tail[3]"),
    ("vdd", math.inf, "vdd"),
])
def test_garbled_parameter_names_its_key(path, value, named):
    with pytest.raises(ParameterError, match=named.replace(".", r"\.").replace("[", r"\[").replace("]", r"\]")):
        parameters_from_dict(edit(path, value))


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        load_parameters(tmp_path / "parameters.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(typical_data())[:500])
    with pytest.raises(ParameterError, match="unreadable"):
        load_parameters(garbled)
    wrapped = tmp_path / "list.json"
    wrapped.write_text("[1, 2]")
    with pytest.raises(ParameterError, match="JSON object"):
        load_parameters(wrapped)


# MODEL BENCH

def test_dominance_picks_the_smaller_margin_in_both_orders():
    assert model_bench.dominance(2.0, 30.0) == "slew rate"
    assert model_bench.dominance(30.0, 2.0) == "dc gain"


def test_margin_factor_interpolates_the_loss_in_log():
    # 60 dB at the characterised value, 58 dB at a division by 2, 54 dB at 8: the 3 dB loss lies a quarter of
    # the way from 2 to 8 in log, at 2 * 4 ** 0.25
    factors, sndr = [0.5, 2.0, 8.0], [61.0, 58.0, 54.0]
    assert model_bench.margin_factor(factors, sndr, 60.0) == (pytest.approx(2 * 4 ** 0.25), True)
    assert model_bench.margin_factor(factors[::-1], sndr[::-1], 60.0) == (pytest.approx(2 * 4 ** 0.25), True)


def test_margin_factor_gives_a_bound_when_the_sweep_never_loses_enough():
    assert model_bench.margin_factor([2.0, 4.0, 8.0], [59.5, 59.0, 58.0], 60.0) == (8.0, False)
    with pytest.raises(ValueError):
        model_bench.margin_factor([2.0, 0.0], [59.0, 58.0], 60.0)


def test_bench_prints_figures_and_writes_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "RECORD", 2 ** 13)
    monkeypatch.setattr(model_bench, "WARM_UP", 256)
    folder = tmp_path / "corner"
    folder.mkdir()
    (folder / "parameters.json").write_text(json.dumps(typical_data()))
    assert model_bench.main(["--parameters", str(folder / "parameters.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    for name in ("sndr_db", "sndr_advantage_db", "sndr_constant_tail_db", "sndr_fast_clock_db",
                 "sndr_slew_scale_0p125_db", "sndr_gain_60db_db", "sndr_input_minus60dbfs_db",
                 "sndr_ideal_slew_db", "sndr_ideal_gain_db", "slew_margin_factor", "gain_margin_factor"):
        assert math.isfinite(float(figures[name])), name
    assert float(figures["sndr_advantage_db"]) == pytest.approx(
        float(figures["sndr_db"]) - float(figures["sndr_constant_tail_db"]), abs=1e-4)
    assert any(line.startswith("dominant: ") for line in lines)
    for name in ("model_spectrum.csv", "model_sndr_slew.csv", "model_sndr_gain.csv", "model_sndr_level.csv"):
        assert (folder / name).read_text().count("\n") > 5


def test_bench_fails_on_missing_or_garbled_parameters(tmp_path, capsys):
    assert model_bench.main(["--parameters", str(tmp_path / "parameters.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(edit("ota1.dc_gain", "high")))
    assert model_bench.main(["--parameters", str(garbled)]) == 1
    out = capsys.readouterr().out
    assert "error:" in out and "ota1.dc_gain" in out and " = " not in out
