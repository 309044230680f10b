# ============================================================================
# tests/synthetic.py : synthetic quadrature waveforms with known answers
# ============================================================================

import numpy as np

FREQUENCY = 2.0e6
OMEGA = 2 * np.pi * FREQUENCY


def time_axis(stop, seed=7):
    """Non-uniform time points like a transient run, about 2 ns apart."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1.0e-9, 3.0e-9, int(stop / 2.0e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def rising_exponential(time, start, tau, amplitude):
    """An envelope that starts at start and settles exponentially."""
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return amplitude * rise


def enable(time, edge):
    return np.where(time >= edge, 1.8, 0.0)


def write_wrdata(path, time, columns):
    """Write columns in ngspice's wrdata layout, a time column before each."""
    table = []
    for values in columns:
        table.append(time)
        table.append(values)
    np.savetxt(path, np.column_stack(table), fmt="%.12e")
