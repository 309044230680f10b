# ============================================================================
# tests/test_model.py : model parameter extraction against known answers
# ============================================================================

import cmath
import math

import numpy as np
import pytest

from droq import model
from droq.waveform import MeasurementError



# ----------------------------------------------------------------------------
# Printed values and templates
# ----------------------------------------------------------------------------

def test_printed_values_and_vectors():
    text = 'Doing analysis\nop_if_a = 9.5E-06\n"drive1_h21_re = -1.2e-4 -1.1e-4 -1.0e-4"\nnote = text\n'
    values = model.printed(text)
    assert model.take(values, "op_if_a") == pytest.approx(9.5e-6)
    assert model.take(values, "drive1_h21_re", 3) == pytest.approx([-1.2e-4, -1.1e-4, -1.0e-4])
    assert "note" not in values


def test_missing_short_or_garbled_values_fail():
    values = model.printed("a = 1\nb = nan\nc = 1 2\n")
    with pytest.raises(MeasurementError):
        model.take(values, "missing")
    with pytest.raises(MeasurementError):
        model.take(values, "b")
    with pytest.raises(MeasurementError):
        model.take(values, "c", 3)
    with pytest.raises(MeasurementError):
        model.printed("a = 1\na = 2\n")


def test_unfilled_template_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nV1 a 0 @LEVEL@\nR1 a 0 @LOAD@\n.end\n")
    assert "V1 a 0 1.2" in model.fill(str(template), {"LEVEL": 1.2, "LOAD": "1k"})
    with pytest.raises(MeasurementError):
        model.fill(str(template), {"LEVEL": 1.2})


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

NETLIST = """* cells
.subckt droq_core vdd vss z1 z2
X0 x2 z1 sl vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X1 x2b z1 sc vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58
+ as=1.16 ps=8.58 w=4 l=1
X2 x1 z1 sm vss sky130_fd_pr__nfet_01v8 w=3 l=1
X3 x1 z2 sl2 vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends droq_core
"""


def test_devices_found_by_gate_and_size():
    lines = model.subcircuit(NETLIST, "droq_core")
    assert model.find_transistor(lines, "sky130_fd_pr__nfet_01v8", "z1", 4, 2) == "x0"
    assert model.find_transistor(lines, "sky130_fd_pr__nfet_01v8", "z1", 1, 4) == "x1"


def test_missing_or_doubled_device_fails():
    lines = model.subcircuit(NETLIST, "droq_core")
    with pytest.raises(MeasurementError):
        model.find_transistor(lines, "sky130_fd_pr__nfet_01v8", "z1", 8, 2)
    doubled = lines + ["X9 x2 z1 sl vss sky130_fd_pr__nfet_01v8 w=2 l=4"]
    with pytest.raises(MeasurementError):
        model.find_transistor(doubled, "sky130_fd_pr__nfet_01v8", "z1", 4, 2)
    with pytest.raises(MeasurementError):
        model.subcircuit(NETLIST, "droq_bias")


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

GM = 120e-6
C_Z = 9.5e-12
PHI = 4.0
G_P = 0.8e-6
G_L = 22e-6
I_L = 6e-6
G_C = 17e-6
I_C = 1.5e-6
ALPHA = 0.85
I_M = 30e-6


def core_case(backward_sign=1.0):
    """Printed values and a DC sweep of a core with known parameters."""
    rates = np.array([model.F_LOW, 0.5 * (model.F_LOW + model.F_REF), model.F_REF])
    lag = np.radians(PHI) * rates / model.F_REF
    forward = GM * np.exp(-1j * lag)
    backward = -backward_sign * GM * np.exp(-1j * lag)
    omega = 2 * np.pi * rates
    admittance = G_P + G_L - G_C + 1j * omega * C_Z
    trimmed = G_P + G_L - G_C * (1 + model.I_TRIM / I_C) ** ALPHA
    values = {"op_ic_a": [I_C], "op_loss_gm_s": [G_L], "op_loss_id_a": [2.5e-6],
              "op_condition_gm_s": [G_C], "op_vr_v": [1.2], "out_re": [-2e-5] * 3,
              "kick_im": [0.0, 0.0, -omega[2] * 70e-15], "trim_y11_re": [trimmed] * 3}
    for name, vector in (("drive1_h21", -forward), ("drive2_h12", -backward),
                         ("drive1_y11", admittance), ("drive2_y22", admittance)):
        values[name + "_re"] = list(vector.real)
        values[name + "_im"] = list(vector.imag)
    for name in ("if", "iba", "ibs", "ibb", "iref2", "ibd"):
        values[f"op_{name}_a"] = [5e-6]

    drive = np.array([-model.Z_SWING, 0.0, model.Z_SWING])
    current = I_M * np.tanh(GM * drive / I_M)
    local = (G_P * drive + I_L * np.tanh(G_L * drive / I_L)
             - I_C * np.tanh(drive * G_C / I_C))
    return values, drive, current, local


def test_core_parameters_known_answer():
    values, drive, current, local = core_case()
    parameters, _ = model.core_parameters(values, drive, current, local)
    assert parameters["gm_iq"] == pytest.approx(GM, rel=1e-6)
    assert parameters["gm_qi"] == pytest.approx(GM, rel=1e-6)
    assert parameters["phi_iq"] == pytest.approx(PHI * (1 - model.F_LOW / model.F_REF), rel=1e-6)
    assert parameters["phi_qi"] == pytest.approx(parameters["phi_iq"], rel=1e-6)
    assert parameters["c_z_i"] == pytest.approx(C_Z, rel=1e-6)
    assert parameters["g_p"] == pytest.approx(G_P, rel=1e-6)
    assert parameters["alpha_c"] == pytest.approx(ALPHA, rel=1e-6)
    assert parameters["i_m"] == pytest.approx(I_M, rel=1e-4)
    assert parameters["i_l"] == pytest.approx(I_L, rel=1e-4)
    assert parameters["c_kick"] == pytest.approx(70e-15, rel=1e-6)
    assert parameters["r_out"] == pytest.approx(50e3, rel=1e-6)


def test_inverted_crossed_path_fails():
    values, drive, current, local = core_case(backward_sign=-1.0)
    with pytest.raises(MeasurementError):
        model.core_parameters(values, drive, current, local)


def test_missing_core_value_fails():
    values, drive, current, local = core_case()
    del values["trim_y11_re"]
    with pytest.raises(MeasurementError):
        model.core_parameters(values, drive, current, local)


def test_main_pair_that_does_not_compress_fails():
    drive = np.array([-model.Z_SWING, 0.0, model.Z_SWING])
    with pytest.raises(MeasurementError):
        model.main_pair_limit(GM, drive, GM * drive * 1.01)
    with pytest.raises(MeasurementError):
        model.main_pair_limit(GM, np.array([-0.1, 0.0, 0.1]), I_M * np.tanh(GM * drive / I_M))


def test_excess_phase_sign():
    low = cmath.rect(1.0, 0.0)
    assert model.excess_phase(low, cmath.rect(1.0, math.radians(-3.0))) == pytest.approx(3.0)
    assert model.excess_phase(low, cmath.rect(1.0, math.radians(3.0))) == pytest.approx(-3.0)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

SUPPLY = 1.8
TRIP = 16e-6
GAIN = -17e3
OFFSET = 19.7e-6
FREQUENCY = 2e6


def edge(time, at, rising=True):
    level = np.clip((time - at) / 5e-9 + 0.5, 0.0, 1.0)
    return SUPPLY * (level if rising else 1 - level)


def detector_case():
    time = np.arange(0.0, model.T_DETECTOR_STOP + 1e-12, 2e-9)
    sigma = model.GROWTH * 2 * np.pi * FREQUENCY
    grow = model.A_START * np.exp(sigma * np.clip(time - model.T_SIGNAL, 0, None))
    envelope = np.where(time < model.T_SIGNAL, 0.0,
                        np.minimum(model.A_FINAL * (1 + 0.05 * (time >= model.T_DETECTOR_STEP)), grow))
    latched_at = model.T_SIGNAL + math.log(TRIP / model.A_START) / sigma
    joined_at = latched_at + 0.4e-6
    signals = {
        "pd": edge(time, 0.2e-6, rising=False),
        "arm": edge(time, 0.9e-6),
        "done": edge(time, latched_at),
        "joined": edge(time, joined_at),
        "env": envelope,
        "boost": np.where(time < latched_at, 1.5e-6, 0.0),
        "vr": np.full_like(time, 1.2),
    }
    signals["err"] = 1.2 + np.where(time > joined_at, GAIN * (envelope - OFFSET), 0.0)
    return time, signals


def test_detector_parameters_known_answer():
    time, signals = detector_case()
    figures = model.detector_parameters(time, signals, SUPPLY, FREQUENCY)
    assert figures["i_b"] == pytest.approx(1.5e-6, rel=1e-6)
    assert figures["a_trip"] == pytest.approx(TRIP, rel=0.01)
    assert figures["g_det"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["a_0"] == pytest.approx(OFFSET, rel=1e-4)
    assert figures["t_arm"] == pytest.approx(0.7e-6, abs=5e-9)
    assert figures["t_join"] == pytest.approx(0.4e-6, abs=5e-9)


def test_detector_that_never_latches_fails():
    time, signals = detector_case()
    signals["done"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        model.detector_parameters(time, signals, SUPPLY, FREQUENCY)


def test_boost_left_on_after_the_latch_fails():
    time, signals = detector_case()
    signals["boost"] = np.full_like(time, 1.5e-6)
    with pytest.raises(MeasurementError):
        model.detector_parameters(time, signals, SUPPLY, FREQUENCY)


# ----------------------------------------------------------------------------
# AGC
# ----------------------------------------------------------------------------

K_I = 2.4
K_P = 4.5e-6
V_OS = 2.5e-3
V_UP = 50e-3
V_DOWN = 75e-3


def agc_case():
    """I_C of an integrator with a series zero, from a tanh OTA with an offset."""
    step = 2e-9
    time = np.arange(0.0, model.T_AGC_STOP + 1e-12, step)
    err = np.zeros_like(time)
    for at, level in model.AGC_EDGES:
        err[time >= at] = level
    drive = err - V_OS
    ota = np.where(drive > 0, V_UP * np.tanh(drive / V_UP), V_DOWN * np.tanh(drive / V_DOWN))
    joined = time >= model.T_AGC_JOIN
    ramp = np.cumsum(np.where(joined, K_I * ota, 0.0)) * step
    current = 1.5e-6 + ramp + np.where(joined, K_P * ota, 0.0)
    signals = {"en": edge(time, 0.2e-6), "ready": edge(time, 0.85e-6), "ic": current,
               "err": 1.2 + err, "vr": np.full_like(time, 1.2)}
    return time, signals


def test_agc_parameters_known_answer():
    time, signals = agc_case()
    figures = model.agc_parameters(time, signals, SUPPLY)
    assert figures["t_ready"] == pytest.approx(0.65e-6, abs=5e-9)
    assert figures["i_c_agc"] == pytest.approx(1.5e-6, rel=1e-6)
    assert figures["k_i"] == pytest.approx(K_I, rel=0.02)
    assert figures["k_p"] == pytest.approx(K_P, rel=0.02)
    assert figures["v_os"] == pytest.approx(V_OS, abs=0.2e-3)
    assert figures["v_ota_up"] == pytest.approx(V_UP, rel=0.05)
    assert figures["v_ota_down"] == pytest.approx(V_DOWN, rel=0.05)


def test_agc_that_does_not_ramp_fails():
    time, signals = agc_case()
    signals["ic"] = np.full_like(time, 1.5e-6)
    with pytest.raises(MeasurementError):
        model.agc_parameters(time, signals, SUPPLY)


# ----------------------------------------------------------------------------
# Model card and spectrum
# ----------------------------------------------------------------------------

def test_parameter_card_names_every_parameter():
    parameters = {name: 1.0 for name in model.MODEL_NAMES}
    card = model.parameter_card(parameters)
    assert card.count("\n+ ") == len(model.MODEL_NAMES) - 1
    with pytest.raises(KeyError):
        model.parameter_card({})


def test_spectrum_of_known_harmonic():
    rate = 2e6
    time = np.arange(0.0, 60e-6, 1e-9)
    values = 20e-6 * np.sin(2 * np.pi * rate * time) + 0.2e-6 * np.sin(6 * np.pi * rate * time + 0.3)
    rates, levels, thd = model.spectrum(time, values, 5e-6, time[-1])
    assert thd == pytest.approx(-40.0, abs=0.05)
    third = np.argmin(np.abs(rates - 3 * rate))
    assert levels[third] == pytest.approx(-40.0, abs=0.05)
    assert levels[np.argmin(np.abs(rates - rate))] == pytest.approx(0.0, abs=1e-6)


def test_spectrum_without_oscillation_fails():
    time = np.arange(0.0, 60e-6, 1e-9)
    with pytest.raises(MeasurementError):
        model.spectrum(time, np.full_like(time, 1e-6), 5e-6, time[-1])
