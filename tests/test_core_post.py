# ============================================================================
# tests/test_core_post.py : core bench figures on synthetic sines
# ============================================================================

import numpy as np
import pytest

from droq import post
from synthetic import OMEGA, enable, rising_exponential, time_axis, write_wrdata
from test_post import run_post


def core_run(folder, lag_degrees, shape_q=None):
    """Q lags I by lag_degrees; both settle from the ready edge at 0.6 us."""
    time = time_axis(20.2e-6)
    envelope = rising_exponential(time, 0.6e-6, 1.5e-6, 1.0)
    envelope_q = envelope if shape_q is None else shape_q(time)
    columns = [enable(time, 0.6e-6),
               22e-6 * envelope * np.cos(OMEGA * time) + 1e-6,
               21e-6 * envelope_q * np.cos(OMEGA * time - np.radians(lag_degrees))]
    write_wrdata(folder / "core.txt", time, columns)


@pytest.mark.parametrize("lag, deviation", [(91.5, 1.5), (88.0, -2.0)])
def test_core_phase_error_both_signs(tmp_path, monkeypatch, capsys, lag, deviation):
    core_run(tmp_path, lag)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "core")
    assert status == 0
    assert figures["phase_dev_deg"] == pytest.approx(deviation, abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(abs(deviation), abs=0.02)
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-5)
    assert figures["amp_i_ua"] == pytest.approx(22.0, rel=1e-3)
    assert figures["amp_q_ua"] == pytest.approx(21.0, rel=1e-3)


def test_core_distorted_settled_sine_is_settled(tmp_path, monkeypatch, capsys):
    time = time_axis(20.2e-6)
    envelope = rising_exponential(time, 0.6e-6, 1.5e-6, 1.0)
    third = 0.03 * np.cos(3 * OMEGA * time + 0.7)
    columns = [enable(time, 0.6e-6),
               30e-6 * envelope * (np.cos(OMEGA * time) + third),
               30e-6 * envelope * (np.cos(OMEGA * time - np.radians(90.5)) + third)]
    write_wrdata(tmp_path / "core.txt", time, columns)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "core")
    assert status == 0
    assert figures["ripple_pct"] < 0.5
    assert figures["phase_dev_deg"] == pytest.approx(0.5, abs=0.05)


def test_core_growing_envelope_gives_no_phase(tmp_path, monkeypatch, capsys):
    core_run(tmp_path, 90.0, lambda time: 0.5 + 0.05 * time / 1e-6)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "core")
    assert status == 1
    assert "phase_error_deg" not in figures


def test_core_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_post(monkeypatch, capsys, tmp_path, "core")
    assert status == 1
    assert figures == {}
