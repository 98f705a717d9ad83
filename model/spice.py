import concurrent.futures
import os
import pathlib
import re
import subprocess
import threading

import numpy as np


class ModelError(RuntimeError):
    pass


# CORNER

ENVIRONMENT = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]


def corner_env(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise ModelError(f"unreadable supply or temperature: {error}") from error
    env = {
        "header": environ["SIGNOFF_HEADER"],
        "netlist": environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(environ["SIGNOFF_DIR"]),
        "vdd": vdd,
        "temp": temp,
    }
    for key in ("header", "netlist"):
        if not pathlib.Path(env[key]).is_file():
            raise ModelError(f"{env[key]} is missing")
    if not env["dir"].is_dir():
        raise ModelError(f"{env['dir']} is not a folder")
    return env


def header_at(env, vdd=None, temp=None, name="header_nominal.spice"):
    """The corner's header with its supply or temperature replaced, written beside the run."""
    text = pathlib.Path(env["header"]).read_text()
    count = {}
    if temp is not None:
        text, count["temp"] = re.subn(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    if vdd is not None:
        text, count["vdd"] = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if any(found != 1 for found in count.values()):
        raise ModelError("header has no single .temp or vdd line to set")
    path = env["dir"] / name
    path.write_text(text)
    return str(path)


def nominal_header(env):
    """The corner's header at 1.8 V and 27 C, where the trim of each process is chosen."""
    return header_at(env, vdd=1.8, temp=27)


# DECKS

# The machine is shared, so every deck of a run, the model's and the transistors', waits here.
SIMULATIONS = threading.BoundedSemaphore(2)


def parallel(function, items):
    """function over items on two threads, in order, raising the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(function, items))


def deck(env, title, body, control, header=None):
    lines = [title, f".include {header or env['header']}", f".include {env['netlist']}"]
    lines += list(body)
    lines += [".option num_threads=1", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += list(control)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(env, name, text):
    """Run one deck in the corner's folder and fail on any error that ngspice reports."""
    folder = env["dir"]
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with SIMULATIONS, open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice exit {result.returncode} on {name}, see {log}")
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(Error|ERROR)\b|[Ss]ingular matrix|[Tt]imestep too small|no such vector", line)]
    if bad:
        raise ModelError(f"ngspice reported on {name}: {bad[0].strip()}")
    return output


def read_table(path, names):
    """Columns of a wrdata file written with one scale and vector names, as a dict of arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unreadable ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: ragged table")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    return {name: data[:, header.index(name)] for name in [header[0]] + list(names)}


def read_values(output, names):
    """Figures echoed as 'name = number' in an ngspice log."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"{match.group(1)}: unreadable value {match.group(2)}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("no value for " + ", ".join(missing))
    bad = [name for name in names if not np.isfinite(found[name])]
    if bad:
        raise ModelError("non-finite " + ", ".join(bad))
    return found
