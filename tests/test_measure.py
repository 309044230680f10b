# ============================================================================
# tests/test_measure.py : measurements against signals of known answer
# ============================================================================

import numpy as np
import pytest

from droq import measure
from droq.waveform import MeasurementError
from synthetic import FREQUENCY, OMEGA, rising_exponential, time_axis


# ----------------------------------------------------------------------------
# Settled figures
# ----------------------------------------------------------------------------

def quadrature_pair(time, amplitude_i, amplitude_q, deviation_degrees, offset=0.0):
    phase = 0.3
    in_phase = amplitude_i * np.cos(OMEGA * time + phase) + offset
    lag = np.radians(90.0 + deviation_degrees)
    quadrature = amplitude_q * np.cos(OMEGA * time + phase - lag) - offset
    return in_phase, quadrature


def test_frequency_of_known_sine():
    time = time_axis(10e-6)
    rate, _ = measure.frequency(time, 20e-6 * np.sin(OMEGA * time) + 3e-6, 2e-6, 10e-6)
    assert rate == pytest.approx(FREQUENCY, rel=1e-4)


def test_amplitudes_and_quadrature_deviation():
    time = time_axis(10e-6)
    in_phase, quadrature = quadrature_pair(time, 20e-6, 17e-6, 1.5, offset=2e-6)
    figures = measure.settled(time, in_phase, quadrature, 2e-6, 10e-6)
    assert figures["amplitude_in_phase"] == pytest.approx(20e-6, rel=1e-3)
    assert figures["amplitude_quadrature"] == pytest.approx(17e-6, rel=1e-3)
    assert figures["phase_deviation"] == pytest.approx(1.5, abs=0.02)
    assert figures["frequency"] == pytest.approx(FREQUENCY, rel=1e-5)


def test_quadrature_deviation_sign_follows_the_lag():
    time = time_axis(10e-6)
    in_phase, quadrature = quadrature_pair(time, 20e-6, 20e-6, -2.5)
    assert measure.settled(time, in_phase, quadrature, 2e-6, 10e-6)["phase_deviation"] == \
        pytest.approx(-2.5, abs=0.02)

    # Q leading I instead of lagging reads as a half-turn error
    swapped = measure.settled(time, quadrature, in_phase, 2e-6, 10e-6)["phase_deviation"]
    assert abs(swapped) == pytest.approx(177.5, abs=0.05)


def test_third_harmonic_sets_thd():
    time = time_axis(10e-6)
    fundamental = 20e-6 * np.cos(OMEGA * time)
    distorted = fundamental + 0.2e-6 * np.cos(3 * OMEGA * time + 0.4)
    figures = measure.settled(time, distorted, 20e-6 * np.sin(OMEGA * time), 2e-6, 10e-6)
    assert figures["thd_in_phase"] == pytest.approx(-40.0, abs=0.05)
    assert figures["thd_quadrature"] < -80


def test_clipped_sine_has_the_fundamental_of_theory():
    time = time_axis(10e-6)
    amplitude, level = 20e-6, 16e-6
    clipped = np.clip(amplitude * np.sin(OMEGA * time), -level, level)
    figures = measure.settled(time, clipped, clipped, 2e-6, 10e-6)

    # fundamental of a sine clipped at A sin(alpha)
    alpha = np.arcsin(level / amplitude)
    expected = 2 * amplitude / np.pi * (alpha + np.sin(alpha) * np.cos(alpha))
    assert figures["amplitude_in_phase"] == pytest.approx(expected, rel=2e-3)
    assert figures["thd_in_phase"] > -34


def test_flat_signal_fails():
    time = time_axis(10e-6)
    with pytest.raises(MeasurementError):
        measure.settled(time, np.zeros_like(time), np.zeros_like(time), 2e-6, 10e-6)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def growing_pair(time, tau_i, tau_q, start=0.7e-6):
    envelope_i = rising_exponential(time, start, tau_i, 20e-6)
    envelope_q = rising_exponential(time, start, tau_q, 20e-6)
    return envelope_i * np.cos(OMEGA * time), envelope_q * np.sin(OMEGA * time)


@pytest.mark.parametrize("tau_i, tau_q", [(1.0e-6, 1.5e-6), (1.5e-6, 1.0e-6)])
def test_wakeup_takes_the_slower_output(tau_i, tau_q):
    time = time_axis(20.2e-6)
    in_phase, quadrature = growing_pair(time, tau_i, tau_q)
    figures = measure.wakeup(time, in_phase, quadrature, 0.2e-6, 12.2e-6, 20.2e-6)
    expected = 0.5e-6 + max(tau_i, tau_q) * np.log(10)
    assert figures["wakeup"] == pytest.approx(expected, abs=0.06e-6)
    assert figures["settled_envelope"]


def test_wakeup_counts_an_overshoot_until_it_returns():
    time = time_axis(20.2e-6)
    # envelope rises to 125 % by 2 us and falls back inside 110 % at 4.2 us
    shape = np.interp(time, [0.2e-6, 2e-6, 6e-6, 20.2e-6], [0.0, 1.25, 1.0, 1.0])
    in_phase = 20e-6 * shape * np.cos(OMEGA * time)
    quadrature = 20e-6 * shape * np.sin(OMEGA * time)
    figures = measure.wakeup(time, in_phase, quadrature, 0.2e-6, 12.2e-6, 20.2e-6)
    crossing = 2e-6 + (1.25 - 1.10) / (1.25 - 1.0) * 4e-6
    assert figures["wakeup"] == pytest.approx(crossing - 0.2e-6, abs=0.06e-6)
    # a one-period window rounds the sharp corner of this envelope
    assert figures["peak_in_phase"] == pytest.approx(25e-6, rel=0.02)


def test_slow_envelope_ramp_is_not_settled():
    time = time_axis(20.2e-6)
    # one percent per microsecond, 8 % across the settled window
    shape = 1.0 + 0.01 * (time - 12e-6) / 1e-6
    in_phase = 20e-6 * shape * np.cos(OMEGA * time)
    quadrature = 20e-6 * shape * np.sin(OMEGA * time)
    figures = measure.wakeup(time, in_phase, quadrature, 0.2e-6, 12.2e-6, 20.2e-6)
    assert not figures["settled_envelope"]
    # 7.6 % of the envelope, over a final amplitude 4 % above the start
    assert figures["ripple_in_phase"] == pytest.approx(0.073, abs=0.006)


def test_envelope_ignores_dc_and_second_harmonic():
    time = time_axis(6e-6)
    values = 20e-6 * np.cos(OMEGA * time) + 5e-6 + 2e-6 * np.cos(2 * OMEGA * time)
    _, amplitudes = measure.envelope(time, values, FREQUENCY, 1e-6, 6e-6)
    assert amplitudes == pytest.approx(20e-6, rel=2e-3)


def test_envelope_that_never_settles_fails():
    time = time_axis(20.2e-6)
    centres = np.linspace(1e-6, 20e-6, 50)
    amplitudes = np.where(centres > 19e-6, 30e-6, 20e-6)
    with pytest.raises(MeasurementError):
        measure.settle_time(centres, amplitudes, 20e-6)


# ----------------------------------------------------------------------------
# Step overshoot
# ----------------------------------------------------------------------------

def stepped_envelope(centres, step_time, before, after, overshoot):
    elapsed = np.clip(centres - step_time, 0, None) / 1e-6
    bump = overshoot * (elapsed / 0.5) * np.exp(1 - elapsed / 0.5)
    response = 1 - np.exp(-elapsed / 0.05) + bump
    return np.where(centres < step_time, before, before + (after - before) * response)


@pytest.mark.parametrize("before, after, overshoot", [(20e-6, 21e-6, 0.3), (21e-6, 20e-6, 0.1)])
def test_step_overshoot_is_a_share_of_the_step(before, after, overshoot):
    centres = np.linspace(0, 6e-6, 241)
    amplitudes = stepped_envelope(centres, 1e-6, before, after, overshoot)
    figure, final = measure.step_overshoot(centres, amplitudes, 1e-6, 6e-6, before)
    assert figure == pytest.approx(100 * overshoot, abs=2.0)
    assert final == pytest.approx(after, rel=1e-3)


def test_missing_step_fails():
    centres = np.linspace(0, 6e-6, 241)
    with pytest.raises(MeasurementError):
        measure.step_overshoot(centres, np.full(241, 20e-6), 1e-6, 6e-6, 20e-6)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

TONES = np.array([62.5e3, 125e3, 250e3, 500e3, 1000e3])


def pi_loop(rates, crossover, zero):
    """Loop gain K (1 + s/wz) / s^2 scaled to unity at the crossover."""
    s = 2j * np.pi * np.asarray(rates)
    shape = (1 + s / (2 * np.pi * zero)) / s ** 2
    at_crossover = abs((1 + 1j * crossover / zero) / (2j * np.pi * crossover) ** 2)
    return shape / at_crossover


def injected_pair(gains, amplitude=1e-3, start=10e-6):
    """Node voltages either side of the injection for the given loop gains."""
    time = time_axis(42e-6)
    running = np.clip(time - start, 0, None)
    injected = np.zeros_like(time)
    returned = np.zeros_like(time)
    for rate, gain in zip(TONES, gains):
        phase = 2 * np.pi * rate * running
        injected += amplitude * np.sin(phase)
        returned -= amplitude * abs(gain) * np.sin(phase + np.angle(gain))
    # a 2 MHz ripple and a DC level that the tones must not pick up
    returned += 1.2 + 3e-3 * np.sin(2 * np.pi * 2.02e6 * time)
    return time, injected + 1.2, returned


def test_loop_gain_of_known_tones():
    gains = pi_loop(TONES, 200e3, 80e3)
    time, injected, returned = injected_pair(gains)
    measured = measure.loop_gain(time, injected, returned, TONES, 10e-6, 42e-6)
    assert np.abs(measured) == pytest.approx(np.abs(gains), rel=0.02)
    assert np.angle(measured) == pytest.approx(np.angle(gains), abs=0.02)


@pytest.mark.parametrize("crossover, zero", [(200e3, 80e3), (150e3, 150e3)])
def test_phase_margin_of_a_pi_loop(crossover, zero):
    crossing, margin = measure.phase_margin(TONES, pi_loop(TONES, crossover, zero))
    assert crossing == pytest.approx(crossover, rel=0.05)
    assert margin == pytest.approx(np.degrees(np.arctan(crossover / zero)), abs=2.0)


def test_positive_feedback_reads_as_no_margin():
    # the returned signal with its sign flipped turns the margin into its complement
    gains = -pi_loop(TONES, 200e3, 80e3)
    _, margin = measure.phase_margin(TONES, gains)
    assert margin == pytest.approx(np.degrees(np.arctan(200 / 80)) - 180, abs=2.0)


def test_loop_gain_without_a_crossover_fails():
    with pytest.raises(MeasurementError):
        measure.phase_margin(TONES, 10 * pi_loop(TONES, 2000e3, 800e3))
    with pytest.raises(MeasurementError):
        measure.phase_margin(TONES, pi_loop(TONES, 20e3, 8e3))


def test_tone_outside_whole_periods_fails():
    time, injected, _ = injected_pair(pi_loop(TONES, 200e3, 80e3))
    with pytest.raises(MeasurementError):
        measure.tone(time, injected, 70e3, 10e-6, 42e-6)
