#!/usr/bin/env python3
"""The pufquadlc model at one corner against the same corner's transistors: frequency agreement and phase noise."""

import argparse
import pathlib
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# This script shares its name with the model package, so its own folder goes to the back.
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "benches"))
import model  # noqa: E402
from model import spice, tank  # noqa: E402
import macro  # noqa: E402
import measure  # noqa: E402

CARRIER = 1.9e9
OFFSETS = np.logspace(4, 8, 41)


def check_points(vdd):
    return [(0, 0.1), (127, vdd / 2), (255, vdd - 0.1)]


def transistor_frequencies(env, trim, args):
    """Settled frequencies of the whole macro at codes 0, 127 and 255, chained in one transient."""
    env = dict(env, tmax=args.tmax)
    plan = [macro.state(code, vtune, trim) for code, vtune in check_points(env["vdd"])]
    with spice.SIMULATIONS:
        time, data, _, ends = macro.chain(env, plan, args, macro.TANK[:2], "freq")
    wave = data[macro.TANK[0]] - data[macro.TANK[1]]
    found = {}
    for (code, vtune), end in zip(check_points(env["vdd"]), ends):
        amplitude = measure.settled(time, wave, end, args.window)
        frequency = macro.settled_frequency(time, wave, end, args.window, 1e-3 * 1.4e9)
        found[code] = (frequency, amplitude)
    return found


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, default=150e-9, help="transistor run: time to the end of the first state")
    parser.add_argument("--hold", type=float, default=120e-9, help="transistor run: time in each later state")
    parser.add_argument("--window", type=float, default=20e-9, help="transistor run: measurement window")
    parser.add_argument("--tmax", default="10p", help="transistor run: largest time step")
    parser.add_argument("--estimate-only", action="store_true",
                        help="print the phase-noise estimate alone, with no transistor run (sweeps)")
    parser.add_argument("--trim", type=int, help="use this trim instead of the one the procedure chooses")
    args = parser.parse_args(argv)
    try:
        env = model.corner_env()
        vdd = env["vdd"]

        # TRIM AT 1.8 V AND 27 C
        if args.trim is None:
            trim, trim_table = model.choose_trim(env)
            print(f"# model trim table at 1.8 V, 27 C (trim: A at code 0, code 255 in V): "
                  + ", ".join(f"{code}: {a0:.4f}, {a255:.4f}" for code, (a0, a255) in trim_table.items())
                  + f"; chosen trim {trim}")
        else:
            trim = args.trim
            print(f"# trim {trim}, given")

        if args.estimate_only:
            oscillator, _ = model.corner_model(env, [vdd / 2], trim)
            noise = model.phase_noise(env, [1e6], CARRIER, oscillator=oscillator)
            print(f"# phase noise estimate (Leeson, from .noise at the operating point): code {noise['code']} at "
                  f"{noise['frequency'] / 1e9:.4f} GHz, {noise['amplitude']:.3f} V peak, loaded Q {noise['loaded_q']:.2f}, "
                  f"noise factor {noise['noise_factor']:.2f}")
            measure.report("pn_1m_dbc", float(noise["dbc_hz"][0]))
            return 0

        # TRANSISTORS, BESIDE THE MODEL'S BLOCKS
        reference = {}
        failure = []

        def transistors():
            try:
                reference.update(transistor_frequencies(env, trim, args))
            except Exception as error:  # noqa: BLE001 - reported on the main thread
                failure.append(error)

        worker = threading.Thread(target=transistors)
        worker.start()
        try:
            vtunes = [0.1, vdd / 2, vdd - 0.1]
            oscillator, _ = model.corner_model(env, vtunes, trim)
            tables = {vtune: oscillator.table(vtune) for vtune in vtunes}
            amplitudes = [oscillator.solve(code, vdd / 2)[1] for code in range(model.CODES)]
            noise = model.phase_noise(env, OFFSETS, CARRIER, oscillator=oscillator)
        finally:
            worker.join()
        if failure:
            raise failure[0]

        # AGREEMENT
        predicted = {code: oscillator.solve(code, vtune)[0] for code, vtune in check_points(vdd)}
        for code, vtune in check_points(vdd):
            f_model, a_model = oscillator.solve(code, vtune)
            f_tran, a_tran = reference[code]
            conductance, _ = oscillator.loaded(code, vtune, a_model, f_model)
            limit = tank.current_limited_amplitude(oscillator.core.tail_current(code), 1 / conductance)
            print(f"# code {code}, vtune {vtune:.2f} V: model {f_model / 1e9:.5f} GHz, transistors {f_tran / 1e9:.5f} GHz "
                  f"({100 * (f_model - f_tran) / f_tran:+.2f}%); amplitude model {a_model:.3f} V "
                  f"((4/pi) I_tail Rp {limit:.3f} V), transistors {a_tran:.3f} V")
        error, worst = tank.worst_error_pct(predicted, {code: value[0] for code, value in reference.items()})
        reversed_codes = tank.reversals(tables[vdd / 2])
        if reversed_codes:
            print(f"# model table at vtune {vdd / 2:.2f} V rises from code to code + 1 at {reversed_codes}")

        # PHASE NOISE
        at_1m = float(tank.leeson(1e6, CARRIER, noise["loaded_q"], noise["power"], noise["noise_factor"],
                                  env["temp"] + 273.15, resonator_phase_deg=noise["resonator_phase_deg"],
                                  extra_db=model.noise.QUADRATURE_DB))
        print(f"# phase noise estimate (Leeson, from .noise at the operating point): code {noise['code']} at "
              f"{noise['frequency'] / 1e9:.4f} GHz, {noise['amplitude']:.3f} V peak, loaded Q {noise['loaded_q']:.2f}, "
              f"carrier power {noise['power'] * 1e3:.3f} mW, noise factor {noise['noise_factor']:.2f}, "
              f"resonator phase {noise['resonator_phase_deg']:.2f} deg, {model.noise.QUADRATURE_DB:.0f} dB for quadrature")
        print(f"# model I/Q error for 0.1% capacitance mismatch between the tanks: {0.1 * noise['iq_error_deg_per_pct']:.2f} deg")

        # DATASHEET FILES
        folder = env["dir"]
        write_csv(folder / "tuning.csv", "code,f_vtune_0p1_hz,f_vtune_mid_hz,f_vtune_high_hz",
                  [(code, *(tables[vtune][code] for vtune in vtunes)) for code in range(model.CODES)])
        write_csv(folder / "amplitude.csv", f"code,amplitude_vpk_trim_{trim}",
                  [(code, amplitudes[code]) for code in range(model.CODES)])
        write_csv(folder / "phase_noise.csv", "offset_hz,dbc_hz_estimate",
                  list(zip(noise["offsets"], noise["dbc_hz"])))
        model.write_table(folder / "tuning_table.txt", tables[vdd / 2])

        print(f"# worst frequency error at code {worst}")
        measure.report("freq_error_pct", error)
        measure.report("pn_1m_dbc", at_1m)
    except (spice.ModelError, macro.BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
