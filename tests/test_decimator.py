import sys

import numpy as np
import pytest

from honedslew import decimator
from honedslew.decimator import (DECIMATION, MIDSCALE, compare_words, expected_words, main, parse_summary, read_words,
                                 reference_words, run_bench, run_tool, sinc3_taps, window_mean, word_ends)
from honedslew.waveform import MeasurementError


def hardware_words(bits):
    """The decimator's own arithmetic: 16-bit integrators every bit, 16-bit combs every slot."""
    integrators = np.zeros(3, dtype=np.uint16)
    delays = np.zeros(3, dtype=np.uint16)
    words = []
    with np.errstate(over="ignore"):
        for index, bit in enumerate(bits):
            integrators[0] += np.uint16(bit)
            integrators[1] += integrators[0]
            integrators[2] += integrators[1]
            if index % DECIMATION == DECIMATION - 1:
                comb = integrators[2]
                for stage in range(3):
                    comb, delays[stage] = np.uint16(comb - delays[stage]), comb
                words.append(int(np.int16(np.uint16(comb - np.uint16(MIDSCALE)))))
    return words


# REFERENCE

def test_taps():
    taps = sinc3_taps()
    assert taps.size == 94
    assert taps.sum() == 32768
    assert np.array_equal(taps, taps[::-1])


@pytest.mark.parametrize("bit, word", [(1, 16384), (0, -16384)])
def test_dc_words(bit, word):
    words = expected_words(np.full(40 * DECIMATION, bit))
    assert len(words) == 38
    assert np.all(words == word)


@pytest.mark.parametrize("first", [0, 1])
def test_alternating_bits_read_zero(first):
    bits = (np.arange(20 * DECIMATION) + first) % 2
    assert np.all(expected_words(bits) == 0)


def test_step_first_words():
    # Ones from the start of slot 10: 32, then 64, then all 94 taps see them
    bits = np.r_[np.zeros(10 * DECIMATION, int), np.ones(6 * DECIMATION, int)]
    assert list(reference_words(bits)[9:14]) == [-16384, -10400, 11424, 16384, 16384]


def test_word_ends_on_last_bit_of_slot():
    assert list(word_ends(100)) == [31, 63, 95]
    last = np.zeros(4 * DECIMATION, int)
    last[31] = 1
    first_of_next = np.zeros(4 * DECIMATION, int)
    first_of_next[32] = 1
    assert list(reference_words(last)[:2]) == [-16384 + 1, -16384 + 558]
    assert list(reference_words(first_of_next)[:2]) == [-16384, -16384 + 528]


def test_partial_windows_after_reset():
    words = reference_words(np.full(4 * DECIMATION, 1))
    assert list(words) == [5984 - 16384, 27808 - 16384, 16384, 16384]
    assert np.array_equal(expected_words(np.full(4 * DECIMATION, 1)), words[2:])


def test_window_mean_matches_words():
    bits = np.random.default_rng(1).integers(0, 2, 30 * DECIMATION)
    words = reference_words(bits)
    for word in (2, 7, 29):
        assert MIDSCALE * window_mean(bits, word) == words[word]
    with pytest.raises(MeasurementError):
        window_mean(bits, 1)
    with pytest.raises(MeasurementError):
        window_mean(bits, 30)


def test_hardware_arithmetic_matches_reference():
    rng = np.random.default_rng(2)
    bits = np.r_[rng.integers(0, 2, 40 * DECIMATION), np.ones(8 * DECIMATION, int), (rng.random(40 * DECIMATION) < 0.97)]
    words = hardware_words(bits.astype(int))
    assert words == list(reference_words(bits.astype(int)))
    assert max(words) == 16384


def test_bits_must_be_bits():
    with pytest.raises(MeasurementError):
        reference_words([0, 1, 2])
    with pytest.raises(MeasurementError):
        reference_words([])


# COMPARISON

def test_compare_words():
    assert compare_words([1, 2, 3], [1, 2, 3]) == 0
    assert compare_words([1, 5, 3], [1, 2, 3]) == 1
    assert compare_words([1, 2], [1, 2, 3]) == 1
    assert compare_words([1, 2, 3], [1, 2]) == 1
    assert compare_words([9, 2], [1, 2, 3]) == 2
    assert compare_words([1, 2, 3], [9, 2]) == 2
    assert compare_words([], [1, 2]) == 2


# TESTBENCH OUTPUT

def test_parse_summary():
    text = "word 3 is 7, expected 8\nwords = 12\nfailures = 0\n"
    assert parse_summary(text, ("words", "failures")) == {"words": 12, "failures": 0}


@pytest.mark.parametrize("text", ["words = 12\n", "words = 12\nfailures = \n", "words = 12\nfailures = x\n",
                                  "words = 12\nfailures = -1\n", "words = 12\nfailures = 0\nfailures = 0\n"])
def test_parse_summary_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(MeasurementError):
        parse_summary(text, ("words", "failures"))


def test_read_words(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("16384\n-16384\n0\n")
    assert read_words(path) == [16384, -16384, 0]
    for garbled in ("16384\nx\n", "1.5\n", "40000\n"):
        path.write_text(garbled)
        with pytest.raises(MeasurementError):
            read_words(path)
    with pytest.raises(MeasurementError):
        read_words(tmp_path / "missing.txt")


def fake_simulator(tmp_path, summary, words):
    """A stand-in testbench that prints a summary and writes the words it is told to."""
    script = tmp_path / "bench.py"
    script.write_text(
        "import sys\n"
        "out = [argument[5:] for argument in sys.argv if argument.startswith('+out=')][0]\n"
        f"open(out, 'w').write({words!r})\n"
        f"print({summary!r})\n")
    return [sys.executable, script]


@pytest.mark.parametrize("summary, words, failures", [
    ("words = 2\nexpected = 2\nfailures = 0", "5\n-7\n", 0),
    ("words = 1\nexpected = 2\nfailures = 1", "5\n", 1),
    ("words = 3\nexpected = 2\nfailures = 2", "5\n6\n1\n", 2),
])
def test_run_bench_counts(tmp_path, summary, words, failures):
    (tmp_path / "dc_bits.txt").write_text("1\n")
    (tmp_path / "dc_expected.txt").write_text("5\n-7\n")
    assert run_bench("fake", fake_simulator(tmp_path, summary, words), tmp_path, tmp_path, "dc")[0] == failures


@pytest.mark.parametrize("summary, words", [
    ("words = 2\nexpected = 2", "5\n-7\n"),
    ("words = 2\nexpected = 2\nfailures = 0", "5\n-8\n"),
    ("words = 2\nexpected = 2\nfailures = 0", "5\n"),
    ("words = 2\nexpected = 2\nfailures = zero", "5\n-7\n"),
])
def test_run_bench_fails_on_garbled_output(tmp_path, summary, words):
    (tmp_path / "dc_bits.txt").write_text("1\n")
    (tmp_path / "dc_expected.txt").write_text("5\n-7\n")
    with pytest.raises(MeasurementError):
        run_bench("fake", fake_simulator(tmp_path, summary, words), tmp_path, tmp_path, "dc")


def test_run_tool_fails_on_exit_code_error_or_missing_tool(tmp_path):
    with pytest.raises(MeasurementError):
        run_tool([sys.executable, "-c", "import sys; sys.exit(2)"], tmp_path / "log", tmp_path)
    with pytest.raises(MeasurementError):
        run_tool([sys.executable, "-c", "print('error: no file')"], tmp_path / "log", tmp_path)
    with pytest.raises(MeasurementError):
        run_tool([str(tmp_path / "no_such_simulator")], tmp_path / "log", tmp_path)


def test_main_prints_error_and_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1

    def broken(folder):
        raise MeasurementError("iverilog is not installed")
    monkeypatch.setattr(decimator, "run", broken)
    monkeypatch.setitem(sys.modules, "honedslew.model", type(sys)("honedslew.model"))
    sys.modules["honedslew.model"].__file__ = str(tmp_path / "model.py")
    assert main(["--dir", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "error: iverilog is not installed" in output
    assert "failures =" not in output
