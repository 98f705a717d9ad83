import concurrent.futures
import math
import multiprocessing
import pathlib

import numpy as np
from scipy import interpolate

from . import blocks, noise
from .oscillator import CODES, Core, Oscillator, Tank, choose_trim
from .spice import ModelError, deck, read_values, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDAC_NETLIST = ROOT / "netlist" / "qlc_vdac.spice"
LEVELS = 256
GRID_STEP = 0.05  # V; 0.1 V was 5 ppm off a direct solve at ss_hot, a tenth of a count
CHECK_SHARES = (0.25, 0.4, 0.5, 0.6, 0.75)  # grid midpoints checked by a direct solve
CHECK_CODES = (0, 127, 255)
WORKERS = 2

# HARNESS ON THE VTUNE PIN
PIN_RESISTANCE = "10k"
PIN_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1 w=31 l=31"


# DAC LEVELS

def ideal_levels(vdd):
    return vdd * np.arange(LEVELS) / LEVELS


def dac_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(8))


def vdac_in_netlist(env):
    return ".subckt qlc_vdac " in pathlib.Path(env["netlist"]).read_text().lower()


def dac_levels(env, header=None, name="vdac_dc"):
    """vtune_int at each DAC code with fll high, and where the levels came from.

    Once netlist/qlc_vdac.spice exists the levels come from a DC run of every code, and a run
    whose cells lack qlc_vdac fails rather than falling back to the ideal ladder.
    """
    if not VDAC_NETLIST.is_file():
        return ideal_levels(env["vdd"]), "ideal"
    if not vdac_in_netlist(env):
        raise ModelError("netlist/qlc_vdac.spice exists but the bench's cells lack qlc_vdac")
    # One DAC stepped through the codes by alter: 256 copies in one operating point took minutes.
    body = ["vdd vdd 0 {vdd}", "vpin pin_drive 0 {vdd/2}", f"rpin pin_drive pin {PIN_RESISTANCE}"]
    body += [f"vbit{bit} bit{bit} 0 0" for bit in range(8)]
    body.append("xdac pin out vdd " + " ".join(f"bit{bit}" for bit in range(8)) + " vdd 0 qlc_vdac")
    # The levels go to a file of their own, because gmin stepping's notes on stderr can split a
    # line echoed to the log.
    values = pathlib.Path(env["dir"]) / f"{name}_levels.txt"
    values.unlink(missing_ok=True)
    control = []
    for code in range(LEVELS):
        control += [f"alter vbit{bit} dc={env['vdd'] if (code >> bit) & 1 else 0:g}" for bit in range(8)]
        control += ["op", f"let level{code} = v(out)", f"echo \"level{code} = $&level{code}\" >> {values.name}",
                    "destroy all"]
    run(env, name, deck(env, "model DAC levels with fll high", body, control, header=header))
    if not values.is_file():
        raise ModelError(f"{values}: missing")
    levels = read_levels(values.read_text(), env["vdd"])
    return levels, "qlc_vdac"


def read_levels(output, vdd):
    """The 256 levels echoed as 'levelN = volts', each inside the supply."""
    found = read_values(output, [f"level{code}" for code in range(LEVELS)])
    levels = np.array([found[f"level{code}"] for code in range(LEVELS)])
    if np.any(levels < -0.05) or np.any(levels > vdd + 0.05):
        raise ModelError("a DAC level lies outside the supply")
    return levels


def dac_noise(env, code, frequency=1e6, header=None, name="vdac_noise"):
    """Noise density (V^2/Hz) on vtune_int at one DAC code, loaded as in the macro.

    Both tanks' varactors load vtune_int and the vtune pin sits behind the harness's 10 kohm and
    2 pF, so the off mode switch's path is counted too.
    """
    if not VDAC_NETLIST.is_file() or not vdac_in_netlist(env):
        raise ModelError("no qlc_vdac in the bench's cells, so the DAC's noise can't be run")
    body = ["vdd vdd 0 {vdd}"] + blocks.bias_lines() + [
        "vpin pin_drive 0 dc {vdd/2} ac 1",
        f"rpin pin_drive pin {PIN_RESISTANCE}",
        f"xcpin pin 0 {PIN_CAPACITOR}",
        f"xdac pin vint vdd {dac_pins(code)} vdd 0 qlc_vdac",
    ]
    for tank_name in ("i", "q"):
        body += [
            f"vp{tank_name} p{tank_name} 0 {{vdd-0.9}}",
            f"vn{tank_name} n{tank_name} 0 {{vdd-0.9}}",
            f"xvar{tank_name} p{tank_name} n{tank_name} vint vvar 0 qlc_varactor",
        ]
    check_body, check_control, check_names = blocks._noise_checks()
    body += check_body
    control = [
        "op",
        f"noise v(vint) vpin lin 2 {frequency:.6g} {1.1 * frequency:.6g}",
        "setplot previous",
        "let density = onoise_spectrum[0]^2",
        "echo \"vint_noise_v2 = $&density\"",
    ] + check_control
    output = run(env, name, deck(env, "model DAC noise on the varactor gates", body, control, header=header))
    values = read_values(output, ["vint_noise_v2"] + check_names)
    noise.check_noise_sources(values, env_temperature(env, header))
    if values["vint_noise_v2"] <= 0:
        raise ModelError("the DAC makes no noise in .noise")
    return values["vint_noise_v2"]


def env_temperature(env, header=None):
    """Temperature in kelvin of the header in use."""
    text = pathlib.Path(header or env["header"]).read_text()
    for line in text.splitlines():
        if line.startswith(".temp "):
            return float(line.split()[1]) + noise.CELSIUS
    return env["temp"] + noise.CELSIUS


def dac_phase_noise_dbc(slope_hz_per_v, density_v2, offset):
    """Phase noise that a tuning-voltage noise density puts on the carrier, L = Kv^2 Sv / (2 fm^2)."""
    if slope_hz_per_v == 0 or density_v2 <= 0 or offset <= 0:
        raise ModelError("the DAC's phase noise needs a slope, a positive density and a positive offset")
    return 10.0 * math.log10(slope_hz_per_v ** 2 * density_v2 / (2.0 * offset ** 2))


# VTUNE GRID

def vtune_grid(vdd, step=GRID_STEP):
    count = int(math.ceil(vdd / step)) + 1
    return np.round(np.linspace(0.0, vdd, count), 4)


def check_points(grid):
    """Midpoints of grid intervals spread over the range, for the direct solve."""
    points = []
    for share in CHECK_SHARES:
        index = min(int(share * (len(grid) - 1)), len(grid) - 2)
        points.append(round(0.5 * (grid[index] + grid[index + 1]), 4))
    return sorted(set(points))


# SOLVES

_oscillator = None


def _start_worker(oscillator):
    global _oscillator
    _oscillator = oscillator


def _solve_rows(job):
    codes, vtunes = job
    return [[_oscillator.solve(code, vtune)[0] for vtune in vtunes] for code in codes]


def solve_grid(oscillator, codes, vtunes, workers=WORKERS):
    """Frequency at every code and vtune, codes split over worker processes.

    The workers are forked, so they take the oscillator as it stands and re-import nothing; no
    other thread of the caller may be running a deck meanwhile.
    """
    codes = list(codes)
    chunks = [codes[index::workers] for index in range(workers)]
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(workers, mp_context=context, initializer=_start_worker,
                                                initargs=(oscillator,)) as pool:
        parts = list(pool.map(_solve_rows, [(chunk, list(vtunes)) for chunk in chunks]))
    result = np.zeros((len(codes), len(vtunes)))
    for chunk, rows in zip(chunks, parts):
        for code, row in zip(chunk, rows):
            result[codes.index(code)] = row
    return result


def interpolate_levels(grid, frequencies, levels):
    """Frequencies at the DAC levels from the grid, monotone cubic in vtune for every code at once."""
    grid = np.asarray(grid, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if levels.min() < grid[0] - 1e-9 or levels.max() > grid[-1] + 1e-9:
        raise ModelError(f"DAC levels {levels.min():.3f} to {levels.max():.3f} V lie outside the vtune grid")
    curve = interpolate.PchipInterpolator(grid, np.asarray(frequencies, dtype=float), axis=1)
    return curve(np.clip(levels, grid[0], grid[-1]))


def slope(grid, frequencies, code, vtune):
    """dF/dV (Hz/V) of one code at a vtune, from the same interpolation."""
    curve = interpolate.PchipInterpolator(np.asarray(grid, dtype=float), np.asarray(frequencies[code], dtype=float))
    return float(curve.derivative()(vtune))


# TABLE

class FineTuning:
    """Frequency of every bank code and DAC code at one header, with what it rests on."""

    def __init__(self, env, trim=None, header=None, tag=""):
        if trim is None:
            trim, _ = choose_trim(env)
        self.trim = trim
        self.levels, self.level_source = dac_levels(env, header=header, name=f"vdac_dc{tag}")
        self.grid = vtune_grid(env["vdd"])
        self.checks = check_points(self.grid)
        tank_model = Tank(env, list(self.grid) + self.checks, header=header, tag=tag)
        self.oscillator = Oscillator(tank_model, Core(env, trim, header=header, tag=tag))
        self.frequencies = solve_grid(self.oscillator, range(CODES), self.grid)
        self.table = interpolate_levels(self.grid, self.frequencies, self.levels)
        self.check_error_ppm = self.interpolation_error()

    def interpolation_error(self):
        """Worst distance in ppm of the interpolated grid from a direct solve between grid points."""
        worst = 0.0
        for code in CHECK_CODES:
            direct = np.array([self.oscillator.solve(code, vtune)[0] for vtune in self.checks])
            between = interpolate_levels(self.grid, self.frequencies[code:code + 1], self.checks)[0]
            worst = max(worst, float(np.max(np.abs(between - direct) / direct)) * 1e6)
        return worst

    def slope_at(self, code, dac):
        return slope(self.grid, self.frequencies, code, float(self.levels[dac]))


def dac_table(env, trim=None, header=None, tag=""):
    """(256, 256) array of frequency in Hz, [bank code, DAC code], at the corner."""
    return FineTuning(env, trim, header, tag).table


def write_dac_table(path, table):
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES, LEVELS):
        raise ModelError(f"a DAC table has {CODES} x {LEVELS} entries, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError("a DAC table holds a frequency that is not positive")
    lines = ["# code dac frequency_hz"]
    lines += [f"{code} {dac} {table[code, dac]:.9e}" for code in range(CODES) for dac in range(LEVELS)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_dac_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    table = np.full((CODES, LEVELS), np.nan)
    expected = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            if len(fields) != 3:
                raise ValueError("three fields expected")
            code, dac, value = int(fields[0]), int(fields[1]), float(fields[2])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from error
        if (code, dac) != divmod(expected, LEVELS):
            raise ModelError(f"{path}:{number}: code {code} dac {dac} out of order")
        table[code, dac] = value
        expected += 1
    if expected != CODES * LEVELS:
        raise ModelError(f"{path}: {expected} entries, {CODES * LEVELS} expected")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError(f"{path}: a frequency is not positive")
    return table


# DAC STEPS

# A step of the wrong sign reads at least this, so a row of any sensible limit fails it.
WRONG_SIGN_PCT = 200.0


def model_steps(env, code, trim, dacs, reference=128, header=None, tag="_steps"):
    """Model frequency steps (Hz) at one bank code from the reference DAC code to each of dacs.

    Solved directly at the DAC levels, with the core run only for the code's tail legs.
    """
    from .oscillator import leg_state

    levels, source = dac_levels(env, header=header, name=f"vdac_dc{tag}")
    vtunes = {dac: float(levels[dac]) for dac in [reference] + list(dacs)}
    tank_model = Tank(env, list(vtunes.values()), header=header, tag=tag)
    core_model = Core(env, trim, states=(leg_state(code),), header=header, tag=tag)
    oscillator = Oscillator(tank_model, core_model)
    frequencies = {dac: oscillator.solve(code, vtune)[0] for dac, vtune in vtunes.items()}
    steps = {dac: frequencies[dac] - frequencies[reference] for dac in dacs}
    return steps, frequencies, source


def worst_step_error_pct(measured, modelled):
    """Largest |measured - model| / |model| in percent over matching keys, and its key.

    A measured step whose sign differs from the model's, or that is zero, reads at least 200%.
    """
    if set(measured) != set(modelled) or not measured:
        raise ModelError("measured and model steps cover different DAC codes")
    errors = {}
    for key, model_step in modelled.items():
        if model_step == 0:
            raise ModelError(f"the model has no step at DAC {key}")
        error = 100.0 * abs(measured[key] - model_step) / abs(model_step)
        if measured[key] * model_step <= 0:
            error = max(error, WRONG_SIGN_PCT)
        errors[key] = error
    key = max(errors, key=errors.get)
    return errors[key], key
