"""Bench measurement functions against signals with known answers."""
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(name):
    """Run one case deck from the project root and return its name = value lines."""
    print(f"running {name}")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / name)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def tones():
    return run_deck("measure_tones.spice")


def test_tone_amplitudes(tones):
    assert tones["a1"] == pytest.approx(3e-6, rel=5e-3)
    assert tones["a3"] == pytest.approx(0.5e-6, rel=1e-2)
    # An absent harmonic on 8 uA of DC: a window a sample past whole periods leaked 2 nA here
    # before the window mean was removed.
    assert tones["a2"] < 5e-10


def test_window_mean(tones):
    assert tones["mid"] == pytest.approx(8e-6, rel=1e-3)


def test_window_minimum_ignores_outside(tones):
    time = np.linspace(10e-6, 50e-6, 400001)
    signal = 8e-6 + 3e-6 * np.sin(2 * math.pi * 100e3 * time) \
        + 0.5e-6 * np.sin(2 * math.pi * 300e3 * time + 1)
    assert tones["low"] == pytest.approx(signal.min(), rel=1e-2)
    assert tones["lowall"] < 0.7e-6


def test_settling_time(tones):
    assert tones["settle"] == pytest.approx(1e-6 * math.log(100), rel=1e-2)


def test_lesser_picks_either_order(tones):
    assert tones["pick1"] == 1.5
    assert tones["pick2"] == 1.5
    assert tones["pick3"] == -3


def test_cutoff_of_known_butterworth():
    values = run_deck("measure_cutoff.spice")
    assert values["fc"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-3 * 1e-9)), rel=5e-3)


def test_cutoff_missing_gives_a_failing_figure():
    values = run_deck("measure_cutoff_flat.spice")
    assert values["fc"] == -999


def loop_answer(poles, dc_gain):
    """Unity crossing and phase margin of dc_gain / prod(1 + s/p), found numerically."""
    freq = np.logspace(1, 9, 2000001)
    gain = dc_gain / np.prod([1 + 1j * freq / pole for pole in poles], axis=0)
    index = np.nonzero(np.abs(gain) >= 1)[0][-1]
    phase = -sum(np.degrees(np.arctan(freq[index] / pole)) for pole in poles)
    return freq[index], 180 + phase


@pytest.fixture(scope="module")
def loops():
    return run_deck("measure_loop.spice")


def test_loop_margin_of_two_poles(loops):
    crossover, margin = loop_answer([1e3, 1e6], 1000)
    assert loops["crossover1"] == pytest.approx(crossover, rel=1e-2)
    assert loops["margin1"] == pytest.approx(margin, abs=0.5)


def test_loop_margin_catches_swapped_sign(loops):
    _, margin = loop_answer([1e3, 1e6], 1000)
    assert loops["margin2"] == pytest.approx(margin - 180, abs=0.5)


def test_loop_margin_negative_for_three_poles(loops):
    crossover, margin = loop_answer([1e3, 1e5, 1e6], 10000)
    assert margin < 0
    assert loops["crossover3"] == pytest.approx(crossover, rel=1e-2)
    assert loops["margin3"] == pytest.approx(margin, abs=0.5)


def test_loop_without_crossing_fails(loops):
    assert loops["margin4"] == -999
    assert loops["crossover4"] == -999
