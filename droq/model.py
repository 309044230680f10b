# ============================================================================
# droq/model.py : Verilog-A model parameters, runs and frequency check
# ============================================================================

import argparse
import cmath
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

from droq import measure
from droq.post import emit
from droq.waveform import MeasurementError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
TOP_LEVEL = os.path.join(ROOT, "spice", "droq.spice")
OSDI = os.path.join(ROOT, "build", "model", "droq.osdi")
RECORDS = os.path.join(ROOT, "build", "records")

MICRO = 1e6
TIMEOUT_S = 900

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

F_LOW = 10e3
F_REF = 2e6
I_TRIM = 1.5e-6
Z_SWING = 0.08

# detector stimulus: kick level, boosted growth of 0.07 omega0, target amplitude
A_START = 3e-6
A_FINAL = 20e-6
GROWTH = 0.07
T_SIGNAL = 1.2e-6
T_DETECTOR_STEP = 6.5e-6
T_DETECTOR_STOP = 9.0e-6
STEP_RATIO = 0.05
AVERAGE_WINDOW = 1e-6

# AGC err steps about vr, each held until the next edge
T_AGC_JOIN = 1.8e-6
AGC_EDGES = ((2.4e-6, 5e-3), (3.2e-6, -5e-3), (4.0e-6, 0.0), (4.4e-6, 60e-3), (5.2e-6, -60e-3))
T_AGC_STOP = 6.0e-6
FIT_DELAY = 0.2e-6

# whole circuit and model runs
T_TRANSISTORS = 7.2e-6
TRANSISTOR_STEP = "4n"
TRANSISTOR_SETTLED = 4.0e-6
T_MODEL = 20.2e-6
MODEL_SETTLED = 12.0e-6
T_RECORD = 40.2e-6
RECORD_SETTLED = 32e-6
T_SPECTRUM = 240e-6
SPECTRUM_SETTLED = 40e-6


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"no such (vector|command)|unable to open|undefined parameter|"
                        r"too (few|many) parameters|is not a valid", re.I | re.M)


def fill(template, values):
    """A deck template with every @NAME@ replaced; a name left over is an error."""
    with open(template) as handle:
        text = handle.read()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise MeasurementError(f"{os.path.basename(template)} has unfilled fields {left}")
    return text


def run_deck(folder, name, text):
    """Run one deck in batch mode and return its log.

    The run ignores any start-up file, so it is the same under signoff and
    from make. ngbehavior=hsa is set on the command line, as signoff sets it
    for its own runs of the kit models.
    """
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    command = ["ngspice", "-b", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", deck]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name} ran past {TIMEOUT_S} s") from error
    except OSError as error:
        raise MeasurementError(f"cannot run ngspice: {error}") from error
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise MeasurementError(f"{name} exited with {done.returncode}; see {log}")
    found = ERROR_LINE.search(output)
    if found:
        raise MeasurementError(f"{name} failed: {found.group(0).strip()}; see {log}")
    return output


def printed(text):
    """Values printed as 'name = v1 v2 ...' in a log, each name once."""
    values = {}
    for line in text.splitlines():
        # echo quotes a line that holds a vector
        match = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S.*)$", line.strip().strip('"'))
        if not match:
            continue
        try:
            numbers = [float(word) for word in match.group(2).split()]
        except ValueError:
            continue
        if match.group(1) in values:
            raise MeasurementError(f"{match.group(1)} is printed twice")
        values[match.group(1)] = numbers
    return values


def take(values, name, count=1):
    """A printed vector of a known length, every entry finite."""
    if name not in values:
        raise MeasurementError(f"{name} was not printed")
    numbers = values[name]
    if len(numbers) != count or not all(math.isfinite(number) for number in numbers):
        raise MeasurementError(f"{name} is {numbers}, expected {count} finite values")
    return numbers[0] if count == 1 else numbers


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def subcircuit(netlist, cell):
    """Device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1].lower() == cell:
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise MeasurementError(f"no subcircuit {cell} in the netlist")


def find_transistor(lines, model, gate, length, width):
    """The one transistor of a model with its gate on a net, by drawn size."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5].lower() != model or words[2].lower() != gate:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            if abs(float(sizes["l"]) - length) < 1e-3 and abs(float(sizes["w"]) - width) < 1e-3:
                found.append(words[0].lower())
        except (KeyError, ValueError):
            continue
    if len(found) != 1:
        raise MeasurementError(f"expected one {model} W={width} L={length} on {gate}, found {found}")
    return found[0]


# ----------------------------------------------------------------------------
# Core parameters
# ----------------------------------------------------------------------------

def phasor(values, name, index):
    return complex(take(values, name + "_re", 3)[index], take(values, name + "_im", 3)[index])


def excess_phase(low, high):
    """Phase lag in degrees of a path between the low and the reference frequency."""
    return math.degrees(cmath.phase(low) - cmath.phase(high))


def main_pair_limit(gm, drive, current):
    """Large-signal limit i_m of the main path's law i_m tanh(gm v / i_m).

    The law is fitted through the odd part of the DC current at the settled
    z swing, which keeps its describing function at that swing within 0.1 %
    of a finer sweep's (typical, extracted core).
    """
    if len(drive) != 3 or abs(drive[0] + Z_SWING) > 1e-6 or abs(drive[2] - Z_SWING) > 1e-6:
        raise MeasurementError(f"the sweep holds {drive}, expected -{Z_SWING}, 0 and {Z_SWING} V")
    odd = 0.5 * (current[2] - current[0])
    if not 0 < odd < gm * Z_SWING:
        raise MeasurementError(f"the main path gives {odd} A at {Z_SWING} V against gm {gm} S")
    return brentq(lambda limit: limit * math.tanh(gm * Z_SWING / limit) - odd, odd, 1e3 * odd)


def loss_limit(parameters, local):
    """Large-signal limit i_l of the loss pair's law i_l tanh(g_l v / i_l).

    It is fitted so that the model's own current of the z node (g_p, loss
    pair and condition pair at the preset I_C) matches the odd part of the
    sweep at the settled z swing. The condition pair keeps its own law, so
    i_l also takes up the difference between its tanh and the pair.
    """
    odd = 0.5 * (local[2] - local[0])
    condition = parameters["i_c_pre"] * math.tanh(Z_SWING * parameters["g_c"] / parameters["i_c_pre"])
    target = odd - parameters["g_p"] * Z_SWING + condition
    linear = parameters["g_l"] * Z_SWING
    if not 0 < target < linear:
        raise MeasurementError(f"the loss pair would carry {target} A at {Z_SWING} V, "
                               f"outside 0 to {linear} A")
    return brentq(lambda limit: limit * math.tanh(linear / limit) - target, target, 1e4 * target)


def core_parameters(values, drive, current, local):
    """Model parameters of the core from the printed values and the DC sweep.

    current is the main path's current into the held z node and local the
    current that the driven z node's own pairs draw.
    """
    omega = 2 * math.pi * F_REF
    forward_low, forward_ref = -phasor(values, "drive1_h21", 0), -phasor(values, "drive1_h21", 2)
    backward_low, backward_ref = -phasor(values, "drive2_h12", 0), -phasor(values, "drive2_h12", 2)

    # z_i into z_q is the direct path and z_q into z_i the crossed one
    if forward_low.real <= 0 or backward_low.real >= 0:
        raise MeasurementError(f"loop signs wrong: forward {forward_low}, backward {backward_low}")

    y_i, y_q = phasor(values, "drive1_y11", 2), phasor(values, "drive2_y22", 2)
    trimmed = take(values, "trim_y11_re", 3)[2]
    loss_gm = take(values, "op_loss_gm_s")
    condition_gm = take(values, "op_condition_gm_s")
    preset = take(values, "op_ic_a")
    if preset <= 0 or condition_gm <= 0 or loss_gm <= 0:
        raise MeasurementError(f"I_C {preset}, gC {condition_gm} and gL {loss_gm} must be positive")

    # gC = g_c (I_C / i_c_pre)^alpha_c through the preset and the trimmed point
    rise = (y_i.real - trimmed) / condition_gm
    if rise <= -1:
        raise MeasurementError(f"the condition slope is garbled: rise {rise}")
    alpha = math.log1p(rise) / math.log1p(I_TRIM / preset)

    output = -take(values, "out_re", 3)[0]
    kick = abs(take(values, "kick_im", 3)[2]) / omega
    if output <= 0:
        raise MeasurementError(f"output conductance {output} S is not positive")

    limit = main_pair_limit(abs(forward_low), drive, current)
    parameters = {
        "gm_iq": abs(forward_low),
        "gm_qi": abs(backward_low),
        "phi_iq": excess_phase(forward_low, forward_ref),
        "phi_qi": excess_phase(-backward_low, -backward_ref),
        "c_z_i": y_i.imag / omega,
        "c_z_q": y_q.imag / omega,
        "g_p": y_i.real + condition_gm - loss_gm,
        "g_l": loss_gm,
        "i_tail_l": 2 * take(values, "op_loss_id_a"),
        "g_c": condition_gm,
        "alpha_c": alpha,
        "i_c_pre": preset,
        "i_m": limit,
        "c_kick": kick,
        "r_out": 1 / output,
        "v_r": take(values, "op_vr_v"),
        "f_phi": F_REF,
    }
    parameters["i_l"] = loss_limit(parameters, local)
    for name in ("c_z_i", "c_z_q", "i_l", "i_m", "g_c", "alpha_c"):
        if not parameters[name] > 0:
            raise MeasurementError(f"{name} = {parameters[name]} is not positive")
    bias = {name: take(values, "op_" + name + "_a") for name in ("if", "iba", "ibs", "ibb", "iref2", "ibd")}
    return parameters, bias


# ----------------------------------------------------------------------------
# Detector parameters
# ----------------------------------------------------------------------------

def crossing(time, values, level, rising=True, after=0.0):
    """First crossing of a level after an instant."""
    keep = time >= after
    times = measure.rising_crossings(time[keep], values[keep] if rising else -values[keep],
                                     level if rising else -level)
    if len(times) == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    return times[0]


def window_mean(time, values, start, stop):
    return measure.mean_over(time, values, start, stop)


def detector_parameters(time, signals, supply, frequency):
    """Boost, trip level, delays, gain and offset from the detector run."""
    half = 0.5 * supply
    power_on = crossing(time, signals["pd"], half, rising=False)
    armed = crossing(time, signals["arm"], half)
    latched = crossing(time, signals["done"], half, after=T_SIGNAL)
    joined = crossing(time, signals["joined"], half, after=latched)
    boost = window_mean(time, signals["boost"], T_SIGNAL - 0.4e-6, T_SIGNAL)
    after = window_mean(time, signals["boost"], T_DETECTOR_STEP - AVERAGE_WINDOW, T_DETECTOR_STEP)
    if boost <= 0.1e-6 or abs(after) > 0.05 * boost:
        raise MeasurementError(f"the boost is {boost} A before the trip and {after} A after it")

    # whole periods of the stimulus, so the holds' ripple averages out
    error = signals["err"] - signals["vr"]
    window = max(1, round(AVERAGE_WINDOW * frequency)) / frequency
    settled = window_mean(time, error, T_DETECTOR_STEP - window, T_DETECTOR_STEP)
    stepped = window_mean(time, error, time[-1] - window, time[-1])
    gain = (stepped - settled) / (STEP_RATIO * A_FINAL)
    if gain == 0:
        raise MeasurementError("err did not move with the amplitude")
    return {
        "i_b": boost,
        "a_trip": float(np.interp(latched, time, signals["env"])),
        "g_det": gain,
        "a_0": A_FINAL - settled / gain,
        "t_arm": armed - power_on,
        "t_join": joined - latched,
    }


# ----------------------------------------------------------------------------
# AGC parameters
# ----------------------------------------------------------------------------

def err_steps():
    """The PWL of the err steps, each edge 5 ns long."""
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, value in AGC_EDGES:
        points += [(edge, level), (edge + 5e-9, value)]
        level = value
    return " ".join(f"{time:.4e} {value:.4e}" for time, value in points)


def line_fit(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(f"too few points between {start} and {stop} s")
    return np.polyfit(time[inside], values[inside], 1)


def agc_parameters(time, signals, supply):
    """Ready delay, I_C preset, and the AGC's gains and input offset.

    Each level of err gives a ramp of I_C. The ramps at 0 and +/-5 mV set the
    integral gain and the offset, the edges between them the proportional
    gain, and the +/-60 mV ramps the OTA's linear range of a tanh law.
    """
    half = 0.5 * supply
    enable = crossing(time, signals["en"], half)
    ready = crossing(time, signals["ready"], half)
    current = signals["ic"]
    preset = window_mean(time, current, T_AGC_JOIN - 0.2e-6, T_AGC_JOIN)

    starts = [T_AGC_JOIN] + [edge for edge, _ in AGC_EDGES]
    stops = [edge for edge, _ in AGC_EDGES] + [T_AGC_STOP]
    levels = [0.0] + [value for _, value in AGC_EDGES]
    lines = [line_fit(time, current, start + FIT_DELAY, stop - 0.02e-6) for start, stop in zip(starts, stops)]
    rates = [line[0] for line in lines]

    small = [index for index, level in enumerate(levels) if abs(level) <= 5e-3]
    integral, intercept = np.polyfit([levels[index] for index in small], [rates[index] for index in small], 1)
    if integral == 0:
        raise MeasurementError("I_C does not ramp with err")
    offset = -intercept / integral
    if abs(offset) > 20e-3:
        raise MeasurementError(f"the AGC input offset {offset} V is outside +/-20 mV")

    jumps = []
    for index in range(1, len(levels)):
        if index in small and index - 1 in small:
            edge = starts[index]
            jump = np.polyval(lines[index], edge) - np.polyval(lines[index - 1], edge)
            jumps.append(jump / (levels[index] - levels[index - 1]))
    proportional = float(np.mean(jumps))

    # each 60 mV ramp gives the OTA's linear range on its own side
    ranges = {}
    for sign, name in ((1, "v_ota_up"), (-1, "v_ota_down")):
        index = levels.index(sign * 60e-3)
        rate = sign * rates[index]
        drive = 60e-3 - sign * offset
        if not 0 < rate < integral * drive:
            raise MeasurementError(f"the {sign * 60} mV step ramps at {sign * rate} A/s against "
                                   f"{integral * drive} A/s unsaturated")
        ranges[name] = brentq(lambda scale: integral * scale * math.tanh(drive / scale) - rate, 1e-4, 100.0)
    return {
        "t_ready": ready - enable,
        "i_c_agc": preset,
        "k_i": float(integral),
        "k_p": proportional,
        "v_os": float(offset),
        **ranges,
    }


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL_NAMES = ("gm_iq", "gm_qi", "i_m", "c_z_i", "c_z_q", "phi_iq", "phi_qi", "f_phi", "g_p", "g_l",
               "i_l", "g_c", "alpha_c", "c_kick", "r_out", "v_r", "t_ready", "t_arm", "t_join",
               "i_b", "a_0", "g_det", "a_trip", "i_c_pre", "k_i", "k_p", "v_os", "v_ota_up",
               "v_ota_down")


def parameter_card(parameters):
    """The model's parameters as continuation lines of its .model card."""
    return "\n".join(f"+ {name}={parameters[name]:.6e}" for name in MODEL_NAMES)


def model_runs(runs):
    """Control lines for transients of the model, boost_dis high or low, each written out."""
    lines = []
    for boost_dis, stop, start, output in runs:
        lines.append(f"alter vboost dc={boost_dis}")
        lines.append(f"tran 2n {stop:.4e} {start:.4e} 2n")
        lines.append(f"wrdata {output} v(en) i(Vmeter_i) i(Vmeter_q)")
        lines.append("destroy all")
    lines.append('echo "model_done = 1"')
    return "\n".join(lines)


def simulate_model(folder, parameters, supply, runs, osdi):
    if not os.path.isfile(osdi):
        raise MeasurementError(f"no compiled model at {osdi}; run make model")
    text = fill(os.path.join(BENCHES, "model_run.sp"),
                {"VDD": supply, "PARAMETERS": parameter_card(parameters), "OSDI": osdi,
                 "RUNS": model_runs(runs)})
    take(printed(run_deck(folder, "model", text)), "model_done")


def settled_frequency(path, settled):
    """Settled frequency and figures of a run from its enable edge."""
    time, signals = read_wrdata(path, ["en", "iout_i", "iout_q"])
    level = 0.5 * (signals["en"].max() + signals["en"].min())
    enable = measure.edge_time(time, signals["en"], level)
    figures = measure.wakeup(time, signals["iout_i"], signals["iout_q"], enable,
                             enable + settled, time[-1])
    return figures


# ----------------------------------------------------------------------------
# Parameter benches
# ----------------------------------------------------------------------------

def corner_files():
    files = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
        files[name] = os.environ[name]
    return files


def block_parameters(files):
    """Run the three parameter benches and return the model's parameters."""
    folder = files["SIGNOFF_DIR"]
    supply = float(files["SIGNOFF_VDD"])
    common = {"HEADER": files["SIGNOFF_HEADER"], "NETLIST": files["SIGNOFF_NETLIST"]}

    with open(files["SIGNOFF_NETLIST"]) as handle:
        core = subcircuit(handle.read(), "droq_core")
    loss = find_transistor(core, "sky130_fd_pr__nfet_01v8", "z1", 4, 2)
    condition = find_transistor(core, "sky130_fd_pr__nfet_01v8", "z1", 1, 4)

    sweep = os.path.join(folder, "core_sweep.txt")
    text = fill(os.path.join(BENCHES, "model_core.sp"),
                dict(common, LOSS_I=loss, CONDITION_I=condition, F_LOW=F_LOW, F_REF=F_REF,
                     I_TRIM=I_TRIM, Z_SWING=Z_SWING, SWEEP=sweep))
    values = printed(run_deck(folder, "core", text))
    take(values, "sweep_done")
    table = np.loadtxt(sweep, ndmin=2)
    if table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{sweep} is garbled")
    parameters, bias = core_parameters(values, table[:, 0], -table[:, 1], table[:, 3])

    frequency = math.sqrt(parameters["gm_iq"] * parameters["gm_qi"]
                          / (parameters["c_z_i"] * parameters["c_z_q"])) / (2 * math.pi)
    output = os.path.join(folder, "detector.txt")
    text = fill(os.path.join(BENCHES, "model_detector.sp"),
                dict(common, VR=bias_value(parameters["v_r"]), IREF2=bias_value(bias["iref2"]),
                     IBD=bias_value(bias["ibd"]), IBB=bias_value(bias["ibb"]),
                     F_SIG=f"{frequency:.6e}", SIGMA=f"{GROWTH * 2 * math.pi * frequency:.6e}",
                     A_START=A_START, A_FINAL=A_FINAL, T_SIG=T_SIGNAL, T_STEP=T_DETECTOR_STEP,
                     T_STOP=T_DETECTOR_STOP, OUTPUT=output))
    take(printed(run_deck(folder, "detector", text)), "detector_done")
    time, signals = read_wrdata(output, ["pd", "env", "err", "boost", "arm", "done", "joined", "ibc"])
    signals["vr"] = np.full_like(time, parameters["v_r"])
    parameters.update(detector_parameters(time, signals, supply, frequency))

    output = os.path.join(folder, "agc.txt")
    text = fill(os.path.join(BENCHES, "model_agc.sp"),
                dict(common, T_JOIN=T_AGC_JOIN, T_JOIN_EDGE=T_AGC_JOIN + 5e-9,
                     ERR_STEPS=err_steps(), T_STOP=T_AGC_STOP, OUTPUT=output))
    take(printed(run_deck(folder, "agc", text)), "agc_done")
    time, signals = read_wrdata(output, ["en", "ready", "ic", "err", "vr"])
    parameters.update(agc_parameters(time, signals, supply))

    if parameters["g_det"] * parameters["k_i"] >= 0:
        raise MeasurementError(f"the amplitude loop has the wrong sign: g_det {parameters['g_det']}, "
                               f"k_i {parameters['k_i']}")
    return parameters, bias, supply


def bias_value(number):
    return f"{number:.6e}"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

FIGURES = (("if_ua", lambda p, b: b["if"] * MICRO),
           ("i_c_preset_ua", lambda p, b: p["i_c_pre"] * MICRO),
           ("i_c_agc_bench_ua", lambda p, b: p["i_c_agc"] * MICRO),
           ("i_b_ua", lambda p, b: p["i_b"] * MICRO),
           ("vr_v", lambda p, b: p["v_r"]),
           ("gm_iq_us", lambda p, b: p["gm_iq"] * MICRO),
           ("gm_qi_us", lambda p, b: p["gm_qi"] * MICRO),
           ("i_m_ua", lambda p, b: p["i_m"] * MICRO),
           ("c_z_i_pf", lambda p, b: p["c_z_i"] * 1e12),
           ("c_z_q_pf", lambda p, b: p["c_z_q"] * 1e12),
           ("phi_iq_deg", lambda p, b: p["phi_iq"]),
           ("phi_qi_deg", lambda p, b: p["phi_qi"]),
           ("g_p_us", lambda p, b: p["g_p"] * MICRO),
           ("g_l_us", lambda p, b: p["g_l"] * MICRO),
           ("i_l_ua", lambda p, b: p["i_l"] * MICRO),
           ("i_tail_l_ua", lambda p, b: p["i_tail_l"] * MICRO),
           ("g_c_us", lambda p, b: p["g_c"] * MICRO),
           ("alpha_c", lambda p, b: p["alpha_c"]),
           ("c_kick_ff", lambda p, b: p["c_kick"] * 1e15),
           ("r_out_kohm", lambda p, b: p["r_out"] / 1e3),
           ("a_trip_ua", lambda p, b: p["a_trip"] * MICRO),
           ("a_0_ua", lambda p, b: p["a_0"] * MICRO),
           ("g_det_mv_per_ua", lambda p, b: p["g_det"] * 1e3 / MICRO),
           ("k_i_ua_per_us_per_mv", lambda p, b: p["k_i"] * MICRO / MICRO / 1e3),
           ("k_p_ua_per_mv", lambda p, b: p["k_p"] * MICRO / 1e3),
           ("v_os_mv", lambda p, b: p["v_os"] * 1e3),
           ("v_ota_up_mv", lambda p, b: p["v_ota_up"] * 1e3),
           ("v_ota_down_mv", lambda p, b: p["v_ota_down"] * 1e3),
           ("t_ready_us", lambda p, b: p["t_ready"] * MICRO),
           ("t_arm_us", lambda p, b: p["t_arm"] * MICRO),
           ("t_join_us", lambda p, b: p["t_join"] * MICRO))


def emit_parameters(parameters, bias):
    for name, figure in FIGURES:
        emit(name, figure(parameters, bias))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def bench(arguments):
    """model_frequency: the model against a short run of the whole circuit."""
    files = corner_files()
    folder = files["SIGNOFF_DIR"]
    parameters, bias, supply = block_parameters(files)
    emit_parameters(parameters, bias)

    model_file = os.path.join(folder, "model_wakeup.txt")
    simulate_model(folder, parameters, supply, [(0, T_MODEL, 0, model_file)], arguments.osdi)
    time, signals = read_wrdata(model_file, ["en", "iout_i", "iout_q"])
    enable = measure.edge_time(time, signals["en"], 0.5 * supply)
    model = measure.settled(time, signals["iout_i"], signals["iout_q"], enable + MODEL_SETTLED, time[-1])
    emit("model_freq_mhz", model["frequency"] / MICRO)
    emit("model_amp_i_ua", model["amplitude_in_phase"] * MICRO)
    emit("model_phase_dev_deg", model["phase_deviation"])

    # the model's wake-up is printed for comparison and gates nothing
    try:
        wakeup = measure.wakeup(time, signals["iout_i"], signals["iout_q"], enable,
                                enable + MODEL_SETTLED, time[-1])
        if not wakeup["settled_envelope"]:
            raise MeasurementError("the settled envelope moves more than 2 %")
        emit("model_wakeup_us", wakeup["wakeup"] * MICRO)
    except MeasurementError as error:
        print(f"model wake-up not measured: {error}")

    output = os.path.join(folder, "transistors.txt")
    text = fill(os.path.join(BENCHES, "model_transistors.sp"),
                {"HEADER": files["SIGNOFF_HEADER"], "NETLIST": files["SIGNOFF_NETLIST"],
                 "TOP": TOP_LEVEL, "STEP": TRANSISTOR_STEP, "T_STOP": T_TRANSISTORS, "OUTPUT": output})
    take(printed(run_deck(folder, "transistors", text)), "transistors_done")
    time, signals = read_wrdata(output, ["en", "iout_i", "iout_q"])
    enable = measure.edge_time(time, signals["en"], 0.5 * supply)
    transistors = measure.settled(time, signals["iout_i"], signals["iout_q"],
                                  enable + TRANSISTOR_SETTLED, time[-1])
    emit("transistor_freq_mhz", transistors["frequency"] / MICRO)
    emit("transistor_amp_i_ua", transistors["amplitude_in_phase"] * MICRO)
    emit("freq_error_pct", 100 * abs(model["frequency"] / transistors["frequency"] - 1))
    emit("cpu_s", cpu_seconds())


def records(arguments):
    """Wake-up with and without boost and a long settled spectrum, from the model."""
    files = corner_files()
    folder = files["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    parameters, bias, supply = block_parameters(files)
    emit_parameters(parameters, bias)

    runs = {"boost": os.path.join(folder, "record_boost.txt"),
            "unboosted": os.path.join(folder, "record_unboosted.txt"),
            "spectrum": os.path.join(folder, "record_spectrum.txt")}
    simulate_model(folder, parameters, supply,
                   [(0, T_RECORD, 0, runs["boost"]), (supply, T_RECORD, 0, runs["unboosted"]),
                    (0, T_SPECTRUM, SPECTRUM_SETTLED - 2e-6, runs["spectrum"])], arguments.osdi)

    os.makedirs(arguments.out, exist_ok=True)
    source = f"# DROQ Verilog-A model, corner {corner}, parameters from the block benches at that corner"
    for name in ("boost", "unboosted"):
        time, signals = read_wrdata(runs[name], ["en", "iout_i", "iout_q"])
        figures = settled_frequency(runs[name], RECORD_SETTLED)
        if not figures["settled_envelope"]:
            raise MeasurementError(f"the {name} record has not settled by {RECORD_SETTLED * MICRO:g} us")
        emit(f"{name}_wakeup_us", figures["wakeup"] * MICRO)
        emit(f"{name}_amp_i_ua", figures["amplitude_in_phase"] * MICRO)
        path = os.path.join(arguments.out, f"wakeup_{name}_{corner}.csv")
        table = np.column_stack((time, signals["iout_i"], signals["iout_q"]))
        header = f"{source}, boost_dis {'high' if name == 'unboosted' else 'low'}\ntime_s,iout_i_a,iout_q_a"
        np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.9e")

    time, signals = read_wrdata(runs["spectrum"], ["en", "iout_i", "iout_q"])
    rates, levels, thd = spectrum(time, signals["iout_i"], SPECTRUM_SETTLED, time[-1])
    emit("spectrum_thd_i_dbc", thd)
    path = os.path.join(arguments.out, f"spectrum_{corner}.csv")
    header = f"{source}, iout_i settled from 40 us\nfrequency_hz,level_dbc"
    np.savetxt(path, np.column_stack((rates, levels)), delimiter=",", header=header,
               comments="", fmt="%.9e")
    emit("cpu_s", cpu_seconds())


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

SPECTRUM_SAMPLES = 64


def spectrum(time, values, start, stop):
    """Spectrum of whole periods in dB against the fundamental, and the THD of ten harmonics.

    The window holds a whole number of periods at the fitted frequency and is
    sampled 64 times a period, so the fundamental and its harmonics fall on
    bins and need no window function.
    """
    rate, first, last = measure.whole_cycles(time, values, start, stop)
    rate = measure.refine_frequency(time[(time >= first) & (time <= last)],
                                    values[(time >= first) & (time <= last)], rate)
    periods = int((last - first) * rate)
    if periods < 16:
        raise MeasurementError(f"only {periods} whole periods for the spectrum")
    grid = first + np.arange(periods * SPECTRUM_SAMPLES) / (rate * SPECTRUM_SAMPLES)
    uniform = np.interp(grid, time, values)
    uniform -= uniform.mean()
    amplitudes = 2 * np.abs(np.fft.rfft(uniform)) / len(uniform)
    rates = np.fft.rfftfreq(len(uniform), grid[1] - grid[0])
    fundamental = amplitudes[periods]
    if fundamental <= 0:
        raise MeasurementError("no fundamental in the spectrum")
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-30) / fundamental)
    harmonics = amplitudes[periods * np.arange(2, 11)]
    thd = 10 * np.log10(max(np.sum(harmonics ** 2), 1e-60) / fundamental ** 2)
    return rates, levels, thd


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m droq.model")
    parser.add_argument("command", choices=("bench", "records"))
    parser.add_argument("--osdi", default=OSDI)
    parser.add_argument("--out", default=RECORDS)
    arguments = parser.parse_args(argv)
    try:
        {"bench": bench, "records": records}[arguments.command](arguments)
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
