import numpy as np

from .spice import deck, parallel, read_table, read_values, run

BITS = 8
TANK_WIRE_F = 40e-15  # top-level estimate on each tank node


def bias_lines(suffix=""):
    """The macro's own bias block on a 100 uA bench reference."""
    return [
        f"iref{suffix} vdd iref{suffix} 100u",
        f"rref{suffix} vdd iref{suffix} 1meg",
        f"xbias{suffix} iref{suffix} vdd nbias{suffix} vbn{suffix} vbc{suffix} vsw{suffix} vvar{suffix} vdd 0 qlc_bias",
    ]


def code_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(BITS))


# BANK

def bank_codes():
    """Code 0, every single bit and every pair of bits."""
    singles = [1 << bit for bit in range(BITS)]
    pairs = [(1 << low) | (1 << high) for low in range(BITS) for high in range(low + 1, BITS)]
    return [0] + singles + pairs


def bank_admittance(env, frequencies, header=None, name="bank"):
    """Differential admittance of the coil, and of the bank at code 0, with each bit alone on and with
    each pair of bits on.

    Returns the frequencies, the coil's complex admittance and, per code measured, the bank's
    conductance (S) and capacitance (F).
    """
    # The drawn bank's switch-node tracks couple to each other, so a bit's step depends on which
    # other bits are on, and the pairs are measured as well as the single bits.
    codes = bank_codes()
    body = ["vdd vdd 0 {vdd}"] + bias_lines()
    for code in codes:
        body += [
            f"vp{code} p{code} 0 dc {{vdd-0.9}} ac 0.5",
            f"vn{code} n{code} 0 dc {{vdd-0.9}} ac -0.5",
            f"xbank{code} p{code} n{code} {code_pins(code)} vsw vdd 0 qlc_bank",
        ]
    body += [
        "vpl pl 0 dc 0 ac 0.5",
        "vnl nl 0 dc 0 ac -0.5",
        "xcoil pl nl qlc_coil",
    ]
    control = [f"ac lin {len(frequencies)} {frequencies[0]:.6g} {frequencies[-1]:.6g}", "let w = 2*pi*real(frequency)"]
    control += ["let ycoil = (i(vnl) - i(vpl))/2", "let gcoil = real(ycoil)", "let bcoil = imag(ycoil)"]
    names = ["gcoil", "bcoil"]
    for code in codes:
        control += [
            f"let y{code} = (i(vn{code}) - i(vp{code}))/2",
            f"let g{code} = real(y{code})",
            f"let cap{code} = imag(y{code})/w",
        ]
        names += [f"g{code}", f"cap{code}"]
    control.append(f"wrdata {name}.dat " + " ".join(names))
    run(env, name, deck(env, "model bank admittance per bit", body, control, header=header))
    table = read_table(env["dir"] / f"{name}.dat", names)
    coil = table["gcoil"] + 1j * table["bcoil"]
    return table["frequency"], coil, {code: (table[f"g{code}"], table[f"cap{code}"]) for code in codes}


# LARGE-SIGNAL DRIVES

def _driven_run(env, name, title, body, sensors, stop, step, header=None):
    """One transient with every instance driven from t = 0; returns time and the sensed currents."""
    vectors = [f"i(v{sensor})" for sensor in sensors]
    control = [
        "save " + " ".join(f"v{sensor}#branch" for sensor in sensors),
        f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
    ]
    control += [f"let s_{sensor} = i(v{sensor})" for sensor in sensors]
    control.append(f"wrdata {name}.dat " + " ".join(f"s_{sensor}" for sensor in sensors))
    run(env, name, deck(env, title, ["vdd vdd 0 {vdd}"] + body, control, header=header))
    table = read_table(env["dir"] / f"{name}.dat", [f"s_{sensor}" for sensor in sensors])
    return table["time"], {sensor: table[f"s_{sensor}"] for sensor in sensors}


# VARACTOR

VTUNES_PER_DECK = 3


def varactor_admittance(env, vtunes, amplitudes, frequency, header=None, name="varactor"):
    """Fundamental (G, C) of the varactor pair at each vtune and differential peak amplitude.

    The internal nodes keep the charge of their operating point for the few periods simulated,
    as they do in the oscillator, whose bias resistors are 100 kohm. A deck holds at most
    VTUNES_PER_DECK vtunes: each instance is independent and every deck runs the same fixed
    step, but a deck of all 42 vtunes of the tuning grid ran 2.5 times longer than the same
    instances in decks of 3 (243 s against 14 x 7 s).
    """
    vtunes = list(vtunes)
    if len(vtunes) <= VTUNES_PER_DECK:
        return _varactor_deck(env, vtunes, amplitudes, frequency, header, name)
    groups = [vtunes[start:start + VTUNES_PER_DECK] for start in range(0, len(vtunes), VTUNES_PER_DECK)]
    parts = parallel(lambda item: _varactor_deck(env, item[1], amplitudes, frequency, header, f"{name}_{item[0]}"),
                     list(enumerate(groups)))
    result = {}
    for part in parts:
        result.update(part)
    return result


def _varactor_deck(env, vtunes, amplitudes, frequency, header, name):
    from .tank import fundamental

    body = bias_lines()
    cases = []
    for index_v, vtune in enumerate(vtunes):
        body.append(f"vt{index_v} vt{index_v} 0 {vtune:.4g}")
        for index_a, amplitude in enumerate(amplitudes):
            tag = f"{index_v}_{index_a}"
            body += [
                f"vp{tag} p{tag} 0 sin({{vdd-0.8}} {amplitude / 2:.4g} {frequency:.6g})",
                f"vn{tag} n{tag} 0 sin({{vdd-0.8}} {-amplitude / 2:.4g} {frequency:.6g})",
                f"xvar{tag} p{tag} n{tag} vt{index_v} vvar 0 qlc_varactor",
            ]
            cases.append((vtune, amplitude, tag))
    sensors = [f"{side}{tag}" for _, _, tag in cases for side in ("p", "n")]
    period = 1.0 / frequency
    time, currents = _driven_run(env, name, "model varactor large signal", body, sensors, 6 * period, period / 200, header)
    result = {}
    for vtune, amplitude, tag in cases:
        # current drawn differentially from the drive
        drawn = (currents[f"n{tag}"] - currents[f"p{tag}"]) / 2
        result[(vtune, amplitude)] = fundamental(time, drawn, frequency, amplitude, 2 * period, 6 * period)
    return result


# CORE AND BUFFERS

def core_admittance(env, cases, header=None, name="core", settle=10e-9, periods=6):
    """Fundamental (G, C) of core section I with its buffer and wires, tanks driven in quadrature.

    cases holds dicts of amplitude, frequency, code (for the tail legs on code6 and code7), trim
    and quadrature (False holds tank Q still, so that the coupling's share can be taken apart).
    The tank's common mode floats, set by the PMOS pair as in the oscillator. Each case is a deck
    of its own, because cases in one deck share the smallest time step and run several times
    slower. Returns (G, C) and the core's supply current for each case, in order.
    """
    indexed = list(enumerate(cases))
    return parallel(lambda item: _core_case(env, item[1], header, f"{name}_{item[0]}", settle, periods), indexed)


def _core_case(env, case, header, name, settle, periods):
    from .tank import fundamental

    code, trim = case["code"], case["trim"]
    trim_pins = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(4))
    leg_pins = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (6, 7))
    amplitude, frequency = case["amplitude"], case["frequency"]
    q_amplitude = amplitude if case.get("quadrature", True) else 0.0
    body = bias_lines() + [
        "vcore vdd vc 0",
        f"xcore ip in qp qn {trim_pins} {leg_pins} nbias vbn vbc vc 0 qlc_core",
        "vsp ip tp 0",
        "vsn in tn 0",
        f"vdi tp tn sin(0 {amplitude:.4g} {frequency:.6g})",
        f"vdq qp qn sin(0 {q_amplitude:.4g} {frequency:.6g} 0 0 -90)",
        "xbufi ip in oip oin nbias vdd 0 qlc_cmlbuf",
        "xbufq qp qn oqp oqn nbias vdd 0 qlc_cmlbuf",
    ]
    for node in ("ip", "in", "qp", "qn"):
        body.append(f"cw{node} {node} 0 {TANK_WIRE_F:g}")
    # lane input and wire on each buffer output
    for node in ("oip", "oin", "oqp", "oqn"):
        body.append(f"cl{node} {node} 0 70f")
    stop = settle + periods / frequency
    time, currents = _driven_run(env, name, "model core and buffers driven in quadrature", body,
                                 ["sp", "sn", "core"], stop, 1.0 / (200 * frequency), header)
    # the sensed currents flow from the core, buffer and wires into the tank side
    drawn = (currents["sn"] - currents["sp"]) / 2
    admittance = fundamental(time, drawn, frequency, amplitude, settle, stop)
    keep = time >= settle
    supply = float(np.trapezoid(currents["core"][keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    return admittance, supply


# NOISE

def _noise_checks():
    """A kit poly resistor of each kind and an nfet, each driven by its own test current.

    Their .noise must give 4kTR for the resistors and about 4kT gamma gm for the nfet, or the
    noise factor would leave out the coupling's R_b and the devices.
    """
    body = [
        "ihigh 0 rh dc 0 ac 1",
        "xrh rh 0 0 sky130_fd_pr__res_high_po w=0.35 l=10",
        "igen 0 rg dc 0 ac 1",
        "xrg rg 0 sky130_fd_pr__res_generic_po w=1 l=6.5",
        "vgate g 0 0.9",
        "vdrain dsup 0 0.9",
        "ldrain dsup d 1",
        "inf 0 d dc 0 ac 1",
        "xmn d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]
    control = []
    names = []
    for node, source in (("rh", "ihigh"), ("rg", "igen"), ("d", "inf")):
        control += [
            "ac lin 1 1e8 1e8",
            f"let z_{node} = mag(v({node}))",
            f"echo \"impedance_{node} = $&z_{node}\"",
            f"noise v({node}) {source} lin 2 1e8 1.1e8",
            "setplot previous",
            f"let n_{node} = onoise_spectrum[0]^2",
            f"echo \"noise_{node} = $&n_{node}\"",
        ]
        names += [f"noise_{node}", f"impedance_{node}"]
    return body, control, names


def noise_density(env, code, vtune, trim, frequency, header=None, name="noise"):
    """Noise at tank I from .noise of both tanks with the core, bias and buffers at their operating point.

    Returns the echoed values: tank_impedance in ohm and tank_noise_v2 in V^2/Hz at the frequency,
    and the checks of the kit's noise sources. The equivalent noise current is the output noise over the transimpedance from a test
    current at the same nodes, so it holds whether or not the biased core outweighs the tank's loss.
    """
    trim_pins = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(4))
    leg_pins = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (6, 7))
    body = ["vdd vdd 0 {vdd}"] + bias_lines() + [
        f"vtune vtune 0 {vtune:.4g}",
        f"xcore ip in qp qn {trim_pins} {leg_pins} nbias vbn vbc vdd 0 qlc_core",
    ]
    for tank_name, p, n in (("i", "ip", "in"), ("q", "qp", "qn")):
        body += [
            f"xcoil{tank_name} {p} {n} qlc_coil",
            f"xbank{tank_name} {p} {n} {code_pins(code)} vsw vdd 0 qlc_bank",
            f"xvar{tank_name} {p} {n} vtune vvar 0 qlc_varactor",
            f"xbuf{tank_name} {p} {n} o{p} o{n} nbias vdd 0 qlc_cmlbuf",
            f"cw{p} {p} 0 {TANK_WIRE_F:g}",
            f"cw{n} {n} 0 {TANK_WIRE_F:g}",
            f"cl{p} o{p} 0 70f",
            f"cl{n} o{n} 0 70f",
        ]
    body.append("itest in ip dc 0 ac 1")
    check_body, check_control, check_names = _noise_checks()
    body += check_body
    low, high = 0.995 * frequency, 1.005 * frequency
    control = [
        "op",
        f"ac lin 3 {low:.6g} {high:.6g}",
        "let z = mag(v(ip) - v(in))",
        "let zmid = z[1]",
        "echo \"tank_impedance = $&zmid\"",
        f"noise v(ip, in) itest lin 3 {low:.6g} {high:.6g}",
        "setplot previous",
        "let vmid = onoise_spectrum[1]^2",
        "echo \"tank_noise_v2 = $&vmid\"",
    ] + check_control
    output = run(env, name, deck(env, "model noise of the tanks and core at the operating point", body, control, header=header))
    return read_values(output, ["tank_impedance", "tank_noise_v2"] + check_names)
