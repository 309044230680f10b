# ============================================================================
# tests/test_dac.py : DAC sweep figures on synthetic stepped sines
# ============================================================================

import os
import shutil

import numpy as np
import pytest

from droq import dac, post
from droq.waveform import MeasurementError
from synthetic import time_axis, write_wrdata
from test_post import CASES, run_post

VDD = 1.8
ENABLE = 0.2e-6
FIRST_STEP = 5.5e-6
SEGMENT = 2.5e-6
STOP = 23e-6
EDGE = 5e-9


def code_bits(time, order):
    """Pin waveforms of the codes in order, one per segment, with 5 ns edges."""
    bits = np.zeros((3, len(time)))
    for index, code in enumerate(order):
        start = 0.0 if index == 0 else FIRST_STEP + (index - 1) * SEGMENT
        ramp = np.clip((time - start) / EDGE, 0.0, 1.0)
        previous = order[index - 1] if index else 0
        for bit in range(3):
            old = (previous >> (2 - bit)) & 1
            new = (code >> (2 - bit)) & 1
            bits[bit] = np.where(time >= start, VDD * (old + (new - old) * ramp), bits[bit])
    return bits


def stepped_sine(time, rates_hz):
    """A phase-continuous sine whose frequency steps with each segment."""
    segment = np.clip(np.floor((time - FIRST_STEP) / SEGMENT) + 1, 0, len(rates_hz) - 1)
    rate = np.asarray(rates_hz)[segment.astype(int)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    return 20e-6 * np.sin(phase) + 0.1e-6 * np.sin(3 * phase + 0.5)


def sweep_run(folder, rates_hz, order=tuple(range(8))):
    time = time_axis(STOP)
    bits = code_bits(time, order)
    enable = np.where(time >= ENABLE, VDD, 0.0)
    output = stepped_sine(time, rates_hz)
    supply = -(400e-6 + 10e-6 * np.asarray(order, dtype=float)[
        np.clip(np.floor((time - FIRST_STEP) / SEGMENT) + 1, 0, 7).astype(int)])
    write_wrdata(os.path.join(folder, "dac_sweep.txt"), time,
                 [enable, bits[0], bits[1], bits[2], output, -output, supply])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_frequency_of_each_code(tmp_path, monkeypatch, capsys):
    rates = 1e6 * np.array(dac.NOMINAL_MHZ) * (1 + 0.01 * np.array([1, -2, 0, 3, 0, -1, 2, -4]))
    sweep_run(tmp_path, rates)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "dac_sweep")
    assert status == 0
    for code, rate in enumerate(rates):
        assert figures[f"freq_code{code}_mhz"] == pytest.approx(rate / 1e6, rel=2e-4)
        assert figures[f"idd_code{code}_ua"] == pytest.approx(400 + 10 * code, rel=1e-3)
    steps = 100 * (rates[1:] / rates[:-1] - 1)
    assert figures["step_min_pct"] == pytest.approx(steps.min(), abs=0.05)
    assert figures["error_worst_pct"] == pytest.approx(-4.0, abs=0.05)


def test_worst_error_keeps_its_sign_in_both_orders():
    nominal = np.array(dac.NOMINAL_MHZ)
    low_first = 1e6 * nominal * (1 + 0.01 * np.array([-3, 0, 0, 0, 0, 0, 0, 2]))
    high_first = 1e6 * nominal * (1 + 0.01 * np.array([3, 0, 0, 0, 0, 0, 0, -2]))
    assert dac.worst_error(low_first) == pytest.approx(-3.0)
    assert dac.worst_error(high_first) == pytest.approx(3.0)
    assert dac.worst_error(low_first[::-1], nominal[::-1]) == pytest.approx(-3.0)


def test_step_down_reads_negative():
    rates = np.array([1.70, 1.80, 1.90, 1.85, 2.00, 2.05, 2.10, 2.20])
    assert dac.smallest_step(rates) == pytest.approx(100 * (1.85 / 1.90 - 1))
    assert dac.smallest_step(rates[::-1]) < -2


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_codes_out_of_order_fail(tmp_path, monkeypatch, capsys):
    sweep_run(tmp_path, 1e6 * np.array(dac.NOMINAL_MHZ), order=(0, 1, 2, 4, 3, 5, 6, 7))
    status, figures = run_post(monkeypatch, capsys, tmp_path, "dac_sweep")
    assert status == 1
    assert figures == {}


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_post(monkeypatch, capsys, tmp_path, "dac_sweep")
    assert status == 1
    assert figures == {}


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_dac_sweep.txt"), tmp_path / "dac_sweep.txt")
    status, figures = run_post(monkeypatch, capsys, tmp_path, "dac_sweep")
    assert status == 1
    assert figures == {}


def test_silent_window_fails():
    time = time_axis(3e-6)
    with pytest.raises(MeasurementError):
        dac.window_frequency(time, np.zeros_like(time), 1e-6, 2.5e-6)
