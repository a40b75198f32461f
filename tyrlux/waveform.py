"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math


class WaveformError(ValueError):
    pass


def read(path, until_ns=None):
    """Return {name: [values]} with the scale under 'time'.

    The file must hold a header of names and rows of one number a name, in
    non-decreasing time, and reach until_ns when it is given.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: header does not start with a time scale: {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if any(math.isnan(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a number")
        if columns["time"] and values[0] < columns["time"][-1]:
            raise WaveformError(f"{path}:{number}: time goes back")
        for name, value in zip(names, values):
            columns[name].append(value)
    if until_ns is not None and columns["time"][-1] < until_ns * 1e-9 * (1 - 1e-9):
        raise WaveformError(
            f"{path}: ends at {columns['time'][-1] * 1e9:.1f} ns, before {until_ns:.1f} ns")
    return columns


def logic_level(volts, vdd, name="signal"):
    """0 or 1 for a voltage within 10 % of a rail."""
    if volts <= 0.1 * vdd:
        return 0
    if volts >= 0.9 * vdd:
        return 1
    raise WaveformError(f"{name} is {volts:.3f} V, not a logic level at {vdd:.2f} V")


def read_codes(path, until_ns):
    """code_total, code_diff, overflow and done from bit nodes t7..t0, f7..f0 at the file's end."""
    columns = read(path, until_ns)
    vdd = columns["vdda"][-1] if "vdda" in columns else None
    if vdd is None or vdd <= 0:
        raise WaveformError(f"{path}: no vdda column to judge logic levels")

    def bit(name):
        if name not in columns:
            raise WaveformError(f"{path}: no column {name}")
        return logic_level(columns[name][-1], vdd, name)

    code_total = sum(bit(f"t{index}") << index for index in range(8))
    code_diff = sum(bit(f"f{index}") << index for index in range(8))
    return {
        "code_total": code_total,
        "code_diff": code_diff,
        "overflow": bit("ovf"),
        "done": bit("done"),
    }
