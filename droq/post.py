# ============================================================================
# droq/post.py : bench post scripts printing sign-off figures
# ============================================================================

import os
import sys

import numpy as np

from droq import measure
from droq.waveform import MeasurementError, read_wrdata

MICRO = 1e6
SETTLED_START = 12e-6
UNBOOSTED_SETTLED_START = 32e-6
REWAKE_SETTLED_START = 10e-6
SUPPLY_FLOOR = 1.62
CORE_SETTLED_START = 11.6e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def emit(name, value):
    print(f"{name} = {value:.6g}")


def enable_edge(time, signals):
    level = 0.5 * (signals["en"].max() + signals["en"].min())
    return measure.edge_time(time, signals["en"], level)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def report_wakeup(figures):
    """Print the wake-up figures, leaving wakeup_us out when the envelope is unsettled."""
    ripple = 100 * max(figures["ripple_in_phase"], figures["ripple_quadrature"])
    if figures["settled_envelope"]:
        emit("wakeup_us", figures["wakeup"] * MICRO)
    else:
        print(f"wakeup not reported because the settled envelope moves {ripple:.2f} % peak to peak")
    emit("ripple_pct", ripple)


def wakeup(folder, settled_start=SETTLED_START):
    time, signals = read_wrdata(os.path.join(folder, "wakeup.txt"),
                                ["en", "iout_i", "iout_q", "idd"])
    start = enable_edge(time, signals)
    figures = measure.wakeup(time, signals["iout_i"], signals["iout_q"], start,
                             start + settled_start, time[-1])
    report_wakeup(figures)
    emit("freq_mhz", figures["frequency"] / MICRO)
    emit("phase_dev_deg", figures["phase_deviation"])
    emit("phase_error_deg", abs(figures["phase_deviation"]))
    emit("amp_i_ua", figures["amplitude_in_phase"] * MICRO)
    emit("amp_q_ua", figures["amplitude_quadrature"] * MICRO)
    emit("thd_i_dbc", figures["thd_in_phase"])
    emit("thd_q_dbc", figures["thd_quadrature"])
    emit("peak_env_i_ua", figures["peak_in_phase"] * MICRO)
    emit("peak_env_q_ua", figures["peak_quadrature"] * MICRO)
    supply = -measure.mean_over(time, signals["idd"], figures["first"], figures["last"])
    emit("idd_ua", supply * MICRO)


# ----------------------------------------------------------------------------
# Second wake-up after a short power-down
# ----------------------------------------------------------------------------

def rewake(folder):
    time, signals = read_wrdata(os.path.join(folder, "rewake.txt"),
                                ["en", "iout_i", "iout_q"])
    level = 0.5 * (signals["en"].max() + signals["en"].min())
    edges = measure.rising_crossings(time, signals["en"], level)
    if len(edges) != 2:
        raise MeasurementError(f"expected two enable edges, found {len(edges)}")
    second = edges[1]
    after = time >= second
    figures = measure.wakeup(time[after], signals["iout_i"][after], signals["iout_q"][after],
                             second, second + REWAKE_SETTLED_START, time[-1])
    report_wakeup(figures)
    emit("amp_i_ua", figures["amplitude_in_phase"] * MICRO)
    emit("amp_q_ua", figures["amplitude_quadrature"] * MICRO)


# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

def wakeup_after(time, signals, reference):
    """Wake-up of both outputs counted from a reference instant, settled 12 us later."""
    after = time >= reference
    figures = measure.wakeup(time[after], signals["iout_i"][after], signals["iout_q"][after],
                             reference, reference + SETTLED_START, time[-1])
    report_wakeup(figures)
    emit("freq_mhz", figures["frequency"] / MICRO)
    emit("amp_i_ua", figures["amplitude_in_phase"] * MICRO)
    emit("amp_q_ua", figures["amplitude_quadrature"] * MICRO)
    emit("thd_i_dbc", figures["thd_in_phase"])
    emit("thd_q_dbc", figures["thd_quadrature"])


def supply_reached(time, supply, floor=SUPPLY_FLOOR):
    """First instant at which a supply ramp reaches the floor, or its final level if lower.

    A ramp that ends exactly on the floor reaches it at its last breakpoint, so
    the level is taken a part per thousand below whichever is lower.
    """
    final = supply[-1]
    if final < 0.95 * floor:
        raise MeasurementError(f"the supply ends at {final:.3f} V, below {floor} V")
    if supply[0] > 0.5 * final:
        raise MeasurementError("the supply does not ramp up from low")
    return measure.edge_time(time, supply, 0.999 * min(floor, final))


def powerup(folder):
    """The supply ramps from 0 V with en tied high; counted from vdd reaching 1.62 V."""
    time, signals = read_wrdata(os.path.join(folder, "powerup.txt"),
                                ["vdd", "iout_i", "iout_q"])
    wakeup_after(time, signals, supply_reached(time, signals["vdd"]))


def last_enable(folder, name):
    """Two enable edges; the wake-up is counted from the second."""
    time, signals = read_wrdata(os.path.join(folder, f"{name}.txt"),
                                ["en", "iout_i", "iout_q"])
    level = 0.5 * (signals["en"].max() + signals["en"].min())
    edges = measure.rising_crossings(time, signals["en"], level)
    if len(edges) != 2:
        raise MeasurementError(f"expected two enable edges, found {len(edges)}")
    wakeup_after(time, signals, edges[1])


def reenable(folder):
    last_enable(folder, "reenable")


def short_enable(folder):
    last_enable(folder, "short_enable")


# ----------------------------------------------------------------------------
# AGC step
# ----------------------------------------------------------------------------

def agc_step(folder):
    """Overshoot after a +5 % and a -5 % step of iref, as a share of each amplitude step."""
    time, signals = read_wrdata(os.path.join(folder, "agc_step.txt"),
                                ["en", "iref_step", "iout_i", "iout_q"])
    step = signals["iref_step"]
    level = 0.5 * (step.max() + step.min())
    up = measure.rising_crossings(time, step, level)
    down = measure.rising_crossings(time, -step, -level)
    if len(up) != 1 or len(down) != 1 or not up[0] < down[0]:
        raise MeasurementError("expected one step up of iref followed by one step down")
    up, down = up[0], down[0]

    # I_F follows iref, so the frequency moves with each step. Each interval
    # gets an envelope at its own frequency, and no window straddles a step.
    start = enable_edge(time, signals)
    intervals = ((start, up), (up, down), (down, time[-1]))
    worst = {}
    for name in ("iout_i", "iout_q"):
        pieces = []
        for first, last in intervals:
            rate, _ = measure.frequency(time, signals[name], max(first, last - 4e-6), last)
            pieces.append(measure.envelope(time, signals[name], rate, first, last))
        centres = np.concatenate([piece[0] for piece in pieces])
        amplitudes = np.concatenate([piece[1] for piece in pieces])

        settled_before = amplitudes[(centres > up - 2e-6) & (centres < up)]
        if len(settled_before) < 4:
            raise MeasurementError("too few envelope points before the step")
        before = settled_before.mean()
        rise, after = measure.step_overshoot(centres, amplitudes, up, down, before)
        fall, _ = measure.step_overshoot(centres, amplitudes, down, time[-1], after)
        worst[name] = (rise, fall, before, after)

    rise = max(value[0] for value in worst.values())
    fall = max(value[1] for value in worst.values())
    emit("overshoot_up_pct", rise)
    emit("overshoot_down_pct", fall)
    emit("overshoot_pct", max(rise, fall))
    emit("step_pct", 100 * (worst["iout_i"][3] / worst["iout_i"][2] - 1))


# ----------------------------------------------------------------------------
# Amplitude loop gain
# ----------------------------------------------------------------------------

LOOP_TONES = (62.5e3, 125e3, 250e3, 500e3, 1000e3)
LOOP_WINDOW = (10e-6, 42e-6)


def agc_loop(folder):
    """Crossover and phase margin of the amplitude loop from the injected tones."""
    time, signals = read_wrdata(os.path.join(folder, "agc_loop.txt"), ["errd", "erra"])
    gains = measure.loop_gain(time, signals["erra"], signals["errd"], LOOP_TONES, *LOOP_WINDOW)
    for rate, gain in zip(LOOP_TONES, gains):
        emit(f"gain_{rate / 1e3:g}k_db", 20 * np.log10(abs(gain)))
    crossover, margin = measure.phase_margin(LOOP_TONES, gains)
    emit("crossover_khz", crossover / 1e3)
    emit("phase_margin_deg", margin)


def unboosted(folder):
    """The wake-up bench with boost_dis high, run for 40 us."""
    wakeup(folder, UNBOOSTED_SETTLED_START)


# ----------------------------------------------------------------------------
# Core alone
# ----------------------------------------------------------------------------

def core(folder):
    """Settled quadrature of the core on fixed bias currents, timed from ready.

    With I_C fixed the amplitude is set by the condition pair alone, so a
    phase figure is given only once both envelopes have stopped moving. The
    envelope is sampled once a period: at this amplitude the harmonics make
    a quarter-period stride read a steady sine as 2 % of ripple.
    """
    time, signals = read_wrdata(os.path.join(folder, "core.txt"),
                                ["ready", "iout_i", "iout_q"])
    level = 0.5 * (signals["ready"].max() + signals["ready"].min())
    start = measure.edge_time(time, signals["ready"], level)
    figures = measure.settled(time, signals["iout_i"], signals["iout_q"],
                              start + CORE_SETTLED_START, time[-1])
    ripple = 0.0
    for name in ("in_phase", "quadrature"):
        values = signals["iout_i" if name == "in_phase" else "iout_q"]
        _, amplitudes = measure.envelope(time, values, figures["frequency"], figures["first"],
                                         figures["last"], step_fraction=1.0)
        ripple = max(ripple, measure.ripple(amplitudes, figures["amplitude_" + name]))
    emit("ripple_pct", 100 * ripple)
    if ripple >= measure.SETTLED_RIPPLE:
        raise MeasurementError(f"the settled envelope moves {100 * ripple:.2f} % peak to peak")
    emit("phase_dev_deg", figures["phase_deviation"])
    emit("phase_error_deg", abs(figures["phase_deviation"]))
    emit("freq_mhz", figures["frequency"] / MICRO)
    emit("amp_i_ua", figures["amplitude_in_phase"] * MICRO)
    emit("amp_q_ua", figures["amplitude_quadrature"] * MICRO)
    emit("thd_i_dbc", figures["thd_in_phase"])
    emit("thd_q_dbc", figures["thd_quadrature"])


BENCHES = {"wakeup": wakeup, "unboosted": unboosted, "rewake": rewake, "agc_step": agc_step,
           "agc_loop": agc_loop, "powerup": powerup, "reenable": reenable,
           "short_enable": short_enable, "core": core}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m droq.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
