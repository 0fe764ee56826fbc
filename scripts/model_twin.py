#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_twin.py  Numpy twin of the unaref real-number model
# ------------------------------------------------------------------------------
"""The equations of rtl/unaref_model.sv, vectorised over parameter samples.

Every function takes numpy arrays or floats and broadcasts. solve() finds the
Q2 unit emitter current that balances the mirror, the way the SystemVerilog
model does, by bisection on its logarithm.
"""
import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN_OFFSET    = 273.15
TR_K             = 300.15
CODES            = 32
Q2_UNITS         = 8
P_JUNCTIONS      = 32
BISECTIONS       = 60
IE2_LOW_A        = 1e-12
IE2_HIGH_A       = 1e-5

# Parameter names, in the order of the SystemVerilog model
SCALARS = (
    "vg0_q1", "eta_q1", "vbe_tr_q1", "ic_ref_q1", "beta_tr_q1", "xtb_q1",
    "vg0_q2", "eta_q2", "vbe_tr_q2", "ic_ref_q2", "beta_tr_q2", "xtb_q2",
    "nf", "r2a", "r2b", "r3", "k_b", "k_out", "vos", "vos_tc", "vos_tc2",
    "leak_a", "leak_ea", "line_low", "line_high", "tc1", "tc2",
)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN_OFFSET)


def resistor_factor(p, temp_c):
    delta = np.asarray(temp_c, dtype=float) - 25.0
    return 1.0 + p["tc1"] * delta + p["tc2"] * delta * delta


def beta(p, unit, temp_c):
    ratio = (np.asarray(temp_c, dtype=float) + KELVIN_OFFSET) / TR_K
    return p[f"beta_tr_{unit}"] * ratio ** p[f"xtb_{unit}"]


def vbe_at_ref(p, unit, temp_c):
    """Vbe at the reference collector current, Wang and Meijer section 3.1 with m = 0."""
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN_OFFSET
    ratio = temp_k / TR_K
    return (p[f"vg0_{unit}"] * (1 - ratio) + p[f"vbe_tr_{unit}"] * ratio
            - p[f"eta_{unit}"] * BOLTZMANN_OVER_Q * temp_k * np.log(ratio))


def vbe(p, unit, temp_c, emitter_a):
    gain = beta(p, unit, temp_c)
    collector = emitter_a * gain / (1 + gain)
    return vbe_at_ref(p, unit, temp_c) + p["nf"] * thermal_voltage(temp_c) * np.log(collector / p[f"ic_ref_{unit}"])


def emitter_from_vbe(p, unit, temp_c, vbe_v):
    gain = beta(p, unit, temp_c)
    collector = p[f"ic_ref_{unit}"] * np.exp((vbe_v - vbe_at_ref(p, unit, temp_c)) / (p["nf"] * thermal_voltage(temp_c)))
    return collector * (1 + gain) / gain


def junction_leak(p, temp_c):
    """Reverse leakage of one tap switch junction, Arrhenius from its value at 125 C."""
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN_OFFSET
    return p["leak_a"] * np.exp(-p["leak_ea"] / BOLTZMANN_OVER_Q * (1 / temp_k - 1 / (125 + KELVIN_OFFSET)))


def string_sums(r1_low, code):
    """R1 below the tap, and the leakage sums of the string: below the tap and from B."""
    table = np.atleast_2d(np.asarray(r1_low, dtype=float))
    codes = np.asarray(code, dtype=int)
    count = max(table.shape[0], codes.size)
    table = np.broadcast_to(table, (count, CODES))
    codes = np.broadcast_to(codes.reshape(-1), (count,))
    rows = np.arange(count)
    tap = table[rows, codes]
    later = np.arange(CODES)[None, :] > codes[:, None]
    below = np.where(later, tap[:, None] - table, 0.0).sum(axis=1)
    from_b = (table[:, :1] - table)[:, 1:].sum(axis=1)
    top = table[:, 0]
    if np.ndim(r1_low) == 1 and np.ndim(code) == 0:
        return tap[0], below[0], from_b[0], top[0]
    return tap, below, from_b, top


def balance(p, temp_c, tap, below, from_b, top, emitter2, vos):
    """Mirror error I_B - K_B I_A for a Q2 unit current; negative above the working point."""
    factor = resistor_factor(p, temp_c)
    leak = junction_leak(p, temp_c)
    string = Q2_UNITS * emitter2
    node_p = vbe(p, "q2", temp_c, emitter2) + factor * (string * tap + leak * below)
    node_b = vbe(p, "q2", temp_c, emitter2) + factor * (string * top + leak * from_b
                                                         + P_JUNCTIONS * leak * (top - tap))
    current_b = node_b / (factor * p["r2b"]) + string + (CODES - 1 + P_JUNCTIONS + 1) * leak
    node_a = node_p - vos
    current_a = node_a / (factor * p["r2a"]) + emitter_from_vbe(p, "q1", temp_c, node_a)
    return current_b - p["k_b"] * current_a, current_a


def offset(p, temp_c):
    delta = np.asarray(temp_c, dtype=float) - 27.0
    return p["vos"] + p["vos_tc"] * delta + p["vos_tc2"] * delta * delta


def line_term(p, vdd):
    delta = np.asarray(vdd, dtype=float) - 1.8
    return np.where(delta < 0, p["line_low"] * delta, p["line_high"] * delta)


def solve(p, r1_low, code, temp_c, vdd=1.8):
    """Vref for every sample, code, temperature and supply given (broadcast)."""
    tap, below, from_b, top = string_sums(r1_low, code)
    vos = offset(p, temp_c)
    low = np.log(IE2_LOW_A) * np.ones(np.broadcast(tap, np.asarray(temp_c, dtype=float), vos).shape)
    high = np.log(IE2_HIGH_A) * np.ones_like(low)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        error, _ = balance(p, temp_c, tap, below, from_b, top, np.exp(middle), vos)
        low = np.where(error > 0, middle, low)
        high = np.where(error > 0, high, middle)
    _, current_a = balance(p, temp_c, tap, below, from_b, top, np.exp(0.5 * (low + high)), vos)
    return p["k_out"] * current_a * p["r3"] * resistor_factor(p, temp_c) + line_term(p, vdd)


def box_tc_ppm(temps, values, nominal):
    values = np.asarray(values)
    return (values.max(axis=0) - values.min(axis=0)) / (nominal * (max(temps) - min(temps))) * 1e6
