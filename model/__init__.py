from .oscillator import CODES, Core, Oscillator, Tank, choose_trim
from . import noise
from .spice import ModelError, corner_env


def corner_model(env, vtunes, trim=None):
    """The tank and core at the corner, at the trim that the procedure chooses unless one is given."""
    if trim is None:
        trim, _ = choose_trim(env)
    return Oscillator(Tank(env, vtunes), Core(env, trim)), trim


def tuning_table(env, vtune, trim=None):
    """Frequency in Hz of each bank code at one vtune, index = code."""
    oscillator, _ = corner_model(env, [vtune], trim)
    return oscillator.table(vtune)


def write_table(path, table):
    if len(table) != CODES:
        raise ModelError(f"a tuning table has {CODES} codes, got {len(table)}")
    with open(path, "w") as handle:
        for code, frequency in enumerate(table):
            if not frequency > 0:
                raise ModelError(f"code {code}: frequency {frequency} is not positive")
            handle.write(f"{code} {frequency:.6e}\n")


def phase_noise(env, offsets, carrier=1.9e9, trim=None, oscillator=None):
    """Leeson estimate of the phase noise (dBc/Hz) at offsets (Hz) from the carrier, at vdd/2.

    The bank code nearest the carrier is used. Returns a dict with the offsets, the estimate and
    the operating point it rests on (code, frequency, amplitude, loaded Q, carrier power, noise
    factor, resonator phase and the I/Q error for 1% of capacitance mismatch).
    """
    import math

    import numpy as np

    from . import noise, tank

    vtune = env["vdd"] / 2
    if oscillator is None:
        oscillator, trim = corner_model(env, [vtune], trim)
    table = oscillator.table(vtune)
    code = int(np.argmin(np.abs(table - carrier)))
    frequency, amplitude = oscillator.solve(code, vtune)
    omega = 2 * math.pi * frequency
    conductance, capacitance = oscillator.loaded(code, vtune, amplitude, frequency)
    quality = tank.loaded_q(omega, capacitance, conductance)
    power = amplitude ** 2 * conductance / 2
    factor = noise.noise_factor(env, code, vtune, oscillator.core.trim, frequency, conductance)
    coupling_g, coupling_b = noise.coupling_share(env, oscillator, code, vtune, amplitude, frequency)
    phase = noise.resonator_phase_deg(coupling_b, conductance)
    estimate = tank.leeson(np.asarray(offsets, dtype=float), carrier, quality, power, factor,
                           env["temp"] + noise.CELSIUS, resonator_phase_deg=phase, extra_db=noise.QUADRATURE_DB)
    return {
        "offsets": np.asarray(offsets, dtype=float),
        "dbc_hz": estimate,
        "code": code,
        "frequency": frequency,
        "amplitude": amplitude,
        "loaded_q": quality,
        "power": power,
        "noise_factor": factor,
        "resonator_phase_deg": phase,
        "coupling_conductance": coupling_g,
        "iq_error_deg_per_pct": noise.quadrature_error_deg(omega, 0.01 * capacitance, coupling_g, phase),
    }


from .fll import FineTuning, dac_table, read_dac_table, write_dac_table  # noqa: E402
