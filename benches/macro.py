#!/usr/bin/env python3
"""Whole-macro benches of pufquadlc: the macro in its user's harness, run by ngspice at one corner."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from model.spice import ModelError, nominal_header  # noqa: E402
import trim as trim_procedure  # noqa: E402

EN_TIME = 5e-9
EDGE = 0.2e-9
CODE_1P65 = 90  # near 1.65 GHz at tt, vtune mid-range
TRIM_DEFAULT = 8
STEP_DRIFT = 0.02  # share of the smaller DAC step that f may still drift by when measured


class BenchError(RuntimeError):
    pass


# ENVIRONMENT

def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


# STIMULUS

def pwl(levels, edge=EDGE):
    """PWL text for a list of (time, value) steps, each held until the next."""
    points = [(0.0, levels[0][1])]
    for time, value in levels[1:]:
        points.append((time, points[-1][1]))
        points.append((time + edge, value))
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def bit_levels(states, bit, vdd, key):
    return [(time, vdd if (state[key] >> bit) & 1 else 0.0) for time, state in states]


def sources(states, vdd, en_time=EN_TIME):
    """Bench sources for a list of (time, {'code', 'trim', 'vtune', 'fll', 'dac'}) states.

    en rises at en_time; with en_time None it is high from the operating point on.
    """
    enable = f"{vdd}" if en_time is None else pwl([(0.0, 0.0), (en_time, vdd)])
    lines = [
        f"vsup vdd 0 {vdd}",
        f"ven en_drive 0 {enable}",
        f"vvt vtune_drive 0 {pwl([(time, state['vtune']) for time, state in states], edge=1e-9)}",
        f"vfll fll_drive 0 {pwl(bit_levels(states, 0, vdd, 'fll'))}",
    ]
    for bit in range(8):
        lines.append(f"vd{bit} dac_drive{bit} 0 {pwl(bit_levels(states, bit, vdd, 'dac'))}")
    for bit in range(8):
        lines.append(f"vc{bit} code_drive{bit} 0 {pwl(bit_levels(states, bit, vdd, 'code'))}")
    for bit in range(4):
        lines.append(f"vt{bit} trim_drive{bit} 0 {pwl(bit_levels(states, bit, vdd, 'trim'))}")
    return lines


PINS = "iref en vtune fll dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 out_ip out_in out_qp out_qn div2 div4 div8 div16"
DRIVES = "en_drive vtune_drive fll_drive " + " ".join(f"dac_drive{bit}" for bit in range(8)) + " " + " ".join(f"code_drive{bit}" for bit in range(8)) + " " + " ".join(f"trim_drive{bit}" for bit in range(4))


def kit_cells(env, names=("sky130_fd_sc_hd__inv_2",)):
    """The standard cells that the harness loads the pins with, taken from the kit at run time."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = pathlib.Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = library.read_text()
    parts = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise BenchError(f"{name} not found in {library}")
        parts.append(found.group(0))
    path = env["dir"] / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return str(path)


def preamble(env, title, header=None):
    return [
        title,
        f".include {header or env['header']}",
        f".include {env['netlist']}",
        f".include {kit_cells(env)}",
        f".include {ROOT / 'netlist' / 'pufquadlc.spice'}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
    ]


def i_kick(starts=(1e-9, 6e-9)):
    """Differential current pulses into tank I alone, so that the coupling, not the kick, picks the rotation.

    A bench that judges the steady state starts with en high from the operating point, where the
    bias, the tank's common mode and the rails are already settled; the tank sits at its unstable
    balance and the first kick starts it. The second does no harm on a running tank, a few mV.
    """
    lines = []
    for index, start in enumerate(starts):
        lines += [
            f"ikip{index} 0 xdut.ip pulse(0 100u {start:.4g} 20p 20p 100p 1)",
            f"ikin{index} xdut.in 0 pulse(0 100u {start:.4g} 20p 20p 100p 1)",
        ]
    return lines


def deck(env, states, stop, vectors, extra=None, header=None, name="run", en_time=None):
    """A transient deck of the whole macro; vectors are written to NAME.dat.

    en is high from the operating point unless en_time is given (the start-up bench's enable).
    """
    if extra is None:
        extra = i_kick()
    lines = preamble(env, f"pufquadlc {name}", header)
    lines += sources(states, env["vdd"] if header is None else 1.8, en_time=en_time)
    lines.append(f"xuser vdd 0 {DRIVES} {PINS} qlc_user")
    lines.append(f"xdut vdd 0 {PINS} pufquadlc")
    lines += list(extra)
    lines += [
        # KLU gave the same I/Q error and frequency as the default solver at tt, 23% sooner
        ".option num_threads=1 klu",
        ".control",
        "save " + " ".join(vectors),
        f"tran 2p {stop:.4g} 0 {env['tmax']}",
        f"wrdata {name}.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(env, text, name="run"):
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    log = env["dir"] / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} on {name}, see {log}")
    bad = [line for line in output.splitlines() if re.search(r"^\s*(Error|ERROR)\b|[Ss]ingular matrix|[Tt]imestep too small", line)]
    if bad:
        raise BenchError(f"ngspice reported on {name}: {bad[0].strip()}")
    return env["dir"] / f"{name}.dat"


# WAVEFORMS

TANK = ["v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)"]
BUFFERED = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]


def differential(path, vectors):
    time, data = measure.read_wrdata(str(path), vectors)
    i_wave = data[vectors[0]] - data[vectors[1]]
    q_wave = data[vectors[2]] - data[vectors[3]]
    return time, i_wave, q_wave, data


def state(code, vtune, trim=TRIM_DEFAULT, fll=0, dac=128):
    return {"code": code, "vtune": vtune, "trim": trim, "fll": fll, "dac": dac}


def emit(name, value):
    measure.report(name, value)


# BENCHES

def chain(env, plan, args, vectors, name, header=None, extra=None, holds=None):
    """One transient through a list of states, each held args.hold after args.settle for the first.

    holds, when given, is the hold of each state after the first, in place of args.hold.
    Returns the time, the vectors, the times of the code changes and the end of each state.
    """
    if holds is None:
        holds = [args.hold] * (len(plan) - 1)
    if len(holds) != len(plan) - 1:
        raise BenchError(f"{len(holds)} holds for {len(plan) - 1} state changes")
    changes = list(args.settle + np.cumsum([0.0] + list(holds[:-1]))) if holds else []
    ends = changes + [changes[-1] + holds[-1] if changes else args.settle]
    states = list(zip([0.0] + changes, plan))
    text = deck(env, states, ends[-1], vectors, extra=extra, header=header, name=name)
    time, data = measure.read_wrdata(str(run(env, text, name)), vectors)
    return time, data, changes, ends


def settled_frequency(time, wave, end, span, tolerance):
    """Frequency over the last span before end, failing if it still drifts by more than tolerance (Hz)."""
    final = measure.frequency(time, wave, end - span, end)
    earlier = measure.frequency(time, wave, end - 2 * span, end - span)
    if abs(final - earlier) > tolerance:
        raise BenchError(f"frequency still moving at {end:g} s: {earlier / 1e9:.5f} then {final / 1e9:.5f} GHz")
    return final


def bench_freq(env, args):
    vdd = env["vdd"]
    plan = [state(0, 0.1), state(255, vdd - 0.1)]
    time, data, _, ends = chain(env, plan, args, TANK[:2], "freq")
    wave = data[TANK[0]] - data[TANK[1]]
    for label, end in zip(("f_code0_ghz", "f_code255_ghz"), ends):
        measure.settled(time, wave, end, args.window)
        value = settled_frequency(time, wave, end, args.window, 1e-3 * 1.4e9)
        emit(label, value / 1e9)


def bench_span(env, args):
    """Varactor span in bank steps at codes 0, 127 and 255, all states chained in one run.

    vtune steps once, from 0.1 V to vdd - 0.1 V at code 255: the user's source (10 kohm into the
    pin's 2 pF) and the macro's own 1.5 pF on vtune settle with about 36 ns, so that state is
    held args.vtune_hold. The code changes keep args.hold.
    """
    vdd = env["vdd"]
    low, high = 0.1, vdd - 0.1
    plan = [
        state(0, low), state(127, low), state(255, low),
        state(255, high), state(254, high), state(127, high),
        state(128, high), state(0, high), state(1, high),
    ]
    holds = [args.vtune_hold if entry["vtune"] != before["vtune"] else args.hold
             for before, entry in zip(plan, plan[1:])]
    time, data, _, ends = chain(env, plan, args, TANK[:2], "span", holds=holds)
    wave = data[TANK[0]] - data[TANK[1]]
    ending = {}
    for entry, end in zip(plan, ends):
        measure.settled(time, wave, end, args.window)
        ending[(entry["code"], entry["vtune"])] = end
    freqs = {key: measure.frequency(time, wave, end - args.window, end) for key, end in ending.items()}
    for code, neighbour in ((0, 1), (127, 128), (255, 254)):
        keys = [(code, low), (code, high), (neighbour, high)]
        f_low, f_high, f_next = (freqs[key] for key in keys)
        step = abs(f_high - f_next)
        if step <= 0:
            raise BenchError(f"no bank step at code {code}")
        # a drift of a fifth of a step moves the figure by as much, so it fails the bench
        for key in keys:
            settled_frequency(time, wave, ending[key], args.window, 0.2 * step)
        print(f"# code {code}: f_low_vt {f_low/1e9:.5f} GHz, f_high_vt {f_high/1e9:.5f} GHz, neighbour {f_next/1e9:.5f} GHz")
        emit("span_steps", (f_low - f_high) / step)


def noise_sources(env, args):
    """Noise currents on the four tank nodes, sized from a .noise run of the idle tank.

    Each is a PWL through seeded Gaussian samples 50 ps apart, so a run repeats exactly and the
    waveform is the same at any time step. Samples of sigma joined by straight lines give
    2 sigma^2 T sinc^4(f T) one-sided, 4% low at 1.65 GHz, which sigma makes up. Held draws
    (trrandom) gave a start-up time that moved by 27% between 10 and 20 ps steps.
    """
    density = tank_noise_density(env)
    step = 50e-12
    sinc = math.sin(math.pi * 1.65e9 * step) / (math.pi * 1.65e9 * step)
    sigma = density / (math.sqrt(2.0 * step) * sinc**2)
    print(f"# tank noise current {density:.3e} A/rtHz, {sigma:.3e} A rms in samples {step * 1e12:.0f} ps apart")
    generator = np.random.default_rng(args.seed)
    count = int(math.ceil(args.settle / step)) + 1
    lines = []
    for node in ("ip", "in", "qp", "qn"):
        samples = generator.normal(0.0, sigma, count)
        points = " ".join(f"{index * step:.4g} {value:.4e}" for index, value in enumerate(samples))
        lines.append(f"inoise_{node} 0 xdut.{node} pwl({points})")
    return lines


def tank_noise_density(env):
    """Equivalent noise current density at one tank node from .noise with the macro disabled."""
    lines = preamble(env, "pufquadlc tank noise")
    lines += sources([(0.0, state(CODE_1P65, env["vdd"] / 2))], env["vdd"], en_time=1.0)
    lines.append(f"xuser vdd 0 {DRIVES} {PINS} qlc_user")
    lines.append(f"xdut vdd 0 {PINS} pufquadlc")
    lines.append("itest 0 xdut.ip dc 0 ac 1")
    lines += [
        ".control",
        "ac lin 41 1.0e9 2.2e9",
        "let zmag = mag(v(xdut.ip))",
        "noise v(xdut.ip) itest lin 41 1.0e9 2.2e9",
        "setplot noise1",
        "let vn = onoise_spectrum",
        "wrdata tanknoise.dat vn",
        "setplot ac1",
        "wrdata tankz.dat zmag",
        ".endc",
        ".end",
    ]
    run(env, "\n".join(lines) + "\n", "tanknoise")
    noise = np.loadtxt(env["dir"] / "tanknoise.dat", ndmin=2)
    impedance = np.loadtxt(env["dir"] / "tankz.dat", ndmin=2)
    if noise.shape[0] != impedance.shape[0] or noise.shape[0] < 3:
        raise BenchError("noise and impedance sweeps do not line up")
    peak = int(np.argmax(impedance[:, 1]))
    return float(noise[peak, 1] / impedance[peak, 1])


def bench_startup(env, args):
    vdd = env["vdd"]
    plan = [(0.0, state(CODE_1P65, vdd / 2))]
    # from noise: enable with seeded noise on the tanks
    text = deck(env, plan, args.settle, TANK, extra=noise_sources(env, args), name="noise", en_time=EN_TIME)
    report_startup(env, run(env, text, "noise"), args)
    # from a reversed kick: Q is pushed a quarter period before I, the rotation that must die;
    # it comes once the bias has brought the tanks to their common mode, or it would die unseen
    period = 1.0 / 1.65e9
    kick_q = 70e-9
    kick_i = kick_q + period / 4
    extra = [
        f"ikq 0 xdut.qp pulse(0 200u {kick_q:.4g} 20p 20p 60p 1)",
        f"ikqn xdut.qn 0 pulse(0 200u {kick_q:.4g} 20p 20p 60p 1)",
        f"ikip 0 xdut.ip pulse(0 200u {kick_i:.4g} 20p 20p 60p 1)",
        f"ikin xdut.in 0 pulse(0 200u {kick_i:.4g} 20p 20p 60p 1)",
    ]
    text = deck(env, plan, args.settle, TANK, extra=extra, name="kick", en_time=EN_TIME)
    report_startup(env, run(env, text, "kick"), args)


def report_startup(env, path, args):
    time, i_wave, q_wave, _ = differential(path, TANK)
    stop = args.settle
    emit("t90_ns", 1e9 * measure.settle_time(time, i_wave, EN_TIME, stop - args.window, stop))
    emit("i_lead_deg", measure.lead_deg(time, i_wave, q_wave, stop - args.window, stop))


def bench_amplitude(env, args):
    """Trim chosen at 1.8 V and 27 C from trims 0 and 15, then codes 0, 127, 255, 128, 63 and 192 at the corner."""
    vtune = 0.9
    plan = [state(0, vtune, 0), state(255, vtune, 0), state(255, vtune, 15), state(0, vtune, 15)]
    time, data, _, ends = chain(env, plan, args, TANK[:2], "trim", header=nominal_header(env))
    wave = data[TANK[0]] - data[TANK[1]]
    found = [measure.settled(time, wave, end, args.window) for end in ends]
    table = {0: (found[0], found[1]), 15: (found[3], found[2])}
    chosen = trim_procedure.choose_trim(table, target=0.78)
    print(f"# trim table at 1.8 V, 27 C: {table}; chosen trim {chosen}")

    # CORNER
    # Codes 63 and 192 are judged too, because the tail legs on code6 and code7 put the lowest
    # swing just below code 64 and the highest just above code 192.
    vtune = env["vdd"] / 2
    codes = [0, 127, 255, 127, 128, 63, 192]
    judged = (0, 1, 2, 5, 6)
    plan = [state(code, vtune, chosen) for code in codes]
    time, data, changes, ends = chain(env, plan, args, TANK[:2], "corner")
    wave = data[TANK[0]] - data[TANK[1]]
    finals = [measure.settled(time, wave, end, args.window) for end in ends]
    for index in judged:
        code, value = codes[index], finals[index]
        print(f"# code {code}: {value:.4f} V, margin to 0.55 V {value - 0.55:+.4f}, to 1.1 V {1.1 - value:+.4f}")
        emit("amp_vpk", value)

    # RECOVERY AFTER A CODE CHANGE
    worst = 0.0
    for index in (1, 2, 4):
        change = changes[index - 1]
        error = measure.recovery_pct(time, wave, change, args.recover, finals[index])
        print(f"# code {codes[index - 1]} to {codes[index]}: {error:.2f}% from final {args.recover * 1e9:.0f} ns after the change")
        worst = max(worst, error)
    emit("recovery_pct", worst)


def bench_mismatch(env, args):
    text = deck(env, [(0.0, state(CODE_1P65, env["vdd"] / 2))], args.settle, TANK, name="mismatch")
    time, i_wave, q_wave, _ = differential(run(env, text, "mismatch"), TANK)
    stop = args.settle
    print(f"# frequency {measure.frequency(time, i_wave, stop - args.window, stop) / 1e9:.4f} GHz")
    emit("iq_error_deg", measure.lead_deg(time, i_wave, q_wave, stop - args.window, stop) - 90.0)


def bench_power(env, args):
    vectors = ["i(vsup)"] + TANK[:2] + ["v(div16)"]
    text = deck(env, [(0.0, state(127, env["vdd"] / 2))], args.settle, vectors, name="power")
    time, data = measure.read_wrdata(str(run(env, text, "power")), vectors)
    stop = args.settle
    wave = data[TANK[0]] - data[TANK[1]]
    measure.frequency(time, wave, stop - args.window, stop)
    measure.frequency(time, data["v(div16)"], stop - args.window, stop, level=env["vdd"] / 2)
    keep = (time >= stop - args.window) & (time <= stop)
    current = -np.trapezoid(data["i(vsup)"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    emit("power_mw", 1e3 * current * env["vdd"])


def bench_top(env, args):
    vectors = BUFFERED + ["v(div16)"]
    text = deck(env, [(0.0, state(CODE_1P65, env["vdd"] / 2))], args.settle, vectors, name="top")
    time, i_wave, q_wave, data = differential(run(env, text, "top"), vectors)
    stop = args.settle
    emit("i_lead_deg", measure.lead_deg(time, i_wave, q_wave, stop - args.window, stop))
    f_q = measure.frequency(time, q_wave, stop - args.window, stop)
    f_div = measure.frequency(time, data["v(div16)"], stop - args.window, stop, level=env["vdd"] / 2)
    emit("div_ratio", f_q / f_div)


def bench_point(env, args):
    """One sweep point: code 127, vtune at mid-supply, default trim."""
    text = deck(env, [(0.0, state(127, env["vdd"] / 2))], args.settle, TANK, name="point")
    time, i_wave, q_wave, _ = differential(run(env, text, "point"), TANK)
    stop = args.settle
    emit("f_ghz", settled_frequency(time, i_wave, stop, args.window, 1e-3 * 1.4e9) / 1e9)
    emit("i_lead_deg", measure.lead_deg(time, i_wave, q_wave, stop - args.window, stop))
    emit("amp_vpk", measure.settled(time, i_wave, stop, args.window))


# d_cosim joins the image's inputs, then its outputs, in the order of the module's ports.
SEARCH_PORTS = [
    ("INPUT", 1, "clk_ref"), ("INPUT", 1, "rst_n"), ("INPUT", 1, "start"), ("INPUT", 1, "track"),
    ("INPUT", 1, "clk_div"), ("INPUT", 4, "window_log2"), ("INPUT", 13, "target"),
    ("OUTPUT", 8, "code"), ("OUTPUT", 8, "dac"), ("OUTPUT", 1, "busy"), ("OUTPUT", 1, "done"),
    ("OUTPUT", 1, "error"), ("OUTPUT", 1, "locked"), ("OUTPUT", 1, "limit"),
]
PORT_INFO = re.compile(r'^\s*\.port_info (\d+) /(INPUT|OUTPUT|INOUT) (\d+) "(\w+)";\s*$')


def image_ports(text):
    """Ports of an Icarus image as (direction, width, name), in their order."""
    ports = []
    for line in text.splitlines():
        if ".port_info" not in line:
            continue
        found = PORT_INFO.match(line)
        if not found:
            raise BenchError(f"unreadable port line {line.strip()!r}")
        index, direction, width, name = found.groups()
        if int(index) != len(ports):
            raise BenchError(f"port {index} where port {len(ports)} was expected")
        ports.append((direction, int(width), name))
    if not ports:
        raise BenchError("the image names no port")
    return ports


def search_lines(env, target, window_log2, start):
    """The band search RTL in d_cosim between the reference clock, div16 and the code pins."""
    image = ROOT / "build" / "rtl" / "band_search.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make rtl")
    # A stale image with other ports still runs, with a warning only, so its ports are checked here.
    ports = image_ports(image.read_text(errors="replace"))
    if ports != SEARCH_PORTS:
        raise BenchError(f"{image} has ports {ports}, not those of the cosim lines: run make rtl")
    vdd = env["vdd"]
    window_bits = " ".join("vdd" if (window_log2 >> bit) & 1 else "0" for bit in range(3, -1, -1))
    target_bits = " ".join("vdd" if (target >> bit) & 1 else "0" for bit in range(12, -1, -1))
    codes = " ".join(f"d_code{bit}" for bit in range(7, -1, -1))
    dacs = " ".join(f"d_dac{bit}" for bit in range(7, -1, -1))
    lines = [
        # 50 MHz reference from the lane's clock buffer: 100 ps edges through 100 ohm
        f"vrefsrc ref_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
        "rref ref_drive clk_ref 100",
        "cref clk_ref 0 10f",
        # Reset is asserted by a falling edge at 2 ns. Held low from time 0, it reaches Icarus
        # with no negedge, so the falling-edge counter stays unknown while div16 sits high.
        f"vrst rst_drive 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 40n 0 40.2n {vdd})",
        "rrst rst_drive rst_n 2k",
        f"vstart start_drive 0 pwl(0 0 {start:.4g} 0 {start + 0.2e-9:.4g} {vdd} {start + 40e-9:.4g} {vdd} {start + 40.2e-9:.4g} 0)",
        "rstart start_drive start 2k",
        "asin [clk_ref rst_n start div16] [d_clk_ref d_rst_n d_start d_clk_div] search_in",
        # the search alone, so track is tied low and the DAC outputs stay off the pins
        "astrack [0] [d_track] search_in",
        f"aswin [{window_bits}] [d_w3 d_w2 d_w1 d_w0] search_in",
        f"astgt [{target_bits}] [" + " ".join(f"d_t{bit}" for bit in range(12, -1, -1)) + "] search_in",
        "asearch [d_clk_ref d_rst_n d_start d_track d_clk_div d_w3 d_w2 d_w1 d_w0 "
        + " ".join(f"d_t{bit}" for bit in range(12, -1, -1))
        + f"] [{codes} {dacs} d_busy d_done d_error d_locked d_limit] band_search_rtl",
        f"asout [{codes} d_busy d_done d_error] ["
        + " ".join(f"code_drive{bit}" for bit in range(7, -1, -1))
        + " busy done error] search_out",
        f".model band_search_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=300p",
        f".model search_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p",
        f".model search_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p",
    ]
    return lines


def bench_search(env, args):
    """First two decisions of the search on the whole macro, 16-cycle windows.

    Each decision is judged against the settled frequency of the code on trial, from a
    chained run of those codes, so that a bank still settling inside a window can't pass.
    """
    vdd = env["vdd"]
    period = 20e-9
    # en is high from the operating point, so the tank runs within 10 ns and start follows the
    # reset's release at 40 ns; the first window still opens 22 cycles after the code goes to 128
    start = 55e-9
    first_edge = 65e-9

    # SEARCH DECK
    # decision times of the RTL in reference cycles after the edge that samples start
    windows = [(21, 37, 41), (45, 61, 65)]
    stop = first_edge + (windows[-1][2] + 3) * period
    states = [(0.0, state(0, vdd / 2))]
    vectors = TANK[2:] + ["v(code7)", "v(code6)", "v(code5)", "v(busy)", "v(error)"]
    text = deck(env, states, stop, vectors, extra=i_kick() + search_lines(env, args.target, 4, start), name="search")
    # the dac bridges drive the code pins, so the bench's own code sources go
    text = "\n".join(line for line in text.splitlines() if not re.match(r"^vc\d ", line)) + "\n"

    # TRIAL CODES AND SEARCH
    # The two transients are independent, so they run side by side, one ngspice each.
    trials = [128, 64, 192]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        trial_run = pool.submit(chain, env, [state(code, vdd / 2) for code in trials], args, TANK[2:], "trials")
        search_run = pool.submit(run, env, text, "search")
        time, data, _, ends = trial_run.result()
        search_path = search_run.result()
    cosim_warnings = [line for line in (env["dir"] / "search.log").read_text(errors="replace").splitlines()
                      if "mismatched XSPICE/co-simulator" in line]
    if cosim_warnings:
        raise BenchError(f"search: {cosim_warnings[0].strip()}")

    # SETTLED FREQUENCY OF EACH TRIAL CODE
    wave = data[TANK[2]] - data[TANK[3]]
    settled = {}
    for code, end in zip(trials, ends):
        measure.settled(time, wave, end, args.window)
        settled[code] = settled_frequency(time, wave, end, args.window, 0.5e6)
        print(f"# code {code}: settled f_Q {settled[code] / 1e9:.5f} GHz")

    # DECISIONS
    time, data = measure.read_wrdata(str(search_path), vectors)
    q_wave = data[TANK[2]] - data[TANK[3]]

    def level(name, at):
        return bool(np.interp(at, time, data[name]) > vdd / 2)

    if not level("v(busy)", first_edge + 10 * period):
        raise BenchError("the search never went busy")
    correct = 0
    trial = 128
    for index, (open_cycle, close_cycle, decide_cycle) in enumerate(windows):
        begin = first_edge + (open_cycle + 1) * period
        end = first_edge + (close_cycle - 1) * period
        on_trial = level(f"v(code{7 - index})", begin)
        if not on_trial:
            raise BenchError(f"decision {index + 1}: the trial bit is not set in the window")
        f_window = measure.frequency(time, q_wave, begin, end)
        # both edges of div16 over a 16-cycle window
        expected_count = 2.0 * (settled[trial] / 16.0) * 16 * period
        expected = expected_count >= args.target
        after = first_edge + (decide_cycle + 2) * period
        print(f"# window {index + 1}: code {trial}, f_Q {f_window / 1e9:.5f} GHz in the window, "
              f"{settled[trial] / 1e9:.5f} GHz settled, expected count {expected_count:.2f} against target {args.target}")
        if level("v(error)", after):
            # a search that gave up made no decision here
            print(f"# decision {index + 1}: error is high, no decision was made")
            break
        bit = level(f"v(code{7 - index})", after)
        if not level(f"v(code{6 - index})", after):
            raise BenchError(f"decision {index + 1}: the next trial bit is not set, so the timing is not the RTL's")
        print(f"# decision {index + 1}: bit kept {bit}, expected {expected}")
        if abs(expected_count - args.target) < 1.0:
            # one count either way is within the counter's resolution, so the decision proves nothing
            raise BenchError(f"decision {index + 1} lies within one count of the target: choose another target")
        if bit == expected:
            correct += 1
        trial = (trial if bit else trial - 128 // 2 ** index) + 64 // 2 ** index
    emit("correct_decisions", correct)


def bench_dac_step(env, args):
    """Frequency steps from DAC 128 to 64 and to 192 with fll high, against the model's steps.

    Code 90 sits near 1.65 GHz at tt, the middle of the band, clear of the 127/128 carry and of
    the bank's ends, where the varactor's share of the tank is typical. A third run stays at DAC
    128, and each step is the difference from it over the same window, 320 ns after the change.
    """
    from model import fll

    vdd = env["vdd"]
    code, trim, reference, delay = CODE_1P65, TRIM_DEFAULT, 128, 320e-9
    targets = (64, 192)

    # MODEL
    modelled, predicted, source = fll.model_steps(env, code, trim, targets, reference)
    print(f"# model at code {code}, trim {trim}, DAC levels from {source}: "
          + ", ".join(f"DAC {dac} {frequency / 1e9:.5f} GHz" for dac, frequency in sorted(predicted.items())))

    # TRANSISTORS
    # 250 ns after an enable step the tank's common mode still crept and moved f through the
    # varactor by about 0.3 MHz in 20 ns at DAC 128, so a step taken against the frequency before
    # the change read 28% large; a run that stays at DAC 128 carries any such creep.
    timing = argparse.Namespace(**vars(args))
    timing.hold = delay + args.window
    plans = {dac: [state(code, vdd / 2, trim, fll=1, dac=level) for level in (reference, dac)]
             for dac in (reference,) + targets}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {dac: pool.submit(chain, env, plan, timing, TANK[:2], f"dac_step_{dac}") for dac, plan in plans.items()}
        found = {dac: future.result() for dac, future in runs.items()}

    # a drift of 2% of a step between two windows would move the figure by as much
    tolerance = STEP_DRIFT * min(abs(step) for step in modelled.values())
    final = {}
    for dac, (time, data, changes, ends) in found.items():
        wave = data[TANK[0]] - data[TANK[1]]
        measure.settled(time, wave, ends[-1], args.window)
        final[dac] = settled_frequency(time, wave, ends[-1], args.window, tolerance)
    measured = {dac: final[dac] - final[reference] for dac in targets}
    for dac in targets:
        print(f"# DAC {reference} to {dac}, {delay * 1e9:.0f} ns after the change: {final[reference] / 1e9:.5f} to "
              f"{final[dac] / 1e9:.5f} GHz, step {measured[dac] / 1e6:+.3f} MHz, model {modelled[dac] / 1e6:+.3f} MHz")

    error, worst = fll.worst_step_error_pct(measured, modelled)
    print(f"# worst step at DAC {worst}")
    emit("dac_step_error_pct", error)


BENCHES = {
    "search_tran": bench_search,
    "dac_step": bench_dac_step,
    "freq": bench_freq,
    "span": bench_span,
    "startup": bench_startup,
    "amplitude": bench_amplitude,
    "mismatch": bench_mismatch,
    "power": bench_power,
    "top": bench_top,
    "point": bench_point,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--settle", type=float, default=150e-9, help="time from t=0 to the first measurement's end")
    parser.add_argument("--hold", type=float, default=80e-9, help="time in each later state")
    parser.add_argument("--vtune-hold", type=float, default=200e-9, help="span: time in the state that follows the vtune step")
    parser.add_argument("--window", type=float, default=25e-9, help="measurement window at the end of a state")
    parser.add_argument("--recover", type=float, default=60e-9, help="time after a code change at which the amplitude is judged")
    # 10 ps reads frequency 0.12% low at 2.18 GHz and moves the I/Q lead by under 0.001 deg
    # against 5 ps, for about 60% of the time (doc/time-step.md)
    parser.add_argument("--tmax", default="10p", help="largest transient time step")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--target", type=int, default=66, help="search_tran: target count of both div16 edges")
    args = parser.parse_args(argv)
    try:
        env = corner()
        env["tmax"] = args.tmax
        BENCHES[args.bench](env, args)
    except (BenchError, ModelError, measure.MeasureError, OSError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
