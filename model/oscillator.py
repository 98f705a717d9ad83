import importlib.util
import math
import pathlib

import numpy as np

from . import blocks, tank
from .spice import ModelError, nominal_header

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES = 256

# GRIDS OF THE BLOCK BENCHES
BANK_FREQUENCIES = np.linspace(1.1e9, 2.4e9, 14)
VARACTOR_FREQUENCIES = (1.25e9, 2.15e9)
VARACTOR_AMPLITUDES = (0.4, 0.7, 1.0, 1.3)
CORE_AMPLITUDES = (0.4, 0.8, 1.2)
CORE_FREQUENCIES = (1.25e9, 1.7e9, 2.15e9)
CORE_REFERENCE = (0.8, 1.7e9)  # amplitude and frequency shared by both grids
LEG_STATES = (0, 64, 128, 192)  # codes that set each combination of the tail legs on code6 and code7

# TRIM CHOICE
TRIM_ENDS = (0, 15)
TRIM_TARGET = 0.78
TRIM_VTUNE = 0.9
# The trim procedure needs the swing at the band's two ends only, so the core is taken at
# frequencies near those ends rather than on its full grid; its conductance moves by about
# 3% from 1.25 to 2.15 GHz.
TRIM_FREQUENCIES = {0: 2.05e9, 255: 1.25e9}


def _trim_procedure():
    spec = importlib.util.spec_from_file_location("trim", ROOT / "scripts" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def leg_state(code):
    return code & 0xC0


# TANK

class Tank:
    """Coil, bank and varactor of one tank, from their block benches at one header."""

    def __init__(self, env, vtunes, header=None, tag=""):
        frequencies, coil, bank = blocks.bank_admittance(env, BANK_FREQUENCIES, header=header, name=f"bank{tag}")
        self.frequencies = frequencies
        self.inductance, self.series, self.parallel = tank.fit_coil(2 * math.pi * frequencies, coil)
        self.bank_base = bank[0]
        self.bank_steps = [(bank[1 << bit][0] - bank[0][0], bank[1 << bit][1] - bank[0][1]) for bit in range(blocks.BITS)]
        self.bank_pairs = {}
        for low in range(blocks.BITS):
            for high in range(low + 1, blocks.BITS):
                both = bank[(1 << low) | (1 << high)]
                self.bank_pairs[(low, high)] = tuple(both[part] - bank[1 << low][part] - bank[1 << high][part] + bank[0][part]
                                                     for part in (0, 1))
        self.vtunes = sorted(set(round(v, 4) for v in vtunes))
        self.varactor = {}
        # the solves ask for the same code and vtune many times, so their arrays are built once
        self._bank_at = {}
        self._varactor_columns = {}
        for frequency in VARACTOR_FREQUENCIES:
            found = blocks.varactor_admittance(env, self.vtunes, VARACTOR_AMPLITUDES, frequency, header=header,
                                               name=f"varactor{tag}_{frequency / 1e9:.2f}")
            for (vtune, amplitude), value in found.items():
                self.varactor[(round(vtune, 4), amplitude, frequency)] = value

    def coil(self, omega):
        return tank.coil_admittance(omega, self.inductance, self.series, self.parallel)

    def bank(self, code, frequency):
        """Bank conductance and capacitance at a code, each bit's step and each pair's interaction added to code 0."""
        if code not in self._bank_at:
            self._bank_at[code] = tuple(
                tank.bank_value(code, self.bank_base[part], [step[part] for step in self.bank_steps],
                                {pair: value[part] for pair, value in self.bank_pairs.items()})
                for part in (0, 1))
        conductance, capacitance = self._bank_at[code]
        return (float(np.interp(frequency, self.frequencies, conductance)),
                float(np.interp(frequency, self.frequencies, capacitance)))

    def varactor_at(self, vtune, amplitude, frequency):
        key = round(vtune, 4)
        if key not in self.vtunes:
            raise ModelError(f"the varactor bench did not run at vtune {vtune:g} V")
        amplitude = float(np.clip(amplitude, VARACTOR_AMPLITUDES[0], VARACTOR_AMPLITUDES[-1]))
        if key not in self._varactor_columns:
            self._varactor_columns[key] = [np.array([self.varactor[(key, a, f)] for a in VARACTOR_AMPLITUDES])
                                           for f in VARACTOR_FREQUENCIES]
        values = []
        for column in self._varactor_columns[key]:
            values.append([np.interp(amplitude, VARACTOR_AMPLITUDES, column[:, index]) for index in (0, 1)])
        low, high = VARACTOR_FREQUENCIES
        share = (frequency - low) / (high - low)
        return tuple(float(values[0][index] + share * (values[1][index] - values[0][index])) for index in (0, 1))


# CORE

class Core:
    """Core section with its buffer and wires, driven in quadrature, per state of the tail legs.

    The admittance is taken as separable: an amplitude grid at the reference frequency and a
    frequency grid at the reference amplitude, which share one point.
    """

    def __init__(self, env, trim, states=LEG_STATES, header=None, tag="", frequencies=None):
        self.trim = trim
        self.grid = {}
        self.supply = {}
        self._fits = {}
        cases = []
        for state in states:
            state_frequencies = CORE_FREQUENCIES if frequencies is None else (frequencies[state],)
            reference_frequency = CORE_REFERENCE[1] if frequencies is None else frequencies[state]
            points = {(a, reference_frequency) for a in CORE_AMPLITUDES}
            points |= {(CORE_REFERENCE[0], f) for f in state_frequencies}
            for amplitude, frequency in sorted(points):
                cases.append({"code": state, "trim": trim, "amplitude": amplitude, "frequency": frequency})
        found = blocks.core_admittance(env, cases, header=header, name=f"core{tag}")
        for case, (admittance, supply) in zip(cases, found):
            self.grid[(case["code"], case["amplitude"], case["frequency"])] = admittance
            self.supply[case["code"]] = supply
        self.reference = {state: (CORE_REFERENCE[1] if frequencies is None else frequencies[state]) for state in states}

    def admittance(self, code, amplitude, frequency):
        """Conductance and capacitance of the core at a code's tail legs, amplitude and frequency."""
        state = leg_state(code)
        if state not in self.reference:
            raise ModelError(f"the core bench did not run with the tail legs of code {code}")
        if state not in self._fits:
            self._fits[state] = self._fit(state)
        by_amplitude, fits, at_reference = self._fits[state]
        conductance = _linear(amplitude, CORE_AMPLITUDES, by_amplitude[:, 0])
        capacitance = _linear(amplitude, CORE_AMPLITUDES, by_amplitude[:, 1])
        if fits is not None:
            conductance += float(np.polyval(fits[0], frequency / 1e9)) - at_reference[0]
            capacitance += float(np.polyval(fits[1], frequency / 1e9)) - at_reference[1]
        return conductance, capacitance

    def _fit(self, state):
        """Amplitude grid, quadratic in frequency (or None on one frequency) and reference point of a state."""
        reference = self.reference[state]
        by_amplitude = np.array([self.grid[(state, a, reference)] for a in CORE_AMPLITUDES])
        frequencies = sorted(f for (s, a, f) in self.grid if s == state and a == CORE_REFERENCE[0])
        if len(frequencies) < 2:
            return by_amplitude, None, None
        by_frequency = np.array([self.grid[(state, CORE_REFERENCE[0], f)] for f in frequencies])
        fits = [_quadratic_fit(frequencies, by_frequency[:, part]) for part in (0, 1)]
        return by_amplitude, fits, self.grid[(state, CORE_REFERENCE[0], reference)]

    def tail_current(self, code):
        """DC current of one section (pair and coupling tails) while driven at the reference point."""
        return self.supply[leg_state(code)] / 2


def _linear(x, points, values):
    """Piecewise linear, extended by the end segments."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if x <= points[0]:
        return float(values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0]))
    if x >= points[-1]:
        return float(values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2]))
    return float(np.interp(x, points, values))


def _quadratic_fit(points, values):
    """Coefficients of the polynomial through the points, in GHz."""
    return np.polyfit(np.asarray(points) / 1e9, values, len(points) - 1)


# OSCILLATION

class Oscillator:
    """One tank with its core section at one header: frequency and amplitude where the total
    admittance of coil, bank, varactor and core vanishes."""

    def __init__(self, tank_model, core_model):
        self.tank = tank_model
        self.core = core_model

    def admittance(self, code, vtune, amplitude, frequency, core=True):
        """Total differential admittance (complex, S) of the tank, with or without the core."""
        omega = 2 * math.pi * frequency
        g_bank, c_bank = self.tank.bank(code, frequency)
        g_var, c_var = self.tank.varactor_at(vtune, amplitude, frequency)
        total = self.tank.coil(omega) + g_bank + g_var + 1j * omega * (c_bank + c_var)
        if core:
            g_core, c_core = self.core.admittance(code, amplitude, frequency)
            total += g_core + 1j * omega * c_core
        return total

    def solve(self, code, vtune, amplitude=None, iterations=8):
        """Frequency (Hz) and differential peak amplitude (V).

        Given an amplitude, only the frequency is solved, as it is when the swing is known.
        """
        fixed = amplitude is not None
        swing = amplitude if fixed else CORE_REFERENCE[0]
        frequency = CORE_REFERENCE[1]
        for _ in range(iterations):
            omega = tank.resonance(lambda w: self.admittance(code, vtune, swing, w / 2 / math.pi).imag,
                                   2 * math.pi * 0.8e9, 2 * math.pi * 3.2e9)
            new_frequency = omega / 2 / math.pi
            if not fixed:
                swing = tank.amplitude_from_conductance(
                    lambda a: self.admittance(code, vtune, a, new_frequency).real, CORE_AMPLITUDES)
            if abs(new_frequency - frequency) < 1e3:
                frequency = new_frequency
                break
            frequency = new_frequency
        else:
            raise ModelError(f"frequency and amplitude do not converge at code {code}, vtune {vtune:g} V")
        return frequency, swing

    def loaded(self, code, vtune, amplitude, frequency):
        """Loaded tank conductance (S) and total capacitance (F) at the operating point."""
        omega = 2 * math.pi * frequency
        passive = self.admittance(code, vtune, amplitude, frequency, core=False)
        _, c_core = self.core.admittance(code, amplitude, frequency)
        # the coil's susceptance is inductive, so the stored energy is counted on the capacitors
        capacitance = (passive.imag - self.tank.coil(omega).imag) / omega + c_core
        return passive.real, capacitance

    def table(self, vtune, amplitude=None):
        return np.array([self.solve(code, vtune, amplitude)[0] for code in range(CODES)])


# TRIM

def choose_trim(env):
    """Trim of the corner's process, from the model's own amplitude at 1.8 V and 27 C."""
    header = nominal_header(env)
    tank_model = Tank(env, [TRIM_VTUNE], header=header, tag="_nominal")
    table = {}
    for trim in TRIM_ENDS:
        core_model = Core(env, trim, states=(0, 192), header=header, tag=f"_nominal_trim{trim}",
                          frequencies={0: TRIM_FREQUENCIES[0], 192: TRIM_FREQUENCIES[255]})
        oscillator = Oscillator(tank_model, core_model)
        table[trim] = tuple(oscillator.solve(code, TRIM_VTUNE)[1] for code in (0, 255))
    chosen = _trim_procedure().choose_trim(table, target=TRIM_TARGET)
    return chosen, table
