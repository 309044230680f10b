# ============================================================================
# tests/test_mode_changes.py : power-up and repeated enable post scripts
# ============================================================================

import numpy as np
import pytest

from droq import post
from synthetic import OMEGA, rising_exponential, time_axis, write_wrdata
from test_post import run_post

LN10 = np.log(10)


def supply_ramp(time, final, start=0.2e-6, rise=10e-6):
    return final * np.clip((time - start) / rise, 0.0, 1.0)


def outputs(time, start, tau_i, tau_q):
    return [20e-6 * rising_exponential(time, start, tau_i, 1.0) * np.cos(OMEGA * time),
            19e-6 * rising_exponential(time, start, tau_q, 1.0) * np.sin(OMEGA * time)]


def powerup_run(folder, final, start, tau_i, tau_q):
    time = time_axis(30.4e-6)
    write_wrdata(folder / "powerup.txt", time,
                 [supply_ramp(time, final)] + outputs(time, start, tau_i, tau_q))


def enable_pulses(time, edges, width):
    en = np.zeros_like(time)
    for edge in edges:
        en[(time >= edge) & (time < edge + width)] = 1.8
    return en


def enable_run(folder, name, edges, start, tau_i, tau_q):
    time = time_axis(21.9e-6)
    # the first pulse ends 0.15 us after its edge, the last one stays high
    en = enable_pulses(time, edges[:-1], 0.15e-6) + enable_pulses(time, edges[-1:], 1.0)
    write_wrdata(folder / f"{name}.txt", time, [en] + outputs(time, start, tau_i, tau_q))


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau_i, tau_q", [(1.0e-6, 1.2e-6), (1.2e-6, 1.0e-6)])
def test_powerup_counts_from_the_supply_floor(tmp_path, monkeypatch, capsys, tau_i, tau_q):
    powerup_run(tmp_path, 1.8, 8.0e-6, tau_i, tau_q)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status == 0
    floor = 0.2e-6 + 10e-6 * 0.999 * 1.62 / 1.8
    expected = 8.0e-6 + 1.2e-6 * LN10 - floor
    assert figures["wakeup_us"] == pytest.approx(expected * 1e6, abs=0.06)
    assert figures["amp_i_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["amp_q_ua"] == pytest.approx(19.0, rel=1e-3)
    assert figures["freq_mhz"] == pytest.approx(2.0, rel=1e-5)


def test_powerup_at_the_floor_counts_from_the_ramp_end(tmp_path, monkeypatch, capsys):
    powerup_run(tmp_path, 1.62, 9.0e-6, 1.0e-6, 1.0e-6)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status == 0
    floor = 0.2e-6 + 10e-6 * 0.999
    assert figures["wakeup_us"] == pytest.approx((9.0e-6 + 1.0e-6 * LN10 - floor) * 1e6,
                                                 abs=0.06)


def test_powerup_below_the_floor_fails(tmp_path, monkeypatch, capsys):
    powerup_run(tmp_path, 1.4, 8.0e-6, 1.0e-6, 1.0e-6)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status == 1
    assert figures == {}


def test_powerup_without_its_waveform_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_post(monkeypatch, capsys, tmp_path, "powerup")
    assert status == 1
    assert figures == {}


# ----------------------------------------------------------------------------
# Re-enable and short enable
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["reenable", "short_enable"])
@pytest.mark.parametrize("tau_i, tau_q", [(0.8e-6, 1.1e-6), (1.1e-6, 0.8e-6)])
def test_wakeup_counts_from_the_last_edge(tmp_path, monkeypatch, capsys, name, tau_i, tau_q):
    enable_run(tmp_path, name, [0.2e-6, 1.7e-6], 2.2e-6, tau_i, tau_q)
    status, figures = run_post(monkeypatch, capsys, tmp_path, name)
    assert status == 0
    assert figures["wakeup_us"] == pytest.approx((0.5e-6 + 1.1e-6 * LN10) * 1e6, abs=0.06)
    assert figures["amp_i_ua"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("edges", [[1.7e-6], [0.2e-6, 0.9e-6, 1.7e-6]])
def test_wrong_number_of_enable_edges_fails(tmp_path, monkeypatch, capsys, edges):
    enable_run(tmp_path, "reenable", edges, 2.2e-6, 1.0e-6, 1.0e-6)
    status, figures = run_post(monkeypatch, capsys, tmp_path, "reenable")
    assert status == 1
    assert figures == {}
