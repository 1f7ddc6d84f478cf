import os
import pathlib
import subprocess
import sys

import pytest

import ring5_count
from ring5_count import BenchError, frequency_ghz, read_waveform, rising_crossings, second_method_misses

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(ring5_count.__file__)


def test_square_wave_by_hand():
    # rises at 1.05, 1.25, 1.45, 1.65 and 1.85 ns: four periods in 0.8 ns
    samples = read_waveform(CASES / "ring5_square.txt")
    assert len(samples) == 12
    crossings = rising_crossings(samples, 0.9)
    assert crossings == pytest.approx([1.05e-9, 1.25e-9, 1.45e-9, 1.65e-9, 1.85e-9])
    assert frequency_ghz(crossings) == pytest.approx(5.0)


def test_window_edges():
    samples = read_waveform(CASES / "ring5_square.txt")
    assert len(rising_crossings(samples, 0.9, (1.0499e-9, 1.8501e-9))) == 5
    assert len(rising_crossings(samples, 0.9, (1.0501e-9, 1.8499e-9))) == 3


def test_falling_edges_not_counted():
    samples = [(1.0e-9, 1.8), (1.1e-9, 0.0), (1.2e-9, 1.8)]
    assert rising_crossings(samples, 0.9) == pytest.approx([1.15e-9])


def test_stopped_ring_reads_zero():
    assert frequency_ghz([]) == 0.0
    assert frequency_ghz([1.2e-9]) == 0.0


@pytest.mark.parametrize("case", ["ring5_garbled.txt", "ring5_short.txt", "ring5_other_signal.txt", "ring5_gap.txt", "no_such.txt"])
def test_bad_logs_fail(case):
    with pytest.raises(BenchError):
        read_waveform(CASES / case)


def test_script_exit_codes(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    (good / "run.log").write_text((CASES / "ring5_square.txt").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(good), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "count_freq_ghz = 5" in run.stdout

    env["SIGNOFF_DIR"] = str(tmp_path)
    assert subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True).returncode == 1
    del env["SIGNOFF_VDD"]
    assert subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True).returncode == 1


def test_count_tolerance_both_sides():
    assert second_method_misses(3.0, 3.0 * 1.0199, 4.0) == []
    assert second_method_misses(3.0, 3.0 * 0.9801, 4.0) == []
    assert len(second_method_misses(3.0, 3.0 * 1.0201, 4.0)) == 1
    assert len(second_method_misses(3.0, 3.0 * 0.9799, 4.0)) == 1


def test_slowdown_limits():
    assert second_method_misses(2.41, 2.41, 4.0) == []
    assert len(second_method_misses(2.39, 2.39, 4.0)) == 1
    assert len(second_method_misses(4.0, 4.0, 4.0)) == 1
    assert len(second_method_misses(4.1, 4.1, 4.0)) == 1


@pytest.mark.parametrize("values", [(0, 3, 4), (3, 0, 4), (3, 3, 0), (-3, 3, 4)])
def test_non_positive_frequency_fails(values):
    with pytest.raises(BenchError):
        second_method_misses(*values)
