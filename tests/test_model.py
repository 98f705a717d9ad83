import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import model  # noqa: E402
from model import noise, spice, tank  # noqa: E402

L_TANK = 4.5e-9
C_TANK = 1.3e-12


def lc_frequency(inductance, capacitance):
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


# TANK

def test_lossless_tank_resonates_at_lc():
    def susceptance(omega):
        return (tank.coil_admittance(omega, L_TANK, 0.0, 1e30) + 1j * omega * C_TANK).imag

    omega = tank.resonance(susceptance, 2 * math.pi * 1e9, 2 * math.pi * 3e9)
    assert omega / 2 / math.pi == pytest.approx(lc_frequency(L_TANK, C_TANK), rel=1e-5)
    assert omega / 2 / math.pi == pytest.approx(2.0807e9, rel=1e-3)


def test_series_loss_lowers_the_resonance():
    # the coil's own series resistance: f = f_lc sqrt(1 - R^2 C / L)
    series = 30.0

    def susceptance(omega):
        return (tank.coil_admittance(omega, L_TANK, series, 1e30) + 1j * omega * C_TANK).imag

    omega = tank.resonance(susceptance, 2 * math.pi * 1e9, 2 * math.pi * 3e9)
    expected = lc_frequency(L_TANK, C_TANK) * math.sqrt(1 - series ** 2 * C_TANK / L_TANK)
    assert omega / 2 / math.pi == pytest.approx(expected, rel=1e-5)


def test_no_resonance_in_the_band_fails():
    with pytest.raises(spice.ModelError):
        tank.resonance(lambda omega: 1.0, 1e9, 2e9)


def test_coil_fit_recovers_its_elements():
    omega = 2 * math.pi * np.linspace(1.1e9, 2.4e9, 14)
    measured = tank.coil_admittance(omega, 4.5e-9, 1.94, 1120.0)
    inductance, series, parallel = tank.fit_coil(omega, measured)
    assert inductance == pytest.approx(4.5e-9, rel=1e-4)
    assert series == pytest.approx(1.94, rel=1e-2)
    assert parallel == pytest.approx(1120.0, rel=1e-2)


def test_coil_fit_refuses_a_capacitor():
    omega = 2 * math.pi * np.linspace(1.1e9, 2.4e9, 5)
    with pytest.raises(spice.ModelError):
        tank.fit_coil(omega, 1e-3 + 1j * omega * 1e-12)


# FUNDAMENTAL OF A DRIVEN BLOCK

def test_fundamental_separates_conductance_and_capacitance():
    frequency, amplitude = 1.7e9, 0.8
    conductance, capacitance = -2.5e-3, 260e-15
    time = np.linspace(0, 10 / frequency, 4001)
    omega = 2 * math.pi * frequency
    # a third harmonic must not leak into the fundamental
    current = amplitude * (conductance * np.sin(omega * time) + capacitance * omega * np.cos(omega * time))
    current += 1e-4 * np.sin(3 * omega * time)
    g, c = tank.fundamental(time, current, frequency, amplitude, 2 / frequency, 9.5 / frequency)
    assert g == pytest.approx(conductance, rel=1e-4)
    assert c == pytest.approx(capacitance, rel=1e-4)


def test_fundamental_needs_a_whole_period_inside_the_run():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(spice.ModelError):
        tank.fundamental(time, np.zeros_like(time), 1.7e9, 0.8, 0.5e-9, 0.9e-9)
    with pytest.raises(spice.ModelError):
        tank.fundamental(time, np.zeros_like(time), 1.7e9, 0.8, 0.5e-9, 5e-9)


# BANK AND ITS MSB FAULT

STEPS = [9.6e-15 * 2 ** bit for bit in range(8)]


def bank_table(steps, base=0.96e-12, rest=0.33e-12):
    return np.array([lc_frequency(L_TANK, tank.bank_value(code, base, steps) + rest) for code in range(256)])


def test_bank_value_adds_the_interaction_of_each_pair_on():
    pairs = {(0, 1): 0.5, (0, 2): -0.25, (1, 2): 0.125}
    assert tank.bank_value(3, 1.0, [1, 2, 4], pairs) == 4.5
    assert tank.bank_value(4, 1.0, [1, 2, 4], pairs) == 5.0
    assert tank.bank_value(7, 1.0, [1, 2, 4], pairs) == 8.375


def test_bank_value_adds_the_bits_of_the_code():
    assert tank.bank_value(0, 1.0, [1, 2, 4]) == 1.0
    assert tank.bank_value(5, 1.0, [1, 2, 4]) == 6.0
    with pytest.raises(spice.ModelError):
        tank.bank_value(8, 1.0, [1, 2, 4])


def test_binary_bank_falls_monotonically():
    assert tank.reversals(bank_table(STEPS)) == []


def test_msb_with_half_its_units_turns_back_at_the_carry():
    faulty = STEPS[:7] + [STEPS[7] / 2]
    assert tank.reversals(bank_table(faulty)) == [127]


# OSCILLATION

def test_amplitude_where_the_net_conductance_vanishes():
    # a core that supplies 1 mS less per volt of swing against a 1 mS tank stops at 1 V
    assert tank.amplitude_from_conductance(lambda a: -2e-3 + 1e-3 * a + 1e-3, (0.4, 0.8, 1.2)) == pytest.approx(1.0)
    # beyond the grid, from the last two points
    assert tank.amplitude_from_conductance(lambda a: -1e-3 + 0.5e-3 * a, (0.4, 0.8, 1.2)) == pytest.approx(2.0)


def test_a_tank_that_does_not_start_fails():
    with pytest.raises(spice.ModelError):
        tank.amplitude_from_conductance(lambda a: 1e-4, (0.4, 0.8, 1.2))


def test_current_limited_amplitude():
    assert tank.current_limited_amplitude(1.45e-3, 490.0) == pytest.approx(0.9047, rel=1e-3)


# PHASE NOISE

def test_leeson_at_the_planned_operating_point():
    # 0.86 mW at 1.90 GHz, loaded Q 10.5, noise factor 3, 300 K: -126.3 dBc/Hz at 1 MHz
    value = tank.leeson(1e6, 1.9e9, 10.5, 0.86e-3, 3.0, 300.0)
    assert float(value) == pytest.approx(-126.3, abs=0.1)
    # doubling the power gains 3 dB, doubling Q gains 6 dB at this offset
    assert float(tank.leeson(1e6, 1.9e9, 10.5, 1.72e-3, 3.0, 300.0)) == pytest.approx(float(value) - 3.01, abs=0.02)
    assert float(tank.leeson(1e6, 1.9e9, 21.0, 0.86e-3, 3.0, 300.0)) == pytest.approx(float(value) - 6.0, abs=0.05)


def test_leeson_resonator_phase_penalty():
    flat = float(tank.leeson(1e6, 1.9e9, 10.5, 0.86e-3, 3.0, 300.0))
    tilted = float(tank.leeson(1e6, 1.9e9, 10.5, 0.86e-3, 3.0, 300.0, resonator_phase_deg=60.0))
    assert tilted - flat == pytest.approx(6.02, abs=0.01)


def test_leeson_refuses_a_dead_carrier():
    with pytest.raises(spice.ModelError):
        tank.leeson(1e6, 1.9e9, 10.5, 0.0, 3.0, 300.0)


def test_quadrature_error_grows_with_mismatch_and_falls_with_coupling():
    omega = 2 * math.pi * 1.9e9
    small = noise.quadrature_error_deg(omega, 1e-15, 1e-3, 0.0)
    assert small == pytest.approx(math.degrees(omega * 1e-15 / 2e-3), rel=1e-9)
    assert noise.quadrature_error_deg(omega, 2e-15, 1e-3, 0.0) == pytest.approx(2 * small)
    assert noise.quadrature_error_deg(omega, 1e-15, 2e-3, 0.0) == pytest.approx(small / 2)
    with pytest.raises(spice.ModelError):
        noise.quadrature_error_deg(omega, 1e-15, -1e-3, 0.0)


def test_noise_check_catches_silent_resistors():
    four_kt = 4 * tank.BOLTZMANN * 300.0
    good = {"noise_rh": four_kt * 1e4, "impedance_rh": 1e4, "noise_rg": four_kt * 330, "impedance_rg": 330,
            "noise_d": 100 * four_kt * 1e4, "impedance_d": 1e4}
    noise.check_noise_sources(good, 300.0)
    with pytest.raises(spice.ModelError):
        noise.check_noise_sources(dict(good, noise_rh=0.0), 300.0)
    with pytest.raises(spice.ModelError):
        noise.check_noise_sources(dict(good, noise_d=0.0), 300.0)


# AGREEMENT

def test_worst_error_in_either_order():
    reference = {0: 2.0e9, 127: 1.5e9, 255: 1.2e9}
    low_first = {0: 2.01e9, 127: 1.5e9, 255: 1.23e9}
    high_first = {0: 2.04e9, 127: 1.5e9, 255: 1.203e9}
    assert tank.worst_error_pct(low_first, reference) == (pytest.approx(2.5), 255)
    assert tank.worst_error_pct(high_first, reference) == (pytest.approx(2.0), 0)
    # a model below the transistors counts as much as one above
    assert tank.worst_error_pct({0: 1.96e9, 127: 1.5e9, 255: 1.2e9}, reference) == (pytest.approx(2.0), 0)


def test_worst_error_needs_the_same_codes():
    with pytest.raises(spice.ModelError):
        tank.worst_error_pct({0: 2e9}, {0: 2e9, 255: 1.2e9})


# FILES AND ENVIRONMENT

def test_write_table(tmp_path):
    table = np.linspace(2.1e9, 1.23e9, 256)
    path = tmp_path / "table.txt"
    model.write_table(path, table)
    lines = path.read_text().splitlines()
    assert len(lines) == 256
    assert lines[0] == "0 2.100000e+09"
    assert lines[255] == "255 1.230000e+09"
    with pytest.raises(spice.ModelError):
        model.write_table(path, table[:255])
    with pytest.raises(spice.ModelError):
        model.write_table(path, np.where(np.arange(256) == 3, np.nan, table))


def test_read_table_and_its_failures(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency  g  cap\n 1e9 1e-3 2e-13\n 2e9 2e-3 3e-13\n")
    table = spice.read_table(path, ["g", "cap"])
    assert list(table["cap"]) == [2e-13, 3e-13]
    with pytest.raises(spice.ModelError):
        spice.read_table(path, ["b"])
    path.write_text(" frequency  g\n 1e9 oops\n")
    with pytest.raises(spice.ModelError):
        spice.read_table(path, ["g"])
    path.write_text(" frequency  g\n 1e9 nan\n")
    with pytest.raises(spice.ModelError):
        spice.read_table(path, ["g"])
    with pytest.raises(spice.ModelError):
        spice.read_table(tmp_path / "missing.dat", ["g"])


def test_read_values_and_its_failures():
    output = "noise_rh = 1.8089e-16\nsomething else\ntank_impedance = 509.3\n"
    assert spice.read_values(output, ["noise_rh", "tank_impedance"]) == {"noise_rh": 1.8089e-16, "tank_impedance": 509.3}
    with pytest.raises(spice.ModelError):
        spice.read_values(output, ["tank_noise_v2"])
    with pytest.raises(spice.ModelError):
        spice.read_values("tank_impedance = 5O9\n", ["tank_impedance"])


def test_corner_env_needs_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    env = model.corner_env(environ)
    assert env["vdd"] == 1.8 and env["temp"] == 27.0
    for name in environ:
        with pytest.raises(spice.ModelError):
            model.corner_env({key: value for key, value in environ.items() if key != name})
    with pytest.raises(spice.ModelError):
        model.corner_env(dict(environ, SIGNOFF_VDD="1,8"))
