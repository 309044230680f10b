# ============================================================================
# tests/test_post.py : post scripts on whole synthetic runs
# ============================================================================

import os
import shutil

import numpy as np
import pytest

from droq import post
from synthetic import OMEGA, enable, rising_exponential, time_axis, write_wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def wakeup_run(folder, shape_i, shape_q, supply=-400e-6):
    time = time_axis(20.2e-6)
    columns = [enable(time, 0.2e-6),
               20e-6 * shape_i(time) * np.cos(OMEGA * time),
               18e-6 * shape_q(time) * np.cos(OMEGA * time - np.radians(91.0)),
               np.full_like(time, supply)]
    write_wrdata(os.path.join(folder, "wakeup.txt"), time, columns)


def run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    return status, figures_of(capsys.readouterr().out)


# ----------------------------------------------------------------------------
# Wake-up bench
# ----------------------------------------------------------------------------

def test_wakeup_figures(tmp_path, monkeypatch, capsys):
    wakeup_run(tmp_path,
               lambda time: rising_exponential(time, 0.7e-6, 1e-6, 1.0),
               lambda time: rising_exponential(time, 0.7e-6, 1.2e-6, 1.0))
    status, figures = run_post(monkeypatch, capsys, tmp_path, "wakeup")
    assert status == 0
    assert figures["wakeup_us"] == pytest.approx(0.5 + 1.2 * np.log(10), abs=0.06)
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-5)
    assert figures["amp_i_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["amp_q_ua"] == pytest.approx(18.0, rel=1e-3)
    assert figures["phase_dev_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["idd_ua"] == pytest.approx(400.0, rel=1e-6)


def test_unsettled_envelope_leaves_wakeup_out(tmp_path, monkeypatch, capsys):
    wakeup_run(tmp_path,
               lambda time: 1.0 + 0.01 * (time - 12e-6) / 1e-6,
               lambda time: np.ones_like(time))
    status, figures = run_post(monkeypatch, capsys, tmp_path, "wakeup")
    assert status == 0
    assert "wakeup_us" not in figures
    assert figures["ripple_pct"] > 2


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_post(monkeypatch, capsys, tmp_path, "wakeup")
    assert status == 1
    assert figures == {}


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_wakeup.txt"), tmp_path / "wakeup.txt")
    status, figures = run_post(monkeypatch, capsys, tmp_path, "wakeup")
    assert status == 1
    assert figures == {}


def test_wrong_column_count_fails(tmp_path, monkeypatch, capsys):
    time = time_axis(20e-6)
    write_wrdata(tmp_path / "wakeup.txt", time, [enable(time, 0.2e-6), np.sin(OMEGA * time)])
    status, _ = run_post(monkeypatch, capsys, tmp_path, "wakeup")
    assert status == 1


def test_unknown_bench_is_refused(monkeypatch, capsys):
    assert post.main(["nobench"]) == 2


# ----------------------------------------------------------------------------
# AGC step bench
# ----------------------------------------------------------------------------

def step_shape(time, up_overshoot, down_overshoot):
    """Envelope of 1.0 stepping to 1.05 at 10 us and back at 16 us."""
    def response(start, size, overshoot):
        elapsed = np.clip(time - start, 0, None) / 0.5e-6
        settle = 1 - np.exp(-elapsed / 0.1) + overshoot * elapsed * np.exp(1 - elapsed)
        return np.where(time < start, 0.0, size * settle)
    return 1.0 + response(10e-6, 0.05, up_overshoot) + response(16e-6, -0.05, down_overshoot)


def agc_step_run(folder, overshoot_i, overshoot_q, frequency_step=1.0):
    """Write an agc_step run whose iref steps +5 % at 10 us and back at 16 us.

    The frequency moves by frequency_step while iref is high, as it does with
    I_F in the circuit.
    """
    time = time_axis(22e-6)
    iref = np.where((time >= 10e-6) & (time < 16e-6), 10.5e-6, 10e-6)
    rate = np.where(iref > 10.2e-6, frequency_step, 1.0) * OMEGA
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    columns = [enable(time, 0.2e-6), iref,
               20e-6 * step_shape(time, *overshoot_i) * np.cos(phase),
               20e-6 * step_shape(time, *overshoot_q) * np.sin(phase)]
    write_wrdata(folder / "agc_step.txt", time, columns)


@pytest.mark.parametrize("overshoot_i, overshoot_q", [((0.25, 0.05), (0.10, 0.15)),
                                                      ((0.10, 0.15), (0.25, 0.05))])
def test_agc_step_takes_the_worst_step(tmp_path, monkeypatch, capsys, overshoot_i, overshoot_q):
    agc_step_run(tmp_path, overshoot_i, overshoot_q)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "agc_step")
    assert status == 0
    assert figures["overshoot_up_pct"] == pytest.approx(25.0, abs=2.5)
    assert figures["overshoot_down_pct"] == pytest.approx(15.0, abs=2.5)
    assert figures["overshoot_pct"] == pytest.approx(25.0, abs=2.5)
    assert figures["step_pct"] == pytest.approx(5.0, abs=0.3)


def test_agc_step_follows_the_frequency_of_each_interval(tmp_path, monkeypatch, capsys):
    agc_step_run(tmp_path, (0.20, 0.10), (0.20, 0.10), frequency_step=1.025)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "agc_step")
    assert status == 0
    assert figures["overshoot_up_pct"] == pytest.approx(20.0, abs=2.5)
    assert figures["overshoot_down_pct"] == pytest.approx(10.0, abs=2.5)
    assert figures["step_pct"] == pytest.approx(5.0, abs=0.3)


# ----------------------------------------------------------------------------
# Amplitude loop bench
# ----------------------------------------------------------------------------

def test_agc_loop_prints_crossover_and_margin(tmp_path, monkeypatch, capsys):
    tones = np.array(post.LOOP_TONES)
    s = 2j * np.pi * tones
    gains = (1 + s / (2 * np.pi * 80e3)) / s ** 2
    gains /= abs((1 + 200j / 80) / (2j * np.pi * 200e3) ** 2)
    time = time_axis(42e-6)
    running = np.clip(time - 10e-6, 0, None)
    erra = 1.2 + sum(1e-3 * np.sin(2 * np.pi * rate * running) for rate in tones)
    errd = 1.2 - sum(1e-3 * abs(gain) * np.sin(2 * np.pi * rate * running + np.angle(gain))
                     for rate, gain in zip(tones, gains))
    write_wrdata(tmp_path / "agc_loop.txt", time, [errd, erra])
    status, figures = run_post(monkeypatch, capsys, tmp_path, "agc_loop")
    assert status == 0
    assert figures["crossover_khz"] == pytest.approx(200.0, rel=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(np.degrees(np.arctan(2.5)), abs=2.0)


def test_agc_loop_without_its_waveform_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_post(monkeypatch, capsys, tmp_path, "agc_loop")
    assert status == 1
    assert figures == {}
