import math

from . import blocks, tank
from .spice import ModelError

CELSIUS = 273.15
# Each tank carries the other's coupling pair and both tanks' noise meets in the locked pair, so
# the estimate takes 3 dB over a lone tank of the same Q, power and noise factor.
QUADRATURE_DB = 3.0


def check_noise_sources(values, temperature):
    """Fail unless the kit's poly resistors and an nfet make their noise in .noise."""
    four_kt = 4 * tank.BOLTZMANN * temperature
    for node, kind in (("rh", "res_high_po"), ("rg", "res_generic_po")):
        ratio = values[f"noise_{node}"] / (four_kt * values[f"impedance_{node}"])
        if not 0.8 < ratio < 1.25:
            raise ModelError(f"{kind} gives {ratio:.2f} of 4kTR in .noise, so the noise factor can't be trusted")
    device = values["noise_d"] / values["impedance_d"] ** 2
    if device < 5 * four_kt / values["impedance_d"]:
        raise ModelError("the nfet makes almost no drain noise in .noise, so the noise factor can't be trusted")


def noise_factor(env, code, vtune, trim, frequency, conductance):
    """Noise current at the tank over the loaded tank's own thermal noise, 4kT G."""
    temperature = env["temp"] + CELSIUS
    values = blocks.noise_density(env, code, vtune, trim, frequency)
    check_noise_sources(values, temperature)
    current = values["tank_noise_v2"] / values["tank_impedance"] ** 2
    factor = current / (4 * tank.BOLTZMANN * temperature * conductance)
    if factor < 1:
        raise ModelError(f"noise factor {factor:.3f} below 1: the tank's own loss is missing from .noise")
    return factor


def coupling_share(env, oscillator, code, vtune, amplitude, frequency):
    """In-phase conductance and susceptance of the coupling at the operating point.

    Taken from the core with tank Q driven in quadrature and held still.
    """
    cases = [{"code": code, "trim": oscillator.core.trim, "amplitude": amplitude, "frequency": frequency, "quadrature": q}
             for q in (True, False)]
    (on, _), (off, _) = blocks.core_admittance(env, cases, name="coupling")
    omega = 2 * math.pi * frequency
    # the coupling supplies power, so its conductance is negative
    return off[0] - on[0], omega * (on[1] - off[1])


def resonator_phase_deg(coupling_susceptance, tank_conductance):
    return math.degrees(math.atan(coupling_susceptance / tank_conductance))


def quadrature_error_deg(omega, capacitance_mismatch, coupling_conductance, resonator_phase):
    """I/Q phase error from a capacitance difference between the tanks (F).

    Each tank runs off its own resonance by half the difference, and only the coupling's in-phase
    conductance holds the two together, so the error is about omega dC / (2 G_c) cos^2 phi.
    """
    if coupling_conductance <= 0:
        raise ModelError("the coupling supplies no in-phase current, so the tanks are not locked")
    phase = math.radians(resonator_phase)
    return math.degrees(omega * capacitance_mismatch / (2 * coupling_conductance) * math.cos(phase) ** 2)
