# ============================================================================
# droq/dac.py : frequency of each code in a DAC sweep
# ============================================================================

import numpy as np
from scipy.optimize import minimize_scalar

from droq import measure
from droq.waveform import MeasurementError

CODES = 8

# Designed frequency of each code at typical, 2.0 MHz x ((16 + code) / 20)^0.64.
# The exponent is the slope of frequency against I_F between 8 uA and 12 uA
# in the forced-I_F run of the frequency DAC plan.
NOMINAL_MHZ = (1.734, 1.802, 1.870, 1.935, 2.000, 2.063, 2.126, 2.187)

SETTLED_WINDOW = 1.5e-6
SHORTEST_SEGMENT = 2.0e-6
SEARCH_MHZ = (0.5, 5.0)
SEARCH_STEP = 5e3
HARMONICS = 3


# ----------------------------------------------------------------------------
# Code segments
# ----------------------------------------------------------------------------

def decode(bits, level):
    """Code at each sample from the three pin waveforms, most significant first."""
    code = np.zeros(len(bits[0]), dtype=int)
    for values in bits:
        code = 2 * code + (values > level)
    return code


def segments(time, code):
    """Start and end of each run of one code, leaving out runs shorter than a segment.

    The code edges take 5 ns, so the samples inside an edge can decode to a
    third code for an instant. Those runs are dropped.
    """
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(code)]))
    runs = []
    for first, last in zip(starts, ends):
        start = time[first]
        end = time[last] if last < len(time) else time[-1]
        if end - start >= SHORTEST_SEGMENT:
            runs.append((int(code[first]), start, end))
    return runs


# ----------------------------------------------------------------------------
# Frequency of a short window
# ----------------------------------------------------------------------------

def window_frequency(time, values, start, stop):
    """Frequency of the tone in a window of a few cycles.

    A coarse search fits a single sine with DC and drift on a grid, so a
    subharmonic cannot fit the tone as its own second harmonic. The result is
    then refined with the harmonics fitted beside the fundamental.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 64:
        raise MeasurementError(f"too few samples between {start} and {stop} s")
    window_time = time[inside] - start
    window = values[inside]
    if np.ptp(window) <= 0:
        raise MeasurementError(f"no signal between {start} and {stop} s")

    grid = np.arange(SEARCH_MHZ[0] * 1e6, SEARCH_MHZ[1] * 1e6, SEARCH_STEP)
    residuals = [measure.least_squares(window_time, window, rate, 1, True)[1] for rate in grid]
    coarse = grid[int(np.argmin(residuals))]
    if coarse in (grid[0], grid[-1]):
        raise MeasurementError(f"the tone between {start} and {stop} s lies outside the search")

    result = minimize_scalar(
        lambda rate: measure.least_squares(window_time, window, rate, HARMONICS, True)[1],
        bounds=(coarse - SEARCH_STEP, coarse + SEARCH_STEP), method="bounded",
        options={"xatol": 1e-7 * coarse})
    if not result.success:
        raise MeasurementError("the frequency fit did not converge")
    return result.x


# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

def sweep(time, enable, bits, output, supply):
    """Frequency and supply current of each code, from the last 1.5 us of its segment.

    The codes must appear once each, in rising order, after the enable edge.
    """
    level = 0.5 * enable.max()
    start = measure.edge_time(time, enable, level)
    runs = segments(time, decode(bits, level))
    codes = [run[0] for run in runs]
    if codes != list(range(CODES)):
        raise MeasurementError(f"expected codes 0 to {CODES - 1} in order, found {codes}")

    frequencies = []
    currents = []
    for code, first, last in runs:
        window_start = last - SETTLED_WINDOW
        if window_start < max(first, start):
            raise MeasurementError(f"the segment of code {code} is shorter than its settled window")
        frequencies.append(window_frequency(time, output, window_start, last))
        currents.append(-measure.mean_over(time, supply, window_start, last))
    return np.array(frequencies), np.array(currents)


def smallest_step(frequencies):
    """Smallest rise from one code to the next, in % of the lower code; negative if not monotonic."""
    return float(np.min(100.0 * (frequencies[1:] / frequencies[:-1] - 1.0)))


def worst_error(frequencies, nominal=NOMINAL_MHZ):
    """Signed error against the nominal of the code that misses it most, in %."""
    errors = 100.0 * (np.asarray(frequencies) / (1e6 * np.asarray(nominal)) - 1.0)
    return float(errors[int(np.argmax(np.abs(errors)))])
