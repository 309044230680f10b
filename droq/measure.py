# ============================================================================
# droq/measure.py : frequency, phase, amplitude, THD and wake-up
# ============================================================================

import numpy as np
from scipy.optimize import minimize_scalar

from droq.waveform import MeasurementError

HARMONICS = 10
SETTLED_RIPPLE = 0.02
SETTLE_BAND = 0.10
ENVELOPE_SAMPLES = 256


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def rising_crossings(time, values, level):
    """Times at which values rise through level, linearly interpolated."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, start, stop):
    """Frequency from the rising mean crossings inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasurementError(f"no samples between {start} and {stop} s")
    window_time = time[inside]
    window = values[inside]
    crossings = rising_crossings(window_time, window, window.mean())
    if len(crossings) < 4:
        raise MeasurementError(f"only {len(crossings)} rising crossings, no oscillation")

    # crossing times against their count, least squares
    slope = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    periods = np.diff(crossings)
    if periods.max() > 1.5 * periods.min():
        raise MeasurementError("crossings are not periodic")
    return 1.0 / slope, crossings


def whole_cycles(time, values, start, stop):
    """The window from the first to the last rising crossing in [start, stop]."""
    rate, crossings = frequency(time, values, start, stop)
    return rate, crossings[0], crossings[-1]


def refine_frequency(time, values, rate):
    """Frequency that best fits a sine and its harmonics, near a first estimate."""
    result = minimize_scalar(lambda candidate: least_squares(time, values, candidate,
                                                              HARMONICS, False)[1],
                             bounds=(0.995 * rate, 1.005 * rate), method="bounded",
                             options={"xatol": 1e-6 * rate})
    if not result.success:
        raise MeasurementError("the frequency fit did not converge")
    return result.x


# ----------------------------------------------------------------------------
# Harmonic fit
# ----------------------------------------------------------------------------

def least_squares(time, values, rate, harmonics, drift):
    """Coefficients and mean squared residual of a DC, drift and harmonic fit."""
    omega = 2 * np.pi * rate
    columns = [np.ones_like(time)]
    if drift:
        columns.append(time - time.mean())
    for order in range(1, harmonics + 1):
        columns.append(np.cos(order * omega * time))
        columns.append(np.sin(order * omega * time))
    design = np.column_stack(columns)
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    residual = np.mean((values - design @ coefficients) ** 2)
    return coefficients, residual


def harmonic_fit(time, values, rate, harmonics=HARMONICS, drift=False):
    """Least-squares fit of a DC term and harmonics of a known frequency.

    Returns the amplitude and phase of each harmonic (index 1 is the
    fundamental), with x = A cos(omega t + phi).
    """
    coefficients, _ = least_squares(time, values, rate, harmonics, drift)
    offset = 2 if drift else 1
    cosine = coefficients[offset::2]
    sine = coefficients[offset + 1::2]
    amplitude = np.concatenate(([abs(coefficients[0])], np.hypot(cosine, sine)))
    phase = np.concatenate(([0.0], np.arctan2(-sine, cosine)))
    return amplitude, phase


def thd_dbc(amplitude):
    """Total harmonic distortion of a harmonic fit, in dB below the fundamental."""
    harmonic_power = np.sum(amplitude[2:] ** 2)
    if amplitude[1] <= 0:
        raise MeasurementError("no fundamental")
    return 10 * np.log10(max(harmonic_power, 1e-30) / amplitude[1] ** 2)


def wrap_degrees(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


# ----------------------------------------------------------------------------
# Settled figures
# ----------------------------------------------------------------------------

def settled(time, in_phase, quadrature, start, stop):
    """Frequency, amplitudes, quadrature deviation and THD over whole cycles.

    The deviation is phase(I) - phase(Q) - 90 degrees, so it is zero when Q
    lags I by exactly a quarter cycle.
    """
    rate, first, last = whole_cycles(time, in_phase, start, stop)
    inside = (time >= first) & (time <= last)
    if last - first < 4.0 / rate:
        raise MeasurementError("fewer than four whole cycles in the settled window")
    rate = refine_frequency(time[inside], in_phase[inside], rate)

    fit_in_phase = harmonic_fit(time[inside], in_phase[inside], rate)
    fit_quadrature = harmonic_fit(time[inside], quadrature[inside], rate)
    deviation = wrap_degrees(np.degrees(fit_in_phase[1][1] - fit_quadrature[1][1]) - 90.0)
    return {
        "frequency": rate,
        "first": first,
        "last": last,
        "amplitude_in_phase": fit_in_phase[0][1],
        "amplitude_quadrature": fit_quadrature[0][1],
        "phase_deviation": deviation,
        "thd_in_phase": thd_dbc(fit_in_phase[0]),
        "thd_quadrature": thd_dbc(fit_quadrature[0]),
    }


def mean_over(time, values, first, last):
    """Time average of a waveform between two instants."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("empty averaging window")
    window_time = time[inside]
    window = values[inside]
    area = np.sum(0.5 * (window[1:] + window[:-1]) * np.diff(window_time))
    return area / (window_time[-1] - window_time[0])


# ----------------------------------------------------------------------------
# Envelope and wake-up
# ----------------------------------------------------------------------------

def envelope(time, values, rate, start, stop, step_fraction=0.25):
    """Amplitude of the fundamental in a one-period window sliding by a quarter period.

    A whole-period fit ignores the DC and the harmonics, so the envelope does
    not read distortion or an electrode offset as amplitude. The harmonics
    are fitted beside the fundamental because the drift term is not
    orthogonal to them: fitted alone, the second harmonic leaked into the
    fundamental by window phase and a steady sine read 1.5 uA of ripple.
    """
    period = 1.0 / rate
    grid = np.arange(start, stop, period / ENVELOPE_SAMPLES)
    uniform = np.interp(grid, time, values)
    half = ENVELOPE_SAMPLES // 2
    stride = max(1, int(round(ENVELOPE_SAMPLES * step_fraction)))
    middles = np.arange(half, len(grid) - half, stride)
    if len(middles) == 0:
        raise MeasurementError("the envelope window is shorter than one period")
    centres = grid[middles]
    amplitudes = np.empty(len(middles))
    for index, middle in enumerate(middles):
        # exactly one period of samples, so DC and harmonics stay orthogonal
        window = slice(middle - half, middle + half)
        amplitudes[index] = harmonic_fit(grid[window], uniform[window], rate,
                                         drift=True)[0][1]
    return centres, amplitudes


def ripple(amplitudes, final):
    """Peak-to-peak variation of an envelope as a share of the final amplitude."""
    return (amplitudes.max() - amplitudes.min()) / final


def settle_time(centres, amplitudes, final, band=SETTLE_BAND):
    """First instant after which the envelope stays within the band around final."""
    outside = np.abs(amplitudes - final) > band * final
    if outside[-1]:
        raise MeasurementError("envelope ends outside the settling band")
    if not outside.any():
        return centres[0]

    last = np.nonzero(outside)[0][-1]
    before, after = amplitudes[last], amplitudes[last + 1]
    edge = final * (1 + band) if before > final else final * (1 - band)
    fraction = (edge - before) / (after - before)
    return centres[last] + fraction * (centres[last + 1] - centres[last])


def wakeup(time, in_phase, quadrature, enable_time, start, stop):
    """Wake-up time of the slower output and the settled envelope ripple of each."""
    figures = settled(time, in_phase, quadrature, start, stop)
    rate = figures["frequency"]
    results = {}
    for name, values, final in (("in_phase", in_phase, figures["amplitude_in_phase"]),
                                ("quadrature", quadrature, figures["amplitude_quadrature"])):
        centres, amplitudes = envelope(time, values, rate, enable_time, time[-1])
        window = (centres >= figures["first"]) & (centres <= figures["last"])
        results["ripple_" + name] = ripple(amplitudes[window], final)
        results["settle_" + name] = settle_time(centres, amplitudes, final) - enable_time
        results["peak_" + name] = amplitudes.max()
    results["wakeup"] = max(results["settle_in_phase"], results["settle_quadrature"])
    results["settled_envelope"] = max(results["ripple_in_phase"],
                                      results["ripple_quadrature"]) < SETTLED_RIPPLE
    figures.update(results)
    return figures


def edge_time(time, values, level):
    """First rising crossing of a level, for the enable edge."""
    crossings = rising_crossings(time, values, level)
    if len(crossings) == 0:
        raise MeasurementError("the enable edge never crosses its threshold")
    return crossings[0]


def step_overshoot(centres, amplitudes, step_time, end_time, before):
    """Overshoot of an envelope step as a share of the step itself.

    The final level is the mean of the last quarter of the interval. A step
    down is mirrored, so the figure is positive when the envelope passes its
    final level in the direction of the step.
    """
    inside = (centres > step_time) & (centres < end_time)
    after = amplitudes[inside]
    if len(after) < 8:
        raise MeasurementError("too few envelope points after the step")
    final = after[-max(2, len(after) // 4):].mean()
    step = final - before
    if abs(step) < 1e-3 * abs(before):
        raise MeasurementError("the amplitude did not step")
    extreme = after.max() if step > 0 else after.min()
    return 100.0 * (extreme - final) / step, final


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tone(time, values, rate, start, stop):
    """Complex amplitude of one tone over a window of whole periods.

    A Hann window keeps the 2 MHz ripple and the other tones, which sit whole
    periods of the window apart, out of the estimate.
    """
    periods = (stop - start) * rate
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"{rate} Hz does not fit whole periods between {start} and {stop} s")
    step = 1.0 / (rate * ENVELOPE_SAMPLES)
    grid = np.arange(start, stop, step)
    if time[0] > start or time[-1] < grid[-1]:
        raise MeasurementError("the tone window lies outside the run")
    uniform = np.interp(grid, time, values)
    window = np.hanning(len(grid) + 1)[:-1]
    return 2.0 * np.sum(window * uniform * np.exp(-2j * np.pi * rate * grid)) / np.sum(window)


def loop_gain(time, injected, returned, rates, start, stop):
    """Loop gain T = -returned / injected at each tone of a voltage injection.

    injected is the node on the input side of the injection source and
    returned the node on the output side, so a loop with negative feedback
    has T near +K at low frequency.
    """
    return np.array([-tone(time, returned, rate, start, stop) / tone(time, injected, rate, start, stop)
                     for rate in rates])


def phase_margin(rates, gains):
    """Crossover frequency and phase margin from loop gains at rising tones.

    The magnitude and the phase are interpolated linearly against log
    frequency between the two tones that bracket unity gain. The phase is
    read in (-360, 0] degrees, so the margin is 180 plus the phase.
    """
    rates = np.asarray(rates, dtype=float)
    if np.any(np.diff(rates) <= 0):
        raise MeasurementError("the tones must rise in frequency")
    magnitude = np.abs(gains)
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) != 1 or not above[0] or above[-1]:
        raise MeasurementError(f"the loop gain does not cross unity once between the tones: {magnitude}")
    index = crossings[0]

    phase = np.degrees(np.unwrap(np.angle(gains)))
    phase -= 360.0 * np.ceil(phase[0] / 360.0)
    log_rate = np.log(rates[index:index + 2])
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossover = np.exp(log_rate[0] + fraction * (log_rate[1] - log_rate[0]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, 180.0 + crossing_phase
