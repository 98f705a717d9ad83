import math

import numpy as np
from scipy import optimize

from .spice import ModelError

BOLTZMANN = 1.380649e-23


# FUNDAMENTAL OF A DRIVEN BLOCK

def fundamental(time, current, frequency, amplitude, start, stop, phase_deg=0.0):
    """Admittance (G, C) of a block driven by amplitude*sin(w t + phase) and drawing current.

    Only whole periods from start are used, so the result holds for any phase of the window.
    """
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise ModelError(f"window {start:g} to {stop:g} s holds no whole period")
    if amplitude <= 0:
        raise ModelError("drive amplitude must be positive")
    stop = start + periods * period
    grid = np.linspace(start, stop, 64 * periods + 1)
    slack = 1e-6 * period
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise ModelError("window lies outside the simulated time")
    sampled = np.interp(grid, time, current)
    angle = 2 * math.pi * frequency * grid + math.radians(phase_deg)
    span = stop - start
    in_phase = 2.0 / span * np.trapezoid(sampled * np.sin(angle), grid)
    quadrature = 2.0 / span * np.trapezoid(sampled * np.cos(angle), grid)
    return in_phase / amplitude, quadrature / (amplitude * 2 * math.pi * frequency)


# COIL

def coil_admittance(omega, inductance, series, parallel):
    """Admittance of L in series with its loss, shunted by the parallel loss."""
    return 1.0 / parallel + 1.0 / (series + 1j * omega * inductance)


def fit_coil(omega, admittance):
    """L, series and parallel loss that reproduce a coil's measured admittance over frequency."""
    omega = np.asarray(omega, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(omega) < 3:
        raise ModelError("the coil fit needs three frequencies or more")
    middle = len(omega) // 2
    guess_l = -1.0 / (omega[middle] * admittance[middle].imag)
    guess_rp = 1.0 / max(admittance.real.min(), 1e-9)
    if guess_l <= 0:
        raise ModelError("the coil does not look inductive")

    def residual(logs):
        inductance, series, parallel = np.exp(logs)
        error = (coil_admittance(omega, inductance, series, parallel) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([guess_l, 1.0, guess_rp])
    fit = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residual(fit.x))) > 1e-3:
        raise ModelError("the coil's admittance does not fit L with series and parallel loss")
    return tuple(float(value) for value in np.exp(fit.x))


# BANK

def bank_value(code, base, steps, pairs=None):
    """Value of the bank at a code from its code-0 value, each bit's on-minus-off step and, if given,
    each pair of bits' interaction (the pair's value less both steps and the code-0 value)."""
    if not 0 <= code < 2 ** len(steps):
        raise ModelError(f"code {code} out of range")
    value = base + sum(step for bit, step in enumerate(steps) if (code >> bit) & 1)
    for (low, high), interaction in (pairs or {}).items():
        if (code >> low) & 1 and (code >> high) & 1:
            value = value + interaction
    return value


def reversals(table):
    """Codes c at which the frequency rises from c to c + 1, where it must fall."""
    table = np.asarray(table, dtype=float)
    return [int(code) for code in np.where(np.diff(table) > 0)[0]]


# OSCILLATION

def resonance(susceptance, low, high):
    """Angular frequency at which the total susceptance crosses zero between low and high."""
    b_low, b_high = susceptance(low), susceptance(high)
    if not (np.isfinite(b_low) and np.isfinite(b_high)):
        raise ModelError("susceptance not finite at the band edges")
    if b_low * b_high > 0:
        raise ModelError(f"no resonance between {low / 2 / math.pi / 1e9:.3f} and {high / 2 / math.pi / 1e9:.3f} GHz")
    return optimize.brentq(susceptance, low, high, xtol=1e-3)


def amplitude_from_conductance(net_conductance, amplitudes):
    """Amplitude at which the net conductance of tank and core (a function of amplitude) crosses zero.

    Below the crossing the core supplies more than the tank loses, so the swing grows.
    Beyond the grid the conductance is extrapolated from its last two points.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.array([net_conductance(a) for a in amplitudes])
    if values[0] >= 0:
        raise ModelError("the core does not overcome the tank's loss, so the tank does not start")
    for index in range(len(amplitudes) - 1):
        if values[index] < 0 <= values[index + 1]:
            a0, a1 = amplitudes[index], amplitudes[index + 1]
            v0, v1 = values[index], values[index + 1]
            return float(a0 - v0 * (a1 - a0) / (v1 - v0))
    a0, a1 = amplitudes[-2], amplitudes[-1]
    v0, v1 = values[-2], values[-1]
    if v1 <= v0:
        raise ModelError("the net conductance does not rise with amplitude")
    return float(a1 - v1 * (a1 - a0) / (v1 - v0))


def current_limited_amplitude(tail_current, parallel_resistance):
    """Differential peak of a fully switched pair, (4/pi) I_tail Rp."""
    return 4.0 / math.pi * tail_current * parallel_resistance


# PHASE NOISE

def loaded_q(omega, capacitance, conductance):
    return omega * capacitance / conductance


def leeson(offset, carrier, quality, carrier_power, noise_factor, temperature, flicker_corner=0.0,
           resonator_phase_deg=0.0, extra_db=0.0):
    """Single-sideband phase noise in dBc/Hz by Leeson's equation.

    The resonator phase costs 20 log(1/cos phi): the tank then works off its peak and its
    effective Q falls by cos phi.
    """
    if min(carrier, quality, carrier_power, noise_factor) <= 0:
        raise ModelError("Leeson's equation needs a positive carrier, Q, power and noise factor")
    offset = np.asarray(offset, dtype=float)
    thermal = 2.0 * noise_factor * BOLTZMANN * temperature / carrier_power
    shaping = 1.0 + (carrier / (2.0 * quality * offset)) ** 2
    flicker = 1.0 + flicker_corner / offset
    penalty = 20.0 * math.log10(1.0 / math.cos(math.radians(resonator_phase_deg)))
    return 10.0 * np.log10(thermal * shaping * flicker) + penalty + extra_db


# AGREEMENT

def worst_error_pct(model, reference):
    """Largest |model - reference| / reference in percent over matching keys."""
    if set(model) != set(reference) or not model:
        raise ModelError("model and reference frequencies cover different codes")
    errors = {}
    for key in model:
        if reference[key] <= 0:
            raise ModelError(f"reference frequency at {key} is not positive")
        errors[key] = 100.0 * abs(model[key] - reference[key]) / reference[key]
    key = max(errors, key=errors.get)
    return errors[key], key
