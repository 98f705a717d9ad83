from .oscillator import CODES, Core, Oscillator, Tank, choose_trim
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
