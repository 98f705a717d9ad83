import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def sines(freq=1.6e9, lead=90.0, amp=0.4, stop=20e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    first = amp * np.sin(2 * math.pi * freq * time)
    second = amp * np.sin(2 * math.pi * freq * time - math.radians(lead))
    return time, first, second


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_frequency_known_sine():
    time, first, _ = sines(freq=1.6e9)
    assert measure.frequency(time, first, 2e-9, 18e-9) == pytest.approx(1.6e9, rel=1e-4)
    time, first, _ = sines(freq=0.8e9)
    assert measure.frequency(time, first, 2e-9, 18e-9) == pytest.approx(0.8e9, rel=1e-4)


def test_lead_sign_and_swap():
    time, i_wave, q_wave = sines(lead=90.0)
    assert measure.lead_deg(time, i_wave, q_wave, 1e-9, 19e-9) == pytest.approx(90.0, abs=0.5)
    # swapping the inputs is Q leading I, which must read 270 and not 90
    assert measure.lead_deg(time, q_wave, i_wave, 1e-9, 19e-9) == pytest.approx(270.0, abs=0.5)
    time, i_wave, q_wave = sines(lead=84.0)
    assert measure.lead_deg(time, i_wave, q_wave, 1e-9, 19e-9) == pytest.approx(84.0, abs=0.5)


def test_lead_near_zero_wraps():
    time, i_wave, q_wave = sines(lead=-0.5)
    value = measure.lead_deg(time, i_wave, q_wave, 1e-9, 19e-9)
    assert min(value, 360.0 - value) < 1.0


def test_amplitude_and_factor_of_two():
    time, first, _ = sines(amp=0.39)
    assert measure.amplitude(time, first, 1e-9, 19e-9) == pytest.approx(0.39, rel=1e-3)
    assert measure.amplitude(time, 2 * first, 1e-9, 19e-9) == pytest.approx(0.78, rel=1e-3)


def test_amplitude_of_flat_line_fails():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, np.full_like(time, 0.9), 0, 1e-8)


def test_settle_time_of_growing_sine():
    time = np.arange(0.0, 200e-9, 5e-12)
    grow = 1.0 - np.exp(-np.maximum(time - 10e-9, 0.0) / 20e-9)
    wave = 0.5 * grow * np.sin(2 * math.pi * 1.5e9 * time)
    expected = 20e-9 * math.log(10.0)
    value = measure.settle_time(time, wave, 10e-9, 180e-9, 199e-9)
    assert value == pytest.approx(expected, rel=0.03)


def test_ratio_command(tmp_path, capsys):
    time = np.arange(0.0, 100e-9, 5e-12)
    q_wave = 0.4 * np.sin(2 * math.pi * 1.6e9 * time)
    div16 = np.where(np.sin(2 * math.pi * 0.1e9 * time + 0.3) > 0, 1.8, 0.0)
    path = tmp_path / "top.dat"
    write(path, time, q_wave, div16)
    code = measure.main(["ratio", str(path), "--name", "div_ratio", "--vectors", "q,d", "--start", "5e-9", "--stop", "95e-9"])
    assert code == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("div_ratio = ")
    assert float(printed.split("=")[1]) == pytest.approx(16.0, abs=0.01)


def test_missing_and_garbled_inputs_fail(tmp_path):
    missing = tmp_path / "none.dat"
    assert measure.main(["freq", str(missing), "--name", "f", "--vectors", "a", "--start", "0", "--stop", "1"]) == 1
    garbled = tmp_path / "bad.dat"
    garbled.write_text("0 1\n1 x\n")
    assert measure.main(["freq", str(garbled), "--name", "f", "--vectors", "a", "--start", "0", "--stop", "1"]) == 1
    short = tmp_path / "short.dat"
    short.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(short), ["a"])


def regrowth(final=0.6, dip=0.1, tau=20e-9, change=50e-9, stop=250e-9, freq=1.5e9):
    """A tank that drops to dip at a code change and regrows to final with time constant tau."""
    time = np.arange(0.0, stop, 5e-12)
    after = np.maximum(time - change, 0.0)
    envelope = np.where(time < change, final, final - (final - dip) * np.exp(-after / tau))
    return time, envelope * np.sin(2 * math.pi * freq * time)


def test_settled_returns_the_amplitude():
    time, wave = regrowth(tau=5e-9)
    assert measure.settled(time, wave, 240e-9, 20e-9) == pytest.approx(0.6, rel=1e-3)
    assert measure.settled(time, 2 * wave, 240e-9, 20e-9) == pytest.approx(1.2, rel=1e-3)


def test_settled_fails_on_a_regrowing_envelope():
    time, wave = regrowth(tau=40e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled(time, wave, 130e-9, 20e-9)


def test_recovery_of_a_known_regrowth():
    time, wave = regrowth(final=0.6, dip=0.1, tau=20e-9)
    expected = 100.0 * 0.5 * math.exp(-60e-9 / 20e-9) / 0.6
    assert measure.recovery_pct(time, wave, 50e-9, 60e-9, 0.6) == pytest.approx(expected, rel=0.05)
    # twice as slow is far worse, so the figure can't miss a factor of 2 in the time constant
    time, wave = regrowth(final=0.6, dip=0.1, tau=40e-9)
    slower = 100.0 * 0.5 * math.exp(-60e-9 / 40e-9) / 0.6
    assert measure.recovery_pct(time, wave, 50e-9, 60e-9, 0.6) == pytest.approx(slower, rel=0.05)


def test_recovery_of_an_overshoot_counts_too():
    time, wave = regrowth(final=0.6, dip=1.2, tau=20e-9)
    expected = 100.0 * 0.6 * math.exp(-60e-9 / 20e-9) / 0.6
    assert measure.recovery_pct(time, wave, 50e-9, 60e-9, 0.6) == pytest.approx(expected, rel=0.05)


def test_recovery_of_a_quenched_tank_is_a_miss():
    time = np.arange(0.0, 200e-9, 5e-12)
    wave = np.where(time < 50e-9, 0.6 * np.sin(2 * math.pi * 1.5e9 * time), 0.0)
    assert measure.recovery_pct(time, wave, 50e-9, 60e-9, 0.6) == 100.0
